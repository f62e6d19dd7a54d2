# benches/ladder_dc.sp and its report (benches/ladder_dc.tcl) on a stand-in ladder of known resistors
package require Tcl 8.6
package require tcltest
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches ladder_dc.tcl]
set bench [ladder_dc::slurp [file join $root benches ladder_dc.sp]]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-ladder-dc-test-[pid]]
file delete -force $tmp
file mkdir $tmp

# ---------------------------------------------------------------- the deck on a stand-in of ideal parts

# A ladder of COUNT units of 1 kohm with the taps TAPS (code 0 first) and switches of on-resistance RON (code 0
# first); LEAK flows into sum as the off switches' junctions do at 125 C. With SWAP the string runs from out to in.
proc standin {taps ron leak {swap 0}} {
    set count 40
    set lines [list ".subckt lunt_ladder in out sum sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2\
selb3 selb4 selb5 selb6 selb7 selb8 vdd vss"]
    set ends [expr {$swap ? {out in} : {in out}}]
    set previous [lindex $ends 0]
    for {set u 1} {$u < $count} {incr u} {
        lappend lines "Ru$u $previous node$u 1k"
        set previous node$u
    }
    lappend lines "Ru$count $previous [lindex $ends 1] 1k"
    foreach k {0 1 2 3 4 5 6 7 8} n $taps r $ron {
        lappend lines "S$k node$n sum sel$k vss switch$k" ".model switch$k sw vt=0.5 vh=0.01 ron=$r roff=1e13"
    }
    lappend lines "Ileak vss sum $leak" ".ends lunt_ladder"
    return [join $lines \n]
}

proc run_standin {name subckt} {
    global bench tmp
    set deck [regsub {\n\.end\s*$} $bench "\n.param vdd=1.2 vcm=0.6\n$subckt\n.end\n"]
    set path [file join $tmp $name.sp]
    set f [open $path w]; puts $f $deck; close $f
    set log [exec ngspice -b $path 2>@1]
    return [ladder_dc::measured [lunt::check::run_values $log]]
}

set taps {20 17 14 11 9 7 5 4 3}
set ron {500 500 500 500 500 500 500 200 50}

test deck-hand {the stand-in's ratios are (40 - n) / n and its switches their own R_on, with 50 nA of leakage into sum} -body {
    set m [run_standin hand [standin $taps $ron 50e-9]]
    set bad {}
    foreach k {0 1 2 3 4 5 6 7 8} n $taps r $ron {
        lassign [dict get $m $k] ratio on
        set want [expr {(40.0 - $n) / $n}]
        if {abs($ratio / $want - 1.0) > 1e-4} { lappend bad "ratio$k $ratio against $want" }
        if {abs($on / $r - 1.0) > 1e-3} { lappend bad "ron$k $on against $r" }
    }
    if {abs([dict get $m string] / 40e3 - 1.0) > 1e-4} { lappend bad "rstring [dict get $m string]" }
    set bad
} -result {}

test deck-swapped {a string drawn from out to in reads the inverse ratios, which the comparison refuses} -body {
    set m [run_standin swapped [standin $taps $ron 0 1]]
    set verdicts {}
    foreach k {0 8} n {20 3} {
        lappend verdicts [lindex [ladder_dc::compare [list [expr {(40.0 - $n) / $n}] 500] [dict get $m $k]] 2]
    }
    list [format %.4f [lindex [dict get $m 8] 0]] $verdicts
} -result {0.0811 {ok {ratio and ron}}}

test deck-doubled {a switch of twice its R_on is past the limit} -body {
    set m [run_standin doubled [standin $taps [lreplace $ron 3 3 1000] 0]]
    lindex [ladder_dc::compare {2.63636 500} [dict get $m 3]] 2
} -result ron

# ---------------------------------------------------------------- the comparison and its limits

test compare-ratio-limit {a tap error just inside 0.02 dB passes and one just past fails, either sign} -body {
    lmap db {0.0199 0.0201 -0.0199 -0.0201} {
        lindex [ladder_dc::compare {4.0 100.0} [list [expr {4.0 * pow(10.0, $db / 20.0)}] 100.0]] 2
    }
} -result {ok ratio ok ratio}

test compare-ron-limit {an on-resistance just inside 15 % passes and one just past fails, either side} -body {
    lmap r {114.9 115.1 85.1 84.9} { lindex [ladder_dc::compare {4.0 100.0} [list 4.0 $r]] 2 }
} -result {ok ron ok ron}

test worst-orders {the worst corner is found whichever order the corners come in} -body {
    set a [dict create tt {0.001 0.95 ok} ss_cold {-0.004 0.83 ron}]
    set b [dict create ss_cold {-0.004 0.83 ron} tt {0.001 0.95 ok}]
    set c [dict create tt {0.005 1.10 ok} ff_hot {-0.001 0.97 ok}]
    set d [dict create ff_hot {-0.001 0.97 ok} tt {0.005 1.10 ok}]
    list [ladder_dc::worst $a] [ladder_dc::worst $b] [ladder_dc::worst $c] [ladder_dc::worst $d]
} -result {{{ss_cold -0.004} {ss_cold 0.83}} {{ss_cold -0.004} {ss_cold 0.83}} {{tt 0.005} {tt 1.10}} {{tt 0.005} {tt 1.10}}}

