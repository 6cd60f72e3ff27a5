edge: dead time, held level, rail excursions and body-diode charge of one half bridge over a diode-held rise and a hard fall
.include $ROOT/spice/level_shifter.spice
* supplies: DVDD for the kit cells; PVDD from the board through 1 nH and 50 mOhm bond wires
VDVDD dvdd 0 {vdd}
VPVDD pvdd_src 0 {pvdd}
* board: regulator output and trace 50 mOhm, 1 uF decoupling with 10 mOhm ESR and 0.5 nH ESL
Rbrd pvdd_src pvdd_brd 50m
Cdec pvdd_brd dec1 1u
Rdec dec1 dec2 10m
Ldec dec2 0 0.5n
* bond wires to the chip's PVDD and PVSS
Lbwp pvdd_brd bwp 1n
Rbwp bwp pvdd 50m
Rbws pvss bws 50m
Lbws bws 0 1n

* pattern source: 1 ns edges, 50 ohm, into kit buffers on DVDD; low 20 ns, high one slot, low to 100 ns
VPAT pat 0 PWL(0 0 20n 0 21n {vdd} 51.25n {vdd} 52.25n 0)
RPAT pat pat_r 50

* leg: kit buffer, then kit buffer to IN and kit inverter to INB (as the top's logic does)
XB0 pat_r 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_1
XB1 d0 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2
XI1 d0 0 0 dvdd dvdd inb sky130_fd_sc_hd__inv_2
XLS in inb ls dvdd pvdd pvss level_shifter
XHB ls out pvdd pvss half_bridge

* LC filter, one leg: 22 uH with 1.04 ohm, 25.6 nF across the 32 ohm load
* Hold the far end at PVDD, as the other leg's filter output at full scale: about PVDD / 33 ohm flows
* into the node, so the rise is diode-held and the fall hard. far_sign = -1 gives the mirror.
.param far_sign = 1
LF out lf 22u
RLF lf fp 1.04
CF fp far 25.6n
RLOAD fp far 32
VFAR far 0 {far_sign * pvdd}

* saved: pattern, node, rails, gates, filter
.save v(pat) v(out) v(pvdd) v(pvss) v(pvdd_src) v(xhb.gp) v(xhb.gn) v(lf) v(fp)

.control
tran 50p 100n
* ngspice's times and counts for meas/merge_compare.py
rusage time trantime tranpoints traniter
* vectors for meas/edge.py
let pat = v(pat)
let out = v(out)
let pvdd_chip = v(pvdd)
let pvss_chip = v(pvss)
let pvdd_nom = v(pvdd_src)
let gp = v(xhb.gp)
let gn = v(xhb.gn)
let il = (v(lf) - v(fp)) / 1.04
set wr_singlescale
set wr_vecnames
wrdata edge.dat pat out pvdd_chip pvss_chip pvdd_nom gp gn il
.endc
.end
