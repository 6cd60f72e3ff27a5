eff: efficiency from PVDD to the 32 ohm load at a DC input giving 100 mW, EN at 2 us, 15 us
* EN rises at 2 us
.param ten=2u
.include channel.inc

* input: 0.635 V differential for 1.789 V at the load, 0.9 V common mode, 50 ohm a side
VSP VINP_SRC 0 1.2175
VSN VINN_SRC 0 0.5825
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

* saved: bridge, filter, PVDD, strobe
.save v(outp) v(outn) v(fp) v(fn) v(fp_l) v(fn_l) v(pvdd_reg) i(vpvdd) v(xdut.clkc)
.tran 0.5n 15u 0 5n

.control
* Set trtol 5: with the logic's A devices ngspice cuts it to 1, doubling the time points; at 7 the
* first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
* vectors for meas/eff.py
set wr_singlescale
set wr_vecnames
let vbr = v(outp) - v(outn)
let clkc = v(xdut.clkc)
let vfp = v(fp)
let vfn = v(fn)
let voutp = v(outp)
let voutn = v(outn)
let ilp = (v(fp_l) - v(fp)) / 1.04
let iln = (v(fn_l) - v(fn)) / 1.04
let v_pvdd = v(pvdd_reg)
let i_pvdd = i(vpvdd)
wrdata eff.txt vbr clkc vfp vfn voutp voutn ilp iln v_pvdd i_pvdd
.endc
.end
