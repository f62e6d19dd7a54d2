# benches/cm_tone.tcl: benches/cm_tone.sp and benches/cm_sense.sp at every corner, beside lunt size's predictions
package require Tcl 8.6
package require json

namespace eval cm_tone {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Equation 8 of the architecture: the sense keeps at least half its balance slope at the thd row's swing.
    variable least_sense_ratio 0.5

    # thd_dbc and ngspice's fourier on the same run; 3 dB would be a factor of 2 in power.
    variable fourier_gap_db 0.5

    variable tone_figures {vocm_rest_v vocm_tone_v vdiff_pp_v thd_dbc thd_fourier_dbc}
    variable sense_figures {slope_0 slope_p slope_n sense_slope_ratio}
    variable predicted_figures {vocm_tone_v sense_slope_ratio thd_bound_dbc}
}
source [file join $cm_tone::root lunt sizer.tcl]
source [file join $cm_tone::root lunt check.tcl]

proc cm_tone::slurp {path} {
    set f [open $path]
    try { return [read $f] } finally { close $f }
}

# Code 8's ideal input and feedback resistance {ra rf}: its tap's count of ladder units and the rest, each unit's
# resistance at tt from the rppd tables, as benches/ota_loop.tcl takes them.
proc cm_tone::code8 {sizes tables limits} {
    if {![dict exists $sizes ladder]} { error "the sizes have no ladder" }
    set ladder [dict get $sizes ladder]
    foreach key {count taps unit} {
        if {![dict exists $ladder $key]} { error "the ladder has no $key" }
    }
    set count [lunt::number [dict get $ladder count] err]
    if {$err ne ""} { error "the ladder's count is $err" }
    if {[llength [dict get $ladder taps]] < 9} { error "the ladder has no tap for code 8" }
    set tap [lunt::number [lindex [dict get $ladder taps] 8] err]
    if {$err ne ""} { error "code 8's tap is $err" }
    if {$tap <= 0 || $tap >= $count} { error "code 8's tap $tap lies outside the ladder's $count units" }
    if {![dict exists [dict get $limits conditions] tt]} { error "the limits file has no corner tt" }
    set tt [dict get $limits conditions tt]
    set corner [dict create res res_[dict get $tt res] temp [dict get $tt temp]]
    lunt::lookup::clear
    lunt::lookup::load_dir $tables {apply {{key} { expr {[lindex $key 0] eq "rppd"} }}}
    set unit [lunt::sizer::rppd $corner [dict get $ladder unit w] [dict get $ladder unit l]]
    return [list [expr {$tap * $unit}] [expr {($count - $tap) * $unit}]]
}

# The bench with its "* lunt:code" line replaced by code 8's resistances.
proc cm_tone::with_code {bench ra rf} {
    set marks [regexp -all -line {^\* lunt:code\s*$} $bench]
    if {$marks != 1} { error "bench: $marks lines '* lunt:code' (one expected)" }
    return [regsub -line {^\* lunt:code\s*$} $bench [format ".param ra=%.6g rf=%.6g" $ra $rf]]
}

# Both benches at each of CORNERS: a dict tone -> corner runs, sense -> corner runs (lunt::check::corner_runs).
proc cm_tone::runs {ra rf netlists limits_file corners {jobs 2}} {
    variable root
    set tone [with_code [slurp [file join $root benches cm_tone.sp]] $ra $rf]
    set sense [slurp [file join $root benches cm_sense.sp]]
    return [dict create \
        tone [lunt::check::corner_runs $tone $limits_file $corners $netlists $jobs] \
        sense [lunt::check::corner_runs $sense $limits_file $corners $netlists $jobs]]
}

# The figures of one run as numbers; a run with an error, a missing or garbled figure is refused.
proc cm_tone::figures {run names what} {
    if {[dict get $run code] || [llength [dict get $run errors]]} {
        error "$what: exit [dict get $run code]: [join [lrange [dict get $run errors] 0 3] { | }]"
    }
    set out {}
    foreach name $names {
        # the raw text goes to lunt::number untouched: expr would read nan as a number and 010 as eight
        set raw ""
        if {[dict exists $run values $name]} { set raw [dict get $run values $name] }
        set value [lunt::number $raw err]
        if {$err ne ""} { error "$what: $name $err" }
        dict set out $name $value
    }
    return $out
}

# One corner's figures from its two runs. thd_dbc must agree with the fourier figure of the same run.
proc cm_tone::row {tone_run sense_run corner} {
    variable tone_figures; variable sense_figures; variable fourier_gap_db
    set row [figures $tone_run $tone_figures "benches/cm_tone.sp at $corner"]
    set row [dict merge $row [figures $sense_run $sense_figures "benches/cm_sense.sp at $corner"]]
    set gap [expr {abs([dict get $row thd_dbc] - [dict get $row thd_fourier_dbc])}]
    if {$gap > $fourier_gap_db} {
        error [format "benches/cm_tone.sp at %s: thd_dbc %.2f dBc and fourier's %.2f dBc are %.2f dB apart (limit %.2f dB)" \
            $corner [dict get $row thd_dbc] [dict get $row thd_fourier_dbc] $gap $fourier_gap_db]
    }
    return $row
}

