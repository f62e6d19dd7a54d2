# tests/lookup.test: the table loader and look-up (lunt/lookup.tcl)
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt tables.tcl]
source [file join $root lunt lookup.tcl]
set cases [file join $root tests cases]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-lookup-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}
proc spit {path text} {
    set f [open $path wb]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# The error message of SCRIPT, or "no error: RESULT".
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error: $message"
}

# Relative difference of A from B.
proc off {a b} { return [expr {abs($a / $b - 1)}] }

# A look-up result held to expected values within a relative tolerance; returns the mismatches.
proc mismatches {result expected tolerance} {
    set bad {}
    dict for {name value} $expected {
        set got [dict get $result $name]
        if {[off $got $value] > $tolerance} { lappend bad "$name: [format %.6g $got], expected [format %.6g $value]" }
    }
    return $bad
}

# The small hand-made tables are loaded fresh for each test that uses them.
proc load_small {} {
    global cases
    lunt::lookup::clear
    lunt::lookup::load [file join $cases lookup-small.sat.tsv]
}

# A copy of lookup-small.sat.tsv with the edits of SCRIPT applied to its lines (a list, 0-based); returns its path.
proc small_variant {name script} {
    global cases tmp
    set lines [split [slurp [file join $cases lookup-small.sat.tsv]] \n]
    apply [list {linesVar} "upvar 1 \$linesVar lines; $script"] lines
    return [spit [file join $tmp $name] [join $lines \n]]
}

# Index of the first line starting with PREFIX.
proc line_of {lines prefix} { return [lsearch -glob $lines "$prefix*"] }

# ---------------------------------------------------------------- (a) the loader's refusals

test lookup-refuses-missing-file {a table file that does not exist is refused, the file named} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load [file join $tmp none.sat.tsv] }
} -result "[file join $tmp none.sat.tsv]: no such table file"

test lookup-refuses-missing-column {a table without its ft_hz column is refused} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load [file join $cases lookup-missing-column.sat.tsv] }
} -result "[file join $cases lookup-missing-column.sat.tsv]: the saturation table has no column ft_hz"

test lookup-refuses-nan {a NaN is refused with its line and column} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load [file join $cases lookup-nan.sat.tsv] }
} -result "[file join $cases lookup-nan.sat.tsv] line 9: column id_w_ua_per_um is not a number: 'nan'"

test lookup-refuses-vgs-order {a VGS column out of order within a sweep is refused with its line and sweep} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load [file join $cases lookup-vgs-order.sat.tsv] }
} -result "[file join $cases lookup-vgs-order.sat.tsv] line 25: VGS column out of order in the sweep l = 2 um, VDS = 0.6 V: 0.400 V after 0.500 V"

test lookup-refuses-nokit {a table whose header names the kit nokit is refused} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load [file join $cases lookup-nokit.sat.tsv] }
} -result "[file join $cases lookup-nokit.sat.tsv]: the table is for kit nokit, not ihp-sg13g2"

