# lunt/tables.tcl: gm/ID, triode and rppd tables of the kit's devices from ngspice DC sweeps
#
# A MOS deck holds one instance a (L, VDS) pair of the saturation sweep and one a (L, VSB) pair of the triode
# sweep on one swept gate source, so one DC sweep gives every row of the deck's two tables. PMOS decks mirror every
# voltage and the tables give magnitudes. A parameter the model does not have, an ngspice message not in the known
# list, an unparsed line, a NaN, a point off the grid or a parameter that is zero over a whole sweep stops the build
# with the deck named: no table is written with zeros in place of a value.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] run.tcl]
package provide lunt::tables 0.1

namespace eval lunt::tables {
    variable kit ihp-sg13g2

    variable devices {sg13_lv_nmos sg13_lv_pmos}
    variable mos_corners {mos_tt mos_ss mos_ff mos_sf mos_fs}
    variable res_corners {res_typ res_bcs res_wcs}
    variable temperatures {-40 27 125}

    # Saturation sweep: VGS from 0 in vgs_step to vgs_points points (0 to 1.32 V in 10 mV), at each VDS and L.
    variable vgs_step 0.01
    variable vgs_points 133
    variable vds_sat {0.1 0.3 0.6}
    # Lengths in um: the plan's ten and 0.15 um, between 0.13 and 0.18 um where the figures change fastest with L.
    variable lengths {0.13 0.15 0.18 0.25 0.35 0.5 0.7 1 1.5 2 4}
    variable width 5
    # Triode sweep for switches: VDS 10 mV, VSB at each value, VGS as in the saturation sweep.
    variable vds_triode 0.01
    variable vsb_triode {0 0.2 0.4 0.6}
    # rppd: two lengths at each width, 0.1 V across, b = 0.
    variable rppd_widths {0.5 1 2}
    variable rppd_lengths {5 20}
    variable rppd_volts 0.1

    # PSP 103 output parameters saved from each MOS instance, by their names in the OSDI model.
    variable psp_parameters {ids gm gds cgg cgsol cgdol cgd vdss sid sfl}
    variable triode_parameters {ids}

    # Columns of the saturation table: name and meaning with unit, in file order.
    variable sat_columns {
        l_um               {drawn gate length [um]}
        vds_v              {drain-source voltage magnitude [V]}
        vgs_v              {gate-source voltage magnitude [V]}
        gm_id_per_v        {gm/ID [1/V]}
        gds_id_per_v       {gds/ID [1/V]}
        ft_hz              {fT = gm / (2 pi Cgg) [Hz]}
        id_w_ua_per_um     {ID/W [uA/um]}
        cgg_w_ff_per_um    {Cgg/W, PSP cgg + cgsol + cgdol (intrinsic and both overlaps) [fF/um]}
        cgd_w_ff_per_um    {Cgd/W, PSP cgd + cgdol (intrinsic and overlap) [fF/um]}
        vdsat_v            {Vdsat, PSP vdss [V]}
        sid_w_a2_per_hz_um {white drain current-noise density per width, PSP sid / W [A^2/Hz/um]}
        sfl_w_a2_per_hz_um {flicker drain current-noise density at 1 Hz per width, PSP sfl / W [A^2/Hz/um]}
    }
    variable triode_columns {
        l_um           {drawn gate length [um]}
        vsb_v          {source-bulk voltage magnitude [V]}
        vgs_v          {gate-source voltage magnitude [V]}
        id_w_ua_per_um {ID/W at VDS = 10 mV [uA/um]}
        ron_w_ohm_um   {R_on x W = VDS / ID x W at VDS = 10 mV [ohm um]}
    }
    variable rppd_columns {
        w_um           {drawn width [um]}
        rsh_ohm_per_sq {sheet resistance, slope of R against l times w [ohm/sq]}
        rhead_ohm      {resistance of one head, half the intercept of R against l; R = rsh x l / w + 2 x rhead [ohm]}
    }

