# make compare: the model's X1 and X2 peaks were read at the strobes only
- Symptom: the first `make compare` (model/compare.py, typical, 22 us transistor runs at 0 V and +0.5 V) printed three mismatches: X1 peak 0.047 V on the model against 0.254 V on the transistors at idle, X2 0.054 against 0.131 V, and X1 0.286 against 0.395 V at +0.5 V, while the code histograms agreed within 0.03.
- Cause: the bench took the model's peaks from its record, one X1 and X2 value a sample at the strobe, where the carrier ripple is near its zero crossing; the transistors' peaks are the largest value of the whole waveform.
- Fix: the model's peaks come from its own printout (x1_peak_v, x2_peak_v: every 3.9 ns step after the settling time), the same window as the transistors' (from 1 us after switching starts).
- Run after (`make compare`, commit after 71c16d8): idle X1 0.212 / 0.254 V, X2 0.122 / 0.131 V (model / transistors); +0.5 V X1 0.374 / 0.395 V, X2 0.438 / 0.437 V; code shares within 0.03; 0 mismatches.
