# tests/check.test: lunt check, the sizer's predictions against simulation through signoff sim
package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt check.tcl]
cd $root
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lunt-check-test-[pid]]
file mkdir $tmp

proc slurp {path} { set f [open $path]; set text [read $f]; close $f; return $text }
proc spit {path text} { file mkdir [file dirname $path]; set f [open $path w]; puts -nonewline $f $text; close $f; return $path }

# ---------------------------------------------------------------- the corners a sizing log names

set log [slurp [file join $root blocks lunt_vga sizing-log.md]]
set header "| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf | fs | binding |"

# A log of the corner table and the two rows, with the binding corners and GBW figures given.
proc log_of {noise gbw gbw_values} {
    global header
    return "$header\n|---|\n| input noise (nV/rtHz) | 1 | 2 | 1 | 1 | 1 | 1 | 1 | $noise |\n| GBW (MHz) | [join $gbw_values { | }] | $gbw |\n"
}

test check-corners-log {the committed log binds noise and GBW at ss_hot, so the third corner is ff_cold, the greatest GBW} -body {
    lunt::check::log_corners $log
} -result {tt ss_hot ff_cold}

test check-corners-distinct {noise binding at ss_cold and GBW at ss_hot give tt, ss_cold and ss_hot} -body {
    lunt::check::log_corners [log_of ss_cold ss_hot {100 90 95 110 120 100 100}]
} -result {tt ss_cold ss_hot}

test check-corners-greatest-both-orders {the greatest GBW is taken wherever it stands: ff_cold, then ff_hot with the figures exchanged} -body {
    list [lunt::check::log_corners [log_of ss_hot ss_hot {100 90 95 110 120 100 100}]] \
        [lunt::check::log_corners [log_of ss_hot ss_hot {100 90 95 120 110 100 100}]]
} -result {{tt ss_hot ff_cold} {tt ss_hot ff_hot}}

test check-corners-no-row {a log without the GBW row is refused, naming the row} -body {
    list [catch {lunt::check::log_corners [regsub -line {^\| GBW \(MHz\).*$} $log ""]} message] $message
} -result {1 {the sizing log has no row of the GBW}}

test check-corners-unknown {a binding corner that is no corner of the table is refused} -body {
    list [catch {lunt::check::log_corners [log_of nowhere ss_hot {100 90 95 110 120 100 100}]} message] $message
} -result {1 {the sizing log names 'nowhere' as binding, which is no corner of its table}}

test check-corners-garbled {a GBW figure that is no number is refused when the greatest is sought} -body {
    catch {lunt::check::log_corners [log_of ss_hot ss_hot {100 90 95 abc 120 100 100}]}
} -result 1

test check-corners-short {a row with a figure missing is refused} -body {
    catch {lunt::check::log_corners [log_of ss_hot ss_hot {100 90 95 120 100 100}]}
} -result 1

# ---------------------------------------------------------------- a run's values

test check-values-none {a run that prints no value fails} -body {
    list [catch {lunt::check::run_values "Note: no figures here\n"} message] $message
} -result {1 {the run printed no value}}

test check-values-twice {a value printed twice fails, even with one value} -body {
    list [catch {lunt::check::run_values "gbw_mhz = 1.0\ngbw_mhz = 1.0\n"} message] $message
} -result {1 {gbw_mhz printed twice (1.0 and 1.0)}}

test check-values-nan {a value that prints as nan fails} -body {
    catch {lunt::check::run_values "vn_in_nv = nan\n"}
} -result 1

test check-values-read {name = value lines are read, other lines left alone} -body {
    lunt::check::run_values "Circuit: x\nvn_in_nv = 1.2e+01\nidd_total_ua = 1070.77\n"
} -result {vn_in_nv 12.0 idd_total_ua 1070.77}

# ---------------------------------------------------------------- the comparison, on copies of the predictions

set predicted {tt {gbw_mhz 100 vn_in_nv 10 idd_total_ua 1000 ota_m5_ua 300}}
set simulated {schematic {tt {gbw_mhz 100 vn_in_nv 10 idd_total_ua 1000 ota_m5_ua 300}}
    extracted {tt {gbw_mhz 100 vn_in_nv 10 idd_total_ua 1000}}}

