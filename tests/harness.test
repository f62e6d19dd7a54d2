# tests/harness.test: tests/all.tcl counts a crash, a skip and a stale listed miss as failures
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-harness-test-[pid]]

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path wb]
    try { puts -nonewline $f $text } finally { close $f }
}

# A folder holding a copy of all.tcl, the test files FILES (name => text) and the misses MISSES; returns
# {exit-status last-line output} of all.tcl run there.
proc harness {name files {misses ""}} {
    global root tmp
    set dir [file join $tmp $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root tests all.tcl] $dir
    dict for {file text} $files { spit [file join $dir $file] $text }
    if {$misses ne ""} { spit [file join $dir misses] $misses }
    set status [catch {exec tclsh [file join $dir all.tcl] 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list $status [lindex [split [string trim $out] \n] end] $out]
}

set head "package require tcltest 2\nnamespace import ::tcltest::*\n"
set good "${head}test one {passes} -body {expr 1} -result 1\ncleanupTests\n"

test harness-pass {a file whose test passes gives 1 passed, 0 failed, exit 0} -body {
    lrange [harness pass [dict create a.test $good]] 0 1
} -result {0 {1 passed, 0 failed}}

test harness-crash-after-totals {a file that crashes after its totals fails the run} -body {
    set crash "${head}test one {passes} -body {expr 1} -result 1\ncleanupTests\nerror {deliberate test bug: a crash after the totals}\n"
    lassign [harness crash [dict create a.test $crash]] status last out
    list $status $last [string match "*a.test: exited non-zero after its totals*" $out]
} -result {1 {1 passed, 1 failed} 1}

test harness-exit-after-totals {a file that exits 2 after its totals fails the run} -body {
    set exits "${head}test one {passes} -body {expr 1} -result 1\ncleanupTests\nexit 2\n"
    lrange [harness exits [dict create a.test $exits]] 0 1
} -result {1 {1 passed, 1 failed}}

test harness-no-totals {a file that crashes before its totals fails the run} -body {
    lrange [harness none [dict create a.test "${head}error {deliberate test bug: a crash before any test}\n"]] 0 1
} -result {1 {0 passed, 1 failed}}

test harness-skip {a skipped test counts as failed} -body {
    set skip "${head}test one {skipped} -constraints never -body {expr 1} -result 1\ncleanupTests\n"
    lrange [harness skip [dict create a.test $skip]] 0 1
} -result {1 {0 passed, 1 failed}}

test harness-listed-miss {a failing test named in misses does not fail the run} -body {
    set fails "${head}test one {fails} -body {expr 0} -result 1\ncleanupTests\n"
    lrange [harness miss [dict create a.test $fails] "one  a listed miss\n"] 0 1
} -result {0 {0 passed, 0 failed}}

test harness-stale-miss {a test named in misses that passes fails the run} -body {
    lrange [harness stale [dict create a.test $good] "one  no longer fails\n"] 0 1
} -result {1 {1 passed, 1 failed}}

file delete -force $tmp
cleanupTests
