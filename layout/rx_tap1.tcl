# rx_tap1: the tap-one loop of the DFE drawn in Magic (IHP SG13G2); run by `make layout` in build/layout:
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       ../../layout/rx_tap1.tcl
# Writes rx_tap1.mag (its subcells beside it) and rx_tap1.gds into the current directory. Netlist:
# spice/rx_tap1.sp (both rx_sum, both rx_latch, their cross connections).
#
# Floorplan (x from the block's left edge, y from its bottom edge):
#
#   +-----------+--+-----------+--+-----------+--+-----------+   top edge: thp thn sep sen lep len |
#   |           |g |  latch    |c |  latch    |g |           |             lon lop son sop thon thop
#   |  summer   |a |  xlate    |e |  xlato    |a |  summer   |
#   |  xsume    |p | (as drawn)|n |(mirrored) |p |  xsumo    |
#   | (as drawn)|1 |           |t |           |2 | (mirrored)|
#   |           |  +-----------+r +-----------+  |           |
#   |           |               e                |           |
#   +-----------+------------ c0 | c180 ---------+-----------+   bottom edge: tail nets, c0 c180
#
# - The even half (xsume, xlate) lies left of the block's vertical centre line and the odd half is its
#   mirror image. Each summer's outputs and tap-1 inputs face its latch across a gap (gap 1, gap 2); each
#   latch takes its inputs on the side of its summer and gives its outputs and takes its clock on the
#   side of the centre line.
# - Cross connections: the even latch's outputs leave into the centre gap, step up on Metal4 and cross the
#   odd latch on Metal5 to the odd summer's tap-1 pins in gap 2; the odd latch's outputs step down and
#   cross the even latch to gap 1. The latches sit at the height where their output pins meet the
#   summers' tap-1 pins, and the outn pin is drawn at the tap-1 pins' pitch, so the four cross
#   connections have one drawn length (printed below): centre gap, one latch width, one gap, two steps.
# - The summer outputs reach their latch's inputs across gap 1 or 2 (Metal3 stubs, Metal4 tracks). The
#   gap's columns, from the summer: t1p | t1n | vss | outp | outn (the threshold ends above the tap-1
#   columns): the vss column keeps the tap-1 columns from the output columns, and each tap-1 cross
#   connection passes over both output columns, so that each summer output meets t1p and t1n alike.
# - Clocks: c0 and c180 rise from the bottom edge in the centre gap on Metal4 between grounded (vss) Metal4
#   tracks, and enter each latch at its clock line under the latch's own vss shield line; they stay a
#   latch width away from the summer outputs. A vss track also separates the two latches' output columns.
# - Supplies: Metal5 straps 3.0 um wide along the bottom (vss) and top (vdd) edges, ports at both ends, over
#   each summer's Metal3 straps; each latch's own Metal5 straps (1.0 um) join them through three Metal4
#   risers a strap (1.2 um); every via between them is an array (2 x 3 or 1 x 3 cuts). The current they
#   are sized for and its sources: the supplies section below.
# - vbn crosses the block on Metal5 at its pins' height; inp and inn cross it on Metal5 3.0 um apart with
#   a vss line midway, on Metal4 jogs from their pins inside both summers; their ports on Metal5.
# - Ports: tap data, inp/inn/vbn and supplies on the outer edges, tail nets and clocks on the bottom edge,
#   summer outputs, threshold ends and latch outputs on the top edge (Metal4 columns).
# Extracted (Magic, capacitance only; `signoff run signoff/tap1.toml --only drc,lvs,pex`, 2026-12-20,
# this layout; before these changes in brackets, the same run on the layout of 896fc36):
#   inp-inn 2.74 fF (19.46), of which about 2.5 fF inside the summers (their inp and inn gate tracks,
#   1.27 fF a summer in Magic's extraction of tap1_sum alone); inp 17.6 fF, inn 17.3 fF in all (30.5,
#   31.5); differential load a side, C to others + 2 C(inp, inn), 20.3 fF (49.9); without the vss line
#   4.43 fF between them and 20.3 fF a side (the same run, the line left out).
#   Summer outputs to tap-1 data, even summer (t1p = lop, t1n = lon): sep-lop 0.904 sep-lon 0.942,
#   sen-lop 1.055 sen-lon 1.034 fF (0.953 1.474, 1.018 1.141); odd summer (t1p = lep, t1n = len):
#   sop 0.899 / 0.949, son 1.048 / 1.033 fF (0.947 / 1.480, 1.010 / 1.140). The differential step's
#   share, C(outp,t1p) - C(outp,t1n) - C(outn,t1p) + C(outn,t1n): -0.06 fF (-0.40) on both summers.
#   Summer outputs 23.3 / 23.0 fF of wiring each (21.9 / 22.2): the vss shields and dummies beside them.
#   Latch outputs (cross connections) lep 22.9 len 22.7 lop 22.7 lon 23.3 fF (22.6 21.9 22.4 22.7).
#   Wiring in all 461.7 fF (447.5).
# tap1 bench at slow on the extracted block (`signoff sim signoff/tap1.toml tap1 --corner slow`,
# 2026-12-20; the same run on the layout of 896fc36 in brackets): loop_delay_ui 0.5369 (0.5353), the
# worst case the odd latch's small-data step up in both, which ends after 0.5 UI where the bench's
# figure is ill-conditioned (benches/tap1.py header); tap1_step_mv 61.95 (62.01); keep_ps 175.6
# (179.7); hold_margin_ps 168.4 (170.7); the data's delay from its source to the even summer's output
# 109.7 ps (125.6) and the latches' smallest data input at their edges, data_mv, 72.67 mV (68.07):
# the inputs' lower load. The row tap1_loop (at most 0.825 UI) met.
# Cells: tap1_sum (layout/rx_tap1_sum.tcl) and tap1_latch (layout/rx_tap1_latch.tcl), from the kit's
# generators. Metal4 and Metal5 are used only at this level.

