# lunt/check.tcl: predicted figures against simulated ones, and the saturation check
#
# PSP 103.6 through OSDI in ngspice 45 prints vds, vdss and ids as magnitudes for both NMOS and PMOS, each about
# the device's effective source. The saturation check therefore uses |vds| - |vdss| for both types, and a vds and
# a vdss of opposite signs is a contradiction that fails.
package require Tcl 8.6
package require json
source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] run.tcl]

namespace eval lunt::check {
    namespace export compare line saturation mos_devices read_values predictions \
        bench_deck device_values branch_currents
    variable mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# The one number reader (lunt/number.tcl).
interp alias {} lunt::check::Number {} lunt::number

proc lunt::check::compare {name corner predicted simulated tolerance} {
    set result [dict create name $name corner $corner predicted $predicted simulated $simulated \
        ratio - result fail reason ""]
    set tol [Number $tolerance err]
    if {$err ne "" || $tol < 0} {
        dict set result reason "tolerance [expr {$err ne "" ? $err : "negative: $tolerance"}]"
        return $result
    }
    set p [Number $predicted err]
    if {$err ne ""} { dict set result reason "predicted $err"; return $result }
    set s [Number $simulated err]
    if {$err ne ""} { dict set result reason "simulated $err"; return $result }
    if {$p == 0.0} { dict set result reason "predicted is zero: no ratio"; return $result }
    set ratio [expr {$s / $p}]
    dict set result ratio [format %.4f $ratio]
    if {$s != 0.0 && (($s < 0) != ($p < 0))} {
        dict set result reason "opposite signs: a swapped sense"
        return $result
    }
    set dev [expr {abs($ratio - 1.0)}]
    if {$dev > $tol} {
        dict set result reason [format "off by %.1f %% (limit %.1f %%)" [expr {100.0 * ($ratio - 1.0)}] [expr {100.0 * $tol}]]
        return $result
    }
    dict set result result pass
    dict set result reason [format "within %.1f %%" [expr {100.0 * $tol}]]
    return $result
}

proc lunt::check::line {result} {
    set fields {}
    foreach key {name corner predicted simulated ratio result} {
        set v [dict get $result $key]
        if {$v eq ""} { set v - }
        lappend fields $v
    }
    return "[join $fields { }] ([dict get $result reason])"
}

# DEVICES: a list of dicts with keys name, model, d, g, s, b (as mos_devices returns).
# VALUES: a dict  device-name -> dict with keys vds, vdss (volts, as the simulator printed them).
# Returns a dict: pass (0/1), rows (one dict a device: name model vds vdss headroom result reason),
# excluded (names of shorted dummies), failed (names).
proc lunt::check::saturation {devices values {margin 0.05}} {
    set rows {}; set excluded {}; set failed {}
    if {[llength $devices] == 0} {
        return [dict create pass 0 rows {} excluded {} failed {} reason "no devices"]
    }
    foreach dev $devices {
        set name [dict get $dev name]
        set model [expr {[dict exists $dev model] ? [dict get $dev model] : "-"}]
        set row [dict create name $name model $model vds - vdss - headroom - result fail reason ""]
        if {[dict exists $dev d] && [dict exists $dev g] && [dict exists $dev s]
            && [dict get $dev d] eq [dict get $dev g] && [dict get $dev g] eq [dict get $dev s]} {
            dict set row result excluded
            dict set row reason "shorted dummy: drain, gate and source on [dict get $dev d]"
            lappend excluded $name
            lappend rows $row
            continue
        }
        if {![dict exists $values $name]} {
            dict set row reason "no simulated values"
            lappend failed $name; lappend rows $row; continue
        }
        set v [dict get $values $name]
        set bad ""
        foreach key {vds vdss} {
            set raw ""
            if {[dict exists $v $key]} { set raw [dict get $v $key] }
            set num [Number $raw err]
            if {$err ne ""} { set bad "$key $err"; break }
            set $key $num
            dict set row $key $raw
        }
        if {$bad ne ""} {
            dict set row reason $bad
            lappend failed $name; lappend rows $row; continue
        }
        if {($vds < 0 && $vdss > 0) || ($vds > 0 && $vdss < 0)} {
            dict set row reason "vds and vdss of opposite signs"
            lappend failed $name; lappend rows $row; continue
        }
        set headroom [expr {abs($vds) - abs($vdss)}]
        dict set row headroom [format %.4f $headroom]
        if {$headroom < $margin} {
            dict set row reason [format "headroom %.1f mV < %.1f mV" [expr {1000 * $headroom}] [expr {1000 * $margin}]]
            lappend failed $name
        } else {
            dict set row result pass
            dict set row reason [format "headroom %.1f mV" [expr {1000 * $headroom}]]
        }
        lappend rows $row
    }
    set checked [expr {[llength $devices] - [llength $excluded]}]
    set pass [expr {[llength $failed] == 0 && $checked > 0}]
    return [dict create pass $pass rows $rows excluded $excluded failed $failed \
        reason [expr {$checked > 0 ? "" : "every device excluded"}]]
}

# The MOS instances of a SPICE netlist: a list of dicts name model d g s b params.
# Continuation lines (+) are joined. With CELL, only the lines inside ".subckt CELL ... .ends".
# A line that names a MOS model but is no "Xname d g s b model ..." instance is an error.
proc lunt::check::mos_devices {text {cell ""}} {
    variable mos_models
    set lines {}
    foreach raw [split $text \n] {
        set l [string trim $raw]
        if {[string index $l 0] eq "+"} {
            if {[llength $lines] == 0} { error "continuation line with nothing before it: $raw" }
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set inside [expr {$cell eq ""}]
    set found [expr {$cell eq ""}]
    set devices {}
    foreach l $lines {
        if {$l eq "" || [string index $l 0] in {* $ ;}} continue
        set low [string tolower $l]
        set words [regexp -all -inline {\S+} $low]
        if {[lindex $words 0] eq ".subckt"} {
            if {$cell ne "" && [lindex $words 1] eq [string tolower $cell]} { set inside 1; set found 1 }
            continue
        }
        if {[lindex $words 0] eq ".ends"} { if {$cell ne ""} { set inside 0 }; continue }
        if {!$inside} continue
        set at -1
        foreach m $mos_models {
            set i [lsearch -exact $words $m]
            if {$i >= 0} { set at $i; set model $m; break }
        }
        if {$at < 0} continue
        if {[string index [lindex $words 0] 0] ne "x" || $at != 5} {
            error "MOS line not read as Xname d g s b model: $l"
        }
        set params {}
        foreach w [lrange $words 6 end] {
            if {[regexp {^([a-z_0-9]+)=(.+)$} $w -> k v]} { dict set params $k $v } \
            else { error "MOS parameter not read as name=value ('$w'): $l" }
        }
        set name [lindex [regexp -all -inline {\S+} $l] 0]
        lappend devices [dict create name $name model $model d [lindex $words 1] g [lindex $words 2] \
            s [lindex $words 3] b [lindex $words 4] params $params]
    }
    if {!$found} { error "no .subckt $cell in the netlist" }
    return $devices
}

# "name = value" lines into a dict; a name printed twice with two values is an error.
proc lunt::check::read_values {text} {
    set values {}
    foreach l [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s+=\s+(\S+)\s*$} $l -> k v]} {
            if {[dict exists $values $k] && [dict get $values $k] ne $v} {
                error "$k printed twice: [dict get $values $k] and $v"
            }
            dict set values $k $v
        }
    }
    return $values
}

