rcunit: one unit resistor of Rin's geometry (.op) and one MIM of C1's geometry (.ac) at the corner
* Keep the geometries equal to XRINP and XC1P of spice/loop_filter.spice (lf_int1): the dcgain and model
* benches take the corner's Rfb1 (3 units) and C1 from them.
.include ../spice/loop_filter.spice

* unit resistor: 0.5 V across it, ends at 1.0 and 0.5 V (the summing node's level), body at AVSS
VRA RA 0 1.0
VRB RB 0 0.5
XRU RA RB 0 sky130_fd_pr__res_high_po w={lf_w} l={(lf_rin-lf_rhead)/lf_rsh_um-0.247}

* MIM: 1 V AC on the bottom plate (met3, c1) at the OTA output's level, top plate (c0) held by 0 V
VCB CB 0 DC 0.9 AC 1
VCT CT 0 DC 0.5
XCU CT CB sky130_fd_pr__cap_mim_m3_1 w=100 l={lf_c1_pf*5}

.control
* r_unit_ohm from the .op, c1_f from the .ac at 1 MHz
op
let r_unit = 0.5 / abs(i(vra))
echo "r_unit_ohm = $&r_unit"
ac lin 1 1meg 1meg
let c_unit = abs(imag(i(vct))) / (2 * pi * 1e6)
echo "c1_f = $&c_unit"
.endc
.end
