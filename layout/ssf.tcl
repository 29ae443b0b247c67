# ssf: NMOS row over a PMOS row, the bias filters and c1 below them, M1 in its own well, CD to the east

drc off
snap internal
set top ssf
file delete -force $top.mag

proc device {cell gen params} {
    load $cell -silent
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
}

# Metal1 only on every terminal, one gate contact on the side away from the rail
set bare {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
foreach {w l} {2 4 5 1 4 0.5} {
    device ssf_n${w}_[string map {. p} $l] sg13_hv_nmos [dict merge $bare [list w $w l $l botc 0]]
}
foreach {w l} {4 4 5 0.4 1 0.5 10 1} {
    device ssf_p${w}_[string map {. p} $l] sg13_hv_pmos [dict merge $bare [list w $w l $l topc 0]]
}

# RFN and RFP are 40 strips of 91.9 um each (3676 um), with a dummy strip at either end; RX is
# 8 strips of 27 um (216 um). The Makefile finds the resistors by their cell names.
device rhigh_filter rhigh {w 0.5 l 91.9 nx 42 guard 0 bar 0}
device rppd_rx rppd {w 0.5 l 27 nx 8 guard 0 bar 0}
device rppd_rd rppd {w 1 l 6 guard 0 bar 0}

# CFN, CFP and CD are the schematic's units in arrays of 2 x 2, each unit under the 5625 um2 that
# one MIM device may have (MIM.g)
device ssf_cf cap_cmim {w 63 l 63 nx 2 ny 2}
device ssf_c1 cap_cmim {w 65 l 65}
device ssf_cd cap_cmim {w 70 l 70 nx 2 ny 2}

load $top -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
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

# Metal1 to Metal3 in one place; the Metal2 between needs its minimum area
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
    square metal2 $x $y 0.2
}

# Metal3 up to a bottom plate's Metal5, and on to a top plate's TopMetal1
proc plate5 {x y} {
    square metal3 $x $y 0.5
    square via3 $x $y 0.2
    square metal4 $x $y 0.5
    square via4 $x $y 0.2
    square metal5 $x $y 1.0
}

proc plate6 {x y} {
    plate5 $x $y
    square via5 $x $y 0.5
    square metal6 $x $y 1.0
}

proc track {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc riser {x y1 y2} { rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 }

# Metal2 track heights of the row being drawn (gate tracks are keyed g:NET) and the Metal3 riser
# of each net that leaves it. Each tap adds a via point to its net's track.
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
        track $track($key) [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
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

# a dummy's gate is tied to both stripes by Metal1 across its contact end
proc tie_dummy {x y_edge l direction} {
    set hx [expr {$l / 2.0 + 0.34}]
    rect metal1 [expr {$x - $hx}] [expr {$y_edge - 0.4 * $direction}] [expr {$x + $hx}] \
        [expr {$y_edge + 0.325 * $direction}]
}

# One finger a cell, drain stripe on the left, at 0.6 um between diffusions. NMOS channels start at
# y0 and grow up, PMOS channels hang from y0; a cell's origin sits 0.095 um off its channel centre.
# The centre of each finger is kept under its name.
proc row {type x y0 fingers} {
    global at
    set direction [expr {$type eq "n" ? 1 : -1}]
    foreach {name w l drain source gate_net} $fingers {
        set x [expr {$x + $l / 2.0 + 0.34}]
        set yc [expr {$y0 + $direction * $w / 2.0 + 0.095 * $direction}]
        place ssf_${type}${w}_[string map {. p} $l] $x $yc
        lappend at($name) $x
        set sd [expr {$l / 2.0 + 0.19}]
        set near [expr {$y0 + $direction * 0.1}]
        stripe $drain [expr {$x - $sd}] $near
        stripe $source [expr {$x + $sd}] $near
        if {$gate_net eq "dummy"} {
            tie_dummy $x [expr {$y0 + $direction * $w}] $l $direction
        } else {
            gate $gate_net $x [expr {$y0 + $direction * ($w + 0.22)}]
        }
        set x [expr {$x + $l / 2.0 + 0.34 + 0.6}]
    }
    return [expr {$x - 0.6}]
}

# Rhigh and rppd strips: heads 0.24 um beyond the body, joined in series at alternate ends from the
# bottom, first to last. The generator's Metal2 pad on a head is under M2.d, so the joins are drawn
# in Metal2 as well.
proc series {x0 pitch first last y_low y_high} {
    for {set k $first} {$k < $last} {incr k} {
        set y [expr {($k - $first) % 2 ? $y_high : $y_low}]
        set xa [expr {$x0 + $k * $pitch}]
        rect metal1 [expr {$xa - 0.23}] [expr {$y - 0.145}] [expr {$xa + $pitch + 0.23}] [expr {$y + 0.145}]
        rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.185}] [expr {$xa + $pitch + 0.18}] [expr {$y + 0.185}]
    }
}

