Design review table
===================

One row per finding of the two design reviews (A to M before the first circuit, N to W on the first
circuit), rows for faults this project found in its own runs (X to AB), and the review of the
resonator before it was built (Q1 to Q12, in the second table): the failing case, its severity, the
fix or the reason for none, and the test or the run that covers it. Figures name their run and say
whether they come from the model, the schematic or the extracted core. "Run N" is a whole `.ci/run`
recorded in README.md (runs 9 and 10) or doc/changes.md (the earlier ones).

Severity: high (a binding row or the channel's function fails), medium (margin or a figure is at
stake), low (a statement or a record).

.. list-table::
   :header-rows: 1
   :widths: 3 18 22 7 26 24

   * - 
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - A
     - Outer loop path had the wrong sign
     - Rfb1 and Rfb2 both to OUTP/OUTN with R12 straight: one path is positive feedback and the loop latches at code 0 or 8
     - high
     - Loop equations with their signs; VINP shares INT1's summing node with the feedback from OUTN, one pair crossing in the Rfb1-INT1-R12 chain (spice/loop_filter.spice)
     - dcgain bench, run 5: +0.5 V in gives +1.5 V at the bridge at every corner, gain error -0.31 to -0.38% (extracted bridge); tests/test_dcgain.py::test_swapped_loop_sign_is_caught
   * - B
     - DS-PWM carrier ripple sampled at X2 eats quantizer headroom
     - Idle at code 4 with a slot-7 strobe: about +-1.07 LSB of sampled ripple, idle at alternating codes 6/2
     - high
     - Coefficients and strobe phase (falling clock edge in slot 7) chosen on the sampled-data model (notes/model-ripple-slot7.md). Sampled ripple 0.28 / 0.20 / 0.41 LSB at nominal / RC-high / RC-low against a 1/4 LSB target: open, to be taken up with the loop's THD+N headroom (finding Q)
     - `make model` (model: ripple, idle and -6 dBFS code ranges); the idle and dcgain benches print code_min and code_max on transistors
   * - C
     - X1 carried the audio signal; its swing exceeded OTA1's range
     - +-0.57 V of X1 at -6 dBFS plus ripple against +-0.35 V; finite OTA1 gain times noise gain broke the 1% gain budget
     - high
     - Input feed-in Rff = Rfb2/3 into INT2; C1 30 pF; OTA1 gain >= 60 dB over +-0.45 V
     - dcgain and idle benches print x1_peak_v; stb prints a1_gain_lo_db and a1_gain_hi_db at every corner and at the crossings (doc/crossings.md)
   * - D
     - INT2's summing node common mode out of the PMOS pair's range
     - INT2's summing node at 1.11-1.40 V against about 0.67 V that the pair accepts at 1.62 V, ss, -40 C
     - high
     - Rcm1 and Rcm2 to AVSS and an LVT input pair: both summing nodes near 0.5 V (notes/pmos-input-range.md)
     - stb prints vsum1_v and vsum2_v at every corner and at the six crossings: 0.47 to 0.53 V (doc/crossings.md, schematic)
   * - E
     - The model's one agreement figure cannot see ripple or overload
     - A model with NRZ feedback and no swing limits agrees on DC gain while the transistors overload
     - medium
     - The real-number model (model/, SystemVerilog) carries the slot-timed DS-PWM waveform (rtl/pwm_gen.sv itself), the strobe and the comparators' delay, the bus lag, each half bridge's delay, dead time, Ron and package, and both OTAs' gain, pole and output limit, all from block runs at the bench's corner (model/params.py)
     - `make compare` (model/compare.py, typical, 22 us transistor runs with the extracted bridge against the model): code shares within 0.03 at idle and +0.5 V, X1 peak 0.212 / 0.254 V and 0.374 / 0.395 V, X2 0.122 / 0.131 V and 0.438 / 0.437 V (model / transistors), 0 mismatches (notes/compare-peaks-at-strobes.md; on the tree of 6b57302, before the resonator); on run 7's circuit (tree of 72bee34) one mismatch: code 6 took 0.603 of the samples at +0.5 V on the model against 0.712 on transistors, the peaks within 16 %; with the bus lag, the comparators' decision instant and the OTA poles from block runs (510a8c6; notes/compare-code-share.md) 0 mismatches at typical and fast, the +0.5 V window's figures depending on the integrators' state at the reset's release; on the shipped circuit (tree of 7256dd0, EN at 3.5 us) 0 mismatches at typical and fast; the model_dc_gain row, run 7: agree_pct -0.03 / -0.15, -0.09 / -0.06, +0.33 / +0.09 % at typical / slow / fast
   * - F
     - Supply crossings move the loop; a ratiometric ladder fails the offset row
     - Ladder on AVDD moves the thresholds 31-44 mV at +-10% AVDD
     - high
     - The ladder runs from PVDD; each comparator's offset is measured against its own taps
     - quant bench; doc/quant_pvdd.md (PVDD 3.0 and 3.6 V); the crossings at opposite supply ends, slow at PVDD 3.6 V and fast at 3.0 V (doc/crossings.md)
   * - G
     - A stopped clock leaves PVDD across the speaker
     - OUTN the complement of OUTP: a frozen bridge puts up to 3.6 V across 35 ohm
     - high
     - EN low clears the output flops and closes the resets asynchronously (rtl/pwm_gen.sv); the clock-loss detector is the first work beyond the specification
     - logic_reset (model/tb_reset.sv in Icarus with the model: every flop unknown, EN from unknown to 0, the clock stopped, then running): reset_unknowns 0 (run 7); logic_bench's checks of EN low with the clock running and stopped: failures 0 (run 7)
   * - H
     - PVDD before DVDD leaves the level-shifter latches to mismatch
     - Both NMOS legs off, each leg picks a state; unequal states put 103 mA DC in the speaker
     - high
     - The level shifter holds OUT low through a PVDD-domain sense of DVDD (spice/level_shifter.spice)
     - benches/powerup.sp at slow and fast, both orders: under 1 nV across the bridge, under 1 pV at the load (doc/powerup.md, schematic)
   * - I
     - Integrators wind up while the loop is open, so enable pops
     - A 2 mV OTA1 offset rails X1 in about 40 us; at EN rise a roughly 3 V pop
     - high
     - Resets while EN is low, released one sample before switching; an overload detector (rtl/overload.sv): 40000 samples of code 0 or 8 in a row close the resets for one sample, twice the longest run at full scale, 20 Hz, PVDD 3.0 V on the model (18,911 samples)
     - benches/enable.sp (doc/powerup.md); the logic bench around the model (run 7): case fullscale at PVDD 3.0 V, 1 kHz and 20 Hz, never fires (longest run 18,254 samples); case run, 2x overload held 25 ms, fires twice, codes back within 1..7 4.56 us after it ends
   * - J
     - CI time cannot close with extracted finger arrays
     - 2,300-4,600 gates a leg extracted one device each: a 4-6 min run becomes 40-90 min
     - high
     - layout/merge.py merges Magic's parallel fingers into one device per group (3,087 devices into 27 a leg on the drawing with 49 decap units, every capacitor kept), built by make
     - tests/test_merge.py; run 5: dcgain 3.3-3.9 min a corner on the merged core (README, bench times); the unmerged netlist agrees on the stage bench's Ron to seven digits (871 s against 0.39 s), but its whole stage run did not finish in 120 min: that comparison stays open (signoff/pending: merge_vs_fingers)
   * - K
     - The THD+N target could not close with the noise budget
     - Quantization noise plus 40 uV thermal: -87.1 dB typical before distortion
     - medium
     - LVT input pair of 1000 um2 a device, noise gain 8.7, resistors budgeted; NTF gain about 2
     - noise at every corner and at the crossings (19 to 27 uVrms, .noise estimate, schematic); the model's THD+N is pending (next issue)
   * - L
     - Efficiency booked less switching loss than the idle PVDD budget holds
     - 87.7%, not 88%
     - low
     - Switching booked as idle PVDD plus load terms; the eff bench prints the loss split
     - eff bench at typical (stretch row), loss_bridge_mw, loss_esr_mw and the filter's stored energy
   * - M
     - '1.5 V peak at the load' is 1.41 V
     - The inductors' 2.08 ohm sit outside the loop
     - low
     - Both figures stated
     - README; the datasheet (next issue)
   * - N
     - The one-slot pulse figure read a ring spike
     - peak_pct 127-134% of PVDD while the node held 99.8-100.3%: a pulse reaching 85% with a 1 V spike would pass
     - high
     - peak_pct is the highest 5 ns running minimum during the pulse, in % of the corner's PVDD setting (meas/pulse.py held_pct; the lock's wording)
     - tests/test_pulse.py::test_ring_spike_is_not_the_held_level (85% held under a 118% spike reads 85 and fails); run 5, pulse and stage benches on the extracted core: 99.97 to 100.39%
   * - O
     - Bridge nodes go about 1 V beyond both rails
     - 4.3 V and -0.8 V at typical; 1.03 / 0.91 / 0.77 V above PVDD at -40 / 27 / 85 C
     - medium
     - Rail decoupling behind 15 ohm (the ring damped, notes/rail-ring-damping.md); dead time shortened to 1.6-2.2 ns on the drawn core (notes/layout-dead-time.md). The excursion itself is the body diode's clamp while the inductor current opposes the edge, which only a shorter diode interval reduces
     - pulse bench prints overshoot_v, undershoot_v, diode_pc and rail_dev_v: before (schematic) rail 0.55 / 0.44 / 0.62 V, diode 58.7 / 63.9 / 55.6 pC; after (extracted, run 5, 13 pF of decap) rail 0.34 / 0.30 / 0.38 V (0.26 / 0.24 / 0.28 in run 4 with 30 pF), diode 40.5 / 41.7 / 38.6 pC at typical / slow / fast; overshoot 0.87-0.99 / 1.01-1.08 / 0.71-0.89 V
   * - P
     - The whole-channel transient is too slow
     - 1 us of circuit time a minute; dcgain 26 min a run
     - high
     - XSPICE had cut trtol to 1; the channel decks set xtrtol 5 (notes/channel-sim-speed.md); nothing in spice/ changed; every channel figure compared before and after at typical
     - dcgain deck at typical, plain ngspice, one thread, side by side: 2.31 -> 4.54 us a minute (1.96x); the latch-decision check meas/decisions.py at slow; README bench times
   * - Q
     - The loop itself limits THD+N
     - The ideal loop gives about -85 / -94 / -87 dB at nominal / RC-low / RC-high
     - high
     - The ideal loop's THD+N printed by model/loop_design.py; coefficients and strobe alone reach -87.8 dB at the worst RC spread (notes/loop-thdn-headroom.md); a resonator pair X2 to INT1 (an NTF zero at 11.3 kHz), reviewed before it was built (rows Q1 to Q12 below) and built as a res_high_po T with C1 27 pF and C2 23 pF (notes/loop-resonator-build.md)
     - `python3 model/loop_design.py` (ideal model): -95.0 / -90.7 / -90.9 dB at RC x0.76 / nominal / x1.27 (8 periods); the thdn row on the model with the block runs and the .noise estimate, run 7: -87.8 / -86.9 / -87.8 dB at typical / slow / fast (-81.7 / -81.7 / -88.2 before the resonator); the thdn_stretch row (-90 dB) stays missed, on signoff/pending
   * - R
     - The comparator offset row has thin margin
     - Sigma 7.0 mV against the 6 mV target; worst of 20 samples 25.4 mV against +-30 mV
     - medium
     - Input devices 8/1 um (W*L 8 um2), latch NMOS 4/0.3 um; taps, bus and VCM2 capacitance doubled to keep the kick matched (notes/quant-offset-sigma.md)
     - quant bench, 20 samples at typical: sigma 4.95 mV (signoff's figure), worst 18.7 mV, no bubbles (schematic)
   * - S
     - The code capture misses timing at slow, and no run sees it
     - d must settle within 8.9 ns of the strobe against a comparator allowed 10 ns
     - high
     - d registered at the capture edge; slot 0's level from one gate of the raw bits (any bit set on even samples, all on odd ones), slots 1 to 7 from the registered count (rtl/pwm_gen.sv); the flow constrains d from the falling edge: 1.91 ns decision time + 1.4 ns strobe buffer + 2.0 ns clkc path (flow/pwm_gen.sdc, notes/flow-code-capture.md)
     - `signoff sim signoff/classd.toml decide --corner slow`: 1.45 to 1.91 ns (schematic); the flow bench (logic_slack, logic_routed), run 7: +0.167 ns worst (hold, fast; worst setup +0.194 ns at slow; the d paths now start at a register; the resets from a flop, notes/flow-rst-output.md), 0 violations; logic_bench checks pulse width and order against the code at every sample
   * - T
     - A capacitance-only, finger-merged extraction cannot see strap resistance
     - A gate strap on li1 from one end delays far fingers by 2.3 ns; metal buses add 0.4 ohm to 0.64 ohm
     - high
     - Gate straps in metal over every row, fed from both ends; source and drain to m4/m5 plates; every strap's R or RC stated in layout/half_bridge.tcl; the merge sums junction areas
     - layout/half_bridge.tcl's strap figures (output path 17.6 mOhm PMOS, 50.8 mOhm NMOS, gate bars 2-3 ps, buses 1.3-9 ps); Ron with metal 0.66 / 0.695 ohm at typical (README, run 5); the merged-against-unmerged run: Ron alike, the whole stage run open (merge_vs_fingers)
   * - U
     - The DC-gain correction used the nominal RC
     - -0.55..+0.75% over 40 samples at RC x0.76 on the ideal loop
     - medium
     - dcgain and model_gain correct with Rfb1*C1 from their own unit-resistor and MIM runs at the corner (benches/rcunit.sp); model_gain's transistor run is 9.5 us, its 16-sample window 2.5 us after switching starts (notes/model-gain-settle.md); the model has the 50 ohm source
     - tests/test_dcgain.py and tests/test_model_params.py (known answers, an X1 drift corrected); the model_dc_gain row at every corner, run 7: within -0.16..+0.34 %
   * - V
     - Rings on one side only do not collect the diode current
     - About 1.2 mA of minority carriers into the substrate on average
     - high
     - NMOS array: p+ ring on PVSS then n-well ring on PVDD; PMOS array: n+ ring on PVDD then p+ on PVSS, all four sides; tap columns every 22 fingers (latch-up rules)
     - the drawn core (doc/half_bridge_layout.png; DRC and LVS in power_stage.toml); the layout fault tests/faults/pmos_ring_on_pvdd.patch is caught by LVS
   * - W
     - CI reaches about 42-48 min after the next two steps
     - 274 process-minutes in 28 min; the next steps add about 130
     - high
     - The channel's speed (P); faults aimed at quant's no_bubbles and at LVS, never at a whole-channel bench or a mismatch row; each bench's time recorded
     - run 5 (`.ci/run` on a clean clone of 4eca41d): 9.9 min in all, about 55 process-minutes against 232 (run 4, on a loaded machine: 20.0 min, about 110) (README, bench times)
   * - X
     - The quantizer's bus sat above the taps' common mode, moving the comparators' trips in the channel (found in this project's records)
     - Slow dcgain records: comparators 5, 6 and 1, 2 tripped 43 to 75 mV inside their taps (26 % of their thresholds); the bus 39.8 mV above VCM2; the quant bench, which holds the bus at VCM2, saw +-5 mV
     - medium
     - OTA bias mirrors' references at the tail's \|Vds\| (a drain-shifting PMOS under each) and the CMFB tail's reference under a replica of the CMFB pair (notes/ota-cm-offset.md); benches/tripcm.sp and meas/decisions.py's common-mode print show the sensitivity (notes/quant-in-channel-decisions.md)
     - stb .op: OTA2's output common mode +0.1 / -1.6 / -2.4 mV from VCM2 at slow / typical / fast (+39.3 / +27.2 / +22.0 before, schematic); slow records: gap +0.1 mV, no decision wrong by over 10 mV (33 and 32 before); run 5's stb rows
   * - Y
     - The drawn half bridge over its area budget (found in this project's drawing)
     - 0.0384 mm2 against the architecture's 0.03 mm2; the decap's strip about 0.017 mm2
     - low
     - Decap cut from 112 to 49 units (30 to 13 pF) behind the same 15 ohm, the ring's damping rather than charge setting it (notes/half-bridge-area.md)
     - `make` (build/layout/draw.log): 0.0298 mm2; run 5's power_stage (DRC, LVS, stage, fault); pulse at the six crossings (doc/crossings.md): rail dip 0.25 to 0.48 V against 0.20 to 0.39 V, the ring gone within 10 ns
   * - Z
     - model_gain's window 1 us after switching read the model 0.7 % off the transistors (found in this project's runs)
     - typical: agree_pct +0.13 / -0.65 %; the model's corrected gain of 16-sample windows moved from -0.99 to +0.02 % over the first 2.5 us
     - medium
     - The window starts 2.5 us after switching (transistor runs of 9.5 us): the correction leaves about 4 % of itself in the model while X1 still settles (notes/model-gain-settle.md)
     - the model's own 40 us record at the bench's parameters: settled windows -0.18..-0.46 % around -0.316 %; the model_dc_gain row, run 7: -0.03 / -0.15 % at typical
   * - AA
     - The integrator resets' output missed the flow's slow corner once the overload counter grew (found in run 6)
     - logic_slack -0.032 ns at slow on phase to the rst output port
     - high
     - rst from a flop set by en low, clocked with the next state of the phase and the detector (notes/flow-rst-output.md)
     - run 7: logic_slack +0.167 ns, logic_bench 0 failures (start-up order and the one-sample overload reset)
   * - AB
     - Documents kept run 7's figures after INT1's noise cut
     - README and datasheet quoted 24 uVrms, run 7's margins and THD+N, and "final circuit" for older trees
     - low
     - Figures of a run on the shipped tree; trees named
     - run 10

