# squarewave-driver: the project's review table

One row per finding of the design review held before the first circuit (findings A to M), with what
in the project handles it and the test or run that shows it, or the step of the work where it comes.
"Run" names a command of this repository; figures are in README.md with the run that made each, and
are from the schematic unless a row says model.
Issue 3 (the whole channel as first-cut transistors) is the first step; "step 2" and "step 3" are the
later steps of the architecture's order of work.

| | finding | handled by | shown by | status |
|---|---|---|---|---|
| A | loop signs: the outer path was positive feedback | loop_filter wiring: VINP shares INT1's summing node with the feedback from OUTN; INT2 likewise (spice/loop_filter.spice header) | dcgain bench: +0.5 V in gives about +1.5 V at the bridge (printed per polarity); tests/test_dcgain.py::test_swapped_loop_sign_is_caught (a swapped-sign record gives -200 %) | shown in this issue |
| B | DS-PWM carrier ripple sampled at X2 eats quantizer headroom | model/loop_design.py chooses the coefficients and the strobe phase (the falling clock edge in slot 7) on the sampled-data loop with the slot-timed waveform and output delay (notes/model-ripple-slot7.md) | `make model` prints the sampled ripple, idle and -6 dBFS code ranges at three RC spreads; the idle and dcgain benches print code_min/code_max on transistors | shown; the sampled ripple (model, `make model`) is 0.28 LSB at nominal RC, 0.20 at RC-high and 0.41 at RC-low against a 1/4 LSB target (notes/quant-bus-lag-ripple.md): open. On transistors (schematic, run 2 of README.md): codes 5..7 at +0.5 V and 1..3 at -0.5 V at all three corners, 3..5 at idle |
| C | X1 carried the audio signal; its swing exceeded OTA1's range | input feed-in Rff = Rfb2/3 into INT2; C1 = 30 pF; OTA1 gain over its swing | model prints X1's carrier ripple peak; idle and dcgain benches print x1_peak_v; stb bench prints OTA1's gain at +-0.45 V swing | shown in this issue |
| D | INT2's summing node common mode out of the PMOS pair's range | Rcm1 and Rcm2 to AVSS; LVT PMOS input pair, so both summing nodes sit near 0.5 V (notes/pmos-input-range.md) | stb bench prints vsum1_v and vsum2_v at every corner; the supply crossings come with issue 2 (step 2) | shown at the locked corners; crossings in step 2 |
| E | the model's one agreement figure cannot see ripple or overload | model/loop_design.py carries the slot-timed waveform, strobe phase and output delay already; the real-number model with OTA limits comes in step 3 | step 3: a recorded comparison of code histograms and X1/X2 peaks, model against a short transistor run | later (step 3) |
| F | a ratiometric ladder fails the offset row; supply crossings move the loop | the quantizer's ladder runs from PVDD, so its thresholds scale with PVDD; each comparator's offset is measured against its own taps | quant bench (offset_mv against its own taps); the thresholds at PVDD 3.0 and 3.6 V in one recorded run (docs/quant_pvdd.md) | shown in this issue; crossed-supply runs in step 2 |
| G | a stopped clock leaves PVDD across the speaker | the PWM logic clears both outputs asynchronously while EN is low (rtl/pwm_gen.sv) | the Icarus reset test with the clock stopped comes in step 3; the clock-loss detector is the first work beyond the specification | later (step 3 and beyond) |
| H | PVDD before DVDD leaves the level-shifter latches to mismatch | the level shifter holds OUT low through a PVDD-domain sense of DVDD (spice/level_shifter.spice) | the recorded sequencing run at slow and fast comes in step 2 | circuit in; run later (step 2) |
| I | integrators wind up while the loop is open, so enable pops | resets of both integrators while EN is low (differential switches, notes/reset-latch.md), released one sample before switching (rtl/pwm_gen.sv) | the idle, dcgain and eff benches start from EN low with the resets closed; benches/reset.sp prints the integrators' recovery; the recorded enable transient and the overload detector come later | partly shown; the enable-transient record in step 2, overload detector in step 3 |
| J | CI time cannot close with extracted finger arrays | each bench's wall time recorded in README.md; the drawn half bridge's extraction merged to one device per group of parallel fingers (layout/merge.py, in make), which the classd and power_stage benches simulate | README.md bench times; the merged against the unmerged netlist on the stage bench at slow (README.md, "The drawn half bridge") | times recorded here; merge shown on the stage bench |
| K | the THD+N target could not close with the noise budget | LVT input pair of 1000 um2 per device, noise gain 8.7, resistor noise budgeted | noise bench at every corner prints out_noise_uv with its resistor and OTA1 parts; model THD+N in step 3 | noise shown; THD+N later (step 3) |
| L | efficiency booked less switching loss than the idle PVDD budget holds | efficiency measured with switching as idle PVDD plus load terms | eff bench at typical prints eff_pct with loss_bridge_mw, loss_esr_mw and the rest | shown in this issue |
| M | "1.5 V peak at the load" is 1.41 V | both figures stated | README.md (and the datasheet, step 3) | stated in README.md |
