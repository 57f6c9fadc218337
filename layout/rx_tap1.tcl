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
# - The summer outputs reach their latch's inputs across gap 1 or 2 (Metal3 stubs, Metal4 tracks).
# - Clocks: c0 and c180 rise from the bottom edge in the centre gap on Metal4 between grounded (vss) Metal4
#   tracks, and enter each latch at its clock line under the latch's own vss shield line; they stay a
#   latch width away from the summer outputs. A vss track also separates the two latches' output columns.
# - Supplies: Metal5 straps over each cell's Metal3 vdd and vss straps; Metal4 risers join the latches'
#   straps to the summers'. vbn, inp and inn cross the block on Metal5 (both summers' outer-edge pins).
# - Ports: tap data, inp/inn/vbn and supplies on the outer edges, tail nets and clocks on the bottom edge,
#   summer outputs, threshold ends and latch outputs on the top edge (Metal4 columns).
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

# --- gaps 1 and 2: summer outputs to latch inputs, tap-1 pins, threshold ends -------------------
# columns, from the summer's edge: (tap-1 p | thp) (tap-1 n | thn) (summer outp) (summer outn)
set yP [lindex [lpin e outp] 1]
set yN [lindex [lpin e outn] 1]
set d [expr {max(0.7, ($yN - $yP + 0.6) / 2.0 + 0.05)}]   ;# the cross connections' step
foreach side {e o} {
    set sgn [expr {$side eq "e" ? 1 : -1}]
    set xs [mx $side $Ws]
    set cols {}
    foreach k {0 1 2 3} { lappend cols [tl::s [expr {$xs + $sgn * (0.75 + 0.9 * $k)}]] }
    lassign $cols c1 c2 c3 c4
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
foreach net {inp inn vbn} {
    lassign [spin e $net] xa y
    set xb [mx o $xa]
    v345 [expr {$xa + 0.35}] $y
    v345 [expr {$xb - 0.35}] $y
    tl::hw m5 $y [expr {$xa + 0.35}] [expr {$xb - 0.35}] 0.3
    label_on $net m3 0 [expr {$y - 0.15}] 0.4 [expr {$y + 0.15}]
}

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
set yvdd_s [lindex [sp vdd] 1]
set yvss_l [expr {$Y0 + [lindex [dict get $L vss] 1]}]
set yvdd_l [expr {$Y0 + [lindex [dict get $L vdd] 1]}]
tl::hw m5 $yvss_s 0 $Wb 0.8
tl::hw m5 $yvdd_s 0 $Wb 0.8
foreach side {e o} {
    set x1 [mx $side $xl]
    set x2 [mx $side [expr {$xl + $Wl}]]
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    tl::hw m5 $yvss_l $xa $xb 0.6
    tl::hw m5 $yvdd_l $xa $xb 0.6
    set xst {}
    for {set x [expr {$xa + 0.6}]} {$x <= $xb - 0.6} {set x [expr {$x + 2.5}]} {
        lappend xst [tl::s $x]
        tl::stack [tl::s $x] $yvss_l 3 5
        tl::stack [tl::s $x] $yvdd_l 3 5
    }
    # risers (on three of the stacks): the latch's vss strap down to the summers' vss strap, its vdd
    # strap up to theirs
    foreach x [list [lindex $xst 0] [lindex $xst [expr {[llength $xst] / 2}]] [lindex $xst end]] {
        tl::vw m4 $x $yvss_s $yvss_l 0.4
        tl::via 4 $x $yvss_s; tl::via 4 $x $yvss_l
        tl::vw m4 $x $yvdd_l $yvdd_s 0.4
        tl::via 4 $x $yvdd_l; tl::via 4 $x $yvdd_s
    }
}
foreach {x1 x2} [list 0.6 [expr {$Ws - 0.6}] [expr {$Wb - $Ws + 0.6}] [expr {$Wb - 0.6}]] {
    for {set x $x1} {$x <= $x2} {set x [expr {$x + 2.5}]} {
        tl::stack [tl::s $x] $yvss_s 3 5
        tl::stack [tl::s $x] $yvdd_s 3 5
    }
}
label_on vss m5 0 [expr {$yvss_s - 0.3}] 0.3 [expr {$yvss_s + 0.3}]
label_on vdd m5 0 [expr {$yvdd_s - 0.3}] 0.3 [expr {$yvdd_s + 0.3}]

# --- write --------------------------------------------------------------------------------------
puts [format "block_um = %.2f x %.2f (area %.0f um2)" $Wb $Hb [expr {$Wb * $Hb}]]
select top cell
save rx_tap1
writeall force
gds write rx_tap1.gds
quit -noprompt
