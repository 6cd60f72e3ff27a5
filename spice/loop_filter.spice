* loop_filter: the second-order CIFB loop filter, two fully differential active-RC integrators.
* A parent: .included by decks (needs spice/ota.spice), not listed as a cell.
* Ports of loop_filter: VINP VINN OUTP OUTN X2P X2N VCM1 VCM2 RST RSTB IB1 IB2 AVDD AVSS
*   VINP/VINN input (CM 0.9 V); OUTP/OUTN the bridge nodes (feedback source, CM PVDD/2);
*   X2P/X2N to the quantizer; VCM1 (about AVDD/2) and VCM2 (ladder centre, 0.2727*PVDD) the OTAs'
*   output common-mode references; RST high (RSTB low) closes the integrator resets;
*   IB1/IB2 the OTAs' IB pins (10 uA sunk out of each by the top).
* Equations (X = P - N, Vin = VINP-VINN, Vbr = OUTP-OUTN):
*   dX1/dt = Vin/(Rin C1) - Vbr/(Rfb1 C1)
*   dX2/dt = X1/(R12 C2) + Vin/(Rff C2) - Vbr/(Rfb2 C2)
* Each integrator's caps go from OTA OUTP to INN and OUTN to INP; VINP shares INT1's summing
* node INP1 with the feedback from OUTN (design-review finding A).
* Operating point: summing nodes near 0.5 V (see lf_vsum), X1 at VCM1, X2 at VCM2.
* The helper subcircuits lf_int1 and lf_int2 hold each integrator's kit resistors, capacitors
* and reset switches without its OTA, so that the stb and noise benches can break the loop at
* the OTA output with the very same network.

* --- values: the sampled-data loop design (model/loop_design.py) sets R12, Rfb2, Rff, C1, C2 ----
* input and feedback resistors of INT1: one unit geometry, Rin = 1 unit, Rfb1 = 3 units in series
.param lf_rin = 20k
* INT2: Rff = 1 unit (60 k), Rfb2 = 3 units of the same geometry in series (180 k; Rff = Rfb2/3
* holds over corners); R12 = 2 units of Rin's geometry in series (40 k)
.param lf_rff = 60k
.param lf_r12 = {2*lf_rin}
* integrating capacitors, pF per side (MIM 2 fF/um2, drawn 100 um wide)
.param lf_c1_pf = 30
.param lf_c2_pf = 20
* res_high_po at w = 1.41 um: R = 221 ohm (both heads) + 230.31 ohm/um * (l + 0.247 um),
* from a typical-corner .op of two lengths (85.6 um: 19.99 k, 2.7 um: 0.900 k); l = (R-221)/230.31-0.247
.param lf_w = 1.41
.param lf_rhead = 221
.param lf_rsh_um = 230.31
* --- summing-node common mode (design-review findings C and D) ----------------------------------
* The OTA's input pair is sky130_fd_pr__pfet_01v8_lvt (spice/ota.spice): |Vgs| 0.70 V in place at
* tt and 0.83 V at ss, -40 C, so at AVDD 1.62 V its tail keeps 0.24 V (Vdsat 0.11 V) with inputs
* at 0.55 V: both summing nodes are held near lf_vsum = 0.5 V.
* Rcm from each summing node to AVSS, by KCL at the summing node with the OTA inputs drawing no
* current: Rcm = Vsum / sum((Vsource - Vsum)/R), at input CM 0.9 V, bridge CM 1.65 V, X1 CM 0.9 V:
*   Rcm1 = 0.5/(0.40/20k + 1.15/60k) = 12.8 k
*   Rcm2 = 0.5/(0.40/40k + 0.40/60k + 1.15/180k) = 21.7 k
* Noise gain of INT1 (the OTA1 input noise to the bridge): 1 + Rfb1/(Rin||Rcm1) = 8.7.
* Spread: Vsum = sum(Vsource/R)/sum(1/R); INT1: input CM 0.8..1.0 V, PVDD 3.0..3.6 V gives
* 0.45..0.55 V; INT2 (X1 CM 0.81..0.99 V with AVDD): 0.45..0.55 V. Unpowered (X1 at 0 V, inputs
* 1.0 V, both bridge nodes at 3.6 V): INT1 0.76 V, INT2 0.36 V, both below 1 V. All ratios of one
* res_high_po width, so they hold over the res corners. Simulated (the stb bench's circuit at input
* CM 0.8 and 1.0 V by PVDD 3.0 and 3.6 V, each corner): INT1 0.448..0.551 V, INT2 0.449..0.550 V;
* unpowered (AVDD 0, /tmp deck at tt, -40..85 C; X1 then sits at 0.47..0.51 V on the OTA's
* junctions): INT1 0.66..0.76 V, INT2 0.50..0.51 V.
.param lf_vsum = 0.5
.param lf_rcm1 = {lf_vsum/((0.9-lf_vsum)/lf_rin + (1.65-lf_vsum)/(3*lf_rin))}
.param lf_rcm2 = {lf_vsum/((0.9-lf_vsum)/lf_r12 + (0.9-lf_vsum)/lf_rff + (1.65-lf_vsum)/(3*lf_rff))}

