# tests/ladder_string.test: rules/ladder_string.py on the extracted lunt_ladder (make extract) and on broken copies of it
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rule [file join $root rules ladder_string.py]
set extracted [file join $root build extracted lunt_ladder.spice]
set schematic [file join $root build netlist lunt_ladder.spice]
set sizes [file join $root build lunt_vga sizes.json]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-ladder-string-test-[pid]]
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

proc check {args} {
    global python rule
    set status [catch {exec $python $rule {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "$code $output"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status [string trimright $output \n]]
}

# The unit line of the extracted netlist that ends on NODE, as {line name other}.
proc unit_at {text node} {
    foreach line [split $text \n] {
        if {[regexp "^(X\\S+) (\\S+) (\\S+) vss rppd " $line -> name p n] && $node in [list $p $n] && $p ne $n} {
            return [list $line $name [expr {$p eq $node ? $n : $p}]]
        }
    }
    error "no unit on $node"
}

# A copy of the extracted netlist without the unit on NODE and with the node past it renamed NODE: the string
# one unit shorter and whole.
proc shorter {name node} {
    global extracted tmp
    set text [slurp $extracted]
    lassign [unit_at $text $node] line - other
    set text [string map [list "$line\n" ""] $text]
    set text [regsub -all "(\[ \])[string map {\[ \\\[ \] \\\]} $other](\[ \])" $text "\\1$node\\2"]
    spit [file join $tmp $name.spice] $text
}

set have [expr {[file isfile $extracted] && [file isfile $sizes]}]
testConstraint built $have

test ladder_string-1.1 {the extracted lunt_ladder passes: 459 units from in to out and the dummies counted} -constraints built -body {
    check $extracted $sizes
} -result {0 {ladder_string: lunt_ladder: PASS, 459 units from in to out, taps as the sizes give, 20 dummies on vss}}

test ladder_string-1.2 {the schematic netlist passes alike, with no dummy} -constraints built -body {
    check $schematic $sizes
} -result {0 {ladder_string: lunt_ladder: PASS, 459 units from in to out, taps as the sizes give, 0 dummies on vss}}

# Deliberate test bugs below, each in a copy of the extracted netlist.
test ladder_string-2.1 {a copy with RF one unit short (229 of 230, which LVS's 1 % lets through) fails} -constraints built -body {
    check [shorter rf_short out] $sizes
} -result {1 {ladder_string: lunt_ladder: out lies 458 units from in, not ladder.count 459
ladder_string: lunt_ladder: FAIL, 1 finding}}

test ladder_string-2.2 {a copy with one unit more before out fails} -constraints built -body {
    set text [slurp $extracted]
    lassign [unit_at $text out] line name other
    set moved [regsub { out } $line { planted }]
    set text [string map [list $line "$moved\nXplanted planted out vss rppd l=0.5u w=4u b=0"] $text]
    check [spit $tmp/rf_long.spice $text] $sizes
} -result {1 {ladder_string: lunt_ladder: out lies 460 units from in, not ladder.count 459
ladder_string: lunt_ladder: FAIL, 1 finding}}

test ladder_string-2.3 {a copy with one unit of R0 gone (the unit at tap0) fails: tap0 and out move one unit in} -constraints built -body {
    check [shorter r0_short tap0] $sizes
} -result {1 {ladder_string: lunt_ladder: out lies 458 units from in, not ladder.count 459
ladder_string: lunt_ladder: tap0 lies 228 units from in, not 229
ladder_string: lunt_ladder: FAIL, 2 findings}}

test ladder_string-2.4 {a copy with the unit at in 10 nm longer fails} -constraints built -body {
    set text [slurp $extracted]
    lassign [unit_at $text in] line name
    set text [string map [list $line [regsub { l=0.5u } $line { l=0.51u }]] $text]
    check [spit $tmp/long_unit.spice $text] $sizes
} -match glob -result {1 {ladder_string: lunt_ladder: X* l=0.51u, not the unit's 0.5u
ladder_string: lunt_ladder: FAIL, 1 finding}}

test ladder_string-2.5 {a copy with a dummy lifted off vss at one end fails: one end on vss, off the string} -constraints built -body {
    set text [slurp $extracted]
    regexp -line {^(X\S+) vss vss vss rppd .*$} $text line name
    set text [string map [list $line [regsub { vss vss vss } $line { floating vss vss }]] $text]
    check [spit $tmp/lifted.spice $text] $sizes
} -match glob -result {1 {ladder_string: lunt_ladder: X* has one end on vss
ladder_string: lunt_ladder: 1 units are off the string from in to out: X*
ladder_string: lunt_ladder: FAIL, 2 findings}}

test ladder_string-2.6 {a copy with the string cut at tap4 fails: it breaks there} -constraints built -body {
    set text [slurp $extracted]
    lassign [unit_at $text tap4] line
    set text [string map [list $line [regsub { tap4 } $line { cut }]] $text]
    lassign [check [spit $tmp/cut.spice $text] $sizes] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {ladder_string: lunt_ladder: the string breaks at tap4 after 91 units}}

test ladder_string-3.1 {a missing netlist is refused, exit 2} -constraints built -body {
    check $tmp/nothing.spice $sizes
} -result [list 2 "ladder_string: error: cannot read the netlist $tmp/nothing.spice: No such file or directory"]

test ladder_string-3.2 {a netlist without the subcircuit is refused, exit 2} -constraints built -body {
    check [spit $tmp/garbled.spice "* not a netlist\nXR1 a b vss rppd\n"] $sizes
} -result [list 2 "ladder_string: error: $tmp/garbled.spice has no subcircuit lunt_ladder"]

test ladder_string-3.3 {a unit line with two nodes is refused, exit 2} -constraints built -body {
    check [spit $tmp/two.spice ".subckt lunt_ladder in out vss\nX1 in out rppd l=0.5u w=4u b=0\n.ends\n"] $sizes
} -result [list 2 "ladder_string: error: $tmp/two.spice: unit X1 has 2 nodes, not 3 (p n body): X1 in out rppd l=0.5u w=4u b=0"]

test ladder_string-3.4 {a sizes file without ladder.taps is refused, exit 2} -constraints built -body {
    lassign [check $extracted [spit $tmp/sizes.json {{"ladder": {"count": 459, "unit": {"w": 4, "l": 0.5, "b": 0}}}}]] status output
    list $status [string match "ladder_string: error: the sizes file $tmp/sizes.json has no ladder.count, *" $output]
} -result {2 1}

test ladder_string-3.5 {a subcircuit without units fails} -constraints built -body {
    check [spit $tmp/empty.spice ".subckt lunt_ladder in out vss\nC1 in out 1f\n.ends\n"] $sizes
} -result {1 {ladder_string: lunt_ladder: no unit (rppd) in the subcircuit
ladder_string: lunt_ladder: FAIL, 1 finding}}

cleanupTests
file delete -force $tmp
