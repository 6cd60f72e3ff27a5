* ota: fully differential two-stage Miller OTA of the loop filter (one cell for OTA1 and OTA2).
* PMOS input pair (own n-well tied to the tail; 500 um2 each against 1/f noise), long-channel NMOS
* current-source loads, NMOS common-source second stages with PMOS current-source loads, Miller
* capacitors with nulling resistors, continuous-time common-mode feedback: res_high_po sense
* resistors (with MIM feed-forward caps) average the outputs onto S (cell ota_cmsense); an NMOS pair
* compares S with VCM and steers a share of the input tail current. The CMFB current enters at
* the tail, so its noise is common mode and the pair rejects it. Bias mirrored from IB: the cell
* holds the diode-connected PMOS reference at IB; the top (or a bench) sinks 10 uA out of IB.
* OUTP-OUTN rises with INP-INN.
* Ports of ota: INP INN OUTP OUTN VCM IB AVDD AVSS. ota = ota_core + ota_cmsense (the stb bench
* places its loop-gain probe between the two, at the output).
* Operating point (typical, AVDD 1.8 V, inputs at 0.25 V, VCM 0.9 V): IB 10 uA; bias diodes 2 x 10 uA;
* input tail 100 uA fixed + 20 uA from the CMFB; first-stage loads 60 uA each; second stages 150 uA
* a side; CMFB tail 20 uA: 470 uA from AVDD.
* Input common mode: sky130 pfet_01v8 |Vgs| is about 1.0 V (1.14 V at ss, -40 C) at this current
* density, so with a 1.62 V AVDD the pair keeps its tail in saturation only up to about 0.35 V:
* the summing nodes are held near 0.25 V by Rcm (loop_filter.spice).
* 1/f noise: input-referred flicker of a load is (gm3/gm1)^2 * Kf/(Cox W L f); at a fixed Vov this is
* proportional to I3/L^2, so the loads are 16 um long (a first cut with 20/1 loads gave 306 uVrms).
* Junction areas: finger width wf = W/nf, diffusion strips 0.29 um long, drain strips nf/2 and
* source strips nf/2+1 (nf even): ad = nd*wf*0.29, as = ns*wf*0.29, pd = nd*2*(wf+0.29), ps likewise.
.subckt ota_core INP INN OUTP OUTN S VCM IB AVDD AVSS

* --- bias ---------------------------------------------------------------------------------------
* PMOS reference at IB, 10 uA: W/L 16/1, inversion coefficient about 6 (gm/Id about 15), Vdsat
* about 0.12 V so the mirrored tail keeps saturation with 0.15 V across it at AVDD 1.62 V.
XMPB IB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* 10 uA into each NMOS bias diode: 1 unit of the reference.
XMPN NB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMPN2 NB2 IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* NMOS bias diode of the CMFB tail, 10 uA: W/L 10/1, inversion coefficient about 3, so the CMFB
* tail (2 units) is saturated with the 0.19 V that VCM 0.81 V minus the pair's Vgs leaves at ss, -40 C.
XMNB NB NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* NMOS bias diode of the first-stage loads, 10 uA: W/L 24/16 (Vov about 0.23 V), one sixth of XM3.
XMNB2 NB2 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=24 l=16 nf=2 ad=3.48 as=6.96 pd=24.6 ps=49.2

* --- input stage --------------------------------------------------------------------------------
* fixed tail, 100 uA: 10 units of the reference (current ratio by W at equal L).
XMPT TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=165 ps=185
* input pair, 60 uA each: W/L 500/1 = 500 um2 for 1/f noise (flicker PSD ~ 1/(W L)); inversion
* coefficient about 1 gives gm about 0.9 mS (gm/Id 15): white noise 2*4kT*(2/3)/gm is about
* 5 nV/rtHz differential, and GBW = gm1/(2 pi Cc) about 60 MHz with Cc 2.2 pF.
* Body tied to the tail (own n-well), so no body effect raises |Vt|.
XMP1 N1 INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514 ps=535
XMP2 N2 INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=500 l=1 nf=50 ad=72.5 as=75.4 pd=514 ps=535
* first-stage NMOS loads, 60 uA each: 6 units of XMNB2 (W 144 against 24, L 16); Vov about 0.23 V
* against the 0.4 V (ff, 85 C) that the second-stage Vgs leaves across them; L 16 for 1/f (above).
XM3 N1 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=144 l=16 nf=8 ad=20.9 as=26.1 pd=146 ps=183
XM4 N2 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=144 l=16 nf=8 ad=20.9 as=26.1 pd=146 ps=183

