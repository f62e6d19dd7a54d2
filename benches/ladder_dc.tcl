# benches/ladder_dc.tcl: benches/ladder_dc.sp at every corner, beside lunt size's taps and the triode tables
package require Tcl 8.6
package require json

namespace eval ladder_dc {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/vga.toml
    variable codes {0 1 2 3 4 5 6 7 8}

    # The units are identical, so a tap's ratio is exact but for the metal between them. 0.02 dB is an eighth of
    # the gain error's target (0.15 dB), and a one-unit error of code 8's tap is 0.33 dB.
    variable ratio_limit_db 0.02

    # The triode tables are taken at 8 fingers of 5 um and L 0.13 um (the look-up's own misses are near 2.5 %);
    # the extracted switch adds its drain and source metal.
    variable ron_limit 0.15

    # The rppd tables' unit resistance, against the extracted string with its metal
    variable string_limit 0.05
}
source [file join $ladder_dc::root lunt sizer.tcl]
source [file join $ladder_dc::root lunt check.tcl]

proc ladder_dc::slurp {path} {
    set f [open $path]
    try { return [read $f] } finally { close $f }
}

# Each code's design values from the sizes' ladder: a dict code -> {n count wn wp}.
proc ladder_dc::design {sizes} {
    variable codes
    if {![dict exists $sizes ladder]} { error "the sizes have no ladder" }
    set ladder [dict get $sizes ladder]
    foreach key {count taps switches unit} {
        if {![dict exists $ladder $key]} { error "the ladder has no $key" }
    }
    set count [lunt::number [dict get $ladder count] err]
    if {$err ne ""} { error "the ladder's count is $err" }
    if {$count != round($count)} { error "the ladder's count $count is not a whole number of units" }
    set count [expr {round($count)}]
    if {[llength [dict get $ladder taps]] != 9} { error "the ladder has [llength [dict get $ladder taps]] taps, not 9" }
    if {[llength [dict get $ladder switches]] != 9} { error "the ladder has [llength [dict get $ladder switches]] switches, not 9" }
    set result {}
    foreach k $codes tap [dict get $ladder taps] switch [dict get $ladder switches] {
        set n [lunt::number $tap err]
        if {$err ne ""} { error "code $k's tap is $err" }
        if {$n != round($n)} { error "code $k's tap $n is not a whole number of units" }
        set n [expr {round($n)}]
        if {$n <= 0 || $n >= $count} { error "code $k's tap $n lies outside the ladder's $count units" }
        if {[llength $switch] != 2} { error "code $k's switch is not an NMOS and a PMOS width" }
        lassign $switch wn wp
        set wn [lunt::number $wn err]
        if {$err ne ""} { error "code $k's NMOS width is $err" }
        set wp [lunt::number $wp err]
        if {$err ne ""} { error "code $k's PMOS width is $err" }
        dict set result $k [list $n $count $wn $wp]
    }
    foreach key {w l} {
        if {![dict exists $ladder unit $key]} { error "the ladder's unit has no $key" }
    }
    dict set result unit [list [dict get $ladder unit w] [dict get $ladder unit l]]
    return $result
}

# The predictions at corner C (a dict of lunt::sizer::read_corners): code -> {ratio ron}, the ratio (N - n) / n
# and the transmission gate's on-resistance from the triode tables with its source and drain at vcm, and string ->
# N R_u from the rppd tables.
proc ladder_dc::predict {design c} {
    variable codes
    lassign [dict get $design unit] w l
    set result [dict create string [expr {[lindex [dict get $design 0] 1] * [lunt::sizer::rppd $c $w $l]}]]
    foreach k $codes {
        lassign [dict get $design $k] n count wn wp
        set ron [lunt::sizer::gate_ron $c $wn $wp [dict get $c vcm]]
        dict set result $k [list [expr {double($count - $n) / $n}] $ron]
    }
    return $result
}

# A run's figures (lunt::check::run_values) as code -> {ratio ron} and string -> R_T. Every code's figures must
# be there and positive, and its R_T within 0.01 % of code 0's.
proc ladder_dc::measured {values} {
    variable codes
    set result {}
    foreach k $codes {
        set pair {}
        foreach name [list ratio$k ron$k rstring$k] {
            if {![dict exists $values $name]} { error "the run printed no $name" }
            set v [dict get $values $name]
            if {$v <= 0} { error "$name is $v, not positive" }
            lappend pair $v
        }
        set rstring [lindex $pair 2]
        if {$k == 0} {
            dict set result string $rstring
        } elseif {abs($rstring / [dict get $result string] - 1.0) > 1e-4} {
            error "rstring$k is $rstring against rstring0 [dict get $result string]"
        }
        dict set result $k [lrange $pair 0 1]
    }
    return $result
}

