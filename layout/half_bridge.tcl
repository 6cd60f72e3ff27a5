# half bridge

# --- figures for the straps' comments
# Sheet and via resistance (kit tech LEF, sky130_fd_sc_hd__nom.tlef): li 12.8, m1 and m2 0.125,
# m3 and m4 0.047, m5 0.0285 ohm/sq; mcon 9.3, via1 4.5, via2 and via3 3.41, via4 0.38 ohm a cut.
# Electromigration at Tj = 90 C (same file): m1 and m2 2.8, m3 and m4 6.8, m5 10.17 mA/um;
# mcon 0.36, via1 0.29, via2 and via3 0.48, via4 2.49 mA a cut. The straps that carry the
# inductor current take 150 mA peak as if it were DC, and the output path's metal stays under
# 10% of Ron (0.64 ohm), 64 mOhm, with the rails taken from both edges.
# Units are um, the origin the cell's lower left corner; make runs this in build/layout.

# --- what is drawn: one edit each
# rail decoupling XMDEC: units of W x L, nf units a row
set dec_units 49
set dec_w 10
set dec_l 10
set dec_nf 7
# its damping resistor XRDEC, res_generic_po W x L, below the decap
set rdec_w 16
set rdec_l 5
# output switches: unit finger W/L 5/0.5 um, rows x fingers
set sw_w 5
set sw_l 0.5
set p_rows 25
set p_segs {22 22 22 22}
set n_rows 10
set n_segs {16 18 18 16}
# optional small build for trying the script: env HB_SMALL=1
if {[info exists env(HB_SMALL)]} {
    set p_rows 3; set p_segs {6 6}; set n_rows 2; set n_segs {6 4}; set dec_units 9; set dec_nf 3
}

# --- the generators' pitches for W/L 5/0.5 um, poly contacts shared between rows
set px 0.79
set py_p 5.64
set py_n 5.55

# --- helpers
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc bx {x0 y0 x1 y1} {
    box values [g [expr {min($x0,$x1)}]]um [g [expr {min($y0,$y1)}]]um [g [expr {max($x0,$x1)}]]um [g [expr {max($y0,$y1)}]]um
}
proc rect {layer x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; paint $layer }
proc hole {layer x0 y0 x1 y1} { bx $x0 $y0 $x1 $y1; erase $layer }

# One generator device in a subcell of its own; returns its gates' box in its own um.
proc device {name dev w l nf m args} {
    set p [sky130::sky130_fd_pr__${dev}_g5v0d10v5_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p m $m
    dict set p guard 0
    dict set p poverlap 1
    foreach {k v} $args { dict set p $k $v }
    file delete -force $name.mag
    load $name
    sky130::sky130_fd_pr__${dev}_g5v0d10v5_draw $p
    select top cell
    select clear
    select area [expr {$dev == "pfet" ? "mvpmos" : "mvnmos"}]
    set b [select bbox]
    select clear
    save $name
    return [lmap v $b {expr {$v * 0.005}}]
}
# Place a device so that its gates' box has its lower left corner at x y; returns that box.
proc put {name dev w l nf m x y args} {
    set b [device $name $dev $w $l $nf $m {*}$args]
    load half_bridge
    box values 0 0 0 0
    getcell $name child 0 0 parent [g [expr {$x - [lindex $b 0]}]]um [g [expr {$y - [lindex $b 1]}]]um
    return [list $x $y [expr {$x + [lindex $b 2] - [lindex $b 0]}] [expr {$y + [lindex $b 3] - [lindex $b 1]}]]
}

# A res_generic_po of W x L from the kit's generator, no guard ring, in a subcell of its own,
# centred on x y; its heads' m1 lies 2.555 to 4.6 um above and below the centre, across W.
proc resistor {name w l x y} {
    set p [sky130::sky130_fd_pr__res_generic_po_defaults]
    dict set p w $w
    dict set p l $l
    dict set p guard 0
    file delete -force $name.mag
    load $name
    sky130::sky130_fd_pr__res_generic_po_draw $p
    save $name
    load half_bridge
    box values 0 0 0 0
    getcell $name child 0 0 parent [g $x]um [g $y]um
}

# A tap ring: diffusion of width 0.6 whose outer edge is x0 y0 x1 y1, contacts all round, li and
# 0.8 um of m1 over it.
proc ring {x0 y0 x1 y1 dtype ctype} {
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + 0.6}] \
                            $x0 [expr {$y1 - 0.6}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + 0.6}] $y1 \
                            [expr {$x1 - 0.6}] $y0 $x1 $y1] {
        rect $dtype $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y0 + 0.385}] \
                            [expr {$x0 + 0.215}] [expr {$y1 - 0.385}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}] \
                            [expr {$x0 + 0.215}] [expr {$y0 + 0.215}] [expr {$x0 + 0.385}] [expr {$y1 - 0.215}] \
                            [expr {$x1 - 0.385}] [expr {$y0 + 0.215}] [expr {$x1 - 0.215}] [expr {$y1 - 0.215}]] {
        rect $ctype $a $b $c $d
        rect li [expr {$a - 0.08}] [expr {$b - 0.08}] [expr {$c + 0.08}] [expr {$d + 0.08}]
        rect mcon $a $b $c $d
        rect m1 [expr {$a - 0.2}] [expr {$b - 0.2}] [expr {$c + 0.2}] [expr {$d + 0.2}]
    }
}

# A via stack from m1 up to the given metal over x0 y0 x1 y1 (at least 1.2 um square for via4).
proc stack {x0 y0 x1 y1 top} {
    rect m1 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect m2 $x0 $y0 $x1 $y1
    if {$top == "m2"} return
    rect via2 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect m3 $x0 $y0 $x1 $y1
    if {$top == "m3"} return
    rect via3 [expr {$x0 + 0.06}] [expr {$y0 + 0.06}] [expr {$x1 - 0.06}] [expr {$y1 - 0.06}]
    rect m4 $x0 $y0 $x1 $y1
}

file delete -force half_bridge.mag
load half_bridge

