# lunt_ota with lunt_cmfb: the common-mode loop at the seven corners, measured two ways
package require Tcl 8.6
package require tcltest
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt check.tcl]
set limitsfile [file join $root signoff vga.limits.toml]
set corners {tt ss_hot ss_cold ff_hot ff_cold sf fs}
set netlists [dict create \
    lunt_ota [file join $root build extracted lunt_ota.spice] \
    lunt_cmfb [file join $root build extracted lunt_cmfb.spice]]

proc slurp {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}
set bench [slurp [file join $root benches cm_loop.sp]]
set replica_bench [slurp [file join $root benches cm_replica.sp]]

# ---------------------------------------------------------------- checks on made-up values

test window-inside {0.6 V lies within 0.57 .. 0.63 V} -body {
    lunt::check::window 0.6 0.57 0.63
} -result pass
test window-limits {the limits themselves pass} -body {
    list [lunt::check::window 0.57 0.57 0.63] [lunt::check::window 0.63 0.57 0.63]
} -result {pass pass}
test window-just-above {0.6301 V, just past the upper limit, fails} -body {
    lunt::check::window 0.6301 0.57 0.63
} -result fail
test window-just-below {0.5699 V, just past the lower limit, fails} -body {
    lunt::check::window 0.5699 0.57 0.63
} -result fail
test window-missing {a missing value fails} -body {
    lunt::check::window "" 0.57 0.63
} -result fail
test window-garbled {a garbled value fails} -body {
    lunt::check::window 0.6V 0.57 0.63
} -result fail

test overshoot-45 {45 deg predicts about 23 % overshoot (zeta 0.42)} -body {
    format %.0f [lunt::check::overshoot_from_pm 45]
} -result 23
test overshoot-60 {60 deg predicts 8.77 % overshoot (zeta 0.61)} -body {
    format %.2f [lunt::check::overshoot_from_pm 60]
} -result 8.77
test overshoot-80 {80 deg predicts no overshoot (zeta above 1)} -body {
    lunt::check::overshoot_from_pm 80
} -result 0.0
test overshoot-pm-out-of-range {a phase margin of 0 deg or 180 deg is refused} -body {
    list [catch {lunt::check::overshoot_from_pm 0}] [catch {lunt::check::overshoot_from_pm 180}]
} -result {1 1}

test agree-consistent {70 deg with 0.5 % overshoot agree} -body {
    dict get [lunt::check::pm_overshoot_agree 70 0.5] result
} -result pass
test agree-pm-halved {35 deg (half of 70) with the 0.5 % overshoot of a 70 deg loop fails} -body {
    dict get [lunt::check::pm_overshoot_agree 35 0.5] result
} -result fail
test agree-pm-doubled {70 deg with the 35 % overshoot of a 35 deg loop fails} -body {
    dict get [lunt::check::pm_overshoot_agree 70 35] result
} -result fail
test agree-just-past {a gap of 10.1 points fails, 9.9 points passes (60 deg predicts 8.77 %)} -body {
    set p [lunt::check::overshoot_from_pm 60]
    list [dict get [lunt::check::pm_overshoot_agree 60 [expr {$p + 10.1}]] result] \
         [dict get [lunt::check::pm_overshoot_agree 60 [expr {$p + 9.9}]] result]
} -result {fail pass}
test agree-missing {a missing overshoot fails} -body {
    dict get [lunt::check::pm_overshoot_agree 70 ""] result
} -result fail
test agree-garbled {a garbled phase margin fails} -body {
    dict get [lunt::check::pm_overshoot_agree abc 0.5] result
} -result fail
test agree-leading-zero {"010" is read as ten, as phase margin and as overshoot} -body {
    set r [lunt::check::pm_overshoot_agree 010 010]
    list [expr {[dict get $r predicted] eq [format %.2f [lunt::check::overshoot_from_pm 10]]}] \
        [string match {measured 10.00 %*from 10.0 deg*} [dict get $r reason]]
} -result {1 1}

# loops_agree: 3 deg on the phase margin, 5 % on the unity-gain frequency and on the loop gain
set loop {pm_deg 61.9 ugf 37.5 gain_db 52.6}
proc loop_with {key value} {
    global loop
    dict set l $key $value
    return [dict merge $loop $l]
}
proc agreement {first second} {
    return [dict get [lunt::check::loops_agree $first $second] result]
}
set up [expr {20.0 * log10(1.0501)}]
set inside [expr {20.0 * log10(1.0499)}]