test lookup-refuses-inf {an inf is refused like a NaN} -body {
    lunt::lookup::clear
    set file [small_variant inf.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.300"]
        lset lines $i [string map {4e8 inf} [lindex $lines $i]]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*inf.sat.tsv line 10: column ft_hz is not a number: 'inf'"

test lookup-refuses-repeated-vgs {a VGS repeated within a sweep is out of order} -body {
    lunt::lookup::clear
    set file [small_variant repeat.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.200"]
        lset lines $i [string map {0.200 0.100} [lindex $lines $i]]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*repeat.sat.tsv line 9: VGS column out of order in the sweep l = 0.5 um, VDS = 0.3 V: 0.100 V after 0.100 V"

test lookup-refuses-no-kit-line {a header that names no kit is refused} -body {
    lunt::lookup::clear
    set file [small_variant nokitline.sat.tsv { set lines [lsearch -all -inline -not -exact $lines "# kit: ihp-sg13g2"] }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*nokitline.sat.tsv: the header names no kit (a line '# kit: ...' before the column line)"

test lookup-refuses-short-line {a line with a field missing is refused} -body {
    lunt::lookup::clear
    set file [small_variant short.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.400"]
        lset lines $i [join [lrange [split [lindex $lines $i] \t] 0 end-1] \t]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*short.sat.tsv line 11: 11 fields, the column line names 12"

test lookup-refuses-garbled-number {a field that is not a number is refused} -body {
    lunt::lookup::clear
    set file [small_variant garbled.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.400"]
        lset lines $i [string map {0.16 0.1.6} [lindex $lines $i]]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*garbled.sat.tsv line 11: column vdsat_v is '0.1.6', not a finite number"

test lookup-refuses-sweep-back {a sweep that comes back after another is refused} -body {
    lunt::lookup::clear
    set file [small_variant back.sat.tsv {
        set i [line_of $lines "0.50\t0.600\t0.100"]
        set lines [linsert $lines end-1 [lindex $lines $i]]
        set lines [lreplace $lines $i $i]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*back.sat.tsv line 27: the sweep l = 0.5 um, VDS = 0.6 V comes back after another sweep"

test lookup-refuses-zero-current {an ID/W of 0 is refused: the power law in L takes its logarithm} -body {
    lunt::lookup::clear
    set file [small_variant zero.sat.tsv {
        set i [line_of $lines "2.00\t0.300\t0.400"]
        lset lines $i [join [lreplace [split [lindex $lines $i] \t] 6 6 0] \t]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*zero.sat.tsv line 20: column id_w_ua_per_um is 0; it must be positive"

test lookup-refuses-no-falling-end {a sweep whose gm/ID rises at its last point is refused} -body {
    lunt::lookup::clear
    set file [small_variant rising.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.500"]
        lset lines $i [join [lreplace [split [lindex $lines $i] \t] 3 3 13] \t]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*rising.sat.tsv line 12: gm/ID does not fall with VGS at the end of the sweep l = 0.5 um, VDS = 0.3 V"

test lookup-refuses-loaded-twice {a second table for the same device, corner and temperature is refused} -body {
    load_small
    error_of { lunt::lookup::load [file join $cases lookup-small.sat.tsv] }
} -result "[file join $cases lookup-small.sat.tsv]: a table of sg13_lv_nmos mos_tt 27 is loaded already from [file join $cases lookup-small.sat.tsv]"

test lookup-triode-refuses-missing-column {a triode table without ron_w_ohm_um is refused} -body {
    lunt::lookup::clear
    set lines [split [slurp [file join $cases lookup-small.triode.tsv]] \n]
    set out [lmap line $lines {
        if {[string index $line 0] eq "#" || $line eq ""} { set line } else { join [lrange [split $line \t] 0 3] \t }
    }]
    set file [spit [file join $tmp noron.triode.tsv] [join $out \n]]
    error_of { lunt::lookup::load_triode $file }
} -match glob -result "*noron.triode.tsv: the triode table has no column ron_w_ohm_um"

# ---------------------------------------------------------------- (b) hand-made tables: hand results and limits

# l = 1 um is the geometric mean of 0.5 and 2 um (s = 0.5 in ln l); gm/ID = 18 is halfway between 20 and 16.
# At 0.5 um: ID/W 3, gds/ID 0.65, fT 3e8, Cgg/W 2, Cgd/W 0.5, VGS 0.25, Vdsat 0.13, sid 3e-25, sfl 3e-19.
# At 2 um:   ID/W 0.75, gds/ID 0.1625, fT 1.875e7, Cgg/W 8, Cgd/W 2, VGS 0.35, Vdsat 0.23, sid 7.5e-26, sfl 7.5e-20.
# Power law at s = 0.5 is the geometric mean; VGS and Vdsat are linear in ln l, the arithmetic mean.
test lookup-hand-between {a look-up between two lengths and two VGS points of the hand-made table gives the hand result} -body {
    load_small
    set r [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 18]
    mismatches $r {id_w_ua_per_um 1.5 gds_id_per_v 0.325 ft_hz 7.5e7 cgg_w_ff_per_um 4 cgd_w_ff_per_um 1
        vgs_v 0.30 vdsat_v 0.18 sid_w_a2_per_hz_um 1.5e-25 sfl_w_a2_per_hz_um 1.5e-19} 1e-9
} -result {}

test lookup-hand-grid {a look-up on a table point returns the row (l 0.5 um, VDS 0.6 V, gm/ID 20)} -body {
    load_small
    set r [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.5 0.6 20]
    mismatches $r {id_w_ua_per_um 2.2 gds_id_per_v 0.3 ft_hz 2e8 vgs_v 0.2 vdsat_v 0.12} 1e-12
} -result {}

test lookup-hand-vds-picks-its-sweep {VDS 0.3 and 0.6 V give their own sweeps (gds/ID 0.65 and 0.325 at gm/ID 18, l 0.5 um)} -body {
    load_small
    list [format %.6g [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.5 0.3 18] gds_id_per_v]] \
         [format %.6g [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.5 0.6 18] gds_id_per_v]]
} -result {0.65 0.325}

test lookup-hand-at-limits {the ends of gm/ID (8 and 24 /V) and of L (0.5 and 2 um) are inside the table} -body {
    load_small
    lmap {l g} {0.5 24 0.5 8 2 24 2 8} { dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 $l 0.3 $g] id_w_ua_per_um }
} -result {1 16 0.25 4}

test lookup-hand-gm-id-above {gm/ID just above the sweep's greatest (24.001 /V) is an error} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.5 0.3 24.001 }
} -result "gm/ID = 24.001 /V is outside the sweep's 8 .. 24 /V at l = 0.5 um, VDS = 0.3 V ([file join $cases lookup-small.sat.tsv]); no extrapolation"

test lookup-hand-gm-id-below {gm/ID just below the sweep's least (7.999 /V) is an error} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.5 0.3 7.999 }
} -result "gm/ID = 7.999 /V is outside the sweep's 8 .. 24 /V at l = 0.5 um, VDS = 0.3 V ([file join $cases lookup-small.sat.tsv]); no extrapolation"

test lookup-hand-gm-id-beyond-second-length {between two lengths, gm/ID must be inside both sweeps} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 7.999 }
} -match glob -result "gm/ID = 7.999 /V is outside the sweep's 8 .. 24 /V at l = 0.5 um, VDS = 0.3 V *"

test lookup-hand-l-below {L just below the table's least (0.4999 um) is an error} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.4999 0.3 18 }
} -result "l = 0.4999 um is outside the table's 0.5 .. 2 um ([file join $cases lookup-small.sat.tsv]); no extrapolation"

test lookup-hand-l-above {L just above the table's greatest (2.0001 um) is an error} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 2.0001 0.3 18 }
} -result "l = 2.0001 um is outside the table's 0.5 .. 2 um ([file join $cases lookup-small.sat.tsv]); no extrapolation"

test lookup-hand-vds-between {a VDS between the table's (0.45 V) is an error: no interpolation in VDS} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.45 18 }
} -result "VDS = 0.45 V is not one of the table's VDS values (0.3 0.6 V) ([file join $cases lookup-small.sat.tsv]); no interpolation in VDS"

test lookup-hand-unknown-corner {a corner with no table is an error naming the loaded corners} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_ss 27 1 0.3 18 }
} -result "unknown corner mos_ss for sg13_lv_nmos; loaded: mos_tt"

test lookup-hand-unknown-temperature {a temperature with no table is an error naming the loaded temperatures} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 125 1 0.3 18 }
} -result "unknown temperature 125 C for sg13_lv_nmos at mos_tt; loaded: 27 C"

test lookup-hand-unknown-device {a device with no table is an error} -body {
    load_small
    error_of { lunt::lookup::lookup sg13_lv_pmos mos_tt 27 1 0.3 18 }
} -result "no sat table for device sg13_lv_pmos; loaded: sg13_lv_nmos"

# gm_id_range between two lengths takes the greater least and the lesser greatest of the two sweeps, whichever
# length has which.
proc range_variant {name edits} {
    set file [small_variant $name [list foreach {prefix value} $edits {
        set i [line_of $lines $prefix]
        lset lines $i [join [lreplace [split [lindex $lines $i] \t] 3 3 $value] \t]
    }]]
    lunt::lookup::clear
    lunt::lookup::load $file
    lunt::lookup::gm_id_range sg13_lv_nmos mos_tt 27 1 0.3
}

test lookup-range-both-orders {the look-up range at l 1 um is the overlap of the two sweeps, in both orders} -body {
    list [range_variant wide2.sat.tsv [list "2.00\t0.300\t0.200" 25 "2.00\t0.300\t0.600" 7]] \
         [range_variant wide05.sat.tsv [list "0.50\t0.300\t0.100" 25 "0.50\t0.300\t0.500" 7]] \
         [range_variant cross.sat.tsv [list "0.50\t0.300\t0.100" 25 "2.00\t0.300\t0.600" 7]] \
         [range_variant cross2.sat.tsv [list "2.00\t0.300\t0.200" 25 "0.50\t0.300\t0.500" 7]]
} -result {{8 24} {8 24} {8 24} {8 24}}

# lookup-bump.sat.tsv: gm/ID 30, 10, 18, 12, 8, 6 at VGS 0 to 0.5 V. The falling part starts at 18 (VGS 0.2 V):
# the greatest value (30) is at the first point, the falling part's greatest is the third.
test lookup-bump-range {a sweep with a jump at its low end gives the range of its falling part, 6 .. 18 /V} -body {
    lunt::lookup::clear
    lunt::lookup::load [file join $cases lookup-bump.sat.tsv]
    list [format %.4f [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 18] vgs_v]] \
         [format %.4f [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 15] vgs_v]] \
         [format %.4f [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 6] vgs_v]] \
         [lunt::lookup::gm_id_range sg13_lv_nmos mos_tt 27 1 0.3] \
         [error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 20 }]
} -result [list 0.2000 0.2500 0.5000 {6 18} "gm/ID = 20 /V is outside the sweep's 6 .. 18 /V at l = 1 um, VDS = 0.3 V ([file join $cases lookup-bump.sat.tsv]); no extrapolation"]

# lookup-small.triode.tsv at l 0.26 um (s = 0.5 between 0.13 and 0.52 um), VSB 0.3 V, VGS 0.6 V:
# at 0.13 um, VSB 0: 3000, VSB 0.6: 6000, so 4500; at 0.52 um: 12000 and 24000, so 18000; power law: 9000 ohm um.
test lookup-ron-hand {R_on x W between grid points of the hand-made triode table gives the hand result, 9000 ohm um} -body {
    lunt::lookup::clear
    lunt::lookup::load_triode [file join $cases lookup-small.triode.tsv]
    format %.6f [lunt::lookup::ron_w sg13_lv_nmos mos_tt 27 0.26 0.3 0.6]
} -result 9000.000000

test lookup-ron-limits {R_on x W just past each end of VGS, VSB and L is an error} -body {
    lunt::lookup::clear
    set file [file join $cases lookup-small.triode.tsv]
    lunt::lookup::load_triode $file
    lmap args {{0.26 0.3 1.2001} {0.26 0.3 0.3999} {0.26 0.6001 0.6} {0.26 -0.0001 0.6} {0.1299 0.3 0.6} {0.5201 0.3 0.6}} {
        string map [list $file FILE] [error_of { lunt::lookup::ron_w sg13_lv_nmos mos_tt 27 {*}$args }]
    }
} -result [list \
    "VGS = 1.2001 V is outside the table's 0.4 .. 1.2 V (FILE); no extrapolation" \
    "VGS = 0.3999 V is outside the table's 0.4 .. 1.2 V (FILE); no extrapolation" \
    "VSB = 0.6001 V is outside the table's 0 .. 0.6 V (FILE); no extrapolation" \
    "VSB = -0.0001 V is outside the table's 0 .. 0.6 V (FILE); no extrapolation" \
    "l = 0.1299 um is outside the table's 0.13 .. 0.52 um (FILE); no extrapolation" \
    "l = 0.5201 um is outside the table's 0.13 .. 0.52 um (FILE); no extrapolation"]

# ---------------------------------------------------------------- (c) real tables against direct simulations

set built [file join $tmp tables]
set decks [lmap deck [lunt::tables::plan] {
    if {[dict get $deck kind] ne "mos" || [dict get $deck corner] ne "mos_tt" || [dict get $deck temp] != 27} continue
    set deck
}]
test lookup-build-tables {lunt::tables::build writes the mos_tt, 27 C tables of both devices for this file} -body {
    set rows [lunt::tables::build $built 2 $decks]
    lmap row $rows { lrange [split $row \t] 0 1 }
} -result {{sg13_lv_nmos.mos_tt.T27.sat.tsv sat} {sg13_lv_nmos.mos_tt.T27.triode.tsv triode} {sg13_lv_pmos.mos_tt.T27.sat.tsv sat} {sg13_lv_pmos.mos_tt.T27.triode.tsv triode}}

proc load_real {} {
    global built
    lunt::lookup::clear
    lunt::lookup::load_dir $built
}

# One ngspice op of one device (w = 5 um) in its own run folder. Saturation (VSB = 0): source and bulk at 0 V.
# Triode: bulk at 0 V, source at VSB, gate at VSB + VGS, drain at VSB + VDS. PMOS voltages are mirrored.
# Returns the figures the tables hold, computed here from PSP's op parameters.
set op_count 0
proc direct_op {device corner temp l vds vgs {vsb 0}} {
    global tmp env op_count
    set dir [file join $tmp op[incr op_count]]
    file mkdir $dir
    file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $dir
    set s [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set p @n.xm1.n$device
    set params {ids gm gds cgg cgsol cgdol cgd vdss sid sfl}
    set deck [list "* lookup.test direct op" ".lib cornerMOSlv.lib $corner" ".temp $temp" \
        "vs s 0 [expr {$s * $vsb}]" "vg g s [expr {$s * $vgs}]" "vd d s [expr {$s * $vds}]" \
        "XM1 d g s 0 $device w=5u l=${l}u ng=1 m=1" ".control" "set num_threads=1" "op"]
    foreach q $params { lappend deck "print $p\[$q\]" }
    lappend deck ".endc" ".end"
    spit [file join $dir deck.sp] [join $deck \n]\n
    set out [exec sh -c {cd "$1" && shift && PDK=ihp-sg13g2 "$@" 2>&1} sh $dir {*}[lunt::run::command -b deck.sp]]
    foreach q $params {
        if {![regexp "\\\[$q\\\] = (\\S+)" $out - v($q)]} { error "direct op printed no $q:\n$out" }
    }
    set ids [expr {abs($v(ids))}]
    set cgg [expr {$v(cgg) + $v(cgsol) + $v(cgdol)}]
    return [dict create gm_id [expr {abs($v(gm)) / $ids}] id_w_ua_per_um [expr {$ids / 5 * 1e6}] \
        gds_id_per_v [expr {abs($v(gds)) / $ids}] ft_hz [expr {abs($v(gm)) / (2 * acos(-1) * $cgg)}] \
        cgg_w_ff_per_um [expr {$cgg / 5 * 1e15}] cgd_w_ff_per_um [expr {($v(cgd) + $v(cgdol)) / 5 * 1e15}] \
        vgs_v $vgs vdsat_v [expr {abs($v(vdss))}] sid_w_a2_per_hz_um [expr {$v(sid) / 5}] \
        sfl_w_a2_per_hz_um [expr {$v(sfl) / 5}] ron_w_ohm_um [expr {$vds / $ids * 5}]]
}

# The look-up at the direct op's gm/ID against the direct op: the mismatches beyond 2 % among NAMES. Prints every
# figure's difference.
proc against_direct {device l vds vgs names} {
    load_real
    set d [direct_op $device mos_tt 27 $l $vds $vgs]
    set r [lunt::lookup::lookup $device mos_tt 27 $l $vds [dict get $d gm_id]]
    set expected {}
    foreach name $names { dict set expected $name [dict get $d $name] }
    set line "$device l $l um, VDS $vds V, VGS $vgs V, gm/ID [format %.3f [dict get $d gm_id]] /V, look-up against direct op:"
    foreach name $names { append line " $name [format %+.2f [expr {100 * ([dict get $r $name] / [dict get $d $name] - 1)}]] %" }
    puts $line
    return [mismatches $r $expected 0.02]
}
# The figures the sizer sizes with, and the noise figures.
set figures {id_w_ua_per_um gds_id_per_v ft_hz cgg_w_ff_per_um cgd_w_ff_per_um vgs_v vdsat_v}
set noise {sid_w_a2_per_hz_um sfl_w_a2_per_hz_um}

test lookup-direct-nmos {sg13_lv_nmos at l 0.6 um (between 0.5 and 0.7), VDS 0.3 V, VGS 0.455 V (between 0.45 and 0.46): ID/W, gds/ID, fT, Cgg/W, Cgd/W, VGS, Vdsat within 2 % of a direct op} -body {
    against_direct sg13_lv_nmos 0.6 0.3 0.455 $figures
} -result {}

test lookup-direct-noise-nmos {the same point: sid/W and sfl/W within 2 % of a direct op} -body {
    against_direct sg13_lv_nmos 0.6 0.3 0.455 $noise
} -result {}

test lookup-direct-pmos {sg13_lv_pmos at l 0.6 um, VDS 0.3 V, VGS 0.555 V: the sizing figures within 2 % of a direct op} -body {
    against_direct sg13_lv_pmos 0.6 0.3 0.555 $figures
} -result {}

test lookup-direct-noise-pmos {the same point: sid/W and sfl/W within 2 % of a direct op} -body {
    against_direct sg13_lv_pmos 0.6 0.3 0.555 $noise
} -result {}

test lookup-direct-nmos-short {sg13_lv_nmos at l 0.16 um (between 0.15 and 0.18), VDS 0.3 V, VGS 0.455 V: the sizing figures within 2 %} -body {
    against_direct sg13_lv_nmos 0.16 0.3 0.455 $figures
} -result {}

test lookup-direct-noise-nmos-short {the same point: sid/W and sfl/W within 2 %} -body {
    against_direct sg13_lv_nmos 0.16 0.3 0.455 $noise
} -result {}

test lookup-direct-pmos-short {sg13_lv_pmos at l 0.16 um, VDS 0.1 V, VGS 0.555 V: the sizing figures within 2 %} -body {
    against_direct sg13_lv_pmos 0.16 0.1 0.555 $figures
} -result {}

# A known miss, for tests/misses: sfl/W is 2.4 % high here. The lines printed for the table lengths 0.15 and 0.18 um
# at the same VGS show the look-up within 0.2 % there: the power law in L between them misses.
test lookup-direct-noise-pmos-short {the same point: sid/W and sfl/W within 2 %} -body {
    against_direct sg13_lv_pmos 0.15 0.1 0.555 $noise
    against_direct sg13_lv_pmos 0.18 0.1 0.555 $noise
    against_direct sg13_lv_pmos 0.16 0.1 0.555 $noise
} -result {}

# Between 2 and 4 um the power law in L is within 2 %; linear in L (the brief's first plan) misses fT by more
# than 10 %. Both are measured here; the figure in lunt/lookup.tcl's header comes from this test's output.
test lookup-direct-nmos-long {sg13_lv_nmos at l 3 um (between 2 and 4), VGS 0.505 V: within 2 %; linear in L would miss fT by over 10 %} -body {
    set bad [against_direct sg13_lv_nmos 3 0.3 0.505 [concat $figures $noise]]
    set d [direct_op sg13_lv_nmos mos_tt 27 3 0.3 0.505]
    set g [dict get $d gm_id]
    set f2 [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 2 0.3 $g] ft_hz]
    set f4 [dict get [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 4 0.3 $g] ft_hz]
    set linear [expr {$f2 + 0.5 * ($f4 - $f2)}]
    puts "fT at l 3 um: direct [format %.4g [dict get $d ft_hz]] Hz; linear in L [format %+.1f [expr {100 * ($linear / [dict get $d ft_hz] - 1)}]] %"
    list $bad [expr {[off $linear [dict get $d ft_hz]] > 0.10}]
} -result {{} 1}

# Why there is no interpolation in VDS: linear between the table's 0.3 and 0.6 V misses gds/ID at 0.45 V by more
# than 2 % (the test prints by how much).
test lookup-vds-not-linear {gds/ID linear in VDS between 0.3 and 0.6 V misses a direct op at 0.45 V by more than 2 % (both devices)} -body {
    load_real
    lmap {device vgs} {sg13_lv_nmos 0.455 sg13_lv_pmos 0.555} {
        set d [direct_op $device mos_tt 27 1 0.45 $vgs]
        set g [dict get $d gm_id]
        set a [dict get [lunt::lookup::lookup $device mos_tt 27 1 0.3 $g] gds_id_per_v]
        set b [dict get [lunt::lookup::lookup $device mos_tt 27 1 0.6 $g] gds_id_per_v]
        set linear [expr {($a + $b) / 2}]
        puts "$device gds/ID at VDS 0.45 V, l 1 um: direct [format %.4g [dict get $d gds_id_per_v]] /V, linear in VDS [format %+.1f [expr {100 * ($linear / [dict get $d gds_id_per_v] - 1)}]] %"
        expr {[off $linear [dict get $d gds_id_per_v]] > 0.02}
    }
} -result {1 1}

test lookup-real-l-limits {on a real table, l 0.13 and 4 um are inside; 0.1299 and 4.0001 um are errors} -body {
    load_real
    set file [file join $built sg13_lv_nmos.mos_tt.T27.sat.tsv]
    list [dict size [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.13 0.3 10]] \
         [dict size [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 4 0.3 10]] \
         [string map [list $file FILE] [error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.1299 0.3 10 }]] \
         [string map [list $file FILE] [error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 4.0001 0.3 10 }]]
} -result {9 9 {l = 0.1299 um is outside the table's 0.13 .. 4 um (FILE); no extrapolation} {l = 4.0001 um is outside the table's 0.13 .. 4 um (FILE); no extrapolation}}

test lookup-real-gm-id-limits {on a real sweep (l 1 um, VDS 0.3 V), its least and greatest gm/ID are inside; 0.01 % past either is an error} -body {
    load_real
    set file [file join $built sg13_lv_nmos.mos_tt.T27.sat.tsv]
    lassign [lunt::lookup::gm_id_range sg13_lv_nmos mos_tt 27 1 0.3] least greatest
    set out {}
    foreach g [list $least $greatest] { lappend out [dict size [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 $g]] }
    foreach g [list [expr {$least * 0.9999}] [expr {$greatest * 1.0001}]] {
        lappend out [string match "gm/ID = * /V is outside the sweep's * at l = 1 um, VDS = 0.3 V ($file); no extrapolation" \
            [error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 $g }]]
    }
    set out
} -result {9 9 1 1}

# R_on x W between grid points in all three: l 0.16 um (0.15 .. 0.18), VSB 0.5 V (0.4 .. 0.6), VGS 0.555 V.
# Also printed: the same at the table length 0.15 um, which leaves out the interpolation in L.
proc ron_against_direct {device} {
    load_real
    foreach l {0.15 0.16} {
        set d [direct_op $device mos_tt 27 $l 0.01 0.555 0.5]
        set r [lunt::lookup::ron_w $device mos_tt 27 $l 0.5 0.555]
        puts "$device R_on x W at l $l um, VSB 0.5 V, VGS 0.555 V: look-up [format %.1f $r] ohm um, direct op [format %.1f [dict get $d ron_w_ohm_um]] ohm um ([format %+.2f [expr {100 * ($r / [dict get $d ron_w_ohm_um] - 1)}]] %)"
    }
    expr {[off $r [dict get $d ron_w_ohm_um]] <= 0.02}
}

# A known miss, for tests/misses: 2.5 % high at 0.16 um. The line printed for the table length 0.15 um shows the
# part that VSB and VGS interpolation give (about 1.2 %); the rest comes from the power law in L between 0.15 and
# 0.18 um.
test lookup-direct-ron-nmos {sg13_lv_nmos R_on x W between grid points of L, VSB and VGS within 2 % of a direct op} -body {
    ron_against_direct sg13_lv_nmos
} -result 1

test lookup-direct-ron-pmos {sg13_lv_pmos R_on x W between grid points of L, VSB and VGS within 2 % of a direct op} -body {
    ron_against_direct sg13_lv_pmos
} -result 1

# ---------------------------------------------------------------- (d) the time of one look-up

test lookup-repeatable {1000 look-ups between two lengths (l 0.6 um) return the same 9 figures each time} -body {
    load_real
    set first [lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.6 0.3 15]
    set same 0
    for {set i 0} {$i < 1000} {incr i} {
        if {[lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.6 0.3 15] eq $first} { incr same }
    }
    list [dict size $first] $same
} -result {9 1000}

# ---------------------------------------------------------------- (e) values out of range, the index and rppd tables

test lookup-refuses-overflow {a table value of 1e999, which Tcl would read as Inf, is refused like a NaN} -body {
    lunt::lookup::clear
    set file [small_variant overflow.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.300"]
        lset lines $i [string map {4e8 1e999} [lindex $lines $i]]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*overflow.sat.tsv line 10: column ft_hz is not finite: '1e999'"

test lookup-refuses-long-digits {a table value of 400 digits, which overflows without an exponent, is refused} -body {
    lunt::lookup::clear
    set file [small_variant digits.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.300"]
        lset lines $i [string map [list 4e8 1[string repeat 0 400]] [lindex $lines $i]]
    }]
    error_of { lunt::lookup::load $file }
} -match glob -result "*digits.sat.tsv line 10: column ft_hz is not finite: '1000*'"

test lookup-accepts-large {a table value of 1e300 loads (the edge next to the overflow case)} -body {
    lunt::lookup::clear
    set file [small_variant large.sat.tsv {
        set i [line_of $lines "0.50\t0.300\t0.300"]
        lset lines $i [string map {4e8 1e300} [lindex $lines $i]]
    }]
    lunt::lookup::load $file
} -result {sat sg13_lv_nmos mos_tt 27}

test lookup-refuses-overflow-argument {a look-up at gm/ID 1e999 or l NaN is refused, not computed with Inf} -body {
    load_small
    list [error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 1 0.3 1e999 }] [error_of { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 NaN 0.3 15 }]
} -result {{gm/ID '1e999' is not finite: '1e999'} {l 'NaN' is not a number: 'NaN'}}

# A folder with an index of the given rows (after the index's own header lines) and copies of the tables named.
proc index_folder {name rows {tables {}}} {
    global tmp
    set dir [file join $tmp $name]
    file mkdir $dir
    foreach {file text} $tables { spit [file join $dir $file] $text }
    spit [file join $dir index.tsv] [join [list "# lunt tables index" "# kit: ihp-sg13g2" [join {file kind device corner temperature_c rows} \t] {*}$rows] \n]\n
    return $dir
}

test lookup-refuses-empty-index {an index that lists no table is refused} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load_dir [index_folder empty-index {}] }
} -match glob -result "*empty-index/index.tsv: the index lists no table"

