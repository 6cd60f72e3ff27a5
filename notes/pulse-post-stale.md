# pulse bench: post newer than the deck of a running simulation
- Symptom: the slow run's post failed with "no vector ls_in_p" in pulse.dat.
- Run: signoff sim signoff/classd.toml pulse --corner slow, started before ls_skew_ns was added.
- Cause: meas/pulse.py gained the level-shifter vectors while that simulation ran on the older deck, which did not write them.
- Fix: none to the design; the deck and its post were changed together and the run was repeated.
- Run after: the repeated slow run printed every figure: peak_pct 107.64 and 134.21, dead_ns 1.171, ls_skew_ns -0.131.
