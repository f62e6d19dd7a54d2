# lunt_dec: the truth table of the extracted gain decoder at tt, ss_cold and ff_hot
package require Tcl 8.6
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt check.tcl]
set limitsfile [file join $root signoff vga.limits.toml]
set corners {tt ss_cold ff_hot}
set extracted [file join $root build extracted lunt_dec.spice]
set schematic [file join $root build netlist lunt_dec.spice]
set outputs {sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8}
set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]

proc slurp {path} {
    set f [open $path]; set text [read $f]; close $f
    return $text
}
set bench [slurp [file join $root benches dec_truth.sp]]

# ---------------------------------------------------------------- the rule and the check

# The level of OUTPUT at CODE, 1 high and 0 low: sel8 = g3, sel_k = (not g3) and (g2 g1 g0 = k), selb = not sel.
proc expected {code output} {
    if {![regexp {^sel(b?)([0-8])$} $output - complement k]} { error "lunt_dec has no output '$output'" }
    set g3 [expr {($code >> 3) & 1}]
    set on [expr {$k == 8 ? $g3 : (!$g3 && ($code & 7) == $k)}]
    return [expr {$complement eq "b" ? !$on : $on}]
}

# pass when VALUE lies above 0.9 SUPPLY for WANT 1, below 0.1 SUPPLY for WANT 0; a missing or garbled value fails.
proc level {value supply want} {
    set v [lunt::number $value e1]
    set s [lunt::number $supply e2]
    if {$e1 ne "" || $e2 ne "" || $s <= 0} { return fail }
    if {$want} { return [expr {$v > 0.9 * $s ? "pass" : "fail"}] }
    return [expr {$v < 0.1 * $s ? "pass" : "fail"}]
}

# Every output of every code that benches/dec_truth.sp printed at the wrong level, or did not print.
proc misses {values} {
    global outputs
    if {![dict exists $values supply_v]} { return [list "no supply_v"] }
    set supply [dict get $values supply_v]
    set out {}
    if {![dict exists $values codes_run] || [dict get $values codes_run] ne "16"} {
        lappend out "codes_run is '[expr {[dict exists $values codes_run] ? [dict get $values codes_run] : ""}]', not 16"
    }
    for {set code 0} {$code < 16} {incr code} {
        foreach output $outputs {
            set name ${output}_code$code
            set want [expected $code $output]
            if {![dict exists $values $name]} { lappend out "$name missing"; continue }
            if {[level [dict get $values $name] $supply $want] ne "pass"} {
                lappend out "$name = [dict get $values $name], not [expr {$want ? "high" : "low"}]"
            }
        }
    }
    return $out
}

# The vdd of CORNER in the limits file.
proc corner_vdd {corner} {
    global limitsfile
    regexp {vdd=(\S+)} [lunt::check::corner_header $limitsfile $corner] - vdd
    return $vdd
}

# One run of the bench at each of CORNERS on NETLIST: a dict corner -> {result misses values}. A run that cannot
# be made, or that ngspice ends with an error, fails with the reason as its miss.
proc truth {netlist which} {
    global bench limitsfile
    if {[catch {lunt::check::corner_runs $bench $limitsfile $which [dict create lunt_dec $netlist]} runs]} {
        return [dict create {*}[concat {*}[lmap corner $which {list $corner [dict create result fail misses [list $runs] values {}]}]]]
    }
    set out {}
    foreach corner $which {
        set r [dict get $runs $corner]
        set found {}
        if {[dict get $r code] || [llength [dict get $r errors]]} {
            lappend found "exit [dict get $r code]: [join [lrange [dict get $r errors] 0 3] { | }]"
        }
        set values [dict get $r values]
        lappend found {*}[misses $values]
        if {[dict exists $values supply_v] && [lunt::check::window [dict get $values supply_v] \
                [expr {[corner_vdd $corner] - 1e-6}] [expr {[corner_vdd $corner] + 1e-6}]] ne "pass"} {
            lappend found "supply_v [dict get $values supply_v] is not the corner's vdd [corner_vdd $corner]"
        }
        dict set out $corner [dict create result [expr {[llength $found] ? "fail" : "pass"}] misses $found values $values]
    }
    return $out
}

