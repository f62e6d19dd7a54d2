# tests/size.test: lunt size, the equation sizer (lunt/sizer.tcl, lunt/topology/fd_miller.tcl)
package require Tcl 8.6
package require tcltest 2
package require json
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt sizer.tcl]
source [file join $root lunt topology fd_miller.tcl]
set tables [file join $root build tables]
set datasheet [file join $root blocks lunt_vga datasheet.yaml]
set limits_file [file join $root signoff vga.limits.toml]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-size-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}

# Runs bin/lunt; returns {exit-status stdout stderr}.
proc run_lunt {args} {
    global root tmp
    set err [file join $tmp stderr.txt]
    set status [catch {exec tclsh [file join $root bin lunt] {*}$args 2> $err} out options]
    regsub {\n?child process exited abnormally$} $out {} out
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $out [string trim [slurp $err]]]
}

# ---------------------------------------------------------------- picks, numbers and the JSON writer

test size-least-both-orders {the least of unequal values is found in both orders, with its corner} -body {
    list [lunt::sizer::least {a 2.0 b 1.0}] [lunt::sizer::least {a 1.0 b 2.0}]
} -result {{b 1.0} {a 1.0}}

test size-greatest-both-orders {the greatest of unequal values is found in both orders, with its corner} -body {
    list [lunt::sizer::greatest {a 2.0 b 1.0}] [lunt::sizer::greatest {a 1.0 b 2.0}]
} -result {{a 2.0} {b 2.0}}

test size-largest-size-both-orders {the value of greatest size is found whatever its sign, in both orders} -body {
    list [lunt::sizer::largest_size {a -0.3 b 0.2}] [lunt::sizer::largest_size {a 0.2 b -0.3}] [lunt::sizer::largest_size {a 0.2 b -0.2}]
} -result {{a -0.3} {b -0.3} {a 0.2}}

test size-pick-ties {on a tie the first corner is named, for least and greatest alike} -body {
    list [lunt::sizer::least {x 1.0 y 1.0}] [lunt::sizer::greatest {x 3.0 y 3.0}]
} -result {{x 1.0} {x 3.0}}

test size-worst-just-past {a figure just past its bound changes the verdict: 20.001 nV/rtHz against 20 fails, 19.999 passes} -body {
    set limits {input_noise 20 gain_error 0.4 gain_step 0.4 bandwidth 3 loop_phase_margin 45 supply_current 1.5 cmfb_phase_margin 45 thd -60 output_cm_min 0.57 output_cm_max 0.63}
    lunt::topology::fd_miller::set_targets $limits
    set row {{value} {
        set e [dict create noise [dict create density [expr {$value * 1e-9}]]]
        lunt::topology::fd_miller::worst [dict create tt $e] lunt::sizer::greatest {expr {1e9 * [dict get $e noise density]}}
    }}
    list [apply $row 20.001] [apply $row 19.999]
} -result {{tt 20.001} {tt 19.999}}

test size-better-orders {a design with less shortfall against the limits wins, whichever is offered first} -body {
    list [lunt::topology::fd_miller::better {0.0 1.0 1.2} {0.1 0.0 0.9}] [lunt::topology::fd_miller::better {0.1 0.0 0.9} {0.0 1.0 1.2}] \
        [lunt::topology::fd_miller::better {0.0 0.0 1.1} {0.0 0.0 1.2}] [lunt::topology::fd_miller::better {0.0 0.0 1.2} {0.0 0.0 1.1}]
} -result {1 0 1 0}

test size-num {the log's numbers: four significant digits, an exponent outside 1e-3 .. 1e6} -body {
    lmap x {0.000123 0.0123 1.2345 12.345 12345.6 1234567 -0.5 0} { lunt::sizer::num $x }
} -result {1.230e-04 0.01230 1.234 12.35 12346 1.235e+06 -0.5000 0}

test size-json {the JSON writer keeps key order, escapes quotes and writes whole numbers with a point} -body {
    lunt::sizer::json {object {b {number 2} a {array {{int 1} {string "x\"y"}}}}}
} -result "\{\n  \"b\": 2.0,\n  \"a\": \[1, \"x\\\"y\"\]\n\}"

