decide: decision time of comparators 0, 3, 4, 7 in place at 1 mV overdrive about each trip point, strobe 4 MHz
.include $ROOT/spice/quantizer.spice

* supplies: AVDD and DVDD from vdd; PVDD from pvdd through the board's 50 mohm and 1 nH
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VPVDD pvdd_src 0 {pvdd}
RPVDD pvdd_src pvdd_l 50m
LPVDD pvdd_l PVDD 1n
CPVDD PVDD 0 1u

* strobe: 4 MHz, high one slot, 1 ns edges, 50 ohm, through the channel's clock buffer on DVDD and the
* strobe line's estimated 40 fF
.param tper = 250n
VCLK clk_gen 0 PULSE(0 {vdd} 20n 1n 1n 30.25n {tper})
RCLK clk_gen clk_src 50
XBCLK clk_src 0 0 DVDD DVDD CLKC sky130_fd_sc_hd__clkbuf_4
Cw_clkc CLKC 0 40f

* input: about VCM2, each side through OTA2's estimated 1 kohm; vtr the differential under trial, vod
* the overdrive, a 2 MHz sine peaking -vod, +vod, -vod, +vod on the strobes
* Use a sine, which has no breakpoints: a stepped source's corners let a time step land within 1e-22 s
* of them and stop the run at slow.
.param vtr = 0
.param vod = 0
ECMP inp_cm 0 VCM2 0 1
ECMN inn_cm 0 VCM2 0 1
VD inp_src inp_cm SIN({vtr/2} {vod/2} 2meg 0 0 -104.4)
* the other side: the same half input, inverted
EMN inn_src inn_cm inp_cm inp_src 1
RSP inp_src INP 1k
RSN inn_src INN 1k

* the quantizer
XQ INP INN CLKC D0 D1 D2 D3 D4 D5 D6 D7 VCM2 PVDD AVDD 0 quantizer

* each bit's receiver, as in the top: a kit buf_1 into a flop's D pin (5 fF), 10 fF of wire on D
XR0 D0 0 0 DVDD DVDD r0 sky130_fd_sc_hd__buf_1
XR1 D1 0 0 DVDD DVDD r1 sky130_fd_sc_hd__buf_1
XR2 D2 0 0 DVDD DVDD r2 sky130_fd_sc_hd__buf_1
XR3 D3 0 0 DVDD DVDD r3 sky130_fd_sc_hd__buf_1
XR4 D4 0 0 DVDD DVDD r4 sky130_fd_sc_hd__buf_1
XR5 D5 0 0 DVDD DVDD r5 sky130_fd_sc_hd__buf_1
XR6 D6 0 0 DVDD DVDD r6 sky130_fd_sc_hd__buf_1
XR7 D7 0 0 DVDD DVDD r7 sky130_fd_sc_hd__buf_1
Cw_d0 D0 0 10f
Cw_d1 D1 0 10f
Cw_d2 D2 0 10f
Cw_d3 D3 0 10f
Cw_d4 D4 0 10f
Cw_d5 D5 0 10f
Cw_d6 D6 0 10f
Cw_d7 D7 0 10f
Cl_r0 r0 0 5f
Cl_r1 r1 0 5f
Cl_r2 r2 0 5f
Cl_r3 r3 0 5f
Cl_r4 r4 0 5f
Cl_r5 r5 0 5f
Cl_r6 r6 0 5f
Cl_r7 r7 0 5f

* saved: strobe, receivers, taps, bus
.save v(DVDD) v(CLKC) v(r0) v(r3) v(r4) v(r7) v(xq.t0) v(xq.t3) v(xq.t4) v(xq.t7) v(xq.bp) v(xq.bn)

* Set trtol 1, and largest steps of 0.5 ns in the bisection and 20 ps in the timing run: a latch
* decision near balance needs tight time-step control (notes/quant-trtol.md).
.option trtol=1

