# Proposal: a resonator pair from X2 to INT1 (finding Q), not built, for review

Status: a proposal only. Nothing here is in spice/ or rtl/. `model/loop_design.py` holds it as
`PROPOSAL` and prints its figures with `python3 model/loop_design.py --proposal` (ideal sampled-data
model). Why a resonator is needed at all: notes/loop-thdn-headroom.md. Coefficients and strobe alone
reach -87.8 dB at best on the worst RC spread with -6 dBFS codes within 1..7.

## The change

- Add Rres = 8 Mohm per side, from X2 to INT1's summing nodes, **crossed like Rfb1**:
  X2N to SP1 (OTA1 INP, the node that VINP and OUTN feed) and X2P to SN1.
- C1 from 30 to 27 pF per side and C2 from 20 to 23 pF per side. The MIM area stays what it is now:
  2 x (27 + 23) = 100 pF, 0.050 mm2. The rest of the chip uses about 0.017 mm2 of MIM (OTA Miller caps,
  quantizer taps, VCM1), so the 0.07 mm2 total still holds.
- Unchanged: Rin 20 k, Rfb1 60 k, R12 40 k (2 units), Rff 60 k (1 unit), Rfb2 180 k (3 units), and the
  strobe at 7.5 slots (STROBE_SLOT 7). The output delay is 4 ns, the bus lag 11 ns and the comparator
  delay 1.5 ns.
- Rres units: 8 Mohm of res_high_po would take about 133 of the 60 k units (about 35 mm of 1.41 um
  poly a side), too large. Instead use sky130_fd_pr__res_xhigh_po_0p69 (2 kohm/sq): a 1 Mohm unit is
  l = 345 um (ngspice .op at tt, 27 C: 2.90 kohm/um plus 0.42 kohm of heads), 8 in series a side.
  The _0p35 device would be about 4x shorter. Only Rres C1 R12 C2 sets the zero, and the ratio to Rfb1
  sets a small gain error (below), so Rres needs no matching to the high_po units.
- lf_rcm1 gains the term (0.9 - lf_vsum)/lf_rres: X2 sits at VCM2, about 0.9 V. That is 50 nA a side
  and moves Rcm1 by 0.1%; the term is added only so that the formula stays true.

## Equations

    dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1) - X2/(Rres C1)
    dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2)

- The INT1-INT2 pair now has the characteristic s^2 + w0^2, with w0^2 = 1/(Rres C1 R12 C2).
  In the sampled loop the filter's denominator becomes 1 - 2 cos(w0 T) z^-1 + z^-2, so the NTF has a
  zero pair at w0.
- f0 = 1/(2 pi sqrt(8 M x 27 p x 40 k x 23 p)) = 11.3 kHz at nominal RC. Every R and C scales with the
  spread, so f0 is 14.9 kHz at RC x0.76 and 8.9 kHz at RC x1.27.
- The sign matters. Wired straight (X2P to SP1) the term would be +X2/(Rres C1): a local
  positive-feedback loop with real poles at +-w0 and no zero. The model's test checks that a positive
  X2 drives X1 down and that the NTF at f0 falls by more than 60 dB.
- Normalised coefficients: c1 = 0.277 and c2 = 0.399 (now 0.286 and 0.458). The lower c2 also lowers
  the sampled ripple.

## Figures (ideal model, `python3 model/loop_design.py --proposal`)

| | RC x0.76 | nominal | RC x1.27 |
|---|---|---|---|
| THD+N 1 kHz -6 dBFS, 8 periods (now) | -95.0 (-94.7) | -90.7 (-84.9) | -90.9 (-86.3) dB |
| THD+N, 16 periods (now) | -94.0 (-95.0) | -90.9 (-85.9) | -90.3 (-86.1) dB |
| -6 dBFS codes, 16 periods | 1..7 | 1..7 | 2..6 |
| idle codes | 3..5 | 3..5 | 3..5 |
| loop gain at 20 kHz | 60.7 | 52.3 | 46.7 dB |
| NTF out-of-band gain; pole radius | 3.52; 0.878 | 2.63; 0.879 | 2.24; 0.890 |
| sampled X2 ripple (now) | 0.38 (0.41) | 0.25 (0.28) | 0.18 (0.20) LSB |
| X1 carrier ripple, code 4 held | 0.335 | 0.255 | 0.201 V |
| X1 / X2 peak at -6 dBFS (1 ms) | 0.561 / 0.437 | 0.402 / 0.379 | 0.307 / 0.349 V |
| DC gain error at +0.5 / -0.5 V | -0.128 / -0.124 | -0.123 / -0.121 | -0.119 / -0.117 % |

