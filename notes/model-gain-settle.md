# model_gain: a window 1 us after switching starts left the model 0.7 % off the transistors
- Symptom: the first model_gain run at typical (`signoff sim signoff/classd.toml model_gain --corner typical`, 8 us transistor runs, window of 16 samples from 1 us after switching starts) gave agree_pct +0.13 % at +0.5 V and -0.65 % at -0.5 V: transistors -0.340 / -0.345 %, model -0.214 / -0.992 %.
- Run: the same model with the bench's own block-run parameters for 40 us at -0.5 V, the corrected gain error of every 16-sample window: -0.27..+0.02 % for windows starting within 0.75 us of switching, -0.99 % at 1.0 us, -0.70..-0.44 % at 1.25..2.0 us, then -0.46..-0.18 % around a settled -0.316 % from 2.5 us on. The transistor record's windows: -0.22, -0.30, -0.34, -0.35 % from 0.5 to 1.25 us.
- Cause: the correction Rfb1 C1 dX1/Tw leaves a residual of about 4 % of itself in the model (the summing node is not a virtual ground at the 2 MHz carrier with a 23 MHz OTA), so a window over which X1 still moves by 0.3 V, as it does while the model's loop settles after the reset, is off by up to 0.7 %. Settled windows move X1 by 0.1 V at most: +-0.12 %.
- Fix: model_gain's window starts 2.5 us after switching (transistor runs of 9.5 us in place of 8).