test size-json-garbled {a garbled description is an error, not a text} -body {
    catch {lunt::sizer::json {thing 1}}
} -result 1

# ---------------------------------------------------------------- the equations against the hand calculation

# The hand-sized cells at tt, with the 4 kohm and 63.4 kohm resistors of the hand calculation (section 1): GBW 68.8 MHz,
# A0 385.8, gain error -0.374 dB at 24 dB and 100 kHz, the OTA's input noise 23.2 nV/rtHz at 100 kHz.
lunt::lookup::clear
set loaded [catch {lunt::lookup::load_dir $tables} message]
if {$loaded} { puts "size.test: the tables could not be loaded: $message" }
set f [open [file join $root blocks lunt_vga hand-sizes.json]]; set hand [json::json2dict [read $f]]; close $f
set sheet [lunt::datasheet::read_datasheet $datasheet]
set corners [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows $limits_file]]
set tt [lindex $corners 0]

foreach {key expected scale unit} {gbw 68.8 1e-6 MHz a0 385.8 1.0 V/V gain_error_db -0.374 1.0 dB noise 23.2 1e9 nV/rtHz} {
    test size-hand-$key "the equations applied to the hand-sized cells give the hand calculation's $key at tt, $expected $unit, within 2 %" -body {
        if {$loaded} { return "no tables" }
        set figures [lunt::topology::fd_miller::hand_figures [lunt::topology::fd_miller::from_sizes $hand 4000.0 63400.0] $tt]
        set value [expr {[dict get $figures $key] * $scale}]
        puts "size.test: hand $key: equations [format %.4g $value], hand calculation $expected ([format %+.2f [expr {100.0 * ($value / $expected - 1.0)}]] %)"
        expr {abs($value / $expected - 1.0) <= 0.02 ? "within" : "off by [format %.2f [expr {100.0 * ($value / $expected - 1.0)}]] %"}
    } -result within
}

# ---------------------------------------------------------------- lunt_cmfb's loop (equation 8) against a hand calculation

# An OTA whose open loop is an integrator well past 100 MHz (A0 1e6, GBW 100 MHz, its other poles at 1e12 Hz) and a
# sense with no divider (C_s much larger than C_avg) and no pole at cmc: the crossover is A_cmfb gm3 / (2 pi Cc) by
# hand, 1 x 1 mS / (2 pi 1 pF) = 159.15 MHz, and the margin 90 deg less the dominant pole's rest, 90 deg.
proc hand_loop {args} {
    set o [dict create a0 1e6 gbw 1e8 p2 1e12 p3 1e12 fz -1.0 gm1 [expr {2.0 * acos(-1) * 1e8 * 1e-12}] cc 1e-12 \
        c1 1e-15 c2own 1e-15 gm6 1e3 r1 1e12 gown 1e-12 a1 1e6]
    set point [dict create acm 1.0 gm3 1e-3 gcmc 1.0 ccmc 1e-18 rs 1e5 cs 1e-9 cavg 1e-18 gds5 1e-6]
    set net [dict create ra 1e3 rf 1e3]
    foreach {key value} $args {
        if {[dict exists $o $key]} { dict set o $key $value } else { dict set point $key $value }
    }
    # open_loop reads a0 and gbw as given: the integrator
    set om [dict merge $o [dict create r2 1.0 a2 1.0]]
    proc ::lunt::topology::fd_miller::cm_open_loop_hand {o net cavg cs} { return $o }
    rename ::lunt::topology::fd_miller::cm_open_loop ::lunt::topology::fd_miller::cm_open_loop_real
    rename ::lunt::topology::fd_miller::cm_open_loop_hand ::lunt::topology::fd_miller::cm_open_loop
    set result [lunt::topology::fd_miller::cmfb_loop $point $om $net]
    rename ::lunt::topology::fd_miller::cm_open_loop {}
    rename ::lunt::topology::fd_miller::cm_open_loop_real ::lunt::topology::fd_miller::cm_open_loop
    return $result
}