proc lunt::check::predictions {file cell corner} {
    if {![file readable $file]} { error "predictions file $file is missing" }
    set f [open $file]; set text [read $f]; close $f
    set d [::json::json2dict $text]
    if {![dict exists $d $cell $corner]} { error "$file has no figures for $cell at $corner" }
    return [dict get $d $cell $corner]
}

# Models, temperature and parameters of one corner of a limits file, as signoff supplies them to a deck:
# the .lib lines of cornerMOSlv, cornerRES and cornerCAP, .temp, and .param vdd and the corner's params.
# The limits file is TOML; tcllib reads no TOML, so python3's tomllib reads it (Lunt architecture, section 4.1).
proc lunt::check::corner_header {limits corner} {
    if {![file readable $limits]} { error "limits file $limits is missing" }
    set script {
import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    d = tomllib.load(f)
c = [c for c in d.get("corner", []) if c.get("name") == sys.argv[2]]
if len(c) != 1:
    sys.exit("corner %s: %d entries" % (sys.argv[2], len(c)))
print(json.dumps(c[0]))
}
    set c [::json::json2dict [exec python3 -c $script $limits $corner]]
    foreach key {process vdd temp} {
        if {![dict exists $c $key]} { error "corner $corner has no $key" }
    }
    set res [expr {[dict exists $c res] ? [dict get $c res] : "typ"}]
    set cap [expr {[dict exists $c cap] ? [dict get $c cap] : "typ"}]
    set lines [list \
        ".lib cornerMOSlv.lib mos_[dict get $c process]" \
        ".lib cornerRES.lib res_$res" \
        ".lib cornerCAP.lib cap_$cap" \
        ".temp [dict get $c temp]"]
    set params [list "vdd=[dict get $c vdd]"]
    if {[dict exists $c params]} {
        dict for {k v} [dict get $c params] { lappend params "$k=$v" }
    }
    lappend lines ".param [join $params { }]"
    return [join $lines \n]
}