test loops-equal {a loop agrees with itself} -body {
    agreement $loop $loop
} -result pass
test loops-pm-just-past {a phase margin 3.01 deg above or below fails, 2.99 deg passes} -body {
    list [agreement $loop [loop_with pm_deg 64.91]] [agreement $loop [loop_with pm_deg 58.89]] \
        [agreement $loop [loop_with pm_deg 64.89]] [agreement $loop [loop_with pm_deg 58.91]]
} -result {fail fail pass pass}
test loops-ugf-just-past {a unity-gain frequency 5.01 % above or below fails, 4.99 % passes} -body {
    list [agreement $loop [loop_with ugf [expr {37.5 * 1.0501}]]] \
        [agreement $loop [loop_with ugf [expr {37.5 / 1.0501}]]] \
        [agreement $loop [loop_with ugf [expr {37.5 * 1.0499}]]] \
        [agreement $loop [loop_with ugf [expr {37.5 / 1.0499}]]]
} -result {fail fail pass pass}
test loops-gain-just-past {a loop gain 5.01 % above or below fails, 4.99 % passes} -body {
    list [agreement $loop [loop_with gain_db [expr {52.6 + $up}]]] \
        [agreement $loop [loop_with gain_db [expr {52.6 - $up}]]] \
        [agreement $loop [loop_with gain_db [expr {52.6 + $inside}]]] \
        [agreement $loop [loop_with gain_db [expr {52.6 - $inside}]]]
} -result {fail fail pass pass}
test loops-both-orders {unequal loops give one verdict in either order, just inside and just past each limit} -body {
    set out {}
    foreach other [list [loop_with pm_deg 64.89] [loop_with pm_deg 64.91] \
        [loop_with ugf [expr {37.5 * 1.0499}]] [loop_with ugf [expr {37.5 * 1.0501}]] \
        [loop_with gain_db [expr {52.6 + $inside}]] [loop_with gain_db [expr {52.6 + $up}]]] {
        lappend out [agreement $loop $other] [agreement $other $loop]
    }
    set out
} -result {pass pass fail fail pass pass fail fail pass pass fail fail}
test loops-halved-doubled {a loop gain halved or doubled fails} -body {
    list [agreement $loop [loop_with gain_db [expr {52.6 - 6.02}]]] \
        [agreement $loop [loop_with gain_db [expr {52.6 + 6.02}]]]
} -result {fail fail}
test loops-missing {a missing figure or loop fails} -body {
    list [agreement $loop [dict remove $loop pm_deg]] [agreement [dict remove $loop ugf] $loop] \
        [agreement $loop [loop_with gain_db ""]] [agreement {} $loop]
} -result {fail fail fail fail}
test loops-garbled {a garbled figure or loop fails} -body {
    list [agreement $loop [loop_with pm_deg 61.9deg]] [agreement $loop [loop_with ugf NaN]] \
        [agreement [loop_with gain_db 1e999] $loop] [agreement $loop [loop_with ugf Inf]] \
        [agreement "pm_deg 61.9 ugf" $loop] [agreement $loop [loop_with ugf 0]]
} -result {fail fail fail fail fail fail}
test loops-leading-zero {"010" is read as ten} -body {
    agreement {pm_deg 010 ugf 010 gain_db 010} {pm_deg 10 ugf 10 gain_db 10}
} -result pass
test loops-bad-tolerance {a garbled or negative tolerance fails} -body {
    list [dict get [lunt::check::loops_agree $loop $loop 3deg] result] \
        [dict get [lunt::check::loops_agree $loop $loop 3.0 -0.05] result]
} -result {fail fail}

# ---------------------------------------------------------------- the runs

test bench-stop-after {the transient of benches/cm_loop.sp is bounded by 'stop after' before its tran} -body {
    regexp -line {^stop after [0-9]+\s*\n(?:\*.*\n)*tran } $bench
} -result 1

proc cm_runs {text {which ""}} {
    global corners limitsfile netlists
    if {$which eq ""} { set which $corners }
    return [lunt::check::corner_runs $text $limitsfile $which $netlists]
}

set runs {}
set replica_runs {}
set runerror ""
if {[catch {
    set runs [cm_runs $bench]
    set replica_runs [cm_runs $replica_bench]
} made]} {
    set runerror $made
    puts "cm_loop: the runs could not be made: $runerror"
}

