# ldo_bias: interdigitated NMOS and PMOS mirror rows, the start-up pull-up on top, R1 below

drc off
snap internal
file delete -force ldo_bias.mag
load ldo_bias
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x y orient kind args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# m2 from a pin to an m3 track, with the via on the track
proc drop {x y track {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {min($y, $track)}] [expr {$x + $half}] [expr {max($y, $track)}]
    via2 $x $track
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc pin {name x y} {
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $name c metal3
    port make
}

# m3 tracks: NMOS sources and drains below their row, the gates of both rows between the rows,
# PMOS sources and drains above theirs
array set low {VSS -6.0 RS -6.9 VP -7.8 VN -8.7 STX -9.6}
array set mid {VN 6.0 STX 6.9 VP 7.8}
array set high {VIN 18.0 VN 18.9 VP 19.8 IBEA 20.7 IBCL 21.6 STX 22.5 VSS 25.5}

# NMOS row D N2 N2 N2 N2 N1 N2 N2 N2 N2 D, then the start-up MS2 and MS3; 8u/1u units at 2.2 um
# pitch, gate contacts on top: name, width, left, right, gate
set nmos {
    DN1 8 VSS VSS -
    MN2 8 RS VP VN
    MN2 8 RS VP VN
    MN2 8 RS VP VN
    MN2 8 RS VP VN
    MN1 8 VSS VN VN
    MN2 8 RS VP VN
    MN2 8 RS VP VN
    MN2 8 RS VP VN
    MN2 8 RS VP VN
    DN2 8 VSS VSS -
    MS2 10 VSS STX VN
    MS3 1 VN VP STX
}
set x 0.0
set n 0
foreach {name w left right gate} $nmos {
    place ${name}_[incr n] $x 0 0 sg13_hv_nmos w $w l 1 nf 1 guard 0 botc 0

    # a dummy's gate is tied to both its stripes by m1 across the gate contact
    if {$gate eq "-"} {
        rect m1 [expr {$x - 0.84}] [expr {$w / 2.0 - 0.4}] [expr {$x + 0.84}] [expr {$w / 2.0 + 0.23}]
    } else {
        drop $x [expr {$w / 2.0 + 0.125}] $mid($gate) 0.23
    }
    foreach side [list [expr {$x - 0.69}] [expr {$x + 0.69}]] net [list $left $right] {
        drop $side -0.095 $low($net)
    }
    set x [expr {$x + 2.2}]
}

# PMOS mirror row D O1 O1 P1 P2 O2 O1 O1 D, 8u/2u units at 3.2 um pitch, gate contacts below,
# every source on the left: name, right, gate
set yp 13.0
set pmos {DP1 VIN - MPO1 IBEA VP MPO1 IBEA VP MP1 VN VP MP2 VP VP MPO2 IBCL VP MPO1 IBEA VP
          MPO1 IBEA VP DP2 VIN -}
set x 0.0
foreach {name right gate} $pmos {
    place ${name}_[incr n] $x $yp 0 sg13_hv_pmos w 8 l 2 nf 1 guard 0 topc 0
    if {$gate eq "-"} {
        rect m1 [expr {$x - 1.34}] [expr {$yp - 4.23}] [expr {$x + 1.34}] [expr {$yp - 3.6}]
    } else {
        drop $x [expr {$yp - 4.125}] $mid($gate) 0.23
    }
    foreach side [list [expr {$x - 1.19}] [expr {$x + 1.19}]] net [list VIN $right] {
        drop $side [expr {$yp + 0.095}] $high($net)
    }
    set x [expr {$x + 3.2}]
}

# MS1, 0.3u/40u: at this width the generator's gate contact sits too close to the source and
# drain Metal1, so the gate gets its own contact 0.6 um above the channel
set xs 18.0
set ys 24.0
place MS1 $xs $ys 0 sg13_hv_pmos w 0.3 l 40 nf 1 guard 0 topc 0 botc 0
rect poly [expr {$xs - 0.225}] [expr {$ys + 0.2}] [expr {$xs + 0.225}] [expr {$ys + 0.82}]
rect pc [expr {$xs - 0.15}] [expr {$ys + 0.45}] [expr {$xs + 0.15}] [expr {$ys + 0.75}]
rect via1 [expr {$xs - 0.15}] [expr {$ys + 0.45}] [expr {$xs + 0.15}] [expr {$ys + 0.75}]
drop $xs [expr {$ys + 0.6}] $high(VSS) 0.3
foreach side [list [expr {$xs - 20.19}] [expr {$xs + 20.19}]] net {VIN STX} {
    rect m1 [expr {$side - 0.1}] [expr {$ys - 0.6}] [expr {$side + 0.1}] $ys
    drop $side $ys $high($net)
}

# R1: five strips of 0.5u x 25u laid along x, joined at alternate ends; RS at the top strip's
# left end, VSS at the bottom strip's right end, straight down to the p+ ring
set xr 12.0
set yr -12.6
place R1 $xr $yr 90 rppd w 0.5 l 25 nx 5 guard 0 bar 0
set left [expr {$xr - 12.78}]
set right [expr {$xr + 12.78}]
foreach {k side} {-2 left -1 right 0 left 1 right} {
    set xj [set $side]
    set y1 [expr {$yr + 0.98 * $k}]
    rect m2 [expr {$xj - 0.185}] [expr {$y1 - 0.18}] [expr {$xj + 0.185}] [expr {$y1 + 0.98 + 0.18}]
}
drop $left [expr {$yr + 1.96}] $low(RS)
rect m1 [expr {$right - 0.1}] -16.0 [expr {$right + 0.1}] [expr {$yr - 1.96}]
rect m2 [expr {$right - 0.185}] [expr {$yr - 2.31}] [expr {$right + 0.185}] [expr {$yr - 1.78}]

# risers on the right join each net's tracks across the rows
foreach {net x} {VN 29.0 VP 29.7 STX 30.4} {
    rect m2 [expr {$x - 0.15}] $low($net) [expr {$x + 0.15}] $high($net)
    foreach y [list $low($net) $mid($net) $high($net)] { via2 $x $y }
}
rect m2 30.95 $low(VSS) 31.25 $high(VSS)
via2 31.1 $low(VSS)
via2 31.1 $high(VSS)

# tracks
foreach {net x1 x2} {VSS -5.1 31.3  RS -1.0 19.3  VP 2.7 29.9  VN 11.5 29.2  STX 24.7 30.6} {
    rect m3 $x1 [expr {$low($net) - 0.25}] $x2 [expr {$low($net) + 0.25}]
}
foreach {net x1 x2} {VN 2.0 29.2  STX 26.2 30.6  VP 3.0 29.9} {
    rect m3 $x1 [expr {$mid($net) - 0.25}] $x2 [expr {$mid($net) + 0.25}]
}
foreach {net x1 x2} {VIN -4.6 27.0  VN 10.6 29.2  VP 13.8 29.9  IBEA -4.6 23.6  IBCL -4.6 17.4
                     STX 30.2 38.4  VSS 17.8 31.3} {
    rect m3 $x1 [expr {$high($net) - 0.25}] $x2 [expr {$high($net) + 0.25}]
}

# n-well on VIN for both PMOS rows, tap ring tied to the left dummy's source; p+ ring on VSS
# around the cell, reached from the VSS track at its left end
rect nwell -4.11 7.33 40.11 26.37
box values -3.34um 8.1um 39.34um 25.6um
sg13g2::guard_ring_draw hvnsc hvnsd
rect m1 -3.34 [expr {$yp - 0.1}] -1.19 [expr {$yp + 0.1}]
box values -5.1um -16.0um 41.1um 27.3um
sg13g2::guard_ring_draw hvpsc hvpsd
rect m1 -5.4 [expr {$low(VSS) - 0.3}] -4.8 [expr {$low(VSS) + 0.3}]
rect via1 -5.25 [expr {$low(VSS) - 0.15}] -4.95 [expr {$low(VSS) + 0.15}]
rect m2 -5.4 [expr {$low(VSS) - 0.3}] -4.8 [expr {$low(VSS) + 0.3}]
via2 -5.1 $low(VSS)

# every device is thick-oxide; one block over the whole cell avoids slivers between the rings
box values -5.55um -16.45um 41.55um 27.75um
units internal
property MASKHINTS_THKOX [box values]
units microns

pin VIN -4.35 $high(VIN)
pin VSS -4.35 $low(VSS)
pin IBEA -4.35 $high(IBEA)
pin IBCL -4.35 $high(IBCL)

select top cell
gds write ldo_bias.gds
quit -noprompt
