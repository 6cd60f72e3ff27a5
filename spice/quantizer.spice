* quantizer: 9-level flash on a PVDD ladder
.subckt quantizer INP INN CLKC D0 D1 D2 D3 D4 D5 D6 D7 VCM2 PVDD AVDD AVSS

* comparators
* comparator i: taps i and 7-i, threshold (i - 3.5) * 124.5 mV at PVDD 3.3 V
XC0 BP BN T0 T7 CLKC D0 AVDD AVSS comparator
XC1 BP BN T1 T6 CLKC D1 AVDD AVSS comparator
XC2 BP BN T2 T5 CLKC D2 AVDD AVSS comparator
XC3 BP BN T3 T4 CLKC D3 AVDD AVSS comparator
XC4 BP BN T4 T3 CLKC D4 AVDD AVSS comparator
XC5 BP BN T5 T2 CLKC D5 AVDD AVSS comparator
XC6 BP BN T6 T1 CLKC D6 AVDD AVSS comparator
XC7 BP BN T7 T0 CLKC D7 AVDD AVSS comparator

* ladder: 53 units, every ratio a count of units
* unit W 2.85 L 8, 1.05 kohm: tap tau 10 ns with 1 pF; body mismatch 0.4 % a unit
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
* T3 to T4 through VCM2: two half units (two units in parallel each), VCM2 at 14.5/53 of PVDD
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

* tap decoupling
* 1 pF a tap, 500 fF a gate it feeds: kickback of 14 to 31 fC gives 28 to 62 mV, settled in 19 tau
XCT0 T0 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT1 T1 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT2 T2 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT3 T3 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT4 T4 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT5 T5 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT6 T6 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCT7 T7 AVSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* VCM2: twice a tap, against its share of T3 and T4's kick
XCVCM VCM2 AVSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* signal bus
* 1.58 kohm (1.5 ladder units) and 4 pF (500 fF a gate it feeds): the taps' tau, so the kick
* matches theirs; a 10.4 ns lag that the loop design includes
XRBP1 INP bp1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBP2 bp1 BP  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBP3 bp1 BP  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBN1 INN bn1 AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBN2 bn1 BN  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XRBN3 bn1 BN  AVSS sky130_fd_pr__res_high_po w=2.85 l=8
XCBP BP AVSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCBN BN AVSS sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7

* estimated wire loads
* CLKC and the bus: 200 um of met2 past the comparators; a tap: 60 um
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
