# ea_quiet: NMOS rows in a substrate ring, PMOS row and resistors in an n-well ring, CVG beside

drc off
snap internal
set top ea_quiet
file delete -force $top.mag

proc device {cell gen params} {
    load $cell -silent
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
}

# Metal1 only on every terminal, one gate contact on the side away from the rail
set bare {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
foreach {w l} {2 4 10 4 2 8 2 0.5 1 0.5} {
    device ea_quiet_n${w}_[string map {. p} $l] sg13_hv_nmos [dict merge $bare [list w $w l $l botc 0]]
}
foreach {w l} {4 4 4 2} {
    device ea_quiet_p${w}_$l sg13_hv_pmos [dict merge $bare [list w $w l $l topc 0]]
}

# A 100 um unit is over the 5,625 um2 that one MIM device may have (MIM.g), so each of CVG's six
# units is drawn as two 100 x 50 um plates. The generator joins the two plates of a column.
device ea_quiet_cvg cap_cmim {w 100 l 50 nx 6 ny 2}

load $top -silent
set rppd_fold [magic::gencell_makecell sg13g2::rppd w 0.5 l 25 nx 122 guard 0 bar 0]
set rppd_rc [magic::gencell_makecell sg13g2::rppd w 0.5 l 25 nx 28 guard 0 bar 0]
set rppd_mirror [magic::gencell_makecell sg13g2::rppd w 0.5 l 30 nx 48 guard 0 bar 0]
load $top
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

# Metal2 track heights of the row being drawn (gate tracks are keyed g:NET). A tap adds a Via1
# to its track, a hop a Via2 to a Metal3 column kept as NET,x and drawn at the end.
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

proc hop {key x} {
    global track span column
    via2 $x $track($key)
    lappend span($key) $x
    lappend column([lindex [split $key :] end],$x) $track($key)
}

proc row_end {} {
    global track span
    foreach key [array names span] {
        set xs $span($key)
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$track($key) - 0.15}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$track($key) + 0.15}]
    }
}

# A stripe on the rail runs to it in Metal1. Any other takes a Via1 on its track, in the channel
# or past the channel's rail end; the gate contact blocks the other end.
proc stripe {net x y0 w direction} {
    global rail track
    lassign $rail rail_net rail_y
    set near [expr {$y0 + 0.1 * $direction}]
    if {$net eq $rail_net} {
        rect metal1 [expr {$x - 0.13}] $near [expr {$x + 0.13}] $rail_y
        return
    }
    set depth [expr {($track($net) - $y0) * $direction}]
    if {$depth > $w - 0.25} {
        error "track $net at $track($net) is on the gate side of the channel at x $x"
    }
    if {$depth < 0.25} {
        rect metal1 [expr {$x - 0.13}] $near [expr {$x + 0.13}] $track($net)
    }
    tap $net $x
}

# The gate contact joins its track directly when level with it, else through a Metal1 stub.
# Only gates of 1 um or more are wide enough for the direct via.
proc gate {net x y l direction} {
    global track span
    set key g:$net
    if {abs($track($key) - $y) < 0.01 && $l >= 1} {
        gate_via $x $y
        lappend span($key) $x
    } elseif {($track($key) - $y) * $direction > 0.3} {
        rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $track($key)
        tap $key $x
    } else {
        error "gate track $key at $track($key) cannot be reached from $y at x $x"
    }
}

# a dummy's gate is tied to both stripes by Metal1 across its contact end
proc tie_dummy {x y_edge l direction} {
    set hx [expr {$l / 2.0 + 0.34}]
    rect metal1 [expr {$x - $hx}] [expr {$y_edge - 0.4 * $direction}] [expr {$x + $hx}] \
        [expr {$y_edge + 0.325 * $direction}]
}

