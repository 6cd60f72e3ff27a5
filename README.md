# squarewave-driver

Transistor-level IP on the open SKY130 kit: the audio output channel of a microcontroller. A class-D
driver takes a differential analog input and drives, from two half bridges on a 3.3 V PVDD, an off-chip
LC filter and a 32 ohm speaker. Its technique is hybrid 9-level delta-sigma to double-sided PWM
conversion: a second-order continuous-time delta-sigma loop quantizes to 9 levels at 4 MHz, and each
sample becomes one pulse of 0 to 8 slots of a 32 MHz clock, centred on the sample boundary with the bit
order reversed every sample, so that neighbouring pulses merge and the carrier sits at 2 MHz (after
Karmakar et al., "A 28-W, -102.2-dB THD+N Class-D Amplifier Using a Hybrid Delta-Sigma M-PWM Scheme",
IEEE JSSC 2020, sections II and III, scaled to a 3.3 V bridge, 9 levels and a second-order loop).

```
 VINP/VINN --Rin--+--[INT1]--X1--R12--+--[INT2]--X2--[9-level flash]--D[7:0]--[PWM logic]--+--[LS]--[HALF BRIDGE]--OUTP--L--+
                  |   C1, OTA1        |   C2, OTA2      8 StrongARM   thermo   DS-PWM 32 MHz  |                                 C  32 ohm
                  +--Rfb1-- OUTN/OUTP +--Rfb2-- OUTP/OUTN  on a PVDD  (code    bit order     +--[LS]--[HALF BRIDGE]--OUTN--L--+
                  +--Rcm1-- AVSS      +--Rff--- VINP/VINN  ladder      taken    reversed                   (off-chip filter, 150 kHz)
                                      +--Rcm2-- AVSS                   at slot 0)
 CLK 32 MHz --> PWM logic (strobe CLKC at 4 MHz) ; IBIAS 10 uA --> bias mirrors ; EN --> logic and integrator resets
```

Enable: keep EN low until AVDD, DVDD and PVDD are up and the OTAs are biased. The first-stage loads'
bias node takes about 0.6 us after the supply ramp in a transient of the OTA alone, schematic, typical
(notes/ota-bias-startup.md). The channel benches ramp the supplies in 0.5 us and raise EN at 2 us. While
EN is low both bridge nodes sit at PVSS and the integrators are held in reset. After EN rises, the logic
opens the resets at a sample boundary and starts switching one sample later.

Gain: OUTP - OUTN follows 3 (VINP - VINN). A 0.5 V peak differential input is -6 dBFS and gives 1.5 V
peak at the bridge; the inductors' 2.08 ohm sit outside the loop, so the 32 ohm load sees 32/34.08 of it,
1.41 V.

## Results

All figures below are from the **schematic** (hand-written transistor netlists with estimated junction
areas and wire loads); nothing is drawn or extracted yet, although the dc_gain and min_pulse rows of the
specification ask for the extracted bridge (that comes with the drawn half bridge). They come from
**run 2**: `bash .ci/run` on a clean clone of commit 494cb9b with an empty HOME on 2026-12-20 (8 cores,
28.0 min in all; `signoff run signoff/classd.toml` inside it ended SIGNOFF OPEN: every failed item is a
part not yet built, listed on `signoff/pending`). Run 1, `signoff run signoff/classd.toml` at commit cc01cd3 on the same
circuits, printed the same figures but for the efficiency (see below). Run 3, `bash .ci/run` on a
clean clone of 7a95e7e (the quant bench's strobe now through 50 ohm, the measurement code refactored
without change of behaviour), printed the same figures again, the worst comparator offset 25.4495
instead of 25.4496 mV, in 30.0 min. Typical: tt, 1.8 V, 27 C, PVDD
3.3 V; slow: ss, 1.62 V, -40 C, PVDD 3.0 V, res and cap high; fast: ff, 1.98 V, 85 C, PVDD 3.6 V, res
and cap low.

