# Power-up and enable records (design-review findings H and I)

Recorded outside CI, on the whole channel: the drawn half bridge as its extracted netlist (the
merged one that make builds, the drawing with 49 decap units), every other block as transistors
(schematic, the OTA as changed in commit db74d4f), the PWM logic through d_cosim, the bench of
benches/channel.inc (package, board decoupling, LC filter, 32 ohm load); the tree of commit 23cef59,
run with the commands below and --out in a temporary folder (trtol 5 through xtrtol, as the other
channel decks). Two earlier records read the same: on the half bridge's schematic (commit 3eb4c88,
before the drawn core landed) and on the extracted core with the earlier OTA (commit e382b6c): under
1 nV across the bridge in every case, level-shifter peaks 0.43 to 1.00 V, EN steps -1486.6 / +1537.5
and -1481.8 / +1537.0 mV, +139.1 and +138.7 mV over.


## On the circuit after INT1's noise cut

The whole channel as it stands after INT1's noise cut (OTA1 the NMOS-input cell spice/ota_n.spice
with its CMFB injector at 6 x, no Rcm1; OTA2, the loop, quantizer, level shifters and PWM logic as in
run 7), the drawn half bridge as its merged extracted netlist, every other block its schematic; the
tree of commit 453e555, 2026-12-21, one thread a run, beside other work on the machine.

Supply sequencing, EN low (finding H; benches/powerup.sp, as below):

    signoff sim signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0 -j 2 --out build/rec/powerup

| corner | order | OUTP-OUTN peak | OUTP-OUTN mean | load peak | load mean | level-shifter output peak |
|---|---|---|---|---|---|---|
| slow | PVDD first | 4.83 nV | 2.4 pV | 5.1 pV | 2.3 pV | 0.94 V at 0.28 us (PVDD 1.63 V, DVDD 0) |
| slow | PVDD last | 0.31 nV | 0.4 pV | 1.0 pV | 0.2 pV | 0.67 V at 2.20 us (PVDD 1.13 V) |
| fast | PVDD first | 0.05 nV | 0.05 pV | 0.10 pV | 0.05 pV | 0.60 V at 0.16 us (PVDD 1.10 V, DVDD 0) |
| fast | PVDD last | 0.14 nV | 0.05 pV | 0.08 pV | 0.05 pV | 0.43 V at 2.12 us (PVDD 0.77 V) |

The peaks come from meas/powerup.py; the level-shifter times were read from the same records
(powerup.txt) by a short script. Met as before: the bridge nodes stay together in both orders at slow
and fast (under 5 nV across the bridge), and the level shifters' outputs rise only while PVDD is
below 1.7 V and end at 0 V. The slow, PVDD-first peak grew from 0.13 to 4.8 nV: still nothing a
speaker shows.

EN toggled at zero input (the pop; benches/enable.sp with its amplitude at 0): EN rises at 2 us,
falls at 12 us, rises again at 20 us; run to 30 us.

    signoff sim signoff/classd.toml enable --corner typical --at amp=0 --out build/rec/enable0

| figure (typical, zero input) | value |
|---|---|
| en_fall_step_mv, en_rise_step_mv: the load's largest move within 8 us of the edge | -36.5, +38.6 mV |
| pp_before_fall_mv: the load's peak-to-peak over the 2 us before EN falls | 68.5 mV |
| en_fall_mean_step_mv, en_rise_mean_step_mv: the same moves of the load's 500 ns running mean | -67.1, +17.0 mV |
| level_before_fall_mv, level_low_mv, level_end_mv: the load's mean over 5 us before the fall, before the second rise, at the end | +1.57, +0.52, +0.10 mV |

Reading: the raw steps hold the carrier's residue (69 mV peak-to-peak at the load at idle). The
loop idles at code 4 in every sample (the bridge's mean over each 500 ns carrier period is 0 within
10 mV, read from the run's vbr). When EN falls the carrier stops and the filter rings down at its
150 kHz corner, which the 500 ns mean still shows (-67 mV); it is out of band. What reaches the audio
band is the step of the load's mean level: +1.6 mV before the fall, +0.5 mV while EN is low, +0.1 mV
after the rise: about 1 mV at each edge.

A first run of the same record with OTA1's CMFB injector at 3 x (tree of 4daa216, its post step
from commit 59d3205) read -41.2 / +17.1 mV of mean steps and levels -1.5 / +1.5 / +0.1 mV, with the
loop idling in a pattern of one code up and one down every 2.5 us (a 400 kHz pattern); that OTA1's
output common mode was still settling when the resets opened (notes/ota-n-startup.md). The idle bench
of that tree read codes 3..5.

Enable with a -6 dBFS signal (finding I; benches/enable.sp as below), the same tree:

    signoff sim signoff/classd.toml enable --corner typical --out build/rec/enable6