# Runs DECK in a run folder of its own; returns {exit-code output reason} as run_decks does.
proc lunt::check::run_deck {deck tag} {
    return [dict get [run_decks [dict create $tag $deck] 1] $tag]
}

# Runs several decks (a dict tag => deck text), at most JOBS at once, each in a run folder of its own under TMPDIR
# that is removed afterwards. Returns a dict tag => {exit-code output reason}: exit-code 0 and reason "" for a run
# that ended well (lunt/run.tcl).
proc lunt::check::run_decks {decks {jobs 2}} {
    variable results
    set spiceinit [lunt::run::prepare]
    if {![string is integer -strict $jobs] || $jobs < 1} { error "jobs must be a whole number, 1 or more: '$jobs'" }
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dirs [dict create]
    dict for {tag deck} $decks {
        set run [file join $tmp lunt_run_[pid]_$tag]
        file delete -force $run
        file mkdir $run
        file copy $spiceinit [file join $run .spiceinit]
        set f [open [file join $run deck.sp] w]; puts $f $deck; close $f
        dict set dirs $tag $run
    }
    set results [dict create]
    try {
        lunt::run::folders $dirs $jobs lunt::check::Ended
    } finally {
        dict for {tag run} $dirs { file delete -force $run }
    }
    return [dict map {tag deck} $decks { dict get $results $tag }]
}

proc lunt::check::Ended {tag verdict output} {
    variable results
    dict set results $tag [list [expr {$verdict ne ""}] $output $verdict]
    return 1
}

# A bench with its "* lunt:corner" line replaced by HEADER and each ".include CELL.spice" line by the
# netlist that NETLISTS (a dict cell -> path) gives for CELL. A missing line or an unknown cell is an error.
proc lunt::check::fill_deck {bench header netlists} {
    set out {}
    set corners 0
    set used {}
    foreach l [split $bench \n] {
        if {[string trim $l] eq "* lunt:corner"} {
            lappend out $header
            incr corners
        } elseif {[regexp -nocase {^\s*\.include\s+(\w+)\.spice\s*$} $l -> cell]} {
            if {![dict exists $netlists $cell]} { error "bench includes $cell.spice, for which no netlist is given" }
            set path [dict get $netlists $cell]
            if {![file readable $path]} { error "netlist $path of $cell is missing" }
            lappend out ".include [file normalize $path]"
            lappend used $cell
        } else {
            lappend out $l
        }
    }
    if {$corners != 1} { error "bench: $corners lines '* lunt:corner' (one expected)" }
    foreach cell [dict keys $netlists] {
        if {$cell ni $used} { error "bench has no line '.include $cell.spice'" }
    }
    return [join $out \n]
}

# One run of BENCH at each corner of LIMITS (two ngspice processes at once): a dict corner -> dict
# code, errors (ngspice's error lines), values (its "name = value" lines), output.
proc lunt::check::corner_runs {bench limits corners netlists {jobs 2}} {
    set decks [dict create]
    foreach corner $corners {
        dict set decks $corner [fill_deck $bench [corner_header $limits $corner] $netlists]
    }
    set out [dict create]
    dict for {corner r} [run_decks $decks $jobs] {
        lassign $r code output reason
        set errors [regexp -all -inline -line {^.*\m(?:Error|error)\M.*$} $output]
        if {$reason ne ""} { lappend errors $reason }
        if {[catch {read_values $output} values]} {
            lappend errors $values
            set values {}
        }
        dict set out $corner [dict create code $code errors $errors values $values output $output]
    }
    return $out
}

