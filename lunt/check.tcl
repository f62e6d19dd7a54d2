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
