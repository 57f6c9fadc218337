# tap1_latch: the data latch rx_latch (cells/rx_latch.sch) drawn in Magic (IHP SG13G2), for the tap-one loop
# rx_tap1. Sourced by layout/rx_tap1.tcl; `tl::latch CELL SPEC DN` draws the cell and returns its pins and box.
#
# Floorplan (cell as drawn, um from its lower-left corner; in rx_tap1 the even latch sits as drawn right
# of its summer and the odd latch mirrored, so the left edge faces the latch's summer and the right
# edge the block's centre line):
#   top      vdd strap (Metal3)
#            dummy load | loads RLN | tail resistor RT | RLP | dummy load (rppd, bar 0); the loads' top
#            ends on vdd, RT between sr (its lower end) and sh (its upper end)
#            output lines (Metal3) joining each side's drains to the other side's cross gate and load
#            cross-coupled pair M3 | M4 (gate contacts on top), a dummy at each end of the row
#            input pair M1 | M2 (gate contacts at the bottom), a dummy at each end of the row; output
#            lines to the right edge above it, and on them, right of the upper rows, the track-phase
#            equaliser MEA1 MEA2 MEB2 MEB1 (pmos, abutting) in its own n-well with a tie at each end
#            vss shield line (Metal3 over a substrate tie) between the switches and the input pair
#            switches to vss (the input pair's tail switches left of the centre gap, the cross pair's
#            hold switches right of it), gate contacts at the bottom
#            clock lines (Metal3), one per clock net; clk comes in at the right edge
#            clock inverters in columns: n-channel row, p-channel row above it in one n-well with a tie
#            at each end; vdd from the right edge
#   bottom   vss strap (Metal3 over a substrate tie)
#   sides    a substrate tie column (p+ with Metal1) at each end of the cell from the vss strap to the
#            loads' row; the left one under a Metal2 vss spine, a second spine (Metal2, xrs) right of
#            the upper rows: the dummies' vss
# The left half holds the devices that drain into outn, the right half their mirror images that drain
# into outp; both outputs and the common sources rise on Metal2 in the centre gap, so that the two
# outputs' wiring to the right edge differs by little; sh rises there too, from the hold switches to RT.
# Pins (Metal3): inp, inn on the left edge at the input pair's gates; outp, outn (DN apart) and clk on
# the right edge, the vss shield line between them; vdd and vss on the straps. The clock lines stay in
# the lower part of the cell, below the switch row and the shield line; clk and clkd rise to the
# equaliser on two Metal2 risers right of it (crossing the shield line and nothing else), so no clock
# runs beside an input or output line. The dummies (the row's finger, Metal1 only, every terminal on
# vss) keep the end fingers of the matched rows in the same surroundings as the inner ones; LVS drops
# them as shorted devices.
# Devices: the kit's generators (sg13g2::sg13_lv_nmos / sg13_lv_pmos / rppd with 'bar 0'); Magic's w is
# the width of one finger (schematic w = 12u ng = 4 is `w 3 nf 4`; parallel fingers of equal l stand for
# a wider schematic device). Metal1 inside devices, Metal2 vertical and Metal3 horizontal; nothing of
# the cell on Metal4 or Metal5.

namespace eval tl {
    variable spec0
}

# --- small drawing procs (um) ---------------------------------------------------------------
proc tl::s {v} { return [expr {round($v * 200.0) / 200.0}] }
proc tl::r {lay x1 y1 x2 y2} {
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    paint $lay
}
# horizontal / vertical wire of width w centred on y (x)
# (ext: length added beyond both ends, so that a via at an end is covered)
proc tl::hw {lay y x1 x2 {w 0.3} {ext 0}} {
    r $lay [expr {min($x1,$x2)-$ext}] [expr {$y-$w/2.0}] [expr {max($x1,$x2)+$ext}] [expr {$y+$w/2.0}]
}
proc tl::vw {lay x y1 y2 {w 0.3} {ext 0.15}} {
    r $lay [expr {$x-$w/2.0}] [expr {min($y1,$y2)-$ext}] [expr {$x+$w/2.0}] [expr {max($y1,$y2)+$ext}]
}
# via n (metal n to metal n+1) centred at x y: a 0.2 um cut tile with metal pads of size pad
proc tl::via {n x y {pad 0.4}} {
    set m1 "m$n"; set m2 "m[expr {$n+1}]"
    set h [expr {$pad/2.0}]
    r $m1 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    r $m2 [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    r via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a cut only (metal drawn by the caller)
proc tl::cut {n x y} { r via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}] }
# via stack from metal a to metal b
proc tl::stack {x y a b {pad 0.4}} { for {set n $a} {$n < $b} {incr n} { via $n $x $y $pad } }
# a pin: metal rectangle, label, port
proc tl::pin {name lay x1 y1 x2 y2} {
    r $lay $x1 $y1 $x2 $y2
    box [s $x1]um [s $y1]um [s $x2]um [s $y2]um
    label $name c $lay
    port make
}
# substrate tie strip (p+ in the p substrate) with Metal1, box x1..x2 centred on y
proc tl::ptap {x1 x2 y} {
    box [s $x1]um [s [expr {$y-0.08}]]um [s $x2]um [s [expr {$y+0.08}]]um
    sg13g2::subconn_draw
    hw m1 $y $x1 $x2 0.3
}

