powerup: bridge and load while PVDD and AVDD/DVDD come up in either order, EN low, 5 us
* EN rises at 10 us, after the run: low throughout
.param ten=10u
.include channel.inc
* supply order: pvfirst 1, PVDD at 0 us and AVDD, DVDD at 2 us; pvfirst 0, the reverse
.param pvfirst=1
.param tav={pvfirst*2u} tpv={(1-pvfirst)*2u}

* input: 0 V differential, 0.9 V common mode, 50 ohm a side
VSP VINP_SRC 0 0.9
VSN VINN_SRC 0 0.9
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

* saved: bridge, load, supplies, level-shifter outputs
.save v(outp) v(outn) v(fp) v(fn) v(pvdd) v(dvdd) v(xdut.ginp) v(xdut.ginn)
.tran 0.5n 5u 0 5n

.control
* Set trtol 5: with the logic's A devices ngspice cuts it to 1, doubling the time points; at 7 the
* first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
* vectors for meas/powerup.py
set wr_singlescale
set wr_vecnames
let vbr = v(outp) - v(outn)
let vload = v(fp) - v(fn)
let v_pvdd = v(pvdd)
let v_dvdd = v(dvdd)
let ls_p = v(xdut.ginp)
let ls_n = v(xdut.ginn)
wrdata powerup.txt vbr vload v_pvdd v_dvdd ls_p ls_n
.endc
.end