    # ngspice output lines that a good run prints; any other line fails the deck.
    variable known_log_lines {
        {^$}
        {^Note: No compatibility mode selected!$}
        {^Circuit: \* lunt tables deck }
        {^Doing analysis at TEMP = [-0-9.]+ and TNOM = [-0-9.]+$}
        {^Using SPARSE 1\.3 as Direct Linear Solver$}
        {^ Reference value : +[-0-9.e+]+$}
        {^No\. of Data Rows : [0-9]+$}
        {^Note: Simulation executed from \.control section $}
    }
}

# Throws an error that bin/lunt reports as it is, with exit 1.
proc lunt::tables::fail {message} {
    return -code error -errorcode {LUNT TABLES} $message
}

proc lunt::tables::write_file {path text} {
    if {[catch {
        set f [open $path.tmp wb]
        try { puts -nonewline $f $text } finally { close $f }
        file rename -force $path.tmp $path
    } message]} {
        catch {file delete $path.tmp}
        fail "$path: cannot be written: $message"
    }
}

proc lunt::tables::read_file {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}

# A temperature as deck names write it: T-40, T27, T125.
proc lunt::tables::temp_tag {temp} { return T$temp }

# The plan: a list of decks, each a dict {name kind device corner temp}, in the order the tables are listed.
proc lunt::tables::plan {} {
    variable devices; variable mos_corners; variable res_corners; variable temperatures
    set decks {}
    foreach device $devices {
        foreach corner $mos_corners {
            foreach temp $temperatures {
                lappend decks [dict create name $device.$corner.[temp_tag $temp] kind mos device $device corner $corner temp $temp]
            }
        }
    }
    foreach corner $res_corners {
        foreach temp $temperatures {
            lappend decks [dict create name rppd.$corner.[temp_tag $temp] kind rppd device rppd corner $corner temp $temp]
        }
    }
    return $decks
}

# The table files of a deck, each {file kind rows}, with the number of data rows the plan gives each.
proc lunt::tables::deck_tables {deck} {
    variable lengths; variable vds_sat; variable vgs_points; variable vsb_triode; variable rppd_widths
    set name [dict get $deck name]
    if {[dict get $deck kind] eq "mos"} {
        return [list [list $name.sat.tsv sat [expr {[llength $lengths] * [llength $vds_sat] * $vgs_points}]] \
                     [list $name.triode.tsv triode [expr {[llength $lengths] * [llength $vsb_triode] * $vgs_points}]]]
    }
    return [list [list $name.tsv rppd [llength $rppd_widths]]]
}

# Instance names of a MOS deck: XS_Li_Vj (saturation, length i, VDS j), XT_Li_Bj (triode, length i, VSB j).
proc lunt::tables::sat_instance {i j} { return xs_l${i}_v$j }
proc lunt::tables::triode_instance {i j} { return xt_l${i}_b$j }
proc lunt::tables::rppd_instance {i j} { return xr_w${i}_l$j }

# The saved vector of PSP parameter PARAM of subcircuit instance INST of DEVICE.
proc lunt::tables::psp_vector {inst device param} { return @n.$inst.n$device\[$param\] }

# Every vector a MOS deck writes, in wrdata's column order (after the sweep scale).
proc lunt::tables::mos_vectors {device} {
    variable lengths; variable vds_sat; variable vsb_triode; variable psp_parameters; variable triode_parameters
    set vectors {}
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set j 0} {$j < [llength $vds_sat]} {incr j} {
            foreach p $psp_parameters { lappend vectors [psp_vector [sat_instance $i $j] $device $p] }
        }
    }
    for {set i 0} {$i < [llength $lengths]} {incr i} {
        for {set j 0} {$j < [llength $vsb_triode]} {incr j} {
            foreach p $triode_parameters { lappend vectors [psp_vector [triode_instance $i $j] $device $p] }
        }
    }
    return $vectors
}

# A voltage with the sign of the device: PMOS decks mirror every voltage.
proc lunt::tables::signed {device volts} {
    return [expr {$device eq "sg13_lv_pmos" ? ($volts == 0 ? "0" : "-$volts") : $volts}]
}

