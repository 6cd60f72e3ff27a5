* half_bridge: one leg of the H-bridge on PVDD: input buffer, non-overlap (dead-time) generator,
* tapered gate drivers and the output switches, a PMOS high side and an NMOS low side.
* OUT follows IN: IN high turns the NMOS off, then (once its gate is sensed low) the PMOS on,
* and OUT goes to PVDD; IN low turns the PMOS off, then (once its gate is sensed high) the NMOS on.
* Ports, in order: IN OUT PVDD PVSS. Gate nets gp (PMOS switch) and gn (NMOS switch) are named for
* benches (v(xhb.gp), v(xhb.gn)).
*
* Non-overlap: gp = NAND(IN, nlow) through two inverters, gn = NOR(IN, phn) through two inverters,
* where nlow = NOT gn from a low-trip sense inverter (trips near Vthn, about 25% of PVDD) and
* phn = NOT gp from a high-trip sense inverter (trips near PVDD - |Vthp|, about 75% of PVDD).
* A switch turns on only after the other's gate has been seen off at its own gate, so the dead time
* (10% gate drive to 10% gate drive) is the sense + gate + driver delay less the time the
* turning-off gate takes from the sense trip to 10%; it tracks the corners because both are
* delays of the same g5v0d10v5 devices. Target 1 to 3 ns at every corner; the pulse bench on the
* drawn core gave 1.67 to 1.98 ns typical, 1.77 to 2.17 ns slow, 1.55 to 1.84 ns fast (both legs,
* every edge).
*
* Switches (Ron*W of the kit at Vgs = PVDD, Vds = 50 mV, L = 0.5 um, simulated in ngspice):
*   PMOS  7.04 kohm*um tt 27 C 3.3 V; 6.68 ss -40 C 3.0 V; 7.12 ff 85 C 3.6 V
*   NMOS  2.17 kohm*um tt;             1.93 ss;            2.35 ff
* Ron <= 0.7 ohm typical with about 9% left for metal: W >= Ron*W / 0.64 ohm, so
*   PMOS 11.0 mm: Ron 0.64 ohm tt, 0.61 ss, 0.65 ff;  NMOS 3.4 mm: 0.64 tt, 0.57 ss, 0.69 ff.
* (ss at -40 C has the lower Ron: mobility rises in the cold more than Vth does.)
* Unit finger: W/L 5/0.5 um, one gate finger; PMOS 2200 units, NMOS 680 units, written here as one
* instance with m (the drawn array will be merged to one device per array).
* Gate charge (simulated, source = drain = PVDD): 48.6 pC PMOS + 18.0 pC NMOS per cycle, 66.6 pC;
* at the 2 MHz idle carrier 66.6 pC * 3.3 V * 2 MHz = 0.44 mW a leg before Miller and drivers.
* Pulse bench, both legs with level shifters, filter and load at idle: PVDD 1.32 mW typical
* (1.02 mW slow, 1.67 mW fast), against a budget of about 3.5 mW.
*
* Operating point (typical): static current zero apart from leakage; every node is at PVDD or
* PVSS between edges. Junction areas: single fingers, 0.29 um diffusion beyond the gate each side,
* ad = as = 0.29*W, pd = ps = 2*(W + 0.29) per finger (the unshared upper bound of the array).
.subckt half_bridge IN OUT PVDD PVSS

