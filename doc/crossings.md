# Crossed corners (issue 2, design-review finding F)

Each block's shortest bench run once, outside CI, at the crossings that the specification's ranges
allow (AVDD 1.62 to 1.98 V, PVDD 3.0 to 3.6 V, -40 to 85 C, the kit's process, res and cap
corners). The locked corners stay as they are; no row changed. stb and noise ran on the schematic
at commit 685ad9d (the OTA of db74d4f; their first run, at 4b64ed3 with the earlier OTA, met every
row too), quant on the schematic at commit 4b64ed3 (--samples 0: no mismatch; its deck drives the
quantizer from the bench, so the OTA's change does not reach it); pulse ran on the extracted half bridge (the
merged netlist that make builds) at commit e382b6c (the drawing with the decap of 49 units), with the
level shifters and kit cells as schematic. Its first run, at commit 5d8a9aa on the drawing with 112
decap units, is kept below for the rail figures. Each row's limit is the specification's: phase margins >= 55 deg (OTA) and >= 45 deg
(CMFB), output noise <= 60 uVrms, offsets within +-30 mV, no bubbles, the one-slot pulse's held
level >= 90% of PVDD, dead time > 0.

## Commands

`signoff sim --at` moves temperature and supplies; it cannot move the res and cap corners, so for
the passives-against-transistors crossings benches/crossings.toml stood in: the channel's
configuration with two more corners (ff with res and cap high, ss with res and cap low).

stb and noise were run again on the OTA of db74d4f with the same commands less `quant` and
`--samples 0`, into build/rec/x2_slow_hot, x2_fast_cold, x2_slow_pvhi, x2_fast_pvlo and x2_rc.

