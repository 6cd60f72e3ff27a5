* ota: fully differential two-stage Miller OTA of the loop filter (one cell for OTA1 and OTA2).
* Low-threshold PMOS input pair (sky130_fd_pr__pfet_01v8_lvt, n-well at AVDD; 1000 um2 each
* against 1/f noise), long-channel NMOS current-source loads, NMOS common-source second stages
* with PMOS current-source loads, Miller capacitors with nulling resistors, continuous-time
* common-mode feedback: res_high_po sense resistors (with MIM feed-forward caps) average the outputs
* onto S (cell ota_cmsense); an NMOS pair compares S with VCM and steers a share of the input tail
* current. The CMFB current enters at the tail, so its noise is common mode and the pair rejects it.
* Bias mirrored from IB: the cell holds the PMOS reference at IB, its drain held at the tail's |Vds|
* (notes/ota-cm-offset.md); the top (or a bench) sinks 10 uA out of IB. OUTP-OUTN rises with INP-INN.
* Ports of ota: INP INN OUTP OUTN VCM IB AVDD AVSS. ota = ota_core + ota_cmsense (the stb bench
* places its loop-gain probe between the two, at the output).
* Operating point (typical, AVDD 1.8 V, inputs at 0.5 V, VCM 0.9 V): IB 10 uA; bias diodes 10 + 60 uA;
* input tail 150 uA fixed + 30 uA from the CMFB; first-stage loads 90 uA each; second stages 140 uA
* a side; CMFB tail 20 uA: 560 uA from AVDD (the stb bench measured 516 / 521 / 524 uA a cell
* at slow / typical / fast before the loads' bias diode went from 10 to 60 uA).
* Input common mode: the LVT pair's |Vgs| in place (inputs 0.5 V, n-well at AVDD) is 0.83 V at ss,
* -40 C, AVDD 1.62 V; 0.70 V at tt; 0.58 V at ff, 85 C, 1.98 V (stb bench .op); a regular pfet_01v8
* needs about 1.0 V at tt and 1.14 V at ss with its well at its source. So with AVDD 1.62 V the tail
* keeps 0.24 V or more (Vdsat 0.11 V) up to inputs of 0.55 V: the summing nodes sit near 0.5 V
* (Rcm in loop_filter.spice). 1/f checked before the change (/tmp device .noise, one device at 60 uA,
* well at source, input-referred at 100 Hz): pfet_01v8 500/1 62 / 54 / 66 nV/rtHz at tt / ss / ff,
* LVT 500/1 42 / 40 / 42, LVT 500/2 28 (tt): the LVT device is no noisier, rather quieter.
* 1/f noise of the loads, input-referred: (gm3/gm1)^2 * Kf/(Cox W3 L3 f). With the pair in weak
* inversion (gm1 = I/(n Ut)) and gm3 = 2I/Vov3, W3 L3 = 2 I L3^2/(k' Vov3^2), this is
* 2 k' Kf (n Ut)^2/(Cox I L3^2 f): it falls with the first-stage current I and with L3^2, whatever
* Vov3. Their white noise, (8kT/3) gm3/gm1^2, falls as 1/(I Vov3). Hence 90 uA and L3 = 20 um.
* Junction areas: finger width wf = W/nf, diffusion strips 0.29 um long, drain strips nf/2 and
* source strips nf/2+1 (nf even): ad = nd*wf*0.29, as = ns*wf*0.29, pd = nd*2*(wf+0.29), ps likewise.
.subckt ota_core INP INN OUTP OUTN S VCM IB AVDD AVSS

* --- bias ---------------------------------------------------------------------------------------
* PMOS reference at IB, 10 uA: W/L 16/1, inversion coefficient about 6 (gm/Id about 15), Vdsat
* about 0.12 V so the mirrored tail keeps saturation with 0.15 V across it at AVDD 1.62 V.
XMPB PB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* drain shifter, gate at AVSS: 24/1 at 10 uA has |Vgs| = vsum + the pair's |Vgs| within 0.08 V, so
* every PMOS mirror of IB sits at the tail's |Vds| (0.31 V at slow, not 1.24; ratio within 0.3 %).
XMDB IB AVSS PB AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 10 uA into the CMFB's NMOS bias diode: 1 unit of the reference, drain shifted alike.
XMPN PN IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMDN NB AVSS PN AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 60 uA into the loads' bias diode: 6 units. The loads' gates (2 x 270 x 20 um plus the diode's
* 180 x 20 um, about 14400 um2, some 120 pF) start from 0 V with the supply ramp; at 10 uA they took
* about 7 us to reach their 0.75 V, and the integrators came out of reset with OTAs not yet biased
* (notes/ota-bias-startup.md). 60 uA brings that to about 1.5 us, for 50 uA more a cell.
XMPN2 PN2 IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
* its drain shifter: 6 units of XMDB, so the loads' current tracks the tail's.
XMDN2 NB2 AVSS PN2 AVDD sky130_fd_pr__pfet_01v8 w=144 l=1 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54
* NMOS reference of the CMFB tail, 10 uA: W/L 10/1, inversion coefficient about 3; its drain sits
* where the tail's does (VCM less the pair's Vgs, 0.12 V at ss, -40 C) through XMCR.
XMNB NBS NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* replica of one CMFB pair device at VCM, 10 uA as at balance: tail 20.0 uA at every corner, not 18.0.
XMCR NB VCM NBS AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* NMOS bias diode of the first-stage loads, 60 uA: W/L 180/20 (Vov about 0.23 V), two thirds of XM3.
XMNB2 NB2 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=180 l=20 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06

* --- input stage --------------------------------------------------------------------------------
* fixed tail, 150 uA: 15 units of the reference (current ratio by W at equal L and finger width 8 um).
XMPT TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28
* input pair, 90 uA each, LVT: W/L 500/2 = 1000 um2 for 1/f noise (flicker PSD ~ 1/(W L); at equal
* area L 2 gave 28 nV/rtHz at 100 Hz against 31 for 1000/1 in the device .noise); moderate
* inversion, gm/Id about 14, gm1 about 1.24 mS at tt: white noise sqrt(2*(8kT/3)/gm1) is about
* 4.2 nV/rtHz differential, and GBW = gm1/(2 pi Cc) about 60 MHz with Cc 3.3 pF.
* n-well at AVDD, not at the tail: the body effect raises |Vt| most where the headroom is widest
* (ff, 1.98 V: |Vgs| 0.58 V instead of 0.39 V), which keeps the pair's |Vds| at 0.43 V instead of
* 0.25 V above the first-stage outputs (second-stage Vgs); with the well at the tail OTA1's gain
* fell to 59 dB at fast, now 70 dB. At ss, 1.62 V it costs about 0.08 V of the tail's headroom.
XMP1 N1 INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514 ps=535
XMP2 N2 INN TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514 ps=535
* first-stage NMOS loads, 90 uA each: 1.5 times XMNB2 (W 270 against 180, L 20); Vdsat 0.21 V (tt)
* to 0.25 V (ff) against the 0.63 V or more (ff, 85 C) that the second-stage Vgs leaves across
* them; L 20 (the kit's longest bin) for 1/f (header).
XM3 N1 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=270 l=20 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
XM4 N2 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=270 l=20 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8

* --- second stage -------------------------------------------------------------------------------
* NMOS common source, 150 uA: W/L 60/0.5, gm/Id about 16 gives gm6 about 2.4 mS, so the
* output pole gm6/(2 pi CL) with CL about 3.5 pF (the summing node's pair gate through C1) sits
* near 110 MHz, above twice the loop's unity-gain frequency.
XM6A OUTP N1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
XM6B OUTN N2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
* PMOS loads, 140 uA: 14 units of the reference (142 uA at typical, |Vds| 0.9 V against the
* reference's 0.57); Vdsat about 0.12 V leaves the +0.45 V swing 0.24 V of margin at 1.62 V.
XM7A OUTP IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=224 l=1 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7
XM7B OUTN IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=224 l=1 nf=28 ad=32.48 as=34.8 pd=232.12 ps=248.7

* --- Miller compensation ------------------------------------------------------------------------
* Cc 3.3 pF (MIM 1650 um2 at 2 fF/um2): GBW = gm1/(2 pi Cc) about 60 MHz at typical, so that the
* integrator loop (feedback factor C/(C + Cin) below 1 with the LVT pair's gate) crosses near 50 MHz.
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=55
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=55
* nulling resistor about 0.9 kohm = (1 + CL/Cc)/gm6: moves the right-half-plane zero gm6/Cc into
* the left half plane near the output pole (res_high_po 221 ohm heads + 230.3 ohm/um at w 1.41).
XRZA N1 ZA AVSS sky130_fd_pr__res_high_po w=1.41 l=2.7
XRZB N2 ZB AVSS sky130_fd_pr__res_high_po w=1.41 l=2.7

* --- common-mode feedback -----------------------------------------------------------------------
* CMFB pair, 10 uA each: W/L 20/1 near weak inversion (gm/Id about 23, Vgs 0.70 V at ss, -40 C),
* so that VCM down to 0.81 V leaves the tail 0.12 V.
XMC1 DC1 S TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XMC2 DC2 VCM TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* CMFB tail, 20 uA: 2 units of XMNB, at XMNB's Vds (0.12 V at ss, -40 C: matched, not headroom).
XMCT TC NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* PMOS diode loads of the CMFB pair, 10 uA: same unit as the reference (16/1), each with the
* reference's drain shifter (XMDB) so that XMTC mirrors XMPD1 at equal |Vds|.
XMPD1 PD1 DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMDD1 DC1 AVSS PD1 AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPD2 PD2 DC2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMDD2 DC2 AVSS PD2 AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* controlled tail, 3 x the sense-side current (30 uA at balance, 0..60 uA of range, +-17% of the
* 180 uA the loads take): a rising output common mode raises S, XMC1's current and this tail
* share; the extra current lifts N1 and N2, and the second stages pull the outputs down.
XMTC TAIL DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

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