set rppd_text [slurp [file join $cases lookup-small.rppd.tsv]]
test lookup-rppd-loads {load_dir reads and checks an rppd table that the index lists} -body {
    lunt::lookup::clear
    lunt::lookup::load_dir [index_folder rppd-index [list [join {r.tsv rppd rppd res_typ 27 3} \t]] [list r.tsv $rppd_text]]
} -result {{rppd rppd res_typ 27}}

test lookup-rppd-hand {rppd at w 0.75 um (between 0.5 and 1 um) gives the hand result: rsh 252.5 ohm/sq, rhead 46.67 ohm} -body {
    lunt::lookup::clear
    lunt::lookup::load_rppd [file join $cases lookup-small.rppd.tsv]
    set r [lunt::lookup::rppd res_typ 27 0.75]
    list [format %.2f [dict get $r rsh_ohm_per_sq]] [format %.2f [dict get $r rhead_ohm]]
} -result {252.50 46.67}

test lookup-rppd-limits {rppd at the table's widths 0.5 and 2 um is inside; 0.4999 and 2.0001 um are errors} -body {
    lunt::lookup::clear
    lunt::lookup::load_rppd [file join $cases lookup-small.rppd.tsv]
    list [dict get [lunt::lookup::rppd res_typ 27 0.5] rsh_ohm_per_sq] [dict get [lunt::lookup::rppd res_typ 27 2] rhead_ohm] \
        [error_of { lunt::lookup::rppd res_typ 27 0.4999 }] [error_of { lunt::lookup::rppd res_typ 27 2.0001 }]
} -match glob -result {250.0 17.5 {w = 0.4999 um is outside the table's 0.5 .. 2 um*} {w = 2.0001 um is outside the table's 0.5 .. 2 um*}}