# The result of figure NAME on NETLIST when the prediction is changed to VALUE.
proc judged {name value {netlist extracted} {sim ""}} {
    global predicted simulated
    set p $predicted
    dict set p tt $name $value
    if {$sim eq ""} { set sim $simulated }
    foreach r [lunt::check::judge $p $sim] {
        if {[dict get $r name] eq $name && [dict get $r netlist] eq $netlist} { return [dict get $r result] }
    }
    return "not judged"
}

test check-unchanged {the unchanged predictions pass every figure on both netlists} -body {
    lsort -unique [lmap r [lunt::check::judge $predicted $simulated] { dict get $r result }]
} -result pass

test check-gbw-doubled {a predicted GBW doubled fails, and one halved} -body {
    list [judged gbw_mhz 200] [judged gbw_mhz 50]
} -result {fail fail}

test check-noise-doubled {a predicted noise density doubled, 20 nV/rtHz against 10, fails} -body {
    judged vn_in_nv 20
} -result fail

test check-current-sign {a branch current of the wrong sign (a swapped sense) fails} -body {
    judged ota_m5_ua -300 schematic
} -result fail

test check-exchanged {predicted and simulated exchanged pass or fail as the ratio simulated / predicted says, just inside and just past 15 % in both orders} -body {
    set out {}
    foreach {p s} {100 114.9 114.9 100 100 115.1 115.1 100 100 86.5 86.5 100} {
        set sim $simulated
        dict set sim extracted tt gbw_mhz $s
        lappend out [judged gbw_mhz $p extracted $sim]
    }
    set out
} -result {pass pass fail pass pass fail}

test check-not-printed {a figure the run did not print fails} -body {
    set sim $simulated
    dict unset sim extracted tt vn_in_nv
    judged vn_in_nv 10 extracted $sim
} -result fail

test check-run-failed {a run that failed fails every figure of its corner with the run's reason} -body {
    set sim $simulated
    dict set sim extracted tt [list "check at tt: ngspice did not converge"]
    set p $predicted
    lsort -unique [lmap r [lunt::check::judge $p $sim] {
        if {[dict get $r netlist] ne "extracted"} continue
        list [dict get $r result] [dict get $r reason]
    }]
} -result {{fail {check at tt: ngspice did not converge}}}

test check-devices-schematic-only {device currents are judged on the schematic netlists only} -body {
    list [judged ota_m5_ua 300 schematic] [judged ota_m5_ua 300 extracted]
} -result {pass {not judged}}

# ---------------------------------------------------------------- inputs that must be refused

