# tests/datasheet.test: lunt datasheet (lunt/datasheet.tcl, bin/lunt) and blocks/lunt_vga/datasheet.yaml.
# Holds the datasheet's rows equal to signoff/vga.limits.toml both ways (the TOML read by python3's tomllib), shows
# that the comparison fails on a missing row and on a limit moved by 0.01, runs each refusal case of tests/cases/
# (review finding L4: a duplicate key and a misindented limit) and malformed copies of the minimal case, and proves
# the datasheet's bytes unchanged by lunt datasheet.
# Modified copies are made in a temporary folder. Run alone: tclsh tests/datasheet.test
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt datasheet.tcl]

set sheet_file [file join $root blocks lunt_vga datasheet.yaml]
set limits_file [file join $root signoff vga.limits.toml]
set cases [file join $root tests cases]
set minimal [file join $cases datasheet-minimal.yaml]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-datasheet-test-[pid]]
file delete -force $tmp
file mkdir $tmp

proc slurp {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path wb]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

# Replaces the first OLD in TEXT by NEW; an error when OLD is not there, so that no copy is left unmodified.
proc replace_once {text old new} {
    set at [string first $old $text]
    if {$at < 0} { error "replace_once: '$old' is not in the text" }
    return [string replace $text $at [expr {$at + [string length $old] - 1}] $new]
}

# A copy of FILE with OLD replaced by NEW, written to tmp/NAME.
proc variant {file name old new} {
    global tmp
    return [spit [file join $tmp $name] [replace_once [slurp $file] $old $new]]
}

# The datasheet text without parameter NAME: its key line and every line below it indented deeper than 2.
proc drop_parameter {text name} {
    set out {}
    set dropping 0
    set found 0
    foreach line [split $text \n] {
        if {$line eq "  $name:"} { set dropping 1; set found 1; continue }
        if {$dropping && ($line eq "" || [string match "    *" $line])} continue
        set dropping 0
        lappend out $line
    }
    if {!$found} { error "drop_parameter: no parameter $name" }
    return [join $out \n]
}