* --- input buffer: two minimum inverters, a light load for the level shifter (about 10 fF)
* and a restored edge for both paths of the non-overlap generator
XMI1P in1 IN PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N in1 IN PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second inverter drives the NAND and NOR inputs (4 gates, about 30 fF): fan-out 3
XMI2P in2 in1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMI2N in2 in1 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- sense of the NMOS gate: nlow = NOT gn, trip near Vthn
* PMOS 0.84/1: charges nlow (about 20 fF drawn, with the NAND input) at about 120 uA, the PMOS
* turn-on dead time 1.5 to 1.8 ns on the drawn core (0.42/2 gave 3.0 to 3.9 ns:
* notes/layout-dead-time.md); NMOS 4/0.5, about 10 times its drive, keeps the trip near Vthn
XMS1P nlow gn PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS1N nlow gn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- sense of the PMOS gate: phn = NOT gp, trip near PVDD - |Vthp|: PMOS 4/0.5 um against NMOS
* 0.42/2 um (the mirror image of the NMOS-gate sense; the weak NMOS sets that edge's dead time)
XMS2P phn gp PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2N phn gp PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* --- PMOS path: pa = NAND(in2, nlow); series NMOS 4 um each (2 um effective) against PMOS 2 um each,
* for equal drive (2.2 vs 7.0 kohm*um); drives the 48 um pre-driver (about 70 fF): fan-out 6
XMA1 pa in2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 pa nlow PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 pa in2 pax PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 pax nlow PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pre-driver pb = NOT pa: P/N 32/16 um (about 65 fF in), drives the 460 um final stage (about 0.6 pF):
* fan-out 9; P/N 2:1 for equal edges (7.0 vs 2.2 kohm*um, less velocity saturation in the PMOS)
XMB1 pb pa PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 pb pa PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* final PMOS-gate driver gp = NOT pb
* pull-up PMOS 520 um (80 fingers of 6.5/0.5), 14 ohm from Ron*W: holds gp against the kick of
* OUT falling at 6.5 V/ns through Cgd and the drawn core's 0.7 pF of gp-to-OUT wiring; 400 um let
* the kick reach 0.38 V at fast, over the 10% gate-drive line (notes/layout-dead-time.md)
* pull-down NMOS 60 um, 36 ohm on about 17 pF (gate 14.7 pF + wire): tau 0.6 ns, a soft turn-on
XMC1 gp pb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=6.5 l=0.5 nf=1 m=80 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMC2 gp pb PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- NMOS path: na = NOR(in2, phn); series PMOS 4 um each against NMOS 1 um each (equal drive);
* drives the 24 um pre-driver (about 35 fF): fan-out 3
XMD1 nax in2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 na phn nax PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 na in2 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 na phn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pre-driver nb = NOT na: P/N 16/8 um, drives the 160 um final stage (about 0.2 pF): fan-out 6
XME1 nb na PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME2 nb na PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* final NMOS-gate driver gn = NOT nb. Pull-up (switch on) PMOS 60 um, 117 ohm, on about 6 pF
* (gate 5.4 pF + wire): tau 0.7 ns, a soft turn-on; pull-down (switch off, and holding it off) NMOS
* 100 um, 22 ohm: holds gn against the kick of a rising OUT through Cgd (about 1 pF at 10 V/ns,
* 10 mA: 0.2 V at 50 um crossed the 10% line; 0.1 V at 100 um)
XMF1 gn nb PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMF2 gn nb PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- output switches: unit finger W/L 5/0.5 um; sizes from Ron*W above
* high side: PMOS 2200 units = 11.0 mm, Ron 0.64 ohm tt (0.61 ss, 0.65 ff)
XMHS OUT gp PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 m=2200 ad=1.45 as=1.45 pd=10.58 ps=10.58
* low side: NMOS 680 units = 3.4 mm, Ron 0.64 ohm tt (0.57 ss, 0.69 ff)
XMLS OUT gn PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1 m=680 ad=1.45 as=1.45 pd=10.58 ps=10.58

* --- rail decoupling, damped
* Keep the decoupling behind its resistor: a plain 30 pF let the rails ring against the bond wires
* for some 20 ns after each edge (notes/rail-ring-damping.md).
* 15 ohm: 1.2 x the ring's sqrt(4 nH / 25 pF) a leg; 48 ohm/sq x 5/16
XRDEC PVDD dec sky130_fd_pr__res_generic_po w=16 l=5
* 13 pF: 49 units of 10/10 um at 2.7 fF/um2 (7 rows of 7), thick oxide for PVDD; the ring's
* damping, not the charge, sets it (notes/half-bridge-area.md)
XMDEC PVSS dec PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 nf=1 m=49 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends half_bridge