# A column of tap diffusion (0.5 um wide) at x over y0..y1, its contacts and li the whole
# length, mcon and m1 only on the given spans (the rows), so that m1 gate bars may cross it.
proc tap_column {x y0 y1 dtype ctype spans} {
    rect $dtype [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
    rect $ctype [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect li [expr {$x - 0.165}] [expr {$y0 + 0.12}] [expr {$x + 0.165}] [expr {$y1 - 0.12}]
    foreach sp $spans {
        lassign $sp a b
        rect mcon [expr {$x - 0.085}] [expr {$a + 0.1}] [expr {$x + 0.085}] [expr {$b - 0.1}]
        rect m1 [expr {$x - 0.13}] $a [expr {$x + 0.13}] $b
    }
}

# Segments of a row, left to right: each one's diffusion edges and strips' centres, with a
# tap column 1.3 um wide between segments (0.4 um to the diffusion on each side: diff/tap.15b
# asks 0.37, and latch-up, LU.2 and LU.3, a tap within 15 um of every diffusion).
proc segments {segs pitch cx} {
    set w [expr {-1.3}]
    foreach n $segs { set w [expr {$w + $n * $pitch + 0.29 + 1.3}] }
    set a [expr {$cx - $w / 2.0}]
    set out {}
    foreach n $segs {
        set b [expr {$a + $n * $pitch + 0.29}]
        lappend out [list $n $a $b]
        set a [expr {$b + 1.3}]
    }
    return $out
}
# split n into parts of at most k, the larger ones first
proc chunks {n k} {
    set parts [expr {($n + $k - 1) / $k}]
    set out {}
    for {set i 0} {$i < $parts} {incr i} {
        lappend out [expr {$n / $parts + ($i < $n % $parts)}]
    }
    return $out
}

# A switch array: rows x fingers of the unit W/L with shared diffusion, in segments (segs, an
# even number of fingers each) between tap columns, centred on cx cy, with
#  - gate bars on m1 over every row of poly contacts (0.23 um wide: 0.125 ohm/sq x length /
#    0.23 um), fed at both ends from m2 + m3 buses 2 um wide;
#  - every diffusion strip and tap column on via1 to an m2 column over all rows; even strips
#    are the rail (source), odd ones OUT (drain), so each segment ends on the rail;
#  - m3 stripes on each row, the lower half OUT and the upper half the rail, on via2;
#  - the rail's m4 plate (painted by the caller first) on via3 over every rail stripe, and OUT
#    islands in holes of that plate: 16 via3 from the OUT stripe and one via4 up to m5.
# Returns the diffusion's x edges and the outer rows of poly contacts.
proc switch_array {name dev rows segs cx cy} {
    global px sw_w sw_l py_p py_n
    set py [expr {$dev == "pfet" ? $py_p : $py_n}]
    set tap [expr {$dev == "pfet" ? "mvnsd mvnsc" : "mvpsd mvpsc"}]
    set yb [expr {$cy - $rows * $py / 2.0}]
    set yt [expr {$cy + $rows * $py / 2.0}]
    set cols {}
    set k 0
    set sg [segments $segs $px $cx]
    foreach seg $sg {
        lassign $seg n a b
        put ${name}_$k $dev $sw_w $sw_l $n $rows [expr {$a + 0.29}] [expr {$yb + $py / 2.0 - $sw_w / 2.0}]
        for {set j 0} {$j <= $n} {incr j} {
            lappend cols [list [expr {$a + 0.145 + $j * $px}] [expr {$j % 2 ? "D" : "S"}]]
        }
        if {$k < [llength $sg] - 1} { lappend cols [list [expr {$b + 0.65}] T] }
        incr k
    }
    set x0 [lindex $sg 0 1]
    set x1 [lindex $sg end 2]
    set hw [expr {($x1 - $x0) / 2.0}]
    set bw 2.0
    # gate buses, m2 and m3 (spacing 0.5 to the diffusion): 0.034 ohm/sq for the pair. PMOS
    # 141 um, 2.4 ohm, half the gate (7.4 pF) fed at one end, RC/2 = 9 ps; NMOS 55.5 um, 0.95 ohm,
    # 2.7 pF, 1.3 ps.
    foreach {a b} [list [expr {$x0 - 0.5 - $bw}] [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] [expr {$x1 + 0.5 + $bw}]] {
        rect m2 $a [expr {$yb - 0.18}] $b [expr {$yt + 0.18}]
        rect m3 $a [expr {$yb - 0.18}] $b [expr {$yt + 0.18}]
        rect via2 [expr {$a + 0.06}] [expr {$yb - 0.12}] [expr {$b - 0.06}] [expr {$yt + 0.12}]
    }
    # gate bars over each row of poly contacts, via1 to both buses. Each bar: PMOS 79.6 um, 43 ohm,
    # one row's gate (0.59 pF) fed from both ends, RC/8 = 3 ps; NMOS 63.8 um, 35 ohm, 0.54 pF, 2 ps.
    # Poly within a finger: 10 sq x 48 ohm contacted at both ends, under 1 ps.
    for {set i 0} {$i <= $rows} {incr i} {
        set y [expr {$yb + $i * $py}]
        rect m1 [expr {$x0 - 0.5 - $bw}] [expr {$y - 0.115}] [expr {$x1 + 0.5 + $bw}] [expr {$y + 0.115}]
        foreach {a b} [list [expr {$x0 - 0.5 - $bw}] [expr {$x0 - 0.5}] [expr {$x1 + 0.5}] [expr {$x1 + 0.5 + $bw}]] {
            rect m1 $a [expr {$y - 0.18}] $b [expr {$y + 0.18}]
            rect via1 [expr {$a + 0.1}] [expr {$y - 0.13}] [expr {$b - 0.1}] [expr {$y + 0.13}]
        }
    }
    # strips and tap columns: via1 on each row, m2 column over all rows, via2 to its stripe.
    # A strip on one row: 13 mcon 0.72, 15 via1 0.3, about 1.25 um of m2 0.52, 5 via2 0.68 ohm:
    # 2.2 ohm; PMOS 1200 rail and 1100 OUT strips a row in parallel, 1.8 and 2.0 mOhm; NMOS 380
    # and 340, 5.8 and 6.5 mOhm. At 150 mA each carries 0.13 (PMOS) or 0.44 mA (NMOS): within
    # its 13 mcon (4.7 mA), 15 via1 (4.4 mA), 5 via2 (2.4 mA) and 0.3 um of m2 (0.84 mA).
    set h [expr {$py / 2.0 - 0.15}]
    set e [expr {min($h - 0.1, $sw_w / 2.0 - 0.1)}]
    set spans {}
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$yb + ($k + 0.5) * $py}]
        lappend spans [list [expr {$y - $sw_w / 2.0}] [expr {$y + $sw_w / 2.0}]]
    }
    foreach col $cols {
        lassign $col x role
        if {$role == "T"} {
            tap_column $x [expr {$yb + $py / 2.0 - $sw_w / 2.0}] [expr {$yt - $py / 2.0 + $sw_w / 2.0}] {*}$tap $spans
        }
        rect m2 [expr {$x - 0.15}] [expr {$yb + $py / 2.0 - 2.5}] [expr {$x + 0.15}] [expr {$yt - $py / 2.0 + 2.5}]
        foreach sp $spans {
            lassign $sp y0 y1
            set y [expr {($y0 + $y1) / 2.0}]
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
            if {$role == "D"} {
                rect via2 [expr {$x - 0.14}] [expr {$y - $e}] [expr {$x + 0.14}] [expr {$y - 0.25}]
            } else {
                rect via2 [expr {$x - 0.14}] [expr {$y + 0.25}] [expr {$x + 0.14}] [expr {$y + $e}]
            }
        }
    }
    # m3 stripes, via3 from the rail's stripes to the m4 plate, OUT islands, one each 7.5 um of a
    # row: 16 via3 (0.21 ohm) and one via4 (0.38 ohm). PMOS 225 islands, 0.9 + 1.7 mOhm, NMOS 70,
    # 3.0 + 5.4 mOhm; at 150 mA, 2.1 mA a via4 (2.49 allowed) and 0.13 mA a via3 (0.48).
    set ni [expr {max(1, int(2 * $hw / 7.5))}]
    for {set k 0} {$k < $rows} {incr k} {
        set y [expr {$yb + ($k + 0.5) * $py}]
        set s0 [expr {$x0 - 0.15}]
        set s1 [expr {$x1 + 0.15}]
        rect m3 $s0 [expr {$y - $h}] $s1 [expr {$y - 0.15}]
        rect m3 $s0 [expr {$y + 0.15}] $s1 [expr {$y + $h}]
        rect via3 [expr {$s0 + 0.1}] [expr {$y + 0.25}] [expr {$s1 - 0.1}] [expr {$y + $h - 0.1}]
        set yd [expr {$y - $py / 4.0}]
        for {set t 0} {$t < $ni} {incr t} {
            set xi [expr {$cx + ($t + 0.5 - $ni / 2.0) * 2 * $hw / $ni}]
            hole m4 [expr {$xi - 3.1}] [expr {$yd - 1.0}] [expr {$xi + 3.1}] [expr {$yd + 1.0}]
            rect m4 [expr {$xi - 2.7}] [expr {$yd - 0.6}] [expr {$xi + 2.7}] [expr {$yd + 0.6}]
            rect via3 [expr {$xi - 2.64}] [expr {$yd - 0.55}] [expr {$xi - 1.04}] [expr {$yd + 0.55}]
            rect via3 [expr {$xi + 1.04}] [expr {$yd - 0.55}] [expr {$xi + 2.64}] [expr {$yd + 0.55}]
            rect via4 [expr {$xi - 0.59}] [expr {$yd - 0.59}] [expr {$xi + 0.59}] [expr {$yd + 0.59}]
        }
    }
    return [list $x0 $x1 $yb $yt]
}