| row (locked limit) | figure | typical | slow | fast | met |
|---|---|---|---|---|---|
| dc_gain, dc_gain_typical (+-2 %) | gain_err_pct at +0.5 V / -0.5 V | -0.325 / -0.349 | -0.399 / -0.161 | -0.420 / -0.381 | yes (schematic bridge) |
| idle_power (<= 8 mW, typical) | power_mw | 3.75 (AVDD 2.11, DVDD 0.01, PVDD 1.64) | | | yes |
| efficiency (stretch, >= 85 %, typical) | eff_pct | 87.8 (see below) | | | yes |
| min_pulse (>= 90 %, slow) | peak_pct OUTP / OUTN | 127.6 / 106.5 | 134.2 / 107.6 | 121.5 / 106.6 | yes (schematic) |
| no_cross_conduction (> 0 ns) | dead_ns | 1.10 | 1.17 | 1.02 | yes |
| ota1_phase_margin (>= 55 deg) | pm1_deg | 75.2 | 87.7 | 63.2 | yes |
| ota2_phase_margin (>= 55 deg) | pm2_deg | 78.1 | 91.4 | 66.5 | yes |
| cmfb1_phase_margin (>= 45 deg) | cmpm1_deg | 71.1 | 74.7 | 66.9 | yes |
| cmfb2_phase_margin (>= 45 deg) | cmpm2_deg | 69.6 | 73.6 | 65.2 | yes |
| output_noise (<= 60 uVrms) | out_noise_uv (.noise estimate) | 23.2 | 21.1 | 24.4 | yes |
| comparator_offset (+-30 mV, 20 samples) | offset_mv | -4.9..+5.3 nominal; -12.7..+18.7 over the 20 mismatch samples (sigma 4.95) (see below) | -3.6..+3.6 | -4.6..+5.4 | yes |
| no_bubbles, no_bubbles_mismatch (0) | bubbles | 0; 0 in all 20 samples (see below) | 0 | 0 | yes |
| thdn, thdn_stretch, model_dc_gain | model | not built (step 3) | | | pending |
| logic_bench, logic_reset, logic_slack, logic_routed | logic | not built (step 3) | | | pending |

