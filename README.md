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
opens the resets at a sample boundary and starts switching one sample later. Supplies may come up in
either order with EN low: PVDD first or last, at slow and fast, nothing reaches the speaker (under 1 nV
across the bridge); EN rising with a -6 dBFS input brings the load to the signal in about 2 us with
134 mV of overshoot (doc/powerup.md, extracted half bridge).

Gain: OUTP - OUTN follows 3 (VINP - VINN). A 0.5 V peak differential input is -6 dBFS and gives 1.5 V
peak at the bridge; the inductors' 2.08 ohm sit outside the loop, so the 32 ohm load sees 32/34.08 of it,
1.41 V.

## Results

The figures below come from **run 5**: `bash .ci/run` on a clean clone of commit 4eca41d with an empty
HOME, 2026-12-21, on this machine's 8 cores: 9.9 min in all (beside it, one ngspice run of a record
outside CI took one core). Inside it `signoff run signoff/classd.toml` ended **SIGNOFF OPEN** (every
failed item is a part not yet built, on signoff/pending) and `signoff run signoff/power_stage.toml`
ended **SIGNOFF PASS**. The whole-channel benches (dcgain, idle, eff) and the pulse and stage benches
simulate the **extracted** half bridge (layout/half_bridge.tcl, Magic's capacitance extraction with
its fingers merged, build/layout/); every other block in them (OTAs, comparators, level shifters, kit
cells) is its **schematic** with estimated wire loads, and stb, noise and quant are **schematic**
throughout. Typical: tt, 1.8 V, 27 C, PVDD 3.3 V; slow: ss, 1.62 V, -40 C, PVDD 3.0 V, res and cap
high; fast: ff, 1.98 V, 85 C, PVDD 3.6 V, res and cap low.

| row (locked limit) | figure | typical | slow | fast | source | met |
|---|---|---|---|---|---|---|
| dc_gain, dc_gain_typical (+-2 %) | gain_err_pct at +0.5 V / -0.5 V | -0.348 / -0.348 | -0.310 / -0.310 | -0.342 / -0.383 | extracted bridge | yes |
| idle_power (<= 8 mW, typical) | power_mw | 3.98 (AVDD 2.09, DVDD 0.01, PVDD 1.88) | | | extracted bridge | yes |
| efficiency (stretch, >= 85 %, typical) | eff_pct | 87.3 | | | extracted bridge | yes |
| min_pulse (>= 90 %, slow) | peak_pct (held level) OUTP / OUTN | 100.39 / 99.98 | 100.37 / 99.98 | 100.39 / 99.97 | extracted bridge | yes |
| power_stage min_pulse (>= 90 %, slow) | stage.peak_pct | | 100.36 / 99.98 | | extracted bridge | yes |
| no_cross_conduction (> 0 ns) | dead_ns | 1.67 | 1.77 | 1.56 | extracted bridge | yes |
| ota1_phase_margin (>= 55 deg) | pm1_deg | 74.3 | 87.2 | 62.0 | schematic | yes |
| ota2_phase_margin (>= 55 deg) | pm2_deg | 76.9 | 91.7 | 64.8 | schematic | yes |
| cmfb1_phase_margin (>= 45 deg) | cmpm1_deg | 70.6 | 74.1 | 66.6 | schematic | yes |
| cmfb2_phase_margin (>= 45 deg) | cmpm2_deg | 67.1 | 70.8 | 62.9 | schematic | yes |
| output_noise (<= 60 uVrms) | out_noise_uv (.noise estimate) | 23.2 | 21.1 | 24.4 | schematic | yes |
| comparator_offset (+-30 mV, 20 samples) | offset_mv | -4.9..+5.3 nominal; -12.7..+18.7 over the 20 samples | -3.6..+3.6 | -4.6..+5.4 | schematic | yes |
| no_bubbles, no_bubbles_mismatch (0) | bubbles | 0; 0 in all 20 samples | 0 | 0 | schematic | yes |
| power_stage DRC, LVS | KLayout deck and Magic's full rules; netgen | no violation; 27 devices, 4 ports match | | | layout | yes |
| thdn, thdn_stretch, model_dc_gain | model | not built (next step) | | | | pending |
| logic_bench, logic_reset, logic_slack, logic_routed | logic | not built (next step) | | | | pending |