* --- second stage -------------------------------------------------------------------------------
* NMOS common source, 150 uA: W/L 60/0.5, gm/Id about 16 gives gm6 about 2.4 mS, so the
* output pole gm6/(2 pi CL) with CL about 3.5 pF (the summing node's pair gate through C1) sits
* near 110 MHz, above twice the loop's unity-gain frequency.
XM6A OUTP N1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
XM6B OUTN N2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
* PMOS loads, 150 uA: 15 units of the reference; Vdsat about 0.12 V leaves the +0.45 V swing
* (1.26 V at AVDD 1.62 V) 0.24 V of margin.
XM7A OUTP IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=268
XM7B OUTN IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=268

* --- Miller compensation ------------------------------------------------------------------------
* Cc 2.2 pF (MIM 1110 um2 at 2 fF/um2): GBW = gm1/(2 pi Cc) about 60 MHz at typical, so that the
* integrator loop (feedback factor C1/(C1+Cin) about 0.9) crosses near 50 MHz.
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=37
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=37
* nulling resistor about 0.9 kohm = (1 + CL/Cc)/gm6: moves the right-half-plane zero gm6/Cc into
* the left half plane near the output pole (res_high_po 221 ohm heads + 230.3 ohm/um at w 1.41).
XRZA N1 ZA AVSS sky130_fd_pr__res_high_po w=1.41 l=2.7
XRZB N2 ZB AVSS sky130_fd_pr__res_high_po w=1.41 l=2.7

* --- common-mode feedback -----------------------------------------------------------------------
* CMFB pair, 10 uA each: W/L 20/1 in weak inversion (Vgs about 0.62 V at ss, -40 C) so that
* VCM down to 0.81 V leaves the tail in saturation.
XMC1 DC1 S TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XMC2 DC2 VCM TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* CMFB tail, 20 uA: 2 units of the NMOS bias diode XMNB.
XMCT TC NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* PMOS diode loads of the CMFB pair, 10 uA: same unit as the reference (16/1).
XMPD1 DC1 DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMPD2 DC2 DC2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* controlled tail, 2 x the sense-side current (20 uA at balance, 0..40 uA of range, +-17% of the
* 120 uA the loads take): a rising output common mode raises S, XMC1's current and this tail
* share; the extra current lifts N1 and N2, and the second stages pull the outputs down.
XMTC TAIL DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=32 l=1 nf=2 ad=4.64 as=9.28 pd=32.6 ps=65.2

* --- estimated wire loads -----------------------------------------------------------------------
* estimated wire load: first-stage outputs (short routes to the Miller caps and second stage)
Cw_N1 N1 AVSS 5f
Cw_N2 N2 AVSS 5f
* estimated wire load: outputs (route to the sense resistors and out of the cell)
Cw_OUTP OUTP AVSS 10f
Cw_OUTN OUTN AVSS 10f
* estimated wire load: tail of the wide input pair
Cw_TAIL TAIL AVSS 10f
* estimated wire load: CMFB mirror node
Cw_DC1 DC1 AVSS 5f
.ends ota_core

* --- the common-mode sense: averages OUTP and OUTN onto S, the CMFB pair's gate ---------------------
.subckt ota_cmsense OUTP OUTN S AVSS
* sense resistors 200 kohm each (res_high_po w 0.35: 716 ohm heads + 994 ohm/um): load the
* outputs far less than R12 (38 k); MIM 0.2 pF across each keeps the sense fast against the
* CMFB pair's gate capacitance (pole at 1/(2 pi 100k*0.4p) = 4 MHz turned into a flat divider).
XRSA OUTP S AVSS sky130_fd_pr__res_high_po w=0.35 l=200
XRSB OUTN S AVSS sky130_fd_pr__res_high_po w=0.35 l=200
XCSA OUTP S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSB OUTN S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire load: sense node
Cw_S S AVSS 3f
.ends ota_cmsense

* --- the cell: core and its common-mode sense on the output nodes ----------------------------------
.subckt ota INP INN OUTP OUTN VCM IB AVDD AVSS
XCORE INP INN OUTP OUTN S VCM IB AVDD AVSS ota_core
XSENSE OUTP OUTN S AVSS ota_cmsense
.ends ota
