# OTA output common mode 22 to 41 mV above VCM: the tail mirrors ran at another |Vds| than their references
- Symptom: the .op of `signoff sim signoff/classd.toml stb --corner slow,typical,fast` (commit c201e9b, schematic) put the outputs' common mode above VCM by +40.7 / +27.2 / +21.5 mV (OTA1) and +39.3 / +27.2 / +22.0 mV (OTA2) at slow / typical / fast; OTA2's outputs are the quantizer's bus, and in the channel the outer comparators tripped up to 26 % inside their taps (notes/quant-in-channel-decisions.md).
- Run: the same stb deck with an `op` and every OTA2 device's id, vds, vgs, vdsat, gm, gds echoed in place of its .control (a /tmp copy, plain ngspice, about 1 s a corner), at c201e9b and for each trial below. Figures of this note are schematic unless marked.
- Cause: the common mode settles where the tail (fixed XMPT plus controlled XMTC) equals the loads' 2 x 90 uA, so every current error of the tail, the CMFB tail or the loads' leg shows as an offset of S, about 3.5 mV per uA (the CMFB pair's gm/2 of 0.12 mS times XMTC's 3). At slow: XMPT 141.9 uA for 150 (-5.4 %), of which about -2 % was its 10 um fingers against the reference's 8 um (finger width alone moved the offsets to +25.6 / +14.6 / +9.1 mV) and the rest its |Vds| of 0.31 V against the reference diode's 1.24 V (channel-length modulation near the knee, gds 13 uS); XMTC 2.8 x XMPD1 for 3 (same two causes); the CMFB tail XMCT 18.0 uA for 20 at |Vds| 0.13 V against XMNB's 0.71 V, which moves the pair's balance point by 1 uA, 3 uA of tail; the loads' leg XMPN2 1 % low at |Vds| 0.83 V. The spread over the corners follows the tail's |Vds|: 0.31 / 0.60 / 0.87 V (AVDD minus the 0.5 V summing node minus the LVT pair's |Vgs|).
- Trials (same /tmp op deck, OTA2 offset at slow / typical / fast, not committed): fixed tail 12 units and XMTC 6 units (8 um fingers) +18.0 / +10.1 / +5.9 mV; plus LVT PMOS for XMPD1/2 and XMTC +24.3 / +8.1 / -2.3 (their lower |Vgs| turns the ratio error's sign over the corners: 5.4 x at slow, 6.4 x at fast); plus an LVT CMFB pair +20.2 / +6.1 / -3.8, or a 60/1 pair +19.6 / +6.5 / -2.7; 12 + 6 units with a VCM replica under XMNB +7.2 / +4.3 / +2.5; the same with the drain shifters below (4/1) -3.8 / -3.0 / -3.1, but with 8/1 shifters cmpm2_deg 48.7 at fast (CMFB loop gain doubled; `signoff sim ... stb` on the uncommitted cell), so the 15 + 3 split stayed; 15 + 3 with shifters of 8/1, 12/1, 16/1, 24/1: -3.3 / -4.0 / -4.6, -1.9 / -3.0 / -3.7, -1.1 / -2.5 / -3.2, -0.2 / -1.8 / -2.5 mV.
- Fix (spice/ota.spice, commit db74d4f): each PMOS reference (XMPB, XMPN, XMPN2, XMPD1, XMPD2) keeps its gate where it was but has its drain lifted by a PMOS with its gate at AVSS (24/1 at 10 uA, 144/1 at 60 uA), whose |Vgs| (1.29 / 1.23 / 1.19 V at 10 uA, n-well at AVDD) lands within 0.08 V of the tail node: XMPB's |Vds| 0.33 / 0.57 / 0.80 V against the tail's 0.31 / 0.60 / 0.87 V, so XMPT gives 150.06 / 150.18 / 150.12 uA and XMTC 3.00 / 3.00 / 3.01 times XMPD1; the loads' leg moves with the tail. XMNB's drain sits under a replica of a CMFB pair device (XMCR, gate at VCM) at the CMFB tail's own voltage: XMCT 20.04 / 20.00 / 19.93 uA. Every PMOS mirror device has 8 um fingers. The second stages' loads go from 15 to 14 units, 142 uA at typical (with their reference at a lower |Vds| 15 units gave 150 uA and 9 uA more a cell than before).
- Run after (commit db74d4f): `signoff sim signoff/classd.toml stb --corner slow,typical,fast` (10 s wall with -j 1): output common mode minus VCM +0.7 / -1.6 / -2.7 mV (OTA1), +0.1 / -1.6 / -2.4 mV (OTA2) from the .op; pm1_deg 87.2 / 74.3 / 62.0 (was 87.7 / 75.2 / 63.2), pm2_deg 91.7 / 76.9 / 64.8 (92.1 / 77.7 / 65.8), cmpm1_deg 74.1 / 70.6 / 66.6 (74.7 / 71.1 / 66.9), cmpm2_deg 70.8 / 67.1 / 62.9 (72.1 / 67.9 / 63.5), a1_gain 73.5 / 72.0 / 69.6 dB (73.5 / 72.1 / 69.8); AVDD current a cell 567.4 / 563.1 / 560.4 uA (565.8 / 570.7 / 574.5); summing nodes unchanged (vsum 0.482 / 0.500 / 0.517 and 0.467 / 0.500 / 0.533 V). `signoff sim signoff/classd.toml noise --corner typical` (2 s): out_noise_uv 23.177 (23.181 at c201e9b), noise_ota1_uv 15.244 (15.25). `signoff sim signoff/classd.toml reset --corner typical` (16 s): reset_dx1_mv 0.030, reset_dx2_mv 0.023 (0.031, 0.024 in notes/reset-bench-figures.md). Channel, schematic with the extracted half bridge: `signoff sim signoff/classd.toml dcgain --corner slow` (6.0 min wall, two runs side by side): gain_err_pct -0.310 / -0.310 % at +0.5 / -0.5 V (README's run 4: -0.301 / -0.296), X1 peak 0.215 V, X2 peak 0.335 V, codes 1..7; at typical (5.6 min) -0.348 / -0.348 % (run 4: -0.348 / -0.347), X2 peak 0.382 V; at fast (8.9 min) -0.342 / -0.383 % (run 4: -0.381 / -0.355), X2 peak 0.449 V; `signoff sim signoff/classd.toml idle --corner typical` (5.1 min): power_mw 3.976 (AVDD 2.086, DVDD 0.008, PVDD 1.882 mW; README's run 4: 4.13, AVDD 2.11, PVDD 2.01), codes 4..4. Decision records at slow (the decks that dcgain writes with the bus and taps saved, plain `ngspice -b`, one thread each, 250 / 252 s): see notes/quant-in-channel-decisions.md, Run after. Start-up (a /tmp deck: the cell alone, AVDD ramped from 0 in 0.5 us, IB sunk by classd's NMOS mirror 6/2 fed 10 uA, inputs 0.5 V, VCM AVDD/2): NB2 passes 0.6 V at 0.829 / 0.812 / 0.811 us and 0.7 V at 0.967 / 0.987 / 1.055 us at slow / typical / fast, against 0.830 / 0.811 / 0.809 and 0.970 / 0.986 / 1.048 us at c201e9b; no AVDD current above the settled value during the ramp. That deck with an ideal 10 uA sink on IB, as notes/ota-bias-startup.md ran it, fails with the new cell at typical: its t = 0 point puts IB at -68 V (at AVDD 0 the reference leg, which needs AVDD above about 1.3 V to carry 10 uA through XMDB, cannot take the ideal sink's current) and the transient stops at 0.23 us, timestep too small (/tmp deck, 0.7 s; the c201e9b cell ran it as that note says); the channel's IB sinks are NMOS mirrors, which ran above. Crossings (stb .op, OTA1 / OTA2 minus VCM): `--corner slow --at vdd=1.98` -0.4 / +0.3 mV, `--corner fast --at vdd=1.62` -3.3 / -4.2 mV (pm2_deg 63.9, a1_gain 67.1 dB), `signoff sim benches/crossings.toml stb --corner fast_rchigh,slow_rclow` -2.7 / -2.4 and +0.7 / +0.1 mV. The residual of -1.6 to -2.7 mV at typical and fast is the loads' own mirror (XM3 at |Vds| 0.65-0.69 V against XMNB2's 0.73-0.76 V) and a few tenths of a per cent elsewhere. `signoff sim signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0 -j 3` (commit 23cef59, cell as db74d4f; 2.1 min): OUTP-OUTN peak 0.13 / 0.26 nV at slow and 0.018 / 0.080 nV at fast, PVDD first / last (doc/powerup.md: 0.16 / 0.47 and 0.02 / 0.08 nV), level-shifter peaks 0.91 / 0.67 / 0.60 / 0.43 V as before; `signoff sim signoff/classd.toml enable --corner typical` (5.4 min): en_fall_step_mv -1494.4, en_rise_step_mv +1532.8, en_rise_over_mv +134.1 (doc/powerup.md: -1481.8, +1537.0, +138.7). `signoff sim signoff/classd.toml eff --corner typical` (2.8 min): eff_pct 87.285 (README's run 4: 87.6), load 98.57 mW, bridge and supply path 7.78 mW (7.4), the filter's stored-energy change 1.28 mW (0.85). Not run: quant, tripcm (the bus held at VCM2 by the bench), decision records at typical and fast, and any mismatch sample of the CMFB.
