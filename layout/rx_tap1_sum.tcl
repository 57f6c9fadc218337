# rx_tap1_sum.tcl: the summer cell tap1_sum (every device of rx_sum, cells/rx_sum.sch, with its wiring
# and pins), drawn by the proc tap1_sum::draw in Magic on IHP SG13G2 with the kit's device generators
# (sg13g2::sg13_lv_nmos; sg13g2::rppd with bar 0). Sourced by layout/rx_tap1.tcl, which places two copies
# (one mirrored) and wires to the pins listed below.
#
# Usage (Magic in batch with the kit's magicrc):
#   source layout/rx_tap1_sum.tcl
#   set info [tap1_sum::draw]      ;# draws cell tap1_sum (again from empty if it exists); the same dict
#                                  ;# is left in ::tap1_sum_info
#   dict get $info bbox            ;# {0 0 23.2 45.7}: um, origin at the cell's lower-left corner
#   dict get $info pins            ;# NAME -> {layer x y edge}: where the pin meets the cell's edge
#                                  ;# (edge "inner" for inp and inn: the pin's centre)
#
# Floorplan, bottom to top (y from the bottom edge; x from the cell's vertical axis, which the two
# halves mirror about: outp's devices and wires on the left, outn's on the right):
#   y 0-1.2    vss strap (Metal3, with Metal1 over a substrate-tie row), full width: the tails'
#              sources drop straight onto it.
#   y 2.8, 6.2 tails, common centroid in two rows: XMTP XMTN below XMTN XMTP (the two units of m = 2 of
#              each, w 2 per finger, l 0.5, nf 8), so that gradients in x and y shift both alike; their
#              gates on Metal1 vbn rails along each row's top, joined on the axis.
#              A dummy (one finger, w 2 l 0.5) at each end of both rows.
#   y 10.7     input pair, common centroid in one row: XMI1 XMI2 | XMI2 XMI1 (each device two units of
#              two fingers, A B B A), a dummy unit at each end (-+5.5). RDG, the degeneration resistor
#              between the two tails, stands left of it (x -8.3).
#   y 17.7     tap-3 row; y 22.5 tap-2 row; y 27.8 tap-1 row, the one nearest the outputs and the loads,
#              because tap 1 closes the loop that must settle within a bit: its drains have the shortest
#              way to the outputs, and its gates the shortest to the right edge, where the latch cell
#              and the other summer's cross connection meet them. Taps 2 and 3 are A1 B2 | B1 A2
#              (XMkA1 XMkB2 | XMkB1 XMkA2): the left half drains into outp, the right half, its mirror
#              image, into outn; pair a (which subtracts for sign 0) takes the outer places, pair b the
#              inner ones, so that both pairs of a tap are symmetric about the axis. Tap 1 is
#              A1 B2 | A2 B1: both halves have t1p's unit outside and t1n's inside, so that the two
#              halves' wiring, mirror images, meets t1p and t1n the same way (in A1 B2 | B1 A2 outn's
#              trunk ran beside A2's t1n stub, which coupled outn to t1n 0.13 fF more than to t1p);
#              pairs a and b then lie 4.4 um apart each. Every tap row has a dummy unit at each end
#              (-+5.5). The dummies are the rows' units with Metal1 only, every terminal on vss.
#   y 29.5-31  tap 1's tracks: t1p, its drain track, t1n.
#   y 31.6     vss shield (Metal3, onto the tie ring at the right edge) between t1n and the outputs.
#   y 32.5, 34.3 the output tracks, 1.8 um above t1n and 1.8 um apart: a coupling between an output and
#              a tap-1 input speeds the tap-1 step for one sign of the tap and slows it for the other, and
#              one between outp and outn counts twice for a differential step. Without the shield, outp
#              (1.8 um from t1n, 3.0 um from t1p) coupled to t1n 0.4 fF more than to t1p (Magic's
#              extraction of this cell alone, 2026-12-20: 1.109 against 0.702 fF; with the shield and
#              tap 1's order 0.698 and 0.707 fF, outn 0.840 and 0.833 fF; tap 1 as A1 B2 | B1 A2:
#              outn 0.802 and 0.934 fF).
#   y 35.5-43  loads next to the vdd strap: RSP RLP | RLN RSN (RL from vdd to the output, beside the
#              axis; RS from the output to thp/thn, outside); a dummy RS beyond each RS (-+8.1), both
#              heads on its guard ring (vss).
#   y 44.5-45.7 vdd strap (Metal3), full width.
#   A substrate-tie ring (p+ in the substrate, Metal1, vss) runs around the cell, joined to the vss strap;
#   each resistor also has its generator guard ring.
# Wiring: Metal1 inside the devices (gate bars, vbn rails, the dummies' covers and ties); Metal2
#   vertical (the devices' stripes, the outp and outn trunks at x = -5 and +5, tail0/sn links on the
#   axis, the tap tail nets' drops at the sides); Metal3 horizontal (a track for each net of a row:
#   sources below it, drain and gates above; the vss shield).
#   No Metal4 or Metal5: the level above may route over the whole cell on those.
#   outp and outn have equal output tracks (both from x = -5 to the right edge), as have thp and thn.
# Pins (labelled with their port names and made ports in tap1_sum; um from the lower-left corner):
#   left edge, Metal3:   vbn 4.09, t3p 19.5, t3n 20.1, t2p 24.3, t2n 24.9
#   inside, Metal3:      inp 14.7, inn 15.3 at x = 6.55, the left ends of their tracks (the level above
#                        brings them on Metal4/5; from the left edge the two tracks coupled 2.19 fF)
#   right edge, Metal3:  t1p 29.5, t1n 30.7, outp 32.5, outn 34.3, thp 43.1, thn 43.7 (at x = 23.2)
#   bottom edge, Metal2: t3a 1.2, t2a 1.8, t1a 2.4, tail0 11.35, t1b 20.8, t2b 21.4, t3b 22.0
#   vdd: Metal3 strap along the top edge; vss: Metal3 strap along the bottom edge.
# Devices: the schematic's ng is drawn as nf fingers; Magic's generator takes w per finger (w = 12u
#   ng = 4 is two units of w 3 nf 2; m = 2 is two units). Drains sit on the inner contacts of each unit;
#   in the two-finger units the sources' Via1 and Metal2 cover only the lower fifth of their contacts.
# EXTBlock (111/0), which Magic's GDS leaves out for rppd, is asked for through the cell property
#   MASKHINTS_EXTBLOCK over each resistor (tap1_sum::extblock).