# ---------------------------------------------------------------- inputs that must fail

proc values {args} {
    set v {}
    foreach k {0 1 2 3 4 5 6 7 8} { dict set v ratio$k 2.0; dict set v ron$k 100.0; dict set v rstring$k 23000.0 }
    foreach {name value} $args {
        if {$value eq "-"} { dict unset v $name } else { dict set v $name $value }
    }
    return $v
}

test measured-missing {a run without a code's figure is refused} -body {
    list [catch {ladder_dc::measured [values ron5 -]} m] $m
} -result {1 {the run printed no ron5}}

test measured-negative {a negative or zero figure is refused} -body {
    list [catch {ladder_dc::measured [values ratio2 -0.5]} m] $m [catch {ladder_dc::measured [values ron8 0]}]
} -result {1 {ratio2 is -0.5, not positive} 1}

test measured-string {an R_T that differs between codes is refused} -body {
    list [catch {ladder_dc::measured [values rstring4 23010.0]} m] $m
} -result {1 {rstring4 is 23010.0 against rstring0 23000.0}}

test measured-garbled {a garbled log line fails when it is read} -body {
    list [catch {lunt::check::run_values "ratio0 = nan\nron0 = 100\n"} m] $m
} -result {1 {ratio0: not a number: 'nan'}}

proc ladder_sizes {args} {
    set sizes [dict create ladder [dict create count 40 taps {20 17 14 11 9 7 5 4 3} \
        switches [lrepeat 9 {5 10}] unit [dict create w 4.0 l 0.5]]]
    foreach {key value} $args { dict set sizes ladder $key $value }
    return $sizes
}

test design-garbled {sizes without a ladder, with eight taps, a tap outside the string, a word for a width or half a unit are refused} -body {
    list [catch {ladder_dc::design {}} m1] $m1 \
        [catch {ladder_dc::design [ladder_sizes taps {20 17 14 11 9 7 5 4}]} m2] $m2 \
        [catch {ladder_dc::design [ladder_sizes taps {20 17 14 11 9 7 5 4 40}]} m3] $m3 \
        [catch {ladder_dc::design [ladder_sizes switches [lreplace [lrepeat 9 {5 10}] 2 2 {five 10}]]} m4] $m4 \
        [catch {ladder_dc::design [ladder_sizes taps {20 17 14 11 9.5 7 5 4 3}]} m5] $m5 \
        [llength [dict keys [ladder_dc::design [ladder_sizes]]]]
} -result {1 {the sizes have no ladder} 1 {the ladder has 8 taps, not 9} 1 {code 8's tap 40 lies outside the ladder's 40 units} 1 {code 2's NMOS width is not a number: 'five'} 1 {code 4's tap 9.5 is not a whole number of units} 10}

test report-failed-run {a corner whose run failed is printed as failed and counts as a miss} -body {
    set design [ladder_dc::design [ladder_sizes]]
    set p [dict create string 40000.0]
    set m [dict create string 40000.0]
    foreach k {0 1 2 3 4 5 6 7 8} n $taps {
        dict set p $k [list [expr {(40.0 - $n) / $n}] 500.0]
        dict set m $k [list [expr {(40.0 - $n) / $n}] 480.0]
    }
    lassign [ladder_dc::report cmd $design [dict create tt $p ss_hot $p] [dict create tt $m ss_hot {{no convergence}}]] text misses
    list $misses [regexp {\| 0 \| 20 \| 1\.00000 \| 1\.00000 \| failed \|} $text] [regexp {run ss_hot: no convergence} $text]
} -result {1 1 1}

# ---------------------------------------------------------------- the built ladder through signoff sim at tt

test extracted-tt {the extracted lunt_ladder at tt: every code within the limits of the report} -body {
    set sizes [::json::json2dict [ladder_dc::slurp [file join $root build lunt_vga sizes.json]]]
    set design [ladder_dc::design $sizes]
    set sheet [lunt::datasheet::read_datasheet [file join $root blocks lunt_vga datasheet.yaml]]
    set corners [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows [file join $root signoff vga.limits.toml]]]
    lunt::lookup::clear
    lunt::lookup::load_dir [file join $root build tables] [list lunt::sizer::needed $corners]
    set predicted [ladder_dc::predict $design [lindex $corners 0]]
    set cwd [pwd]
    cd $root
    try {
        set m [ladder_dc::measured [lunt::check::sim $root $ladder_dc::config ladder_dc tt 0 {}]]
    } finally {
        cd $cwd
    }
    set verdicts [lmap k {0 1 2 3 4 5 6 7 8} { lindex [ladder_dc::compare [dict get $predicted $k] [dict get $m $k]] 2 }]
    list [lsort -unique $verdicts] [expr {abs([dict get $m string] / [dict get $predicted string] - 1.0) < $ladder_dc::string_limit}]
} -result {ok 1}

file delete -force $tmp
cleanupTests
