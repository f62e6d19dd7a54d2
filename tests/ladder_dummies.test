# tests/ladder_dummies.test: rules/ladder_dummies.py on a lunt_ladder drawn here and on broken copies of it
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rule [file join $root rules ladder_dummies.py]
set edit [file join $root tests ladder_dummies_edit.py]
set sizes [file join $root tests cases sizes-ladder.json]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-ladder-dummies-test-[pid]]
set runs 0
file delete -force $tmp
file mkdir $tmp
# the kit's PCell library writes fixed file names under TMPDIR, so the klayout runs here use a folder of their own
set env(TMPDIR) $tmp
set built [file join $tmp lunt_ladder.gds]

proc spit {path bytes} {
    set f [open $path wb]
    try { puts -nonewline $f $bytes } finally { close $f }
    return $path
}

# Runs a command with TMPDIR set to a folder of its own (the kit's SG13_dev library writes fixed-name files into
# the temporary folder while KLayout starts); returns {exit-status output}.
proc run {args} {
    global env tmp
    set folder $tmp/run-[incr ::runs]
    file mkdir $folder
    set saved $env(TMPDIR)
    set env(TMPDIR) $folder
    try {
        set status [catch {exec {*}$args 2>@1} output options]
    } finally {
        set env(TMPDIR) $saved
    }
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "$code $output"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trimright $output \n]]
}

proc check {gds {cell lunt_ladder}} {
    global rule
    set cmd [list klayout -zz -r $rule]
    if {$gds ne ""} { lappend cmd -rd gds=$gds }
    if {$cell ne ""} { lappend cmd -rd cell=$cell }
    return [run {*}$cmd]
}

proc findings {output} {
    return [lrange [split $output \n] 0 end-1]
}

# ---- draw lunt_ladder from the test's sizes, and the broken copies ----
lassign [run klayout -zz -r [file join $root blocks lunt_vga layout lunt_ladder.py] -rd sizes=$sizes -rd out=$built] \
    drawn drawn_note
set have_built [expr {$drawn eq "0" && [file exists $built]}]
set edits {nodummy_left nodummy_right floating_left floating_right half_left nounits}
set made 1
set edits_note "lunt_ladder was not drawn from tests/cases/sizes-ladder.json (exit $drawn): $drawn_note"
if {$have_built} { lassign [run $python $edit $built lunt_ladder $tmp {*}$edits] made edits_note }
testConstraint built $have_built
testConstraint edited [expr {$made eq "0"}]

# The point (x y) in um that the edit script names for EDIT.
proc edited_at {name} {
    global edits_note
    if {![regexp -line "^edit $name: .*\\((\[-0-9.\]+), (\[-0-9.\]+)\\) um" $edits_note -> x y]} { error "no point for $name in: $edits_note" }
    return [list $x $y]
}

# The x of the cut that the edit script names for EDIT.
proc cut_at {name} {
    global edits_note
    if {![regexp -line "^edit $name: cut Metal1 at x = (\[-0-9.\]+) um" $edits_note -> x]} { error "no cut for $name in: $edits_note" }
    return $x
}

# (side x y heads) of a finding line on an end unit, or "" for another line.
proc end_finding {line} {
    if {[regexp {: row at y = [-0-9.]+ um: its (left|right) end unit at \(([-0-9.]+), ([-0-9.]+)\) um has (\d) of its 2 heads on vss$} \
            $line -> side x y heads]} {
        return [list $side $x $y $heads]
    }
    return ""
}

# ---- 1: the drawn ladder passes ----
test ladder_dummies-1.1 {the drawn lunt_ladder passes, every row of units counted} -constraints built -body {
    regexp {in (\d+) rows of} $drawn_note -> rows
    lassign [check $built] status output
    list $status [expr {$output eq "ladder_dummies: lunt_ladder: PASS, $rows rows of units, each ended by a dummy tied to vss on both sides"}]
} -result {0 1}

test ladder_dummies-1.2 {the second form, $PYTHON_EXE rules/ladder_dummies.py PATH NAME, gives the same line} -constraints built -body {
    lassign [run $python $rule $built lunt_ladder] status output
    list $status [expr {$output eq [lindex [check $built] 1]}]
} -result {0 1}

