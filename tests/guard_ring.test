# tests/guard_ring.test: rules/guard_ring.py on a lunt_ota drawn here, on edited copies and on test-made layouts
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set rule [file join $root rules guard_ring.py]
set edit [file join $root tests guard_ring_edit.py]
set small [file join $root tests cases sizes-small.json]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "/opt/eda/bin/python3"}]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-guard-ring-test-[pid]]
set env(TMPDIR) [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set runs 0
file delete -force $tmp
file mkdir $tmp
# the kit's PCell library writes fixed file names under TMPDIR, so the klayout runs here use a folder of their own
set env(TMPDIR) $tmp
set built [file join $tmp lunt_ota.gds]

proc spit {path bytes} {
    set f [open $path wb]
    try { puts -nonewline $f $bytes } finally { close $f }
    return $path
}

# Waits for a pipeline opened by [open |...]; returns {exit-status output}.
proc finish {chan} {
    set output [read $chan]
    set status [catch {close $chan} message options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "$code $message"}]
    }
    return [list $status [string trimright $output \n]]
}

# Opens a pipeline with TMPDIR set to a folder of its own: the kit's SG13_dev library writes fixed-name files
# into the temporary folder while KLayout starts, so two KLayout runs sharing one folder can fail each other.
proc start {folder cmd} {
    global env
    file mkdir $folder
    set saved $env(TMPDIR)
    set env(TMPDIR) $folder
    try { return [open |[concat $cmd [list 2>@1]] r] } finally { set env(TMPDIR) $saved }
}

proc run {args} {
    global tmp
    return [finish [start $tmp/run-[incr ::runs] $args]]
}

# The edit script: writes DIR/NAME.gds for each edit; returns its output, or raises an error with it.
proc edits {names {src ""}} {
    global edit tmp
    set cmd [list klayout -zz -r $edit -rd outdir=$tmp -rd edits=[join $names ,]]
    if {$src ne ""} { lappend cmd -rd src=$src -rd cell=lunt_ota }
    lassign [run {*}$cmd] status output
    if {$status ne "0"} { error "tests/guard_ring_edit.py failed (exit $status): $output" }
    return $output
}

# Runs the check, documented form, on each {key gds cell}, two runs at a time; result(key) = {exit-status output}.
proc checks {cases} {
    global rule result tmp
    for {set i 0} {$i < [llength $cases]} {incr i 2} {
        set chans {}
        foreach c [lrange $cases $i [expr {$i + 1}]] {
            lassign $c key gds cell
            set cmd [list klayout -zz -r $rule]
            if {$gds ne ""} { lappend cmd -rd gds=$gds }
            if {$cell ne ""} { lappend cmd -rd cell=$cell }
            lappend chans $key [start $tmp/run-$key $cmd]
        }
        foreach {key chan} $chans { set result($key) [finish $chan] }
    }
}

proc findings {output} {
    return [lrange [split $output \n] 0 end-1]
}

# ---- draw lunt_ota, make every copy and test-made layout, then run every check ----
lassign [run klayout -zz -r [file join $root blocks lunt_vga layout lunt_ota.py] -rd sizes=$small -rd out=$built] \
    drawn drawn_note
set missing_built "lunt_ota was not drawn from tests/cases/sizes-small.json (exit $drawn): $drawn_note"
set have_built [expr {$drawn eq "0" && [file exists $built]}]
set demos {demo demo_gap_1um demo_gap_10nm demo_corner demo_m1cut_10nm demo_label_off demo_rings_1_2 demo_rings_2_1 demo_no_device demo_one_cont demo_no_cont
    demo_m1_split_1_2 demo_m1_split_2_1 demo_rings_tie_tall_left demo_rings_tie_tall_right demo_m1_split_tie_wide_left
    demo_m1_split_tie_wide_right demo_m1_split_tie_thin_left demo_m1_split_tie_thin_right}
set copies {gap m1cut m1strip noring move nolabel pcell_activ}
set made_demos [catch {edits $demos} demos_note]
set made_copies [expr {$have_built ? [catch {edits [concat count expect $copies] $built} copies_note] : 2}]
set fingers [expr {$made_copies == 0 && [regexp {fingers = (\d+)} $copies_note -> n] ? $n : -1}]
spit $tmp/text.gds "this is a text file, not a GDS stream\n"
if {!$made_demos} {
    set f [open $tmp/demo.gds rb]; set head [read $f 600]; close $f
    spit $tmp/truncated.gds $head
}
set cases {}
if {$have_built} { lappend cases [list built $built lunt_ota] }
if {$made_copies == 0} { foreach c $copies { lappend cases [list $c $tmp/$c.gds lunt_ota] } }
if {!$made_demos} {
    foreach d $demos { lappend cases [list $d $tmp/$d.gds guard_demo] }
    lappend cases [list truncated $tmp/truncated.gds guard_demo] [list unknown_cell $tmp/demo.gds lunt_nothing]
}
lappend cases [list missing $tmp/nothing.gds lunt_ota] [list text $tmp/text.gds lunt_ota] [list no_cell_arg $tmp/text.gds ""]
checks $cases

