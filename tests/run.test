# tests/run.test: bounded ngspice runs (lunt/run.tcl) through lunt tables and the bench harness
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt tables.tcl]
source [file join $root lunt check.tcl]
set limitsfile [file join $root signoff vga.limits.toml]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-run-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path wb]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# A stand-in ngspice in its own folder. BODY is the shell text of the deliberate test fault; with PASS_VERSION,
# `ngspice -v` goes to the real ngspice.
proc stand_in {name body {pass_version 0}} {
    global tmp
    set real [auto_execok ngspice]
    set dir [file join $tmp $name]
    set text "#!/bin/sh\n# run.test stand-in for ngspice: a deliberate test fault.\n"
    if {$pass_version} { append text "if \[ \"\$1\" = -v \]; then exec '$real' -v; fi\n" }
    append text $body\n
    spit [file join $dir ngspice] $text
    file attributes [file join $dir ngspice] -permissions 0755
    return $dir
}

# Runs SCRIPT with the stand-in folder DIR first on PATH and a hang guard of SECONDS; returns {error? result}.
proc with_stand_in {dir seconds script} {
    global env
    set path $env(PATH)
    set guard $lunt::run::guard_seconds
    set env(PATH) $dir:$path
    set lunt::run::guard_seconds $seconds
    try {
        set failed [catch {uplevel 1 $script} result]
    } finally {
        set env(PATH) $path
        set lunt::run::guard_seconds $guard
    }
    return [list $failed $result]
}

set hangs [stand_in hangs "exec sleep 100000"]
set hangs_b [stand_in hangs-b "exec sleep 100000" 1]
set exits [stand_in exits "echo garbage; exit 3" 1]
set rppd_decks [lrange [lmap deck [lunt::tables::plan] { if {[dict get $deck kind] ne "rppd"} continue; set deck }] 0 1]
set deck_ok "* run.test deck\nv1 a 0 1\nr1 a 0 1k\n.control\nset num_threads=1\nop\nprint v(a)\n.endc\n.end\n"

# ---------------------------------------------------------------- the hang guard

test run-hang-version {a stand-in ngspice that never returns stops lunt tables at ngspice -v, by the hang guard} -body {
    set t0 [clock milliseconds]
    lassign [with_stand_in $hangs 2 { lunt::tables::build [file join $tmp out-hang] 2 $rppd_decks }] failed result
    list $failed $result [expr {[clock milliseconds] - $t0 < 30000}]
} -result {1 {ngspice -v: stopped by the hang guard after 2 s} 1}

test run-hang-tables {a stand-in that answers -v and never returns from a deck stops lunt tables, naming the decks and the guard} -body {
    lassign [with_stand_in $hangs_b 2 { lunt::tables::build [file join $tmp out-hang-b] 2 $rppd_decks }] failed result
    list $failed [regexp -all {rppd\.res_typ\.T-?[0-9]+ \([^)]*deck\.sp\): stopped by the hang guard after 2 s} $result] \
        [file exists [file join $tmp out-hang-b index.tsv]]
} -result {1 2 0}

test run-hang-bench {the bench harness reports a deck that never returns as failed, with the guard named, and does not wait} -body {
    lassign [with_stand_in $hangs_b 2 { lunt::check::run_decks [dict create one $deck_ok] 1 }] failed result
    lassign [dict get $result one] code output reason
    list $failed $code $reason
} -result {0 1 {stopped by the hang guard after 2 s}}

test run-hang-corner-runs {corner_runs puts the guard's stop among the corner's errors} -body {
    set bench "* run.test bench\n* lunt:corner\nv1 a 0 {vdd}\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    lassign [with_stand_in $hangs_b 2 { lunt::check::corner_runs $bench $limitsfile tt {} }] failed result
    list $failed [dict get $result tt code] [lindex [dict get $result tt errors] end]
} -result {0 1 {stopped by the hang guard after 2 s}}

test run-exit-status {a run that exits 3 fails with its status named, in lunt tables and in the harness} -body {
    lassign [with_stand_in $exits 60 { lunt::tables::build [file join $tmp out-exit] 1 [lrange $rppd_decks 0 0] }] failed result
    lassign [with_stand_in $exits 60 { lunt::check::run_deck $deck_ok exit }] - run
    list $failed [string match "*rppd.res_typ.T-40 (*deck.sp): ngspice exited with status 3*" $result] [lindex $run 0] [lindex $run 2]
} -result {1 1 1 {ngspice exited with status 3}}

test run-no-timeout {without the timeout command on PATH a run is refused, not started unbounded} -body {
    global env
    set path $env(PATH)
    set dir [file join $tmp only-ngspice]
    file mkdir $dir
    file link -symbolic [file join $dir ngspice] [auto_execok ngspice]
    set env(PATH) $dir
    try {
        set failed [catch { lunt::check::run_deck $deck_ok none } result]
    } finally {
        set env(PATH) $path
    }
    list $failed $result
} -result {1 {timeout is not on PATH}}

# ---------------------------------------------------------------- the step count of a transient

set tran "* run.test transient\nv1 a 0 sin(0 1 1meg)\nr1 a b 1k\nc1 b 0 1n\n.control\nset num_threads=1\nstop after STEPS\ntran 1n 10u\nprint length(time)\n.endc\n.end\n"

test run-step-count-hit {a transient that reaches its stop after count is refused, with ngspice's line} -body {
    lassign [lunt::check::run_deck [string map {STEPS 50} $tran] steps50] code output reason
    list $code $reason
} -result {1 {stopped by its step count (1 : condition met: stop  after 50)}}

test run-step-count-clear {the same transient with a count above its 10 008 points ends well} -body {
    lassign [lunt::check::run_deck [string map {STEPS 20000} $tran] steps20000] code output reason
    list $code $reason [regexp {length\(time\) = 1\.000800e\+04} $output]
} -result {0 {} 1}

# ---------------------------------------------------------------- jobs and values

test run-jobs-refused {run_decks with jobs 0, -1 or x is refused at once, not left waiting} -body {
    lmap jobs {0 -1 x} { list [catch { lunt::check::run_decks [dict create a $deck_ok] $jobs } message] $message }
} -result {{1 {jobs must be a whole number, 1 or more: '0'}} {1 {jobs must be a whole number, 1 or more: '-1'}} {1 {jobs must be a whole number, 1 or more: 'x'}}}

test run-printed-twice {corner_runs keeps the error of a name printed twice with two values, and no values} -body {
    set bench "* run.test bench\n* lunt:corner\n.control\nlet a = 1\nprint a\nlet a = 2\nprint a\n.endc\n.end\n"
    set r [dict get [lunt::check::corner_runs $bench $limitsfile tt {}] tt]
    list [dict get $r values] [lindex [dict get $r errors] end]
} -result {{} {a printed twice: 1.000000e+00 and 2.000000e+00}}

test run-jobs-both-orders {two decks of unequal length with jobs 2 return each its own output, whichever ends first} -body {
    set slow [string map {STEPS 20000} $tran]
    set results [lunt::check::run_decks [dict create slow $slow fast $deck_ok] 2]
    set again [lunt::check::run_decks [dict create fast $deck_ok slow $slow] 2]
    lmap r [list $results $again] {
        list [dict keys $r] [regexp {length\(time\)} [lindex [dict get $r slow] 1]] [regexp {v\(a\) = 1} [lindex [dict get $r fast] 1]]
    }
} -result {{{slow fast} 1 1} {{fast slow} 1 1}}

file delete -force $tmp
cleanupTests
