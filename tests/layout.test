# tests/layout.test: lunt_vga's layout scripts: the sizes they refuse, and the mirrored coupling of lunt_ota
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

# Everything is built into a temporary folder, never into build/: one project root a build (links to the
# checkout, its own build/ folder), made with make and extracted with signoff extract, as the Makefile does.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt number.tcl]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tmpdir [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set tmp [file join $tmpdir lunt-layout-test-[pid]]
file delete -force $tmp
file mkdir $tmp
# the kit's PCell library writes fixed file names under TMPDIR, so the klayout runs here use a folder of their own
set env(TMPDIR) $tmp
set small [file join $root tests cases sizes-small.json]
set large [file join $root tests cases sizes-large.json]
set sizer [file join $root tests cases sizes-sizer.json]
set upper [file join $root tests cases sizes-upper.json]
set committed [file join $root blocks lunt_vga sizes.json]
set hand [file join $root blocks lunt_vga hand-sizes.json]
set layoutdir [file join $root blocks lunt_vga layout]
set pairs {{outp outn} {x1 x2} {inp inn} {z1 z2}}

proc spit {path text} {
    set f [open $path w]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}

proc slurp {path} {
    set f [open $path]
    try { return [read $f] } finally { close $f }
}

# Runs a command with TMPDIR set to a folder of its own (the kit's SG13_dev library writes fixed-name files
# into it while KLayout starts); returns {exit-status output}.
proc run {folder args} {
    global env
    file mkdir $folder
    set saved $env(TMPDIR)
    set env(TMPDIR) $folder
    try {
        set status [catch {exec {*}$args 2>@1} output options]
    } finally { set env(TMPDIR) $saved }
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "$code"}]
        # exec adds this line of its own to the output of a command that exits non-zero
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}
if {![info exists env(TMPDIR)]} { set env(TMPDIR) $tmpdir }

# ---------------------------------------------------------------- the coupling check

namespace eval coupling {}

# Coupling capacitances of an extracted netlist's subcircuit: a dict "a b" (names sorted) -> farad, summed over
# every C line between the two nets. A missing file, a C line that does not read, a continuation line or a
# netlist without one coupling capacitor is an error.
proc coupling::read {path} {
    if {![file isfile $path]} { error "no extracted netlist at $path" }
    set caps [dict create]
    set inside 0
    set n 0
    foreach line [split [::slurp $path] \n] {
        set line [string trim $line]
        if {[string match -nocase .subckt* $line]} { set inside 1; continue }
        if {[string match -nocase .ends* $line]} { set inside 0; continue }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} { error "$path: a continuation line is not read: $line" }
        if {![string match -nocase c* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} { error "$path: unread capacitor line: $line" }
        lassign $fields - a b value
        set farad [lunt::number $value err]
        if {$err ne ""} { error "$path: unread capacitor value ($err): $line" }
        if {$a eq $b} continue
        set key [lsort [list $a $b]]
        dict set caps $key [expr {([dict exists $caps $key] ? [dict get $caps $key] : 0.0) + $farad}]
        incr n
    }
    if {$n == 0} { error "$path: no coupling capacitor" }
    return $caps
}

proc coupling::between {caps a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
}

# One row for each pair {a b} and each third net n: {a b n m ca cb diff tolerance ok}, where m is n's mirror
# image (its partner when n belongs to a pair, else n itself), ca the coupling of a to n and cb that of b to m.
# Nets that the netlist names by position (net_...) are their own mirror image. The tolerance is 10 % of the
# larger value or 0.5 fF, whichever is larger. A pair net that couples to nothing is an error.
proc coupling::rows {caps pairs} {
    set mirror [dict create]
    foreach p $pairs {
        lassign $p a b
        dict set mirror $a $b
        dict set mirror $b $a
    }
    set nets {}
    dict for {key -} $caps { lappend nets {*}$key }
    set nets [lsort -unique $nets]
    set out {}
    foreach p $pairs {
        lassign $p a b
        foreach net $p {
            if {$net ni $nets} { error "pair net $net couples to nothing in the netlist" }
        }
        foreach n $nets {
            if {$n in $p} continue
            set m [expr {[dict exists $mirror $n] ? [dict get $mirror $n] : $n}]
            set ca [between $caps $a $n]
            set cb [between $caps $b $m]
            set diff [expr {abs($ca - $cb)}]
            set tolerance [expr {max(0.1 * max($ca, $cb), 0.5e-15)}]
            lappend out [list $a $b $n $m $ca $cb $diff $tolerance [expr {$diff <= $tolerance}]]
        }
    }
    return $out
}

# The row of largest difference for each pair, in the order of pairs.
proc coupling::worst {rows pairs} {
    set out {}
    foreach p $pairs {
        set best {}
        foreach r $rows {
            if {[lrange $r 0 1] ne $p} continue
            if {$best eq "" || [lindex $r 6] > [lindex $best 6]} { set best $r }
        }
        lappend out $best
    }
    return $out
}

# pass or fail for a netlist, with the failing rows.
proc coupling::verdict {path pairs} {
    set rows [rows [read $path] $pairs]
    set bad [lsearch -all -inline -index 8 $rows 0]
    return [list [expr {[llength $bad] ? "fail" : "pass"}] $bad]
}

proc fF {farad} { return [format %.3f [expr {$farad * 1e15}]] }

# A made-up extracted netlist: one C line for each {a b femtofarad}.
proc netlist {name caps} {
    global tmp
    set text "* made up\n.subckt demo outp outn x1 x2 vss\n"
    set i 0
    foreach c $caps {
        lassign $c a b f
        append text "Cw[incr i] $a $b ${f}e-15\n"
    }
    append text ".ends demo\n"
    return [spit $tmp/$name.spice $text]
}

