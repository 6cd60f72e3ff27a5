# Sampled X2 ripple at a slot-7 strobe took the codes out of range (design-review finding B)
- Symptom: with the hand-estimate coefficients (C1 30 pF, R12 40 k, Rfb2 140 k, C2 10 pF: c1 0.57, c2 1.18) and the strobe at the start of slot 7, the model showed a sampled X2 ripple of 0.83 LSB, idle codes 1..6 and -6 dBFS codes 0..8.
- Run: `python3 model/loop_design.py` (first version, ideal sampled-data model, nominal RC).
- Cause: the direct Rfb2 path puts a triangle on X2 whose mean crossings sit at the centres of the merged pulses (the sample boundaries plus the output delay); the X1 path adds a term of the same sign before those points. A strobe 42 ns ahead of the centre samples 0.8 LSB of it; c2 sets its slope.
- Fix: the strobe moved to the falling clock edge in the middle of slot 7 (26 ns ahead), and a search (`choose()`) over strobe phase in half slots, R12 and Rfb2 for the least ripple with loop gain >= 45 dB at RC-high and a bounded NTF: R12 40 k, Rfb2 210 k, Rff 70 k, C2 20 pF, strobe 7.5 slots.
- Run after: `python3 model/loop_design.py --search`: ripple 0.24 LSB nominal (0.17 RC-high, 0.36 RC-low: still above 1/4 LSB there), idle codes 3..5 and -6 dBFS codes within 1..7 at all three RC spreads, loop gain 45.1..54.0 dB.