# The TOML text without the [[spec]] table whose name is NAME.
proc drop_spec {text name} {
    set blocks [regexp -all -inline -indices {\[\[spec\]\]\nname = "[^"]*"[^\[]*} $text]
    foreach range $blocks {
        set block [string range $text {*}$range]
        set head "\[\[spec\]\]\nname = \"$name\"\n"
        if {[string range $block 0 [string length $head]-1] eq $head} {
            return [string replace $text {*}$range ""]
        }
    }
    error "drop_spec: no spec $name"
}

# Reads a datasheet; returns {0 sheet} or {1 message}.
proc try_read {file} {
    list [catch {lunt::datasheet::read_datasheet $file} result] $result
}

# Compares a datasheet file with a limits file; returns the list of differences.
proc differences {sheet limits} {
    lunt::datasheet::compare [lunt::datasheet::read_datasheet $sheet] [lunt::datasheet::limits_rows $limits]
}

# Runs bin/lunt; returns {exit-status output}.
proc lunt {args} {
    global root
    set status [catch {exec tclsh [file join $root bin lunt] {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# ---- The lunt_vga datasheet ------------------------------------------------------------------------------------

test datasheet-read-1 {the lunt_vga datasheet reads: kit, format, name and 14 rows} -body {
    set sheet [lunt::datasheet::read_datasheet $sheet_file]
    list [dict get $sheet pdk] [dict get $sheet cace_format] [dict get $sheet name] [dict size [dict get $sheet rows]]
} -result {ihp-sg13g2 5.2 lunt_vga 14}

test datasheet-pins-1 {the pins are the ports of lunt_vga in the order of architecture section 1, with direction and type} -body {
    set sheet [lunt::datasheet::read_datasheet $sheet_file]
    dict for {name pin} [dict get $sheet pins] { lappend got $name [dict get $pin direction] [dict get $pin type] }
    set got
} -result {vinp input signal vinn input signal voutp output signal voutn output signal vcm input signal iref input signal g0 input digital g1 input digital g2 input digital g3 input digital vdd inout power vss inout ground}

test datasheet-corners-1 {the corners are one condition, corner, naming the seven corners of the limits file in order (review finding O5)} -body {
    set sheet [lunt::datasheet::read_datasheet $sheet_file]
    set limits [lunt::datasheet::limits_rows $limits_file]
    list [dict get $sheet corners] [expr {[dict get $sheet corners] eq [dict get $limits corners]}] \
        [lsort [dict keys [dict get $sheet conditions]]]
} -result {{tt ss_hot ss_cold ff_hot ff_cold sf fs} 1 {cload code corner vcm}}

test datasheet-conditions-1 {default conditions: cload 2 pF, vcm 0.6 V, code 8 (max gain)} -body {
    set c [dict get [lunt::datasheet::read_datasheet $sheet_file] conditions]
    list [dict get $c cload typical] [dict get $c cload unit] [dict get $c vcm typical] [dict get $c code typical]
} -result {2e-12 F 0.6 8}

test datasheet-conditions-2 {the rows at 100 kHz name freq 100e3 Hz; the gain row runs the 16 codes, the loop row codes 0 to 8, the cmfb row codes 0 and 8} -body {
    set rows [dict get [lunt::datasheet::read_datasheet $sheet_file] rows]
    set freqs [lmap name {gain_error gain_step thd input_noise psrr} { dict get $rows $name conditions freq typical }]
    list $freqs [dict get $rows gain_error conditions code enumerate] [dict get $rows loop_phase_margin conditions code enumerate] \
        [dict get $rows cmfb_phase_margin conditions code enumerate] [dict get $rows offset conditions corner enumerate]
} -result {{100e3 100e3 100e3 100e3 100e3} {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {0 1 2 3 4 5 6 7 8} {0 8} tt}

# ---- The datasheet against signoff/vga.limits.toml, both ways --------------------------------------------------

test datasheet-limits-1 {the limits file has 14 rows and seven corners as tomllib reads it} -body {
    set limits [lunt::datasheet::limits_rows $limits_file]
    list [dict size [dict get $limits rows]] [llength [dict get $limits corners]]
} -result {14 7}

test datasheet-limits-2 {the datasheet's rows equal the limits file's row by row, both ways: figure, minimum, maximum, unit, stretch, at, samples} -body {
    differences $sheet_file $limits_file
} -result {}

test datasheet-limits-3 {the same rows, printed side by side, name for name} -body {
    set sheet [lunt::datasheet::read_datasheet $sheet_file]
    set limits [lunt::datasheet::limits_rows $limits_file]
    set bad {}
    dict for {name lrow} [dict get $limits rows] {
        set srow [dict get $sheet rows $name]
        foreach key {figure minimum maximum unit stretch} {
            if {[dict get $srow $key] ne "" && [dict get $lrow $key] ne "" && [dict get $srow $key] != [dict get $lrow $key]} { lappend bad $name.$key }
            if {([dict get $srow $key] eq "") != ([dict get $lrow $key] eq "")} { lappend bad $name.$key }
        }
    }
    list [dict keys [dict get $sheet rows]] [expr {[dict keys [dict get $sheet rows]] eq [dict keys [dict get $limits rows]]}] $bad
} -result {{gain_error gain_step bandwidth thd input_noise supply_current output_cm loop_phase_margin cmfb_phase_margin switch_settling offset snr psrr area} 1 {}}

test datasheet-limits-4 {a row missing from the datasheet fails the comparison} -body {
    set copy [spit [file join $tmp no-psrr-row.yaml] [drop_parameter [slurp $sheet_file] psrr]]
    list [dict size [dict get [lunt::datasheet::read_datasheet $copy] rows]] [differences $copy $limits_file]
} -result {13 {{row psrr: in the limits file, not in the datasheet}}}

test datasheet-limits-5 {a row missing from the limits file fails the comparison} -body {
    set copy [spit [file join $tmp no-psrr-row.toml] [drop_spec [slurp $limits_file] psrr]]
    list [dict size [dict get [lunt::datasheet::limits_rows $copy] rows]] [differences $sheet_file $copy]
} -result {13 {{row psrr: in the datasheet, not in the limits file}}}

test datasheet-limits-6 {a minimum of the datasheet moved by 0.01 fails the comparison} -body {
    set copy [variant $sheet_file min-moved.yaml "value: -0.4\n" "value: -0.39\n"]
    differences $copy $limits_file
} -result {{row gain_error: minimum: datasheet -0.39, limits file -0.4}}

test datasheet-limits-7 {a maximum of the datasheet moved by 0.01 fails the comparison} -body {
    set copy [variant $sheet_file max-moved.yaml "value: -60\n" "value: -59.99\n"]
    differences $copy $limits_file
} -result {{row thd: maximum: datasheet -59.99, limits file -60}}

test datasheet-limits-8 {a minimum of the limits file moved by 0.01 fails the comparison} -body {
    set copy [variant $limits_file min-moved.toml "min = 3\n" "min = 3.01\n"]
    differences $sheet_file $copy
} -result {{row bandwidth: minimum: datasheet 3, limits file 3.01}}

test datasheet-limits-9 {a maximum of the limits file moved by 0.01 fails the comparison} -body {
    set copy [variant $limits_file max-moved.toml "max = 20\n" "max = 19.99\n"]
    differences $sheet_file $copy
} -result {{row input_noise: maximum: datasheet 20, limits file 19.99}}

test datasheet-limits-10 {a limit present on one side only fails the comparison, both ways} -body {
    set toml [variant $limits_file extra-max.toml "min = 60\n" "min = 60\nmax = 90\n"]
    set yaml [variant $sheet_file no-min.yaml "        minimum:\n          value: 0.57\n          fail: true\n" ""]
    list [differences $sheet_file $toml] [differences $yaml $limits_file]
} -result {{{row snr: maximum: datasheet none, limits file 90}} {{row output_cm: minimum: datasheet none, limits file 0.57}}}

test datasheet-limits-11 {a unit, a figure and a stretch status that differ each fail the comparison} -body {
    set unit [variant $limits_file unit.toml "unit = \"dBc\"" "unit = \"dB\""]
    set figure [variant $limits_file figure.toml "figure = \"ac.bw_mhz\"" "figure = \"ac.bw_khz\""]
    set stretch [variant $sheet_file stretch.yaml "          value: 40\n          fail: false\n    tool:\n      ngspice:\n        template: psrr.sch" \
        "          value: 40\n          fail: true\n    tool:\n      ngspice:\n        template: psrr.sch"]
    list [differences $sheet_file $unit] [differences $sheet_file $figure] [differences $stretch $limits_file]
} -result {{{row thd: unit: datasheet dBc, limits file dB}} {{row bandwidth: figure: datasheet ac.bw_mhz, limits file ac.bw_khz}} {{row psrr: stretch: datasheet 0, limits file 1}}}

test datasheet-limits-12 {the supply current's vdd (at) and the offset's sample count that differ each fail the comparison} -body {
    set at [variant $limits_file at.toml "at = {vdd = 1.2}" "at = {vdd = 1.08}"]
    set samples [variant $limits_file samples.toml "samples = 40" "samples = 41"]
    list [differences $sheet_file $at] [differences $sheet_file $samples]
} -result {{{row supply_current: condition vdd: datasheet 1.2, limits file 1.08}} {{row offset: samples: datasheet 40, limits file 41}}}

test datasheet-limits-13 {a corner missing from the limits file fails the comparison} -body {
    set copy [variant $limits_file corners.toml "\[\[corner\]\]\nname = \"fs\"" "\[\[nocorner\]\]\nname = \"fs\""]
    differences $sheet_file $copy
} -result {{corners: datasheet tt ss_hot ss_cold ff_hot ff_cold sf fs, limits file tt ss_hot ss_cold ff_hot ff_cold sf}}

test datasheet-limits-15 {a limits file that names one row twice fails to load} -body {
    set text [slurp $limits_file]
    set copy [spit [file join $tmp twice.toml] "$text\n\[\[spec\]\]\nname = \"snr\"\nfigure = \"noise.snr_db\"\nmin = 60\nunit = \"dB\"\n"]
    list [catch {lunt::datasheet::limits_rows $copy} message] [string match "*twice.toml: spec.snr: a row named twice" $message]
} -result {1 1}

test datasheet-limits-14 {a missing limits file, a garbled one and a missing python3 each fail; none reads as no difference} -body {
    set garbled [spit [file join $tmp garbled.toml] "\[\[spec\]\nname = \"x\"\n"]
    set r1 [catch {lunt::datasheet::limits_rows [file join $tmp absent.toml]} m1]
    set r2 [catch {lunt::datasheet::limits_rows $garbled} m2]
    set saved $lunt::datasheet::python
    set lunt::datasheet::python [file join $tmp no-python3]
    set r3 [catch {lunt::datasheet::limits_rows $limits_file} m3]
    set lunt::datasheet::python $saved
    list $r1 [string match "*absent.toml: no such file" $m1] $r2 [string match "*garbled.toml: python3's tomllib could not read it*" $m2] \
        $r3 [string match "*vga.limits.toml: python3's tomllib could not read it*" $m3]
} -result {1 1 1 1 1 1}

# ---- Refusals: each names the file, the line and the field -----------------------------------------------------

test datasheet-case-0 {the minimal case, which every refused case differs from in one place, is accepted} -body {
    set sheet [lunt::datasheet::read_datasheet $minimal]
    list [dict keys [dict get $sheet rows]] [dict get $sheet rows gain_error stretch] [dict get $sheet rows area stretch]
} -result {{gain_error area} 0 1}

test datasheet-refuse-1 {a missing file is refused, naming the file} -body {
    try_read [file join $cases datasheet-absent.yaml]
} -result {1 {tests/cases/datasheet-absent.yaml: no such file}}

test datasheet-refuse-2 {unparsable YAML (a flow sequence not closed on its line) is refused with file, line and field} -body {
    try_read [file join $cases datasheet-unparsable.yaml]
} -result {1 {tests/cases/datasheet-unparsable.yaml:19: default_conditions.corner.enumerate: unparsable YAML: a flow sequence [...] is not closed on its line}}

test datasheet-refuse-3 {a duplicate key (maximum written twice) is refused with file, line and field (review finding L4)} -body {
    try_read [file join $cases datasheet-duplicate-key.yaml]
} -result {1 {tests/cases/datasheet-duplicate-key.yaml:32: parameters.gain_error.spec.gain_err_db.maximum: duplicate key 'maximum' (first at line 29)}}

test datasheet-refuse-4 {a misindented limit is refused with file, line and field (review finding L4)} -body {
    try_read [file join $cases datasheet-misindented-limit.yaml]
} -result {1 {tests/cases/datasheet-misindented-limit.yaml:31: parameters.gain_error.spec.gain_err_db.maximum.fail: misindented: indent 12 is deeper than its block (indent 10), and the line before opens no block}}

test datasheet-refuse-5 {a parameter without a limit is refused with file, line and field} -body {
    try_read [file join $cases datasheet-no-limit.yaml]
} -result {1 {tests/cases/datasheet-no-limit.yaml:24: parameters.gain_error.spec.gain_err_db: no limit: the row has no minimum and no maximum with a number}}

test datasheet-refuse-6 {an unknown unit is refused with file, line and field} -body {
    try_read [file join $cases datasheet-unknown-unit.yaml]
} -result {1 {tests/cases/datasheet-unknown-unit.yaml:25: parameters.gain_error.spec.gain_err_db.unit: unknown unit 'furlong' (known: dB, dBc, Hz, kHz, MHz, nV/rtHz, uV, mV, V, uA, mA, ns, us, deg, um2)}}

test datasheet-refuse-7 {PDK nokit is refused with file, line and field} -body {
    try_read [file join $cases datasheet-nokit.yaml]
} -result {1 {tests/cases/datasheet-nokit.yaml:4: PDK: the kit is 'nokit'; Lunt sizes for ihp-sg13g2 only}}

test datasheet-refuse-8 {tcllib yaml alone accepts the duplicate key and the misindented limit without an error and misreads both (review finding L4)} -body {
    set dup [yaml::yaml2dict [slurp [file join $cases datasheet-duplicate-key.yaml]]]
    set mis [yaml::yaml2dict [slurp [file join $cases datasheet-misindented-limit.yaml]]]
    list [dict get $dup parameters gain_error spec gain_err_db maximum] [dict get $mis parameters gain_error spec gain_err_db maximum]
} -result {{value 0.5 fail 1} {value {0.4 fail}}}

# Further malformed copies of the minimal case, made in the temporary folder: each is refused with line and field.
set n 0
foreach {what old new expected} {
    "a key one space short of its block"
    "        maximum:\n" "       maximum:\n"
    {*datasheet-minimal-*.yaml:29: parameters.gain_error.spec.maximum: misindented: indent 7 matches no open block (open blocks are indented 0, 2, 4, 6, 8, 10)}

    "a limit's value and fail written at the limit's level (maximum left empty)"
    "          value: 0.4\n          fail: true\n" "        value: 0.4\n        fail: true\n"
    {*datasheet-minimal-*.yaml:30: parameters.gain_error.spec.gain_err_db.value: 'value' is not a key of a spec entry (known: display, description, unit, minimum, typical, maximum)}

    "a block indented 4 spaces under its key"
    "          value: 0.4\n          fail: true\n" "            value: 0.4\n            fail: true\n"
    {*datasheet-minimal-*.yaml:30: parameters.gain_error.spec.gain_err_db.maximum.value: misindented: indent 12, a block under 'maximum' (line 29, indent 8) is indented 10}

    "a tab in the indentation"
    "          value: 0.4\n" "\t  value: 0.4\n"
    {*datasheet-minimal-*.yaml:30: parameters.gain_error.spec.gain_err_db.maximum.value: misindented: a tab in the indentation}

    "a parameter written twice"
    "  area:\n" "  gain_error:\n"
    {*datasheet-minimal-*.yaml:36: parameters.gain_error: duplicate key 'gain_error' (first at line 21)}

    "two rows with one figure"
    "figure: lunt_case.area_um2" "figure: gain.gain_err_db"
    {*datasheet-minimal-*.yaml:37: parameters.area.figure: figure 'gain.gain_err_db' is also the figure of gain_error}

    "a minimum above the maximum by 0.01"
    "          value: -0.4\n" "          value: 0.41\n"
    {*datasheet-minimal-*.yaml:27: parameters.gain_error.spec.gain_err_db.minimum.value: minimum 0.41 is above maximum 0.4}

    "a limit that is no number"
    "          value: 0.4\n" "          value: 0.4x\n"
    {*datasheet-minimal-*.yaml:30: parameters.gain_error.spec.gain_err_db.maximum.value: the value is not a number: '0.4x'}

    "a limit without fail"
    "          value: 0.4\n          fail: true\n" "          value: 0.4\n"
    {*datasheet-minimal-*.yaml:29: parameters.gain_error.spec.gain_err_db.maximum.fail: missing: fail: true (binding) or fail: false (stretch)}

    "fail true on one limit and false on the other"
    "          value: 0.4\n          fail: true\n" "          value: 0.4\n          fail: false\n"
    {*datasheet-minimal-*.yaml:24: parameters.gain_error.spec.gain_err_db: fail is true on one limit and false on the other; a row is binding or stretch}

    "cace_format 4.0"
    "cace_format: 5.2" "cace_format: 4.0"
    {*datasheet-minimal-*.yaml:5: cace_format: cace_format is '4.0'; Lunt reads cace_format 5.x}

    "a pin without a known direction"
    "    direction: inout\n    type: power" "    direction: sideways\n    type: power"
    {*datasheet-minimal-*.yaml:11: pins.vdd.direction: direction 'sideways' is not one of input, output, inout}

    "a SPICE template, which CACE 2.13 does not run (review finding O5)"
    "template: gain.sch" "template: gain.spice"
    {*datasheet-minimal-*.yaml:34: parameters.gain_error.tool.ngspice.template: CACE takes an xschem .sch as ngspice template, not 'gain.spice' (review finding O5)}

    "a figure that is not the template's bench and result"
    "figure: gain.gain_err_db" "figure: ac.gain_err_db"
    {*datasheet-minimal-*.yaml:22: parameters.gain_error.figure: figure 'ac.gain_err_db' is not the template's bench and the result: gain.gain_err_db}

    "a result that the ngspice variables do not name"
    "variables: \[gain_err_db\]" "variables: \[gain_db\]"
    {*datasheet-minimal-*.yaml:35: parameters.gain_error.tool.ngspice.variables: the result 'gain_err_db' is not one of the variables 'gain_db'}

    "a parameter with two spec entries"
    "        maximum:\n          value: 40000\n" "        maximum:\n          value: 40000\n          fail: false\n      width:\n        unit: um2\n        maximum:\n          value: 200\n"
    {*datasheet-minimal-*.yaml:39: parameters.area.spec: a parameter has exactly one spec entry (one row, one figure), not 2}

    "a key unknown at the top level"
    "paths:\n" "pathz:\n"
    {*datasheet-minimal-*.yaml:6: pathz: 'pathz' is not a key of a CACE datasheet (known: name, description, PDK, cace_format, commit, authorship, paths, dependencies, pins, default_conditions, parameters)}

    "the key PDK missing"
    "PDK: ihp-sg13g2\n" ""
    {*datasheet-minimal-*.yaml: PDK: missing: the key PDK of a CACE datasheet}

    "a flow mapping"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: {tt: 1}"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: unparsable YAML: a flow mapping {...} is not accepted; write a block mapping}

    "a quoted string not closed on its line"
    "description: A datasheet" "description: \"A datasheet"
    {*datasheet-minimal-*.yaml:3: description: unparsable YAML: a quoted string is not closed on its line}

    "a line that is not key: value"
    "    type: ground\n" "    type ground\n"
    {*datasheet-minimal-*.yaml:16: pins.vss: unparsable YAML: not a 'key: value' line: 'type ground'}

    "a comment after a value (tcllib yaml keeps it in the value, or hangs on it in a last line without a newline)"
    "unit: dB\n" "unit: dB # decibel\n"
    {*datasheet-minimal-*.yaml:25: parameters.gain_error.spec.gain_err_db.unit: a comment after a key or a value is not accepted; write it on a line of its own}

    "a key that tcllib yaml reads differently from the lines (vss#: read as vss#: with the next key as its value)"
    "  vss:\n" "  vss#:\n"
    {*datasheet-minimal-*.yaml:8: pins: unparsable YAML: tcllib yaml read the keys 'vdd {vss#: description}', the lines hold 'vdd vss#'}

    "a sequence item on the line of its key"
    "variables: \[gain_err_db\]" "variables: - gain_err_db"
    {*datasheet-minimal-*.yaml:35: parameters.gain_error.tool.ngspice.variables: unparsable YAML: a sequence item on the line of its key or item; write it on a line of its own}

    "a pin type Lunt does not know"
    "    type: ground\n" "    type: earth\n"
    {*datasheet-minimal-*.yaml:16: pins.vss.type: type 'earth' is not one of digital, signal, power, ground}

    "a limit written as a bare number (the old format), not value and fail"
    "        maximum:\n          value: 0.4\n          fail: true\n" "        maximum: 0.4\n"
    {*datasheet-minimal-*.yaml:29: parameters.gain_error.spec.gain_err_db.maximum: not a mapping: a limit (value, fail)}

    "a tool Lunt does not know"
    "    tool: magic_area" "    tool: klayout_drc"
    {*datasheet-minimal-*.yaml:45: parameters.area.tool.klayout_drc: tool 'klayout_drc' is not one Lunt knows (ngspice, magic_area)}

    "a magic_area result that magic_area does not give"
    "      area:\n        unit: um2" "      perimeter:\n        unit: um2"
    {*datasheet-minimal-*.yaml:40: parameters.area.spec.perimeter: magic_area gives area, width, height, not 'perimeter'}

    "two tools for one parameter"
    "        variables: \[gain_err_db\]\n" "        variables: \[gain_err_db\]\n      magic_area:\n        args: \[x\]\n"
    {*datasheet-minimal-*.yaml:32: parameters.gain_error.tool: a parameter has exactly one tool}

    "no corner condition (review finding O5)"
    "  corner:\n    enumerate: \[tt, ss_hot\]" "  temperature:\n    enumerate: \[27, 125\]"
    {*datasheet-minimal-*.yaml:17: default_conditions.corner.enumerate: missing: the corners, one condition corner listing their names (review finding O5)}

    "an empty corner list"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: \[\]"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: an empty enumerate}

    "a parameter name with a character other than letters, digits and _"
    "  area:\n" "  area-1:\n"
    {*datasheet-minimal-*.yaml:36: parameters.area-1: a parameter name has letters, digits and _ only}

    "a block scalar"
    "description: A datasheet with one binding and one stretch row" "description: |\n  A datasheet"
    {*datasheet-minimal-*.yaml:3: description: unparsable YAML: a block scalar (|) is not accepted; write the text on one line}

    "an anchor"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: &c \[tt, ss_hot\]"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: unparsable YAML: anchors, aliases and tags (&) are not accepted}

    "a nested flow sequence"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: \[tt, \[ss_hot\]\]"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: unparsable YAML: a nested flow collection is not accepted}

    "an empty item in a flow sequence"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: \[tt, , ss_hot\]"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: unparsable YAML: an empty item in a flow sequence}

    "a sequence of mappings"
    "        variables: \[gain_err_db\]\n" "        variables:\n          - name: gain_err_db\n"
    {*datasheet-minimal-*.yaml:36: parameters.gain_error.tool.ngspice.variables: unparsable YAML: a sequence of mappings is not accepted}

    "a second document"
    "  area:\n" "---\n  area:\n"
    {*datasheet-minimal-*.yaml:36: unparsable YAML: a document marker is accepted only as the first line of content}

    "text after a quoted value"
    "description: A datasheet with one binding and one stretch row" "description: \"A datasheet\" with one binding row"
    {*datasheet-minimal-*.yaml:3: description: unparsable YAML: text after the value: 'with one binding row'}

    "': ' inside a plain value"
    "description: A datasheet with one binding and one stretch row" "description: A datasheet: one binding and one stretch row"
    {*datasheet-minimal-*.yaml:3: description: unparsable YAML: ': ' inside a plain value; quote the value or remove the colon}

    "a unit on the parameter that differs from the spec entry's"
    "    figure: gain.gain_err_db\n" "    figure: gain.gain_err_db\n    unit: dBc\n"
    {*datasheet-minimal-*.yaml:26: parameters.gain_error.spec.gain_err_db.unit: unit 'dB' differs from the parameter's unit 'dBc'}

    "no unit"
    "        unit: dB\n" ""
    {*datasheet-minimal-*.yaml:24: parameters.gain_error.spec.gain_err_db.unit: missing: the unit of the row}

    "no figure"
    "    figure: gain.gain_err_db\n" ""
    {*datasheet-minimal-*.yaml:21: parameters.gain_error.figure: missing: the figure (bench.variable) of the row}

    "a figure that is not bench.variable"
    "figure: lunt_case.area_um2" "figure: area_um2"
    {*datasheet-minimal-*.yaml:37: parameters.area.figure: figure 'area_um2' is not bench.variable}

    "fail neither true nor false"
    "          value: 40000\n          fail: false\n" "          value: 40000\n          fail: maybe\n"
    {*datasheet-minimal-*.yaml:44: parameters.area.spec.area.maximum.fail: fail is true or false, not 'maybe'}

    "a condition without a value"
    "    enumerate: \[tt, ss_hot\]\n" "    enumerate: \[tt, ss_hot\]\n  vdd:\n    unit: V\n"
    {*datasheet-minimal-*.yaml:20: default_conditions.vdd: a condition needs typical, minimum, maximum or enumerate}

    "a value starting with a closing bracket"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: \]tt"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: unparsable YAML: a value cannot start with ']'}

    "': ' inside a flow sequence item"
    "    enumerate: \[tt, ss_hot\]" "    enumerate: \[tt, ss: hot\]"
    {*datasheet-minimal-*.yaml:19: default_conditions.corner.enumerate: unparsable YAML: ': ' inside a flow sequence item}

    "a sequence item among the keys of a mapping"
    "    type: ground\n" "    type: ground\n    - extra\n"
    {*datasheet-minimal-*.yaml:17: pins.vss: misindented: a sequence item among the keys of a mapping}

    "a key among the items of a sequence"
    "        variables: \[gain_err_db\]\n" "        variables:\n          - gain_err_db\n          format: ascii\n"
    {*datasheet-minimal-*.yaml:37: parameters.gain_error.tool.ngspice.variables: misindented: a key among the items of a sequence}

    "a carriage return at a line's end"
    "    type: ground\n" "    type: ground\r\n"
    {*datasheet-minimal-*.yaml:16: unparsable YAML: a carriage return (CR) in the line}
} {
    incr n
    test datasheet-malformed-$n "refused: $what" -body {
        try_read [variant $minimal datasheet-minimal-$n.yaml $old $new]
    } -match glob -result [list 1 $expected]
}

test datasheet-accept-1 {a document marker, comments on lines of their own, a block sequence, quoted strings and a last line that is a comment without a newline read as the minimal case} -body {
    set text [slurp $minimal]
    set text [replace_once $text "name: lunt_case\n" "---\nname: lunt_case\n"]
    set text [replace_once $text "description: A datasheet with one binding and one stretch row\n" "description: 'A datasheet: one binding row, one stretch row'\n# the pins\n"]
    set text [replace_once $text "        variables: \[gain_err_db\]\n" "        # the result columns\n        variables:\n          - gain_err_db\n          - \"other\"\n"]
    set copy [spit [file join $tmp datasheet-accept.yaml] "$text# the end"]
    set got [lunt::datasheet::read_datasheet $copy]
    set want [lunt::datasheet::read_datasheet $minimal]
    set strip {{rows} { dict map {name row} $rows { dict remove $row line } }}
    list [expr {[apply $strip [dict get $got rows]] eq [apply $strip [dict get $want rows]]}] \
        [dict get $got rows gain_error line] [dict get $want rows gain_error line] [dict get $got pins] [dict get $got name]
} -result {1 23 21 {vdd {direction inout type power} vss {direction inout type ground}} lunt_case}

test datasheet-malformed-limit-1 {a minimum equal to the maximum is accepted (the edge next to malformed case 7)} -body {
    set copy [variant $minimal datasheet-min-eq-max.yaml "          value: -0.4\n" "          value: 0.4\n"]
    set row [dict get [lunt::datasheet::read_datasheet $copy] rows gain_error]
    list [dict get $row minimum] [dict get $row maximum]
} -result {0.4 0.4}

test datasheet-malformed-limit-2 {a typical value alone beside a limit is no limit of its own: the row keeps its minimum and maximum} -body {
    set copy [variant $minimal datasheet-typical.yaml "        minimum:\n" "        typical:\n          value: 0\n        minimum:\n"]
    set row [dict get [lunt::datasheet::read_datasheet $copy] rows gain_error]
    list [dict get $row minimum] [dict get $row maximum]
} -result {-0.4 0.4}

# ---- bin/lunt datasheet, and the datasheet's bytes -------------------------------------------------------------

test datasheet-cli-1 {bin/lunt datasheet prints the SHA-256 first, then one line a row: name, minimum, maximum, unit, binding or stretch} -body {
    lassign [lunt datasheet $sheet_file] status output
    set lines [split $output \n]
    list $status [llength $lines] [lindex $lines 0] [regsub -all { +} [lindex $lines 1] " "] [regsub -all { +} [lindex $lines 4] " "] \
        [regsub -all { +} [lindex $lines 14] " "]
} -result [list 0 15 "sha256 [lunt::datasheet::sha256 $sheet_file] blocks/lunt_vga/datasheet.yaml" \
    "gain_error -0.4 0.4 dB binding" "thd - -60 dBc binding" "area - 40000 um2 stretch"]

test datasheet-cli-2 {the datasheet's bytes are unchanged after bin/lunt datasheet reads it} -body {
    set before [lunt::datasheet::sha256 $sheet_file]
    set bytes [slurp $sheet_file]
    lassign [lunt datasheet $sheet_file] status
    list $status [expr {[lunt::datasheet::sha256 $sheet_file] eq $before}] [expr {[slurp $sheet_file] eq $bytes}]
} -result {0 1 1}

test datasheet-cli-3 {the SHA-256 equals sha256sum's, a second computation} -body {
    expr {[lindex [exec sha256sum $sheet_file] 0] eq [lunt::datasheet::sha256 $sheet_file]}
} -result 1

test datasheet-cli-4 {bin/lunt datasheet refuses each case with exit 1 and the message naming file and line} -body {
    set got {}
    foreach {name line} {unparsable 19 duplicate-key 32 misindented-limit 31 no-limit 24 unknown-unit 25 nokit 4} {
        lassign [lunt datasheet [file join $cases datasheet-$name.yaml]] status output
        lappend got $status [string match "lunt datasheet: tests/cases/datasheet-$name.yaml:$line: *" $output]
    }
    lassign [lunt datasheet [file join $cases datasheet-absent.yaml]] status output
    lappend got $status $output
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 {lunt datasheet: tests/cases/datasheet-absent.yaml: no such file}}

test datasheet-cli-5 {bin/lunt datasheet without a file, or with two, is a usage error} -body {
    list [lunt datasheet] [lunt datasheet $sheet_file $sheet_file]
} -result {{1 {lunt datasheet: usage: lunt datasheet FILE ?--limits LIMITS.toml?}} {1 {lunt datasheet: usage: lunt datasheet FILE ?--limits LIMITS.toml?}}}

test datasheet-cli-6 {the SHA-256 of a missing file is refused, not an empty hash} -body {
    list [catch {lunt::datasheet::sha256 [file join $tmp absent.yaml]} message] [string match "*absent.yaml: no such file" $message]
} -result {1 1}

# ---- Numbers, quoted values, tool settings and control characters (issue 9) ----------------------------------

# Runs bin/lunt with stdout and stderr apart; returns {exit-status stdout stderr}.
proc lunt_streams {args} {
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

set n 0
foreach {what old new expected} {
    "a NaN minimum"
    "          value: -0.4\n" "          value: NaN\n"
    {*:27: parameters.gain_error.spec.gain_err_db.minimum.value: the value is not a number: 'NaN'}

    "an Inf maximum"
    "          value: 0.4\n" "          value: Inf\n"
    {*:30: parameters.gain_error.spec.gain_err_db.maximum.value: the value is not a number: 'Inf'}

    "an Infinity maximum"
    "          value: 0.4\n" "          value: Infinity\n"
    {*:30: parameters.gain_error.spec.gain_err_db.maximum.value: the value is not a number: 'Infinity'}

    "a maximum of 1e999, which overflows"
    "          value: 0.4\n" "          value: 1e999\n"
    {*:30: parameters.gain_error.spec.gain_err_db.maximum.value: the value is not finite: '1e999'}

    "a minimum of -1e999, which overflows"
    "          value: -0.4\n" "          value: -1e999\n"
    {*:27: parameters.gain_error.spec.gain_err_db.minimum.value: the value is not finite: '-1e999'}

    "a quoted number as a limit"
    "          value: 0.4\n" "          value: \"0.4\"\n"
    {*:30: parameters.gain_error.spec.gain_err_db.maximum.value: the value "0.4" is quoted, so it is text, not a number; write the number without quotes}

    "a quoted any as a limit"
    "          value: 0.4\n" "          value: 'any'\n"
    {*:30: parameters.gain_error.spec.gain_err_db.maximum.value: the value "any" is quoted, so it is text, not a number; write the number without quotes}

    "a condition's typical value NaN"
    "    enumerate: \[tt, ss_hot\]\n" "    enumerate: \[tt, ss_hot\]\n  freq:\n    typical: NaN\n"
    {*:21: default_conditions.freq.typical: the value is not a number: 'NaN'}

    "a condition's maximum quoted"
    "    enumerate: \[tt, ss_hot\]\n" "    enumerate: \[tt, ss_hot\]\n  freq:\n    maximum: \"20\"\n"
    {*:21: default_conditions.freq.maximum: the value "20" is quoted, so it is text, not a number; write the number without quotes}

    "a condition's stepsize 1e999"
    "    enumerate: \[tt, ss_hot\]\n" "    enumerate: \[tt, ss_hot\]\n  freq:\n    minimum: 1\n    stepsize: 1e999\n"
    {*:22: default_conditions.freq.stepsize: the value is not finite: '1e999'}

    "an unknown key in the ngspice tool's settings"
    "        variables: \[gain_err_db\]\n" "        variables: \[gain_err_db\]\n        formt: ascii\n"
    {*:36: parameters.gain_error.tool.ngspice.formt: 'formt' is not a key of the ngspice tool's settings (known: template, format, suffix, variables, collate, script, script_variables)}

    "a NUL byte in a value"
    "description: Supply\n" "description: Sup\x00ply\n"
    {*:10: unparsable YAML: a control character (0x00) in the line}

    "a NUL byte in a key"
    "    type: ground\n" "    ty\x00pe: ground\n"
    {*:16: unparsable YAML: a control character (0x00) in the line}
} {
    incr n
    test datasheet-number-$n "refused: $what" -body {
        try_read [variant $minimal datasheet-number-$n.yaml $old $new]
    } -match glob -result [list 1 $expected]
}

test datasheet-number-decimal {a limit written 010 reads as ten, not as octal eight} -body {
    set copy [variant $minimal datasheet-decimal.yaml "          value: 0.4\n" "          value: 010\n"]
    dict get [lunt::datasheet::read_datasheet $copy] rows gain_error maximum
} -result 10

test datasheet-number-just-finite {a maximum of 1.7e308, just under the largest double, is accepted} -body {
    set copy [variant $minimal datasheet-large.yaml "          value: 40000\n" "          value: 1.7e308\n"]
    expr {[dict get [lunt::datasheet::read_datasheet $copy] rows area maximum] == 1.7e308}
} -result 1

test datasheet-cli-nan {bin/lunt datasheet refuses a NaN minimum with one line on stderr, exit 1, nothing on stdout and no stack trace} -body {
    set copy [variant $minimal datasheet-cli-nan.yaml "          value: -0.4\n" "          value: NaN\n"]
    lassign [lunt_streams datasheet $copy] status out err
    list $status $out [llength [split $err \n]] [string match "lunt datasheet: *datasheet-cli-nan.yaml:27: parameters.gain_error.spec.gain_err_db.minimum.value: the value is not a number: 'NaN'" $err]
} -result {1 {} 1 1}

test datasheet-cli-inf {bin/lunt datasheet refuses a 1e999 maximum with exit 1 and prints no Inf} -body {
    set copy [variant $minimal datasheet-cli-inf.yaml "          value: 0.4\n" "          value: 1e999\n"]
    lassign [lunt_streams datasheet $copy] status out err
    list $status $out [regexp {\mInf\M} $err] [string match "*not finite: '1e999'" $err]
} -result {1 {} 0 1}

test datasheet-cli-unreadable {a file that gives a read error is refused with the error, and the reader does not hang (sha2's -file reader did)} -body {
    lassign [lunt_streams datasheet /proc/self/mem] status out err
    list $status $out [string match "lunt datasheet: /proc/*/mem: cannot be read: *I/O error" $err]
} -result {1 {} 1}

test datasheet-cli-directory {a directory given as the datasheet is named as a directory} -body {
    lassign [lunt_streams datasheet $tmp] status out err
    list $status $out [string match "lunt datasheet: *: a directory, not a file" $err]
} -result {1 {} 1}

# ---- The comparison with a locked limits file (lunt datasheet --limits) ---------------------------------------

# The datasheet text cut short after its K-th parameter.
proc cut_after_row {text k} {
    set at [string first "\nparameters:\n" $text]
    set starts [regexp -all -inline -indices -line {^  [a-z_]+:$} [string range $text $at end]]
    if {$k >= [llength $starts]} { error "cut_after_row: only [llength $starts] rows" }
    set cut [expr {$at + [lindex $starts $k 0]}]
    return [string range $text 0 [expr {$cut - 1}]]
}

test datasheet-compare-cli-equal {lunt datasheet --limits accepts the lunt_vga datasheet against the locked limits file} -body {
    lassign [lunt_streams datasheet $sheet_file --limits $limits_file] status out err
    list $status [lindex [split $out \n] end] $err
} -result {0 {equal to the limits file signoff/vga.limits.toml: 14 rows, 7 corners} {}}

test datasheet-compare-cut {the datasheet cut short after each of rows 1 to 13 is refused, naming the first missing row} -body {
    set text [slurp $sheet_file]
    set names [dict keys [dict get [lunt::datasheet::read_datasheet $sheet_file] rows]]
    set got {}
    for {set k 1} {$k < 14} {incr k} {
        set copy [spit [file join $tmp datasheet-cut-$k.yaml] [cut_after_row $text $k]]
        set diffs [differences $copy $limits_file]
        lappend got [expr {[lindex $diffs 0] eq "row [lindex $names $k]: in the limits file, not in the datasheet" && [llength $diffs] == 14 - $k}]
    }
    set got
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1}

test datasheet-compare-cli-cut {bin/lunt datasheet --limits refuses the datasheet cut short after its first row, with one line and exit 1} -body {
    set copy [spit [file join $tmp datasheet-cut-cli.yaml] [cut_after_row [slurp $sheet_file] 1]]
    lassign [lunt_streams datasheet $copy --limits $limits_file] status out err
    list $status $out [llength [split $err \n]] [string match "lunt datasheet: *datasheet-cut-cli.yaml: 13 differences from the limits file signoff/vga.limits.toml: row gain_step: in the limits file, not in the datasheet; *" $err]
} -result {1 {} 1 1}

test datasheet-compare-sign {a limit with its sign swapped is refused: gain_error's minimum -0.4 written 0.4, thd's maximum -60 written 60} -body {
    set a [variant $sheet_file sign-1.yaml "          value: -0.4\n" "          value: 0.4\n"]
    set b [variant $sheet_file sign-2.yaml "          value: -60\n" "          value: 60\n"]
    list [differences $a $limits_file] [differences $b $limits_file]
} -result {{{row gain_error: minimum: datasheet 0.4, limits file -0.4}} {{row thd: maximum: datasheet 60, limits file -60}}}

test datasheet-compare-tiny {a limit off by one part in a million is refused: 20 written 20.00002} -body {
    differences [variant $sheet_file tiny.yaml "          value: 20\n" "          value: 20.00002\n"] $limits_file
} -result {{row input_noise: maximum: datasheet 20.00002, limits file 20}}

test datasheet-compare-cli-stretch {bin/lunt datasheet --limits refuses a stretch row made binding} -body {
    set text [slurp $sheet_file]
    set at [string first "  area:\n" $text]
    set text [string replace $text $at end [string map {"fail: false" "fail: true"} [string range $text $at end]]]
    set copy [spit [file join $tmp stretch-cli.yaml] $text]
    lassign [lunt_streams datasheet $copy --limits $limits_file] status out err
    list $status $out [string match "*1 difference from the limits file signoff/vga.limits.toml: row area: stretch: datasheet 0, limits file 1" $err]
} -result {1 {} 1}

test datasheet-compare-cli-extra {bin/lunt datasheet --limits refuses a limits file that lacks a row of the datasheet} -body {
    set copy [spit [file join $tmp extra.toml] [drop_spec [slurp $limits_file] psrr]]
    lassign [lunt_streams datasheet $sheet_file --limits $copy] status out err
    list $status $out [string match "*1 difference from the limits file *extra.toml: row psrr: in the datasheet, not in the limits file" $err]
} -result {1 {} 1}

test datasheet-compare-nan-limits {a limits file with max = nan is refused, not compared} -body {
    set copy [spit [file join $tmp nan.toml] [string map {"max = 20\n" "max = nan\n"} [slurp $limits_file]]]
    list [catch {lunt::datasheet::limits_rows $copy} message] [string match "*spec.input_noise.max: the limit is not a number: 'nan'" $message]
} -result {1 1}

test datasheet-cli-usage {bin/lunt datasheet with --limits but no file after it, or an unknown option, is a usage error} -body {
    list [lunt_streams datasheet $sheet_file --limits] [lunt_streams datasheet $sheet_file --limit $limits_file]
} -result {{1 {} {lunt datasheet: usage: lunt datasheet FILE ?--limits LIMITS.toml?}} {1 {} {lunt datasheet: usage: lunt datasheet FILE ?--limits LIMITS.toml?}}}

file delete -force $tmp
cleanupTests
