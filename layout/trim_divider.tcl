# trim_divider: unit column, end-section bars to its left, tap tree in a VREF well to its right

drc off
snap internal
set top trim_divider
file delete -force $top.mag
load $top -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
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

# Metal1 to Metal3 where no track meets the Metal2, which then needs its minimum area
proc via12 {x y} {
    via1 $x $y
    via2 $x $y
    square metal2 $x $y 0.2
}

# horizontal Metal2 track and vertical Metal3 riser
proc track {y x1 x2} { rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.15}] [expr {max($x1, $x2)}] [expr {$y + 0.15}] }
proc riser {x y1 y2} { rect metal3 [expr {$x - 0.3}] [expr {min($y1, $y2)}] [expr {$x + 0.3}] [expr {max($y1, $y2)}] }
proc column2 {x y1 y2} { rect metal2 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}] }

proc place {cell x y {orient 0}} {
    box $x $y $x $y
    getcell $cell $orient child 0 0 parent $x $y
}

proc pin {name x y n} {
    box [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.6}]
    paint metal3
    label $name c metal3
    port make $n
}

# device cells
set unit [magic::gencell_makecell sg13g2::rppd w 18 l 10.35 bar 0 guard 0]
set bottom [magic::gencell_makecell sg13g2::rppd w 7.5 l 264.27 nx 10 bar 0 guard 0]
set upper [magic::gencell_makecell sg13g2::rppd w 7.5 l 267.46 bar 0 guard 0]
set switch [magic::gencell_makecell sg13g2::sg13_hv_pmos w 16 l 0.45 nf 1 guard 0 botc 0 viasrc 0 viadrn 0]
set pullup [magic::gencell_makecell sg13g2::sg13_hv_pmos w 0.6 l 0.45 nf 1 guard 0 botc 0]
set pulldown [magic::gencell_makecell sg13g2::sg13_hv_nmos w 0.3 l 0.45 nf 1 guard 0 topc 0 botc 0]
load $top

# Unit column: 33 slots bottom up, a dummy in the first and the last, each joined to the next by
# Metal1 and Metal2 across both contact stripes, which sit 0.055 to 0.385 um beyond the body.
# Each unit cell gets its own EXTBlock from its pSD, so the gap keeps those 0.31 um apart.
set gap 0.7
set head 0.43
set y 0.0
for {set slot 0} {$slot < 33} {incr slot} {
    set length 10.35
    set center($slot) [expr {$y + $head + $length / 2.0}]
    set reach($slot) [expr {$length / 2.0}]
    place $unit 0 $center($slot)
    set y [expr {$y + $length + 2 * $head + $gap}]
}
for {set slot 0} {$slot < 32} {incr slot} {
    set next [expr {$slot + 1}]
    set low [expr {$center($slot) + $reach($slot) + 0.095}]
    set high [expr {$center($next) - $reach($next) - 0.095}]
    rect metal1 -8.98 $low 8.98 $high
    rect metal2 -8.93 [expr {$low - 0.04}] 8.93 [expr {$high + 0.04}]
    set tap($slot) [expr {($low + $high) / 2.0}]
}
set yT0 $tap(0)
set yT31 $tap(31)

# dummies shorted onto T0 and T31 along the column's left edge
set strap -9.75
set outer0 [expr {$center(0) - $reach(0) - 0.24}]
set outer32 [expr {$center(32) + $reach(32) + 0.24}]
rect metal1 [expr {$strap - 0.15}] -1.65 [expr {$strap + 0.15}] [expr {$yT0 + 0.4}]
rect metal1 [expr {$strap - 0.15}] [expr {$outer0 - 0.145}] -8.9 [expr {$outer0 + 0.145}]
rect metal1 [expr {$strap - 0.15}] [expr {$yT0 - 0.4}] -8.9 [expr {$yT0 + 0.4}]
rect metal1 [expr {$strap - 0.15}] [expr {$yT31 - 0.4}] [expr {$strap + 0.15}] [expr {$outer32 + 0.145}]
rect metal1 [expr {$strap - 0.15}] [expr {$outer32 - 0.145}] -8.9 [expr {$outer32 + 0.145}]
rect metal1 [expr {$strap - 0.15}] [expr {$yT31 - 0.4}] -8.9 [expr {$yT31 + 0.4}]

