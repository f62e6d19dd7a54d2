# tests/schematic.test: lunt schematic, its templates and symbols, and the .subckt port order (review finding O1)
package require tcltest 2
namespace import ::tcltest::*
package require json
package require json::write

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt xschem.tcl]

set sizes_file [file join $root tests cases sizes-schematic.json]
set template [file join $root lunt topology fd_miller lunt_ota.sch]
set symbol [file join $root lunt topology fd_miller lunt_ota.sym]
set cases [file join $root tests cases]
set ports {inp inn outp outn cmc iref vdd vss}
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-schematic-test-[pid]]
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

# A sizes dict as JSON (cells.CELL.devices.NAME.{key: number or string}), for the cases made from sizes-schematic.json.
proc sizes_json {sizes} {
    set cells {}
    dict for {cell body} [dict get $sizes cells] {
        set devices {}
        dict for {name device} [dict get $body devices] {
            set fields [lmap {key value} $device {
                string cat [json::write string $key] ": " [expr {[string is double -strict $value] ? $value : [json::write string $value]}]
            }]
            lappend devices "[json::write string $name]: \{[join $fields {, }]\}"
        }
        lappend cells "[json::write string $cell]: \{\"devices\": \{\n[join $devices ",\n"]\n\}\}"
    }
    return "\{\"cells\": \{[join $cells {, }]\}\}\n"
}

# Runs bin/lunt; returns {exit-status output}.
proc lunt {args} {
    global root
    lunt_at [file join $root bin lunt] {*}$args
}

# Runs the command SCRIPT, bin/lunt or a copy of it; returns {exit-status output}.
proc lunt_at {script args} {
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# A length as the netlist gives it ("24u", "0.3u", "2.4e-05"), in um.
proc um {text} {
    if {[regexp {^([-+0-9.eE]+)u$} $text - number]} { return $number }
    if {[string is double -strict $text]} { return [expr {$text * 1e6}] }
    error "no length: $text"
}

proc same {a b} { expr {abs($a - $b) <= 1e-9 * max(1.0, abs($b))} }

# The size attributes' values taken out, for comparing a written schematic with its template.
proc unsized {text} {
    regsub -all {(^|[\s\{])(w|l|ng|m|b)=[^\s\{\}]*} $text {\1\2=}
}

# The written schematic and its netlist, made once.
set hand [json::json2dict [slurp $sizes_file]]
set built [file join $tmp built]
set netlist ""
set setup [catch {
    lunt::xschem::schematic $sizes_file [file join $built xschem] lunt_ota
    set netlist [lunt::xschem::netlist [file join $built xschem lunt_ota.sch] [file join $built netlist]]
} setup_error]
if {$setup} { puts "setup failed: $setup_error" }
testConstraint built [expr {!$setup}]

# --- O1: the .subckt line and its port order ---

test schematic-ports-1 {the netlisted .subckt line of lunt_ota holds exactly inp inn outp outn cmc iref vdd vss, the ports of sizes-schematic.json} -constraints built -body {
    list [dict get $hand cells lunt_ota ports] [lunt::xschem::check_ports $netlist lunt_ota $ports]
} -result [list $ports $ports]

test schematic-ports-2 {a copy of the netlist with inp and inn exchanged on the .subckt line fails the same check} -constraints built -body {
    set text [slurp $netlist]
    if {![regsub -line {^(\.subckt lunt_ota) inp inn } $text {\1 inn inp } text]} { error "no .subckt line to change" }
    set copy [spit [file join $tmp swapped lunt_ota.spice] $text]
    list [catch {lunt::xschem::check_ports $copy lunt_ota $ports} message] $message
} -match glob -result {1 {*.subckt lunt_ota has ports 'inn inp outp outn cmc iref vdd vss', not 'inp inn outp outn cmc iref vdd vss'}}

test schematic-ports-3 {a copy of the netlist with vdd and vss exchanged fails the same check} -constraints built -body {
    set text [slurp $netlist]
    if {![regsub -line {^(\.subckt lunt_ota .*) vdd vss$} $text {\1 vss vdd} text]} { error "no .subckt line to change" }
    set copy [spit [file join $tmp swapped2 lunt_ota.spice] $text]
    catch {lunt::xschem::check_ports $copy lunt_ota $ports} message
} -result 1

test schematic-ports-4 {a netlist whose .subckt line is only a comment (xschem without top_is_subckt) fails the check} -constraints built -body {
    set text [slurp $netlist]
    regsub -line -all {^\.(subckt|ends)} $text {**.\1} text
    set copy [spit [file join $tmp commented lunt_ota.spice] $text]
    list [catch {lunt::xschem::check_ports $copy lunt_ota $ports} message] $message
} -match glob -result {1 {*no .subckt line for lunt_ota (only a comment '**.subckt'*}}

test schematic-ports-5 {the symbol's pins, in file order, are the port order} -body {
    lmap {- name} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\S+)} [slurp $symbol]] {set name}
} -result $ports

test schematic-ports-6 {the Makefile's netlist recipe, run as make runs it, gives a real .subckt line in the port order} -constraints built -body {
    # make -n prints the recipe with its variables expanded and runs nothing.
    set recipe [exec make -C $root --no-print-directory -n -B build/netlist/lunt_ota.spice]
    set lines [lsearch -all -inline -regexp [split $recipe \n] {^\s*xschem\s}]
    if {[llength $lines] != 1} { error "the Makefile has [llength $lines] xschem lines for build/netlist/lunt_ota.spice" }
    set line [lindex $lines 0]
    set out [file join $tmp make-netlist]
    file mkdir $out
    if {![regsub {\s-o\s+\S+} $line " -o $out" line]} { error "the recipe has no -o: $line" }
    regsub {\S+\s*$} $line [file join $built xschem lunt_ota.sch] line
    exec sh -c $line 2>@1
    lunt::xschem::check_ports [file join $out lunt_ota.spice] lunt_ota $ports
} -result $ports

# --- the sizes reach the netlist ---