# The run deck: the bench with its ".include lunt_ota.spice" line replaced by HEADER and the
# netlist's absolute path, and its "* lunt:device-prints" line by one let and one print line a device.
proc lunt::check::bench_deck {bench netlist header devices {instance xota}} {
    set out {}
    set includes 0; set marks 0
    foreach l [split $bench \n] {
        if {[regexp -nocase {^\s*\.include\s+lunt_ota\.spice\s*$} $l]} {
            lappend out $header ".include [file normalize $netlist]"
            incr includes
        } elseif {[string trim $l] eq "* lunt:device-prints"} {
            foreach dev $devices {
                set inst [string tolower [dict get $dev name]]
                set tag [regsub -all {[^a-z0-9]} $inst _]
                set at "@n.$instance.$inst.n[dict get $dev model]"
                lappend out "let m_${tag}_vds = ${at}\[vds\]" \
                    "let m_${tag}_vdss = ${at}\[vdss\]" \
                    "let m_${tag}_id_ua = ${at}\[ids\]*1e6" \
                    "print m_${tag}_vds m_${tag}_vdss m_${tag}_id_ua"
            }
            incr marks
        } else {
            lappend out $l
        }
    }
    if {$includes != 1} { error "bench: $includes lines '.include lunt_ota.spice' (one expected)" }
    if {$marks != 1} { error "bench: $marks lines '* lunt:device-prints' (one expected)" }
    return [join $out \n]
}

# The simulated values of each device from the printed m_<instance>_* lines: a dict name -> {vds vdss id_ua}.
proc lunt::check::device_values {devices printed} {
    set values {}
    foreach dev $devices {
        set tag [regsub -all {[^a-z0-9]} [string tolower [dict get $dev name]] _]
        set v {}
        foreach key {vds vdss id_ua} {
            if {[dict exists $printed m_${tag}_$key]} { dict set v $key [dict get $printed m_${tag}_$key] }
        }
        dict set values [dict get $dev name] $v
    }
    return $values
}

# Branch currents: for each signature (a dict branch -> {d g s}), the sum of id_ua over the devices
# with those gate, drain and source nets (drain and source in either order: an extractor may swap them).
# A branch that no device matches is left out of the result, so that its comparison fails as missing.
proc lunt::check::branch_currents {devices values signatures} {
    set sums {}
    dict for {branch sig} $signatures {
        lassign [string tolower $sig] d g s
        foreach dev $devices {
            if {[dict get $dev g] ne $g} continue
            set ds [list [dict get $dev d] [dict get $dev s]]
            if {$ds ne [list $d $s] && $ds ne [list $s $d]} continue
            set name [dict get $dev name]
            if {![dict exists $values $name id_ua]} { error "no current printed for $name" }
            set i [Number [dict get $values $name id_ua] err]
            if {$err ne ""} { error "current of $name $err" }
            if {![dict exists $sums $branch]} { dict set sums $branch 0.0 }
            dict set sums $branch [expr {[dict get $sums $branch] + $i}]
        }
    }
    return $sums
}

package provide lunt::check 0.1

# ---- second-order relations between a loop's phase margin and its closed-loop step ----
# For the loop gain T(s) = wn^2 / (s (s + 2 zeta wn)) of a second-order system in unity feedback:
#   PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2)), overshoot = exp(-pi zeta / sqrt(1 - zeta^2)) (zeta < 1).
# zeta_from_pm inverts the first by bisection over zeta in [0.001, 10]; PM outside (0, 90) deg is an error
# except at or above the PM of zeta = 10, which gives zeta = 10 (no overshoot).
proc lunt::check::pm_of_zeta {zeta} {
    set z2 [expr {$zeta * $zeta}]
    return [expr {atan(2.0 * $zeta / sqrt(sqrt(1.0 + 4.0 * $z2 * $z2) - 2.0 * $z2)) * 180.0 / acos(-1)}]
}

proc lunt::check::zeta_from_pm {given} {
    set pm [Number $given err]
    if {$err ne "" || $pm <= 0 || $pm >= 180} {
        error "phase margin '$given' deg is not a number in (0, 180)"
    }
    if {$pm >= [pm_of_zeta 10.0]} { return 10.0 }
    set lo 0.001; set hi 10.0
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[pm_of_zeta $mid] < $pm} { set lo $mid } else { set hi $mid }
    }
    return [expr {($lo + $hi) / 2.0}]
}

proc lunt::check::overshoot_from_pm {pm} {
    set zeta [zeta_from_pm $pm]
    if {$zeta >= 1.0} { return 0.0 }
    return [expr {100.0 * exp(-acos(-1) * $zeta / sqrt(1.0 - $zeta * $zeta))}]
}

