# LU.b on every part of the N+ diffusion (layout/lu_b.drc), on cells drawn by tests/cases/lu_b_cells.tcl

# a Magic script run in a folder, where it writes its GDS
proc draw {folder script} {
    exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" </dev/null >magic.log 2>&1} sh \
        $folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] $script
}

set lu_b_cells [file join $::project build test lu_b_cells]
file delete -force $lu_b_cells
file mkdir $lu_b_cells
draw $lu_b_cells [file join $::project tests cases lu_b_cells.tcl]

# the deck's exit status and its report, or the first error it gave
proc lu_b {gds top} {
    set deck [file join $::project layout lu_b.drc]
    set status [catch {exec klayout -b -r $deck -rd input=$gds -rd top=$top 2>@1} output]
    if {[regexp -line {^ERROR: In [^:]*: (.*)$} $output -> message]} {
        return [list $status $message]
    }
    set lines [lmap line [split $output \n] {
        if {![regexp {^lu_b |^  [-0-9]} $line]} continue
        string trim $line
    }]
    list $status {*}$lines
}

proc lu_b_cell {name} {
    lu_b [file join $::lu_b_cells $name.gds] $name
}

test lu-b-far {the part beyond 20 um of a 30 um strip above its tie} -body {
    lu_b_cell lu_b_far
} -result {1 {lu_b lu_b_far: 1 part(s) of N+Activ more than 20.0 um from a substrate tie} {0.000 19.000 2.000 30.000}}

test lu-b-near {a strip that ends within 20 um of its tie passes} -body {
    lu_b_cell lu_b_near
} -result {0 {lu_b lu_b_near: 0 part(s) of N+Activ more than 20.0 um from a substrate tie}}

test lu-b-two {every far part is listed, left to right} -body {
    lu_b_cell lu_b_two
} -result {1 {lu_b lu_b_two: 2 part(s) of N+Activ more than 20.0 um from a substrate tie} {0.000 19.000 2.000 30.000} {40.000 19.000 42.000 25.000}}

test lu-b-two-swapped {the same with the longer strip on the right} -body {
    lu_b_cell lu_b_two_swapped
} -result {1 {lu_b lu_b_two_swapped: 2 part(s) of N+Activ more than 20.0 um from a substrate tie} {0.000 19.000 2.000 25.000} {40.000 19.000 42.000 30.000}}

test lu-b-nwell {N+ in an n-well is not checked} -body {
    lu_b_cell lu_b_nwell
} -result {0 {lu_b lu_b_nwell: 0 part(s) of N+Activ more than 20.0 um from a substrate tie}}

test lu-b-psd {P+ outside an n-well is a tie, not N+} -body {
    lu_b_cell lu_b_psd
} -result {0 {lu_b lu_b_psd: 0 part(s) of N+Activ more than 20.0 um from a substrate tie}}

test lu-b-missing {a missing layout fails} -body {
    lu_b [file join $::lu_b_cells no_such.gds] lu_b_far
} -match glob -result {1 {lu_b: */no_such.gds does not exist}}

test lu-b-garbled {a file that is no layout fails} -body {
    lu_b [file join $::project tests cases logic_garbled.log] lu_b_far
} -match glob -result {1 {'source': Stream has unknown format*}}

test lu-b-no-cell {a layout without the named cell fails} -body {
    lu_b [file join $::lu_b_cells lu_b_far.gds] no_such_cell
} -match glob -result {1 {lu_b: */lu_b_far.gds has no cell no_such_cell}}

# the planted slip in a copy of the drawn first stage
test lu-b-planted {ea_quiet without the tie under its pair's rail fails} -body {
    set copy [file join $::project build test lu_b_planted]
    file delete -force $copy
    file mkdir [file join $copy layout]
    file copy [file join $::project layout ea_quiet.tcl] [file join $copy layout]
    exec patch -s -p1 -d $copy -i [file join $::project tests faults ea_quiet_pair_untied.patch]
    draw $copy [file join $copy layout ea_quiet.tcl]
    lrange [lu_b [file join $copy ea_quiet.gds] ea_quiet] 0 2
} -result {1 {lu_b ea_quiet: 7 part(s) of N+Activ more than 20.0 um from a substrate tie} {20.150 20.150 22.020 22.000}}