# The quantisation of equation 2 with the nominal gains, at the figures the ladder's issue quotes: the best count up to
# 234 units is 234 at 0.0957 dB, up to 538 it is 538 at 0.0286 dB.
test size-ladder-best-hand {the best counts up to 234 and 538 units and their worst quantisation error} -body {
    set gains {}
    foreach k {0 1 2 3 4 5 6 7 8} { dict set gains $k [lunt::topology::fd_miller::gain $k] }
    lmap bound {234 538} {
        lassign [lunt::topology::fd_miller::ladder_best $gains 10 $bound] count - - worst
        list $count [format %.4f $worst]
    }
} -result {{234 0.0957} {538 0.0286}}

test size-ladder-count-least {the count chosen is the least that meets the quantisation target, just past it the one before fails} -body {
    set gains {}
    foreach k {0 1 2 3 4 5 6 7 8} { dict set gains $k [lunt::topology::fd_miller::gain $k] }
    set found [lunt::topology::fd_miller::ladder_count $gains 300 900]
    set count [lindex $found 0]
    list [expr {[lindex $found 3] <= 0.05}] [expr {[lunt::topology::fd_miller::ladder_count $gains 300 [expr {$count - 1}]] eq ""}]
} -result {1 1}

test size-cmfb-loop-hand {the common-mode loop of an integrator crosses at A_cmfb gm3 / (2 pi Cc) = 159.15 MHz within 1 %, margin 90 deg within 0.5 deg} -body {
    if {$loaded} { return "no tables" }
    set r [hand_loop]
    list [expr {abs([dict get $r ugf] / 159.155e6 - 1.0) < 0.01}] [expr {abs([dict get $r pm] - 90.0) < 0.5}]
} -result {1 1}

test size-cmfb-loop-gain-doubled {A_cmfb doubled doubles the crossover (a factor of 2 in the sense's gain shows)} -body {
    if {$loaded} { return "no tables" }
    format %.3f [expr {[dict get [hand_loop acm 2.0] ugf] / [dict get [hand_loop] ugf]}]
} -result 2.000

test size-cmfb-loop-divider {C_s equal to C_avg / 2 halves the crossover above the doublet, with the doublet a decade under it} -body {
    if {$loaded} { return "no tables" }
    format %.2f [expr {[dict get [hand_loop cs 1e-13 cavg 2e-13 rs 1e6] ugf] / [dict get [hand_loop] ugf]}]
} -result 0.50

test size-cmfb-loop-pole {a pole at cmc at the integrator's crossover: the crossover falls to 0.78615 of it and the margin to 51.83 deg within 0.1 deg, as x^4 + x^2 = 1 gives} -body {
    if {$loaded} { return "no tables" }
    # |T| = 1 at x = f'/f with x^4 + x^2 = 1, x = 0.78615; the margin is 90 - atan(x) = 51.83 deg
    set f [dict get [hand_loop] ugf]
    set r [hand_loop ccmc [expr {1.0 / (2.0 * acos(-1) * $f)}]]
    list [format %.4f [expr {[dict get $r ugf] / $f}]] [expr {abs([dict get $r pm] - 51.83) < 0.1}]
} -result {0.7862 1}

test size-cmfb-loop-internal {lunt_ota's own loop stronger than the sense at DC gives no margin, just past and just inside} -body {
    if {$loaded} { return "no tables" }
    # beta_cm gds5 / 2 = 0.5 x gds5 / 2 against A_cmfb gm3 = 1 mS
    list [dict get [hand_loop gds5 4.001e-3] pm] [expr {[dict get [hand_loop gds5 3.999e-3] pm] ne ""}] \
        [format %.3f [dict get [hand_loop gds5 2e-3] ratio]]
} -result {{} 1 2.000}

test size-cmfb-return-ratio-sign {the return ratio at cmc is negative when lunt_ota's own loop passes 1 at DC, positive below} -body {
    if {$loaded} { return "no tables" }
    # Z(0) = A0 / gm1 = 1e6 / 6.28e-4: the own loop is 0.5 gds5 / 2 x Z(0), 1 at gds5 = 2.513e-9 S
    list [expr {[dict get [hand_loop gds5 1e-8] return_ratio] < 0}] [expr {[dict get [hand_loop gds5 1e-9] return_ratio] > 0}]
} -result {1 1}

# The averaging capacitor's side: the largest whose divider holds the crossover within cmc_pole_share of the pole
# at every corner, whichever corner binds and in either order of the corners.
proc side_case {first second} {
    global sizer_corners
    set corners [lrange $sizer_corners 0 1]
    set cc [dict create]
    set found [dict create]
    foreach c $corners spec [list $first $second] {
        lassign $spec pcmc
        dict set cc [dict get $c name] 1e-12
        dict set found [dict get $c name] [dict create acm 1.0 gm3 [expr {2.0 * acos(-1) * 1e8 * 1e-12}] pcmc $pcmc cavg 400e-15]
    }
    set a [lunt::topology::fd_miller::averaging_side $corners $found $cc]
    set b [lunt::topology::fd_miller::averaging_side [lreverse $corners] $found $cc]
    return [list $a [expr {$a == $b}]]
}

test size-cmfb-side-binding {the corner with the lower pole at cmc binds, in either order; the side's cmim stays under the hand bound at both corners and the next side passes it} -body {
    if {$loaded} { return "no tables" }
    set sizer_corners [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows $limits_file]]
    # crossover 100 MHz without the divider; at a pole of 500 MHz H = 0.4 x 500 / 100 = 2 binds nothing, at 150 MHz
    # H = 0.6 and C_s = 0.6 x 400 fF / (2 x 0.4) = 300 fF
    lassign [side_case {150e6} {500e6}] side same
    set bound [expr {0.6 * 400e-15 / (2.0 * 0.4)}]
    set next [expr {$side + 0.5}]
    set under 1
    set past 0
    foreach c [lrange $sizer_corners 0 1] {
        if {[lunt::sizer::cmim $c $side $side] > $bound} { set under 0 }
        if {[lunt::sizer::cmim $c $next $next] > $bound} { set past 1 }
    }
    list $same $under $past
} -result {1 1 1}

