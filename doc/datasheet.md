# squarewave-driver datasheet

The figures come from run 10 (see Results), on the circuit that ships, unless they name another run
or record. Every figure names the run that made it and whether it comes from the model, the
schematic or the extracted layout. Nothing here was measured on silicon.

## What it is

squarewave-driver is the audio output channel of a SKY130 microcontroller, as transistor-level IP
on the open SKY130 kit. It takes a differential analog input and drives an off-chip LC filter and a
32 ohm speaker from two half bridges on a 3.3 V supply.

It is a class-D driver built on hybrid multi-level delta-sigma to double-sided PWM conversion:

- A second-order continuous-time delta-sigma loop integrates the input less the bridge output.
  Two fully differential active-RC integrators (INT1, INT2), each with a two-stage Miller OTA and
  continuous-time common-mode feedback, form a CIFB loop.
- A 9-level flash quantizer samples the second integrator's output X2 at 4 MHz. Eight StrongARM
  comparators compare it with taps of a resistor ladder from PVDD to AVSS. The thermometer code
  D[7:0] gives a code k from 0 to 8.
- The PWM logic turns each code into one pulse of k slots of the 32 MHz clock (31.25 ns a slot,
  8 slots a sample). OUTP is high for k slots and OUTN for the other 8 - k, so the two bridge
  nodes switch in antiphase and their common mode stays constant. Even samples send the high slots
  first, odd samples last: the bit order reverses every sample. Neighbouring pulses then merge into
  one, each node rises and falls once in two samples, and the carrier sits at 2 MHz, not 4 MHz.
- Each bridge node is driven by a level shifter (1.8 V to PVDD) and a half bridge: a non-overlap
  generator sets the dead time, tapered drivers drive a PMOS high-side switch and an NMOS low-side
  switch, both g5v0d10v5 devices.
- The feedback resistors Rfb1 and Rfb2 take the bridge nodes OUTP and OUTN themselves, before the
  filter. The loop therefore corrects what the bridge does wrong (dead time, on-resistance, PVDD
  ripple). The LC filter and its series resistance are outside the loop.

```
 VINP/VINN --Rin--+--[INT1]--X1--R12--+--[INT2]--X2--[9-level flash]--D[7:0]--[PWM logic]--+--[LS]--[HALF BRIDGE]--OUTP--L--+
                  |   C1, OTA1        |   C2, OTA2      8 StrongARM   thermo   DS-PWM 32 MHz  |                                 C  32 ohm
                  +--Rfb1-- OUTN/OUTP +--Rfb2-- OUTP/OUTN  on a PVDD  (code    bit order     +--[LS]--[HALF BRIDGE]--OUTN--L--+
                  +--Rres-- X2N/X2P   +--Rff--- VINP/VINN  ladder      taken    reversed                   (off-chip filter, 150 kHz)
                  (resonator, 8 Mohm) +--Rcm2-- AVSS                   at slot 0)
 CLK 32 MHz --> PWM logic (strobe CLKC at 4 MHz) ; IBIAS 10 uA --> bias mirrors ; EN --> logic and integrator resets
```

The loop's equations, with X1 and X2 the integrator outputs, Vin = VINP - VINN and
Vbr = OUTP - OUTN (each differential):

    dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1) - X2/(Rres C1)
    dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2)
    Vbr    = PVDD (2k/8 - 1), averaged over a sample

Rin = 20 k, Rfb1 = 60 k, R12 = 40 k, Rff = 60 k, Rfb2 = 180 k, C1 = 27 pF, C2 = 23 pF, Rres =
8 Mohm, all res_high_po and one MIM geometry, so their ratios hold over the corners. The resonator
Rres puts a zero pair of the noise transfer function at 11.3 kHz (nominal RC), inside the audio band. The feed-in
Rff = Rfb2/3 cancels Rfb2's in-band current, so X1 carries only shaped error and carrier ripple,
not the audio signal. The quantizer's thresholds scale with PVDD, as the bridge's levels do, so the
gain of quantizer and bridge together does not move with PVDD. The strobe falls in the middle of
slot 7, and the code drives the bridge from the next sample's slot 0.

The real-number SystemVerilog model (model/) follows the same path in the same order: two
integrators with finite gain, bandwidth and output limits, the thresholds with each comparator's
trip point, the PWM logic's own RTL, each half bridge with its delay, dead time, on-resistance and
package, the LC filter and the load. Its parameters come from block runs at the corner it stands
for. It is used for the THD+N figures, which are too long for a transistor run.

## What changed from the published amplifier

The technique comes from Karmakar et al., "A 28-W, -102.2-dB THD+N Class-D Amplifier Using a
Hybrid Delta-Sigma M-PWM Scheme", IEEE JSSC 2020: the modulator in its section II and the
low-voltage circuits (quantizer, loop filter) in its section III. That amplifier runs from a 14.4 V
automotive supply. The sample rate (4 MHz), the double-sided PWM with its 2 MHz carrier, the flash
quantizer of dual-difference comparators, the CIFB active-RC loop with input feed-in, and the
antiphase drive of the two half bridges are kept. The rest changed:

| | published amplifier | this IP | why |
|---|---|---|---|
| bridge | 20 V LDMOS on a 14.4 V supply | g5v0d10v5 MOS on PVDD 3.0 to 3.6 V | a microcontroller's supply and a 32 ohm speaker; the kit's thick-oxide devices take 3.6 V |
| quantizer | 21 levels from 20 slots of an 80 MHz clock (section II.B), fewer at the extremes (section II.C) | 9 levels from 8 slots of 32 MHz, 8 comparators | fewer comparators; the least pulse is one 31.25 ns slot |
| loop | third order, NTF out-of-band gain 1.8 (section III.B) | second order with a resonator (an NTF zero pair at 11.3 kHz), NTF out-of-band gain 2.24 to 3.52 over the RC spread | stability margin with the RC spread untrimmed; the cost is loop gain at 20 kHz, 46.7 to 60.7 dB, and the ideal loop's THD+N, -90.7 to -95.0 dB (model/loop_design.py, ideal components) |
| RC trim | capacitors trimmed once by hand (section III.B) | none | no trim step; the loop is designed to work over RC x0.76 to x1.27 |
| gain | 8 | 3 | 1.0 V peak differential full scale in, 3.0 V peak at the bridge |

There is no RC trim, so every figure in this datasheet is untrimmed.

## Pins

| pin | direction | level | what it needs |
|---|---|---|---|
| VINP, VINN | analog input | differential up to 1.0 V peak (full scale); common mode 0.9 V | a source of 50 ohm or less a side. Each pin sees Rin (20 k) and Rff (60 k) to the integrators' summing nodes, about 15 k; the 50 ohm source costs 0.33 % of gain. Whole-channel runs used 0.9 V common mode only; for 0.8 to 1.0 V INT1's summing nodes stay within 0.97 to 1.19 V and OTA1's phase margin at 66 deg or more (stb bench's circuit, slow and fast, schematic) |
| CLK | logic input, DVDD | 32 MHz, 0 to DVDD | 50 % duty; the benches drive it through 50 ohm and a kit clock buffer with 1 ns edges. It is received by a kit clkbuf_4. There is no clock-loss detector yet: if the clock stops with EN high, the bridge holds its last state and PVDD can stand across the speaker. Hold EN low whenever the clock may stop |
| EN | logic input, DVDD | 0 or DVDD | low: both bridge nodes at PVSS (cleared asynchronously, with or without a clock) and the integrators held in reset. High: the logic synchronises the edge, opens the resets at a sample boundary and starts switching one sample later (0.54 us after EN in the enable record) |
| IBIAS | current input | 10 uA into the pin | a current source from AVDD. The pin is the drain and gate of an NMOS diode to AVSS; two 1:1 copies bias the OTAs |
| AVDD | supply | 1.62 to 1.98 V | the OTAs, the comparators, the bias and VCM1 |
| DVDD | supply | 1.62 to 1.98 V | the PWM logic, the kit cells at its boundary, the level shifters' input side |
| AVSS | ground | 0 V | ground of AVDD and DVDD (the kit cells' ground is AVSS) and the ladder's bottom |
| PVDD | supply | 3.0 to 3.6 V | the half bridges, the level shifters' output side and the quantizer ladder (59 uA at 3.3 V). The benches feed it through 50 mOhm and 1 nH from 1 uF of board decoupling (20 mOhm ESR); on chip each half bridge has 13 pF behind 15 ohm |
| PVSS | ground | 0 V | ground of the bridge, through 50 mOhm and 1 nH in the benches, joined to AVSS off chip |
| OUTP, OUTN | outputs | 0 to PVDD, antiphase, 2 MHz carrier | each to a 22 uH inductor of the filter. At each edge a node goes up to 0.87 to 0.99 V above PVDD and 0.67 to 0.72 V below PVSS for 1.5 to 2 ns while a body diode carries the inductor current (pulse bench, typical, extracted bridge, run 10); up to 1.08 V at slow |

Enable and power-up. Keep EN low until AVDD, DVDD and PVDD are up and the OTAs are biased: after a
0.5 us supply ramp OTA1's output common mode comes within 10 mV of its final value at 1.55 to 1.66
us (notes/ota-n-startup.md) and OTA2's within 10 mV of VCM at 1.9 to 2.2 us (the cells alone,
schematic, notes/avdd-idle-budget.md), so hold EN low 2.5 us or more after the supplies. The channel
benches ramp the supplies in 0.5 us and raise EN at 2 us, earlier than this: the loop then may idle
in a limit cycle of a 5 and a 3 every 8 or 9 samples (out of band), where with EN at 3.5 us it idles
at code 4 (notes/compare-code-share.md). The supplies may come up in either order with EN low: PVDD
first or last, at slow and fast, under 5 nV appears across the bridge (`signoff sim
signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0`, the shipped circuit on the tree of
453e555, extracted bridge, other blocks schematic; doc/powerup.md). After power-up EN serves as the
shutdown. At zero input each EN edge moves the load's mean level by about 1 mV (+1.6 mV before the
fall, +0.5 mV while EN is low, +0.1 mV after the rise, means over 5 us), under the carrier's 69 mV
peak-to-peak residue (`signoff sim signoff/classd.toml enable --corner typical --at amp=0`, the same
tree). Lowering it with a signal present clears both bridge nodes at once; from its 1.41 V peak the
load falls by 1467 mV through the filter's own ring-down, which undershoots 0 V. Raising it again
brings the load to the signal in about 2 us with 134 mV of overshoot, about 10 % of the signal
(`signoff sim signoff/classd.toml enable --corner typical`, the same tree). doc/powerup.md holds
these records on the shipped circuit with their commands.

## Operating conditions

| quantity | range | notes |
|---|---|---|
| AVDD, DVDD | 1.62 to 1.98 V | the corners take both at one value: 1.62 V slow, 1.8 V typical, 1.98 V fast |
| PVDD | 3.0 to 3.6 V | 3.0 V slow, 3.3 V typical, 3.6 V fast |
| temperature | -40 to 85 C | -40 C slow, 27 C typical, 85 C fast |
| CLK | 32 MHz | 4 MHz sample rate, 2 MHz carrier; no other frequency was run |
| IBIAS | 10 uA | no other value was run |
| LC filter, per leg | 22 uH with 1.04 ohm series (Q 20 at 150 kHz) | modelled lumped |
| filter capacitor | 25.6 nF across the load | cut-off 150 kHz, Q about 0.77 |
| load | 32 ohm | no other load was run |
| input source | 50 ohm a side, common mode 0.9 V | |

The three corners: typical is tt, 1.8 V, 27 C, PVDD 3.3 V; slow is ss, 1.62 V, -40 C, PVDD 3.0 V,
resistors and capacitors high; fast is ff, 1.98 V, 85 C, PVDD 3.6 V, resistors and capacitors low.
Six crossed cases (slow and hot, fast and cold, each at the other end of PVDD, ff with resistors and
capacitors high, ss with them low) were run on each block's shortest bench (stb, noise, quant,
pulse) on the blocks as they stood before run 5: every row held (doc/crossings.md). stb ran again
on run 7's OTA and loop (before INT1's noise cut) at these six and two more (fast at AVDD 1.62 V,
slow at 1.98 V): OTA phase margins 63.2 deg or more, CMFB margins 61.9 deg or more (schematic,
doc/crossings.md). The shipped OTA1 (the NMOS-input cell) ran at six of these eight and at input
common mode 0.8 and 1.0 V: pm1 65.9 deg or more, its gain at +-0.45 V a side 63.6 dB or more
(schematic, notes/ota-n-first-cut.md). The whole-channel benches and the mismatch samples were not
run at the crossings. On the model (model/spread_check.py, the typical block runs of the resonator
step, before INT1's noise cut, with C x0.76 to x1.27, PVDD 3.0 to 3.6 V, the outer comparators 30 mV
inward and the resonator x0.85 to x1.15) THD+N stays at -87.4 dB or better without the noise, but
14 of the 54 points reach code 0 or 8 at -6 dBFS, all at C x0.76 (notes/loop-resonator-build.md).

## Levels

- Gain: the bridge's mean differential voltage OUTP - OUTN follows 3 x (VINP - VINN), set by
  Rfb1/Rin = 3.
