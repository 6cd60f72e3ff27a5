* quantizer: 9-level flash of eight StrongARM comparators on a res_high_po ladder from PVDD to
* AVSS, so its thresholds scale with PVDD (quantizer and bridge together keep a gain that does
* not move with the bridge supply). Comparator i (i = 0..7) compares INP-INN with tap i minus
* tap 7-i: threshold (i - 3.5) * 125 mV * PVDD/3.3 V differential; D_i = 1 above it, so the
* thermometer code k = sum D_i rises with INP-INN. Decisions on the rising edge of CLKC.
*
* Ports: INP INN     differential input (OTA2's outputs, common mode at VCM2)
*        CLKC        strobe from the PWM logic through a kit buffer (1.8 V)
*        D0 .. D7    thermometer bits (1.8 V logic, each to one kit standard-cell input)
*        VCM2        ladder centre, an output: 0.2736 * PVDD (0.903 V at 3.3 V), OTA2's
*                    common-mode reference (a gate)
*        PVDD AVDD AVSS
*
* Ladder: 53 equal unit resistors (res_high_po, W 2.85 um, L 8 um, about 1.05 kohm each at tt,
* head included), so every ratio is a count of units and holds at every corner and temperature:
*   AVSS - 11 units - T0 - 1 - T1 - 1 - T2 - 1 - T3 - 1/2 - VCM2 - 1/2 - T4 - 1 - T5 - 1 - T6
*        - 1 - T7 - 35 units - PVDD          (a half unit is two units in parallel)
* Tap j sits at (14.5 + (j - 3.5)) / 53 of PVDD: spacing PVDD/53 = 62.26 mV at 3.3 V (62.5 asked,
* -0.4%), centre 14.5/53 = 0.2736 of PVDD (0.2727 asked, +0.3%); thresholds (i-3.5)*124.5 mV.
* Operating point: 56 kohm in all, 59 uA from PVDD at 3.3 V (65 uA at 3.6 V), 0.2 mW.
* Tap Thevenin resistance 9.2 .. 12.5 kohm (x(53-x)/53 units, x = 11 .. 18).
* Comparators: no static current (see comparator.spice).
* Input: INP/INN reach the comparators as BP/BN through 1.58 kohm, with 4 pF on BP and on BN.
* MIM in all: 8 x 1 pF taps, 2 pF on VCM2, 2 x 4 pF bus = 18 pF, 9000 um2.

.subckt quantizer INP INN CLKC D0 D1 D2 D3 D4 D5 D6 D7 VCM2 PVDD AVDD AVSS

* comparator i: REFP = tap i, REFN = tap 7-i, threshold (2i-7) taps = (i-3.5) * 124.5 mV at 3.3 V;
* its signal pair on the bus BP/BN, the inputs behind their RC (see below)
XC0 BP BN T0 T7 CLKC D0 AVDD AVSS comparator
XC1 BP BN T1 T6 CLKC D1 AVDD AVSS comparator
XC2 BP BN T2 T5 CLKC D2 AVDD AVSS comparator
XC3 BP BN T3 T4 CLKC D3 AVDD AVSS comparator
XC4 BP BN T4 T3 CLKC D4 AVDD AVSS comparator
XC5 BP BN T5 T2 CLKC D5 AVDD AVSS comparator
XC6 BP BN T6 T1 CLKC D6 AVDD AVSS comparator
XC7 BP BN T7 T0 CLKC D7 AVDD AVSS comparator

* ladder unit: res_high_po W 2.85 um (a kit width), L 8 um: 325 ohm/sq body plus head, 1.05 kohm
* (simulated: 59 uA through 53 units at 3.3 V); half the resistance of a W 1.41 unit, so that the
* taps' 1 pF (see below) keeps their time constant; body mismatch 2.06%/sqrt(W*L) = 0.4% a unit
* bottom segment, AVSS to T0: 11 units
XRB1 AVSS nb1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB2 nb1 nb2 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB3 nb2 nb3 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB4 nb3 nb4 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB5 nb4 nb5 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB6 nb5 nb6 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB7 nb6 nb7 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB8 nb7 nb8 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB9 nb8 nb9 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB10 nb9 nb10 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRB11 nb10 T0 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
* tap steps T0..T3: one unit each
XRS01 T0 T1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRS12 T1 T2 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRS23 T2 T3 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
* T3 to T4 through the centre: two half units, each two units in parallel, so VCM2 sits on
* the exact midpoint and the step T3-T4 stays one unit
XRH3A T3 VCM2 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRH3B T3 VCM2 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRH4A VCM2 T4 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRH4B VCM2 T4 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRS45 T4 T5 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRS56 T5 T6 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRS67 T6 T7 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
* top segment, T7 to PVDD: 35 units
XRT1 T7 nt1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT2 nt1 nt2 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT3 nt2 nt3 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT4 nt3 nt4 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT5 nt4 nt5 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT6 nt5 nt6 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT7 nt6 nt7 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT8 nt7 nt8 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT9 nt8 nt9 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT10 nt9 nt10 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT11 nt10 nt11 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT12 nt11 nt12 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT13 nt12 nt13 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT14 nt13 nt14 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT15 nt14 nt15 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT16 nt15 nt16 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT17 nt16 nt17 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT18 nt17 nt18 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT19 nt18 nt19 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT20 nt19 nt20 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT21 nt20 nt21 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT22 nt21 nt22 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT23 nt22 nt23 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT24 nt23 nt24 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT25 nt24 nt25 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT26 nt25 nt26 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT27 nt26 nt27 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT28 nt27 nt28 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT29 nt28 nt29 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT30 nt29 nt30 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT31 nt30 nt31 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT32 nt31 nt32 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT33 nt32 nt33 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT34 nt33 nt34 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRT35 nt34 PVDD AVSS sky130_fd_pr__res_high_po w=2.85 l=8

* Kickback. At each strobe every input gate takes 14 to 31 fC (simulated, tt, W*L 8 um2 gates at
* 0.7 and 1.1 V: the comparator's tail node floats up to about Vg - Vt in reset and falls to ground
* at the strobe, through the gate's channel; the drains fall 1.8 V through the overlap), the same for
* a signal gate and a reference gate at the same voltage. It is common mode to each pair, but the
* dual difference is exact only while both pairs keep the same common mode: a signal pair that
* dips by dV more than its reference pair moves a threshold by about vref * dV / Vov (Vov about
* 0.35 V), 10% of the outer thresholds for dV = 35 mV. So each node carries the same capacitance
* for each gate it feeds, and the same resistance times capacitance: the signal bus feeds 8 gates,
* a tap 2. Taps: 1 pF MIM each (500 fF a gate: 14 to 31 fC give 28 to 62 mV); with the taps'
* 9.2..12.5 kohm, tau 9..13 ns, settled (e^-19) before the next 4 MHz strobe. Against a PVDD spike,
* the 35-unit top segment (37 kohm) and this 1 pF make a 37 ns low-pass. 1 pF = 500 um2 (22.4 um
* square).
XCT0 T0 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT1 T1 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT2 T2 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT3 T3 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT4 T4 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT5 T5 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT6 T6 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT7 T7 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* VCM2 feeds OTA2's common-mode reference (a gate, no kick of its own) and sits between T3 and
* T4: 2 pF (twice a tap) keeps its share of their kick and of PVDD spikes small. 2 pF = 1000 um2
XCVCM VCM2 AVSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* Signal bus BP/BN: four taps' worth, 4 pF MIM (500 fF a gate, as a tap), fed through one and a
* half ladder units (a unit, then two in parallel: 1.58 kohm, res_high_po like the ladder so the
* match holds over corners and temperature) so that with OTA2's output resistance (about 1 kohm)
* the bus has 2.6 kohm = a tap's Thevenin resistance over 4: tau 10.4 ns like the taps. The bus
* kick then matches the taps' in size and in recovery. Cost: a 10.4 ns first-order lag between X2
* and the comparators (a 15 MHz pole; 7 degrees at the 2 MHz carrier), for the loop design to
* include; and 4 pF on OTA2's outputs behind 1.58 kohm. 4 pF = 2000 um2 (44.7 um square).
XRBP1 INP bp1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBP2 bp1 BP  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBP3 bp1 BP  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBN1 INN bn1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBN2 bn1 BN  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBN3 bn1 BN  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XCBP BP AVSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCBN BN AVSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* estimated wire loads: CLKC runs past the eight comparators (about 200 um of met2 at about
* 0.15 fF/um with fringe) and drives their tail and reset gates (about 25 fF each, 200 fF in
* all, in the devices); the bus BP/BN runs the same 200 um to the eight signal gates; each tap
* runs about 60 um to its two comparators
Cw_clkc CLKC AVSS 30f
Cw_bp   BP   AVSS 30f
Cw_bn   BN   AVSS 30f
Cw_t0   T0   AVSS 10f
Cw_t1   T1   AVSS 10f
Cw_t2   T2   AVSS 10f
Cw_t3   T3   AVSS 10f
Cw_t4   T4   AVSS 10f
Cw_t5   T5   AVSS 10f
Cw_t6   T6   AVSS 10f
Cw_t7   T7   AVSS 10f
.ends quantizer
