powerup: the bridge and the load while PVDD and AVDD/DVDD come up in either order, EN low (findings H, I)
* The whole channel on transistors in the bench of channel.inc, input at 0 V differential (0.9 V
* common mode, 50 ohm a side), EN low for the whole run. pvfirst = 1: PVDD ramps from 0 at 0 us,
* AVDD, DVDD and the bench's logic supply (clock, EN) at 2 us; pvfirst = 0: the reverse. Each ramp
* takes 0.5 us; the run ends at 5 us. meas/powerup.py prints the peak and mean of OUTP - OUTN and of
* the load over the run, and the level-shifter outputs' peaks. Run with
* `signoff sim signoff/classd.toml powerup --corner slow,fast --at pvfirst=1,0` (no row uses it).
.param ten=10u
.include channel.inc
.param pvfirst=1
.param tav={pvfirst*2u} tpv={(1-pvfirst)*2u}

VSP VINP_SRC 0 0.9
VSN VINN_SRC 0 0.9
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

.save v(outp) v(outn) v(fp) v(fn) v(pvdd) v(dvdd) v(xdut.ginp) v(xdut.ginn)
.tran 0.5n 5u 0 5n

.control
* trtol 5, as the other channel decks (notes/channel-sim-speed.md)
set xtrtol=5
run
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