# A printed line a code: its bits, the outputs read high, the lowest high and the highest low output (V).
proc table {corner values} {
    global outputs
    set supply [dict get $values supply_v]
    for {set code 0} {$code < 16} {incr code} {
        set high {}
        set lowest_high ""
        set highest_low ""
        foreach output $outputs {
            set v [dict get $values ${output}_code$code]
            if {$v > $supply / 2} {
                lappend high $output
                if {$lowest_high eq "" || $v < $lowest_high} { set lowest_high $v }
            } elseif {$highest_low eq "" || $v > $highest_low} {
                set highest_low $v
            }
        }
        set sels [lmap o $high {if {[string match selb* $o]} continue; set o}]
        set selbs [lmap o $outputs {if {![string match selb* $o] || $o in $high} continue; set o}]
        puts [format "dec_truth %-7s code %2d (%s): sel high %-5s selb low %-6s lowest high %.5f V, highest low %.5f V" \
            $corner $code [format %04b $code] [join $sels] [join $selbs] $lowest_high $highest_low]
    }
}

# A table of made-up values that meets the rule at a 1.2 V supply.
proc made_up {} {
    global outputs
    set values [dict create supply_v 1.2 codes_run 16]
    for {set code 0} {$code < 16} {incr code} {
        foreach output $outputs { dict set values ${output}_code$code [expr {[expected $code $output] ? 1.2 : 0.0}] }
    }
    return $values
}

test rule-codes {each code raises exactly one sel, the one the rule names, and drops its selb} -body {
    set out {}
    for {set code 0} {$code < 16} {incr code} {
        set high [lmap o $outputs {if {![expected $code $o]} continue; set o}]
        lappend out $code [lmap o $high {if {[string match selb* $o]} continue; set o}]
        set lows [lmap o $outputs {if {[expected $code $o]} continue; set o}]
        if {[lmap o $lows {if {![string match selb* $o]} continue; set o}] ne [list selb[string range [lindex $out end] 3 end]]} {
            lappend out "selb wrong"
        }
    }
    set out
} -result {0 sel0 1 sel1 2 sel2 3 sel3 4 sel4 5 sel5 6 sel6 7 sel7 8 sel8 9 sel8 10 sel8 11 sel8 12 sel8 13 sel8 14 sel8 15 sel8}
test rule-unknown-output {an output lunt_dec does not have is refused} -body {
    list [catch {expected 0 sel9}] [catch {expected 0 g0}]
} -result {1 1}

test level-high-just-past {a high output just above 0.9 vdd passes; at 0.9 vdd and just below it fails} -body {
    list [level 1.0801 1.2 1] [level 1.08 1.2 1] [level 1.0799 1.2 1]
} -result {pass fail fail}
test level-low-just-past {a low output just below 0.1 vdd passes; at 0.1 vdd and just above it fails} -body {
    list [level 0.1199 1.2 0] [level 0.12 1.2 0] [level 0.1201 1.2 0]
} -result {pass fail fail}
test level-missing {a missing value or supply fails} -body {
    list [level "" 1.2 1] [level "" 1.2 0] [level 1.2 "" 1] [level 0.0 "" 0]
} -result {fail fail fail fail}
test level-garbled {a garbled value or supply, or a supply of 0 V, fails} -body {
    list [level 1.2V 1.2 1] [level nan 1.2 0] [level 1.2 1.2V 1] [level 0.0 0 0] [level 0.0 -1.2 0]
} -result {fail fail fail fail fail}

test misses-none {a table that meets the rule has no miss} -body {
    misses [made_up]
} -result {}
test misses-wrong-level {one output just past its limit is named, high and low alike} -body {
    set values [made_up]
    dict set values sel3_code3 1.0799
    dict set values selb3_code4 1.08
    dict set values sel8_code2 0.1201
    misses $values
} -result {{sel8_code2 = 0.1201, not low} {sel3_code3 = 1.0799, not high} {selb3_code4 = 1.08, not high}}
test misses-missing {a missing output, codes_run or supply_v fails} -body {
    set values [made_up]
    list [misses [dict remove $values selb8_code15]] [misses [dict remove $values codes_run]] \
        [misses [dict remove $values supply_v]]
} -result {{{selb8_code15 missing}} {{codes_run is '', not 16}} {{no supply_v}}}
test misses-garbled {a garbled output or a short run fails} -body {
    set values [made_up]
    dict set values sel0_code0 1.2x
    dict set values codes_run 15
    misses $values
} -result {{codes_run is '15', not 16} {sel0_code0 = 1.2x, not high}}

