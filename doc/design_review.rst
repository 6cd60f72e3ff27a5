Design review table
===================

One row per finding of the two design reviews (A to M before the first circuit, N to W on the first
circuit), and two rows for faults this project found in its own runs (X, Y): the failing case, its severity, the fix or the reason for none, and the test or the run
that covers it. Figures name their run and say whether they come from the model, the schematic or
the extracted core. "Run N" is a whole `.ci/run` recorded in README.md.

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
     - Not built yet: the real-number model comes with the next issue; model/loop_design.py already carries the slot-timed waveform, strobe and output delay
     - Pending (signoff/pending: real_number_model): the recorded comparison of code histograms and X1/X2 peaks, model against a transistor run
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
     - EN low clears the output flops asynchronously (rtl/pwm_gen.sv); the clock-loss detector is the first work beyond the specification
     - Pending (signoff/pending: logic_reset): the Icarus reset test with the clock stopped comes with the next issue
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
     - Differential resets of both integrators while EN is low, released one sample before switching; the overload detector comes with the logic (next issue)
     - benches/enable.sp at typical with a 1 kHz, -6 dBFS input: the load rises to the signal with 139 mV of overshoot, no wind-up (doc/powerup.md, schematic); the overload-recovery run on the model is pending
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
     - Not addressed in this issue: loop_design.py's THD+N printout and the choice of coefficients or a resonator come with the next issue
     - Pending (signoff/pending: classd:spec:thdn)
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
     - The comparator's decision time measured (benches/decide.sp); the registered capture and the flow's constraint come with the logic (next issue)
     - `signoff sim signoff/classd.toml decide --corner slow`: 1.45 to 1.91 ns at 1 mV overdrive, strobe to the receiver's output (notes/quant-decision-time.md, schematic)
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
     - dcgain corrects with Rfb1*C1 from its own unit-resistor and MIM runs at its corner (benches/rcunit.sp; notes/dcgain-corner-rc.md)
     - tests/test_dcgain.py (a record with an RC spread); the same records at slow measured both ways: -0.158 / -0.296% (nominal / corner RC); a second slow record -0.408 / -0.310%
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
