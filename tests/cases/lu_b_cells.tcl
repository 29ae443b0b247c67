# Magic script: small cells for the LU.b check, each written as CELL.gds in the folder it runs in

drc off
snap internal

proc cell {name body} {
    load $name -silent
    units microns
    uplevel 1 $body
    select top cell
    gds write $name.gds
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# a 30 um strip 1 um above its tie: the top 11 um are beyond 20 um
cell lu_b_far {
    rect psd 0 -2 2 -1
    rect ndiff 0 0 2 30
}

# an 18.9 um strip: every part within 20 um
cell lu_b_near {
    rect psd 0 -2 2 -1
    rect ndiff 0 0 2 18.9
}

# two strips of 30 and 25 um on ties 40 um apart, and the same with the lengths swapped
cell lu_b_two {
    rect psd 0 -2 2 -1
    rect ndiff 0 0 2 30
    rect psd 40 -2 42 -1
    rect ndiff 40 0 42 25
}

cell lu_b_two_swapped {
    rect psd 0 -2 2 -1
    rect ndiff 0 0 2 25
    rect psd 40 -2 42 -1
    rect ndiff 40 0 42 30
}

# the far strip in an n-well is a well tap, and as pSD it is a substrate tie: neither is checked
cell lu_b_nwell {
    rect psd 0 -2 2 -1
    rect nwell -1 3 3 32
    rect nsd 0 4 2 31
}

cell lu_b_psd {
    rect psd 0 -2 2 -1
    rect psd 0 0 2 30
}

quit -noprompt
