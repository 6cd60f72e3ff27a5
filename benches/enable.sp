enable: the load's step at each EN edge (high 2 us, low 12 us, high 20 us), 1 kHz at -6 dBFS in, 30 us
* EN: high at 2 us, low at 12 us, high again at 20 us
.param ten=2u
.include channel.inc
.param toff=12u ton2=20u

* input: amp peak differential at 1 kHz, peaking at 12 us; 0.9 V common mode, 50 ohm a side
* (--at amp=0 for zero input)
.param amp=0.5 tpk=12u
VSP VINP_SRC 0 SIN(0.9 {amp/2} 1e3 0 0 {90 - 360*1e3*tpk})
VSN VINN_SRC 0 SIN(0.9 {-amp/2} 1e3 0 0 {90 - 360*1e3*tpk})
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

* saved: input, bridge, load, EN inside the chip
.save v(vinp_src) v(vinn_src) v(outp) v(outn) v(fp) v(fn) v(xdut.den)
.tran 0.5n 30u 0 5n

.control
* Set trtol 5: with the logic's A devices ngspice cuts it to 1, doubling the time points; at 7 the
* first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
* vectors for meas/enable.py
set wr_singlescale
set wr_vecnames
let vin = v(vinp_src) - v(vinn_src)
let vbr = v(outp) - v(outn)
let vload = v(fp) - v(fn)
let en = v(xdut.den)
wrdata enable.txt vin vbr vload en
.endc
.end