| crossing | settings | command (from the project's root) |
|---|---|---|
| slow, hot | ss, AVDD 1.62 V, 85 C, PVDD 3.0 V, res/cap high | `signoff sim signoff/classd.toml stb noise quant --corner slow --at temp=85 --samples 0 -j 1 --out build/rec/x_slow_hot`; pulse: `signoff sim signoff/classd.toml pulse --corner slow --at temp=85 -j 1 --out build/rec/xp2_slow_hot` |
| fast, cold | ff, AVDD 1.98 V, -40 C, PVDD 3.6 V, res/cap low | the same with `--corner fast --at temp=-40` (x_fast_cold, xp2_fast_cold) |
| slow at PVDD 3.6 V | ss, AVDD 1.62 V, -40 C, PVDD 3.6 V | `--corner slow --at pvdd=3.6` (x_slow_pvhi, xp2_slow_pvhi) |
| fast at PVDD 3.0 V | ff, AVDD 1.98 V, 85 C, PVDD 3.0 V | `--corner fast --at pvdd=3.0` (x_fast_pvlo, xp2_fast_pvlo) |
| ff, res and cap high | ff, 1.98 V, 85 C, PVDD 3.6 V, res/cap high | `signoff sim benches/crossings.toml stb noise quant --corner fast_rchigh,slow_rclow --samples 0 -j 1 --out build/rec/x_rc2`; pulse `signoff sim benches/crossings.toml pulse --corner fast_rchigh,slow_rclow -j 2 --out build/rec/xp2_rc` |
| ss, res and cap low | ss, 1.62 V, -40 C, PVDD 3.0 V, res/cap low | as above, `slow_rclow` (x_rc2; pulse xp2_rc) |

## Figures

| figure | slow, 85 C | fast, -40 C | slow, PVDD 3.6 | fast, PVDD 3.0 | ff, RC high | ss, RC low |
|---|---|---|---|---|---|---|
| pm1_deg / pm2_deg | 76.6 / 79.2 | 72.4 / 75.4 | 87.1 / 91.5 | 62.1 / 64.9 | 78.1 / 80.4 | 71.0 / 74.2 |
| cmpm1_deg / cmpm2_deg | 72.4 / 68.8 | 68.9 / 65.3 | 73.5 / 69.6 | 66.6 / 63.0 | 73.6 / 70.0 | 66.5 / 63.2 |
| vsum1_v / vsum2_v | 0.48 / 0.47 | 0.52 / 0.53 | 0.52 / 0.48 | 0.48 / 0.51 | 0.52 / 0.53 | 0.48 / 0.47 |
| a1_gain_db (OTA1 at +-0.45 V) | 70.8 | 72.7 | 73.5 | 69.6 | 71.2 | 72.1 |
| out_noise_uv (.noise estimate) | 26.4 | 19.4 | 21.1 | 24.4 | 26.5 | 19.4 |
| offset_mv (eight comparators) | -4.1..+2.8 | -6.9..+4.6 | -4.9..+4.8 | -5.2..+4.0 | -5.7..+2.5 | -5.3..+3.1 |
| bubbles | 0 | 0 | 0 | 0 | 0 | 0 |
| peak_pct (held level, OUTP..OUTN) | 99.99..100.49 | 99.98..100.28 | 99.98..100.31 | 99.98..100.44 | 99.98..100.39 | 99.98..100.35 |
| dead_ns (least) / dead_max_ns | 2.27 / 2.71 | 1.18 / 1.48 | 1.42 / 1.71 | 1.90 / 2.19 | 1.56 / 1.84 | 1.78 / 2.17 |
| ron_p_ohm / ron_n_ohm (devices, no metal) | 0.86 / 0.88 | 0.46 / 0.47 | 0.51 / 0.51 | 0.76 / 0.79 | 0.65 / 0.70 | 0.61 / 0.57 |
| overshoot_v / undershoot_v (worst node) | 0.88 / 0.64 | 1.04 / 0.73 | 1.09 / 0.83 | 0.88 / 0.63 | 0.89 / 0.64 | 1.08 / 0.82 |
| diode_pc / rail_dev_v | 65.0 / 0.25 | 33.5 / 0.48 | 39.0 / 0.44 | 42.4 / 0.27 | 38.6 / 0.38 | 41.7 / 0.30 |
| rail_dev_v, first drawing (112 decap units, 5d8a9aa) | 0.20 | 0.39 | 0.33 | 0.20 | 0.30 | 0.22 |

## Reading

- Every row holds at every crossing; nothing failed, so no case was added as a row and nothing is
  listed. The least margins: OTA1's phase margin 62.1 deg at fast with PVDD 3.0 V (the fast
  corner's 62.0 deg is the same case), the least dead time 1.18 ns at fast and cold.
- Outside the rows: Ron at slow and 85 C is 0.86 / 0.88 ohm without metal (0.88 / 0.93 with the
  drawn straps), the highest of all cases, under the architecture's 1 ohm at slow; the diode charge
  at an edge is highest there too (65 pC), where the dead time is longest (2.7 ns).
- The decap's cut from 112 to 49 units (notes/half-bridge-area.md) raised the rails' first dip at an
  edge (rail_dev_v) by 0.05 to 0.11 V, most at PVDD 3.6 V (0.48 V at fast and cold). The ring still
  dies out: from 5 to 10 ns after each OUTP edge PVDD - PVSS stays within 30 mV of its setting (26 mV
  on the first drawing) and within 5 mV from 10 ns on (read from the runs' pulse.dat by a throwaway
  script, not kept). No other figure moved by more than 0.01 % of PVDD, 0.02 ns,
  0.02 V or 1.7 pC (the diode charge at slow and hot, and at fast with PVDD 3.0 V).
- Not run at the crossings: the whole-channel benches (dcgain, idle, eff) and the mismatch samples.

## stb again after the OTA's power cut and the resonator

The OTA's second stages went from 140 to 120 uA with the nulling resistor at 1.08 kohm
(notes/avdd-idle-budget.md) and the loop took the resonator with C1 27 pF and C2 23 pF
(notes/loop-resonator-build.md) after the record above. The stb bench was run again at the crossings
on run 7's circuit (the ota cell as OTA1, with Rcm1; schematic): `signoff sim signoff/classd.toml stb
--corner CORNER --at ...` and `signoff sim benches/crossings.toml stb --corner fast_rchigh,slow_rclow`.

| crossing | pm1 | pm2 | cmpm1 | cmpm2 | OTA1 gain at +-0.45 V a side | summing nodes INT1 / INT2 |
|---|---|---|---|---|---|---|
| fast, AVDD 1.62 V | 63.2 | 64.1 | 66.1 | 61.9 | 66.9 dB | 0.517 / 0.485 V |
| slow, AVDD 1.98 V | 86.5 | 95.5 | 77.4 | 73.5 | 73.9 dB | 0.482 / 0.515 V |
| slow, 85 C | 79.2 | 81.3 | 73.4 | 69.3 | 70.4 dB | 0.482 / 0.467 V |
| fast, -40 C | 74.8 | 76.9 | 69.7 | 65.7 | 72.0 dB | 0.518 / 0.533 V |
| fast, PVDD 3.0 V | 64.2 | 65.3 | 67.3 | 63.2 | 69.0 dB | 0.481 / 0.515 V |
| slow, PVDD 3.6 V | 86.1 | 93.6 | 74.6 | 70.4 | 73.0 dB | 0.518 / 0.485 V |
| ff, res and cap high | 80.5 | 82.6 | 74.6 | 70.5 | 70.7 dB | 0.518 / 0.533 V |
| ss, res and cap low | 73.5 | 75.6 | 67.2 | 63.4 | 71.5 dB | 0.482 / 0.467 V |

Every phase margin holds; the least is OTA1's, 63.2 deg at fast with AVDD 1.62 V. pulse, quant and
noise were not run again at the crossings (their blocks did not change, but for the noise bench's
INT1 network).

After INT1's noise cut (OTA1 the NMOS-input cell, no Rcm1) OTA1 was run again at the first six
crossings above and at input common mode 0.8 and 1.0 V: pm1 65.9 deg or more and its gain at +-0.45 V
a side 63.6 dB or more (schematic, notes/ota-n-first-cut.md). The table above is not rerun on it.