# The result of one case, or an error saying why it was not made.
proc got {key} {
    global result made_copies made_demos copies_note demos_note missing_built
    if {[info exists result($key)]} { return $result($key) }
    if {$made_copies == 2} { error $missing_built }
    if {$made_copies == 1} { error $copies_note }
    error $demos_note
}

# The findings that an edit must give: one line WHAT for each device that tests/guard_ring_edit.py expects
# outside, from its box queries on the drawn lunt_ota. An edit that puts no device outside is an error.
proc expected {edit what} {
    global copies_note
    got $edit
    if {![regexp -line "^expect $edit: (.*)\$" $copies_note -> points]} { error "no expectation for $edit" }
    set out [lmap {- x y} [regexp -all -inline {\(([-0-9.]+), ([-0-9.]+)\)} $points] {
        format "guard_ring: lunt_ota: device at (%s, %s) um %s" $x $y $what
    }]
    if {![llength $out]} { error "the edit $edit puts no device outside" }
    return $out
}

# 1 when two lists of lines hold the same lines, whatever their order; else what is missing and extra.
proc same {lines want} {
    set missing {}
    set extra {}
    foreach l $want { if {$l ni $lines} { lappend missing $l } }
    foreach l $lines { if {$l ni $want} { lappend extra $l } }
    if {[llength $lines] == [llength $want] && ![llength $missing] && ![llength $extra]} { return 1 }
    return [list [llength $lines] lines against [llength $want] missing $missing extra $extra]
}

# ---- 1: the drawn lunt_ota passes ----
test guard_ring-1.1 {the drawn lunt_ota passes, one line, every device counted (ng of its nmos and pmos PCells)} -body {
    if {!$have_built} { error $missing_built }
    lassign [got built] status output
    list $status [regexp {^guard_ring: lunt_ota: PASS, (\d+) devices inside one ring tied to vss$} $output -> n] \
        [expr {$fingers > 0 && $n == $fingers}]
} -result {0 1 1}

test guard_ring-1.2 {the second form, $PYTHON_EXE rules/guard_ring.py PATH NAME, passes the drawn lunt_ota alike} -body {
    if {!$have_built} { error $missing_built }
    lassign [run $python $rule $built lunt_ota] status output
    list $status [expr {$output eq [lindex [got built] 1]}]
} -result {0 1}

# ---- 2: a 1 um gap cut through the outer ring's bottom bar ----
# The gap opens the ring's bottom hole. The devices expected outside are the gates inside the box between the
# ring's bottom bar, its first strip and its side bars. Each case below also holds the check's exit status
# on the whole layout, 0.
test guard_ring-2.1 {a 1 um gap through the outer ring fails every device of the opened hole and no other} -body {
    lassign [got gap] status output
    set want [expected gap "lies outside the ring"]
    list [lindex [got built] 0] $status [same [findings $output] $want] \
        [expr {[lindex [split $output \n] end] eq "guard_ring: lunt_ota: FAIL, [llength $want] findings"}]
} -result {0 1 1 1}

test guard_ring-2.2 {the second form gives the same lines on the copy with the gap} -body {
    lassign [got gap] - expected
    lassign [run $python $rule $tmp/gap.gds lunt_ota] status output
    list $status [expr {$output eq $expected}]
} -result {1 1}

# The copy keeps its PCell cells, and the ptap1 cell of the ring's bottom and top bars has no Activ in the file.
# KLayout with the kit loaded redraws that cell from SG13_dev on reading; the check unregisters the libraries
# first and judges the file. Both holes at the bars open: the devices expected outside are the gates inside the
# box above the bottom bar and the box below the top bar.
test guard_ring-2.3 {a ring bar whose PCell cell lost its Activ in the file fails the devices of both opened holes, in both forms alike} -body {
    lassign [got pcell_activ] status output
    set want [expected pcell_activ "lies outside the ring"]
    lassign [run $python $rule $tmp/pcell_activ.gds lunt_ota] - second
    list [lindex [got built] 0] $status [same [findings $output] $want] [expr {$second eq $output}]
} -result {0 1 1 1}