foreach {name what old new expected} {
    missing-column "a missing rhead_ohm column" "w_um\trsh_ohm_per_sq\trhead_ohm" "w_um\trsh_ohm_per_sq\trhead" "*the rppd table has no column rhead_ohm"
    nan "a NaN sheet resistance" "1.00\t255" "1.00\tnan" "*line 11: column rsh_ohm_per_sq is not a number: 'nan'"
    overflow "a head resistance of 1e999" "\t17.5" "\t1e999" "*line 12: column rhead_ohm is not finite: '1e999'"
    negative "a negative sheet resistance" "1.00\t255" "1.00\t-255" "*line 11: rsh_ohm_per_sq is -255; it must be positive"
    order "widths out of order" "2.00\t260" "0.90\t260" "*line 12: w_um 0.90 after 1.00; the widths must rise"
    device "a table for another device" "# device: rppd" "# device: rhigh" "*the rppd table is for device rhigh"
} {
    test lookup-rppd-refuses-$name "an rppd table with $what is refused" -body {
        lunt::lookup::clear
        set text [string map [list $old $new] $rppd_text]
        if {$text eq $rppd_text} { error "the edit did not apply" }
        error_of { lunt::lookup::load_rppd [spit [file join $tmp rppd-$name.tsv] $text] }
    } -match glob -result $expected
}