# ---------------------------------------------------------------- the check on made-up netlists

set two {{outp outn} {x1 x2}}

test coupling-equal {equal couplings of both nets of each pair pass} -body {
    coupling::verdict [netlist equal {{outp vss 10} {outn vss 10} {x1 vss 3} {x2 vss 3} {outp outn 2}}] $two
} -result {pass {}}

test coupling-mirror-image {a pair net is compared with the mirror image of the third net, not the net itself} -body {
    set path [netlist mirror {{outp x1 5} {outn x2 5} {outp x2 1} {outn x1 1}}]
    list [lindex [coupling::verdict $path $two] 0] [lindex [coupling::verdict $path {{outp outn}}] 0]
} -result {pass fail}

test coupling-ten-percent-inside {10 fF against 9.05 fF (0.95 fF apart, 10 % is 1 fF) passes} -body {
    lindex [coupling::verdict [netlist in10 {{outp vss 10} {outn vss 9.05} {x1 vss 1} {x2 vss 1}}] $two] 0
} -result pass

test coupling-ten-percent-past {10 fF against 8.99 fF fails, the larger on either net of the pair} -body {
    list [lindex [coupling::verdict [netlist past10a {{outp vss 10} {outn vss 8.99} {x1 vss 1} {x2 vss 1}}] $two] 0] \
        [lindex [coupling::verdict [netlist past10b {{outp vss 8.99} {outn vss 10} {x1 vss 1} {x2 vss 1}}] $two] 0]
} -result {fail fail}

test coupling-floor-inside {0.49 fF against nothing passes: the 0.5 fF floor holds where 10 % is less} -body {
    lindex [coupling::verdict [netlist in05 {{outp vss 0.49} {x1 vss 1} {x2 vss 1} {outn x1 0.2} {outp x2 0.2}}] $two] 0
} -result pass

test coupling-floor-past {0.51 fF against nothing fails, on either net of the pair} -body {
    list [lindex [coupling::verdict [netlist past05a {{outp vss 0.51} {outn x1 1} {outp x2 1} {x1 vss 1} {x2 vss 1}}] $two] 0] \
        [lindex [coupling::verdict [netlist past05b {{outn vss 0.51} {outn x1 1} {outp x2 1} {x1 vss 1} {x2 vss 1}}] $two] 0]
} -result {fail fail}

test coupling-worst-both-orders {the worst row is the largest difference, whichever third net comes first} -body {
    set a [netlist worsta {{outp vss 4} {outn vss 3.7} {outp vdd 1} {outn vdd 1.2} {x1 vss 1} {x2 vss 1}}]
    set b [netlist worstb {{outp vss 4} {outn vss 3.8} {outp vdd 1} {outn vdd 1.3} {x1 vss 1} {x2 vss 1}}]
    lmap path [list $a $b] {
        set w [lindex [coupling::worst [coupling::rows [coupling::read $path] $two] $two] 0]
        list [lindex $w 2] [fF [lindex $w 6]]
    }
} -result {{vss 0.300} {vdd 0.300}}

test coupling-missing-file {a missing netlist fails} -body {
    coupling::verdict $tmp/nothing.spice $two
} -returnCodes error -match glob -result "no extracted netlist at *"

test coupling-garbled-value {a capacitor value that does not read fails} -body {
    spit $tmp/garbled.spice "* made up\n.subckt demo outp outn\nCw0 outp outn 1.2x\nCw1 outp vss 1e-15\n.ends\n"
    coupling::verdict $tmp/garbled.spice {{outp outn}}
} -returnCodes error -match glob -result "*unread capacitor value (not a number: '1.2x')*"

test coupling-short-line {a capacitor line without a value fails} -body {
    spit $tmp/short.spice "* made up\n.subckt demo outp outn\nCw0 outp outn\n.ends\n"
    coupling::verdict $tmp/short.spice {{outp outn}}
} -returnCodes error -match glob -result "*unread capacitor line*"

test coupling-continuation {a continuation line fails} -body {
    spit $tmp/plus.spice "* made up\n.subckt demo outp outn\nCw0 outp vss 1e-15\n+ m=2\n.ends\n"
    coupling::verdict $tmp/plus.spice {{outp outn}}
} -returnCodes error -match glob -result "*continuation line*"

test coupling-none {a netlist without a coupling capacitor fails} -body {
    spit $tmp/none.spice "* made up\n.subckt demo outp outn\nX0 outp outn vss vss sg13_lv_nmos w=5u l=1u\n.ends\n"
    coupling::verdict $tmp/none.spice {{outp outn}}
} -returnCodes error -match glob -result "*no coupling capacitor"

test coupling-pair-absent {a pair net that couples to nothing fails} -body {
    coupling::verdict [netlist absent {{outp vss 1} {outn vss 1}}] $two
} -returnCodes error -result "pair net x1 couples to nothing in the netlist"

# ---------------------------------------------------------------- the sizes rules