# End sections: RT1 beside the column, RB1 to RB10 beyond it, bodies from y 0.43. The ten bars
# of RB are one generator array at 7.98 um; RT1 is its own cell, 0.2 um further out for EXTBlock.
set pitch 7.98
set yVREF -4.0
set yVSS -23.5
set yPin -26.0
set xRT -14.5
set body0 0.43
place $upper $xRT [expr {$body0 + 267.46 / 2.0}]
place $bottom [expr {$xRT - 0.2 - 5.5 * $pitch}] [expr {$body0 + 264.27 / 2.0}]
set lowRB [expr {$body0 - 0.24}]
set highRB [expr {$body0 + 264.27 + 0.24}]
set highRT [expr {$body0 + 267.46 + 0.24}]
for {set k 1} {$k < 10} {incr k} {
    set x [expr {$xRT - 0.2 - $k * $pitch}]
    set y [expr {$k % 2 ? $highRB : $lowRB}]
    rect metal1 [expr {$x - $pitch + 0.2}] [expr {$y - 0.145}] [expr {$x - 0.2}] [expr {$y + 0.145}]
}

# RB1 onto T0, RT1 onto T31 and VREF, RB10 down to VSS
set xRB1 [expr {$xRT - 0.2 - $pitch}]
set xRB10 [expr {$xRT - 0.2 - 10 * $pitch}]
rect metal1 [expr {$xRB1 - 0.15}] -1.65 [expr {$xRB1 + 0.15}] $lowRB
rect metal1 [expr {$xRB1 - 0.15}] -1.65 $strap -1.35
column2 $xRT $highRT $yT31
track $yT31 $xRT -8.0
column2 $xRT $lowRB $yVREF
rect metal1 [expr {$xRB10 - 0.15}] $yVSS [expr {$xRB10 + 0.15}] $lowRB
via1 $xRB10 $yVSS

# Tap tree: switches on their side (gate contact to the right), levels 0 and 1 in one column and
# 2 to 4 in the next. A switch takes its input on the lower stripe. Above level 0 it sits midway
# between its two inputs, which is always a free slot of its column. Bus pairs are 7 um apart to
# leave room for each level's inverter below.
set xcolumn {20.5 49.0}
set column {0 0 1 1 1}
set pair {0 1 0 1 2}
set riserAt {5.0 3.0 5.0 3.0 1.0}
for {set level 0} {$level < 5} {incr level} {
    set cx [lindex $xcolumn [lindex $column $level]]
    set xout [expr {$cx + [lindex $riserAt $level]}]
    set count [expr {32 >> $level}]
    for {set j 0} {$j < $count} {incr j} {
        if {$level == 0} {
            set in($level,$j) $tap($j)
            via1 [expr {$cx - 7.5}] $in($level,$j)
        } else {
            set below [expr {$level - 1}]
            set a $out($below,[expr {2 * $j}])
            set b $out($below,[expr {2 * $j + 1}])
            set in($level,$j) [expr {($a + $b) / 2.0}]
            set xin [expr {[lindex $xcolumn [lindex $column $below]] + [lindex $riserAt $below]}]
            if {[lindex $column $below] == [lindex $column $level]} {
                via12 $xin $in($level,$j)
            } else {
                via2 $xin $in($level,$j)
                track $in($level,$j) $xin [expr {$cx - 7.5}]
                via1 [expr {$cx - 7.5}] $in($level,$j)
            }
        }
        set cy [expr {$in($level,$j) + 0.415}]
        set out($level,$j) [expr {$cy + 0.415}]
        place $switch $cx $cy 90
        via12 $xout $out($level,$j)
        set bus [expr {$cx + 9.0 + 7.0 * [lindex $pair $level] + ($j % 2 ? 1.0 : 0.0)}]
        track $cy [expr {$cx + 8.0}] $bus
        via2 $bus $cy
    }
    for {set j 0} {$j < $count} {incr j 2} {
        riser $xout $out($level,$j) $out($level,[expr {$j + 1}])
    }
}

# tap links in Metal2 from the column's joints, over the well ring
for {set k 0} {$k < 32} {incr k} {
    track $tap($k) 8.0 [expr {[lindex $xcolumn 0] - 7.5}]
}

# N-well ties are 0.5 um of diffusion, not the kit ring's 0.3 um, because the thick oxide that
# grows around a 0.3 um tie is 0.84 um wide, under TGO.f (0.86 um)
proc tie {x1 y1 x2 y2} {
    rect hvnsd $x1 $y1 $x2 $y2
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect hvnsc [expr {$x1 + 0.3}] [expr {$ym - 0.08}] [expr {$x2 - 0.3}] [expr {$ym + 0.08}]
        rect metal1 $x1 [expr {$ym - 0.08}] $x2 [expr {$ym + 0.08}]
    } else {
        rect hvnsc [expr {$xm - 0.08}] [expr {$y1 + 0.3}] [expr {$xm + 0.08}] [expr {$y2 - 0.3}]
        rect metal1 [expr {$xm - 0.08}] $y1 [expr {$xm + 0.08}] $y2
    }
}