# The rail decoupling: units of nfet W x L, gate PVDD, source, drain and body PVSS, in rows of
# nf units (a last part-row if units is no multiple of nf), two units a segment between p+ tap
# columns, centred on cx with its bottom row of poly contacts at yb. Gate bars on m1 and m3
# over every row of poly contacts, fed from an m2 + m3 bus on the left; each diffusion strip and
# tap column on an m2 column, via2, m3 and via3 up to the PVSS m4 plate (painted by the caller).
# Returns x0 x1 yb yt as switch_array.
proc decap {cx yb} {
    global dec_units dec_w dec_l dec_nf
    set pxd [expr {$dec_l + 0.29}]
    set pyd [expr {$dec_w + 0.55}]
    set full [expr {$dec_units / $dec_nf}]
    set rem [expr {$dec_units % $dec_nf}]
    set rows [expr {$full + ($rem > 0)}]
    set yt [expr {$yb + $rows * $pyd}]
    set sg [segments [chunks $dec_nf 2] $pxd $cx]
    set x0 [lindex $sg 0 1]
    set x1 [lindex $sg end 2]
    # units a segment in the full rows and in the part-row; strips with the rows they span
    set cols {}
    set first 0
    set k 0
    foreach seg $sg {
        lassign $seg n a b
        set np [expr {max(0, min($n, $rem - $first))}]
        if {$full > 0} { put dec_${k} nfet $dec_w $dec_l $n $full [expr {$a + 0.29}] [expr {$yb + 0.275}] }
        if {$np > 0} { set xe_part [expr {$a + $np * $pxd - 0.02}] }
        if {$np > 0} { put decp_${k} nfet $dec_w $dec_l $np 1 [expr {$a + 0.29}] [expr {$yb + $full * $pyd + 0.275}] }
        for {set j 0} {$j <= $n} {incr j} {
            lappend cols [list [expr {$a + 0.145 + $j * $pxd}] [expr {$j <= $np ? $rows : $full}] S]
        }
        if {$k < [llength $sg] - 1} { lappend cols [list [expr {$b + 0.65}] [expr {$np > 0 ? $rows : $full}] T] }
        # gate pads of each unit: m1, via1, m2 and via2 up to the m3 bars
        set hi [expr {min(1.5, $dec_l / 2.0 - 0.6)}]
        for {set i 0} {$i <= $rows} {incr i} {
            set y [expr {$yb + $i * $pyd}]
            set units [expr {$i <= $full ? $n : $np}]
            if {$hi < 0.25} break
            for {set f 0} {$f < $units} {incr f} {
                set xg [expr {$a + 0.29 + $f * $pxd + $dec_l / 2.0}]
                rect m1 [expr {$xg - $hi}] [expr {$y - 0.18}] [expr {$xg + $hi}] [expr {$y + 0.18}]
                rect via1 [expr {$xg - $hi + 0.05}] [expr {$y - 0.13}] [expr {$xg + $hi - 0.05}] [expr {$y + 0.13}]
                rect m2 [expr {$xg - $hi}] [expr {$y - 0.3}] [expr {$xg + $hi}] [expr {$y + 0.3}]
                rect via2 [expr {$xg - $hi + 0.05}] [expr {$y - 0.14}] [expr {$xg + $hi - 0.05}] [expr {$y + 0.14}]
            }
        }
        set first [expr {$first + $n}]
        incr k
    }
    # gate bus on the left, m2 and m3; gate bars on m1 and m3 over each row of contacts
    rect m2 [expr {$x0 - 2.5}] [expr {$yb - 0.18}] [expr {$x0 - 0.5}] [expr {$yt + 0.18}]
    rect m3 [expr {$x0 - 2.5}] [expr {$yb - 0.18}] [expr {$x0 - 0.5}] [expr {$yt + 0.18}]
    rect via2 [expr {$x0 - 2.44}] [expr {$yb - 0.12}] [expr {$x0 - 0.56}] [expr {$yt + 0.12}]
    set gs [expr {$pyd / 8.0}]
    for {set i 0} {$i <= $rows} {incr i} {
        set y [expr {$yb + $i * $pyd}]
        set xe [expr {$i <= $full ? $x1 - 0.31 : $xe_part}]
        rect m1 [expr {$x0 - 2.5}] [expr {$y - 0.115}] $xe [expr {$y + 0.115}]
        rect m1 [expr {$x0 - 2.5}] [expr {$y - 0.18}] [expr {$x0 - 0.5}] [expr {$y + 0.18}]
        rect via1 [expr {$x0 - 2.4}] [expr {$y - 0.13}] [expr {$x0 - 0.6}] [expr {$y + 0.13}]
        rect m3 [expr {$x0 - 2.5}] [expr {$y - ($i == 0 ? 0.3 : $gs)}] $xe [expr {$y + ($i == $rows ? 0.3 : $gs)}]
    }
    # strips and tap columns up to the PVSS plate
    set hs [expr {$pyd / 2.0 - $gs - 0.4}]
    foreach col $cols {
        lassign $col x top role
        if {$top == 0} continue
        set spans {}
        for {set k 0} {$k < $top} {incr k} {
            set y [expr {$yb + ($k + 0.5) * $pyd}]
            lappend spans [list [expr {$y - $dec_w / 2.0}] [expr {$y + $dec_w / 2.0}]]
        }
        if {$role == "T"} {
            tap_column $x [expr {$yb + 0.275}] [expr {$yb + $top * $pyd - 0.275}] mvpsd mvpsc $spans
        }
        rect m2 [expr {$x - 0.15}] [expr {$yb + 0.275}] [expr {$x + 0.15}] [expr {$yb + $top * $pyd - 0.275}]
        foreach sp $spans {
            lassign $sp y0 y1
            set y [expr {($y0 + $y1) / 2.0}]
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
            rect m3 [expr {$x - 0.24}] [expr {$y - $hs}] [expr {$x + 0.24}] [expr {$y + $hs}]
            rect via2 [expr {$x - 0.14}] [expr {$y - $hs + 0.1}] [expr {$x + 0.14}] [expr {$y + $hs - 0.1}]
            rect via3 [expr {$x - 0.16}] [expr {$y - $hs + 0.1}] [expr {$x + 0.16}] [expr {$y + $hs - 0.1}]
        }
    }
    return [list $x0 $x1 $yb $yt]
}

