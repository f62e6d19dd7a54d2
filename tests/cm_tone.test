# benches/cm_tone.sp, benches/cm_sense.sp and their report (benches/cm_tone.tcl) on stand-ins of known figures
package require Tcl 8.6
package require tcltest
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches cm_tone.tcl]
set limits_file [file join $root signoff vga.limits.toml]
set limits [lunt::datasheet::limits_rows $limits_file]
set corners [dict get $limits corners]
set tone_bench [cm_tone::slurp [file join $root benches cm_tone.sp]]
set sense_bench [cm_tone::slurp [file join $root benches cm_sense.sp]]

# ---------------------------------------------------------------- the decks

test tone-stop-after {the transient of benches/cm_tone.sp is bounded by 'stop after' before its tran} -body {
    regexp -line {^stop after [0-9]+\s*\n(?:\*.*\n)*tran } $tone_bench
} -result 1
test tone-code-line {the code line is replaced once, and a bench without it or with two is refused} -body {
    set one [cm_tone::with_code $tone_bench 2000 33000]
    list [regexp -all -line {^\.param ra=2000 rf=33000$} $one] \
        [catch {cm_tone::with_code [string map {"* lunt:code" ""} $tone_bench] 2000 33000}] \
        [catch {cm_tone::with_code "$tone_bench\n* lunt:code\n" 2000 33000}]
} -result {1 1 1}

# ---------------------------------------------------------------- benches/cm_tone.sp with its cells replaced by known outputs

set tone_cells "xota inp inn outp outn cmc iref vdd 0 lunt_ota\nxcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb"
# Before 50 us, the five periods that settle, both outputs carry 50 mV more and a differential 3rd harmonic of
# 0.1 V, which the recorded window must leave out.
proc tone_standin {signal} {
    global tone_bench tone_cells limits_file
    set settling "((time < 50u) ? 1 : 0)"
    set common "0.585 + 0.01*cos(2*pi*2e5*time) + 0.05*$settling"
    set differential "$signal + 0.1*sin(2*pi*3e5*time)*$settling"
    set outputs [join [list "Bp outp 0 V = $common + 0.5*($differential)" "Bn outn 0 V = $common - 0.5*($differential)"] \n]
    set deck [string map [list ".include lunt_ota.spice\n" "" ".include lunt_cmfb.spice\n" "" $tone_cells $outputs] $tone_bench]
    if {[string first $outputs $deck] < 0} { error "the cells' lines were not found in benches/cm_tone.sp" }
    set deck [cm_tone::with_code $deck 2000 33000]
    return [dict get [lunt::check::corner_runs $deck $limits_file tt {}] tt]
}
proc close_to {value exact tolerance} {
    set v [lunt::number $value err]
    if {$err ne ""} { return "not a number: $err" }
    return [expr {abs($v - $exact) <= $tolerance ? "pass" : "off by [expr {$v - $exact}]"}]
}
proc figure {run name} {
    if {![dict exists $run values $name]} { return "" }
    return [dict get $run values $name]
}

set fundamental "0.4*sin(2*pi*1e5*time)"
set third_run [tone_standin "$fundamental + 0.004*sin(2*pi*3e5*time + 0.3)"]
set second_fifth_run [tone_standin "$fundamental + 0.001*sin(2*pi*2e5*time + 1.0) + 0.0005*cos(2*pi*5e5*time - 0.7)"]
set sixth_run [tone_standin "$fundamental + 0.004*sin(2*pi*6e5*time)"]
set second_fifth_exact [expr {10.0 * log10((0.001**2 + 0.0005**2) / 0.4**2)}]