- Neighbours: C1 26..28 pF, C2 22..24 pF and Rres 7..9 Mohm, 27 points, the same measurement.
  - Worst spread: -88.4 to -90.8 dB.
  - Five of the 27 touch code 0 or 8 at RC x0.76.
  - Rres 7 and 9 Mohm give -89.9 and -89.6 dB. This is the Rres-only spread that xhigh_po brings:
    +-15% at the res corners against +-12.5% for high_po, and its temperature drift, +11% at -40 C
    and -8% at 85 C.
- So the design sits on a plateau of about -90 +-1 dB. The -92 dB aim is not reached. With four
  record starts (1, 2, 3, 4 ms) the worst spread at this point was -90.2 dB.
- What is left (16 periods): at RC x1.27 the harmonics total -92.7 dB and the rest -94.0 dB, and
  the band's top 4 kHz (16-20 kHz) alone carries -91.8 dB. At nominal the figures are -93.0, -95.2 and
  -94.2 dB. At RC x0.76 the zero has moved up to 15 kHz, and the content below 10 kHz (-94.7 dB)
  leads.
- What limits it is how hard the NTF can push: the code range at RC x0.76 stops c1 near 0.28.
- OOB gain 3.5 at RC x0.76 passes the old linear search's bound of 3 at that spread. That bound stood
  in for code headroom. The codes themselves are now judged over 16 periods, and they stay within
  1..7.
- The X1 ripple of 0.335 V at RC x0.76 meets the 0.35 V target with 4% to spare. The same loop with
  R12 30 k (one unit in series with two in parallel) and C1 36 pF gives 0.251 V. That version needs
  118 pF of MIM, which breaks the 0.07 mm2 total, so it is not proposed.

## DC gain error to book in the gain budget

At DC, X1 can only stand still if Vin/Rin - Vbr/Rfb1 - X2/Rres = 0, so Vbr = 3 Vin - (Rfb1/Rres) X2.

- X2's DC share of the bridge level is 4 LSB / PVDD = 0.5/3.3 = 0.152, the same at every PVDD. It
  comes from X2 near (k - 4) LSB while Vbr = PVDD (k - 4)/4.
- Gain error = -(Rfb1/Rres) x 0.152 = -(60 k / 8 M) x 0.152 = **-0.11%**. The model gives -0.12%; the
  rest is the mean of the sampled ripple on X2.
- It is linear and the same in both polarities. It follows the ratio Rres/Rfb1 of two poly types:
  +-15% of it at the corners and about +-0.02% with temperature.
- Against the 0.5% budget: the transistor dcgain now reads about -0.35%, so this brings it to about
  -0.47% (the row is +-2%).

## Other effects (hand figures)

- Noise:
  - Rres's thermal current times Rfb1 is 2.7 nV/rtHz at the bridge, 0.4 uVrms in 20 kHz, against
    23 uV.
  - OTA1's noise gain 1 + Rfb1/(Rin||Rcm1||Rres) rises from 8.69 to 8.70.
- OTA2 drives 8 Mohm more: nothing.
- Resets: with both integrators shorted differentially X2 is 0, so the pair carries no difference
  current.
- Stability of the OTAs: the added path's gain at their crossover is under 1e-4. Still to be shown
  by the stb bench once the change is built.
- To show after a build:
  - stb and noise at the three corners;
  - dcgain (the extra -0.12%);
  - the model's THD+N row at the corners;
  - the X1 peak in idle and dcgain at fast, against C1 27 pF.
