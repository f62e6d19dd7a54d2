# tests/all.tcl: runs every tests/*.test file in its own tclsh and prints "N passed, N failed" last
#
# A skipped test counts as failed. A test named in tests/misses is reported and does not fail the run, and a
# test named there that did not fail does, so that the list stays true.
set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists $here/misses]} {
    set f [open $here/misses]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex [split $line] 0]
    }
    close $f
}
set passed 0; set failed 0; set missed 0; set problems {}; set failedall {}
set only [lindex $argv 0]
foreach file [lsort [glob -directory $here *.test]] {
    if {$only ne "" && ![string match $only [file tail $file]]} continue
    set code [catch {exec tclsh $file 2>@1} out]
    puts $out
    set totals [regexp -all -inline -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out]
    if {[llength $totals] != 5} {
        incr failed
        lappend problems "[file tail $file]: no tcltest totals (exit [expr {$code ? "non-zero" : 0}])"
        continue
    }
    lassign $totals - t p s f
    if {$code} {
        incr failed
        lappend problems "[file tail $file]: exited non-zero after its totals (a crash or an exit after cleanupTests)"
    }
    set failednames [regexp -all -inline -line {^==== (\S+) .* FAILED} $out]
    set listed 0
    foreach {- name} $failednames { lappend failedall $name }
    foreach {- name} $failednames {
        if {$name in $misses} { incr listed; lappend problems "[file tail $file]: $name failed, a listed miss (tests/misses)" } \
        else { lappend problems "[file tail $file]: $name FAILED" }
    }
    if {$s > 0} { lappend problems "[file tail $file]: $s skipped; a skip counts as a failure" }
    incr passed $p
    incr missed $listed
    incr failed [expr {$f - $listed + $s}]
}
# A listed miss that no longer fails makes the list untrue: it counts as a failure until it is removed.
if {$only eq ""} {
    foreach name $misses {
        if {$name ni $failedall} {
            incr failed
            lappend problems "tests/misses names $name, which did not fail: remove it from the list"
        }
    }
}
foreach p $problems { puts $p }
if {$missed} { puts "$missed listed misses (failing tests named in tests/misses)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