test tone-standin-third {a 3rd harmonic at -40 dBc: thd_dbc and fourier's both within 0.5 dB of -40 dBc} -body {
    puts "cm_tone stand-in, 3rd at -40 dBc: thd_dbc = [figure $third_run thd_dbc], thd_fourier_dbc = [figure $third_run thd_fourier_dbc]"
    list [close_to [figure $third_run thd_dbc] -40.0 0.5] [close_to [figure $third_run thd_fourier_dbc] -40.0 0.5]
} -result {pass pass}
test tone-standin-second-fifth {a 2nd and a 5th harmonic: thd_dbc and fourier's both within 0.5 dB of their sum} -body {
    puts "cm_tone stand-in, 2nd and 5th at [format %.2f $second_fifth_exact] dBc: thd_dbc = [figure $second_fifth_run thd_dbc], thd_fourier_dbc = [figure $second_fifth_run thd_fourier_dbc]"
    list [close_to [figure $second_fifth_run thd_dbc] $second_fifth_exact 0.5] \
        [close_to [figure $second_fifth_run thd_fourier_dbc] $second_fifth_exact 0.5]
} -result {pass pass}
test tone-standin-sixth {a 6th harmonic at -40 dBc lies outside harmonics 2 to 5: both figures stay below -90 dBc} -body {
    puts "cm_tone stand-in, 6th at -40 dBc: thd_dbc = [figure $sixth_run thd_dbc], thd_fourier_dbc = [figure $sixth_run thd_fourier_dbc]"
    list [lunt::check::window [figure $sixth_run thd_dbc] -1000 -90] [lunt::check::window [figure $sixth_run thd_fourier_dbc] -1000 -90]
} -result {pass pass}
test tone-standin-common-mode {the common mode at rest (0.645 V at t = 0) and its mean under the tone (0.585 V) within 0.1 mV} -body {
    list [close_to [figure $third_run vocm_rest_v] 0.645 1e-4] [close_to [figure $third_run vocm_tone_v] 0.585 1e-4]
} -result {pass pass}
test tone-standin-swing {the peak-to-peak differential output within 0.1 mV of the signal's} -body {
    set high -1e9; set low 1e9
    for {set i 0} {$i < 100000} {incr i} {
        set x [expr {2.0 * acos(-1) * $i / 100000}]
        set v [expr {0.4 * sin($x) + 0.004 * sin(3.0 * $x + 0.3)}]
        set high [expr {max($high, $v)}]; set low [expr {min($low, $v)}]
    }
    close_to [figure $third_run vdiff_pp_v] [expr {$high - $low}] 1e-4
} -result pass
test tone-standin-row {the stand-in's run gives a row, the fourier figure agreeing} -body {
    set sense {code 0 errors {} values {slope_0 -1 slope_p -0.6 slope_n -0.6 sense_slope_ratio 0.6} output ""}
    dict get [cm_tone::row $third_run $sense tt] thd_dbc
} -match regexp -result {^-(39|40)\.}

test tone-printed-twice {a thd_dbc printed twice with two values is refused} -body {
    set deck [string map [list ".endc" "let thd_dbc = thd_dbc + 1\nprint thd_dbc\n.endc"] $tone_bench]
    set deck [string map [list ".include lunt_ota.spice\n" "" ".include lunt_cmfb.spice\n" "" $tone_cells \
        "Bp outp 0 V = 0.6 + 0.2*sin(2*pi*1e5*time)\nBn outn 0 V = 0.6 - 0.2*sin(2*pi*1e5*time)"] $deck]
    set run [dict get [lunt::check::corner_runs [cm_tone::with_code $deck 2000 33000] $limits_file tt {}] tt]
    set sense {code 0 errors {} values {slope_0 -1 slope_p -0.6 slope_n -0.6 sense_slope_ratio 0.6} output ""}
    list [catch {cm_tone::row $run $sense tt} message] [string match "*thd_dbc printed twice*" $message]
} -result {1 1}