# ---------------------------------------------------------------- whole runs of lunt size

set first [file join $tmp first]
set second [file join $tmp second]
set run1 [run_lunt size $datasheet $first --tables $tables]
set run2 [run_lunt size $datasheet $second --tables $tables]

test size-run {lunt size on the lunt_vga datasheet writes sizes.json and the sizing log and exits 0} -body {
    lassign $run1 status out err
    list $status [file exists [file join $first sizes.json]] [file exists [file join $first sizing-log.md]] [file exists [file join $first sizes.best.json]] $err
} -result {0 1 1 0 {}}

test size-repeat {two runs give the same sizes and log, byte for byte} -body {
    list [expr {[slurp [file join $first sizes.json]] eq [slurp [file join $second sizes.json]]}] \
        [expr {[slurp [file join $first sizing-log.md]] eq [slurp [file join $second sizing-log.md]]}]
} -result {1 1}

test size-log-count {the log prints the number of candidates evaluated} -body {
    regexp {Candidates evaluated: [0-9]+\.} [slurp [file join $first sizing-log.md]]
} -result 1

test size-written-cells {the sizes file holds lunt_ota and lunt_cmfb in fingers of the tables' 5 um, and the ladder's values} -body {
    set sizes [json::json2dict [slurp [file join $first sizes.json]]]
    set fingers {}
    foreach cell {lunt_ota lunt_cmfb} {
        dict for {name dev} [dict get $sizes cells $cell devices] {
            if {![string match sg13_lv_* [dict get $dev model]]} continue
            if {$cell eq "lunt_cmfb" && $name in {M3 M4 M5 M6}} continue
            if {abs([dict get $dev w] / [dict get $dev ng] - 5.0) > 1e-9} { lappend fingers "$cell $name" }
        }
    }
    list $fingers [llength [dict get $sizes ladder taps]] [dict get $sizes datasheet_sha256]
} -result [list {} 9 [lunt::datasheet::sha256 $datasheet]]

set infeasible [file join $tmp infeasible]
set run3 [run_lunt size [file join $root tests cases datasheet-noise-2nv.yaml] $infeasible --tables $tables]

test size-infeasible {a datasheet with a 2 nV/rtHz noise limit fails naming the noise equation, writes no sizes.json and writes sizes.best.json} -body {
    lassign $run3 status out err
    list $status [string match "*input_noise * nV/rtHz at * against 2*equation 1, the noise budget*" $err] \
        [file exists [file join $infeasible sizes.json]] [file exists [file join $infeasible sizes.best.json]] \
        [llength [split $err \n]]
} -result {1 1 0 1 1}

