# Check: is the low-threshold PMOS noisier in 1/f than the regular one?
- A check made once, before the input pair moved to sky130_fd_pr__pfet_01v8_lvt; not a failure.
- Run: /tmp device deck, one PMOS at 60 uA (gate AC-coupled, drain-gate inductor for bias, well at source), .noise input-referred, at tt/27 C, ss/-40 C, ff/85 C.
- Seen (nV/rtHz at 100 Hz; rms over 20 Hz-20 kHz): pfet_01v8 500/1 61.5 / 53.5 / 66.3 (1.68 / 1.46 / 1.83 uV) at tt / ss / ff; pfet_01v8_lvt 500/1 42.2 / 40.2 / 41.7 (1.35 / 1.26 / 1.37 uV); LVT at tt: 1000/1 31.5 (1.04 uV), 500/2 27.7 (1.00 uV), 1000/2 20.5 (0.79 uV).
- So the LVT device is quieter at equal size (about 0.7x the 1/f density), and at equal area L 2 beats L 1; the pair is LVT 500/2.
- Run after: `signoff sim signoff/classd.toml noise` with the LVT pair: the pair's 1/f part is 6.6 uV at the load per device at typical (26.1 uV per device in the first cut, at noise gain 17.4 instead of 8.7).
