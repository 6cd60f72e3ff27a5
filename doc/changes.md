# Changes by step, before and after

The records of each step's changes, with the run that made each figure. The README holds the
current figures.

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