# a dummy strip is shorted along its length in Metal2
proc dummy_strip {x y_low y_high} {
    rect metal2 [expr {$x - 0.18}] [expr {$y_low - 0.185}] [expr {$x + 0.18}] [expr {$y_high + 0.185}]
}

# the two columns of a cap array share both plates
proc join_columns {x y} {
    rect metal5 [expr {$x - 1.0}] [expr {$y - 5.0}] [expr {$x + 1.0}] [expr {$y + 5.0}]
    rect metal6 [expr {$x - 1.5}] [expr {$y - 5.0}] [expr {$x + 1.5}] [expr {$y + 5.0}]
}

# ---- heights: band of filters and c1, PMOS ring, NMOS ring, north edge
set y_band 52.05
set y_res 71.5
set y_c1 83.75
set pmos_bottom 122.0
set yp 129.2
set pmos_rail 130.7
set nmos_rail 133.0
set yn 134.5
set nmos_top 141.0
set y_north 142.0

# channel between the band and the PMOS well: the filter ends run west to the bias risers
array set channel {IBN 118.4 IBNF 119.0 IBS 119.6 IBSF 120.2}
set y_c1_land 119.3

# bias risers over the gap between CFN and RFN, running on to their pins on the north edge
array set riser {BYP 17.5 BYPB 18.7 IBN 19.9 IBS 21.1 IBNF 22.3 IBSF 23.5}

# ---- band: CFN, RFN, RFP, CFP, c1; CFN reaches west of the rows
set x_cfn -43.5
set x_rfn 44.02
set x_rfp 87.56
set x_cfp 176.08
set x_c1 276.18
set pitch 0.98
set res_low [expr {$y_res - 46.19}]
set res_high [expr {$y_res + 46.19}]

place ssf_cf $x_cfn $y_band
place ssf_cf $x_cfp $y_band
place ssf_c1 $x_c1 $y_c1
foreach x [list $x_cfn $x_cfp] {
    join_columns $x [expr {$y_band - 32.4}]
    join_columns $x [expr {$y_band + 32.4}]
}

# RFN and RFP as the same array side by side, strip 1 and strip 40 free at the top
foreach {net x_res first_net last_net} [list RFN $x_rfn IBN IBNF RFP $x_rfp IBS IBSF] {
    place rhigh_filter $x_res $y_res
    set x0 [expr {$x_res - 20.5 * $pitch}]
    series $x0 $pitch 1 40 $res_low $res_high
    set dummies($net) [list $x0 [expr {$x0 + 41 * $pitch}]]
    foreach x $dummies($net) {
        dummy_strip $x $res_low $res_high
    }
    foreach k {1 40} end [list $first_net $last_net] {
        set x [expr {$x0 + $k * $pitch}]
        rect metal2 [expr {$x - 0.15}] $res_high [expr {$x + 0.15}] $channel($end)
        track $channel($end) $riser($end) [expr {$x + 0.15}]
        via2 $riser($end) $channel($end)
        lappend reach($end) $channel($end)
    }
}

