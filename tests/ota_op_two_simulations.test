# tests/ota_op_two_simulations.test: lunt::check's compare and saturation procs, and lunt_ota's closed-loop operating point against simulated device points
#
# The currents of hand-predictions.json are device points that hand-sizing-points.sp simulated (hand calculation,
# section 7), so the comparisons of section (c) set one simulation beside another and their ratios are 1.0000.
# They hold the hand-sized schematic netlist to the hand-sized operating point; they do not check a prediction made
# from equations. That check comes with lunt check. The extracted netlist, which `make` builds from lunt size's
# sizes, is held to its output common mode and every device's headroom.
package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt check.tcl]

proc result_of {r} { return [list [dict get $r result] [dict get $r ratio]] }

# ---------------------------------------------------------------- (a) compare

test compare-equal {equal values pass with ratio 1} -body {
    result_of [lunt::check::compare gm1_us tt 580.9 580.9 0.15]
} -result {pass 1.0000}

test compare-14pct-above {14 % above passes} -body {
    result_of [lunt::check::compare idd_total_ua tt 100 114 0.15]
} -result {pass 1.1400}

test compare-14pct-below {14 % below passes} -body {
    result_of [lunt::check::compare idd_total_ua tt 100 86 0.15]
} -result {pass 0.8600}

test compare-15p1pct-above {15.1 % above fails} -body {
    result_of [lunt::check::compare idd_total_ua tt 100 115.1 0.15]
} -result {fail 1.1510}

test compare-15p1pct-below {15.1 % below fails} -body {
    result_of [lunt::check::compare idd_total_ua tt 100 84.9 0.15]
} -result {fail 0.8490}

# One pair of numbers in both orders: each order is decided by its own ratio simulated / predicted.
test compare-order-pred-below-sim-fails {predicted 100 < simulated 115.1: ratio 1.151 fails} -body {
    result_of [lunt::check::compare gbw_mhz tt 100 115.1 0.15]
} -result {fail 1.1510}

test compare-order-pred-above-sim-passes {the same pair exchanged, predicted 115.1 > simulated 100: ratio 0.869 passes} -body {
    result_of [lunt::check::compare gbw_mhz tt 115.1 100 0.15]
} -result {pass 0.8688}

test compare-order-pred-above-sim-passes-2 {predicted 100 > simulated 86.5: ratio 0.865 passes} -body {
    result_of [lunt::check::compare gbw_mhz tt 100 86.5 0.15]
} -result {pass 0.8650}

test compare-order-pred-below-sim-fails-2 {the same pair exchanged, predicted 86.5 < simulated 100: ratio 1.156 fails} -body {
    result_of [lunt::check::compare gbw_mhz tt 86.5 100 0.15]
} -result {fail 1.1561}

test compare-factor-2 {a prediction doubled and one halved both fail} -body {
    list [dict get [lunt::check::compare gbw_mhz tt 137.6 68.8 0.15] result] \
         [dict get [lunt::check::compare gbw_mhz tt 34.4 68.8 0.15] result]
} -result {fail fail}

test compare-missing-simulated {a missing simulated value fails} -body {
    set r [lunt::check::compare idd_total_ua tt 509.8 "" 0.15]
    list [dict get $r result] [dict get $r reason]
} -result {fail {simulated missing}}

test compare-missing-predicted {a missing predicted value fails} -body {
    set r [lunt::check::compare idd_total_ua tt "" 509.8 0.15]
    list [dict get $r result] [dict get $r reason]
} -result {fail {predicted missing}}

test compare-garbled {garbled values fail: two points, words, NaN, Inf, two numbers, hex, overflow} -body {
    set out {}
    foreach {p s} {509.8 5.09.8 509.8 abc 1e-3x 509.8 509.8 nan inf 509.8 509.8 {509.8 510} 509.8 0x1FE 509.8 1e400} {
        lappend out [dict get [lunt::check::compare idd_total_ua tt $p $s 0.15] result]
    }
    set out
} -result {fail fail fail fail fail fail fail fail}

test compare-leading-zero {a decimal with a leading zero is read as decimal, not octal} -body {
    result_of [lunt::check::compare idd_total_ua tt 10 010 0.15]
} -result {pass 1.0000}