Two of the architecture's budgets are not met, and stand on signoff/pending: AVDD at idle 2.09 mW
against 2.0 mW (the total, 3.98 mW, against 6), and X1's peak at fast, 0.43 V differential in the
dcgain bench against +-0.35 V (OTA1's gain at +-0.45 V a side is 69.6 dB there).

Other figures of run 5:
- Loop on transistors (dcgain): codes 5..7 at +0.5 V and 1..3 at -0.5 V (1..2 at slow); X1 peak 0.29 /
  0.21 / 0.43 V, X2 peak 0.38 / 0.34 / 0.45 V differential at typical / slow / fast; at idle (typical)
  code 4 throughout, X1 0.25 V, X2 0.13 V. The correction's Rfb1 and C1 from the bench's own unit
  runs: 60.00 / 65.86 / 53.26 kohm and 30.08 / 33.59 / 26.72 pF.
- efficiency: 98.6 mW in the load, the losses split as bridge and supply path 7.8 mW and inductor
  resistance 6.6 mW, the filter's change of stored energy 1.3 mW (taken off the PVDD power).
- Pulse bench (extracted bridge): dead_max_ns 1.98 / 2.17 / 1.85 (target 1 to 3 ns); overshoot above the
  chip's PVDD 0.87..0.99 / 1.01..1.08 / 0.71..0.89 V and undershoot below its PVSS 0.67..0.72 / 0.79..0.82
  / 0.59..0.64 V (a body diode clamping the node while the inductor current opposes the edge); largest
  body-diode charge of an edge 40.5 / 41.7 / 38.6 pC; the chip's rail deviation 0.34 / 0.30 / 0.38 V;
  one-slot widths at 50 % 33.8 and 32.0 ns (OUTP, OUTN) at typical; level-shifter skew -0.15 ns;
  PVDD power of both legs at idle 1.49 / 1.15 / 1.88 mW.
- Ron of the switches (pulse bench; only capacitance is extracted, so the devices alone): PMOS 0.643 /
  0.609 / 0.650 ohm, NMOS 0.644 / 0.570 / 0.697 ohm; with the drawn output path's metal from
  layout/half_bridge.tcl's strap figures (17.6 mOhm PMOS, 50.8 mOhm NMOS, rails from both edges) 0.66 /
  0.63 / 0.67 and 0.695 / 0.62 / 0.75 ohm at typical / slow / fast (the architecture's 0.7 ohm at
  typical is met by both, with 5 mOhm to spare on the NMOS).
- Operating points (stb): summing nodes 0.50 / 0.48 / 0.52 V (INT1) and 0.50 / 0.47 / 0.53 V (INT2);
  each OTA's output common mode within 2.7 mV of its VCM (the .op, notes/ota-cm-offset.md). Noise
  parts at typical: resistors 17.5 uVrms, OTA1 15.2 uVrms.
- The bridge's 1.5 V at -6 dBFS is 1.41 V at the load (32/34.08): the dcgain bench's bridge mean at
  +0.5 V is 1.50 V and doc/wave.png (`make wave`, its own 8 us run at typical) shows the load at 1.41 V
  with the loop's shaped noise near 100 kHz on it.
- The loop design (model, `make model`, ideal components): loop gain at 20 kHz 54.0 / 49.3 / 45.1 dB
  and NTF out-of-band gain 2.87 / 2.24 / 1.95 at RC x0.76 / nominal / x1.27; the DS-PWM ripple
  sampled at the strobe is 0.41 / 0.28 / 0.20 LSB against a 1/4 LSB target (open:
  notes/quant-bus-lag-ripple.md).

## What changed in this step, before and after

- Corners closed with margin: every block's shortest bench at six crossings (slow and hot, fast and
  cold, each at the other end of PVDD, ff with res and cap high, ss with them low): every row holds
  (doc/crossings.md, commands there). Power-up in both orders and enable with a signal: doc/powerup.md.