# The text of a MOS deck.
proc lunt::tables::mos_deck {deck} {
    variable lengths; variable vds_sat; variable vsb_triode; variable vds_triode; variable width
    variable vgs_step; variable vgs_points
    dict with deck {}
    set lines [list "* lunt tables deck $name: saturation and triode DC sweeps of $device, $corner, $temp C (written by lunt/tables.tcl)"]
    lappend lines ".lib cornerMOSlv.lib $corner" ".temp $temp" "" "* the swept gate-source voltage" "vgs g 0 0"
    lappend lines "" "* saturation: sources and bulks at 0 V, one drain source a VDS"
    set j 0
    foreach vds $vds_sat {
        lappend lines "vds_v$j dv$j 0 [signed $device $vds]"
        incr j
    }
    set i 0
    foreach l $lengths {
        for {set j 0} {$j < [llength $vds_sat]} {incr j} {
            lappend lines "[sat_instance $i $j] dv$j g 0 0 $device w=${width}u l=${l}u ng=1 m=1"
        }
        incr i
    }
    lappend lines "" "* triode: bulks at 0 V, source at VSB, gate at VSB + VGS, drain at VSB + [expr {round($vds_triode * 1000)}] mV"
    set j 0
    foreach vsb $vsb_triode {
        lappend lines "vsb_b$j sb$j 0 [signed $device $vsb]" "egs_b$j gb$j sb$j g 0 1" "vdt_b$j db$j sb$j [signed $device $vds_triode]"
        incr j
    }
    set i 0
    foreach l $lengths {
        for {set j 0} {$j < [llength $vsb_triode]} {incr j} {
            lappend lines "[triode_instance $i $j] db$j gb$j sb$j 0 $device w=${width}u l=${l}u ng=1 m=1"
        }
        incr i
    }
    set stop [format %.2f [expr {($vgs_points - 1) * $vgs_step}]]
    set vectors [mos_vectors $device]
    lappend lines "" ".control" "set num_threads=1" "option numdgt=7"
    lappend lines "save [join $vectors { }]"
    lappend lines "dc vgs 0 [signed $device $stop] [signed $device $vgs_step]"
    lappend lines "set wr_singlescale" "set wr_vecnames" "wrdata sweep.txt [join $vectors { }]" ".endc" ".end"
    return [join $lines \n]\n
}