- -6 dBFS is 0.5 V peak differential in. It gives 1.5 V peak at the bridge and 1.41 V peak at the
  load: the two inductors' 1.04 ohm each (2.08 ohm) sit outside the loop, so the load sees
  32/34.08 of the bridge (design-review finding M). The dcgain bench's corrected bridge mean at
  +0.5 V in is 1.4927 V (-0.485 %, run 10, extracted bridge); the model reads 0.9913 Vrms, 1.402 V
  peak, at the load at -6 dBFS (model_thdn, typical, run 10).
- Full scale is 1.0 V peak differential in: 3.0 V peak at the bridge, 100 % modulation at PVDD
  3.0 V, 91 % at 3.3 V. At the load that is 2.82 V peak, about 124 mW of sine into 32 ohm (from
  the gain; the model reads 1.985 Vrms at 0 dBFS, typical, 123 mW).
- The efficiency figure is taken at 0.635 V DC in, which gives 1.79 V and 100 mW in the load.

## Results

One row per locked row, at the typical, slow and fast corners, from **run 10**: `bash .ci/run` on a
clean clone of commit a56f5f6 with an empty HOME, 2026-12-22, 36.8 min in all on 8 cores (README.md,
Bench times, says where the time went). Inside it `signoff run signoff/classd.toml` and `signoff run
signoff/power_stage.toml` both ended **SIGNOFF PASS**. Its circuit is the one that ships, after INT1's
noise cut (OTA1 the NMOS-input cell, no Rcm1; commit 453e555, the last circuit change). Run 9, on
7256dd0 (the same circuit and code), gave a values table equal to run 10's. Runs 7 and 8 (182a499,
3eef36d) signed off the circuit before the noise cut; their figures are in doc/changes.md (Step 3).
The whole-channel benches (dcgain, idle, eff, model_gain's transistor runs) and the pulse and stage
benches simulate the **extracted** half bridge; every other block in them is its **schematic** with
estimated wire loads; stb, noise and quant are schematic throughout. The model rows run the
real-number model with parameters from block runs at the row's corner: the unit resistor and MIM,
both OTAs, the integrators' lag in place, the quantizer bus's lag and the comparators' trip points
and sampling instant on their schematics, the half bridges extracted, the .noise estimate.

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

The mismatch rows run at typical alone; the other rows with one corner are bound at that corner.
The four planted faults were caught in run 10: odd_slot0 by logic_bench (67,005 failed checks),
small_input_pair by thdn (-76.2 to -74.3 dB at the three corners), swapped_taps by no_bubbles (49 at
every corner), the layout fault by LVS (the ports PVDD and PVSS shorted).

Other figures of run 10 (typical / slow / fast where three are given):
- Loop on transistors (dcgain): codes 5..7 at +0.5 V (6..7 at slow) and 1..3 at -0.5 V; X1 peak 0.36 /
  0.25 / 0.42 V and X2 peak 0.39 / 0.34 / 0.43 V differential. The correction's Rfb1 and C1 from the
  bench's own unit runs: 60.00 / 65.86 / 53.26 kohm and 27.07 / 30.23 / 24.05 pF. The resonator's
  share of the gain error is about -0.11 % (0.5/PVDD of Rfb1/Rres).
- Idle (typical): codes 3..5 and X1 0.33 V, X2 0.13 V: the idle bench raises EN at 2 us, before the
  OTAs have settled, and the loop then idles in a limit cycle of a 5 and a 3 every 8 or 9 samples; with
  EN at 3.5 us, as the Pins section asks, it idles at code 4 in every sample
  (notes/compare-code-share.md).
- The model (model_thdn): THD -94.8 / -94.0 / -92.4 dB, in-band noise -89.1 / -87.0 / -92.7 dB; the
  .noise estimate added, 13.37 / 12.25 / 13.93 uVrms; without it THD+N -90.69 / -88.67 / -90.79 dB;
  codes 1..7; X1 peak 0.41 / 0.29 / 0.55 V.
- model_gain's own gains at +0.5 V: transistors -0.50 / -0.35 / -0.46 %, model -0.45 / -0.51 / -0.44 %;
  at -0.5 V -0.50 / -0.46 / -0.52 % and -0.52 / -0.47 / -0.44 %. Its transistor runs' X1 peaks: 0.33 /
  0.30 / 0.48 V at +0.5 V and 0.36 / 0.27 / 0.50 V at -0.5 V.
- stb: OTA1's gain at +-0.45 V a side 66.7 / 66.0 / 65.9 dB, OTA2's 77.3 / 77.9 / 76.0 dB; INT1's
  summing nodes 1.081 / 1.042 / 1.120 V, INT2's 0.500 / 0.467 / 0.533 V.
- Noise parts at typical (noise bench): Rin 10.2, Rfb1 5.9, the resonator T 3.2, OTA1's pair 4.8, its
  loads 2.2, the rest of OTA1 0.6 uVrms.
- Comparator offsets without mismatch: -4.9..+5.3 / -3.6..+3.6 / -4.6..+5.4 mV.
- Pulse bench: dead time, largest, 1.98 / 2.17 / 1.85 ns; body-diode charge at an edge, largest, 40.5 /
  41.7 / 38.6 pC; the chip's rail deviation 0.34 / 0.30 / 0.38 V; level-shifter skew -0.15 / -0.13 /
  -0.15 ns.
- Switch on-resistance (pulse bench; only capacitance is extracted): PMOS 0.643 / 0.609 / 0.650 ohm,
  NMOS 0.644 / 0.570 / 0.697 ohm; with the drawn metal (the strap figures of layout/half_bridge.tcl)
  PMOS 0.66 / 0.63 / 0.67 ohm, NMOS 0.695 / 0.62 / 0.75 ohm.
- Efficiency at typical: 99.3 mW in the load, PVDD 113.3 mW; losses: bridge and supply path 7.4 mW,
  inductor resistance 6.5 mW.
- Idle power splits into AVDD 1.95 mW (OTA1 about 0.53 mA, OTA2 0.52 mA), DVDD 0.01 mW and PVDD
  1.94 mW (gate charge, the ladder's 0.2 mW, the level shifters). The DVDD figure counts only the
  kit cells at the logic's boundary: the PWM logic runs as RTL through d_cosim, and its own power
  is not in it.
- The logic's flow: worst setup +0.194 ns at slow, worst hold +0.167 ns at fast; the die 79.3 x
  79.3 um, its core 5507 um2 at 35 % utilisation.
- Area of a half bridge: 90.38 x 329.93 um, 0.0298 mm2 (`make`, the drawn core; signoff's figure
  29,819 um2). MIM on the chip: 0.0713 mm2 (C1, C2 0.050; OTA1's Cc and sense 0.0079; OTA2's 0.0035;
  the quantizer's 0.0090; VCM1 0.0009; summed from the capacitor sizes in spice/, not by a bench).

The model against the transistors (finding E), `make compare` on the shipped circuit (tree of 7256dd0,
typical and fast, 27.5 us transistor runs with EN at 3.5 us, 72 samples from 5.5 us after switching;
schematic with the extracted bridge against the model with the same corner's block runs): 0
mismatches at both. Typical: idle code 4 in every sample on both; at +0.5 V codes 5 / 6 / 7 0.169 /
0.732 / 0.099 on the transistors against 0.113 / 0.831 / 0.056 on the model (0.099 apart, against the
0.10 limit); X1 peak 0.287 / 0.238 V at idle and 0.330 / 0.323 V at +0.5 V, X2 0.113 / 0.105 V and
0.376 / 0.365 V (transistors / model). Fast: idle codes 3 / 4 / 5 in thirds on both; at +0.5 V 0.042
apart; X1 0.486 / 0.413 V and 0.497 / 0.421 V. The causes of the mismatch that run 7's circuit showed
(the model's quantizer bus lag, its decision instant, OTA1's pole, and a window inside the
start-up) are in notes/compare-code-share.md; since then the model takes the three values from
block runs at its corner (model/qbus.sp, model/qcmp.sp, model/intlag.sp). The model's X1 has no spike
at the bridge edges, so its X1 peaks read 2 to 17 % low (notes/model-x1-edge-spike.md). On a tone,
`make tone` (doc/tone.md).

What was not run: THD+N on transistors (too long a record; the model carries it); noise in a
switching transient (ngspice has no periodic noise analysis and its devices are silent in a
transient, so output noise is a .noise estimate of the input integrator and its resistors, and says
so); power-supply rejection; EMI; any load, clock or bias but the ones above; the whole channel at
the crossed corners.

## The overload detector

A loop driven past full scale can sit at code 0 or 8 with its integrators wound up. The PWM logic
counts codes 0 or 8 in a row; 40000 of them (10 ms at 4 MHz) close the integrator resets for one
sample (250 ns), and the count starts again.

- Full scale must not fire it. On the model at full scale, 20 Hz, PVDD 3.0 V, the longest run of
  codes 0 or 8 was 18,250 samples (4.6 ms), under half the detector's 40000 (model, the logic
  bench's case fullscale, model/params/typical_plausible.txt with the loop filter's nominal values,
  thresholds scaled to 3.0 V; run 10; 18,254 in run 7). The run length was chosen on the model
  before the resonator, whose longest run was 18,911 samples.
- A 2x overload (2.0 V DC in, twice full scale) held for 25 ms fired it twice. Codes 0 or 8 were
  last seen 5.31 us after the overload ended (model, the logic bench's case run, the same
  parameters at 3.3 V; run 10; 4.56 us in run 7).

## Plots

The four plots of the channel (the model's spectrum and THD+N against level, the loss split and the
bridge waveform) were made on run 7's circuit, before INT1's noise cut, and were not made again on
the shipped circuit; each names its tree below. The layout plot shows the drawn half bridge as it
ships.

![Load spectrum at 1 kHz, -6 dBFS, model, typical](model_spectrum.png)

doc/model_spectrum.png: the load voltage's spectrum, 1 kHz at -6 dBFS, **model** at typical. The
model's parameters come from the typical corner's block runs (unit resistor and MIM, both OTAs and
the comparators on their schematics; the half bridges on their extracted netlist; the .noise
estimate). Eight periods after 1 ms, one mean of the load a sample (4 MHz), 4-term Blackman-Harris
window; the .noise estimate (23.96 uVrms) is added in band only, 20 Hz to 20 kHz, seed 1, as the
thdn row adds it. Per-sample means at 4 MHz end the axis at 2 MHz, where the carrier sits; the
resonator's notch near 11 kHz shows in the shaped noise. THD+N -87.77 dB (THD -92.18 dB, noise
-87.74 dB; the largest harmonic h5 at -98.0 dBc), the same as the thdn row of run 7 at typical;
codes 1..7; X1 peak 0.385 V, X2 peak 0.398 V. Run: `make plots EFF=...` (`signoff sim
signoff/classd.toml plots --corner typical --out build/plots`, then the copy) on the tree of
182a499, 2026-12-21, 3.5 min. Made by model/plots.py.

![THD+N against input level, model, typical](model_thdn_level.png)

doc/model_thdn_level.png: THD+N of 1 kHz at the load against the input level, -60 to 0 dBFS in
6 dB steps (0 dBFS = 1.0 V peak differential, each step a halving), **model** at typical, with the
.noise estimate added (seed 1) and without it. Same run and generator as the spectrum.

| input (dBFS) | -60 | -54 | -48 | -42 | -36 | -30 | -24 | -18 | -12 | -6 | 0 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| THD+N with the noise (dB) | -33.23 | -39.97 | -47.77 | -54.39 | -60.02 | -65.54 | -71.75 | -72.71 | -80.94 | -87.77 | -89.27 |
| without it (dB) | -35.63 | -41.87 | -51.56 | -59.39 | -64.61 | -70.75 | -74.39 | -73.50 | -82.42 | -89.53 | -89.78 |
| codes | 3..5 | 3..5 | 3..5 | 3..5 | 3..5 | 3..5 | 3..5 | 2..6 | 2..6 | 1..7 | 0..8 |

Each point is one run of the model with one noise sequence; one THD+N figure moves by up to about
2 dB with a small change of the input (notes/model-first-run.md). From -60 to -24 dBFS THD+N falls
about 1 dB a dB of level: a fixed floor, the model's own shaped noise and the added .noise
estimate. At -18 dBFS the curve steps back (-72.7 dB, THD -74.5 dB, where the codes first reach 2
and 6); with one run a point this was not analysed further. THD alone reads -39.8 dB at -60 dBFS
(the loop has no dither); not analysed further either. At 0 dBFS the codes reach 0 and 8.

![Losses at 100 mW, transistors, extracted bridge](loss_split.png)

doc/loss_split.png: where the PVDD power goes at 100 mW in the load, **transistors, extracted
bridge** (the other blocks schematic), typical: PVDD 116.0 mW, 98.59 mW in the load, 7.41 mW in the
bridge and supply path, 6.54 mW in the inductors' 1.04 ohm, 3.42 mW into the filter's stored energy
(not a loss); efficiency 87.6 %. From the eff bench's printed figures (meas/eff.py) of run 7. Made by
`python3 model/plots.py --eff RUN_FOLDER --run 'run 7 ...'` (`make plots EFF=RUN_FOLDER`).

![Bridge nodes and load at typical, +0.5 V in](wave.png)

doc/wave.png: the two bridge nodes over the last 1.5 us and the load over the whole 8 us at +0.5 V
DC in, typical: the double-sided pulses merged across sample boundaries, the 2 MHz carrier and the
load settling to 1.41 V with the loop's shaped noise near 100 kHz on it. Transistors: the
**extracted** half bridge, every other block **schematic**. Run: `make wave` (benches/wave.sp, the
dcgain deck's conditions cut to 8 us, 1.6 min) on the tree of 182a499, run 7's. Made by
meas/wave.py.

![The drawn half bridge](half_bridge_layout.png)

doc/half_bridge_layout.png: the drawn half bridge, one leg (the layout, not a simulation). From the
top: the PMOS switch array with its n+ and p+ rings, the drivers band (input buffer, non-overlap
logic, pre-drivers, final drivers), the NMOS switch array with its p+ and n-well rings, the 13 pF
decap and its 15 ohm damping resistor. 90.38 x 329.93 um. Drawn by layout/half_bridge.tcl in
Magic; plotted by layout/plot.py (`make layout-png`) on commit e382b6c, the drawing that run 5
signed off (DRC clean, LVS match).

## Design of the blocks

The design story of each block: what the block files keep beside their devices is the reason for
each size; the operating points and derivations are here. Figures in this section were simulated
when the block was designed (schematic, unless they say extracted) and carry the bench that made
them; the results table above holds the sign-off figures.

### OTA1 (spice/ota_n.spice, NMOS input)

INT1's summing nodes sit at the resistors' own common mode, about 1.08 V (1.04 at slow, 1.12 at
fast; 0.97 to 1.19 V over input CM 0.8 to 1.0 V and PVDD 3.0 to 3.6 V), where a PMOS pair cannot
work at AVDD 1.62 V. So OTA1 is its own cell, the ota cell mirrored: a low-threshold NMOS input pair
(sky130_fd_pr__nfet_01v8_lvt, 500/2 um, 1000 um2 a device), long-channel PMOS current-source loads,
low-threshold PMOS common-source second stages with NMOS current-source loads, Miller capacitors
with nulling resistors, and the same continuous-time CMFB (res_high_po sense with MIM feed-forward,
cell ota_n_cmsense; an NMOS pair compares S with VCM). The CMFB's PMOS injector feeds the pair's
tail node, so a rising output common mode takes current from the pair, lifts N1 and N2 and turns
the second stages down; its noise is common mode. The bias comes from IB as in the ota cell (the
PMOS reference with its drain shifter), through one NMOS reference diode of 10 uA for every NMOS
current. Why it exists: Rcm1, which held INT1's summing nodes at 0.5 V for the PMOS pair, was INT1's
largest noise source (13.0 of 24.0 uVrms at typical) and raised OTA1's noise gain from 4 to 8.8.

- Operating point (stb bench .op, typical / slow / fast, schematic): pair 58 / 56 / 60 uA a device,
  Vgs 0.54 / 0.59 / 0.49 V, gm1 1.33 / 1.48 / 1.22 mS (gm/Id about 20, weak to moderate inversion);
  tail node 0.55 / 0.45 / 0.63 V (fixed sink 180 uA, 18 units of the reference, Vdsat 0.11 V);
  first-stage outputs N1 at 1.22 / 0.85 / 1.58 V, so the pair keeps |Vds| 0.67 / 0.39 / 0.95 V;
  the loads (PMOS 360/10) have |Vds| 0.58 / 0.77 / 0.40 V against Vdsat 0.19 / 0.16 / 0.21 V; the
  second stage (pfet_01v8_lvt 240/1, 120 uA) Vsg 0.58 / 0.77 / 0.40 V, gm6 1.43 / 1.75 / 1.25 mS;
  CMFB injector 61 / 64 / 60 uA. AVDD current 525.4 / 523.7 / 527.1 uA a cell (ota cell: 522.6).
- Why LVT on both sides of N1: the second stage's Vsg sets N1 = AVDD - Vsg6 and so both the pair's
  drain room at slow (a regular pfet's 1.1 V Vsg would put N1 under the tail) and the loads' room at
  fast (ff, 85 C leaves 0.40 V). Loads at L 10 rather than 20 keep Vdsat near 0.2 V under that.
- Noise (noise bench, per device group, typical / slow / fast): pair 4.84 / 4.23 / 5.42 uVrms at
  the load, loads 2.18 / 1.93 / 2.41, the rest of OTA1 0.57 / 0.60 / 0.60. With no Rcm1 the noise
  gain is 1 + Rfb1/Rin = 4. A device check (.noise of one device at 90 uA, input-referred over the
  band, plain ngspice with signoff's corner models, typical / slow / fast): nfet_01v8_lvt 500/2 0.83
  / 0.72 / 0.92 uVrms, pfet_01v8_lvt 500/2 0.95 / 0.85 / 1.01, nfet_01v8 500/2 2.43 / 2.26 / 2.60: the
  low-threshold NMOS is the quietest of the three at equal size.
- Frequency response: the PMOS second stage needs 240 um2 of gate for its gm6, and that gate sits
  on N1; with Cc 4.4 pF the output pole came under the crossing (pm1 20 deg at fast). Cc 7.7 pF puts
  gm1/(2 pi Cc) at about 27 MHz and the integrator loop's crossing at 26 / 49 / 21 MHz; Rz 1.43 kohm
  puts the zero on the output pole at fast: pm1 79.4 / 72.7 / 66.0 deg, cmpm1 75.5 / 83.8 / 68.0 deg;
  OTA1's gain at +-0.45 V a side 66.7 / 66.0 / 65.9 dB (notes/ota-n-first-cut.md). The architecture's
  GBW target, 50 MHz, is not met (signoff/pending, ota1_gbw): the model's block run reads 14.5 MHz
  of unity-gain frequency in the integrator's load at typical (22.2 MHz for the ota cell) and
  67.4 dB of gain (72.3), and carries them into the THD+N figures.
- CMFB and start-up: the injector is 6 x the sense side, 60 uA at balance and 0..120 uA of range,
  so a rising output common mode can take the pair down to 30 uA a side. With 3 x (0..60 uA) the
  output common mode came within 10 mV of its final value only 2.45 to 2.52 us after the start of a
  0.5 us supply ramp, slewing out of the rail against Cc on the CMFB's range; with 6 x, 1.59 / 1.66 /
  1.55 us at typical / slow / fast (the cell alone, AVDD and IB ramped, schematic;
  notes/ota-n-startup.md). Output common mode 5.4 / 12.4 / 2.0 mV above VCM (stb .op).
- Crossings (stb, schematic; with the injector at 3 x, which moves only the CMFB): fast at AVDD 1.62 V, slow at 1.98 V, slow at 85 C, fast at -40 C,
  fast at PVDD 3.0 V, slow at 3.6 V: pm1 65.9 deg or more, cmpm1 77.4 or more, OTA1's gain 63.6 dB or
  more; input CM 0.8 and 1.0 V at slow and fast (summing nodes 0.97 to 1.19 V): pm1 66.0 deg or more.

### OTA2 (spice/ota.spice)

The ota cell. Until INT1's noise cut (commit 6af23c6) it was OTA1 too; the figures below that name
OTA1, pm1 or INT1's 0.5 V summing nodes are of that circuit. Fully differential two-stage Miller OTA: a low-threshold PMOS input pair
(sky130_fd_pr__pfet_01v8_lvt, n-well at AVDD, 1000 um2 a device against 1/f noise), long-channel
NMOS current-source loads, NMOS common-source second stages with PMOS current-source loads, Miller
capacitors with nulling resistors, and continuous-time common-mode feedback: res_high_po sense
resistors (with MIM feed-forward capacitors) average the outputs onto S (cell ota_cmsense); an NMOS
pair compares S with VCM and steers a share of the input tail current. The CMFB current enters at
the tail, so its noise is common mode and the pair rejects it. The bias is mirrored from IB: the
cell holds the PMOS reference at IB with its drain held at the tail's |Vds| by a drain-shifter PMOS
whose gate is at AVSS (notes/ota-cm-offset.md), and the top sinks 10 uA out of IB. OUTP - OUTN
rises with INP - INN. The stb bench places its loop-gain probe between ota_core and ota_cmsense.

- Operating point (typical, AVDD 1.8 V, inputs at 0.5 V, VCM 0.9 V): IB 10 uA; bias diodes 10 + 60
  uA; input tail 150 uA fixed + 30 uA from the CMFB; first-stage loads 90 uA each; second stages
  120 uA a side; CMFB tail 20 uA: about 520 uA from AVDD a cell (stb bench .op:
  522.6 uA).
- Input common mode: the LVT pair's |Vgs| in place (inputs 0.5 V, n-well at AVDD) is 0.83 V at ss,
  -40 C, 1.62 V; 0.70 V at tt; 0.58 V at ff, 85 C, 1.98 V (stb bench .op). A regular pfet_01v8
  needs about 1.0 V at tt and 1.14 V at ss with its well at its source. So at AVDD 1.62 V the tail
  keeps 0.24 V or more (Vdsat 0.11 V) for inputs up to 0.55 V, and the summing nodes sit near 0.5 V
  (Rcm in the loop filter). The n-well at AVDD rather than at the tail raises |Vt| most where the
  headroom is widest (ff: |Vgs| 0.58 V instead of 0.39 V), which keeps the pair's |Vds| at 0.43 V
  instead of 0.25 V above the first-stage outputs; with the well at the tail OTA1's gain fell to
  59 dB at fast, now 70 dB (notes/ota1-gain-fast-lvt.md). At ss, 1.62 V it costs about 0.08 V of
  the tail's headroom.
- Noise: input pair in moderate inversion, gm/Id about 14, gm1 about 1.24 mS at tt: white noise
  sqrt(2 (8kT/3)/gm1) is about 4.2 nV/rtHz differential. 1/f, device .noise at 60 uA, input-referred
  at 100 Hz: pfet_01v8 500/1 62 / 54 / 66 nV/rtHz at tt / ss / ff; LVT 500/1 42 / 40 / 42; LVT 500/2
  28 (tt), against 31 for 1000/1 at equal area (notes/lvt-flicker-check.md, notes/ota1-flicker-noise.md).
  The loads' 1/f noise, input-referred, is (gm3/gm1)^2 Kf/(Cox W3 L3 f); with the pair in weak
  inversion (gm1 = I/(n Ut)) and gm3 = 2I/Vov3, W3 L3 = 2 I L3^2/(k' Vov3^2), this is
  2 k' Kf (n Ut)^2/(Cox I L3^2 f): it falls with the first-stage current I and with L3^2, whatever
  Vov3; their white noise, (8kT/3) gm3/gm1^2, falls as 1/(I Vov3). Hence 90 uA and L3 = 20 um.
- Frequency response: Cc 3.3 pF gives GBW = gm1/(2 pi Cc) about 60 MHz, so the integrator loop
  (feedback factor C/(C + Cin) below 1 with the LVT pair's gate) crosses near 50 MHz. The second
  stage's gm6, 2.05 mS at 120 uA (1.83 at fast, 2.38 at slow), puts the output pole gm6/(2 pi CL)
  with CL about 3.5 pF near 95 MHz; the nulling resistor, 1.08 kohm, about 1.1 x (1 + CL/Cc)/gm6,
  moves the right-half-plane zero gm6/Cc into the left half plane just under the output pole. Phase
  margins (stb bench) pm1 / pm2 76.0 / 79.3, 85.2 / 94.6, 63.1 / 65.9 deg at typical / slow / fast;
  0.9 kohm with 120 uA gave fast 57.5 deg, 1.2 kohm 66.3 deg but slow's crossing at 98 MHz and its
  gain margin 10.6 dB (notes/avdd-idle-budget.md).
- Start-up: the loads' gates (about 14400 um2, some 120 pF) start from 0 V with the supply ramp;
  at 10 uA they took about 7 us to reach 0.75 V and the integrators came out of reset with the OTAs
  not yet biased (notes/ota-bias-startup.md); 60 uA brings that to about 1.5 us, for 50 uA more a cell.
- CMFB: the controlled tail carries 3 x the sense side's current, 30 uA at balance, 0..60 uA of
  range (+-17 % of the 180 uA the loads take): a rising output common mode raises S, XMC1's current
  and this share; the extra current lifts N1 and N2, and the second stages pull the outputs down.
  The sense resistors, 200 kohm each (res_high_po w 0.35), load the outputs far less than R12; 0.2 pF
  MIM across each turns the 4 MHz pole against the CMFB pair's gate into a flat divider. The CMFB
  tail's reference has its drain where the tail's sits, through a replica of one pair device at VCM,
  so the tail is 20.0 uA at every corner, not 18.0 (notes/ota-cm-offset.md).
- Junction areas: finger width wf = W/nf, diffusion strips 0.29 um long, drain strips nf/2 and source
  strips nf/2 + 1 (nf even): ad = nd wf 0.29, as = ns wf 0.29, pd = nd 2 (wf + 0.29), ps likewise.

### Comparator (spice/comparator.spice)

A StrongARM latch with two input pairs, signal (INP, INN) and reference (REFP, REFN), a dual
difference: it decides the sign of (INP - INN) - (REFP - REFN). Its NOR SR latch holds the decision
through the reset phase, and equal inverters read both latch nodes so that the load in reset is the
same whatever the last decision (a latch read straight from XP/XQ gave 8 mV of hysteresis:
notes/quant-latch-hysteresis.md). The pairs are 8/1 um (Pelgrom 1.25 mV a device with the kit's
factors) and the latch NMOS 4/0.3 (4.0 mV a device, referred to the input at 0.25 to 0.6 of it):
offset sigma 4.95 mV over the 20 seeded samples (notes/quant-offset-sigma.md). Decision time at 1 mV
overdrive at slow, strobe to the receiver's output: 1.45 to 1.91 ns (decide bench,
notes/quant-decision-time.md). No static current.

### Quantizer (spice/quantizer.spice)

Nine levels from eight comparators on a res_high_po ladder from PVDD to AVSS, so the thresholds
scale with PVDD and quantizer and bridge together keep a gain that does not move with the bridge
supply (design-review finding F). Comparator i (0..7) compares the bus BP - BN with tap i minus tap
7 - i: threshold (i - 3.5) x 124.5 mV x PVDD/3.3 V differential; D_i = 1 above it, so the
thermometer code k = sum D_i rises with X2. Decisions on the rising edge of CLKC.

- Ladder: 53 equal units (res_high_po, W 2.85 um, L 8 um, about 1.05 kohm each at tt, head
  included), so every ratio is a count of units and holds at every corner and temperature:
  AVSS - 11 units - T0 - 1 - T1 - 1 - T2 - 1 - T3 - 1/2 - VCM2 - 1/2 - T4 - 1 - T5 - 1 - T6 - 1 - T7
  - 35 units - PVDD (a half unit is two units in parallel). Tap j sits at (14.5 + (j - 3.5))/53 of
  PVDD: spacing PVDD/53 = 62.26 mV at 3.3 V (62.5 asked, -0.4 %), centre 14.5/53 = 0.2736 of PVDD
  (0.2727 asked, +0.3 %). 56 kohm in all: 59 uA from PVDD at 3.3 V, 0.2 mW. Tap Thevenin
  resistance 9.2 to 12.5 kohm. Body mismatch 2.06 %/sqrt(W L) = 0.4 % a unit. VCM2, the centre tap,
  is OTA2's output common-mode reference.
- Kickback: at each strobe every input gate takes 14 to 31 fC (tt, 8 um2 gates at 0.7 and 1.1 V:
  the comparator's tail floats up to about Vg - Vt in reset and falls to ground at the strobe, through
  the gate's channel; the drains fall 1.8 V through the overlap), the same for a signal gate and a
  reference gate at the same voltage. It is common mode to each pair, but the dual difference is
  exact only while both pairs keep the same common mode: a signal pair that dips by dV more than its
  reference pair moves a threshold by about vref dV/Vov (Vov about 0.35 V), 10 % of the outer
  thresholds for dV = 35 mV (notes/quant-kickback-gain.md). So each node carries the same capacitance
  and the same RC for each gate it feeds: taps 1 pF each (500 fF a gate; 14 to 31 fC give 28 to
  62 mV, tau 9 to 13 ns, settled before the next strobe; against a PVDD spike the 37 kohm top
  segment and 1 pF make a 37 ns low-pass); VCM2 2 pF; the signal bus BP/BN 4 pF behind 1.58 kohm
  (1.5 ladder units), designed with OTA2's output resistance (about 1 kohm) for 2.6 kohm, a tap's
  over four, and tau 10.4 ns like the taps. In the channel C2's feedback holds OTA2's output, and
  the bus follows X2 6.55 ns late at typical and 5.18 ns at fast (model/qbus.sp, schematic; 6.75 ns
  fitted on a 60 us whole-channel run at typical, notes/compare-code-share.md): a first-order
  lag between X2 and the comparators (a 24 MHz pole at typical), which the loop design took as 11 ns
  (notes/quant-bus-lag-ripple.md; model/loop_design.py not run again with the measured lag). The
  comparators decide on their input 0.70 ns (typical) and 0.51 ns (fast) after the strobe's source
  edge (model/qcmp.sp, schematic). MIM in all 18 pF, 9000 um2.
- In the channel the quantizer's bus common mode is OTA2's output common mode; the comparators trip
  at their taps only while both sides share it (notes/quant-in-channel-decisions.md).

### Loop filter (spice/loop_filter.spice)

Two fully differential active-RC integrators in a CIFB loop fed from the bridge nodes, with the
input feed-in and a resonator (X = P - N, Vin = VINP - VINN, Vbr = OUTP - OUTN):

    dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1) - X2/(Rres C1)
    dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2)

- Each integrator's capacitors go from OTA OUTP to INN and OUTN to INP; VINP shares INT1's summing
  node with the feedback from OUTN, and the resonator is crossed the same way (design-review finding
  A; review row Q1). Values: Rin 20 k, Rfb1 60 k (3 units of Rin's geometry in series, so the gain 3
  holds over corners), R12 40 k (2 units), Rff 60 k and Rfb2 180 k (3 Rff units; Rff = Rfb2/3
  cancels Rfb2's in-band current so X1 carries no audio, finding C), C1 27 pF and C2 23 pF a side
  (MIM 100 um wide, 100 pF in all, 0.05 mm2), Rres 8 Mohm. Chosen on the sampled-data model
  (model/loop_design.py; notes/loop-thdn-headroom.md, notes/loop-resonator-proposal.md,
  notes/loop-resonator-build.md): the ideal loop's THD+N at 1 kHz, -6 dBFS is -95.0 / -90.7 /
  -90.9 dB at RC x0.76 / nominal / x1.27, codes 1..7, loop gain at 20 kHz 60.7 / 52.3 / 46.7 dB.
- Resonator: an NTF zero pair at f0 = 1/(2 pi sqrt(Rres C1 R12 C2)) = 11.3 kHz at nominal RC (14.9
  kHz at x0.76, 8.9 kHz at x1.27). 8 Mohm is drawn as a T of res_high_po a side: two 200 kohm arms
  (w 0.35 um) and a shunt of 10.5 kohm across the two mids (half of it to the differential ground a
  side), Rres = 2 Ra + Ra^2/Rc. Being the same material as Rfb1 and R12, it follows the res corner.
  At DC it leaves a gain error of -(Rfb1/Rres) times X2's share of the bridge level, 0.5/PVDD:
  -0.11 % at 3.3 V (-0.125 % at 3.0 V).
- Summing-node common mode (findings C and D): INT1 has no Rcm. Its summing nodes sit where the
  resistors put them, the conductance-weighted mean of their far ends: (0.9/Rin + 1.65/Rfb1 +
  0.9/(2 Ra)) / (1/Rin + 1/Rfb1 + 1/(2 Ra)) = 1.081 V at input CM 0.9 V, bridge CM 1.65 V and X2 CM
  0.9 V (stb bench: 1.081 / 1.042 / 1.120 V at typical / slow / fast; 0.97 to 1.19 V over input CM
  0.8 to 1.0 V and PVDD 3.0 to 3.6 V), and OTA1's NMOS pair takes it (OTA1 above). OTA1's noise gain
  is 1 + Rfb1/Rin = 4. INT2's summing nodes are held near 0.5 V for the ota cell's LVT PMOS pair
  (|Vgs| 0.70 V at tt, 0.83 V at ss, -40 C, so at AVDD 1.62 V its tail keeps 0.24 V with inputs at
  0.55 V) by Rcm2 to AVSS, by KCL with the OTA inputs drawing nothing: Rcm2 = Vsum / sum((Vsource -
  Vsum)/R) at input CM 0.9 V, bridge CM 1.65 V, X1 CM 0.9 V: 21.7 k (stb bench: 0.500 / 0.467 /
  0.533 V). Until the noise cut INT1 had the same, Rcm1 about 12.6 k at 0.5 V: 13.0 of INT1's 24.0
  uVrms at typical and a noise gain of 8.8 (the noise bench's .noise contributions on the tree of
  f361712, grouped by device). With EN low both bridge nodes sit at PVSS and INT1's summing nodes
  at about 0.68 V by the same mean (0.76 V at input CM 1.0 V), well inside what the NMOS pair's
  gates take with AVDD absent.
- Resets: each integrator is reset differentially, one transmission gate across its two OTA outputs
  and one across its two summing nodes; the capacitors' charge difference goes to zero while each
  node's common mode stays where it runs. Gates across each capacitor tied the summing nodes to VCM,
  out of the input pair's range, and latched both OTAs (notes/reset-latch.md). NMOS 4/0.15 with a
  PMOS 8/0.15: 0.25 kohm on the summing nodes, 0.5 kohm on the outputs; the difference discharges in
  under 20 ns; the open gate's charge, about 5 fF against 10 pF or more, is under 0.5 mV and common
  to both sides.

### Level shifter (spice/level_shifter.spice)

DVDD to PVDD for one bridge leg: a cross-coupled g5v0d10v5 PMOS latch (nodes a, b) flipped by
g5v0d10v5 NMOS pull-downs whose gates are driven by IN and INB (1.8 V from a kit buffer and a kit
inverter on DVDD). OUT = NOT a follows IN. A dummy inverter on b loads b as the output inverter loads
a, so both latch nodes move alike and the rise and fall delays stay matched (target within 1 ns; the
pulse bench's ls_skew_ns: -0.14 / -0.13 / -0.15 ns at typical / slow / fast).

- Power-up (design-review finding H): with PVDD up and DVDD absent both pull-downs are off and the
  latch alone would pick a state by mismatch. A PVDD-domain sense of DVDD holds it low instead: MNS
  (gate on DVDD) against the weak always-on load MPS gives s1, high while DVDD is below 0.96 V (tt;
  1.05 V at ss, -40 C, 0.87 V at ff, 85 C, on a DVDD ramp with PVDD up); two inverters square it into
  dvdd_low, which turns on MNH and holds b at PVSS, so a = PVDD and OUT = PVSS (the half bridge then
  holds its low-side switch on). With DVDD up, dvdd_low = 0 and the latch follows IN/INB. The hold is
  static. With DVDD up and PVDD absent every node is at PVSS. PVDD ramped 0 to 3.0/3.3/3.6 V in 10 us
  with DVDD at 0 at ss/tt/ff: OUT stays below 0.7 V while PVDD is under 1.3 V and at 0 V once PVDD is
  up. The channel's sequencing records are in doc/powerup.md.
- Operating point (typical): static current only in the DVDD sense, 1.6 uA from PVDD (1.3 ss, 1.9 ff),
  5 uW. Pull-down current 101 uA/um at Vgs = DVDD (68 at ss, -40 C, 1.62 V); latch PMOS 135 uA/um at
  Vsg = PVDD (111 ss, 163 ff), g5v0d10v5 at L = 0.5 um.

### Half bridge (spice/half_bridge.spice, drawn: layout/half_bridge.tcl)

One leg of the H-bridge on PVDD: input buffer, non-overlap generator, tapered gate drivers and the
output switches, a PMOS high side and an NMOS low side. IN high turns the NMOS off, then, once its gate
is sensed low, the PMOS on; IN low turns the PMOS off, then, once its gate is sensed high, the NMOS on.

- Non-overlap: gp = NAND(IN, nlow) through two inverters, gn = NOR(IN, phn) through two inverters;
  nlow = NOT gn from a low-trip sense inverter (near Vthn, about 25 % of PVDD), phn = NOT gp from a
  high-trip one (near PVDD - |Vthp|, about 75 %). A switch turns on only after the other's gate has
  been seen off, so the dead time (10 % gate drive to 10 % gate drive) is the sense, gate and driver
  delay less the time the turning-off gate takes from the sense trip to 10 %; it tracks the corners
  because both are delays of the same g5v0d10v5 devices. Target 1 to 3 ns at every corner.
- Switches (Ron W of the kit at Vgs = PVDD, Vds = 50 mV, L = 0.5 um): PMOS 7.04 kohm um at tt, 27 C,
  3.3 V; 6.68 at ss, -40 C, 3.0 V; 7.12 at ff, 85 C, 3.6 V. NMOS 2.17, 1.93, 2.35. Ron <= 0.7 ohm
  typical with about 9 % left for metal gives PMOS 11.0 mm (0.64 ohm tt, 0.61 ss, 0.65 ff) and NMOS
  3.4 mm (0.64, 0.57, 0.69); ss at -40 C has the lower Ron, since mobility rises in the cold more
  than Vth does. Unit finger 5/0.5 um: PMOS 2200 units, NMOS 680, one device per array in the merged
  extraction (layout/merge.py, finding J).
- Gate charge (source = drain = PVDD): 48.6 pC PMOS + 18.0 pC NMOS per cycle, 66.6 pC; at the 2 MHz
  idle carrier 0.44 mW a leg before Miller and drivers.
- Rail decoupling: 13 pF of thick-oxide MOS capacitance behind 15 ohm, 1.2 times the ring's
  sqrt(4 nH/25 pF) a leg (notes/rail-ring-damping.md, notes/half-bridge-area.md).
- The drawn core: Magic Tcl from the kit's generators, the switches as unit finger arrays with gate
  straps in metal fed from both ends, guard rings on all four sides (design-review findings T and V);
  90.38 x 329.93 um = 0.0298 mm2 a leg (doc/half_bridge_layout.png).

### Top (spice/classd.spice)

The channel's top places the loop filter and the quantizer, the bias mirror (IBIAS, 10 uA into the
pin, copied 1:1 into each OTA's IB by separate NMOS instances so they vary apart), VCM1 = AVDD/2 from
two equal res_high_po of 188 kohm (4.8 uA, notes/avdd-idle-budget.md) with 1.8 pF of MIM, the kit standard cells at every boundary of the logic
(receivers: buf_1 for each comparator output and EN, clkbuf_4 for the clock; drivers: clkbuf_4 for
the strobe, buf_4 and inv_4 for each level shifter's IN and INB, buf_2 and inv_2 for the resets),
the PWM logic through d_cosim with its bridges set to 10 ps (the kit cells around them give the real
delays), and a level shifter and a half bridge per leg.

## Verification

What each bench of signoff/classd.toml and signoff/power_stage.toml measures, under what conditions,
what it prints and which row or record it serves. This section describes the benches; their figures
are in Results and the records they name. A deck bench is a plain ngspice deck; signoff supplies the
models, the temperature, vdd (AVDD and DVDD), pvdd and the mismatch sample of the corner. A command
bench writes its decks through meas/spicerun.py: each deck gets a title, the corner's header
($SIGNOFF_HEADER: models, temperature, vdd, pvdd) and cells ($SIGNOFF_NETLIST), its .include files
read in, and runs in a folder of its own, side by side with the bench's other decks, one ngspice
thread each. A run fails on an ngspice error in its log, a non-zero exit, a time-out or a missing
output file. Nothing is shared between benches or kept between runs. The measurement code in meas/
reads what its deck wrote into the run folder ($SIGNOFF_DIR) and prints each figure as `name =
number` in the unit of the locked row; a missing or garbled input raises MeasureError and ends the
run with a non-zero exit, so a check that can't run fails.

### The channel bench (benches/channel.inc)

The bench around the whole channel on transistors (classd, its PWM logic through d_cosim), included
by the dcgain, idle, eff, wave, enable and powerup decks, and so by the transistor runs of
model_gain and compare. Its conditions are the architecture's:

- Supplies ramp from zero in 0.5 us (start-up from a supply ramp): AVDD and DVDD from vdd, PVDD from
  pvdd. PVDD and PVSS each come through the package's 50 mOhm and 1 nH from a board with a 10 mOhm
  trace and 1 uF of decoupling (20 mOhm ESR).
- The 32 MHz clock (0 to vdd, 1 ns edges, 50 ohm) drives a kit clock buffer (clkbuf_4, 20 fF of
  wire); EN comes through 50 ohm and a kit buffer (buf_2). Both buffers run on a bench logic supply
  that comes up with DVDD, since the clock and EN come from the microcontroller's logic domain;
  their power is not booked to the IP.
- IBIAS: 10 uA into the IP from AVDD.
- Per leg the LC filter, 22 uH with 1.04 ohm (Q 20 at 150 kHz), into 25.6 nF across the 32 ohm load.
- The deck that includes it gives the 50 ohm input sources (nodes VINP_SRC, VINN_SRC into VINP,
  VINN) and .param ten, EN's rise. The supply ramps' starts (tav, tpv) and EN's later edges (toff,
  ton2) have defaults beyond any run, which a deck may set again after the .include (ngspice keeps
  the last .param): the powerup and enable benches do.
- Each channel deck sets trtol 5: with the logic's A devices ngspice cuts it to 1, which doubles the
  time points; at 7 the first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
  The channel decks use KLU.

### dcgain (rows dc_gain, dc_gain_typical)

The closed-loop DC gain of the whole channel on transistors against the resistor ratio Rfb1/Rin = 3,
at the three corners; the half bridge is its extracted netlist.

- The command bench benches/dcgain.py first runs benches/rcunit.sp (seconds): one unit resistor of
  Rin's geometry in an .op (0.5 V across it, its ends at 1.0 and 0.5 V, the summing node's level,
  body at AVSS) and one MIM of C1's geometry in an .ac at 1 MHz (1 V AC on the bottom plate, met3,
  at the OTA output's 0.9 V; the top plate held at 0.5 V). It prints r_unit_ohm and c1_f; Rfb1 is 3
  of these units in series and C1 this MIM. The geometries are those of XRINP and XC1P in
  spice/loop_filter.spice (lf_int1), and must stay equal. A value more than a factor of 2 from the
  design value fails.
- Then benches/dcgain.sp twice, side by side, one thread each, at vdiff = +0.5 V and -0.5 V. The two
  polarities are independent runs from the same start-up, so the bench's wall time is about that of
  one transient. The input sits at vdiff (0.9 V common mode, 50 ohm a side) from the start, while
  the supplies ramp and EN is low (integrators held in reset); EN rises at 2 us, the bridge switches
  from about 2.6 us, the run ends at 18 us.
- meas/dcgain.py averages Vbr = OUTP - OUTN over 40 whole samples (10 us, strobe edge to strobe
  edge) from 5 us after switching starts. INT1 obeys C1 dX1/dt = Vin/Rin - Vbr/Rfb1 (differential),
  so over the window mean(Vbr) = (Rfb1/Rin) Vin - Rfb1 C1 dX1/Tw: the mean is corrected by + Rfb1 C1
  dX1/Tw, dX1 taken between two strobes of the same sample parity so that the carrier ripple drops
  out, with the corner's own Rfb1 and C1. With a nominal Rfb1 C1 (60 k, 30 pF) instead, the
  correction left up to 0.75 % at the RC spreads over 40 samples (design-review finding U).
- Prints gain_err_pct = 100 (corrected mean / Vin / 3 - 1) in %, once for each polarity, +0.5 V
  first, with Vin at the 50 ohm sources; x1_peak_v and x2_peak_v, the largest |X1| and |X2|
  differential in the windows (findings B and C); code_min and code_max, the codes read 14 ns after
  each strobe edge; rfb1_kohm and c1_pf, the values of the correction; and a line for each input
  with its bridge mean and corrected mean.

### pulse (rows min_pulse, no_cross_conduction)

The power stage on a fixed pattern: per leg a pattern source (0 to vdd, 1 ns edges, 50 ohm), a kit
buf_1 on DVDD, a kit buf_2 to IN and a kit inv_2 to INB (as the top's logic does), the level
shifter, the half bridge (its extracted netlist) and the bridge node into the LC filter (per leg 22
uH with 1.04 ohm, 25.6 nF across the 32 ohm load). PVDD comes from a board (50 mOhm of regulator and
trace, 1 uF of decoupling with 10 mOhm ESR and 0.5 nH ESL) through 1 nH and 50 mOhm bond wires to
PVDD and PVSS. Run at the three corners; min_pulse is bound at slow.

- Pattern: both legs low for 100 ns (as with EN low), then double-sided PWM in 250 ns samples of
  eight 31.25 ns slots, ones first in even samples and last in odd ones, OUTN the complement of
  OUTP; slot g starts at 100 ns + g 31.25 ns. Samples 0 to 6: code 4 (idle, merged 8-slot pulses at
  2 MHz). Sample 7 (odd) code 0, sample 8 (even) code 1: OUTP high for slot 64 alone, OUTN low for
  it; the code-0 sample before it keeps bit-order reversal from joining the slot to a neighbour's
  half pulse. Samples 9 to 11: code 4. Sample 12 (even) code 7, sample 13 (odd) code 8: OUTN high
  for slot 103 alone, OUTP low for it. Samples 14 to 16: code 4; the pattern ends at slot 136 (4.35
  us), the run at 4.4 us, with 50 ps steps.
- A third and a fourth half bridge on a supply of their own, inputs held high and low through 10
  kohm, each carry 100 mA from a bench current source: ron_p_ohm and ron_n_ohm at the run's end.
- meas/pulse.py prints peak_pct once for each bridge node (judged): the level it holds in its
  one-slot pulse, the highest value of its 5 ns running minimum (on a 5 ps grid), in % of the PVDD
  setting, so a ring spike does not count. dead_ns (judged; above 0 the bridge never
  cross-conducts): the least dead time over every edge of both legs, from the switch turning off
  having its gate drive below 10 % of PVDD to the other switch's gate drive rising above it; a
  turn-on with the other switch still on counts as minus the time both stay on. dead_max_ns, the
  largest dead time (target 1 to 3 ns). pw_p_ns and pw_n_ns, the width of each one-slot pulse at 50
  % of PVDD (31.25 ns in the pattern). ls_skew_ns, the level shifter's rise delay less its fall
  delay (IN at 50 % of DVDD to OUT at 50 % of PVDD), mean over the run, the leg with the larger
  magnitude (target within 1 ns). pvdd_idle_mw, the PVDD power of both legs over samples 2 to 5 of
  idle, filter and load losses included. overshoot_v and undershoot_v once for each node, its
  highest excursion above the chip's PVDD and below the chip's PVSS (inside the bond wires) over the
  switching run. diode_pc, the largest body-diode charge of any edge of either leg in pC, an
  estimate: |integral of the inductor current| over each span in which the node lies more than 0.4 V
  beyond a chip rail, spans closer than 5 ns being one edge. rail_dev_v, the chip's largest rail
  deviation over the switching run, max |(PVDD - PVSS) at the chip - PVDD setting|, the rails' ring
  against the bond wires.
- The model's block runs use the same deck for each half bridge's Ron, dead time and delay.

### stage (signoff/power_stage.toml, row min_pulse)

The pulse deck and meas/pulse.py on the drawn core alone (kind analog): the merged extraction of the
half bridge (layout/merge.py), driven through a level shifter (from the deck's own .include) and the
kit cells, filter and load attached; stage.peak_pct is bound at slow. The merged core runs in about
4 minutes at slow. Magic's unmerged netlist (-D netlist=fingers, 3,150 devices a half bridge, four
half bridges in the deck) takes hours: its one comparison run had its time limit raised to 600
minutes for the while.

### edge (signoff/power_stage.toml, no row)

One half bridge over one rising and one falling edge of its bridge node (100 ns, 50 ps steps), for
the merged extraction against Magic's unmerged netlist (doc/merge_vs_fingers.md). One leg of the
pulse deck: the same source, kit cells, level shifter, half bridge and board; the pattern is low for
20 ns, high for one slot (31.25 ns at 50 %), then low to 100 ns.

- The load's far end is held at the corner's PVDD, as the other leg's filter output at full scale:
  at the operating point the node is low and about PVDD / 33 ohm flows from the load into the node,
  and the 22 uH changes it by under 10 % in the run. So the rising edge is diode-held (NMOS off, the
  current lifts the node onto the PMOS body diode until the PMOS turns on) and the falling edge hard
  (PMOS off, the node stays on the PMOS body diode until the NMOS pulls it down against the
  current). `--at far_sign=-1` holds the far end at -PVDD instead: the current flows out of the node
  and the mirror is run (rising edge hard, falling edge diode-held).
- meas/edge.py prints, with meas/pulse.py's functions: dead_rise_ns and dead_fall_ns, the dead time
  before the PMOS turns on (rising edge) and before the NMOS turns on (falling edge), the other
  switch's gate drive below 10 % of PVDD to this one's above it; held_pct, the level the node holds
  in its one-slot pulse (highest 5 ns running minimum, % of the PVDD setting); over_rise_v,
  under_rise_v, over_fall_v and under_fall_v, the node's highest excursion above the chip's PVDD and
  below its PVSS from the pattern's rise to its fall (rising edge) and from its fall to the end
  (falling edge); diode_rise_pc and diode_fall_pc, each edge's body-diode charge (the pulse bench's
  estimate); il_rise_ma and il_fall_ma, the inductor current out of the node at the pattern's rise
  and fall. The deck also writes ngspice's times and counts (rusage).
- Run: `signoff sim signoff/power_stage.toml edge --corner slow --out build/edge/merged`, the same
  with `-D netlist=fingers --out build/edge/fingers`, and each with `--at far_sign=-1`. Then
  `python3 -m meas.merge_compare MERGED_RUN FINGERS_RUN` (each a run folder: post.log with the
  figures, run.log with the rusage lines, edge.dat) prints Markdown tables of the figures side by
  side with their difference in %, of each waveform's largest difference (both records on a common 5
  ps grid over their shared span) and of ngspice's times and counts, then worst_diff_pct, the
  largest magnitude of the figures' differences. The unmerged netlist's runs took 9 and 15 minutes
  at slow, the merged one seconds; 90 minutes was their time-out, chosen before the first.

### stb (rows ota1_phase_margin, ota2_phase_margin, cmfb1_phase_margin, cmfb2_phase_margin)

The differential-mode and common-mode loop gains of OTA1 (ota_n) and OTA2 (ota) inside their
integrators (the kit resistors and capacitors of lf_int1 and lf_int2), schematic, at the three
corners; the summing nodes' operating point; each OTA's gain at +-0.45 V of output swing.

- Operating point of the running channel: inputs at 0.9 V common mode through 50 ohm a side; the
  bridge nodes at PVDD/2 through 1 ohm (the bridge's output resistance); VCM1 = AVDD/2 and VCM2 =
  0.2727 PVDD (the ladder's centre) through 1 kohm; 10 uA bench sinks out of IB; resets open (RST
  low, RSTB high, each from a kit buffer on a static rail). In INT1's copies X2 is held at VCM2, the
  resonator's far end at an AC ground; in INT2's copies X1 sits at VCM1 through 100 ohm, a stand-in
  for OTA1's closed-loop output. OTA2 carries the quantizer's input load a side as
  spice/quantizer.spice draws it: 50 fF of route, then the input bus, one and a half res_high_po
  units (1.58 k) into 4 pF of MIM with the eight signal-pair gates (about 20 fF each) and 30 fF of
  route.
- A bench DC servo stands in for the rest of the loop, which in the channel holds X at its centre:
  the bridge nodes move by +-5 X (Vbr = +10 X, the sign of the real loop) through a 1 kohm, 1 F
  low-pass (corner 0.16 mHz), so it sets the DC point and is gone above 1 Hz.
- Loop-gain probe at each OTA output, between the output stage and all its loads, the OTA's own
  common-mode sense among them (the cell split into its core and its sense), so that both the
  differential loop and the CMFB loop are broken at one point: a voltage source V (v(O) - v(X) = V)
  and a current source I into X. Run 1 (V = 1, I = 0) gives v1 = v(X); run 2 (V = 0, I = 1) gives i2
  = i(V). Tv = -(1 + v1)/v1, Ti = -i2/(1 + i2), T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double
  injection, exact for one loop; checked against a known single-pole loop). Differential mode: P
  side +1, N side -1, v1 = (v(XP) - v(XN))/2, i2 = (i(VP) - i(VN))/2; common mode: both +1, halves
  summed. Each run is its own copy of the circuit in one .ac (1 Hz to 1 GHz, 50 points a decade).
  The unity-gain frequency is the last downward 0 dB crossing; the phase margin is 180 deg plus the
  phase there.
- Gain at swing: each OTA alone, its outputs held at VCM -+ sw (sw = -0.45 and +0.45 V a side) by a
  DC servo of 1 MH inductors that closes only at DC and only in differential mode: the inputs sit at
  the summing node's common mode (lf_vsum1 for OTA1, lf_vsum2 for OTA2), INP = vsum + (OUTN -
  OUTP)/2 + sw and INN = vsum - (OUTN - OUTP)/2 - sw, so OUTP - OUTN = 2 sw; the output common mode
  is the OTA's own. At 10 Hz the inputs follow the bench's ac source through 1 F. OTA1 is loaded by
  R12 (kit resistor) to INT2's summing node, a bench source at lf_vsum2 (0.5 V); OTA2's quantizer
  bus loads no DC. By symmetry the lo and hi copies agree without mismatch.
- Prints pm1_deg and pm2_deg (differential-mode phase margins), cmpm1_deg and cmpm2_deg (CMFB phase
  margins), vsum1_v and vsum2_v (the summing-node common mode of INT1 and INT2), a1_gain_lo_db and
  a1_gain_hi_db (OTA1's differential gain at 10 Hz with its outputs at -0.45 V and +0.45 V a side
  about VCM1, loaded by R12), a2_gain_lo_db and a2_gain_hi_db (OTA2's, about VCM2), and an `op:`
  line with X1 and X2 and the AVDD current per OTA (the bench's total over its 12 copies).

### noise (row output_noise)

The in-band output noise, 20 Hz to 20 kHz, at the 32 ohm load: .noise of the input integrator (OTA1,
Rin, Rfb1, the resonator T, C1), schematic, at the running channel's operating point, at the three
corners. An estimate: ngspice has no periodic noise analysis.

- Conditions: inputs at 0.9 V common mode through 50 ohm a side, VINP carrying the .noise input
  reference; VCM1 = AVDD/2 through 1 kohm, a 10 uA IB sink; resets open (kit buffers on static
  rails); X2 (OTA2's outputs) held at VCM2, the resonator's far end at an AC ground; X1's route (20
  fF) and R12 to INT2's summing node at lf_vsum2 (0.5 V), as in loop_filter.
- Stand-in for the rest of the channel (bench elements, not part of the IP): a bench VCVS drives the
  bridge nodes from X1 (Vbr = +100 X1 about PVDD/2, the sign of the real loop) through 1 ohm (the
  bridge's output resistance). In band the real loop gain is at least 45 dB, so the bridge moves to
  null the summing-node currents: Vbr = -Rfb1 times the summing-node noise current, whatever carries
  the loop from X1 to the bridge. With 100 the stand-in's loop gain at 20 kHz is 100/(2 pi 20 kHz
  Rfb1 C1) = 53 dB, so the in-band estimate is within 0.5 % of the ideal-loop one.
- The off-chip filter is in the bench (per leg 22 uH with 1.04 ohm, 25.6 nF across the 32 ohm load),
  so the referral by 32/34.08 (the inductors' resistance is outside the loop) and the filter's
  in-band response come out of the analysis. Bench resistors (source 50 ohm, VCM1's 1 kohm, bridge 1
  ohm, filter, load, R12) are noiseless (noisy=0): their noise is not the channel's. A check made
  once (typical, notes/poly-noise.md): a single 20 k res_high_po unit gave the 4kTR density of an
  ideal 20 k resistor in .noise.
- The deck runs .noise from 20 Hz to 20 kHz, 50 points a decade, and writes ngspice's noise1 plot:
  the total output density onoise_spectrum and each device's contribution, in V/sqrt(Hz) at the load
  (their squares add up to the total's square), and an `op:` line of the summing nodes, X1 and the
  bridge. meas/noise.py prints, in uVrms over the band (sqrt of the integral of the density squared,
  trapezoids): out_noise_uv, the total referred to the load; noise_res_uv, INT1's kit resistors
  together; noise_ota1_uv, OTA1's devices together, its own sense resistors included; and per device
  group noise_rin_uv, noise_rfb1_uv, noise_t_uv (the resonator T), noise_pair_uv, noise_loads_uv and
  noise_ota1_rest_uv.
- The model's block runs use the same spectrum for the noise added to the model's THD+N.

### quant (rows comparator_offset, no_bubbles, no_bubbles_mismatch)

Each comparator's input-referred offset against its own ladder taps, and thermometer bubbles,
schematic, at the three corners; the mismatch rows run the 20 fixed-seed samples at typical.

- The quantizer in place: the ladder from PVDD (pvdd through the board's 50 mOhm and 1 nH, with 1 uF
  at the PVDD node), eight comparators, each D loaded by its receiver in the logic (a kit buf_2 on
  DVDD and an estimated 10 fF of wire). AVDD = DVDD = vdd. The strobe CLKC: 32 MHz, 1 ns edges, 50
  ohm, through a kit clock buffer on DVDD standing in for the logic's driver.
- Input: OTA2's outputs about the ladder's centre (OTA2's common-mode loop follows VCM2), each side
  through OTA2's output resistance, estimated at 1 kohm. The differential ramp (half of it on each
  side, in antiphase) holds at vlo for two strobes, then runs from below the lowest threshold to
  beyond the highest (beyond +-0.5 V): slowly (3 mV a strobe) through a +-30 mV window about each
  nominal threshold (i - 3.5) 2 PVDD/53 (124.5 mV spacing at 3.3 V) and fast (4 strobes) between
  windows: 200 strobes of 31.25 ns, about a minute of one core a run. A trip point outside its
  window is still found, between strobes farther apart.
- trtol 3: a latch decision near balance needs the truncation error held tighter than the default
  (7); with it comparator 0 at the slow corner decided 1 with its input 60 mV below its taps
  (notes/quant-trtol.md); trtol 3 decides right there and costs nothing over the default. The step
  is tper/16 = 1.953125 ns, the grid of linearize; the largest internal step is left at 10 ns (the
  edges set the step); the run stops two strobes after the ramp's end, at tstart + 198 tper = 6.244
  us.
- The deck writes CLKC, the bus BP, BN at the comparators' pins, the taps T0..T7 and the bits
  D0..D7, linearised to 16 points a strobe period. meas/quant.py reads the inputs and the previous
  decision 2 grid points (2 to 4 ns) before each strobe's 50 % crossing, clear of the edge and its
  kickback. Comparator i compares BP - BN with tap i minus tap 7 - i. It prints offset_mv eight
  times (comparator 0 first), in mV: (BP - BN) - (Ti - T(7-i)) at the trip, the mean of the last
  strobe deciding 0 and the first deciding 1 (positive: it trips above its taps; a decision that
  never changes, or changes more than once, fails); bubbles, the decisions whose thermometer code is
  not monotonic (some D_i = 0 below a D_(i+1) = 1); and a line for each comparator with its trip and
  its taps in mV.
- The model's block runs take the model's thresholds from the same deck: the bus's differential at
  each comparator's trip.

### idle (row idle_power)

The power of the whole channel from AVDD, DVDD and PVDD at zero input, on transistors with the
extracted bridge, bound at typical.

- In the channel bench, input at 0 V differential (0.9 V common mode, 50 ohm a side). Start-up from
  a supply ramp (0.5 us) with EN low, so the integrators start from their resets (design-review
  finding I); EN rises at 2 us, the bridge switches from about 2.6 us, the run ends at 16 us. About
  24 minutes on a loaded 8-core machine.
- meas/idle.py takes each supply's power P = -mean(V I) of its bench source over 40 whole samples
  (10 us, strobe edge to strobe edge) from 3 us after switching starts: the supplies' and the
  decoupling's start-up is over by then, and the idle codes settle within a few samples. ngspice's
  source current is positive into the source's + terminal, so a supply that delivers power has I <
  0. PVDD is taken at the regulator, so the package and the board's decoupling (whose charge no
  longer changes once settled) are inside the figure.
- Prints power_mw (AVDD + DVDD + PVDD, in mW), power_avdd_mw, power_dvdd_mw, power_pvdd_mw,
  code_min, code_max, x1_peak_v and x2_peak_v in the window, and the window.

### eff (stretch row efficiency)

Efficiency from PVDD to the 32 ohm load at a DC input giving 100 mW, on transistors with the
extracted bridge, at typical.

- In the channel bench. 100 mW in 32 ohm is 1.789 V at the load, 1.905 V at the bridge (32/34.08 of
  it reaches the load), so the input is 0.635 V differential (0.9 V common mode, 50 ohm a side),
  from the start. EN rises at 2 us, the bridge switches from about 2.6 us, the run ends at 15 us.
- meas/eff.py takes a window of 20 whole samples (5 us, ten carrier periods) 7 us after switching
  starts: the LC filter's decay time 2Q/w0 = 1.6 us more than four times over, so the energy the
  filter still stores changes by some nJ over the window, against 500 nJ delivered. p_load =
  mean((V(FP) - V(FN))^2)/32 ohm; p_pvdd = -mean(V I) of the PVDD regulator (package and board
  inside); p_out = mean(V(OUTP) I(LFP) + V(OUTN) I(LFN)), the power leaving the bridge nodes;
  loss_esr = 1.04 ohm mean(I(LFP)^2 + I(LFN)^2); stored = (E(t1) - E(t0))/(t1 - t0) with E = L/2
  (I(LFP)^2 + I(LFN)^2) + C/2 (V(FP) - V(FN))^2, the power going into the filter's own storage. The
  loop's shaped noise moves the load by some 0.1 V at 100 kHz, so over 5 us the stored power is a
  few mW either way; it is neither loss nor load power, so it comes off both the PVDD and the
  bridge's output power.
- Prints eff_pct = 100 p_load/(p_pvdd - stored); p_load_mw, p_pvdd_mw, p_stored_mw; loss_bridge_mw =
  p_pvdd - p_out (switches, gate drive, shifters, package); loss_esr_mw; loss_filter_rest_mw = p_out
  - stored - p_load - loss_esr, close to zero (a check of the figures); and the window and the
  load's DC level. doc/loss_split.png is drawn from these figures (plots, below).

### model_thdn (rows thdn, thdn_stretch)

THD+N at the load of a 1 kHz tone at -6 dBFS, 20 Hz to 20 kHz, on the real-number model with this
corner's block parameters and the .noise estimate added, at the three corners.

- Block runs (model/params.py): eight decks at the bench's corner, side by side: rcunit.sp (the unit
  resistor and MIM: every loop resistor scales with the unit, one res_high_po width, and C2 with C1,
  one MIM); model/ota.sp; quant.sp (the eight comparators' trip points in place on the ladder, the
  bus's differential at each decision, which are the model's thresholds); pulse.sp (each half
  bridge's Ron, high and low side, its dead time and the delay from the logic's edge to the bridge
  node's edge); noise.sp (the .noise spectrum at the load, for the seeded noise sequence);
  model/qbus.sp, model/qcmp.sp and model/intlag.sp (below). The parameter file and the noise table
  are written in the bench's own folder.
- model/qbus.sp: the quantizer in place, its ports driven by a differential ramp of 1 mV/ns about
  VCM2 from ideal sources (in the channel they are OTA2's outputs, which C2's feedback holds), the
  strobe at 4 MHz; meas/qtime.py reads the bus's lag from the ports to the comparators' pins, tbus =
  (port - pin) / slope just before the first strobe: the model's tbus_s (6.55 ns at typical).
- model/qcmp.sp: comparators 4 and 6 with their inputs ramping at 1 mV/ns through the trip point,
  rising and falling (the loop's bus moves 0.43 mV/ns at its strobes, median, 1.19 at most); a
  bisection within 8 ns / 2^8 finds the time from the strobe's source edge at which the input must
  cross the taps for the decision to change (tsample_c4_rise_ns and the others); a rising and a
  falling ramp cancel a static trip error, and meas/qtime.py takes their mean: the model's tcmp_s,
  the comparators' sampling instant (0.70 ns at typical), not their output delay.
- model/intlag.sp: the loop filter as in the channel, resets open, the bridge nodes switching 0 to
  PVDD in idle code 4 (2 MHz, 1 ns edges), X2 into the quantizer; meas/intlag.py reads each
  integrator's lag behind its ideal ramp after each bridge edge (the excess over the ideal integral
  steps by -tau ds) and takes the OTA pole that gives the model's integrator the same lag: the
  model's ota1_gbw_hz and ota2_gbw_hz. model/ota.sp's unity-gain frequency into a grounded capacitor
  is not that pole (in the integrator the capacitor's far end is the OTA's own input) and is no
  longer read.
- model/ota.sp: each OTA's open-loop DC gain (at 10 Hz), unity-gain frequency and differential
  output limits in its integrator's load, for the model. Inputs at each integrator's summing-node
  common mode (lf_vsum1, lf_vsum2); outputs held at VCM by a DC servo (1 MH, each input following
  the other output, gone above 1 Hz) for the AC copy, with the AC drive through 1 F; the limit
  copies are open loop at +20 and -20 mV. Each OTA sees its integrating capacitor as a load (C1 or
  C2, far end at the summing node); OTA1 also R12 to INT2's summing node, OTA2 the quantizer's bus,
  1.58 k into 4 pF a side. Prints a1_gain_db, a1_ugf_hz, a1_vmax_v, a1_vmin_v and the same for OTA2
  (a2_*).
- The model (model/run.py) runs the tone, 0.5 V peak differential at the 50 ohm sources, EN at 2 us,
  for 1 ms (the loop and the LC filter settled), then 8 whole periods. Its load voltage, one mean a
  sample (4 MHz), over those periods gets a seeded noise sequence (seed 1) with the .noise
  estimate's in-band spectrum added (meas/thdn.py), and meas/thdn.py reads THD+N from 20 Hz to 20
  kHz with a 4-term Blackman-Harris window over the whole periods: the fundamental's 7 bins against
  the rest of the band, the harmonics' bins for THD.
- Prints h2_dbc to h9_dbc (those in band), thd_db, noise_db and thdn_db; and lines with the
  fundamental at the load, the code range, the X1 and X2 peaks, the added noise's in-band rms
  against the .noise estimate's, and THD+N and THD without the noise.
- The planted fault small_input_pair (OTA1's input pair at 2 um2 a device) is aimed at this row
  through its noise block run.

### tone (no row)

make tone's record of the model against the transistors on a tone (design-review finding E, beyond
DC; doc/tone.md): the whole channel on transistors at typical with a 4 kHz tone at 0.5 V peak
differential (-6 dBFS, 0.9 V common mode, 50 ohm a side, zero phase at time 0), EN at 2 us, to
270.5 us (benches/tone.sp; hours on one thread), beside the corner's block runs; then the model with
those parameters and the same tone for 32 periods. meas/tone.py reads both alike: the load's mean
over each sample, strobe edge to strobe edge; one period of 1000 samples from the first strobe at or
after 20 us; THD+N of one period with DC and the fundamental fitted by least squares and the
residual through a 4-term Blackman-Harris window (one period of a delta-sigma record is a noisy
estimate, so the transistors' one period is placed within the model's spread over its 32 periods);
the code shares and the mean code step (mean |code[k] - code[k-1]|). Prints the transistors'
figure, the model's mean, least and greatest (thdn_tr_db, thdn_model_mean_db, thdn_model_min_db,
thdn_model_max_db, thdn_inside), both code-share rows and mean steps (step_tr, step_model), a line
'MISMATCH ...' for a share more than 0.10 apart, mean steps more than 0.08 apart or the transistors'
figure outside the model's range, and mismatches. `python3 model/tone.py --from FOLDER` measures an
earlier run's folder again.

### model_gain (row model_dc_gain)

The model's closed-loop DC gain against the transistors' at the same corner, at the three corners.

- Side by side at the corner: the block runs (which include the unit resistor and MIM run) and the
  whole channel on transistors, benches/dcgain.sp cut to 9.5 us, at +0.5 V and -0.5 V. Then the
  model with the block runs' parameters at the same inputs, through the same 50 ohm source and with
  EN at the same time (2 us).
- Both are averaged over the same window, 16 samples (4 us) from 2.5 us after the bridge starts to
  switch, and corrected for INT1's change of state with the corner's own Rfb1 C1 (design-review
  finding U; with it the ideal loop leaves 0.000 % over 16 samples; a settle of 1 us left up to 0.7
  %, notes/model-gain-settle.md). The model's record has one row a sample (the window from one
  strobe edge to the next: the bridge's mean, X1 at its end); an even count of samples takes X1 at
  two strobes of the same parity.
- Prints a line for each input with both gain errors, code ranges and X1 peaks, then agree_pct =
  model's gain error - transistors' (percentage points), for +0.5 V and then -0.5 V.

### logic (rows logic_bench, logic_reset)

The PWM logic's self-checking bench around the model (Verilator) and its reset test (Icarus), both
built from the sources in the run folder by model/logic.py; no simulation corner bears on it.

- model/tb_logic.sv with model/pwm_check.sv around the model and rtl/*.sv. Case run, at typical
  parameters: a 20 kHz tone at -6 dBFS runs every code from 1 to 7 through the logic; en low
  mid-slot with the clock running, and low with the clock stopped, then the clock again; the
  start-up order; the strobe phase; a 2x overload (2.0 V DC, twice full scale, held 25 ms against
  the detector's 40000-sample run of 10 ms) must fire the overload detector, and the codes must
  leave 0 and 8 within 50 us after it. Case fullscale, at PVDD 3.0 V: full scale at 1 kHz and then
  at 20 Hz must not fire the detector. The checker reads the levels in each slot: the pulse is as
  wide as the code, ones first in even samples and last in odd ones; pwm_n is the complement of
  pwm_p; the strobe rises at a falling clock edge, one slot high, 8 slots apart; the resets open one
  sample before switching starts; en low clears both bridge nodes, the strobe and closes the resets
  at once; an overload reset lasts one sample. Fewer than 100 samples checked is a failure. failures
  = the sum of both runs' failed checks.
- The parameters: model/params/typical_plausible.txt with the loop's values from
  spice/loop_filter.spice (nominal R and C); at 3.0 V the thresholds scale with PVDD, as the
  ladder's.
- model/tb_reset.sv in Icarus: every flop unknown, EN from unknown to 0, the clock stopped and then
  running: reset_unknowns = the outputs unknown or away from their reset level (drives low, resets
  closed, no strobe, both bridge nodes of the model within 0.1 V of PVSS).
- A build or run that fails, or a run that prints no count, exits non-zero with no figure. Besides
  failures and reset_unknowns it prints the overload, full-scale and checker summary lines.
- The planted fault odd_slot0 (slot 0 of odd samples from "any bit set") is aimed at logic_bench.

### flow (rows logic_slack, logic_routed)

The PWM logic through the stock OpenROAD flow (flow/run.sh: sky130hd, the slow and fast kit Liberty
corners, 5 % derate), about 1.2 minutes on two threads; no simulation corner bears on it. A fresh
flow each run, in its own process group, so that a time-out (25 minutes) ends make and every tool
under it.

- slack_ns: the worst setup and hold slack over the slow and fast corners of the finished design,
  from the finish step's metrics (finish__timing__setup__ws and finish__timing__hold__ws), which
  must agree within 5 ps with the slack lines of 6_finish.rpt's sections 'finish report_checks
  -path_delay max' (setup, recovery, max delay: the worst path of each path group over both corners)
  and '... -path_delay min' (hold), which print 10 ps. The finish step must have read the Liberty of
  both corners; a slack line that does not read as a number or contradicts itself fails.
- violations: the detailed-routing DRC violations of the final route, the last '[INFO DRT-0199]
  Number of violations = N' of 5_2_route.log (the last detailed_route, after any antenna repair),
  checked against the entries of 5_route_drc.rpt, plus the pins of the last '[INFO ANT-0001] Found N
  pin violations' (the final check_antennas). 6_final.odb and 6_final.gds must exist.

### compare (no row)

make compare's record of the model against the transistors at one corner (design-review finding E):
side by side, the model's block runs and the whole channel on transistors, benches/dcgain.sp run to
26 us at idle (0 V) and at +0.5 V (the -6 dBFS peak, held: the run spans 2.4 % of a 1 kHz period);
then the model at the same inputs with the block runs' parameters. For each input, over the 72
samples from 5.5 us after switching starts (about 8 us; before it the samples hold the start from
the integrators' release state, which the model, reset to zero, does not carry): the code histogram (codes read from the comparators' outputs after
each strobe; the model's decided codes) and the X1 and X2 peaks, printed side by side, with a line
'MISMATCH ...' wherever they part by more than the limits (0.10 of a code's share, 25 % of an X1 or
X2 peak); a mismatch is recorded in notes/.

### wave (no row)

`make wave` runs benches/wave.sp at typical, and meas/wave.py plots it into doc/wave.png. The dcgain
deck's conditions cut short: input +0.5 V differential (0.9 V common mode, 50 ohm a side) from the
start, EN rises at 2 us, the bridge switches from about 2.6 us, the run ends at 8 us. Top: OUTP and
OUTN over the run's last 1.5 us (double-sided pulses merged across sample boundaries, so the carrier
is at 2 MHz); bottom: the load over the whole run. A run that ends before 4 us fails.

### reset (no row)

The integrators' recovery after the reset, the loop filter alone, schematic (`signoff sim
signoff/classd.toml reset`; the record of notes/reset-latch.md).

- The channel's sequence (architecture, integrator resets): while EN is low the bridge nodes sit at
  PVSS and RST is high, each integrator reset differentially (its OTA outputs shorted together and
  its summing nodes shorted together). RST falls at a sample boundary (2 us here, after 2 us of
  settling with RST high), and switching starts one sample later (2.25 us) at idle code 4: DS-PWM
  with ones first in even samples and last in odd ones, so OUTP is high in slots 0 to 3 of the first
  sample, then a 2 MHz square, and OUTN the complement; 1 ns edges through 1 ohm (the bridge's
  output resistance). Inputs at 0.9 V common mode through 50 ohm; VCM1 = AVDD/2 and VCM2 = 0.2727
  PVDD through 1 kohm; 10 uA bench sinks out of IB1 and IB2; RST and RSTB from a 1 ns bench edge
  through a kit buffer and inverter, as in the top; the quantizer's input load, 210 fF a side.
- The loop is open (no quantizer), so with the idle code held the differential states are periodic.
  Echo lines give, at each sample boundary from one before RST falls to nine after, the common mode
  of both summing nodes and of X1 and X2, and X1 and X2 differential, to compare with their values
  four samples later (the record linearised to a uniform step, so that sample instants are vector
  indices).
- reset_dx1_mv and reset_dx2_mv: the larger difference, in mV, of X1 (X2) differential at the first
  two sample boundaries after switching starts (2 and 3 samples after RST falls) from its value four
  samples (two carrier periods) later: how far each integrator still is from its periodic state.

### powerup (no row)

The bridge and the load while PVDD and AVDD/DVDD come up in either order with EN low (design-review
findings H and I; records in doc/powerup.md), on transistors with the extracted bridge: `signoff sim
signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0`.

- In the channel bench, input at 0 V differential (0.9 V common mode, 50 ohm a side), EN low for the
  whole run. pvfirst = 1: PVDD ramps from 0 at 0 us, AVDD, DVDD and the bench's logic supply (clock,
  EN) at 2 us; pvfirst = 0: the reverse. Each ramp takes 0.5 us; the run ends at 5 us.
- meas/powerup.py prints, over the whole run: vbr_peak_v and vbr_mean_v, max |OUTP - OUTN| and its
  time average (trapezoids); load_peak_v and load_mean_v, the same for the 32 ohm load; ls_peak_v,
  the higher peak of the two level-shifter outputs (a shifter that picked a state by mismatch would
  show PVDD here). A PVDD or DVDD that never rises above 1 V is an error: the run did not sequence
  the supplies.

### enable (no row)

The load's step at each EN edge with a 1 kHz, -6 dBFS input, EN high, low and high again
(design-review finding I; doc/powerup.md), on transistors with the extracted bridge: `signoff sim
signoff/classd.toml enable --corner typical`; `--at amp=0` toggles EN at zero input, where each step
is the pop a listener hears.

- In the channel bench. Input: 0.5 V peak differential at 1 kHz (-6 dBFS, 0.9 V common mode, 50 ohm
  a side, half a side in antiphase), at its positive peak at 12 us, so that EN falls with the load
  near its 1.41 V peak and rises again with the full input (the loop restarts from its resets with
  the largest -6 dBFS input). EN rises at 2 us, falls at 12 us, rises again at 20 us; the run ends
  at 30 us.
- meas/enable.py takes the EN edges inside the chip (at its receiver) at half its peak: exactly a
  rise, a fall and a rise. For each edge at te, over te to te + 8 us, the step is the signed extreme
  of vload(t) - vload(te). Prints en_fall_step_mv and en_rise_step_mv; en_fall_mean_step_mv and
  en_rise_mean_step_mv, the same steps of the load's running mean over the last 500 ns (one carrier
  period: the 2 MHz carrier's residue taken out); level_before_fall_mv, level_low_mv and
  level_end_mv, the load's mean over the 5 us before EN falls, before it rises again and at the
  record's end (at zero input their differences are the steps that reach the audio band: 5 us holds
  two periods of the 400 kHz idle pattern); pp_before_fall_mv, the load's peak-to-peak over the 2 us
  before EN falls (at zero input, the carrier's residue that each step also holds); en_rise_over_mv, the highest vload(t) - target(t) in the window after the rise,
  target = 3 vin 32/34.08, the load's share of the ideal bridge voltage (positive: the load
  overshoots the signal; it holds the LC filter's own step overshoot, Q about 0.77, besides any
  wind-up pop).

### decide (no row)

Each comparator's decision time at 1 mV overdrive, comparators 0 and 7 (outer) and 3 and 4 (inner)
in place, schematic, for the logic's input constraint on d (`signoff sim signoff/classd.toml decide
--corner slow`; notes/quant-decision-time.md). model/params.py takes the model's comparator delay
from it.

- The quantizer in place as in the channel: the ladder from PVDD, eight comparators on one bus, each
  D into its receiver (a kit buf_1 on DVDD driving a flop's D pin, 5 fF) with an estimated 10 fF of
  wire. The strobe is the channel's: one slot high every 250 ns (50 % to 50 %: 30.25 ns and one 1 ns
  edge), from a 1 ns edge through 50 ohm and a kit clock buffer, with the strobe line's 40 fF. The
  input: about VCM2, each side through OTA2's estimated 1 kohm.
- For each comparator two runs (two strobes each, the input held) check that it decides 0 at 20 mV
  below its taps and 1 at 20 mV above, and a bisection of 14 such runs finds the differential input
  at which the second strobe's decision changes, within 40 mV / 2^14 = 2.4 uV. Then one run of four
  strobes puts the input at trip - 1 mV, + 1 mV, - 1 mV, + 1 mV at the strobes (20, 270, 520 and 770
  ns), so the receiver rises at the second strobe and falls at the third. The overdrive is a 2 MHz
  sine whose peaks fall on the strobes: a sine has no breakpoints, and a stepped source's corners
  let a time step land within 1e-22 s of them and stop the run at slow. A run that ends short is run
  again with another largest step, up to three times. A trip outside +-20 mV of the taps, a run that
  stops short or an edge missing stops the bench (exit 1).
- trtol 1, and largest steps of 0.5 ns in the bisection and 20 ps in the timing run (on the deck's
  first cut, against 0.1 ns and 10 ps: the same trip within 25 uV and times within 3 ps, comparator
  0, typical; notes/quant-trtol.md).
- Prints tdec_rise_cN_ns and tdec_fall_cN_ns (N = 0, 3, 4, 7): from the strobe's rise at the
  comparators' clock pins (CLKC, 50 % of DVDD) to the rise (fall) of comparator N's receiver output
  (50 % of DVDD), its input 1 mV above (below) its own trip point; trip_cN_mv and taps_cN_mv, the
  trip point found and its taps' differential just before the strobe (mean over 260 to 268 ns); and
  each comparator's overdrive at its pins at strobes 2 and 3.

### tripcm (no row)

The trip points of comparators 5, 6 and 7 against their taps with the bus common mode 0, 20 and 40
mV above VCM2, schematic (`signoff sim signoff/classd.toml tripcm --corner slow`;
notes/quant-in-channel-decisions.md). A dual-difference comparator trips at its taps only while its
signal pair (the bus) and its reference pair (two taps about VCM2) sit at one common mode; in the
channel the bus takes OTA2's output common mode.

- The quantizer, receivers and strobe as in decide; the input at VCM2 + vcm plus and minus half the
  differential vtr, each side through OTA2's estimated 1 kohm, held for the whole run; trtol 1.
- For each comparator and common mode, two runs check that it decides 0 at 120 mV below its taps and
  1 at 120 mV above, then a bisection of 14 runs (two strobes each, the second decides) finds the
  trip within 240 mV / 2^14 = 15 uV. A trip outside +-120 mV of the taps or a run that stops short
  (after three tries) stops the bench (exit 1).
- Prints trip_cN_cmM_mv (N = 5, 6, 7; M = 0, 20, 40): comparator N's trip point minus its taps'
  differential (tap N minus tap 7-N, read just before the strobe), with the bus's common mode M mV
  above VCM2, the taps' centre; and taps_cN_mv. Comparators 2, 1, 0 mirror 5, 6, 7.

### plots (no row)

The datasheet's model plots: `make plots` runs `signoff sim signoff/classd.toml plots --corner
typical --out build/plots` and copies the PNGs into doc/. model/plots.py runs the block runs at the
corner, then the model with their parameters, as model_thdn runs it, and writes:

- model_spectrum.png: the load's spectrum at 1 kHz, -6 dBFS, 8 periods after 1 ms, one mean a sample
  (4 MHz), the .noise estimate added in band (seed 1), with meas/thdn.py's 4-term Blackman-Harris
  window; THD+N as meas/thdn.py reads it. The fundamental's bin must read the fundamental's rms
  within 0.01 dB.
- model_thdn_level.png: THD+N against the input level, -60 to 0 dBFS in 6 dB steps (the level's peak
  1.0 V x 2^(dBFS/6), so that -6 dBFS is the thdn row's 0.5 V), with and without the added noise.
- Prints the figures it plots at -6 dBFS (the harmonics, fund_rms_v, thd_db, noise_db, thdn_db) and
  a line for each level. A PNG of 60 kB or more is written again with 64 colours, and fails if still
  over.
- The loss split: `python3 model/plots.py --eff RUN_FOLDER [--out PNG] [--run TEXT]` (`make plots
  EFF=RUN_FOLDER`) reads the eff bench's figures from RUN_FOLDER/post.log and writes the bar chart
  (default doc/loss_split.png). The split must add up to the PVDD power within 0.01 mW and give
  eff_pct within 0.01 points.

### Scripts outside the benches

- model/loop_design.py (`make model` runs it with --search): the ideal sampled-data loop in numpy,
  integrated exactly between slot edges. It prints the values in use (those of
  spice/loop_filter.spice and rtl/pwm_gen.sv) and, at RC x0.76, nominal and x1.27, the linearised
  loop's gain at 20 kHz, NTF out-of-band gain and poles, the sampled X2 ripple, the idle and -6 dBFS
  code ranges with the X1 and X2 peaks, X1's carrier ripple, the ideal loop's THD+N at 1 kHz, -6
  dBFS on the bridge waveform (8 and 16 periods; finding Q) and its DC gain errors, then which
  targets are met; a few seconds. --previous gives the same figures for the loop before the
  resonator; --search adds the linear search; --thdn-search (THD+N over c1, c2 and strobe, 2
  processes, 5 to 15 minutes) and --resonator-search (with a resonator, 2 processes, 3 to 5
  minutes).
- model/first_run.py (`make model-first-run`; `python3 model/first_run.py [--bin
  build/model/Vtb_model] [--work build/model/first_run]`): the model against the ideal loop, then at
  plausible typical values, one model run at a time; its five sections are in its functions'
  docstrings.
- model/spread_check.py (`python3 model/spread_check.py PARAMS [-j 2]`, PARAMS a model parameter
  file such as a model bench's model.params; build/model/Vtb_model from make): the model over
  crossed spreads (design review, row Q), every combination of RC (C1 and C2 scaled), PVDD
  (thresholds scaled with it, as the ladder's), the outer comparators' offsets (moved inward by 0 or
  30 mV, which brings codes 0 and 8 nearer) and the resonator's resistance (x0.85 to x1.15): the
  code range and THD+N of 1 kHz at -6 dBFS over 16 periods, and the code range of 20 kHz at -6 dBFS.
  No noise is added: the code range and the loop's own THD+N.
- meas/decisions.py (`python3 -m meas.decisions RECORD [START_US]`): a diagnosis, not a bench
  figure. It tells a simulator setting that lets the comparators' latches resolve the wrong way (a
  time step too coarse for the regeneration) from the circuit's own trip-point errors
  (notes/channel-sim-speed.md). RECORD is a wrdata file with columns clkc, bp, bn, t0..t7, dq0..dq7.
  At each rising strobe edge (CLKC at half its peak) comparator i sees BP - BN against Ti - T(7-i),
  both read 0.5 ns before the edge (clear of the kickback); its decision is DQi read 14 ns after the
  edge, as meas/dcgain.py reads the codes; a decision is wrong by m volts when the input lies m
  beyond the threshold on the other side. It prints the count of decisions wrong by 10-25, 25-50,
  50-100 and over 100 mV after START_US (default 4), and by comparator; then the bus's common mode
  minus the taps' (their mean, VCM2 by the ladder's symmetry) at the same instants, its mean, least
  and greatest value in mV. The dual-difference comparators trip at their taps only while the two
  are equal (notes/quant-in-channel-decisions.md: 40 mV at slow moved the trips of comparators 5 and
  6 by 26 %).

## Not met

What signoff/pending lists, in plain words:

- THD+N of -90 dB (the stretch row thdn_stretch, which gates nothing): -89.54 / -87.78 / -90.40 dB
  at typical / slow / fast on the model (run 10; -87.8 / -86.9 / -87.8 in runs 7 and 8, before INT1's
  noise cut), so met at fast only. Without the .noise estimate (13.37 / 12.25 / 13.93 uVrms) the model
  reads -90.69 / -88.67 / -90.79 dB: at slow the loop's own residue is the limit. Four recorded
  attempts: the coefficients and strobe phase (the ideal loop's best -87.8 dB at the worst RC
  spread), the resonator (-90.3 dB), its neighbours (-88.4 to -90.8 dB), INT1's noise cut (24 to
  13 uVrms); the third-order mode is the way to it (notes/loop-thdn-headroom.md,
  notes/loop-resonator-build.md, notes/loop-resonator-proposal.md, notes/ota-n-first-cut.md).
- X1's swing at the fast corner: 0.42 V differential in the dcgain bench and 0.48 / 0.50 V in
  model_gain's transistor runs (run 10; 0.50 V in dcgain in runs 6 to 8) against the architecture's
  +-0.35 V budget; the carrier ripple alone is 0.335 V at RC x0.76 on the ideal model, about 0.366 V
  scaled to PVDD 3.6 V. OTA1's gain at +-0.45 V a side is 65.9 dB there (stb, run 10), above the 60 dB
  it needs. R12 30 k with C1 36 pF would give 0.251 V of ripple but needs 118 pF of MIM
  (notes/loop-resonator-proposal.md); no attempt was built.
- The model's agreement on a tone on the shipped circuit: `make compare` there gives 0 mismatches at
  typical and fast (the typical +0.5 V code share 0.099 apart against the bench's 0.10), but `make
  tone` was run on run 7's circuit only (doc/tone.md) and not yet on the shipped one.
- OTA1's bandwidth: gm1/(2 pi Cc) about 27 MHz against the architecture's 50 MHz (the ota cell it
  replaced: about 60 MHz); in place, the pole that gives the model's INT1 the transistors' lag is
  19.2 / 19.3 MHz at typical / fast (40.9 MHz for the ota cell). The NMOS-input cell's PMOS second
  stage needs 240 um2 of gate on the first stage's output, and the phase margin at fast (66 deg)
  holds only with Cc 7.7 pF; Cc 4.4 and 6.6 pF gave 20 to 49 deg at fast (notes/ota-n-first-cut.md).
  The model carries the lower bandwidth into the THD+N rows.

Architecture targets not met beside these, printed by model/loop_design.py: the DS-PWM ripple
sampled at the strobe, 0.38 / 0.25 LSB at RC x0.76 / nominal against 1/4 LSB; -6 dBFS codes within
1..7 at the crossed spreads (above). Against the architecture's CI budget (README.md, Bench times):
run 10 took 36.8 min and about 320 process-minutes against the architecture's whole run near 35 min
and 270 process-minutes, and the whole-channel transient ran 1.7 us of circuit time a minute against
its 2.

Not in this IP yet: a clock-loss detector that forces both bridge nodes low; a third-order loop
without the outer quantizer levels; feedback taken after the LC filter.