test tone-stop-after-refused {a run that reaches its 'stop after' count is refused} -body {
    set short [regsub -line {^stop after [0-9]+} $tone_bench {stop after 100}]
    if {$short eq $tone_bench} { return "the bench's 'stop after' line was not found" }
    set deck [string map [list ".include lunt_ota.spice\n" "" ".include lunt_cmfb.spice\n" "" $tone_cells \
        "Bp outp 0 V = 0.6 + 0.2*sin(2*pi*1e5*time)\nBn outn 0 V = 0.6 - 0.2*sin(2*pi*1e5*time)"] $short]
    set run [dict get [lunt::check::corner_runs [cm_tone::with_code $deck 2000 33000] $limits_file tt {}] tt]
    set sense {code 0 errors {} values {slope_0 -1 slope_p -0.6 slope_n -0.6 sense_slope_ratio 0.6} output ""}
    list [catch {cm_tone::row $run $sense tt}] [expr {[lsearch -glob [dict get $run errors] "stopped by its step count*"] >= 0}]
} -result {1 1}

# ---------------------------------------------------------------- benches/cm_sense.sp with lunt_cmfb replaced by known slopes

# cmc = 0.6 V - s (vocm - vcm), s being S0 at balance, SP with outp above outn by more than 0.2 V, SN below
set sense_cells "xcmfb outp outn vcm cmc iref vdd 0 lunt_cmfb\nxbias vcm vcm bias_outp bias_outn cmc iref vdd 0 lunt_ota"
proc sense_standin {s0 sp sn} {
    global sense_bench sense_cells limits_file
    set vd "(v(outp) - v(outn))"
    set law "Bcmc cmc 0 V = 0.6 - (($vd > 0.2) ? $sp : (($vd < -0.2) ? $sn : $s0))*((v(outp) + v(outn))/2 - v(vcm))\nRiref iref 0 10k"
    set deck [string map [list ".include lunt_ota.spice\n" "" ".include lunt_cmfb.spice\n" "" $sense_cells $law] $sense_bench]
    if {[string first $law $deck] < 0} { error "the cells' lines were not found in benches/cm_sense.sp" }
    set run [dict get [lunt::check::corner_runs $deck $limits_file tt {}] tt]
    return [cm_tone::figures $run $cm_tone::sense_figures "stand-in $s0 $sp $sn"]
}
proc ratio {figures} { format %.4f [dict get $figures sense_slope_ratio] }

test sense-standin-slopes {the slopes at balance and at both peaks are the stand-in's, negative as d cmc / d e} -body {
    set f [sense_standin 1.0 0.3 0.6]
    list [format %.4f [dict get $f slope_0]] [format %.4f [dict get $f slope_p]] [format %.4f [dict get $f slope_n]]
} -result {-1.0000 -0.3000 -0.6000}
test sense-standin-least-both-orders {the ratio is the lesser slope at the peak in either order} -body {
    list [ratio [sense_standin 1.0 0.3 0.6]] [ratio [sense_standin 1.0 0.6 0.3]]
} -result {0.3000 0.3000}
test sense-standin-turned {a slope whose sign turns at the peak gives a negative ratio} -body {
    ratio [sense_standin 1.0 -0.2 0.6]
} -result -0.2000
test sense-standin-limit {a ratio of 0.49 misses equation 8, 0.51 meets it} -body {
    set row {vocm_rest_v 0.6 vocm_tone_v 0.6 thd_dbc -70}
    list [cm_tone::misses [dict merge $row [sense_standin 0.8 0.392 0.6]] $limits] \
        [cm_tone::misses [dict merge $row [sense_standin 0.8 0.408 0.6]] $limits]
} -result {sense_slope_ratio {}}

test sense-extracted-tt {benches/cm_sense.sp runs on the extracted cells at tt and prints its four figures} -body {
    set netlists [dict create lunt_ota [file join $root build extracted lunt_ota.spice] \
        lunt_cmfb [file join $root build extracted lunt_cmfb.spice]]
    set run [dict get [lunt::check::corner_runs $sense_bench $limits_file tt $netlists] tt]
    set f [cm_tone::figures $run $cm_tone::sense_figures "benches/cm_sense.sp at tt"]
    puts "cm_sense tt: $f"
    dict size $f
} -result 4

# ---------------------------------------------------------------- a run's figures

