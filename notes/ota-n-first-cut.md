# The NMOS-input OTA1's first cut: 20 deg of phase margin and 55 dB at fast
- Symptom: with Rcm1 gone and OTA1 a new NMOS-input cell (spice/ota_n.spice: LVT pair 500/2 at 90 uA, PMOS loads 540/20, LVT PMOS second stage 120/0.5, Cc 4.4 pF, Rz 1.08 k), out_noise_uv fell to 13.2 uVrms at typical, but pm1_deg read 45.3 / 62.8 / 19.8 deg and a1_gain_lo_db 62.6 / 62.0 / 54.8 dB at typical / slow / fast.
- Run: `signoff sim signoff/classd.toml stb --corner typical` (and slow, fast) and the noise bench, schematic; then a scan of variants on a copy of the tree (/tmp, stb and noise at the three corners each, schematic) with the device figures printed by an .op copy of the stb deck.
- Cause: the second stage's PMOS sets the first stage's output level, N1 = AVDD - Vsg6, and the LVT device's Vsg falls to 0.32 V at ff, 85 C, under the 0.29 V Vdsat of the L 20 loads plus margin: the loads left saturation (gds 28 uS) and the gain fell. A PMOS second stage also needs about eight times the NMOS one's gate area for its gm (1.3 to 1.7 mS at 120 uA), and that gate sits on N1: the output pole came down to about 20 to 30 MHz, under the loop's crossing.
- Fix: loads 360/10 (Vdsat 0.22 V; their 1/f rises to 1.9 uV at the load, from 1.4), the pair at 60 uA each (tail 150 uA; gm1 1.2 to 1.4 mS, less crossing to carry and 30 uA a side back to the AVDD budget), the second stage 240/1 (33 dB, Vsg 0.40 V at fast), Cc 7.7 pF so the crossing sits at 21 to 27 MHz under that pole, and Rz 1.43 k so its zero meets the output pole at fast (scanned 1.08 to 1.84 k with Cc 6.6 and 8.8 pF: at 1.84 k slow's crossing ran to 85 MHz and 23 deg).
- Run after (the same commands on the committed cell, schematic): pm1_deg 79.4 / 72.7 / 66.0, cmpm1_deg 81.5 / 85.7 / 77.7, a1_gain_lo_db 66.7 / 66.0 / 65.9 dB, out_noise_uv 13.37 / 12.25 / 13.93 uVrms at typical / slow / fast; at the crossings (fast at AVDD 1.62 V, slow at 1.98 V, slow hot, fast cold, each end of PVDD) and at input common mode 0.8 and 1.0 V, pm1 65.9 deg or more and the gain 63.6 dB or more.
