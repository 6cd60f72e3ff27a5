# OTA1 gain fell to 59 dB at fast with the LVT pair's well at its tail
- Symptom: a1_gain_lo_db = a1_gain_hi_db = 59.2 and pm1_deg 59.9 at fast (76.0 dB with the regular pfet_01v8 pair at 0.25 V inputs).
- Run: `signoff sim signoff/classd.toml stb --corner fast`, LVT pair 500/2 with its n-well at the tail, summing nodes at 0.5 V.
- Cause: at ff, 85 C the LVT pair needs only 0.39 V of |Vgs|, so its tail sat at 0.89 V, only 0.25 V above the first-stage outputs (the second stages' Vgs, 0.63-0.65 V): the pair ran near the edge of saturation with gds 30-40 uS, ten times its saturated value.
- Fix: the pair's n-well moved to AVDD; the body effect raises |Vgs| most where the headroom is widest (0.58 V at ff, 1.98 V; 0.83 V at ss, 1.62 V, where the tail still keeps 0.24 V).
- Run after: same command: a1_gain 69.8 dB, pm1_deg 63.2 at fast; 73.5 dB / 87.7 deg at slow and 72.1 dB / 75.2 deg at typical.