en_fall_step_mv -1467.1, en_rise_step_mv +1532.6, en_rise_over_mv +134.1 (168.3 on run 7's circuit,
134.1 on the tree of 23cef59); the load's mean over 5 us before the fall 1419.8 mV, while EN is low
-40.5 mV (the filter's ring-down below 0), at the end 1412.7 mV. No wind-up: the load comes to the
signal after EN rises with 134 mV over it, the LC filter's own step overshoot and the first samples.
(With the injector at 3 x: -1492.6, +1523.1, +124.0 mV.)

## Supply sequencing, EN low (finding H), on the tree of 23cef59

benches/powerup.sp: input at 0 V differential, EN low for the whole 5 us run; pvfirst = 1 ramps PVDD
from 0 at 0 us and AVDD, DVDD and the bench's logic supply (clock and EN) at 2 us; pvfirst = 0 the
reverse; each ramp 0.5 us.

    signoff sim signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0 -j 4 --out build/rec/powerup

| corner | order | OUTP-OUTN peak | OUTP-OUTN mean | load peak | load mean | level-shifter output peak |
|---|---|---|---|---|---|---|
| slow | PVDD first | 0.13 nV | 0.1 pV | 0.2 pV | 0.1 pV | 0.91 V at 0.28 us (PVDD 1.62 V, DVDD 0) |
| slow | PVDD last | 0.26 nV | -0.6 pV | 1.4 pV | -0.5 pV | 0.67 V at 2.20 us (PVDD 1.13 V) |
| fast | PVDD first | 0.02 nV | 0.03 pV | 0.07 pV | 0.03 pV | 0.60 V at 0.16 us (PVDD 1.10 V, DVDD 0) |
| fast | PVDD last | 0.08 nV | 0.002 pV | 0.06 pV | 0.004 pV | 0.43 V at 2.12 us (PVDD 0.77 V) |

Met: in both orders, at slow and fast, the two bridge nodes stay together and nothing reaches the
speaker (under 1 nV across the bridge). The level shifters' outputs rise to 0.43 to 0.91 V only while
PVDD itself is below 1.7 V, before the shifter's DVDD sense holds them, and are at 0 V at the end of
every run; the half bridges' input buffers do not switch on them.

A first try of the PVDD-last order, with ngspice's trtol at 1 (XSPICE's own cut), did not finish in
60 minutes: the transient crawled from 50 ns on (AVDD and DVDD at 0.16 V, PVDD at 0), in the XSPICE
event path (a deck without the logic's A devices ran); with trtol 5, as the channel decks now have,
each order runs in about a minute.

## Enable with a signal (finding I), on the tree of 23cef59

benches/enable.sp: a 1 kHz, -6 dBFS input (0.5 V peak differential) at its positive peak at 12 us; EN
rises at 2 us, falls at 12 us (load near its 1.41 V peak), rises again at 20 us; run to 30 us.

    signoff sim signoff/classd.toml enable --corner typical --out build/rec/enable

| figure | value |
|---|---|
| en_fall_step_mv: the load's largest move within 8 us of EN falling | -1494.4 mV |
| en_rise_step_mv: the same after EN rises again | +1532.8 mV |
| en_rise_over_mv: the load above the ideal 3 * 32/34.08 * Vin within 8 us of the rise | +134.1 mV |

Reading (extracted half bridge, typical):
- EN falling clears both bridge nodes at once; the load falls from 1.41 V through the filter's own
  ring-down to 0 (the 1494 mV includes the filter's 6% undershoot below 0). This is the output being
  switched off with a signal present, not a fault.
- EN rising: switching starts 0.54 us after the edge (the logic opens the resets one sample
  before). The integrators start from their resets with the full input, so the bridge's sample
  means run above 3 Vin for the first three samples (+0.9, +1.8, +1.7 V in the first record; not
  measured again in the later ones), then follow it; the load rises to the signal in about 2 us and
  overshoots it by 134 mV (about 10 % of the signal: the LC filter's step overshoot, about 6 % for
  its Q of 0.77, plus those first samples). No wind-up: the review's case without resets was a pop
  of about 3 V.
- Met as far as the specification states anything: it sets no limit on the enable step.

## Enable again on run 7's circuit

The same command on the tree of 72bee34 (run 7's circuit), with the OTA at 120 uA a second stage and the
loop with its resonator (C1 27 pF, C2 23 pF; notes/avdd-idle-budget.md, notes/loop-resonator-build.md),
2026-12-21: `signoff sim signoff/classd.toml enable --corner typical --out build/enable7` (extracted
half bridge, the other blocks schematic): en_fall_step_mv -1443.1, en_rise_step_mv +1566.7,
en_rise_over_mv +168.3 (134.1 before). The overshoot after EN rises grew by 34 mV, to about 12 % of
the signal; no wind-up. The power-up records above were not run again.
