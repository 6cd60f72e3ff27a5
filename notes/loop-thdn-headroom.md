# The loop's own THD+N headroom (finding Q): coefficients and strobe cannot reach -90 dB; a resonator is proposed

- Symptom: on the ideal sampled-data loop the review measured THD+N at 1 kHz, -6 dBFS of about
  -85 dB (nominal), -94 dB (RC x0.76) and -87 dB (RC x1.27). That leaves 5 dB for the circuit against
  the -80 dB row, and the -90 dB stretch cannot be reached.
- Result: coefficients and strobe cannot reach -90 dB at every RC spread while the -6 dBFS codes stay
  within 1..7. The best is -87.8 dB on the worst spread.
  - A resonator pair from X2 to INT1 reaches about -90 +-1 dB (not -92).
  - It is written up for review in notes/loop-resonator-proposal.md.
  - spice/ and rtl/ are unchanged, and the strobe stays at 7.5 slots (STROBE_SLOT 7).
  - No transistor bench was run, since nothing was built.

## Measurement (model/loop_design.py, numpy)

- The loop runs strobe to strobe as one exact affine map a sample (`strobe_map`, `run_fast`).
  - The bridge waveform between two strobes is fixed by (code before, code after, parity), so each
    step is x' = Phi x + E Vin + D[c, c', parity]. Vin is taken at the interval's middle.
  - A test checks the map against stepping through every edge with `Loop.step`, to 1e-12, with and
    without a resonator. It also checks that run_fast's codes equal an event-stepped closed loop.
- The record is the bridge waveform read one value a slot. Vbr is constant over each slot (TD
  later), so the slot sequence's in-band spectrum is the waveform's own. Repeating each slot 4 or 16
  times changes the figure by under 1e-5 dB.
  - The per-sample average is **not** an exact reading, as the brief suggested. Averaging over 250 ns
    and sampling at 4 MHz aliases the DS-PWM sidebands near 4 and 8 MHz into the band.
  - On the design in use it reads -79.7 / -79.1 / -77.1 dB (8 periods), 5-9 dB worse than the true
    figure.
- Tone: 1 kHz, 0.5 V peak differential (-6 dBFS), 1 ms of settling. Records of 8 and 16 periods,
  both from the same start.
- Window and band: periodic 4-term Blackman-Harris, 20 Hz-20 kHz, with the fundamental's bins (+-3,
  its whole lobe under coherent sampling) excluded.
  - THD+N = 10 log10(P band without fundamental / P fundamental).
  - A 7-term window gives the same figures within 0.3 dB, so the far sidelobes leak none of the 2 MHz
    carrier.
  - DC's lobe is not excluded. The ideal loop's DC is below -180 dB.
- The default run, `python3 model/loop_design.py` (2-4 s), prints the figures at the three spreads
  and both lengths. It also prints the code range over the 16 periods and the ideal loop's DC gain
  error.

## Before: the values in use (R12 40 k, Rfb2 180 k, C2 20 pF, C1 30 pF, strobe 7.5)

| | RC x0.76 | nominal | RC x1.27 |
|---|---|---|---|
| 8 periods | -94.7 | -84.9 | -86.3 dB |
| 16 periods | -95.0 | -85.9 | -86.1 dB |
| -6 dBFS codes (16 periods) | 1..7 | 1..7 | 2..6 |

- These reproduce the review's figures. A test pins the 8-period values.
- At nominal the harmonics total -87.2 dB, led by the 11th (-91.8) and the 9th (-94.2). The rest of
  the band is -91.8 dB, mostly at 14-20 kHz.
- Also reproduced: the review's C2 15 pF / R12 30 k gives -94.6 / -94.6 / -87.1 dB here, with codes
  0..8 at RC x0.76 (the review had -92.5 / -92.7 / -86.9).

## What was searched

The codes depend on C1, R12 and C2 only through their product, and on Rfb2 only through Rfb2 C2.
So the searches run on c1 = T^2 PVDD/(0.5 Rfb1 C1 R12 C2), c2 = T PVDD/(0.5 Rfb2 C2), the strobe
phase and the resonance. C1 by itself only sets X1's swing.

### Coefficients and strobe (`--thdn-search`)

