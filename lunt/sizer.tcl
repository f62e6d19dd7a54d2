# lunt/sizer.tcl: lunt size, the engine that evaluates a topology's design equations at every corner
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] paths.tcl]
source [file join [file dirname [file normalize [info script]]] number.tcl]
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]
source [file join [file dirname [file normalize [info script]]] lookup.tcl]
package provide lunt::sizer 0.1

namespace eval lunt::sizer {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Boltzmann's constant [J/K] and 0 C [K]
    variable k_boltzmann 1.380649e-23
    variable zero_celsius 273.15

    # The tables' finger width [um]; every sized MOS is drawn in fingers of this width.
    variable finger 5.0

    namespace export mos density needed drain_cap gate_ron gate_cap rppd cmim cadd csub cmul cdiv cabs carg \
        least greatest largest_size count say num corner_header kelvin four_kt json

    # Switch figures already looked up, by corner and widths
    variable gate_cache

    # The run: corners, log lines, candidate count
    variable corners
    variable log
    variable candidates 0
}

proc lunt::sizer::fail {message} {
    return -code error -errorcode {LUNT SIZE} $message
}

# ---- corners -----------------------------------------------------------------------------------------------

# The corners of DATASHEET, each with its conditions from the limits file LIMITS: a list of dicts
# {name mos res cap temp vdd iref cload vcm}.
proc lunt::sizer::read_corners {sheet limits} {
    set conditions [dict get $limits conditions]
    set result {}
    foreach name [dict get $sheet corners] {
        if {![dict exists $conditions $name]} {
            fail "corner $name of [lunt::shown [dict get $sheet file]] is not a corner of the limits file"
        }
        set c [dict get $conditions $name]
        foreach key {process vdd temp iref cload vcm} {
            if {![dict exists $c $key]} { fail "corner $name of the limits file has no $key" }
        }
        lappend result [dict create name $name mos mos_[dict get $c process] res res_[dict get $c res] \
            cap cap_[dict get $c cap] temp [dict get $c temp] vdd [dict get $c vdd] iref [dict get $c iref] \
            cload [dict get $c cload] vcm [dict get $c vcm]]
    }
    return $result
}

# Whether a table of the index, {kind device corner temperature}, is one that CORNERS use.
proc lunt::sizer::needed {corners table} {
    lassign $table kind device corner temp
    foreach c $corners {
        if {abs($temp - [dict get $c temp]) > 1e-9} continue
        switch -- $kind {
            sat - satb - triode { if {$corner eq [dict get $c mos]} { return 1 } }
            rppd { if {$corner eq [dict get $c res]} { return 1 } }
            cmim { if {$corner eq [dict get $c cap]} { return 1 } }
        }
    }
    return 0
}

# The temperature of corner C in kelvin.
proc lunt::sizer::kelvin {c} {
    variable zero_celsius
    return [expr {[dict get $c temp] + $zero_celsius}]
}

# 4kT at corner C [J].
proc lunt::sizer::four_kt {c} {
    variable k_boltzmann
    return [expr {4.0 * $k_boltzmann * [kelvin $c]}]
}

# ---- devices -----------------------------------------------------------------------------------------------

# A MOS device of width W [um] and length L [um] carrying I [A] at VDS [V] and VSB [V], at corner C: its figures in
# SI units. VDS and VSB are held to the tables' range; a device pushed outside it is marked clamped and fails its
# headroom.
proc lunt::sizer::mos {type c l w current vds {vsb 0.0}} {
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set clamped 0
    if {$vds < 0.1} { set vds 0.1; set clamped 1 }
    if {$vds > 0.8} { set vds 0.8; set clamped 1 }
    if {$vsb < 0.0} { set vsb 0.0; set clamped 1 }
    if {$vsb > 0.4} { set vsb 0.4; set clamped 1 }
    set idw [expr {$current / $w * 1e6}]
    set f [lunt::lookup::at_density $device [dict get $c mos] [dict get $c temp] $l $vds $idw $vsb]
    return [dict create \
        i $current w $w l $l vds $vds clamped $clamped \
        gm_id [dict get $f gm_id_per_v] \
        gm [expr {[dict get $f gm_id_per_v] * $current}] \
        gds [expr {[dict get $f gds_id_per_v] * $current}] \
        gds_id [dict get $f gds_id_per_v] \
        cgg [expr {[dict get $f cgg_w_ff_per_um] * $w * 1e-15}] \
        cgd [expr {[dict get $f cgd_w_ff_per_um] * $w * 1e-15}] \
        ft [dict get $f ft_hz] \
        vgs [dict get $f vgs_v] \
        vdsat [dict get $f vdsat_v] \
        sid [expr {[dict get $f sid_w_a2_per_hz_um] * $w}] \
        sfl [expr {[dict get $f sfl_w_a2_per_hz_um] * $w}]]
}

# ID/W [uA/um] of a device at gm/ID G [1/V], L and VDS at corner C.
proc lunt::sizer::density {type c l vds g} {
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    return [dict get [lunt::lookup::lookup $device [dict get $c mos] [dict get $c temp] $l $vds $g] id_w_ua_per_um]
}

