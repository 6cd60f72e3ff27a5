stb: DM and CM loop gain of OTA1, OTA2 in their integrators, summing-node CM, OTA gain at +-0.45 V
.include $ROOT/spice/loop_filter.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Stand in for the rest of the loop with a DC servo: the bridge nodes move by +-vbr_servo X through a
* 1 kohm, 1 F low-pass (0.16 mHz), so it sets the DC point and is gone above 1 Hz.
.param vbr_servo = 5

* OTA1 copy: INT1 network, OTA1, probe (ac magnitudes vp vn ip in)
.subckt stb_int1 AVDD params: vp=0 vn=0 ip=0 in=0
* input at CM 0.9 V through 50 ohm a side
VIP VIPS 0 dc 0.9
RIP VIPS VINP 50
VIN VINS 0 dc 0.9
RIN VINS VINN 50
* bridge nodes at PVDD/2 through 1 ohm, moved by the DC servo
VBC BC 0 dc {pvdd/2}
EBP BPS BC XF 0 {vbr_servo}
EBN BNS BC XF 0 {-vbr_servo}
RBP BPS OUTP 1
RBN BNS OUTN 1
EXD XD 0 XP XN 1
RXD XD XF 1k
CXD XF 0 1
* VCM1 = AVDD/2 through 1 kohm, IB sink 10 uA
VVCM VCMS 0 dc {vdd/2}
RVCM VCMS VCM 1k
IIB IB 0 10u
* resets open
XBR 0 0 0 AVDD AVDD RST sky130_fd_sc_hd__buf_1
XBRB AVDD 0 0 AVDD AVDD RSTB sky130_fd_sc_hd__buf_1
* X2 (OTA2's outputs) held at VCM2: the resonator's far end at an AC ground
VX2Q X2Q 0 dc {0.2727*pvdd}
XNET VINP VINN OUTP OUTN X2Q X2Q SP SN XP XN RST RSTB AVDD 0 lf_int1
* ota_n split at its output: the probe between the core and every load, its CM sense included
XOTA SP SN OP ON S VCM IB AVDD 0 ota_n_core
XSNS XP XN S 0 ota_n_cmsense
VPP OP XP dc 0 ac {vp}
VPN ON XN dc 0 ac {vn}
IPP 0 XP dc 0 ac {ip}
IPN 0 XN dc 0 ac {in}
.ends stb_int1

* OTA2 copy: INT2 network, OTA2, quantizer load, probe
.subckt stb_int2 AVDD params: vp=0 vn=0 ip=0 in=0
VIP VIPS 0 dc 0.9
RIP VIPS VINP 50
VIN VINS 0 dc 0.9
RIN VINS VINN 50
* X1 (OTA1's outputs) at VCM1 through 100 ohm, a stand-in for OTA1's closed-loop output
VX1 X1S 0 dc {vdd/2}
RX1P X1S X1P 100
RX1N X1S X1N 100
VBC BC 0 dc {pvdd/2}
EBP BPS BC XF 0 {vbr_servo}
EBN BNS BC XF 0 {-vbr_servo}
RBP BPS OUTP 1
RBN BNS OUTN 1
EXD XD 0 XP XN 1
RXD XD XF 1k
CXD XF 0 1
* VCM2 = 0.2727*PVDD (ladder centre) through 1 kohm
VVCM VCMS 0 dc {0.2727*pvdd}
RVCM VCMS VCM 1k
IIB IB 0 10u
XBR 0 0 0 AVDD AVDD RST sky130_fd_sc_hd__buf_1
XBRB AVDD 0 0 AVDD AVDD RSTB sky130_fd_sc_hd__buf_1
XNET X1P X1N VINP VINN OUTP OUTN SP SN XP XN RST RSTB AVDD 0 lf_int2
* ota split at its output: the probe between the core and every load, its CM sense included
XOTA SP SN OP ON S VCM IB AVDD 0 ota_core
XSNS XP XN S 0 ota_cmsense
VPP OP XP dc 0 ac {vp}
VPN ON XN dc 0 ac {vn}
IPP 0 XP dc 0 ac {ip}
IPN 0 XN dc 0 ac {in}
* quantizer input load a side, as spice/quantizer.spice: 50 fF of route, then 1.58 k (1.5 units) into
* 4 pF of MIM with eight gates and 30 fF of route
CQP XP 0 50f
CQN XN 0 50f
XRQP1 XP QP1 0 sky130_fd_pr__res_high_po w=2.85 l=8
XRQP2 QP1 QBP 0 sky130_fd_pr__res_high_po w=2.85 l=8
XRQP3 QP1 QBP 0 sky130_fd_pr__res_high_po w=2.85 l=8
XRQN1 XN QN1 0 sky130_fd_pr__res_high_po w=2.85 l=8
XRQN2 QN1 QBN 0 sky130_fd_pr__res_high_po w=2.85 l=8
XRQN3 QN1 QBN 0 sky130_fd_pr__res_high_po w=2.85 l=8
XCQBP QBP 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
XCQBN QBN 0 sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
CQGP QBP 0 190f
CQGN QBN 0 190f
.ends stb_int2

* OTA1 alone: outputs at VCM1 -+ sw by a DC servo, loaded by R12 to INT2's summing node
* The servo (1 MH) closes at DC only and in differential mode only, so OUTP - OUTN = 2 sw; at 10 Hz the
* inputs follow the ac source through 1 F.
.subckt gain_ota1 AVDD params: sw=0
VVCM VCMS 0 dc {vdd/2}
RVCM VCMS VCM 1k
IIB IB 0 10u
XOTA INP INN OUTP OUTN VCM IB AVDD 0 ota_n
VCMI CMI 0 dc {lf_vsum1}
EDP DPX CMI OUTN OUTP 0.5
VSP DPX DP dc {-sw}
LDP DP INP 1e6
EDN DNX CMI OUTP OUTN 0.5
VSN DNX DN dc {sw}
LDN DN INN 1e6
VAC ACP 0 dc 0 ac 0.5
EAC ACN 0 ACP 0 -1
CAP ACP INP 1
CAN ACN INN 1
* R12 of INT2 (kit resistor) to INT2's summing node, a bench source at lf_vsum2 (0.5 V)
VSUM2 SUM2 0 dc {lf_vsum2}
XR12P OUTP SUM2 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR12N OUTN SUM2 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
.ends gain_ota1

* OTA2 alone: the same at VCM2 -+ sw, inputs at lf_vsum2; the quantizer's bus loads no DC
.subckt gain_ota2 AVDD params: sw=0
VVCM VCMS 0 dc {0.2727*pvdd}
RVCM VCMS VCM 1k
IIB IB 0 10u
XOTA INP INN OUTP OUTN VCM IB AVDD 0 ota
VCMI CMI 0 dc {lf_vsum2}
EDP DPX CMI OUTN OUTP 0.5
VSP DPX DP dc {-sw}
LDP DP INP 1e6
EDN DNX CMI OUTP OUTN 0.5
VSN DNX DN dc {sw}
LDN DN INN 1e6
VAC ACP 0 dc 0 ac 0.5
EAC ACN 0 ACP 0 -1
CAP ACP INP 1
CAN ACN INN 1
.ends gain_ota2

* supply and the copies: DM and CM, voltage and current runs, gain at -+0.45 V
VDD AVDD 0 dc {vdd}

XD1V AVDD stb_int1 vp=1 vn=-1
XD1I AVDD stb_int1 ip=1 in=-1
XC1V AVDD stb_int1 vp=1 vn=1
XC1I AVDD stb_int1 ip=1 in=1
XD2V AVDD stb_int2 vp=1 vn=-1
XD2I AVDD stb_int2 ip=1 in=-1
XC2V AVDD stb_int2 vp=1 vn=1
XC2I AVDD stb_int2 ip=1 in=1
XGLO AVDD gain_ota1 sw=-0.45
XGHI AVDD gain_ota1 sw=0.45
XG2LO AVDD gain_ota2 sw=-0.45
XG2HI AVDD gain_ota2 sw=0.45


.control
* operating point: summing-node common mode, outputs, AVDD current
op
let vsum1_v = (v(xd1v.sp) + v(xd1v.sn))/2
let vsum2_v = (v(xd2v.sp) + v(xd2v.sn))/2
print vsum1_v vsum2_v
let iota_ua = -1e6*i(vdd)/12
echo "op: X1P X1N $&v(xd1v.xp) $&v(xd1v.xn) V; X2P X2N $&v(xd2v.xp) $&v(xd2v.xn) V; AVDD current per OTA (bench total over 12 copies) $&iota_ua uA"
ac dec 50 1 1e9
* DM and CM of each OTA: v1 from the voltage runs, i2 from the current runs
let v1d1 = (v(xd1v.xp) - v(xd1v.xn))/2
let i2d1 = (i(v.xd1i.vpp) - i(v.xd1i.vpn))/2
let v1c1 = (v(xc1v.xp) + v(xc1v.xn))/2
let i2c1 = (i(v.xc1i.vpp) + i(v.xc1i.vpn))/2
let v1d2 = (v(xd2v.xp) - v(xd2v.xn))/2
let i2d2 = (i(v.xd2i.vpp) - i(v.xd2i.vpn))/2
let v1c2 = (v(xc2v.xp) + v(xc2v.xn))/2
let i2c2 = (i(v.xc2i.vpp) + i(v.xc2i.vpn))/2
* Middlebrook: Tv = -(1 + v1)/v1, Ti = -i2/(1 + i2), T = (Tv Ti - 1)/(Tv + Ti + 2)
let tvd1 = -(1 + v1d1)/v1d1
let tid1 = -i2d1/(1 + i2d1)
let td1 = (tvd1*tid1 - 1)/(tvd1 + tid1 + 2)
let tvc1 = -(1 + v1c1)/v1c1
let tic1 = -i2c1/(1 + i2c1)
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tvd2 = -(1 + v1d2)/v1d2
let tid2 = -i2d2/(1 + i2d2)
let td2 = (tvd2*tid2 - 1)/(tvd2 + tid2 + 2)
let tvc2 = -(1 + v1c2)/v1c2
let tic2 = -i2c2/(1 + i2c2)
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)
let td1db = db(td1)
let tc1db = db(tc1)
let td2db = db(td2)
let tc2db = db(tc2)
let td1ph = cph(td1)*180/pi
let tc1ph = cph(tc1)*180/pi
let td2ph = cph(td2)*180/pi
let tc2ph = cph(tc2)*180/pi
* the last downward 0 dB crossing is the loop's unity-gain frequency
meas ac ugf1_hz when td1db=0 fall=last
meas ac ugfcm1_hz when tc1db=0 fall=last
meas ac ugf2_hz when td2db=0 fall=last
meas ac ugfcm2_hz when tc2db=0 fall=last
meas ac ph_d1 find td1ph at=ugf1_hz
meas ac ph_c1 find tc1ph at=ugfcm1_hz
meas ac ph_d2 find td2ph at=ugf2_hz
meas ac ph_c2 find tc2ph at=ugfcm2_hz
let pm1_deg = 180 + ph_d1
let cmpm1_deg = 180 + ph_c1
let pm2_deg = 180 + ph_d2
let cmpm2_deg = 180 + ph_c2
print pm1_deg cmpm1_deg pm2_deg cmpm2_deg
* OTA1 differential gain at 10 Hz with its outputs at -0.45 V and +0.45 V a side
let alo = v(xglo.outp) - v(xglo.outn)
let ahi = v(xghi.outp) - v(xghi.outn)
let alodb = db(alo)
let ahidb = db(ahi)
meas ac a1_gain_lo_db find alodb at=10
meas ac a1_gain_hi_db find ahidb at=10
* OTA2 the same about VCM2
let a2lo = v(xg2lo.outp) - v(xg2lo.outn)
let a2hi = v(xg2hi.outp) - v(xg2hi.outn)
let a2lodb = db(a2lo)
let a2hidb = db(a2hi)
meas ac a2_gain_lo_db find a2lodb at=10
meas ac a2_gain_hi_db find a2hidb at=10
.endc
.end