set here [file dirname [file normalize [info script]]]
source [file join $here rx_tap1_latch.tcl]
source [file join $here rx_tap1_sum.tcl]
drc off
units microns

# --- the cells ---------------------------------------------------------------------------------
set S [tap1_sum::draw]
proc sp {name} { global S; return [lrange [dict get $S pins $name] 1 2] }
set Ws [lindex [dict get $S bbox] 2]
set Hs [lindex [dict get $S bbox] 3]
# the latch's outn pin at the tap-1 pins' pitch
set yt1p [lindex [sp t1p] 1]
set yt1n [lindex [sp t1n] 1]
set L [tl::latch tap1_latch {} [expr {$yt1n - $yt1p}]]
set Wl [dict get $L w]
set Hl [dict get $L h]

set a 4.2                                  ;# gap between a summer and its latch
set c 4.6                                  ;# centre gap
set XC [tl::s [expr {$Ws + $a + $Wl + $c / 2.0}]]
set Wb [tl::s [expr {2.0 * $XC}]]
set Hb $Hs
set xl [tl::s [expr {$Ws + $a}]]           ;# even latch's left edge
set xce [tl::s [expr {$XC - $c / 2.0}]]    ;# centre gap's edges
set xco [tl::s [expr {$XC + $c / 2.0}]]
set Y0 [tl::s [expr {$yt1p - [lindex [dict get $L outp] 1]}]]   ;# latches' bottom
if {$Y0 < 1.5 || $Y0 + $Hl > $Hs - 1.5} { error "rx_tap1: the latch does not fit beside the summer (Y0 $Y0)" }

cellname create rx_tap1
load rx_tap1
foreach {cell name orient x y} [list tap1_sum xsume 0 0 0  tap1_sum xsumo h $Wb 0 \
        tap1_latch xlate 0 $xl $Y0  tap1_latch xlato h [expr {$Wb - $xl}] $Y0] {
    box 0 0 0 0
    if {$orient eq "0"} { getcell $cell child 0 0 parent ${x}um ${y}um } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um }
    identify $name
}