# The text of an rppd deck: one resistor a (w, l), each with its own 0.1 V source; an op and one printed current each.
proc lunt::tables::rppd_deck {deck} {
    variable rppd_widths; variable rppd_lengths; variable rppd_volts
    dict with deck {}
    set lines [list "* lunt tables deck $name: rppd resistance at two lengths a width, $corner, $temp C (written by lunt/tables.tcl)"]
    lappend lines ".lib cornerRES.lib $corner" ".temp $temp" ""
    set prints {}
    set i 0
    foreach w $rppd_widths {
        set j 0
        foreach l $rppd_lengths {
            set inst [rppd_instance $i $j]
            lappend lines "v_$inst n_$inst 0 $rppd_volts" "$inst n_$inst 0 0 rppd w=${w}u l=${l}u m=1 b=0"
            lappend prints "i(v_$inst)"
            incr j
        }
        incr i
    }
    lappend lines "" ".control" "set num_threads=1" "option numdgt=7" "op"
    foreach p $prints { lappend lines "print $p" }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# Runs the decks in their run folders under RUNDIR, at most JOBS at once (lunt/run.tcl). When a deck's run ends
# well, DONE (a command prefix) is called with the deck and ngspice's output while the other runs go on; its results
# are returned as a dict deck name => result. Fails, after the running decks end, when a deck exits non-zero, is
# stopped by a bound, prints a line not in the known list, does not finish, or DONE fails on it; no deck starts
# after a failure.
proc lunt::tables::run_decks {rundir decks jobs done} {
    variable run
    array unset run
    set run(failures) {}
    set run(results) {}
    set run(done) $done
    set run(rundir) $rundir
    set dirs [dict create]
    foreach deck $decks {
        set name [dict get $deck name]
        set run(deck,$name) $deck
        dict set dirs $name [file join $rundir $name]
    }
    set stats [lunt::run::folders $dirs $jobs lunt::tables::deck_ended]
    set run(started) [dict get $stats started]
    set run(peak) [dict get $stats peak]
    if {[llength $run(failures)]} {
        fail "ngspice failed:\n[join $run(failures) \n]"
    }
    return $run(results)
}

# One deck's run has ended: checks it and records its tables. Returns 0 to stop further runs.
proc lunt::tables::deck_ended {name verdict out} {
    variable run
    set deck $run(deck,$name)
    set dir [file join $run(rundir) $name]
    write_file [file join $dir ngspice.out] $out
    if {$verdict ne ""} {
        lappend run(failures) "$name ([file join $dir deck.sp]): $verdict; output in [file join $dir ngspice.out]"
    } elseif {[llength [set unknown [unknown_log_lines $out]]]} {
        lappend run(failures) "$name: ngspice printed lines not in the known list ([file join $dir ngspice.out]):\n  [join [lrange $unknown 0 9] "\n  "]"
    } elseif {![regexp -line {^Note: Simulation executed from \.control section} $out]} {
        lappend run(failures) "$name: ngspice did not finish the .control section ([file join $dir ngspice.out])"
    } elseif {[catch {{*}$run(done) $deck $out} result]} {
        lappend run(failures) "$name: $result"
    } else {
        dict set run(results) $name $result
    }
    return [expr {![llength $run(failures)]}]
}

# Lines of ngspice's output that are not in the known list of a good run (an rppd deck's print lines excepted).
proc lunt::tables::unknown_log_lines {out} {
    variable known_log_lines
    set unknown {}
    # The sweep's progress lines end in a carriage return: each is a line of its own.
    foreach line [split $out \r\n] {
        if {[regexp {^i\(v_xr_w[0-9]+_l[0-9]+\) = } $line]} continue
        set known 0
        foreach pattern $known_log_lines {
            if {[regexp $pattern $line]} { set known 1; break }
        }
        if {!$known} { lappend unknown $line }
    }
    return $unknown
}

# A number as the tables write it. Fails on anything but a finite number (format writes Inf and NaN with an n).
proc lunt::tables::num {x} {
    if {[catch {format %.6e $x} s] || [string match -nocase *n* $s]} {
        fail "not a finite number: '$x'"
    }
    if {$s eq "-0.000000e+00"} { return 0.000000e+00 }
    return $s
}

# Reads a wrdata file written with wr_singlescale and wr_vecnames. The header must name the scale and VECTORS in
# order; each line must hold as many finite numbers. Returns the rows, each a list of numbers, scale first.
proc lunt::tables::read_wrdata {path scale vectors rows_expected} {
    if {![file isfile $path]} { fail "ngspice wrote no $path" }
    set lines [split [string trimright [read_file $path] \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [list $scale {*}[lmap v $vectors {string tolower $v}]]
    if {$header ne $expected} {
        set missing [lmap v $expected {if {$v in $header} continue; set v}]
        fail "$path: header does not name the saved vectors in order; missing: [lrange $missing 0 9]"
    }
    set n [llength $expected]
    set rows {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $n} { fail "$path line $lineno: [llength $fields] fields, expected $n: unparsed line" }
        # Only digits, signs, points, exponents and blanks: no NaN, no inf, no hexadecimal.
        if {[regexp {[^-+0-9.eE \t]} $line]} {
            foreach x $fields {
                if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $x]} { fail "$path line $lineno: '$x' is not a finite number" }
            }
        }
        foreach x $fields {
            if {![string is double -strict $x]} { fail "$path line $lineno: '$x' is not a finite number" }
        }
        lappend rows $fields
    }
    if {[llength $rows] != $rows_expected} { fail "$path: [llength $rows] rows, the sweep has $rows_expected" }
    return $rows
}

