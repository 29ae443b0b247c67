# gate_clamp: four PMOS and the five-strip rppd sense load over one n-well on VIN

drc off
snap internal
file delete -force gate_clamp.mag
load gate_clamp
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# m2 from a pin to an m3 track, with the via on the track
proc drop {x y track {width 0.2}} {
    set half [expr {$width / 2.0}]
    rect m2 [expr {$x - $half}] [expr {min($y, $track)}] [expr {$x + $half}] [expr {max($y, $track)}]
    rect via2 [expr {$x - 0.2}] [expr {$track - 0.2}] [expr {$x + 0.2}] [expr {$track + 0.2}]
}

proc pin {name x y} {
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $name c metal3
    port make
}

array set track {VIN -6.0 ND -6.0 NI -6.0 CS -6.9 PG -7.8}
array set gate_track {CLMPB 5.9 PG 6.8}

# name, x, width, left, right, gate; the generator's channel sits 0.095 um below the origin
# when only its top gate contact is drawn
set row {
    MSW 0.0 10 VIN ND CLMPB
    MSC 1.6 10 ND CS PG
    MSI 3.2  4 CS NI CLMPB
    MDI 4.8  4 NI PG PG
}
foreach {name x w left right gate} $row {
    set cell [magic::gencell_makecell sg13g2::sg13_hv_pmos w $w l 0.4 nf 1 guard 0 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um 0um
    identify $name
    drop $x [expr {$w / 2.0 + 0.125}] $gate_track($gate) 0.23
    foreach side [list [expr {$x - 0.39}] [expr {$x + 0.39}]] net [list $left $right] {
        drop $side -0.095 $track($net)
    }
}

# PG has a drain below and gates above
drop 5.8 $track(PG) $gate_track(PG) 0.3
rect via2 5.6 [expr {$track(PG) - 0.2}] 6.0 [expr {$track(PG) + 0.2}]

# RCS: strips at 1.48 um pitch, in series by m2 joins at alternate ends; CS at strip 0's
# bottom, CLMPB at strip 4's top
set xr 9.8
set cell [magic::gencell_makecell sg13g2::rppd w 1 l 22 nx 5 guard 0 bar 0]
box values 0 0 0 0
getcell $cell child 0 0 parent ${xr}um 0um
identify RCS
set strips {}
for {set i 0} {$i < 5} {incr i} { lappend strips [expr {$xr + 1.48 * ($i - 2)}] }
foreach {a b end} {0 1 11.24 1 2 -11.24 2 3 11.24 3 4 -11.24} {
    rect m2 [expr {[lindex $strips $a] - 0.43}] [expr {$end - 0.185}] \
        [expr {[lindex $strips $b] + 0.43}] [expr {$end + 0.185}]
}
drop [lindex $strips 0] -11.24 $track(CS)
drop [lindex $strips 4] 11.24 $gate_track(CLMPB)

# tracks
foreach {net x1 x2} {VIN -1.0 -0.15  ND 0.2 1.4  NI 3.4 4.6  CS 1.8 7.1  PG 5.0 6.3} {
    rect m3 $x1 [expr {$track($net) - 0.25}] $x2 [expr {$track($net) + 0.25}]
}
foreach {net x1 x2} {CLMPB -1.0 13.0  PG 1.4 6.0} {
    rect m3 $x1 [expr {$gate_track($net) - 0.25}] $x2 [expr {$gate_track($net) + 0.25}]
}

# n-well on VIN under devices and resistor, its tap ring tied to MSW's source
rect nwell -2.37 -13.37 15.17 13.37
box values -1.6um -12.6um 14.4um 12.6um
sg13g2::guard_ring_draw hvnsc hvnsd
rect m1 -1.6 -0.195 -0.4 0.005

box values -2.05um -13.05um 14.85um 13.05um
units internal
property MASKHINTS_THKOX [box values]
units microns

pin VIN -0.6 $track(VIN)
pin PG 6.05 $track(PG)
pin CLMPB -0.75 $gate_track(CLMPB)

select top cell
gds write gate_clamp.gds
quit -noprompt
