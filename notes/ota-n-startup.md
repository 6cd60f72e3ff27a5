# OTA1's output common mode took 2.5 us to settle after the supply ramp
- Symptom: the NMOS-input OTA1 (spice/ota_n.spice, CMFB injector 3 x the sense side, 0..60 uA) held its outputs near AVDD until about 2 us after the start of a 0.5 us supply ramp; the output common mode came within 10 mV of its final value at 2.49 / 2.45 / 2.52 us at typical / slow / fast, after the channel benches' EN (2 us) and the resets' release (about 2.3 us). The ota cell it replaced took 1.9 to 2.2 us.
- Run: a start-up deck of the cell alone under /tmp (plain ngspice with signoff's corner models: AVDD and IB ramped from 0 in 0.5 us, VCM from AVDD/2 through 1 k, inputs at 0.6 AVDD through 20 k with 3 pF, 5 pF loads; schematic), device currents saved.
- Cause: at 1.5 us the injector was at its top (61 uA), so the pair took 44 to 47 uA a side against the loads' 59: 12 uA a side to lift N1 against the Miller capacitor, 7.7 pF since the noise cut (3.3 pF in the ota cell). The common mode slews out of the rail on the CMFB's range, not its gain.
- Fix: injector 6 x the sense side (60 uA at balance, 0..120 uA) with the fixed tail at 180 uA, so the pair keeps 60 uA a side and the range doubles; about 15 uA more a cell from AVDD.
- Run after: the same deck: 1.59 / 1.66 / 1.55 us; `signoff sim signoff/classd.toml stb` (schematic) cmpm1_deg 75.5 / 83.8 / 68.0 (was 81.5 / 85.7 / 77.7), pm1_deg and OTA1's gain unchanged (79.4 / 72.7 / 66.0 deg, 66.7 / 66.0 / 65.9 dB), AVDD current 525.4 / 523.7 / 527.1 uA a cell (510.7 / 509.2 / 512.2), output common mode 5.4 / 12.4 / 2.0 mV above VCM (8.7 / 19.9 / 2.6); noise unchanged (13.37 / 12.26 / 13.93 uVrms).