# ---- 3: no ring ----
test guard_ring-3.1 {a copy with all ptap diffusion removed fails: no ring, and every device outside} -body {
    lassign [got noring] status output
    set lines [findings $output]
    list $status [lindex $lines 0] [expr {[llength [lsearch -all $lines "*lies outside the ring"]] == $fingers}]
} -result {1 {guard_ring: lunt_ota: no closed ring of ptap diffusion (Activ 1/0 and pSD 14/0 outside NWell 31/0) in the cell} 1}

# ---- 4: one instance outside ----
# The devices expected outside are the gates of the moved instance's cell, placed where the edit puts it.
test guard_ring-4.1 {a copy with its lowest nmos instance moved 10 um left of the ring fails on that instance's fingers only} -body {
    lassign [got move] status output
    set want [expected move "lies outside the ring"]
    list [lindex [got built] 0] $status [same [findings $output] $want]
} -result {0 1 1}

# ---- 5: the ring's Metal1 cut, diffusion whole ----
test guard_ring-5.1 {a 1 um cut through the ring's Metal1 only fails every device of the opened hole and no other} -body {
    lassign [got m1cut] status output
    set want [expected m1cut "lies inside the ring's diffusion but outside a closed loop of its Metal1"]
    list [lindex [got built] 0] $status [same [findings $output] $want]
} -result {0 1 1}

# A cut in the Metal1 of the first strip joins two holes of the ring's Metal1 into one closed hole: by the
# check's definition (rules/guard_ring.py) every device still lies inside the ring's Metal1, and the copy passes.
test guard_ring-5.2 {a 1 um cut through the Metal1 of a strip between two rows, not across the ring path, passes} -body {
    lassign [got m1strip] status output
    list $status [regexp {^guard_ring: lunt_ota: PASS, (\d+) devices inside one ring tied to vss$} $output -> n] \
        [expr {$n == $fingers}]
} -result {0 1 1}

# ---- 6: no vss label ----
test guard_ring-6.1 {a copy without the vss label fails} -body {
    lassign [got nolabel] status output
    list $status $output
} -result {1 {guard_ring: lunt_ota: no vss label (Metal1 label 8/25 or pin 8/2) on the ring's Metal1
guard_ring: lunt_ota: FAIL, 1 finding}}

# ---- 7: inputs the check cannot judge ----
test guard_ring-7.1 {a missing GDS fails with its path} -body {
    got missing
} -result [list 2 "guard_ring: error: no GDS file at $tmp/nothing.gds"]

test guard_ring-7.2 {a text file named .gds fails: not a GDS stream} -body {
    got text
} -result [list 2 "guard_ring: error: $tmp/text.gds is not a GDS stream: it does not begin with a GDS HEADER record"]

test guard_ring-7.3 {a GDS cut short after 600 bytes fails: KLayout cannot read it} -body {
    lassign [got truncated] status output
    list $status [string match "guard_ring: error: cannot read $tmp/truncated.gds as GDS: *" $output] \
        [llength [split $output \n]]
} -result {2 1 1}

test guard_ring-7.4 {an unknown cell name fails and names the file's top cells} -body {
    got unknown_cell
} -result [list 2 "guard_ring: error: no cell lunt_nothing in $tmp/demo.gds (its top cells: guard_demo)"]

test guard_ring-7.5 {a run without -rd cell fails with the usage} -body {
    got no_cell_arg
} -result {2 {guard_ring: error: usage: klayout -zz -r rules/guard_ring.py -rd gds=PATH -rd cell=NAME}}

# ---- 8: test-made layouts: one nmos PCell inside four ptap1 bars ----
test guard_ring-8.1 {a test-made ring of four ptap1 bars around one nmos, tied to vss, passes} -body {
    got demo
} -result {0 {guard_ring: guard_demo: PASS, 1 device inside one ring tied to vss}}

set demo_open {1 {guard_ring: guard_demo: no closed ring of ptap diffusion (Activ 1/0 and pSD 14/0 outside NWell 31/0) in the cell
guard_ring: guard_demo: device at (1.41, 2.00) um lies outside the ring
guard_ring: guard_demo: FAIL, 2 findings}}

test guard_ring-8.2 {the right bar moved up 1 um leaves a gap and fails} -body {
    got demo_gap_1um
} -result $demo_open

test guard_ring-8.3 {the right bar moved up 10 nm, one grid step past touching, fails} -body {
    got demo_gap_10nm
} -result $demo_open

test guard_ring-8.4 {bars that touch only at a corner close no ring (the diffusion finding, not the Metal1 one)} -body {
    got demo_corner
} -result $demo_open

