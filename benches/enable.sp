enable: the load's step at each EN edge with a 1 kHz, -6 dBFS input, EN high, low, high again (finding I)
* The whole channel on transistors in the bench of channel.inc. Input: 0.5 V peak differential at
* 1 kHz (-6 dBFS, 0.9 V common mode, 50 ohm a side), at its positive peak at 12 us, so that EN
* falls with the load near its 1.41 V peak and rises again with the full input (the loop restarts
* from its resets with the largest -6 dBFS input). EN rises at 2 us, falls at 12 us, rises again
* at 20 us; the run ends at 30 us. meas/enable.py prints the load's step at each EN edge.
* Run with `signoff sim signoff/classd.toml enable --corner typical` (no row uses it); `--at amp=0`
* toggles EN at zero input, where each step is the pop a listener hears.
.param ten=2u
.include channel.inc
.param toff=12u ton2=20u

* sine: amp peak differential (0.5 V, -6 dBFS; --at amp=0 for zero input), half a side in antiphase,
* phase such that it peaks at 12 us
.param amp=0.5 tpk=12u
VSP VINP_SRC 0 SIN(0.9 {amp/2} 1e3 0 0 {90 - 360*1e3*tpk})
VSN VINN_SRC 0 SIN(0.9 {-amp/2} 1e3 0 0 {90 - 360*1e3*tpk})
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

.save v(vinp_src) v(vinn_src) v(outp) v(outn) v(fp) v(fn) v(xdut.den)
.tran 0.5n 30u 0 5n

.control
* trtol 5, as the other channel decks (notes/channel-sim-speed.md)
set xtrtol=5
run
set wr_singlescale
set wr_vecnames
let vin = v(vinp_src) - v(vinn_src)
let vbr = v(outp) - v(outn)
let vload = v(fp) - v(fn)
let en = v(xdut.den)
wrdata enable.txt vin vbr vload en
.endc
.end