# lunt size's predictions a corner, or "" while the sizes hold no "predictions". Once they do, every corner must
# have every figure as a number.
proc cm_tone::predictions {sizes corners} {
    variable predicted_figures
    if {![dict exists $sizes predictions]} { return "" }
    set all [dict get $sizes predictions]
    if {[catch {dict size $all}]} { error "the sizes' predictions are no object of corners" }
    set out {}
    foreach corner $corners {
        if {![dict exists $all $corner]} { error "the sizes' predictions have no corner $corner" }
        foreach name $predicted_figures {
            if {![dict exists $all $corner $name]} { error "the sizes' predictions at $corner have no $name" }
            set value [lunt::number [dict get $all $corner $name] err]
            if {$err ne ""} { error "the sizes' prediction $name at $corner is $err" }
            dict set out $corner $name $value
        }
    }
    return $out
}

# The figures of ROW past a limit: LIMITS (lunt::datasheet::limits_rows) gives output_cm and thd.
proc cm_tone::misses {row limits} {
    variable least_sense_ratio
    set cm [dict get $limits rows output_cm]
    set low [dict get $cm minimum]
    set high [dict get $cm maximum]
    set missed {}
    foreach name {vocm_rest_v vocm_tone_v} {
        if {[lunt::check::window [dict get $row $name] $low $high] ne "pass"} { lappend missed $name }
    }
    if {[dict get $row thd_dbc] > [dict get $limits rows thd maximum]} { lappend missed thd_dbc }
    if {[dict get $row sense_slope_ratio] < $least_sense_ratio} { lappend missed sense_slope_ratio }
    return $missed
}

proc cm_tone::beside {value predicted format {prefix ""}} {
    set shown [format $format $value]
    if {$predicted eq ""} { return "$shown (no prediction)" }
    return "$shown ($prefix[format $format $predicted])"
}

# The report's text. ROWS: a dict corner -> row; PREDICTED: as predictions returns.
proc cm_tone::report {command corners rows predicted limits ra rf} {
    variable least_sense_ratio; variable fourier_gap_db
    set cm [dict get $limits rows output_cm]
    set lines [list "<!-- written by `$command`; do not edit -->" \
        "# lunt_ota and lunt_cmfb under the thd row's tone against lunt size's predictions" "" \
        "The extracted lunt_ota and lunt_cmfb in the closed loop of benches/cm_tone.sp at code 8, with ideal resistors of its taps' resistance at tt (R_a [format %.1f $ra] ohm, R_f [format %.1f $rf] ohm), under a 100 kHz tone of 0.8 Vppd at the gain law's 24 dB. The sense's slope ratio comes from lunt_cmfb with driven outputs in benches/cm_sense.sp. Each predicted figure of lunt size stands in brackets beside the simulated one, the THD as its bound; \"no prediction\" means that the sizes hold none." "" \
        "Command: $command" "" \
        "| corner | vocm_rest_v (V) | vocm_tone_v (V) | thd_dbc (dBc) | sense_slope_ratio | vdiff_pp_v (V) | thd by fourier (dBc) | past a limit |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set row [dict get $rows $corner]
        foreach name {vocm_tone_v thd_bound_dbc sense_slope_ratio} {
            set p($name) ""
            if {$predicted ne ""} { set p($name) [dict get $predicted $corner $name] }
        }
        set missed [misses $row $limits]
        lappend lines "| $corner | [format %.4f [dict get $row vocm_rest_v]] | [beside [dict get $row vocm_tone_v] $p(vocm_tone_v) %.4f] | [beside [dict get $row thd_dbc] $p(thd_bound_dbc) %.1f {bound }] | [beside [dict get $row sense_slope_ratio] $p(sense_slope_ratio) %.3f] | [format %.4f [dict get $row vdiff_pp_v]] | [format %.1f [dict get $row thd_fourier_dbc]] | [expr {[llength $missed] ? [join $missed {, }] : "none"}] |"
    }
    lappend lines "" \
        "The limits are the output_cm row's [dict get $cm minimum] to [dict get $cm maximum] V for both common modes, the thd row's [dict get $limits rows thd maximum] dBc, and equation 8's sense slope ratio of at least $least_sense_ratio. The THD counts harmonics 2 to 5 over the ten recorded periods; ngspice's fourier over the last period must agree within $fourier_gap_db dB. The slope ratio is the least of slope_p / slope_0 and slope_n / slope_0 at 0.4 V differential."
    return [join $lines \n]\n
}

proc cm_tone::main {argv} {
    variable root
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        puts stderr "usage: tclsh benches/cm_tone.tcl SIZES TABLES NETLISTS REPORT ?JOBS?"
        exit 1
    }
    lassign $argv sizes_file tables netlists report jobs
    if {$jobs eq ""} { set jobs 2 }
    set limits_file [file join $root signoff vga.limits.toml]
    set limits [lunt::datasheet::limits_rows $limits_file]
    set corners [dict get $limits corners]
    set sizes [json::json2dict [slurp $sizes_file]]
    set predicted [predictions $sizes $corners]
    lassign [code8 $sizes $tables $limits] ra rf

    # runs
    set cells [dict create lunt_ota [file join $netlists lunt_ota.spice] lunt_cmfb [file join $netlists lunt_cmfb.spice]]
    set made [runs $ra $rf $cells $limits_file $corners $jobs]
    set rows {}
    foreach corner $corners {
        dict set rows $corner [row [dict get $made tone $corner] [dict get $made sense $corner] $corner]
    }

    # the report
    set f [open $report w]
    puts -nonewline $f [report "tclsh benches/cm_tone.tcl [join $argv { }]" $corners $rows $predicted $limits $ra $rf]
    close $f
    puts "cm_tone: wrote $report"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {cm_tone::main $argv} message]} {
        puts stderr "cm_tone: $message"
        exit 1
    }
}
