wave: bridge nodes and load at +0.5 V differential input, EN at 2 us, 8 us (make wave's plot)
* EN rises at 2 us
.param ten=2u
.include channel.inc

* input: +0.5 V differential, 0.9 V common mode, 50 ohm a side
VSP VINP_SRC 0 1.15
VSN VINN_SRC 0 0.65
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

* saved: bridge and load
.save v(outp) v(outn) v(fp) v(fn)
.tran 0.5n 8u 0 5n

.control
* Set trtol 5: with the logic's A devices ngspice cuts it to 1, doubling the time points; at 7 the
* first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
* vectors for meas/wave.py
set wr_singlescale
set wr_vecnames
let voutp = v(outp)
let voutn = v(outn)
let vload = v(fp) - v(fn)
wrdata wave.txt voutp voutn vload
.endc
.end
