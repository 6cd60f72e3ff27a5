ota: open-loop DC gain, unity-gain frequency and output limits of OTA1 and OTA2 in their integrators' loads, for the model

.include $ROOT/spice/loop_filter.spice

* the bench around one OTA copy: inputs at vsum, DC servo or a DC overdrive, AC drive through 1 F
.subckt ota_ol INP INN OUTP OUTN VCM IB XS params: vcm=0.9 vsum=0.5 servo=1 vod=0 acm=1 cl=30
VVCM VCMS 0 dc {vcm}
RVCM VCMS VCM 1k
IIB IB 0 10u
VCMI CMI 0 dc {vsum}
* servo: each input follows the other output through 1 MH (gone above 1 Hz)
EDP DPX CMI OUTN OUTP {0.5*servo}
VSP DPX DP dc {vod/2}
LDP DP INP 1e6
EDN DNX CMI OUTP OUTN {0.5*servo}
VSN DNX DN dc {-vod/2}
LDN DN INN 1e6
VAC ACP 0 dc 0 ac {0.5*acm}
EAC ACN 0 ACP 0 -1
CAP ACP INP 1
CAN ACN INN 1
* integrating capacitor seen as a load (its far end is the summing node, held here)
CLP OUTP XS {cl*1p}
CLN OUTN XS {cl*1p}
.ends ota_ol

* supply; the summing nodes at lf_vsum1, lf_vsum2
VDD AVDD 0 dc {vdd}
VS1 0S1 0 dc {lf_vsum1}
VS 0S 0 dc {lf_vsum2}

* OTA1 (ota_n, inputs at INT1's summing-node CM): R12 to INT2's summing node, C1
* copies: A with the servo for the .ac, H and L open loop at +20 and -20 mV
X1A I1AP I1AN O1AP O1AN V1A B1A 0S1 ota_ol vcm={vdd/2} vsum={lf_vsum1} cl={lf_c1_pf}
XO1A I1AP I1AN O1AP O1AN V1A B1A AVDD 0 ota_n
X1H I1HP I1HN O1HP O1HN V1H B1H 0S1 ota_ol vcm={vdd/2} vsum={lf_vsum1} cl={lf_c1_pf} servo=0 vod=0.02 acm=0
XO1H I1HP I1HN O1HP O1HN V1H B1H AVDD 0 ota_n
X1L I1LP I1LN O1LP O1LN V1L B1L 0S1 ota_ol vcm={vdd/2} vsum={lf_vsum1} cl={lf_c1_pf} servo=0 vod=-0.02 acm=0
XO1L I1LP I1LN O1LP O1LN V1L B1L AVDD 0 ota_n
XR1AP O1AP 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1AN O1AN 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1HP O1HP 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1HN O1HN 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1LP O1LP 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1LN O1LN 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}

* OTA2 (ota, inputs at INT2's summing-node CM): C2, the quantizer's bus: 1.58 k into 4 pF a side
X2A I2AP I2AN O2AP O2AN V2A B2A 0S ota_ol vcm={0.2727*pvdd} vsum={lf_vsum2} cl={lf_c2_pf}
XO2A I2AP I2AN O2AP O2AN V2A B2A AVDD 0 ota
X2H I2HP I2HN O2HP O2HN V2H B2H 0S ota_ol vcm={0.2727*pvdd} vsum={lf_vsum2} cl={lf_c2_pf} servo=0 vod=0.02 acm=0
XO2H I2HP I2HN O2HP O2HN V2H B2H AVDD 0 ota
X2L I2LP I2LN O2LP O2LN V2L B2L 0S ota_ol vcm={0.2727*pvdd} vsum={lf_vsum2} cl={lf_c2_pf} servo=0 vod=-0.02 acm=0
XO2L I2LP I2LN O2LP O2LN V2L B2L AVDD 0 ota
RB2AP O2AP B2AP 1.58k
CB2AP B2AP 0 4p
RB2AN O2AN B2AN 1.58k
CB2AN B2AN 0 4p

.control
* output limits from the .op, gain and unity-gain frequency from the .ac
op
let a1_vmax_v = v(o1hp) - v(o1hn)
let a1_vmin_v = v(o1lp) - v(o1ln)
let a2_vmax_v = v(o2hp) - v(o2hn)
let a2_vmin_v = v(o2lp) - v(o2ln)
echo "a1_vmax_v = $&a1_vmax_v"
echo "a1_vmin_v = $&a1_vmin_v"
echo "a2_vmax_v = $&a2_vmax_v"
echo "a2_vmin_v = $&a2_vmin_v"
ac dec 40 10 1e9
let g1 = db(v(o1ap) - v(o1an))
let g2 = db(v(o2ap) - v(o2an))
meas ac a1_gain_db find g1 at=10
meas ac a2_gain_db find g2 at=10
meas ac a1_ugf_hz when g1=0 fall=last
meas ac a2_ugf_hz when g2=0 fall=last
.endc
.end
