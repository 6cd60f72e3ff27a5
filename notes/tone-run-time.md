# The tone bench's transistor run nearly met its time-out
- Symptom: the 270.5 us transistor run of `make tone` ended after 148 min, 2 min short of the 150 min that model/tone.py gave it; a longer run would have been killed and the bench would have failed with no figure.
- Run: `nohup taskset -c 6,7 make tone` at typical on a677fda (doc/tone.md), beside other designers' runs (4 to 7 processes on 8 cores).
- Cause: 467,899 time points (1,730 a microsecond) at about 19 ms of wall time each: 1.8 us of circuit time a minute, against the 5.6 us a minute of the dcgain deck on a quieter machine (notes/channel-sim-speed.md). The 60-100 min first estimated assumed that speed.
- Fix: model/tone.py gives the transistor run 300 min and signoff/classd.toml the bench 320 (13fcf7a, comments from this run).
- Run after: none with the new time-out; the figures of doc/tone.md come from the run above, which finished inside the old one.
