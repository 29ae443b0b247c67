# sample_core: switches in one guarded n-well on CLO, rhigh beside them, C_hold as one cmim array below

drc off
snap internal
file delete -force sample_core.mag
load sample_core
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x y orient gencell args} {
    set cell [magic::gencell_makecell sg13g2::$gencell {*}$args]
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# m2 from a device pin to an m3 bus, with the via on the bus
proc drop {x y bus {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {min($y, $bus)}] [expr {$x + $half}] [expr {max($y, $bus)}]
    rect via2 [expr {$x - 0.2}] [expr {$bus - 0.2}] [expr {$x + 0.2}] [expr {$bus + 0.2}]
}

proc stack {x y size layers} {
    set half [expr {$size / 2.0}]
    foreach layer $layers {
        rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# buses in m3: sources and drains below the row, gates above
array set bus {RO -5.0 M -6.2 VSCALE -7.4 CLO -8.6 VH -9.8
               SMP 5.0 SMPB 6.2 HOLDB 7.4 BYPB 8.6 BYP 9.8}

# switch row, 3 um pitch. Below 0.6 um the generator's gate contact sits 0.17 um from the
# source and drain Metal1, so those gates get their own contact 0.6 um above the channel.
set row {
    D1R  0 0.3  RO RO SMP
    S1   3 0.6  RO M SMPB
    D1M  6 0.3  M M SMP
    S2   9 0.6  M VH SMPB
    S3  15 0.3  M CLO HOLDB
    SB  18 1.0  VH VSCALE BYPB
}
set contact 0.415
foreach {name x w left right gate} $row {
    if {$w > 0.5} {
        place $name $x 0 0 sg13_hv_pmos w $w l 0.45 nf 1 guard 0 botc 0
        set y -0.095
        drop $x [expr {$w / 2.0 + 0.125}] $bus($gate) 0.23
    } else {
        place $name $x 0 0 sg13_hv_pmos w $w l 0.45 nf 1 guard 0 topc 0 botc 0
        set y 0
        rect poly [expr {$x - 0.225}] 0.2 [expr {$x + 0.225}] 0.82
        rect pc [expr {$x - 0.15}] 0.45 [expr {$x + 0.15}] 0.75
        rect via1 [expr {$x - 0.15}] 0.45 [expr {$x + 0.15}] 0.75
        drop $x 0.6 $bus($gate) 0.3
    }
    foreach side [list [expr {$x - $contact}] [expr {$x + $contact}]] net [list $left $right] {
        rect m1 [expr {$side - 0.1}] [expr {$y - 0.6}] [expr {$side + 0.1}] $y
        drop $side $y $bus($net)
    }
}

# n-well on CLO with its tap ring, p+ ring on VSS outside
rect nwell -2.8 -2.4 20.8 2.4
box values -2.0um -1.6um 20.0um 1.6um
sg13g2::guard_ring_draw hvnsc hvnsd
box values -4.15um -3.75um 22.15um 3.75um
sg13g2::guard_ring_draw hvpsc hvpsd

# one thick-oxide block over the rings and the bypass NMOS, as the rings alone give slivers
box values -4.6um -4.2um 27.2um 4.2um
units internal
property MASKHINTS_THKOX [box values]
units microns
rect m1 -1.5 -1.8 -1.1 -1.4
rect via1 -1.5 -1.8 -1.1 -1.4
drop -1.3 -1.6 $bus(CLO)

# bypass NMOS outside the well
place SBN 26 0 0 sg13_hv_nmos w 1.0 l 0.45 nf 1 guard 0 botc 0
drop 25.585 -0.1 $bus(VH)
drop 26.415 -0.1 $bus(VSCALE)
drop 26 0.625 $bus(BYP) 0.23

# rhigh, laid flat to the left, ends reached straight from the buses
place R1 -50 0 90 rhigh w 0.5 l 80 bar 0 guard 0
drop -9.72 0 $bus(RO)
drop -90.28 0 $bus(VSCALE)

# C_hold: 7 x 7 units of 28.4 um; CVS: one column of two to its left
set top -14.0
place CH 45.7 [expr {$top - 105.7}] 0 cap_cmim w 28.4 l 28.4 nx 7 ny 7
place CVS -75.1 [expr {$top - 30.2}] 0 cap_cmim w 28.4 l 28.4 nx 1 ny 2

# Bottom plates are joined along the top edge in m5. The top plates' m6 bar keeps 1.64 um from
# the plates, so each column's tab is carried up to it.
rect m5 -89.9 [expr {$top - 0.3}] 151.1 [expr {$top + 1.8}]
rect m6 -45.9 [expr {$top + 0.7}] 137.3 [expr {$top + 3.0}]
foreach column {-44.9 -14.7 15.5 45.7 75.9 106.1 136.3} {
    rect m6 [expr {$column - 0.82}] [expr {$top - 0.1}] [expr {$column + 0.82}] [expr {$top + 0.7}]
}

# buses
foreach {net x1 x2} {RO -10.1 3.6  M 2.4 15.0  VSCALE -90.6 26.7  CLO -1.6 15.6  VH 8.4 25.8} {
    rect m3 $x1 [expr {$bus($net) - 0.25}] $x2 [expr {$bus($net) + 0.25}]
}
foreach net {SMP SMPB HOLDB BYPB BYP} {
    rect m3 -1.5 [expr {$bus($net) - 0.25}] 27.0 [expr {$bus($net) + 0.25}]
}

# VH up to the top plates, VSCALE up to CVS, VSS from the p+ ring down to the bottom plates
stack 23.0 -10.8 2.0 {via3 via4}
stack 23.0 -10.8 1.0 via5
stack 23.0 -10.8 2.2 m6
rect m6 21.9 [expr {$top + 0.7}] 24.1 -10.8
stack -75.1 $bus(VSCALE) 2.0 {via3 via4}
stack -75.1 $bus(VSCALE) 1.0 via5
stack -75.1 $bus(VSCALE) 2.2 m6
rect m6 -75.92 [expr {$top - 0.1}] -74.28 $bus(VSCALE)
stack 20.8 -3.75 1.0 {via1 via2 via3 via4}
rect m5 20.3 $top 21.3 -3.75

# ports
pin VSCALE metal3 -90.6 -7.65 -89.6 -7.15
pin VH metal3 24.8 -10.05 25.8 -9.55
pin CLO metal3 -1.6 -8.85 -0.6 -8.35
foreach net {SMP SMPB HOLDB BYPB BYP} {
    pin $net metal3 -1.5 [expr {$bus($net) - 0.25}] -0.5 [expr {$bus($net) + 0.25}]
}
rect m3 29.0 9.55 30.0 10.05
pin VIN metal3 29.0 9.55 30.0 10.05
pin VSS metal1 8.0 3.67 9.0 3.83

select top cell
gds write sample_core.gds
quit -noprompt
