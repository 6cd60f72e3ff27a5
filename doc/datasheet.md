# squarewave-driver datasheet

The figures come from run 7 (see Results) unless they name another run. Every figure names the run
that made it and whether it comes from the model, the schematic or the extracted layout. Nothing
here was measured on silicon.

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
                  +--Rcm1-- AVSS      +--Rff--- VINP/VINN  ladder      taken    reversed                   (off-chip filter, 150 kHz)
                  +--Rres-- X2N/X2P   +--Rcm2-- AVSS                   at slot 0)
                    (resonator, 8 Mohm T)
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
| VINP, VINN | analog input | differential up to 1.0 V peak (full scale); common mode 0.9 V | a source of 50 ohm or less a side. Each pin sees Rin (20 k) and Rff (60 k) to the integrators' summing nodes, about 15 k; the 50 ohm source costs 0.33 % of gain. Whole-channel runs used 0.9 V common mode only; the summing nodes stay at 0.45 to 0.55 V for 0.8 to 1.0 V (stb bench's circuit, schematic, every corner) |
| CLK | logic input, DVDD | 32 MHz, 0 to DVDD | 50 % duty; the benches drive it through 50 ohm and a kit clock buffer with 1 ns edges. It is received by a kit clkbuf_4. There is no clock-loss detector yet: if the clock stops with EN high, the bridge holds its last state and PVDD can stand across the speaker. Hold EN low whenever the clock may stop |
| EN | logic input, DVDD | 0 or DVDD | low: both bridge nodes at PVSS (cleared asynchronously, with or without a clock) and the integrators held in reset. High: the logic synchronises the edge, opens the resets at a sample boundary and starts switching one sample later (0.54 us after EN in the enable record) |
| IBIAS | current input | 10 uA into the pin | a current source from AVDD. The pin is the drain and gate of an NMOS diode to AVSS; two 1:1 copies bias the OTAs |
| AVDD | supply | 1.62 to 1.98 V | the OTAs, the comparators, the bias and VCM1 |
| DVDD | supply | 1.62 to 1.98 V | the PWM logic, the kit cells at its boundary, the level shifters' input side |
| AVSS | ground | 0 V | ground of AVDD and DVDD (the kit cells' ground is AVSS) and the ladder's bottom |
| PVDD | supply | 3.0 to 3.6 V | the half bridges, the level shifters' output side and the quantizer ladder (59 uA at 3.3 V). The benches feed it through 50 mOhm and 1 nH from 1 uF of board decoupling (20 mOhm ESR); on chip each half bridge has 13 pF behind 15 ohm |
| PVSS | ground | 0 V | ground of the bridge, through 50 mOhm and 1 nH in the benches, joined to AVSS off chip |
| OUTP, OUTN | outputs | 0 to PVDD, antiphase, 2 MHz carrier | each to a 22 uH inductor of the filter. At each edge a node goes up to 0.87 to 0.99 V above PVDD and 0.67 to 0.72 V below PVSS for 1.5 to 2 ns while a body diode carries the inductor current (pulse bench, typical, extracted bridge, run 7); up to 1.08 V at slow |

Enable and power-up. Keep EN low until AVDD, DVDD and PVDD are up and the OTAs are biased: the
OTA's output common mode comes within 10 mV of VCM 1.9 to 2.2 us after a 0.5 us supply ramp (the
OTA alone, schematic, notes/avdd-idle-budget.md), so hold EN low 2.5 us or more; the benches ramp
the supplies in 0.5 us and raise EN at 2 us. The supplies may come up in either order
with EN low: PVDD first or last, at slow and fast, under 1 nV appears across the bridge
(`signoff sim signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0`, extracted bridge,
other blocks schematic; doc/powerup.md). After power-up EN serves as the shutdown. Lowering it
with a signal present clears both bridge nodes at once; from its 1.41 V peak the load falls by
1494 mV through the filter's own ring-down, which undershoots 0 V by about 6 %. Raising it again
brings the load to the signal in about 2 us with 134 mV of overshoot, about 10 % of the signal
(168 mV, about 12 %, on the final circuit: the same bench on the tree of 72bee34)
(`signoff sim signoff/classd.toml enable --corner typical`, extracted bridge, other blocks
schematic; doc/powerup.md). EN toggled at zero input was not run. The power-up records were made
before the OTA's power cut and the resonator, and were not run again; the enable record was.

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
on the final OTA and loop at these six and two more (fast at AVDD 1.62 V, slow at 1.98 V): OTA phase
margins 63.2 deg or more, CMFB margins 61.9 deg or more (schematic, doc/crossings.md). The
whole-channel benches and the mismatch samples were not run at the crossings. On the model
(model/spread_check.py, typical's block runs with C x0.76 to x1.27, PVDD 3.0 to 3.6 V, the outer
comparators 30 mV inward and the resonator x0.85 to x1.15) THD+N stays at -87.4 dB or better
without the noise, but 14 of the 54 points reach code 0 or 8 at -6 dBFS, all at C x0.76
(notes/loop-resonator-build.md).