test compare-zero-predicted {a zero prediction gives no ratio and fails} -body {
    set r [lunt::check::compare idd_total_ua tt 0 509.8 0.15]
    list [dict get $r result] [dict get $r ratio]
} -result {fail -}

test compare-zero-simulated {a zero simulated value fails by its ratio} -body {
    result_of [lunt::check::compare idd_total_ua tt 509.8 0 0.15]
} -result {fail 0.0000}

test compare-opposite-sign {opposite signs fail, in both orders} -body {
    list [dict get [lunt::check::compare m_xm1_id_ua tt 37.1 -37.1 0.15] result] \
         [dict get [lunt::check::compare m_xm1_id_ua tt -37.1 37.1 0.15] result] \
         [dict get [lunt::check::compare m_xm1_id_ua tt 37.1 -37.1 0.15] reason]
} -result {fail fail {opposite signs: a swapped sense}}

test compare-both-negative {two negative values of the same sign are compared by their ratio} -body {
    result_of [lunt::check::compare offset tt -10 -11 0.15]
} -result {pass 1.1000}

test compare-bad-tolerance {a garbled or negative tolerance fails} -body {
    list [dict get [lunt::check::compare x tt 1 1 abc] result] [dict get [lunt::check::compare x tt 1 1 -0.1] result]
} -result {fail fail}

test compare-line {one line a figure: name, corner, predicted, simulated, ratio, result, reason} -body {
    lunt::check::line [lunt::check::compare idd_total_ua tt 509.8 509.74 0.15]
} -result {idd_total_ua tt 509.8 509.74 0.9999 pass (within 15.0 %)}

# ---------------------------------------------------------------- (b) saturation

proc dev {name model d g s {b vss}} { dict create name $name model $model d $d g $g s $s b $b }

test sat-pass {an NMOS with 261 mV headroom passes} -body {
    set r [lunt::check::saturation [list [dev XM1 sg13_lv_nmos x1 inp tail]] {XM1 {vds 0.400 vdss 0.139}}]
    list [dict get $r pass] [dict get [lindex [dict get $r rows] 0] headroom]
} -result {1 0.2610}

test sat-49mv-short {a device 49 mV over Vdsat (1 mV short of the 50 mV limit) fails} -body {
    set r [lunt::check::saturation [list [dev XM5 sg13_lv_nmos tail iref vss]] {XM5 {vds 0.233 vdss 0.184}}]
    list [dict get $r pass] [dict get $r failed]
} -result {0 XM5}

test sat-51mv {a device 51 mV over Vdsat passes} -body {
    dict get [lunt::check::saturation [list [dev XM5 sg13_lv_nmos tail iref vss]] {XM5 {vds 0.235 vdss 0.184}}] pass
} -result 1

test sat-pmos-psp {a PMOS as PSP prints it (VSD and Vdsat as positive magnitudes) passes} -body {
    dict get [lunt::check::saturation [list [dev XM6 sg13_lv_pmos outp x1 vdd vdd]] {XM6 {vds 0.600 vdss 0.193}}] pass
} -result 1

test sat-pmos-negative-convention {a PMOS printed with negative vds and vdss is judged by magnitudes: 20 mV fails, 410 mV passes} -body {
    list [dict get [lunt::check::saturation [list [dev XM3 sg13_lv_pmos x1 cmc vdd vdd]] {XM3 {vds -0.300 vdss -0.280}}] pass] \
         [dict get [lunt::check::saturation [list [dev XM3 sg13_lv_pmos x1 cmc vdd vdd]] {XM3 {vds -0.600 vdss -0.190}}] pass]
} -result {0 1}

test sat-opposite-signs {vds and vdss of opposite signs fail} -body {
    dict get [lunt::check::saturation [list [dev XM3 sg13_lv_pmos x1 cmc vdd vdd]] {XM3 {vds -0.6 vdss 0.19}}] pass
} -result 0

test sat-dummy-excluded {a shorted dummy (drain, gate and source on one net) is excluded and listed} -body {
    set devs [list [dev XM1 sg13_lv_nmos x1 inp tail] [dev XD1 sg13_lv_nmos vss vss vss]]
    set r [lunt::check::saturation $devs {XM1 {vds 0.4 vdss 0.139}}]
    list [dict get $r pass] [dict get $r excluded] [dict get [lindex [dict get $r rows] 1] result]
} -result {1 XD1 excluded}

