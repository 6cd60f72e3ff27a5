* channel.inc: the bench around the whole channel (classd), shared by the dcgain, idle and eff decks.
* Bench conditions of the architecture: supplies that ramp from zero (start-up from a supply ramp),
* PVDD and PVSS through their package (50 mOhm and 1 nH each) from a board with 1 uF of decoupling
* (20 mOhm ESR), the 32 MHz clock (1 ns edges, 50 ohm) through a kit clock buffer, EN through a kit
* buffer, IBIAS 10 uA into the IP, and per leg the LC filter (22 uH with 1.04 ohm, Q 20 at 150 kHz)
* into 25.6 nF across the 32 ohm load. The deck that includes this gives the 50 ohm input sources
* (nodes VINP_SRC, VINN_SRC into VINP, VINN) and .param ten (EN's rising time). The supply ramps'
* starts and EN's later edges have defaults below, which a deck may set again after the .include
* (ngspice keeps the last .param): the power-up and enable benches do.
.option klu
.include $ROOT/spice/classd.spice

* ---- supplies: AVDD and DVDD from {vdd}, PVDD from {pvdd}, each ramping in 0.5 us ------------------
* ramp starts: tav for AVDD, DVDD and the bench's logic supply, tpv for PVDD (held for 1 s)
.param tav=0 tpv=0
VAVDD AVDD 0 PULSE(0 {vdd} {tav} 0.5u 0.5u 1 2)
VDVDD DVDD 0 PULSE(0 {vdd} {tav} 0.5u 0.5u 1 2)
VPVDD PVDD_REG 0 PULSE(0 {pvdd} {tpv} 0.5u 0.5u 1 2)
* board: the regulator's trace, then 1 uF with its ESR at the package
RBRD PVDD_REG PVDD_BRD 0.01
CDEC PVDD_BRD DEC_ESR 1u
RDEC DEC_ESR 0 0.02
* package: PVDD and PVSS each through 50 mOhm and 1 nH
RPKP PVDD_BRD PVDD_PK 0.05
LPKP PVDD_PK PVDD 1n
LPKN PVSS PVSS_PK 1n
RPKN PVSS_PK 0 0.05

* ---- the bench's own logic supply, so that its buffers' power is not booked to the IP ------------
* it comes up with DVDD: the clock and EN come from the microcontroller's logic domain
VBENCH VDD_BENCH 0 PULSE(0 {vdd} {tav} 0.5u 0.5u 1 2)

* ---- clock: 32 MHz, 1.8 V, 1 ns edges, 50 ohm, into a kit clock buffer ---------------------------
VCLK CLK_SRC 0 PULSE(0 {vdd} 0 1n 1n 14.625n 31.25n)
RCLK CLK_SRC CLK_IN 50
XBCLK CLK_IN 0 0 VDD_BENCH VDD_BENCH CLK sky130_fd_sc_hd__clkbuf_4
Cw_clk CLK 0 20f

* ---- EN: low through the supply ramp, high at {ten}, through a kit buffer ------------------------
* then low again at toff and high again at ton2 (defaults beyond any run: EN stays high)
.param toff=1 ton2=2
VEN EN_SRC 0 PWL(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton2} 0 {ton2+1n} {vdd})
REN EN_SRC EN_IN 50
XBEN EN_IN 0 0 VDD_BENCH VDD_BENCH EN sky130_fd_sc_hd__buf_2

* ---- bias: 10 uA into IBIAS --------------------------------------------------------------------
IIB AVDD IBIAS 10u

* ---- the channel --------------------------------------------------------------------------------
XDUT VINP VINN CLK EN IBIAS AVDD DVDD 0 PVDD PVSS OUTP OUTN classd

* ---- LC filter per leg and the 32 ohm load -----------------------------------------------------
LFP OUTP FP_L 22u
RFP FP_L FP 1.04
LFN OUTN FN_L 22u
RFN FN_L FN 1.04
CFL FP FN 25.6n
RLOAD FP FN 32