# The table's header lines: what it is, kit, device, corner, temperature, simulator, sweep and columns.
proc lunt::tables::header {what deck library version sweep columns} {
    variable kit
    dict with deck {}
    set lines [list "# $what. Generated by lunt/tables.tcl (lunt tables); never committed."]
    lappend lines "# kit: $kit" "# device: $device" "# corner: $corner (.lib $library $corner)" "# temperature: $temp C" \
        "# simulator: $version, one thread"
    foreach line $sweep { lappend lines "# $line" }
    foreach {column meaning} $columns { lappend lines "# column $column: $meaning" }
    lappend lines [join [dict keys $columns] \t]
    return $lines
}

# Builds the saturation and triode tables of a MOS deck from its wrdata output. Returns {sat-text triode-text}.
proc lunt::tables::mos_tables {deck path version} {
    variable lengths; variable vds_sat; variable vsb_triode; variable vds_triode; variable width
    variable vgs_step; variable vgs_points; variable psp_parameters
    variable sat_columns; variable triode_columns
    set device [dict get $deck device]
    set vectors [mos_vectors $device]
    set rows [read_wrdata $path v-sweep $vectors $vgs_points]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    # Column of each vector in a row (the scale is column 0).
    set k 1
    foreach v $vectors { set col($v) $k; incr k }
    # The sweep must sit on its grid.
    set r 0
    foreach row $rows {
        set vgs [expr {$sign * [lindex $row 0]}]
        if {abs($vgs - $r * $vgs_step) > 1e-9} { fail "$path row [expr {$r + 1}]: VGS $vgs V is off the grid ($r x $vgs_step V)" }
        incr r
    }
    # A parameter that is zero over a whole sweep was not computed: fail.
    foreach v $vectors {
        set k $col($v)
        set zero 1
        foreach row $rows { if {[lindex $row $k] != 0} { set zero 0; break } }
        if {$zero} { fail "$path: $v is zero over the whole sweep; the model does not compute it" }
    }
    set pi [expr {acos(-1)}]
    set sweep [list \
        "sweep: saturation; VGS 0 to [format %.2f [expr {($vgs_points - 1) * $vgs_step}]] V in [expr {round($vgs_step * 1000)}] mV; VDS [join $vds_sat { }] V; VSB 0 V" \
        "lengths: [join $lengths { }] um; instance: XM d g s b $device w=${width}u l=L ng=1 m=1" \
        "width: the figures per um are those of one finger of w = $width um" \
        "rows: sorted by l_um, then vds_v, then vgs_v"]
    if {$sign < 0} { lappend sweep "pmos: every voltage mirrored; the table gives magnitudes" }
    set sat [header "gm/ID table of $device, saturation sweep" $deck cornerMOSlv.lib $version $sweep $sat_columns]
    set i 0
    foreach l $lengths {
        set j 0
        foreach vds $vds_sat {
            set inst [sat_instance $i $j]
            foreach p $psp_parameters { set pcol($p) $col([psp_vector $inst $device $p]) }
            set r 0
            foreach row $rows {
                foreach p $psp_parameters { set val($p) [lindex $row $pcol($p)] }
                set where "$path: $inst (l = $l um, VDS = $vds V) at VGS = [format %.2f [expr {$r * $vgs_step}]] V"
                set ids [expr {abs($val(ids))}]
                set gm [expr {abs($val(gm))}]
                set cgg [expr {$val(cgg) + $val(cgsol) + $val(cgdol)}]
                set cgd [expr {$val(cgd) + $val(cgdol)}]
                if {$ids <= 0} { fail "$where: ids is $val(ids); gm/ID is undefined" }
                if {$cgg <= 0} { fail "$where: Cgg is $cgg F; fT is undefined" }
                lappend sat [join [list [format %.2f $l] [format %.3f $vds] [format %.3f [expr {$r * $vgs_step}]] \
                    [num [expr {$gm / $ids}]] [num [expr {abs($val(gds)) / $ids}]] [num [expr {$gm / (2 * $pi * $cgg)}]] \
                    [num [expr {$ids / $width * 1e6}]] [num [expr {$cgg / $width * 1e15}]] [num [expr {$cgd / $width * 1e15}]] \
                    [num [expr {abs($val(vdss))}]] [num [expr {$val(sid) / $width}]] [num [expr {$val(sfl) / $width}]]] \t]
                incr r
            }
            incr j
        }
        incr i
    }
    set sweep [list \
        "sweep: triode; VGS 0 to [format %.2f [expr {($vgs_points - 1) * $vgs_step}]] V in [expr {round($vgs_step * 1000)}] mV; VDS [expr {round($vds_triode * 1000)}] mV; VSB [join $vsb_triode { }] V" \
        "lengths: [join $lengths { }] um; instance: XM d g s b $device w=${width}u l=L ng=1 m=1; bulk at 0 V, source at VSB" \
        "width: the figures per um are those of one finger of w = $width um" \
        "rows: sorted by l_um, then vsb_v, then vgs_v"]
    if {$sign < 0} { lappend sweep "pmos: every voltage mirrored; the table gives magnitudes" }
    set triode [header "Triode table of $device (R_on x W for switches, review finding L1)" $deck cornerMOSlv.lib $version $sweep $triode_columns]
    set i 0
    foreach l $lengths {
        set j 0
        foreach vsb $vsb_triode {
            set inst [triode_instance $i $j]
            set k $col([psp_vector $inst $device ids])
            set r 0
            foreach row $rows {
                set ids [expr {abs([lindex $row $k])}]
                if {$ids <= 0} { fail "$path: $inst (l = $l um, VSB = $vsb V) at VGS = [format %.2f [expr {$r * $vgs_step}]] V: ids is 0; R_on is undefined" }
                lappend triode [join [list [format %.2f $l] [format %.3f $vsb] [format %.3f [expr {$r * $vgs_step}]] \
                    [num [expr {$ids / $width * 1e6}]] [num [expr {$vds_triode / $ids * $width}]]] \t]
                incr r
            }
            incr j
        }
        incr i
    }
    return [list [join $sat \n]\n [join $triode \n]\n]
}

