noise: in-band output noise 20 Hz..20 kHz at the 32 ohm load, .noise of the input integrator (OTA1, Rin, Rfb1, the resonator T, C1)
* Prints (through meas/noise.py) out_noise_uv, the total referred to the load, and its parts
* noise_res_uv (INT1's kit resistors together) and noise_ota1_uv (OTA1's devices together, its
* own sense resistors included), and per device group noise_rin_uv, noise_rfb1_uv, noise_t_uv (the
* resonator T), noise_pair_uv, noise_loads_uv and noise_ota1_rest_uv. Corner, models and supplies ({vdd}, {pvdd}) come from signoff.
* An estimate: ngspice has no periodic noise analysis, so this is .noise of the input integrator
* at the running channel's operating point.
*
* Stand-in for the rest of the channel (bench elements, not part of the IP): a bench VCVS drives
* the bridge nodes from X1 (Vbr = +100*X1, the sign of the real loop) through 1 ohm (the bridge's
* output resistance). In band the real loop gain is at least 45 dB, so the bridge moves to null
* the summing-node currents: Vbr = -Rfb1 * (summing-node noise current), whatever carries the
* loop from X1 to the bridge. With 100 the stand-in's loop gain at 20 kHz is
* 100/(2 pi 20 kHz Rfb1 C1) = 53 dB, so the in-band estimate is within 0.5% of the ideal-loop one.
* The off-chip filter is in the bench: per leg 22 uH with 1.04 ohm, 25.6 nF across the 32 ohm load,
* so the referral by 32/34.08 (the inductors' resistance is outside the loop) and the filter's
* in-band response come out of the analysis. Bench resistors (source 50 ohm, bridge 1 ohm, filter,
* load) are noiseless (noisy=0): their noise is not the channel's.
* Check made once (typical, see notes/poly-noise.md): a single 20 k res_high_po unit gave the
* 4kTR density of an ideal 20 k resistor in .noise.

.include $ROOT/spice/loop_filter.spice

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
XNET VINP VINN OUTP OUTN X2Q X2Q SP1 SN1 X1P X1N RST RSTB AVDD 0 lf_int1
XOTA1 SP1 SN1 X1P X1N VCM1 IB1 AVDD 0 ota_n
* X1 route to INT2's R12 (as in loop_filter), and R12 itself to INT2's summing node at lf_vsum2 (0.5 V)
Cw_X1P X1P 0 20f
Cw_X1N X1N 0 20f
VS2 S2 0 dc {lf_vsum2}
R12P X1P S2 {lf_r12} noisy=0
R12N X1N S2 {lf_r12} noisy=0

* bench stand-in for the loop: Vbr = +100*X1 about PVDD/2, through the bridge's 1 ohm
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
op
echo "op: summing nodes $&v(sp1) $&v(sn1) V, X1 $&v(x1p) $&v(x1n) V, bridge $&v(outp) $&v(outn) V"
noise v(LP,LN) VIP dec 50 20 20k 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectra.txt all
.endc
.end
