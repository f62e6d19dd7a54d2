# tests/ladder.test: lunt_ladder's schematic, its vector segments and the netlist against the sizes (review finding O2)
package require tcltest 2
namespace import ::tcltest::*
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt xschem.tcl]

set sizes_file [file join $root tests cases sizes-ladder.json]
set topodir [file join $root lunt topology fd_miller]
set template [file join $topodir lunt_ladder.sch]
set symbol [file join $topodir lunt_ladder.sym]
set ports {in out sum sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd vss}
set segments {R8 R7 R6 R5 R4 R3 R2 R1 R0 RF}
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-ladder-test-[pid]]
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

# Netlists SCHEMATIC into OUTDIR with the Makefile's recipe, as make runs it (make -n prints it and runs nothing).
proc recipe_netlist {schematic outdir} {
    global root
    set recipe [exec make -C $root --no-print-directory -n -B build/netlist/lunt_ladder.spice]
    set lines [lsearch -all -inline -regexp [split $recipe \n] {^\s*xschem\s}]
    if {[llength $lines] != 1} { error "the Makefile has [llength $lines] xschem lines for build/netlist/lunt_ladder.spice" }
    set line [lindex $lines 0]
    file mkdir $outdir
    if {![regsub {\s-o\s+\S+} $line " -o $outdir" line]} { error "the recipe has no -o: $line" }
    regsub {\S+\s*$} $line $schematic line
    exec sh -c $line 2>@1
    set out [file join $outdir [file rootname [file tail $schematic]].spice]
    if {![file isfile $out] || ![file size $out]} { error "xschem wrote no netlist $out" }
    return $out
}

# The units of each vector segment in a netlist: name => count of XNAME[i].
proc unit_counts {netlist names} {
    set instances [lunt::xschem::subckt_instances $netlist lunt_ladder]
    set counts {}
    foreach name $names {
        lappend counts $name [llength [lsearch -all -regexp [dict keys $instances] "^X$name\\\[\[0-9\]+\\\]\$"]]
    }
    return $counts
}

# A copy of the case's sizes text with EXP replaced by SUB (a regsub on the whole text), as a sizes file.
proc sizes_copy {name exp sub} {
    global sizes_file tmp
    set text [slurp $sizes_file]
    if {![regsub $exp $text $sub text]} { error "sizes_copy $name: nothing matched $exp" }
    spit [file join $tmp $name sizes.json] $text
}

# A copy of the netlist with EXP replaced by SUB on its lines.
proc netlist_copy {name exp sub} {
    global netlist tmp
    set text [slurp $netlist]
    if {![regsub -line -all $exp $text $sub text]} { error "netlist_copy $name: nothing matched $exp" }
    spit [file join $tmp $name lunt_ladder.spice] $text
}

# The written schematic and its netlist, made once.
set hand [lunt::xschem::read_sizes $sizes_file]
set built [file join $tmp built]
set netlist ""
set setup [catch {
    lunt::xschem::schematic $sizes_file [file join $built xschem] lunt_ladder
    set netlist [recipe_netlist [file join $built xschem lunt_ladder.sch] [file join $built netlist]]
} setup_error]
if {$setup} { puts "setup failed: $setup_error" }
testConstraint built [expr {!$setup}]

# --- ports ---

test ladder-ports-1 {the netlisted .subckt line of lunt_ladder holds the ports of sizes-ladder.json in order} -constraints built -body {
    list [dict get $hand cells lunt_ladder ports] [lunt::xschem::check_ports $netlist lunt_ladder $ports]
} -result [list $ports $ports]

