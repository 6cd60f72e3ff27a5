# Changes by step, before and after

The records of each step's changes, with the run that made each figure. The README holds the
current figures.

## Step 3: the model, the logic, the flow, the faults and the datasheet (run 7, commit 182a499)

The README of that step, as it stood at commit f361712 (its results, the model and the logic, what
changed, the drawn half bridge and the bench times), kept here as that step's record. Its circuit is
the one before INT1's noise cut (OTA1 the ota cell, with Rcm1).

### Results of run 7

The figures below come from **run 7**: `bash .ci/run` on a clean clone of commit 182a499 with an empty
HOME, 2026-12-21, on this machine's 8 cores: 23.0 min in all. Inside it `signoff run
signoff/classd.toml` ended **SIGNOFF PASS** and `signoff run signoff/power_stage.toml` ended
**SIGNOFF PASS**. The whole-channel benches (dcgain, idle, eff, the transistor runs of model_gain) and the
pulse and stage benches simulate the **extracted** half bridge (layout/half_bridge.tcl, Magic's
capacitance extraction with its fingers merged, build/layout/); every other block in them (OTAs,
comparators, level shifters, kit cells) is its **schematic** with estimated wire loads, and stb, noise
and quant are **schematic** throughout. The **model** rows run the real-number SystemVerilog model
(model/) with parameters from block runs at the bench's own corner (model/params.py: unit resistor and
MIM, both OTAs, the comparators' trip points, the extracted half bridges' Ron, dead time and delay, the
.noise estimate). Typical: tt, 1.8 V, 27 C, PVDD 3.3 V; slow: ss, 1.62 V, -40 C, PVDD 3.0 V, res and
cap high; fast: ff, 1.98 V, 85 C, PVDD 3.6 V, res and cap low. Run 8, the same command on a clean
clone of the code commit 3eef36d, exited 0 in 25.4 min with SIGNOFF PASS on both configurations,
the same faults caught, and a values table (build/signoff/classd/spec/values.csv) equal to run 7's.

| row (locked limit) | figure | typical | slow | fast | source | met |
|---|---|---|---|---|---|---|
| dc_gain, dc_gain_typical (+-2 %) | gain_err_pct at +0.5 V / -0.5 V | -0.477 / -0.459 | -0.443 / -0.441 | -0.487 / -0.543 | extracted bridge | yes |
| idle_power (<= 8 mW, typical) | power_mw | 3.81 (AVDD 1.91, DVDD 0.01, PVDD 1.88) | | | extracted bridge | yes |
| efficiency (stretch, >= 85 %, typical) | eff_pct | 87.6 | | | extracted bridge | yes |
| min_pulse (>= 90 %, slow) | peak_pct (held level) OUTP / OUTN | 100.39 / 99.98 | 100.37 / 99.98 | 100.39 / 99.97 | extracted bridge | yes |
| power_stage min_pulse (>= 90 %, slow) | stage.peak_pct | | 100.36 / 99.98 | | extracted bridge | yes |
| no_cross_conduction (> 0 ns) | dead_ns | 1.67 | 1.77 | 1.56 | extracted bridge | yes |
| ota1_phase_margin (>= 55 deg) | pm1_deg | 76.8 | 86.1 | 64.1 | schematic | yes |
| ota2_phase_margin (>= 55 deg) | pm2_deg | 78.6 | 93.8 | 65.1 | schematic | yes |
| cmfb1_phase_margin (>= 45 deg) | cmpm1_deg | 71.6 | 75.3 | 67.2 | schematic | yes |
| cmfb2_phase_margin (>= 45 deg) | cmpm2_deg | 67.5 | 71.6 | 63.1 | schematic | yes |
| output_noise (<= 60 uVrms) | out_noise_uv (.noise estimate) | 24.0 | 21.8 | 25.2 | schematic | yes |
| comparator_offset (+-30 mV, 20 samples) | offset_mv | -4.9..+5.3 nominal; -12.7..+18.7 over the 20 samples | -3.6..+3.6 | -4.6..+5.4 | schematic | yes |
| no_bubbles, no_bubbles_mismatch (0) | bubbles | 0; 0 in all 20 samples | 0 | 0 | schematic | yes |
| thdn (<= -80 dB) | model_thdn.thdn_db, .noise estimate added | -87.77 | -86.92 | -87.78 | model (block runs: schematic, extracted bridge) | yes |
| thdn_stretch (stretch, <= -90 dB) | model_thdn.thdn_db | -87.77 | -86.92 | -87.78 | model | no (stretch) |
| model_dc_gain (+-1 %) | agree_pct at +0.5 V / -0.5 V | -0.025 / -0.155 | -0.092 / -0.056 | +0.333 / +0.087 | model against transistors, extracted bridge | yes |
| logic_bench (0) | logic.failures | 0 | | | logic around the model | yes |
| logic_reset (0) | logic.reset_unknowns | 0 | | | logic and model, Icarus | yes |
| logic_slack (>= 0 ns) | flow.slack_ns, slow and fast Liberty, 5 % derate | +0.167 (hold, fast; setup +0.194 at slow) | | | logic, routed | yes |
| logic_routed (0) | flow.violations | 0 | | | logic, routed | yes |
| power_stage DRC, LVS | KLayout deck and Magic's full rules; netgen | no violation; 27 devices, 4 ports match | | | layout | yes |

Only SIGNOFF PASS is signed off; both configurations gave it. Not met, on signoff/pending: the thdn
stretch row (a stretch row, which gates nothing: -90 dB; -86.9 dB at slow, with three attempts
recorded), X1's peak at fast against the architecture's +-0.35 V (0.50 V), and the merged-against-
unmerged stage run of the drawn core, which did not finish in three tries. The architecture's AVDD
budget (2.0 mW) is met: 1.915 mW.

Other figures of run 7:

- Loop on transistors (dcgain): codes 1..7 at both polarities; X1 peak 0.34 / 0.27 / 0.50 V, X2 peak
  0.39 / 0.34 / 0.43 V differential at typical / slow / fast; at idle (typical) code 4 throughout, X1
  0.28 V, X2 0.12 V. The correction's Rfb1 and C1 from the bench's own unit runs: 60.00 / 65.86 /
  53.26 kohm and 27.07 / 30.23 / 24.05 pF. The resonator's share of the gain error is about -0.11 %
  (notes/loop-resonator-build.md): run 5, before it, read -0.35 %.
- The model (model_thdn): THD 92.2 / 93.3 / 89.8 dB below the fundamental and in-band noise -87.7 /
  -86.1 / -90.1 dB at typical / slow / fast; the largest harmonic h9 at fast, -94.0 dBc. The .noise
  estimate added: 23.96 / 21.77 / 25.22 uVrms; without it THD+N was -89.5 / -88.8 / -90.4 dB (the bench's own log). model_gain
  (its log): transistors -0.42 / -0.48 / -0.53 % at +0.5 V against the model's -0.45 / -0.57 / -0.20 %
  at typical / slow / fast. Codes 1..7 at every corner; X1 peak 0.39 / 0.29 / 0.54 V.
- Faults caught in run 7: odd_slot0 by logic_bench (67,013 failed checks), small_input_pair by thdn
  (-75.9 to -75.4 dB), swapped_taps by no_bubbles (49 at every corner), the layout fault by LVS.
- efficiency: 98.6 mW in the load, the losses split as bridge and supply path 7.4 mW and inductor
  resistance 6.5 mW, the filter's change of stored energy 3.4 mW (taken off the PVDD power).
- Pulse bench (extracted bridge): dead_max_ns 1.98 / 2.17 / 1.85 (target 1 to 3 ns); the largest
  body-diode charge of an edge 40.5 / 41.7 / 38.6 pC; the chip's rail deviation 0.34 / 0.30 / 0.38 V;
  PVDD power of both legs at idle 1.49 / 1.15 / 1.88 mW; level-shifter skew -0.15 ns.
- Ron of the switches (pulse bench; only capacitance is extracted): PMOS 0.643 / 0.609 / 0.650 ohm,
  NMOS 0.644 / 0.570 / 0.697 ohm; with the drawn output path's metal 0.66 / 0.63 / 0.67 and 0.695 /
  0.62 / 0.75 ohm (layout/half_bridge.tcl's strap figures).
- stb: OTA1's gain at +-0.45 V a side 71.5 / 73.0 / 69.0 dB; summing nodes 0.50 / 0.48 / 0.52 V (INT1)
  and 0.50 / 0.47 / 0.53 V (INT2). Noise parts at typical: resistors 17.9 uVrms, OTA1 16.0 uVrms.
- The bridge's 1.5 V at -6 dBFS is 1.41 V at the load (32/34.08).
- The loop design (model, `python3 model/loop_design.py`, ideal components): loop gain at 20 kHz 60.7 /
  52.3 / 46.7 dB and NTF out-of-band gain 3.52 / 2.63 / 2.24 at RC x0.76 / nominal / x1.27; the
  DS-PWM ripple sampled at the strobe 0.38 / 0.25 / 0.18 LSB against a 1/4 LSB target (not met at
  RC x0.76 and, by 0.4 mV, at nominal: notes/quant-bus-lag-ripple.md).

### The model and the logic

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
  signoff/classd.toml compare --corner typical`, 5.4 min), 22 us transistor runs at idle and at +0.5 V
  (the -6 dBFS peak, held) against the model with the same corner's block runs, on the tree of 6b57302
  (before the resonator): code shares within 0.03 (idle: code 4 in every sample on
  both; +0.5 V: 0.192 / 0.671 / 0.123 / 0.014 of codes 5 / 6 / 7 / 8 on the model against 0.219 /
  0.630 / 0.151 / 0 on transistors), X1 peak 0.212 / 0.254 V at idle and 0.374 / 0.395 V at +0.5 V, X2
  peak 0.122 / 0.131 V and 0.438 / 0.437 V (model / transistors); 0 mismatches
  (notes/compare-peaks-at-strobes.md). On run 7's circuit (the resonator; `make compare` on the tree
  of 72bee34, run 7's circuit, typical): idle code 4 in every sample on both, X1 peak 0.236 / 0.279 V, X2
  0.107 / 0.117 V; at +0.5 V X1 0.429 / 0.447 V, X2 0.426 / 0.405 V, but code 6 takes 0.603 of the
  samples on the model against 0.712 on the transistors (limit 0.10): one mismatch, its cause not
  found (notes/compare-code-share.md).
