# lunt/tables.tcl: gm/ID, triode, rppd and MIM tables of the kit's devices from ngspice runs
#
# A MOS deck holds one instance a (L, VDS) pair of the saturation sweep, for an NMOS one more a (L, VDS) pair at a
# raised source, and one a (L, VSB) pair of the triode sweep, all on one swept gate source, so one DC sweep gives
# every row of the deck's tables. PMOS decks mirror every voltage and the tables give magnitudes. A parameter the model does not have, an ngspice message not in the known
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
    variable cap_corners {cap_typ cap_bcs cap_wcs}
    variable temperatures {-40 27 125}

    # Saturation sweep: VGS from 0 in vgs_step to vgs_points points (0 to 1.32 V in 10 mV), at each VDS and L.
    variable vgs_step 0.01
    variable vgs_points 133
    # VDS in 0.1 V steps: the look-up interpolates between neighbours, and gds/ID is far from linear over 0.3 V.
    variable vds_sat {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8}
    # Lengths in um: the plan's ten and 0.15 um, between 0.13 and 0.18 um where the figures change fastest with L.
    variable lengths {0.13 0.15 0.18 0.25 0.35 0.5 0.7 1 1.5 2 4}
    # Each MOS instance is drawn as Lunt draws its devices, in fingers of 5 um, here 8 of them; the figures per um
    # are over the whole width. The kit's model gives one finger more overlap capacitance per um than several: against
    # one NMOS finger at l 1 um these tables give fT 6.3 % high and Cgd/W 28.7 % low, against 4 and 20 fingers fT
    # +0.9 % and -0.5 %, Cgd/W -5.4 % and +3.6 % (tests/lookup.test, lookup-finger-one-nmos, lookup-finger-count-nmos).
    variable finger_width 5
    variable fingers 8
    # Saturation at a raised source for these devices: source and drain raised by vsb_raised, the bulk at 0 V.
    variable raised_devices {sg13_lv_nmos}
    variable vsb_raised 0.4
    # Triode sweep for switches: VDS 10 mV, VSB at each value, VGS as in the saturation sweep. VSB reaches 0.8 V
    # for a PMOS switch at a 1.32 V supply (0.72 V).
    variable vds_triode 0.01
    variable vsb_triode {0 0.2 0.4 0.6 0.8}
    # rppd: two lengths at each width, 0.1 V across, b = 0.
    variable rppd_widths {0.5 1 2 4}
    variable rppd_lengths {5 20}
    variable rppd_volts 0.1
    # cap_cmim: sizes w x l in um by rising area, one of them not square; 1 V AC at one frequency.
    variable cmim_sizes {{2 2} {10 10} {5 60} {30 30} {60 60}}
    variable cmim_frequency 1e6
    # A fit that misses a measured capacitance by more than this fraction fails the build.
    variable cmim_fit_limit 0.005

    # PSP 103 output parameters saved from each MOS instance, by their names in the OSDI model.
    variable psp_parameters {ids gm gds cgg cgsol cgdol cgd vdss sid sfl}
    variable triode_parameters {ids cjd cgdol cgd}

    # Columns of the saturation tables: name and meaning with unit, in file order. The noise densities are in pA^2:
    # in A^2 their decimal exponents lie beyond -22, and Tcl reads such a number about seven times slower (3.8 against
    # 0.5 us on this machine, string is double on 100000 copies of 4.475734e-30 and of 2.688599e+01).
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
        sid_w_pa2_per_hz_um {white drain current-noise density per width, PSP sid / W [pA^2/Hz/um]}
        sfl_w_pa2_per_hz_um {flicker drain current-noise density at 1 Hz per width, PSP sfl / W [pA^2/Hz/um]}
    }
    variable triode_columns {
        l_um           {drawn gate length [um]}
        vsb_v          {source-bulk voltage magnitude [V]}
        vgs_v          {gate-source voltage magnitude [V]}
        id_w_ua_per_um {ID/W at VDS = 10 mV [uA/um]}
        ron_w_ohm_um   {R_on x W = VDS / ID x W at VDS = 10 mV [ohm um]}
        cdiff_w_ff_per_um {drain node capacitance per width, PSP cjd + cgdol + cgd; at VGS 0 an off switch's diffusion and overlap [fF/um]}
    }
    variable rppd_columns {
        w_um           {drawn width [um]}
        rsh_ohm_per_sq {sheet resistance, slope of R against l times w [ohm/sq]}
        rhead_ohm      {resistance of one head, half the intercept of R against l; R = rsh x l / w + 2 x rhead [ohm]}
    }
    variable cmim_columns {
        w_um             {drawn width [um]}
        l_um             {drawn length [um]}
        c_ff             {capacitance from the AC current [fF]}
        carea_ff_per_um2 {area capacitance of the fit over all rows, the same on each row [fF/um2]}
        cperim_ff_per_um {perimeter capacitance of the fit over all rows, per um of 2 (w + l), the same on each row [fF/um]}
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
    variable devices; variable mos_corners; variable res_corners; variable cap_corners; variable temperatures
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
    foreach corner $cap_corners {
        foreach temp $temperatures {
            lappend decks [dict create name cmim.$corner.[temp_tag $temp] kind cmim device cap_cmim corner $corner temp $temp]
        }
    }
    return $decks
}

# The table files of a deck, each {file kind rows}, with the number of data rows the plan gives each.
proc lunt::tables::deck_tables {deck} {
    variable lengths; variable vds_sat; variable vgs_points; variable vsb_triode; variable rppd_widths; variable cmim_sizes
    variable raised_devices
    set name [dict get $deck name]
    switch -- [dict get $deck kind] {
        mos {
            set rows [expr {[llength $lengths] * [llength $vds_sat] * $vgs_points}]
            set tables [list [list $name.sat.tsv sat $rows]]
            if {[dict get $deck device] in $raised_devices} { lappend tables [list $name.satb.tsv satb $rows] }
            lappend tables [list $name.triode.tsv triode [expr {[llength $lengths] * [llength $vsb_triode] * $vgs_points}]]
            return $tables
        }
        rppd { return [list [list $name.tsv rppd [llength $rppd_widths]]] }
        cmim { return [list [list $name.tsv cmim [llength $cmim_sizes]]] }
    }
    fail "internal: deck [dict get $deck name] has the unknown kind [dict get $deck kind]"
}

# Instance names of a MOS deck: XS_Li_Vj (saturation, length i, VDS j), XB_Li_Vj (saturation at the raised
# source), XT_Li_Bj (triode, length i, VSB j).
proc lunt::tables::sat_instance {i j} { return xs_l${i}_v$j }
proc lunt::tables::raised_instance {i j} { return xb_l${i}_v$j }
proc lunt::tables::triode_instance {i j} { return xt_l${i}_b$j }
proc lunt::tables::rppd_instance {i j} { return xr_w${i}_l$j }
proc lunt::tables::cmim_instance {i} { return xc$i }

# The saved vector of PSP parameter PARAM of subcircuit instance INST of DEVICE.
proc lunt::tables::psp_vector {inst device param} { return @n.$inst.n$device\[$param\] }

# Every vector a MOS deck writes, in wrdata's column order (after the sweep scale).
proc lunt::tables::mos_vectors {device} {
    variable lengths; variable vds_sat; variable vsb_triode; variable psp_parameters; variable triode_parameters
    variable raised_devices
    set vectors {}
    set saturation [list sat_instance]
    if {$device in $raised_devices} { lappend saturation raised_instance }
    foreach instance $saturation {
        for {set i 0} {$i < [llength $lengths]} {incr i} {
            for {set j 0} {$j < [llength $vds_sat]} {incr j} {
                foreach p $psp_parameters { lappend vectors [psp_vector [$instance $i $j] $device $p] }
            }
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

# The drawn width of a MOS instance [um] and its instance parameters at length L [um].
proc lunt::tables::mos_width {} {
    variable finger_width; variable fingers
    return [expr {$finger_width * $fingers}]
}
proc lunt::tables::mos_geometry {l} {
    variable fingers
    return "w=[mos_width]u l=${l}u ng=$fingers m=1"
}

# The text of a MOS deck.
proc lunt::tables::mos_deck {deck} {
    variable lengths; variable vds_sat; variable vsb_triode; variable vds_triode
    variable vgs_step; variable vgs_points; variable raised_devices; variable vsb_raised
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
            lappend lines "[sat_instance $i $j] dv$j g 0 0 $device [mos_geometry $l]"
        }
        incr i
    }
    if {$device in $raised_devices} {
        lappend lines "" "* saturation at a raised source: bulks at 0 V, sources at $vsb_raised V, gate at $vsb_raised V + VGS, one drain source a VDS above the source" \
            "vsb_r sr 0 [signed $device $vsb_raised]" "egs_r gr sr g 0 1"
        set j 0
        foreach vds $vds_sat {
            lappend lines "vds_r$j dr$j sr [signed $device $vds]"
            incr j
        }
        set i 0
        foreach l $lengths {
            for {set j 0} {$j < [llength $vds_sat]} {incr j} {
                lappend lines "[raised_instance $i $j] dr$j gr sr 0 $device [mos_geometry $l]"
            }
            incr i
        }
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
            lappend lines "[triode_instance $i $j] db$j gb$j sb$j 0 $device [mos_geometry $l]"
        }
        incr i
    }
    set stop [format %.2f [expr {($vgs_points - 1) * $vgs_step}]]
    set vectors [mos_vectors $device]
    lappend lines "" ".control" "set num_threads=1" "option numdgt=7"
    # One save line a length
    set per_line [expr {[llength $vectors] / [llength $lengths]}]
    for {set k 0} {$k < [llength $vectors]} {incr k $per_line} {
        lappend lines "save [join [lrange $vectors $k [expr {$k + $per_line - 1}]] { }]"
    }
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

# The text of a MIM deck: one cap_cmim a size, each on its own source of 1 V AC; one AC point and one printed
# current each.
proc lunt::tables::cmim_deck {deck} {
    variable cmim_sizes; variable cmim_frequency
    dict with deck {}
    set lines [list "* lunt tables deck $name: cap_cmim capacitance at [llength $cmim_sizes] sizes, $corner, $temp C (written by lunt/tables.tcl)"]
    lappend lines ".lib cornerCAP.lib $corner" ".temp $temp" ""
    set prints {}
    set i 0
    foreach size $cmim_sizes {
        lassign $size w l
        set inst [cmim_instance $i]
        lappend lines "v_$inst n_$inst 0 0 ac 1" "$inst n_$inst 0 cap_cmim w=${w}u l=${l}u m=1"
        lappend prints "print i(v_$inst)"
        incr i
    }
    lappend lines "" ".control" "set num_threads=1" "option numdgt=7" "ac lin 1 $cmim_frequency $cmim_frequency" {*}$prints ".endc" ".end"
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

# Lines of ngspice's output that are not in the known list of a good run (the print lines of rppd and MIM decks
# excepted).
proc lunt::tables::unknown_log_lines {out} {
    variable known_log_lines
    set unknown {}
    # The sweep's progress lines end in a carriage return: each is a line of its own.
    foreach line [split $out \r\n] {
        if {[regexp {^i\(v_(xr_w[0-9]+_l[0-9]+|xc[0-9]+)\) = } $line]} continue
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

# Numbers as num writes them, joined by tabs, with one format for the row.
proc lunt::tables::nums {args} {
    set s [format [join [lrepeat [llength $args] %.6e] \t] {*}$args]
    if {[string match -nocase *n* $s]} { foreach x $args { num $x } }
    return [string map {-0.000000e+00 0.000000e+00} $s]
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

# Builds the tables of a MOS deck from its wrdata output: saturation, saturation at the raised source for the devices
# that have it, triode. Returns their texts in that order.
proc lunt::tables::mos_tables {deck path version} {
    variable vgs_step; variable vgs_points; variable raised_devices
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
    set texts [list [sat_table $deck $path $rows col 0 $version]]
    if {$device in $raised_devices} { lappend texts [sat_table $deck $path $rows col 1 $version] }
    lappend texts [triode_table $deck $path $rows col $version]
    return $texts
}

# The text of a saturation table of a MOS deck from the wrdata rows ROWS, COLVAR naming the array of each vector's
# column: at VSB 0 (RAISED 0) or at the raised source (RAISED 1).
proc lunt::tables::sat_table {deck path rows colVar raised version} {
    upvar 1 $colVar col
    variable lengths; variable vds_sat; variable vgs_step; variable vgs_points; variable psp_parameters
    variable sat_columns; variable fingers; variable finger_width; variable vsb_raised
    set device [dict get $deck device]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set width [mos_width]
    set pi [expr {acos(-1)}]
    set vgs_range "VGS 0 to [format %.2f [expr {($vgs_points - 1) * $vgs_step}]] V in [expr {round($vgs_step * 1000)}] mV"
    if {$raised} {
        set instance raised_instance
        set what "gm/ID table of $device, saturation sweep at a raised source"
        set sweep [list "sweep: saturation at a raised source; $vgs_range; VDS [join $vds_sat { }] V; VSB $vsb_raised V" "vsb: $vsb_raised" \
            "lengths: [join $lengths { }] um; instance: XM d g s b $device w=${width}u l=L ng=$fingers m=1; bulk at 0 V, source at $vsb_raised V, gate and drain VGS and VDS above it"]
        set at ", VSB = $vsb_raised V"
    } else {
        set instance sat_instance
        set what "gm/ID table of $device, saturation sweep"
        set sweep [list "sweep: saturation; $vgs_range; VDS [join $vds_sat { }] V; VSB 0 V" "vsb: 0" \
            "lengths: [join $lengths { }] um; instance: XM d g s b $device w=${width}u l=L ng=$fingers m=1"]
        set at ""
    }
    lappend sweep "width: the figures per um are those of $fingers fingers of $finger_width um, over w = $width um" \
        "rows: sorted by l_um, then vds_v, then vgs_v"
    if {$sign < 0} { lappend sweep "pmos: every voltage mirrored; the table gives magnitudes" }
    set lines [header $what $deck cornerMOSlv.lib $version $sweep $sat_columns]
    set i 0
    foreach l $lengths {
        set j 0
        foreach vds $vds_sat {
            set inst [$instance $i $j]
            foreach p $psp_parameters { set pcol($p) $col([psp_vector $inst $device $p]) }
            set r 0
            foreach row $rows {
                foreach p $psp_parameters { set val($p) [lindex $row $pcol($p)] }
                set where "$path: $inst (l = $l um, VDS = $vds V$at) at VGS = [format %.2f [expr {$r * $vgs_step}]] V"
                set ids [expr {abs($val(ids))}]
                set gm [expr {abs($val(gm))}]
                set cgg [expr {$val(cgg) + $val(cgsol) + $val(cgdol)}]
                set cgd [expr {$val(cgd) + $val(cgdol)}]
                if {$ids <= 0} { fail "$where: ids is $val(ids); gm/ID is undefined" }
                if {$cgg <= 0} { fail "$where: Cgg is $cgg F; fT is undefined" }
                lappend lines [format %.2f\t%.3f\t%.3f\t%s $l $vds [expr {$r * $vgs_step}] [nums \
                    [expr {$gm / $ids}] [expr {abs($val(gds)) / $ids}] [expr {$gm / (2 * $pi * $cgg)}] \
                    [expr {$ids / $width * 1e6}] [expr {$cgg / $width * 1e15}] [expr {$cgd / $width * 1e15}] \
                    [expr {abs($val(vdss))}] [expr {$val(sid) / $width * 1e24}] [expr {$val(sfl) / $width * 1e24}]]]
                incr r
            }
            incr j
        }
        incr i
    }
    return [join $lines \n]\n
}

# The text of the triode table of a MOS deck, as sat_table.
proc lunt::tables::triode_table {deck path rows colVar version} {
    upvar 1 $colVar col
    variable lengths; variable vsb_triode; variable vds_triode; variable vgs_step; variable vgs_points
    variable triode_columns; variable fingers; variable finger_width
    set device [dict get $deck device]
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set width [mos_width]
    set sweep [list \
        "sweep: triode; VGS 0 to [format %.2f [expr {($vgs_points - 1) * $vgs_step}]] V in [expr {round($vgs_step * 1000)}] mV; VDS [expr {round($vds_triode * 1000)}] mV; VSB [join $vsb_triode { }] V" \
        "lengths: [join $lengths { }] um; instance: XM d g s b $device w=${width}u l=L ng=$fingers m=1; bulk at 0 V, source at VSB" \
        "width: the figures per um are those of $fingers fingers of $finger_width um, over w = $width um" \
        "diffusion: the kit's drains of an even finger count, each shared by two fingers, ad = w x 0.19 um; one finger has ad = w x 0.34 um, so its cjd per um is larger" \
        "rows: sorted by l_um, then vsb_v, then vgs_v"]
    if {$sign < 0} { lappend sweep "pmos: every voltage mirrored; the table gives magnitudes" }
    set lines [header "Triode table of $device (R_on x W and drain capacitance for switches, review finding L1)" $deck cornerMOSlv.lib $version $sweep $triode_columns]
    set i 0
    foreach l $lengths {
        set j 0
        foreach vsb $vsb_triode {
            set inst [triode_instance $i $j]
            foreach p {ids cjd cgdol cgd} { set pcol($p) $col([psp_vector $inst $device $p]) }
            set r 0
            foreach row $rows {
                set where "$path: $inst (l = $l um, VSB = $vsb V) at VGS = [format %.2f [expr {$r * $vgs_step}]] V"
                set ids [expr {abs([lindex $row $pcol(ids)])}]
                set cdiff [expr {[lindex $row $pcol(cjd)] + [lindex $row $pcol(cgdol)] + [lindex $row $pcol(cgd)]}]
                if {$ids <= 0} { fail "$where: ids is 0; R_on is undefined" }
                if {$cdiff <= 0} { fail "$where: cjd + cgdol + cgd is $cdiff F; it must be positive" }
                lappend lines [format %.2f\t%.3f\t%.3f\t%s $l $vsb [expr {$r * $vgs_step}] [nums \
                    [expr {$ids / $width * 1e6}] [expr {$vds_triode / $ids * $width}] [expr {$cdiff / $width * 1e15}]]]
                incr r
            }
            incr j
        }
        incr i
    }
    return [join $lines \n]\n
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

# Builds the MIM table of a capacitor deck from its printed AC currents. Each capacitance is taken from the
# impedance, C = 1 / (omega Im(1 / I)) at 1 V, which leaves out the series resistor of the kit's subcircuit.
# Area and perimeter capacitance are the least-squares fit of C = carea w l + cperim 2 (w + l), each row weighted
# by 1 / C so that the small sizes count as much as the large.
proc lunt::tables::cmim_table {deck out version} {
    variable cmim_sizes; variable cmim_frequency; variable cmim_columns; variable cmim_fit_limit
    set name [dict get $deck name]
    foreach line [split $out \n] {
        if {[regexp {^i\(v_(xc[0-9]+)\) = (\S+)$} [string trimright $line \r] - inst value]} {
            set parts [split $value ,]
            if {[llength $parts] != 2} { fail "$name: i(v_$inst) = '$value' is not a complex number re,im" }
            foreach x $parts {
                if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $x] || ![string is double -strict $x]} {
                    fail "$name: i(v_$inst) = '$value' is not a finite complex number"
                }
            }
            if {[info exists current($inst)]} { fail "$name: i(v_$inst) printed twice" }
            set current($inst) $parts
        }
    }
    set omega [expr {2 * acos(-1) * $cmim_frequency}]
    set measured {}
    set i 0
    foreach size $cmim_sizes {
        lassign $size w l
        set inst [cmim_instance $i]
        if {![info exists current($inst)]} { fail "$name: ngspice printed no i(v_$inst)" }
        lassign $current($inst) re im
        # The source's current flows into the capacitor: Im(I) is negative, and any other sign is a wrong deck.
        if {!($im < 0)} { fail "$name: i(v_$inst) = $re,$im: the imaginary part must be negative for a capacitor" }
        lappend measured [list $w $l [expr {-($re * $re + $im * $im) / ($omega * $im) * 1e15}]]
        incr i
    }

    # Fit, weighted by 1 / C
    set saa 0.0; set sap 0.0; set spp 0.0; set sac 0.0; set spc 0.0
    foreach row $measured {
        lassign $row w l c
        set a [expr {$w * $l / $c}]
        set p [expr {2.0 * ($w + $l) / $c}]
        set saa [expr {$saa + $a * $a}]; set sap [expr {$sap + $a * $p}]; set spp [expr {$spp + $p * $p}]
        set sac [expr {$sac + $a}]; set spc [expr {$spc + $p}]
    }
    set det [expr {$saa * $spp - $sap * $sap}]
    if {$det <= 0} { fail "internal: the MIM sizes do not separate area from perimeter" }
    set carea [expr {($sac * $spp - $spc * $sap) / $det}]
    set cperim [expr {($saa * $spc - $sap * $sac) / $det}]
    if {$carea <= 0 || $cperim < 0} { fail "$name: the fit gives area capacitance $carea fF/um2 and perimeter capacitance $cperim fF/um" }
    foreach row $measured {
        lassign $row w l c
        set fit [expr {$carea * $w * $l + $cperim * 2 * ($w + $l)}]
        if {abs($fit / $c - 1) > $cmim_fit_limit} {
            fail "$name: the fit gives [format %.4g $fit] fF at w $w um, l $l um, [format %+.2f [expr {100 * ($fit / $c - 1)}]] % off the measured [format %.4g $c] fF (limit [expr {100 * $cmim_fit_limit}] %)"
        }
    }

    set sweep [list \
        "method: AC at [format %g $cmim_frequency] Hz, 1 V on each cap_cmim m=1 alone; C = 1 / (omega Im(1 / I)), without the subcircuit's series resistor" \
        "fit: C = carea x w x l + cperim x 2 (w + l), least squares weighted by 1 / C over every row" \
        "rows: sorted by area w x l"]
    set lines [header "Capacitance of cap_cmim" $deck cornerCAP.lib $version $sweep $cmim_columns]
    foreach row $measured {
        lassign $row w l c
        lappend lines [join [list [format %.2f $w] [format %.2f $l] [num $c] [num $carea] [num $cperim]] \t]
    }
    return [join $lines \n]\n
}

# The table texts of a deck whose run has ended, from its run folder and its ngspice output.
proc lunt::tables::deck_texts {rundir version deck out} {
    switch -- [dict get $deck kind] {
        mos { return [mos_tables $deck [file join $rundir [dict get $deck name] sweep.txt] $version] }
        rppd { return [list [rppd_table $deck $out $version]] }
        cmim { return [list [cmim_table $deck $out $version]] }
    }
    fail "internal: deck [dict get $deck name] has the unknown kind [dict get $deck kind]"
}

# The deck text of a deck.
proc lunt::tables::deck_text {deck} {
    switch -- [dict get $deck kind] {
        mos { return [mos_deck $deck] }
        rppd { return [rppd_deck $deck] }
        cmim { return [cmim_deck $deck] }
    }
    fail "internal: deck [dict get $deck name] has the unknown kind [dict get $deck kind]"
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
        set text [deck_text $deck]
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