# Builds the rppd table of a resistor deck from its printed currents.
proc lunt::tables::rppd_table {deck out version} {
    variable rppd_widths; variable rppd_lengths; variable rppd_volts; variable rppd_columns
    set name [dict get $deck name]
    foreach line [split $out \n] {
        if {[regexp {^i\(v_(xr_w[0-9]+_l[0-9]+)\) = (\S+)$} [string trimright $line \r] - inst value]} {
            if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} { fail "$name: i(v_$inst) = '$value' is not a finite number" }
            if {[info exists current($inst)]} { fail "$name: i(v_$inst) printed twice" }
            set current($inst) $value
        }
    }
    lassign $rppd_lengths l1 l2
    set sweep [list \
        "method: op with [expr {round($rppd_volts * 1000)}] mV across rppd b=0 m=1 at l = [join $rppd_lengths { and }] um for each w; a line through R against l" \
        "widths: [join $rppd_widths { }] um" "rows: sorted by w_um"]
    set lines [header "Sheet and head resistance of rppd" $deck cornerRES.lib $version $sweep $rppd_columns]
    set i 0
    foreach w $rppd_widths {
        set r {}
        foreach j {0 1} {
            set inst [rppd_instance $i $j]
            if {![info exists current($inst)]} { fail "$name: ngspice printed no i(v_$inst)" }
            if {$current($inst) == 0} { fail "$name: i(v_$inst) is 0" }
            lappend r [expr {$rppd_volts / abs($current($inst))}]
        }
        lassign $r r1 r2
        set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
        set rsh [expr {$slope * $w}]
        set rhead [expr {($r1 - $slope * $l1) / 2}]
        if {$rsh <= 0} { fail "$name: w = $w um: R does not rise with l ($r1 ohm at $l1 um, $r2 ohm at $l2 um)" }
        lappend lines [join [list [format %.2f $w] [num $rsh] [num $rhead]] \t]
        incr i
    }
    return [join $lines \n]\n
}