# One finger a cell, drain stripe on the left, 0.6 um between diffusions. NMOS channels start at
# y0 and grow up, PMOS channels hang from y0; a cell's origin sits 0.095 um off its channel centre.
# Each finger's centre is kept in the list centres.
proc row {type x y0 fingers} {
    global centres
    set centres {}
    set direction [expr {$type eq "n" ? 1 : -1}]
    foreach {w l drain source gate_net} $fingers {
        set x [expr {$x + $l / 2.0 + 0.34}]
        lappend centres $x
        set yo [expr {$y0 + $direction * ($w / 2.0 + 0.095)}]
        box $x $yo $x $yo
        getcell ea_quiet_${type}${w}_[string map {. p} $l] child 0 0 parent $x $yo
        set sd [expr {$l / 2.0 + 0.19}]
        stripe $drain [expr {$x - $sd}] $y0 $w $direction
        stripe $source [expr {$x + $sd}] $y0 $w $direction
        if {$gate_net eq "dummy"} {
            tie_dummy $x [expr {$y0 + $direction * $w}] $l $direction
        } else {
            gate $gate_net $x [expr {$y0 + $direction * ($w + 0.22)}] $l $direction
        }
        set x [expr {$x + $l / 2.0 + 0.34 + 0.6}]
    }
    return [expr {$x - 0.6}]
}

proc fingers {pattern w l kinds} {
    set list {}
    foreach letter $pattern {
        lappend list $w $l {*}[dict get $kinds $letter]
    }
    return $list
}

# rppd strips of one generator array at 0.98 um, by the array's centre; returns their x
proc strips {cell xc yc count} {
    box $xc $yc $xc $yc
    getcell $cell child 0 0 parent $xc $yc
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$xc + ($k - ($count - 1) / 2.0) * 0.98}]
    }
    return $xs
}

# series strips joined in Metal2 across alternate heads, entering at y_in of the first
proc chain {xs indices y_in y_out} {
    for {set i 0} {$i < [llength $indices] - 1} {incr i} {
        set y [expr {$i % 2 ? $y_in : $y_out}]
        set xa [lindex $xs [lindex $indices $i]]
        set xb [lindex $xs [lindex $indices [expr {$i + 1}]]]
        rect metal2 [expr {min($xa, $xb) - 0.18}] [expr {$y - 0.185}] [expr {max($xa, $xb) + 0.18}] \
            [expr {$y + 0.185}]
    }
}

# The generator's Metal2 on a head is under the minimum area (M2.d), so a head left unjoined
# gets a larger pad.
proc free_head {x y} {
    square metal2 $x $y 0.2
}

# a dummy strip's heads joined by Metal1 on its outer side, the lower head run down to the rail
proc tie_strip {x y_low y_high side rail_y} {
    set xl [expr {$x + 0.6 * $side}]
    rect metal1 [expr {$xl - 0.13}] [expr {$y_low - 0.145}] [expr {$xl + 0.13}] [expr {$y_high + 0.145}]
    foreach y [list $y_low $y_high] {
        rect metal1 $x [expr {$y - 0.145}] $xl [expr {$y + 0.145}]
        free_head $x $y
    }
    rect metal1 [expr {$x - 0.13}] $rail_y [expr {$x + 0.13}] $y_low
}

proc width {fingers} {
    set sum -0.6
    foreach {w l drain source gate_net} $fingers {
        set sum [expr {$sum + $l + 1.28}]
    }
    return $sum
}

# ---- finger lists
set unit_kinds {
    D {VSS VSS dummy}   A {IBEA VSS IBEA}  S {IBS VSS IBEA}  B {BPB BBS IBEA}
    T {TAIL VSS TBG}    C {BPC VSS IBEA}   F {BPF VSS IBEA}  t {TAIL VSS IBEA}
}
set units [fingers {D T S B A T S B A T S B A C F t C A B S T A B S T A B S T D} 2 4 $unit_kinds]
set pair [fingers {D A B B A A B B A D} 10 4 {D {VSS VSS dummy} A {F1 TAIL VH} B {F2 TAIL VFB}}]
set mirror {
    2 8 VSS VSS dummy
    2 8 XM S9 XM
    2 8 VG S10 XM
    2 8 VSS VSS dummy
    2 0.5 S9 VSS BYP
    2 0.5 S10 VSS BYP
}
set pmos [concat \
    [fingers {D C 5 6 C D} 4 2 {D {VIN VIN dummy} C {BPC SC BPC} 5 {XM F1 BPC} 6 {VG F2 BPC}}] \
    [fingers {D 3 B 4 D} 4 2 {D {VIN VIN dummy} 3 {F1 VIN BPB} B {BPB VIN BPB} 4 {F2 VIN BPB}}] \
    [fingers {D 3 F 4 D} 4 4 {D {VIN VIN dummy} 3 {F1 S3 BPF} F {BPF SF BPF} 4 {F2 S4 BPF}}]]

