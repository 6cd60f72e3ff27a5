# Common-mode loop gain measured as nothing
- Symptom: stb at typical printed pm1_deg and pm2_deg but "the measure ugfcm1_hz, ugfcm2_hz ... found nothing": the CM loop gain was -170 dB at 1 Hz.
- Run: signoff sim signoff/classd.toml stb --corner typical (first cut of the bench).
- Cause: the CMFB sense resistors sat inside the cell on the OTA's output pins, on the driver side of the probe, so the probe broke only the weak CM path through C1 and the pair, not the CMFB loop.
- Fix: ota = ota_core + ota_cmsense in spice/ota.spice; the bench places the probe between the core's output stage and all loads, its own CM sense included.
- Run after: same command: cmpm1_deg 64.7, cmpm2_deg 64.1 (first-cut OTA); with the OTA as committed in 3322bfd 72.8/73.1/69.5 deg at slow/typical/fast.