# The comparison of one code at one corner: {error_db ron_ratio verdict}, verdict ok or the figures past their
# limits.
proc ladder_dc::compare {predicted measured} {
    variable ratio_limit_db
    variable ron_limit
    lassign $predicted ratio ron
    lassign $measured mratio mron
    set error_db [expr {20.0 * log10($mratio / $ratio)}]
    set ron_ratio [expr {$mron / $ron}]
    set past {}
    if {abs($error_db) > $ratio_limit_db} { lappend past ratio }
    if {abs($ron_ratio - 1.0) > $ron_limit} { lappend past ron }
    return [list $error_db $ron_ratio [expr {[llength $past] ? [join $past { and }] : "ok"}]]
}

# The worst of a code's comparisons over the corners (a dict corner -> compare's list): {corner error_db} of the
# greatest tap error and {corner ron_ratio} of the on-resistance furthest from its prediction.
proc ladder_dc::worst {comparisons} {
    set ratio {}
    set ron {}
    dict for {corner c} $comparisons {
        lassign $c error_db ron_ratio
        if {$ratio eq "" || abs($error_db) > abs([lindex $ratio 1])} { set ratio [list $corner $error_db] }
        if {$ron eq "" || abs($ron_ratio - 1.0) > abs([lindex $ron 1] - 1.0)} { set ron [list $corner $ron_ratio] }
    }
    return [list $ratio $ron]
}

# One code's cells of a table, a corner each: SCRIPT of the measured figures m and the comparison c, or "failed".
proc ladder_dc::code_cells {simulated compared k script} {
    set cells {}
    dict for {corner result} $simulated {
        if {[llength $result] == 1} { lappend cells failed; continue }
        set m [dict get $result $k]
        set c [dict get $compared $corner]
        lappend cells [eval $script]
    }
    return $cells
}

# The last cell of a code's row: the worst of its comparisons (worst's item WHICH) with its corner, "-" for none.
proc ladder_dc::worst_cell {compared which form} {
    if {![dict size $compared]} { return - }
    lassign [lindex [worst $compared] $which] corner value
    return "[format $form $value] ($corner)"
}

