quant: each comparator's offset against its own taps and thermometer bubbles, ramp through full scale, CLKC 32 MHz
.include $ROOT/spice/quantizer.spice

* supplies: AVDD and DVDD from vdd; PVDD from pvdd through the board's 50 mohm and 1 nH
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VPVDD pvdd_src 0 {pvdd}
RPVDD pvdd_src pvdd_l 50m
LPVDD pvdd_l PVDD 1n
CPVDD PVDD 0 1u

* strobe: 32 MHz, 1 ns edges, 50 ohm, through a kit clock buffer on DVDD standing in for the logic's driver
.param tper = 31.25n
VCLK clk_gen 0 PULSE(0 {vdd} 10n 1n 1n 14.625n {tper})
RCLK clk_gen clk_src 50
XBCLK clk_src 0 0 DVDD DVDD CLKC sky130_fd_sc_hd__clkbuf_4

* input: about VCM2, each side through OTA2's estimated 1 kohm
* ramp: vlo for two strobes, then 3 mV a strobe through +-hw about each threshold, 4 strobes between
* sth: threshold spacing 2 PVDD/53 (124.5 mV at 3.3 V); hw: window half-width
.param sth = {2*pvdd/53}
.param hw = 0.030
.param vlo = {-3.5*sth - hw - 0.09}
.param vhi = {3.5*sth + hw + 0.09}
.param tstart = {10n + 1.5*tper}
ECMP inp_cm 0 VCM2 0 1
ECMN inn_cm 0 VCM2 0 1
VRMP inp_src inp_cm PWL(
+ 0 {vlo/2}
+ {tstart} {vlo/2}
+ {tstart+4*tper} {(-3.5*sth-hw)/2}
+ {tstart+24*tper} {(-3.5*sth+hw)/2}
+ {tstart+28*tper} {(-2.5*sth-hw)/2}
+ {tstart+48*tper} {(-2.5*sth+hw)/2}
+ {tstart+52*tper} {(-1.5*sth-hw)/2}
+ {tstart+72*tper} {(-1.5*sth+hw)/2}
+ {tstart+76*tper} {(-0.5*sth-hw)/2}
+ {tstart+96*tper} {(-0.5*sth+hw)/2}
+ {tstart+100*tper} {(0.5*sth-hw)/2}
+ {tstart+120*tper} {(0.5*sth+hw)/2}
+ {tstart+124*tper} {(1.5*sth-hw)/2}
+ {tstart+144*tper} {(1.5*sth+hw)/2}
+ {tstart+148*tper} {(2.5*sth-hw)/2}
+ {tstart+168*tper} {(2.5*sth+hw)/2}
+ {tstart+172*tper} {(3.5*sth-hw)/2}
+ {tstart+192*tper} {(3.5*sth+hw)/2}
+ {tstart+196*tper} {vhi/2}
+ {tstart+198*tper} {vhi/2})
* the other side: the same half ramp, inverted
EMN inn_src inn_cm inp_cm inp_src 1
RSP inp_src INP 1k
RSN inn_src INN 1k

* the quantizer
XQ INP INN CLKC D0 D1 D2 D3 D4 D5 D6 D7 VCM2 PVDD AVDD 0 quantizer

* each bit's receiver in the logic: a kit buf_2 on DVDD, plus an estimated 10 fF of wire load
XR0 D0 0 0 DVDD DVDD r0 sky130_fd_sc_hd__buf_2
XR1 D1 0 0 DVDD DVDD r1 sky130_fd_sc_hd__buf_2
XR2 D2 0 0 DVDD DVDD r2 sky130_fd_sc_hd__buf_2
XR3 D3 0 0 DVDD DVDD r3 sky130_fd_sc_hd__buf_2
XR4 D4 0 0 DVDD DVDD r4 sky130_fd_sc_hd__buf_2
XR5 D5 0 0 DVDD DVDD r5 sky130_fd_sc_hd__buf_2
XR6 D6 0 0 DVDD DVDD r6 sky130_fd_sc_hd__buf_2
XR7 D7 0 0 DVDD DVDD r7 sky130_fd_sc_hd__buf_2
Cw_d0 D0 0 10f
Cw_d1 D1 0 10f
Cw_d2 D2 0 10f
Cw_d3 D3 0 10f
Cw_d4 D4 0 10f
Cw_d5 D5 0 10f
Cw_d6 D6 0 10f
Cw_d7 D7 0 10f

* saved: strobe, bus, taps, decisions
.save v(CLKC) v(xq.bp) v(xq.bn) v(xq.t0) v(xq.t1) v(xq.t2) v(xq.t3) v(xq.t4) v(xq.t5) v(xq.t6) v(xq.t7)
+ v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)

* step tper/16, the grid of linearize; stop two strobes after the ramp's end (6.244 us)
.tran 1.953125n 6.245u 0 10n
* Set trtol 3: at the default 7 comparator 0 at slow decided 1 with its input 60 mV below its taps
* (notes/quant-trtol.md); 3 decides right and costs nothing.
.option trtol=3

.control
* vectors for meas/quant.py, 16 points a strobe period
set wr_singlescale
set wr_vecnames
run
linearize
wrdata quant.dat v(CLKC) v(xq.bp) v(xq.bn) v(xq.t0) v(xq.t1) v(xq.t2) v(xq.t3) v(xq.t4) v(xq.t5) v(xq.t6) v(xq.t7) v(D0) v(D1) v(D2) v(D3) v(D4) v(D5) v(D6) v(D7)
echo quant: wrote quant.dat
.endc
.end
