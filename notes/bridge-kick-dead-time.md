# half bridge: gate kicks over the 10% line, supply bounce, dead time under 1 ns
- Symptom: first full pulse run at typical printed dead_ns = -375 (then -0.33 ns with the overlap measured as its duration), dead_max_ns = 0.91, peak_pct up to 126, chip PVDD 3.02 to 3.64 V.
- Run: signoff sim signoff/classd.toml pulse --corner typical (first cut of spice/half_bridge.spice: hold drivers 200 um P on gp, 50 um N on gn; sense weak devices L = 0.5 um; no decoupling), and 1 us variants in /tmp/bridge/exp.
- Cause: OUT's hard edge (about 10 V/ns) pushed current through the off switch's Cgd into its gate and lifted its drive over 10% of PVDD for 0.3 ns while the other switch was on; the 1 nH bond wires rang +-0.3 V with the few pF between the chip's rails; the sense inverters were too fast for a 1 ns dead time.
- Fix: hold drivers doubled (gp pull-up 400 um, gn pull-down 100 um), turn-on drivers softened (60 um each), sense weak devices L = 2 um, 30 pF g5v0d10v5 MOS decoupling in the half bridge; the measure now times an overlap as minus its duration (meas/pulse.py, tests/test_pulse.py).
- Run after: signoff sim ... pulse at typical, slow, fast: dead_ns = 1.097, 1.171, 1.023 (dead_max_ns 2.43, 2.76, 2.20); chip PVDD 3.06 to 3.58 V at typical.
