# level_shift: one row between a VDDL well and a VIN well, with m3 tracks above and below

drc off
snap internal
file delete -force level_shift.mag
load level_shift
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x kind w} {
    set cell [magic::gencell_makecell sg13g2::$kind w $w l 0.45 nf 1 guard 0 botc 0]
    box values 0 0 0 0
    getcell $cell child 0 0 parent ${x}um 0um
    identify $name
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

# tracks: supplies, then signals below the row; gates above. LATCH keeps away from the tracks that
# swing against it (LATCHB and OUTB), since their coupling counts twice on the latch's flip.
array set track {VDDL -3.0 VSS -3.0 VIN -3.0 INB -3.9 LATCHB -3.9 OUTB -4.8 OUT -5.7 LATCH -6.6}
array set gate_track {IN 3.0 LATCH 3.0 INB 4.2 LATCHB 4.2 OUTB 5.1}

# name, x, kind, width, left, right, gate
set row {
    M1   0.0 sg13_hv_pmos 3.0 VDDL INB IN
    M2   3.8 sg13_hv_nmos 1.5 INB VSS IN
    M3   5.4 sg13_hv_nmos 4.0 VSS LATCHB IN
    M4   7.0 sg13_hv_nmos 4.0 LATCH VSS INB
    M8   8.6 sg13_hv_nmos 1.0 VSS OUTB LATCH
    M10 10.2 sg13_hv_nmos 1.0 OUT VSS OUTB
    M5  14.2 sg13_hv_pmos 0.5 LATCHB VIN LATCH
    M6  15.8 sg13_hv_pmos 0.5 VIN LATCH LATCHB
    M7  17.4 sg13_hv_pmos 2.0 OUTB VIN LATCH
    M9  19.0 sg13_hv_pmos 2.0 VIN OUT OUTB
}
foreach {name x kind w left right gate} $row {
    place $name $x $kind $w
    drop $x [expr {$w / 2.0 + 0.125}] $gate_track($gate) 0.23
    foreach side [list [expr {$x - 0.415}] [expr {$x + 0.415}]] net [list $left $right] {
        drop $side -0.095 $track($net)
    }
}

# nets that have both a drain below and a gate above, joined across the row in m2
foreach {net x} {INB 2.0 LATCH 11.3 LATCHB 12.3 OUTB 12.95} {
    drop $x $track($net) $gate_track($net) 0.3
    rect via2 [expr {$x - 0.2}] [expr {$track($net) - 0.2}] [expr {$x + 0.2}] [expr {$track($net) + 0.2}]
}

# tracks
foreach {net x1 x2} {VDDL -1.0 0.0  VSS 3.8 11.0  VIN 14.0 19.8  INB -0.2 3.6  LATCHB 5.6 14.0
                     LATCH 6.4 16.4  OUTB 8.8 17.2  OUT 9.6 20.2} {
    rect m3 $x1 [expr {$track($net) - 0.25}] $x2 [expr {$track($net) + 0.25}]
}
foreach {net x1 x2} {IN -1.0 5.6  LATCH 8.4 17.6  INB 1.8 7.2  LATCHB 11.2 16.0  OUTB 10.0 20.2} {
    rect m3 $x1 [expr {$gate_track($net) - 0.25}] $x2 [expr {$gate_track($net) + 0.25}]
}

# wells with their tap rings, each tied to a source stripe of its own well, and a p+ ring on VSS
rect nwell -2.37 -3.37 2.37 3.37
box values -1.6um -2.6um 1.6um 2.6um
sg13g2::guard_ring_draw hvnsc hvnsd
rect m1 -0.515 -2.6 -0.315 -0.095
rect nwell 11.43 -3.37 21.37 3.37
box values 12.2um -2.6um 20.6um 2.6um
sg13g2::guard_ring_draw hvnsc hvnsd
rect m1 14.515 -2.6 14.715 -0.095
box values -3.3um -4.3um 22.3um 4.3um
sg13g2::guard_ring_draw hvpsc hvpsd
rect m1 4.885 -4.3 5.085 -0.095

# every device is thick-oxide, and one block over the whole cell avoids slivers between the rings
box values -3.75um -4.75um 22.75um 4.75um
units internal
property MASKHINTS_THKOX [box values]
units microns

pin VDDL -0.75 $track(VDDL)
pin VSS 10.75 $track(VSS)
pin VIN 19.55 $track(VIN)
pin IN -0.75 $gate_track(IN)
pin OUT 19.95 $track(OUT)
pin OUTB 19.95 $gate_track(OUTB)

select top cell
gds write level_shift.gds
quit -noprompt