test sat-diode-not-dummy {a diode (drain on gate, source elsewhere) is checked, not excluded} -body {
    set r [lunt::check::saturation [list [dev XM10 sg13_lv_nmos iref iref vss]] {XM10 {vds 0.419 vdss 0.184}}]
    list [dict get $r pass] [dict get $r excluded]
} -result {1 {}}

test sat-one-fails-first-or-last {one short device fails the set wherever it stands in the list} -body {
    set good [dev XM1 sg13_lv_nmos x1 inp tail]; set bad [dev XM5 sg13_lv_nmos tail iref vss]
    set v {XM1 {vds 0.4 vdss 0.139} XM5 {vds 0.233 vdss 0.184}}
    list [dict get [lunt::check::saturation [list $good $bad] $v] failed] \
         [dict get [lunt::check::saturation [list $bad $good] $v] failed]
} -result {XM5 XM5}

test sat-missing {a device without simulated values fails} -body {
    set r [lunt::check::saturation [list [dev XM1 sg13_lv_nmos x1 inp tail]] {XM1 {vds 0.4}}]
    list [dict get $r pass] [dict get [lindex [dict get $r rows] 0] reason]
} -result {0 {vdss missing}}

test sat-garbled {a garbled vds fails} -body {
    dict get [lunt::check::saturation [list [dev XM1 sg13_lv_nmos x1 inp tail]] {XM1 {vds 0.4.0 vdss 0.139}}] pass
} -result 0

test sat-all-excluded {a set with every device excluded does not pass} -body {
    dict get [lunt::check::saturation [list [dev XD1 sg13_lv_nmos vss vss vss]] {}] pass
} -result 0

test sat-empty {an empty device list does not pass} -body {
    dict get [lunt::check::saturation {} {}] pass
} -result 0

test netlist-reader {MOS instances of one subcircuit, continuation lines joined, other cells and devices left out} -body {
    set text "* x\n.subckt other a b\nXQ a b a b sg13_lv_nmos w=1u l=1u\n.ends\n.subckt lunt_ota inp inn outp outn cmc iref vdd vss\nX0 x1 inp tail vss sg13_lv_nmos w=3u\n+ l=1u ng=1 m=1\nX1 outp x1 vdd vdd sg13_lv_pmos w=4u l=0.3u\nXC1 outp z1 cap_cmim w=28.5u l=28.5u m=1\nC5 outp vss 1.2f\n.ends\n"
    set out {}
    foreach d [lunt::check::mos_devices $text lunt_ota] {
        lappend out [list [dict get $d name] [dict get $d model] [dict get $d d] [dict get $d g] [dict get $d s] [dict get $d params l]]
    }
    set out
} -result {{X0 sg13_lv_nmos x1 inp tail 1u} {X1 sg13_lv_pmos outp x1 vdd 0.3u}}

test netlist-reader-unread-line {a MOS line that is no Xname d g s b model instance is an error} -body {
    lunt::check::mos_devices ".subckt lunt_ota a b\nM0 x1 inp tail sg13_lv_nmos w=3u l=1u\n.ends\n" lunt_ota
} -returnCodes error -match glob -result {MOS line not read*}

test netlist-reader-no-cell {a netlist without the cell is an error} -body {
    lunt::check::mos_devices ".subckt other a b\n.ends\n" lunt_ota
} -returnCodes error -result {no .subckt lunt_ota in the netlist}

test values-reader {name = value lines read; a name printed twice with two values is an error} -body {
    set v [lunt::check::read_values "Circuit: x\nidd_total_ua = 5.097e+02\nnoise line\nvocm_v = 6.0e-01\n"]
    list $v [catch {lunt::check::read_values "a = 1\na = 2\n"}]
} -result {{idd_total_ua 5.097e+02 vocm_v 6.0e-01} 1}

test deck-writer {the deck writer fills the include line and the device prints} -body {
    set bench "title\n.include lunt_ota.spice\n.control\nop\n* lunt:device-prints\n.endc\n.end"
    set deck [lunt::check::bench_deck $bench /n/lunt_ota.spice ".param vdd=1.2" [list [dev X0 sg13_lv_pmos outp x1 vdd vdd]]]
    list [regexp {\.include /n/lunt_ota\.spice} $deck] [regexp {let m_x0_vdss = @n\.xota\.x0\.nsg13_lv_pmos\[vdss\]} $deck] [regexp {\.param vdd=1\.2} $deck]
} -result {1 1 1}

