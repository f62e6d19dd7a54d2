# lunt/lookup.tcl: loads the tables of lunt tables and looks up a device's figures
#
# A look-up outside a table is an error, never an extrapolation. Along a sweep the figures are linear in gm/ID, on
# the last part of the sweep over which gm/ID falls with VGS. Between two table lengths the positive figures follow a
# power law in L: at l 3 um, mos_tt, 27 C, linear in L puts fT 38 % above a direct op, the power law is within 1.5 %
# (tests/lookup.test, lookup-direct-nmos-long). There is no interpolation in VDS: gds/ID is far from linear in it.
# The figures per um are those of the tables' finger width, named in each table's header.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] number.tcl]
package provide lunt::lookup 0.1

namespace eval lunt::lookup {
    variable kit ihp-sg13g2
    variable header_keys {kit device corner temperature}
    variable sat_columns {l_um vds_v vgs_v gm_id_per_v gds_id_per_v ft_hz id_w_ua_per_um cgg_w_ff_per_um cgd_w_ff_per_um
        vdsat_v sid_w_a2_per_hz_um sfl_w_a2_per_hz_um}
    variable triode_columns {l_um vsb_v vgs_v id_w_ua_per_um ron_w_ohm_um}
    variable rppd_columns {w_um rsh_ohm_per_sq rhead_ohm}
    # The figures a look-up returns, in this order, and which of them are interpolated as a power law in L.
    variable outputs {id_w_ua_per_um gds_id_per_v ft_hz cgg_w_ff_per_um cgd_w_ff_per_um vgs_v vdsat_v
        sid_w_a2_per_hz_um sfl_w_a2_per_hz_um}
    variable power_law {1 1 1 1 1 0 0 1 1}
    # Loaded tables: table(KEY) => dict {file lengths vds}, with KEY "sat|triode DEVICE CORNER TEMP".
    # sweep(KEY,i,j) => {gm/ID list falling, rows of outputs} for length i and VDS j (saturation), or
    # {VGS list rising, R_on x W list} for length i and VSB j (triode).
    variable table
    variable sweep
    # resolved(KIND,DEVICE,CORNER,TEMP) => KEY, as the look-up was asked.
    variable resolved
}

proc lunt::lookup::fail {message} {
    return -code error -errorcode {LUNT LOOKUP} $message
}

# Forgets every loaded table.
proc lunt::lookup::clear {} {
    variable table; variable sweep; variable resolved
    array unset table
    array unset sweep
    array unset resolved
}

proc lunt::lookup::key {kind device corner given} {
    set temp [lunt::number $given err]
    if {$err ne ""} { fail "temperature '$given' is $err" }
    return [list $kind $device $corner [format %g $temp]]
}