# A phase margin (deg) and a measured step overshoot (%) agree when the overshoot that the phase margin
# predicts lies within TOLERANCE percentage points of the measured one. Returns a dict: result (pass|fail),
# predicted, reason. A missing or garbled value fails.
proc lunt::check::pm_overshoot_agree {pm overshoot {tolerance 10.0}} {
    foreach name {pm overshoot} {
        set $name [Number [set $name] err]
        if {$err ne ""} {
            return [dict create result fail predicted {} reason "$name: $err"]
        }
    }
    if {[catch {overshoot_from_pm $pm} predicted]} {
        return [dict create result fail predicted {} reason $predicted]
    }
    set gap [expr {abs($overshoot - $predicted)}]
    set result [expr {$gap <= $tolerance ? "pass" : "fail"}]
    return [dict create result $result predicted [format %.2f $predicted] \
        reason [format "measured %.2f %%, predicted %.2f %% from %.1f deg, gap %.2f points (limit %.1f)" $overshoot $predicted $pm $gap $tolerance]]
}

# A value inside [LO, HI] (limits inclusive). Returns pass|fail; a missing or garbled value fails.
proc lunt::check::window {given lo hi} {
    set value [Number $given err]
    if {$err ne ""} { return fail }
    return [expr {$value >= $lo && $value <= $hi ? "pass" : "fail"}]
}

# Two measurements of one loop agree when their phase margins lie within PM_TOLERANCE deg of each other, and their
# unity-gain frequencies and their low-frequency loop gains within RATIO_TOLERANCE, taken as the larger over the
# smaller less 1 so that the order of the two does not matter. FIRST and SECOND are dicts with pm_deg, ugf (one unit
# for both) and gain_db. Returns a dict: result (pass|fail) and reason. A missing or garbled value fails.
proc lunt::check::loops_agree {first second {pm_tolerance 3.0} {ratio_tolerance 0.05}} {
    foreach name {pm_tolerance ratio_tolerance} {
        set $name [Number [set $name] err]
        if {$err ne "" || [set $name] < 0} {
            return [dict create result fail reason "$name: [expr {$err ne "" ? $err : "negative"}]"]
        }
    }
    foreach which {first second} {
        set loop [set $which]
        if {[catch {dict size $loop}]} {
            return [dict create result fail reason "$which: not a list of names and values"]
        }
        foreach key {pm_deg ugf gain_db} {
            # The raw text goes to Number untouched, because expr would read 010 as eight.
            set raw ""
            if {[dict exists $loop $key]} { set raw [dict get $loop $key] }
            set value [Number $raw err]
            if {$err ne ""} { return [dict create result fail reason "$which $key: $err"] }
            dict set $which $key $value
        }
        if {[dict get [set $which] ugf] <= 0} {
            return [dict create result fail reason "$which ugf: not above zero"]
        }
    }

    # gaps
    set pm1 [dict get $first pm_deg]; set pm2 [dict get $second pm_deg]
    set ugf1 [dict get $first ugf]; set ugf2 [dict get $second ugf]
    set gain1 [dict get $first gain_db]; set gain2 [dict get $second gain_db]
    set pm_gap [expr {abs($pm1 - $pm2)}]
    set ugf_gap [expr {max($ugf1, $ugf2) / min($ugf1, $ugf2) - 1.0}]
    set gain_gap [expr {pow(10.0, abs($gain1 - $gain2) / 20.0) - 1.0}]

    # verdict
    set parts [list \
        [format "phase margin %.2f and %.2f deg, %.2f deg apart (limit %.2f)" $pm1 $pm2 $pm_gap $pm_tolerance] \
        [format "unity-gain frequency %.5g and %.5g, %.2f %% apart (limit %.2f %%)" \
            $ugf1 $ugf2 [expr {100.0 * $ugf_gap}] [expr {100.0 * $ratio_tolerance}]] \
        [format "loop gain %.3f and %.3f dB, %.2f %% apart (limit %.2f %%)" \
            $gain1 $gain2 [expr {100.0 * $gain_gap}] [expr {100.0 * $ratio_tolerance}]]]
    set ok [expr {$pm_gap <= $pm_tolerance && $ugf_gap <= $ratio_tolerance && $gain_gap <= $ratio_tolerance}]
    return [dict create result [expr {$ok ? "pass" : "fail"}] reason [join $parts ", "]]
}

# ---- lunt check: the sizer's predictions against signoff sim at three corners -------------------------------

namespace eval lunt::check {
    # the limit and the frequency of the gain-bandwidth product
    variable check_tolerance 0.15
    variable check_frequency 3e6
    variable check_config signoff/vga.toml
    variable root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
}

