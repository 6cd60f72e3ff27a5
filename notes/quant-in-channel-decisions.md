# Open: comparator decisions in the channel at slow against the bus read just before the strobe
- Symptom: reported by the channel-speed work (notes/channel-sim-speed.md): on 18 us dcgain records at slow with the bus and taps saved, comparators 5 to 7 at +0.5 V (0 to 2 at -0.5 V) decided 1 with the bus 25 to 100 mV below their taps' differential read 0.5 ns before the strobe, at every time-step setting tried, reltol 1e-4 included.
- Run: plain-ngspice copies of the dcgain deck with the bus and taps saved, measured by `python3 -m meas.decisions RECORD`; those records were not kept, and this was not run again here.
- Cause: not found. Numerics are ruled out by the tolerance sweep; candidates are the bus or taps moving within the regeneration (the strobe edge to about 2 ns after it at slow), and the dual-difference pair's common-mode error when bus and taps sit at different common modes.
- Fix: none yet; the dc_gain row holds at slow (-0.30 %, CI run 4). The next issue's model takes each comparator's trip point from block runs, and its agreement bench compares code histograms with a transistor run: that comparison is where this shows or goes.
- Run after: none.
