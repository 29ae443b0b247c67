# error_amp: NMOS rows in a substrate ring, a PMOS row in an n-well ring, Cc beside M8

drc off
snap internal
set top error_amp

# device cells, one for each size
proc device {cell gen params} {
    load $cell -silent
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
}

# Metal1 only on every terminal, one gate contact on the side away from the rail
set bare {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
foreach {w l} {2 1 16 8 64 8 40 1 10 3 4 2} {
    device error_amp_n${w}_$l sg13_hv_nmos [dict merge $bare [list w $w l $l botc 0]]
}
foreach {w l} {40 2 50 4 20 4 40 4 4 1 10 4 4 0.4} {
    device error_amp_p${w}_[string map {. p} $l] sg13_hv_pmos [dict merge $bare [list w $w l $l topc 0]]
}
device error_amp_cc cap_cmim {w 56 l 56}

load $top -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.15
    square metal2 $x $y 0.15
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square metal2 $x $y 0.15
    square metal3 $x $y 0.3
    square via2 $x $y 0.1
}

proc gate_via {x y} {
    square metal1 $x $y 0.105
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
}

# Metal3 riser of every net that leaves its row, and the Metal2 track heights of the row being
# drawn (gate tracks are keyed g:NET). Each tap adds a via point to its net's track.
array set riser {BNC -1.5 X -2.7 PG -3.9 F1 -5.1 F2 -6.3 BPS -7.5 BPC -8.7 BPF -9.9 ADP -11.1 IBEA -12.3}
set left_edge -13.5

proc row_begin {heights rail_net rail_y} {
    global track span rail
    array unset track
    array unset span
    array set track $heights
    set rail [list $rail_net $rail_y]
}

proc tap {key x} {
    global track span
    via1 $x $track($key)
    lappend span($key) $x
}

# tracks from their first to their last via, on to the riser; the risers' via heights are kept
proc row_end {} {
    global track span riser reach
    foreach key [array names span] {
        set net [lindex [split $key :] end]
        set xs $span($key)
        if {[info exists riser($net)]} {
            lappend xs $riser($net)
            via2 $riser($net) $track($key)
            lappend reach($net) $track($key)
        }
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track($key) - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track($key) + 0.15}]
    }
}

# a stripe on the row's rail runs straight to it in Metal1, any other stripe takes a via
proc stripe {net x y_end} {
    global rail
    lassign $rail rail_net rail_y
    if {$net eq $rail_net} {
        rect metal1 [expr {$x - 0.13}] $y_end [expr {$x + 0.13}] $rail_y
    } else {
        tap $net $x
    }
}

# the gate contact joins its track directly when level with it, else through a Metal1 stub
proc gate {net x y} {
    global track span
    set key g:$net
    if {abs($track($key) - $y) < 0.01} {
        gate_via $x $y
        lappend span($key) $x
    } else {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track($key)
        tap $key $x
    }
}

# A dummy's gate is tied to both stripes by Metal1 across its contact end
proc tie_dummy {x y_edge l direction} {
    set hx [expr {$l / 2.0 + 0.34}]
    rect metal1 [expr {$x - $hx}] [expr {$y_edge - 0.4 * $direction}] [expr {$x + $hx}] \
        [expr {$y_edge + 0.325 * $direction}]
}

# One finger a cell, drain stripe on the left, at 0.6 um between diffusions. NMOS channels start at
# y0 and grow up, PMOS channels hang from y0; a cell's origin sits 0.095 um off its channel centre.
proc row {type x y0 fingers} {
    set direction [expr {$type eq "n" ? 1 : -1}]
    foreach {w l drain source gate_net} $fingers {
        set x [expr {$x + $l / 2.0 + 0.34}]
        set yc [expr {$y0 + $direction * $w / 2.0}]
        box $x [expr {$yc + 0.095 * $direction}] $x [expr {$yc + 0.095 * $direction}]
        getcell error_amp_${type}${w}_[string map {. p} $l] child 0 0 parent $x [expr {$yc + 0.095 * $direction}]
        set sd [expr {$l / 2.0 + 0.19}]
        set far [expr {$y0 + $direction * ($w + 0.22)}]
        set near [expr {$y0 + $direction * 0.1}]
        if {$gate_net eq "dummy"} {
            tie_dummy $x [expr {$y0 + $direction * $w}] $l $direction
            stripe $drain [expr {$x - $sd}] $near
            stripe $source [expr {$x + $sd}] $near
        } else {
            stripe $drain [expr {$x - $sd}] $near
            stripe $source [expr {$x + $sd}] $near
            gate $gate_net $x $far
        }
        set x [expr {$x + $l / 2.0 + 0.34 + 0.6}]
    }
    return [expr {$x - 0.6}]
}

