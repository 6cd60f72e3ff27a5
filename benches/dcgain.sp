dcgain: closed-loop DC gain of the whole channel at a DC differential input {vdiff} (row dc_gain)
* The whole channel on transistors (classd, its PWM logic through d_cosim) in the bench of channel.inc.
* The input sits at {vdiff} differential (common mode 0.9 V, 50 ohm per side) from the start, while the
* supplies ramp and EN is low (integrators held in reset); EN rises at 2 us and the bridge switches from
* about 2.6 us; the run ends at 18 us. benches/dcgain.py runs this deck twice, side by side, at
* vdiff = +0.5 V and -0.5 V, and meas/dcgain.py averages Vbr = OUTP - OUTN over 40 samples (10 us)
* from 5 us after switching starts, corrects each mean for the first integrator's change of state with
* the corner's own Rfb1*C1 (benches/rcunit.sp), and prints gain_err_pct for each polarity (+0.5 V
* first), with the code range and the X1, X2 peaks.
.param ten=2u
.include channel.inc

.param vdiff=0.5
VSP VINP_SRC 0 {0.9+vdiff/2}
VSN VINN_SRC 0 {0.9-vdiff/2}
RSP VINP_SRC VINP 50
RSN VINN_SRC VINN 50

.save v(vinp_src) v(vinn_src) v(outp) v(outn) v(xdut.xlf.x1p) v(xdut.xlf.x1n) v(xdut.x2p) v(xdut.x2n)
.save v(xdut.clkc) v(xdut.dq0) v(xdut.dq1) v(xdut.dq2) v(xdut.dq3) v(xdut.dq4) v(xdut.dq5) v(xdut.dq6) v(xdut.dq7)
.tran 0.5n 18u 0 5n

.control
* Set the time-step control to trtol 5: with the logic's A devices ngspice cuts it to 1, which doubles
* the time points; at 7 the first-cut comparators resolved wrong at slow (notes/channel-sim-speed.md).
set xtrtol=5
run
set wr_singlescale
set wr_vecnames
let vin = v(vinp_src) - v(vinn_src)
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
wrdata dcgain.txt vin vbr x1 x2 clkc dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7
.endc
.end
