* level shifter: DVDD to PVDD, powers up low
.subckt level_shifter IN INB OUT DVDD PVDD PVSS

* latch
* pull-downs: 680 uA at ss, Vgs 1.62 V: 3x the latch PMOS they overpower (4x at ff)
XMN1 a IN PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2 b INB PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* latch PMOS: the widest the pull-downs overpower 3:1; 30 fF to PVDD in 0.45 ns at ss
XMP1 a b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 b a PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* output inverter OUT = NOT a: P/N 4/2 for equal edges (135 vs 2 x 101 uA/um), 0.1 ns into 20 fF
XMO1 OUT a PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO2 OUT a PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy inverter on b: a's load on b, so rise and fall delays match within 1 ns
XMD1 outd b PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 outd b PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DVDD sense and power-up hold (finding H)
* weak load 0.42/20: 1.6 uA (5 uW from PVDD); MNS 1/1 trips near Vth + 0.2 V of DVDD
XMPS s1 PVSS PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS s1 DVDD PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two minimum inverters square the slow s1 into dvdd_low
XMS1P s2 s1 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1N s2 s1 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS2P dvdd_low s2 PVDD PVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2N dvdd_low s2 PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold: 2 um at full PVDD drive pulls b low against MP2, off once a rises
XMNH b dvdd_low PVSS PVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
Cw_a a PVSS 2f
Cw_b b PVSS 2f
.ends level_shifter