namespace eval tap1_sum {
    variable cells [dict create]
    variable X0 0.0
}

# Round a coordinate to the 5 nm grid and give it in Magic's micron syntax.
proc tap1_sum::u {v} {
    return [format "%.3fum" [expr {round($v * 200.0) / 200.0}]]
}

# A coordinate rounded to the 5 nm grid, as a number.
proc tap1_sum::r {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

# Paint layer over a rectangle given relative to the axis (x) and the bottom edge (y).
proc tap1_sum::rect {layer x1 y1 x2 y2} {
    variable X0
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values [u [expr {$X0 + $x1}]] [u $y1] [u [expr {$X0 + $x2}]] [u $y2]
    paint $layer
}

# Horizontal wire (track) on layer at height y from x1 to x2, width w.
proc tap1_sum::hw {layer y x1 x2 {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

# Vertical wire on layer at x from y1 to y2, width w.
proc tap1_sum::vw {layer x y1 y2 {w 0.2}} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Via1 centred at (x, y): Metal1 below with its end caps along x, Metal2 above with its end caps along y
# (as the kit's sg13g2::via1_draw does for a horizontal Metal1 and a vertical Metal2).
proc tap1_sum::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Via2 centred at (x, y): Metal2 end caps along y, Metal3 end caps along x (sg13g2::via2_draw).
proc tap1_sum::via2 {x y} {
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
}

# A generator cell for a parameter set (one cell for each set, reused by every instance).
proc tap1_sum::gen {device args} {
    variable cells
    set key "$device $args"
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$device {*}$args]
    }
    return [dict get $cells $key]
}

# Place the generator cell g as instance name with its origin (the device's centre) at (x, y).
proc tap1_sum::place {g name x y {orient 0}} {
    variable X0
    box values 0 0 0 0
    getcell $g $orient child 0 0 parent [u [expr {$X0 + $x}]] [u $y]
    identify $name
}

# A substrate tie (p+ diffusion with contacts and Metal1) over a rectangle.
proc tap1_sum::ptap {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect psubdiffcont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

# A pin: metal rectangle at the cell's edge, labelled with the port name and made a port.
proc tap1_sum::pin {name layer x1 y1 x2 y2} {
    variable X0
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
}

# Magic's cifoutput leaves the EXTBlock layer (111/0) of rppd out of the GDS unless the cell holding the
# resistors asks for it through the property MASKHINTS_EXTBLOCK (boxes in internal units of 5 nm, as
# separate numbers). The box of an upright rppd at (xc, yc) with width w and length l: its poly
# (w by l + 0.86, heads included) grown by 0.18 um on every side.
proc tap1_sum::extblock {xc yc w l} {
    variable X0
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.43 + 0.18}]
    set out {}
    foreach v [list [expr {$X0 + $xc - $hx}] [expr {$yc - $hy}] [expr {$X0 + $xc + $hx}] [expr {$yc + $hy}]] {
        lappend out [expr {round($v * 200.0)}]
    }
    return $out
}

