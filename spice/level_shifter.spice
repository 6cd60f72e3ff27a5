* level_shifter: 1.8 V (DVDD) to PVDD logic level shifter for one bridge leg.
* A cross-coupled g5v0d10v5 PMOS latch (nodes a, b) flipped by g5v0d10v5 NMOS pull-downs whose gates
* are driven by IN and INB (1.8 V swing from kit standard cells on DVDD: a buffer and an inverter).
* OUT = NOT a, so OUT follows IN: IN high pulls a low and OUT goes to PVDD; INB high pulls b low,
* MP1 then pulls a to PVDD and OUT goes to PVSS. A dummy inverter on b loads b as the output
* inverter loads a, so both latch nodes move alike and the rise and fall delays stay matched
* (target within 1 ns; the pulse bench's ls_skew_ns, rise less fall delay from IN at 50% of DVDD
* to OUT at 50% of PVDD: -0.14 ns typical, -0.13 ns slow, -0.15 ns fast).
* Ports, in order: IN INB OUT DVDD PVDD PVSS
*
* Power-up (design-review finding H): with PVDD up and DVDD absent, IN = INB = 0 and both
* pull-downs are off, so the latch alone would pick a state by mismatch. A PVDD-domain sense of
* DVDD holds it low instead: MNS (gate on DVDD) against the weak always-on load MPS gives s1, high
* while DVDD is below 0.96 V (tt; 1.05 V at ss -40 C, 0.87 V at ff 85 C, simulated on a DVDD ramp
* with PVDD up); two inverters
* square it into dvdd_low, which turns on MNH and holds b at PVSS, so a = PVDD and OUT = PVSS (the
* half bridge then holds its low-side switch on). With DVDD up (1.62-1.98 V) s1 sits near PVSS,
* dvdd_low = 0, MNH is off and the latch follows IN/INB. The hold is static: it holds for as long as
* DVDD stays low, whatever PVDD does, and also while DVDD ramps up until it passes the trip point.
* If DVDD is up and PVDD absent, every node here is at PVSS (OUT low). Simulated once (not a signoff
* bench): PVDD ramped 0 to 3.0/3.3/3.6 V in 10 us with DVDD at 0 at ss/tt/ff: OUT stays below 0.7 V
* (while PVDD is still under 1.3 V and no device here conducts) and at 0 V once PVDD is up.
*
* Operating point (typical tt, 27 C, DVDD 1.8 V, PVDD 3.3 V): static current only in the DVDD
* sense, 1.6 uA from PVDD (MPS in saturation; 1.3 uA ss, 1.9 uA ff), 5 uW; the latch and inverters draw current only
* while switching. Pull-down current 101 uA/um at Vgs = DVDD (68 uA/um at ss, -40 C, 1.62 V);
* latch PMOS 135 uA/um at Vsg = PVDD (111 uA/um ss, 163 uA/um ff): kit g5v0d10v5 at L = 0.5 um.
* Junction areas: single fingers, diffusion 0.29 um beyond the gate on each side:
* ad = as = 0.29*W, pd = ps = 2*(W + 0.29).
.subckt level_shifter IN INB OUT DVDD PVDD PVSS

* pull-downs: 10 um each gives 680 uA at the slowest drive (ss, -40 C, Vgs 1.62 V), 3x the
* 2 um latch PMOS it must overpower (222 uA at ss, Vsg 3.0 V); ratio 4x at ff (1.34 mA vs 0.33 mA)
XMN1 a IN PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 b INB PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* latch PMOS: 2 um, the widest that the pull-downs overpower 3:1 (above); pulls a 30 fF latch node
* to PVDD in about 3.3 V * 30 fF / 220 uA = 0.45 ns at ss
XMP1 a b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 b a PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter OUT = NOT a: drives the half bridge's input inverter (about 20 fF) plus wire;
* P/N 4/2 um for equal pull-up and pull-down (135 vs 2x101 uA/um at tt): about 0.1 ns each way
XMO1 OUT a PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 OUT a PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy inverter on b: the same gate load as the output inverter puts on a (matched latch nodes)
XMD1 outd b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 outd b PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --- DVDD sense and power-up hold (finding H) ---
* MPS: always-on weak load, W/L 0.42/20 so that it sources about 1.6 uA (5 uW from PVDD) when
* DVDD is up; MNS: W/L 1/1, 1.6 uA at Vgs a little above Vth, which sets the trip near Vth + 0.2 V
XMPS s1 PVSS PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS s1 DVDD PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two minimum inverters square s1 (which moves slowly through the 2 uA load) into dvdd_low
XMS1P s2 s1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N s2 s1 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2P dvdd_low s2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N dvdd_low s2 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold: 2 um with a full PVDD gate drive pulls b low; the only device against it is the 2 um latch
* PMOS MP2, which is off once a is high (a rises through MP1 as soon as b is low)
XMNH b dvdd_low PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads (short local wires inside the cell)
Cw_a a PVSS 2f
Cw_b b PVSS 2f
.ends level_shifter