# A copy of sizes-small.json with edits {cell device field value ...}; a value "-" drops the field, and the
# device name "rename" renames device field to value.
proc variant {name edits} {
    global small tmp
    set lines [split [slurp $small] \n]
    foreach {cell dev field value} $edits {
        set current ""
        set done 0
        for {set i 0} {$i < [llength $lines]} {incr i} {
            set line [lindex $lines $i]
            if {[regexp {^\s*"(lunt_\w+)": \{} $line -> c]} { set current $c }
            if {$current ne $cell} continue
            if {$dev eq "rename" && [regexp "^\\s*\"$field\": \\\{" $line]} {
                lset lines $i [regsub "\"$field\":" $line "\"$value\":"]
                set done 1
            } elseif {[regexp "^\\s*\"$dev\": \\\{" $line]} {
                if {$value eq "-"} {
                    set new [regsub "\"$field\": \[^,\}\]+, " $line ""]
                } else {
                    set new [regsub "\"$field\": \[^,\}\]+" $line "\"$field\": $value"]
                }
                if {$new eq $line} { error "variant $name: no field $field in $cell $dev" }
                lset lines $i $new
                set done 1
            }
        }
        if {!$done} { error "variant $name: no device $dev in $cell" }
    }
    return [spit $tmp/sizes-$name.json [join $lines \n]]
}

# name, edits, the words the refusal must hold
set refusals {
    m10-two-fingers     {lunt_ota M10 ng 2 lunt_ota M10 w 10.0}                      {M10: ng = 2 is outside 1 .. 1}
    m10-l-short         {lunt_ota M10 l 0.49}                                        {M10: l = 0.49 um is outside 0.5 .. 2 um}
    m10-l-long          {lunt_ota M10 l 2.01}                                        {M10: l = 2.01 um is outside 0.5 .. 2 um}
    finger-width        {lunt_ota M8 w 42.0 lunt_ota M9 w 42.0}                      {M8: w = 42 um over ng = 8 is 5.25 um a finger, not 5 um}
    m5-ng-low           {lunt_ota M5 ng 2 lunt_ota M5 w 10.0}                        {M5: ng = 2 is outside 4 .. 32}
    m5-ng-high          {lunt_ota M5 ng 34 lunt_ota M5 w 170.0}                      {M5: ng = 34 is outside 4 .. 32}
    m5-ng-odd           {lunt_ota M5 ng 5 lunt_ota M5 w 25.0}                        {M5: ng = 5 is not even}
    m5-l-other          {lunt_ota M5 l 1.01}                                         {M5: l = 1.01 um is outside 1 .. 1 um}
    m8-ng-low           {lunt_ota M8 ng 6 lunt_ota M8 w 30.0 lunt_ota M9 ng 6 lunt_ota M9 w 30.0}     {M8: ng = 6 is outside 8 .. 64}
    m8-ng-high          {lunt_ota M8 ng 66 lunt_ota M8 w 330.0 lunt_ota M9 ng 66 lunt_ota M9 w 330.0} {M8: ng = 66 is outside 8 .. 64}
    m8-ng-odd           {lunt_ota M8 ng 9 lunt_ota M8 w 45.0 lunt_ota M9 ng 9 lunt_ota M9 w 45.0}     {M8: ng = 9 is not even}
    m9-other            {lunt_ota M9 ng 10 lunt_ota M9 w 50.0}                       {M9: w = 50.0 differs from M8's 40.0}
    m1-ng-low           {lunt_ota M1 ng 4 lunt_ota M1 w 20.0}                        {M1: ng = 4 is outside 8 .. 80}
    m1-ng-high          {lunt_ota M1 ng 84 lunt_ota M1 w 420.0}                      {M1: ng = 84 is outside 8 .. 80}
    m1-ng-not-four      {lunt_ota M1 ng 10 lunt_ota M1 w 50.0}                       {M1: ng = 10 is not a multiple of 4}
    m1-l-short          {lunt_ota M1 l 0.49}                                         {M1: l = 0.49 um is outside 0.5 .. 4 um}
    m1-l-long           {lunt_ota M1 l 4.01}                                         {M1: l = 4.01 um is outside 0.5 .. 4 um}
    m2-other            {lunt_ota M2 l 1.1}                                          {M2: l = 1.1 differs from M1's 1.0}
    m3-ng-low           {lunt_ota M3 ng 1 lunt_ota M3 w 5.0}                         {M3: ng = 1 is outside 2 .. 24}
    m3-ng-high          {lunt_ota M3 ng 26 lunt_ota M3 w 130.0}                      {M3: ng = 26 is outside 2 .. 24}
    m3-ng-odd           {lunt_ota M3 ng 3 lunt_ota M3 w 15.0}                        {M3: ng = 3 is not even}
    m3-l-short          {lunt_ota M3 l 0.49}                                         {M3: l = 0.49 um is outside 0.5 .. 4 um}
    m3-l-long           {lunt_ota M3 l 4.01}                                         {M3: l = 4.01 um is outside 0.5 .. 4 um}
    m4-other            {lunt_ota M4 l 1.1}                                          {M4: l = 1.1 differs from M3's 1.0}
    m6-ng-low           {lunt_ota M6 ng 2 lunt_ota M6 w 10.0}                        {M6: ng = 2 is outside 4 .. 48}
    m6-ng-high          {lunt_ota M6 ng 50 lunt_ota M6 w 250.0}                      {M6: ng = 50 is outside 4 .. 48}
    m6-ng-odd           {lunt_ota M6 ng 5 lunt_ota M6 w 25.0}                        {M6: ng = 5 is not even}
    m6-l-short          {lunt_ota M6 l 0.12}                                         {M6: l = 0.12 um is outside 0.13 .. 1 um}
    m6-l-long           {lunt_ota M6 l 1.01}                                         {M6: l = 1.01 um is outside 0.13 .. 1 um}
    m6-l-off-grid       {lunt_ota M6 l 0.305}                                        {M6: l = 0.305 um is off the 10 nm grid}
    m7-other            {lunt_ota M7 l 0.4}                                          {M7: l = 0.4 differs from M6's 0.3}
    c-small             {lunt_ota C1 w 9.99 lunt_ota C1 l 9.99}                      {C1: 9.99 um is outside 10 .. 60 um}
    c-large             {lunt_ota C1 w 60.01 lunt_ota C1 l 60.01}                    {C1: 60.01 um is outside 10 .. 60 um}
    c-not-square        {lunt_ota C1 l 10.1}                                         {C1: 10 um x 10.1 um is not square}
    c2-other            {lunt_ota C2 w 30.0 lunt_ota C2 l 30.0}                      {C2: w = 30.0 differs from C1's 10.0}
    r-w-narrow          {lunt_ota R1 w 0.49}                                         {R1: w = 0.49 um is outside 0.5 .. 4 um}
    r-w-wide            {lunt_ota R1 w 4.01}                                         {R1: w = 4.01 um is outside 0.5 .. 4 um}
    r-l-short           {lunt_ota R1 l 0.49}                                         {R1: l = 0.49 um is outside 0.5 .. 20 um}
    r-l-long            {lunt_ota R1 l 20.01}                                        {R1: l = 20.01 um is outside 0.5 .. 20 um}
    r-b                 {lunt_ota R1 b 1}                                            {R1: b = 1 is not 0}
    r2-other            {lunt_ota R2 l 5.0}                                          {R2: l = 5.0 differs from R1's 0.5}
    m-two               {lunt_ota M1 m 2}                                            {M1: m must be 1}
    net-other           {lunt_ota M1 d {"x2"}}                                       {M1: d is on x2, the topology has x1}
    model-other         {lunt_ota M3 model {"sg13_lv_nmos"}}                         {M3: model sg13_lv_nmos is not sg13_lv_pmos}
    device-other        {lunt_ota rename R2 R3}                                      {lunt_ota: devices}
    field-missing       {lunt_ota M5 ng -}                                           {M5: field ng is missing or not a number}
    cmfb-m1-ng-low      {lunt_cmfb M1 ng 1 lunt_cmfb M1 w 5.0}                                            {M1: ng = 1 is outside 2 .. 32}
    cmfb-m1-ng-high     {lunt_cmfb M1 ng 33 lunt_cmfb M1 w 165.0}                                         {M1: ng = 33 is outside 2 .. 32}
    cmfb-m1-l-other     {lunt_cmfb M1 l 1.01}                                                             {M1: l = 1.01 um is outside 1 .. 1 um}
    cmfb-m1-finger      {lunt_cmfb M1 w 21.0}                                                             {M1: w = 21 um over ng = 4 is 5.25 um a finger, not 5 um}
    cmfb-m2-ng-odd      {lunt_cmfb M2 ng 3 lunt_cmfb M2 w 15.0 lunt_cmfb M3 ng 3 lunt_cmfb M3 w 15.0}     {M2: ng = 3 is not even}
    cmfb-m2-ng-high     {lunt_cmfb M2 ng 34 lunt_cmfb M2 w 170.0 lunt_cmfb M3 ng 34 lunt_cmfb M3 w 170.0} {M2: ng = 34 is outside 2 .. 32}
    cmfb-m2-l-short     {lunt_cmfb M2 l 0.49 lunt_cmfb M3 l 0.49}                                         {M2: l = 0.49 um is outside 0.5 .. 4 um}
    cmfb-m2-l-long      {lunt_cmfb M2 l 4.01 lunt_cmfb M3 l 4.01}                                         {M2: l = 4.01 um is outside 0.5 .. 4 um}
    cmfb-m3-other       {lunt_cmfb M3 ng 4 lunt_cmfb M3 w 20.0}                                           {M3: w = 20.0 differs from M2's 10.0}
    cmfb-m3-other-l     {lunt_cmfb M3 l 0.6}                                                              {M3: l = 0.6 differs from M2's 0.5}
    cmfb-m4-l-other     {lunt_cmfb M4 l 1.1 lunt_cmfb M5 l 1.1}                                           {M4: l = 1.1 um is outside 1 .. 1 um}
    cmfb-m4-ng-one      {lunt_cmfb M4 ng 1 lunt_cmfb M4 w 5.0 lunt_cmfb M5 ng 1 lunt_cmfb M5 w 5.0}       {M4: ng = 1 leaves M4 and M5 one finger each}
    cmfb-m4-ng-high     {lunt_cmfb M4 ng 25 lunt_cmfb M4 w 125.0 lunt_cmfb M5 ng 25 lunt_cmfb M5 w 125.0} {M4: ng = 25 is outside 2 .. 24}
    cmfb-m4-finger      {lunt_cmfb M4 w 12.0 lunt_cmfb M5 w 12.0}                                         {M4: w = 12 um over ng = 2 is 6 um a finger, not 5 um}
    cmfb-m5-other       {lunt_cmfb M5 ng 3 lunt_cmfb M5 w 15.0}                                           {M5: w = 15.0 differs from M4's 10.0}
    cmfb-r-w-narrow     {lunt_cmfb R1 w 0.49 lunt_cmfb R2 w 0.49}                                         {R1: w = 0.49 um is outside 0.5 .. 4 um}
    cmfb-r-w-wide       {lunt_cmfb R1 w 4.01 lunt_cmfb R2 w 4.01}                                         {R1: w = 4.01 um is outside 0.5 .. 4 um}
    cmfb-r-l-short      {lunt_cmfb R1 l 0.49 lunt_cmfb R2 l 0.49}                                         {R1: l = 0.49 um is outside 0.5 .. 40 um}
    cmfb-r-l-long       {lunt_cmfb R1 l 40.01 lunt_cmfb R2 l 40.01}                                       {R1: l = 40.01 um is outside 0.5 .. 40 um}
    cmfb-r-off-grid     {lunt_cmfb R1 l 0.505 lunt_cmfb R2 l 0.505}                                       {R1: w or l is off the 10 nm grid}
    cmfb-r-b-negative   {lunt_cmfb R1 b -1 lunt_cmfb R2 b -1}                                             {R1: b = -1 is outside 0 .. 40}
    cmfb-r-b-high       {lunt_cmfb R1 b 41 lunt_cmfb R2 b 41}                                             {R1: b = 41 is outside 0 .. 40}
    cmfb-r-b-fraction   {lunt_cmfb R1 b 1.5 lunt_cmfb R2 b 1.5}                                           {R1: b = 1.5 is not a whole number}
    cmfb-r2-other       {lunt_cmfb R2 b 1}                                                                {R2: b = 1 differs from R1's 0}
    cmfb-c-small        {lunt_cmfb C1 w 4.99 lunt_cmfb C1 l 4.99}                                         {C1: 4.99 um is outside 5 .. 30 um}
    cmfb-c-large        {lunt_cmfb C1 w 30.01 lunt_cmfb C1 l 30.01}                                       {C1: 30.01 um is outside 5 .. 30 um}
    cmfb-c-not-square   {lunt_cmfb C1 l 5.1}                                                              {C1: 5 um x 5.1 um is not square}
    cmfb-c-off-grid     {lunt_cmfb C1 w 5.005 lunt_cmfb C1 l 5.005}                                       {C1: 5.005 um is off the 10 nm grid}
    cmfb-c2-other       {lunt_cmfb C2 w 6.0 lunt_cmfb C2 l 6.0}                                           {C2: w = 6.0 differs from C1's 5.0}
    cmfb-net-other      {lunt_cmfb M2 g {"vcm"}}                                                          {M2: g is on vcm, the topology has avg}
    cmfb-plates-swapped {lunt_cmfb C1 plus {"outp"} lunt_cmfb C1 minus {"avg"}}                           {C1: plus is on outp, the topology has avg}
    cmfb-model-other    {lunt_cmfb R1 model {"rhigh"}}                                                    {R1: model rhigh is not rppd}
    cmfb-device-other   {lunt_cmfb rename M5 M6}                                                          {lunt_cmfb: devices}
}

# One Python run reads every copy through both scripts' rules (lunt_ota's sizes_of and lunt_cmfb's) and
# prints one line each: NAME accepted, or NAME refused: REASON.
set driver [spit $tmp/rules.py [string map [list @LAYOUT@ $layoutdir] {
import sys
import klayout.db
sys.dont_write_bytecode = True
sys.modules["pya"] = klayout.db
sys.path.insert(0, "@LAYOUT@")
import draw, lunt_ota, lunt_cmfb
for arg in sys.argv[1:]:
    name, path = arg.split("=", 1)
    try:
        cells = draw.load_cells(path)
        lunt_ota.sizes_of(cells)
        lunt_cmfb.sizes_of(cells)
        print(name, "accepted")
    except draw.SizesError as error:
        print(name, "refused:", error)
}]]
set arguments [list small=$small large=$large sizer=$sizer upper=$upper missing=$tmp/nothing.json garbled=[spit $tmp/garbled.json "{\"cells\": "]]
foreach {name edits -} $refusals { lappend arguments $name=[variant $name $edits] }
lassign [run $tmp/rules $python $driver {*}$arguments] rules_status rules_output
set verdicts [dict create]
foreach line [split $rules_output \n] {
    if {[regexp {^(\S+) (accepted|refused: .*)$} $line -> name v]} { dict set verdicts $name $v }
}
proc verdict_of {name} {
    global verdicts rules_status rules_output
    if {$rules_status ne "0"} { error "the rules driver failed (exit $rules_status): $rules_output" }
    if {![dict exists $verdicts $name]} { error "the rules driver printed nothing for $name" }
    return [dict get $verdicts $name]
}

test rules-test-files {the four test sizes files keep every rule} -body {
    list [verdict_of small] [verdict_of large] [verdict_of sizer] [verdict_of upper]
} -result {accepted accepted accepted accepted}

foreach {name edits words} $refusals {
    test rules-$name "a copy with [list $edits] is refused: $words" -body {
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

# The hand sizes have fingers of 2 to 4 um: both scripts refuse them, exit 1 with one line on stderr, no GDS.
test rules-hand-sizes {klayout with either script refuses blocks/lunt_vga/hand-sizes.json and writes no GDS} -body {
    lmap cell {lunt_ota lunt_cmfb} {
        lassign [run $tmp/hand-$cell klayout -zz -r [file join $layoutdir $cell.py] -rd sizes=$hand \
                     -rd out=$tmp/hand-$cell.gds] status output
        list $status [string match "$cell: sizes refused: lunt_ota M10: w = 2 um over ng = 1 is 2 um a finger, not 5 um" \
                          [string trim $output]] [file exists $tmp/hand-$cell.gds]
    }
} -result {{1 1 0} {1 1 0}}

# ---------------------------------------------------------------- the picks of draw.py

# Fake plans and rows stand in for drawn ones: a plan's area and its pair's centroid distance are given.
set picks [spit $tmp/picks.py [string map [list @LAYOUT@ $layoutdir] {
import sys
import klayout.db
sys.dont_write_bytecode = True
sys.modules["pya"] = klayout.db
sys.path.insert(0, "@LAYOUT@")
import draw, lunt_ota

class Box:
    def __init__(self, w, h): self.w, self.h = w, h
    def width(self): return self.w
    def height(self): return self.h

class Plan:
    def __init__(self, name, area, apart):
        self.name, self.area = name, area
        self.fingers = [("A", -apart / 2, 0.0), ("B", apart / 2, 0.0)]
    def bbox(self): return Box(self.area, 1.0)

def smallest(*plans):
    return draw.smallest([(p, [p]) for p in plans], [("A", "B")])[0].name

class Wide:
    def __init__(self, width): self.width = width

def choose(widths, target):
    found = draw.choose(lambda n: [Wide(widths[n])] if n in widths else None, sorted(widths), target, "test")
    return found[0].width

def sums(moments):
    labels = draw.improve(moments, draw.balance(moments))
    a = sum(m for m, k in moments if labels[k] == "A")
    b = sum(m for m, k in moments if labels[k] == "B")
    return "%g %g" % (a, b)

case = sys.argv[1]
if case == "smallest-slack":
    print(smallest(Plan("big", 100, 0.0), Plan("small", 50, 0.2)), smallest(Plan("small", 50, 0.2), Plan("big", 100, 0.0)))
elif case == "smallest-match":
    print(smallest(Plan("big", 100, 0.0), Plan("small", 50, 0.3)), smallest(Plan("small", 50, 0.3), Plan("big", 100, 0.0)))
elif case == "choose":
    print(choose({1: 80.0, 2: 40.0, 3: 30.0}, 50.0), choose({1: 80.0, 2: 60.0, 3: 70.0}, 50.0),
          choose({1: 80.0, 2: 70.0, 3: 60.0}, 50.0))
elif case == "balance":
    print(sums([(5, 0), (4, 1), (3, 2), (2, 3)]), "/", sums([(2, 0), (3, 1), (4, 2), (5, 3)]), "/",
          sums([(8, 0), (7, 1), (6, 2), (5, 3), (4, 4)]))
elif case == "share":
    print(draw.share(3, [14, 14]), draw.share(3, [1, 3]), draw.share(3, [3, 1]), draw.share(0, [2, 5]))
}]]

proc pick {case} {
    global tmp python picks
    lassign [run $tmp/picks $python $picks $case] status output
    if {$status ne "0"} { error "the picks driver failed (exit $status): $output" }
    return $output
}

test pick-smallest-slack {of two plans, the smaller wins when its pair is within 0.25 um of the best match, in either order} -body {
    pick smallest-slack
} -result {small small}

test pick-smallest-match {a plan whose pair is 0.3 um further apart loses to a larger, better matched one, in either order} -body {
    pick smallest-match
} -result {big big}

test pick-choose {the first row count that fits the target wins, else the narrowest, in either order of widths} -body {
    pick choose
} -result {40.0 60.0 60.0}

test pick-balance {the slot labels split the moments evenly, whatever order the slots come in} -body {
    pick balance
} -result {7 7 / 7 7 / 15 15}

test pick-share {whole shares in proportion, the largest remainders first, the first of equal ones first} -body {
    pick share
} -result {[2, 1] [1, 2] [2, 1] [0, 0]}

# ---------------------------------------------------------------- built and extracted

# A project root in TMP/NAME: links to the checkout's Makefile, bin, lunt, signoff and rules, and blocks/lunt_vga
# of links but for its layout folder, which is copied; its own build/ folder.
proc project {name} {
    global root tmp
    set dir [file join $tmp $name]
    file mkdir [file join $dir blocks lunt_vga]
    foreach entry {Makefile bin lunt signoff rules} {
        file link -symbolic [file join $dir $entry] [file join $root $entry]
    }
    foreach entry [glob -directory [file join $root blocks lunt_vga] *] {
        set target [file join $dir blocks lunt_vga [file tail $entry]]
        if {[file tail $entry] eq "layout"} {
            file copy $entry $target
        } else {
            file link -symbolic $target $entry
        }
    }
    return $dir
}

# make SIZES=... netlist layout (or the GDS and netlist of the cells named), then signoff extract; returns
# {status output}.
proc build {dir sizes {cells {lunt_ota lunt_cmfb}}} {
    set targets [lmap c $cells { list build/netlist/$c.spice build/gds/$c.gds }]
    lassign [run $dir/tmp make -C $dir SIZES=$sizes {*}[concat {*}$targets]] status output
    if {$status ne "0"} { return [list $status $output] }
    set here [pwd]
    cd $dir
    try {
        lassign [run $dir/tmp signoff extract signoff/vga.toml {*}$cells] status more
    } finally { cd $here }
    return [list $status "$output\n$more"]
}

# The sum of w l over a cell's devices in a sizes file (um2): the hand figure of the scripts' device area. An
# rppd has b + 1 segments of l, and the kit's PCell draws each of its b bends w by 2 w + 0.18 um (0.18 um is the
# PCell's default poly space).
proc hand_area {sizes cell} {
    package require json
    set devices [dict get [json::json2dict [slurp $sizes]] cells $cell devices]
    set sum 0.0
    dict for {name dev} $devices {
        set w [dict get $dev w]
        set l [dict get $dev l]
        set b [expr {[dict get $dev model] eq "rppd" ? [dict get $dev b] : 0}]
        set sum [expr {$sum + $w * ($l * ($b + 1) + $b * (2 * $w + 0.18))}]
    }
    return $sum
}

# The figure a layout script printed: "CELL: device area X um2" and the like.
proc printed {output cell what} {
    if {![regexp "$cell: (?:\[^\\n\]*; )?$what (\[0-9.\]+) um2" $output -> value]} {
        error "no '$what' of $cell in the build's output"
    }
    return $value
}

# The footprint measured on the GDS: Activ of every region that holds a gate, plus MIM and PolyRes (um2).
set footprint [spit $tmp/footprint.py {
import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
top = ly.top_cell()
def region(n, d):
    index = ly.find_layer(n, d)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
activ = region(1, 0)
mos = activ.interacting(region(5, 0) & activ)
print("%.1f" % ((mos.area() + region(36, 0).area() + region(128, 0).area()) * ly.dbu ** 2))
}]

foreach {case sizes} [list small $small large $large sizer $sizer upper $upper committed $committed] {
    set named [string range $sizes [string length $root/] end]
    set dir [project $case]
    set built($case) [build $dir $sizes]
    set netlist($case) [file join $dir build extracted lunt_ota.spice]
    set gds($case) [file join $dir build gds]

    test layout-$case-build "make netlist layout and signoff extract run on $named" -body {
        lindex $built($case) 0
    } -result 0

    test layout-$case-coupling "every pair's coupling to each third net of the extracted lunt_ota ($named) agrees" -body {
        set rows [coupling::rows [coupling::read $netlist($case)] $pairs]
        foreach w [coupling::worst $rows $pairs] {
            lassign $w a b n m ca cb diff
            puts "layout-$case: $a/$b largest mismatch [fF $diff] fF, to $n/$m ([fF $ca] fF against [fF $cb] fF)"
        }
        llength [lsearch -all -index 8 $rows 0]
    } -result 0

    test layout-$case-coupling-cmfb "lunt_cmfb's outp and outn couple alike to each third net ($named)" -body {
        set cmfb_pairs {{outp outn}}
        set rows [coupling::rows [coupling::read [file join $dir build extracted lunt_cmfb.spice]] $cmfb_pairs]
        foreach w [coupling::worst $rows $cmfb_pairs] {
            lassign $w a b n m ca cb diff
            puts "layout-$case: lunt_cmfb $a/$b largest mismatch [fF $diff] fF, to $n/$m ([fF $ca] fF against [fF $cb] fF)"
        }
        llength [lsearch -all -index 8 $rows 0]
    } -result 0

    test layout-$case-device-area "each script's device area is the sizes' sum of w l ($named)" -body {
        lmap cell {lunt_ota lunt_cmfb} {
            set drawn [printed [lindex $built($case) 1] $cell "device area"]
            set hand [hand_area $sizes $cell]
            expr {abs($drawn - $hand) <= 0.1 ? "equal" : "$drawn against $hand"}
        }
    } -result {equal equal}

    test layout-$case-footprint "each script's footprint is the GDS's MOS diffusion, MIM and PolyRes ($named)" -body {
        lmap cell {lunt_ota lunt_cmfb} {
            set drawn [printed [lindex $built($case) 1] $cell footprint]
            lassign [run $tmp/fp $python $footprint [file join $gds($case) $cell.gds]] status measured
            expr {$status eq "0" && abs($drawn - $measured) <= 0.2 ? "equal" : "$drawn against $measured"}
        }
    } -result {equal equal}

    test layout-$case-centroids "the common-centroid pairs share their centroid to the nm ($named)" -body {
        set lines [regexp -all -inline {(lunt_\w+): centroids (M\d+) \([^)]*\) (M\d+) \([^)]*\) um, ([0-9.]+) um apart} \
                       [lindex $built($case) 1]]
        set out {}
        foreach {- cell a b apart} $lines {
            if {"$cell $a $b" in {{lunt_ota M8 M9} {lunt_ota M5 M8}}} continue
            if {$apart ne "0.000"} { lappend out "$cell $a/$b $apart um" }
        }
        list [expr {[llength $lines] / 5}] $out
    } -result {7 {}}

    test layout-$case-centroid-m1 "lunt_cmfb's tail M1 has its centroid on the axis to the nm (sizes-$case.json)" -body {
        if {![regexp {lunt_cmfb: centroid M1 \((-?[0-9.]+), } [lindex $built($case) 1] -> x]} {
            error "no centroid of M1 in the build's output"
        }
        expr {abs($x) < 0.0005}
    } -result 1

    test layout-$case-guard-ring "rules/guard_ring.py passes both cells ($named)" -body {
        lmap cell {lunt_ota lunt_cmfb} {
            lassign [run $tmp/gr $python [file join $root rules guard_ring.py] [file join $gds($case) $cell.gds] $cell] status output
            list $status [regexp "^guard_ring: $cell: PASS" [lindex [split $output \n] end]]
        }
    } -result {{0 1} {0 1}}

    test layout-$case-wide-line-space "rules/wide_line_space.py passes both cells ($named)" -body {
        lmap cell {lunt_ota lunt_cmfb} {
            lassign [run $tmp/ws $python [file join $root rules wide_line_space.py] [file join $gds($case) $cell.gds] $cell] status output
            list $status [regexp "^wide_line_space: $cell: PASS" [lindex [split $output \n] end]]
        }
    } -result {{0 1} {0 1}}
}

# ---------------------------------------------------------------- the output stack's pad beside the plate

# The planted fault on the committed sizes, whose lunt_ota takes plan "side". By the script's arithmetic the
# plate's Metal5 edge lies 0.6 um and the pad's 1.54 - 0.73 um from the MIM's inner edge, 0.21 um apart over the
# pad's 1.46 um, at both plates and mirrored about the axis.
set pad_dir [project pad-beside-plate]
set pad_patch [file join $root tests cases lunt_ota-pad-beside-plate.patch]
set pad_built [run $tmp/patch-pad patch -p1 -d $pad_dir -i $pad_patch]
if {[lindex $pad_built 0] eq "0"} {
    set pad_built [run $pad_dir/tmp make -C $pad_dir SIZES=$committed build/gds/lunt_ota.gds]
}

test layout-pad-beside-plate "the copy with the output stack's Metal5 pad 0.21 um from the plate fails M5.e at both plates (blocks/lunt_vga/sizes.json)" -body {
    if {[lindex $pad_built 0] ne "0"} { error "the copy was not built: [lindex $pad_built 1]" }
    lassign [run $tmp/ws $python [file join $root rules wide_line_space.py] [file join $pad_dir build gds lunt_ota.gds] lunt_ota] \
        status output
    set found [regexp -all -inline -line {M5\.e: ([0-9.]+) um apart over a run of ([0-9.]+) um, at \((-?[0-9.]+), (-?[0-9.]+)\) um} $output]
    set spaces [lmap {- apart run x y} $found { list $apart $run }]
    set mirrored [expr {[llength $found] == 10 && [lindex $found 3] == -[lindex $found 8] && [lindex $found 4] == [lindex $found 9]}]
    list $status $spaces $mirrored [lindex [split $output \n] end]
} -result {1 {{0.210 1.460} {0.210 1.460}} 1 {wide_line_space: lunt_ota: FAIL, 2 findings}}

# ---------------------------------------------------------------- wires moved

# Planted faults: name, sizes, the pair that must fail, the patch. Each moves one or two Metal3 columns on the
# left half only. The x1 swap builds only where R1's bottom-head Metal2 clears the vss one, as with the 1 um
# wide rppd of sizes-sizer.json; with the 0.5 um one of sizes-small.json it shorts x1 to vss.
set context {@@ -310,6 +310,7 @@
     columns = [(net, -(COLUMN_X0 + i * PITCH)) for i, net in enumerate(COLUMNS)]
     half = band_half_width(s) if plan == "top" else band_plan(s, plan, rows, 0.0)["half"]
     block = draw.Block(d, rows, columns, SWAP, half_width=max(resistor_half(s) + 0.6, half - draw.Block.RING - 0.6))
+@LINE@
     y = block.place_rows(ROW_GAP, ROW_GAP)
     block.draw_columns()
     g = band_plan(s, plan, rows, y)
}
set header "--- a/blocks/lunt_vga/layout/lunt_ota.py\n+++ b/blocks/lunt_vga/layout/lunt_ota.py\n"
set moved {Deliberate test bug for tests/layout.test, applied to a copy of the layout scripts and never to
the checkout: it moves lunt_ota's left outp column (Metal3) from 2.0 um to 6.2 um left of the axis, beside
the cmc column, and leaves the right outn column where it is. The coupling test must fail on the copy.
}
append moved $header [string map [list @LINE@ \
    {    block.columns = [(n, -6.2 if (n, side) == ("outp", "L") else x, side) for n, x, side in block.columns]}] $context]
set swapped_x1 {Deliberate test bug for tests/layout.test, applied to a copy of the layout scripts and never to
the checkout: it swaps lunt_ota's left x1 and outp columns (Metal3), x1 to 2.0 um and outp to 1.3 um left of
the axis, so that x1 runs between outp and inp while x2 keeps its place next to the axis on the right. The
coupling test must fail on the copy.
}
append swapped_x1 $header [string map [list @LINE@ \
    {    block.columns = [(n, {"x1": -2.0, "outp": -1.3}.get(n, x) if side == "L" else x, side) for n, x, side in block.columns]}] $context]
set swapped_inp {Deliberate test bug for tests/layout.test, applied to a copy of the layout scripts and never to
the checkout: it swaps lunt_ota's left inp and vss columns (Metal3), inp to 3.4 um and vss to 2.7 um left of
the axis, so that inp runs beside the tail column while on the right the vss column still lies between inn
and tail. The coupling test must fail on the copy.
}
append swapped_inp $header [string map [list @LINE@ \
    {    block.columns = [(n, {"inp": -3.4, "vss": -2.7}.get(n, x) if side == "L" else x, side) for n, x, side in block.columns]}] $context]
set planted [list \
    moved-wire $small {outp outn} $moved \
    moved-wire-committed $committed {outp outn} $moved \
    swapped-x1 $sizer {x1 x2} $swapped_x1 \
    swapped-inp $small {inp inn} $swapped_inp]

foreach {name sizes pair patch} $planted {
    set mutant($name) [project $name]
    set patched [run $tmp/patch-$name patch -p1 -d $mutant($name) -i [spit $tmp/$name.patch $patch]]
    set built($name) [expr {[lindex $patched 0] eq "0" ? [build $mutant($name) $sizes lunt_ota] : $patched}]

    test layout-$name "the copy with [lindex $pair 0]'s run moved ([string range $sizes [string length $root/] end]) builds, extracts and fails the coupling test on [join $pair /]" -body {
        if {[lindex $built($name) 0] ne "0"} { error "the copy was not built: [lindex $built($name) 1]" }
        set path [file join $mutant($name) build extracted lunt_ota.spice]
        lassign [coupling::verdict $path $pairs] verdict bad
        set w [lindex [coupling::worst [coupling::rows [coupling::read $path] $pairs] [list $pair]] 0]
        puts "layout-$name: [join $pair /] largest mismatch [fF [lindex $w 6]] fF, to [lindex $w 2]/[lindex $w 3]"
        list $verdict [expr {[lsearch -index 0 $bad [lindex $pair 0]] >= 0}]
    } -result {fail 1}
}

file delete -force $tmp
cleanupTests
