qbus: lag of the quantizer's input bus from its ports to the comparators' pins at a strobe, differential ramp of 1 mV/ns about VCM2, the quantizer in place, strobe 4 MHz, AVDD = DVDD = vdd, PVDD = pvdd
* Drive the ports from ideal sources: in the channel they are OTA2's outputs, which C2's feedback holds.

.include $ROOT/spice/quantizer.spice

* supplies: AVDD and DVDD from vdd; PVDD from pvdd through the board's 50 mohm and 1 nH
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VPVDD pvdd_src 0 {pvdd}
RPVDD pvdd_src pvdd_l 50m
LPVDD pvdd_l PVDD 1n
CPVDD PVDD 0 1u

* strobe: the channel's, one slot high, from a 1 ns edge through 50 ohm and a kit clock buffer
* with the strobe line's 40 fF; it rises at 45 ns, when the bus has followed the ramp for 7 lags
VCLK clk_gen 0 PULSE(0 {vdd} 44.5n 1n 1n 30.25n 250n)
RCLK clk_gen clk_src 50
XBCLK clk_src 0 0 DVDD DVDD CLKC sky130_fd_sc_hd__clkbuf_4
Cw_clkc CLKC 0 40f

* ports: a 2 MHz sine about VCM2 whose rising zero crossing (1 mV/ns) falls on the strobe; a sine
* has no corners for the time step to land on, and its slope is within 0.3 % of 1 mV/ns over the
* last 10 ns before the crossing
.param vcm2 = {14.5/53*pvdd}
.param amp = {1e6/(6.283185307*2e6)}
VIP INP 0 SIN({vcm2} {amp/2} 2meg 0 0 {-360*2e6*45n})
VIN INN 0 SIN({vcm2} {-amp/2} 2meg 0 0 {-360*2e6*45n})

XQ INP INN CLKC D0 D1 D2 D3 D4 D5 D6 D7 VCM2 PVDD AVDD 0 quantizer

* each bit's receiver in the logic, as in the top: a kit buf_1 on DVDD into a flop's D pin (5 fF),
* and an estimated 10 fF of wire on D
XR0 D0 0 0 DVDD DVDD r0 sky130_fd_sc_hd__buf_1
XR1 D1 0 0 DVDD DVDD r1 sky130_fd_sc_hd__buf_1
XR2 D2 0 0 DVDD DVDD r2 sky130_fd_sc_hd__buf_1
XR3 D3 0 0 DVDD DVDD r3 sky130_fd_sc_hd__buf_1
XR4 D4 0 0 DVDD DVDD r4 sky130_fd_sc_hd__buf_1
XR5 D5 0 0 DVDD DVDD r5 sky130_fd_sc_hd__buf_1
XR6 D6 0 0 DVDD DVDD r6 sky130_fd_sc_hd__buf_1
XR7 D7 0 0 DVDD DVDD r7 sky130_fd_sc_hd__buf_1
Cw_d0 D0 0 10f
Cw_d1 D1 0 10f
Cw_d2 D2 0 10f
Cw_d3 D3 0 10f
Cw_d4 D4 0 10f
Cw_d5 D5 0 10f
Cw_d6 D6 0 10f
Cw_d7 D7 0 10f
Cl_r0 r0 0 5f
Cl_r1 r1 0 5f
Cl_r2 r2 0 5f
Cl_r3 r3 0 5f
Cl_r4 r4 0 5f
Cl_r5 r5 0 5f
Cl_r6 r6 0 5f
Cl_r7 r7 0 5f

.save v(CLKC) v(INP) v(INN) v(xq.bp) v(xq.bn)
* stop just after the strobe's edge: the lag is read before it, clear of the kickback
.tran 20p 47n 0 0.5n

.control
set wr_singlescale
set wr_vecnames
run
let port = v(inp) - v(inn)
let pin = v(xq.bp) - v(xq.bn)
wrdata qbus.dat v(clkc) port pin
echo qbus: wrote qbus.dat
.endc
.end