- The pulse figure (finding N): peak_pct is now the level the node holds (its highest 5 ns running
  minimum, meas/pulse.py); run 2's peak was 127.6 / 106.5 % at typical, the held level is 100.39 / 99.98 %.
- Rails and edges (finding O): the decoupling sits behind 15 ohm (notes/rail-ring-damping.md) and the
  dead time is 1.6 to 2.2 ns on the drawn core (notes/layout-dead-time.md). Pulse bench at typical /
  slow / fast: the chip's rail deviation 0.55 / 0.44 / 0.62 V before (schematic, commit 8cb588b),
  0.26 / 0.24 / 0.28 V in run 4 (30 pF of decap) and 0.34 / 0.30 / 0.38 V in run 5 (13 pF, below);
  diode charge 58.7 / 63.9 / 55.6 pC before, 40.5 / 41.7 / 38.6 pC in run 5; overshoot 0.93..0.95 /
  1.04..1.05 / 0.83..0.84 V before, 0.87..0.99 / 1.01..1.08 / 0.71..0.89 V in run 5 (the diode's clamp,
  which damping does not move).
- Channel transient speed (finding P): XSPICE had cut ngspice's trtol to 1; the channel decks set
  `xtrtol=5` (notes/channel-sim-speed.md). The dcgain deck at typical, +0.5 V, plain ngspice on one
  thread, side by side with the deck of commit f3617ea on this machine: 4.54 us of circuit time a
  minute against 2.31 (1.96 times; 2.09 times against the review's deck of 29020f5). Every channel
  figure at typical before and after the change, from the same decks: dcgain -0.3271 / -0.3272 % at
  +0.5 V and -0.3272 / -0.3274 % at -0.5 V, codes alike, X1 peaks 0.303 / 0.302 and 0.295 / 0.277 V, X2
  0.346 / 0.346 and 0.338 / 0.341 V; idle 3.7462 / 3.7466 mW; eff 87.813 / 87.814 %, loss split 7.075 /
  7.073 and 6.530 / 6.530 mW (schematic). The latches' decisions were checked at slow with
  meas/decisions.py: none wrong by more than 100 mV at xtrtol 5 (19 at 7 with the first-cut comparator).
  Again after run 5, side by side on a lighter-loaded machine (`signoff sim signoff/classd.toml dcgain
  --corner typical -j 2` in a worktree of f3617ea and in run 5's tree): at +0.5 V, 58,529 time points
  in 211 s (5.1 us a minute, the schematic bridge) against 29,938 in 121 s (8.9 us a minute, the
  extracted bridge with its parasitic capacitors): 1.74 times, with half the time points.
- Comparator (findings R, S): input devices 8/1 um and latch NMOS 4/0.3 um, taps and bus capacitance
  doubled (notes/quant-offset-sigma.md): sigma 7.0 -> 4.95 mV (signoff's figure over the 20 samples),
  worst sample 25.4 -> 18.7 mV. Decision time at 1 mV overdrive, slow, strobe to the receiver's output:
  1.45 to 1.91 ns (`signoff sim signoff/classd.toml decide --corner slow`, notes/quant-decision-time.md).
- DC-gain correction (finding U): dcgain corrects with Rfb1*C1 from its own unit-resistor and MIM runs
  (benches/rcunit.sp). The same records measured with the nominal and the corner's RC: slow -0.158 /
  -0.296 %, fast -0.377 / -0.380 % (a record with little X1 drift), typical -0.326 / -0.327 %; a second
  slow record -0.408 / -0.310 % and a fast one -0.742 / -0.354 % (notes/dcgain-corner-rc.md).
- The drawn core (findings J, T, V): below. Faults: tests/faults/swapped_taps.patch (comparator 5's
  taps swapped, caught by no_bubbles at every corner: 49 bubbles) and tests/faults/pmos_ring_on_pvdd.patch
  (caught by LVS); both caught in run 5.
- In-channel comparator trips (found in this step's own records): on slow dcgain records the outer
  comparators tripped 43 to 75 mV inside their taps (26 % of their thresholds), while the quant bench,
  which holds the bus at VCM2, gave +-5 mV. Cause: OTA2's output common mode, the quantizer's bus, sat
  +39 / +27 / +22 mV above VCM2 at slow / typical / fast, and a dual-difference comparator trips at its
  taps only when bus and taps share a common mode (benches/tripcm.sp: about 2 mV of trip a mV of gap
  for comparator 7; notes/quant-in-channel-decisions.md). Fix in the OTA (notes/ota-cm-offset.md): its
  bias mirrors' references sit at the tail's |Vds| (a drain-shifting PMOS, gate at AVSS, under each)
  and the CMFB tail's reference under a replica of the CMFB pair: output common mode +0.1 / -1.6 /
  -2.4 mV from VCM2 (stb .op, schematic); on the slow records the bus sits +0.1 mV from the taps'
  centre and no decision is wrong by more than 10 mV (33 and 32 before, at +0.5 and -0.5 V).
- Half bridge area: the decap cut from 112 units (30 pF) to 49 (13 pF) behind the same 15 ohm, the
  ring's damping rather than charge setting it: 0.0384 -> 0.0298 mm2 against the architecture's 0.03
  (notes/half-bridge-area.md); the rails' first dip at an edge rises by 0.05 to 0.11 V (pulse bench at
  the six crossings, doc/crossings.md); its other figures moved by 0.02 ns, 0.02 V and 1.7 pC at most.

## The drawn half bridge

layout/half_bridge.tcl draws the half_bridge cell in Magic from the kit's device generators, with its
straps placed by coordinates (`make`: build/layout/half_bridge.gds); layout/extract.tcl extracts it
flat with capacitance (one device a finger, 3,087 devices) and layout/merge.py merges the parallel
fingers (27 devices, junction areas summed; tests/test_merge.py). doc/half_bridge_layout.png shows it
(`make layout-png`). From the top: the PMOS switch (25 rows of 4 x 22 unit fingers 5/0.5 um, an n+ ring
on PVDD and a p+ ring on PVSS), the drivers band (input buffer, non-overlap logic, pre-drivers and
final drivers), the NMOS switch (10 rows of 16 + 18 + 18 + 16 fingers, a p+ ring on PVSS and an n-well
ring on PVDD), the decap (49 units 10/10 um, 13 pF) and below it the decap's 15 ohm damping resistor. Tap
columns split each array into segments of at most 22 fingers, as the kit's latch-up rules want a tap
within 15 um of every diffusion.

- Size: 90.38 x 329.93 um, 0.0298 mm2 against the architecture's 0.03 mm2 (`make`, build/layout/draw.log).
  The first drawing, with 112 decap units (30 pF), was 0.0384 mm2; the decap was cut to the ring's
  damping (notes/half-bridge-area.md).
- Run 5 (`signoff run signoff/power_stage.toml` inside `.ci/run`): SIGNOFF PASS in 3.1 min. DRC: no
  violation in the kit's KLayout deck or Magic's full rules. LVS: 27 devices and 4 ports match. The
  layout fault (tests/faults/pmos_ring_on_pvdd.patch, the PMOS array's outer p+ ring tied to PVDD) is
  caught by LVS: "the ports PVDD and PVSS are shorted (that net is the substrate's)".
- Straps, from sheet resistance and squares (extraction is capacitance only; figures beside each
  strap in the script): output path PMOS 28.8 mOhm with PVDD from one edge, 17.6 from both; NMOS 76.6
  from one edge, 50.8 from both, so PVSS and PVDD are pinned at both edges (notes/layout-nmos-path-resistance.md).
  Gate distribution: bars 3 ps (PMOS) and 2 ps (NMOS), buses 9 and 1.3 ps, gp and gn tracks 6 and 4 ps.
  The decap's damping resistor: 15.1 ohm drawn (48.2 ohm/sq x 5/16) plus about 0.5 ohm of strap.
  Electromigration at 150 mA: every plate edge and via count within the kit LEF's limits (the
  tightest, the NMOS via4, 2.1 mA a cut against 2.49).
- Ron with metal: in Results above.
- Merged against Magic's unmerged netlist, stage bench at slow (`signoff sim signoff/power_stage.toml
  stage --corner slow`, and with `-D netlist=fingers` for the unmerged one), on the drawing of commit
  28514a9 (before the driver resize of 785e33a): the merged core ran in 181 to 236 s (peak_pct as then
  defined 109.30 and 135.32, dead_ns 1.720, ron 0.609 and 0.570 ohm). The unmerged one (3,150 devices a
  half bridge, four in the deck) gave no figure: it did not finish in 120 min (signoff's time-out,
  7,304 s), and a second run given 600 min was stopped unfinished after 45 min of ngspice. The bench's
  Ron part alone (its two held-on half bridges at slow, an operating point, run by hand with the same
  models and netlists) took 871 s unmerged against 0.39 s merged and gave the same Ron to seven digits,
  0.6094844 and 0.5698704 ohm. A third try, on the drawing of commit 37417b1 (112 decap units, 3,150
  devices a half bridge), given 265 min on one thread beside the other work of 2026-12-21, was stopped
  by its time-out unfinished (15,900 s); the merged netlist of the same drawing ran the bench in 101 s
  of ngspice (peak_pct 99.986 / 100.36 %, dead_ns 1.7745, diode_pc 42.1 pC, rail_dev_v 0.241 V).
  Cut to 0.3 us of circuit time, the unmerged deck had not finished after 30 min with ngspice's
  default solver or with KLU. So the comparison of the whole stage bench stands unmade: the merge is
  shown equal on the operating point only (listed on signoff/pending as merge_vs_fingers).

## Tools this project needs

- `signoff`, the project's sign-off command (a tested command on the design machines; `signoff help`).
  It runs the benches of `signoff/classd.toml` at the typical, slow and fast corners and holds each
  figure to the locked limits in `signoff/classd.limits.toml`. Its last line is the verdict: only
  **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the list of open
  items, `signoff/pending`, which CI prints; SIGNOFF FAIL and SIGNOFF ERROR are failures.
- ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's `vlnggen`), the SKY130 kit under
  `$PDK_ROOT`, GNU make, Python 3 with the packages of `requirements.txt`.

## Commands

    make          # builds the PWM logic's library and draws, extracts and merges the half bridge
    make wave     # runs the channel at typical for 8 us (benches/wave.sp) and writes doc/wave.png
    make test     # the README's test command: tests of the measurement code, then signoff run
                  # on signoff/classd.toml and signoff/power_stage.toml

`make model` prints the sampled-data loop design (model/loop_design.py --search). `.ci/run` installs
what the run uses and calls `make test`.

The real-number model (model/classd_model.sv and its blocks, with rtl/pwm_gen.sv; its ports and
parameter keys are listed at the top of model/classd_model.sv):

    make build/model/Vtb_model     # Verilator build of the model's testbench (model/tb_model.sv), about 5 s
    make build/model/tb_model.vvp  # the same in Icarus Verilog
    build/model/Vtb_model +params=model/params/typical_plausible.txt +out=rec.txt \
        +amp=0.5 +freq=1000 +tstop=9e-3 +tsettle=1e-3          # 9 ms of circuit time in about 2 s
    python3 -m meas.thdn rec.txt --freq 1000 --periods 8       # THD+N of the load, 20 Hz-20 kHz
    make model-first-run           # the model against the ideal loop, and at plausible typical values

![bridge nodes and load at typical](doc/wave.png)

doc/wave.png is generated by meas/wave.py (`make wave`, 1.6 min) from its own short run, benches/wave.sp:
the dcgain deck's conditions at typical, +0.5 V input, cut to 8 us (made on commit 4eca41d, run 5's:
the extracted half bridge, the other blocks schematic).

## Bench times

Wall time of each bench in run 5 (the whole run on 8 cores, up to about twelve ngspice runs at once,
each on one thread), from its run folder's first and last file, and the process-minutes against the
architecture's budget (design-review finding W):

| bench | runs | wall time a run | process-min | budget |
|---|---|---|---|---|
| dcgain | 3 corners x 2 polarities side by side (18 us each), after the unit-resistor and MIM runs | 3.3 / 3.4 / 3.9 min (typical / slow / fast) | 21 | 60 |
| idle, eff | 1 + 1 (16 and 15 us) | 3.0, 2.7 min | 6 | 20 |
| pulse, stage | 3 + 1 | 1.3 to 1.5 min; 0.9 min | 5 | 25 |
| quant | 3 + 20 mismatch samples | 0.5 min; a sample 0.6 min (0.8 at most) | 14 | 40 |
| stb, noise | 3 + 3 | 3 to 4 s, under 1 s | 0.2 | 2 |
| faults (2) | quant at 3 corners; a layout rebuild and LVS | 0.5 min; 1.4 min | about 3 | 40 |
| DRC, LVS, pex of the drawn core; netlists and cells | 1 each; both configurations | 0.6, 0.8, 0.8 min; 0.8 min each | about 6 | (22 for the drawn core) |

About 55 process-minutes in all, against the architecture's 232. `signoff run signoff/classd.toml`
took 5.8 min and `signoff run signoff/power_stage.toml` 3.1 min; the whole `.ci/run` 9.9 min (run 4:
20.0 min, on a machine loaded by other work; run 2: 28.0 min, with dcgain at 26.3 min a corner on the
schematic bridge). A whole-channel run advances about 4.6 to 5.5 us of circuit time a minute inside
run 5 (18 us in 3.3 to 3.9 min); alone on a core, 4.5 us a minute at typical (the speed record above).

## Layout of the tree

    spice/     one block a file: ota, comparator, level_shifter, half_bridge (leaf cells) and the parents
               loop_filter, quantizer, classd (the top), hand-written with the reasons for sizes beside devices
    rtl/       pwm_gen.sv, the PWM logic, and pwm_cosim.v, its one-vector wrapper for d_cosim
    benches/   the benches of signoff/classd.toml: plain ngspice decks (and dcgain.py, which runs the
               unit-resistor and MIM deck rcunit.sp, then the dcgain deck at both polarities side by
               side); crossings.toml, the configuration with the two res/cap crossings (records only)
    meas/      the benches' measurement code (numpy), with tests in tests/
    model/     loop_design.py, the sampled-data design of the loop; the real-number model, one block a
               file (integrator, quantizer, half_bridge, bridge, lc_filter, classd_model), its testbench
               tb_model.sv, params/ (parameter files) and first_run.py (its first check)
    layout/    half_bridge.tcl (the drawn half bridge, Magic Tcl), extract.tcl, merge.py, plot.py
    signoff/   classd.toml, power_stage.toml (the drawn half bridge, kind analog), the copies of the
               locked limits, pending
    notes/     one note per design failure met: symptom, run, cause, fix, run after
    doc/       design_review.rst (the review's findings and what covers each), crossings.md, powerup.md,
               quant_pvdd.md (records with their commands), wave.png, half_bridge_layout.png