## Levels

- Gain: the bridge's mean differential voltage OUTP - OUTN follows 3 x (VINP - VINN), set by
  Rfb1/Rin = 3.
- -6 dBFS is 0.5 V peak differential in. It gives 1.5 V peak at the bridge and 1.41 V peak at the
  load: the two inductors' 1.04 ohm each (2.08 ohm) sit outside the loop, so the load sees
  32/34.08 of the bridge (design-review finding M). The dcgain bench's corrected bridge mean at
  +0.5 V in is 1.493 V (-0.48 %, run 7, extracted bridge); the model reads 0.9913 Vrms, 1.402 V
  peak, at the load at -6 dBFS (model_thdn, typical, run 7).
- Full scale is 1.0 V peak differential in: 3.0 V peak at the bridge, 100 % modulation at PVDD
  3.0 V, 91 % at 3.3 V. At the load that is 2.82 V peak, about 124 mW of sine into 32 ohm (from
  the gain; the model reads 1.985 Vrms at 0 dBFS, typical, 123 mW).
- The efficiency figure is taken at 0.635 V DC in, which gives 1.79 V and 100 mW in the load.

## Results

One row per locked row, at the typical, slow and fast corners, from **run 7**: `bash .ci/run` on a
clean clone of commit 182a499 with an empty HOME, 2026-12-21, 23.0 min in all on 8 cores. Inside it
`signoff run signoff/classd.toml` and `signoff run signoff/power_stage.toml` both ended **SIGNOFF
PASS**. The whole-channel benches (dcgain, idle, eff, model_gain's transistor runs) and the pulse and
stage benches simulate the **extracted** half bridge; every other block in them is its **schematic**
with estimated wire loads; stb, noise and quant are schematic throughout. The model rows run the
real-number model with parameters from block runs at the row's corner: the unit resistor and MIM,
both OTAs and the comparators on their schematics, the half bridges extracted, the .noise estimate.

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

The mismatch rows run at typical alone; the other rows with one corner are bound at that corner.
The four planted faults were caught in run 7: odd_slot0 by logic_bench (67,013 failed checks),
small_input_pair by thdn (-75.9 to -75.4 dB), swapped_taps by no_bubbles (49 at every corner), the
layout fault by LVS.

Other figures of run 7 (typical / slow / fast where three are given):
- Loop on transistors (dcgain): codes 1..7 at both polarities; X1 peak 0.34 / 0.27 / 0.50 V and X2
  peak 0.39 / 0.34 / 0.43 V differential. At idle (typical) code 4 throughout, X1 0.28 V, X2 0.12 V.
  The resonator's share of the gain error is about -0.11 % (0.5/PVDD of Rfb1/Rres).
- The model (model_thdn): THD -92.2 / -93.3 / -89.8 dB, in-band noise -87.7 / -86.1 / -90.1 dB, the
  largest harmonic h9 at fast, -94.0 dBc; the .noise estimate added, 23.96 / 21.77 / 25.22 uVrms;
  without it THD+N -89.5 / -88.8 / -90.4 dB; codes 1..7; X1 peak 0.39 / 0.29 / 0.54 V.
- model_gain's own gains at +0.5 V: transistors -0.42 / -0.48 / -0.53 %, model -0.45 / -0.57 / -0.20 %;
  at -0.5 V -0.42 / -0.44 / -0.47 % and -0.57 / -0.50 / -0.38 %.
- Switch on-resistance with the drawn metal: PMOS 0.66 / 0.63 / 0.67 ohm, NMOS 0.695 / 0.62 /
  0.75 ohm (pulse bench devices plus the strap figures of layout/half_bridge.tcl; only capacitance
  is extracted).
- Dead time, largest: 1.98 / 2.17 / 1.85 ns. Body-diode charge at an edge, largest: 40.5 / 41.7 /
  38.6 pC. The chip's rail deviation 0.34 / 0.30 / 0.38 V.
- Efficiency at typical: 98.6 mW in the load; losses: bridge and supply path 7.4 mW, inductor
  resistance 6.5 mW; the filter's change of stored energy, 3.4 mW, comes off the PVDD power.
- Idle power splits into AVDD 1.91 mW (the two OTAs, about 0.52 mA each), DVDD 0.01 mW and PVDD
  1.88 mW (gate charge, the ladder's 0.2 mW, the level shifters). The DVDD figure counts only the
  kit cells at the logic's boundary: the PWM logic runs as RTL through d_cosim, and its own power
  is not in it.
- The logic's flow: worst setup +0.194 ns at slow, worst hold +0.167 ns at fast (en's synchroniser);
  the die 56 x 56 um.
- Area of a half bridge: 90.38 x 329.93 um, 0.0298 mm2 (`make`, the drawn core).

The model against the transistors (`make compare`, typical, on the tree of 6b57302, before the
resonator): code shares within 0.03 at idle and at +0.5 V, X1 peaks 0.212 / 0.254 V and 0.374 /
0.395 V, X2 peaks 0.122 / 0.131 V and 0.438 / 0.437 V (model / transistors). On the final circuit
(`make compare` on the tree of 72bee34, run 7's circuit): X1 peaks 0.236 / 0.279 V and 0.429 / 0.447 V, X2 0.107 / 0.117 V and 0.426 / 0.405 V,
idle code 4 on both, but at +0.5 V code 6 took 0.603 of the samples on the model against 0.712 on
the transistors, one mismatch over the 0.10 limit. Its causes (notes/compare-final-code-share.md):
the model's quantizer bus lag (10.4 ns against the 6.55 ns the bus shows behind X2), its decision
instant (1.0 ns against 0.70 ns), OTA1's pole (22.2 MHz, open loop into a grounded capacitor, against
40.9 MHz for INT1's lag in place), and a window that starts inside the start-up, where the
73-sample figures depend on the integrators' state at the reset's release. Since 510a8c6 the model
takes the three from block runs at its corner (model/qbus.sp, model/qcmp.sp, model/intlag.sp); the
model rows' figures above are from run 7, before that change. `make compare` on 510a8c6 (schematic,
extracted bridge): 0 mismatches at typical (+0.5 V code 6 0.630 / 0.712, X1 0.439 / 0.447 V, X2
0.421 / 0.405 V; idle X1 0.244 / 0.279 V) and at fast (+0.5 V code 6 0.589 / 0.493, X1 0.448 / 0.586 V,
X2 0.445 / 0.451 V; idle X1 0.420 / 0.475 V), model / transistors. The model's X1 has no spike at the
bridge edges, so its X1 peaks read low (notes/model-x1-edge-spike.md).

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
  codes 0 or 8 was 18,254 samples (4.6 ms), under half the detector's 40000 (model, the logic
  bench's case fullscale, model/params/typical_plausible.txt with the loop filter's nominal values,
  thresholds scaled to 3.0 V; run 7). The run length was chosen on the model before the resonator,
  whose longest run was 18,911 samples.