test deck-writer-no-marker {a bench without the device-print line is an error} -body {
    lunt::check::bench_deck "title\n.include lunt_ota.spice\n.end" /n/x.spice "" {}
} -returnCodes error -match glob -result {bench: 0 lines '\* lunt:device-prints'*}

test branch-sums {branch currents summed over fingers, drain and source in either order} -body {
    set devs [list [dev X0 sg13_lv_nmos x1 inp tail] [dev X1 sg13_lv_nmos tail inp x1] [dev X2 sg13_lv_nmos x2 inn tail]]
    set vals {X0 {id_ua 18.5} X1 {id_ua 18.6} X2 {id_ua 37.1}}
    set s [lunt::check::branch_currents $devs $vals {M1 {x1 inp tail} M2 {x2 inn tail} M5 {tail iref vss}}]
    list [format %.2f [dict get $s M1]] [format %.2f [dict get $s M2]] [dict exists $s M5]
} -result {37.10 37.10 0}

# ---------------------------------------------------------------- (c) the real run

set tolerance 0.15
set predfile [file join $root blocks lunt_vga hand-predictions.json]
set sizesfile [file join $root blocks lunt_vga hand-sizes.json]
set limitsfile [file join $root signoff vga.limits.toml]
set benchfile [file join $root benches ota_op.sp]

# Runs benches/ota_op.sp at tt on NETLIST in a run folder of its own; returns a dict:
# devices, printed (all name = value lines), values (per device), output; or an error with the reason.
proc run_ota_op {netlist tag {edit {}}} {
    global root limitsfile benchfile
    if {![file readable $netlist]} { error "netlist $netlist is missing" }
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} { error "the kit's .spiceinit $spiceinit is missing" }
    set f [open $netlist]; set text [read $f]; close $f
    set devices [lunt::check::mos_devices $text lunt_ota]
    if {[llength $devices] == 0} { error "no MOS devices in $netlist" }
    set f [open $benchfile]; set bench [read $f]; close $f
    if {$edit ne ""} { set bench [{*}$edit $bench] }
    set deck [lunt::check::bench_deck $bench $netlist [lunt::check::corner_header $limitsfile tt] $devices]
    lassign [lunt::check::run_deck $deck ota_op_$tag] code output
    if {$code && ![string match "*idd_total_ua = *" $output]} { error "ngspice failed on $netlist: [string range $output end-600 end]" }
    set errors [regexp -all -inline -line {^.*\m(?:Error|error)\M.*$} $output]
    if {[llength $errors]} { error "ngspice reported errors on $netlist: [join [lrange $errors 0 4] { | }]" }
    set printed [lunt::check::read_values $output]
    return [dict create devices $devices printed $printed \
        values [lunt::check::device_values $devices $printed] output $output]
}

# The hand calculation's branches, by the nets of each device in hand-sizes.json.
proc branch_signatures {} {
    global sizesfile
    set f [open $sizesfile]; set d [::json::json2dict [read $f]]; close $f
    set sigs {}
    dict for {name dev} [dict get $d cells lunt_ota devices] {
        if {[string match sg13_*mos [dict get $dev model]]} {
            dict set sigs $name [list [dict get $dev d] [dict get $dev g] [dict get $dev s]]
        }
    }
    return $sigs
}

# The hand-sized lunt_ota's schematic netlist, written and netlisted into a temporary folder: `make` now builds the
# sized design of lunt size, whose currents the hand calculation does not predict.
set handdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-ota-op-test-[pid]]
proc hand_netlist {} {
    global root handdir sizesfile
    source [file join $root lunt xschem.tcl]
    file delete -force $handdir
    lunt::xschem::schematic $sizesfile [file join $handdir xschem] lunt_ota
    return [lunt::xschem::netlist [file join $handdir xschem lunt_ota.sch] [file join $handdir netlist]]
}

