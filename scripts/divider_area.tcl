# Drawn rppd body area of a netlist, the divider_area figure

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval divider_area {
    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# A SPICE number with an optional scale suffix. Trailing letters after the scale are units and are
# ignored, as ngspice does (10um is 10u, 10m is 10 milli, 10meg is 10 mega).
proc divider_area::number {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {name factor} $scales {
        if {[string match $name* $suffix]} {
            set scale $factor
            break
        }
    }
    return [expr {$mantissa * $scale}]
}

# Logical lines: comments dropped, continuations joined
proc divider_area::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# Body of one .subckt, without its .subckt and .ends lines, and its ports
proc divider_area::subckt {text name} {
    set body {}
    set ports {}
    set inside 0
    foreach line [divider_area::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $name]} {
            set inside 1
            set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
        } elseif {$inside && $first eq ".ends"} {
            return [list [join $body \n] $ports]
        } elseif {$inside} {
            lappend body $line
        }
    }
    error "no .subckt $name"
}

# Every rppd instance as a dict of name, w, l, b and m, in metres
proc divider_area::resistors {text} {
    set found {}
    foreach line [lines $text] {
        if {![string match -nocase x* $line]} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        set words [regexp -all -inline {\S+} $line]
        set positional [lsearch -all -inline -not $words *=*]
        if {[string tolower [lindex $positional end]] ne "rppd"} {
            continue
        }
        set device [dict create name [lindex $words 0] b 0 m 1]
        foreach word [lsearch -all -inline $words *=*] {
            lassign [split $word =] key value
            set key [string tolower $key]
            if {$key in {w l b m}} {
                if {[catch {number $value} parsed]} {
                    error "[lindex $words 0]: $key=$value is not a number"
                }
                dict set device $key $parsed
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key]} {
                error "[lindex $words 0]: no $key"
            }
            if {[dict get $device $key] <= 0} {
                error "[lindex $words 0]: $key=[dict get $device $key] is not positive"
            }
        }
        set bends [dict get $device b]
        set copies [dict get $device m]
        if {$bends < 0 || $bends != round($bends) || $copies < 1 || $copies != round($copies)} {
            error "[lindex $words 0]: b=$bends m=$copies is not a whole bend and copy count"
        }
        lappend found $device
    }
    if {[llength $found] == 0} {
        error "no rppd instance"
    }
    return $found
}

# A bent rppd has b + 1 straight runs of length l; the corners are left out
proc divider_area::area_um2 {devices} {
    set area 0.0
    foreach device $devices {
        dict with device {
            set area [expr {$area + $m * ($b + 1) * $w * $l * 1e12}]
        }
    }
    return $area
}

# The divider's own subcircuit only, because a simulated cells.spice holds every cell of its bench
proc divider_area::figures {path} {
    lassign [subckt [measure::read_file $path netlist] trim_divider] body
    set devices [resistors $body]
    set count 0
    foreach device $devices {
        incr count [expr {int([dict get $device m])}]
    }
    return [dict create resistor_area_um2 [area_um2 $devices] resistor_instances $count]
}

if {[info exists argv0] && [file tail $argv0] eq "divider_area.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/divider_area.tcl NETLIST"
        exit 2
    }
    if {[catch {divider_area::figures [lindex $argv 0]} figures]} {
        puts stderr "divider_area: $figures"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