Notes on the figures:
- efficiency: run 1 printed 84.7 %, from a 5 us window in which the filter was still storing energy
  (the loop's shaped noise moves the load by about 0.1 V near 100 kHz). The measurement now takes the
  filter's change of stored energy (4.0 mW over that window) off the PVDD power (meas/eff.py): run 2
  gives 87.8 %, with the losses split as bridge and supply path 7.1 mW, inductor resistance 6.5 mW, and
  the rest of the filter -0.00002 mW (the check that the split closes), at 98.0 mW in the load.
- min_pulse: the row's figure is the peak of the node during the pulse. It rises above PVDD because
  the filter current lifts the node through the high-side switch's body diode and the package's 1 nH
  rings. The level in the middle of each one-slot pulse, 5 ns after the pattern's mid-point, read
  from run 1's pulse records by a short numpy script (not a bench figure), is 99.8 to 100.3 % of the
  chip's PVDD at all three corners (3.010 V of 3.001 V on OUTP at slow).
  The bridge nodes ring by about 1 V at each edge (doc/wave.png); the g5v0d10v5 devices bear it.
- Loop behaviour on transistors (dcgain runs): codes 5..7 at +0.5 V and 1..3 at -0.5 V at all three
  corners; X1 peak 0.30 / 0.21 / 0.42 V and X2 peak 0.35 / 0.27 / 0.44 V differential at typical /
  slow / fast. At idle (typical): codes 3..5, X1 peak 0.31 V, X2 peak 0.15 V.
- Operating points (stb): summing nodes 0.50 / 0.48 / 0.52 V (INT1) and 0.50 / 0.47 / 0.53 V (INT2);
  OTA1 gain 72.1 / 73.5 / 69.8 dB at +-0.45 V swing. Noise parts at typical: resistors 17.5 uVrms,
  OTA1 15.3 uVrms. Bridge switches: Ron 0.64 / 0.61 / 0.65 ohm (PMOS) and 0.64 / 0.57 / 0.70 ohm
  (NMOS); dead time 1.0 to 2.8 ns over every edge and corner.
- The loop design (model, `make model`, ideal components): loop gain at 20 kHz 54.0 / 49.3 / 45.1 dB
  and NTF out-of-band gain 2.87 / 2.24 / 1.95 at RC x0.76 / nominal / x1.27; the DS-PWM ripple
  sampled at the strobe is 0.41 / 0.28 / 0.20 LSB against a 1/4 LSB target (open:
  notes/quant-bus-lag-ripple.md).
- The bridge's 1.5 V at -6 dBFS is 1.41 V at the load (32/34.08): the dcgain bench's bridge mean at
  +0.5 V, 1.504 V at typical, is 1.412 V there. doc/wave.png's 8 us run shows the load still moving by
  about 0.1 V with the loop's shaped noise near 100 kHz.
- Simulator setting (notes/channel-sim-speed.md): the channel decks run with `set xtrtol=5`, since
  XSPICE had cut trtol to 1. Before and after, at typical, from the same decks side by side (plain
  ngspice, schematic, commit f3617ea against this branch before the comparator resize of e6b734e;
  idle both with the supply ramps started at their own first point):
  dcgain gain_err_pct -0.3271 / -0.3272 % at +0.5 V and -0.3272 / -0.3274 % at -0.5 V (corner-RC
  correction), codes 5..7 and 1..3 both, X1 peak 0.303 / 0.302 and 0.295 / 0.277 V, X2 peak 0.346 /
  0.346 and 0.338 / 0.341 V; idle power_mw 3.7462 / 3.7466 (AVDD 2.1102 / 2.1102, DVDD 0.0080 /
  0.0081, PVDD 1.6281 / 1.6283), codes 3..5 both, X1 0.309 / 0.309, X2 0.144 / 0.144 V; eff eff_pct
  87.813 / 87.814, load 98.025 / 98.031 mW, loss_bridge 7.075 / 7.073, loss_esr 6.530 / 6.530, stored
  4.037 / 4.038, rest -0.00003 / -0.00004 mW.
- dc_gain's correction now uses the corner's own Rfb1*C1 (benches/rcunit.sp: Rfb1 60.00 / 65.86 /
  53.27 kohm, C1 30.08 / 33.59 / 26.72 pF at typical / slow / fast; notes/dcgain-corner-rc.md). The
  table above is run 2's, with the nominal RC. The same records of `signoff sim signoff/classd.toml
  dcgain --corner slow` (and fast) of this branch before the comparator resize, nominal RC / corner
  RC: slow -0.158 / -0.296 % at +0.5 V and -0.157 / -0.296 % at -0.5 V; fast -0.377 / -0.380 % and
  -0.378 / -0.381 %; typical -0.326 / -0.327 % at both. Codes 1..4 at fast -0.5 V in that run (1..3
  in run 2).
- Quantizer rows after the comparator's offset resize (notes/quant-offset-sigma.md; not from run 2):
  `signoff sim signoff/classd.toml quant --corner typical --samples 20 -j 2` gives sigma 4.95 mV as
  signoff prints it (7.0 before) and a worst sample of 18.7 mV (25.4 before); `--samples 0` at each
  corner gives the nominal figures in the table. Run 2's figures were -5.2..+5.5 nominal and
  -19.1..+25.4 over the samples (sigma 7.0), -3.7..+3.5 slow, -8.4..+6.1 fast. The ladder now draws
  59 uA from PVDD at 3.3 V (29 uA before, about 0.1 mW more at idle, an estimate) and OTA2 drives
  4 pF behind 1.58 kohm (2 pF behind 4.24 kohm before): stb gives pm2 77.7 / 92.1 / 65.8 deg and
  cmpm2 67.9 / 72.1 / 63.5 deg at typical / slow / fast with that load. The whole-channel benches
  (dcgain, idle, eff) were not run again after the resize.
- Decision time (notes/quant-decision-time.md): from the strobe (CLKC at 50%) to the receiver's output
  at 50% with 1 mV overdrive, slow corner, `signoff sim signoff/classd.toml decide --corner slow`:
  1.45 to 1.91 ns over comparators 0, 3, 4, 7 and both directions (worst: comparator 3, rising),
  against a 10 ns target.

## Tools this project needs

- `signoff`, the project's sign-off command (a tested command on the design machines; `signoff help`).
  It runs the benches of `signoff/classd.toml` at the typical, slow and fast corners and holds each
  figure to the locked limits in `signoff/classd.limits.toml`. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items, `signoff/pending`, which CI prints; SIGNOFF FAIL and SIGNOFF ERROR are failures.
- ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's `vlnggen`), the SKY130 kit under
  `$PDK_ROOT`, GNU make, Python 3 with the packages of `requirements.txt`.

## Commands

    make wave     # runs the channel at typical for 8 us (benches/wave.sp, 2 min) and writes doc/wave.png
    make test     # the README's test command: tests of the measurement code, then signoff run

`make model` prints the sampled-data loop design (model/loop_design.py --search). `.ci/run` installs
what the run uses and calls `make test`.

![bridge nodes and load at typical](doc/wave.png)

doc/wave.png is generated by meas/wave.py (`make wave`) from its own short run, benches/wave.sp: the
dcgain deck's conditions at typical, +0.5 V input, cut to 8 us (schematic).

## Bench times

Wall time of each bench at typical in run 2 (the whole run on 8 cores, about twelve ngspice runs at
once, each on one thread): dcgain 26.3 min (its two polarities side by side, 18 us of circuit time
each), idle 24.4 min (16 us), eff 23.7 min (15 us), pulse 4.1 min, quant 2.6 min (a mismatch sample
2.4 min), stb 6 s, noise 2 s. The whole `.ci/run` took 28.0 min. The architecture's aims of 6 min for a
30 us whole-channel transient and one minute a mismatch sample are not met: a whole-channel run
advances about 1 us of circuit time a minute on a loaded core (about 350 BSIM4 devices, some 16,000
Newton iterations per us, most of them at the 32 MHz clock's edges through the kit's buffers).

The channel decks now take half the time points (`set xtrtol=5`; notes/channel-sim-speed.md): the
dcgain deck at typical, +0.5 V, plain ngspice on one thread, side by side with commit f3617ea's deck
on this machine (8 cores, 2 to 6 other runs), 238 s against 467 s of transient CPU, 4.5 against 2.3 us
of circuit time a minute (idle 1.93, eff 1.91 times). `signoff sim signoff/classd.toml dcgain
--corner typical` took 3.2 min wall (both polarities side by side and the unit-resistor and MIM run,
5.6 us a minute a run), 5.6 min at slow and 4.2 min at fast; `make wave` 1.7 min. After the merge of
the resized comparator (main 4b64ed3): the deck with trtol 1 and 5 side by side 348 s against 173 s;
`signoff sim signoff/classd.toml dcgain --corner typical` 3.4 min wall, gain_err_pct -0.347 % at
+0.5 V and -0.327 % at -0.5 V, codes 5..7 and 1..3, X1 peak 0.277 V, X2 peak 0.350 V (schematic). The times of a
whole run, with about twelve runs on the 8 cores, are not measured here (the whole sign-off was not run).

## Layout of the tree

    spice/     one block a file: ota, comparator, level_shifter, half_bridge (leaf cells) and the parents
               loop_filter, quantizer, classd (the top), hand-written with the reasons for sizes beside devices
    rtl/       pwm_gen.sv, the PWM logic, and pwm_cosim.v, its one-vector wrapper for d_cosim
    benches/   the benches of signoff/classd.toml: plain ngspice decks (and dcgain.py, which runs the
               unit-resistor and MIM deck rcunit.sp, then the dcgain deck at both polarities side by side)
    meas/      the benches' measurement code (numpy), with tests in tests/
    model/     loop_design.py, the sampled-data design of the loop
    signoff/   classd.toml, the copy of the locked limits, pending
    notes/     one note per design failure met: symptom, run, cause, fix, run after
    doc/       review.md (the design review's findings and what shows each handled), plots
