# clamp_amp layout: kit generators, placed in rows and wired by hand

set top clamp_amp

# device cells, one for each size
proc device {cell gen params} {
    load $cell -silent
    sg13g2::${gen}_draw [dict merge [sg13g2::${gen}_defaults] $params]
}

# Metal1 only on every terminal, so the tracks below pick their own vias
set bare {nf 1 guard 0 viasrc 0 viadrn 0 viagate 0}
device clamp_amp_pair  sg13_hv_nmos [dict merge $bare {w 8 l 4}]
device clamp_amp_tail  sg13_hv_nmos [dict merge $bare {w 2 l 4}]
device clamp_amp_load  sg13_hv_pmos [dict merge $bare {w 3 l 6}]
device clamp_amp_cc    cap_cmim {w 36 l 36}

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

# horizontal Metal2 track and vertical Metal3 riser
proc track {y x1 x2} { rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
proc riser {x y1 y2} { rect metal3 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2 }

# Place one device and note where its terminals sit. Source and drain are the
# Metal1 stripes at +-(l/2 + 0.19), the gate contacts at +-(w/2 + 0.22).
proc place {cell x y w l} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
    set sd [expr {$l / 2.0 + 0.19}]
    set g [expr {$w / 2.0 + 0.22}]
    return [list [expr {$x - $sd}] [expr {$x + $sd}] [expr {$y + $g}] [expr {$y - $g}]]
}

proc gate_via {x y} {
    square metal1 $x $y 0.105
    rect via1 [expr {$x - 0.3}] [expr {$y - 0.1}] [expr {$x + 0.3}] [expr {$y + 0.1}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.4}] [expr {$y + 0.15}]
}

# A dummy's gate is tied to both its stripes by Metal1 across its top end
proc tie_dummy {x y w l} {
    set hx [expr {$l / 2.0 + 0.34}]
    rect metal1 [expr {$x - $hx}] [expr {$y + $w / 2.0 - 0.4}] [expr {$x + $hx}] [expr {$y + $w / 2.0 + 0.325}]
}

# rows and risers
set yt 0.0
set yp 7.74
set ym 18.54
set ytop 24.5
set ybot -4.5
set ring_x 25.5
set well_x 23.2
set x_x -27.0
set x_tail -28.5
set x_vh -30.0
set x_ibcl 27.0
set x_vss 28.5
set x_vin 30.0
set x_clo 31.5

# input pair, D A B B A D (A: MN1, B: MN2)
set pitch 5.2
set order {D A B B A D}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {($i - 2.5) * $pitch}]
    lassign [place clamp_amp_pair $x $yp 8 4] d s gt gb
    switch [lindex $order $i] {
        A { via1 $d [expr {$yp + 2.4}]; via1 $s [expr {$yp + 0.8}]; gate_via $x $gt }
        B { via1 $d [expr {$yp - 0.8}]; via1 $s [expr {$yp + 0.8}]; gate_via $x $gb }
        D { tie_dummy $x $yp 8 4; via1 $d [expr {$yp - 2.4}]; via1 $s [expr {$yp - 2.4}] }
    }
}
track [expr {$yp + 4.22}] $x_vh 10.0
track [expr {$yp + 2.4}] $x_x 6.0
track [expr {$yp + 0.8}] $x_tail 10.0
track [expr {$yp - 0.8}] -5.0 $x_clo
track [expr {$yp - 2.4}] -$ring_x $ring_x
track [expr {$yp - 4.22}] -3.0 $x_clo

# tail and bias mirror, D T N T D (T: MT, N: MN0)
set order {D T N T D}
for {set i 0} {$i < 5} {incr i} {
    set x [expr {($i - 2) * $pitch}]
    lassign [place clamp_amp_tail $x $yt 2 4] d s gt gb
    switch [lindex $order $i] {
        T { via1 $d [expr {$yt + 0.55}]; via1 $s $yt; gate_via $x $gt }
        N { via1 $d [expr {$yt - 0.55}]; via1 $s $yt; gate_via $x $gt }
        D { tie_dummy $x $yt 2 4; via1 $d $yt; via1 $s $yt }
    }
}
track [expr {$yt + 1.22}] -6.0 $x_ibcl
track [expr {$yt + 0.55}] $x_tail 4.0
track $yt -$ring_x $x_vss
track [expr {$yt - 0.55}] -3.0 $x_ibcl