proc value {runs corner name} {
    if {![dict exists $runs $corner values $name]} { return "" }
    return [dict get $runs $corner values $name]
}
proc ran {runs corner} {
    global runerror
    if {$runerror ne ""} { return $runerror }
    if {![dict exists $runs $corner]} { return "no run" }
    set r [dict get $runs $corner]
    if {[dict get $r code] || [llength [dict get $r errors]]} {
        return "exit [dict get $r code]: [join [lrange [dict get $r errors] 0 3] { | }] [string range [dict get $r output] end-400 end]"
    }
    return ok
}
proc middlebrook {runs corner} {
    return [dict create pm_deg [value $runs $corner cm_pm_deg] ugf [value $runs $corner cm_ugf_mhz] \
        gain_db [value $runs $corner cm_t0_db]]
}
proc replica {corner} {
    global replica_runs
    return [dict create pm_deg [value $replica_runs $corner rep_pm_deg] ugf [value $replica_runs $corner rep_ugf_mhz] \
        gain_db [value $replica_runs $corner rep_t0_db]]
}
proc within {a b limit} {
    set x [lunt::number $a err1]
    set y [lunt::number $b err2]
    if {$err1 ne "" || $err2 ne ""} { return "not numbers: '$a' '$b'" }
    return [expr {abs($x - $y) <= $limit ? "pass" : "apart by [expr {abs($x - $y)}]"}]
}

foreach corner $corners {
    test cm_loop-$corner-ran "ngspice ran benches/cm_loop.sp at $corner with no error" -body {
        ran $runs $corner
    } -result ok
    test cm_replica-$corner-ran "ngspice ran benches/cm_replica.sp at $corner with no error" -body {
        ran $replica_runs $corner
    } -result ok
    test cm_loop-$corner-vocm "output common mode at $corner within 0.6 V +- 30 mV" -body {
        set v [value $runs $corner vocm_v]
        puts "cm_loop $corner vocm_v = $v"
        lunt::check::window $v 0.57 0.63
    } -result pass
    test cm_loop-$corner-pm "common-mode loop phase margin at $corner at least 45 deg" -body {
        lunt::check::window [value $runs $corner cm_pm_deg] 45 180
    } -result pass
    test cm_replica-$corner-op "at $corner the replica's supply current (within 0.1 %), output and cmc (within 1 mV) are the main amplifier's, and cmc that of benches/cm_loop.sp" -body {
        set idd [lunt::check::compare replica_idd $corner [value $replica_runs $corner ota_idd_ua] \
            [value $replica_runs $corner replica_idd_ua] 0.001]
        puts "cm_replica $corner ota_idd_ua = [value $replica_runs $corner ota_idd_ua] replica_idd_ua = [value $replica_runs $corner replica_idd_ua] replica_vocm_v = [value $replica_runs $corner replica_vocm_v] vcmc_v = [value $replica_runs $corner vcmc_v]"
        list [dict get $idd result] \
            [within [value $replica_runs $corner replica_vocm_v] [value $replica_runs $corner vocm_v] 0.001] \
            [within [value $replica_runs $corner replica_vcmc_v] [value $replica_runs $corner vcmc_v] 0.001] \
            [within [value $replica_runs $corner vcmc_v] [value $runs $corner vcmc_v] 0.001]
    } -result {pass pass pass pass}
    test cm_loop-$corner-two-methods "at $corner the loop gain by double injection agrees with the loop broken at cmc with a replica load" -body {
        set r [lunt::check::loops_agree [middlebrook $runs $corner] [replica $corner]]
        puts "cm_loop $corner middlebrook [middlebrook $runs $corner] replica [replica $corner]: [dict get $r reason]"
        dict get $r result
    } -result pass

    # Information only: the step's overshoot and the overshoot a second-order loop of this phase margin would have
    set os [value $runs $corner cm_os_pct]
    if {[catch {format %.2f [lunt::check::overshoot_from_pm [value $runs $corner cm_pm_deg]]} predicted]} {
        set predicted "none ($predicted)"
    }
    puts "cm_loop $corner cm_os_pct = $os, predicted from the phase margin $predicted (information only)"
}

# The phase margin read where |T| falls through 1 is a stability margin only when the open loop has no pole in the
# right half-plane, which a negative return ratio at low frequencies shows (review of the lunt_cmfb proposal, R3).
test cm_loop-return-ratio-positive {at every corner the return ratio at cmc is positive at 10 kHz, so that the phase margin read from it is a stability margin} -body {
    set negative {}
    foreach corner $corners {
        set re [lunt::number [value $runs $corner cm_t0_re] err]
        if {$err ne ""} { lappend negative "$corner ($err)"; continue }
        puts "cm_loop $corner return ratio at 10 kHz, real part = $re"
        if {$re <= 0} { lappend negative "$corner [format %.1f $re]" }
    }
    set negative
} -result {}

# ---------------------------------------------------------------- the sizer's loop against the bench

