idle: power of the whole channel from AVDD, DVDD and PVDD at zero input, EN at 2 us, 16 us
* EN rises at 2 us
.param ten=2u
.include channel.inc

* input: 0 V differential, 0.9 V common mode, 50 ohm a side
VSP VINP_SRC 0 0.9
VSN VINN_SRC 0 0.9
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

* saved: bridge, X1, X2, supplies, strobe, decisions
.save v(outp) v(outn) v(xdut.xlf.x1p) v(xdut.xlf.x1n) v(xdut.x2p) v(xdut.x2n) v(avdd) v(dvdd) v(pvdd_reg)
.save i(vavdd) i(vdvdd) i(vpvdd)
.save v(xdut.clkc) v(xdut.dq0) v(xdut.dq1) v(xdut.dq2) v(xdut.dq3) v(xdut.dq4) v(xdut.dq5) v(xdut.dq6) v(xdut.dq7)
.tran 0.5n 16u 0 5n

.control
* Set trtol 5: with the logic's A devices ngspice cuts it to 1, doubling the time points; at 7 the
* first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
* vectors for meas/idle.py
set wr_singlescale
set wr_vecnames
let vbr = v(outp) - v(outn)
let x1 = v(xdut.xlf.x1p) - v(xdut.xlf.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let clkc = v(xdut.clkc)
let v_avdd = v(avdd)
let v_dvdd = v(dvdd)
let v_pvdd = v(pvdd_reg)
let i_avdd = i(vavdd)
let i_dvdd = i(vdvdd)
let i_pvdd = i(vpvdd)
let dq0 = v(xdut.dq0)
let dq1 = v(xdut.dq1)
let dq2 = v(xdut.dq2)
let dq3 = v(xdut.dq3)
let dq4 = v(xdut.dq4)
let dq5 = v(xdut.dq5)
let dq6 = v(xdut.dq6)
let dq7 = v(xdut.dq7)
wrdata idle.txt vbr x1 x2 clkc dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 v_avdd i_avdd v_dvdd i_dvdd v_pvdd i_pvdd
.endc
.end
