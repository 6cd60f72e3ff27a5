# Merged extraction against Magic's fingers

The architecture (section The drawn core, Extraction) asks that the merged netlist of the drawn
half bridge (layout/merge.py: 27 devices, junction areas and perimeters summed, every extracted
capacitor kept) be compared once with Magic's unmerged one (one device a gate finger). The whole
stage bench never finished unmerged (README, The drawn half bridge), so the comparison was made on
a short deck of one half bridge, benches/edge.sp, run on both netlists at the slow corner. All
figures below come from ngspice on the extracted layout (level shifter and kit cells as in the
pulse bench: the level shifter's schematic, the kit cells as Magic extracts them for signoff).

## The deck

benches/edge.sp is one leg of benches/pulse.sp: bench pattern (0 to vdd, 1 ns edges, 50 ohm), kit
buffer, kit buffer and inverter, level_shifter, half_bridge; the same board, decoupling and bond
wires; the leg's filter (22 uH with 1.04 ohm, 25.6 nF across 32 ohm). The pattern is low for 20 ns,
high for one slot (31.25 ns) and low to the end at 100 ns; `tran 50p 100n` as the pulse bench's
step. The load's far end is held by a bench source, so the inductor current is set at the operating
point and changes by under 10 % in the run:

- far_sign = 1 (the deck's default): the far end at +PVDD, as the other leg's filter output at full
  scale. About PVDD / 33 ohm (89 mA at slow) flows from the load into the node. Rising edge
  diode-held: the NMOS turns off, the current lifts the node onto the PMOS body diode (1.1 V over
  PVDD) until the PMOS turns on. Falling edge hard: the PMOS turns off, the node stays on the PMOS
  body diode, and the NMOS pulls it down against the current.
- far_sign = -1 (the mirror, `--at far_sign=-1`): the far end at -PVDD, 89 mA out of the node.
  Rising edge hard (the node held on the NMOS body diode, 0.85 V under PVSS, until the PMOS pulls it
  up), falling edge diode-held (the node falls onto the NMOS body diode). This case puts the NMOS
  array's merged junctions in forward conduction, which the first case does not.

meas/edge.py prints the figures with meas/pulse.py's functions (tests/test_edge.py):
dead_rise_ns, dead_fall_ns (the gate drive of the switch turning off below 10 % of PVDD to the
other's above it), held_pct (the highest 5 ns running minimum while high, % of the PVDD setting),
over_/under_ rise/fall _v (the node beyond the chip's PVDD and PVSS, from the pattern's rise to its
fall and from its fall to the end), diode_rise_pc, diode_fall_pc (meas/pulse.py's body-diode charge,
summed over each edge's span) and the inductor current at each pattern edge. meas/merge_compare.py
(tests/test_merge_compare.py) sets two runs side by side: the figures with the difference in %,
each waveform's largest difference on a common 5 ps grid, ngspice's own times and counts.

## Commands and tree

Commit 0053b03, clean tree; build/layout from `make` on the same drawing (layout/ unchanged since
f361712): build/layout/half_bridge_fingers.spice, 3,087 devices, 1 resistor, 90 capacitors;
build/layout/half_bridge_merged.spice, 27 devices. Slow corner: ss, vdd 1.62 V, PVDD 3.0 V,
-40 C, res and cap high, models from signoff. One thread a run, beside other designers' work.

    signoff sim signoff/power_stage.toml edge --corner slow -j 1 --out build/edge/merged
    signoff sim signoff/power_stage.toml edge --corner slow -D netlist=fingers -j 1 --out build/edge/fingers
    signoff sim signoff/power_stage.toml edge --corner slow --at far_sign=-1 -j 1 --out build/edge/merged_mirror
    signoff sim signoff/power_stage.toml edge --corner slow --at far_sign=-1 -D netlist=fingers -j 1 --out build/edge/fingers_mirror
    python3 -m meas.merge_compare build/edge/merged/spec/edge/slow build/edge/fingers/spec/edge/slow
    python3 -m meas.merge_compare build/edge/merged_mirror/spec/edge/slow_far_sign_-1.0 build/edge/fingers_mirror/spec/edge/slow_far_sign_-1.0

The time-out chosen before the unmerged runs: 90 minutes (the bench's `minutes = 90`). Both
unmerged runs finished in their first try. The same four runs, made before on the same circuit
(commit 5ec672c, and the mirror on 0053b03's deck before its commit), gave the same figures to
every printed digit.

## Figures, far_sign = 1 (rising edge diode-held, falling edge hard)

| figure | merged | fingers | difference % |
|---|---|---|---|
| dead_rise_ns | 1.74871 | 1.74871 | 0 |
| dead_fall_ns | 1.82187 | 1.82187 | 0 |
| held_pct | 102.045 | 102.045 | 0 |
| over_rise_v | 1.11479 | 1.11479 | 0 |
| under_rise_v | -0.0489985 | -0.0489986 | -0.0002 |
| diode_rise_pc | 162.997 | 162.997 | 0 |
| over_fall_v | 1.09874 | 1.09874 | 0 |
| under_fall_v | -0.0477264 | -0.0477264 | 0 |
| diode_fall_pc | 256.551 | 256.551 | 0 |
| il_rise_ma | -89.1304 | -89.1304 | 0 |
| il_fall_ma | -85.1535 | -85.1535 | 0 |

0 means equal in the six digits printed. Largest waveform differences: OUT 19 uV (at 23.6 ns, the
rising edge), gp 13 uV, gn 8.5 uV, the chip's rails 6 uV, the inductor current 0.2 nA. Both runs
took the same 2,050 time points at the same times (within 1e-14 s).

## Figures, far_sign = -1 (rising edge hard, falling edge diode-held)

| figure | merged | fingers | difference % |
|---|---|---|---|
| dead_rise_ns | 1.84747 | 1.84747 | 0 |
| dead_fall_ns | 1.53115 | 1.53125 | +0.0065 |
| held_pct | 97.9456 | 97.9456 | 0 |
| over_rise_v | -0.0547275 | -0.0547275 | 0 |
| under_rise_v | 0.853604 | 0.853604 | 0 |
| diode_rise_pc | 275.963 | 275.963 | 0 |
| over_fall_v | -0.0510453 | -0.0510464 | -0.0022 |
| under_fall_v | 0.860365 | 0.860355 | -0.0012 |
| diode_fall_pc | 180.762 | 181.038 | +0.15 |
| il_rise_ma | 89.1594 | 89.1594 | 0 |
| il_fall_ma | 92.4939 | 92.4939 | 0 |

Largest waveform differences: OUT 0.59 mV (57.3 ns, the falling edge), gn 0.49 mV, gp and the rails
0.3 mV, the inductor current 4.5 nA. The time points differ from the third step on: the unmerged
run cut its first step after the operating point (1.125 ps against 2 ps) and took 488 points in the
first 20 ns, where nothing switches, against 407 (steps down to 2e-18 s, OUT moving by 5 uV); from
20 ns on both take the same number of points in each window (654 to 52 ns, 970 to the end), at
times offset by that start. The 0.15 % of diode_fall_pc comes from those other time points: by hand,
meas/edge.py's edge_diode_charge on both records interpolated onto one 1 ps grid gives 178.731 pC
for each, equal in six digits (the estimate's trapezoids with a sample's weight at each end of
the span move it by about 1 % with the time points).

## Run times

| run | signoff sim wall | ngspice analysis | of it transient | time points | Newton iterations |
|---|---|---|---|---|---|
| merged, far_sign 1 | 110 s | 1.62 s | 1.61 s | 2,050 | 5,096 |
| fingers, far_sign 1 | 536 s | 411 s | 361 s | 2,050 | 5,106 |
| merged, far_sign -1 | 104 s | 1.64 s | 1.62 s | 2,041 | 5,170 |
| fingers, far_sign -1 | 891 s | 746 s | 682 s | 2,149 | 9,511 |

About 100 s of each wall time is signoff's own preparation (the kit cells' extraction and the
netlist); the rest beyond ngspice's analysis is ngspice reading and expanding the netlist (25 s
for the fingers). ngspice's figures are its `rusage` lines in each run.log. The mirror's unmerged
run took 4,400 more iterations in its first 20 ns (above).

## Why the unmerged netlist is slow (profile)

By hand, on signoff's run.sp of the far_sign 1 fingers run at 5ec672c (the same circuit) with
`rusage all`, one thread, a 90 min time-out: 423 s wall. The unmerged half bridge makes 15,629
circuit equations against 329 merged, five more a finger: each finger's BSIM4 instance has its
own internal nodes (the kit's model sets rbodymod = 1, a body network, and nrd = nrs = 0.14/w on
461 ohm/sq at slow), and ngspice grows to 1.8 GB against 59 MB.

- Operating point: 29 iterations, about 70 s, nearly all of it Sparse 1.3's reordering (61 s in an
  `op` run alone); 16 s more of reordering at the first transient point.
- Transient: 333 s for 5,106 iterations at 2,050 points, 65 ms an iteration: device load 145 s
  (28 ms), factor 120 s (24 ms), solve 36 s (7 ms), truncation 6 s. Merged: 0.3 ms an iteration.
- The time step sits at `tran`'s 50 ps step (tmax is the lesser of the step and a fiftieth of the
  run), so the points follow the circuit time: 2,050 for 100 ns. The stage bench's 4.4 us and four
  half bridges would take at least 88,000 points at four times the cost a point: about 17 hours of
  ngspice, an estimate from this profile, not a run. That fits its three unfinished tries
  (120 and 265 min, and 0.3 us not done in 30 min).
- KLU, tried on 5 ns of the same deck before the first edge (by hand, 60 min time-out): its factor
  was 2.7 ms an iteration against 24 ms and it did no costly reorder, but the run cut its steps over
  and over (692 points, 181 rejected, against 108 with none rejected) and took 769 s of wall against
  111 s with the default solver. No other option was tried: the default solver finished both
  unmerged runs in their first try.

Netlists, by hand with layout/merge.py's parse: for every group of the merged netlist, the count
of fingers and the sums of ad, as, pd and ps over them equal the unmerged netlist's (the decap's ps
5869.318 against 5869.3 written with %.6g, 3e-6); the 90 capacitors are the same one for one (total
10.84 pF) and the one resistor is the same.

## Reading

Every figure agrees within 2 %: the largest difference is 0.15 % (diode_fall_pc of the mirror,
from the other time points), and in the default case every figure is equal in six digits. This
is what the netlists say: the merge keeps each group's totals of junction area and perimeter and
every capacitor, and all fingers of a group share their four nets (capacitance-only extraction), so
m copies of the mean finger carry the same currents and charges as the fingers. No capacitor is
lost or kept twice, and no gate-strap RC is hidden, since neither netlist holds a resistance of the
straps (capacitance-only extraction; the straps' RC is stated in layout/half_bridge.tcl's comments
from sheet resistance). No note was needed.

Both edges of both current senses were run, so each array's body diode conducts forward in one
case (PMOS at far_sign 1, NMOS at -1) and each switch turns on hard in one. The whole stage bench
was not run unmerged; this deck stands in for it. Not run: the other corners.