set good_tone {vocm_rest_v 0.61 vocm_tone_v 0.607 vdiff_pp_v 0.80 thd_dbc -75.5 thd_fourier_dbc -75.6}
set good_sense {slope_0 -0.8 slope_p -0.2 slope_n -0.2 sense_slope_ratio 0.25}
proc run_of {values} { dict create code 0 errors {} values $values output "" }
proc refused {tone sense} {
    if {[catch {cm_tone::row [run_of $tone] [run_of $sense] tt} message]} { return "refused: $message" }
    return accepted
}

test row-good {a run with every figure gives a row} -body {
    refused $good_tone $good_sense
} -result accepted
test row-missing {a missing figure of either bench is refused} -body {
    list [refused [dict remove $good_tone vocm_tone_v] $good_sense] [refused $good_tone [dict remove $good_sense sense_slope_ratio]]
} -match glob -result {{refused: *vocm_tone_v missing} {refused: *sense_slope_ratio missing}}
test row-nan {NaN, Inf or a garbled figure is refused} -body {
    list [refused [dict replace $good_tone thd_dbc nan] $good_sense] [refused [dict replace $good_tone thd_dbc -inf] $good_sense] \
        [refused $good_tone [dict replace $good_sense slope_0 -0.8V]]
} -match glob -result {{refused: *thd_dbc not a number*} {refused: *thd_dbc not a number*} {refused: *slope_0 not a number*}}
test row-errors {a run with an error line or a non-zero exit is refused} -body {
    list [catch {cm_tone::row [dict replace [run_of $good_tone] errors {{Error: no such vector}}] [run_of $good_sense] tt}] \
        [catch {cm_tone::row [run_of $good_tone] [dict replace [run_of $good_sense] code 1] tt}]
} -result {1 1}
test row-fourier-gap {thd_dbc and fourier's 0.51 dB apart are refused, 0.49 dB apart pass, in both orders} -body {
    set out {}
    foreach {a b} {-70.0 -70.51 -70.51 -70.0 -70.0 -70.49 -70.49 -70.0} {
        lappend out [lindex [refused [dict replace $good_tone thd_dbc $a thd_fourier_dbc $b] $good_sense] 0]
    }
    set out
} -result {refused: refused: accepted accepted}

test misses-limits {just past each limit is a miss, the limits themselves are not} -body {
    set row [dict merge $good_tone $good_sense {sense_slope_ratio 0.5 thd_dbc -60}]
    list [cm_tone::misses [dict replace $row vocm_tone_v 0.5699] $limits] [cm_tone::misses [dict replace $row vocm_rest_v 0.6301] $limits] \
        [cm_tone::misses [dict replace $row thd_dbc -59.99] $limits] [cm_tone::misses [dict replace $row sense_slope_ratio 0.4999] $limits] \
        [cm_tone::misses [dict replace $row vocm_tone_v 0.57 vocm_rest_v 0.63] $limits]
} -result {vocm_tone_v vocm_rest_v thd_dbc sense_slope_ratio {}}

# ---------------------------------------------------------------- predictions and the report

proc sizes_with {predictions} {
    return [dict create ladder {} predictions $predictions]
}
proc all_predicted {} {
    global corners
    set p {}
    foreach c $corners { dict set p $c {vocm_tone_v 0.598 sense_slope_ratio 0.72 thd_bound_dbc -63.4} }
    return $p
}
set rows {}
foreach c $corners { dict set rows $c [dict merge $good_tone $good_sense] }
set command "tclsh benches/cm_tone.tcl build/lunt_vga/sizes.json build/tables build/extracted blocks/lunt_vga/cm-tone-check.md"