# --- drivers band: gate drivers, non-overlap logic and input buffer
# PMOS devices in a row whose poly contacts face down, NMOS devices in a row below whose poly
# contacts face up; between them a channel of m3 tracks, one a net, reached by m2 stubs.
# Sources: m1 down or up to the row's tap rail, and on wide devices via1-via3 to the m4 plate.
# Final drivers: drains on m2 columns to the gp track above the PMOS row or the gn track
# below the NMOS row, which run on to the arrays' gate buses.
set tracks {pb pa nlow in2 in1 IN phn na nb gp gn}
set stubs {}
# m2 stub with its net, checked against every other at the end
proc stub {net x y0 y1} {
    global stubs
    rect m2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    lappend stubs [list $net [expr {$x - 0.15}] [expr {min($y0,$y1)}] [expr {$x + 0.15}] [expr {max($y0,$y1)}]]
}
proc to_track {net x} {
    global ytr
    set y [dict get $ytr $net]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    track_reach $net $x
}
proc track_reach {net x} {
    global reach
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] a b
        dict set reach $net [list [expr {min($a, $x - 0.3)}] [expr {max($b, $x + 0.3)}]]
    } else {
        dict set reach $net [list [expr {$x - 0.3}] [expr {$x + 0.3}]]
    }
}
# One band device. row P or N; x: left edge of its first gate; strips: a role for each strip
# (S the row's rail, - nothing, up or down a drain column to gp or gn, else a channel net);
# gates: {first last net side} groups, side L or R of the device for the stub.
proc bdev {row name w l nf m x strips gates} {
    global yPg0 yNg1 yPtap yNtap ytr yPout yNout
    set dev [expr {$row == "P" ? "pfet" : "nfet"}]
    set c [expr {$row == "P" ? 0.32 : 0.275}]
    set lb [device $name $dev $w $l $nf $m topc [expr {$row == "N" || $m == 2}] botc [expr {$row == "P"}] poverlap [expr {$m == 2}]]
    set y [expr {$row == "P" ? $yPg0 : $yNg1 - ([lindex $lb 3] - [lindex $lb 1])}]
    load half_bridge
    box values 0 0 0 0
    getcell $name child 0 0 parent [g [expr {$x - [lindex $lb 0]}]]um [g [expr {$y - [lindex $lb 1]}]]um
    set b [list $x $y [expr {$x + [lindex $lb 2] - [lindex $lb 0]}] [expr {$y + [lindex $lb 3] - [lindex $lb 1]}]]
    lassign $b gx0 gy0 gx1 gy1
    set p [expr {$l + 0.29}]
    set ycs [list]
    # rows of poly contacts: the channel side, and for m = 2 the middle and the far side
    if {$row == "P"} {
        lappend ycs [expr {$gy0 - $c}]
        if {$m == 2} { lappend ycs [expr {$gy0 + $w + $c}] [expr {$gy1 + $c}] }
        set ych [expr {$gy0 - $c}]
    } else {
        lappend ycs [expr {$gy1 + $c}]
        set ych [expr {$gy1 + $c}]
    }
    set sx0 [expr {$gx0 - 0.145}]
    set sx1 [expr {$sx0 + $nf * $p}]
    # gates: bar over the group's pads on every row of contacts, out to a tap beside the device
    foreach grp $gates {
        lassign $grp f0 f1 net side
        set a [expr {$gx0 + $f0 * $p + 0.02}]
        set e [expr {$gx0 + $f1 * $p + $l - 0.02}]
        set xt [expr {$side == "L" ? $sx0 - 0.8 : $sx1 + 0.8}]
        foreach yc $ycs {
            rect m1 [expr {min($a, $xt)}] [expr {$yc - 0.115}] [expr {max($e, $xt)}] [expr {$yc + 0.115}]
        }
        if {[llength $ycs] > 1} {
            rect m1 [expr {$xt - 0.2}] [lindex $ycs 0] [expr {$xt + 0.2}] [lindex $ycs end]
        }
        if {$row == "P"} {
            rect m1 [expr {$xt - 0.2}] [expr {$ych - 0.265}] [expr {$xt + 0.2}] [expr {$ych + 0.115}]
            rect via1 [expr {$xt - 0.13}] [expr {$ych - 0.235}] [expr {$xt + 0.13}] [expr {$ych + 0.025}]
            stub $net $xt [expr {[dict get $ytr $net] - 0.2}] [expr {$ych + 0.075}]
        } else {
            rect m1 [expr {$xt - 0.2}] [expr {$ych - 0.115}] [expr {$xt + 0.2}] [expr {$ych + 0.265}]
            rect via1 [expr {$xt - 0.13}] [expr {$ych - 0.025}] [expr {$xt + 0.13}] [expr {$ych + 0.235}]
            stub $net $xt [expr {$ych - 0.075}] [expr {[dict get $ytr $net] + 0.2}]
        }
        to_track $net $xt
    }
    # strips
    set j 0
    foreach role $strips {
        set x [expr {$sx0 + $j * $p}]
        incr j
        set dr [list [list $gy0 [expr {$gy0 + $w}]]]
        if {$m == 2} { lappend dr [list [expr {$gy1 - $w}] $gy1] }
        if {$role == "-"} continue
        if {$role == "S"} {
            # m1 out to the tap rail, away from the channel
            if {$row == "P" && $m == 1} { rect m1 [expr {$x - 0.115}] $gy1 [expr {$x + 0.115}] [expr {$yPtap + 0.3}] }
            if {$row == "N"} { rect m1 [expr {$x - 0.115}] [expr {$yNtap - 0.3}] [expr {$x + 0.115}] $gy0 }
            if {$w >= 2} {
                foreach r $dr {
                    lassign $r y0 y1
                    rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
                    rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
                    rect m2 [expr {$x - 0.15}] [expr {$y0 + 0.05}] [expr {$x + 0.15}] [expr {$y1 - 0.05}]
                    rect via2 [expr {$x - 0.14}] [expr {$y0 + 0.15}] [expr {$x + 0.14}] [expr {$y1 - 0.15}]
                    rect m3 [expr {$x - 0.25}] [expr {$y0 + 0.1}] [expr {$x + 0.25}] [expr {$y1 - 0.1}]
                    rect via3 [expr {$x - 0.16}] [expr {$y0 + 0.15}] [expr {$x + 0.16}] [expr {$y1 - 0.15}]
                }
            }
            continue
        }
        foreach r $dr {
            lassign $r y0 y1
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.08}] [expr {$x + 0.13}] [expr {$y1 - 0.08}]
        }
        if {$role == "up" || $role == "down"} { track_reach [expr {$role == "up" ? "gp_out" : "gn_out"}] $x }
        if {$role == "up"} {
            stub gp $x [expr {$gy0 + 0.05}] [expr {$yPout + 0.5}]
            rect via2 [expr {$x - 0.14}] [expr {$yPout - 0.5}] [expr {$x + 0.14}] [expr {$yPout + 0.4}]
        } elseif {$role == "down"} {
            stub gn $x [expr {$yNout - 0.5}] [expr {$gy1 - 0.05}]
            rect via2 [expr {$x - 0.14}] [expr {$yNout - 0.4}] [expr {$x + 0.14}] [expr {$yNout + 0.5}]
        } else {
            if {$row == "P"} {
                stub $role $x [expr {[dict get $ytr $role] - 0.2}] [expr {$gy1 - 0.05}]
            } else {
                stub $role $x [expr {$gy0 + 0.05}] [expr {[dict get $ytr $role] + 0.2}]
            }
            to_track $role $x
        }
    }
    return [list $sx0 $sx1 $gy0 $gy1]
}
# a drain column of a final driver that also passes the channel: via2 onto the channel's track
proc column_tap {net x} { to_track $net $x }

