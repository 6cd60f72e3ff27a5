* loop filter: two active-RC integrators, resonator, resets

* values (model/loop_design.py)
* Rin 1 unit, Rfb1 3 units in series: the gain ratio 3 holds over corners
.param lf_rin = 20k
* Rff 1 unit, Rfb2 3 of them: Rff = Rfb2/3 cancels Rfb2's in-band current (X1 carries no audio)
.param lf_rff = 60k
* R12 2 Rin units in series
.param lf_r12 = {2*lf_rin}
* C1, C2 pF a side, MIM drawn 100 um wide: 100 pF in all, 0.05 mm2
.param lf_c1_pf = 27
.param lf_c2_pf = 23
* resonator X2 to INT1, 8 Mohm a side: NTF zero at 11.3 kHz (finding Q, notes/loop-resonator-proposal.md)
.param lf_rres = 8e6
* its T: two 200 k arms and a shunt across the two mids, 2 Ra^2/(Rres - 2 Ra) = 10.5 k
.param lf_rra = 200k
.param lf_rrs = {2*lf_rra*lf_rra/(lf_rres-2*lf_rra)}
* res_high_po w 1.41: 221 ohm heads + 230.31 ohm/um (tt .op of 85.6 and 2.7 um)
.param lf_w = 1.41
.param lf_rhead = 221
.param lf_rsh_um = 230.31
* res_high_po w 0.35: 716 ohm heads + 994 ohm/um (the OTA's sense resistors)
.param lf_w2 = 0.35
.param lf_rhead2 = 716
.param lf_rsh2_um = 994

* INT1's summing nodes at the resistors' own common mode, no Rcm1: 1.08 V at input CM 0.9 V, bridge
* 1.65 V and X2 0.9 V (ota_n takes it); Rcm1 to AVSS had been INT1's largest noise source
.param lf_vsum1 = {(0.9/lf_rin + 1.65/(3*lf_rin) + 0.9/(2*lf_rra))/(1/lf_rin + 1/(3*lf_rin) + 1/(2*lf_rra))}
* INT2's summing nodes near 0.5 V: Rcm2 to AVSS by KCL at input CM 0.9 V, bridge 1.65 V and X1 0.9 V
.param lf_vsum2 = 0.5
.param lf_rcm2 = {lf_vsum2/((0.9-lf_vsum2)/lf_r12 + (0.9-lf_vsum2)/lf_rff + (1.65-lf_vsum2)/(3*lf_rff))}

* reset switch: one transmission gate, 0.25 kohm on a summing node, 0.5 kohm on the outputs
* Reset each integrator across its outputs and across its summing nodes, never across a capacitor:
* that tied the summing nodes to VCM and latched both OTAs (notes/reset-latch.md).
.subckt lf_tg A B RST RSTB AVDD AVSS
XMN A RST B AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP A RSTB B AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends lf_tg

* INT1 network: SP/SN OTA1's inputs, XP/XN its outputs
.subckt lf_int1 VINP VINN OUTP OUTN X2P X2N SP SN XP XN RST RSTB AVDD AVSS
* Rin: 1 unit (20 k)
XRINP VINP SP AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XRINN VINN SN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
* Rfb1: 3 units in series, OUTN to SP and OUTP to SN (gain ratio 3 over corners)
XRF1P1 OUTN FP1 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XRF1P2 FP1 FP2 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XRF1P3 FP2 SP AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XRF1N1 OUTP FN1 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XRF1N2 FN1 FN2 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XRF1N3 FN2 SN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
* resonator T, crossed like Rfb1: X2N to SP, X2P to SN (a notch, not a positive-feedback pair)
XRRP1 X2N RP AVSS sky130_fd_pr__res_high_po w={lf_w2} l={(lf_rra-lf_rhead2)/lf_rsh2_um}
XRRP2 RP SP AVSS sky130_fd_pr__res_high_po w={lf_w2} l={(lf_rra-lf_rhead2)/lf_rsh2_um}
XRRN1 X2P RN AVSS sky130_fd_pr__res_high_po w={lf_w2} l={(lf_rra-lf_rhead2)/lf_rsh2_um}
XRRN2 RN SN AVSS sky130_fd_pr__res_high_po w={lf_w2} l={(lf_rra-lf_rhead2)/lf_rsh2_um}
XRRS RP RN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rrs-lf_rhead)/lf_rsh_um-0.247}
* estimated wire load: the T's mids (two arms of 200 um and the shunt)
Cw_RP RP AVSS 10f
Cw_RN RN AVSS 10f
* C1: top plate (c0) on the summing node, bottom plate (met3, c1) on the OTA output
XC1P SN XP sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c1_pf*5}
XC1N SP XN sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c1_pf*5}
XT1X XP XN RST RSTB AVDD AVSS lf_tg
XT1S SP SN RST RSTB AVDD AVSS lf_tg
* estimated bottom-plate load of C1: 15000 um2 of met3 at about 0.04 fF/um2 to substrate
Cw_XP XP AVSS {lf_c1_pf*0.02e-12}
Cw_XN XN AVSS {lf_c1_pf*0.02e-12}
* estimated wire load: summing nodes (routes to the resistors, the cap and the OTA)
Cw_SP SP AVSS 20f
Cw_SN SN AVSS 20f
.ends lf_int1

