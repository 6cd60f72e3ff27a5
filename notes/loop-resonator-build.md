# Loop: the resonator built as a res_high_po T, and its crossed-spread check
- Symptom: the reviewed proposal (notes/loop-resonator-proposal.md) drew Rres as 8 x 1 Mohm of res_xhigh_po a side; that device loses its temperature coefficient in ngspice, is slow and can give a false operating point, and its spread and drift (6.3..10.2 Mohm) do not follow Rfb1 (review, doc/design_review.rst, rows Q1 to Q12).
- Fix: a T of res_high_po a side, two 200 kohm arms (w 0.35) and a 10.5 kohm shunt (w 1.41) across the two mids: Rres = 2 Ra + Ra^2/Rc = 8 Mohm, crossed like Rfb1 (X2N to SP1); the same material as Rfb1 and R12, so the notch and the gain error follow the RC spread. C1 27 pF, C2 23 pF; Rcm1 takes the T's 1 uA of common-mode current.
- Runs after (schematic): `signoff sim signoff/classd.toml stb --corner typical|slow|fast`: pm1 76.8 / 86.1 / 64.1 deg, pm2 78.6 / 93.8 / 65.1, cmpm1 71.6 / 75.3 / 67.2, cmpm2 67.5 / 71.6 / 63.1; summing nodes 0.50 / 0.48 / 0.52 V (INT1). `... noise`: 23.97 / 21.77 / 25.22 uVrms (23.18 / 21.06 / 24.40 before). Model with the corner's block runs (`... model_thdn --corner typical,slow,fast`): THD+N -87.77 / -86.92 / -87.78 dB with the .noise estimate added (-81.70 / -81.72 / -88.17 before), -89.53 / -88.76 / -90.36 dB without it; codes 1..7. Logic bench: recovery from a 2x overload 4.56 us, the longest run at full scale, 20 Hz, PVDD 3.0 V 18,254 samples.
- Crossed spreads (review rows Q3, Q4, Q6): `python3 model/spread_check.py P -j 3` on the typical block runs' parameters, 54 points (C x0.76 / 1 / 1.27, PVDD 3.0 / 3.3 / 3.6 with the thresholds, outer comparators 0 or 30 mV inward, Rres x0.85 / 1 / 1.15), no noise: worst THD+N -87.4 dB; 14 points reach code 0 or 8 at 1 kHz or 20 kHz, all at C x0.76 (at PVDD 3.0 V, or with 30 mV offsets, or Rres x0.85). The loop before the resonator on the same points: worst -82.2 dB, 12 points at code 0 or 8, the same corner of the spread.