# The drain's junction and overlap capacitance [F] of a device of width W with its drain at V [V] from its bulk.
proc lunt::sizer::drain_cap {type c w v} {
    set device [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set v [expr {min(0.8, max(0.0, $v))}]
    return [expr {[lunt::lookup::cdiff_w $device [dict get $c mos] [dict get $c temp] 0.13 $v 0.0] * $w * 1e-15}]
}

# R_on [ohm] of a transmission gate of NMOS width WN and PMOS width WP [um] at L 0.13 um, passing V [V], at C.
proc lunt::sizer::gate_ron {c wn wp v} {
    variable gate_cache
    set key "ron [dict get $c name] $wn $wp $v"
    if {[info exists gate_cache($key)]} { return $gate_cache($key) }
    set vdd [dict get $c vdd]
    set rn [expr {[lunt::lookup::ron_w sg13_lv_nmos [dict get $c mos] [dict get $c temp] 0.13 $v [expr {$vdd - $v}]] / $wn}]
    set rp [expr {[lunt::lookup::ron_w sg13_lv_pmos [dict get $c mos] [dict get $c temp] 0.13 [expr {$vdd - $v}] $v] / $wp}]
    set gate_cache($key) [expr {$rn * $rp / ($rn + $rp)}]
    return $gate_cache($key)
}

# Off-state capacitance [F] of a transmission gate's side at V [V].
proc lunt::sizer::gate_cap {c wn wp v} {
    variable gate_cache
    set key "cap [dict get $c name] $wn $wp $v"
    if {[info exists gate_cache($key)]} { return $gate_cache($key) }
    set vdd [dict get $c vdd]
    set cn [expr {[lunt::lookup::cdiff_w sg13_lv_nmos [dict get $c mos] [dict get $c temp] 0.13 $v 0.0] * $wn}]
    set cp [expr {[lunt::lookup::cdiff_w sg13_lv_pmos [dict get $c mos] [dict get $c temp] 0.13 [expr {$vdd - $v}] 0.0] * $wp}]
    set gate_cache($key) [expr {($cn + $cp) * 1e-15}]
    return $gate_cache($key)
}

# An rppd of width W and length L [um] at corner C [ohm].
proc lunt::sizer::rppd {c w l} {
    set r [lunt::lookup::rppd [dict get $c res] [dict get $c temp] $w]
    return [expr {[dict get $r rsh_ohm_per_sq] * $l / $w + 2.0 * [dict get $r rhead_ohm]}]
}

# A cmim of W x L [um] at corner C [F].
proc lunt::sizer::cmim {c w l} {
    return [expr {[lunt::lookup::cmim [dict get $c cap] [dict get $c temp] $w $l] * 1e-15}]
}

# ---- complex numbers, as {re im} -------------------------------------------------------------------------

proc lunt::sizer::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc lunt::sizer::csub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc lunt::sizer::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc lunt::sizer::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc lunt::sizer::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc lunt::sizer::carg {a} { expr {atan2([lindex $a 1], [lindex $a 0])} }

# ---- picks ---------------------------------------------------------------------------------------------------

# The corner of the least value in VALUES (a dict corner => number), as {corner value}; the first corner on a tie.
proc lunt::sizer::least {values} {
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $corner $value] }
    }
    return $best
}

# The corner of the greatest value, as {corner value}; the first corner on a tie.
proc lunt::sizer::greatest {values} {
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || $value > [lindex $best 1]} { set best [list $corner $value] }
    }
    return $best
}

# The corner of the value of greatest size in VALUES, whatever its sign, as {corner value}; the first on a tie.
proc lunt::sizer::largest_size {values} {
    set best ""
    dict for {corner value} $values {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} { set best [list $corner $value] }
    }
    return $best
}

# One more candidate evaluated.
proc lunt::sizer::count {} {
    variable candidates
    incr candidates
}

# ---- the log ---------------------------------------------------------------------------------------------

proc lunt::sizer::say {args} {
    variable log
    lappend log {*}$args
}

# A number as the log prints it: four significant digits, no exponent between 1e-3 and 1e6.
proc lunt::sizer::num {x {digits 4}} {
    if {$x == 0} { return 0 }
    set a [expr {abs($x)}]
    if {$a >= 1e-3 && $a < 1e6} {
        set decimals [expr {max(0, $digits - 1 - int(floor(log10($a))))}]
        return [format %.${decimals}f $x]
    }
    return [format %.[expr {$digits - 1}]e $x]
}

# The header of a corner table over CORNERS.
proc lunt::sizer::corner_header {names} {
    return [list "| figure | [join $names { | }] | binding |" "|---|[string repeat ---| [llength $names]]---|"]
}

# ---- output ------------------------------------------------------------------------------------------------

