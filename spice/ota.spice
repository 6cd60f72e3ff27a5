* OTA: two-stage Miller, fully differential, continuous-time CMFB
.subckt ota_core INP INN OUTP OUTN S VCM IB AVDD AVSS

* bias
* reference at IB, 10 uA: IC about 6, Vdsat 0.12 V leaves the tail 0.15 V at 1.62 V
XMPB PB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* drain shifter, gate at AVSS: the reference at the tail's |Vds| (ratio within 0.3 %)
XMDB IB AVSS PB AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 10 uA to the CMFB's NMOS reference: 1 unit, drain shifted alike
XMPN PN IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMDN NB AVSS PN AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 60 uA to the loads' bias diode: 6 units; charges their 120 pF of gate in 1.5 us, not 7
* (notes/ota-bias-startup.md)
XMPN2 PN2 IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.06
* its drain shifter: 6 units of XMDB
XMDN2 NB2 AVSS PN2 AVDD sky130_fd_pr__pfet_01v8 w=144 l=1 nf=24 ad=20.88 as=22.62 pd=150.96 ps=163.54
* CMFB tail reference, 10 uA: IC about 3
XMNB NBS NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* replica of a CMFB pair device at VCM: the reference's drain where the tail's sits
XMCR NB VCM NBS AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* loads' bias diode, 60 uA: two thirds of XM3, Vov 0.23 V
XMNB2 NB2 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=180 l=20 nf=12 ad=26.1 as=30.45 pd=183.48 ps=214.06

* input stage
* fixed tail, 150 uA: 15 units of the reference
XMPT TAIL IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=240 l=1 nf=30 ad=34.8 as=37.12 pd=248.7 ps=265.28
* input pair, 90 uA each: LVT for input range at 0.5 V; 1000 um2 against 1/f; gm/Id 14 for
* 4.2 nV/rtHz; n-well at AVDD keeps the pair's |Vds| at ff (gain 70 dB, not 59)
XMP1 N1 INP TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514 ps=535
XMP2 N2 INN TAIL AVDD sky130_fd_pr__pfet_01v8_lvt w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514 ps=535
* first-stage loads, 90 uA each: 1.5 x XMNB2; L 20 for 1/f, Vdsat 0.25 V under the 0.63 V they get
XM3 N1 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=270 l=20 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8
XM4 N2 NB2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=270 l=20 nf=18 ad=39.15 as=43.5 pd=275.2 ps=305.8

* second stage
* common source, 120 uA: gm6 2.05 mS puts the output pole near 95 MHz, twice the loop's crossover
XM6A OUTP N1 AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
XM6B OUTN N2 AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3
* loads, 120 uA: 12 units (AVDD budget, notes/avdd-idle-budget.md); Vdsat 0.12 V leaves the +0.45 V
* swing 0.24 V at 1.62 V
XM7A OUTP IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XM7B OUTN IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54

* Miller compensation
* Cc 3.3 pF: GBW gm1/(2 pi Cc) about 60 MHz, the integrator loop crossing near 50 MHz
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=30 l=55
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=30 l=55
* nulling resistor 1.08 kohm, about 1.1 x (1 + CL/Cc)/gm6: the zero just under the output pole
* (fast 63 deg; 1.2 kohm runs slow's crossing to 98 MHz)
XRZA N1 ZA AVSS sky130_fd_pr__res_high_po w=1.41 l=3.5
XRZB N2 ZB AVSS sky130_fd_pr__res_high_po w=1.41 l=3.5

* common-mode feedback
* CMFB pair, 10 uA each: gm/Id 23, Vgs 0.70 V at ss leaves the tail 0.12 V at VCM 0.81 V
XMC1 DC1 S TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
XMC2 DC2 VCM TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* CMFB tail, 20 uA: 2 units of XMNB, at its Vds
XMCT TC NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
* CMFB diode loads, 10 uA: the reference's unit and drain shifter, so XMTC mirrors at equal |Vds|
XMPD1 PD1 DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMDD1 DC1 AVSS PD1 AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPD2 PD2 DC2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XMDD2 DC2 AVSS PD2 AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* controlled tail: 3 x the sense side, 30 uA at balance, 0..60 uA of range (+-17 % of the loads')
XMTC TAIL DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

* estimated wire loads
* first-stage outputs
Cw_N1 N1 AVSS 5f
Cw_N2 N2 AVSS 5f
* outputs
Cw_OUTP OUTP AVSS 10f
Cw_OUTN OUTN AVSS 10f
* tail of the wide pair
Cw_TAIL TAIL AVSS 10f
* CMFB mirror node
Cw_DC1 DC1 AVSS 5f
.ends ota_core

* common-mode sense
.subckt ota_cmsense OUTP OUTN S AVSS
* 200 kohm each: a light load beside R12 (40 k)
XRSA OUTP S AVSS sky130_fd_pr__res_high_po w=0.35 l=200
XRSB OUTN S AVSS sky130_fd_pr__res_high_po w=0.35 l=200
* 0.2 pF across each: the 4 MHz pole against the CMFB gate made a flat divider
XCSA OUTP S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSB OUTN S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire load
Cw_S S AVSS 3f
.ends ota_cmsense

* the cell: core and its common-mode sense (the stb bench probes between them)
.subckt ota INP INN OUTP OUTN VCM IB AVDD AVSS
XCORE INP INN OUTP OUTN S VCM IB AVDD AVSS ota_core
XSENSE OUTP OUTN S AVSS ota_cmsense
.ends ota
