# OTA1 gain test latched at slow
- Symptom: a1_gain_lo_db = a1_gain_hi_db = -164.9 at slow while the phase margins were fine.
- Run: signoff sim signoff/classd.toml stb --corner slow (gain copies with a level-shifted output-to-input DC servo).
- Cause: the servo has a second operating point: inputs at 0.59/1.49 V cut the PMOS pair off, both outputs rail at 1.60 V, and the shifted outputs hold the inputs there; the .op found it.
- Fix: servo in differential mode only, with the input common mode fixed at 0.25 V by a bench source, so the pair cannot be driven out of its range.
- Run after: a1_gain 81.2 / 78.7 / 76.0 dB at slow / typical / fast (outputs at +-0.45 V a side).