# substrate tie column (p+ in the p substrate) with Metal1, centred on x from y1 to y2
proc tl::ptapv {x y1 y2} {
    box [s [expr {$x-0.08}]]um [s $y1]um [s [expr {$x+0.08}]]um [s $y2]um
    sg13g2::subconn_draw
    vw m1 $x $y1 $y2 0.3 0
}
# n-well tie column (n+ in an n-well drawn by the caller) with Metal1, centred on x from y1 to y2
proc tl::ntapv {x y1 y2} {
    box [s [expr {$x-0.08}]]um [s $y1]um [s [expr {$x+0.08}]]um [s $y2]um
    paint nsc
    box grow c 0.07um
    paint nsd
    vw m1 $x [expr {$y1-0.05}] [expr {$y2+0.05}] 0.3 0
}
# A dummy MOSFET at the end of a matched row: the row's finger (w, l, one finger) with Metal1 only
# (no vias on its contacts) and its whole box covered by Metal1, so that gate, source and drain are one
# net; returns its box {x0 y0 x1 y1}. LVS drops it as a shorted device.
proc tl::dummy {name w l x y gate} {
    if {$gate eq "top"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    box [s $x]um [s $y]um [s $x]um [s $y]um
    magic::gencell sg13g2::sg13_lv_nmos $name w $w l $l nf 1 topc $tc botc $bc \
        conn_gates 1 gate_ring 0 guard 0 viagate 0 viasrc 0 viadrn 0
    set x1 [expr {$x + [mos_w nmos $l 1]}]; set y1 [expr {$y + [mos_h nmos $w]}]
    r m1 $x $y $x1 $y1
    return [list $x $y $x1 $y1]
}

# --- devices --------------------------------------------------------------------------------
# Place a kit MOSFET with its box's lower-left at (x, y). gate: top or bot (side of the gate
# contacts, joined by the generator's Metal1/Metal2 gate bar). Returns a dict:
#   xs     centres of the source/drain stripes (Metal2 on each), 0..nf
#   vlo vhi range of y where a via2 centre may sit on a stripe
#   yg gx0 gx1   gate bar centre y and x extent (Metal2, 0.2 um tall)
#   gf0 gf1      x of the first and last gate finger (where a stub covers the generator's via pad)
#   x0 y0 x1 y1  box
proc tl::mos {name type w l nf x y {gate top}} {
    set p [expr {$l + 0.38}]
    if {$type eq "pmos"} { set ox 0.46; set dy 0.31; set gy [expr {$w + 0.53}]; set xw 0.92 } else {
        set ox 0.15; set xw 0.30
        if {$gate eq "top"} { set dy 0.18; set gy [expr {$w + 0.40}] } else { set dy 0.37; set gy 0.15 }
    }
    if {$gate eq "top"} { set tc 1; set bc 0 } else { set tc 0; set bc 1 }
    box [s $x]um [s $y]um [s $x]um [s $y]um
    # a narrow device (w < 0.58 um) gets no gate via from the generator: its stripes' Metal2 comes
    # too close to it; the gate rises on Metal1 to a via1 of its own instead (top contacts only)
    set narrow [expr {$w < 0.58}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf topc $tc botc $bc \
        conn_gates 1 gate_ring 0 guard 0 viagate [expr {$narrow ? 0 : 100}]
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [s [expr {$x + $ox + $i*$p}]] }
    set db [expr {$y + $dy}]
    # one finger: the gate's Metal2 pad alone is below the minimum Metal2 area, so lengthen it (not
    # on a narrow device, whose stripes' Metal2 reaches close to the pad; its gate gets a stub)
    if {$nf == 1 && $w >= 0.58} {
        r m2 [expr {[lindex $xs 0] - 0.15}] [expr {$y + $gy - 0.1}] [expr {[lindex $xs 1] + 0.15}] [expr {$y + $gy + 0.1}]
    }
    set ygv [s [expr {$y + $gy}]]
    if {$narrow} {
        foreach i [lrange $xs 0 end-1] {
            set xg [expr {$i + $p / 2.0}]
            r m1 [expr {$xg - 0.13}] [expr {$ygv - 0.08}] [expr {$xg + 0.13}] [expr {$ygv + 0.55}]
            cut 1 $xg [expr {$ygv + 0.4}]
            r m2 [expr {$xg - 0.15}] [expr {$ygv + 0.25}] [expr {$xg + 0.15}] [expr {$ygv + 0.55}]
        }
        if {$nf > 1} { hw m2 [expr {$ygv + 0.4}] [lindex $xs 0] [lindex $xs end] 0.4 }
        set gy [expr {$gy + 0.4}]
    }
    dict create xs $xs vlo [s [expr {$db + 0.29}]] vhi [s [expr {$db + $w - 0.29}]] \
        yg [s [expr {$y + $gy}]] gx0 [lindex $xs 0] gx1 [lindex $xs end] \
        gf0 [s [expr {[lindex $xs 0] + $p/2.0}]] gf1 [s [expr {[lindex $xs end] - $p/2.0}]] \
        x0 $x y0 $y x1 [s [expr {$x + $nf*$p + $xw}]] db $db dt [expr {$db + $w}]
}
proc tl::mos_w {type l nf} { expr {$nf*($l+0.38) + ($type eq "pmos" ? 0.92 : 0.30)} }
proc tl::mos_h {type w} { expr {$w + ($type eq "pmos" ? 0.68 : 0.55)} }

# rppd with 'bar 0' and no guard ring, lower-left of its body box at (x, y): 1 um wide body
# plus heads; returns the Metal2 pad centres of both ends (top end t, bottom end b).
proc tl::rppd {name w l x y} {
    box [s $x]um [s $y]um [s $x]um [s $y]um
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    # body height l, heads of 0.43 um each; the pads sit 0.19 um inside the heads
    set h [expr {$l + 0.86}]
    dict create xc [s [expr {$x + $w/2.0}]] yt [s [expr {$y + $h - 0.19}]] yb [s [expr {$y + 0.19}]] \
        x1 [s [expr {$x + $w}]] y1 [s [expr {$y + $h}]] pw [expr {$w - 0.14}]
}
proc tl::rppd_h {l} { expr {$l + 0.86} }
# Magic writes no EXTBlock (111/0) for rppd; its cifoutput takes the layer from the cell property
# MASKHINTS_EXTBLOCK (internal units, 5 nm): the resistor's poly grown by 0.18 um, as the kit's PCell.
proc tl::extblock {rects} {
    set v {}
    foreach rr $rects {
        lassign $rr x1 y1 x2 y2
        foreach c [list [expr {$x1-0.18}] [expr {$y1-0.18}] [expr {$x2+0.18}] [expr {$y2+0.18}]] {
            lappend v [expr {round($c * 200.0)}]
        }
    }
    units internal
    property MASKHINTS_EXTBLOCK {*}$v
    units microns
}

# via2 on chosen stripes of a device and a Metal3 bar joining them (and extending to xa xb)
proc tl::bar {d idx y {xa {}} {xb {}} {w 0.4}} {
    set xs [dict get $d xs]
    set xl {}
    foreach i $idx { set x [lindex $xs $i]; cut 2 $x $y; lappend xl $x }
    if {$xa ne ""} { lappend xl $xa }
    if {$xb ne ""} { lappend xl $xb }
    hw m3 $y [expr {[tcl::mathfunc::min {*}$xl] - 0.15}] [expr {[tcl::mathfunc::max {*}$xl] + 0.15}] $w
}
# Metal2 stub from a gate bar (centre yg, 0.2 um tall) to a via at yt: kept inside the bar's edge
proc tl::stub {x yg yt {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$yt > $yg} { r m2 [expr {$x-$h}] [expr {$yg-0.1}] [expr {$x+$h}] [expr {$yt+0.2}] } else {
        r m2 [expr {$x-$h}] [expr {$yt-0.2}] [expr {$x+$h}] [expr {$yg+0.1}] }
}
proc tl::even {nf} { set l {}; for {set i 0} {$i <= $nf} {incr i 2} { lappend l $i }; return $l }
proc tl::odd {nf}  { set l {}; for {set i 1} {$i <= $nf} {incr i 2} { lappend l $i }; return $l }

# --- the latch cell -------------------------------------------------------------------------
# spec (dict), one entry per schematic device group; sizes are {w_per_finger l nf}:
#   pair {..}   M1 (left, drain outn, gate inp) and M2 (right, drain outp, gate inn)
#   cross {..}  M3 (left, drain outn, gate outp) and M4 (right, drain outp, gate outn), sources sr
#   load {w l}  RLN (left), RLP (right), rppd from vdd to the outputs
#   src1 src2   source nets of M1 and M2 (equal: one common source)
#   sw          switches {name column drain source gate size}: column L lies left of the centre gap,
#               R right of it, each filled from the gap outwards; drains are the odd stripes
#   inv         clock inverters {nname pname in out nsize psize}, one column each under the switch
#               row (n-channel device below, p-channel device above it)
#   tail {w l}  RT, rppd from sr (the cross pair's sources) to sh (the hold switches' drains)
#   eq {w l}    the equaliser's four pmos (one finger each)
# spec0 is rx_latch (cells/rx_latch.sch): loads rppd 1u x 3.8u, RT 1u x 2.5u; M1-M4 12u ng=4 (drawn as
# 3 um x 4 fingers); track switches in series MST1 (clkb) and MST2 (clkdb), 2u each; hold switches MSR1
# (clk) 3u and MSR2 (clkd) 6u (drawn 3 um x 2); equaliser MEA1 MEA2 MEB1 MEB2 pmos 3u/0.13u; clock
# inverter MIN/MIP 2u/4u and the release chain clk -> c1 -> c2 -> clkdb -> clkd (MDN/MDP 0.5u/1u,
# 0.5u/1u, 1u/2u, 2u/4u). The chain comes first in the columns so that each inverter's input lane is
# its left neighbour's riser.
set tl::spec0 {
    pair {3 0.13 4} cross {3 0.13 4} load {1 3.8} tail {1 2.5} eq {3 0.13} src1 st src2 st
    sw {{MST1 L st sm clkb {2 0.13 1}} {MST2 L sm vss clkdb {2 0.13 1}}
        {MSR1 R sh vss clk {3 0.13 1}} {MSR2 R sh vss clkd {3 0.13 2}}}
    inv {{MDN1 MDP1 clk c1 {0.5 0.13 1} {1 0.13 1}} {MDN2 MDP2 c1 c2 {0.5 0.13 1} {1 0.13 1}}
         {MDN3 MDP3 c2 clkdb {1 0.13 1} {2 0.13 1}} {MDN4 MDP4 clkdb clkd {2 0.13 1} {4 0.13 1}}
         {MIN MIP clk clkb {2 0.13 1} {4 0.13 1}}}
}
# dn: height of the outn pin above the outp pin on the right edge (at least 0.7 um), so that the
# pins can match the pitch of the pins they feed.
proc tl::latch {{cell tap1_latch} {spec {}} {dn 0.7}} {
    variable spec0
    if {$spec eq ""} { set spec $spec0 }
    set dn [expr {max($dn, 0.7)}]
    lassign [dict get $spec pair] w(M1) l(M1) nf(M1)
    lassign [dict get $spec cross] w(M3) l(M3) nf(M3)
    lassign [dict get $spec load] rw rl
    lassign [dict get $spec tail] tw tlen
    lassign [dict get $spec eq] weq leq
    set src1 [dict get $spec src1]; set src2 [dict get $spec src2]
    set sws [dict get $spec sw]; set invs [dict get $spec inv]
    set Win [mos_w nmos $l(M1) $nf(M1)]; set Wx [mos_w nmos $l(M3) $nf(M3)]

    cellname create $cell
    load $cell
    box 0 0 0 0

    # x plan: column width from the widest row
    # xtie: the left substrate tie column (vss); xa: the first clock-inverter column, 1.15 um right of
    # its n-well's left edge, where the well's left tie sits
    set xtie 0.85; set xa 2.6
    set WL 0; set WR 0
    foreach sd $sws {
        lassign $sd name col dr so ga size
        lassign $size ww ll nn
        set wd [expr {[mos_w nmos $ll $nn] + 0.6}]
        if {$col eq "L"} { set WL [expr {$WL + $wd}] } else { set WR [expr {$WR + $wd}] }
    }
    set CW [expr {max($Win, $Wx, $WL - 0.6, $WR - 0.6, $rw + 1.0)}]
    # the upper rows start 0.6 um further right than the switch row needs: room for the dummies at the
    # left ends of the matched rows
    set xcl [s [expr {$xa + $CW + 0.6}]]; set xc [s [expr {$xcl + 1.65}]]; set xcr [s [expr {$xc + 1.65}]]
    # centre verticals (Metal2): outn, src1, sr, src2, outp
    set xoL [s [expr {$xc - 1.2}]]; set xoR [s [expr {$xc + 1.2}]]
    # (sh, the hold switches' drains, rises past the cross pair to the tail resistor RT at the top;
    # sr, the cross pair's sources, rises from the cross pair to RT's lower end at xrt)
    if {$src1 ne $src2} { error "tl::latch: the tail resistor's layout needs one common source" }
    set xv($src1) [s [expr {$xc - 0.6}]]; set xv(sh) [s [expr {$xc + 0.6}]]
    set xrt [s [expr {$xc - 0.3}]]
    # right of the upper rows: the right dummies (to xcr + 3.55 for the MOS rows, xcr + 4.0 for the
    # loads), the right vss spine xrs, the equaliser's n-well from xw0 (a tie at each end, the four
    # pmos abutting), then the risers of clk and clkd (xr1, xr2) down to the clock lines
    set Wd [mos_w nmos $l(M1) 1]
    set xdr [s [expr {$xcr + max($Win, $Wx) + 0.4}]]
    set xrs [s [expr {$xcr + 4.4}]]
    set xw0 [s [expr {$xrs + 0.9}]]
    set Weq [mos_w pmos $leq 1]
    set xq [s [expr {$xw0 + 0.9}]]
    set xntR [s [expr {$xq + 4 * $Weq + 0.35}]]
    set xw1 [s [expr {$xntR + 0.6}]]
    set xr1 [s [expr {$xw1 + 0.6}]]; set xr2 [s [expr {$xr1 + 0.7}]]

    # lower part, bottom to top: vss strap; clock inverters in columns (n-channel row, p-channel row
    # in one n-well); clock lines; switch row (gate contacts at the bottom, facing the clock lines)
    set y0n 1.3
    set wn 0; set wp 0; set wpmin 100
    foreach iv $invs {
        set wn [expr {max($wn, [lindex $iv 4 0])}]
        set wp [expr {max($wp, [lindex $iv 5 0])}]; set wpmin [expr {min($wpmin, [lindex $iv 5 0])}]
    }
    # the p-channel row clears the n-channel gates' stubs (a narrow device's gate sits 0.4 um higher)
    set y0p [s [expr {$y0n + $wn + 1.15}]]
    foreach iv $invs {
        set w1 [lindex $iv 4 0]
        if {$w1 < 0.58} { set y0p [s [expr {max($y0p, $y0n + $w1 + 0.8 + 0.55 + 0.2 + 0.25 - 0.445)}]] }
    }
    set conn {}   ;# net, then {x y kind}: where a Metal2 stub or riser starts
    # x of the switches' gate stubs (drawn further below), which the inverters' Metal2 must clear
    set sstub {}
    set xL $xcl; set xR $xcr
    foreach sd $sws {
        lassign $sd name col dr so ga size
        lassign $size ww ll nn
        set pp [expr {$ll + 0.38}]; set wd [mos_w nmos $ll $nn]
        if {$col eq "L"} { set x0 [expr {$xL - $wd}]; set xL [expr {$x0 - 0.6}]; set xg [expr {[s [expr {$x0 + 0.15 + $nn * $pp}]] - $pp / 2.0}] } else {
            set x0 $xR; set xR [expr {$x0 + $wd + 0.6}]; set xg [expr {[s [expr {$x0 + 0.15}]] + $pp / 2.0}] }
        lappend sstub [list [s $xg] $ga]
    }
    # clock lines, bottom to top: nets that no switch uses, then the switches' gate nets, those with
    # more inverter wiring lower; an inverter's Metal2 then meets only stubs of lines at or below its own
    set gnets {}
    foreach sd $sws { if {[lindex $sd 4] ni $gnets} { lappend gnets [lindex $sd 4] } }
    set cnets {}
    foreach iv $invs {
        foreach net [lrange $iv 2 3] k {2 1} {
            if {$net ni $cnets} { lappend cnets $net; set nv($net) 0 }
            incr nv($net) $k
        }
    }
    foreach net $gnets { if {$net ni $cnets} { lappend cnets $net; set nv($net) 0 } }
    set order {}
    foreach net $cnets { if {$net ni $gnets} { lappend order $net } }
    foreach net [lsort -command [list apply {{nvv a b} {expr {[dict get $nvv $b] - [dict get $nvv $a]}}} [array get nv]] $gnets] {
        lappend order $net
    }
    set k 0
    foreach net $order { set rank($net) $k; incr k }
    set x $xa
    set ins {}; set ips {}
    set prev ""
    foreach iv $invs {
        lassign $iv nn pn in out sn sp
        # a column fed by the previous column's output takes that riser as its lane
        # (its devices then sit 0.2 um further right, clear of that riser's via pads)
        set dxd 0.55
        if {$in eq $prev} { set x [s [expr {$x - 0.65}]]; set dxd 0.75 }
        lassign $sn wwn lln nf1
        lassign $sp wwp llp nf2
        # move the column right until its lane, p-channel gate and riser clear every switch stub
        # of another net by 0.6 um
        for {set k 0} {$k < 200} {incr k} {
            set pp [expr {$llp + 0.38}]
            set xs0 [s [expr {$x + $dxd + 0.46}]]
            set xrr [expr {max($x + $dxd + [mos_w nmos $lln $nf1], $xs0 + $nf2 * $pp + 0.15) + 0.4}]
            set ok 1
            foreach {xx net} [list [expr {$x + 0.2}] $in [expr {$xs0 + $pp / 2.0}] $in $xrr $out] {
                foreach st $sstub {
                    lassign $st xg ga
                    if {$ga ne $net && abs($xg - $xx) < 0.6 && $rank($net) >= $rank($ga)} { set ok 0 }
                }
            }
            if {$ok} break
            # a shifted column no longer shares the riser: it starts clear of it
            if {$dxd > 0.6} { set x [s [expr {$x + 0.65}]]; set dxd 0.55 } else { set x [s [expr {$x + 0.1}]] }
        }
        set dn1 [mos $nn nmos $wwn $lln $nf1 [expr {$x + $dxd}] $y0n top]
        set dp1 [mos $pn pmos $wwp $llp $nf2 [expr {$x + $dxd}] $y0p top]
        # the n-channel gate rises a little and turns to a lane left of the column; the p-channel gate
        # goes straight up
        set xlane [s [expr {$x + 0.2}]]
        set yext [s [expr {[dict get $dn1 yg] + 0.55}]]
        stub [dict get $dn1 gf0] [dict get $dn1 yg] $yext
        hw m2 $yext $xlane [expr {[dict get $dn1 gf0] + 0.15}] 0.3
        lappend conn $in [list $xlane $yext riser] $in [list [dict get $dp1 gf0] [dict get $dp1 yg] stub]
        # drains (odd stripes) on Metal3 to a riser right of the column
        set xr [s [expr {max([dict get $dn1 x1], [lindex [dict get $dp1 xs] end] + 0.15) + 0.4}]]
        foreach d [list $dn1 $dp1] nfd [list $nf1 $nf2] {
            set ym [s [expr {[dict get $d db] + 0.1}]]
            set xd {}
            set wd [expr {[dict get $d dt] - [dict get $d db]}]
            foreach i [odd $nfd] {
                set xx [lindex [dict get $d xs] $i]
                lappend xd $xx
                if {$wd < 0.58} {
                    # a narrow device: the patch covers its whole stripe and reaches down (area)
                    r m2 [expr {$xx - 0.1}] [expr {$ym - 0.4}] [expr {$xx + 0.1}] [expr {[dict get $d dt] - 0.03}]
                } elseif {$wd < 1.0} {
                    r m2 [expr {$xx - 0.15}] [expr {$ym - 0.2}] [expr {$xx + 0.15}] [expr {[dict get $d dt] - 0.135}]
                } else {
                    r m2 [expr {$xx - 0.1}] [expr {$ym - 0.2}] [expr {$xx + 0.1}] [expr {$ym + 0.25}]
                }
                cut 2 $xx $ym
            }
            hw m3 $ym [expr {[lindex $xd 0] - 0.15}] [expr {$xr + 0.2}] 0.4
            via 2 $xr $ym
        }
        lappend conn $out [list $xr [s [expr {[dict get $dn1 db] + 0.1}]] riser]
        lappend ins [list $dn1 $nf1]; lappend ips [list $dp1 $nf2]
        set x [s [expr {$xr + 0.45}]]
        set prev $out
    }
    set xch $x
    # switches, gate contacts at the bottom: left column from the gap leftwards, right one rightwards
    set yp1 [expr {$y0p + $wp + 0.68}]
    set nclk [llength $order]
    set yl0 [s [expr {$yp1 + 0.75}]]
    set y0s [s [expr {$yl0 + 0.7 * ($nclk - 1) + 0.55}]]
    set wmax 0
    foreach sd $sws { set wmax [expr {max($wmax, [lindex $sd 5 0])}] }
    set devs {}
    set xL $xcl; set xR $xcr
    foreach sd $sws {
        lassign $sd name col dr so ga size
        lassign $size ww ll nn
        set wd [mos_w nmos $ll $nn]
        if {$col eq "L"} { set x [expr {$xL - $wd}]; set xL [expr {$x - 0.6}]; set ge gf1 } else {
            set x $xR; set xR [expr {$x + $wd + 0.6}]; set ge gf0 }
        set d [mos $name nmos $ww $ll $nn $x $y0s bot]
        lappend devs [list $d $nn $dr $so $ga $ge]
        lappend conn $ga [list [dict get $d $ge] [dict get $d yg] stub]
    }
    # the equaliser's clock risers come down from above the shield line to their clock lines
    set ysh [s [expr {$y0s + $wmax + 0.55 + 0.45}]]
    lappend conn clk [list $xr1 $ysh riser] clkd [list $xr2 $ysh riser]
    set xnt [s [expr {max($xch, $xR, $xcr + $CW + 0.6, $xr2 + 0.6) + 0.2}]]
    set xvdd [s [expr {$xnt + 0.9}]]
    # the right substrate tie column between the vdd riser and the right edge
    set xtieR [s [expr {$xvdd + 0.8}]]
    set Wc [s [expr {$xvdd + 1.4}]]
    set xv(vss) $xtie

    # inverter sources: n-channel ones drop to the vss strap, p-channel ones join a Metal3 vdd bar
    set ypv [s [expr {$y0p + 0.31 + $wpmin - 0.29}]]
    foreach dv $ins {
        lassign $dv d nn
        foreach i [even $nn] {
            set xx [lindex [dict get $d xs] $i]
            vw m2 $xx 0.3 [expr {[dict get $d vlo] - 0.1}] 0.2 0
            cut 1 $xx 0.5; cut 2 $xx 0.5
        }
    }
    set xv0 {}
    foreach dv $ips {
        lassign $dv d nn
        foreach i [even $nn] { set xx [lindex [dict get $d xs] $i]; lappend xv0 $xx; cut 2 $xx $ypv }
    }
    hw m3 $ypv [expr {$xa - 0.65}] [expr {$xvdd + 0.2}] 0.4
    via 2 $xvdd $ypv
    # the n-well's left tie (drawn with the well below) onto the bar
    via 1 [expr {$xa - 0.45}] $ypv; via 2 [expr {$xa - 0.45}] $ypv

    # switch-row bars (Metal3), one per net (vss included, to the tie at the left edge), each at its
    # own height where the nets' spans overlap; the nets of the centre verticals reach them
    # heights: the lowest bar 0.4 um wide (the widest net, usually vss), the others 0.3 um, 0.24 um apart
    set slots [list [s [expr {$y0s + 0.37 + 0.49}]]]
    set sh([lindex $slots 0]) 0.4
    for {set k 1} {$k < 8} {incr k} {
        set y [s [expr {[lindex $slots end] + ($k == 1 ? 0.59 : 0.54)}]]
        lappend slots $y; set sh($y) 0.3
    }
    set bnets {}
    foreach dv $devs {
        lassign $dv d nn dr so
        foreach {net idx} [list $dr [odd $nn] $so [even $nn]] {
            foreach i $idx { lappend bx($net) [lindex [dict get $d xs] $i] }
            lappend bdev($net) $d
            if {$net ni $bnets} { lappend bnets $net }
        }
    }
    # the widest net takes the lowest height first
    foreach net $bnets { if {[info exists xv($net)]} { lappend bx($net) $xv($net) } }
    set bnets [lsort -command [list apply {{bxv a b} {
        set sa [expr {[tcl::mathfunc::max {*}[dict get $bxv $a]] - [tcl::mathfunc::min {*}[dict get $bxv $a]]}]
        set sb [expr {[tcl::mathfunc::max {*}[dict get $bxv $b]] - [tcl::mathfunc::min {*}[dict get $bxv $b]]}]
        expr {$sa > $sb ? -1 : ($sa < $sb ? 1 : 0)}
    }} [array get bx]] $bnets]
    set used {}
    foreach net $bnets {
        set x1 [expr {[tcl::mathfunc::min {*}$bx($net)] - 0.15}]
        set x2 [expr {[tcl::mathfunc::max {*}$bx($net)] + 0.15}]
        foreach y $slots {
            set ok 1
            foreach u $used { lassign $u uy ux1 ux2; if {$uy == $y && $ux1 < $x2 + 0.3 && $x1 < $ux2 + 0.3} { set ok 0 } }
            foreach d $bdev($net) { if {$y > [dict get $d vhi]} { set ok 0 } }
            if {$ok} break
        }
        if {!$ok} { error "tl::latch: no room for the switch-row bar of $net (wider switch fingers give more)" }
        lappend used [list $y $x1 $x2]
        set ybar($net) $y
        hw m3 $y $x1 $x2 $sh($y)
        foreach xx $bx($net) { cut 2 $xx $y }
    }

    # clock lines between the p-channel row and the switch row at the heights ranked above; clk runs on
    # to the right edge (its pin)
    foreach {net c} $conn { lappend cx($net) [lindex $c 0] }
    lappend cx(clk) $Wc
    foreach net $order {
        set x1 [expr {[tcl::mathfunc::min {*}$cx($net)] - 0.2}]
        set x2 [expr {[tcl::mathfunc::max {*}$cx($net)] + 0.2}]
        set y [s [expr {$yl0 + 0.7 * $rank($net)}]]
        set yline($net) $y
        hw m3 $y $x1 [expr {$net eq "clk" ? $Wc : $x2}] 0.4
    }
    # Metal2 stubs and risers down (or up) to their lines; two of one net closer than 0.7 um share
    # one pad, and nets of different lines must not meet
    set drawn {}
    foreach {net c} $conn {
        lassign $c xx y0 kind
        set yt $yline($net)
        if {$kind eq "stub"} { stub $xx $y0 $yt } else { vw m2 $xx $y0 $yt 0.3 }
        set cut 1
        foreach dd $drawn {
            lassign $dd n2 x2 ya2 yb2
            if {abs($x2 - $xx) >= 0.7} continue
            if {$n2 eq $net} {
                r m2 [expr {min($x2, $xx) - 0.2}] [expr {$yt - 0.2}] [expr {max($x2, $xx) + 0.2}] [expr {$yt + 0.2}]
                r m3 [expr {min($x2, $xx) - 0.2}] [expr {$yt - 0.2}] [expr {max($x2, $xx) + 0.2}] [expr {$yt + 0.2}]
                if {abs($x2 - $xx) < 0.45} { set cut 0 }
            } elseif {abs($x2 - $xx) < 0.6 && min($yb2, max($y0, $yt)) > max($ya2, min($y0, $yt)) - 0.5} {
                error "tl::latch: the Metal2 connections of $n2 and $net meet at x $xx"
            }
        }
        if {$cut} { via 2 $xx $yt }
        lappend drawn [list $net $xx [expr {min($y0, $yt)}] [expr {max($y0, $yt)}]]
    }
    set yck $yline(clk)

    # n-well over the p-channel row and its tie at the row's right end
    set hp [mos_h pmos $wp]
    set ytl [expr {$y0p + 0.5}]; set yth [expr {$y0p + $hp - 0.5}]
    r nwell [expr {$xa - 0.9}] $y0p [expr {$xnt + 0.6}] [expr {$y0p + $hp - 0.06}]
    # its left tie, on the p-channel sources' vdd bar (drawn below)
    set xntL [s [expr {$xa - 0.45}]]
    ntapv $xntL $ytl $yth
    box [s $xnt]um [s $ytl]um [s [expr {$xnt + 0.16}]]um [s $yth]um
    paint nsc
    box grow c 0.07um
    paint nsd
    vw m1 [expr {$xnt + 0.08}] [expr {$ytl - 0.05}] [expr {$yth + 0.05}] 0.3

    # rows above: heights
    set y0i [s [expr {$ysh + 1.25}]]
    set yinn [s [expr {$y0i + 0.15 - 0.7}]]
    set y0x [s [expr {max($y0i + [mos_h nmos $w(M1)] + 0.5, $y0i + $w(M1) + 0.08 + $dn + 0.55)}]]
    set yg3 [s [expr {$y0x + $w(M3) + 0.40}]]
    set ya [s [expr {$yg3 + 0.75}]]
    set yb [s [expr {$ya + 0.7}]]
    set y0r [s [expr {$yb + 0.6}]]
    set yvdd [s [expr {$y0r + [rppd_h $rl] + 0.5}]]
    set Hc [s [expr {$yvdd + 0.5}]]
    vw m2 $xvdd [expr {min($ytl, $ypv) - 0.2}] $yvdd 0.4 0
    via 2 $xvdd $yvdd
    hw m1 $ytl [expr {$xnt}] [expr {$xvdd}] 0.3
    via 1 $xvdd $ytl

    # supplies: vss strap (tie + Metal1 + Metal3) at the bottom, vdd strap (Metal3) at the top
    ptap 0.3 [expr {$Wc - 0.3}] 0.5
    hw m3 0.5 0 $Wc 0.6
    hw m3 $yvdd 0 $Wc 0.6
    # shield line: Metal3 over a tie, between the clock lines and the input pair
    ptap $xa [expr {$Wc - 0.3}] $ysh
    hw m3 $ysh [expr {$xtie - 0.2}] $Wc 0.4
    foreach x [list [expr {$xa + 0.5}] [expr {$xcr + $CW - 0.6}] [expr {$xvdd - 0.7}]] {
        via 1 $x $ysh; via 2 $x $ysh
    }
    # shield to the vss strap on Metal2 at the left of the switch row
    vw m2 $xtie 0.5 $ysh 0.4
    via 1 $xtie 0.5; via 2 $xtie 0.5; via 2 $xtie $ysh

    # input pair, gate contacts at the bottom, mirrored about xc
    set d1 [mos M1 nmos $w(M1) $l(M1) $nf(M1) [expr {$xcl - $Win}] $y0i bot]
    set d2 [mos M2 nmos $w(M1) $l(M1) $nf(M1) $xcr $y0i bot]
    set yst [s [expr {[dict get $d1 vlo] + 0.15}]]
    set yd2 [dict get $d1 vhi]
    # sources (outer stripes): one bar over both devices for a common source, or one bar each; the
    # centre verticals come up from the switch-row bars
    set e [even $nf(M1)]
    if {$src1 eq $src2} {
        bar $d1 $e $yst {} [lindex [dict get $d2 xs] end]
        foreach i $e { cut 2 [lindex [dict get $d2 xs] $i] $yst }
    } else {
        bar $d1 $e $yst {} $xv($src1)
        bar $d2 $e $yst $xv($src2) {}
    }
    foreach net [lsort -unique [list $src1 $src2]] {
        vw m2 $xv($net) $ybar($net) $yst; cut 2 $xv($net) $ybar($net); cut 2 $xv($net) $yst
    }
    # drains: M1 (left) -> outn, M2 (right) -> outp, on to the right edge (pin); the outn line to
    # the right edge runs dn above it, over the row's top
    bar $d1 [odd $nf(M1)] $yd2 {} $xoL
    bar $d2 [odd $nf(M1)] $yd2 $xoR {}
    hw m3 $yd2 $xoR $Wc 0.4
    set yon [s [expr {$yd2 + $dn}]]
    hw m3 $yon [expr {$xoL - 0.2}] $Wc 0.4
    # gates: inp on M1's bar (line at the bar), inn on M2's bar through a stub down to the inn line;
    # both lines run to the left edge (pins)
    set yg [dict get $d1 yg]
    set xg1 [dict get $d1 gf0]
    cut 2 $xg1 $yg
    hw m3 $yg 0 [expr {$xg1 + 0.15}] 0.3
    set xg2 [dict get $d2 gf0]
    stub $xg2 $yg $yinn
    via 2 $xg2 $yinn
    hw m3 $yinn 0 $xg2 0.3

    # cross-coupled pair, gate contacts on top
    set d3 [mos M3 nmos $w(M3) $l(M3) $nf(M3) [expr {$xcl - $Wx}] $y0x top]
    set d4 [mos M4 nmos $w(M3) $l(M3) $nf(M3) $xcr $y0x top]
    set ysr [dict get $d3 vlo]
    set yd3 [dict get $d3 vhi]
    set e [even $nf(M3)]
    bar $d3 $e $ysr {} [lindex [dict get $d4 xs] end]
    foreach i $e { cut 2 [lindex [dict get $d4 xs] $i] $ysr }
    cut 2 $xrt $ysr
    bar $d3 [odd $nf(M3)] $yd3 {} $xoL
    bar $d4 [odd $nf(M3)] $yd3 $xoR {}
    # output verticals
    vw m2 $xoL $yd2 $ya; cut 2 $xoL $yd2; cut 2 $xoL $yon; cut 2 $xoL $yd3; via 2 $xoL $ya
    vw m2 $xoR $yd2 $yb; cut 2 $xoR $yd2; cut 2 $xoR $yd3; via 2 $xoR $yb
    # cross gates: M3 (left, drain outn) gate = outp on line yb, M4 (right, drain outp) gate = outn
    # on line ya
    set xg3 [dict get $d3 gf1]
    stub $xg3 [dict get $d3 yg] $yb; via 2 $xg3 $yb
    set xg4 [dict get $d4 gf0]
    stub $xg4 [dict get $d4 yg] $ya; via 2 $xg4 $ya
    # output lines over the cross pair: ya = outn (left vertical, M4's gate, RLN), yb = outp
    set xrn [s [expr {$xcl - 1.2 - $rw}]]
    set xrp [s [expr {$xcr + 1.2}]]
    hw m3 $ya [expr {$xrn + $rw / 2.0 - 0.2}] [expr {$xg4 + 0.2}] 0.4
    hw m3 $yb [expr {$xg3 - 0.2}] [expr {$xrp + $rw / 2.0 + 0.2}] 0.4

    # loads, mirrored: RLN over the left half, RLP over the right half; the tail resistor RT between
    # them (sr at its lower end, sh at its upper end); a dummy load (RLN's size, both heads on vss)
    # beyond each load
    set rn [rppd RLN $rw $rl $xrn $y0r]
    set rp [rppd RLP $rw $rl $xrp $y0r]
    set xrtl [s [expr {$xrt - $tw / 2.0}]]
    set rt [rppd RT $tw $tlen $xrtl $y0r]
    set xdrl [s [expr {$xrn - 0.8 - $rw}]]
    set xdrr [s [expr {$xrp + $rw + 0.8}]]
    set rdl [rppd XDRL $rw $rl $xdrl $y0r]
    set rdr [rppd XDRR $rw $rl $xdrr $y0r]
    set ext {}
    foreach rr [list $rn $rp $rt $rdl $rdr] x0 [list $xrn $xrp $xrtl $xdrl $xdrr] {
        lappend ext [list $x0 $y0r [dict get $rr x1] [dict get $rr y1]]
    }
    extblock $ext
    foreach rr [list $rn $rp] yo [list $ya $yb] {
        set xr [dict get $rr xc]
        vw m2 $xr [dict get $rr yt] $yvdd 0.4; via 2 $xr $yvdd
        vw m2 $xr $yo [dict get $rr yb] 0.4; via 2 $xr $yo
    }
    # sr: from the cross pair's source bar up to RT's lower head
    vw m2 $xrt $ysr [dict get $rt yb] 0.3
    # sh: from the hold switches' bar up the centre gap, over to RT's upper head on Metal3
    set yrt [dict get $rt yt]
    vw m2 $xv(sh) $ybar(sh) $yrt 0.3; cut 2 $xv(sh) $ybar(sh)
    via 2 $xv(sh) $yrt; via 2 $xrt $yrt
    hw m3 $yrt $xrt $xv(sh) 0.4
    # the dummy loads' heads onto the vss spines (left: xtie, right: xrs)
    foreach rr [list $rdl $rdr] xsp [list $xtie $xrs] {
        foreach yy [list [dict get $rr yt] [dict get $rr yb]] { hw m2 $yy [dict get $rr xc] $xsp 0.3 }
    }
    set ytop [dict get $rdl yt]

    # dummies at both ends of the input and cross pairs' rows (one finger of the row's size, Metal1
    # only, on vss through a Metal1 bar to the left tie column or a via to the right vss spine)
    foreach {nm ww ll y0 g Wrow} [list XDI $w(M1) $l(M1) $y0i bot $Win XDX $w(M3) $l(M3) $y0x top $Wx] {
        set bl [dummy ${nm}L $ww $ll [s [expr {$xcl - $Wrow - 0.4 - $Wd}]] $y0 $g]
        set br [dummy ${nm}R $ww $ll $xdr $y0 $g]
        set ym [s [expr {$y0 + [mos_h nmos $ww] / 2.0}]]
        hw m1 $ym $xtie [lindex $bl 0] 0.4
        hw m1 $ym [lindex $br 2] $xrs 0.4
        via 1 $xrs $ym
    }
    # vss spines: left on the left tie column (Metal2 over it, a Via1 every 3 um), right from the
    # shield line up to the right dummy load
    vw m2 $xtie $ysh $ytop 0.4
    for {set yy [expr {$ysh + 1.5}]} {$yy < $ytop - 0.5} {set yy [expr {$yy + 3.0}]} { via 1 $xtie $yy }
    vw m2 $xrs $ysh $ytop 0.4
    via 1 $xrs $ysh; via 2 $xrs $ysh

    # substrate tie columns at both ends of the cell, from the vss strap to the loads' row
    ptapv $xtie 0.5 $ytop
    ptapv $xtieR 0.5 $ytop

    # track-phase equaliser: MEA1 (clk) and MEA2 (clkd) in series from outp to outn, MEB2 (clk) and
    # MEB1 (clkd) in series from outn to outp (the clocked device on outp in one pair, on outn in the
    # other), abutting in one n-well with a tie at each end, right of the upper rows on the output
    # lines: outn's stripes take the outn line at the stripes' top via height, outp's the outp line
    # (reaching down to it if the stripes are shorter than the lines' spacing); eqa and eqb are Metal1 bridges between the two devices of a pair
    set yq [s [expr {$yon - $weq - 0.02}]]
    set dq {}
    foreach nm {MEA1 MEA2 MEB2 MEB1} k {0 1 2 3} {
        lappend dq [mos $nm pmos $weq $leq 1 [s [expr {$xq + $k * $Weq}]] $yq top]
    }
    lassign $dq da1 da2 db2 db1
    foreach {d i} [list $da2 1 $db2 0] { cut 2 [lindex [dict get $d xs] $i] $yon }
    foreach {d i} [list $da1 0 $db1 1] {
        set xx [lindex [dict get $d xs] $i]
        if {$yd2 < [dict get $d vlo]} {
            r m2 [expr {$xx - 0.15}] [expr {$yd2 - 0.2}] [expr {$xx + 0.15}] [expr {[dict get $d vlo] + 0.2}]
        }
        cut 2 $xx $yd2
    }
    set ymq [s [expr {([dict get $da1 db] + [dict get $da1 dt]) / 2.0}]]
    foreach {d1q d2q} [list $da1 $da2 $db2 $db1] {
        r m1 [lindex [dict get $d1q xs] 1] [expr {$ymq - 0.15}] [lindex [dict get $d2q xs] 0] [expr {$ymq + 0.15}]
    }
    # gates: clk (MEA1, MEB2) and clkd (MEA2, MEB1) on Metal3 lines above the row, then down the
    # risers xr1, xr2 to the clock lines
    set ygq [dict get $da1 yg]
    set ycl [s [expr {$ygq + 0.6}]]; set ycd [s [expr {$ygq + 1.3}]]
    foreach d [list $da1 $db2] { stub [dict get $d gf0] $ygq $ycl; via 2 [dict get $d gf0] $ycl }
    foreach d [list $da2 $db1] { stub [dict get $d gf0] $ygq $ycd; via 2 [dict get $d gf0] $ycd }
    hw m3 $ycl [expr {[dict get $da1 gf0] - 0.2}] [expr {$xr1 + 0.2}] 0.4
    hw m3 $ycd [expr {[dict get $da2 gf0] - 0.2}] [expr {$xr2 + 0.2}] 0.4
    vw m2 $xr1 $ysh $ycl 0.3; via 2 $xr1 $ycl
    vw m2 $xr2 $ysh $ycd 0.3; via 2 $xr2 $ycd
    # n-well, ties at both ends, joined by a Metal1 bar under the row to the vdd riser
    set hq [mos_h pmos $weq]
    r nwell $xw0 $yq $xw1 [expr {$yq + $hq - 0.06}]
    set ybq [s [expr {$yq - 0.05}]]
    foreach xt [list [s [expr {$xw0 + 0.45}]] $xntR] {
        ntapv $xt [expr {$yq + 0.5}] [expr {$yq + $hq - 0.5}]
        vw m1 $xt $ybq [expr {$yq + 0.5}] 0.3 0
    }
    hw m1 $ybq [expr {$xw0 + 0.3}] [expr {$xvdd + 0.2}] 0.2
    via 1 $xvdd $ybq

    # pins (cell coordinates)
    pin inp m3 0 [expr {$yg - 0.15}] 0.3 [expr {$yg + 0.15}]
    pin inn m3 0 [expr {$yinn - 0.15}] 0.3 [expr {$yinn + 0.15}]
    pin outp m3 [expr {$Wc - 0.3}] [expr {$yd2 - 0.2}] $Wc [expr {$yd2 + 0.2}]
    pin outn m3 [expr {$Wc - 0.3}] [expr {$yon - 0.2}] $Wc [expr {$yon + 0.2}]
    pin clk m3 [expr {$Wc - 0.3}] [expr {$yck - 0.2}] $Wc [expr {$yck + 0.2}]
    pin vss m3 0 0.2 0.3 0.8
    pin vdd m3 0 [expr {$yvdd - 0.3}] 0.3 [expr {$yvdd + 0.3}]

    save $cell
    return [dict create cell $cell w $Wc h $Hc \
        inp [list 0 $yg] inn [list 0 $yinn] outp [list $Wc $yd2] outn [list $Wc $yon] \
        clk [list $Wc $yck] vss [list 0 0.5] vdd [list 0 $yvdd] yshield $ysh]
}
