tripcm: trip points of comparators 5, 6, 7 against their taps, bus common mode 0, 20 and 40 mV above VCM2, strobe 4 MHz
.include $ROOT/spice/quantizer.spice

* supplies: AVDD and DVDD from vdd; PVDD from pvdd through the board's 50 mohm and 1 nH
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {vdd}
VPVDD pvdd_src 0 {pvdd}
RPVDD pvdd_src pvdd_l 50m
LPVDD pvdd_l PVDD 1n
CPVDD PVDD 0 1u

* strobe: 4 MHz, high one slot, 1 ns edges, 50 ohm, through the channel's clock buffer on DVDD and
* the strobe line's estimated 40 fF, as decide
.param tper = 250n
VCLK clk_gen 0 PULSE(0 {vdd} 20n 1n 1n 30.25n {tper})
RCLK clk_gen clk_src 50
XBCLK clk_src 0 0 DVDD DVDD CLKC sky130_fd_sc_hd__clkbuf_4
Cw_clkc CLKC 0 40f

* input: VCM2 + vcm + vtr/2 (P) and - vtr/2 (N), held, each side through OTA2's estimated 1 kohm
.param vtr = 0
.param vcm = 0
ECMP inp_cm 0 VCM2 0 1
ECMN inn_cm 0 VCM2 0 1
VD inp_dm inp_cm DC {vtr/2}
EMN inn_dm inn_cm inp_cm inp_dm 1
VCP inp_src inp_dm DC {vcm}
VCN inn_src inn_dm DC {vcm}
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
.save v(DVDD) v(CLKC) v(r5) v(r6) v(r7) v(xq.t0) v(xq.t1) v(xq.t2) v(xq.t5) v(xq.t6) v(xq.t7) v(xq.bp) v(xq.bn)

* Set trtol 1: a latch decision near balance needs tight time-step control (notes/quant-trtol.md).
.option trtol=1

.control
* Keep scalars that outlive a run in the const plot, as decide. A run that ends short is run again
* with another largest step, up to three times; then the bench stops.
setplot const
let half = 0
let vtaps = 0
let lo = 0
let hi = 0
let mid = 0
let q = 0
let tend = 0
let k = 0
foreach c 5 6 7
  * comparator c compares its input with tap c minus tap m = 7 - c
  if $c = 5
    set m = 2
  end
  if $c = 6
    set m = 1
  end
  if $c = 7
    set m = 0
  end
  foreach cm 0 20 40
    alterparam vcm = {$cm}m
    * the taps' differential just before the second strobe (mean over 260..268 ns), input at the taps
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
      echo tripcm: the run for the taps of comparator $c stopped short
      quit 1
    end
    let const.half = 0.5 * mean(v(dvdd))
    let sel = (time ge 260n) and (time le 268n)
    let const.vtaps = mean(sel * (v(xq.t{$c}) - v(xq.t{$m}))) / mean(sel)
    * bisection on the second strobe's decision (the receiver's least level over 280..300 ns), the
    * trip between lo (decides 0) and hi (decides 1); k = -1 and 0 check the two ends
    let const.lo = vtaps - 0.12
    let const.hi = vtaps + 0.12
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
        echo tripcm: a bisection run of comparator $c stopped short
        quit 1
      end
      let const.q = vecmin(v(r{$c}) + 10 * (time lt 280n))
      if k lt 0
        if q gt half
          echo tripcm: comparator $c decides 1 at 120 mV below its taps, bus common mode +$cm mV
          quit 1
        end
      end
      if k eq 0
        if q lt half
          echo tripcm: comparator $c decides 0 at 120 mV above its taps, bus common mode +$cm mV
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
    let tripmv = 1e3 * (0.5 * (lo + hi) - vtaps)
    echo trip_c{$c}_cm{$cm}_mv = $&tripmv
  end
  let tapsmv = 1e3 * vtaps
  echo taps_c{$c}_mv = $&tapsmv
end
.endc
.end