Review of the resonator before it was built
-------------------------------------------

One reviewer with no part in the design read the specification and the proposal
(notes/loop-resonator-proposal.md) and ran its ideal model once; its findings and what was done with
each. Verdict: build with the listed changes.

.. list-table::
   :header-rows: 1
   :widths: 3 18 22 7 26 24

   * - 
     - finding
     - failing case
     - severity
     - what was done
     - test or run that covers it
   * - Q1
     - The sign rests on the crossing alone
     - Wired straight, the pair is positive feedback with real poles at +-w0
     - medium
     - Crossed like Rfb1 (X2N to SP1, X2P to SN1, spice/loop_filter.spice); the model's test checks that a positive X2 drives X1 down and that the NTF falls by 60 dB at f0
     - tests/test_loop_design.py; the transistor rows (dc_gain, codes) and the model's codes 1..7 (run 7: dc_gain -0.44 to -0.54 %, +0.5 V in gives +1.49 V). No open-loop .ac of the netlist was run
   * - Q2
     - Overload, start-up and reset recovery not examined
     - Codes at 0 or 8 open the loop and leave a free resonator; a limit cycle at f0 after a clip is plausible
     - high
     - The overload detector (rtl/overload.sv) and the logic bench's 2x overload, held 25 ms with the integrators clipped at the OTAs' limits, then a -6 dBFS tone
     - logic bench (run 7): codes back within 1..7 4.56 us after the overload (run 10: codes 0 or 8 last seen 5.31 us after it); enable transient (doc/powerup.md) on the shipped circuit, with the resonator: 134 mV over the signal after EN rises
   * - Q3
     - Codes within 1..7 shown only at 3.3 V, no offsets, one record
     - 5 of 27 neighbours touch code 0 or 8 at RC x0.76
     - high
     - model/spread_check.py: 54 crossed points on the model with block-run parameters
     - 14 of 54 reach code 0 or 8, all at C x0.76 (12 of 54 for the loop before the resonator); at the three sign-off corners codes 1..7 (model_thdn); the architecture's code target is not met at those crossings, stated in the datasheet
   * - Q4
     - PVDD scales both feedback coefficients by 0.91 to 1.09
     - X1 ripple 0.366 V at 3.6 V and RC x0.76; loop gain 45.9 dB at 3.0 V and RC x1.27
     - medium
     - PVDD 3.0 and 3.6 V in the crossed check; the gain error is 0.5/PVDD of Rfb1/Rres: -0.125 % at 3.0 V, -0.104 % at 3.6 V
     - model/spread_check.py (notes/loop-resonator-build.md); x1_swing_fast stays on signoff/pending
   * - Q5
     - Rres's parasitic capacitance, 0.4 to 0.5 pF a side for 2.8 mm of xhigh_po
     - A 0.6 us line delay gives negative damping and a shallower notch
     - medium
     - Built as the reviewer's alternative: a res_high_po T (200 k arms, 10.5 k shunt), about 0.4 mm of poly a side with 10 fF estimated on each mid
     - stb at the three corners: pm1 64.1 deg or more (schematic)
   * - Q6
     - Rres varies apart from the RC spread (xhigh_po +-15 %, drift -8..+11 %)
     - f0 from 8.35 to 15.7 kHz
     - medium
     - The T is res_high_po like Rfb1 and R12: it follows the res corner; its width (0.35 against 1.41 um) is the only difference
     - Rres x0.85 and x1.15 in the crossed check: worst THD+N -87.4 dB, no noise
   * - Q7
     - The ideal THD+N figures are noiseless
     - 23 uVrms of noise takes the worst spread to about -88.5 dB; the -90 dB stretch is not reached
     - medium
     - The thdn row runs the model with the corner's block runs and the .noise estimate added
     - model_thdn, run 7: -87.8 / -86.9 / -87.8 dB with the noise, -89.5 / -88.8 / -90.4 without; thdn_stretch on signoff/pending with its best figure
   * - Q8
     - X1's swing grows with C1 27 pF
     - 0.561 V differential at RC x0.76 (0.31 V a side at 3.6 V) against OTA1's range at AVDD 1.62 V
     - medium
     - stb prints OTA1's gain at +-0.45 V a side at every corner (69.0 dB or more); the crossed AVDD 1.62 V with fast RC was not run
     - stb rows, run 7: OTA1's gain at +-0.45 V a side 71.5 / 73.0 / 69.0 dB; dcgain's X1 peak at fast 0.50 V; x1_swing_fast on signoff/pending
   * - Q9
     - The DC gain budget
     - Rfb1 high, Rres low at 85 C and PVDD 3.0 V: about -0.54 % against a 0.5 % budget
     - low
     - With the T, Rres follows Rfb1 over the res corners; dcgain and model_gain correct with C1 from their own MIM run (C1 27 pF is read, not assumed); the model carries the resonator
     - dc_gain and model_dc_gain rows, run 7: dc_gain -0.44 to -0.54 % (about -0.11 % of it the resonator's)
   * - Q10
     - Noise per side, not differential; .noise must include Rres
     - 0.55 uVrms differential, not 0.4
     - low
     - The noise bench's INT1 network holds the T with X2 at an AC ground (benches/noise.sp)
     - noise bench: 23.97 / 21.77 / 25.22 uVrms (23.18 / 21.06 / 24.40 before; the T's arms and the smaller C1)
   * - Q11
     - Records: the _0p35 length, the Rres area, the ripple target at nominal
     - Sampled ripple 0.25 LSB at nominal (31.7 against 31.25 mV), 0.38 at RC x0.76
     - low
     - The proposal is kept as reviewed; the ripple target's miss is printed by model/loop_design.py and stated in the datasheet; the T needs about 0.001 mm2
     - `python3 model/loop_design.py`
   * - Q12
     - Mismatch between the sides, OTA stability with the new C1, C2
     - 30 uV at the bridge for 1 % mismatch
     - low
     - stb at every corner with C1 27 pF, C2 23 pF and the T
     - stb, run 7: pm1 / pm2 64.1 / 65.1 deg at fast, the least; no mismatch run includes the T

