qcmp: the comparators' sampling instant, from the strobe's source edge to the moment whose input they decide on, inputs ramping at 1 mV/ns through the trip point, comparators 4 and 6 rising and falling, AVDD = DVDD = vdd, PVDD = pvdd
* Ramp 1 mV/ns, as the loop's bus at its strobes (median 0.43, at most 1.19 mV/ns).

* supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {vdd}

* strobe: the channel's, from a 1 ns edge (half of vdd at 5.5 ns) through 50 ohm and a kit clock
* buffer; the line carries the strobe wire's 70 fF and the other four comparators' clock pins,
* 15 fF each (12 to 18 fF by .ac at the typical corner)
VCLK clk_gen 0 PULSE(0 {vdd} 5n 1n 1n 30.25n 250n)
RCLK clk_gen clk_src 50
XBCLK clk_src 0 0 DVDD DVDD CLKC sky130_fd_sc_hd__clkbuf_4
Cw_clkc CLKC 0 130f

* taps: comparator 4 at +0.5 LSB (T4 - T3), comparator 6 at +2.5 LSB (T6 - T1), about VCM2
.param vcm2 = {14.5/53*pvdd}
.param amp = {1e6/(6.283185307*2e6)}
VT4 t4 0 {vcm2 + 0.5*pvdd/53}
VT3 t3 0 {vcm2 - 0.5*pvdd/53}
VT6 t6 0 {vcm2 + 2.5*pvdd/53}
VT1 t1 0 {vcm2 - 2.5*pvdd/53}

* inputs: a 2 MHz sine about the taps, 1 mV/ns at its zero crossing, which the control moves to
* 5.5 ns + the trial shift; a sine has no corners for the time step to land on
VP0 p0 0 SIN({vcm2 + 0.5*pvdd/53} {amp/2} 2meg 0 0 0)
VN0 n0 0 SIN({vcm2 - 0.5*pvdd/53} {-amp/2} 2meg 0 0 0)
VP1 p1 0 SIN({vcm2 + 0.5*pvdd/53} {-amp/2} 2meg 0 0 0)
VN1 n1 0 SIN({vcm2 - 0.5*pvdd/53} {amp/2} 2meg 0 0 0)
VP2 p2 0 SIN({vcm2 + 2.5*pvdd/53} {amp/2} 2meg 0 0 0)
VN2 n2 0 SIN({vcm2 - 2.5*pvdd/53} {-amp/2} 2meg 0 0 0)
VP3 p3 0 SIN({vcm2 + 2.5*pvdd/53} {-amp/2} 2meg 0 0 0)
VN3 n3 0 SIN({vcm2 - 2.5*pvdd/53} {amp/2} 2meg 0 0 0)

* comparators: 0 and 2 see rising ramps, 1 and 3 falling ones; each Q loaded by its receiver's
* input and wire (15 fF)
XC0 p0 n0 t4 t3 CLKC q0 AVDD 0 comparator
XC1 p1 n1 t4 t3 CLKC q1 AVDD 0 comparator
XC2 p2 n2 t6 t1 CLKC q2 AVDD 0 comparator
XC3 p3 n3 t6 t1 CLKC q3 AVDD 0 comparator
Cq0 q0 0 15f
Cq1 q1 0 15f
Cq2 q2 0 15f
Cq3 q3 0 15f