# Two-finger nMOS unit at (xc, yc) with half width h (= w/2 per finger): drain on the middle contact,
# sources on the outer contacts. Drain stripe up to track yd, source stripes down to track ys, gate
# brought out by a Metal1 extension of the top gate bar to a via at side gs (-1 left, +1 right) and a
# Metal2 stub up to track yg.
proc tap1_sum::mos2 {name g xc yc h yd ys yg gs} {
    place $g $name $xc $yc
    # drain
    vw m2 $xc [expr {$yc + $h - 0.03}] [expr {$yd + 0.15}]
    via2 $xc $yd
    # sources
    foreach dx {-0.51 0.51} {
        set x [expr {$xc + $dx}]
        # (up into the generator's Metal2 over the lower fifth of the contact, which begins h - 0.13
        # below the centre)
        vw m2 $x [expr {$ys - 0.15}] [expr {$yc - $h + 0.33}]
        via2 $x $ys
    }
    # gate
    set yb [expr {$yc + $h + 0.22}]
    set xv [expr {$xc + $gs * 0.95}]
    rect m1 [expr {$xc + $gs * 0.51}] [expr {$yb - 0.08}] [expr {$xc + $gs * 1.1}] [expr {$yb + 0.08}]
    via1 $xv $yb
    vw m2 $xv $yb [expr {$yg + 0.15}]
    via2 $xv $yg
    return $xv
}

# A dummy device: generator cell g (Metal1 only) as instance name at (xc, yc), half size hx by hy (its
# box), all of it covered by Metal1 so that gate, source and drain are one net, and a Metal1 bar at yc
# from its outer side to x = xt (the substrate-tie ring or a guard ring): every terminal on vss.
proc tap1_sum::dummy {g name xc yc hx hy xt} {
    place $g $name $xc $yc
    rect m1 [expr {$xc - $hx}] [expr {$yc - $hy}] [expr {$xc + $hx}] [expr {$yc + $hy}]
    set xo [expr {$xt < $xc ? $xc - $hx : $xc + $hx}]
    rect m1 $xo [expr {$yc - 0.2}] $xt [expr {$yc + 0.2}]
}