# ---- row A: cascode bias pair, bottom mirror M9/M10 as A B B A, cascodes M7/M8 as A B B A
set yb 1.5
row_begin {BNB 1.9 BNC 2.9 X 4.0 PG 5.0 Y1 6.0 COMP 7.0 g:X 65.72 g:BNC 66.5} VSS 0.0
set x [row n 1.5 $yb {
    2 1 BNC BNB BNC
    16 8 BNB VSS BNC
    64 8 Y1 VSS X
    64 8 COMP VSS X
}]

# LU.b: no part of an NMOS more than 20 um from a substrate tie. The ring alone leaves the middle of
# the 64 um channels about 30 um away, so a tie column on VSS splits M9/M10 at their centre.
set x_tie [expr {$x + 1.0}]
rect hvpsd [expr {$x_tie - 0.15}] $yb [expr {$x_tie + 0.15}] [expr {$yb + 64.0}]
rect hvpsc [expr {$x_tie - 0.08}] [expr {$yb + 0.3}] [expr {$x_tie + 0.08}] [expr {$yb + 63.7}]
rect metal1 [expr {$x_tie - 0.13}] 0.0 [expr {$x_tie + 0.13}] [expr {$yb + 63.7}]

set x [row n [expr {$x_tie + 1.0}] $yb {
    64 8 COMP VSS X
    64 8 Y1 VSS X
    40 1 X Y1 BNC
    40 1 PG COMP BNC
    40 1 PG COMP BNC
    40 1 X Y1 BNC
}]
set x_row_a $x

# Cc lands on its track just outside the ring. COMP carries only M8, M10 and the top plates.
set cc_net COMP
set ring_right [expr {$x_row_a + 1.5}]
set x_land [expr {$ring_right + 1.5}]
lappend span($cc_net) $x_land
set y_land $track($cc_net)
row_end

# ---- row B: input pair D A B B A D, then the bias units of IBEA and ADP
set rail_b 68.0
set yb 69.5
row_begin {TAIL 69.85 IBEA 70.45 ADP 71.05 BPF 71.65 BPS 72.25 BPC 72.85 F1 76.0 F2 77.0
    g:IBEA 73.72 g:ADP 74.32 g:VFB 79.72 g:VH 80.32} VSS $rail_b
set x [row n 1.5 $yb {
    10 3 VSS VSS dummy
    10 3 F1 TAIL VFB
    10 3 F2 TAIL VH
    10 3 F2 TAIL VH
    10 3 F1 TAIL VFB
    10 3 VSS VSS dummy
}]
set x [row n [expr {$x + 0.6}] $yb {
    4 2 TAIL VSS IBEA
    4 2 BPS VSS IBEA
    4 2 BPF VSS IBEA
    4 2 IBEA VSS IBEA
    4 2 BPC VSS IBEA
    4 2 TAIL VSS IBEA
    4 2 TAIL VSS ADP
    4 2 BPS VSS ADP
    4 2 ADP VSS ADP
    4 2 BPC VSS ADP
    4 2 TAIL VSS ADP
}]
set ring_right [expr {max($ring_right, $x + 1.5)}]

# input ports run out to the left edge
foreach net {VFB VH} {
    lappend span(g:$net) $left_edge
}
row_end
rect metal1 0 [expr {$rail_b - 0.2}] $ring_right [expr {$rail_b + 0.2}]

# substrate ring on VSS
set ring_top 82.0
box 0 0 $ring_right $ring_top
sg13g2::guard_ring_draw hvpsc hvpsd

# ---- PMOS row: cascodes M5/M6, folding sources M3/M4 as A B B A, bias and sense devices
set well_bottom 85.0
set yt 138.5
set well_top 140.0
row_begin {SNS 138.0 BPB 137.4 BPC 136.8 BPF 136.2 ADP 135.6 BNC 135.0 BPS 134.4 F1 133.8
    F2 133.2 X 132.6 PG 132.0 g:BPS 88.28 g:BPC 87.68 g:BPF 87.08 g:PG 86.48} VIN $well_top
