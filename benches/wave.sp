wave: bridge nodes and load at +0.5 V differential input, a few us of switching (make wave's plot)
* Not a row: `make wave` runs it at typical and meas/wave.py plots it into doc/wave.png.
* The whole channel on transistors in the bench of channel.inc, the dcgain deck's conditions cut short:
* input +0.5 V differential (common mode 0.9 V, 50 ohm per side) from the start, EN rises at 2 us, the
* bridge switches from about 2.6 us; the run ends at 8 us.
.param ten=2u
.include channel.inc

VSP VINP_SRC 0 1.15
VSN VINN_SRC 0 0.65
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

.save v(outp) v(outn) v(fp) v(fn)
.tran 0.5n 8u 0 5n

.control
* Set the time-step control to trtol 5: with the logic's A devices ngspice cuts it to 1, which doubles
* the time points; at 7 the first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
set wr_singlescale
set wr_vecnames
let voutp = v(outp)
let voutn = v(outn)
let vload = v(fp) - v(fn)
wrdata wave.txt voutp voutn vload
.endc
.end
