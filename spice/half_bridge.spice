* half bridge: non-overlap, drivers, switches
.subckt half_bridge IN OUT PVDD PVSS

* input buffer
* minimum inverter: 10 fF on the level shifter
XMI1P in1 IN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N in1 IN PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter: four gates, 30 fF, fan-out 3
XMI2P in2 in1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2N in2 in1 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* non-overlap: sense of the NMOS gate, nlow = NOT gn, trip near Vthn
* PMOS 0.84/1: 120 uA into 20 fF sets the PMOS turn-on dead time, 1.5 to 1.8 ns drawn
* (notes/layout-dead-time.md); NMOS 4/0.5, ten times its drive, holds the trip near Vthn
XMS1P nlow gn PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1N nlow gn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* non-overlap: sense of the PMOS gate, phn = NOT gp, trip near PVDD - |Vthp|
* the mirror image: the weak NMOS 0.42/2 sets the NMOS turn-on dead time
XMS2P phn gp PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N phn gp PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PMOS path
* pa = NAND(in2, nlow): series NMOS 4 um against PMOS 2 um for equal drive; fan-out 6
XMA1 pa in2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 pa nlow PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 pa in2 pax PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 pax nlow PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pre-driver pb = NOT pa: P/N 32/16 for equal edges; fan-out 9 into the final stage
XMB1 pb pa PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pb pa PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* final driver gp = NOT pb
* pull-up 520 um, 14 ohm: holds gp against OUT's 6.5 V/ns kick through Cgd and 0.7 pF of wiring
* (400 um let it reach the 10 % line at fast: notes/layout-dead-time.md)
* pull-down 60 um, 36 ohm on 17 pF: tau 0.6 ns, a soft turn-on
XMC1 gp pb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 nf=1 m=80 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMC2 gp pb PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS path
* na = NOR(in2, phn): series PMOS 4 um against NMOS 1 um for equal drive; fan-out 3
XMD1 nax in2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 na phn nax PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 na in2 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 na phn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre-driver nb = NOT na: P/N 16/8; fan-out 6 into the final stage
XME1 nb na PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME2 nb na PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* final driver gn = NOT nb
* pull-up 60 um, 117 ohm on 6 pF: tau 0.7 ns, a soft turn-on
* pull-down 100 um, 22 ohm: holds gn to 0.1 V against OUT's rising kick (50 um crossed the 10 % line)
XMF1 gn nb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMF2 gn nb PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output switches, unit finger 5/0.5, merged per array in the drawn core
* high side 11.0 mm: Ron*W 7.04 kohm*um, 0.64 ohm typical with 9 % left for metal
XMHS OUT gp PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=2200 ad=1.45 as=1.45 pd=10.58 ps=10.58
* low side 3.4 mm: Ron*W 2.17 kohm*um, 0.64 ohm typical
XMLS OUT gn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=680 ad=1.45 as=1.45 pd=10.58 ps=10.58

* rail decoupling, damped
* Keep it behind its resistor: a plain 30 pF rang with the bond wires for 20 ns (notes/rail-ring-damping.md).
* 15 ohm: 1.2 x the ring's sqrt(4 nH / 25 pF) a leg; 48 ohm/sq x 5/16
XRDEC PVDD dec sky130_fd_pr__res_generic_po w=16 l=5
* 13 pF: 49 units of 10/10 um at 2.7 fF/um2 (7 rows of 7), thick oxide for PVDD; the ring's
* damping, not the charge, sets it (notes/half-bridge-area.md)
XMDEC PVSS dec PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 m=49 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends half_bridge