# The report: the tap ratios, then the on-resistances, each code a row and each corner a column.
proc ladder_dc::report {command design predicted simulated} {
    variable codes
    variable ratio_limit_db
    variable ron_limit
    variable string_limit
    set corners [dict keys $simulated]
    set lines [list "<!-- written by benches/ladder_dc.tcl; do not edit -->" "" "# lunt_ladder at DC" "" \
        "The extracted lunt_ladder alone, each code's switch on and the others off, through signoff sim at each corner\
of the specification (benches/ladder_dc.sp). The tap ratio (v(sum) - v(out)) / (v(in) - v(sum)) is the code's gain\
R_f / R_a and is compared with (N - n_k) / n_k of the sizes, the gain of equation 2 with the taps pre-corrected\
(equation 12). The switch's on-resistance is read at vcm with +-0.2 uA into sum, less the taps' own resistance, and\
is compared with the triode tables' at the corner with source and drain at vcm. The limits are\
[format %g $ratio_limit_db] dB, [format %g [expr {100 * $ron_limit}]] % and, for the string's resistance,\
[format %g [expr {100 * $string_limit}]] %." "" \
        "Made by \`$command\`." ""]

    # failed runs
    set failed {}
    dict for {corner result} $simulated {
        if {[llength $result] == 1} { lappend failed "$corner: [lindex $result 0]" }
    }
    if {[llength $failed]} {
        lappend lines "## Runs that failed" "" {*}[lmap f $failed { string cat "- " $f }] ""
    }

    # comparisons, code by code
    set compared {}
    set verdicts {}
    foreach k $codes {
        dict set compared $k {}
        foreach corner $corners {
            set result [dict get $simulated $corner]
            if {[llength $result] == 1} continue
            set c [compare [dict get $predicted $corner $k] [dict get $result $k]]
            dict set compared $k $corner $c
            if {[lindex $c 2] ne "ok"} { lappend verdicts "code $k at $corner: [lindex $c 2] past the limit" }
        }
    }

    # tap ratios
    lappend lines "## Tap ratios" "" "Measured R_f / R_a of each code; the error is 20 log10(measured / predicted)." ""
    lappend lines "| code | n_k | predicted | [join $corners { | }] | worst error (dB) |" \
        "|---|---|---|[string repeat ---| [llength $corners]]---|"
    foreach k $codes {
        lassign [dict get $design $k] n count
        set row [list $k [format %g $n] [format %.5f [lindex [dict get $predicted tt $k] 0]]]
        lappend row {*}[code_cells $simulated [dict get $compared $k] $k {format %.5f [lindex $m 0]}]
        lappend row [worst_cell [dict get $compared $k] 0 %+.4f]
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""

    # string resistance
    lappend lines "## String resistance" "" "R_T from the current of the ratio runs, against N R_u of the rppd tables." "" \
        "| corner | measured (ohm) | predicted (ohm) | measured / predicted |" "|---|---|---|---|"
    foreach corner $corners {
        set result [dict get $simulated $corner]
        if {[llength $result] == 1} { lappend lines "| $corner | failed | | |"; continue }
        set m [dict get $result string]
        set p [dict get $predicted $corner string]
        set ratio [expr {$m / $p}]
        lappend lines "| $corner | [format %.1f $m] | [format %.1f $p] | [format %.4f $ratio] |"
        if {abs($ratio - 1.0) > $string_limit} { lappend verdicts "R_T at $corner: [format %.4f $ratio] of N R_u, past the limit" }
    }
    lappend lines ""

    # on-resistances
    lappend lines "## Switch on-resistance" "" "Measured R_on in ohm, with measured / predicted in brackets." ""
    lappend lines "| code | NMOS / PMOS (um) | [join $corners { | }] | furthest (measured / predicted) |" \
        "|---|---|[string repeat ---| [llength $corners]]---|"
    foreach k $codes {
        lassign [dict get $design $k] n count wn wp
        set row [list $k "[format %g $wn] / [format %g $wp]"]
        lappend row {*}[code_cells $simulated [dict get $compared $k] $k {format "%.1f (%.3f)" [lindex $m 1] [lindex $c 1]}]
        lappend row [worst_cell [dict get $compared $k] 1 %.3f]
        lappend lines "| [join $row { | }] |"
    }
    lappend lines ""

    # verdict
    set verdicts [concat [lmap f $failed { string cat "run " $f }] $verdicts]
    lappend lines "## Verdict" ""
    if {[llength $verdicts]} {
        lappend lines "[llength $verdicts] figure[expr {[llength $verdicts] == 1 ? "" : "s"}] past the limits:" ""
        foreach v $verdicts { lappend lines "- $v" }
    } else {
        lappend lines "Every code is within the limits at every corner."
    }
    return [list [join $lines \n] [llength $verdicts]]
}

proc ladder_dc::main {argv} {
    variable root
    variable config
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh benches/ladder_dc.tcl SIZES TABLES REPORT"
        exit 2
    }
    lassign $argv sizes_file tables out
    if {[catch {
        set sizes [::json::json2dict [slurp $sizes_file]]
        set design [design $sizes]

        # corners and tables
        set sheet [lunt::datasheet::read_datasheet [file join $root blocks lunt_vga datasheet.yaml]]
        set corners [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows [file join $root signoff vga.limits.toml]]]
        lunt::lookup::clear
        lunt::lookup::load_dir $tables [list lunt::sizer::needed $corners]
        set predicted {}
        foreach c $corners { dict set predicted [dict get $c name] [predict $design $c] }

        # one run a corner
        set simulated {}
        foreach c $corners {
            set name [dict get $c name]
            if {[catch {measured [lunt::check::sim $root $config ladder_dc $name 0 {}]} result]} {
                dict set simulated $name [list $result]
            } else {
                dict set simulated $name $result
            }
        }
    } message]} {
        puts stderr "ladder_dc: $message"
        exit 1
    }
    set command "tclsh benches/ladder_dc.tcl $sizes_file $tables $out"
    lassign [report $command $design $predicted $simulated] text misses
    set f [open $out w]; puts $f $text; close $f
    puts "ladder_dc: $misses figure(s) past the limits; report $out"
    exit [expr {$misses ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ladder_dc::main $argv
}