set runs {}
proc get_run {kind} {
    global root runs
    if {![dict exists $runs $kind]} {
        if {$kind eq "extracted"} {
            set netlist [file join $root build extracted lunt_ota.spice]
            set missing [expr {[file exists $netlist] ? "" : "the extracted netlist build/extracted/lunt_ota.spice is missing: build it with `make extract`"}]
        } else {
            set missing ""
            if {[catch {hand_netlist} netlist]} { set missing "the hand-sized netlist could not be written: $netlist" }
        }
        if {$missing ne ""} {
            dict set runs $kind [list error $missing]
        } elseif {[catch {run_ota_op $netlist $kind} r]} {
            dict set runs $kind [list error $r]
        } else {
            dict set runs $kind [list ok $r]
        }
    }
    lassign [dict get $runs $kind] status r
    if {$status ne "ok"} { error $r }
    return $r
}

foreach kind {extracted hand} {
    test ota_op-$kind-run "benches/ota_op.sp runs on the $kind netlist and prints every figure" -body {
        set r [get_run $kind]
        set missing {}
        foreach k {idd_total_ua vocm_v} { if {![dict exists [dict get $r printed] $k]} { lappend missing $k } }
        dict for {name v} [dict get $r values] {
            foreach k {vds vdss id_ua} { if {![dict exists $v $k]} { lappend missing $name.$k } }
        }
        set missing
    } -result {}

    test ota_op-$kind-vocm "the ideal common-mode loop holds the output common mode at vcm (0.6 V) within 5 mV ($kind)" -body {
        set v [dict get [get_run $kind] printed vocm_v]
        expr {abs($v - 0.6) <= 0.005 ? "ok" : "vocm_v = $v"}
    } -result ok

    test ota_op-$kind-saturation "every non-dummy device of the $kind netlist has VDS - Vdsat >= 50 mV at tt" -body {
        set r [get_run $kind]
        set s [lunt::check::saturation [dict get $r devices] [dict get $r values]]
        if {[llength [dict get $s excluded]]} { puts "ota_op-$kind-saturation: excluded as shorted dummies: [dict get $s excluded]" }
        set bad {}
        foreach row [dict get $s rows] { if {[dict get $row result] eq "fail"} { lappend bad "[dict get $row name]: [dict get $row reason]" } }
        list [dict get $s pass] $bad
    } -result {1 {}}

    if {$kind ne "hand"} continue

    test ota_op-$kind-idd "idd_total_ua of the $kind netlist within 15 % of the simulated hand-sizing point at tt (two simulations, not a prediction)" -body {
        set r [get_run $kind]
        set p [lunt::check::predictions $predfile lunt_ota tt]
        set c [lunt::check::compare idd_total_ua tt [dict get $p idd_total_ua] [dict get $r printed idd_total_ua] $tolerance]
        puts [lunt::check::line $c]
        dict get $c result
    } -result pass

    test ota_op-$kind-branches "each branch current of the $kind netlist within 15 % of the simulated hand-sizing point at tt (two simulations, not a prediction)" -body {
        set r [get_run $kind]
        set p [dict get [lunt::check::predictions $predfile lunt_ota tt] branch_ua]
        set sums [lunt::check::branch_currents [dict get $r devices] [dict get $r values] [branch_signatures]]
        set bad {}
        dict for {branch predicted} $p {
            set simulated [expr {[dict exists $sums $branch] ? [dict get $sums $branch] : ""}]
            set c [lunt::check::compare branch_$branch tt $predicted $simulated $tolerance]
            puts [lunt::check::line $c]
            if {[dict get $c result] ne "pass"} { lappend bad $branch }
        }
        set bad
    } -result {}
}

# Deliberate test bug, applied to a copy of the bench only: the sign of the ideal common-mode loop is
# flipped (output common mode too high -> cmc rises). The vocm check must see the outputs leave vcm.
proc flip_cm_sense {bench} {
    set n [regsub {v\(vcm\) - 0\.55\*tanh} $bench {v(vcm) + 0.55*tanh} flipped]
    if {$n != 1} { error "the ideal common-mode loop line was not found in the bench" }
    return $flipped
}
test ota_op-wrong-cm-sense {a copy of the bench with the common-mode loop's sense swapped puts vocm outside 0.57 .. 0.63 V} -body {
    set netlist [file join $root build extracted lunt_ota.spice]
    set r [run_ota_op $netlist flipped flip_cm_sense]
    set v [dict get $r printed vocm_v]
    expr {($v < 0.57 || $v > 0.63) ? "caught" : "vocm_v = $v"}
} -result caught

file delete -force $handdir
cleanupTests