proc well {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    tie [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y1 + 0.25}]
    tie [expr {$x1 - 0.25}] [expr {$y2 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    tie [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x1 + 0.25}] [expr {$y2 + 0.25}]
    tie [expr {$x2 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
}

# well ring on VREF around the tree, and a tie between the columns for LU.a (20 um)
set ringL 11.0
set ringR [expr {[lindex $xcolumn 1] + 25.0}]
set ringB [expr {$yT0 - 2.5}]
set ringT [expr {$yT31 + 3.3}]
well $ringL $ringB $ringR $ringT
set xtie [expr {[lindex $xcolumn 1] - 9.15}]
tie [expr {$xtie - 0.25}] $ringB [expr {$xtie + 0.25}] $ringT
via1 $ringL $ringB
track $yVREF $xRT $ringL
column2 $ringL $yVREF $ringB

# Inverters below the tree, each 4.5 um right of its level's true bus: PMOS in one n-well on
# VDDL, NMOS in a substrate ring on VSS
set yP -13.0
set yN -19.5
set yB -16.0
for {set level 0} {$level < 5} {incr level} {
    set bus [expr {[lindex $xcolumn [lindex $column $level]] + 9.0 + 7.0 * [lindex $pair $level]}]
    set xi [expr {$bus + 4.5}]
    lappend inverters $xi
    place $pullup $xi $yP
    place $pulldown $xi $yN
    foreach side {-0.415 0.415} {
        rect metal1 [expr {$xi + $side - 0.1}] [expr {$yN - 0.6}] [expr {$xi + $side + 0.1}] $yN
    }
    rect poly [expr {$xi - 0.225}] [expr {$yN + 0.2}] [expr {$xi + 0.225}] [expr {$yN + 0.82}]
    rect pc [expr {$xi - 0.15}] [expr {$yN + 0.45}] [expr {$xi + 0.15}] [expr {$yN + 0.75}]
    rect via1 [expr {$xi - 0.15}] [expr {$yN + 0.45}] [expr {$xi + 0.15}] [expr {$yN + 0.75}]
    foreach yd [list $yP $yN] yg [list [expr {$yP + 0.425}] [expr {$yN + 0.6}]] {
        rect metal2 [expr {$xi - 0.115}] $yg [expr {$xi + 0.115}] [expr {$yd + 1.35}]
        track [expr {$yd + 1.2}] $xi $bus
        via2 $bus [expr {$yd + 1.2}]
    }
    column2 [expr {$xi + 1.0}] $yN $yP
    foreach yd [list [expr {$yP - 0.095}] $yN] {
        track $yd [expr {$xi + 0.415}] [expr {$xi + 1.0}]
    }
    track $yB [expr {$xi + 1.0}] [expr {$bus + 1.0}]
    via2 [expr {$bus + 1.0}] $yB
    column2 [expr {$xi - 0.415}] [expr {$yP - 1.6}] $yP
    via1 [expr {$xi - 0.415}] [expr {$yP - 1.6}]
    column2 [expr {$xi - 0.415}] [expr {$yN - 1.6}] $yN
    via1 [expr {$xi - 0.415}] [expr {$yN - 1.6}]
    riser $bus $yPin [expr {$yT31 + 1.0}]
    riser [expr {$bus + 1.0}] $yB [expr {$yT31 + 1.0}]
}
set x0 [expr {[lindex $inverters 0] - 2.0}]
set x1 [expr {[lindex $inverters end] + 2.0}]
well $x0 [expr {$yP - 1.6}] $x1 [expr {$yP + 1.6}]
box $x0 [expr {$yN - 1.6}] $x1 [expr {$yN + 1.6}]
sg13g2::subconn_guard_draw

# VSS along the bottom to the substrate ring
track $yVSS $xRB10 [expr {$x0 + 1.0}]
column2 [expr {$x0 + 1.0}] $yVSS [expr {$yN - 1.6}]
via1 [expr {$x0 + 1.0}] [expr {$yN - 1.6}]

# ports on Metal3 along the bottom edge
set xVSCALE [expr {[lindex $xcolumn 1] + [lindex $riserAt 4]}]
via2 0.0 $yVREF
riser 0.0 $yVREF $yPin
via2 -2.0 $yVSS
riser -2.0 $yVSS $yPin
riser $xVSCALE $yPin $out(4,0)
via12 $x1 $yP
riser $x1 $yP $yPin
set n 1
foreach {name x} [list VREF 0.0 VSCALE $xVSCALE VDDL $x1 VIN 4.0 VSS -2.0] {
    pin $name $x $yPin $n
    incr n
}
for {set level 0} {$level < 5} {incr level} {
    pin TRIM$level [expr {[lindex $inverters $level] - 4.5}] $yPin $n
    incr n
}

select top cell
gds write $top.gds
quit -noprompt
