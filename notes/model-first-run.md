# First check of the real-number model

Every figure here is from the **model** (model/*.sv with rtl/pwm_gen.sv, Verilator 5.046), the
reference from model/loop_design.py's ideal sampled-data loop; no transistor run was made for this note.
Command: `make model-first-run` (model/first_run.py, one model run at a time), 105 s in all, on the
commit that adds this note. Build: `make build/model/Vtb_model`, 4.3 s (Verilator, -j 2).

## Speed

9 ms of circuit time (1 ms settling and 8 periods of 1 kHz) in 2.2 to 2.3 s of wall time on one core
(Verilator, step 3.90625 ns); 1 ms in 0.3 s; 130 us of DC run in 0.03 s. Icarus 13 runs the same
model at about 70 us of circuit time a second (40 us in 0.6 s), for short runs only.

## 1. Ideal-ish blocks against the ideal loop

The model's parameters are made by first_run.py from loop_design.py's constants (R, C, output delay
4 ns, strobe-to-decision 1.5 ns, bus 11 ns, thresholds (i - 3.5) x 125 mV), with OTAs of 180 dB and
1 THz, no source resistance, no Ron, dead time or package. Differences that stay: the model's bus is a
first-order lag (loop_design takes it as a pure delay) and it starts from the logic's reset sequence.
THD+N: the model's at the load (means over each 250 ns sample, meas/thdn.py); the ideal loop's on its
bridge waveform slot by slot (notes/thdn-bridge-sample-means.md for why not its codes).

| RC | | idle codes | idle X1 / X2 peak (V) | -6 dBFS codes | -6 dBFS X1 / X2 peak (V) | THD+N (dB) |
|---|---|---|---|---|---|---|
| nominal | model | 4..4 | 0.229 / 0.132 | 1..7 | 0.354 / 0.397 | -84.88 |
| | ideal loop | 3..5 | 0.279 / 0.137 | 1..7 | 0.341 / 0.386 | -85.91 |
| x0.76 | model | 3..5 | 0.377 / 0.182 | 1..7 | 0.503 / 0.457 | -94.47 |
| | ideal loop | 3..5 | 0.387 / 0.225 | 1..7 | 0.505 / 0.488 | -93.21 |
| x1.27 | model | 4..4 | 0.180 / 0.101 | 2..6 | 0.281 / 0.349 | -86.80 |
| | ideal loop | 3..5 | 0.265 / 0.144 | 2..6 | 0.277 / 0.351 | -86.46 |

- THD+N agrees within 1.3 dB at all three spreads (the brief asked for a couple of dB at nominal). One
  THD+N figure scatters by up to 1.9 dB with the input moved by 50 to 200 uV (section 4 below), so the
  ideal loop's -85.9 dB and the model's -84.9 dB are one draw each. Over six offsets the model's mean at
  nominal is -86.05 dB.
- -6 dBFS code ranges agree at every spread, and X1 and X2 peaks within 4 %, except X2 at x0.76
  (0.457 against 0.488 V). The model takes its peaks after 1 ms and at its step ends; loop_design's
  cover the whole run from a zero state, at its event times.
- Idle at exactly 0 V: the model locks into a period-2 cycle at code 4 (nominal, x1.27), while the
  ideal loop, started from another state, leaves code 4 on 12.8 % of its samples. With +1 mV both
  give codes 3..5 and leave 4 on the same 36.6 % of samples. Both meet the idle target 4 +-1.
- loop_design strobes at 7.5 slots, and the model takes its strobe from rtl/pwm_gen.sv (STROBE_SLOT 7,
  the falling edge in slot 7: also 7.5). A new strobe in loop_design must go into the RTL too.

## 2. Plausible typical values

model/params/typical_plausible.txt: OTAs 70 dB and 70 MHz, limit +-1.2 V differential; Ron 0.7 ohm
each side, dead time 1.7 ns, diode 0.8 V, output delay 4 ns; package 50 mOhm on PVDD and on PVSS
(1 nH left out); source 50 ohm a side; C1 30.08 pF (rcunit at typical, README), C2 20.05 pF;
thresholds (2i - 7)/53 x 3.3 V with no comparator offset; bus 11 ns, strobe to decision 1.5 ns.
These are guesses, not the corner's block runs.

- THD+N at -6 dBFS, 1 kHz, at the load: **-83.00 dB** (THD -96.71 dB; noise -81.21 dB; h3 -128.6,
  h5 -116.1, h7 -104.2, h9 -97.9 dBc). Fundamental 0.9926 Vrms at the load (1.404 V peak).
  Over six input offsets: mean -83.72 dB, spread 1.17 dB.
- The same record with white noise of 23.2 uVrms in band added (run 5's .noise estimate at typical,
  schematic; seed 1): -81.91 dB. Against the -80 dB row that leaves under 2 dB. The architecture's
  -88 dB typical target is not met, by the loop itself (ideal blocks: -85 to -86 dB). The
  coefficients are being chosen again.
- Idle: codes 4..4; X1 0.223 V, X2 0.124 V.
- DC gain, corrected for INT1's change of state with this file's Rfb1 = 60 k and C1 = 30.08 pF
  (meas/model_gain.py, as meas/dcgain.py does it):

| input | 40 samples from 5 us after switching starts (7.78 us) | 400 samples from 20 us | codes | X1 / X2 peak (V) |
|---|---|---|---|---|
| +0.5 V | -0.3363 % (mean +1.48940 V, corrected +1.49496 V) | -0.3319 % | 5..7 | 0.281 / 0.397 |
| -0.5 V | -0.3511 % (mean -1.46881 V, corrected -1.49473 V) | -0.3318 % | 1..3 | 0.266 / 0.380 |

  The 50 ohm source into Rin || Rff (15 k) accounts for -0.332 %. For comparison only: run 5's
  transistor dcgain at typical (extracted bridge) read -0.348 / -0.348 % with codes 5..7 / 1..3 and
  X1 0.29 V, X2 0.38 V. That is no agreement figure: the bench model_gain, with the corner's own block
  runs, is not built.

## 3. What costs the 2 dB at typical

Going from ideal to typical one group of keys at a time moves THD+N by -1.2 to +0.7 dB (dead time and
diode -84.20, OTA GBW -85.20, OTA gain -85.98, ladder -86.09, source -85.39, Ron and package -85.92,
C1/C2 -85.95, OTA limit unchanged since the peaks stay under 1.2 V; ideal -84.88). Each lies within the
scatter, and all together give -83.00. Over six offsets the means are -86.05 (ideal) and -83.72 dB
(typical), so the typical blocks together cost about 2.3 dB. Separating them one by one would need
means over several offsets for each group, which this note does not make.

## 4. Step size

Typical values with steps of 3.90625, 1.953125 and 0.9765625 ns: DC gain -0.33188, -0.33184 and
-0.33183 % (400 samples). THD+N -83.00, -83.62 and -84.43 dB. The code sequences part after about 80 us,
as expected of a loop without dither. At 1.953125 ns, THD+N over the same six offsets has a mean of
-83.56 dB (spread 1.72 dB) against -83.72 dB at the full step: no bias from the step within the scatter.
A 9 ms run takes 2.3, 4.1 and 7.4 s at the three steps.

## Not covered here

No thermal noise from a .noise run (only the white 23.2 uV stand-in above). No comparator offsets,
no corner block runs, no transistor run for agreement, no overload-recovery run. The OTA's input
capacitance is not modelled (gbw is taken as the unity-gain frequency of the OTA's loop in its
integrator). X2 is a straight line within a step for the bus lag, and X1 a straight line within a step
for INT2.