.control
* Keep scalars that outlive a run in the const plot, set as const.x from a run's plot. A run that ends
* short is run again with another largest step, up to three times; then the bench stops.
setplot const
let half = 0
let vtaps = 0
let lo = 0
let hi = 0
let mid = 0
let trip = 0
let q = 0
let tend = 0
let k = 0
foreach c 0 3 4 7
  * comparator c compares its input with tap c minus tap m = 7 - c
  if $c = 0
    set m = 7
  end
  if $c = 3
    set m = 4
  end
  if $c = 4
    set m = 3
  end
  if $c = 7
    set m = 0
  end
  * the taps' differential just before the second strobe (mean over 260..268 ns), input at the taps
  alterparam vod = 0
  alterparam vtr = 0
  set ok = 0
  foreach tm 500p 400p 300p
    if $ok = 0
      destroy all
      let const.tend = 0
      reset
      tran 50p 300n 0 $tm
      let const.tend = time[length(time) - 1]
      if tend ge 299.9n
        set ok = 1
      end
    end
  end
  if $ok = 0
    echo decide: the run for the taps of comparator $c stopped short
    quit 1
  end
  let const.half = 0.5 * mean(v(dvdd))
  let sel = (time ge 260n) and (time le 268n)
  let const.vtaps = mean(sel * (v(xq.t{$c}) - v(xq.t{$m}))) / mean(sel)
  * bisection on the second strobe's decision (the receiver's least level over 280..300 ns), the
  * trip between lo (decides 0) and hi (decides 1); k = -1 and 0 check the two ends
  let const.lo = vtaps - 0.02
  let const.hi = vtaps + 0.02
  let const.k = -1
  repeat 16
    if k lt 0
      let const.mid = lo
    end
    if k eq 0
      let const.mid = hi
    end
    if k gt 0
      let const.mid = 0.5 * (lo + hi)
    end
    alterparam vtr = $&mid
    set ok = 0
    foreach tm 500p 400p 300p
      if $ok = 0
        destroy all
        let const.tend = 0
        reset
        tran 50p 300n 0 $tm
        let const.tend = time[length(time) - 1]
        if tend ge 299.9n
          set ok = 1
        end
      end
    end
    if $ok = 0
      echo decide: a bisection run of comparator $c stopped short
      quit 1
    end
    let const.q = vecmin(v(r{$c}) + 10 * (time lt 280n))
    if k lt 0
      if q gt half
        echo decide: comparator $c decides 1 at 20 mV below its taps
        quit 1
      end
    end
    if k eq 0
      if q lt half
        echo decide: comparator $c decides 0 at 20 mV above its taps
        quit 1
      end
    end
    if k gt 0
      if q gt half
        let const.hi = mid
      else
        let const.lo = mid
      end
    end
    let const.k = k + 1
  end
  let const.trip = 0.5 * (lo + hi)
  * timing run: trip -1, +1, -1, +1 mV at the strobes of 20, 270, 520, 770 ns
  alterparam vtr = $&trip
  alterparam vod = 1m
  set ok = 0
  foreach tm 20p 25p 15p
    if $ok = 0
      destroy all
      let const.tend = 0
      reset
      tran 10p 800n 0 $tm
      let const.tend = time[length(time) - 1]
      if tend ge 799.9n
        set ok = 1
      end
    end
  end
  if $ok = 0
    echo decide: the timing run of comparator $c stopped short
    quit 1
  end
  * the receiver low before strobe 2 and high before strobe 3
  let qb2 = vecmax(v(r{$c}) * ((time ge 250n) and (time le 268n)))
  let qb3 = vecmin(v(r{$c}) + 10 * ((time lt 500n) or (time gt 518n)))
  if qb2 gt half
    echo decide: comparator $c is not low before the second strobe
    quit 1
  end
  if qb3 lt half
    echo decide: comparator $c is not high before the third strobe
    quit 1
  end
  * crossing: the first point past t0 at the level (ta) and the point before (tb), interpolated; ex
  * marks the points left out
  * strobes 2 and 3: CLKC rising through half after 260 ns and after 510 ns
  let ex = (time lt 260n) or (v(clkc) lt half)
  let ta = vecmin(time + ex)
  let tb = vecmax(time - ((time lt 260n) or (time ge ta)))
  let va = vecmin(v(clkc) + 100 * (time ne ta))
  let vb = vecmin(v(clkc) + 100 * (time ne tb))
  let tclk2 = tb + (half - vb) * (ta - tb) / (va - vb)
  let ex = (time lt 510n) or (v(clkc) lt half)
  let ta = vecmin(time + ex)
  let tb = vecmax(time - ((time lt 510n) or (time ge ta)))
  let va = vecmin(v(clkc) + 100 * (time ne ta))
  let vb = vecmin(v(clkc) + 100 * (time ne tb))
  let tclk3 = tb + (half - vb) * (ta - tb) / (va - vb)
  * the receiver rising after strobe 2 and falling after strobe 3
  let ex = (time lt 260n) or (v(r{$c}) lt half)
  let ta = vecmin(time + ex)
  let tb = vecmax(time - ((time lt 260n) or (time ge ta)))
  let va = vecmin(v(r{$c}) + 100 * (time ne ta))
  let vb = vecmin(v(r{$c}) + 100 * (time ne tb))
  let tq2 = tb + (half - vb) * (ta - tb) / (va - vb)
  let ex = (time lt 510n) or (v(r{$c}) gt half)
  let ta = vecmin(time + ex)
  let tb = vecmax(time - ((time lt 510n) or (time ge ta)))
  let va = vecmin(v(r{$c}) + 100 * (time ne ta))
  let vb = vecmin(v(r{$c}) + 100 * (time ne tb))
  let tq3 = tb + (half - vb) * (ta - tb) / (va - vb)
  if tq2 gt 500n
    echo decide: comparator $c did not rise after the second strobe
    quit 1
  end
  if tq3 gt 750n
    echo decide: comparator $c did not fall after the third strobe
    quit 1
  end
  * the overdrive at the comparators' pins (bus differential minus the trip, 3..1 ns before each strobe)
  let sel = (time ge tclk2 - 3n) and (time le tclk2 - 1n)
  let od2 = 1e3 * (mean(sel * (v(xq.bp) - v(xq.bn))) / mean(sel) - trip)
  let sel = (time ge tclk3 - 3n) and (time le tclk3 - 1n)
  let od3 = 1e3 * (mean(sel * (v(xq.bp) - v(xq.bn))) / mean(sel) - trip)
  echo decide: comparator $c overdrive at its pins at strobes 2 and 3 (mV): $&od2 $&od3
  let trise = 1e9 * (tq2 - tclk2)
  let tfall = 1e9 * (tq3 - tclk3)
  let tripmv = 1e3 * trip
  let tapsmv = 1e3 * vtaps
  echo tdec_rise_c{$c}_ns = $&trise
  echo tdec_fall_c{$c}_ns = $&tfall
  echo trip_c{$c}_mv = $&tripmv
  echo taps_c{$c}_mv = $&tapsmv
end
.endc
.end
