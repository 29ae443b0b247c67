# pass_device: the pass PMOS as one guarded column of eight fingers beside C_out, 20 cmim units

drc off
snap internal
set top pass_device

proc device {cell gen params} {
    load $cell -silent
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
}

# Magic extracts one device per finger, and every PSP device costs simulation time, so the fingers
# are as long as the C_out array is high. A 250 um finger contacted at both ends has a gate time
# constant of about 0.2 ns (7 ohm/sq silicided poly), and the side ties meet LU.a.
device pass_device_mp sg13_hv_pmos {w 250 l 0.4 nf 8 guard 0 conn_gates 1 viagate 0}
device pass_device_cout cap_cmim {w 70.7 l 70.7 nx 5 ny 4}

load $top -silent
units microns

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc square {layers x y half} {
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2 n} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $n
}

# C_out centred on the origin, MP's column to its left: stripes at 0.78 um pitch from x0,
# drains on the even ones, spines of 16 um on either side
set xc -204.0
set x0 [expr {$xc - 3.12}]
set xvin [expr {$xc - 21.5}]
set xvout [expr {$xc + 21.5}]
set ytop 144.7
set ybottom -147.7

place pass_device_cout 0 0
place pass_device_mp $xc 0

# well ties around the column on VIN, substrate ring on VSS
box [expr {$xc - 4.84}] -126.0 [expr {$xc + 4.84}] 126.0
sg13g2::hvnwell_draw
box [expr {$xc - 6.99}] -128.15 [expr {$xc + 6.99}] 128.15
sg13g2::guard_ring_draw hvpsc hvpsd

# one thick-oxide block over the column and its rings, as the rings alone leave slivers
box [expr {$xc - 7.44}] -128.6 [expr {$xc + 7.44}] 128.6
units internal
property MASKHINTS_THKOX [box values]
units microns

# Straps: 48 bars of 3 um across the column, source and drain in turn, Metal3 to TopMetal1,
# each running out under its own spine of TopMetal1 and TopMetal2 (VIN left, VOUT right).
#
# Drop at 10 mA and 100 C, from the largest sheet and via resistances in the SG13G2 Process
# Specification Rev. 1.2 (2.13 and 2.14) and the sheets' temperature coefficients from 25 C.
# Sheets are 169 mohm/sq on Metal1, 130 on Metal2 to Metal5, 26.8 on TopMetal1 and 18.6 on
# TopMetal2, 11.0 for the two together. Cuts are Cont 22, Via1 to Via4 20, TopVia1 4 and
# TopVia2 2.2 ohm.
#   path                                    VIN side             VOUT side
#   Cont and Via1 along the stripes         2940, 2436  0.016    3675, 3045  0.013
#   stripes between bars, Via2              672         0.031    840         0.025
#   Via3, Via4, TopVia1, bars               7488, 2088  0.009    same        0.009
#   TopVia2 under the spine                 1008        0.002    1096        0.002
#   spine, 16 um wide                       fed mid     0.014    to the pin  0.071
#   total                                               0.072 ohm            0.12 ohm
# Current density (same document, 2.15, rated at 105 C): stripe segments carry under 0.07 mA
# against 0.36 mA (Metal1) and 0.6 mA (Metal2), a bar 0.42 mA against 6 mA on Metal3 alone,
# a Cont or via under 0.02 mA against 0.3 to 10 mA, and each spine 10 mA against 240 mA.
for {set j 0} {$j < 48} {incr j} {
    set yc [expr {-122.2 + 5.2 * $j}]
    set y1 [expr {$yc - 1.5}]
    set y2 [expr {$yc + 1.5}]
    if {$j % 2 == 0} {
        set x1 $xvin
        set x2 [expr {$xc + 3.5}]
        set first 1
    } else {
        set x1 [expr {$xc - 3.5}]
        set x2 $xvout
        set first 0
    }
    foreach layer {metal3 metal4 metal5 metal6} { rect $layer $x1 $y1 $x2 $y2 }
    for {set k $first} {$k <= 8} {incr k 2} {
        set x [expr {$x0 + 0.78 * $k}]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
    }
    rect via3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via4 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    rect via5 [expr {$x1 + 0.32}] [expr {$y1 + 0.32}] [expr {$x2 - 0.32}] [expr {$y2 - 0.32}]

    # the well ties reach VIN through the source bars
    if {$j % 2 == 0} {
        set xt [expr {$xc - 4.84}]
        rect metal1 [expr {$xt - 0.3}] [expr {$yc - 1.3}] [expr {$xt + 0.3}] [expr {$yc + 1.3}]
        rect metal2 [expr {$xt - 0.3}] [expr {$yc - 1.3}] [expr {$xt + 0.3}] [expr {$yc + 1.3}]
        rect via1 [expr {$xt - 0.25}] [expr {$yc - 1.2}] [expr {$xt + 0.25}] [expr {$yc + 1.2}]
        rect via2 [expr {$xt - 0.25}] [expr {$yc - 1.2}] [expr {$xt + 0.25}] [expr {$yc + 1.2}]
    }
}

# spines, TopMetal1 and TopMetal2 joined by TopVia2; VOUT's runs up to the pin on the top edge
foreach {x1 x2 y2} [list $xvin [expr {$xc - 5.5}] 124.0 [expr {$xc + 5.5}] $xvout $ytop] {
    rect metal6 $x1 -124.0 $x2 $y2
    rect metal7 $x1 -124.0 $x2 $y2
    rect via6 $x1 -124.0 $x2 $y2
}

# gate bars at both ends, joined by a Metal2 riser that runs down to the PG pin
set xpg [expr {$xc - 3.84}]
foreach yg {-125.22 125.22} {
    rect metal1 $xpg [expr {$yg - 0.08}] [expr {$x0 + 0.08}] [expr {$yg + 0.08}]
    square {metal1 metal2} $xpg $yg 0.15
    square via1 $xpg $yg 0.1
}
rect metal2 [expr {$xpg - 0.1}] $ybottom [expr {$xpg + 0.1}] 125.22
rect metal2 [expr {$xpg - 0.5}] $ybottom [expr {$xpg + 0.5}] -129.5

# C_out top plates: a TopMetal2 bus from the VOUT spine across the top row
rect metal7 $xvout 125.0 178.0 137.0
foreach x {-145.0 -72.5 0.0 72.5 145.0} {
    rect via6 [expr {$x - 34.0}] 125.0 [expr {$x + 34.0}] 137.0
}

# bottom plates joined below row 0, and the substrate ring brought down to them
rect metal5 [expr {$xc - 0.5}] $ybottom 180.95 -144.7
foreach x [list [expr {$xc + 0.5}] [expr {$xc + 4.5}]] {
    square {metal1 metal2 metal3 metal4 metal5} $x -128.15 0.5
    square {via1 via2 via3 via4} $x -128.15 0.4
}
rect metal5 [expr {$xc - 0.5}] $ybottom [expr {$xc + 5.5}] -127.65

# ports
pin VIN metal7 $xvin -3.0 [expr {$xvin + 2.0}] 3.0 1
pin PG metal2 [expr {$xpg - 0.5}] $ybottom [expr {$xpg + 0.5}] [expr {$ybottom + 1.0}] 2
pin VOUT metal7 [expr {$xc + 5.5}] [expr {$ytop - 2.0}] $xvout $ytop 3
pin VSS metal5 [expr {$xc - 0.5}] $ybottom [expr {$xc + 1.5}] -144.7 4

select top cell
gds write $top.gds
quit -noprompt
