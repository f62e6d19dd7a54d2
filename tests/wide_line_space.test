# tests/wide_line_space.test: rules/wide_line_space.py on test-made layouts and on inputs it must refuse
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rule [file join $root rules wide_line_space.py]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-wide-line-space-test-[pid]]
file delete -force $tmp
file mkdir $tmp
# the kit's PCell library writes fixed file names under TMPDIR, so the klayout runs here use a folder of their own
set env(TMPDIR) $tmp

proc spit {path text} {
    set f [open $path w]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# Runs a command; returns {exit-status output}, stderr with stdout.
proc run {args} {
    set status [catch {exec {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "$code"}]
        # exec adds this line of its own to the output of a command that exits non-zero
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# The check on one test-made layout, cell space_demo.
proc check {name} {
    global python rule tmp made
    if {[lindex $made 0] ne "0"} { error "tests/wide_line_space_cases.py failed: [lindex $made 1]" }
    return [run $python $rule [file join $tmp $name.gds] space_demo]
}

set made [run $python [file join $root tests wide_line_space_cases.py] $tmp]
set pass {wide_line_space: space_demo: PASS, 10 rules of the space beside a wide line hold on Metal1 to Metal5}

# ---------------------------------------------------------------- Mn.e on Metal5

test wide_line_space-pad-past {a 1.46 um pad 0.235 um beside a 2 um line, both wide, fails M5.e} -body {
    check m5_pad_0235
} -result {1 {wide_line_space: space_demo: M5.e: 0.235 um apart over a run of 1.460 um, at (2.117, 1.730) um; beside a line wider than 0.39 um over a run of more than 1 um the space must be 0.24 um
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-pad-at {the same pad 0.24 um beside the line passes} -body {
    check m5_pad_0240
} -result [list 0 $pass]

test wide_line_space-narrow-right {a 0.2 um line 0.22 um right of a wide one fails} -body {
    check m5_narrow_right
} -result {1 {wide_line_space: space_demo: M5.e: 0.220 um apart over a run of 2.000 um, at (2.110, 2.000) um; beside a line wider than 0.39 um over a run of more than 1 um the space must be 0.24 um
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-narrow-left {a 0.2 um line 0.22 um left of a wide one fails} -body {
    check m5_narrow_left
} -result {1 {wide_line_space: space_demo: M5.e: 0.220 um apart over a run of 2.000 um, at (-0.110, 2.000) um; beside a line wider than 0.39 um over a run of more than 1 um the space must be 0.24 um
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-width-at {two lines 0.39 um wide, neither wider, pass at 0.22 um} -body {
    check m5_width_039
} -result [list 0 $pass]

test wide_line_space-width-past {a line 0.40 um wide beside one of 0.39 um fails at 0.22 um} -body {
    check m5_width_040
} -result {1 {wide_line_space: space_demo: M5.e: 0.220 um apart over a run of 2.000 um, at (0.510, 2.000) um; beside a line wider than 0.39 um over a run of more than 1 um the space must be 0.24 um
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-run-at {a parallel run of 1.00 um passes at 0.22 um} -body {
    check m5_run_100
} -result [list 0 $pass]

test wide_line_space-run-past {a parallel run of 1.01 um fails at 0.22 um} -body {
    check m5_run_101
} -result {1 {wide_line_space: space_demo: M5.e: 0.220 um apart over a run of 1.010 um, at (2.110, 1.505) um; beside a line wider than 0.39 um over a run of more than 1 um the space must be 0.24 um
wide_line_space: space_demo: FAIL, 1 finding}}

# ---------------------------------------------------------------- Mn.f and M1.e, the other metals

test wide_line_space-f-past {0.595 um beside a line 10.01 um wide over 10.01 um fails M5.f} -body {
    check m5_f_0595
} -result {1 {wide_line_space: space_demo: M5.f: 0.595 um apart over a run of 10.010 um, at (10.307, 6.005) um; beside a line wider than 10 um over a run of more than 10 um the space must be 0.6 um
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-f-at {0.6 um beside the same line passes} -body {
    check m5_f_0600
} -result [list 0 $pass]

test wide_line_space-m1-past {0.215 um beside a Metal1 line 0.31 um wide fails M1.e} -body {
    check m1_e_0215
} -result {1 {wide_line_space: space_demo: M1.e: 0.215 um apart over a run of 2.000 um, at (0.417, 2.000) um; beside a line wider than 0.3 um over a run of more than 1 um the space must be 0.22 um
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-m1-at {0.22 um beside the same Metal1 line passes} -body {
    check m1_e_0220
} -result [list 0 $pass]

test wide_line_space-metals {0.235 um beside a wide line fails on Metal2, Metal3 and Metal4, each under its own rule} -body {
    lmap n {2 3 4} {
        lassign [check m${n}_e_0235] status output
        list $status [regexp -all "M$n\\.e: 0\\.235 um apart" $output]
    }
} -result {{1 1} {1 1} {1 1}}

# ---------------------------------------------------------------- inputs it cannot judge

test wide_line_space-no-metal {a cell with no shape on Metal1 to Metal5 fails} -body {
    check no_metal
} -result {1 {wide_line_space: space_demo: no shape on Metal1 to Metal5 in cell space_demo
wide_line_space: space_demo: FAIL, 1 finding}}

test wide_line_space-missing {a missing GDS is refused} -body {
    run $python $rule [file join $tmp nothing.gds] space_demo
} -match glob -result {2 {wide_line_space: error: no GDS file at *nothing.gds}}

test wide_line_space-garbled {a text file is refused} -body {
    run $python $rule [spit [file join $tmp text.gds] "this is a text file, not a GDS stream\n"] space_demo
} -match glob -result {2 {wide_line_space: error: * is not a GDS stream*}}

test wide_line_space-unknown-cell {a cell that the file does not hold is refused} -body {
    run $python $rule [file join $tmp m5_pad_0240.gds] lunt_nothing
} -match glob -result {2 {wide_line_space: error: no cell lunt_nothing in *m5_pad_0240.gds (its top cells: space_demo)}}

test wide_line_space-no-argument {a missing argument is refused} -body {
    run $python $rule [file join $tmp m5_pad_0240.gds]
} -result {2 {wide_line_space: error: usage: python3 rules/wide_line_space.py PATH NAME}}

test wide_line_space-klayout {the Makefile's form, klayout -zz -r with -rd gds and -rd cell, gives the same verdict} -body {
    run klayout -zz -r $rule -rd gds=[file join $tmp m5_pad_0235.gds] -rd cell=space_demo
} -result {1 {wide_line_space: space_demo: M5.e: 0.235 um apart over a run of 1.460 um, at (2.117, 1.730) um; beside a line wider than 0.39 um over a run of more than 1 um the space must be 0.24 um
wide_line_space: space_demo: FAIL, 1 finding}}

file delete -force $tmp
cleanupTests
