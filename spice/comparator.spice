* comparator
.subckt comparator INP INN REFP REFN CLK Q AVDD AVSS

* tail switch
* W 8: about 100 ohm (Ron*W 0.8 kohm*um at Vgs 1.8 V), the tail within about 50 mV of ground at the
* 0.5 mA peak; minimum L for speed (its mismatch is common to both sides)
XMT tail CLK AVSS AVSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* signal pair
* W*L 8 um2: Pelgrom 3.356/sqrt(8) x 1.06 (the kit's L, W and area factors) = 1.25 mV a device;
* L 1 um rather than W 16 keeps W 8: the drain load on IP/IQ and the overlap kick of W 8
XM1 IP INP tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2 IQ INN tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* reference pair
* the signal pair's device, so that each signal device has a twin at the same gate voltage at the trip
XM1R IP REFN tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM2R IQ REFP tail AVSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* latch NMOS
* W*L 1.2 um2: Pelgrom 3.356/sqrt(1.2) x 1.29 (the kit's factors) = 4.0 mV a device, referred to
* the input at 0.25 (inner) to 0.6 (outer comparators); W 4 rather than L 0.5, which doubled the
* decision time at slow
XM3 XP XQ IP AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 XQ XP IQ AVSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* latch PMOS
* conducts only once the NMOS pair has decided (a 50 mV Vth step moved no trip by more than the
* 1 mV ramp step): W 2 for regeneration, L 0.3
XM5 XP XQ AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 XQ XP AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
* Ron*W about 3 kohm*um: W 1 gives 3 kohm against about 40 fF, settled in 2 ns. Reset IP and IQ
* too, so that no memory of the last decision is left.
XMRP XP CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ XQ CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRP2 IP CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRQ2 IQ CLK AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters
* Read XP and XQ through equal inverters, whose load is the same in reset whatever the last
* decision: a latch read straight from XP/XQ gave 8 mV of hysteresis. W 0.5/1, minimum L: 2 fF
XIPN  SP  XP   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIPP  SP  XP   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIQN  SQ  XQ   AVSS AVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIQP  SQ  XQ   AVDD AVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch
* Q = NOR(SQ, QB), QB = NOR(SP, Q): XP falling sets Q, XQ falling clears it, reset holds.
* NMOS 1 um, series PMOS 2 um: the receiver and about 10 fF of wire in well under 1 ns
XNA1  Q   SQ   AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2  Q   QB   AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1  nq  SQ   AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2  Q   QB   nq   AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB1  QB  SP   AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB2  QB  Q    AVSS AVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB1  nqb SP   AVDD AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2  QB  Q    nqb  AVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cw_xp XP AVSS 1f
Cw_xq XQ AVSS 1f
Cw_p IP AVSS 1f
Cw_q IQ AVSS 1f
.ends comparator
