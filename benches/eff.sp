eff: efficiency from PVDD to the 32 ohm load at a DC input giving 100 mW (stretch row efficiency)
* The whole channel on transistors in the bench of channel.inc. 100 mW in 32 ohm is 1.789 V at the
* load, 1.905 V at the bridge (32/34.08 of it reaches the load), so the input is 0.635 V differential
* (0.9 V common mode, 50 ohm per side), from the start. EN rises at 2 us, the bridge switches from about
* 2.6 us, the run ends at 15 us. meas/eff.py averages over 20 samples from 7 us after switching starts
* (the filter settled) and prints eff_pct and the split of the losses.
.param ten=2u
.include channel.inc

VSP VINP_SRC 0 1.2175
VSN VINN_SRC 0 0.5825
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

.save v(outp) v(outn) v(fp) v(fn) v(fp_l) v(fn_l) v(pvdd_reg) i(vpvdd) v(xdut.clkc)
.tran 0.5n 15u 0 5n

.control
* Set the time-step control to trtol 5: with the logic's A devices ngspice cuts it to 1, which doubles
* the time points; at 7 the first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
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
