noise: in-band output noise at the 32 ohm load, 20 Hz to 20 kHz, .noise of the input integrator
* An estimate: ngspice has no periodic noise analysis. Bench resistors are noiseless (noisy=0): their
* noise is not the channel's.
.include $ROOT/spice/loop_filter.spice

* supply
VDD AVDD 0 dc {vdd}
* input at CM 0.9 V through 50 ohm a side; VINP carries the .noise input reference
VIP VIPS 0 dc 0.9 ac 1
RIP VIPS VINP 50 noisy=0
VIN VINS 0 dc 0.9
RIN VINS VINN 50 noisy=0
* OTA1's references: VCM1 = AVDD/2 through 1 kohm, 10 uA IB sink
VVCM VCMS 0 dc {vdd/2}
RVCM VCMS VCM1 1k noisy=0
IIB IB1 0 10u
* resets open: RST low, RSTB high, from kit buffers on static rails
XBR 0 0 0 AVDD AVDD RST sky130_fd_sc_hd__buf_1
XBRB AVDD 0 0 AVDD AVDD RSTB sky130_fd_sc_hd__buf_1

* X2 (OTA2's outputs) held at VCM2: the resonator's far end at an AC ground
VX2Q X2Q 0 dc {0.2727*pvdd}
* INT1 and OTA1
XNET VINP VINN OUTP OUTN X2Q X2Q SP1 SN1 X1P X1N RST RSTB AVDD 0 lf_int1
XOTA1 SP1 SN1 X1P X1N VCM1 IB1 AVDD 0 ota_n
* X1 route and R12 to INT2's summing node at lf_vsum2, as in loop_filter
Cw_X1P X1P 0 20f
Cw_X1N X1N 0 20f
VS2 S2 0 dc {lf_vsum2}
R12P X1P S2 {lf_r12} noisy=0
R12N X1N S2 {lf_r12} noisy=0

* Stand in for the loop with Vbr = +100 X1 about PVDD/2 through the bridge's 1 ohm: 53 dB of loop
* gain at 20 kHz puts the in-band estimate within 0.5 % of the ideal loop's.
VBC BC 0 dc {pvdd/2}
EBP BPS BC X1P X1N 50
EBN BNS BC X1P X1N -50
RBP BPS OUTP 1 noisy=0
RBN BNS OUTN 1 noisy=0
* off-chip LC filter and load
LFP OUTP LXP 22u
RLP LXP LP 1.04 noisy=0
LFN OUTN LXN 22u
RLN LXN LN 1.04 noisy=0
CF LP LN 25.6n
RLOAD LP LN 32 noisy=0

.control
* operating point, then the spectra at the load for meas/noise.py
op
echo "op: summing nodes $&v(sp1) $&v(sn1) V, X1 $&v(x1p) $&v(x1n) V, bridge $&v(outp) $&v(outn) V"
noise v(LP,LN) VIP dec 50 20 20k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectra.txt all
.endc
.end
