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
areas and wire loads), as they stood before the half bridge was drawn; since then the classd benches
simulate the drawn half bridge's merged extraction (section "The drawn half bridge", with the pulse
bench's figures at slow on it; the whole-channel benches have not been rerun on it). They come from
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
| comparator_offset (+-30 mV, 20 samples) | offset_mv | -5.2..+5.5 nominal; -19.1..+25.4 over the 20 mismatch samples (sigma 7.0) | -3.7..+3.5 | -8.4..+6.1 | yes |
| no_bubbles, no_bubbles_mismatch (0) | bubbles | 0; 0 in all 20 samples | 0 | 0 | yes |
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
  The bridge nodes ring by about 1 V at each edge (docs/wave.png); the g5v0d10v5 devices bear it.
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
- The bridge's 1.5 V at -6 dBFS is 1.41 V at the load (32/34.08): docs/wave.png shows 1.41 V.

## The drawn half bridge

layout/half_bridge.tcl draws the half_bridge cell in Magic from the kit's device generators, with its
straps placed by coordinates (`make`: build/layout/half_bridge.gds); layout/extract.tcl extracts it
flat with capacitance (one device a finger, 3,150 devices) and layout/merge.py merges the parallel
fingers (27 devices, junction areas summed; tests/test_merge.py). doc/half_bridge_layout.png shows it
(`make layout-png`). From the top: the PMOS switch (25 rows of 4 x 22 unit fingers 5/0.5 um, an n+ ring
on PVDD and a p+ ring on PVSS), the drivers band (input buffer, non-overlap logic, pre-drivers and
final drivers), the NMOS switch (10 rows of 16 + 18 + 18 + 16 fingers, a p+ ring on PVSS and an n-well
ring on PVDD) and the decap (112 units 10/10 um). Tap columns split each array into segments of at
most 22 fingers, as the kit's latch-up rules want a tap within 15 um of every diffusion.

- Size: 90.38 x 411.88 um, 0.0372 mm2 against the architecture's 0.03 mm2 (24 % over; the decap's
  strip of the cell, ring included, is about 0.0156 mm2 and the PMOS array's about 0.0133).