# strips of a multi-finger device: S on the even ones, the drain's role on the odd ones
proc alt {nf d} {
    set r {}
    for {set j 0} {$j <= $nf} {incr j} { lappend r [expr {$j % 2 ? $d : "S"}] }
    return $r
}
# the first gate's left edge for a device whose keep-out starts at cursor
proc at {cursor tapL} { return [expr {$cursor + ($tapL ? 1.15 : 0.45) + 0.145}] }
proc after {x l nf tapR} { return [expr {$x - 0.145 + $nf * ($l + 0.29) + ($tapR ? 1.15 : 0.45)}] }

# --- floor plan, bottom to top: decap, NMOS array, drivers band, PMOS array
proc half_width {segs pitch} {
    set sg [segments $segs $pitch 0]
    return [expr {-[lindex $sg 0 1]}]
}
set hwP [half_width $p_segs $px]
set hwN [half_width $n_segs $px]
set hwD [half_width [chunks $dec_nf 2] [expr {$dec_l + 0.29}]]
# the band needs about 77 um for its rows
set hwb [expr {max($hwP + 4.9, $hwN + 4.9, 38.6)}]
set sw 3.0
set HWc [g [expr {max($hwP + 4.9, $hwN + 5.25, $hwD + 3.5, $hwb) + $sw}]]
set Wc [expr {2 * $HWc}]
set cx $HWc
set rowsD [expr {($dec_units + $dec_nf - 1) / $dec_nf}]
# the decap's bottom row clears its damping resistor (9.3 um tall) below its ring
set yb_D 12.0
set yt_D [expr {$yb_D + $rowsD * ($dec_w + 0.55)}]
set yb_N [g [expr {$yt_D + 5.25}]]
set yt_N [expr {$yb_N + $n_rows * $py_n}]
set yNtap [expr {$yt_N + 4.0}]
set yNout [expr {$yt_N + 1.9}]
set yNg1 [expr {$yt_N + 9.7}]
set yNc [expr {$yNg1 + 0.275}]
set ytr {}
set t 0
foreach net [lreverse $tracks] { dict set ytr $net [expr {$yNc + 0.815 + $t * 0.75}]; incr t }
set yPc [expr {$yNc + 0.815 + ($t - 1) * 0.75 + 0.815}]
set yPg0 [expr {$yPc + 0.32}]
set yPtap [expr {$yPg0 + 14.9}]
set yPout [expr {$yPg0 + 16.4}]
set yb_P [expr {$yPg0 + 19.5}]
set yt_P [expr {$yb_P + $p_rows * $py_p}]
set Hc [g [expr {$yt_P + 3.4}]]
set ym [expr {($yNc + $yPc) / 2.0}]
set reach {}
puts "CELL [format %.2f $Wc] x [format %.2f $Hc] um; decap [format %.2f $yb_D]-[format %.2f $yt_D], NMOS [format %.2f $yb_N]-[format %.2f $yt_N], band N row top [format %.2f $yNg1], P row bottom [format %.2f $yPg0], PMOS [format %.2f $yb_P]-[format %.2f $yt_P]"

