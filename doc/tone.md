# The model against the transistors on a tone (design-review finding E, beyond DC)

Recorded outside CI by `make tone` (bench tone of signoff/classd.toml: model/tone.py,
benches/tone.sp, meas/tone.py), that is `signoff sim signoff/classd.toml tone --corner typical --out
build/tone`, run as `nohup taskset -c 6,7 make tone` (two cores) on the tree of commit a677fda,
whose circuit is that of f361712: run 7's circuit, before INT1's noise cut. Wall time 150.1 min
(2026-12-21, 14:54:30 to 17:24:37 UTC, on the shared 8-core machine with 4 to 7 processes running):
the transistor run 148 min (14:56:22 to 17:24:22, 467,899 time points), the five block runs beside
it 5 min, the model 4 s.

## What was run

- Transistors: the whole channel at typical: the half bridge as its merged extraction (the drawn
  core), every other block as its schematic (OTA, comparator, level shifter, the kit's logic cells),
  the PWM logic through d_cosim, in the bench of benches/channel.inc (package, board decoupling, LC
  filter, 32 ohm load). Input 4 kHz, 0.5 V peak differential at the 50 ohm sources (-6 dBFS), 0.9 V
  common mode, zero phase at time 0; EN rises at 2 us; the run ends at 270.5 us.
- Model: model/tb_model.sv with the parameters of the same bench's block runs at typical (model/params.py:
  unit resistor and MIM, both OTAs, the comparators' trip points, the half bridges), the same tone
  from time 0, EN at 2 us, to 8.0205 ms.
- No noise on either side: the transient holds no device noise, so the model gets no .noise sequence.
- Reading (meas/tone.py): the load voltage's mean over each sample, strobe edge to strobe edge on both
  (the model's record windows are its strobes); the transistors' one period is the 1000 samples from
  the first strobe at or after 20 us (20.0171 us); the model's 32 periods run from its first strobe
  at or after 20 us (20.0312 us). THD+N of one period: DC and the fundamental fitted by least squares,
  the residual through a 4-term Blackman-Harris window, the bins at 4, 8, 12, 16 and 20 kHz against the
  fitted fundamental. This estimate reads white noise 0.99 dB under its power in 20 Hz-20 kHz and a
  harmonic on 20 kHz 1.25 dB low (tests/test_tone.py); the same function reads both sides. Codes:
  the comparators' outputs 14 ns after each strobe (meas/dcgain.codes_at) on the transistors, the
  record's decided codes on the model (all 32 periods).

## Figures

| | transistors (one period) | model (32 periods) |
|---|---|---|
| THD+N, 20 Hz-20 kHz | -82.02 dB | mean -85.59 dB, least -94.66 dB, greatest -77.36 dB; the period over the transistors' own time span -86.75 dB |
| fundamental at the load | 1.4021 V peak | 1.4023 V peak (mean of the periods) |
| codes | 1..7 | 1..7 |
| mean code step | 0.605 | 0.620 (each period 0.578..0.667, sigma 0.019) |
| X1, X2 peak (not judged) | 0.427 V, 0.385 V over the period | 0.397 V, 0.393 V over the 32 periods |

Code shares:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|---|
| transistors | 0.000 | 0.011 | 0.188 | 0.218 | 0.169 | 0.211 | 0.193 | 0.010 | 0.000 |
| model | 0.000 | 0.010 | 0.190 | 0.215 | 0.170 | 0.216 | 0.189 | 0.011 | 0.000 |

The model's periods, in order (dB): -86.7 -83.8 -77.4 -78.9 -94.7 -83.7 -83.2 -84.9 -85.5 -83.3 -85.1
-85.4 -87.9 -84.2 -84.3 -81.0 -89.0 -90.2 -89.7 -91.6 -83.7 -92.3 -83.3 -87.2 -87.6 -87.3 -88.4 -84.6
-86.8 -77.8 -78.1 -91.1.

The bench printed `thdn_inside = 1` and `mismatches = 0`. The measurement again on the same runs
with the later code (`python3 model/tone.py --from build/tone/spec/tone/typical`, which reruns the
model; commit after 3a3c75d, whose only change to model/tone.py is the folder made absolute) printed
the same lines.

## Reading

- THD+N: met. The transistors' -82.02 dB lies inside the model's -94.66..-77.36 dB; it is 3.6 dB above
  the model's mean and 4.7 dB above the model's period over the same span of time; 5 of the 32 model
  periods read higher (worse). One transistor period is one draw from its own spread, so this places it,
  it does not measure a difference.
- Code shares: met in both directions. No code's share differs by more than 0.005 (limit 0.10); both
  sides use codes 1..7, neither spreads wider. Mean code step: met, the model's 0.015 above the
  transistors' (limit 0.08).
- The fundamental at the load agrees within 0.02 %.
- Against the review's reading quoted for this target (transistors on codes 2..6 with shares
  0.07/0.32/0.21/0.32/0.08 and mean step 0.50, the model on 1..7 with 0.65): this run does not show
  it; the tree and bench of that reading are not recorded here. make compare's mismatch at a held
  +0.5 V on run 7's circuit (notes/compare-code-share.md; 0 mismatches on the shipped circuit) is a
  different condition and is not addressed by this run.
- The transistor log carries one d_cosim message, at 244.548 us: "XSPICE time is behind vtime", the
  analog time 1.2 ps behind the logic's after a step was cut back. Not examined further; 1.2 ps is far
  below a 31.25 ns slot.

## Not done

- One corner (typical) and one tone (4 kHz, -6 dBFS); the transistors over one period only.
- Not run on the shipped circuit (OTA1 the NMOS-input cell, no Rcm1).
- The model as of a677fda: the comparator delay and bus lag changes made elsewhere in parallel are not
  in it.
- The X1 and X2 peaks are printed, not judged: the transistors' over one period against the model's
  over 32.
