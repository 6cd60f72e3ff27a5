reset: recovery of both integrators after RST falls at 2 us, loop filter alone, bridge at code 4 from one sample later
.include $ROOT/spice/loop_filter.spice

* RST falls at trst; switching starts one sample later
.param trst = 2u
.param tsw = {trst + 250n}

* supply; inputs at CM 0.9 V through 50 ohm; VCM1, VCM2 through 1 kohm; 10 uA IB sinks
VDD AVDD 0 dc {vdd}
VIP VIPS 0 dc 0.9
RIP VIPS VINP 50
VIN VINS 0 dc 0.9
RIN VINS VINN 50
VV1 VCM1S 0 dc {vdd/2}
RV1 VCM1S VCM1 1k
VV2 VCM2S 0 dc {0.2727*pvdd}
RV2 VCM2S VCM2 1k
IIB1 IB1 0 10u
IIB2 IB2 0 10u

* reset: high until trst, then low; kit buffer to RST, kit inverter to RSTB (as in spice/classd.spice)
VRST DRS 0 PWL(0 {vdd} {trst} {vdd} {trst+1n} 0)
XDRS DRS 0 0 AVDD AVDD RST sky130_fd_sc_hd__buf_2
XDRB DRS 0 0 AVDD AVDD RSTB sky130_fd_sc_hd__inv_2
Cw_rst RST 0 20f
Cw_rstb RSTB 0 20f

* bridge nodes: 0 V until tsw, then code 4 (OUTP: first pulse 125 ns, then 250 ns high every 500 ns)
VBP1 BP1 0 PULSE(0 {pvdd} {tsw} 1n 1n 124n 1)
VBP2 BPS BP1 PULSE(0 {pvdd} {tsw+375n} 1n 1n 249n 500n)
VBN BNS 0 PULSE(0 {pvdd} {tsw+125n} 1n 1n 249n 500n)
RBP BPS OUTP 1
RBN BNS OUTN 1

* the loop filter
XLF VINP VINN OUTP OUTN X2P X2N VCM1 VCM2 RST RSTB IB1 IB2 AVDD 0 loop_filter
* quantizer input load a side (as in the stb bench)
CQP X2P 0 210f
CQN X2N 0 210f

* saved: summing nodes, X1, X2
.save v(xlf.sp1) v(xlf.sn1) v(xlf.x1p) v(xlf.x1n) v(xlf.sp2) v(xlf.sn2) v(x2p) v(x2n)

.control
tran 0.5n 4.5u 0 0.5n
* uniform 0.5 ns time steps (linearize takes the tran step), so that sample instants are vector indices
linearize v(xlf.sp1) v(xlf.sn1) v(xlf.x1p) v(xlf.x1n) v(xlf.sp2) v(xlf.sn2) v(x2p) v(x2n)
* summing-node and output common modes, X1 and X2 differential
let s1 = (v(xlf.sp1) + v(xlf.sn1))/2
let s2 = (v(xlf.sp2) + v(xlf.sn2))/2
let c1 = (v(xlf.x1p) + v(xlf.x1n))/2
let c2 = (v(x2p) + v(x2n))/2
let d1 = v(xlf.x1p) - v(xlf.x1n)
let d2 = v(x2p) - v(x2n)
let dt = time[1] - time[0]
* echo lines: the states at each sample boundary from one before RST falls to nine after
echo "reset recovery: step $&dt s; columns: sample after RST falls, time (s), summing-node CM of INT1 and INT2, X1 CM, X2 CM, X1 and X2 differential (V)"
let k = -1
while k <= 9
  let n = floor((2u + k*250n - 1n)/dt + 0.5)
  let et = time[n]
  let es1 = s1[n]
  let es2 = s2[n]
  let ec1 = c1[n]
  let ec2 = c2[n]
  let ed1 = d1[n]
  let ed2 = d2[n]
  echo "reset recovery: $&k $&et $&es1 $&es2 $&ec1 $&ec2 $&ed1 $&ed2"
  let k = k + 1
end
* recovery figures: sample k is at index n(k) = (2 us + k*250 ns - 1 ns)/dt
let n2 = floor((2u + 2*250n - 1n)/dt + 0.5)
let n3 = floor((2u + 3*250n - 1n)/dt + 0.5)
let n6 = floor((2u + 6*250n - 1n)/dt + 0.5)
let n7 = floor((2u + 7*250n - 1n)/dt + 0.5)
let e12 = abs(d1[n2] - d1[n6])
let e13 = abs(d1[n3] - d1[n7])
let e22 = abs(d2[n2] - d2[n6])
let e23 = abs(d2[n3] - d2[n7])
* reset_dx1_mv, reset_dx2_mv: the larger of the two differences, in mV
let reset_dx1_mv = 1000*(e12 + e13 + abs(e12 - e13))/2
let reset_dx2_mv = 1000*(e22 + e23 + abs(e22 - e23))/2
print reset_dx1_mv reset_dx2_mv
.endc
.end