# The table texts of a deck whose run has ended, from its run folder and its ngspice output.
proc lunt::tables::deck_texts {rundir version deck out} {
    if {[dict get $deck kind] eq "mos"} {
        return [mos_tables $deck [file join $rundir [dict get $deck name] sweep.txt] $version]
    }
    return [list [rppd_table $deck $out $version]]
}

# Builds every table of the plan into OUTDIR with at most JOBS ngspice processes at once. Returns the index rows.
proc lunt::tables::build {outdir jobs {decks {}}} {
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "-j needs a whole number of jobs, 1 or more: '$jobs'" }
    if {![llength $decks]} { set decks [plan] }
    set spiceinit [lunt::run::prepare]
    set version [lunt::run::version]
    set rundir [file join $outdir run]

    # No table of an earlier run stays behind a failed one.
    if {[catch {
        file mkdir $outdir
        file delete -force $rundir
        file delete [file join $outdir index.tsv]
        foreach deck $decks {
            foreach table [deck_tables $deck] { file delete [file join $outdir [lindex $table 0]] }
        }
        foreach deck $decks {
            set dir [file join $rundir [dict get $deck name]]
            file mkdir $dir
            file copy -force $spiceinit [file join $dir .spiceinit]
        }
    } message]} {
        fail "$outdir: cannot be prepared for the tables: $message"
    }
    foreach deck $decks {
        set text [expr {[dict get $deck kind] eq "mos" ? [mos_deck $deck] : [rppd_deck $deck]}]
        write_file [file join $rundir [dict get $deck name] deck.sp] $text
    }
    set texts [run_decks $rundir $decks $jobs [list lunt::tables::deck_texts $rundir $version]]
    set index [list "# lunt tables index: every table of the plan and its number of data rows. Generated by lunt/tables.tcl; never committed." \
        "# kit: [set lunt::tables::kit]" "# simulator: $version" [join {file kind device corner temperature_c rows} \t]]
    foreach deck $decks {
        foreach table [deck_tables $deck] text [dict get $texts [dict get $deck name]] {
            lassign $table file kind rows
            set written [expr {[llength [regexp -all -inline -line {^[^#\n]} $text]] - 1}]
            if {$written != $rows} { fail "internal: $file has $written rows, the plan gives $rows" }
            write_file [file join $outdir $file] $text
            lappend index [join [list $file $kind [dict get $deck device] [dict get $deck corner] [dict get $deck temp] $rows] \t]
        }
    }
    write_file [file join $outdir index.tsv] [join $index \n]\n
    return [lrange $index 4 end]
}

# lunt tables ?-j N? ?OUTDIR?
proc lunt::tables::tables_command {args} {
    set jobs 2
    set outdir build/tables
    set rest {}
    for {set i 0} {$i < [llength $args]} {incr i} {
        set a [lindex $args $i]
        if {$a eq "-j"} {
            incr i
            if {$i >= [llength $args]} { fail "usage: lunt tables ?-j N? ?OUTDIR?" }
            set jobs [lindex $args $i]
        } elseif {[string match -* $a]} {
            fail "unknown option $a; usage: lunt tables ?-j N? ?OUTDIR?"
        } else {
            lappend rest $a
        }
    }
    if {[llength $rest] > 1} { fail "usage: lunt tables ?-j N? ?OUTDIR?" }
    if {[llength $rest]} { set outdir [lindex $rest 0] }
    set rows [build $outdir $jobs]
    set points 0
    foreach row $rows { incr points [lindex [split $row \t] end] }
    puts "lunt tables: [llength [plan]] decks, $lunt::tables::run(started) ngspice runs, at most $lunt::tables::run(peak) at once (-j $jobs); [llength $rows] tables, $points rows; index in [file join $outdir index.tsv]"
}