# Equation 8 applied to the built sizes with the bench's resistors (code 8, 4 kohm and 63.4 kohm, no switch): the
# margin within 5 deg and the output common mode within 5 mV of the bench's at each corner.
source [file join $root lunt sizer.tcl]
set sizer_predicted {}
if {[catch {
    set sheet [lunt::datasheet::read_datasheet [file join $root blocks lunt_vga datasheet.yaml]]
    set sizer_corners [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows $limitsfile]]
    lunt::lookup::clear
    lunt::lookup::load_dir [file join $root build tables] [list lunt::sizer::needed $sizer_corners]
    namespace eval :: [list source [file join $root lunt topology fd_miller.tcl]]
    set d [lunt::topology::fd_miller::from_written [json::json2dict [slurp [file join $root build lunt_vga sizes.json]]] 4000.0 63400.0 0.0]
    foreach c $sizer_corners {
        set p [lunt::topology::fd_miller::op $d $c]
        set o [lunt::topology::fd_miller::ota $d $c $p]
        dict set sizer_predicted [dict get $c name] [lunt::topology::fd_miller::cmfb $d $c $p $o [lunt::topology::fd_miller::network $d $c $o 8]]
    }
} message]} { set sizer_predicted "no prediction: $message" }

# The corners at which FIGURE of the bench lies outside the prediction's KEY (scaled) +- TOLERANCE, and each pair.
proc predicted_misses {figure key scale tolerance} {
    global corners runs sizer_predicted
    if {[catch {dict size $sizer_predicted}] || ![dict exists $sizer_predicted tt]} { return [list $sizer_predicted] }
    set misses {}
    foreach corner $corners {
        set p [expr {[dict get $sizer_predicted $corner $key] * $scale}]
        set v [value $runs $corner $figure]
        puts "cm_loop $corner $figure = $v, predicted [format %.4g $p]"
        if {[lunt::check::window $v [expr {$p - $tolerance}] [expr {$p + $tolerance}]] ne "pass"} {
            lappend misses "$corner $v against [format %.4g $p]"
        }
    }
    return $misses
}

test cm_loop-predicted-pm {the sizer's common-mode margin is within 5 deg of benches/cm_loop.sp's at every corner} -body {
    predicted_misses cm_pm_deg pm 1.0 5.0
} -result {}

test cm_loop-predicted-vocm {the sizer's output common mode is within 5 mV of benches/cm_loop.sp's at every corner} -body {
    predicted_misses vocm_v vocm_tone 1.0 0.005
} -result {}

# ---------------------------------------------------------------- copies that the agreement must refuse

test cm_loop-stop-after-refused {a run of benches/cm_loop.sp that reaches its 'stop after' count is refused} -body {
    set short [regsub -line {^stop after [0-9]+} $bench {stop after 100}]
    if {$short eq $bench} { return "the bench's 'stop after' line was not found" }
    set r [dict get [cm_runs $short tt] tt]
    expr {[lsearch -glob [dict get $r errors] "stopped by its step count*"] >= 0 ? "refused" : "accepted"}
} -result refused

# Each copy changes one line of the double-injection post-processing and runs at tt.
set probe {let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)}
set sense {let tv = -v(cmc_fb)/v(cmc_ota)}
set copies [dict create \
    halved [list $probe {let t = 0.5*(ac1.tv*ti - 1)/(ac1.tv + ti + 2)}] \
    doubled [list $probe {let t = 2*(ac1.tv*ti - 1)/(ac1.tv + ti + 2)}] \
    swapped-sense [list $sense {let tv = -v(cmc_ota)/v(cmc_fb)}]]

# Both the reference and the unchanged bench must hold at tt, and the copy must run with no error, so that
# only a disagreement refuses it.
proc refusal {name} {
    global bench copies runs
    if {[dict get [lunt::check::loops_agree [middlebrook $runs tt] [replica tt]] result] ne "pass"} {
        return "no reference: the unchanged bench and the replica do not agree at tt"
    }
    set copy [string map [dict get $copies $name] $bench]
    if {$copy eq $bench} { return "the line to change was not found" }
    set one [cm_runs $copy tt]
    if {[ran $one tt] ne "ok"} { return "the copy did not run cleanly: [ran $one tt]" }
    set verdict [lunt::check::loops_agree [middlebrook $one tt] [replica tt]]
    puts "cm_loop copy $name at tt: [middlebrook $one tt]: [dict get $verdict reason]"
    return [expr {[dict get $verdict result] eq "fail" ? "refused" : "accepted"}]
}

test cm_loop-halved {the loop gain halved in the double-injection post-processing is refused at tt} -body {
    refusal halved
} -result refused
test cm_loop-doubled {the loop gain doubled in the double-injection post-processing is refused at tt} -body {
    refusal doubled
} -result refused
test cm_loop-swapped-sense {the probe read from cmc_ota to cmc_fb (the swapped sense) is refused at tt} -body {
    refusal swapped-sense
} -result refused

cleanupTests