# Each array's dummies sit on its body net through the bottom plate of the cap beside it: RFN's on
# VSS through CFN, RFP's on VIN through CFP. With them shorted onto the filter ends instead,
# two_stage_loop at tt found an operating point with IBSF 0.2 V above IBS and VOUT 162 mV low.
foreach {net x_plate} [list RFN [expr {$x_cfn + 63.5}] RFP [expr {$x_cfp - 63.5}]] {
    lassign $dummies($net) x_west x_east
    rect metal2 [expr {$x_west - 0.18}] [expr {$res_low - 0.9}] [expr {$x_east + 0.18}] [expr {$res_low - 0.6}]
    foreach x $dummies($net) {
        rect metal2 [expr {$x - 0.18}] [expr {$res_low - 0.9}] [expr {$x + 0.18}] $res_low
    }
    set x_tie [expr {$net eq "RFN" ? $x_west : $x_east}]
    via2 $x_tie $y_res
    plate5 $x_tie $y_res
    rect metal5 $x_plate [expr {$y_res - 1.0}] $x_tie [expr {$y_res + 1.0}]
}

# RFP's body is VIN: its well joins the PMOS row's well
rect nwell [expr {$x_rfp - 21.52}] [expr {$y_res - 47.56}] [expr {$x_rfp + 21.52}] [expr {$pmos_bottom - 0.5}]

# top plates of CFN and CFP from the channel, through TopMetal1 tabs
foreach {net x} {IBNF 10.0 IBSF 118.0} {
    track $channel($net) $riser($net) $x
    via2 $x $channel($net)
    plate6 $x $channel($net)
    rect metal6 [expr {$x - 1.0}] 115.5 [expr {$x + 1.0}] $channel($net)
}

# ---- NMOS row: the bypass switches MSWN and MSWQ interleaved, five fingers each, MSK's 60 units between dummies, MCR, MCG in six
# fingers of 5 um. MSWQ's tracks and the switches' gate track run above MSK's gates.
set fingers {}
for {set k 0} {$k < 5} {incr k} {
    lappend fingers MSWN 4 0.5 IBN IBNF BYP MSWQ 4 0.5 IBS IBSF BYP
}
lappend fingers DN 2 4 VSS VSS dummy
for {set k 0} {$k < 60} {incr k} {
    lappend fingers MSK 2 4 XS VSS IBNF
}
lappend fingers DN 2 4 VSS VSS dummy MCR 5 1 VBCG SR VBCG
for {set k 0} {$k < 6} {incr k} {
    lappend fingers MCG 5 1 PG XS VBCG
}
row_begin [list IBN [expr {$yn + 0.22}] IBNF [expr {$yn + 0.78}] XS [expr {$yn + 1.4}] \
    PG [expr {$yn + 2.0}] VBCG [expr {$yn + 2.9}] SR [expr {$yn + 3.5}] \
    IBS [expr {$yn + 3.1}] IBSF [expr {$yn + 3.7}] \
    g:IBNF [expr {$yn + 2.22}] g:BYP [expr {$yn + 4.22}] g:VBCG [expr {$yn + 5.22}]] VSS $nmos_rail
set nmos_end [row n 1.5 $yn $fingers]

# east risers: PG and XS beyond MCG, SR and VBCG between MCG's fingers
set riser(PG) [expr {$nmos_end + 1.0}]
set riser(XS) [expr {$nmos_end + 2.2}]
set riser(SR) [expr {[lindex $at(MCG) 1] + 1.14}]
set riser(VBCG) [expr {[lindex $at(MCG) 2] + 1.14}]
row_end
set nmos_right [expr {$nmos_end + 3.5}]
box 0 $nmos_rail $nmos_right $nmos_top
sg13g2::guard_ring_draw hvpsc hvpsd

