# make compare on run 7's circuit: code 6 took 0.603 of the +0.5 V samples on the model, 0.712 on the transistors
- Symptom: `make compare` (typical, 22 us transistor runs, the extracted bridge) printed one mismatch: at +0.5 V code 6 took 0.603 of 73 samples on the model against 0.712 on the transistors (limit 0.10); idle and the X1, X2 peaks agreed. The same figures again on f361712 (`signoff sim signoff/classd.toml compare --corner typical --out build/cmp/typ_base`).
- Run: the model's quantizer on the transistors' own X2 (`python3 -m meas.requant RECORD model.params`); each integrator's lag behind its ideal ramp after the bridge edges of the same records; the model started from 25 integrator states at the reset's release (a build/ copy of the model, r 0..8 kohm a side in x = -r gu); the compare's +0.5 V deck cut to 60 us with the bus saved (plain ngspice, one thread, 33 min, f361712), and cut to 2.7 us with the resets, summing nodes and OTA1's output common mode saved.
- Cause: three model values and the bench's window. (1) The bus lag: the model took 10.4 ns (1.58 kohm and an estimated 1 kohm of OTA2 into 4 pF), but its X2 is OTA2's output node, which C2's feedback holds; the channel's bus follows X2 6.75 ns late (fit on the 60 us run: 0.07 mV rms, 2.6 mV for 10.4 ns). (2) The comparators decide on their input 0.70 ns after the strobe's source edge, not at 1.0 ns (their output delay at 1 mV). With 10.43 / 1.0 ns the model's quantizer decides 5 of the 60 us run's 225 strobes otherwise than the comparators did from the same X2; with 6.55 / 0.70 ns none (2 and 0 of the compare's 73). (3) OTA1's pole: the model took OTA1's open-loop crossing into a grounded 30 pF (22.2 MHz, model/ota.sp), so its INT1 lagged 6.6 ns behind the ideal ramp; the transistors' INT1 lags 3.7 ns, INT2 6.5 ns (model 5.9), read alike (meas/intlag.py). In the steady state (+0.5 V, from 8 us) code 6 takes 0.782 of 197 transistor samples, 0.724 on the old model (0.690..0.746 in its 197-sample windows), 0.762 on the new (0.741..0.797). (4) The window starts 1 us after switching, in the start-up (X1 peak per 2 us on the transistors 0.447, 0.349, 0.327, ... V): the transistors release their resets with X1 0.12 V and X2 0.06 V held (the OTAs drive the reset switches, their output common mode still rising at EN, 1.75 to 2.1 us), the model from zero. Over the 25 start states the worst share difference spans 0.000..0.109 on the old model and 0.000..0.150 on the new, median 0.028 for both, and the X1 peak 0.29..0.51 V: the 73-sample figures at +0.5 V cannot tell the two models apart, and the old model's 0.110 was its draw from the ideal reset.
- Fix: block runs at the corner for the three values (model/params.py): model/qbus.sp (the bus lag from the quantizer's ports at a strobe, 1 mV/ns ramp, meas/qtime.py; 2.4 to 3 s), model/qcmp.sp (the sampling instant, bisection on 1 mV/ns ramps through comparators 4 and 6 both ways, 7 to 11 s), model/intlag.sp (each integrator's lag in the loop filter, and the OTA pole that gives the model's integrator the same lag, meas/intlag.py; 7 to 10 s). They run beside pulse (221 s) and quant (116 s): the model benches' wall time is unchanged, about 20 s of one core a corner more. Not changed: the model's ideal reset; X1's edge spike (notes/model-x1-edge-spike.md); the window (a steady-state window, say from 8 us over 60 samples or more, would judge the model rather than its start).
- Run after: typical (`signoff sim signoff/classd.toml compare --corner typical --out build/cmp/typ_fix2`, 510a8c6, 13 min): 0 mismatches; tbus 6.55 ns, tcmp 0.70 ns, OTA poles 40.9 / 23.3 MHz; +0.5 V codes 4/5/6/7 0.014 / 0.192 / 0.630 / 0.164 (model) against 0 / 0.178 / 0.712 / 0.110 (transistors), 0.082 apart; X1 0.439 / 0.447 V, X2 0.421 / 0.405 V; idle code 4 on both, X1 0.244 / 0.279 V, X2 0.108 / 0.117 V. Fast (`--corner fast --out build/cmp/fast_fix2`, 510a8c6, 18 min): 0 mismatches; tbus 5.18 ns, tcmp 0.51 ns, OTA poles 40.2 / 26.5 MHz; +0.5 V codes 4/5/6/7 0 / 0.315 / 0.589 / 0.096 against 0.014 / 0.356 / 0.493 / 0.137 (0.096 apart), X1 0.448 / 0.586 V (-24 %), X2 0.445 / 0.451 V; idle codes 3/4/5 0.329 / 0.329 / 0.342 against 0.342 / 0.329 / 0.329, X1 0.420 / 0.475 V, X2 0.156 / 0.178 V. Before, the old constants on the same block runs and records (a script under build/, not committed): typical 1 mismatch (0.110), fast 0 (+0.5 V shares equal to the transistors', X1 -6 %). Both corners pass now near their limits: per (4), these figures are draws. The model rows at typical on 510a8c6 (`signoff sim signoff/classd.toml model_thdn --corner typical`, `... model_gain --corner typical`): THD+N -88.55 dB (-92.15 dB without the .noise estimate; run 7 -87.77 and -89.5 dB), agree_pct -0.031 / -0.102 % (run 7 -0.025 / -0.155 %); slow was not run.
- On the circuit after INT1's noise cut (OTA1 the NMOS-input cell; tree of 7256dd0's circuit, 453e555), with the window moved to 72 samples from 5.5 us after switching: at typical, with EN at 2 us as before (`signoff sim signoff/classd.toml compare --corner typical --out build/compare_t`, 2 mismatches), the transistors idled in a limit cycle, a 5 and a 3 every 8 or 9 samples (codes 3 / 4 / 5 0.113 / 0.775 / 0.113), the model at code 4 (0.225 apart), X1 0.334 / 0.238 V (-29 %); at +0.5 V 0.07 apart. X2 at the strobes alternated odd and even samples about a mean that climbed 4 mV a sample to the 5's threshold: X1 kept a mean of about +10 mV (INT1 is a pure integrator, and at code 4 nothing in the loop pulls its mean back) and INT2 integrated it. The same deck with EN at 3.5 us (a copy run by hand, plain ngspice, one thread) idled at code 4 in all 47 samples, X1's mean 0.19 mV: with EN at 2 us the OTAs were still settling (OTA2's output common mode until 1.9 to 2.2 us, OTA1's until 1.6 us) and the release left X1 with that mean. The datasheet asks EN 2.5 us or more after the supplies; compare now raises it at 3.5 us for the transistors and the model alike (7256dd0).
- Run after, on the same circuit (tree of 7256dd0), EN at 3.5 us (`signoff sim signoff/classd.toml compare --corner typical --out build/compare_t2`, and `--corner fast`): 0 mismatches at both. Typical: idle code 4 in every sample on both, X1 0.287 / 0.238 V (model -17 %), X2 0.113 / 0.105 V; +0.5 V codes 5 / 6 / 7 0.169 / 0.732 / 0.099 (transistors) against 0.113 / 0.831 / 0.056 (model), 0.099 apart against the 0.10 limit, X1 0.330 / 0.323 V, X2 0.376 / 0.365 V. Fast: idle codes 3 / 4 / 5 0.338 / 0.338 / 0.324 against 0.338 / 0.324 / 0.338, X1 0.486 / 0.413 V (-15 %); +0.5 V codes 4 / 5 / 6 / 7 0.014 / 0.338 / 0.507 / 0.141 against 0 / 0.338 / 0.549 / 0.113 (0.042 apart), X1 0.497 / 0.421 V. Model: tbus 6.55 / 5.18 ns, tcmp 0.70 / 0.51 ns, OTA poles 19.2 / 23.2 MHz (typical) and 19.3 / 26.4 MHz (fast) from the block runs. The typical share at +0.5 V passes by 0.001: a 72-sample window's draw (over 197 samples the old circuit's steady state differed by 0.02).