test schematic-sizes-1 {every device of sizes-schematic.json is in the netlist with its model, w, l, ng (MOS), b (rppd) and m} -constraints built -body {
    set instances [lunt::xschem::subckt_instances $netlist lunt_ota]
    set problems {}
    dict for {name device} [dict get $hand cells lunt_ota devices] {
        if {![dict exists $instances X$name]} { lappend problems "$name missing"; continue }
        lassign [dict get $instances X$name] nodes model params
        if {$model ne [dict get $device model]} { lappend problems "$name model $model" }
        set keys {w l m}
        if {[string match sg13_lv_* $model]} { lappend keys ng }
        if {$model eq "rppd"} { lappend keys b }
        foreach key $keys {
            if {![dict exists $params $key]} { lappend problems "$name has no $key"; continue }
            set got [dict get $params $key]
            set want [dict get $device $key]
            if {$key in {w l} ? ![same [um $got] $want] : $got != $want} { lappend problems "$name $key=$got, not $want" }
        }
    }
    set extra [lmap name [dict keys $instances] {if {[dict exists $hand cells lunt_ota devices [string range $name 1 end]]} continue; set name}]
    if {[llength $extra]} { lappend problems "netlist devices not in the sizes: $extra" }
    set problems
} -result {}

test schematic-nets-1 {every device of sizes-schematic.json is connected in the netlist to the nets the sizes file names} -constraints built -body {
    set instances [lunt::xschem::subckt_instances $netlist lunt_ota]
    set problems {}
    dict for {name device} [dict get $hand cells lunt_ota devices] {
        if {![dict exists $instances X$name]} { lappend problems "$name missing"; continue }
        set nodes [lindex [dict get $instances X$name] 0]
        switch [dict get $device model] {
            sg13_lv_nmos - sg13_lv_pmos { set terminals {d g s b} }
            rppd { set terminals {p n}; set nodes [lrange $nodes 0 1] }
            cap_cmim { set terminals {plus minus} }
        }
        set want [lmap terminal $terminals {dict get $device $terminal}]
        if {$nodes ne $want} { lappend problems "$name on $nodes, not $want ($terminals)" }
    }
    set problems
} -result {}

test schematic-nets-2 {the rppd bodies are on vss, the substrate that the ptap ring ties (not a floating sub! node in simulation)} -constraints built -body {
    set instances [lunt::xschem::subckt_instances $netlist lunt_ota]
    list [lindex [dict get $instances XR1] 0 2] [lindex [dict get $instances XR2] 0 2]
} -result {vss vss}

# --- the writer touches nothing but the size values ---

test schematic-untouched-1 {the written schematic, note line and size values taken out, equals the template with the same values taken out} -constraints built -body {
    set written [split [slurp [file join $built xschem lunt_ota.sch]] \n]
    set note [lindex $written 1]
    set expected "* written by lunt schematic from lunt/topology/fd_miller/lunt_ota.sch and [lunt::xschem::shown $sizes_file]; do not edit"
    if {$note ne $expected} { error "line 2 is '$note'" }
    expr {[unsized [join [lreplace $written 1 1] \n]] eq [unsized [slurp $template]]}
} -result 1

test schematic-untouched-2 {the written schematic differs from the template (the sizes were written, not left as placeholders)} -constraints built -body {
    set written [split [slurp [file join $built xschem lunt_ota.sch]] \n]
    expr {[join [lreplace $written 1 1] \n] ne [slurp $template]}
} -result 1

test schematic-note-1 {the written file starts with xschem's version record, then the note naming template and sizes file} -constraints built -body {
    lrange [split [slurp [file join $built xschem lunt_ota.sch]] \n] 0 1
} -result [list [lindex [split [slurp $template] \n] 0] \
    "* written by lunt schematic from lunt/topology/fd_miller/lunt_ota.sch and tests/cases/sizes-schematic.json; do not edit"]

test schematic-note-2 {a template whose version record is one line gets the note inside that record} -body {
    set dir [file join $tmp oneline]
    set text [slurp $template]
    regsub {^v \{([^\n]*)\n[^\}]*\}} $text {v {\1}} text
    spit [file join $dir lunt_ota.sch] $text
    file copy -force $symbol [file join $dir lunt_ota.sym]
    lunt::xschem::schematic $sizes_file [file join $dir out] lunt_ota $dir
    lassign [split [slurp [file join $dir out lunt_ota.sch]] \n] first note last
    list [string match "v \{xschem version=*" $first] [string index $first end] $note $last
} -result [list 1 2 "* written by lunt schematic from [file join $tmp oneline lunt_ota.sch] and tests/cases/sizes-schematic.json; do not edit" "\}"]

test schematic-symbol-1 {the written symbol is the template's symbol, byte for byte} -constraints built -body {
    expr {[slurp [file join $built xschem lunt_ota.sym]] eq [slurp $symbol]}
} -result 1

test schematic-repeat-1 {writing twice gives the same bytes} -constraints built -body {
    lunt::xschem::schematic $sizes_file [file join $tmp again] lunt_ota
    expr {[slurp [file join $tmp again lunt_ota.sch]] eq [slurp [file join $built xschem lunt_ota.sch]]}
} -result 1

# --- refusals ---