# --- m4 plates: PVDD over the PMOS array and the band's PMOS row, PVSS below. Each carries its
# switch's current across the array to the cell's edges, where the pins are, uniformly drawn:
# R = 0.047 ohm/sq x (width / height) / 3, over the 63% of a full plate that the OUT islands'
# holes leave (the rail's half-rows whole, the OUT half-rows a quarter). PMOS 74.6 x 141 um:
# 13.2 mOhm from one edge, 3.3 from both, plus 7.9 um to the edge, 2.5 mOhm (1.3 from both).
# NMOS 58.8 x 55.5 um: 26.3 from one edge, 6.6 from both, plus 15.8 um to the edge, 12.1
# (6.1 from both). Edge cross-sections 146 and 62 um, against 22 um for 150 mA (6.8 mA/um).
# A PVDD strip on
# the decap's left for its gate feed
rect m4 0 [expr {$ym + 0.2}] $Wc $Hc
rect m4 0 0 $Wc [expr {$ym - 0.2}]
hole m4 0 0 [expr {$sw + 0.3}] [expr {$yb_N - 3.25}]
rect m4 0.3 0.5 [expr {$sw - 0.1}] [expr {$yb_N - 3.65}]

# --- switch arrays and decap
set P [switch_array sw_p pfet $p_rows $p_segs $cx [expr {($yb_P + $yt_P) / 2.0}]]
set N [switch_array sw_n nfet $n_rows $n_segs $cx [expr {($yb_N + $yt_N) / 2.0}]]
set D [decap $cx $yb_D]
lassign $P x0P x1P
lassign $N x0N x1N
lassign $D x0D x1D
puts "DECAP x0D [format %.2f $x0D] x1D [format %.2f $x1D]"

# --- rings: NMOS array p+ on PVSS then n-well on PVDD; PMOS array n+ on PVDD then p+ on PVSS
# (diffusion 0.6 um; n-tap to p-tap 0.8 um, diff/tap.20 asks 0.76)
ring [expr {$x0P - 3.5}] [expr {$yb_P - 1.5}] [expr {$x1P + 3.5}] [expr {$yt_P + 1.5}] mvnsd mvnsc
ring [expr {$x0P - 4.9}] [expr {$yb_P - 2.9}] [expr {$x1P + 4.9}] [expr {$yt_P + 2.9}] mvpsd mvpsc
rect nwell [expr {$x0P - 3.85}] [expr {$yb_P - 1.85}] [expr {$x1P + 3.85}] [expr {$yt_P + 1.85}]
ring [expr {$x0N - 3.5}] [expr {$yb_N - 1.5}] [expr {$x1N + 3.5}] [expr {$yt_N + 1.5}] mvpsd mvpsc
ring [expr {$x0N - 4.9}] [expr {$yb_N - 2.9}] [expr {$x1N + 4.9}] [expr {$yt_N + 2.9}] mvnsd mvnsc
foreach {a b c d} [list [expr {$x0N - 5.25}] [expr {$yb_N - 3.25}] [expr {$x1N + 5.25}] [expr {$yb_N - 1.95}] \
                        [expr {$x0N - 5.25}] [expr {$yt_N + 1.95}] [expr {$x1N + 5.25}] [expr {$yt_N + 3.25}] \
                        [expr {$x0N - 5.25}] [expr {$yb_N - 3.25}] [expr {$x0N - 3.95}] [expr {$yt_N + 3.25}] \
                        [expr {$x1N + 3.95}] [expr {$yb_N - 3.25}] [expr {$x1N + 5.25}] [expr {$yt_N + 3.25}]] {
    rect nwell $a $b $c $d
}
# the decap's p+ ring on PVSS
ring [expr {$x0D - 3.5}] [expr {$yb_D - 1.5}] [expr {$x1D + 1.2}] [expr {$yt_D + 1.5}] mvpsd mvpsc

# via stacks on a ring's contact line (0.3 um in from its outer edge), one every 3 um of the
# given sides, up to m3 or m4
proc ring_stacks {x0 y0 x1 y1 sides top} {
    set a [expr {$x0 + 0.3}]
    set b [expr {$y0 + 0.3}]
    set c [expr {$x1 - 0.3}]
    set d [expr {$y1 - 0.3}]
    foreach side $sides {
        if {$side == "L" || $side == "R"} {
            set x [expr {$side == "L" ? $a : $c}]
            for {set y [expr {$b + 1.5}]} {$y < $d - 1.5} {set y [expr {$y + 3.0}]} {
                stack [expr {$x - 0.285}] [expr {$y - 0.5}] [expr {$x + 0.285}] [expr {$y + 0.5}] $top
            }
        } else {
            set y [expr {$side == "B" ? $b : $d}]
            for {set x [expr {$a + 1.5}]} {$x < $c - 1.5} {set x [expr {$x + 3.0}]} {
                stack [expr {$x - 0.5}] [expr {$y - 0.285}] [expr {$x + 0.5}] [expr {$y + 0.285}] $top
            }
        }
    }
}
ring_stacks [expr {$x0P - 3.5}] [expr {$yb_P - 1.5}] [expr {$x1P + 3.5}] [expr {$yt_P + 1.5}] {L R T} m4
ring_stacks [expr {$x0P - 4.9}] [expr {$yb_P - 2.9}] [expr {$x1P + 4.9}] [expr {$yt_P + 2.9}] {R} m3
ring_stacks [expr {$x0N - 3.5}] [expr {$yb_N - 1.5}] [expr {$x1N + 3.5}] [expr {$yt_N + 1.5}] {L R B} m4
ring_stacks [expr {$x0N - 4.9}] [expr {$yb_N - 2.9}] [expr {$x1N + 4.9}] [expr {$yt_N + 2.9}] {L} m3
ring_stacks [expr {$x0D - 3.5}] [expr {$yb_D - 1.5}] [expr {$x1D + 1.2}] [expr {$yt_D + 1.5}] {R B} m4