# A JSON text of VALUE, written from a nested description: {object {key spec ...}}, {array {spec ...}},
# {string TEXT}, {number X}, {int N}. The keys keep their order, so the text is the same on every run.
proc lunt::sizer::json {spec {indent ""}} {
    lassign $spec kind value
    set inner "$indent  "
    switch -- $kind {
        object {
            if {![llength $value]} { return "{}" }
            set parts {}
            foreach {key item} $value {
                set text [json $item $inner]
                lappend parts "$inner\"$key\": $text"
            }
            return "\{\n[join $parts ",\n"]\n$indent\}"
        }
        array {
            if {![llength $value]} { return "\[\]" }
            set kinds [lsort -unique [lmap item $value { lindex $item 0 }]]
            if {[llength [lsearch -all -inline -not -regexp $kinds {^(string|number|int)$}]] == 0} {
                return "\[[join [lmap item $value { json $item }] {, }]\]"
            }
            return "\[\n$inner[join [lmap item $value { json $item $inner }] ",\n$inner"]\n$indent\]"
        }
        string { return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $value]\"" }
        number {
            if {$value == round($value) && abs($value) < 1e9} { return [format %.1f $value] }
            return [format %.6g $value]
        }
        int { return [format %d $value] }
        default { error "json: unknown kind $kind" }
    }
}

# Writes TEXT to PATH through a temporary file beside it.
proc lunt::sizer::write_file {path text} {
    set temporary $path.tmp[pid]
    if {[catch {
        set f [open $temporary wb]
        try { puts -nonewline $f $text } finally { close $f }
        file rename -force $temporary $path
    } message]} {
        catch {file delete $temporary}
        fail "[lunt::shown $path]: cannot be written: $message"
    }
}

# ---- the command -------------------------------------------------------------------------------------------

# lunt size DATASHEET OUTDIR ?--limits LIMITS.toml? ?--tables DIR? ?--pending PENDING?
proc lunt::sizer::size_command {args} {
    variable root
    variable corners
    variable log
    variable candidates
    set usage "usage: lunt size DATASHEET OUTDIR ?--limits LIMITS.toml? ?--tables DIR? ?--pending PENDING?"
    set limits_file [file join $root signoff vga.limits.toml]
    set tables [file join $root build tables]
    set pending ""
    set rest {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        switch -- $a {
            --limits { incr i; if {$i >= [llength $args]} { fail $usage }; set limits_file [lindex $args $i] }
            --tables { incr i; if {$i >= [llength $args]} { fail $usage }; set tables [lindex $args $i] }
            --pending { incr i; if {$i >= [llength $args]} { fail $usage }; set pending [lindex $args $i] }
            default {
                if {[string match -* $a]} { fail $usage }
                lappend rest $a
            }
        }
    }
    if {[llength $rest] != 2} { fail $usage }
    lassign $rest sheet_file outdir

    set sheet [lunt::datasheet::read_datasheet $sheet_file]
    set limits [lunt::datasheet::limits_rows $limits_file]
    set corners [read_corners $sheet $limits]
    lunt::lookup::clear
    lunt::lookup::load_dir $tables [list lunt::sizer::needed $corners]

    namespace eval :: [list source [file join $root lunt topology fd_miller.tcl]]
    set log {}
    set candidates 0
    set result [lunt::topology::fd_miller::design $sheet $corners]

    if {[catch {file mkdir $outdir} message]} { fail "[lunt::shown $outdir]: cannot be made: $message" }
    set sizes [file join $outdir sizes.json]
    set best [file join $outdir sizes.best.json]
    set head [list "<!-- written by lunt size from [lunt::shown $sheet_file] (sha256 [dict get $sheet sha256]); do not edit -->" ""]
    write_file [file join $outdir sizing-log.md] [join [concat $head $log] \n]\n
    if {[dict get $result feasible]} {
        write_file $sizes [dict get $result json]\n
        catch {file delete $best}
        puts "lunt size: wrote [lunt::shown $sizes] and [lunt::shown [file join $outdir sizing-log.md]] ($candidates candidates)"
        return
    }
    catch {file delete $sizes}
    write_file $best [dict get $result json]\n

    # review finding L5: the best design is built only when signoff/pending holds each unmet row as out of reach
    if {$pending ne "" && [out_of_reach $pending [dict get $result unmet]]} {
        write_file $sizes [dict get $result json]\n
        puts "lunt size: infeasible: [dict get $result reason]; [lunt::shown $pending] holds each unmet row as out of reach, so [lunt::shown $sizes] is the best design"
        return
    }
    fail "[lunt::shown $sheet_file]: infeasible: [dict get $result reason]; best design in [lunt::shown $best], log in [lunt::shown [file join $outdir sizing-log.md]]"
}

# Whether the pending list PATH names each of ROWS (specification row names) as vga:spec:ROW with a reason that
# says "out of reach".
proc lunt::sizer::out_of_reach {path rows} {
    if {![llength $rows]} { return 0 }
    if {[catch {
        set f [open $path r]
        try { set text [read $f] } finally { close $f }
    } message]} {
        fail "[lunt::shown $path]: cannot be read: $message"
    }
    foreach row $rows {
        set found 0
        foreach line [split $text \n] {
            if {[regexp "^vga:spec:$row\\s+(.*)\$" $line - reason] && [string match "*out of reach*" $reason]} { set found 1 }
        }
        if {!$found} { return 0 }
    }
    return 1
}