test schematic-refuse-1 {a device of the template without a size is an error naming the device and the template} -body {
    set sizes $hand
    dict unset sizes cells lunt_ota devices M10
    set file [spit [file join $tmp no-size sizes.json] [sizes_json $sizes]]
    list [catch {lunt::xschem::schematic $file [file join $tmp no-size out]} message] $message
} -result {1 {template lunt/topology/fd_miller/lunt_ota.sch: device M10 of lunt_ota has no size in /*}} -match glob

test schematic-refuse-2 {a size without a device in the template is an error naming the device and the sizes file} -body {
    set sizes $hand
    dict set sizes cells lunt_ota devices M11 [dict get $hand cells lunt_ota devices M10]
    set file [spit [file join $tmp no-device sizes.json] [sizes_json $sizes]]
    list [catch {lunt::xschem::schematic $file [file join $tmp no-device out]} message] $message
} -match glob -result "1 {sizes file [file join $tmp no-device sizes.json]: device M11 of lunt_ota is not in template lunt/topology/fd_miller/lunt_ota.sch}"

test schematic-refuse-3 {a missing sizes file is an error naming it} -body {
    list [catch {lunt::xschem::schematic [file join $tmp nowhere.json] [file join $tmp missing out]} message] $message
} -result [list 1 "sizes file [file join $tmp nowhere.json] does not exist"]

test schematic-refuse-4 {a sizes file cut off in the middle is an error naming the file and the line} -body {
    list [catch {lunt::xschem::schematic [file join $cases schematic-garbled.json] [file join $tmp garbled out]} message] $message
} -result {1 {sizes file tests/cases/schematic-garbled.json is not valid JSON, line 8: the file ends where a key in quotes should be}}

test schematic-refuse-5 {a sizes file that gives a device twice is an error naming the key and the line} -body {
    list [catch {lunt::xschem::schematic [file join $cases schematic-duplicate-key.json] [file join $tmp duplicate out]} message] $message
} -result {1 {sizes file tests/cases/schematic-duplicate-key.json is not valid JSON, line 7: the key "M1" is given twice}}

test schematic-refuse-6 {a sizes file with text after its value is an error} -body {
    list [catch {lunt::xschem::schematic [file join $cases schematic-trailing.json] [file join $tmp trailing out]} message] $message
} -result {1 {sizes file tests/cases/schematic-trailing.json is not valid JSON, line 3: text follows the end of the JSON value}}

test schematic-refuse-7 {a missing template is an error naming it} -body {
    set dir [file join $tmp empty-topology]
    file mkdir $dir
    list [catch {lunt::xschem::schematic $sizes_file [file join $tmp no-template out] lunt_ota $dir} message] $message
} -result [list 1 "template [file join $tmp empty-topology lunt_ota.sch] of cell lunt_ota does not exist"]

test schematic-refuse-8 {a size that is no number is an error naming the device} -body {
    set sizes $hand
    dict set sizes cells lunt_ota devices M6 w wide
    set file [spit [file join $tmp bad-size sizes.json] [sizes_json $sizes]]
    list [catch {lunt::xschem::schematic $file [file join $tmp bad-size out]} message] $message
} -match glob -result {1 {device M6 of lunt_ota in * and lunt/topology/fd_miller/lunt_ota.sch: w is not a number: 'wide'}}

test schematic-refuse-9 {a size whose model is not the template's is an error naming the device} -body {
    set sizes $hand
    dict set sizes cells lunt_ota devices M1 model sg13_lv_pmos
    set file [spit [file join $tmp bad-model sizes.json] [sizes_json $sizes]]
    list [catch {lunt::xschem::schematic $file [file join $tmp bad-model out]} message] $message
} -match glob -result {1 {device M1 of lunt_ota in *: the sizes give model 'sg13_lv_pmos', the template draws sg13_lv_nmos (sg13g2_pr/sg13_lv_nmos.sym)}}

# --- bin/lunt ---

test schematic-cli-1 {bin/lunt with no argument (exit 1) and bin/lunt help (exit 0) print the usage with the schematic command} -body {
    lassign [lunt] status1 out1
    lassign [lunt help] status2 out2
    list $status1 [string match "*lunt schematic SIZES.json OUTDIR*" $out1] [expr {$out1 eq $out2}] $status2
} -result {1 1 1 0}

test schematic-cli-2 {bin/lunt schematic writes the schematic and the symbol} -body {
    set out [file join $tmp cli-out]
    lassign [lunt schematic $sizes_file $out] status output
    list $status [lsort [glob -tails -directory $out *]]
} -result {0 {lunt_cmfb.sch lunt_cmfb.sym lunt_ota.sch lunt_ota.sym}}

test schematic-cli-3 {bin/lunt schematic refuses a device without a size: exit 1, the device and the file named, nothing written} -body {
    set sizes $hand
    dict unset sizes cells lunt_ota devices C2
    set file [spit [file join $tmp cli-no-size sizes.json] [sizes_json $sizes]]
    set out [file join $tmp cli-no-size out]
    lassign [lunt schematic $file $out] status output
    list $status $output [file exists $out]
} -result {1 {lunt schematic: template lunt/topology/fd_miller/lunt_ota.sch: device C2 of lunt_ota has no size in /*} 0} -match glob

test schematic-cli-4 {bin/lunt schematic refuses a missing and a garbled sizes file with exit 1} -body {
    lassign [lunt schematic [file join $tmp nowhere.json] [file join $tmp cli-missing]] status1 output1
    lassign [lunt schematic [file join $cases schematic-garbled.json] [file join $tmp cli-garbled]] status2 output2
    list $status1 [string match "*nowhere.json does not exist" $output1] $status2 [string match "*schematic-garbled.json is not valid JSON*" $output2]
} -result {1 1 1 1}

test schematic-cli-5 {bin/lunt schematic refuses a cell named without a template: exit 1, the template named} -body {
    set sizes $hand
    dict set sizes cells lunt_nosuch devices [dict get $hand cells lunt_ota devices]
    set file [spit [file join $tmp cli-no-template sizes.json] [sizes_json $sizes]]
    lunt schematic $file [file join $tmp cli-no-template out] lunt_nosuch
} -result {1 {lunt schematic: template lunt/topology/fd_miller/lunt_nosuch.sch of cell lunt_nosuch does not exist}}

test schematic-cli-6 {a failed run leaves the files of an earlier run as they were, and no temporary file} -body {
    set out [file join $tmp cli-keep]
    lunt schematic $sizes_file $out
    set before [slurp [file join $out lunt_ota.sch]]
    lassign [lunt schematic [file join $cases schematic-garbled.json] $out] status
    list $status [expr {[slurp [file join $out lunt_ota.sch]] eq $before}] [lsort [lmap name [concat [glob -nocomplain -tails -directory $out *] [glob -nocomplain -tails -directory $out -types hidden *]] {
        if {$name in {. ..}} continue; set name
    }]]
} -result {1 1 {lunt_cmfb.sch lunt_cmfb.sym lunt_ota.sch lunt_ota.sym}}

# --- lunt_cmfb: the output common-mode sense and error amplifier ---

set template_cmfb [file join $root lunt topology fd_miller lunt_cmfb.sch]
set symbol_cmfb [file join $root lunt topology fd_miller lunt_cmfb.sym]
set ports_cmfb {outp outn vcm cmc iref vdd vss}
set netlist_cmfb ""
set setup_cmfb [catch {
    lunt::xschem::schematic $sizes_file [file join $built xschem] lunt_cmfb
    set netlist_cmfb [lunt::xschem::netlist [file join $built xschem lunt_cmfb.sch] [file join $built netlist]]
} setup_cmfb_error]
if {$setup_cmfb} { puts "lunt_cmfb setup failed: $setup_cmfb_error" }
testConstraint builtcmfb [expr {!$setup_cmfb}]

# The differences between the devices of CELL in the sizes dict SIZES and the instances of NETLIST: model, w, l, ng
# (MOS), b (rppd), m, and devices on one side only. An empty list when they agree.
proc size_problems {sizes cell netlist} {
    set instances [lunt::xschem::subckt_instances $netlist $cell]
    set problems {}
    dict for {name device} [dict get $sizes cells $cell devices] {
        if {![dict exists $instances X$name]} { lappend problems "$name missing"; continue }
        lassign [dict get $instances X$name] nodes model params
        if {$model ne [dict get $device model]} { lappend problems "$name model $model" }
        set keys {w l m}
        if {[string match sg13_lv_* $model]} { lappend keys ng }
        if {$model eq "rppd"} { lappend keys b }
        foreach key $keys {
            if {![dict exists $params $key]} { lappend problems "$name has no $key"; continue }
            set got [dict get $params $key]
            set want [dict get $device $key]
            if {$key in {w l} ? ![same [um $got] $want] : $got != $want} { lappend problems "$name $key=$got, not $want" }
        }
    }
    set extra [lmap name [dict keys $instances] {if {[dict exists $sizes cells $cell devices [string range $name 1 end]]} continue; set name}]
    if {[llength $extra]} { lappend problems "netlist devices not in the sizes: $extra" }
    return $problems
}

# The devices of CELL in the sizes dict SIZES whose netlisted nodes are not the nets the sizes name. Empty when all agree.
proc net_problems {sizes cell netlist} {
    set instances [lunt::xschem::subckt_instances $netlist $cell]
    set problems {}
    dict for {name device} [dict get $sizes cells $cell devices] {
        if {![dict exists $instances X$name]} { lappend problems "$name missing"; continue }
        set nodes [lindex [dict get $instances X$name] 0]
        switch [dict get $device model] {
            sg13_lv_nmos - sg13_lv_pmos { set terminals {d g s b} }
            rppd { set terminals {p n}; set nodes [lrange $nodes 0 1] }
            cap_cmim { set terminals {plus minus} }
            default { lappend problems "$name has the model [dict get $device model], which no check here knows"; continue }
        }
        set want [lmap terminal $terminals {dict get $device $terminal}]
        if {$nodes ne $want} { lappend problems "$name on $nodes, not $want ($terminals)" }
    }
    return $problems
}

test schematic-cmfb-ports-1 {the netlisted .subckt line of lunt_cmfb holds exactly outp outn vcm cmc iref vdd vss, the ports of sizes-schematic.json} -constraints builtcmfb -body {
    list [dict get $hand cells lunt_cmfb ports] [lunt::xschem::check_ports $netlist_cmfb lunt_cmfb $ports_cmfb]
} -result [list $ports_cmfb $ports_cmfb]

test schematic-cmfb-ports-2 {a copy of the netlist with outp and outn exchanged on the .subckt line fails the same check} -constraints builtcmfb -body {
    set text [slurp $netlist_cmfb]
    if {![regsub -line {^(\.subckt lunt_cmfb) outp outn } $text {\1 outn outp } text]} { error "no .subckt line to change" }
    set copy [spit [file join $tmp cmfb-swapped lunt_cmfb.spice] $text]
    list [catch {lunt::xschem::check_ports $copy lunt_cmfb $ports_cmfb} message] $message
} -match glob -result {1 {*.subckt lunt_cmfb has ports 'outn outp vcm cmc iref vdd vss', not 'outp outn vcm cmc iref vdd vss'}}

test schematic-cmfb-ports-3 {a copy of the netlist with vcm and cmc exchanged on the .subckt line fails the same check} -constraints builtcmfb -body {
    set text [slurp $netlist_cmfb]
    if {![regsub -line {^(\.subckt lunt_cmfb outp outn) vcm cmc } $text {\1 cmc vcm } text]} { error "no .subckt line to change" }
    set copy [spit [file join $tmp cmfb-swapped2 lunt_cmfb.spice] $text]
    list [catch {lunt::xschem::check_ports $copy lunt_cmfb $ports_cmfb} message] $message
} -match glob -result {1 {*.subckt lunt_cmfb has ports 'outp outn cmc vcm iref vdd vss', not 'outp outn vcm cmc iref vdd vss'}}

test schematic-cmfb-ports-4 {a copy of the netlist whose .subckt line is only a comment (xschem without top_is_subckt) fails the check} -constraints builtcmfb -body {
    set text [slurp $netlist_cmfb]
    regsub -line -all {^\.(subckt|ends)} $text {**.\1} text
    set copy [spit [file join $tmp cmfb-commented lunt_cmfb.spice] $text]
    list [catch {lunt::xschem::check_ports $copy lunt_cmfb $ports_cmfb} message] $message
} -match glob -result {1 {*no .subckt line for lunt_cmfb (only a comment '**.subckt'*}}

test schematic-cmfb-ports-5 {the lunt_cmfb symbol's pins, in file order, are the port order} -body {
    lmap {- name} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\S+)} [slurp $symbol_cmfb]] {set name}
} -result $ports_cmfb

test schematic-cmfb-ports-6 {the Makefile's netlist recipe, run as make runs it for lunt_cmfb, gives a real .subckt line in the port order} -constraints builtcmfb -body {
    # make -n prints the recipe with its variables expanded and runs nothing.
    set recipe [exec make -C $root --no-print-directory -n -B build/netlist/lunt_cmfb.spice]
    set lines [lsearch -all -inline -regexp [split $recipe \n] {^\s*xschem\s}]
    if {[llength $lines] != 1} { error "the Makefile has [llength $lines] xschem lines for build/netlist/lunt_cmfb.spice" }
    set line [lindex $lines 0]
    set out [file join $tmp make-netlist-cmfb]
    file mkdir $out
    if {![regsub {\s-o\s+\S+} $line " -o $out" line]} { error "the recipe has no -o: $line" }
    regsub {\S+\s*$} $line [file join $built xschem lunt_cmfb.sch] line
    exec sh -c $line 2>@1
    lunt::xschem::check_ports [file join $out lunt_cmfb.spice] lunt_cmfb $ports_cmfb
} -result $ports_cmfb

test schematic-cmfb-sizes-1 {every device of lunt_cmfb in sizes-schematic.json is in the netlist with its model, w, l, ng and m} -constraints builtcmfb -body {
    size_problems $hand lunt_cmfb $netlist_cmfb
} -result {}

test schematic-cmfb-sizes-2 {a sizes dict with M4's w 1 um above the netlisted one is reported against the same netlist} -constraints builtcmfb -body {
    set sizes $hand
    dict set sizes cells lunt_cmfb devices M4 w [expr {[dict get $hand cells lunt_cmfb devices M4 w] + 1.0}]
    size_problems $sizes lunt_cmfb $netlist_cmfb
} -match glob -result {{M4 w=*u, not *}}

test schematic-cmfb-nets-1 {every device of lunt_cmfb in sizes-schematic.json is connected in the netlist to the nets the sizes file names} -constraints builtcmfb -body {
    net_problems $hand lunt_cmfb $netlist_cmfb
} -result {}

test schematic-cmfb-nets-2 {a copy of the netlist with the gates of M2 (avg) and M3 (vcm) exchanged is reported for both devices} -constraints builtcmfb -body {
    set text [slurp $netlist_cmfb]
    if {![regsub -line {^(XM2 cmc) avg } $text {\1 vcm } text] || ![regsub -line {^(XM3 nd) vcm } $text {\1 avg } text]} {
        error "no XM2 or XM3 line to change"
    }
    set copy [spit [file join $tmp cmfb-gates lunt_cmfb.spice] $text]
    net_problems $hand lunt_cmfb $copy
} -result {{M2 on cmc vcm tail vss, not cmc avg tail vss (d g s b)} {M3 on nd avg tail vss, not nd vcm tail vss (d g s b)}}

test schematic-cmfb-nets-3 {iref reaches the gate of the tail M1 only (lunt_cmfb has no diode on it); NMOS bodies are on vss, PMOS bodies on vdd} -constraints builtcmfb -body {
    set instances [lunt::xschem::subckt_instances $netlist_cmfb lunt_cmfb]
    set on_iref {}
    set bodies {}
    dict for {name instance} $instances {
        lassign $instance nodes model
        foreach terminal {d g s b} node $nodes {
            if {$node eq "iref"} { lappend on_iref $name.$terminal }
        }
        if {[string match sg13_lv_* $model]} { lappend bodies $model [lindex $nodes 3] }
    }
    list $on_iref [lsort -unique [lmap {model body} $bodies {list $model $body}]]
} -result {XM1.g {{sg13_lv_nmos vss} {sg13_lv_pmos vdd}}}

test schematic-cmfb-untouched-1 {the written lunt_cmfb, note line and size values taken out, equals its template with the same values taken out} -constraints builtcmfb -body {
    set written [split [slurp [file join $built xschem lunt_cmfb.sch]] \n]
    set note [lindex $written 1]
    set expected "* written by lunt schematic from lunt/topology/fd_miller/lunt_cmfb.sch and [lunt::xschem::shown $sizes_file]; do not edit"
    if {$note ne $expected} { error "line 2 is '$note'" }
    expr {[unsized [join [lreplace $written 1 1] \n]] eq [unsized [slurp $template_cmfb]]}
} -result 1

test schematic-cmfb-untouched-2 {the written lunt_cmfb differs from its template (the sizes were written, not left as placeholders)} -constraints builtcmfb -body {
    set written [split [slurp [file join $built xschem lunt_cmfb.sch]] \n]
    expr {[join [lreplace $written 1 1] \n] ne [slurp $template_cmfb]}
} -result 1

test schematic-cmfb-untouched-3 {a copy of the written lunt_cmfb with one net label moved by 10 fails the comparison with its template} -constraints builtcmfb -body {
    set written [split [slurp [file join $built xschem lunt_cmfb.sch]] \n]
    set text [join [lreplace $written 1 1] \n]
    if {![regsub -line {^(C \{devices/lab_pin.sym\} 620) -130 } $text {\1 -140 } text]} { error "no label to move" }
    expr {[unsized $text] eq [unsized [slurp $template_cmfb]]}
} -result 0

test schematic-cmfb-note-1 {the written lunt_cmfb starts with xschem's version record, then the note naming template and sizes file} -constraints builtcmfb -body {
    lrange [split [slurp [file join $built xschem lunt_cmfb.sch]] \n] 0 1
} -result [list [lindex [split [slurp $template_cmfb] \n] 0] \
    "* written by lunt schematic from lunt/topology/fd_miller/lunt_cmfb.sch and tests/cases/sizes-schematic.json; do not edit"]

test schematic-cmfb-symbol-1 {the written lunt_cmfb symbol is the template's symbol, byte for byte} -constraints builtcmfb -body {
    expr {[slurp [file join $built xschem lunt_cmfb.sym]] eq [slurp $symbol_cmfb]}
} -result 1

test schematic-cmfb-repeat-1 {writing lunt_cmfb twice gives the same bytes} -constraints builtcmfb -body {
    lunt::xschem::schematic $sizes_file [file join $tmp cmfb-again] lunt_cmfb
    expr {[slurp [file join $tmp cmfb-again lunt_cmfb.sch]] eq [slurp [file join $built xschem lunt_cmfb.sch]]}
} -result 1

test schematic-cmfb-refuse-1 {a lunt_cmfb device of the template without a size is an error naming the device and the template} -body {
    set sizes $hand
    dict unset sizes cells lunt_cmfb devices M5
    set file [spit [file join $tmp cmfb-no-size sizes.json] [sizes_json $sizes]]
    list [catch {lunt::xschem::schematic $file [file join $tmp cmfb-no-size out] lunt_cmfb} message] $message
} -result {1 {template lunt/topology/fd_miller/lunt_cmfb.sch: device M5 of lunt_cmfb has no size in /*}} -match glob

test schematic-cmfb-cli-1 {bin/lunt schematic with the cell lunt_cmfb named writes its schematic and symbol only} -body {
    set out [file join $tmp cmfb-cli-out]
    lassign [lunt schematic $sizes_file $out lunt_cmfb] status output
    list $status [lsort [glob -tails -directory $out *]]
} -result {0 {lunt_cmfb.sch lunt_cmfb.sym}}

# --- sizes: finite, above 0, whole counts ---

# A copy of sizes-schematic.json as a sizes file whose size ATTRIBUTE of DEVICE is the JSON text RAW.
proc raw_size_file {name cell device attribute raw} {
    global hand tmp
    set sizes $hand
    dict set sizes cells $cell devices $device $attribute @RAW@
    spit [file join $tmp $name sizes.json] [string map [list {"@RAW@"} $raw] [sizes_json $sizes]]
}

# The value of ATTRIBUTE on DEVICE in a written schematic.
proc written_size {schematic device attribute} {
    set devices [lunt::xschem::template_devices [slurp $schematic] $schematic]
    lassign [dict get $devices $device] symbol pstart attrs
    lmap a $attrs {if {[lindex $a 0] eq $attribute} {lindex $a 1} else continue}
}

# Refusals: the size as JSON text and the reason after "ATTRIBUTE".
foreach {id device attribute raw reason} {
    1  M6 w 1e999     {w is not finite: '1e999'}
    2  M6 w {"NaN"}   {w is not a number: 'NaN'}
    3  M6 l {"Inf"}   {l is not a number: 'Inf'}
    4  M6 w -1        {w = '-1' is not a length above 0 (um)}
    5  M6 w 0         {w = '0' is not a length above 0 (um)}
    6  M6 l 1e-999    {l = '1e-999' is not a length above 0 (um)}
    7  M6 ng 1.5      {ng = '1.5' is not a whole number}
    8  M6 ng 0        {ng = '0' is below 1}
    9  M6 m 0         {m = '0' is below 1}
    10 R1 b -1        {b = '-1' is below 0}
    11 R1 b 0.5       {b = '0.5' is not a whole number}
    12 M6 w {""}      {w is missing}
} {
    test schematic-value-refuse-$id "lunt_ota $device $attribute = $raw in the sizes file is refused, the device and the attribute named" -body {
        set file [raw_size_file value-refuse-$id lunt_ota $device $attribute $raw]
        list [catch {lunt::xschem::schematic $file [file join $tmp value-refuse-$id out] lunt_ota} message] $message \
            [file exists [file join $tmp value-refuse-$id out]]
    } -result [list 1 "device $device of lunt_ota in [file join $tmp value-refuse-$id sizes.json] and lunt/topology/fd_miller/lunt_ota.sch: $reason" 0]
}

# Values just inside the limits: the size as JSON text and as the schematic gives it.
foreach {id device attribute raw written} {
    1 M6 w 1e-3 0.001u
    2 M6 ng 1   1
    3 M6 m 1    1
    4 R1 b 0    0
    5 M6 l 1e300 1e+300u
} {
    test schematic-value-accept-$id "lunt_ota $device $attribute = $raw is written as $attribute=$written" -body {
        set file [raw_size_file value-accept-$id lunt_ota $device $attribute $raw]
        set out [file join $tmp value-accept-$id out]
        lunt::xschem::schematic $file $out lunt_ota
        written_size [file join $out lunt_ota.sch] $device $attribute
    } -result $written
}

test schematic-value-json-nan {a bare NaN as a size is not JSON and is refused with the line named} -body {
    set file [raw_size_file value-bare-nan lunt_ota M6 w NaN]
    list [catch {lunt::xschem::schematic $file [file join $tmp value-bare-nan out] lunt_ota} message] $message
} -match glob -result "1 {sizes file [file join $tmp value-bare-nan sizes.json] is not valid JSON, line *: a value was expected, not 'N'}"

# --- refusals that name the file, never a Tcl error ---

test schematic-file-1 {a sizes file that is a directory is refused as such} -body {
    set dir [file join $tmp file-1 sizes.json]
    file mkdir $dir
    list [catch {lunt::xschem::schematic $dir [file join $tmp file-1 out]} message options] $message [dict get $options -errorcode]
} -result [list 1 "sizes file [file join $tmp file-1 sizes.json] is a directory, not a file" {LUNT XSCHEM}]

test schematic-file-2 {a sizes file that cannot be read (a link to /proc/self/mem, whose offset 0 gives any reader, root too, an I/O error) is refused with the reason} -body {
    set file [file join $tmp file-2 sizes.json]
    file mkdir [file dirname $file]
    file link -symbolic $file /proc/self/mem
    list [catch {lunt::xschem::schematic $file [file join $tmp file-2 out]} message options] $message [dict get $options -errorcode]
} -result [list 1 "sizes file [file join $tmp file-2 sizes.json] cannot be read: I/O error" {LUNT XSCHEM}]

test schematic-file-3 {a template that is a directory is refused as such} -body {
    set dir [file join $tmp file-3]
    file mkdir [file join $dir lunt_ota.sch]
    file copy $symbol [file join $dir lunt_ota.sym]
    list [catch {lunt::xschem::schematic $sizes_file [file join $dir out] lunt_ota $dir} message options] $message [dict get $options -errorcode]
} -result [list 1 "template [file join $tmp file-3 lunt_ota.sch] of cell lunt_ota is a directory, not a file" {LUNT XSCHEM}]

test schematic-file-4 {a template that cannot be read (a link to /proc/self/mem) is refused with the reason} -body {
    set dir [file join $tmp file-4]
    file mkdir $dir
    file link -symbolic [file join $dir lunt_ota.sch] /proc/self/mem
    file copy $symbol [file join $dir lunt_ota.sym]
    list [catch {lunt::xschem::schematic $sizes_file [file join $dir out] lunt_ota $dir} message options] $message [dict get $options -errorcode]
} -result [list 1 "template [file join $tmp file-4 lunt_ota.sch] cannot be read: I/O error" {LUNT XSCHEM}]

test schematic-file-5 {a symbol that is a directory is refused as such} -body {
    set dir [file join $tmp file-5]
    file mkdir [file join $dir lunt_ota.sym]
    file copy $template [file join $dir lunt_ota.sch]
    list [catch {lunt::xschem::schematic $sizes_file [file join $dir out] lunt_ota $dir} message options] $message [dict get $options -errorcode]
} -result [list 1 "symbol [file join $tmp file-5 lunt_ota.sym] of cell lunt_ota is a directory, not a file" {LUNT XSCHEM}]

test schematic-file-6 {an OUTDIR that is a file is refused as such and left as it was} -body {
    set out [spit [file join $tmp file-6 out] "a file\n"]
    list [catch {lunt::xschem::schematic $sizes_file $out} message options] $message [dict get $options -errorcode] [slurp $out]
} -result [list 1 "[file join $tmp file-6 out]: is not a directory, so no file was written" {LUNT XSCHEM} "a file\n"]

test schematic-file-7 {a sizes file nested 3000 deep is refused at 100 levels, before Tcl's recursion limit} -body {
    set file [spit [file join $tmp file-7 sizes.json] "\{\"cells\": [string repeat \[ 3000][string repeat \] 3000]\}\n"]
    list [catch {lunt::xschem::schematic $file [file join $tmp file-7 out]} message options] $message [dict get $options -errorcode]
} -result [list 1 "sizes file [file join $tmp file-7 sizes.json] is not valid JSON, line 1: the values are nested more than 100 deep" {LUNT XSCHEM}]

test schematic-file-8 {a cell name with a path in it is refused before anything is read or written} -body {
    list [catch {lunt::xschem::schematic $sizes_file [file join $tmp file-8 out] ../lunt_ota} message] $message [file exists [file join $tmp file-8]]
} -result {1 {cell name '../lunt_ota' is not a plain file name} 0}

test schematic-file-cli-1 {bin/lunt schematic with a sizes file that is a directory, one that cannot be read and an OUTDIR that is a file: one plain line each, exit 1} -body {
    set dir [file join $tmp file-cli sizes.json]
    file mkdir $dir
    set unreadable [file join $tmp file-cli unreadable.json]
    file link -symbolic $unreadable /proc/self/mem
    set out [spit [file join $tmp file-cli out] "a file\n"]
    list [lunt schematic $dir [file join $tmp file-cli out1]] [lunt schematic $unreadable [file join $tmp file-cli out2]] \
        [lunt schematic $sizes_file $out]
} -result [list \
    [list 1 "lunt schematic: sizes file [file join $tmp file-cli sizes.json] is a directory, not a file"] \
    [list 1 "lunt schematic: sizes file [file join $tmp file-cli unreadable.json] cannot be read: I/O error"] \
    [list 1 "lunt schematic: [file join $tmp file-cli out]: is not a directory, so no file was written"]]

# --- all or nothing ---

# Every entry of DIR, hidden ones too: name => bytes, or => {directory ENTRIES} for a folder.
proc snapshot {dir} {
    set entries {}
    foreach path [lsort [glob -nocomplain -directory $dir * .*]] {
        set name [file tail $path]
        if {$name in {. ..}} continue
        if {[file isdirectory $path]} {
            lappend entries $name [list directory [snapshot $path]]
        } else {
            lappend entries $name [slurp $path]
        }
    }
    return $entries
}

# NAME/out holding the files of an earlier run, with other bytes than a run with sizes-schematic.json writes, less SKIP.
proc earlier_run {name {skip {}}} {
    global tmp
    set out [file join $tmp $name out]
    foreach file {lunt_ota.sch lunt_ota.sym lunt_cmfb.sch lunt_cmfb.sym other.txt} {
        if {$file ni $skip} { spit [file join $out $file] "earlier $file\n" }
    }
    return $out
}

# Root writes a file of mode 0444 and into a folder of mode 0555. As root the file or folder that must not change is
# made immutable with chattr +i instead, which stops root too. A chattr that fails fails the test.
set root_user [expr {[exec id -u] == 0}]
set read_only_how [expr {$root_user ? "immutable by chattr +i, as the test runs as root" : "mode 0444 or 0555"}]
proc make_read_only {path} {
    global root_user
    if {$root_user} {
        exec chattr +i $path
    } else {
        file attributes $path -permissions [expr {[file isdirectory $path] ? 0555 : 0444}]
    }
}
proc undo_read_only {path} {
    global root_user
    if {$root_user} { catch {exec chattr -i $path} }
    catch {file attributes $path -permissions 0755}
}

test schematic-allornone-1 "a lunt_cmfb.sch in OUTDIR that cannot be replaced ($read_only_how): exit 1, the file and the reason named, OUTDIR and its parent as they were" -body {
    set out [earlier_run allornone-1]
    make_read_only [file join $out lunt_cmfb.sch]
    set before [snapshot [file dirname $out]]
    lassign [lunt schematic $sizes_file $out] status output
    list $status $output [expr {[snapshot [file dirname $out]] eq $before}]
} -cleanup {
    undo_read_only [file join $tmp allornone-1 out lunt_cmfb.sch]
} -result [list 1 "lunt schematic: [file join $tmp allornone-1 out lunt_cmfb.sch]: is read-only, so no file was written" 1]

test schematic-allornone-2 {a directory named lunt_cmfb.sch in OUTDIR: exit 1, the file and the reason named, OUTDIR and its parent as they were} -body {
    set out [earlier_run allornone-2 lunt_cmfb.sch]
    spit [file join $out lunt_cmfb.sch inside.txt] "inside\n"
    set before [snapshot [file dirname $out]]
    lassign [lunt schematic $sizes_file $out] status output
    list $status $output [expr {[snapshot [file dirname $out]] eq $before}]
} -result [list 1 "lunt schematic: [file join $tmp allornone-2 out lunt_cmfb.sch]: is a directory, not a file, so no file was written" 1]

test schematic-allornone-3 "an OUTDIR that cannot be written ($read_only_how): exit 1, the folder and the reason named, OUTDIR and its parent as they were" -body {
    set out [earlier_run allornone-3]
    make_read_only $out
    set before [snapshot [file dirname $out]]
    lassign [lunt schematic $sizes_file $out] status output
    list $status $output [expr {[snapshot [file dirname $out]] eq $before}]
} -cleanup {
    undo_read_only [file join $tmp allornone-3 out]
} -result [list 1 "lunt schematic: [file join $tmp allornone-3 out]: the directory is read-only, so no file was written" 1]

test schematic-allornone-4 {a run over an earlier one replaces its four files with a fresh run's bytes, keeps other files and leaves no temporary folder} -body {
    set out [earlier_run allornone-4]
    lassign [lunt schematic $sizes_file $out] status
    set fresh [file join $tmp allornone-4-fresh]
    lunt::xschem::schematic $sizes_file $fresh
    set problems {}
    foreach file {lunt_ota.sch lunt_ota.sym lunt_cmfb.sch lunt_cmfb.sym} {
        if {[slurp [file join $out $file]] ne [slurp [file join $fresh $file]]} { lappend problems $file }
    }
    list $status $problems [slurp [file join $out other.txt]] [dict keys [snapshot [file dirname $out]]]
} -result [list 0 {} "earlier other.txt\n" out]

# A copy of bin/lunt and lunt/ in DIR whose lunt/xschem.tcl has the deliberate test bug BUG (a comment) put in front
# of the line LINE, which must occur once. Returns the copy's bin/lunt.
proc planted_copy {dir bug code line} {
    global root
    file mkdir [file join $dir bin]
    file copy [file join $root bin lunt] [file join $dir bin lunt]
    file copy [file join $root lunt] [file join $dir lunt]
    set file [file join $dir lunt xschem.tcl]
    set text [slurp $file]
    set at [string first $line $text]
    if {$at < 0 || [string first $line $text [expr {$at + 1}]] >= 0} { error "the line to plant a bug at does not occur once: $line" }
    set indent [lindex [regexp -inline {^ *} $line] 0]
    spit $file "# Deliberate test bug, planted by tests/schematic.test in this copy: $bug\n[string range $text 0 [expr {$at - 1}]]$indent$code\n[string range $text $at end]"
    return [file join $dir bin lunt]
}

set move_line {                file rename [file join $temporary new $name] $target}
set put_back_line {            if {$kept} { file rename $aside $target }}

test schematic-allornone-5 {a move that fails after two files were moved in (a planted bug in a copy) puts the earlier files back: exit 1, OUTDIR and its parent as they were} -body {
    set bin [planted_copy [file join $tmp planted-5] "the move of lunt_cmfb.sch into OUTDIR fails" \
        {if {[file tail $target] eq "lunt_cmfb.sch"} { error "deliberate test bug" }} $move_line]
    # lunt_ota.sym has no earlier file: the put-back must remove the new one.
    set out [earlier_run allornone-5 lunt_ota.sym]
    set before [snapshot [file dirname $out]]
    lassign [lunt_at $bin schematic $sizes_file $out] status output
    list $status $output [expr {[snapshot [file dirname $out]] eq $before}]
} -result [list 1 "lunt schematic: [file join $tmp allornone-5 out lunt_cmfb.sch]: cannot be moved into place (deliberate test bug), so [file join $tmp allornone-5 out] is left as it was" 1]

test schematic-allornone-6 {the same failed move into an OUTDIR that did not exist removes the folders the call made} -body {
    set bin [planted_copy [file join $tmp planted-6] "the move of lunt_cmfb.sch into OUTDIR fails" \
        {if {[file tail $target] eq "lunt_cmfb.sch"} { error "deliberate test bug" }} $move_line]
    file mkdir [file join $tmp allornone-6]
    lassign [lunt_at $bin schematic $sizes_file [file join $tmp allornone-6 new deeper out]] status output
    list $status [snapshot [file join $tmp allornone-6]]
} -result {1 {}}

test schematic-allornone-7 {a failed move whose put-back fails too (planted bugs in a copy) keeps the earlier file in the temporary folder and names it} -body {
    set dir [file join $tmp planted-7]
    set bin [planted_copy $dir "the move of lunt_cmfb.sch into OUTDIR fails" \
        {if {[file tail $target] eq "lunt_cmfb.sch"} { error "deliberate test bug" }} $move_line]
    set file [file join $dir lunt xschem.tcl]
    set text [slurp $file]
    set at [string first $put_back_line $text]
    if {$at < 0} { error "no put-back line to plant a bug at" }
    set bug {            if {$kept && [file tail $target] eq "lunt_ota.sch"} { error "deliberate test bug, put-back" }}
    spit $file "# Deliberate test bug, also: lunt_ota.sch cannot be put back.\n[string range $text 0 [expr {$at - 1}]]$bug\n[string range $text $at end]"
    set out [earlier_run allornone-7]
    lassign [lunt_at $bin schematic $sizes_file $out] status output
    set kept [glob -nocomplain -directory [file join $tmp allornone-7] .out.lunt-schematic.*]
    list $status [string match "*: cannot be moved into place (deliberate test bug), and [file join $out lunt_ota.sch] cannot be put back (deliberate test bug, put-back). The earlier files are kept in [file join $tmp allornone-7 .out.lunt-schematic.*.0 old]" $output] \
        [llength $kept] [slurp [file join [lindex $kept 0] old lunt_ota.sch]]
} -result [list 1 1 1 "earlier lunt_ota.sch\n"]

file delete -force $tmp
cleanupTests
