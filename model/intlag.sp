intlag: each integrator's lag behind its ideal ramp after a bridge edge, the loop filter as in the channel (resets open), bridge nodes switching 0 to pvdd in idle code 4 (2 MHz, 1 ns edges), input at 0.9 V common mode, X2 into the quantizer, AVDD = vdd

.include $ROOT/spice/loop_filter.spice
.include $ROOT/spice/quantizer.spice

* supplies and references as the channel's: VCM1 at AVDD/2, VCM2 the ladder's centre tap, 10 uA
* drawn from each OTA's bias pin
VAVDD AVDD 0 {vdd}
VPVDD PVDD 0 {pvdd}
VCM1 VCM1 0 {vdd/2}
IB1 IB1 0 10u
IB2 IB2 0 10u

* resets closed for the operating point, open from 1.5 ns: open loop, an integrator's DC gain would
* take a few uV of offset to its rail
VRST RST 0 PWL(0 {vdd} 1n {vdd} 2n 0)
VRSTB RSTB 0 PWL(0 0 1n 0 2n {vdd})

* input: both sides at the bench's common mode
VINP VINP 0 0.9
VINN VINN 0 0.9

* bridge nodes: both at pvdd/2 through the operating point and the reset, then complementary,
* 250 ns high and 250 ns low (code 4), 1 ns edges. The first pulse is a half (2.5 to 125 ns), so
* that X1's triangle is centred on zero and X2 stays in range open loop.
VOP OUTP 0 PWL(0 {pvdd/2} 2n {pvdd/2} 3n {pvdd} 124.5n {pvdd} 125.5n 0 374.5n 0 375.5n {pvdd}
+ 624.5n {pvdd} 625.5n 0 874.5n 0 875.5n {pvdd})
VON OUTN 0 PWL(0 {pvdd/2} 2n {pvdd/2} 3n 0 124.5n 0 125.5n {pvdd} 374.5n {pvdd} 375.5n 0
+ 624.5n 0 625.5n {pvdd} 874.5n {pvdd} 875.5n 0)

XLF VINP VINN OUTP OUTN X2P X2N VCM1 VCM2 RST RSTB IB1 IB2 AVDD 0 loop_filter
* the quantizer as X2's load, its strobe held low (comparators in reset)
XQ X2P X2N 0 D0 D1 D2 D3 D4 D5 D6 D7 VCM2 PVDD AVDD 0 quantizer

.save v(VINP) v(VINN) v(OUTP) v(OUTN) v(xlf.x1p) v(xlf.x1n) v(X2P) v(X2N)
* the edges at 125, 375 and 625 ns are read, each with 100 ns before and 120 ns after it
.tran 0.1n 0.76u 0 1n

.control
set wr_singlescale
set wr_vecnames
run
let vin = v(vinp) - v(vinn)
let vbr = v(outp) - v(outn)
let x1 = v(xlf.x1p) - v(xlf.x1n)
let x2 = v(x2p) - v(x2n)
wrdata intlag.dat vin vbr x1 x2
echo intlag: wrote intlag.dat
.endc
.end
