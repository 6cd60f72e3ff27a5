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
                  +--Rres-- X2N/X2P   +--Rff--- VINP/VINN  ladder      taken    reversed                   (off-chip filter, 150 kHz)
                  (resonator, 8 Mohm) +--Rcm2-- AVSS                   at slot 0)
 CLK 32 MHz --> PWM logic (strobe CLKC at 4 MHz) ; IBIAS 10 uA --> bias mirrors ; EN --> logic and integrator resets
```

Enable: keep EN low until AVDD, DVDD and PVDD are up and the OTAs are biased. After a 0.5 us supply
ramp OTA1's output common mode comes within 10 mV of its final value at 1.55 to 1.66 us and OTA2's
within 10 mV of VCM at 1.9 to 2.2 us, in transients of each OTA alone (schematic, typical / slow /
fast, notes/ota-n-startup.md, notes/avdd-idle-budget.md): hold EN low 2.5 us or more after the
supplies. The channel benches ramp the supplies in 0.5 us and raise EN at 2 us, earlier than that
(make compare at 3.5 us); the loop may then idle in an out-of-band limit cycle of a 5 and a 3
(notes/compare-code-share.md). While EN is low both bridge nodes sit at PVSS and the integrators are
held in reset. After EN rises, the logic opens the resets at a sample boundary and starts switching
one sample later. On the shipped circuit (doc/powerup.md, tree of 453e555, extracted half bridge,
other blocks schematic): supplies may come up in either order with EN low, PVDD first or last, at
slow and fast, and nothing reaches the speaker (under 5 nV across the bridge); at zero input each EN
edge moves the load's mean level by about 1 mV; EN rising with a -6 dBFS input brings the load to
the signal in about 2 us with 134 mV of overshoot.

Gain: OUTP - OUTN follows 3 (VINP - VINN). A 0.5 V peak differential input is -6 dBFS and gives 1.5 V
peak at the bridge; the inductors' 2.08 ohm sit outside the loop, so the 32 ohm load sees 32/34.08 of it,
1.41 V.

## Results

The figures below come from **run 10**: `bash .ci/run` on a clean clone of commit a56f5f6 with an
empty HOME, 2026-12-22, on this machine's 8 cores: 36.8 min in all (exit 0). Inside it `signoff run
signoff/classd.toml` ended **SIGNOFF PASS** and `signoff run signoff/power_stage.toml` ended **SIGNOFF
PASS**. Its circuit is the one that ships: OTA1 the NMOS-input cell (spice/ota_n.spice) with no Rcm1,
after INT1's noise cut (commit 453e555, the last circuit change; notes/ota-n-first-cut.md). Run 9, the
same command on 7256dd0 (the same circuit and code; the commits between changed comments and
documents), exited 0 in 58.5 min with SIGNOFF PASS on both configurations and a values table
(build/signoff/classd/spec/values.csv) equal to run 10's. Runs 7 and 8 (commits 182a499 and 3eef36d)
signed off the circuit before the noise cut; their figures are in doc/changes.md (Step 3).

The whole-channel benches (dcgain, idle, eff, the transistor runs of model_gain) and the pulse and
stage benches simulate the **extracted** half bridge (layout/half_bridge.tcl, Magic's capacitance
extraction with its fingers merged, build/layout/); every other block in them (OTAs, comparators,
level shifters, kit cells) is its **schematic** with estimated wire loads, and stb, noise and quant
are **schematic** throughout. The **model** rows run the real-number SystemVerilog model (model/)
with parameters from block runs at the bench's own corner (model/params.py: unit resistor and MIM,
both OTAs, the integrators' lag in place, the quantizer bus's lag and the comparators' trip points
and sampling instant, the extracted half bridges' Ron, dead time and delay, the .noise estimate).
Typical: tt, 1.8 V, 27 C, PVDD 3.3 V; slow: ss, 1.62 V, -40 C, PVDD 3.0 V, res and cap high; fast:
ff, 1.98 V, 85 C, PVDD 3.6 V, res and cap low.

| row (locked limit) | figure | typical | slow | fast | source | met |
|---|---|---|---|---|---|---|
| dc_gain, dc_gain_typical (+-2 %) | gain_err_pct at +0.5 V / -0.5 V | -0.485 / -0.509 | -0.441 / -0.440 | -0.578 / -0.579 | extracted bridge | yes |
| idle_power (<= 8 mW, typical) | power_mw | 3.90 (AVDD 1.95, DVDD 0.01, PVDD 1.94) | | | extracted bridge | yes |
| efficiency (stretch, >= 85 %, typical) | eff_pct | 87.7 | | | extracted bridge | yes |
| min_pulse (>= 90 %, slow) | peak_pct (held level) OUTP / OUTN | 100.39 / 99.98 | 100.37 / 99.98 | 100.39 / 99.97 | extracted bridge | yes |
| power_stage min_pulse (>= 90 %, slow) | stage.peak_pct | | 100.36 / 99.98 | | extracted bridge | yes |
| no_cross_conduction (> 0 ns) | dead_ns | 1.67 | 1.77 | 1.56 | extracted bridge | yes |
| ota1_phase_margin (>= 55 deg) | pm1_deg | 79.4 | 72.7 | 66.0 | schematic | yes |
| ota2_phase_margin (>= 55 deg) | pm2_deg | 78.6 | 93.8 | 65.1 | schematic | yes |
| cmfb1_phase_margin (>= 45 deg) | cmpm1_deg | 75.5 | 83.8 | 68.0 | schematic | yes |
| cmfb2_phase_margin (>= 45 deg) | cmpm2_deg | 67.5 | 71.6 | 63.1 | schematic | yes |
| output_noise (<= 60 uVrms) | out_noise_uv (.noise estimate) | 13.4 | 12.3 | 13.9 | schematic | yes |
| comparator_offset (+-30 mV, 20 samples) | offset_mv | -4.9..+5.3 nominal; -12.7..+18.7 over the 20 samples | -3.6..+3.6 | -4.6..+5.4 | schematic | yes |
| no_bubbles, no_bubbles_mismatch (0) | bubbles | 0; 0 in all 20 samples | 0 | 0 | schematic | yes |
| thdn (<= -80 dB) | model_thdn.thdn_db, .noise estimate added | -89.54 | -87.78 | -90.40 | model (block runs: schematic, extracted bridge) | yes |
| thdn_stretch (stretch, <= -90 dB) | model_thdn.thdn_db | -89.54 | -87.78 | -90.40 | model | no (stretch): met at fast only |
| model_dc_gain (+-1 %) | agree_pct at +0.5 V / -0.5 V | +0.044 / -0.017 | -0.162 / -0.005 | +0.025 / +0.086 | model against transistors, extracted bridge | yes |
| logic_bench (0) | logic.failures | 0 | | | logic around the model | yes |
| logic_reset (0) | logic.reset_unknowns | 0 | | | logic and model, Icarus | yes |
| logic_slack (>= 0 ns) | flow.slack_ns, slow and fast Liberty, 5 % derate | +0.167 (hold, fast; setup +0.194 at slow) | | | logic, routed | yes |
| logic_routed (0) | flow.violations | 0 | | | logic, routed | yes |
| power_stage DRC, LVS | KLayout deck and Magic's full rules; netgen | no violation; 28 devices and 4 ports match | | | layout | yes |

Only SIGNOFF PASS is signed off; both configurations gave it. Not met or open, on signoff/pending:
the thdn stretch row (a stretch row, which gates nothing: -90 dB; met at fast, -89.54 and -87.78 dB
at typical and slow, with four attempts recorded), X1's peak at fast against the architecture's
+-0.35 V (0.42 V in dcgain), OTA1's bandwidth against the architecture's 50 MHz (about 27 MHz), and
the model's agreement on a tone, recorded on run 7's circuit only. The architecture's AVDD budget
(2.0 mW) is met: 1.95 mW.

Other figures, from run 10 unless they say otherwise (typical / slow / fast where three are given):

- Loop on transistors (dcgain): codes 5..7 at +0.5 V (6..7 at slow) and 1..3 at -0.5 V; X1 peak
  0.36 / 0.25 / 0.42 V, X2 peak 0.39 / 0.34 / 0.43 V differential. The correction's Rfb1 and C1 from
  the bench's own unit runs: 60.00 / 65.86 / 53.26 kohm and 27.07 / 30.23 / 24.05 pF. The resonator's
  share of the gain error is about -0.11 % (notes/loop-resonator-build.md).
- Idle (typical): codes 3..5, X1 0.33 V, X2 0.13 V. The idle bench raises EN at 2 us, before the OTAs
  have settled, and the loop then idles in a limit cycle of a 5 and a 3 every 8 or 9 samples (out of
  band); with EN at 3.5 us, as Enable above asks, it idles at code 4 in every sample
  (notes/compare-code-share.md).
- The model (model_thdn): THD 94.8 / 94.0 / 92.4 dB below the fundamental and in-band noise -89.1 /
  -87.0 / -92.7 dB; the largest harmonic h5 at fast, -96.6 dBc. The .noise estimate added: 13.37 /
  12.25 / 13.93 uVrms; without it THD+N -90.69 / -88.67 / -90.79 dB (the bench's own log). Codes 1..7
  at every corner; X1 peak 0.41 / 0.29 / 0.55 V. model_gain (its log): transistors -0.50 / -0.35 /
  -0.46 % at +0.5 V against the model's -0.45 / -0.51 / -0.44 %; at -0.5 V -0.50 / -0.46 / -0.52 %
  against -0.52 / -0.47 / -0.44 %.
- Faults caught in run 10: odd_slot0 by logic_bench (67,005 failed checks), small_input_pair by thdn
  (-76.2 to -74.3 dB at the three corners), swapped_taps by no_bubbles (49 at every corner), the layout
  fault by LVS (the ports PVDD and PVSS shorted).
- efficiency: 99.3 mW in the load from 113.3 mW of PVDD; the losses split as bridge and supply path
  7.4 mW and inductor resistance 6.5 mW.
- Pulse bench (extracted bridge): dead_max_ns 1.98 / 2.17 / 1.85 (target 1 to 3 ns); the largest
  body-diode charge of an edge 40.5 / 41.7 / 38.6 pC; the chip's rail deviation 0.34 / 0.30 / 0.38 V;
  PVDD power of both legs at idle 1.49 / 1.15 / 1.88 mW; level-shifter skew -0.15 / -0.13 / -0.15 ns.
- Ron of the switches (pulse bench; only capacitance is extracted): PMOS 0.643 / 0.609 / 0.650 ohm,
  NMOS 0.644 / 0.570 / 0.697 ohm; with the drawn output path's metal 0.66 / 0.63 / 0.67 and 0.695 /
  0.62 / 0.75 ohm (layout/half_bridge.tcl's strap figures).
- stb: OTA1's gain at +-0.45 V a side 66.7 / 66.0 / 65.9 dB, OTA2's 77.3 / 77.9 / 76.0 dB; summing
  nodes 1.081 / 1.042 / 1.120 V (INT1, at the resistors' own common mode) and 0.500 / 0.467 / 0.533 V
  (INT2). Noise parts at typical (noise bench): Rin 10.2, Rfb1 5.9, the resonator T 3.2, OTA1's pair
  4.8, its loads 2.2, the rest of OTA1 0.6 uVrms.
- The loop design (not from the run: the sampled-data model, `python3 model/loop_design.py`, ideal
  components): loop gain at 20 kHz 60.7 / 52.3 / 46.7 dB and NTF out-of-band gain 3.52 / 2.63 / 2.24
  at RC x0.76 / nominal / x1.27; the DS-PWM ripple sampled at the strobe 0.38 / 0.25 / 0.18 LSB
  against a 1/4 LSB target (not met at RC x0.76 and, by 0.4 mV, at nominal:
  notes/quant-bus-lag-ripple.md).

## The model and the logic

- The model (model/classd_model.sv and one file a block: integrator.sv, quantizer.sv, half_bridge.sv,
  bridge.sv, lc_filter.sv, with rtl/pwm_gen.sv itself): each integrator is a two-state OTA and
  capacitor stepped exactly over a fixed step of 1/8 slot (3.9 ns) with its OTA's DC gain, pole and
  output limit; X2 reaches the eight thresholds through the bus's lag and is decided at the strobe
  plus the comparator's delay; each half bridge has its delay, dead time (the node follows the
  inductor current's sign through the body diode), Ron and the package; the LC filter and load are
  state equations. Ports and parameter keys are listed at the top of model/classd_model.sv. 9 ms of
  circuit time take about 2 s in Verilator; Icarus runs the same model (about 70 us a second) with
  records equal to 1e-11. First check against the ideal loop: notes/model-first-run.md.
- model_thdn: the corner's block runs, then 1 kHz at -6 dBFS for 1 ms and 8 whole periods; the load
  voltage a sample, with a seeded noise sequence of the .noise estimate's in-band spectrum added
  (meas/thdn.py, tests/test_thdn.py: a harmonic at a known level within 0.5 dB, a factor-of-2 error
  caught, too few or non-whole periods and garbled files failing).
- model_gain (finding U): the block runs beside two 9.5 us transistor runs of the whole channel at
  +-0.5 V at the same corner; both gains over the same 16-sample window 2.5 us after switching starts,
  both corrected with Rfb1*C1 from the bench's own unit runs; the model with the same 50 ohm source
  (notes/model-gain-settle.md).
- The model against the transistors (finding E): `make compare` (model/compare.py; `signoff sim
  signoff/classd.toml compare --corner typical`), transistor runs at idle and at +0.5 V (the -6 dBFS
  peak, held) against the model with the same corner's block runs. On the shipped circuit (tree of
  7256dd0; 27.5 us runs, EN at 3.5 us, 72 samples from 5.5 us after switching): 0 mismatches at
  typical and fast; at typical +0.5 V codes 5 / 6 / 7 take 0.169 / 0.732 / 0.099 of the samples on
  the transistors against 0.113 / 0.831 / 0.056 on the model, 0.099 apart against the bench's 0.10
  limit (notes/compare-code-share.md). On the tree of 6b57302
  (before the resonator; 22 us runs, 5.4 min): code shares within 0.03 (idle: code 4 in every sample on
  both; +0.5 V: 0.192 / 0.671 / 0.123 / 0.014 of codes 5 / 6 / 7 / 8 on the model against 0.219 /
  0.630 / 0.151 / 0 on transistors), X1 peak 0.212 / 0.254 V at idle and 0.374 / 0.395 V at +0.5 V, X2
  peak 0.122 / 0.131 V and 0.438 / 0.437 V (model / transistors); 0 mismatches
  (notes/compare-peaks-at-strobes.md). On run 7's circuit (the resonator; the tree of 72bee34,
  typical): idle code 4 in every sample on both, X1 peak 0.236 / 0.279 V, X2 0.107 / 0.117 V; at +0.5 V
  X1 0.429 / 0.447 V, X2 0.426 / 0.405 V, but code 6 took 0.603 of the samples on the model against
  0.712 on the transistors (limit 0.10): one mismatch, from the model's quantizer bus lag, decision
  instant and OTA1 pole, now taken from block runs (notes/compare-code-share.md).
- The PWM logic (rtl/pwm_gen.sv, rtl/overload.sv): the code is registered at the capture edge, slot
  0's level comes from one gate of the raw bits (any bit set on even samples, all set on odd ones)
  and slots 1 to 7 from the registered count (finding S); EN low clears both drives and the strobe
  and closes the resets at once (finding G); an overload detector closes the resets for one sample
  after 40000 samples in a row of code 0 or 8 (finding I), twice the longest run on the model at
  full scale, 20 Hz, PVDD 3.0 V (18,250 samples in run 10); the resets come from a flop
  (notes/flow-rst-output.md).
- The logic bench (model/logic.py): model/tb_logic.sv and its checker model/pwm_check.sv around the
  model, in Verilator: pulse width against the captured code, the bit order reversed every sample,
  OUTN the complement, the strobe at the falling edge one slot high every 8 slots, the start-up
  order (resets closed, then open for one sample before switching, which starts at a sample
  boundary), EN low at once with the clock running and stopped, a 2x overload held 25 ms (the
  detector fires twice; codes 0 or 8 last seen 5.31 us after the overload in run 10) and full scale
  at 1 kHz and 20 Hz at PVDD 3.0 V (it never fires). The reset test, model/tb_reset.sv in Icarus
  with the model: every flop unknown, EN from unknown to 0, about 0.5 us with the clock stopped,
  then 64 cycles running: the four drives and both bridge nodes checked 131 times.
- The flow (flow/run.sh, benches/flow.py): the stock OpenROAD flow on sky130hd, CORNERS slow and fast,
  5 % derate; d is constrained from the falling clock edge by 5.31 ns (the comparator's 1.91 ns decision
  time at slow, the strobe buffer's 1.4 ns and clkc's own 2.0 ns; flow/pwm_gen.sdc, notes/flow-code-capture.md).
- Faults: tests/faults/small_input_pair.patch (OTA1's input pair at 2 um2 a device: its noise block
  run raises the model's THD+N over -80 dB, row thdn) and tests/faults/odd_slot0.patch (slot 0 of odd
  samples from "any bit set": the logic bench's pulse-width check, row logic_bench), beside
  swapped_taps (no_bubbles) and the layout fault (LVS). All four were caught in run 10 (Results).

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
  default solver or with KLU. So the comparison of the whole stage bench stands unmade. It was made
  instead on a short deck of one half bridge (benches/edge.sp, one rising and one falling edge into
  the filter and load, both current directions, slow): every figure within 2 %, the largest
  difference 0.15 % (doc/merge_vs_fingers.md, extracted layout).

## Tools this project needs

- `signoff`, the project's sign-off command (a tested command on the design machines; `signoff help`).
  It runs the benches of `signoff/classd.toml` at the typical, slow and fast corners and holds each
  figure to the locked limits in `signoff/classd.limits.toml`; `signoff/power_stage.toml` judges the
  drawn half bridge. Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
  means that everything that failed is on the list of open items, `signoff/pending`, which CI prints;
  SIGNOFF FAIL and SIGNOFF ERROR are failures.
- ngspice 45 with XSPICE and d_cosim, Verilator (also through ngspice's `vlnggen`), Icarus Verilog
  (the reset test), the stock OpenROAD flow under `$FLOW_HOME` with yosys and openroad, Magic,
  KLayout and netgen (the drawn core), the SKY130 kit under `$PDK_ROOT`, GNU make, Python 3 with the
  packages of `requirements.txt`.

## Commands

    make          # builds the PWM logic's d_cosim library and the model, and draws, extracts and
                  # merges the half bridge
    make test     # the README's test command: tests of the measurement code, then signoff run
                  # on signoff/classd.toml and signoff/power_stage.toml
    make wave     # runs the channel at typical for 8 us (benches/wave.sp) and writes doc/wave.png
    make plots    # the datasheet's model plots (model/plots.py); EFF=RUN_FOLDER adds doc/loss_split.png
    make compare  # the model against 27.5 us transistor runs at typical (model/compare.py, finding E)
    make tone     # the model against a 270 us transistor run of a 4 kHz tone at typical
                  # (model/tone.py; hours on one thread; doc/tone.md)
    make model    # the sampled-data loop design with its search (model/loop_design.py --search)

`.ci/run` installs what the run uses and calls `make test`. The loop design alone: `python3
model/loop_design.py` (a few seconds; `--previous` for the loop before the resonator). The model over
crossed spreads: `python3 model/spread_check.py PARAMS` (PARAMS a model bench's model.params).

The real-number model (model/classd_model.sv and its blocks, with rtl/pwm_gen.sv; its ports and
parameter keys are listed at the top of model/classd_model.sv):

    make build/model/Vtb_model     # Verilator build of the model's testbench (model/tb_model.sv), about 5 s
    make build/model/tb_model.vvp  # the same in Icarus Verilog
    build/model/Vtb_model +params=model/params/typical_plausible.txt +out=rec.txt \
        +amp=0.5 +freq=1000 +tstop=9e-3 +tsettle=1e-3          # 9 ms of circuit time in about 2 s
    python3 -m meas.thdn rec.txt --freq 1000 --periods 8       # THD+N of the load, 20 Hz-20 kHz
    make model-first-run           # the model against the ideal loop, and at plausible typical values

model/params/typical_plausible.txt holds plausible typical values written by hand (its header says
so), for the model's first check and the logic bench; the model benches take theirs from block runs.

![bridge nodes and load at typical](doc/wave.png)

doc/wave.png is generated by meas/wave.py (`make wave`, 1.6 min) from its own short run, benches/wave.sp:
the dcgain deck's conditions at typical, +0.5 V input, cut to 8 us (made on the tree of 182a499, run
7's circuit before INT1's noise cut: the extracted half bridge, the other blocks schematic; not made
again on the shipped circuit).

## Bench times

Wall time of each bench in run 10 (the whole run on 8 cores, up to about twenty processes at once,
each ngspice run on one thread), from its run folders' first and last files, and the process-minutes
summed over its run folders, against the architecture's budget (design-review finding W):

| bench | runs | wall time a run | process-min | budget |
|---|---|---|---|---|
| dcgain | 3 corners x 2 polarities side by side (18 us each), after the unit-resistor and MIM runs | 10.4 / 10.8 / 11.8 min (typical / slow / fast) | 65 | 38 |
| idle, eff | 1 + 1 (16 and 15 us) | 9.0, 8.4 min | 17 | 10 |
| pulse, stage | 3 + 1 | 3.8 to 4.1 min; 2.1 min | 14 | 12 |
| quant | 3 + 20 mismatch samples | 1.9 to 3.8 min; a sample 1.4 to 2.0 min | 42 | 26 |
| stb, noise | 3 + 3 | seconds | 0.5 | 1 |
| model_thdn, model_gain | 3 + 3: eight block runs side by side, then the model; model_gain with two 9.5 us transistor runs beside them | 6.9 to 7.0 min; 7.6 to 7.8 min | 138 | 52 |
| logic, flow | 1 + 1 (Verilator and Icarus; the stock flow on two threads) | 3.4 min; 3.2 min | 7 | 8 |
| faults (4) | logic_bench; thdn at 3 corners; no_bubbles at 3 corners; a layout rebuild and LVS | 1.1, 5.7, 2.2 min; 2.7 min (the report's) | 33 | 40 |
| DRC, LVS, pex of the drawn core | 1 each | 1.1, 1.4, 1.4 min (the report's) | 4 | |

About 320 process-minutes in all, against about 170 in run 7 and the architecture's budget of 270.
Inside `signoff run signoff/classd.toml` the spec rows took 22.5 min and the faults 5.7 min by its
report; `signoff run signoff/power_stage.toml` about 10 min; the whole `.ci/run` 36.8 min (run 9:
58.5 min; run 7, on the circuit before the noise cut: 23.0 min). The whole-channel transient ran 18
us in 10.4 min at typical, 1.7 us of circuit time a minute on one thread, below the architecture's 2
us a minute; in run 7 the same bench ran 3.5 us a minute. Part of that is the machine: the dcgain
bench at typical (`signoff sim signoff/classd.toml dcgain --corner typical`) took 9.6 min on run 7's
own tree (f361712) on 2026-12-21, against 5.2 min in run 7, and 10.8 min on the shipped circuit,
about 12 % more (the NMOS-input OTA1). The model benches are over their budget: each runs its eight
block decks side by side, as the architecture asks (nothing shared between benches or cached).

## Layout of the tree

    spice/     one block a file: ota (OTA2), ota_n (OTA1), comparator, level_shifter, half_bridge (leaf
               cells) and the parents loop_filter, quantizer, classd (the top): a title, labels and
               the reason for each size
    rtl/       pwm_gen.sv (the PWM logic), overload.sv (its overload detector), pwm_cosim.v (the
               one-vector wrapper for d_cosim)
    benches/   the benches of signoff/classd.toml: plain ngspice decks (and dcgain.py, which runs the
               unit-resistor and MIM deck rcunit.sp, then the dcgain deck at both polarities side by
               side; flow.py, the flow's bench); crossings.toml, the res/cap crossings (records only)
    meas/      the benches' measurement code (numpy), with tests in tests/
    model/     loop_design.py (the sampled-data loop design); the real-number model, one block a file
               (integrator, quantizer, half_bridge, bridge, lc_filter, classd_model, expm2) and its
               testbench tb_model.sv; the model benches thdn.py, gain.py, compare.py, tone.py, plots.py
               with params.py (block runs), run.py and the block decks ota.sp, qbus.sp, qcmp.sp,
               intlag.sp; the logic bench logic.py, tb_logic.sv, pwm_check.sv and tb_reset.sv;
               spread_check.py; params/
    flow/      the stock OpenROAD flow's config.mk, pwm_gen.sdc, pad.tcl and run.sh
    layout/    half_bridge.tcl (the drawn half bridge, Magic Tcl), extract.tcl, merge.py, plot.py
    signoff/   classd.toml, power_stage.toml (the drawn half bridge, kind analog), the copies of the
               locked limits, pending
    tests/     tests of the measurement code; cases/ (the model's block benches), faults/ (the planted
               faults, each a patch whose first lines say it is a deliberate test bug)
    notes/     one note per design failure met: symptom, run, cause, fix, run after
    doc/       datasheet.md, design_review.rst (the reviews' findings and what covers each),
               changes.md (the steps' records), crossings.md, powerup.md, quant_pvdd.md, tone.md,
               merge_vs_fingers.md, the plots