# The corners of a sizing log: tt, the binding corner of the input noise and that of the GBW. Where the two are one
# corner, the third is the corner of the greatest GBW, the other end of its spread.
proc lunt::check::log_corners {text} {
    set rows {}
    foreach l [split $text \n] {
        foreach {key pattern} {noise {^\| input noise \(nV/rtHz\) \|} gbw {^\| GBW \(MHz\) \|}} {
            if {[regexp $pattern $l]} {
                if {[dict exists $rows $key]} { error "the sizing log has two rows of $key" }
                dict set rows $key [lmap cell [lrange [split $l |] 2 end-1] { string trim $cell }]
            }
        }
        if {[regexp {^\| figure \| tt \|} $l] && ![info exists names]} {
            set names [lmap cell [lrange [split $l |] 2 end-2] { string trim $cell }]
        }
    }
    if {![info exists names]} { error "the sizing log has no corner table" }
    foreach key {noise gbw} {
        if {![dict exists $rows $key]} { error "the sizing log has no row of the [expr {$key eq "gbw" ? "GBW" : "input noise"}]" }
        if {[llength [dict get $rows $key]] != [llength $names] + 1} { error "the sizing log's $key row does not have one figure a corner" }
    }
    set noise [lindex [dict get $rows noise] end]
    set gbw [lindex [dict get $rows gbw] end]
    foreach corner [list $noise $gbw] {
        if {$corner ni $names} { error "the sizing log names '$corner' as binding, which is no corner of its table" }
    }
    set corners [list tt]
    foreach corner [list $noise $gbw] { if {$corner ni $corners} { lappend corners $corner } }
    if {[llength $corners] < 3} {
        set best ""
        foreach corner $names value [lrange [dict get $rows gbw] 0 end-1] {
            set v [Number $value err]
            if {$err ne ""} { error "the sizing log's GBW at $corner: $err" }
            if {$corner ni $corners && ($best eq "" || $v > [lindex $best 1])} { set best [list $corner $v] }
        }
        if {$best ne ""} { lappend corners [lindex $best 0] }
    }
    return $corners
}

# The sizer's figures for lunt check's benches at each of CORNERS (dicts of lunt::sizer::read_corners), with the
# ideal code-8 resistors RA and RF: a dict corner -> figure -> value, in the units the benches print.
proc lunt::check::predict {sizes corners ra rf} {
    variable check_frequency
    set d [lunt::topology::fd_miller::from_written $sizes $ra $rf 0.0]
    set result {}
    foreach c $corners {
        set p [lunt::topology::fd_miller::op $d $c]
        set o [lunt::topology::fd_miller::ota $d $c $p]
        set net [lunt::topology::fd_miller::network $d $c $o 8]
        set ol [lunt::topology::fd_miller::loaded $o $net]
        set bench [lunt::topology::fd_miller::bench_figures $d $c]
        set cm [lunt::topology::fd_miller::cmfb_point $d $c $p $o]
        set i1 [expr {1e6 * [dict get $p i1]}]
        set i5 [expr {1e6 * [dict get $p i5]}]
        set i8 [expr {1e6 * [dict get $p i8]}]
        set it [expr {1e6 * [dict get $cm it]}]
        set iref [expr {1e6 * [dict get $c iref]}]
        set figures [dict create \
            gbw_mhz [expr {[lunt::sizer::cabs [lunt::topology::fd_miller::open_loop $ol $check_frequency]] * $check_frequency / 1e6}] \
            vn_in_nv [expr {1e9 * [dict get $bench noise]}] \
            idd_total_ua [expr {$iref + $i5 + 2.0 * $i8 + $it}] idd_ota_ua [expr {$i5 + 2.0 * $i8}] idd_cmfb_ua $it \
            ota_m1_ua $i1 ota_m2_ua $i1 ota_m3_ua $i1 ota_m4_ua $i1 ota_m5_ua $i5 ota_m6_ua $i8 ota_m7_ua $i8 \
            ota_m8_ua $i8 ota_m9_ua $i8 ota_m10_ua $iref \
            cmfb_m1_ua $it cmfb_m2_ua [expr {$it / 2.0}] cmfb_m3_ua [expr {$it / 2.0}] cmfb_m4_ua [expr {$it / 2.0}] \
            cmfb_m5_ua [expr {$it / 2.0}]]
        dict set result [dict get $c name] [dict map {name v} $figures { format %.6g $v }]
    }
    return $result
}

# The "name = value" lines of a run's log. A name printed twice, a value that does not read as a number (nan, inf
# among them) and a log without any such line are errors.
proc lunt::check::run_values {text} {
    set values {}
    foreach l [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $l -> name value]} continue
        if {[dict exists $values $name]} { error "$name printed twice ([dict get $values $name] and $value)" }
        set v [Number $value err]
        if {$err ne ""} { error "$name: $err" }
        dict set values $name $v
    }
    if {![dict size $values]} { error "the run printed no value" }
    return $values
}

