* classd: the channel's top

* The parents it places (leaf cells come from the sign-off configuration's [library]):
.include loop_filter.spice
.include quantizer.spice

.subckt classd VINP VINN CLK EN IBIAS AVDD DVDD AVSS PVDD PVSS OUTP OUTN

* ---- bias: IBIAS mirrored to the two OTAs' IB pins (each OTA holds a PMOS diode there) ----------
* diode: W/L 6/2 puts 10 uA at Vov about 0.15 V (Id = 0.5 * 270 uA/V2 * W/L * Vov^2); L = 2 um for
* matching and output resistance of the copies. The copies are separate instances, so they vary apart.
XMB0 IBIAS IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* copies: 1:1, 10 uA into each OTA's reference
XMB1 IB1 IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2 IB2 IBIAS AVSS AVSS sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* estimated wire load: the bias line runs to both OTAs, about 200 um of metal 2
Cw_ib IBIAS AVSS 20f

* ---- VCM1: OTA1's output common mode, AVDD/2 from two equal res_high_po (4.8 uA at 1.8 V) ------
* two equal bodies (w 0.69, l 400: about 188 k each), so the ratio holds over corners; only gates
* hang on VCM1, so 4.8 uA does (AVDD budget, notes/avdd-idle-budget.md)
XRV1 AVDD VCM1 AVSS sky130_fd_pr__res_high_po w=0.69 l=400
XRV2 VCM1 AVSS AVSS sky130_fd_pr__res_high_po w=0.69 l=400
* MIM decoupling, 30 x 30 um (1.8 pF): the CMFB's reference stays quiet against AVDD ripple (pole
* 0.9 MHz, tau 0.17 us against EN at 2 us)
XCV1 VCM1 AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---- the analog loop: integrators, then the flash quantizer --------------------------------------
XLF VINP VINN OUTP OUTN X2P X2N VCM1 VCM2 RST RSTB IB1 IB2 AVDD AVSS loop_filter
XQ X2P X2N CLKC Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VCM2 PVDD AVDD AVSS quantizer

* ---- receivers: kit buffers take the comparator outputs, the clock and EN into the logic --------
XRQ0 Q0 AVSS AVSS DVDD DVDD DQ0 sky130_fd_sc_hd__buf_1
XRQ1 Q1 AVSS AVSS DVDD DVDD DQ1 sky130_fd_sc_hd__buf_1
XRQ2 Q2 AVSS AVSS DVDD DVDD DQ2 sky130_fd_sc_hd__buf_1
XRQ3 Q3 AVSS AVSS DVDD DVDD DQ3 sky130_fd_sc_hd__buf_1
XRQ4 Q4 AVSS AVSS DVDD DVDD DQ4 sky130_fd_sc_hd__buf_1
XRQ5 Q5 AVSS AVSS DVDD DVDD DQ5 sky130_fd_sc_hd__buf_1
XRQ6 Q6 AVSS AVSS DVDD DVDD DQ6 sky130_fd_sc_hd__buf_1
XRQ7 Q7 AVSS AVSS DVDD DVDD DQ7 sky130_fd_sc_hd__buf_1
XRCK CLK AVSS AVSS DVDD DVDD DCK sky130_fd_sc_hd__clkbuf_4
XREN EN AVSS AVSS DVDD DVDD DEN sky130_fd_sc_hd__buf_1
* the logic's own input load on each receiver: a flop's D or clock pin and its wire
Cw_dq0 DQ0 AVSS 5f
Cw_dq1 DQ1 AVSS 5f
Cw_dq2 DQ2 AVSS 5f
Cw_dq3 DQ3 AVSS 5f
Cw_dq4 DQ4 AVSS 5f
Cw_dq5 DQ5 AVSS 5f
Cw_dq6 DQ6 AVSS 5f
Cw_dq7 DQ7 AVSS 5f
Cw_dck DCK AVSS 30f
Cw_den DEN AVSS 10f

* ---- the PWM logic: rtl/pwm_gen.sv through its one-vector wrapper, built by make (vlnggen) -------
* The bridges only change domain: the kit cells around them give the real delays and edges, so the
* bridges' own delays are set to 10 ps and the model's to 10 ps; the threshold is half of DVDD.
ARX [DCK DEN DQ7 DQ6 DQ5 DQ4 DQ3 DQ2 DQ1 DQ0] [lck len ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] classd_rx
ALOGIC [lck len ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0] [lclkc lpwmp lpwmn lrst] classd_pwm
ATX [lclkc lpwmp lpwmn lrst] [DCLKC DPWMP DPWMN DRST] classd_tx
* the flops' output edge into the driver cells
Cw_dclkc DCLKC AVSS 2f
Cw_dpwmp DPWMP AVSS 2f
Cw_dpwmn DPWMN AVSS 2f
Cw_drst DRST AVSS 2f

* ---- drivers: kit cells drive the strobe, the two level shifters and the integrator resets -------
* strobe: a clock buffer drives the eight comparators' clock inputs and about 300 um of wire
XDCLKC DCLKC AVSS AVSS DVDD DVDD CLKC sky130_fd_sc_hd__clkbuf_4
* each leg's level shifter takes IN and INB: a buffer and an inverter of equal drive
XDPP DPWMP AVSS AVSS DVDD DVDD INP_LS sky130_fd_sc_hd__buf_4
XDPN DPWMP AVSS AVSS DVDD DVDD INBP_LS sky130_fd_sc_hd__inv_4
XDNP DPWMN AVSS AVSS DVDD DVDD INN_LS sky130_fd_sc_hd__buf_4
XDNN DPWMN AVSS AVSS DVDD DVDD INBN_LS sky130_fd_sc_hd__inv_4
* resets: RST to the NMOS and RSTB to the PMOS of the four transmission gates
XDRS DRST AVSS AVSS DVDD DVDD RST sky130_fd_sc_hd__buf_2
XDRB DRST AVSS AVSS DVDD DVDD RSTB sky130_fd_sc_hd__inv_2
* estimated wire loads: the strobe line to the comparators, the shifter inputs beside their cells
Cw_clkc CLKC AVSS 40f
Cw_inp INP_LS AVSS 10f
Cw_inbp INBP_LS AVSS 10f
Cw_inn INN_LS AVSS 10f
Cw_inbn INBN_LS AVSS 10f
Cw_rst RST AVSS 20f
Cw_rstb RSTB AVSS 20f

* ---- the power stage: a level shifter and a half bridge per leg ----------------------------------
XLSP INP_LS INBP_LS GINP DVDD PVDD PVSS level_shifter
XHBP GINP OUTP PVDD PVSS half_bridge
XLSN INN_LS INBN_LS GINN DVDD PVDD PVSS level_shifter
XHBN GINN OUTN PVDD PVSS half_bridge

.ends classd

* The logic's models (at the top level of this file, so the subcircuit above sees them).
.model classd_rx adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model classd_pwm d_cosim simulation="$ROOT/build/pwm_cosim.so" delay=10p
.model classd_tx dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
