ota: open-loop DC gain, unity-gain frequency and differential output limits of OTA1 and OTA2 in their integrators' loads, for the model
* Prints a1_gain_db, a1_ugf_hz, a1_vmax_v, a1_vmin_v and the same for OTA2 (a2_*). Corner, models and
* supplies come from signoff (model/params.py writes the deck). Inputs at lf_vsum; outputs held at
* VCM by a DC servo (1 MH) for the AC copy; the limit copies are open loop at +-20 mV.

.include $ROOT/spice/loop_filter.spice

* --- one OTA copy: inputs at lf_vsum, DC servo or a DC overdrive, AC drive through 1 F -----------------
.subckt ota_ol AVDD OUTP OUTN XS XB params: vcm=0.9 servo=1 vod=0 acm=1 cl=30
VVCM VCMS 0 dc {vcm}
RVCM VCMS VCM 1k
IIB IB 0 10u
XOTA INP INN OUTP OUTN VCM IB AVDD 0 ota
VCMI CMI 0 dc {lf_vsum}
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

VDD AVDD 0 dc {vdd}
VS 0S 0 dc {lf_vsum}

* OTA1: R12 to INT2's summing node, C1
X1A AVDD O1AP O1AN 0S 0 ota_ol vcm={vdd/2}
X1H AVDD O1HP O1HN 0S 0 ota_ol vcm={vdd/2} servo=0 vod=0.02 acm=0
X1L AVDD O1LP O1LN 0S 0 ota_ol vcm={vdd/2} servo=0 vod=-0.02 acm=0
XR1AP O1AP 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1AN O1AN 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1HP O1HP 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1HN O1HN 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1LP O1LP 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}
XR1LN O1LN 0S 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_r12-lf_rhead)/lf_rsh_um-0.247}

* OTA2: C2 (as C1 scaled), the quantizer's bus: 1.58 k into 4 pF a side
X2A AVDD O2AP O2AN 0S 0 ota_ol vcm={0.2727*pvdd} cl={lf_c2_pf}
X2H AVDD O2HP O2HN 0S 0 ota_ol vcm={0.2727*pvdd} servo=0 vod=0.02 acm=0 cl={lf_c2_pf}
X2L AVDD O2LP O2LN 0S 0 ota_ol vcm={0.2727*pvdd} servo=0 vod=-0.02 acm=0 cl={lf_c2_pf}
RB2AP O2AP B2AP 1.58k
CB2AP B2AP 0 4p
RB2AN O2AN B2AN 1.58k
CB2AN B2AN 0 4p

.control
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
