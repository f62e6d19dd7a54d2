# lunt/lookup.tcl: loads the tables of lunt tables and looks up a device's figures
#
# A look-up outside a table is an error, never an extrapolation. Along a sweep the figures are linear in gm/ID, on
# the last part of the sweep over which gm/ID falls with VGS; a look-up by current density is linear in the
# logarithm of ID/W on the same part. Between two table lengths the positive figures follow a power law in L: at
# l 3 um, mos_tt, 27 C, linear in L puts fT 38 % above a direct op, the power law is within 1.5 %
# (tests/lookup.test, lookup-direct-nmos-long). Between two table VDS values the positive figures are linear in
# their logarithm, VGS and Vdsat linear in VDS. The VDS grid is 0.1 V because gds/ID is far from linear in VDS:
# linear between 0.3 and 0.6 V misses a direct op at 0.45 V by 7 % (NMOS) and 35 % (PMOS) (lookup-vds-not-linear).
# An NMOS at a raised source is looked up in both saturation tables, at VSB 0 and at the satb table's VSB, and every
# figure is linear in VSB between the two. The figures per um are those of the tables' drawn width, named in each
# table's header.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] number.tcl]
package provide lunt::lookup 0.1

namespace eval lunt::lookup {
    variable kit ihp-sg13g2
    variable header_keys {kit device corner temperature}
    variable kinds {sat satb triode rppd cmim}
    # The noise columns are in pA^2; the look-up gives A^2.
    variable sat_columns {l_um vds_v vgs_v gm_id_per_v gds_id_per_v ft_hz id_w_ua_per_um cgg_w_ff_per_um cgd_w_ff_per_um
        vdsat_v sid_w_pa2_per_hz_um sfl_w_pa2_per_hz_um}
    variable triode_columns {l_um vsb_v vgs_v id_w_ua_per_um ron_w_ohm_um cdiff_w_ff_per_um}
    variable rppd_columns {w_um rsh_ohm_per_sq rhead_ohm}
    variable cmim_columns {w_um l_um c_ff carea_ff_per_um2 cperim_ff_per_um}
    # The figures a look-up returns, in this order, and which of them are interpolated as a power law in L and VDS.
    # at_density returns gm/ID as well, last, as a power law.
    variable outputs {id_w_ua_per_um gds_id_per_v ft_hz cgg_w_ff_per_um cgd_w_ff_per_um vgs_v vdsat_v
        sid_w_a2_per_hz_um sfl_w_a2_per_hz_um}
    variable power_law {1 1 1 1 1 0 0 1 1}
    variable density_outputs [concat $outputs gm_id_per_v]
    variable density_power_law [concat $power_law 1]
    # Anything in a table's body that is not a plain positive decimal number as lunt::number reads it, each field
    # between tabs and line ends: a character other than digits, signs, points, exponents, tabs and line ends; an
    # exponent of three digits or 17 digits in a row (Tcl reads an overflow as Inf); an integer part with a leading
    # zero (Tcl reads 010 as octal); an empty field; a sign other than at the start or after the exponent, or not
    # followed by a digit or point; an exponent without a mantissa or without digits; a second point or exponent,
    # or a point after the exponent; a point without a digit; a minus sign at the start. Tcl's regexp searches the
    # text of a saturation table (11704 rows of 12 columns) for it in about 15 ms on this machine, and takes about a
    # second for a pattern anchored on each whole line (regexp -all -line on sg13_lv_nmos.mos_tt.T27.sat.tsv).
    variable plain_number_faults [join {
        {[^-+0-9.eE\t\n]} {[eE][-+]?[0-9]{3}} {[0-9]{17}} {(?:^|[\t\n])[-+]?0[0-9]}
        {[\t\n][\t\n]|^[\t\n]|[\t\n]$}
        {[0-9.+-][-+]} {[-+](?:[^0-9.]|$)}
        {(?:^|[^0-9.])[eE]} {(?:^|[^0-9])\.[eE]} {[eE](?:[^-+0-9]|$)} {[eE][-+](?:[^0-9]|$)}
        {\.[0-9]*\.} {[eE][-+]?[0-9]*[.eE]} {(?:^|[^0-9])\.(?:[^0-9]|$)}
        {(?:^|[\t\n])-}
    } |]
    # A value of zero in a plain body, with the separators on either side.
    variable zero_value {(?:^|[\t\n])\+?[0.]+(?:[eE][-+]?[0-9]+)?(?:[\t\n]|$)}
    # A MIM table whose fit misses one of its measured capacitances by more than this fraction is refused.
    variable cmim_fit_limit 0.005
    # Loaded tables: table(KEY) => dict {file rows ...}, with KEY "sat|satb|triode|rppd|cmim DEVICE CORNER TEMP".
    # grid(KEY) => {file lengths ln-lengths seconds} of a saturation or triode table, seconds its VDS or VSB values.
    # sweeps(KEY) of a saturation table => a list a length of lists a VDS of sweeps as sweep_at gives them.
    # sweep(KEY,i,j) of a triode table => for length i and VSB j, {VGS list rising, R_on x W list, Cdiff/W list}.
    # skipped(KEY) => the file of a table that load_dir's filter left out.
    variable table
    variable grid
    variable sweeps
    variable sweep
    variable skipped
    # resolved(KIND,DEVICE,CORNER,TEMP) => KEY; at_l(KEY,L) => {i s} and at_vds(KEY,VDS) => {j u}, the brackets of L
    # and VDS; each as the look-up was asked. Both bracket caches are emptied when they reach place_limit entries.
    variable resolved
    variable at_l
    variable at_vds
    variable places 0
    variable place_limit 100000
}

proc lunt::lookup::fail {message} {
    return -code error -errorcode {LUNT LOOKUP} $message
}

# Forgets every loaded table.
proc lunt::lookup::clear {} {
    variable table; variable grid; variable sweeps; variable sweep; variable resolved; variable at_l; variable at_vds
    variable places; variable skipped
    array unset table
    array unset grid
    array unset sweeps
    array unset sweep
    array unset skipped
    array unset resolved
    array unset at_l
    array unset at_vds
    set places 0
}