# One run of BENCH at CORNER through signoff sim (CONFIG, from the project's root ROOT), on the schematic netlists
# when SCHEMATIC is 1, with the parameters AT (a dict): the values its log prints, or an error naming the corner.
proc lunt::check::sim {root config bench corner schematic at} {
    set command [list signoff sim $config $bench --corner $corner]
    if {$schematic} { lappend command --schematic }
    dict for {k v} $at { lappend command --at $k=$v }
    set failed [catch {exec -ignorestderr {*}$command << "" 2>@1} output]
    if {![regexp -line {runs in (\S+)\s*$} $output -> folder]} {
        error "$bench at $corner: signoff sim ran no deck: [string trim [lindex [split [string trim $output] \n] end]]"
    }
    # a run with --at parameters has a folder CORNER_<values>, one without them the folder CORNER
    set logs [glob -nocomplain -directory [file join $root $folder $bench] "${corner}_*/run.log" "${corner}/run.log"]
    if {[llength $logs] != 1} { error "$bench at $corner: [llength $logs] run logs in $folder" }
    if {[regexp -line "^$bench $corner \[^:\]*: (ngspice: .*|the measure .*)$" $output -> reason]} {
        error "$bench at $corner: $reason"
    }
    if {$failed} { error "$bench at $corner: signoff sim failed: [string trim [lindex [split [string trim $output] \n] end]]" }
    set f [open [lindex $logs 0]]; set text [read $f]; close $f
    if {[regexp -line {^.*(iteration limit|singular matrix|simulation\(s\) aborted|Timestep too small).*$} $text line]} {
        error "$bench at $corner: ngspice did not converge: [string trim $line]"
    }
    if {[catch {run_values $text} values]} { error "$bench at $corner: $values" }
    return $values
}

# The comparison lines of PREDICTED (corner -> figure -> value) against SIMULATED (netlist -> corner -> values, or
# an error message in place of the values): a list of dicts as compare returns, each with its netlist.
proc lunt::check::judge {predicted simulated} {
    variable check_tolerance
    set lines {}
    dict for {netlist runs} $simulated {
        dict for {corner values} $runs {
            if {![dict exists $predicted $corner]} { error "no prediction at $corner" }
            # a failed run stands as a list of its one message
            set error [expr {[llength $values] == 1 ? [lindex $values 0] : ""}]
            dict for {name p} [dict get $predicted $corner] {
                if {$netlist eq "extracted" && [string match *_m*_ua $name]} continue
                if {$error ne ""} {
                    set r [dict create name $name corner $corner predicted $p simulated - ratio - result fail reason $error]
                } elseif {![dict exists $values $name]} {
                    set r [dict create name $name corner $corner predicted $p simulated - ratio - result fail \
                        reason "not printed by the run"]
                } else {
                    set r [compare $name $corner $p [dict get $values $name] $check_tolerance]
                }
                dict set r netlist $netlist
                lappend lines $r
            }
        }
    }
    return $lines
}

# The report of LINES (judge) as Markdown, with the command that made it and the commit it was made at.
proc lunt::check::report {lines command commit corners ra rf} {
    set out [list "<!-- written by lunt check; do not edit -->" "# lunt check: the sizer's predictions against simulation" "" \
        "Command: $command" "" "Commit: $commit" "" \
        "lunt_ota and lunt_cmfb at code 8 with ideal resistors of the taps' resistance at tt (R_a [format %.1f $ra] ohm, R_f [format %.1f $rf] ohm), through signoff sim at [join $corners {, }] (tt, the sizing log's binding corners of the input noise and of the GBW, and where those are one corner the corner of the greatest GBW). The GBW is |A| f at 3 MHz, A read at lunt_ota's pins; the noise is input-referred at 100 kHz. Device currents are read on the schematic netlists only, since an extracted netlist does not keep the device names; the extracted netlists give the cells' supply currents. The limit is 15 %." "" \
        "| figure | corner | netlist | predicted | simulated | ratio | result |" "|---|---|---|---|---|---|---|"]
    foreach r $lines {
        set p [dict get $r predicted]
        set s [dict get $r simulated]
        lappend out "| [dict get $r name] | [dict get $r corner] | [dict get $r netlist] | [expr {[string is double -strict $p] ? [format %.4g $p] : $p}] | [expr {[string is double -strict $s] ? [format %.4g $s] : $s}] | [dict get $r ratio] | [dict get $r result] |"
    }
    set failed [llength [lsearch -all -exact [lmap r $lines { dict get $r result }] fail]]
    lappend out "" "[expr {[llength $lines] - $failed}] of [llength $lines] figures within 15 %."
    return [join $out \n]\n
}