- A 2x overload (2.0 V DC in, twice full scale) held for 25 ms fired it twice. The codes were back
  within 1..7 4.56 us after the overload ended (model, the logic bench's case run, the same
  parameters at 3.3 V; run 7).

## Plots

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

### OTA (spice/ota.spice, one cell for OTA1 and OTA2)

Fully differential two-stage Miller OTA: a low-threshold PMOS input pair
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
  fitted on a 60 us whole-channel run at typical, notes/compare-final-code-share.md): a first-order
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
- Summing-node common mode (findings C and D): the OTA's input pair is LVT, |Vgs| 0.70 V at tt and
  0.83 V at ss, -40 C, so at AVDD 1.62 V its tail keeps 0.24 V with inputs at 0.55 V; both summing
  nodes are held near 0.5 V by Rcm from each summing node to AVSS, by KCL with the OTA inputs
  drawing nothing: Rcm = Vsum / sum((Vsource - Vsum)/R), at input CM 0.9 V, bridge CM 1.65 V, X1 and
  X2 CM 0.9 V (Rcm1 about 12.6 k with the T's 1 uA, Rcm2 21.7 k). OTA1's noise gain is
  1 + Rfb1/(Rin || Rcm1), about 8.8. Input CM 0.8..1.0 V and PVDD 3.0..3.6 V keep both summing nodes
  within 0.45..0.55 V (stb bench at those crossings, before the resonator: INT1 0.448..0.551 V, INT2
  0.449..0.550 V); unpowered (AVDD 0, inputs 1.0 V, bridge nodes at 3.6 V) INT1 sits at 0.66..0.76 V
  and INT2 at 0.50..0.51 V, below 1 V (a deck at tt, -40..85 C).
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

## Not met

What signoff/pending lists, in plain words:

- THD+N of -90 dB (the stretch row thdn_stretch, which gates nothing): -87.8 / -86.9 / -87.8 dB at
  typical / slow / fast on the model (run 7). Without the .noise estimate the model reads -89.5 /
  -88.8 / -90.4 dB; the noise alone (22 to 25 uVrms) is -93 dB. Three recorded attempts: the
  coefficients and strobe phase (the ideal loop's best -87.8 dB at the worst RC spread), the
  resonator (-90.3 dB), its neighbours (-88.4 to -90.8 dB); a third-order loop or less thermal noise
  would be needed (notes/loop-thdn-headroom.md, notes/loop-resonator-build.md).
- X1's swing at the fast corner: 0.50 V differential in the dcgain bench (run 7) against the
  architecture's +-0.35 V budget; the carrier ripple alone is 0.335 V at RC x0.76 on the ideal
  model. OTA1's gain at +-0.45 V a side is 69.0 dB there (stb), above the 60 dB it needs. More C1
  would cut it but breaks the MIM area total; no attempt was built.
- The merged extraction of the half bridge against Magic's unmerged netlist on the whole stage
  bench: not done. The unmerged netlist (3,150 devices a half bridge, four in the deck) did not
  finish in three tries: 120 minutes, a run stopped after 45 minutes, and 265 minutes on one
  thread, against 101 s merged. Only the bench's on-resistance operating point was compared: equal
  to seven digits.

Architecture targets not met beside these, printed by model/loop_design.py: the DS-PWM ripple
sampled at the strobe, 0.38 / 0.25 LSB at RC x0.76 / nominal against 1/4 LSB; -6 dBFS codes within
1..7 at the crossed spreads (above). The model benches took about 45 process-minutes in run 7
against the architecture's 35.

Not in this IP yet: a clock-loss detector that forces both bridge nodes low; a third-order loop
without the outer quantizer levels; feedback taken after the LC filter.
