pulse: one-slot pulse level of each bridge node and least dead time, level shifters to half bridges, LC filter and 32 ohm load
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

* pattern sources: 1 ns edges, 50 ohm, into kit buffers on DVDD
* Both legs low for 100 ns, then samples of 8 slots (slot g at 100 ns + g 31.25 ns), code 4 but for
* codes 0, 1 in samples 7, 8 (OUTP high for slot 64 alone) and 7, 8 in samples 12, 13 (OUTN, slot 103).
VPATP pat_p 0 PWL(0 0 100n 0 101n {vdd} 225n {vdd} 226n 0 475n 0 476n {vdd} 725n {vdd} 726n 0
+ 975n 0 976n {vdd} 1225n {vdd} 1226n 0 1475n 0 1476n {vdd} 1725n {vdd} 1726n 0
+ 2100n 0 2101n {vdd} 2131.25n {vdd} 2132.25n 0 2475n 0 2476n {vdd} 2725n {vdd} 2726n 0
+ 2975n 0 2976n {vdd} 3318.75n {vdd} 3319.75n 0 3350n 0 3351n {vdd} 3725n {vdd} 3726n 0
+ 3975n 0 3976n {vdd} 4225n {vdd} 4226n 0)
VPATN pat_n 0 PWL(0 0 225n 0 226n {vdd} 475n {vdd} 476n 0 725n 0 726n {vdd} 975n {vdd} 976n 0
+ 1225n 0 1226n {vdd} 1475n {vdd} 1476n 0 1725n 0 1726n {vdd} 2100n {vdd} 2101n 0 2131.25n 0 2132.25n {vdd}
+ 2475n {vdd} 2476n 0 2725n 0 2726n {vdd} 2975n {vdd} 2976n 0 3318.75n 0 3319.75n {vdd}
+ 3350n {vdd} 3351n 0 3725n 0 3726n {vdd} 3975n {vdd} 3976n 0 4225n 0 4226n {vdd})
RPATP pat_p pat_pr 50
RPATN pat_n pat_nr 50

* leg P: kit buffer, then kit buffer to IN and kit inverter to INB (as the top's logic does)
XB0P pat_pr 0 0 dvdd dvdd dp sky130_fd_sc_hd__buf_1
XB1P dp 0 0 dvdd dvdd in_p sky130_fd_sc_hd__buf_2
XI1P dp 0 0 dvdd dvdd inb_p sky130_fd_sc_hd__inv_2
XLSP in_p inb_p ls_p dvdd pvdd pvss level_shifter
XHBP ls_p outp pvdd pvss half_bridge
* leg N
XB0N pat_nr 0 0 dvdd dvdd dn sky130_fd_sc_hd__buf_1
XB1N dn 0 0 dvdd dvdd in_n sky130_fd_sc_hd__buf_2
XI1N dn 0 0 dvdd dvdd inb_n sky130_fd_sc_hd__inv_2
XLSN in_n inb_n ls_n dvdd pvdd pvss level_shifter
XHBN ls_n outn pvdd pvss half_bridge

* LC filter per leg and the 32 ohm load: 22 uH with 1.04 ohm (Q 20 at 150 kHz), 25.6 nF across the load
LFP outp lfp 22u
RLFP lfp fp 1.04
LFN outn lfn 22u
RLFN lfn fn 1.04
CF fp fn 25.6n
RLOAD fp fn 32

* Ron: two more half bridges on a supply of their own, inputs held through 10 kohm, 100 mA each
VPR pvdd_r 0 {pvdd}
RINH pvdd_r in_rh 10k
XHBRH in_rh out_rh pvdd_r 0 half_bridge
IRH out_rh 0 100m
RINL in_rl 0 10k
XHBRL in_rl out_rl pvdd_r 0 half_bridge
IRL pvdd_r out_rl 100m

* saved: patterns, bridge, rails, gates, level shifters, filter
.save v(pat_p) v(pat_n) v(outp) v(outn) v(pvdd) v(pvss) v(pvdd_src) i(vpvdd)
+ v(xhbp.gp) v(xhbp.gn) v(xhbn.gp) v(xhbn.gn) v(pvdd_r) v(out_rh) v(out_rl)
+ v(in_p) v(ls_p) v(in_n) v(ls_n) v(lfp) v(lfn) v(fp) v(fn)

.control
tran 50p 4.4u
* Ron at the run's end
let ron_p = (v(pvdd_r)-v(out_rh))/0.1
let ron_n = v(out_rl)/0.1
meas tran ron_p_ohm find ron_p at=4.4u
meas tran ron_n_ohm find ron_n at=4.4u
* vectors for meas/pulse.py
let pat_p = v(pat_p)
let pat_n = v(pat_n)
let out_p = v(outp)
let out_n = v(outn)
let pvdd_chip = v(pvdd)
let pvss_chip = v(pvss)
let pvdd_nom = v(pvdd_src)
let i_pvdd = -i(vpvdd)
let gp_p = v(xhbp.gp)
let gn_p = v(xhbp.gn)
let gp_n = v(xhbn.gp)
let gn_n = v(xhbn.gn)
let ls_in_p = v(in_p)
let ls_out_p = v(ls_p)
let ls_in_n = v(in_n)
let ls_out_n = v(ls_n)
let il_p = (v(lfp) - v(fp)) / 1.04
let il_n = (v(lfn) - v(fn)) / 1.04
set wr_singlescale
set wr_vecnames
wrdata pulse.dat pat_p pat_n out_p out_n pvdd_chip pvss_chip pvdd_nom i_pvdd gp_p gn_p gp_n gn_n ls_in_p ls_out_p ls_in_n ls_out_n il_p il_n
.endc
.end
