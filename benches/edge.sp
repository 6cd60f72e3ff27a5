edge bench: dead time, held level, excursions beyond the rails and body-diode charge of one half bridge over one rising (diode-held) and one falling (hard) edge of its bridge node, level shifter and kit cells driving it, LC filter and 32 ohm load carrying about PVDD / 33 ohm into the node, at the corner's vdd, pvdd and temperature
* One leg of benches/pulse.sp: bench pattern source (0 to vdd, 1 ns edges, 50 ohm) -> kit buffer on
* DVDD -> kit buffer (IN) and kit inverter (INB) -> level_shifter -> half_bridge -> bridge node -> filter.
* Pattern: low for 20 ns, then high for one slot (31.25 ns at 50 %), then low to 100 ns.
* The load's far end is held at the corner's PVDD, as the other leg's filter output at full scale: at
* the operating point the node is low and about PVDD / 33 ohm flows from the load into the node, and
* the 22 uH changes it by under 10 % in the run. So the rising edge is diode-held (NMOS off, the
* current lifts the node onto the PMOS body diode until the PMOS turns on), the falling edge hard (PMOS
* off, the node stays on the PMOS body diode until the NMOS pulls it down against the current).
* Figures (meas/edge.py): dead_rise_ns, dead_fall_ns, held_pct, over_rise_v, under_rise_v,
* over_fall_v, under_fall_v, diode_rise_pc, diode_fall_pc, il_rise_ma, il_fall_ma.

.include $ROOT/spice/level_shifter.spice
* --- supplies: DVDD for the kit cells; PVDD from the board through 1 nH and 50 mOhm bond wires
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

* --- pattern source (1 ns edges, 50 ohm) into kit buffers on DVDD
VPAT pat 0 PWL(0 0 20n 0 21n {vdd} 51.25n {vdd} 52.25n 0)
RPAT pat pat_r 50

* --- leg: kit buffer, then kit buffer to IN and kit inverter to INB (as the top's logic does)
XB0 pat_r 0 0 dvdd dvdd d0 sky130_fd_sc_hd__buf_1
XB1 d0 0 0 dvdd dvdd in sky130_fd_sc_hd__buf_2
XI1 d0 0 0 dvdd dvdd inb sky130_fd_sc_hd__inv_2
XLS in inb ls dvdd pvdd pvss level_shifter
XHB ls out pvdd pvss half_bridge

* --- filter of the architecture, one leg: 22 uH with 1.04 ohm, 25.6 nF across the 32 ohm load
* far end: the other leg's filter output held at PVDD; far_sign = -1 holds it at -PVDD instead, so
* the current flows out of the node (the mirror: rising edge hard, falling edge diode-held)
.param far_sign = 1
LF out lf 22u
RLF lf fp 1.04
CF fp far 25.6n
RLOAD fp far 32
VFAR far 0 {far_sign * pvdd}

.save v(pat) v(out) v(pvdd) v(pvss) v(pvdd_src) v(xhb.gp) v(xhb.gn) v(lf) v(fp)

.control
tran 50p 100n
rusage time trantime tranpoints traniter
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