# ---- PMOS row: MSWP, a dummy, two MPR units, MPD's six units spread evenly and symmetrically among
# MPL's 28, two more MPR units, a dummy, and MR1's four fingers over c1
set fingers [list MSWP 1 0.5 IBS IBSF BYPB DP 4 4 VIN VIN dummy MPR 4 4 VBCG VIN IBSF MPR 4 4 VBCG VIN IBSF]
for {set k 0} {$k < 34} {incr k} {
    if {$k in {2 8 14 19 25 31}} {
        lappend fingers MPD 4 4 IBS VIN IBS
    } else {
        lappend fingers MPL 4 4 PG VIN IBSF
    }
}
lappend fingers MPR 4 4 VBCG VIN IBSF MPR 4 4 VBCG VIN IBSF DP 4 4 VIN VIN dummy
for {set k 0} {$k < 4} {incr k} {
    lappend fingers MR1 5 0.4 N1 VIN PG_MR1
}
# VBCG keeps 1.8 um from PG along the row to hold their coupling down. MR1's gate track sits 0.48 um
# below its contacts, since a via pad any closer leaves a Metal1 notch under M1.b.
set pmos_left 87.7
row_begin [list IBS [expr {$yp - 0.22}] IBSF [expr {$yp - 0.78}] PG [expr {$yp - 1.4}] \
    N1 [expr {$yp - 2.0}] VBCG [expr {$yp - 3.2}] g:IBSF [expr {$yp - 4.22}] \
    g:IBS [expr {$yp - 4.82}] g:PG_MR1 [expr {$yp - 5.7}] g:BYPB [expr {$yp - 6.1}]] VIN $pmos_rail
set pmos_end [row p [expr {$pmos_left + 1.5}] $yp $fingers]

# c1 below MR1: N1 to its top plate from the gap west of MR1, PG to its bottom plate from the gap
# west of the east dummy, MR1's gates onto PG beyond the row
set x_c1_n1 [expr {[lindex $at(MR1) 0] - 0.84}]
set x_c1_pg [expr {[lindex $at(DP) end] - 2.64}]
set x_mr1_gates [expr {$pmos_end + 0.6}]
set riser(N1) $x_c1_n1
lappend span(g:PG_MR1) $x_mr1_gates
lappend span(PG) $x_c1_pg $x_mr1_gates
row_end
foreach y [list $track(g:PG_MR1) $track(PG)] { via2 $x_mr1_gates $y }
riser $x_mr1_gates $track(g:PG_MR1) $track(PG)
via2 $x_c1_pg $track(PG)
riser $x_c1_pg $y_c1_land $track(PG)
plate5 $x_c1_pg $y_c1_land
rect metal5 [expr {$x_c1_pg - 1.0}] 116.0 [expr {$x_c1_pg + 1.0}] $y_c1_land
plate6 $x_c1_n1 $y_c1_land
rect metal6 [expr {$x_c1_n1 - 1.0}] 115.5 [expr {$x_c1_n1 + 1.0}] $y_c1_land
lappend reach(N1) $y_c1_land

set pmos_right [expr {$pmos_end + 1.5}]
box $pmos_left $pmos_bottom $pmos_right $pmos_rail
sg13g2::hvnwell_draw

# ---- M1 in its own well on VOUT, inside a VSS ring that shares the NMOS ring's lower side
set m1_left 314.27
set ym 129.23
set m1_bottom [expr {$ym - 11.5}]
set m1_top [expr {$ym + 1.5}]
set riser(XD) 330.0
set riser(VG) 331.2
row_begin [list XD [expr {$ym - 0.5}] g:VG [expr {$ym - 10.22}]] VOUT $m1_top
set fingers {}
for {set k 0} {$k < 4} {incr k} {
    lappend fingers M1 10 1 XD VOUT VG
}
set m1_end [row p [expr {$m1_left + 1.5}] $ym $fingers]
row_end
set m1_right [expr {$m1_end + 1.5}]
box $m1_left $m1_bottom $m1_right $m1_top
sg13g2::hvnwell_draw
set guard_left [expr {$m1_left - 2.27}]
set guard_right [expr {$m1_right + 2.27}]
set guard_bottom [expr {$m1_bottom - 2.27}]
box $guard_left $guard_bottom $guard_right $nmos_rail
sg13g2::guard_ring_draw hvpsc hvpsd

# one thick-oxide block over the three rings, as separate ones leave slivers between them
box -0.45 [expr {$guard_bottom - 0.66}] [expr {$nmos_right + 0.45}] [expr {$nmos_top + 0.67}]
units internal
property MASKHINTS_THKOX [box values]
units microns