test guard_ring-8.5 {a 10 nm cut through the bottom bar's Metal1, diffusion whole, fails} -body {
    got demo_m1cut_10nm
} -result {1 {guard_ring: guard_demo: device at (1.41, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.6 {a vss label on Metal1 that does not touch the ring's Metal1 fails} -body {
    got demo_label_off
} -result {1 {guard_ring: guard_demo: no vss label (Metal1 label 8/25 or pin 8/2) on the ring's Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

# Two rings, each tied to vss: the check takes the ring with more devices and fails the device of the other,
# whichever ring comes first. Left ring: x from -0.78 um to 4.78 um; right ring from 8.78 um (rings_1_2) or
# 11.78 um (rings_2_1); tests/guard_ring_edit.py places them.
test guard_ring-8.7 {two rings, 1 device left and 2 right: the left device fails} -body {
    got demo_rings_1_2
} -result {1 {guard_ring: guard_demo: device at (1.41, 2.00) um lies outside the ring
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.8 {two rings, 2 devices left and 1 right: the right device fails} -body {
    got demo_rings_2_1
} -result {1 {guard_ring: guard_demo: device at (13.96, 2.00) um lies outside the ring
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.9 {a ring with no MOS device fails} -body {
    got demo_no_device
} -result {1 {guard_ring: guard_demo: no MOS device (GatPoly 5/0 over Activ 1/0) in cell guard_demo
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.10 {a ring that keeps one Cont under its Metal1 passes} -body {
    got demo_one_cont
} -result {0 {guard_ring: guard_demo: PASS, 1 device inside one ring tied to vss}}

test guard_ring-8.11 {a ring with no Cont fails} -body {
    got demo_no_cont
} -result {1 {guard_ring: guard_demo: the ring holds no Cont 6/0 under its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

# One ring with a ptap strip across it makes two holes. A 0.2 um cut along the middle of the strip and through the
# bars above and below it splits the ring's Metal1 into two closed loops, one a hole, each with Cont and a vss
# label. All devices lie inside the ring, so the only finding is the Metal1 one. Left hole 4 um wide for one
# device, 7 um for two; tests/guard_ring_edit.py draws them.
test guard_ring-8.12 {Metal1 split into two loops, 1 device left and 2 right: the left device fails} -body {
    got demo_m1_split_1_2
} -result {1 {guard_ring: guard_demo: device at (1.41, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.13 {Metal1 split into two loops, 2 devices left and 1 right: the right device fails} -body {
    got demo_m1_split_2_1
} -result {1 {guard_ring: guard_demo: device at (9.19, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

# Two rings of one device each tie, and the ring with the lowest bounding box wins. The tall ring reaches 1 um
# below and above the short one. KLayout 0.30.8 yields these merged polygons by their top edge, so taking the first
# in its order would pick the short ring in both placements.
test guard_ring-8.14 {tied rings, the tall one left and lower: the device of the short right ring fails} -body {
    got demo_rings_tie_tall_left
} -result {1 {guard_ring: guard_demo: device at (10.96, 2.00) um lies outside the ring
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.15 {tied rings, the tall one right and lower: the device of the short left ring fails} -body {
    got demo_rings_tie_tall_right
} -result {1 {guard_ring: guard_demo: device at (1.41, 2.00) um lies outside the ring
guard_ring: guard_demo: FAIL, 1 finding}}

# Two Metal1 loops of one device each tie, split as in guard_ring-8.12. With holes 7 um and 4 um wide both loops
# have the same bottom edge, and the left loop wins.
test guard_ring-8.16 {tied Metal1 loops, the wide hole left: the device of the right hole fails} -body {
    got demo_m1_split_tie_wide_left
} -result {1 {guard_ring: guard_demo: device at (9.19, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.17 {tied Metal1 loops, the wide hole right: the device of the right hole fails} -body {
    got demo_m1_split_tie_wide_right
} -result {1 {guard_ring: guard_demo: device at (6.19, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

# Both holes 4 um wide, and one loop thinned to the inner half of the bottom and top bars, 0.3 um above the other
# loop's bottom edge and below its top edge. The full loop wins on either side, where KLayout's order by the top
# edge would give the thinned loop.
test guard_ring-8.18 {tied Metal1 loops, the thinned one left: the device of the left hole fails} -body {
    got demo_m1_split_tie_thin_left
} -result {1 {guard_ring: guard_demo: device at (1.41, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

test guard_ring-8.19 {tied Metal1 loops, the thinned one right: the device of the right hole fails} -body {
    got demo_m1_split_tie_thin_right
} -result {1 {guard_ring: guard_demo: device at (6.19, 2.00) um lies inside the ring's diffusion but outside a closed loop of its Metal1
guard_ring: guard_demo: FAIL, 1 finding}}

file delete -force $tmp
cleanupTests