# ---------------------------------------------------------------- the runs

test bench-codes {benches/dec_truth.sp runs the sixteen codes and prints every output} -body {
    list [regexp -line {^while k < 16$} $bench] \
        [regexp -line "^  foreach out [join $outputs]\$" $bench]
} -result {1 1}

set runs [truth $extracted $corners]
foreach corner $corners {
    test dec_truth-$corner "every output of the extracted lunt_dec at $corner is at the rule's level for all sixteen codes" -body {
        set r [dict get $runs $corner]
        if {[dict get $r result] eq "pass"} { table $corner [dict get $r values] }
        dict get $r misses
    } -result {}
}

# the schematic's netlist, a second simulation of the same table
test dec_truth-schematic-tt {the schematic's netlist of lunt_dec reads the same table at tt} -body {
    set r [dict get [truth $schematic tt] tt]
    if {[dict get $r result] ne "pass"} { return [dict get $r misses] }
    set apart {}
    dict for {name v} [dict get $r values] {
        if {![regexp {_code} $name] || ![dict exists $runs tt values $name]} continue
        if {abs($v - [dict get $runs tt values $name]) > 0.01} { lappend apart "$name $v [dict get $runs tt values $name]" }
    }
    set apart
} -result {}

# ---------------------------------------------------------------- copies that the check must refuse

test dec_truth-swapped {a copy of the extracted netlist with sel3 and sel4 swapped on its .subckt line fails at tt} -body {
    set text [slurp $extracted]
    set swapped [regsub -line {^(\.subckt lunt_dec .*) sel3 sel4 } $text {\1 sel4 sel3 }]
    if {$swapped eq $text} { return "the .subckt line was not found" }
    set copy [file join $tmp lunt_dec_swapped_[pid].spice]
    set f [open $copy w]
    puts $f "* Deliberate test bug: a copy of the extracted lunt_dec with its ports sel3 and sel4 swapped."
    puts -nonewline $f $swapped
    close $f
    try {
        set r [dict get [truth $copy tt] tt]
    } finally {
        file delete $copy
    }
    list [dict get $r result] [expr {"sel3_code3 = [dict get $r values sel3_code3], not high" in [dict get $r misses]}] \
        [expr {"sel4_code4 = [dict get $r values sel4_code4], not high" in [dict get $r misses]}]
} -result {fail 1 1}

test dec_truth-missing {a missing netlist fails at every corner} -body {
    set r [truth [file join $tmp lunt_dec_none_[pid].spice] $corners]
    lmap corner $corners { dict get $r $corner result }
} -result {fail fail fail}

# ---------------------------------------------------------------- the layout's rules on the sizes