test ladder-ports-2 {the lunt_ladder symbol's pins, in file order, are the port order} -body {
    lmap {- name} [regexp -all -inline -line {^B 5 [^\{]*\{name=(\S+)} [slurp $symbol]] {set name}
} -result $ports

# --- the segments: one vector instance each, its length the count ---

test ladder-units-1 {each segment's netlisted unit count is its count in the sizes, and the counts sum to ladder.count} -constraints built -body {
    set want [lmap name $segments {list $name [dict get $hand cells lunt_ladder devices $name count]}]
    set got [unit_counts $netlist $segments]
    set sum 0
    foreach {name count} $got { incr sum $count }
    list [expr {$got eq [join $want]}] $sum [dict get $hand ladder count]
} -result {1 459 459}

test ladder-units-2 {each tap lies ladder.taps[k] units from in, the units counted along the netlisted segments} -constraints built -body {
    set position 0
    set taps {}
    foreach {name count} [unit_counts $netlist [lrange $segments 0 end-1]] {
        incr position $count
        lappend taps $position
    }
    list [lreverse $taps] [dict get $hand ladder taps]
} -result {{229 189 152 119 91 68 50 36 26} {229 189 152 119 91 68 50 36 26}}

test ladder-units-3 {the netlist agrees with sizes-ladder.json: the string, the taps, the segments, the switches and the caps} -constraints built -body {
    lunt::xschem::ladder_problems $hand $netlist
} -result {}

test ladder-units-4 {a copy of the sizes with R7's count 11 fails the comparison with the same netlist} -constraints built -body {
    set file [sizes_copy r7-count {("R7": \{[^\}]*"count": )10,} {\111,}]
    lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $netlist
} -result {{R7 has 10 units, not its count 11} {R7: tap7 lies 10 units past tap8, not its count 11}}

test ladder-units-5 {a copy of the sizes with RF's count 229 (one unit below the netlist) fails the comparison} -constraints built -body {
    set file [sizes_copy rf-count {("RF": \{[^\}]*"count": )230,} {\1229,}]
    lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $netlist
} -result {{RF has 230 units, not its count 229} {RF: out lies 230 units past tap0, not its count 229}}

test ladder-units-6 {a copy of the sizes with ladder.taps[4] one above the netlisted tap fails the comparison} -constraints built -body {
    set file [sizes_copy tap4 {("taps": \[[^\]]*\m)91\M} {\192}]
    lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $netlist
} -result {{tap4 lies 91 units from in, not 92}}

test ladder-units-7 {a netlist with one unit of R7 removed fails: the string breaks and R7 is one unit short} -constraints built -body {
    lunt::xschem::ladder_problems $hand [netlist_copy removed {^XR7\[3\] .*\n} {}]
} -result {{the string breaks at r7[3] after 32 units} {426 units are off the string from in to out: {XR7[2]} {XR7[1]} {XR7[0]} {XR6[13]} {XR6[12]}} {R7 has 9 units, not its count 10}}

test ladder-units-8 {a netlist with one unit of R7 removed and the string joined again fails: R7 is short and the taps after it move} -constraints built -body {
    set copy [netlist_copy joined {^XR7\[3\] .*\n} {}]
    set text [regsub -line {^(XR7\[2\]) r7\[2\] } [slurp $copy] {\1 r7[3] }]
    lunt::xschem::ladder_problems $hand [spit $copy $text]
} -result {{out lies 458 units from in, not ladder.count 459} {tap0 lies 228 units from in, not 229} {tap1 lies 188 units from in, not 189} {tap2 lies 151 units from in, not 152} {tap3 lies 118 units from in, not 119} {tap4 lies 90 units from in, not 91} {tap5 lies 67 units from in, not 68} {tap6 lies 49 units from in, not 50} {tap7 lies 35 units from in, not 36} {R7 has 9 units, not its count 10} {R7: tap7 lies 9 units past tap8, not its count 10}}

test ladder-units-9 {a netlist with R6's first unit on tap8 instead of tap7 fails: the string branches} -constraints built -body {
    lunt::xschem::ladder_problems $hand [netlist_copy branch {^(XR6\[13\]) tap7 } {\1 tap8 }]
} -match glob -result {{the string branches at tap8 (*)} *}

test ladder-units-10 {a unit of another w, and one with its body off vss, are reported} -constraints built -body {
    set copy [netlist_copy unit {^(XR5\[4\] \S+ \S+) vss rppd w=4u } {\1 sub! rppd w=4.5u }]
    lunt::xschem::ladder_problems $hand $copy
} -result {{XR5[4] has its body on sub!, not vss} {XR5[4] w=4.5u, not the unit's 4.0u}}

test ladder-units-11 {a missing netlist fails with its path named} -body {
    list [catch {lunt::xschem::ladder_problems $hand [file join $tmp nowhere lunt_ladder.spice]} message] $message
} -result [list 1 "netlist [file join $tmp nowhere lunt_ladder.spice] does not exist"]

test ladder-units-12 {a netlist without the subcircuit lunt_ladder (garbled) fails} -body {
    set file [spit [file join $tmp garbled lunt_ladder.spice] "* not a netlist\nXR1 a b\n"]
    list [catch {lunt::xschem::ladder_problems $hand $file} message] $message
} -result [list 1 "[file join $tmp garbled lunt_ladder.spice] has no instance in a subcircuit lunt_ladder"]

test ladder-units-13 {a sizes file whose ladder.taps holds 8 values fails} -constraints built -body {
    set file [sizes_copy taps8 {("taps": \[[^\]]*),\s*26(\s*\])} {\1\2}]
    list [catch {lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $netlist} message] $message
} -result {1 {the sizes' ladder.taps holds 8 values, not 9}}

# --- the switches and the caps ---

test ladder-switches-1 {every switch is a transmission gate from tap k to sum, NMOS gate sel k on vss, PMOS gate selb k on vdd, at L 0.13 um and the widths of ladder.switches} -constraints built -body {
    set instances [lunt::xschem::subckt_instances $netlist lunt_ladder]
    set problems {}
    foreach k {0 1 2 3 4 5 6 7 8} widths [dict get $hand ladder switches] {
        foreach prefix {MN MP} model {sg13_lv_nmos sg13_lv_pmos} gate [list sel$k selb$k] body {vss vdd} width $widths {
            lassign [dict get $instances X$prefix$k] nodes got params
            if {$nodes ne [list tap$k $gate sum $body] || $got ne $model} { lappend problems "$prefix$k $got on $nodes" }
            if {[lunt::xschem::microns [dict get $params w]] != $width} { lappend problems "$prefix$k w=[dict get $params w]" }
            if {[lunt::xschem::microns [dict get $params l]] != 0.13} { lappend problems "$prefix$k l=[dict get $params l]" }
        }
    }
    set problems
} -result {}

test ladder-switches-2 {a netlist with MN8 1 um narrower, and MP0 1 um wider, than ladder.switches fails} -constraints built -body {
    set copy [netlist_copy narrow {^(XMN8 .* w=)60u } {\159u }]
    set text [regsub -line {^(XMP0 .* w=)10u } [slurp $copy] {\111u }]
    lunt::xschem::ladder_problems $hand [spit $copy $text]
} -result {{MP0 w=11u, not 10.0u} {MN8 w=59u, not 60.0u} {switch MP0 is 11 um wide, not ladder.switches[0] 10.0} {switch MN8 is 59 um wide, not ladder.switches[8] 60.0}}

test ladder-switches-3 {a netlist with the gates of MN2 and MP2 exchanged fails} -constraints built -body {
    set copy [netlist_copy gates {^(XMN2 tap2) sel2 } {\1 selb2 }]
    set text [regsub -line {^(XMP2 tap2) selb2 } [slurp $copy] {\1 sel2 }]
    lunt::xschem::ladder_problems $hand [spit $copy $text]
} -result {{MN2 on tap2 selb2 sum vss, not tap2 sel2 sum vss (d g s b)} {MP2 on tap2 sel2 sum vdd, not tap2 selb2 sum vdd (d g s b)}}

test ladder-caps-1 {each nonzero ladder.feedback_caps[k] is a square cmim of that side from out (minus) to tap k (plus), and no other cap is drawn} -constraints built -body {
    set instances [lunt::xschem::subckt_instances $netlist lunt_ladder]
    set found {}
    foreach k {0 1 2 3 4 5 6 7 8} side [dict get $hand ladder feedback_caps] {
        if {![dict exists $instances XCF$k]} { lappend found $k none; continue }
        lassign [dict get $instances XCF$k] nodes model params
        lappend found $k [list $nodes $model [lunt::xschem::microns [dict get $params w]] [lunt::xschem::microns [dict get $params l]]]
    }
    set found
} -result {0 {{tap0 out} cap_cmim 43 43} 1 {{tap1 out} cap_cmim 36.5 36.5} 2 {{tap2 out} cap_cmim 31.5 31.5} 3 {{tap3 out} cap_cmim 27 27} 4 {{tap4 out} cap_cmim 23 23} 5 {{tap5 out} cap_cmim 19.5 19.5} 6 {{tap6 out} cap_cmim 17 17} 7 none 8 none}

test ladder-caps-2 {a netlist without CF3, and one with CF5's side 0.5 um below ladder.feedback_caps, fail} -constraints built -body {
    set copy [netlist_copy caps {^XCF3 .*\n} {}]
    set text [regsub -line {^(XCF5 tap5 out cap_cmim) w=19.5u l=19.5u } [slurp $copy] {\1 w=19u l=19u }]
    lunt::xschem::ladder_problems $hand [spit $copy $text]
} -result {{CF3 is not in the netlist} {CF5 w=19u, not 19.5u} {CF5 l=19u, not 19.5u} {CF3 of side 27.0 is not in the netlist} {CF5 w is 19 um, not ladder.feedback_caps[5] 19.5} {CF5 l is 19 um, not ladder.feedback_caps[5] 19.5}}

test ladder-caps-3 {a netlist with a CF7 where ladder.feedback_caps[7] is 0 fails} -constraints built -body {
    lunt::xschem::ladder_problems $hand [netlist_copy cf7 {^(XCF6 .*)$} "\\1\nXCF7 tap7 out cap_cmim w=10u l=10u m=1"]
} -result {{netlist devices not in the sizes: XCF7} {CF7 is in the netlist, but ladder.feedback_caps[7] is 0.0}}

# --- the writer: vector instances and their buses ---

test ladder-write-1 {the written R8 is the vector R8[25:0] with the bus r8[24:0] on its P and M labels} -constraints built -body {
    set text [slurp [file join $built xschem lunt_ladder.sch]]
    join [concat [regexp -all -inline {name=R8\[[0-9:]+\]} $text] [regexp -all -inline {lab=[^\s\}]*r8\[[^\s\}]*} $text]]
} -result {name=R8[25:0] lab=in,r8[24:0] lab=r8[24:0],tap8}

test ladder-write-2 {the written lunt_ladder, note line, vector lengths, buses and sizes taken out, equals its template with the same taken out and without CF7 and CF8, which the sizes leave out} -constraints built -body {
    set strip {{text} {
        regsub -all {(^|[\s\{])(w|l|ng|m|b)=[^\s\{\}]*} $text {\1\2=} text
        regsub -all {\[[0-9]+:0\]} $text {[]} text
        return $text
    }}
    set written [split [slurp [file join $built xschem lunt_ladder.sch]] \n]
    set note [lindex $written 1]
    if {$note ne "* written by lunt schematic from lunt/topology/fd_miller/lunt_ladder.sch and tests/cases/sizes-ladder.json; do not edit"} {
        error "line 2 is '$note'"
    }
    set drawn [slurp $template]
    if {[regsub -all {C \{sg13g2_pr/cap_cmim\.sym\} [^\{]*\{name=CF[78]\n[^\}]*\}\n} $drawn {} drawn] != 2} {
        error "the template does not draw CF7 and CF8 once each"
    }
    expr {[apply $strip [join [lreplace $written 1 1] \n]] eq [apply $strip $drawn]}
} -result 1

test ladder-write-3 {the written lunt_ladder symbol is the template's symbol, byte for byte} -constraints built -body {
    expr {[slurp [file join $built xschem lunt_ladder.sym]] eq [slurp $symbol]}
} -result 1

test ladder-write-4 {a count of 1 is written as R7[0:0] with the bus dropped from its labels, and netlists as one unit from tap8 to tap7} -body {
    set file [sizes_copy count-one {("R7": \{[^\}]*"count": )10,} {\11,}]
    set text [regsub {("R6": \{[^\}]*"count": )14,} [slurp $file] {\123,}]
    set text [regsub {("taps": \[[^\]]*\m)36\M} $text {\127}]
    spit $file $text
    set out [file join $tmp count-one]
    lunt::xschem::schematic $file [file join $out xschem] lunt_ladder
    set written [slurp [file join $out xschem lunt_ladder.sch]]
    set spice [recipe_netlist [file join $out xschem lunt_ladder.sch] [file join $out netlist]]
    set units [lsearch -all -inline -regexp [split [slurp $spice] \n] {^XR7\[}]
    list [regexp -all -inline {name=R7\[[0-9:]+\]} $written] [regexp -all {r7\[} $written] \
        $units [lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $spice]
} -result {{{name=R7[0:0]}} 0 {{XR7[0] tap8 tap7 vss rppd w=4u l=0.5u m=1 b=0}} {}}

# Counts refused: the count as JSON text and the reason.
foreach {id raw reason} {
    1 0      {count = '0' is below 1}
    2 -1     {count = '-1' is below 1}
    3 1.5    {count = '1.5' is not a whole number}
    4 {"x"}  {count is not a number: 'x'}
    5 1e999  {count is not finite: '1e999'}
} {
    test ladder-refuse-count-$id "an R7 count of $raw is refused with one line naming the device and nothing is written" -body {
        set file [sizes_copy refuse-$id {("R7": \{[^\}]*"count": )10,} "\\1$raw,"]
        set out [file join $tmp refuse-$id out]
        list [catch {lunt::xschem::schematic $file $out lunt_ladder} message] $message [file exists $out]
    } -result [list 1 "device R7 of lunt_ladder in [file join $tmp refuse-$id sizes.json] and lunt/topology/fd_miller/lunt_ladder.sch: $reason" 0]
}

test ladder-refuse-1 {a count on a device the template draws as one instance (MN0) is refused} -body {
    set file [sizes_copy count-mos {("MN0": \{)} {\1"count": 2, }]
    list [catch {lunt::xschem::schematic $file [file join $tmp count-mos out] lunt_ladder} message] $message
} -match glob -result {1 {device MN0 of lunt_ladder in * the sizes give a count, the template draws MN0, not a vector MN0\[H:0\]}}

test ladder-refuse-2 {a vector of the template (R8) without a count in the sizes is refused} -body {
    set file [sizes_copy no-count {("R8": \{[^\}]*)"count": 26,} {\1}]
    list [catch {lunt::xschem::schematic $file [file join $tmp no-count out] lunt_ladder} message] $message
} -match glob -result {1 {device R8 of lunt_ladder in * the template draws the vector R8\[1:0\], the sizes give no count}}

# A copy of the template folder with EXP replaced by SUB in lunt_ladder.sch.
proc template_copy {name exp sub} {
    global topodir tmp
    set folder [file join $tmp $name topology]
    file mkdir $folder
    set text [slurp [file join $topodir lunt_ladder.sch]]
    if {![regsub -line $exp $text $sub text]} { error "template_copy $name: nothing matched $exp" }
    spit [file join $folder lunt_ladder.sch] $text
    file copy -force [file join $topodir lunt_ladder.sym] [file join $folder lunt_ladder.sym]
    return $folder
}

test ladder-refuse-3 {a template whose R7 bus is named on one label only is refused} -body {
    set folder [template_copy one-label {lab=r7\[0:0\],tap7\}} "lab=tap7\}"]
    list [catch {lunt::xschem::schematic $sizes_file [file join $tmp one-label out] lunt_ladder $folder} message] $message
} -match glob -result {1 {template */lunt_ladder.sch: the bus r7 of device R7 of lunt_ladder is in 1 labels; a chain needs it in 2, its P and M sides}}

test ladder-refuse-4 {a template whose R7 bus is not one shorter than its vector is refused} -body {
    set folder [template_copy bus-width {lab=tap8,r7\[0:0\]\}} "lab=tap8,r7\[1:0\]\}"]
    list [catch {lunt::xschem::schematic $sizes_file [file join $tmp bus-width out] lunt_ladder $folder} message] $message
} -match glob -result {1 {template */lunt_ladder.sch: label tap8,r7\[1:0\] of lunt_ladder: the bus r7 of device R7 must be written r7\[0:0\]}}

test ladder-refuse-5 {a vector not named NAME[H:0] in the template is refused} -body {
    set folder [template_copy vector-name {name=R7\[1:0\]$} {name=R7[0:1]}]
    list [catch {lunt::xschem::schematic $sizes_file [file join $tmp vector-name out] lunt_ladder $folder} message] $message
} -match glob -result {1 {template */lunt_ladder.sch: device R7\[0:1\] is a vector instance lunt schematic cannot size; it must be named NAME\[H:0\]}}

test ladder-refuse-6 {a template label holding only a bus, which a count of 1 would leave empty, is refused for that count} -body {
    set folder [template_copy bus-only {lab=tap8,r7\[0:0\]\}} "lab=r7\[0:0\]\}"]
    set file [sizes_copy bus-only {("R7": \{[^\}]*"count": )10,} {\11,}]
    list [catch {lunt::xschem::schematic $file [file join $tmp bus-only out] lunt_ladder $folder} message] $message
} -match glob -result {1 {template */lunt_ladder.sch: label r7\[0:0\] of lunt_ladder: the label holds only the bus r7, which a count of 1 leaves empty}}

# --- optional caps: the template draws CF0..CF8, the sizes list those of a side above 0 ---

# The caps of a written schematic, and the XCF instances of its netlist: name => {nodes model w l} in um.
proc written_caps {schematic netlist} {
    set names [lmap {- name} [regexp -all -inline {\{name=(CF[0-9]+)\n} [slurp $schematic]] {set name}]
    set caps {}
    dict for {name instance} [lunt::xschem::subckt_instances $netlist lunt_ladder] {
        if {![string match XCF* $name]} continue
        lassign $instance nodes model params
        lappend caps $name [list $nodes $model [lunt::xschem::microns [dict get $params w]] [lunt::xschem::microns [dict get $params l]]]
    }
    list $names $caps
}

test ladder-optional-1 {every CF of the template is marked lunt_optional=true, and the netlist of the sizes' caps carries no such attribute} -constraints built -body {
    set marked [regexp -all -inline {\{name=CF[0-9]\nlunt_optional=true\n} [slurp $template]]
    list [llength $marked] [regexp -nocase {optional} [slurp $netlist]]
} -result {9 0}

test ladder-optional-2 {a copy of the sizes without CF6 (ladder.feedback_caps[6] 0) writes a schematic and a netlist without CF6, which agree with the sizes} -body {
    set file [sizes_copy no-cf6 {,\s*"CF6": \{[^\}]*\}} {}]
    spit $file [regsub {("feedback_caps": \[(?:[^,\]]*,){6}\s*)17\.0} [slurp $file] {\10.0}]
    set out [file join $tmp no-cf6]
    lunt::xschem::schematic $file [file join $out xschem] lunt_ladder
    set spice [recipe_netlist [file join $out xschem lunt_ladder.sch] [file join $out netlist]]
    concat [written_caps [file join $out xschem lunt_ladder.sch] $spice] [list [lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $spice]]
} -result {{CF0 CF1 CF2 CF3 CF4 CF5} {XCF0 {{tap0 out} cap_cmim 43 43} XCF1 {{tap1 out} cap_cmim 36.5 36.5} XCF2 {{tap2 out} cap_cmim 31.5 31.5} XCF3 {{tap3 out} cap_cmim 27 27} XCF4 {{tap4 out} cap_cmim 23 23} XCF5 {{tap5 out} cap_cmim 19.5 19.5}} {}}

test ladder-optional-3 {a copy of the sizes with a CF7 of side 10 um (ladder.feedback_caps[7] 10) writes CF7 from tap7 (plus) to out (minus), w = l = 10e-6 in the netlist} -body {
    set cf7 {"CF7": {"model": "cap_cmim", "plus": "tap7", "minus": "out", "w": 10.0, "l": 10.0, "m": 1, "role": "feedback capacitor of code 7, out to tap7"}}
    set file [sizes_copy cf7 {("CF6": \{[^\}]*\})} "\\1,\n$cf7"]
    spit $file [regsub {("feedback_caps": \[(?:[^,\]]*,){7}\s*)0\.0} [slurp $file] {\110.0}]
    set out [file join $tmp cf7]
    lunt::xschem::schematic $file [file join $out xschem] lunt_ladder
    set spice [recipe_netlist [file join $out xschem lunt_ladder.sch] [file join $out netlist]]
    set line [lsearch -inline -regexp [split [slurp $spice] \n] {^XCF7 }]
    lassign [dict get [lunt::xschem::subckt_instances $spice lunt_ladder] XCF7] nodes model params
    list $line $nodes [format %g [expr {[lunt::xschem::microns [dict get $params w]] * 1e-6}]] [format %g [expr {[lunt::xschem::microns [dict get $params l]] * 1e-6}]] \
        [lunt::xschem::ladder_problems [lunt::xschem::read_sizes $file] $spice]
} -result {{XCF7 tap7 out cap_cmim w=10u l=10u m=1} {tap7 out} 1e-05 1e-05 {}}

test ladder-optional-4 {a switch (MN3, not marked optional) removed from the sizes still fails, and nothing is written} -body {
    set file [sizes_copy no-mn3 {,\s*"MN3": \{[^\}]*\}} {}]
    set out [file join $tmp no-mn3 out]
    list [catch {lunt::xschem::schematic $file $out lunt_ladder} message] $message [file exists $out]
} -result [list 1 "template lunt/topology/fd_miller/lunt_ladder.sch: device MN3 of lunt_ladder has no size in [file join $tmp no-mn3 sizes.json]" 0]

test ladder-optional-5 {a CF9 in the sizes, which the template does not draw, still fails} -body {
    set cf9 {"CF9": {"model": "cap_cmim", "plus": "tap8", "minus": "out", "w": 10.0, "l": 10.0, "m": 1}}
    set file [sizes_copy cf9 {("CF6": \{[^\}]*\})} "\\1,\n$cf9"]
    list [catch {lunt::xschem::schematic $file [file join $tmp cf9 out] lunt_ladder} message] $message
} -result [list 1 "sizes file [file join $tmp cf9 sizes.json]: device CF9 of lunt_ladder is not in template lunt/topology/fd_miller/lunt_ladder.sch"]

# Marks refused: the line that replaces CF3's lunt_optional=true, and the reason.
foreach {id line reason} {
    1 lunt_optional=ture   {device CF3 has lunt_optional='ture'; the only value it takes is true}
    2 lunt_optional=True   {device CF3 has lunt_optional='True'; the only value it takes is true}
    3 lunt_optional=       {device CF3 has lunt_optional=''; the only value it takes is true}
    4 "lunt_optional=true\nlunt_optional=true" {device CF3 sets lunt_optional 2 times; it must set it once}
} {
    test ladder-optional-refuse-$id "a template with CF3 marked [string map {\n { }} $line] is refused, whether the sizes list CF3 or not, and nothing is written" -body {
        set folder [template_copy mark-$id {(name=CF3\n)lunt_optional=true$} "\\1$line"]
        set without [sizes_copy mark-$id {,\s*"CF3": \{[^\}]*\}} {}]
        set results {}
        foreach file [list $sizes_file $without] {
            set out [file join $tmp mark-$id out]
            lappend results [catch {lunt::xschem::schematic $file $out lunt_ladder $folder} message] $message [file exists $out]
        }
        set results
    } -result [list 1 "template [file join $tmp mark-$id topology lunt_ladder.sch]: $reason" 0 1 "template [file join $tmp mark-$id topology lunt_ladder.sch]: $reason" 0]
}

test ladder-optional-refuse-5 {a vector instance (R7) marked lunt_optional=true is refused, since its bus labels would stay behind} -body {
    set folder [template_copy mark-vector {(\{name=R7\[1:0\])$} "\\1\nlunt_optional=true"]
    list [catch {lunt::xschem::schematic $sizes_file [file join $tmp mark-vector out] lunt_ladder $folder} message] $message
} -result [list 1 "template [file join $tmp mark-vector topology lunt_ladder.sch]: device R7 is a vector instance, which cannot be marked lunt_optional"]

# --- the sizer's device list (lunt/topology/fd_miller/lunt_ladder.tcl) ---

source [file join $root lunt sizer.tcl]
source [file join $root lunt topology fd_miller.tcl]

# A design with a ladder of 20 units, taps n_8..n_0 at 4..12, switches of 5 and 12 um, and caps at codes 0 and 1.
proc small_design {} {
    set d [dict create ladder [dict create count 20 w 4.0 l 0.5 n [dict create 0 12 1 11 2 10 3 9 4 8 5 7 6 6 7 5 8 4]]]
    foreach k {0 1 2 3 4 5 6 7 8} {
        dict set d switch $k {5.0 12.0}
        dict set d cf $k [expr {$k < 2 ? 12.5 : 0.0}]
    }
    return $d
}

test ladder-devices-1 {the device list of a small design: segment counts, switch fingers of 5 um (12 um in 3) and caps at codes 0 and 1 only} -body {
    set devices [json::json2dict [lunt::sizer::json [list object [lunt::topology::fd_miller::ladder_devices [small_design]]]]]
    list [lmap name {R8 R7 R0 RF} {list $name [dict get $devices $name p] [dict get $devices $name n] [dict get $devices $name count]}] \
        [lmap name {MN4 MP4} {list $name [dict get $devices $name w] [dict get $devices $name ng] [dict get $devices $name l]}] \
        [lsearch -all -inline [dict keys $devices] CF*] [llength [dict keys $devices]]
} -result {{{R8 in tap8 4} {R7 tap8 tap7 1} {R0 tap1 tap0 1} {RF tap0 out 8}} {{MN4 5.0 1 0.13} {MP4 12.0 3 0.13}} {CF0 CF1} 30}

test ladder-devices-2 {two taps at the same count (a segment of 0 units) are refused by the sizer} -body {
    set d [small_design]
    dict set d ladder n 7 4
    list [catch {lunt::topology::fd_miller::ladder_devices $d} message] $message
} -result {1 {lunt_ladder: segment R7 from tap8 to tap7 would hold 0 units (taps n_8 to n_0 4 4 6 7 8 9 10 11 12 of 20)}}

test ladder-devices-3 {a tap n_0 at the ladder's count (no unit from tap0 to out) is refused by the sizer} -body {
    set d [small_design]
    dict set d ladder n 0 20
    list [catch {lunt::topology::fd_miller::ladder_devices $d} message] $message
} -result {1 {lunt_ladder: segment RF from tap0 to out would hold 0 units (taps n_8 to n_0 4 5 6 7 8 9 10 11 20 of 20)}}

# --- the built sizes and netlist (make size schematic netlist) ---

test ladder-built-1 {build/netlist/lunt_ladder.spice agrees with build/lunt_vga/sizes.json} -body {
    set built_sizes [file join $root build lunt_vga sizes.json]
    set built_netlist [file join $root build netlist lunt_ladder.spice]
    lunt::xschem::ladder_problems [lunt::xschem::read_sizes $built_sizes] $built_netlist
} -result {}

cleanupTests
file delete -force $tmp