# Reads a table file: returns {header-dict columns rows lines}, rows as lists of numbers and lines their line numbers.
proc lunt::lookup::read_table {file kind required} {
    variable kit; variable header_keys
    if {![file exists $file]} { fail "$file: no such table file" }
    if {![file isfile $file] || ![file readable $file]} { fail "$file: not a readable file" }
    set f [open $file r]
    try { set text [read $f] } finally { close $f }
    set header {}
    set columns {}
    set rows {}
    set lines {}
    set lineno 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineno
        if {[string index $line 0] eq "#"} {
            if {![llength $columns] && [regexp {^# (kit|device|corner|temperature): (\S+)} $line - name value]} {
                if {[dict exists $header $name]} { fail "$file line $lineno: the header names the $name twice" }
                dict set header $name $value
            }
            continue
        }
        if {![llength $columns]} {
            set columns [split $line \t]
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
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != $ncolumns} {
            fail "$file line $lineno: [llength $fields] fields, the column line names $ncolumns"
        }
        # Plain lines skip the number reader: it is slow for a million fields.
        if {[regexp {[^-+0-9.eE\t]|[eE][-+]?[0-9]{3}|[0-9]{17}} $line]} {
            foreach x $fields name $columns {
                lunt::number $x err
                if {$err ne ""} { fail "$file line $lineno: column $name is $err" }
            }
        }
        foreach x $fields name $columns {
            if {![string is double -strict $x]} { fail "$file line $lineno: column $name is '$x', not a finite number" }
        }
        lappend rows $fields
        lappend lines $lineno
    }
    if {![llength $columns]} { fail "$file: no column line" }
    if {![llength $rows]} { fail "$file: no data rows" }
    return [list $header $columns $rows $lines]
}

# Groups rows into sweeps by l_um and SECOND (vds_v or vsb_v, named LABEL in messages); VGS must rise
# strictly within each sweep, and a sweep must not come back after another. Returns {lengths seconds groups} where
# groups is a dict "L second" => {rows lines}.
proc lunt::lookup::group {file columns rows lines second label} {
    set il [lsearch -exact $columns l_um]
    set is [lsearch -exact $columns $second]
    set ig [lsearch -exact $columns vgs_v]
    set groups {}
    set raw ""
    set id ""
    set members {}
    foreach row $rows lineno $lines {
        set l [lindex $row $il]
        set s [lindex $row $is]
        set g [lindex $row $ig]
        if {"$l $s" ne $raw} {
            if {$id ne ""} { dict set groups $id $members }
            set raw "$l $s"
            set id "[format %g $l] [format %g $s]"
            if {[dict exists $groups $id]} {
                fail "$file line $lineno: the sweep l = [format %g $l] um, $label = [format %g $s] V comes back after another sweep"
            }
            set members {}
        } elseif {$g <= $last} {
            fail "$file line $lineno: VGS column out of order in the sweep l = [format %g $l] um, $label = [format %g $s] V: $g V after $last V"
        }
        set last $g
        lappend members [list $row $lineno]
    }
    dict set groups $id $members
    set lengths [lsort -real -unique [lmap id [dict keys $groups] {lindex $id 0}]]
    set seconds [lsort -real -unique [lmap id [dict keys $groups] {lindex $id 1}]]
    foreach l $lengths {
        foreach s $seconds {
            if {![dict exists $groups "[format %g $l] [format %g $s]"]} {
                fail "$file: no sweep at l = $l um, $label = $s V; the table is not a full grid of lengths and $label"
            }
        }
    }
    if {[llength $lengths] < 1} { fail "$file: no sweep" }
    return [list $lengths $seconds $groups]
}

# Loads a saturation table. Returns its key {sat DEVICE CORNER TEMP}.
proc lunt::lookup::load {file} {
    variable sat_columns; variable outputs; variable table; variable sweep
    lassign [read_table $file saturation $sat_columns] header columns rows lines
    set key [key sat [dict get $header device] [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} { fail "$file: a table of [lrange $key 1 end] is loaded already from [dict get $table($key) file]" }
    lassign [group $file $columns $rows $lines vds_v VDS] lengths vdss groups
    set ig [lsearch -exact $columns gm_id_per_v]
    set iv [lsearch -exact $columns vgs_v]
    set io [lmap name $outputs {lsearch -exact $columns $name}]
    set ipos [lmap name {gm_id_per_v id_w_ua_per_um gds_id_per_v ft_hz cgg_w_ff_per_um cgd_w_ff_per_um sid_w_a2_per_hz_um sfl_w_a2_per_hz_um} {
        lsearch -exact $columns $name
    }]
    set i 0
    foreach l $lengths {
        set j 0
        foreach vds $vdss {
            set group [dict get $groups "[format %g $l] [format %g $vds]"]
            if {[llength $group] < 2} { fail "$file: the sweep l = $l um, VDS = $vds V has fewer than 2 points" }
            foreach item $group {
                lassign $item row lineno
                foreach k $ipos {
                    if {[lindex $row $k] <= 0} { fail "$file line $lineno: column [lindex $columns $k] is [lindex $row $k]; it must be positive" }
                }
            }
            # The look-up uses the last part of the sweep over which gm/ID falls with VGS: from the last point
            # back to the last gm/ID peak. At a few pA, deep below threshold, gm/ID can jump about (PMOS, -40 C).
            set start [expr {[llength $group] - 1}]
            while {$start > 0 && [lindex $group $start-1 0 $ig] > [lindex $group $start 0 $ig]} { incr start -1 }
            if {$start == [llength $group] - 1} {
                fail "$file line [lindex $group end 1]: gm/ID does not fall with VGS at the end of the sweep l = $l um, VDS = $vds V"
            }
            set glist {}
            set orows {}
            foreach item [lrange $group $start end] {
                lassign $item row lineno
                lappend glist [lindex $row $ig]
                lappend orows [lmap k $io {lindex $row $k}]
            }
            set sweep($key,$i,$j) [list $glist $orows]
            incr j
        }
        incr i
    }
    set table($key) [dict create file $file rows [llength $rows] lengths $lengths vds $vdss logl [lmap l $lengths {expr {log($l)}}]]
    return $key
}

# Loads a triode table. Returns its key {triode DEVICE CORNER TEMP}.
proc lunt::lookup::load_triode {file} {
    variable triode_columns; variable table; variable sweep
    lassign [read_table $file triode $triode_columns] header columns rows lines
    set key [key triode [dict get $header device] [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} { fail "$file: a triode table of [lrange $key 1 end] is loaded already from [dict get $table($key) file]" }
    lassign [group $file $columns $rows $lines vsb_v VSB] lengths vsbs groups
    set iv [lsearch -exact $columns vgs_v]
    set ir [lsearch -exact $columns ron_w_ohm_um]
    set i 0
    foreach l $lengths {
        set j 0
        foreach vsb $vsbs {
            set group [dict get $groups "[format %g $l] [format %g $vsb]"]
            if {[llength $group] < 2} { fail "$file: the sweep l = $l um, VSB = $vsb V has fewer than 2 points" }
            set vgs {}
            set ron {}
            foreach item $group {
                lassign $item row lineno
                if {[lindex $row $ir] <= 0} { fail "$file line $lineno: ron_w_ohm_um is [lindex $row $ir]; it must be positive" }
                lappend vgs [lindex $row $iv]
                lappend ron [lindex $row $ir]
            }
            set sweep($key,$i,$j) [list $vgs $ron]
            incr j
        }
        incr i
    }
    set table($key) [dict create file $file rows [llength $rows] lengths $lengths vsb $vsbs logl [lmap l $lengths {expr {log($l)}}]]
    return $key
}

# Loads an rppd table (sheet and head resistance a width). Returns its key {rppd rppd CORNER TEMP}.
proc lunt::lookup::load_rppd {file} {
    variable rppd_columns; variable table
    lassign [read_table $file rppd $rppd_columns] header columns rows lines
    if {[dict get $header device] ne "rppd"} { fail "$file: the rppd table is for device [dict get $header device]" }
    set key [key rppd rppd [dict get $header corner] [dict get $header temperature]]
    if {[info exists table($key)]} { fail "$file: an rppd table of [lrange $key 2 end] is loaded already from [dict get $table($key) file]" }
    set iw [lsearch -exact $columns w_um]
    set is [lsearch -exact $columns rsh_ohm_per_sq]
    set ih [lsearch -exact $columns rhead_ohm]
    set widths {}
    set rsh {}
    set rhead_w {}
    foreach row $rows lineno $lines {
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

# Loads every table in DIR (the OUTDIR of lunt tables) that its index.tsv lists, and holds each table's row count
# to the index's. Returns the keys.
proc lunt::lookup::load_dir {dir} {
    set index [file join $dir index.tsv]
    if {![file isfile $index]} { fail "$index: no such index; run lunt tables first" }
    set f [open $index r]
    try { set text [read $f] } finally { close $f }
    set keys {}
    set lineno 0
    foreach line [split [string trimright $text \n] \n] {
        incr lineno
        if {[string index $line 0] eq "#" || [string match file\t* $line]} continue
        set fields [split $line \t]
        if {[llength $fields] != 6} { fail "$index line $lineno: [llength $fields] fields, not 6 (file kind device corner temperature_c rows)" }
        lassign $fields file kind device corner temp count
        set path [file join $dir $file]
        switch -- $kind {
            sat { set key [load $path] }
            triode { set key [load_triode $path] }
            rppd { set key [load_rppd $path] }
            default { fail "$index line $lineno: unknown table kind '$kind' for $file" }
        }
        if {$key ne [key $kind $device $corner $temp]} {
            fail "$index line $lineno: lists $file as [list $kind $device $corner $temp], its header says [lrange $key 1 end]"
        }
        set loaded [rows_of $key]
        if {$loaded != $count} { fail "$index line $lineno: lists $count rows for $file, the table has $loaded" }
        lappend keys $key
    }
    if {![llength $keys]} { fail "$index: the index lists no table" }
    return $keys
}

# The number of data rows of a loaded table.
proc lunt::lookup::rows_of {key} {
    variable table
    return [dict get $table($key) rows]
}

# The loaded table of KIND for DEVICE, CORNER and TEMP; an error names what is unknown.
proc lunt::lookup::find {kind device corner temp} {
    variable table
    set key [key $kind $device $corner $temp]
    if {[info exists table($key)]} { return $key }
    set loaded [lsort [array names table]]
    set devices [lsort -unique [lmap k $loaded {if {[lindex $k 0] ne $kind} continue; lindex $k 1}]]
    if {$device ni $devices} { fail "no $kind table for device $device; loaded: [expr {[llength $devices] ? [join $devices {, }] : {none}}]" }
    set corners [lsort -unique [lmap k $loaded {if {[lrange $k 0 1] ne [list $kind $device]} continue; lindex $k 2}]]
    if {$corner ni $corners} { fail "unknown corner $corner for $device; loaded: [join $corners {, }]" }
    set temps [lsort -real -unique [lmap k $loaded {if {[lrange $k 0 2] ne [list $kind $device $corner]} continue; lindex $k 3}]]
    fail "unknown temperature $temp C for $device at $corner; loaded: [join $temps { }] C"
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

# The outputs of sweep (I, J) of table KEY at gm/ID G, linear in gm/ID; an error outside the sweep's range.
proc lunt::lookup::at_gm_id {key i j g} {
    variable sweep
    lassign $sweep($key,$i,$j) glist rows
    set k [lsearch -bisect -real -decreasing $glist $g]
    if {$k < 0 || $g < [lindex $glist end]} {
        variable table
        set t $table($key)
        fail "gm/ID = [format %g $g] /V is outside the sweep's [format %g [lindex $glist end]] .. [format %g [lindex $glist 0]] /V at l = [lindex [dict get $t lengths] $i] um, VDS = [lindex [dict get $t vds] $j] V ([dict get $t file]); no extrapolation"
    }
    set g0 [lindex $glist $k]
    if {$g == $g0} { return [lindex $rows $k] }
    set t [expr {(double($g) - $g0) / ([lindex $glist $k+1] - $g0)}]
    return [lmap a [lindex $rows $k] b [lindex $rows $k+1] {expr {$a + $t * ($b - $a)}}]
}

# The index of VDS among the table's VDS values; an error when it is none of them (no interpolation in VDS).
proc lunt::lookup::table_vds {vdss vds file} {
    set vds [argument $vds VDS]
    set j 0
    foreach v $vdss {
        if {abs($v - $vds) <= 1e-9} { return $j }
        incr j
    }
    fail "VDS = $vds V is not one of the table's VDS values ([join $vdss { }] V) ($file); no interpolation in VDS"
}

# DEVICE's figures at CORNER, TEMP [C], L [um], VDS [V] and GM_ID [1/V], as a dict (names in the header comment).
proc lunt::lookup::lookup {device corner temp l vds gm_id} {
    variable resolved; variable table; variable outputs; variable power_law
    if {[info exists resolved(sat,$device,$corner,$temp)]} {
        set key $resolved(sat,$device,$corner,$temp)
    } else {
        set key [find sat $device $corner $temp]
        set resolved(sat,$device,$corner,$temp) $key
    }
    set t $table($key)
    set gm_id [argument $gm_id gm/ID]
    set j [table_vds [dict get $t vds] $vds [dict get $t file]]
    set l [argument $l l]
    if {$l <= 0} { fail "l '$l' is not a positive number" }
    set lengths [dict get $t lengths]
    if {$l < [lindex $lengths 0] || $l > [lindex $lengths end]} {
        fail "l = $l um is outside the table's [lindex $lengths 0] .. [lindex $lengths end] um ([dict get $t file]); no extrapolation"
    }
    set i [lsearch -bisect -real $lengths $l]
    set a [at_gm_id $key $i $j $gm_id]
    if {$l == [lindex $lengths $i]} {
        set values $a
    } else {
        set logl [dict get $t logl]
        set l0 [lindex $logl $i]
        set s [expr {(log($l) - $l0) / ([lindex $logl $i+1] - $l0)}]
        set b [at_gm_id $key [expr {$i + 1}] $j $gm_id]
        set values [lmap x $a y $b p $power_law {
            expr {$p ? $x * exp($s * log(double($y) / $x)) : $x + $s * ($y - $x)}
        }]
    }
    set result {}
    foreach name $outputs v $values { lappend result $name $v }
    return $result
}

# The range of gm/ID [1/V] a look-up accepts at L and VDS: {least greatest}, over both sweeps around L.
proc lunt::lookup::gm_id_range {device corner temp l vds} {
    variable table; variable sweep
    set key [find sat $device $corner $temp]
    set t $table($key)
    set j [table_vds [dict get $t vds] $vds [dict get $t file]]
    set lengths [dict get $t lengths]
    set l [argument $l l]
    if {$l < [lindex $lengths 0] || $l > [lindex $lengths end]} {
        fail "l = $l um is outside the table's [lindex $lengths 0] .. [lindex $lengths end] um ([dict get $t file]); no extrapolation"
    }
    set i [lsearch -bisect -real $lengths $l]
    set glist [lindex $sweep($key,$i,$j) 0]
    set least [lindex $glist end]
    set greatest [lindex $glist 0]
    if {$l != [lindex $lengths $i]} {
        set glist [lindex $sweep($key,[expr {$i + 1}],$j) 0]
        set least [expr {max($least, [lindex $glist end])}]
        set greatest [expr {min($greatest, [lindex $glist 0])}]
    }
    return [list $least $greatest]
}

# R_on x W [ohm um] of DEVICE at CORNER, TEMP [C], L [um], VSB [V] and VGS [V] from the triode tables.
proc lunt::lookup::ron_w {device corner temp l vsb vgs} {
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
            lassign $sweep($key,$ii,$jj) vgss rons
            lassign [bracket $vgss $vgs VGS V $file] k tg
            lappend r [expr {[lindex $rons $k] + $tg * ([lindex $rons $k+1] - [lindex $rons $k])}]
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