proc lunt_check {args} {
    global root
    set status [catch {exec [file join $root bin lunt] check {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status $output]
}

test check-missing-sizes {a missing sizes file is refused in one line} -body {
    lassign [lunt_check [file join $tmp nowhere sizes.json] [file join $tmp out-missing]] status output
    list $status [string match "lunt check: *nowhere/sizes.json: no such file" $output] [llength [split $output \n]]
} -result {1 1 1}

test check-garbled-sizes {a sizes file that is no JSON is refused} -body {
    set sizes [spit [file join $tmp garbled sizes.json] "\{ not json"]
    spit [file join $tmp garbled sizing-log.md] $log
    lassign [lunt_check $sizes [file join $tmp out-garbled]] status output
    list $status [string match "*is not valid JSON" $output]
} -result {1 1}

test check-no-log {sizes without a sizing log beside them are refused} -body {
    set sizes [spit [file join $tmp nolog sizes.json] [slurp [file join $root blocks lunt_vga sizes.json]]]
    lassign [lunt_check $sizes [file join $tmp out-nolog]] status output
    list $status [string match "*no sizing log beside the sizes" $output]
} -result {1 1}

test check-usage {lunt check with one argument, or an unknown option, is a usage error} -body {
    list [lunt_check x] [lindex [lunt_check x y --netlists all] 0]
} -result {{1 {lunt check: usage: lunt check SIZES OUTDIR ?--tables DIR? ?--netlists extracted|schematic|both?}} 1}

# ---------------------------------------------------------------- lunt check on the extracted cells

set out [file join $tmp extracted]
set status [catch {exec [file join $root bin lunt] check [file join $root build lunt_vga sizes.json] $out --netlists extracted 2>@1} output]
puts "check.test: bin/lunt check on the extracted cells:\n$output"

test check-run {lunt check on the extracted cells exits 0 and writes its report} -body {
    list $status [file exists [file join $out check.md]]
} -result {0 1}

set lines [regexp -all -inline -line {^\S+ \S+ \S+ \S+ \S+ (?:pass|fail) \(.*\) extracted$} $output]
test check-lines {the run prints five figures at each of three corners} -body {
    llength $lines
} -result 15
foreach l $lines {
    lassign $l name corner p s ratio result
    test check-extracted-$name-$corner "the extracted cells' $name at $corner is within 15 % of the sizer's ($ratio)" -body {
        set result
    } -result pass
}

# the ideal code-8 resistors of the run, from its report
set ra ""
set rf ""
if {[file exists [file join $out check.md]]} {
    regexp {R_a ([0-9.]+) ohm, R_f ([0-9.]+) ohm} [slurp [file join $out check.md]] -> ra rf
}

# ---------------------------------------------------------------- second methods, and a deck that does not converge

set second [expr {$ra eq "" ? "no resistors read from the report" : ""}]
if {$second eq "" && [catch {lunt::check::sim $root signoff/vga.toml check tt 0 [dict create ra $ra rf $rf]} values]} {
    set second $values
}

test check-noise-lone-resistor {the bench's noise measurement reads a lone resistor of R_a as sqrt(4 k T R) within 1 % at tt} -body {
    if {$second ne ""} { return $second }
    set expected [expr {sqrt(4.0 * 1.380649e-23 * 300.15 * $ra) * 1e9}]
    puts "check.test: lone resistor [dict get $values lone_nv] nV/rtHz, 4 k T R gives [format %.4f $expected]"
    expr {abs([dict get $values lone_nv] / $expected - 1.0) < 0.01 ? "within" : "off"}
} -result within

# The closed loop's bandwidth times 1 + G carries the input pole and the loop's second-order shape, which |A| f at
# 3 MHz does not, so the two agree within 35 %; a factor of 2 in either fails.
proc second_gbw {gbw} {
    global values ra rf
    set product [expr {[dict get $values bw_mhz] * (1.0 + $rf / $ra)}]
    puts "check.test: GBW [format %.2f $gbw] MHz against bandwidth x (1 + G) [format %.2f $product] MHz"
    expr {abs($product / $gbw - 1.0) < 0.35 ? "within" : "off"}
}
test check-gbw-closed-loop {the GBW agrees with the closed loop's bandwidth times 1 + G at code 8 and tt; doubled or halved it does not} -body {
    if {$second ne ""} { return $second }
    set g [dict get $values gbw_mhz]
    list [second_gbw $g] [second_gbw [expr {2.0 * $g}]] [second_gbw [expr {$g / 2.0}]]
} -result {within off off}

test check-not-converging {a copy of the bench with no operating point fails, naming the corner} -body {
    if {$ra eq ""} { return "no resistors read from the report" }
    set dir [file join $tmp nonconverging]
    set deck [string map [list "Cl_n outn 0 {cload}\n" "Cl_n outn 0 {cload}\n* deliberate test bug: a source that asks v(trap) = v(trap) + 1, so that no operating point exists\nBtrap trap 0 V = v(trap) + 1\nRtrap trap 0 1k\n"] [slurp benches/check.sp]]
    spit [file join $dir check.sp] $deck
    spit [file join $dir vga.toml] [string map [list {deck = "benches/check.sp"} "deck = \"[file join $dir check.sp]\""] [slurp signoff/vga.toml]]
    list [catch {lunt::check::sim $root [file join $dir vga.toml] check ss_hot 0 [dict create ra $ra rf $rf]} message] \
        [string match "check at ss_hot: *" $message]
} -result {1 1}

file delete -force $tmp
cleanupTests