set x [row p 1.5 $yt {
    40 2 X F1 BPC
    40 2 PG F2 BPC
    50 4 F1 VIN BPS
    50 4 F2 VIN BPS
    50 4 F2 VIN BPS
    50 4 F1 VIN BPS
}]

# LU.a: no P+ more than 20 um from a well tie, so a tap column splits the row
set x_tie [expr {$x + 1.0}]
rect hvnsd [expr {$x_tie - 0.15}] [expr {$yt - 50.0}] [expr {$x_tie + 0.15}] $yt
rect hvnsc [expr {$x_tie - 0.08}] [expr {$yt - 49.7}] [expr {$x_tie + 0.08}] [expr {$yt - 0.3}]
rect metal1 [expr {$x_tie - 0.13}] [expr {$yt - 49.7}] [expr {$x_tie + 0.13}] $well_top

set x [row p [expr {$x_tie + 1.0}] $yt {
    20 4 BPS VIN BPS
    20 4 BNC VIN BPS
    40 4 BPB VIN BPC
    4 1 BPC BPB BPC
    40 4 ADP SNS BPF
    10 4 BPF VIN BPF
    4 0.4 SNS VIN PG
}]
row_end
set well_right [expr {$x + 1.5}]

# n-well and its ring on VIN
box 0 $well_bottom $well_right $well_top
sg13g2::hvnwell_draw

# one thick-oxide block over both rings, as the rings alone leave a sliver between them
box -0.45 -0.45 [expr {max($ring_right, $well_right) + 0.45}] [expr {$well_top + 0.45}]
units internal
property MASKHINTS_THKOX [box values]
units microns

# risers; PG and IBEA run down to their pins
foreach net [array names reach] {
    set ys $reach($net)
    if {$net in {PG IBEA}} {
        lappend ys -2.0
    }
    rect metal3 [expr {$riser($net) - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$riser($net) + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---- Cc: two units stacked beside M8, top plates on COMP through TopMetal1, bottom plates on VOUT
set xc [expr {$ring_right + 3.0 + 28.6}]
set yc1 30.5
set yc2 [expr {$yc1 + 57.2 + 3.0}]
foreach yc [list $yc1 $yc2] {
    box $xc $yc $xc $yc
    getcell error_amp_cc child 0 0 parent $xc $yc
}
via2 $x_land $y_land
square metal3 $x_land $y_land 0.5
square via3 $x_land $y_land 0.2
square metal4 $x_land $y_land 0.5
square via4 $x_land $y_land 0.2
square metal5 $x_land $y_land 1.0
square via5 $x_land $y_land 0.5
square metal6 $x_land $y_land 1.0
rect metal6 $x_land [expr {$y_land - 1.0}] [expr {$xc - 27.0}] [expr {$y_land + 1.0}]
rect metal6 [expr {$xc - 5.0}] [expr {$yc1 + 27.0}] [expr {$xc + 5.0}] [expr {$yc2 - 27.0}]
rect metal5 [expr {$xc - 28.6}] [expr {$yc1 + 28.0}] [expr {$xc + 28.6}] [expr {$yc2 - 28.0}]
rect metal5 [expr {$xc + 28.6}] [expr {$yc1 - 1.0}] [expr {$xc + 30.6}] [expr {$yc1 + 1.0}]

# ports
proc pin {name layer x1 y1 x2 y2 n} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}
pin VIN metal1 10.0 [expr {$well_top - 0.08}] 11.0 [expr {$well_top + 0.08}] 1
pin VSS metal1 10.0 -0.08 11.0 0.08 2
pin VOUT metal5 [expr {$xc + 29.6}] [expr {$yc1 - 1.0}] [expr {$xc + 30.6}] [expr {$yc1 + 1.0}] 3
pin VFB metal2 $left_edge 79.57 [expr {$left_edge + 0.6}] 79.87 4
pin VH metal2 $left_edge 80.17 [expr {$left_edge + 0.6}] 80.47 5
pin PG metal3 [expr {$riser(PG) - 0.3}] -2.3 [expr {$riser(PG) + 0.3}] -1.7 6
pin IBEA metal3 [expr {$riser(IBEA) - 0.3}] -2.3 [expr {$riser(IBEA) + 0.3}] -1.7 7

select top cell
gds write $top.gds
quit -noprompt