# Draw the cell tap1_sum; return (and set in ::tap1_sum_info) a dict with the bounding box and the pins.
proc tap1_sum::draw {} {
    variable X0

    # half width of the cell (um); x is measured from the axis, y from the bottom edge
    set HW 11.6
    set X0 $HW
    set W [expr {2 * $HW}]

    set gT  [gen sg13_lv_nmos w 2 l 0.5 nf 8 conn_gates 1 viagate 0 doports 0]
    # two-finger units: the generator's "drain" contacts are the outer ones, which carry the sources
    # here; their Via1 and Metal2 cover only the lower fifth of the contact (viadrn +20), so that the
    # Metal2 drain stripe (full height, on the middle contact) runs beside Metal1 alone, which lowers the
    # drain-source coupling of each unit
    set gI  [gen sg13_lv_nmos w 3 l 0.13 nf 2 conn_gates 1 viagate 0 doports 0 viadrn +20]
    set gK1 [gen sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 viagate 0 doports 0 viadrn +20]
    set gK  [gen sg13_lv_nmos w 1 l 0.13 nf 2 conn_gates 1 viagate 0 doports 0 viadrn +20]
    # dummies at the ends of the matched rows: the row's unit (same w, l) with Metal1 only (no Via1 on
    # its contacts), all of its terminals tied to vss (the tail rows' dummies one finger: see below)
    set dT  [gen sg13_lv_nmos w 2 l 0.5 nf 1 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set dI  [gen sg13_lv_nmos w 3 l 0.13 nf 2 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set dK1 [gen sg13_lv_nmos w 2 l 0.13 nf 2 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set dK  [gen sg13_lv_nmos w 1 l 0.13 nf 2 conn_gates 1 viagate 0 viasrc 0 viadrn 0 doports 0]
    set gRL [gen rppd w 1 l 2.86 bar 0 doports 0]
    set gRS [gen rppd w 0.5 l 4.94 bar 0 doports 0]
    set gRD [gen rppd w 1 l 1.89 bar 0 doports 0]
    # EXTBlock boxes over the resistors (see tap1_sum::extblock)
    set hints {}

    if {[cellname list exists tap1_sum] ne "0"} {
        # already drawn in this Magic process: start again from an empty cell
        load tap1_sum -silent
        box values -1000um -1000um 1000um 1000um
        select area
        delete
    } else {
        cellname create tap1_sum
    }
    load tap1_sum -silent
    box values 0 0 0 0

    # ---- heights (um); a row's tracks: sources below it, drain and gates above it, 0.6 um apart ----
    set yA 2.8                  ;# lower tail row
    set yB 6.2                  ;# upper tail row
    set yTA 4.75                ;# lower tail row's drains: tail0 left of the axis, sn right of it
    set yT0 8.2; set ySn 8.8    ;# tracks tail0 and sn (both tail rows' drains, the pair's sources)
    set yI 10.7                 ;# input pair
    # (outn's and outp's drain tracks 1.2 um apart, not side by side; inp's track next to outp's)
    set yDn 12.9; set yDp 14.1; set yGp 14.7; set yGn 15.3
    # tap rows: k, centre, half width, tracks a b (sources), d (drains), p n (gates)
    set taps {
        3 17.7 0.5 15.9 16.5 18.9 19.5 20.1
        2 22.5 0.5 20.7 21.3 23.7 24.3 24.9
        1 27.8 1.0 25.5 26.1 30.1 29.5 30.7
    }
    # Tap 1's drain track runs between its two gate tracks (t1p, drains, t1n), so that each output
    # couples equally to t1p and t1n there, and t1p and t1n lie 1.2 um apart. The output tracks run
    # 1.8 um above t1n and 1.8 um apart: a track coupling between an output and a tap-1 input speeds
    # the tap-1 step for one sign of the tap and slows it for the other, and one between outp and outn
    # counts twice for a differential step.
    set yOp 32.5; set yOn 34.3
    set yRb 35.5                ;# bottom of the loads' guard rings
    set yThp [expr {$yRb + 7.6}]; set yThn [expr {$yRb + 8.2}]
    set yTop [expr {$yRb + 10.2}]   ;# cell height
    set xTr 5.0                 ;# outp trunk at -xTr, outn trunk at +xTr
    set xU 4.47                 ;# tail units at -+xU
    set xVr 8.2                 ;# the vbn rails end at -+xVr (the tail units' gate bars end at -+8.14)
    set xVv -7.55               ;# vbn's Via1/Via2 on the lower rail, midway between two stripes
    # drops to the bottom edge: a nets on the left, b nets on the right
    set xDrop [dict create 1 9.2 2 9.8 3 10.4]

    # ---- substrate-tie ring and vss strap ----
    set yRing [expr {$yTop - 1.5}]
    ptap [expr {-$HW + 0.2}] 0.2 [expr {$HW - 0.2}] 1.0
    ptap [expr {-$HW + 0.2}] 0.2 [expr {-$HW + 0.8}] [expr {$yRing + 0.6}]
    ptap [expr {$HW - 0.8}] 0.2 [expr {$HW - 0.2}] [expr {$yRing + 0.6}]
    ptap [expr {-$HW + 0.2}] $yRing [expr {$HW - 0.2}] [expr {$yRing + 0.6}]
    rect m3 -$HW 0 $HW 1.2

    # ---- tails, common centroid in two rows: XMTP XMTN over XMTN XMTP; w 2 (per finger) l 0.5 nf 8 ----
    foreach {name xc yc net} [list \
            XMTP_1 -$xU $yA tail0  XMTN_1 $xU $yA sn \
            XMTN_2 -$xU $yB sn     XMTP_2 $xU $yB tail0] {
        place $gT $name $xc $yc
        for {set i 0} {$i <= 8} {incr i} {
            set x [expr {$xc + ($i - 4) * 0.88}]
            if {$i % 2 == 0} {
                # sources: straight down to the vss strap (the upper row's through the lower row's)
                vw m2 $x 0.455 [expr {$yc - 0.97}]
                if {$yc == $yA} {
                    via1 $x 0.6
                    via2 $x 0.6
                }
            } elseif {$yc == $yA} {
                vw m2 $x [expr {$yc + 0.97}] [expr {$yTA + 0.15}]
                via2 $x $yTA
            } else {
                set yk [expr {$net eq "sn" ? $ySn : $yT0}]
                vw m2 $x [expr {$yc + 0.97}] [expr {$yk + 0.15}]
                via2 $x $yk
            }
        }
    }
    # vbn: Metal1 rails over both rows' top gate bars, joined at both sides; the pin on the left
    # (joined on the axis, between the two units of each row, so that the rows' ends are free for
    # the dummies)
    foreach yc [list $yA $yB] {
        rect m1 -$xVr [expr {$yc + 1.14}] $xVr [expr {$yc + 1.44}]
    }
    set yRail [expr {$yA + 1.29}]
    rect m1 -0.15 [expr {$yA + 1.14}] 0.15 [expr {$yB + 1.44}]
    via1 $xVv $yRail
    via2 $xVv $yRail
    rect m2 [expr {$xVv - 0.1}] [expr {$yRail - 0.4}] [expr {$xVv + 0.1}] [expr {$yRail + 0.4}]
    hw m3 $yRail -$HW [expr {$xVv + 0.145}]
    # tail tracks: the lower row's (split at the axis), and the shared ones
    hw m3 $yTA -7.26 -0.155
    hw m3 $yTA 0.155 7.26
    hw m3 $yT0 -8.35 7.26
    hw m3 $ySn -8.45 1.86
    # tail0 from the bottom edge (its pin) up to both tail0 tracks, sn between the sn tracks, at the axis
    vw m2 -0.25 0 [expr {$yT0 + 0.15}]
    via2 -0.25 $yTA
    via2 -0.25 $yT0
    vw m2 0.25 [expr {$yTA - 0.15}] [expr {$ySn + 0.15}]
    via2 0.25 $yTA
    via2 0.25 $ySn

    # ---- input pair: XMI1 XMI2 | XMI2 XMI1, w 3 l 0.13 nf 2 per unit ----
    set h 1.5
    # (units at -+1.2 and -+3.5, so that their source stripes clear the upper tail row's drain stripes)
    mos2 XMI1_1 $gI -3.5 $yI $h $yDn $yT0 $yGp -1
    mos2 XMI2_1 $gI -1.2 $yI $h $yDp $ySn $yGn -1
    mos2 XMI2_2 $gI 1.2 $yI $h $yDp $ySn $yGn 1
    mos2 XMI1_2 $gI 3.5 $yI $h $yDn $yT0 $yGp 1
    hw m3 $yDn -3.65 [expr {$xTr + 0.15}]
    hw m3 $yDp [expr {-$xTr - 0.15}] 1.35
    # inp and inn from their pins at x = xG (the level above's vias land there) to the gates: no
    # longer from the left edge, where the two tracks ran 0.3 um apart for another 6.3 um
    set xG -5.05
    hw m3 $yGp [expr {$xG - 0.2}] 4.6
    hw m3 $yGn [expr {$xG - 0.2}] 2.3

    # ---- RDG (tail0 to sn), upright, left of the input pair ----
    # (at -8.3, clear of the row's dummy at -5.5; its box reaches -+1.52 about its centre)
    set xR -8.3
    place $gRD XRDG $xR $yI
    lappend hints [extblock $xR $yI 1 1.89]
    # lower pad (sn) straight down; upper pad (tail0) over a Metal3 jog to a drop at xRd, between the
    # upper tail row's drain stripes at -7.11 and -5.35 (which end at 8.95; the tap tail nets' drops
    # pass at -9.2 and beyond)
    set xRd -6.67
    set yl [expr {$yI - 1.185}]
    set yu [expr {$yI + 1.185}]
    vw m2 $xR [expr {$ySn - 0.15}] $yl
    via2 $xR $ySn
    via2 $xR $yu
    hw m3 $yu [expr {$xR - 0.145}] [expr {$xRd + 0.145}] 0.2
    via2 $xRd $yu
    vw m2 $xRd [expr {$yT0 - 0.15}] $yu
    via2 $xRd $yT0

    # ---- tap rows: A1 B2 | B1 A2 (taps 2 and 3), A1 B2 | A2 B1 (tap 1) ----
    # Tap 1: both halves carry t1p on the outer unit and t1n on the inner one (whose gate stub, the
    # longer, crosses the drain track), so that outp's and outn's wiring meet t1p and t1n alike; in
    # A1 B2 | B1 A2 outn met t1n on both (its trunk beside A2's stub as well), 0.13 fF more than t1p.
    # A linear gradient then gives pairs a and b the same error (4.4 um of separation each, against
    # 6.6 and 2.2 um).
    foreach {k yc h ya yb yd yp yn} $taps {
        set g [expr {$k == 1 ? $gK1 : $gK}]
        set xB1 [expr {$k == 1 ? 3.3 : 1.1}]
        set xA2 [expr {$k == 1 ? 1.1 : 3.3}]
        mos2 XM${k}A1 $g -3.3 $yc $h $yd $ya $yp -1
        mos2 XM${k}B2 $g -1.1 $yc $h $yd $yb $yn -1
        mos2 XM${k}B1 $g $xB1 $yc $h $yd $yb $yp 1
        mos2 XM${k}A2 $g $xA2 $yc $h $yd $ya $yn 1
        # drains: left half outp, right half outn
        hw m3 $yd [expr {-$xTr - 0.15}] -0.95
        hw m3 $yd 0.95 [expr {$xTr + 0.15}]
        via2 -$xTr $yd
        via2 $xTr $yd
        # sources, down to the bottom edge at the sides
        set xd [dict get $xDrop $k]
        hw m3 $ya [expr {-$xd - 0.15}] 3.96
        hw m3 $yb -1.76 [expr {$xd + 0.15}]
        vw m2 -$xd 0 [expr {$ya + 0.15}]
        via2 -$xd $ya
        vw m2 $xd 0 [expr {$yb + 0.15}]
        via2 $xd $yb
        # gates: taps 2 and 3 to the left edge; tap 1 to the right edge, both tracks from x = -4.4
        if {$k == 1} {
            hw m3 $yp -4.4 $HW
            hw m3 $yn -4.4 $HW
        } else {
            hw m3 $yp -$HW 2.2
            hw m3 $yn -$HW 4.4
        }
    }

    # ---- dummies at both ends of every matched row (tails, input pair, taps) ----
    # Each row's end units get a neighbour like the inner ones: the row's own unit (a single finger of
    # w 2 l 0.5 for the tails, whose ends leave 1.2 um to the drops), 0.3 um (tails) or 0.68 um (the
    # other rows, clear of the end units' gate vias) beyond the row's last diffusion, with every
    # terminal on vss: Metal1 bars to the substrate-tie ring (to RDG's guard ring left of the input
    # row). LVS drops them as shorted devices; in the extracted netlist they are off devices on vss.
    set xTd 9.03                ;# tail dummies (box 8.44 to 9.62)
    set xRing [expr {$HW - 0.8}]
    foreach yc [list $yA $yB] k {1 2} {
        dummy $dT XDT${k}L -$xTd $yc 0.59 1.37 -$xRing
        dummy $dT XDT${k}R $xTd $yc 0.59 1.37 $xRing
    }
    dummy $dI XDIL -5.5 $yI 0.66 1.87 [expr {$xR + 1.05}]
    dummy $dI XDIR 5.5 $yI 0.66 1.87 $xRing
    foreach {k yc h ya yb yd yp yn} $taps {
        set g [expr {$k == 1 ? $dK1 : $dK}]
        set hy [expr {$k == 1 ? 1.37 : 0.87}]
        dummy $g XD${k}L -5.5 $yc 0.66 $hy -$xRing
        dummy $g XD${k}R 5.5 $yc 0.66 $hy $xRing
    }

    # ---- vss shield between tap 1's tracks and the output tracks ----
    # (Metal3 at 31.6, 0.75 um from t1n and from outp, the output tracks' whole length; Via2 and Via1
    # onto the substrate-tie ring at the right edge). Without it outp lay 1.8 um from t1n and 3.0 um
    # from t1p, which coupled it to t1n about 0.4 fF more than to t1p.
    set ySh 31.6
    set xShv [expr {$HW - 0.5}]
    hw m3 $ySh [expr {-$xTr - 0.3}] [expr {$xShv + 0.145}]
    via2 $xShv $ySh
    via1 $xShv $ySh
    rect m2 [expr {$xShv - 0.1}] [expr {$ySh - 0.4}] [expr {$xShv + 0.1}] [expr {$ySh + 0.4}]

    # ---- outp and outn trunks, and the output tracks (both from x = -xTr to the right edge) ----
    vw m2 -$xTr [expr {$yDp - 0.15}] [expr {$yOp + 0.15}] 0.3
    via2 -$xTr $yDp
    via2 -$xTr $yOp
    vw m2 $xTr [expr {$yDn - 0.15}] [expr {$yOn + 0.15}] 0.3
    via2 $xTr $yDn
    via2 $xTr $yOn
    hw m3 $yOp [expr {-$xTr - 0.15}] $HW
    hw m3 $yOn [expr {-$xTr - 0.15}] $HW

    # ---- loads: RSP RLP | RLN RSN ----
    set yRL [expr {$yRb + 2.57}]
    set yRS [expr {$yRb + 3.61}]
    set xRL 1.5
    set xRS 4.8
    set yVdd [expr {$yTop - 0.6}]
    foreach {name g xc yc half net top} [list \
            XRLP $gRL -$xRL $yRL 1.67 outp vdd \
            XRSP $gRS -$xRS $yRS 2.71 outp thp \
            XRLN $gRL $xRL $yRL 1.67 outn vdd \
            XRSN $gRS $xRS $yRS 2.71 outn thn] {
        place $g $name $xc $yc
        if {$g eq $gRL} {
            lappend hints [extblock $xc $yc 1 2.86]
        } else {
            lappend hints [extblock $xc $yc 0.5 4.94]
        }
        set yo [expr {$net eq "outp" ? $yOp : $yOn}]
        vw m2 $xc [expr {$yo - 0.15}] [expr {$yc - $half}]
        via2 $xc $yo
        set yt [dict get [dict create vdd $yVdd thp $yThp thn $yThn] $top]
        vw m2 $xc [expr {$yc + $half}] [expr {$yt + 0.15}]
        via2 $xc $yt
    }
    # dummy loads beyond RSP and RSN (the row's pitch of 3.3 um): the RS resistor with both heads tied
    # to its guard ring (vss) on Metal1, so that the row's end resistors have a neighbour like the
    # inner ones
    foreach {name sgn} {XRDL -1 XRDR 1} {
        set xc [expr {$sgn * ($xRS + 3.3)}]
        place $gRS $name $xc $yRS
        lappend hints [extblock $xc $yRS 0.5 4.94]
        foreach dy {-2.71 2.71} {
            rect m1 $xc [expr {$yRS + $dy - 0.14}] [expr {$xc + $sgn * 0.89}] [expr {$yRS + $dy + 0.14}]
            # (the head's Metal2 pad alone is below Metal2's minimum area)
            set yp [expr {$yRS + $dy}]
            rect m2 [expr {$xc - 0.18}] [expr {$yp - 0.25}] [expr {$xc + 0.18}] [expr {$yp + 0.25}]
        }
    }
    hw m3 $yThp [expr {-$xRS - 0.15}] $HW
    hw m3 $yThn [expr {-$xRS - 0.15}] $HW
    # vdd strap
    rect m3 -$HW [expr {$yTop - 1.2}] $HW $yTop

    # ---- pins ----
    set pins [dict create]
    set left [list vbn $yRail]
    set right [list outp $yOp outn $yOn thp $yThp thn $yThn]
    foreach {k yc h ya yb yd yp yn} $taps {
        if {$k == 1} {
            lappend right t1p $yp t1n $yn
        } else {
            lappend left t${k}p $yp t${k}n $yn
        }
    }
    foreach {name y} $left {
        pin $name m3 -$HW [expr {$y - 0.15}] [expr {-$HW + 0.4}] [expr {$y + 0.15}]
        dict set pins $name [list metal3 0.0 [r $y] left]
    }
    foreach {name y} $right {
        pin $name m3 [expr {$HW - 0.4}] [expr {$y - 0.15}] $HW [expr {$y + 0.15}]
        dict set pins $name [list metal3 [r $W] [r $y] right]
    }
    foreach {name y} [list inp $yGp inn $yGn] {
        pin $name m3 [expr {$xG - 0.2}] [expr {$y - 0.15}] [expr {$xG + 0.2}] [expr {$y + 0.15}]
        dict set pins $name [list metal3 [r [expr {$X0 + $xG}]] [r $y] inner]
    }
    set bottom [list tail0 -0.25]
    foreach k {1 2 3} {
        lappend bottom t${k}a [expr {-[dict get $xDrop $k]}] t${k}b [dict get $xDrop $k]
    }
    foreach {name x} $bottom {
        pin $name m2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.4
        dict set pins $name [list metal2 [r [expr {$X0 + $x}]] 0.0 bottom]
    }
    pin vdd m3 -$HW [expr {$yTop - 1.2}] $HW $yTop
    dict set pins vdd [list metal3 [r $X0] [r $yVdd] top]
    pin vss m3 -$HW 0 $HW 1.2
    dict set pins vss [list metal3 [r $X0] 0.6 bottom]

    set oldunits [units]
    units internal
    property MASKHINTS_EXTBLOCK {*}[join $hints]
    units {*}$oldunits
    select top cell
    set ::tap1_sum_info [dict create bbox [list 0 0 [r $W] [r $yTop]] pins $pins]
    return $::tap1_sum_info
}