# --- spines on m3 (2.6 um): PVDD on the left, PVSS on the right, the full height; rings' and
# the decap's feeds, which carry no switch current. The decap's gate: about 75 um of this spine
# (1.36 ohm) beside the m5 strip (0.43 ohm) from the band's PVDD, 0.33 ohm, and its m3 gate bars
# (8 of 75 x 2.6 um, 55 mOhm): under 0.5 ohm in series with the decap's own 7 ohm, against the
# 13 ohm of the bond wires' ring.
# Each spine widens to reach
# the outer ring it ties, and the PVDD one takes the decap's gate bus
rect m3 0.3 0.5 [expr {$sw - 0.1}] [expr {$Hc - 0.5}]
rect m3 [expr {$Wc - $sw + 0.1}] 0.5 [expr {$Wc - 0.3}] [expr {$Hc - 0.5}]
rect m3 [expr {$x1P + 4.615}] [expr {$yb_P - 1.6}] [expr {$Wc - 0.3}] [expr {$yt_P + 2.9}]
rect m3 0.3 [expr {$yb_N - 2.9}] [expr {$x0N - 4.615}] [expr {$yt_N + 2.9}]
# the damping resistor XRDEC between the PVDD spine and the decap's gate bus (net dec): its lower
# head on m1 to a stack on the spine, its upper head by a 1 um m3 strap between two of the ring's
# stacks to the decap's lowest gate bar. 48.2 ohm/sq x 5/16 = 15.1 ohm; the straps add under
# 0.5 ohm (m1 4.3 x 2.0 um, 0.27 ohm; m3 4.1 x 1 um, 0.19 ohm; the via stacks under 0.05 ohm).
set xr [expr {$x0D + 6.0}]
set yr [expr {$yb_D - 6.5}]
resistor rdec $rdec_w $rdec_l $xr $yr
rect m1 0.4 [expr {$yr - 4.6}] [expr {$xr - 7.9}] [expr {$yr - 2.555}]
stack 0.4 [expr {$yr - 4.5}] 2.8 [expr {$yr - 2.655}] m3
stack [expr {$x0D - 0.7}] [expr {$yr + 2.655}] [expr {$x0D + 0.3}] [expr {$yr + 4.5}] m3
rect m3 [expr {$x0D - 0.7}] [expr {$yr + 2.655}] [expr {$x0D + 0.3}] [expr {$yb_D + 0.3}]
# spines to the plates: PVDD where m4 is PVDD (band's PMOS half, PMOS array, decap strip),
# PVSS where it is PVSS
rect via3 0.4 [expr {$ym + 0.6}] [expr {$sw - 0.2}] [expr {$Hc - 0.6}]
rect via3 0.4 0.6 [expr {$sw - 0.2}] [expr {$yb_N - 3.75}]
rect via3 [expr {$Wc - $sw + 0.2}] 0.6 [expr {$Wc - 0.4}] [expr {$ym - 0.6}]

# --- the band's devices. PMOS row left to right, NMOS row below in step where nets agree.
set bx0 [expr {$cx - $hwb}]
set bx1 [expr {$cx + $hwb}]
set cP [expr {$bx0 + 0.3}]
set cN $cP
# input buffer: 2/0.5 and 1/0.5, then 4/0.5 and 2/0.5
set x [at [expr {max($cP, $cN)}] 1]
set xIN [expr {$x - 0.945}]
bdev P mi1p 2 0.5 1 1 $x {S in1} {{0 0 IN L}}
bdev N mi1n 1 0.5 1 1 $x {S in1} {{0 0 IN L}}
set cP [after $x 0.5 1 0]; set cN $cP
set x [at $cP 1]
bdev P mi2p 4 0.5 1 1 $x {S in2} {{0 0 in1 L}}
bdev N mi2n 2 0.5 1 1 $x {S in2} {{0 0 in1 L}}
set cP [after $x 0.5 1 0]; set cN $cP
# sense of gn: PMOS 0.84/1 against NMOS 4/0.5
set x [at $cP 1]
bdev P ms1p 0.84 1 1 1 $x {S nlow} {{0 0 gn L}}
bdev N ms1n 4 0.5 1 1 $x {S nlow} {{0 0 gn L}}
set cP [after $x 2 1 0]; set cN $cP
# NAND pa = NOT(in2 AND nlow): PMOS 2/0.5 in parallel, NMOS 4/0.5 in series
set x [at $cP 1]
bdev P ma12 2 0.5 2 1 $x {S pa S} {{0 0 in2 L} {1 1 nlow R}}
bdev N ma34 4 0.5 2 1 $x {pa - S} {{0 0 in2 L} {1 1 nlow R}}
set cP [after $x 0.5 2 1]; set cN $cP
# pre-driver pb: PMOS 8 x 4/0.5, NMOS 4 x 4/0.5
set x [at $cP 1]
bdev P mb1 4 0.5 8 1 $x [alt 8 pb] {{0 7 pa L}}
bdev N mb2 4 0.5 4 1 $x [alt 4 pb] {{0 3 pa L}}
set cP [after $x 0.5 8 0]; set cN [after $x 0.5 4 0]
# final gp driver: PMOS 80 x 6.5/0.5 in two rows, NMOS 12 x 5/0.5 under its right end
set xc1 [at $cP 1]
bdev P mc1 6.5 0.5 40 2 $xc1 [alt 40 up] {{0 39 pb L}}
set cP [after $xc1 0.5 40 0]
set xc2 [expr {$xc1 + 28 * 0.79}]
if {[at $cN 1] > $xc2} { error "the gp driver's NMOS does not fit under its PMOS" }
bdev N mc2 5 0.5 12 1 $xc2 [alt 12 up] {{0 11 pb L}}
column_tap gp [expr {$xc2 - 0.145 + 0.79}]
set cN [after $xc2 0.5 12 0]
# gp sense PMOS 4/0.5 and NMOS 0.42/2, NOR PMOS 4/0.5 in series and NMOS 1/0.5 in parallel,
# na pre-driver PMOS 4 x 4/0.5 and NMOS 2 x 4/0.5, side by side so that phn and na stay short
set x [at [expr {max($cP, $cN)}] 1]
bdev P ms2p 4 0.5 1 1 $x {S phn} {{0 0 gp L}}
bdev N ms2n 0.42 2 1 1 $x {S phn} {{0 0 gp L}}
set cP [after $x 0.5 1 0]; set cN [after $x 2 1 0]
set x [at [expr {max($cP, $cN)}] 1]
bdev P md12 4 0.5 2 1 $x {S - na} {{0 0 in2 L} {1 1 phn R}}
bdev N md34 1 0.5 2 1 $x {S na S} {{0 0 in2 L} {1 1 phn R}}
set cP [after $x 0.5 2 1]; set cN $cP
set x [at $cP 1]
bdev P me1 4 0.5 4 1 $x [alt 4 nb] {{0 3 na L}}
bdev N me2 4 0.5 2 1 $x [alt 2 nb] {{0 1 na L}}
set cP [after $x 0.5 4 0]; set cN [after $x 0.5 2 0]
# final gn driver: PMOS 12 x 5/0.5 over NMOS 20 x 5/0.5, drains in step
set xf1 [at $cP 1]
set u 4
while {$u > 0 && [at $cN 1] > $xf1 - 2 * $u * 0.79} { incr u -1 }
set xf2 [expr {$xf1 - 2 * $u * 0.79}]
if {[at $cN 1] > $xf2} { error "the gn driver's NMOS does not fit" }
bdev P mf1 5 0.5 12 1 $xf1 [alt 12 down] {{0 11 nb L}}
column_tap gn [expr {$xf1 - 0.145 + 0.79}]
bdev N mf2 5 0.5 20 1 $xf2 [alt 20 down] {{0 19 nb L}}
set cP [after $xf1 0.5 12 0]
set cN [after $xf2 0.5 20 0]
puts "BAND P row ends [format %.2f $cP], N row [format %.2f $cN], band edge [format %.2f $bx1]"
if {max($cP, $cN) > $bx1} { error "the band's rows are wider than the band" }

