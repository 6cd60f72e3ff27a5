tone: the whole channel at a 4 kHz tone of 0.5 V peak differential (-6 dBFS), EN at 2 us, to 270.5 us
.param ten=2u
.include channel.inc

* sine: 0.25 V peak a side in antiphase, zero phase at time 0 as the model's
VSP VINP_SRC 0 SIN(0.9 0.25 4k 0 0 0)
VSN VINN_SRC 0 SIN(0.9 -0.25 4k 0 0 0)
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

.save v(fp) v(fn) v(outp) v(outn) v(xdut.xlf.x1p) v(xdut.xlf.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(xdut.clkc) v(xdut.dq0) v(xdut.dq1) v(xdut.dq2) v(xdut.dq3) v(xdut.dq4) v(xdut.dq5) v(xdut.dq6) v(xdut.dq7)
* 20 us of settling, then one period and the strobe that closes it
.tran 0.5n 270.5u 0 5n

.control
* trtol 5, as the other channel decks (notes/channel-sim-speed.md)
set xtrtol=5
run
set wr_singlescale
set wr_vecnames
let vload = v(fp) - v(fn)
let vbr = v(outp) - v(outn)
let x1 = v(xdut.xlf.x1p) - v(xdut.xlf.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
let clkc = v(xdut.clkc)
let dq0 = v(xdut.dq0)
let dq1 = v(xdut.dq1)
let dq2 = v(xdut.dq2)
let dq3 = v(xdut.dq3)
let dq4 = v(xdut.dq4)
let dq5 = v(xdut.dq5)
let dq6 = v(xdut.dq6)
let dq7 = v(xdut.dq7)
wrdata tone.txt vload vbr x1 x2 clkc dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
.endc
.end