* --- reset switch: one transmission gate ------------------------------------------------------
* Each integrator is reset differentially: one gate shorts its two OTA outputs (XP-XN), one its two
* summing nodes (SP-SN). The charge difference of the two capacitors, (SN-XP) - (SP-XN), is then
* zero, while each node's common mode stays where it runs: the outputs at VCM (the OTA's CMFB), the
* summing nodes near 0.5 V (Rcm). Gates from each output to its own summing node (across each
* capacitor) would tie the summing-node common mode to VCM, out of the input pair's range: the first
* cut did so, and the OTAs latched with their outputs at AVDD (notes/reset-latch.md).
* Closed while RST is high (RSTB low). NMOS 4/0.15: Ron about 1/(250u*27*(Vgs-Vt)), 0.25 kohm on the
* summing nodes (0.3..0.55 V: Vgs 1.1 V or more at AVDD 1.62 V) and about 0.5 kohm on the outputs
* (0.9 V, with the PMOS 8/0.15 in parallel); the capacitors' difference discharges with
* tau = (Ron_out + Ron_sum)*C/2, under 20 ns against the reset's microseconds and one 250 ns sample.
* Open: gate charge W*L*Cox about 5 fF against 10 pF or more, under 0.5 mV, common to both sides.
.subckt lf_tg A B RST RSTB AVDD AVSS
XMN A RST B AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP A RSTB B AVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
.ends lf_tg

* --- INT1 network: Rin, Rfb1, Rcm1, C1 and resets; SP/SN are OTA1's INP/INN, XP/XN its outputs ----
.subckt lf_int1 VINP VINN OUTP OUTN SP SN XP XN RST RSTB AVDD AVSS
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
* Rcm1 (12.8 k, see above)
XRCMP SP AVSS AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rcm1-lf_rhead)/lf_rsh_um-0.247}
XRCMN SN AVSS AVSS sky130_fd_pr__res_high_po w={lf_w} l={(lf_rcm1-lf_rhead)/lf_rsh_um-0.247}
* C1: top plate (c0) on the summing node, bottom plate (met3, c1) on the OTA output
XC1P SN XP sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c1_pf*5}
XC1N SP XN sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c1_pf*5}
XT1X XP XN RST RSTB AVDD AVSS lf_tg
XT1S SP SN RST RSTB AVDD AVSS lf_tg
* estimated bottom-plate load of C1: 15000 um2 of met3 at about 0.04 fF/um2 to substrate
Cw_XP XP AVSS {lf_c1_pf*0.02e-12}
Cw_XN XN AVSS {lf_c1_pf*0.02e-12}
* estimated wire load: summing nodes (routes to five resistors, the cap and the OTA)
Cw_SP SP AVSS 20f
Cw_SN SN AVSS 20f
.ends lf_int1

* --- INT2 network: R12, Rff, Rfb2, Rcm2, C2 and resets; SP/SN are OTA2's INP/INN ------------------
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
* Rcm2 (23.6 k, see above)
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

* --- the loop filter ------------------------------------------------------------------------------
.subckt loop_filter VINP VINN OUTP OUTN X2P X2N VCM1 VCM2 RST RSTB IB1 IB2 AVDD AVSS
XN1 VINP VINN OUTP OUTN SP1 SN1 X1P X1N RST RSTB AVDD AVSS lf_int1
XA1 SP1 SN1 X1P X1N VCM1 IB1 AVDD AVSS ota
XN2 X1P X1N VINP VINN OUTP OUTN SP2 SN2 X2P X2N RST RSTB AVDD AVSS lf_int2
XA2 SP2 SN2 X2P X2N VCM2 IB2 AVDD AVSS ota
* estimated wire load: X1 route from OTA1 to R12 of INT2
Cw_X1P X1P AVSS 20f
Cw_X1N X1N AVSS 20f
.ends loop_filter