# channel tracks, each over its stubs' reach; IN on m2 from the input buffer's gate stub out to
# the cell's left edge
dict for {net r} $reach {
    if {$net == "gp_out" || $net == "gn_out"} continue
    lassign $r a b
    set y [dict get $ytr $net]
    rect m3 $a [expr {$y - 0.2}] $b [expr {$y + 0.2}]
}
set yIN [dict get $ytr IN]
rect m2 0 [expr {$yIN - 0.15}] [expr {$xIN + 0.15}] [expr {$yIN + 0.15}]

# tap rails: n+ in the band's n-well on PVDD above the PMOS row, p+ on PVSS below the NMOS row
foreach {y dt ct} [list $yPtap mvnsd mvnsc $yNtap mvpsd mvpsc] {
    rect $dt [expr {$bx0 + 0.2}] [expr {$y - 0.3}] [expr {$bx1 - 0.2}] [expr {$y + 0.3}]
    rect $ct [expr {$bx0 + 0.5}] [expr {$y - 0.085}] [expr {$bx1 - 0.5}] [expr {$y + 0.085}]
    rect li [expr {$bx0 + 0.42}] [expr {$y - 0.165}] [expr {$bx1 - 0.42}] [expr {$y + 0.165}]
    rect mcon [expr {$bx0 + 0.5}] [expr {$y - 0.085}] [expr {$bx1 - 0.5}] [expr {$y + 0.085}]
    rect m1 [expr {$bx0 + 0.3}] [expr {$y - 0.285}] [expr {$bx1 - 0.3}] [expr {$y + 0.285}]
}
rect nwell [expr {$bx0 - 0.3}] [expr {$yPg0 - 0.5}] [expr {$bx1 + 0.3}] [expr {$yPtap + 0.65}]

# gp track over the PMOS row and gn track under the NMOS row, out to the arrays' gate buses:
# m3 2 um wide, gp at most 33 um from its driver's drains, 0.78 ohm on 7.4 pF, 6 ps; gn at
# most 55 um, 1.3 ohm on 2.7 pF, 4 ps.
foreach {y a b k} [list $yPout $x0P $x1P gp_out $yNout $x0N $x1N gn_out] {
    lassign [dict get $reach $k] c d
    rect m3 [expr {min($a - 2.5, $c)}] [expr {$y - 1.0}] [expr {max($b + 2.5, $d)}] [expr {$y + 1.0}]
}
foreach {a b} [list [expr {$x0P - 2.5}] [expr {$x0P - 0.5}] [expr {$x1P + 0.5}] [expr {$x1P + 2.5}]] {
    rect m2 $a [expr {$yPout - 1.0}] $b [expr {$yb_P}]
    rect m3 $a [expr {$yPout - 1.0}] $b [expr {$yb_P}]
}
foreach {a b} [list [expr {$x0N - 2.5}] [expr {$x0N - 0.5}] [expr {$x1N + 0.5}] [expr {$x1N + 2.5}]] {
    rect m2 $a $yt_N $b [expr {$yNout + 1.0}]
    rect m3 $a $yt_N $b [expr {$yNout + 1.0}]
}

# no two stubs of different nets may come within 0.14 um
set n [llength $stubs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $stubs $i] na ax0 ay0 ax1 ay1
    for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
        lassign [lindex $stubs $k] nb bx0_ by0 bx1_ by1
        if {$na != $nb && $ax0 < $bx1_ + 0.14 && $bx0_ < $ax1 + 0.14 && $ay0 < $by1 + 0.14 && $by0 < $ay1 + 0.14} {
            error "stubs of $na and $nb meet near ([format %.2f $ax0], [format %.2f $ay0])"
        }
    }
}

# --- m5: OUT over both arrays and the band, out to the right edge: 0.0285 ohm/sq x (width /
# height) / 3, PMOS 5.0 and NMOS 10.1 mOhm, plus 7.9 and 15.8 um to the edge, 1.5 and 7.3 mOhm;
# cross-sections over 60 um against 15 um for 150 mA (10.17 mA/um).
# Output path, metal and vias (these comments' figures): PMOS 28.8 mOhm with PVDD from the left
# edge, 17.6 with PVDD from both; NMOS 76.6 with PVSS from the left edge, 50.8 with PVSS from
# both edges, so PVSS is pinned at both (under 64 mOhm, 10% of Ron, only so).
# A PVDD strip on the left
# from the PMOS array down to the decap, on via4 to the PVDD m4 at both ends
rect m5 6.6 [expr {$yb_N - 3.25}] $Wc $Hc
rect m5 0 0 5.0 $Hc
rect via4 0.6 [expr {$ym + 1.0}] 4.4 [expr {$Hc - 1.0}]
rect via4 0.6 1.0 [expr {$sw - 0.4}] [expr {$yb_N - 4.15}]

# --- pins and probed nets, labelled in the top cell
proc pin {name layer x y idx} {
    bx [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    label $name c $layer
    if {$idx > 0} { port make $idx }
}
pin IN m2 0.3 $yIN 1
pin OUT m5 [expr {$Wc - 1.0}] [expr {($yb_P + $yt_P) / 2.0}] 2
pin PVDD m4 0.3 [expr {($yb_P + $yt_P) / 2.0}] 3
pin PVSS m4 0.3 [expr {($yb_N + $yt_N) / 2.0}] 4
# the rails are strapped from both edges, as the output path's figures above take them
pin PVDD m4 [expr {$Wc - 0.3}] [expr {($yb_P + $yt_P) / 2.0}] 3
pin PVSS m4 [expr {$Wc - 0.3}] [expr {($yb_N + $yt_N) / 2.0}] 4
pin gp m3 $cx $yPout 0
pin gn m3 $cx $yNout 0

load half_bridge
writeall force half_bridge
gds write half_bridge.gds
puts "HALF_BRIDGE WRITTEN"
quit -noprompt