# One Python run reads the built sizes and copies of them, each with one edit, through lunt_dec.py's sizes_of,
# and prints one line each: NAME accepted, or NAME refused: REASON. An edit is {device field value}, or
# {* field value} for every device.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set sizes [file join $root build lunt_vga sizes.json]
set refusals {
    ng-two          {MIN0N ng 2}                    {MIN0N: ng must be 1}
    m-two           {MSELB3P m 2}                   {MSELB3P: m must be 1}
    w-narrow        {MIN1N w 0.29}                  {MIN1N: w = 0.29 um is outside 0.3 .. 10 um}
    w-wide          {MSEL8P w 10.01}                {MSEL8P: w = 10.01 um is outside 0.3 .. 10 um}
    w-off-grid      {MIN2P w 1.005}                 {MIN2P: w or l is off the 10 nm grid}
    l-short         {* l 0.12}                      {l = 0.12 um is outside 0.13 .. 1 um}
    l-long          {* l 1.01}                      {l = 1.01 um is outside 0.13 .. 1 um}
    l-one-other     {MNOR2_N1 l 0.14}               {lengths [0.13, 0.14] differ}
    nor-p-other     {MNOR3_P2 w 3.99}               {MNOR3_P2: w = 3.99 differs from MNOR3_P3's 4.0}
    nor-n-other     {MNOR6_N0 w 0.51}               {MNOR6_N0: w = 0.51 differs from MNOR6_N3's 0.5}
    net-other       {MNOR5_N1 g g1_b}               {MNOR5_N1: g is on g1_b, the topology has g1}
    stack-swapped   {MNOR1_P3 s nor1_1}             {MNOR1_P3: s is on nor1_1, the topology has vdd}
    model-other     {MIN3P model sg13_lv_nmos}      {MIN3P: model sg13_lv_nmos is not sg13_lv_pmos}
    field-missing   {MIN0P w -}                     {MIN0P: field w is missing or not a number}
    device-missing  {MSELB7N - -}                   {lunt_dec: devices}
}
set driver {
import json, sys
import klayout.db
sys.dont_write_bytecode = True
sys.modules["pya"] = klayout.db
sys.path.insert(0, sys.argv[1])
import draw, lunt_dec
base, scratch = sys.argv[2], sys.argv[3]
for arg in sys.argv[4:]:
    name, spec = arg.split("=", 1)
    path = base
    if spec.startswith("edit:"):
        device, field, value = json.loads(spec[5:])
        data = json.load(open(base))
        devices = data["cells"]["lunt_dec"]["devices"]
        for dev in (devices if device == "*" else [device]):
            if field == "-":
                del devices[dev]
            elif value == "-":
                del devices[dev][field]
            else:
                devices[dev][field] = value
        path = f"{scratch}/{name}.json"
        json.dump(data, open(path, "w"))
    elif spec:
        path = spec
    try:
        lunt_dec.sizes_of(draw.load_cells(path))
        print(name, "accepted")
    except draw.SizesError as error:
        print(name, "refused:", error)
}
set scratch [file join $tmp lunt_dec_rules_[pid]]
file mkdir $scratch
set arguments [list [file join $root blocks lunt_vga layout] $sizes $scratch built= \
    missing=[file join $scratch nothing.json] garbled=[file join $scratch garbled.json]]
set f [open [file join $scratch garbled.json] w]; puts -nonewline $f "{\"cells\": "; close $f
foreach {name edit -} $refusals {
    lassign $edit device field value
    set value [expr {[string is double -strict $value] ? $value : "\"$value\""}]
    lappend arguments "$name=edit:\[\"$device\", \"$field\", $value\]"
}
set verdicts [dict create]
if {[catch {exec $python << $driver - {*}$arguments 2>@1} output]} { set output "the rules driver failed: $output" }
file delete -force $scratch
foreach line [split $output \n] {
    if {[regexp {^(\S+) (accepted|refused: .*)$} $line -> name v]} { dict set verdicts $name $v }
}
proc verdict_of {name} {
    global verdicts output
    if {![dict exists $verdicts $name]} { return "no verdict for $name: $output" }
    return [dict get $verdicts $name]
}

test rules-built {the built sizes keep every rule of lunt_dec.py} -body {
    verdict_of built
} -result accepted
foreach {name edit words} $refusals {
    test rules-$name "a copy with [list $edit] is refused: $words" -body {
        set v [verdict_of $name]
        expr {[string match "refused:*" $v] && [string first $words $v] >= 0 ? "refused" : $v}
    } -result refused
}
test rules-missing-file {a missing sizes file is refused} -body {
    verdict_of missing
} -match glob -result "refused: *nothing.json: cannot be read*"
test rules-garbled {a sizes file that is no JSON is refused} -body {
    verdict_of garbled
} -match glob -result "refused: *garbled.json: not JSON*"

test template-generated {the committed template and symbol equal what lunt_dec_template.tcl writes} -body {
    set dir [file join $tmp lunt_dec_template_[pid]]
    file mkdir $dir
    try {
        exec tclsh [file join $root lunt topology fd_miller lunt_dec_template.tcl] $dir
        lmap name {lunt_dec.sch lunt_dec.sym} {
            expr {[slurp [file join $dir $name]] eq [slurp [file join $root lunt topology fd_miller $name]]}
        }
    } finally {
        file delete -force $dir
    }
} -result {1 1}

cleanupTests