test size-infeasible-best {sizes.best.json names each unmet figure with its corner and its best value} -body {
    set best [json::json2dict [slurp [file join $infeasible sizes.best.json]]]
    set unmet {}
    foreach v [dict get $best verdicts] {
        if {![dict get $v limit_met]} { lappend unmet [dict get $v figure] [dict get $v corner] [expr {[dict get $v predicted] > 2.0}] }
    }
    lrange $unmet 0 2
} -match glob -result {input_noise * 1}

test size-infeasible-pending {with a pending list that names each unmet row as out of reach, the best design is written as sizes.json and lunt size exits 0 (without one, size-infeasible shows exit 1 and no sizes.json)} -body {
    set reach [file join $tmp pending-reach]
    set best [json::json2dict [slurp [file join $infeasible sizes.best.json]]]
    set f [open $reach w]
    foreach v [dict get $best verdicts] {
        if {![dict get $v limit_met]} { puts $f "vga:spec:[lunt::topology::fd_miller::spec_row [dict get $v figure]]  out of reach: the test limit of 2 nV/rtHz" }
    }
    close $f
    set a [run_lunt size [file join $root tests cases datasheet-noise-2nv.yaml] [file join $tmp reach] --tables $tables --pending $reach]
    list [lindex $a 0] [file exists [file join $tmp reach sizes.json]] [expr {[slurp [file join $tmp reach sizes.json]] eq [slurp [file join $tmp reach sizes.best.json]]}]
} -result {0 1 1}

test size-out-of-reach {the pending list's rows: a row for another reason, or for another row, is not out of reach} -body {
    set path [file join $tmp pending-rows]
    set f [open $path w]; puts $f "vga:spec:input_noise  no noise bench yet\nvga:spec:gain_error  out of reach: three attempts"; close $f
    list [lunt::sizer::out_of_reach $path input_noise] [lunt::sizer::out_of_reach $path gain_error] \
        [lunt::sizer::out_of_reach $path {gain_error input_noise}] [lunt::sizer::out_of_reach $path {}]
} -result {0 1 0 0}

# A folder of tables in which one table is garbled: a link to each table, and a copy of one with a field replaced.
proc garbled_tables {name} {
    global tables tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    foreach path [glob -directory $tables *.tsv] { file link -symbolic [file join $dir [file tail $path]] $path }
    set victim [file join $dir sg13_lv_nmos.mos_tt.T27.sat.tsv]
    set text [slurp $victim]
    file delete $victim
    set lines [split $text \n]
    set i [lsearch -regexp $lines {^[0-9]}]
    lset lines $i [regsub {\t[^\t]+$} [lindex $lines $i] "\tnan"]
    set f [open $victim w]; puts -nonewline $f [join $lines \n]; close $f
    return $dir
}

test size-garbled-table {a garbled table stops lunt size with the file named, one line, exit 1} -body {
    lassign [run_lunt size $datasheet [file join $tmp garbled-out] --tables [garbled_tables garbled]] status out err
    list $status [string match "*sg13_lv_nmos.mos_tt.T27.sat.tsv*" $err] [llength [split $err \n]] [file exists [file join $tmp garbled-out sizes.json]]
} -result {1 1 1 0}

test size-missing-tables {a tables folder without an index stops lunt size with the index named} -body {
    file mkdir [file join $tmp empty-tables]
    lassign [run_lunt size $datasheet [file join $tmp missing-out] --tables [file join $tmp empty-tables]] status out err
    list $status [string match "*empty-tables/index.tsv: no such index*" $err]
} -result {1 1}

test size-usage {lunt size with one argument, or an unknown option, is a usage error} -body {
    list [lindex [run_lunt size $datasheet] 2] [lindex [run_lunt size $datasheet x --table y] 2]
} -result {{lunt size: usage: lunt size DATASHEET OUTDIR ?--limits LIMITS.toml? ?--tables DIR? ?--pending PENDING?} {lunt size: usage: lunt size DATASHEET OUTDIR ?--limits LIMITS.toml? ?--tables DIR? ?--pending PENDING?}}

file delete -force $tmp
cleanupTests