* INT2 network: SP/SN OTA2's inputs, XP/XN its outputs
.subckt lf_int2 X1P X1N VINP VINN OUTP OUTN SP SN XP XN RST RSTB AVDD AVSS
* R12: 2 Rin units in series (40 k), from X1P to SP and X1N to SN
XR12P1 X1P HP AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XR12P2 HP SP AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XR12N1 X1N HN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
XR12N2 HN SN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}
* Rff: 1 unit (60 k) from VINP to SP and VINN to SN
XRFFP VINP SP AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
XRFFN VINN SN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
* Rfb2: 3 units of Rff in series, OUTN to SP and OUTP to SN
XRF2P1 OUTN GP1 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
XRF2P2 GP1 GP2 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
XRF2P3 GP2 SP AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
XRF2N1 OUTP GN1 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
XRF2N2 GN1 GN2 AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
XRF2N3 GN2 SN AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rff-lf_rhead)/lf_rsh_um-0.247}
* Rcm2
XRCMP SP AVSS AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rcm2-lf_rhead)/lf_rsh_um-0.247}
XRCMN SN AVSS AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rcm2-lf_rhead)/lf_rsh_um-0.247}
* C2: top plate on the summing node, bottom plate on the OTA output
XC2P SN XP sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c2_pf*5}
XC2N SP XN sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c2_pf*5}
XT2X XP XN RST RSTB AVDD AVSS lf_tg
XT2S SP SN RST RSTB AVDD AVSS lf_tg
* estimated bottom-plate load of C2: 10000 um2 of met3 at about 0.04 fF/um2 to substrate
Cw_XP XP AVSS {lf_c2_pf*0.02e-12}
Cw_XN XN AVSS {lf_c2_pf*0.02e-12}
* estimated wire load: summing nodes
Cw_SP SP AVSS 20f
Cw_SN SN AVSS 20f
.ends lf_int2

* the loop filter
.subckt loop_filter VINP VINN OUTP OUTN X2P X2N VCM1 VCM2 RST RSTB IB1 IB2 AVDD AVSS
XN1 VINP VINN OUTP OUTN X2P X2N SP1 SN1 X1P X1N RST RSTB AVDD AVSS lf_int1
XA1 SP1 SN1 X1P X1N VCM1 IB1 AVDD AVSS ota_n
XN2 X1P X1N VINP VINN OUTP OUTN SP2 SN2 X2P X2N RST RSTB AVDD AVSS lf_int2
XA2 SP2 SN2 X2P X2N VCM2 IB2 AVDD AVSS ota
* estimated wire load: X1 route from OTA1 to R12 of INT2
Cw_X1P X1P AVSS 20f
Cw_X1N X1N AVSS 20f
.ends loop_filter