# Metal3 columns: F1, F2 and the bias lines right of the pair, TAIL between its middle fingers,
# IBEA and IBS left of the ring
set pair_right [expr {1.5 + [width $pair]}]
set x_F1 [expr {$pair_right + 1.5}]
set x_F2 [expr {$x_F1 + 1.2}]
set x_BPB [expr {$x_F2 + 1.2}]
set x_BPC [expr {$x_BPB + 1.2}]
set x_BPF [expr {$x_BPC + 1.2}]
set x_TAIL [expr {1.5 + 5 * 5.28 - 0.3}]
set x_IBEA -1.5
set x_IBS -2.7
set y_pin -2.5
set x_pin -2.5

# ---- unit row: MB0 (A), MBS (S), MBB (B), MTB (T), MBC (C), MBF (F) and MT (t) mirrored about
# the middle, then the switches MSWT, MOFT and MSWB. Source and drain tracks run below.
set y0 5.8
row_begin {IBEA 1.0 IBS 1.6 BPB 2.2 BBS 2.8 BPC 3.4 BPF 4.0 TAIL 4.6 TBG 4.6
    g:IBEA 8.02 g:TBG 8.72 g:BYP 9.42 g:BYPB 10.12} VSS 0.0
set x [row n 1.5 $y0 $units]
set x [row n [expr {$x + 0.6}] $y0 {
    2 0.5 TBG IBEA BYP
    1 0.5 TBG VSS BYPB
    2 0.5 BBS VSS BYP
}]
set x_TBG [expr {$x + 0.9}]
set x_BYP [expr {$x_TBG + 1.2}]
set x_BYPB [expr {$x_BYP + 1.2}]
set ring_right [expr {$x_BYPB + 1.6}]
hop IBEA $x_IBEA
hop g:IBEA $x_IBEA
hop IBS $x_IBS
hop TAIL $x_TAIL
hop TBG $x_TBG
hop g:TBG $x_TBG
hop g:BYP $x_BYP
hop g:BYPB $x_BYPB
foreach net {BPB BPC BPF} {
    hop $net [set x_$net]
}
row_end
foreach net {IBEA IBS BYP BYPB} {
    lappend column($net,[set x_$net]) [expr {$y_pin + 0.3}]
}

# ---- input pair, M1 (A) on VH and M2 (B) on VFB. VH runs between two VSS tracks, and F1, F2 and
# every switched line stay clear of it.
set rail_pair 11.2
set y0 12.0
row_begin {TAIL 13.0 F1 19.4 F2 20.6 g:VFB 22.22 g:VH 23.62} VSS $rail_pair
row n 1.5 $y0 $pair
hop TAIL $x_TAIL
hop F1 $x_F1
hop F2 $x_F2
foreach net {VFB VH} {
    lappend span(g:$net) $x_pin
}
row_end
set shield_right [expr {$pair_right - 0.3}]
foreach y {22.92 24.32} {
    rect metal2 $x_pin [expr {$y - 0.15}] $shield_right [expr {$y + 0.15}]
    via1 0.0 $y
}
rect metal1 0 [expr {$rail_pair - 0.2}] $ring_right [expr {$rail_pair + 0.2}]

# LU.b: no part of an NMOS more than 20 um from a substrate tie. The ring alone leaves the
# pair's upper ends about 22 um away, so a tie on VSS runs under the pair's rail to its end.
rect hvpsd 0 [expr {$rail_pair - 0.15}] $pair_right [expr {$rail_pair + 0.15}]
rect hvpsc 0.3 [expr {$rail_pair - 0.08}] [expr {$pair_right - 0.3}] [expr {$rail_pair + 0.08}]

# The band between the pair and the mirror is left empty for the choppers of F1, F2 and the mirror.

# ---- R9 and R10: 23 strips of 30 um each, S9 and S10 in at the top, VSS out at the bottom
set y_r9_low 12.02
set y_r9_high 42.5
set xc_r9 [expr {$x_BPF + 1.4 + 23.46}]
set xs [strips $rppd_mirror $xc_r9 [expr {($y_r9_low + $y_r9_high) / 2.0}] 48]
set x_S9 [lindex $xs 1]
set x_S10 [lindex $xs 24]
set r9 {}
set r10 {}
for {set k 1} {$k <= 23} {incr k} {
    lappend r9 $k
    lappend r10 [expr {$k + 23}]
}
chain $xs $r9 $y_r9_high $y_r9_low
chain $xs $r10 $y_r9_high $y_r9_low
foreach k {23 46} {
    set xr [lindex $xs $k]
    rect metal1 [expr {$xr - 0.13}] $rail_pair [expr {$xr + 0.13}] $y_r9_low
    free_head $xr $y_r9_low
}
tie_strip [lindex $xs 0] $y_r9_low $y_r9_high -1 $rail_pair
tie_strip [lindex $xs 47] $y_r9_low $y_r9_high 1 $rail_pair

