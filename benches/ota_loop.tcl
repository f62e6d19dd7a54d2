# benches/ota_loop.tcl: benches/ota_loop.sp at every corner and codes 0 and 8, beside lunt size's predictions
#
# Usage: tclsh benches/ota_loop.tcl SIZES TABLES NETLISTS REPORT ?JOBS?
# SIZES is the sizes file of lunt size, TABLES its tables, NETLISTS the folder of lunt_ota.spice and lunt_cmfb.spice
# (extracted), REPORT the Markdown file written. Each code's ladder is replaced by ideal resistors of its tap's
# resistance at tt and an ideal capacitor of its feedback capacitor's value at tt.
package require Tcl 8.6
package require json
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt sizer.tcl]
source [file join $root lunt check.tcl]
source [file join $root lunt topology fd_miller.tcl]

if {[llength $argv] < 4 || [llength $argv] > 5} {
    puts stderr "usage: tclsh benches/ota_loop.tcl SIZES TABLES NETLISTS REPORT ?JOBS?"
    exit 1
}
lassign $argv sizes_file tables netlists report jobs
if {$jobs eq ""} { set jobs 2 }
set limits_file [file join $root signoff vga.limits.toml]

# the design and the corners
set f [open $sizes_file]; set sizes [json::json2dict [read $f]]; close $f
set sheet [lunt::datasheet::read_datasheet [file join $root blocks lunt_vga datasheet.yaml]]
set corners [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows $limits_file]]
set names [lmap c $corners { dict get $c name }]
lunt::lookup::clear
lunt::lookup::load_dir $tables
set tt [lindex $corners 0]
set ladder [dict get $sizes ladder]
set ru [lunt::sizer::rppd $tt [dict get $ladder unit w] [dict get $ladder unit l]]
set count [dict get $ladder count]

# the ideal network of each code
set codes {0 8}
set networks {}
foreach k $codes {
    set n [lindex [dict get $ladder taps] $k]
    set side [lindex [dict get $ladder feedback_caps] $k]
    set cf [expr {$side > 0 ? [lunt::sizer::cmim $tt $side $side] : 1e-18}]
    dict set networks $k [list [expr {$n * $ru}] [expr {($count - $n) * $ru}] $cf]
}

# predictions
set predicted {}
foreach k $codes {
    lassign [dict get $networks $k] ra rf cf
    set d [lunt::topology::fd_miller::from_written $sizes $ra $rf $cf]
    foreach c $corners {
        dict set predicted $k [dict get $c name] [lunt::topology::fd_miller::bench_figures $d $c]
    }
}

# simulations, one run a corner and code
set f [open [file join $root benches ota_loop.sp]]; set bench [read $f]; close $f
set cells [dict create lunt_ota [file join $netlists lunt_ota.spice] lunt_cmfb [file join $netlists lunt_cmfb.spice]]
set simulated {}
foreach k $codes {
    lassign [dict get $networks $k] ra rf cf
    set deck [string map [list "* lunt:code" ".param ra=[format %.6g $ra] rf=[format %.6g $rf] cf=[format %.6g $cf]" \
        "* lunt:ideal" "let gain_ideal_db = [format %.6f [expr {20.0 * log10($rf / $ra)}]]"] $bench]
    set runs [lunt::check::corner_runs $deck $limits_file $names $cells $jobs]
    dict for {corner r} $runs {
        if {[dict get $r code] || [llength [dict get $r errors]]} {
            puts stderr "ota_loop: code $k at $corner: [join [lrange [dict get $r errors] 0 3] { | }]"
            exit 1
        }
        dict set simulated $k $corner [dict get $r values]
    }
}

# the report
set figures {
    a0 A0 V/V 1.0 a0
    gbw "unity-gain frequency of the OTA" MHz 1e-6 gbw_mhz
    bw bandwidth MHz 1e-6 bw_mhz
    gain_error_db "gain error at 100 kHz" dB 1.0 gerr_db
    pm "loop phase margin" deg 1.0 pm_deg
    noise "input noise at 100 kHz" nV/rtHz 1e9 vn_in_nv
    supply "supply, iref included" uA 1e6 idd_ua
}
set lines [list "<!-- written by benches/ota_loop.tcl; do not edit -->" \
    "# lunt_ota and lunt_cmfb in closed loop against lunt size's predictions" "" \
    "The extracted lunt_ota and lunt_cmfb in the closed loop of benches/ota_loop.sp, each code's ladder replaced by ideal resistors of its taps' resistance at tt and an ideal feedback capacitor of its cmim's value at tt, at every corner. Each cell gives the simulated figure, then the predicted one in brackets and their ratio." "" \
    "Command: tclsh benches/ota_loop.tcl [join $argv { }]" "" \
    "The OTA's unity-gain frequency is read in the closed loop as v(o)/v(in), through the loaded outputs; where the feedback capacitor couples the output back to the input (code 0) that reading is not the model's open-loop figure. The loop's crossover and phase margin come from the double injection at the outputs." ""]
foreach k $codes {
    lassign [dict get $networks $k] ra rf cf
    lappend lines "## Code $k: R_a [format %.1f $ra] ohm, R_f [format %.1f $rf] ohm, Cf [format %.1f [expr {$cf * 1e15}]] fF" "" \
        "| figure | [join $names { | }] |" "|---|[string repeat ---| [llength $names]]"
    foreach {key title unit scale printed} $figures {
        if {$k == 0 && $key in {bw noise}} continue
        set cells {}
        foreach c $names {
            set p [dict get $predicted $k $c $key]
            set sv [expr {[dict exists $simulated $k $c $printed] ? [dict get $simulated $k $c $printed] : ""}]
            set sv [lunt::number $sv err]
            if {$err ne "" || $p eq ""} {
                lappend cells "- ([expr {$p eq "" ? "-" : [lunt::sizer::num [expr {$p * $scale}]]}])"
                continue
            }
            set pv [expr {$p * $scale}]
            set ratio [expr {$pv != 0 ? $sv / $pv : 0}]
            if {$key eq "gain_error_db"} {
                lappend cells "[format %.3f $sv] ([format %.3f $pv])"
            } else {
                lappend cells "[lunt::sizer::num $sv] ([lunt::sizer::num $pv], [format %.2f $ratio])"
            }
        }
        lappend lines "| $title ($unit) | [join $cells { | }] |"
    }
    lappend lines ""
}
set f [open $report w]
puts -nonewline $f [join $lines \n]\n
close $f
puts "ota_loop: wrote $report"
