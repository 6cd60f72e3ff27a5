* whole-channel bench: supplies, clock, EN, bias, LC filter and load around classd
* The including deck gives the inputs (50 ohm from VINP_SRC, VINN_SRC) and .param ten, EN's rise.
* It may set tav, tpv, toff and ton2 again after the .include: ngspice keeps the last .param.
.option klu
.include $ROOT/spice/classd.spice

* supplies: AVDD and DVDD from {vdd}, PVDD from {pvdd}, each ramping in 0.5 us
* ramp starts: AVDD, DVDD and bench logic at tav, PVDD at tpv
.param tav=0 tpv=0
VAVDD AVDD 0 PULSE(0 {vdd} {tav} 0.5u 0.5u 1 2)
VDVDD DVDD 0 PULSE(0 {vdd} {tav} 0.5u 0.5u 1 2)
VPVDD PVDD_REG 0 PULSE(0 {pvdd} {tpv} 0.5u 0.5u 1 2)
* board: trace, 1 uF with 20 mOhm ESR
RBRD PVDD_REG PVDD_BRD 0.01
CDEC PVDD_BRD DEC_ESR 1u
RDEC DEC_ESR 0 0.02
* package: 50 mOhm and 1 nH a rail
RPKP PVDD_BRD PVDD_PK 0.05
LPKP PVDD_PK PVDD 1n
LPKN PVSS PVSS_PK 1n
RPKN PVSS_PK 0 0.05

* bench logic supply
* Give the bench's buffers their own supply, so that their power is not booked to the IP.
VBENCH VDD_BENCH 0 PULSE(0 {vdd} {tav} 0.5u 0.5u 1 2)

* clock: 32 MHz, 0 to {vdd}, 1 ns edges, 50 ohm, into a kit clock buffer
VCLK CLK_SRC 0 PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK CLK_SRC CLK_IN 50
XBCLK CLK_IN 0 0 VDD_BENCH VDD_BENCH CLK sky130_fd_sc_hd__clkbuf_4
Cw_clk CLK 0 20f

* EN: high at {ten}, low at toff, high at ton2, through a kit buffer
* defaults beyond any run: EN stays high
.param toff=1 ton2=2
VEN EN_SRC 0 PWL(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton2} 0 {ton2+1n} {vdd})
REN EN_SRC EN_IN 50
XBEN EN_IN 0 0 VDD_BENCH VDD_BENCH EN sky130_fd_sc_hd__buf_2

* bias: 10 uA into IBIAS
IIB AVDD IBIAS 10u

* the channel
XDUT VINP VINN CLK EN IBIAS AVDD DVDD 0 PVDD PVSS OUTP OUTN classd

* LC filter per leg and the 32 ohm load
* 22 uH with 1.04 ohm (Q 20 at 150 kHz), 25.6 nF across the load
LFP OUTP FP_L 22u
RFP FP_L FP 1.04
LFN OUTN FN_L 22u
RFN FN_L FN 1.04
CFL FP FN 25.6n
RLOAD FP FN 32