# pin positions in the block; side e (even, as drawn) or o (odd, mirrored)
proc mx {side x} { global Wb; if {$side eq "e"} { return $x } else { return [tl::s [expr {$Wb - $x}]] } }
proc spin {side name} { lassign [sp $name] x y; return [list [mx $side $x] $y] }
proc lpin {side name} {
    global L xl Y0
    lassign [dict get $L $name] x y
    return [list [mx $side [expr {$xl + $x}]] [tl::s [expr {$Y0 + $y}]]]
}
# via3 + via4 landing on a 0.3 um Metal3 track, with a 0.6 x 0.3 Metal4 pad
proc v345 {x y} {
    tl::r m3 [expr {$x-0.35}] [expr {$y-0.15}] [expr {$x+0.35}] [expr {$y+0.15}]
    tl::cut 3 $x $y
    tl::r m4 [expr {$x-0.3}] [expr {$y-0.15}] [expr {$x+0.3}] [expr {$y+0.15}]
    tl::cut 4 $x $y
    tl::r m5 [expr {$x-0.2}] [expr {$y-0.15}] [expr {$x+0.2}] [expr {$y+0.15}]
}
proc label_on {name lay x1 y1 x2 y2} { tl::pin $name $lay $x1 $y1 $x2 $y2 }
# Metal4 column at x from y1 to y2; a port label where it meets the top edge
proc col {x y1 y2 {port {}}} {
    global Hb
    tl::vw m4 $x $y1 $y2 0.3 0
    if {$port ne ""} { label_on $port m4 [expr {$x - 0.15}] [expr {$Hb - 0.3}] [expr {$x + 0.15}] $Hb }
}
# Metal3 stub at y from x1 to a via3 at x2 (its Metal4 column)
proc stub3 {y x1 x2} { tl::hw m3 $y $x1 $x2 0.3; tl::via 3 $x2 $y }
# via n (metal n to n+1) as an array of nx by ny cuts centred at x y: one cut area that Magic fills
# with 0.19 um cuts 0.22 um apart (at most 3 by 3, which the kit's rules allow at that spacing), and
# pads of both metals 0.05 um beyond it
proc varr {n x y nx ny} {
    set hx [expr {(0.01 + 0.19 * $nx + 0.22 * ($nx - 1)) / 2.0}]
    set hy [expr {(0.01 + 0.19 * $ny + 0.22 * ($ny - 1)) / 2.0}]
    foreach lay [list m$n m[expr {$n + 1}]] {
        tl::r $lay [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    }
    tl::r via$n [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# --- gaps 1 and 2: summer outputs to latch inputs, tap-1 pins, threshold ends -------------------
# columns, from the summer's edge: (tap-1 p | thp) (tap-1 n | thn) vss (summer outp) (summer outn), at
# 0.5 1.2 1.9 2.7 3.6 um. The vss column (from the vss strap to 0.5 um above the highest tap-1 via)
# stands between the tap-1 columns and the output columns: without it outp's column ran beside t1n's
# (t1p t1n outp outn at a 0.9 um pitch), which coupled outp to t1n more than to t1p. Each tap-1 net
# then meets each output column once more where its Metal5 cross connection passes over both.
set yP [lindex [lpin e outp] 1]
set yN [lindex [lpin e outn] 1]
set d [expr {max(0.7, ($yN - $yP + 0.6) / 2.0 + 0.05)}]   ;# the cross connections' step
foreach side {e o} {
    set sgn [expr {$side eq "e" ? 1 : -1}]
    set xs [mx $side $Ws]
    set cols {}
    foreach off {0.5 1.2 2.7 3.6} { lappend cols [tl::s [expr {$xs + $sgn * $off}]] }
    lassign $cols c1 c2 c3 c4
    set cv($side) [tl::s [expr {$xs + $sgn * 1.9}]]
    set se [expr {$xs - $sgn * 0.2}]                        ;# into the summer's pin
    set le [tl::s [expr {[mx $side $xl] + $sgn * 0.15}]]    ;# into the latch's pin
    # summer outputs to the latch inputs, and on to the top edge (ports sep sen / sop son)
    set pn [expr {$side eq "e" ? {sep sen} : {sop son}}]
    foreach {sp lp} {outp inp outn inn} cx [list $c3 $c4] port $pn {
        set ys [lindex [spin $side $sp] 1]
        set yl [lindex [lpin $side $lp] 1]
        stub3 $ys $se $cx
        stub3 $yl $le $cx
        col $cx [expr {min($ys, $yl)}] $Hb $port
        set wire($port) [expr {abs($cx - $xs) + abs($ys - $yl) + abs($le - $cx)}]
    }
    # threshold ends to the top edge
    set pn [expr {$side eq "e" ? {thp thn} : {thop thon}}]
    foreach sp {thp thn} cx [list $c1 $c2] port $pn {
        set ys [lindex [spin $side $sp] 1]
        stub3 $ys $se $cx
        col $cx $ys $Hb $port
    }
    # the other latch's outputs arrive on Metal5 (drawn below) and drop to the tap-1 pins
    set yoff [expr {$side eq "e" ? -$d : $d}]
    foreach sp {t1p t1n} cx [list $c1 $c2] yl [list $yP $yN] {
        set ys [lindex [spin $side $sp] 1]
        set ya [expr {$yl + $yoff}]
        stub3 $ys $se $cx
        col $cx [expr {min($ys, $ya)}] [expr {max($ys, $ya)}]
        tl::via 4 $cx $ya
        set t1col($side,$sp) $cx
    }
}

# the vss columns of gaps 1 and 2 (their via arrays onto the vss strap are drawn with the supplies)
set ycv_top [expr {max($yP, $yN) + $d + 0.5}]
foreach side {e o} { tl::vw m4 $cv($side) [lindex [sp vss] 1] $ycv_top 0.3 0 }

# --- centre gap: cross connections and clocks ----------------------------------------------------
# even latch's outp, outn: step up, Metal5 to the right to gap 2; odd latch's: step down, to gap 1
# (the p columns next to the centre vss track, which the n columns' longer wiring inside the latch offsets)
foreach {side port pin xj} [list e lep outp [expr {$XC - 0.9}] e len outn [expr {$XC - 1.8}] \
        o lop outp [expr {$XC + 0.9}] o lon outn [expr {$XC + 1.8}]] {
    lassign [lpin $side $pin] xp y
    set ya [expr {$side eq "e" ? $y + $d : $y - $d}]
    set xedge [expr {$side eq "e" ? $xce : $xco}]
    set sgn [expr {$side eq "e" ? 1 : -1}]
    stub3 $y [expr {$xedge - $sgn * 0.15}] $xj
    col $xj [expr {min($y, $ya)}] $Hb $port
    tl::via 4 $xj $ya
    set other [expr {$side eq "e" ? "o" : "e"}]
    set xt $t1col($other,[expr {$pin eq "outp" ? "t1p" : "t1n"}])
    tl::hw m5 $ya $xj $xt 0.3
    lassign [spin $other [expr {$pin eq "outp" ? "t1p" : "t1n"}]] xs ys
    set wire($port) [expr {abs($xj - $xedge) + $d + abs($xt - $xj) + abs($ya - $ys) + abs($xs - $xt)}]
}
puts [format "cross_even_to_odd_um = %.2f (lep) %.2f (len)" $wire(lep) $wire(len)]
puts [format "cross_odd_to_even_um = %.2f (lop) %.2f (lon)" $wire(lop) $wire(lon)]
puts [format "sum_to_latch_um = %.2f (sep) %.2f (sen) %.2f (sop) %.2f (son)" $wire(sep) $wire(sen) $wire(sop) $wire(son)]

# clocks from the bottom edge, vss tracks beside them; the vss tracks land on the latches' shield lines
set yvss_s [lindex [sp vss] 1]
set ysh [expr {$Y0 + [dict get $L yshield]}]
foreach {side port xk xsh} [list e c0 [expr {$XC - 0.9}] [expr {$XC - 1.8}] o c180 [expr {$XC + 0.9}] [expr {$XC + 1.8}]] {
    lassign [lpin $side clk] xp y
    set xedge [expr {$side eq "e" ? $xce - 0.15 : $xco + 0.15}]
    tl::vw m4 $xk 0 $y 0.3 0
    tl::via 3 $xk $y
    tl::hw m3 $y $xedge $xk 0.4
    label_on $port m4 [expr {$xk - 0.15}] 0 [expr {$xk + 0.15}] 0.3
    tl::vw m4 $xsh $yvss_s $ysh 0.3 0
    tl::via 4 $xsh $yvss_s
    tl::via 3 $xsh $ysh
    tl::hw m3 $ysh $xedge $xsh 0.4
}
# the centre vss track: between the clocks and between the two latches' output columns
tl::vw m4 $XC $yvss_s [expr {$Hb - 0.6}] 0.3 0
tl::via 4 $XC $yvss_s

# --- nets across the block on Metal5: inp, inn, vbn (both summers' outer-edge pins) ----------------
# vbn at its pins' height
foreach net {vbn} {
    lassign [spin e $net] xa y
    set xb [mx o $xa]
    v345 [expr {$xa + 0.35}] $y
    v345 [expr {$xb - 0.35}] $y
    tl::hw m5 $y [expr {$xa + 0.35}] [expr {$xb - 0.35}] 0.3
    label_on $net m3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
}
# inp and inn: 3.0 um apart with a vss line midway (Metal5, 0.3 um wide, 1.2 um between edges), each
# rising on a Metal4 jog from its pins inside both summers (inp 14.7, inn 15.3, 6.55 um from the
# summer's outer edge) to its track (inp 1.2 um lower, inn 1.2 um higher: equal lengths); the ports on
# Metal5 at the block's left edge. Drawn 0.3 um apart at the pins' height across the whole block (and
# in the summers from their outer edges on), the pair coupled 19.5 fF, which the input's differential
# signal sees doubled. The vss line joins the vss columns of both gaps and the centre gap's tracks.
set yinm [expr {([lindex [sp inp] 1] + [lindex [sp inn] 1]) / 2.0}]
foreach net {inp inn} dy {-1.5 1.5} {
    lassign [spin e $net] xa y
    set xb [mx o $xa]
    set yr [tl::s [expr {$yinm + $dy}]]
    set route($net) $yr
    foreach x [list $xa $xb] {
        tl::r m3 [expr {$x-0.35}] [expr {$y-0.15}] [expr {$x+0.35}] [expr {$y+0.15}]
        tl::cut 3 $x $y
        tl::vw m4 $x $y $yr 0.3
        tl::cut 4 $x $yr
        tl::r m5 [expr {$x-0.2}] [expr {$yr-0.15}] [expr {$x+0.2}] [expr {$yr+0.15}]
    }
    tl::hw m5 $yr 0 $xb 0.3
    label_on $net m5 0 [expr {$yr - 0.15}] 0.4 [expr {$yr + 0.15}]
}
tl::hw m5 $yinm 1.0 [expr {$Wb - 1.0}] 0.3
foreach x [list $cv(e) $cv(o) [expr {$XC - 1.8}] $XC [expr {$XC + 1.8}]] { tl::via 4 $x $yinm }

# --- tap data on the outer edges, tail nets on the bottom edge (labels on the summers' pins) --------
foreach {side names} {e {t2p t2ep t2n t2en t3p t3ep t3n t3en} o {t2p t2op t2n t2on t3p t3op t3n t3on}} {
    foreach {pn port} $names {
        lassign [spin $side $pn] x y
        if {$side eq "e"} { label_on $port m3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}] } else {
            label_on $port m3 [expr {$Wb - 0.4}] [expr {$y - 0.15}] $Wb [expr {$y + 0.15}] }
    }
}
foreach {side pre} {e e o o} {
    foreach k {1 2 3} {
        foreach ab {a b} {
            lassign [spin $side t$k$ab] x y
            label_on $pre$k$ab m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
        }
    }
}

# --- supplies ----------------------------------------------------------------------------------------
# Metal5 straps along the bottom (vss) and top (vdd) edges, Wst wide, each with a port at both ends.
# Current (mean, from vdd; vss carries the same less the DAC currents, which leave through the DACs):
# the two data latches 2 x 0.64 mA at fast (rx_latch header, latch_current_ma of benches/blk_latch.sp:
# 0.51 / 0.40 / 0.64 mA tt / slow / fast; 1.37 mA at fast with the former latch), the summers' tails 2 x 2 x 197 uA at fast (182 uA tt;
# rx_sum header, from rx_bias), and the DAC currents that the summers' loads carry, at most about
# 0.47 mA a summer at fast with every code at full scale (two tap-1 cells, one each for taps 2 and 3,
# three offset cells, four threshold cells; 63 or 31 units of 0.75 uA at fast; rx_idac header,
# benches/blk_dac.sp): vdd about 3.0 mA at fast (2.6 mA tt), vss 2.0 mA at fast (1.7 mA tt).
# Sized for 6 mA through one end (for the former latch, 4.5 mA at fast, a third above it; twice the
# present fast figure: margin for a change of the latch's current and for a level above that feeds
# one end only): Wst = 3.0 um at the 2 mA/um of Metal5 (the
# kit's technology LEF for its standard cells, LAYER Metal5: DCCURRENTDENSITY AVERAGE 2; Metal4 the
# same), about 1.0 mA/um at fast through one end (1.5 with the former latch), half that where both ends are fed (the former
# 0.8 um straps, pinned at the left end only: 3.6 mA/um at tt). Via3 and Via4 carry 0.4 mA a cut (same
# LEF, LAYER Via3 and Via4: DCCURRENTDENSITY AVERAGE 0.4): every riser and stack is an array (below;
# the former single cuts carried 0.37 to 0.46 mA).
set Wst 3.0
set yvdd_s [lindex [sp vdd] 1]
set yvss_l [expr {$Y0 + [lindex [dict get $L vss] 1]}]
set yvdd_l [expr {$Y0 + [lindex [dict get $L vdd] 1]}]
set ysv [expr {$Wst / 2.0}]                ;# the straps' centres
set ysd [expr {$Hb - $Wst / 2.0}]
tl::hw m5 $ysv 0 $Wb $Wst
tl::hw m5 $ysd 0 $Wb $Wst
foreach side {e o} {
    set x1 [mx $side $xl]
    set x2 [mx $side [expr {$xl + $Wl}]]
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    # the latch's own Metal5 straps over its Metal3 straps, 1.0 um wide
    tl::hw m5 $yvss_l $xa $xb 1.0
    tl::hw m5 $yvdd_l $xa $xb 1.0
    # stacks every 2.5 um: Via3 1 x 3 into the latch's 0.6 um Metal3 strap, Via4 2 x 3
    set xst {}
    # (placed from the latch's summer side, mirrored for the odd latch, so that both latches' risers
    # lie alike against the centre gap's columns)
    for {set xo 0.6} {$xo <= $Wl - 0.6} {set xo [expr {$xo + 2.5}]} {
        set x [mx $side [tl::s [expr {$xl + $xo}]]]
        lappend xst $x
        foreach y [list $yvss_l $yvdd_l] { varr 3 $x $y 3 1; varr 4 $x $y 3 2 }
    }
    # risers (on three of the stacks, Metal4 1.2 um wide, a Via4 2 x 3 array at each end): the latch's
    # vss strap down to the vss strap, its vdd strap up to the vdd strap; 0.64 mA at fast a latch,
    # about 0.21 mA a riser, 0.04 mA a cut
    foreach x [list [lindex $xst 0] [lindex $xst [expr {[llength $xst] / 2}]] [lindex $xst end]] {
        tl::vw m4 $x $ysv $yvss_l 1.2 0.36
        varr 4 $x $ysv 3 2
        tl::vw m4 $x $yvdd_l $ysd 1.2 0.36
        varr 4 $x $ysd 3 2
    }
}
# the summers' Metal3 straps: a Via3 2 x 3 and a Via4 2 x 3 array every 2.5 um (nine a strap)
foreach {x1 x2} [list 0.6 [expr {$Ws - 0.6}] [expr {$Wb - $Ws + 0.6}] [expr {$Wb - 0.6}]] {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 2.5}]} {
        foreach y [list $yvss_s $yvdd_s] { varr 3 [tl::s $x] $y 3 2; varr 4 [tl::s $x] $y 3 2 }
    }
}
# the vss tracks and columns (shields, no supply current) onto the vss strap: Via4 2 x 2
foreach x [list [expr {$XC - 1.8}] $XC [expr {$XC + 1.8}] $cv(e) $cv(o)] { varr 4 $x $yvss_s 2 2 }
foreach x [list 0 [expr {$Wb - 0.3}]] {
    label_on vss m5 $x 0 [expr {$x + 0.3}] $Wst
    label_on vdd m5 $x [expr {$Hb - $Wst}] [expr {$x + 0.3}] $Hb
}

# --- write --------------------------------------------------------------------------------------
puts [format "block_um = %.2f x %.2f (area %.0f um2)" $Wb $Hb [expr {$Wb * $Hb}]]
select top cell
save rx_tap1
writeall force
gds write rx_tap1.gds
quit -noprompt
