# AVDD at idle 2.09 mW against the 2.0 mW budget: second stages at 120 uA, Rz retuned, VCM1 at 4.8 uA
- Symptom: `signoff sim signoff/classd.toml idle --corner typical` (run 5 of README.md; schematic with the extracted half bridge) gave AVDD 2.086 mW, 1.159 mA at 1.8 V, against the architecture's 2.0 mW (Budgets, idle power). The total, 3.98 mW, meets the row's 8 mW; this is a budget.
- Where the current goes (the .op of `signoff sim signoff/classd.toml stb --corner typical`, device currents echoed by an analysis copy of that run's deck under build/ana, plain ngspice, one thread; schematic): 563.1 uA a cell = PMOS reference 10 + CMFB NMOS reference 10 + loads' bias leg 60 + input tail 150 fixed and 29.5 from the CMFB + CMFB diode loads 9.8 + 10.2 + second stages 2 x 141.8. In the channel: two cells 1126 uA, VCM1's divider 18.9 uA (two 47.5 k bodies), the bench's IBIAS 10 uA (drawn from AVDD), and by difference about 4 uA of comparator switching. The second stages are half of it; 48 uA had to go.
- Candidates not taken: the loads' bias leg at 40 uA. A start-up deck (build/ana/su_*: the cell alone, AVDD ramped from 0 in 0.5 us, IB from classd's NMOS mirror 6/2 fed 10 uA, VCM from the channel's divider and MIM, inputs at 0.5 V through 20 k, 3 pF a side; plain ngspice, schematic) shows that NB2 at 0.7 V (0.99 / 0.97 / 1.05 us at typical / slow / fast) is not the end of start-up: N1 and N2 sit at AVDD and the outputs at AVSS until the loads, nearly at their final NB2 (0.755 V by 1.5 us), outpull half the fixed tail by about 15 uA and discharge N1 with Cc on it. The output common mode comes within 10 mV of VCM only at 2.03 / 1.89 / 2.16 us, with the cell as committed and after this change alike (2.027 / 1.889 / 2.159 and 2.025 / 1.887 / 2.157 us). A slower bias leg would move that further past EN at 2 us, so it stays at 60 uA. The CMFB currents (30 uA a cell) would have moved the offsets of notes/ota-cm-offset.md for little.
- Attempt 1 (kept). Fix: the second stages' loads XM7A/B from 14 to 12 units (141.8 to 121.5 uA a side, -81 uA for both cells); VCM1's bodies from l 100 to l 400 (188 k each, 4.8 uA, -14 uA; only gates hang on VCM1, the pole with its 1.8 pF MIM moves to 0.9 MHz, tau 0.17 us). With 120 uA alone gm6 falls from 2.30 to 2.05 mS (2.06 to 1.83 at fast) and the output pole with it: pm1_deg at fast fell from 62.0 to 57.5 (stb on a variant cell, build/ana/scan.sh, plain ngspice on the stb deck). The nulling resistor was scanned with it (w 1.41, l 2.0 / 2.7 / 3.0 / 3.2 / 3.5 / 4.0 / 4.5, 0.74 to 1.31 k): pm1 at fast 52.0 / 57.5 / 59.7 / 61.1 / 63.2 / 66.3 / 69.2 deg, while slow's crossing moves from 54 to 118 MHz and its pm1 peaks near 1.0 to 1.08 k (76.3 / 83.2 / 85.0 / 85.6 / 85.2 / 80.7 / 72.3 deg). Rz 1.08 k (l 3.5), about 1.1 x (1 + CL/Cc)/gm6, keeps every corner's phase margin at or above the old cell's but slow's (85.2 against 87.2); the gain margin, read by the same analysis copy at the loop's -180 deg, is 13.3 / 11.7 / 14.8 dB at typical / slow / fast (old cell 14.2 / 12.6 / 15.3); 1.2 k would bring slow to 10.6 dB with its crossing at 98 MHz.
- Run after (spice/ota.spice and spice/classd.spice as committed): `signoff sim signoff/classd.toml stb --corner typical` (and slow, fast; schematic, seconds each): pm1_deg 75.95 / 85.19 / 63.13 (was 74.27 / 87.19 / 62.05), pm2_deg 79.30 / 94.60 / 65.87 (76.87 / 91.75 / 64.75), cmpm1_deg 71.55 / 75.26 / 67.22 (70.64 / 74.07 / 66.58), cmpm2_deg 67.57 / 71.65 / 63.09 (67.05 / 70.84 / 62.85), a1_gain_lo_db = a1_gain_hi_db 71.46 / 73.03 / 69.05 (71.98 / 73.45 / 69.61) at typical / slow / fast; AVDD current a cell 522.6 / 526.3 / 520.2 uA (563.1 / 567.4 / 560.4); output common mode minus VCM from the .op, OTA1 -1.74 / +0.62 / -2.82 mV (-1.61 / +0.74 / -2.66), OTA2 -1.74 / -0.03 / -2.52 mV (-1.60 / +0.09 / -2.36). Crossings, same bench: `--corner fast --at vdd=1.62` pm1 / pm2 62.2 / 64.9, a1 gain 66.9 dB (67.1 in notes/ota-cm-offset.md); `--corner slow --at vdd=1.98` 85.7 / 96.3; `--corner slow --at temp=85` 78.3 / 81.9, `--corner fast --at temp=-40` 73.9 / 77.6, `--corner fast --at pvdd=3.0` 63.2 / 66.0, `--corner slow --at pvdd=3.6` 85.2 / 94.4; `signoff sim benches/crossings.toml stb --corner fast_rchigh,slow_rclow` 79.6 / 83.2 and 72.5 / 76.3 (doc/crossings.md, old cell: 76.6 / 79.2, 72.4 / 75.4, 62.1 / 64.9, 87.1 / 91.5, 78.1 / 80.4, 71.0 / 74.2); every cmpm above 61.9 deg, a1 gain above 66.9 dB. `signoff sim signoff/classd.toml noise --corner typical` (and slow, fast; schematic): out_noise_uv 23.180 / 21.059 / 24.397 (23.177 / 21.057 / 24.394), noise_ota1_uv 15.248 / 13.550 / 16.505. `signoff sim signoff/classd.toml reset --corner typical`: reset_dx1_mv 0.036, reset_dx2_mv 0.021. Channel, schematic with the extracted half bridge: `signoff sim signoff/classd.toml idle --corner typical --out build/idle1_t` (1.8 min): power_mw 3.805, AVDD 1.915 mW (was 2.086), DVDD 0.008, PVDD 1.882 mW, codes 4..4, X1 peak 0.254 V, X2 peak 0.131 V (0.25, 0.13); `signoff sim signoff/classd.toml dcgain --corner typical --out build/dcgain1_t`: gain_err_pct -0.331 / -0.349 % at +0.5 / -0.5 V (run 5: -0.348 / -0.348), codes 1..7, X1 peak 0.296 V, X2 peak 0.382 V. Start-up deck above: NB2 at 0.7 V at 0.98 / 0.96 / 1.05 us, VCM1 within 5 mV of AVDD/2 from 1.26 / 1.44 / 1.08 us (0.63 / 0.66 / 0.60 with the old divider), both before the output common mode. Not run: dcgain at slow and fast, eff, pulse, powerup, enable, quant, and any mismatch sample.
