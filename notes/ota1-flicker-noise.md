# OTA1 flicker noise five times over the row
- Symptom: out_noise_uv = 306.8 at typical (noise_ota1_uv 305.8, noise_res_uv 24.7) against 60 uVrms.
- Run: signoff sim signoff/classd.toml noise --corner typical with the first-cut OTA (NMOS loads 20/1 at 50 uA, CMFB on their gates).
- Cause: 1/f noise of the first-stage NMOS loads (3.2 uV/rtHz each at 632 Hz at the load): input-referred it goes as I3/L^2, times the noise gain 17.4 of the 0.25 V summing node.
- Fix: loads 144/16 from their own bias diode; CMFB moved to a controlled share of the input tail (its noise is then common mode); Cc 2.2 pF.
- Run after: out_noise_uv 45.7 / 52.1 / 56.1 at slow / typical / fast; now the input pair's own 1/f (26 uV each at typical) leads.