# PMOS mirror, D A B B A D (A: MP1, B: MP2), in one well
set pitch 7.4
set order {D A B B A D}
for {set i 0} {$i < 6} {incr i} {
    set x [expr {($i - 2.5) * $pitch}]
    lassign [place clamp_amp_load $x $ym 3 6] d s gt gb
    switch [lindex $order $i] {
        A { via1 $d [expr {$ym + 0.8}]; via1 $s $ym; gate_via $x $gt }
        B { via1 $d [expr {$ym - 0.8}]; via1 $s $ym; gate_via $x $gt }
        D { tie_dummy $x $ym 3 6; via1 $d $ym; via1 $s $ym }
    }
}
track [expr {$ym + 1.72}] $x_x 13.0
track [expr {$ym + 0.8}] $x_x 8.2
track $ym -$well_x $x_vin
track [expr {$ym - 0.8}] -8.0 $x_clo

# well ring on VIN, substrate ring on VSS
box -$well_x [expr {$ym - 3.0}] $well_x [expr {$ym + 3.0}]
sg13g2::hvnwell_draw
box -$ring_x [expr {$yt - 3.0}] $ring_x [expr {$ym + 5.0}]
sg13g2::subconn_guard_draw
foreach x [list -$well_x $well_x] { via1 $x $ym }
foreach x [list -$ring_x $ring_x] { via1 $x [expr {$yp - 2.4}]; via1 $x $yt }

# risers and their vias
riser $x_x [expr {$yp + 2.1}] [expr {$ym + 2.0}]
foreach y [list [expr {$yp + 2.4}] [expr {$ym + 0.8}] [expr {$ym + 1.72}]] { via2 $x_x $y }
riser $x_tail [expr {$yt + 0.25}] [expr {$yp + 1.1}]
foreach y [list [expr {$yt + 0.55}] [expr {$yp + 0.8}]] { via2 $x_tail $y }
riser $x_vh [expr {$yp + 3.9}] $ytop
via2 $x_vh [expr {$yp + 4.22}]
riser $x_ibcl $ybot [expr {$yt + 1.5}]
foreach y [list [expr {$yt - 0.55}] [expr {$yt + 1.22}]] { via2 $x_ibcl $y }
riser $x_vss $ybot [expr {$yt + 0.3}]
via2 $x_vss $yt
riser $x_vin [expr {$ym - 0.3}] $ytop
via2 $x_vin $ym
riser $x_clo [expr {$yp - 4.5}] $ytop
foreach y [list [expr {$yp - 4.22}] [expr {$yp - 0.8}] [expr {$ym - 0.8}]] { via2 $x_clo $y }

# compensation capacitor: top plate to CLO through TopMetal1, bottom plate to VSS
set xc 55.0
set yc 10.0
box $xc $yc $xc $yc
getcell clamp_amp_cc child 0 0 parent $xc $yc
set ys $yp
square metal3 $x_clo $ys 0.5
square via3 $x_clo $ys 0.2
square metal4 $x_clo $ys 0.5
square via4 $x_clo $ys 0.2
square metal5 $x_clo $ys 1.0
square via5 $x_clo $ys 0.5
square metal6 $x_clo $ys 1.0
rect metal6 $x_clo [expr {$ys - 1.0}] [expr {$xc - 17.0}] [expr {$ys + 1.0}]
set yv -3.0
square metal3 $x_vss $yv 0.5
square via3 $x_vss $yv 0.2
square metal4 $x_vss $yv 0.5
square via4 $x_vss $yv 0.2
square metal5 $x_vss $yv 0.5
rect metal5 $x_vss [expr {$yv - 0.5}] [expr {$xc - 18.0}] [expr {$yv + 0.5}]

# ports
set n 1
foreach {name x y} [list VH $x_vh [expr {$ytop - 0.6}] VIN $x_vin [expr {$ytop - 0.6}] \
        CLO $x_clo [expr {$ytop - 0.6}] IBCL $x_ibcl $ybot VSS $x_vss $ybot] {
    box [expr {$x - 0.3}] $y [expr {$x + 0.3}] [expr {$y + 0.6}]
    label $name c metal3
    port make $n
    incr n
}

select top cell
gds write $top.gds
quit -noprompt