proc lunt::lookup::key {kind device corner given} {
    set temp [lunt::number $given err]
    if {$err ne ""} { fail "temperature '$given' is $err" }
    return [list $kind $device $corner [format %g $temp]]
}

# Reads a table file: returns {header-dict columns rows first checked}. COLUMNS is REQUIRED, each row holds its
# values in that order, and row r is on line FIRST + r: the data rows follow the column line without a gap. A
# header line '# vsb: V' is read as the key vsb. CHECKED is 1 when every value of the columns named in POSITIVE is
# known to be above 0; the caller checks them when it is 0.
#
# A body of plain positive decimal numbers is checked as text, in bulk, and its values are left for Tcl to read as
# they are used: one search for anything that is not such a number (plain_number_faults), one for the values that
# are zero, then a split of each line. Any other body is read line by line with the number reader, which names the
# line and column at fault.
proc lunt::lookup::read_table {file kind required {positive {}}} {
    variable kit; variable header_keys; variable plain_number_faults; variable zero_value
    if {![file exists $file]} { fail "$file: no such table file" }
    if {![file isfile $file] || ![file readable $file]} { fail "$file: not a readable file" }
    set f [open $file r]
    try { set text [read $f] } finally { close $f }
    set all [split [string trimright $text \n] \n]
    unset text

    # Header, up to the column line
    set header {}
    set columns {}
    set lineno 0
    foreach line $all {
        incr lineno
        if {[string index $line 0] ne "#"} {
            set columns [split $line \t]
            break
        }
        if {[regexp {^# (kit|device|corner|temperature|vsb): (\S+)} $line - name value]} {
            if {[dict exists $header $name]} { fail "$file line $lineno: the header names the $name twice" }
            dict set header $name $value
        }
    }
    if {![llength $columns]} { fail "$file: no column line" }
    foreach name $header_keys {
        if {![dict exists $header $name]} { fail "$file: the header names no $name (a line '# $name: ...' before the column line)" }
    }
    if {[dict get $header kit] ne $kit} {
        fail "$file: the table is for kit [dict get $header kit], not $kit"
    }
    foreach name $required {
        if {$name ni $columns} { fail "$file: the $kind table has no column $name" }
    }
    foreach name $columns {
        if {[llength [lsearch -all -exact $columns $name]] > 1} { fail "$file: column $name is given twice" }
    }
    set ncolumns [llength $columns]
    set first [expr {$lineno + 1}]
    set body [lrange $all $lineno end]
    unset all
    if {![llength $body]} { fail "$file: no data rows" }

    # In bulk, when the body is plain
    set rows {}
    set text [join $body \n]
    set bulk [expr {![regexp $plain_number_faults $text]}]
    # Zero values: each search starts on the separator that ended the last, so that zeros side by side are all found.
    set at 0
    while {$bulk && [regexp -start $at -indices $zero_value $text match]} {
        lassign $match start end
        set at $end
        if {[string index $text $start] eq "\n"} {
            set column 0
        } else {
            set column [regexp -all \t [string range $text [string last \n $text $start]+1 $start]]
        }
        if {[lindex $columns $column] in $positive} { set bulk 0 }
    }
    unset text
    if {$bulk} {
        foreach line $body {
            set fields [split $line \t]
            if {[llength $fields] != $ncolumns} {
                set bulk 0
                break
            }
            lappend rows $fields
        }
    }

    # Line by line
    if {!$bulk} {
        set rows {}
        set lineno [expr {$first - 1}]
        foreach line $body {
            incr lineno
            if {[string index $line 0] eq "#"} { fail "$file line $lineno: a comment line among the data rows" }
            set fields [split $line \t]
            if {[llength $fields] != $ncolumns} {
                fail "$file line $lineno: [llength $fields] fields, the column line names $ncolumns"
            }
            set row {}
            foreach x $fields name $columns {
                set value [lunt::number $x err]
                if {$err ne ""} { fail "$file line $lineno: column $name is $err" }
                # Tcl would read 010 as octal: the number reader's value instead
                if {[regexp {^\s*[-+]?0[0-9]} $x]} { lappend row $value } else { lappend row $x }
            }
            lappend rows $row
        }
    }
    if {[join $columns] ne [join $required]} {
        set index [lmap name $required {lsearch -exact $columns $name}]
        set rows [lmap row $rows {lmap k $index {lindex $row $k}}]
    }
    return [list $header $required $rows $first $bulk]
}

# Groups rows into sweeps by l_um and SECOND (vds_v or vsb_v, named LABEL in messages), columns 0 and 1 of ROWS;
# VGS, column 2, must rise strictly within each sweep, and a sweep must not come back after another. Returns
# {lengths seconds groups} where groups is a dict "L second" => {first last}, the sweep's row indices. Row r is on
# line FIRST + r.
proc lunt::lookup::group {file rows first label} {
    set groups {}
    set rawl ""
    set raws ""
    set id ""
    set r 0
    foreach row $rows {
        lassign $row l s g
        if {$l ne $rawl || $s ne $raws} {
            if {$id ne ""} { dict set groups $id [list $start [expr {$r - 1}]] }
            set rawl $l
            set raws $s
            set id "[format %g $l] [format %g $s]"
            if {[dict exists $groups $id]} {
                fail "$file line [expr {$first + $r}]: the sweep l = [format %g $l] um, $label = [format %g $s] V comes back after another sweep"
            }
            set start $r
        } elseif {$g <= $last} {
            fail "$file line [expr {$first + $r}]: VGS column out of order in the sweep l = [format %g $l] um, $label = [format %g $s] V: $g V after $last V"
        }
        set last $g
        incr r
    }
    dict set groups $id [list $start [expr {$r - 1}]]
    return [list {*}[grid_of $file $groups $label] $groups]
}

# The lengths and SECOND values (named LABEL) of the sweeps GROUPS, a dict "L second" => anything, each sorted; an
# error when they are not a full grid.
proc lunt::lookup::grid_of {file groups label} {
    set lengths [lsort -real -unique [lmap id [dict keys $groups] {lindex $id 0}]]
    set seconds [lsort -real -unique [lmap id [dict keys $groups] {lindex $id 1}]]
    foreach l $lengths {
        foreach s $seconds {
            if {![dict exists $groups "[format %g $l] [format %g $s]"]} {
                fail "$file: no sweep at l = $l um, $label = $s V; the table is not a full grid of lengths and $label"
            }
        }
    }
    return [list $lengths $seconds]
}

# Loads a saturation table at VSB 0. Returns its key {sat DEVICE CORNER TEMP}.
proc lunt::lookup::load {file} {
    return [load_saturation $file sat]
}

# Loads a saturation table at a raised source, whose header names its VSB. Returns its key {satb DEVICE CORNER TEMP}.
proc lunt::lookup::load_satb {file} {
    return [load_saturation $file satb]
}

# Loads a saturation table of KIND sat (VSB 0: a header's vsb, if any, must be 0) or satb (the header's vsb, above 0).
proc lunt::lookup::load_saturation {file kind} {
    variable sat_columns; variable table; variable grid; variable sweeps
    set names {gm_id_per_v id_w_ua_per_um gds_id_per_v ft_hz cgg_w_ff_per_um cgd_w_ff_per_um sid_w_pa2_per_hz_um sfl_w_pa2_per_hz_um}
    lassign [read_table $file [expr {$kind eq "sat" ? "saturation" : "satb"}] $sat_columns $names] header columns rows first checked
    set key [key $kind [dict get $header device] [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} {
        fail "$file: a [expr {$kind eq "sat" ? "" : "satb "}]table of [lrange $key 1 end] is loaded already from [dict get $table($key) file]"
    }
    set vsb 0
    if {[dict exists $header vsb]} {
        set vsb [lunt::number [dict get $header vsb] err]
        if {$err ne ""} { fail "$file: the header's vsb is $err" }
    }
    if {$kind eq "sat" && $vsb != 0} { fail "$file: the header gives vsb $vsb V; a sat table is at VSB 0 (a raised source is a satb table)" }
    if {$kind eq "satb"} {
        if {![dict exists $header vsb]} { fail "$file: the header names no vsb (a line '# vsb: ...' before the column line)" }
        if {$vsb <= 0} { fail "$file: the header gives vsb $vsb V; a satb table is at a VSB above 0" }
    }
    lassign [group $file $rows $first VDS] lengths vdss groups

    # the columns that must be positive, unless read_table's bulk check has seen them
    if {!$checked} {
        set r 0
        foreach row $rows {
            lassign $row - - - g gds ft id cgg cgd - sid sfl
            foreach name $names value [list $g $id $gds $ft $cgg $cgd $sid $sfl] {
                if {!($value > 0)} { fail "$file line [expr {$first + $r}]: column $name is $value; it must be positive" }
            }
            incr r
        }
    }
    set gms [lmap row $rows { lindex $row 3 }]

    set all {}
    foreach l $lengths {
        set row_of_l {}
        foreach vds $vdss {
            lassign [dict get $groups "[format %g $l] [format %g $vds]"] start end
            if {$end - $start < 1} { fail "$file: the sweep l = $l um, VDS = $vds V has fewer than 2 points" }
            # The look-up uses the last part of the sweep over which gm/ID falls with VGS: from the last point
            # back to the last gm/ID peak. At a few pA, deep below threshold, gm/ID can jump about (PMOS, -40 C).
            set k $end
            while {$k > $start && [lindex $gms $k-1] > [lindex $gms $k]} { incr k -1 }
            if {$k == $end} {
                fail "$file line [expr {$first + $end}]: gm/ID does not fall with VGS at the end of the sweep l = $l um, VDS = $vds V"
            }
            set falling [lrange $rows $k $end]
            set before 0
            set r $k
            foreach row $falling {
                set id [lindex $row 6]
                if {$id <= $before} {
                    fail "$file line [expr {$first + $r}]: ID/W $id uA/um does not rise with VGS in the sweep l = $l um, VDS = $vds V"
                }
                set before $id
                incr r
            }
            lappend row_of_l [list raw $falling]
        }
        lappend all $row_of_l
    }
    set sweeps($key) $all
    set logl [lmap l $lengths {expr {log($l)}}]
    set table($key) [dict create file $file rows [llength $rows] lengths $lengths vds $vdss logl $logl vsb $vsb]
    set grid($key) [list $file $lengths $logl $vdss]
    return $key
}

# The lists a look-up reads of sweep II, JJ (length and VDS index) of saturation table KEY, made on the sweep's
# first use from its rows: {gm/ID list falling, rows of outputs, ln(ID/W) list rising, rows of outputs and gm/ID}.
# Until then the sweep is {raw ROWS}; most sweeps of a table are never used.
proc lunt::lookup::sweep_at {key ii jj} {
    variable sweeps
    set lists [lindex $sweeps($key) $ii $jj]
    if {[llength $lists] == 4} { return $lists }
    set glist {}
    set orows {}
    set lnid {}
    set drows {}
    foreach row [lindex $lists 1] {
        lassign $row - - vgs g gds ft id cgg cgd vdsat sid sfl
        lappend glist $g
        lappend lnid [expr {log($id)}]
        # sid and sfl from pA^2 to A^2
        set sid [expr {$sid * 1e-24}]
        set sfl [expr {$sfl * 1e-24}]
        lappend orows [list $id $gds $ft $cgg $cgd $vgs $vdsat $sid $sfl]
        lappend drows [list $id $gds $ft $cgg $cgd $vgs $vdsat $sid $sfl $g]
    }
    set lists [list $glist $orows $lnid $drows]
    lset sweeps($key) $ii $jj $lists
    return $lists
}

# Loads a triode table. Returns its key {triode DEVICE CORNER TEMP}.
proc lunt::lookup::load_triode {file} {
    variable triode_columns; variable table; variable grid; variable sweep
    lassign [read_table $file triode $triode_columns {ron_w_ohm_um cdiff_w_ff_per_um}] header columns rows first checked
    set key [key triode [dict get $header device] [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} { fail "$file: a triode table of [lrange $key 1 end] is loaded already from [dict get $table($key) file]" }
    lassign [group $file $rows $first VSB] lengths vsbs groups
    set i 0
    foreach l $lengths {
        set j 0
        foreach vsb $vsbs {
            lassign [dict get $groups "[format %g $l] [format %g $vsb]"] start end
            if {$end - $start < 1} { fail "$file: the sweep l = $l um, VSB = $vsb V has fewer than 2 points" }
            set vgs {}
            set ron {}
            set cdiff {}
            set r $start
            foreach row [lrange $rows $start $end] {
                lassign $row - - g - rw cd
                if {!$checked} {
                    foreach name {ron_w_ohm_um cdiff_w_ff_per_um} value [list $rw $cd] {
                        if {!($value > 0)} { fail "$file line [expr {$first + $r}]: $name is $value; it must be positive" }
                    }
                }
                lappend vgs $g
                lappend ron $rw
                lappend cdiff $cd
                incr r
            }
            set sweep($key,$i,$j) [list $vgs $ron $cdiff]
            incr j
        }
        incr i
    }
    set logl [lmap l $lengths {expr {log($l)}}]
    set table($key) [dict create file $file rows [llength $rows] lengths $lengths vsb $vsbs logl $logl]
    set grid($key) [list $file $lengths $logl $vsbs]
    return $key
}

# Loads an rppd table (sheet and head resistance a width). Returns its key {rppd rppd CORNER TEMP}.
proc lunt::lookup::load_rppd {file} {
    variable rppd_columns; variable table
    lassign [read_table $file rppd $rppd_columns] header columns rows first -
    if {[dict get $header device] ne "rppd"} { fail "$file: the rppd table is for device [dict get $header device]" }
    set key [key rppd rppd [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} { fail "$file: an rppd table of [lrange $key 2 end] is loaded already from [dict get $table($key) file]" }
    set iw [lsearch -exact $columns w_um]
    set is [lsearch -exact $columns rsh_ohm_per_sq]
    set ih [lsearch -exact $columns rhead_ohm]
    set widths {}
    set rsh {}
    set rhead_w {}
    set lineno [expr {$first - 1}]
    foreach row $rows {
        incr lineno
        lassign [lmap k [list $iw $is $ih] {lindex $row $k}] w r h
        foreach name {w_um rsh_ohm_per_sq rhead_ohm} value [list $w $r $h] {
            if {$value <= 0} { fail "$file line $lineno: $name is $value; it must be positive" }
        }
        if {[llength $widths] && $w <= [lindex $widths end]} {
            fail "$file line $lineno: w_um $w after [lindex $widths end]; the widths must rise"
        }
        lappend widths $w
        lappend rsh $r
        lappend rhead_w [expr {$h * $w}]
    }
    set table($key) [dict create file $file rows [llength $rows] widths $widths rsh $rsh rhead_w $rhead_w]
    return $key
}

# rppd's sheet resistance [ohm/sq] and head resistance [ohm] at CORNER, TEMP [C] and width W [um]: the sheet
# resistance linear in W, the head resistance as rhead x W linear in W (the head scales as 1/W).
proc lunt::lookup::rppd {corner temp given} {
    variable table
    set key [find rppd rppd $corner $temp]
    set t $table($key)
    set w [lunt::number $given err]
    if {$err ne "" || $w <= 0} { fail "w '$given' is not a positive number" }
    lassign [bracket [dict get $t widths] $w w um [dict get $t file]] i f
    set values {}
    foreach name {rsh rhead_w} {
        set list [dict get $t $name]
        set a [lindex $list $i]
        set b [expr {$f == 0 ? $a : [lindex $list $i+1]}]
        lappend values [expr {$a + $f * ($b - $a)}]
    }
    lassign $values rsh rhead_w
    return [dict create rsh_ohm_per_sq $rsh rhead_ohm [expr {$rhead_w / $w}]]
}

# Loads a MIM table (measured capacitance a size and the area and perimeter fit). Returns its key
# {cmim cap_cmim CORNER TEMP}.
proc lunt::lookup::load_cmim {file} {
    variable cmim_columns; variable table; variable cmim_fit_limit
    lassign [read_table $file cmim $cmim_columns] header columns rows first -
    if {[dict get $header device] ne "cap_cmim"} { fail "$file: the cmim table is for device [dict get $header device]" }
    set key [key cmim cap_cmim [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} { fail "$file: a cmim table of [lrange $key 2 end] is loaded already from [dict get $table($key) file]" }
    set index [lmap name $cmim_columns {lsearch -exact $columns $name}]
    set area 0
    set sides {}
    set lineno [expr {$first - 1}]
    foreach row $rows {
        incr lineno
        lassign [lmap k $index {lindex $row $k}] w l c carea cperim
        foreach name {w_um l_um c_ff carea_ff_per_um2} value [list $w $l $c $carea] {
            if {$value <= 0} { fail "$file line $lineno: $name is $value; it must be positive" }
        }
        if {$cperim < 0} { fail "$file line $lineno: cperim_ff_per_um is $cperim; it must not be negative" }
        if {$w * $l <= $area} { fail "$file line $lineno: area w x l [expr {$w * $l}] um2 after $area um2; the areas must rise" }
        set area [expr {$w * $l}]
        if {![info exists fit]} {
            set fit [list $carea $cperim]
        } elseif {$carea != [lindex $fit 0] || $cperim != [lindex $fit 1]} {
            fail "$file line $lineno: the fit $carea fF/um2, $cperim fF/um differs from the first row's [join $fit {, }]"
        }
        set predicted [expr {$carea * $w * $l + $cperim * 2 * ($w + $l)}]
        if {abs($predicted / $c - 1) > $cmim_fit_limit} {
            fail "$file line $lineno: the fit gives [format %.4g $predicted] fF, [format %+.2f [expr {100 * ($predicted / $c - 1)}]] % off c_ff $c (limit [expr {100 * $cmim_fit_limit}] %)"
        }
        lappend sides $w $l
    }
    set sides [lsort -real $sides]
    set table($key) [dict create file $file rows [llength $rows] carea [lindex $fit 0] cperim [lindex $fit 1] \
        least [lindex $sides 0] greatest [lindex $sides end]]
    return $key
}

# Capacitance [fF] of cap_cmim of width W and length L [um] at CORNER and TEMP [C]: area and perimeter of the
# table's fit. Each side must lie within the sides the table measured.
proc lunt::lookup::cmim {corner temp w l} {
    variable table
    set key [find cmim cap_cmim $corner $temp]
    set t $table($key)
    set sides {}
    foreach given [list $w $l] name {w l} {
        set x [argument $given $name]
        if {$x <= 0} { fail "$name '$given' is not a positive number" }
        if {$x < [dict get $t least] || $x > [dict get $t greatest]} {
            fail "$name = $x um is outside the table's sides [format %g [dict get $t least]] .. [format %g [dict get $t greatest]] um ([dict get $t file]); no extrapolation"
        }
        lappend sides $x
    }
    lassign $sides w l
    return [expr {[dict get $t carea] * $w * $l + [dict get $t cperim] * 2 * ($w + $l)}]
}

# Loads the tables in DIR (the OUTDIR of lunt tables) that its index.tsv lists, and holds each loaded table's row
# count to the index's. KEEP, a command prefix, is called with one argument, the list {kind device corner
# temperature} of an index line, and returns 1 to load that table or 0 to leave it out; without KEEP every table is
# loaded. Every line of the index is read and checked, and every file it lists must exist, whether loaded or not.
# Returns the keys of the tables loaded.
proc lunt::lookup::load_dir {dir {keep {}}} {
    variable kinds; variable skipped
    set index [file join $dir index.tsv]
    if {![file isfile $index]} { fail "$index: no such index; run lunt tables first" }
    set f [open $index r]
    try { set text [read $f] } finally { close $f }
    set entries {}
    set lineno 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineno
        if {[string index $line 0] eq "#" || [string match file\t* $line]} continue
        set fields [split $line \t]
        if {[llength $fields] != 6} { fail "$index line $lineno: [llength $fields] fields, not 6 (file kind device corner temperature_c rows)" }
        lassign $fields file kind device corner temp count
        if {$kind ni $kinds} { fail "$index line $lineno: unknown table kind '$kind' for $file" }
        if {![string is digit -strict $count]} { fail "$index line $lineno: the row count '$count' of $file is not a whole number" }
        if {[catch {key $kind $device $corner $temp} message]} { fail "$index line $lineno: $message" }
        if {![file isfile [file join $dir $file]]} { fail "$index line $lineno: lists $file, which is not in $dir" }
        lappend entries [list $lineno $file $kind $device $corner $temp $count]
    }
    if {![llength $entries]} { fail "$index: the index lists no table" }
    set keys {}
    foreach entry $entries {
        lassign $entry lineno file kind device corner temp count
        set path [file join $dir $file]
        if {[llength $keep]} {
            if {[catch {{*}$keep [list $kind $device $corner $temp]} verdict]} {
                fail "$index line $lineno: the filter failed on [list $kind $device $corner $temp]: $verdict"
            }
            if {$verdict ni {0 1}} {
                fail "$index line $lineno: the filter returned '$verdict' for [list $kind $device $corner $temp], not 1 (load) or 0 (leave out)"
            }
            if {!$verdict} {
                set skipped([key $kind $device $corner $temp]) $path
                continue
            }
        }
        switch -- $kind {
            sat { set key [load $path] }
            satb { set key [load_satb $path] }
            triode { set key [load_triode $path] }
            rppd { set key [load_rppd $path] }
            cmim { set key [load_cmim $path] }
        }
        if {$key ne [key $kind $device $corner $temp]} {
            fail "$index line $lineno: lists $file as [list $kind $device $corner $temp], its header says [lrange $key 1 end]"
        }
        set loaded [rows_of $key]
        if {$loaded != $count} { fail "$index line $lineno: lists $count rows for $file, the table has $loaded" }
        lappend keys $key
    }
    return $keys
}

# The number of data rows of a loaded table.
proc lunt::lookup::rows_of {key} {
    variable table
    return [dict get $table($key) rows]
}

# The loaded table of KIND for DEVICE, CORNER and TEMP; an error names what is unknown, and says so when
# load_dir's filter left the table out.
proc lunt::lookup::find {kind device corner temp} {
    variable table; variable skipped
    set key [key $kind $device $corner $temp]
    if {[info exists table($key)]} { return $key }
    set left ""
    if {[info exists skipped($key)]} { set left " (the index lists it, $skipped($key); load_dir's filter left it out)" }
    set loaded [lsort [array names table]]
    set devices [lsort -unique [lmap k $loaded {if {[lindex $k 0] ne $kind} continue; lindex $k 1}]]
    if {$device ni $devices} { fail "no $kind table for device $device; loaded: [expr {[llength $devices] ? [join $devices {, }] : {none}}]$left" }
    set corners [lsort -unique [lmap k $loaded {if {[lrange $k 0 1] ne [list $kind $device]} continue; lindex $k 2}]]
    if {$corner ni $corners} { fail "unknown corner $corner for $device; loaded: [join $corners {, }]$left" }
    set temps [lsort -real -unique [lmap k $loaded {if {[lrange $k 0 2] ne [list $kind $device $corner]} continue; lindex $k 3}]]
    fail "unknown temperature $temp C for $device at $corner; loaded: [join $temps { }] C$left"
}

# The saturation table of KIND (sat or satb) for DEVICE, CORNER and TEMP, found once for each way of asking.
proc lunt::lookup::sat_key {device corner temp {kind sat}} {
    variable resolved
    if {[info exists resolved($kind,$device,$corner,$temp)]} { return $resolved($kind,$device,$corner,$temp) }
    return [set resolved($kind,$device,$corner,$temp) [find $kind $device $corner $temp]]
}

# The satb table for a look-up at VSB [V] and its fraction VSB / the table's VSB; an error for a VSB outside
# 0 .. the table's VSB, or for a device without satb tables.
proc lunt::lookup::raised_key {device corner temp vsb} {
    variable table; variable skipped; variable resolved
    if {$vsb < 0} { fail "VSB = $vsb V is below 0 V; no extrapolation" }
    if {![info exists resolved(satb,$device,$corner,$temp)]} {
        if {![llength [array names table "satb $device *"]] && ![llength [array names skipped "satb $device *"]]} {
            fail "VSB = $vsb V for $device: no table at a raised source is loaded for it (lunt tables builds them for NMOS only); a look-up at VSB 0 needs none"
        }
        sat_key $device $corner $temp satb
    }
    set key $resolved(satb,$device,$corner,$temp)
    set top [dict get $table($key) vsb]
    if {$vsb > $top} {
        fail "VSB = $vsb V is outside the tables' 0 .. [format %g $top] V ([dict get $table($key) file]); no extrapolation"
    }
    return [list $key [expr {$vsb / double($top)}]]
}

# An argument as a finite number, read by the one number reader; WHAT names it in the error.
proc lunt::lookup::argument {value what} {
    set x [lunt::number $value err]
    if {$err ne ""} { fail "$what '$value' is $err" }
    return $x
}

# The bracket of X in the rising list XS: {index fraction}. Errors outside [first, last].
proc lunt::lookup::bracket {xs x what unit file} {
    set n [llength $xs]
    set x [argument $x $what]
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        fail "$what = $x $unit is outside the table's [format %g [lindex $xs 0]] .. [format %g [lindex $xs end]] $unit ($file); no extrapolation"
    }
    if {$n == 1} { return {0 0.0} }
    set i [lsearch -bisect -real $xs $x]
    if {$i >= $n - 1} { return [list [expr {$n - 2}] 1.0] }
    set x0 [lindex $xs $i]
    return [list $i [expr {(double($x) - $x0) / ([lindex $xs $i+1] - $x0)}]]
}

# The bracket of L [um] and VDS [V] in saturation table KEY: {i s j u}, the length index and the fraction in ln L
# towards the next length, the VDS index and the fraction towards the next VDS. A fraction of 0 means on the grid:
# L exactly, VDS within 1 nV. An error outside the table.
proc lunt::lookup::locate {key l vds} {
    variable at_l; variable at_vds; variable places; variable place_limit; variable grid
    if {[info exists at_l($key,$l)] && [info exists at_vds($key,$vds)]} {
        return [concat $at_l($key,$l) $at_vds($key,$vds)]
    }
    if {[incr places] > $place_limit} {
        array unset at_l
        array unset at_vds
        set places 1
    }
    lassign $grid($key) file lengths logl vdss
    if {![info exists at_l($key,$l)]} {
        set x [argument $l l]
        if {$x <= 0} { fail "l '$l' is not a positive number" }
        if {$x < [lindex $lengths 0] || $x > [lindex $lengths end]} {
            fail "l = $x um is outside the table's [lindex $lengths 0] .. [lindex $lengths end] um ($file); no extrapolation"
        }
        set i [lsearch -bisect -real $lengths $x]
        set s 0.0
        if {$x != [lindex $lengths $i]} {
            set s [expr {(log($x) - [lindex $logl $i]) / ([lindex $logl $i+1] - [lindex $logl $i])}]
        }
        set at_l($key,$l) [list $i $s]
    }
    if {![info exists at_vds($key,$vds)]} {
        set v [argument $vds VDS]
        if {$v < [lindex $vdss 0] - 1e-9 || $v > [lindex $vdss end] + 1e-9} {
            fail "VDS = $v V is outside the table's [format %g [lindex $vdss 0]] .. [format %g [lindex $vdss end]] V ($file); no extrapolation"
        }
        set j [expr {max(0, [lsearch -bisect -real $vdss $v])}]
        set u 0.0
        if {abs($v - [lindex $vdss $j]) > 1e-9} {
            if {abs($v - [lindex $vdss $j+1]) <= 1e-9} {
                incr j
            } else {
                set v0 [lindex $vdss $j]
                set u [expr {($v - $v0) / ([lindex $vdss $j+1] - $v0)}]
            }
        }
        set at_vds($key,$vds) [list $j $u]
    }
    return [concat $at_l($key,$l) $at_vds($key,$vds)]
}

# The sweep's place in its message: l, VDS and the file.
proc lunt::lookup::where {key i j} {
    variable grid
    lassign $grid($key) file lengths - vdss
    return "l = [lindex $lengths $i] um, VDS = [format %g [lindex $vdss $j]] V ($file)"
}

# The sweeps around the bracket {i s j u}, a list of i j pairs in the order (i, j), (i, j+1), (i+1, j),
# (i+1, j+1), without those that a fraction of 0 leaves out.
proc lunt::lookup::around {i s j u} {
    if {$s == 0} {
        if {$u == 0} { return [list $i $j] }
        return [list $i $j $i [expr {$j + 1}]]
    }
    if {$u == 0} { return [list $i $j [expr {$i + 1}] $j] }
    return [list $i $j $i [expr {$j + 1}] [expr {$i + 1}] $j [expr {$i + 1}] [expr {$j + 1}]]
}

# The figures of table KEY at the bracket {i s j u}, at gm/ID X (MODE gm) or at ln(ID/W) X (MODE density), as a
# dict of NAMES. Each sweep around the point is interpolated along itself, linearly in gm/ID or in ln(ID/W); the
# sweeps are then blended with weights (1 - s)(1 - u), (1 - s) u, s (1 - u) and s u, the figures flagged 1 in FLAGS
# as a weighted product of powers and the others as a weighted sum. Two sweeps blend in S or U alone.
proc lunt::lookup::interpolate {key i s j u mode x names flags} {
    variable sweeps
    set all $sweeps($key)
    if {$s == 0} {
        set around [expr {$u == 0 ? [list $i $j] : [list $i $j $i [expr {$j + 1}]]}]
    } elseif {$u == 0} {
        set around [list $i $j [expr {$i + 1}] $j]
    } else {
        set around [list $i $j $i [expr {$j + 1}] [expr {$i + 1}] $j [expr {$i + 1}] [expr {$j + 1}]]
    }
    set pieces {}
    if {$mode eq "gm"} {
        foreach {ii jj} $around {
            set lists [lindex $all $ii $jj]
            if {[llength $lists] != 4} { set lists [sweep_at $key $ii $jj] }
            lassign $lists xs rows
            set k [lsearch -bisect -real -decreasing $xs $x]
            if {$k < 0 || $x < [lindex $xs end]} {
                fail "gm/ID = [format %g $x] /V is outside the sweep's [format %g [lindex $xs end]] .. [format %g [lindex $xs 0]] /V at [where $key $ii $jj]; no extrapolation"
            }
            set x0 [lindex $xs $k]
            if {$x == $x0} {
                lappend pieces [lindex $rows $k] [lindex $rows $k] 0
            } else {
                lappend pieces [lindex $rows $k] [lindex $rows $k+1] [expr {($x - $x0) / ([lindex $xs $k+1] - $x0)}]
            }
        }
    } else {
        foreach {ii jj} $around {
            set lists [lindex $all $ii $jj]
            if {[llength $lists] != 4} { set lists [sweep_at $key $ii $jj] }
            lassign $lists - - xs rows
            set k [lsearch -bisect -real $xs $x]
            if {$k < 0 || $x > [lindex $xs end]} {
                fail "ID/W = [format %g [expr {exp($x)}]] uA/um is outside the sweep's [format %g [lindex $rows 0 0]] .. [format %g [lindex $rows end 0]] uA/um at [where $key $ii $jj]; no extrapolation"
            }
            set x0 [lindex $xs $k]
            if {$x == $x0} {
                lappend pieces [lindex $rows $k] [lindex $rows $k] 0
            } else {
                lappend pieces [lindex $rows $k] [lindex $rows $k+1] [expr {($x - $x0) / ([lindex $xs $k+1] - $x0)}]
            }
        }
    }
    set result {}
    switch -- [llength $pieces] {
        3 {
            lassign $pieces a0 a1 ta
            if {$ta == 0} {
                foreach name $names p $a0 { lappend result $name $p }
            } else {
                foreach name $names p $a0 q $a1 { lappend result $name [expr {$p + $ta * ($q - $p)}] }
            }
        }
        6 {
            lassign $pieces a0 a1 ta b0 b1 tb
            set f [expr {$s == 0 ? $u : $s}]
            set g [expr {1 - $f}]
            foreach name $names power $flags p $a0 q $a1 r $b0 t $b1 {
                lappend result $name [expr {$power ? ($p + $ta * ($q - $p)) ** $g * ($r + $tb * ($t - $r)) ** $f
                    : $g * ($p + $ta * ($q - $p)) + $f * ($r + $tb * ($t - $r))}]
            }
        }
        12 {
            lassign $pieces a0 a1 ta b0 b1 tb c0 c1 tc d0 d1 td
            set w0 [expr {(1 - $s) * (1 - $u)}]
            set w1 [expr {(1 - $s) * $u}]
            set w2 [expr {$s * (1 - $u)}]
            set w3 [expr {$s * $u}]
            foreach name $names power $flags p $a0 q $a1 r $b0 t $b1 e $c0 f $c1 g $d0 h $d1 {
                lappend result $name [expr {$power
                    ? ($p + $ta * ($q - $p)) ** $w0 * ($r + $tb * ($t - $r)) ** $w1 * ($e + $tc * ($f - $e)) ** $w2 * ($g + $td * ($h - $g)) ** $w3
                    : $w0 * ($p + $ta * ($q - $p)) + $w1 * ($r + $tb * ($t - $r)) + $w2 * ($e + $tc * ($f - $e)) + $w3 * ($g + $td * ($h - $g))}]
            }
        }
    }
    return $result
}

# DEVICE's figures at CORNER, TEMP [C], L [um], VDS [V], GM_ID [1/V] and VSB [V], as a dict (names in the header
# comment). A VSB above 0 needs the device's satb table.
proc lunt::lookup::lookup {device corner temp l vds gm_id {vsb 0}} {
    variable outputs; variable power_law; variable resolved; variable at_l; variable at_vds
    if {[info exists resolved(sat,$device,$corner,$temp)]} {
        set key $resolved(sat,$device,$corner,$temp)
    } else {
        set key [sat_key $device $corner $temp]
    }
    set g [argument $gm_id gm/ID]
    if {[info exists at_l($key,$l)] && [info exists at_vds($key,$vds)]} {
        lassign $at_l($key,$l) i s
        lassign $at_vds($key,$vds) j u
    } else {
        lassign [locate $key $l $vds] i s j u
    }
    set r [interpolate $key $i $s $j $u gm $g $outputs $power_law]
    if {$vsb eq "0"} { return $r }
    return [raised $r $device $corner $temp $l $vds $vsb gm $g $outputs $power_law]
}

# DEVICE's figures at CORNER, TEMP [C], L [um], VDS [V], current density ID_W [uA/um] and VSB [V]: the dict of
# lookup and gm_id_per_v. The figures are those of a device of known width and current; ID/W in the dict is ID_W
# itself.
proc lunt::lookup::at_density {device corner temp l vds id_w {vsb 0}} {
    variable density_outputs; variable density_power_law; variable resolved; variable at_l; variable at_vds
    if {[info exists resolved(sat,$device,$corner,$temp)]} {
        set key $resolved(sat,$device,$corner,$temp)
    } else {
        set key [sat_key $device $corner $temp]
    }
    set x [argument $id_w ID/W]
    if {$x <= 0} { fail "ID/W '$id_w' is not a positive number" }
    if {[info exists at_l($key,$l)] && [info exists at_vds($key,$vds)]} {
        lassign $at_l($key,$l) i s
        lassign $at_vds($key,$vds) j u
    } else {
        lassign [locate $key $l $vds] i s j u
    }
    set lnx [expr {log($x)}]
    set r [interpolate $key $i $s $j $u density $lnx $density_outputs $density_power_law]
    if {$vsb ne "0"} { set r [raised $r $device $corner $temp $l $vds $vsb density $lnx $density_outputs $density_power_law] }
    # id_w_ua_per_um comes first
    lset r 1 $x
    return $r
}

# The figures R at VSB 0 taken to VSB [V]: linear between R and the same look-up (MODE, X, NAMES and FLAGS as
# interpolate takes them) in the satb table.
proc lunt::lookup::raised {r device corner temp l vds vsb mode x names flags} {
    set v [argument $vsb VSB]
    if {$v == 0} { return $r }
    lassign [raised_key $device $corner $temp $v] key t
    lassign [locate $key $l $vds] i s j u
    set out {}
    foreach {name a} $r {- b} [interpolate $key $i $s $j $u $mode $x $names $flags] {
        lappend out $name [expr {$a + $t * ($b - $a)}]
    }
    return $out
}

# The range a look-up accepts at L, VDS and VSB: {least greatest} over the sweeps around the point, of gm/ID [1/V]
# (WHAT gm) or of ID/W [uA/um] (WHAT density). Above VSB 0 the sweeps of both saturation tables count.
proc lunt::lookup::sweep_range {what device corner temp l vds {vsb 0}} {
    variable sweeps
    set keys [list [find sat $device $corner $temp]]
    if {$vsb ne "0"} {
        set v [argument $vsb VSB]
        if {$v != 0} { lappend keys [lindex [raised_key $device $corner $temp $v] 0] }
    }
    set least -Inf
    set greatest Inf
    foreach key $keys {
        lassign [locate $key $l $vds] i s j u
        foreach {ii jj} [around $i $s $j $u] {
            lassign [sweep_at $key $ii $jj] glist - - drows
            if {$what eq "gm"} {
                lassign [list [lindex $glist end] [lindex $glist 0]] low high
            } else {
                lassign [list [lindex $drows 0 0] [lindex $drows end 0]] low high
            }
            set least [expr {max($least, $low)}]
            set greatest [expr {min($greatest, $high)}]
        }
    }
    return [list $least $greatest]
}

# The range of gm/ID [1/V] that lookup accepts at L, VDS and VSB: {least greatest}.
proc lunt::lookup::gm_id_range {device corner temp l vds {vsb 0}} {
    return [sweep_range gm $device $corner $temp $l $vds $vsb]
}

# The range of ID/W [uA/um] that at_density accepts at L, VDS and VSB: {least greatest}.
proc lunt::lookup::density_range {device corner temp l vds {vsb 0}} {
    return [sweep_range density $device $corner $temp $l $vds $vsb]
}

# Column COLUMN (1 R_on x W, 2 Cdiff/W) of DEVICE's triode table at CORNER, TEMP [C], L [um], VSB [V] and VGS [V]:
# linear in VSB and VGS, a power law in L.
proc lunt::lookup::triode_figure {column device corner temp l vsb vgs} {
    variable table; variable sweep
    set key [find triode $device $corner $temp]
    set t $table($key)
    set file [dict get $t file]
    set l [argument $l l]
    if {$l <= 0} { fail "l '$l' is not a positive number" }
    lassign [bracket [dict get $t lengths] $l l um $file] i -
    lassign [bracket [dict get $t vsb] $vsb VSB V $file] j tb
    set values {}
    foreach ii [list $i [expr {$i + 1}]] {
        if {$ii >= [llength [dict get $t lengths]]} { lappend values 0; continue }
        set r {}
        foreach jj [list $j [expr {$j + 1}]] {
            if {$jj >= [llength [dict get $t vsb]]} { lappend r 0; continue }
            set vgss [lindex $sweep($key,$ii,$jj) 0]
            set list [lindex $sweep($key,$ii,$jj) $column]
            lassign [bracket $vgss $vgs VGS V $file] k tg
            lappend r [expr {[lindex $list $k] + $tg * ([lindex $list $k+1] - [lindex $list $k])}]
        }
        lassign $r r0 r1
        lappend values [expr {$tb == 0 ? $r0 : $r0 + $tb * ($r1 - $r0)}]
    }
    lassign $values a b
    set lengths [dict get $t lengths]
    if {[llength $lengths] == 1 || $l == [lindex $lengths $i]} { return $a }
    set logl [dict get $t logl]
    set s [expr {(log($l) - [lindex $logl $i]) / ([lindex $logl $i+1] - [lindex $logl $i])}]
    return [expr {$a * exp($s * log(double($b) / $a))}]
}

# R_on x W [ohm um] of DEVICE at CORNER, TEMP [C], L [um], VSB [V] and VGS [V] from the triode tables.
proc lunt::lookup::ron_w {device corner temp l vsb vgs} {
    return [triode_figure 1 $device $corner $temp $l $vsb $vgs]
}

# Drain node capacitance per width [fF/um] of DEVICE at CORNER, TEMP [C], L [um], VSB [V] and VGS [V] from the
# triode tables: junction, overlap and intrinsic gate-drain capacitance, per um of the tables' drawn device.
proc lunt::lookup::cdiff_w {device corner temp l vsb vgs} {
    return [triode_figure 2 $device $corner $temp $l $vsb $vgs]
}
