# quant: the SR latch gave every comparator a hysteresis of about 8 mV
- Symptom: with the bus fix in place, all eight offsets came out positive on the rising ramp, +6.5 to +15.7 mV, mirror comparators (3 and 4) alike instead of opposite.
- Run: plain-deck variants of the quant deck at typical in /tmp (taps 0.5 pF, bus 2 pF behind 4.24 kohm; and taps 1 pF, bus 4 pF), run by ngspice and meas/quant.py.
- Cause: a NAND SR latch read straight from XP/XQ loads them by its own state (the input device of the NAND whose other input is high has its channel on), so the node of the last decision's side discharges slower: the comparator favours repeating its last decision.
- Fix: XP and XQ each drive one equal inverter (same load in reset whatever the state) and a NOR SR latch holds the decision.
- Run after: `signoff sim signoff/classd.toml quant --corner typical --samples 0`: offsets -5.2 .. +4.3 mV, mirror pairs of opposite sign.