# ---- 2: a dummy removed ----
# With the left dummy of the lowest row gone, that row's left end is its first string unit, which lies right of
# the removed one and has no head on vss; the right end alike.
test ladder_dummies-2.1 {a copy without the lowest row's left dummy fails on that row's left end only} -constraints edited -body {
    lassign [check $tmp/nodummy_left.gds] status output
    lassign [findings $output] line
    lassign [end_finding $line] side x y heads
    lassign [edited_at nodummy_left] x0 y0
    list $status [llength [findings $output]] $side $heads [expr {$x > $x0 && $y == $y0}] [lindex [split $output \n] end]
} -result {1 1 left 0 1 {ladder_dummies: lunt_ladder: FAIL, 1 finding}}

test ladder_dummies-2.2 {a copy without the lowest row's right dummy fails on that row's right end only} -constraints edited -body {
    lassign [check $tmp/nodummy_right.gds] status output
    lassign [findings $output] line
    lassign [end_finding $line] side x y heads
    lassign [edited_at nodummy_right] x0 y0
    list $status [llength [findings $output]] $side $heads [expr {$x < $x0 && $y == $y0}]
} -result {1 1 right 0 1}

# ---- 3: a dummy left floating ----
test ladder_dummies-3.1 {a copy whose lowest row's left dummy has its Metal1 tie cut fails on that dummy, both heads off vss} -constraints edited -body {
    lassign [check $tmp/floating_left.gds] status output
    lassign [findings $output] line
    lassign [end_finding $line] side x y heads
    list $status [llength [findings $output]] $side $heads [expr {$x - 2.0 > [cut_at floating_left]}]
} -result {1 1 left 0 1}

test ladder_dummies-3.2 {a copy whose lowest row's right dummy has its Metal1 tie cut fails on that dummy} -constraints edited -body {
    lassign [check $tmp/floating_right.gds] status output
    lassign [findings $output] line
    lassign [end_finding $line] side x y heads
    list $status [llength [findings $output]] $side $heads [expr {$x + 2.0 < [cut_at floating_right]}]
} -result {1 1 right 0 1}

test ladder_dummies-3.3 {a dummy with only its top head cut off vss fails: one of its two heads is not enough} -constraints edited -body {
    lassign [check $tmp/half_left.gds] status output
    lassign [findings $output] line
    list $status [llength [findings $output]] [lrange [end_finding $line] 0 0] [lindex [end_finding $line] 3]
} -result {1 1 left 1}

# ---- 4: no units ----
test ladder_dummies-4.1 {a copy without PolyRes fails: no ladder unit} -constraints edited -body {
    check $tmp/nounits.gds
} -result {1 {ladder_dummies: lunt_ladder: no ladder unit (PolyRes 128/0) in cell lunt_ladder
ladder_dummies: lunt_ladder: FAIL, 1 finding}}

# ---- 5: inputs the check refuses ----
test ladder_dummies-5.1 {a missing GDS is refused, exit 2} -body {
    check $tmp/nothing.gds
} -result [list 2 "ladder_dummies: error: no GDS file at $tmp/nothing.gds"]

test ladder_dummies-5.2 {a text file is refused as no GDS stream, exit 2} -body {
    check [spit $tmp/text.gds "this is a text file, not a GDS stream\n"]
} -result [list 2 "ladder_dummies: error: $tmp/text.gds is not a GDS stream: it does not begin with a GDS HEADER record"]

test ladder_dummies-5.3 {a GDS cut off after 600 bytes is refused, exit 2} -constraints built -body {
    set f [open $built rb]; set head [read $f 600]; close $f
    lassign [check [spit $tmp/truncated.gds $head]] status output
    list $status [string match "ladder_dummies: error: cannot read $tmp/truncated.gds as GDS: *" $output]
} -result {2 1}

test ladder_dummies-5.4 {an unknown cell is refused, exit 2} -constraints built -body {
    lassign [check $built lunt_nothing] status output
    list $status [string match "ladder_dummies: error: no cell lunt_nothing in $built (its top cells: lunt_ladder)" $output]
} -result {2 1}

test ladder_dummies-5.5 {a missing cell argument is refused, exit 2} -constraints built -body {
    check $built ""
} -result {2 {ladder_dummies: error: usage: klayout -zz -r rules/ladder_dummies.py -rd gds=PATH -rd cell=NAME}}

cleanupTests
file delete -force $tmp