- `signoff run signoff/power_stage.toml` at commit 28514a9: SIGNOFF PASS in 6.4 min. DRC: no
  violation in the kit's KLayout deck or Magic's full rules. LVS: 27 devices and 4 ports match. The
  merged netlist holds 11.46 pF of wiring, all that Magic finds. The layout fault
  (tests/faults/pmos_ring_on_pvdd.patch, the PMOS array's outer p+ ring tied to PVDD) is caught by
  lvs: "the ports PVDD and PVSS are shorted (that net is the substrate's)".
- Straps, from sheet resistance and squares (extraction is capacitance only; figures beside each
  strap in the script): output path PMOS 28.8 mOhm with PVDD from one edge, 17.6 from both; NMOS 76.6
  from one edge, 50.8 from both, so PVSS and PVDD are pinned at both edges (notes/layout-nmos-path-resistance.md).
  Gate distribution: bars 3 ps (PMOS) and 2 ps (NMOS), buses 9 and 1.3 ps, gp and gn tracks 6 and 4 ps.
- Ron on the extracted core (`signoff sim signoff/power_stage.toml stage --corner typical` and
  `--corner slow`; the devices alone, as only capacitance is extracted): PMOS 0.643 / 0.609 ohm, NMOS
  0.644 / 0.570 ohm at typical / slow; with the metal above (rails from both edges) PMOS 0.660 /
  0.627 ohm, NMOS 0.695 / 0.621 ohm, under the 0.7 ohm typical target. At typical the stage bench also
  printed peak_pct 107.61 and 128.62, dead_ns 1.597, dead_max_ns 3.359, pvdd_idle_mw 1.376.
- Pulse bench at slow on the extracted core (`signoff sim signoff/classd.toml pulse --corner slow`,
  3.6 min): peak_pct 109.30 (OUTP) and 135.29 (OUTN), dead_ns 1.719, dead_max_ns 3.900, pw_p_ns
  34.26, pw_n_ns 30.17, ls_skew_ns -0.131, pvdd_idle_mw 1.057. The dead time's PMOS turn-on edge
  (3.6 to 3.9 ns) is beyond the 1 to 3 ns target (notes/layout-dead-time.md; on signoff/pending).
- Merged against Magic's unmerged netlist, stage bench at slow (`signoff sim signoff/power_stage.toml
  stage --corner slow`, and with `-D netlist=fingers` for the unmerged one): the merged core ran in
  181 to 236 s (peak_pct 109.30 and 135.32, dead_ns 1.720, ron 0.609 and 0.570 ohm). The unmerged one
  (3,150 devices a half bridge, four in the deck) gave no figure: it did not finish in 120 min
  (signoff's time-out, 7,304 s), and a second run given 600 min was stopped unfinished after 45 min of
  ngspice. The bench's Ron part alone (its two held-on half bridges at slow, an operating point, run
  by hand with the same models and netlists) took 871 s unmerged against 0.39 s merged and gave the
  same Ron to seven digits, 0.6094844 and 0.5698704 ohm: the merge keeps the circuit (same devices,
  summed junction areas, every capacitor) and makes the bench usable at all.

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
    make wave     # runs the channel at typical (the dcgain bench) and writes docs/wave.png
    make test     # the README's test command: tests of the measurement code, then signoff run
                  # on signoff/classd.toml and signoff/power_stage.toml

`make model` prints the sampled-data loop design (model/loop_design.py --search). `.ci/run` installs
what the run uses and calls `make test`.

![bridge nodes and load at typical](docs/wave.png)

docs/wave.png is generated by meas/wave.py (`make wave`); the one committed was made from run 1's
dcgain record at typical, +0.5 V input (schematic; run 2's record is the same).

## Bench times

Wall time of each bench at typical in run 2 (the whole run on 8 cores, about twelve ngspice runs at
once, each on one thread): dcgain 26.3 min (its two polarities side by side, 18 us of circuit time
each), idle 24.4 min (16 us), eff 23.7 min (15 us), pulse 4.1 min, quant 2.6 min (a mismatch sample
2.4 min), stb 6 s, noise 2 s. The whole `.ci/run` took 28.0 min. The architecture's aims of 6 min for a
30 us whole-channel transient and one minute a mismatch sample are not met: a whole-channel run
advances about 1 us of circuit time a minute on a loaded core (about 350 BSIM4 devices, some 16,000
Newton iterations per us, most of them at the 32 MHz clock's edges through the kit's buffers).
Since the half bridge is drawn, on its merged extraction: pulse at slow 3.6 min, stage at slow 3.0 to
3.9 min, `signoff run signoff/power_stage.toml` 6.4 min in all (DRC, LVS, the stage row and the
layout fault), each beside other designers' runs.

## Layout of the tree

    spice/     one block a file: ota, comparator, level_shifter, half_bridge (leaf cells) and the parents
               loop_filter, quantizer, classd (the top), hand-written with the reasons for sizes beside devices
    rtl/       pwm_gen.sv, the PWM logic, and pwm_cosim.v, its one-vector wrapper for d_cosim
    benches/   the benches of signoff/classd.toml: plain ngspice decks (and dcgain.py, which runs the
               dcgain deck at both polarities side by side)
    meas/      the benches' measurement code (numpy), with tests in tests/
    model/     loop_design.py, the sampled-data design of the loop
    layout/    half_bridge.tcl (the drawn half bridge, Magic Tcl), extract.tcl, merge.py, plot.py
    signoff/   classd.toml, power_stage.toml (the drawn half bridge, kind analog), the copies of the
               locked limits, pending
    notes/     one note per design failure met: symptom, run, cause, fix, run after
    docs/      review.md (the design review's findings and what shows each handled), plots
    doc/       half_bridge_layout.png