# ---- RX under M1: VSS end onto M1's VSS ring, SR end east to its riser
set x_rx 320.0
set y_rx 100.0
place rppd_rx $x_rx $y_rx
set x0 [expr {$x_rx - 3.5 * $pitch}]
set rx_high [expr {$y_rx + 13.74}]
series $x0 $pitch 0 7 [expr {$y_rx - 13.74}] $rx_high
rect metal2 [expr {$x0 - 0.15}] $rx_high [expr {$x0 + 0.15}] $guard_bottom
via1 $x0 $guard_bottom
track $rx_high [expr {$x0 + 7 * $pitch}] $riser(SR)
via2 $riser(SR) $rx_high
lappend reach(SR) $rx_high

# ---- RD under the XS riser, CD to the east with XD2 on its top plate and VOUT on its bottom plate
set x_rd $riser(XS)
set y_rd 111.0
place rppd_rd $x_rd $y_rd
via2 $x_rd [expr {$y_rd + 3.24}]
lappend reach(XS) [expr {$y_rd + 3.24}]
set y_xd2 104.5
via2 $x_rd [expr {$y_rd - 3.24}]
riser $x_rd $y_xd2 [expr {$y_rd - 3.24 + 0.3}]
plate6 $x_rd $y_xd2

set x_cd [expr {$nmos_right + 2.0 + 71.5}]
set y_cd [expr {$y_north - 71.8}]
place ssf_cd $x_cd $y_cd
join_columns $x_cd [expr {$y_cd - 35.9}]
join_columns $x_cd [expr {$y_cd + 35.9}]
rect metal6 [expr {$x_rd - 1.0}] [expr {$y_xd2 - 1.0}] [expr {$x_cd - 69.0}] [expr {$y_xd2 + 1.0}]

set y_vout 124.0
via12 $m1_right $y_vout
plate5 $m1_right $y_vout
rect metal5 [expr {$m1_right - 1.0}] [expr {$y_vout - 1.0}] [expr {$x_cd - 70.5}] [expr {$y_vout + 1.0}]

# ---- VIN to CFP's bottom plate and VSS to CFN's, each from its ring. VIN lands on the generator's
# tab at the middle of a column, since beside it the tab would leave a Metal5 notch (M5.b).
set x_vin [expr {$x_cfp + 32.4}]
via12 $x_vin $pmos_bottom
plate5 $x_vin $pmos_bottom
rect metal5 [expr {$x_vin - 1.0}] 116.0 [expr {$x_vin + 1.0}] $pmos_bottom
via12 6.0 $nmos_rail
plate5 6.0 $nmos_rail
rect metal5 5.0 116.0 7.0 $nmos_rail

# ---- risers, the pinned ones on to the north edge
foreach net {XD VG PG XS IBS IBN BYP BYPB} {
    lappend reach($net) [expr {$y_north - 0.3}]
}
foreach net [array names reach] {
    set ys $reach($net)
    riser $riser($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ---- ports
proc pin {name layer x1 y1 x2 y2 n} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}
proc north_pin {name n} {
    global riser y_north
    pin $name metal3 [expr {$riser($name) - 0.3}] [expr {$y_north - 0.6}] [expr {$riser($name) + 0.3}] $y_north $n
}
pin VIN metal1 150.0 [expr {$pmos_rail - 0.08}] 151.0 [expr {$pmos_rail + 0.08}] 1
pin VSS metal1 150.0 [expr {$nmos_top - 0.08}] 151.0 [expr {$nmos_top + 0.08}] 2
north_pin VG 3

# CD's bottom plate ends 0.3 um below its top plate, which sets the top edge, so the pin has its own Metal5
rect metal5 [expr {$x_cd - 71.0}] [expr {$y_north - 1.0}] [expr {$x_cd - 69.0}] $y_north
pin VOUT metal5 [expr {$x_cd - 71.0}] [expr {$y_north - 1.0}] [expr {$x_cd - 69.0}] $y_north 4
north_pin PG 5
north_pin XD 6
north_pin XS 7
north_pin IBS 8
north_pin IBN 9
north_pin BYP 10
north_pin BYPB 11

select top cell
gds write $top.gds
quit -noprompt