test lookup-index-rows {an index whose row count differs from the table's is refused} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load_dir [index_folder rows-index [list [join {r.tsv rppd rppd res_typ 27 4} \t]] [list r.tsv $rppd_text]] }
} -match glob -result "*rows-index/index.tsv line 4: lists 4 rows for r.tsv, the table has 3"

test lookup-index-header {an index that names a table's corner other than its header does is refused} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load_dir [index_folder corner-index [list [join {r.tsv rppd rppd res_bcs 27 3} \t]] [list r.tsv $rppd_text]] }
} -match glob -result "*corner-index/index.tsv line 4: lists r.tsv as rppd rppd res_bcs 27, its header says rppd res_typ 27"

test lookup-index-garbled {an index line with five fields is refused} -body {
    lunt::lookup::clear
    error_of { lunt::lookup::load_dir [index_folder garbled-index [list [join {r.tsv rppd rppd res_typ 27} \t]] [list r.tsv $rppd_text]] }
} -match glob -result "*garbled-index/index.tsv line 4: 5 fields, not 6 (file kind device corner temperature_c rows)"

test lookup-real-rppd {the rppd tables of a real build load and give a sheet resistance near 260 ohm/sq at w 1 um, res_typ, 27 C} -body {
    lunt::lookup::clear
    set dir [file join $tmp rppd-real]
    set rppd_decks [lmap deck [lunt::tables::plan] { if {[dict get $deck kind] ne "rppd" || [dict get $deck corner] ne "res_typ"} continue; set deck }]
    lunt::tables::build $dir 2 $rppd_decks
    lunt::lookup::load_dir $dir
    set r [lunt::lookup::rppd res_typ 27 1]
    expr {[dict get $r rsh_ohm_per_sq] > 240 && [dict get $r rsh_ohm_per_sq] < 280}
} -result 1

file delete -force $tmp
cleanupTests
