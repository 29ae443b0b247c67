# Resistor area of the divider netlist, on netlists with known answers
source [file join $::project scripts divider_area.tcl]

proc area_of {name} {
    divider_area::figures [file join $::project tests cases $name]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test divider-area-known {every rppd body counts, with its copies and bent runs, other devices do not} -body {
    set figures [area_of divider_known.spice]
    list [near [dict get $figures resistor_area_um2] 4117.576 1e-3] [dict get $figures resistor_instances]
} -result {1 5}

test divider-area-milli {m is milli, so an 11 mm body reads a thousand times an 11 um one} -body {
    near [dict get [area_of divider_milli.spice] resistor_area_um2] 43677.976 1e-3
} -result 1

test divider-area-suffixes {scale suffixes and units after them} -body {
    lmap text {18u 18um 10e-6 0.5m 2meg 3.6U 1.2k} {format %.6g [divider_area::number $text]}
} -result {1.8e-05 1.8e-05 1e-05 0.0005 2e+06 3.6e-06 1200}

test divider-area-garbled {an unparsable length fails} -body {
    area_of divider_garbled.spice
} -returnCodes error -match glob -result {XR1: l=1.1.0u is not a number}

test divider-area-no-length {an rppd without a length fails} -body {
    area_of divider_no_length.spice
} -returnCodes error -match glob -result {XR1: no l}

test divider-area-no-rppd {a netlist without rppd fails} -body {
    area_of divider_no_rppd.spice
} -returnCodes error -result {no rppd instance}

test divider-area-missing {a missing netlist fails} -body {
    area_of no_such.spice
} -returnCodes error -match glob -result {no netlist at *no_such.spice}

test divider-area-own-cell {only the trim_divider subcircuit counts, not another cell's rppd} -body {
    near [dict get [area_of divider_sections.spice] resistor_area_um2] 4519.92 1e-3
} -result 1

test divider-area-no-divider {a netlist without the trim_divider subcircuit fails} -body {
    area_of divider_heads_header.spice
} -returnCodes error -result {no .subckt trim_divider}