# ---- mirror D M9 M10 D with the degeneration switches MSW9 and MSW10
set rail_mirror 42.4
set y0 45.6
row_begin {S9 43.2 S10 43.8 XM 44.4 VG 45.0 g:XM 47.82 g:BYP 48.52} VSS $rail_mirror
set x [row n 1.5 $y0 $mirror]
set mirror_right [expr {$x + 0.6}]

# XM and VG columns clear of the gate vias
set x_XM [expr {[lindex $centres 1] - 2.12}]
set x_VG [expr {[lindex $centres 2] - 3.5}]
hop XM $x_XM
hop g:XM $x_XM
hop VG $x_VG
hop g:BYP $x_BYP
lappend span(S9) $x_S9
lappend span(S10) $x_S10
row_end
rect metal1 0 [expr {$rail_mirror - 0.2}] $mirror_right [expr {$rail_mirror + 0.2}]

# S9 and S10 down onto their heads
foreach net {S9 S10} {
    set xr [set x_$net]
    rect metal2 [expr {$xr - 0.15}] $y_r9_high [expr {$xr + 0.15}] $track($net)
}

# substrate ring on VSS
set ring_top 50.0
box 0 0 $ring_right $ring_top
sg13g2::guard_ring_draw hvpsc hvpsd

# ---- PMOS row: D MPC M5 M6 MPC D, D MPB3 MPBB MPB4 D, D M3 MPF M4 D. The S nodes run above the
# channels, under the VIN rail.
set well_bottom 53.0
set rail_pmos 63.1
set y0 59.82
row_begin {XM 59.32 F1 58.72 BPC 58.12 BPB 58.12 BPF 58.12 F2 57.52 VG 56.92
    SC 60.5 S3 60.5 SF 61.1 S4 61.7 g:BPC 55.6 g:BPB 54.9 g:BPF 54.2} VIN $rail_pmos
row p 1.5 $y0 $pmos
foreach net {F1 F2} {
    hop $net [set x_$net]
}
hop XM $x_XM
hop VG $x_VG
foreach net {BPB BPC BPF} {
    hop g:$net [set x_$net]
}

# diode jumpers of MPC, MPBB and MPF, 1 um right of the gate centre
foreach {net finger} {BPC 1 BPB 8 BPF 13} {
    set xj [expr {[lindex $centres $finger] + 1.0}]
    hop $net $xj
    hop g:$net $xj
}

# ---- RC, then R3, RF and R4 side by side in strips of 25 um, both ends of each at the bottom
set y_low 64.2
set y_high 89.68
set yc [expr {($y_low + $y_high) / 2.0}]
set rc [strips $rppd_rc [expr {1.5 + 13.66}] $yc 28]
set xc_fold [expr {[lindex $rc end] + 0.43 + 2.0 + 59.72}]
set fold [strips $rppd_fold $xc_fold $yc 122]
set r3 {}
set rf {}
set r4 {}
set rc_strips {}
for {set k 1} {$k <= 40} {incr k} {
    lappend r3 [expr {41 - $k}]
    lappend rf [expr {40 + $k}]
    lappend r4 [expr {80 + $k}]
}
for {set k 1} {$k <= 26} {incr k} {
    lappend rc_strips $k
}
chain $fold $r3 $y_low $y_high
chain $fold $rf $y_low $y_high
chain $fold $r4 $y_low $y_high
chain $rc $rc_strips $y_low $y_high

# S ends up from their tracks in Metal3, VIN ends down to the rail
foreach {net xs k} [list S3 $fold 40 SF $fold 41 S4 $fold 81 SC $rc 1] {
    set xr [lindex $xs $k]
    hop $net $xr
    via2 $xr $y_low
    free_head $xr $y_low
    lappend column($net,$xr) $y_low
}
foreach {xs k} [list $fold 1 $fold 80 $fold 120 $rc 26] {
    set xr [lindex $xs $k]
    rect metal1 [expr {$xr - 0.13}] $rail_pmos [expr {$xr + 0.13}] $y_low
    free_head $xr $y_low
}

