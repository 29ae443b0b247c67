# Head share of every section of the trim divider's rppd string

source [file join [file dirname [file normalize [info script]]] divider_area.tcl]

namespace eval divider_heads {
    variable temperatures {-20 100}
}

# Sections of the string: rppd instances joined through nets that only two rppd ends touch.
# Each section is a list of instance dicts.
proc divider_heads::sections {text name} {
    lassign [divider_area::subckt $text $name] body ports
    set devices [divider_area::resistors $body]
    foreach port $ports {
        dict set others [string toupper $port] 1
    }
    set ends [dict create]
    foreach line [divider_area::lines $body] {
        if {![string match -nocase x* $line]} {
            continue
        }
        regsub -all {\s*=\s*} $line = line
        set positional [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set nets [lrange $positional 1 end-1]
        if {[string tolower [lindex $positional end]] eq "rppd"} {
            foreach net [lrange $nets 0 1] {
                dict lappend ends [string toupper $net] [lindex $positional 0]
            }
            set nets [lrange $nets 2 end]
        }
        foreach net $nets {
            dict set others [string toupper $net] 1
        }
    }

    # join the two instances on every inner net
    foreach device $devices {
        set name [dict get $device name]
        set group($name) $name
    }
    dict for {net names} $ends {
        if {[dict exists $others $net] || [llength $names] != 2} {
            continue
        }
        lassign $names first second
        set from $group($second)
        set to $group($first)
        foreach name [array names group] {
            if {$group($name) eq $from} {
                set group($name) $to
            }
        }
    }

    set found [dict create]
    foreach device $devices {
        dict lappend found $group([dict get $device name]) $device
    }
    return [dict values $found]
}

# Worst head share over sections and temperatures. resistance holds, for each instance name and
# temperature, its resistance and that of its two heads.
proc divider_heads::worst {sections resistance temperatures} {
    set worst {}
    foreach section $sections {
        foreach temperature $temperatures {
            set heads 0.0
            set total 0.0
            set names {}
            foreach device $section {
                set name [dict get $device name]
                lassign [dict get $resistance $name $temperature] whole ends
                if {!($whole > 0 && $ends >= 0 && $ends < $whole)} {
                    error "$name at $temperature C: $ends ohm of heads in $whole ohm"
                }
                set heads [expr {$heads + $ends}]
                set total [expr {$total + $whole}]
                lappend names $name
            }
            set share [expr {100.0 * $heads / $total}]
            if {$worst eq "" || $share > [dict get $worst share]} {
                set worst [dict create share $share section $names temperature $temperature]
            }
        }
    }
    return $worst
}

# A mismatch sample's header with the nominal libraries. The two copies of an instance would draw
# different mismatch, which no longer cancels in 2 R(l) - R(2l), and the heads carry no mismatch.
proc divider_heads::nominal_header {text} {
    regsub -all -line -nocase {^(\s*\.lib\s+\S+\s+\S+)_mismatch\s*$} $text {\1}
}

# Deck with each instance at its own length and at twice it, a 0 V source reading each current.
# The heads are 2 R(l) - R(2l), formed in the deck because echo keeps only six digits.
proc divider_heads::deck {sections header} {
    variable temperatures
    set lines [list "* trim divider head share, written by scripts/divider_heads.tcl" \
        [string trimright [nominal_header $header]] "vdrive drive 0 0.1"]
    set index 0
    foreach section $sections {
        foreach device $section {
            dict with device {
                foreach {tag length} [list s $l d [expr {2.0 * $l}]] {
                    lappend lines "x${tag}$index drive n${tag}$index 0 rppd w=$w l=$length b=$b m=1"
                    lappend lines "v${tag}$index n${tag}$index 0 0"
                }
            }
            incr index
        }
    }
    lappend lines .control
    foreach temperature $temperatures {
        lappend lines "set temp=$temperature" op
        set index 0
        foreach section $sections {
            foreach device $section {
                lappend lines "let whole = 0.1/i(vs$index)" "let ends = 2*whole - 0.1/i(vd$index)"
                lappend lines "echo @@ [dict get $device name] $temperature \$&whole \$&ends"
                incr index
            }
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# Resistances from the echo lines of the deck, every instance at every temperature
proc divider_heads::parse {output sections} {
    variable temperatures
    set resistance [dict create]
    foreach {-> name temperature whole ends} [regexp -all -inline -line {^@@ (\S+) (\S+) (\S+) (\S+)$} $output] {
        foreach value [list $whole $ends] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "$name at $temperature C: '$value' is not a number"
            }
        }
        dict set resistance $name $temperature [list $whole $ends]
    }
    foreach section $sections {
        foreach device $section {
            foreach temperature $temperatures {
                if {![dict exists $resistance [dict get $device name] $temperature]} {
                    error "no resistance of [dict get $device name] at $temperature C"
                }
            }
        }
    }
    return $resistance
}

if {[info exists argv0] && [file tail $argv0] eq "divider_heads.tcl"} {
    proc fail {message} {
        puts stderr "divider_heads: $message"
        exit 1
    }
    foreach name {DIR HEADER NETLIST} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            fail "SIGNOFF_$name is not set"
        }
    }
    if {[catch {
        set sections [divider_heads::sections [measure::read_file $::env(SIGNOFF_NETLIST) netlist] trim_divider]
        set deck [file join $::env(SIGNOFF_DIR) heads.sp]
        set channel [open $deck w]
        puts $channel [divider_heads::deck $sections [measure::read_file $::env(SIGNOFF_HEADER) header]]
        close $channel
        set output [exec ngspice -b $deck 2>@1]
        set log [open [file join $::env(SIGNOFF_DIR) heads.log] w]
        puts $log $output
        close $log
        if {[regexp -nocase {\m(error|fatal)\M[^\n]*} $output message]} {
            error "ngspice: $message"
        }
        foreach temperature $divider_heads::temperatures {
            if {![regexp "Doing analysis at TEMP = $temperature\\.0" $output]} {
                error "no operating point at $temperature C"
            }
        }
        set worst [divider_heads::worst $sections [divider_heads::parse $output $sections] \
            $divider_heads::temperatures]
    } message]} {
        fail $message
    }
    puts "worst section: [dict get $worst section] at [dict get $worst temperature] C"
    puts [format "sections = %d" [llength $sections]]
    puts [format "head_share_pct = %.4f" [dict get $worst share]]
}