.save v(q0) v(q1) v(q2) v(q3)
* a latch decision near balance needs tight time-step control (notes/quant-trtol.md): trtol 1, and
* the largest step 50 ps (20 and 10 ps gave the same instants within the bisection's 31 ps, typical)
.option trtol=1

.control
* Scalars that outlive a run are made in the const plot (every run's plot sees it) and set from a
* run's plot as const.x; $&x reads the current plot, so each pass starts in const.
* Bisection k = 1..8 on the shift m of each comparator's crossing, between lo and hi; passes k = -1
* and 0 check the span's ends: a rising ramp that crosses 4 ns before the edge must decide 1, one
* that crosses 4 ns after it 0 (the other way round for a falling ramp). A comparator decides 1
* when it has Q high at the run's end. A run that ends short stops the bench (exit 1).
setplot const
let qq = 0
let tend = 0
let k = -1
let m = 0
let ph = 0
let lo0 = -4n
let hi0 = 4n
let lo1 = -4n
let hi1 = 4n
let lo2 = -4n
let hi2 = 4n
let lo3 = -4n
let hi3 = 4n
let s0 = @vp0[sin]
let s1 = @vn0[sin]
let s2 = @vp1[sin]
let s3 = @vn1[sin]
let s4 = @vp2[sin]
let s5 = @vn2[sin]
let s6 = @vp3[sin]
let s7 = @vn3[sin]
let o0 = s0[0]
let a0 = s0[1]
let o1 = s1[0]
let a1 = s1[1]
let o2 = s2[0]
let a2 = s2[1]
let o3 = s3[0]
let a3 = s3[1]
let o4 = s4[0]
let a4 = s4[1]
let o5 = s5[0]
let a5 = s5[1]
let o6 = s6[0]
let a6 = s6[1]
let o7 = s7[0]
let a7 = s7[1]
repeat 10
  setplot const
  foreach c 0 1 2 3
    if k lt 0
      let m = -4n
    end
    if k eq 0
      let m = 4n
    end
    if k gt 0
      let m = 0.5 * (lo{$c} + hi{$c})
    end
    * phase that puts the sine's zero crossing at 5.5 ns + m
    let ph = -360 * 2e6 * (5.5n + m)
    if $c = 0
      alter @vp0[sin] = [ $&o0 $&a0 2e6 0 0 $&ph ]
      alter @vn0[sin] = [ $&o1 $&a1 2e6 0 0 $&ph ]
    end
    if $c = 1
      alter @vp1[sin] = [ $&o2 $&a2 2e6 0 0 $&ph ]
      alter @vn1[sin] = [ $&o3 $&a3 2e6 0 0 $&ph ]
    end
    if $c = 2
      alter @vp2[sin] = [ $&o4 $&a4 2e6 0 0 $&ph ]
      alter @vn2[sin] = [ $&o5 $&a5 2e6 0 0 $&ph ]
    end
    if $c = 3
      alter @vp3[sin] = [ $&o6 $&a6 2e6 0 0 $&ph ]
      alter @vn3[sin] = [ $&o7 $&a7 2e6 0 0 $&ph ]
    end
  end
  tran 20p 15n 0 50p
  let const.tend = time[length(time) - 1]
  if const.tend lt 14.9n
    echo qcmp: a run stopped short at $&const.tend s
    quit 1
  end
  foreach c 0 1 2 3
    * the decision: Q at the run's end, 9.5 ns after the strobe
    let const.qq = v(q{$c})[length(time) - 1]
    * comparators 0 and 2 see a rising ramp: a decision 1 means the crossing came before the instant
    let const.m = 0.5 * (const.lo{$c} + const.hi{$c})
    if const.k lt 0
      let const.m = -4n
    end
    if const.k eq 0
      let const.m = 4n
    end
    set up = 0
    if $c = 0
      set up = 1
    end
    if $c = 2
      set up = 1
    end
    if const.k lt 1
      * span ends: the rising ramp decides 1 at -4 ns and 0 at +4 ns, the falling one the reverse
      if $up = 1
        if const.k lt 0
          if const.qq lt 0.9
            echo qcmp: comparator $c decides 0 with its crossing 4 ns before the strobe
            quit 1
          end
        else
          if const.qq gt 0.9
            echo qcmp: comparator $c decides 1 with its crossing 4 ns after the strobe
            quit 1
          end
        end
      else
        if const.k lt 0
          if const.qq gt 0.9
            echo qcmp: comparator $c decides 1 with its falling crossing 4 ns before the strobe
            quit 1
          end
        else
          if const.qq lt 0.9
            echo qcmp: comparator $c decides 0 with its falling crossing 4 ns after the strobe
            quit 1
          end
        end
      end
    else
      * the crossing at m came before the instant when a rising ramp decides 1 or a falling one 0
      set early = 0
      if $up = 1
        if const.qq gt 0.9
          set early = 1
        end
      else
        if const.qq lt 0.9
          set early = 1
        end
      end
      if $early = 1
        let const.lo{$c} = const.m
      else
        let const.hi{$c} = const.m
      end
    end
  end
  let const.k = const.k + 1
end
setplot const
let t0 = 1e9 * 0.5 * (lo0 + hi0)
let t1 = 1e9 * 0.5 * (lo1 + hi1)
let t2 = 1e9 * 0.5 * (lo2 + hi2)
let t3 = 1e9 * 0.5 * (lo3 + hi3)
echo tsample_c4_rise_ns = $&t0
echo tsample_c4_fall_ns = $&t1
echo tsample_c6_rise_ns = $&t2
echo tsample_c6_fall_ns = $&t3
.endc
.end