# dummy strips
tie_strip [lindex $rc 0] $y_low $y_high -1 $rail_pmos
tie_strip [lindex $rc end] $y_low $y_high 1 $rail_pmos
tie_strip [lindex $fold 0] $y_low $y_high -1 $rail_pmos
tie_strip [lindex $fold end] $y_low $y_high 1 $rail_pmos
row_end

# n-well and its ring on VIN
set well_right [expr {[lindex $fold end] + 3.5}]
set well_top 91.5
rect metal1 0 [expr {$rail_pmos - 0.2}] $well_right [expr {$rail_pmos + 0.2}]
box 0 $well_bottom $well_right $well_top
sg13g2::hvnwell_draw

# one thick-oxide block over both rings, as the rings alone leave a sliver between them
box -0.45 -0.45 [expr {max($ring_right, $well_right) + 0.45}] [expr {$well_top + 0.45}]
units internal
property MASKHINTS_THKOX [box values]
units microns

# Metal3 columns
foreach name [array names column] {
    lassign [split $name ,] net xr
    set ys $column($name)
    rect metal3 [expr {$xr - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$xr + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---- CVG: top plates on VG through TopMetal1, bottom plates on one Metal5 sheet on VSS. VG comes
# over in Metal4 between the rings.
set xc [expr {$ring_right + 6.5 + 304.5}]
set yc 45.0
box $xc $yc $xc $yc
getcell ea_quiet_cvg child 0 0 parent $xc $yc
rect metal5 [expr {$xc - 305.1}] [expr {$yc - 51.8}] [expr {$xc + 305.1}] [expr {$yc + 51.8}]
for {set c 0} {$c < 5} {incr c} {
    set xg [expr {$xc - 203.6 + 101.8 * $c}]
    foreach yr [list [expr {$yc - 25.9}] [expr {$yc + 25.9}]] {
        rect metal6 [expr {$xg - 2.0}] [expr {$yr - 5.0}] [expr {$xg + 2.0}] [expr {$yr + 5.0}]
    }
}

set y_vg 51.5
set x_land [expr {$xc - 305.1 - 2.5}]
square metal3 $x_VG $y_vg 0.3
square via3 $x_VG $y_vg 0.1
square metal4 $x_VG $y_vg 0.3
rect metal4 $x_VG [expr {$y_vg - 0.3}] $x_land [expr {$y_vg + 0.3}]
square metal4 $x_land $y_vg 0.5
square via4 $x_land $y_vg 0.2
square metal5 $x_land $y_vg 1.0
square via5 $x_land $y_vg 0.5
square metal6 $x_land $y_vg 1.0
rect metal6 $x_land [expr {$y_vg - 1.0}] [expr {$xc - 303.5}] [expr {$y_vg + 1.0}]

# the substrate ring up to the Metal5 sheet at two points
foreach y_vss {20.0 35.0} {
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        square $layer $ring_right $y_vss 0.5
    }
    foreach layer {via1 via2 via3 via4} {
        square $layer $ring_right $y_vss 0.4
    }
    rect metal5 $ring_right [expr {$y_vss - 0.5}] [expr {$xc - 305.1}] [expr {$y_vss + 0.5}]
}

# ports
proc pin {name layer x1 y1 x2 y2 n} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}
pin VIN metal1 10.0 [expr {$well_top - 0.08}] 11.0 [expr {$well_top + 0.08}] 1
pin VSS metal1 10.0 -0.08 11.0 0.08 2
pin VH metal2 $x_pin 23.47 [expr {$x_pin + 0.6}] 23.77 3
pin VFB metal2 $x_pin 22.07 [expr {$x_pin + 0.6}] 22.37 4
pin VG metal6 [expr {$x_land - 1.0}] [expr {$y_vg - 1.0}] [expr {$x_land + 1.0}] [expr {$y_vg + 1.0}] 5
set n 6
foreach net {IBEA BYP BYPB IBS} {
    set xp [set x_$net]
    pin $net metal3 [expr {$xp - 0.3}] $y_pin [expr {$xp + 0.3}] [expr {$y_pin + 0.6}] $n
    incr n
}

select top cell
gds write $top.gds
quit -noprompt