# lunt check SIZES OUTDIR ?--tables DIR? ?--netlists extracted|schematic|both?
proc lunt::check::check_command {args} {
    variable check_config
    variable root
    set usage "usage: lunt check SIZES OUTDIR ?--tables DIR? ?--netlists extracted|schematic|both?"
    set tables [file join $root build tables]
    set which both
    set rest {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            --tables { incr i; if {$i >= [llength $args]} { Fail $usage }; set tables [lindex $args $i] }
            --netlists {
                incr i
                if {$i >= [llength $args] || [lindex $args $i] ni {extracted schematic both}} { Fail $usage }
                set which [lindex $args $i]
            }
            default { if {[string match -* $a]} { Fail $usage }; lappend rest $a }
        }
    }
    if {[llength $rest] != 2} { Fail $usage }
    lassign $rest sizes_file outdir

    # the sizes, the log beside them and the corners it names
    if {![file readable $sizes_file]} { Fail "$sizes_file: no such file" }
    set f [open $sizes_file]; set text [read $f]; close $f
    if {[catch {::json::json2dict $text} sizes]} { Fail "$sizes_file is not valid JSON" }
    set log_file [file join [file dirname $sizes_file] sizing-log.md]
    if {![file readable $log_file]} { Fail "$log_file: no sizing log beside the sizes" }
    set f [open $log_file]; set log [read $f]; close $f
    if {[catch {log_corners $log} names]} { Fail "$log_file: $names" }

    # the equations at those corners, with the code-8 taps' resistance at tt
    namespace eval :: [list source [file join $root lunt sizer.tcl]]
    set sheet [lunt::datasheet::read_datasheet [file join $root blocks lunt_vga datasheet.yaml]]
    set all [lunt::sizer::read_corners $sheet [lunt::datasheet::limits_rows [file join $root signoff vga.limits.toml]]]
    lunt::lookup::clear
    if {[catch {lunt::lookup::load_dir $tables [list lunt::sizer::needed $all]} message]} { Fail "tables: $message" }
    namespace eval :: [list source [file join $root lunt topology fd_miller.tcl]]
    set corners [lmap name $names { lsearch -inline -index 1 -exact [lmap c $all { list $c [dict get $c name] }] $name }]
    set corners [lmap pair $corners { lindex $pair 0 }]
    set tt [lindex $all 0]
    set ladder [dict get $sizes ladder]
    set ru [lunt::sizer::rppd $tt [dict get $ladder unit w] [dict get $ladder unit l]]
    set n8 [lindex [dict get $ladder taps] 8]
    set ra [expr {$n8 * $ru}]
    set rf [expr {([dict get $ladder count] - $n8) * $ru}]
    set predicted [predict $sizes $corners $ra $rf]

    # the runs, one at a time, each netlist's in turn
    set at [dict create ra [format %.6g $ra] rf [format %.6g $rf]]
    set simulated {}
    foreach netlist [expr {$which eq "both" ? {schematic extracted} : [list $which]}] {
        foreach name $names {
            if {[catch {sim $root $check_config check $name [expr {$netlist eq "schematic"}] $at} values]} {
                dict set simulated $netlist $name [list $values]
                continue
            }
            if {$netlist eq "schematic"} {
                if {[catch {sim $root $check_config check_devices $name 1 $at} devices]} {
                    dict set simulated $netlist $name [list $devices]
                    continue
                }
                set values [dict merge $values $devices]
            }
            dict set simulated $netlist $name $values
        }
    }

    set lines [judge $predicted $simulated]
    foreach r $lines { puts "[line $r] [dict get $r netlist]" }
    file mkdir $outdir
    set commit [expr {[catch {exec git -C $root rev-parse --short HEAD} c] ? "unknown" : $c}]
    set f [open [file join $outdir check.md] w]
    puts -nonewline $f [report $lines "bin/lunt check $sizes_file $outdir --netlists $which" $commit $names $ra $rf]
    close $f
    set failed [lsearch -all -exact [lmap r $lines { dict get $r result }] fail]
    if {[llength $failed]} { Fail "[llength $failed] of [llength $lines] figures failed; report in [file join $outdir check.md]" }
    puts "lunt check: [llength $lines] figures within 15 %; report in [file join $outdir check.md]"
}

proc lunt::check::Fail {message} {
    return -code error -errorcode LUNT $message
}