- The PWM logic (rtl/pwm_gen.sv, rtl/overload.sv): the code is registered at the capture edge, slot
  0's level comes from one gate of the raw bits (any bit set on even samples, all set on odd ones) and
  slots 1 to 7 from the registered count (finding S); EN low clears both drives and the strobe and
  closes the resets at once (finding G); an overload detector closes the resets for one sample after
  40000 samples in a row of code 0 or 8 (finding I), twice the longest run on the model at full
  scale, 20 Hz, PVDD 3.0 V (18,254 samples); the resets come from a flop (notes/flow-rst-output.md).
- The logic bench (model/logic.py): model/tb_logic.sv and its checker model/pwm_check.sv around the
  model, in Verilator: pulse width against the captured code, the bit order reversed every sample,
  OUTN the complement, the strobe at the falling edge one slot high every 8 slots, the start-up order
  (resets closed, then open for one sample before switching, which starts at a sample boundary), EN
  low at once with the clock running and stopped, a 2x overload held 25 ms (the detector fires twice;
  codes back within 1..7 4.56 us after the overload) and full scale at 1 kHz and 20 Hz at PVDD 3.0 V
  (it never fires). The reset test, model/tb_reset.sv in Icarus with the model: every flop unknown, EN
  from unknown to 0, about 0.5 us with the clock stopped, then 64 cycles running: the four drives and both
  bridge nodes checked 131 times.