- Grid: c1 0.20-0.70 and c2 0.30-1.00 (21 x 21), strobe 1..7.5 in half slots; then a 0.01 grid at
  strobe 7.5 and 7.0.
- Best with codes 1..7 and idle 3..5 at every spread:
  - -87.2 dB on the coarse grid (c1 0.275, c2 0.405);
  - -87.8 dB on the fine grid (c1 0.26, c2 0.38, strobe 7.5).
- Strobe 7.0 is at best -83.4 dB and 6.5 is -77.6 dB. The latest strobe is best.
- RC x1.27 reaches -90 dB only with c1 >= 0.35 at c2 0.30-0.40, or with c1 >= 0.6 at c2 0.7-1.0.
  - Every such point gives codes 0..8 at RC x0.76 or is unstable there.
  - With no code limit the best is -93.0 dB (c1 0.675, c2 0.86), with codes 0..8.
- So the code range at RC x0.76 decides, and no choice of coefficients and strobe reaches -90.

### Resonator (`--resonator-search`)

- Rres from X2 to INT1, crossed. Grid: c1 0.24-0.32, c2 0.33-0.45, resonance 8-14 kHz at nominal,
  strobe 7.5.
- A plateau of -90 to -91 dB around c1 0.27-0.29, c2 0.37-0.43, 10-12 kHz. The best point is
  -91.1 dB.
- Averaged over each point and its 26 neighbours the best is -90.2 dB, so -92 dB is out of reach here.
  What remains is shaped noise near the band edge plus harmonics at -93 dB: a second-order loop whose
  push is capped by the RC x0.76 code range.
- Strobe 7.0 or 6.5 with a resonator: -86.4 dB at best.
- Also checked: the design in use with 8 Mohm gives -96.6 / -88.7 / -91.0 dB (8 periods), codes 1..7.
  The review's "-88.6 / -96.5 / -90.2, codes 0..8" matches 8 Mohm on the C2 15 pF / R12 30 k design
  (here -91.3 / -94.5 / -89.7 and -89.4 / -96.9 / -89.4 dB).

### Buildable points

- Evaluated with four record starts: R12 40 k (or 30 k) with C1 26-36 pF and C2 20-24 pF, Rfb2
  180-216 k (new Rff units of 64-72 k where it is not 180 k), Rres 6-13 Mohm.
- The Rfb2 210-216 k designs with C1 30-31 pF mostly touch codes 0 or 8 at RC x0.76 in the longer
  runs.
- The choice changes only capacitors and adds Rres: C1 27 pF, C2 23 pF, Rres 8 Mohm. MIM is unchanged
  at 100 pF.

## The proposal's figures (`python3 model/loop_design.py --proposal`; details in the proposal note)

| | RC x0.76 | nominal | RC x1.27 |
|---|---|---|---|
| THD+N 8 / 16 periods | -95.0 / -94.0 | -90.7 / -90.9 | -90.9 / -90.3 dB |
| -6 dBFS codes (16 periods); idle | 1..7; 3..5 | 1..7; 3..5 | 2..6; 3..5 |
| X1 / X2 peak at -6 dBFS | 0.561 / 0.437 | 0.402 / 0.379 | 0.307 / 0.349 V |
| X1 carrier ripple (code 4) | 0.335 | 0.255 | 0.201 V |
| sampled X2 ripple | 0.38 | 0.25 | 0.18 LSB (now 0.41 / 0.28 / 0.20) |
| loop gain 20 kHz; NTF OOB | 60.7 dB; 3.52 | 52.3 dB; 2.63 | 46.7 dB; 2.24 |

- Neighbours (C1 +-1 pF, C2 +-1 pF, Rres 7-9 Mohm): -88.4 to -90.8 dB on the worst spread, and five of
  the 27 touch code 0 or 8 at RC x0.76.
- DC gain error: -0.12%, to be booked in the gain budget.
- The -92 dB aim is not met. Meeting it needs more in-band suppression than a second-order loop allows
  under the RC x0.76 code range. That means a third-order loop or less RC spread (trim), or a shorter
  quantizer bus lag, which lowers the sampled ripple that eats code headroom
  (notes/quant-bus-lag-ripple.md).
