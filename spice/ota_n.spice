* OTA, NMOS input: two-stage Miller, fully differential, continuous-time CMFB
.subckt ota_n_core INP INN OUTP OUTN S VCM IB AVDD AVSS

* bias
* reference at IB, 10 uA: as the ota cell's
XMPB PB IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDB IB AVSS PB AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 10 uA to the NMOS reference: 1 unit, drain shifted alike
XMPN PN IB AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDN NB AVSS PN AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* NMOS reference, 10 uA: IC about 3, the unit of every NMOS current below
XMNB NB NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 60 uA to the loads' bias diode: 6 units; charges their 90 pF of gate in about 1 us
XMNL PL NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* loads' bias diode, 60 uA: one XM3
XMPL PL PL AVDD AVDD sky130_fd_pr__pfet_01v8 w=360 l=10 nf=24 ad=52.2 as=56.55 pd=367 ps=397.5

* input stage
* fixed tail, 180 uA: 18 units; the CMFB's injector returns 60 of it
XMNT TAIL NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8
* input pair, 60 uA each: LVT takes the 0.97-1.19 V summing node at 1.62 V; 1000 um2 against 1/f;
* gm/Id 20
XMN1 N1 INP TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1
XMN2 N2 INN TAIL AVSS sky130_fd_pr__nfet_01v8_lvt w=500 l=2 nf=50 ad=72.5 as=75.4 pd=514.5 ps=535.1
* first-stage loads, 60 uA each: L 10 for 1/f; Vdsat 0.22 V under the 0.40 V that XM6 leaves at fast
XM3 N1 PL AVDD AVDD sky130_fd_pr__pfet_01v8 w=360 l=10 nf=24 ad=52.2 as=56.55 pd=367 ps=397.5
XM4 N2 PL AVDD AVDD sky130_fd_pr__pfet_01v8 w=360 l=10 nf=24 ad=52.2 as=56.55 pd=367 ps=397.5

* second stage
* common source, 120 uA: LVT keeps N1 above the pair's drain at slow; L 1 for 33 dB of gain
XM6A OUTP N1 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.6
XM6B OUTN N2 AVDD AVDD sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=24 ad=34.8 as=37.7 pd=247 ps=267.6
* loads, 120 uA: 12 units
XM7A OUTP NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1
XM7B OUTN NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=12 ad=17.4 as=20.3 pd=123.5 ps=144.1

* Miller compensation
* Cc 7.7 pF: GBW gm1/(2 pi Cc) about 28 MHz, under XM6's output pole (its gate is 240 um2)
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=70 l=55
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=70 l=55
* nulling resistor 1.43 kohm, about (1 + CL/Cc)/gm6 at fast: the zero on the output pole
XRZA N1 ZA AVSS sky130_fd_pr__res_high_po w=1.41 l=5
XRZB N2 ZB AVSS sky130_fd_pr__res_high_po w=1.41 l=5

* common-mode feedback
* CMFB pair, 10 uA each
XMC1 DC1 S TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMC2 DC2 VCM TC AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* CMFB tail, 20 uA: 2 units
XMCT TC NB AVSS AVSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* CMFB diode loads, 10 uA, drain shifted as the reference
XMPD1 PD1 DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDD1 DC1 AVSS PD1 AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XMPD2 PD2 DC2 AVDD AVDD sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMDD2 DC2 AVSS PD2 AVDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* injector into the tail: 6 x the sense side, 60 uA at balance, 0..120 uA of range; 3 x left the
* output common mode 2.5 us to settle after the supply ramp against Cc (notes/ota-n-startup.md)
XMTC TAIL DC1 AVDD AVDD sky130_fd_pr__pfet_01v8 w=96 l=1 nf=12 ad=13.92 as=16.24 pd=99.48 ps=116.1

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
.ends ota_n_core

* common-mode sense
.subckt ota_n_cmsense OUTP OUTN S AVSS
* 200 kohm each: a light load beside R12 (40 k)
XRSA OUTP S AVSS sky130_fd_pr__res_high_po w=0.35 l=200
XRSB OUTN S AVSS sky130_fd_pr__res_high_po w=0.35 l=200
* 0.2 pF across each: a flat divider against the CMFB gate
XCSA OUTP S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCSB OUTN S sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire load
Cw_S S AVSS 3f
.ends ota_n_cmsense

* the cell: core and its common-mode sense (the stb bench probes between them)
.subckt ota_n INP INN OUTP OUTN VCM IB AVDD AVSS
XCORE INP INN OUTP OUTN S VCM IB AVDD AVSS ota_n_core
XSENSE OUTP OUTN S AVSS ota_n_cmsense
.ends ota_n