- The flow (flow/run.sh, benches/flow.py): the stock OpenROAD flow on sky130hd, CORNERS slow and fast,
  5 % derate; d is constrained from the falling clock edge by 5.31 ns (the comparator's 1.91 ns decision
  time at slow, the strobe buffer's 1.4 ns and clkc's own 2.0 ns; flow/pwm_gen.sdc, notes/flow-code-capture.md).
- Faults: tests/faults/small_input_pair.patch (the OTA's input pair at 5 um2 a device: its noise block
  run raises the model's THD+N over -80 dB, row thdn) and tests/faults/odd_slot0.patch (slot 0 of odd
  samples from "any bit set": the logic bench's pulse-width check, row logic_bench), beside
  swapped_taps (no_bubbles) and the layout fault (LVS). All four were caught in run 7 (below).

### What changed in this step

- The loop's THD+N headroom (finding Q): model/loop_design.py prints the ideal loop's THD+N at the
  three RC spreads and two record lengths. Coefficients and strobe alone reached -87.8 dB at the worst
  spread (notes/loop-thdn-headroom.md); a resonator pair from X2 to INT1 (an NTF zero at 11.3 kHz) was
  proposed (notes/loop-resonator-proposal.md), reviewed before it was built by a reviewer with no part
  in it (doc/design_review.rst, rows Q1 to Q12: build with changes), and built as a res_high_po T with
  C1 27 pF and C2 23 pF (notes/loop-resonator-build.md). Ideal loop, `python3 model/loop_design.py`:
  -95.0 / -90.7 / -90.9 dB at RC x0.76 / nominal / x1.27 (before: -94.7 / -84.9 / -86.3). Model with the
  block runs and the .noise estimate, `signoff sim signoff/classd.toml model_thdn --corner
  typical,slow,fast`: -87.8 / -86.9 / -87.8 dB (before the resonator, the same bench: -81.7 at typical on
  e737bb7, -81.7 / -88.2 at slow / fast on eda0240). The resonator costs -0.11 % of DC gain (0.5/PVDD times Rfb1/Rres): dc_gain went from
  -0.35 to about -0.46 % at typical. Crossed spreads on the model (`python3 model/spread_check.py`):
  worst THD+N -87.4 dB without noise; 14 of 54 points reach code 0 or 8 at -6 dBFS, all at C x0.76 (12
  of 54 for the loop before the resonator).
- AVDD at idle from 2.09 to 1.915 mW: the OTA's second stages at 120 uA with the nulling resistor at
  1.08 kohm, VCM1's divider at 4.8 uA (notes/avdd-idle-budget.md).
- The block files in spice/ keep a title, short labels and the reason for each size beside its
  device; their design story moved to the datasheet (doc/datasheet.md, Design of the blocks).
- The step before: doc/changes.md (run 5's records).

### The drawn half bridge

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

### Bench times of run 7

Wall time of each bench in run 7 (the whole run on 8 cores, with up to about fifteen processes at once,
each ngspice run on one thread: a load average of 12 to 15), from its run folder's first and last
file, and about how many process-minutes it took against the architecture's budget (design-review
finding W):

| bench | runs | wall time a run | process-min | budget |
|---|---|---|---|---|
| dcgain | 3 corners x 2 polarities side by side (18 us each), after the unit-resistor and MIM runs | 5.2 / 5.4 / 6.1 min (typical / slow / fast) | about 33 | 60 |
| idle, eff | 1 + 1 (16 and 15 us) | 4.4, 4.2 min | 9 | 20 |
| pulse, stage | 3 + 1 | 2.3 min; 2.8 min | 10 | 25 |
| quant | 3 + 20 mismatch samples | 0.9 to 1.2 min; a sample about 1 min | 23 | 40 |
| stb, noise | 3 + 3 | seconds | 0.3 | 2 |
| model_thdn, model_gain | 3 + 3: five block runs side by side, then the model; model_gain with two 9.5 us transistor runs beside them | 3.3 to 3.5 min; 3.6 to 4.1 min | about 45 | 35 |
| logic, flow | 1 + 1 (Verilator and Icarus; the stock flow on two threads) | 2.3 min; 2.0 min | 7 | 10 |
| faults (4) | logic_bench, thdn at 3 corners, no_bubbles at 3 corners; a layout rebuild and LVS | 0.9, 4.2, 1.4 min; 2.1 min | about 35 | 40 |
| DRC, LVS, pex of the drawn core; netlists and cells | 1 each; both configurations | 0.9, 1.2, 1.2 min (the report's) | about 6 | (22 for the drawn core) |

About 170 process-minutes in all, against the architecture's 232. `signoff run signoff/classd.toml`
took 16.6 min (09:55:35 to 10:12:11; the spec rows 12.4 min and the faults 4.2 min by its report),
`signoff run signoff/power_stage.toml` 4.9 min; the whole `.ci/run` 23.0 min (run 6, on f327f97: the classd spec
rows 15.3 min, logic_slack failed by 0.032 ns (notes/flow-rst-output.md), and the run was stopped
during its faults by a stray kill of this session's; run 5: 9.9 min before the model, logic and flow benches). The model benches are over
their 35 process-minute budget: each runs its five block decks side by side, as the architecture
asks (nothing shared between benches or cached).

## Step 2: corners and mismatch closed, the drawn half bridge (run 5, commit 4eca41d)

Run 5's figures beyond the results table (the README of that step):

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

What changed in that step:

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