test predictions-absent {while the sizes hold no predictions, every corner's row says "no prediction" three times and shows no predicted number} -body {
    set p [cm_tone::predictions {ladder {}} $corners]
    set text [cm_tone::report $command $corners $rows $p $limits 1925.8 31816.9]
    set counts {}
    foreach c $corners {
        set line [lindex [regexp -inline -line "^\\| $c \\|.*$" $text] 0]
        lappend counts [regexp -all {\(no prediction\)} $line] [regexp -all {\([-0-9]} $line]
    }
    list $p [lsort -unique $counts]
} -result {{} {0 3}}
test predictions-present {with predictions, each corner's row shows them beside the simulated figures} -body {
    set text [cm_tone::report $command $corners $rows [cm_tone::predictions [sizes_with [all_predicted]] $corners] $limits 1925.8 31816.9]
    list [regexp -all -line {^\| \w+ \| 0\.6100 \| 0\.6070 \(0\.5980\) \| -75\.5 \(bound -63\.4\) \| 0\.250 \(0\.720\) \|} $text] \
        [string first "no prediction)" $text]
} -result {7 -1}
test predictions-garbled {a garbled, NaN or missing prediction, a missing corner or a predictions key of no corners fails} -body {
    set p [all_predicted]
    list [catch {cm_tone::predictions [sizes_with [dict replace $p tt {vocm_tone_v 0.6V sense_slope_ratio 0.7 thd_bound_dbc -63}]] $corners}] \
        [catch {cm_tone::predictions [sizes_with [dict replace $p sf {vocm_tone_v NaN sense_slope_ratio 0.7 thd_bound_dbc -63}]] $corners}] \
        [catch {cm_tone::predictions [sizes_with [dict replace $p fs {vocm_tone_v 0.6 thd_bound_dbc -63}]] $corners}] \
        [catch {cm_tone::predictions [sizes_with [dict remove $p ss_cold]] $corners}] \
        [catch {cm_tone::predictions [sizes_with {}] $corners}] \
        [catch {cm_tone::predictions [sizes_with "not a dict of corners"] $corners}]
} -result {1 1 1 1 1 1}
test predictions-from-json {predictions read from a sizes file as lunt size would write them} -body {
    set text "{\"ladder\": {}, \"predictions\": {[join [lmap c $corners { format {"%s": {"vocm_tone_v": 0.598, "sense_slope_ratio": 0.72, "thd_bound_dbc": -63.4}} $c }] {, }]}}"
    dict get [cm_tone::predictions [json::json2dict $text] $corners] ff_cold
} -result {vocm_tone_v 0.598 sense_slope_ratio 0.72 thd_bound_dbc -63.4}
test report-first-line {the report's first line says that it is generated, and by which command} -body {
    set text [cm_tone::report $command $corners $rows "" $limits 1925.8 31816.9]
    lindex [split $text \n] 0
} -result "<!-- written by `$command`; do not edit -->"
test report-misses-shown {a figure past its limit is named in its corner's row} -body {
    set bad [dict replace $rows ss_hot [dict merge $good_tone $good_sense {vocm_tone_v 0.556}]]
    set text [cm_tone::report $command $corners $bad "" $limits 1925.8 31816.9]
    list [regexp -line {^\| ss_hot \|.*\| vocm_tone_v, sense_slope_ratio \|$} $text] [regexp -line {^\| tt \|.*\| sense_slope_ratio \|$} $text]
} -result {1 1}

# ---------------------------------------------------------------- code 8's resistors

test code8-ratio {code 8's feedback over input resistance is the ladder's units above the tap over those below} -body {
    set sizes [json::json2dict [cm_tone::slurp [file join $root build lunt_vga sizes.json]]]
    lassign [cm_tone::code8 $sizes [file join $root build tables] $limits] ra rf
    set ladder [dict get $sizes ladder]
    set tap [lindex [dict get $ladder taps] 8]
    format %.9f [expr {($rf / $ra) / (double([dict get $ladder count] - $tap) / $tap)}]
} -result 1.000000000
test code8-refused {a sizes file with no ladder or a code-8 tap outside the ladder is refused} -body {
    set tables [file join $root build tables]
    list [catch {cm_tone::code8 {cells {}} $tables $limits}] \
        [catch {cm_tone::code8 {ladder {count 10 taps {9 8 7 6 5 4 3 2 10} unit {w 3 l 0.7}}} $tables $limits}] \
        [catch {cm_tone::code8 {ladder {count 10 taps {9 8 7} unit {w 3 l 0.7}}} $tables $limits}]
} -result {1 1 1}

cleanupTests
