# tests/tables.test: the table builder, lunt tables
package require Tcl 8.6
package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt tables.tcl]
source [file join $root lunt lookup.tcl]
set tmp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lunt-tables-test-[pid]]
file delete -force $tmp
file mkdir $tmp
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { set env(PDK_ROOT) /opt/pdk }
set kit_spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]

proc slurp {path} {
    set f [open $path rb]
    try { return [read $f] } finally { close $f }
}
proc spit {path text} {
    file mkdir [file dirname $path]
    set f [open $path wb]
    try { puts -nonewline $f $text } finally { close $f }
    return $path
}
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error: $message"
}
proc off {a b} { return [expr {abs(double($a) / $b - 1)}] }

# Runs bin/lunt with ENV (a dict of environment changes); returns {exit-status output}.
proc lunt {envchanges args} {
    global root env
    set saved {}
    dict for {name value} $envchanges {
        if {[info exists env($name)]} { dict set saved $name $env($name) }
        set env($name) $value
    }
    try {
        set status [catch {exec [info nameofexecutable] [file join $root bin lunt] {*}$args 2>@1} output options]
    } finally {
        dict for {name -} $envchanges {
            if {[dict exists $saved $name]} { set env($name) [dict get $saved $name] } else { unset env($name) }
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $code}]
    }
    return [list $status $output]
}

# The data rows of a table as dicts keyed by its column names.
proc table_rows {path} {
    set columns {}
    set rows {}
    foreach line [split [string trimright [slurp $path] \n] \n] {
        if {[string index $line 0] eq "#"} continue
        if {![llength $columns]} { set columns [split $line \t]; continue }
        set row {}
        foreach name $columns value [split $line \t] { dict set row $name $value }
        lappend rows $row
    }
    return $rows
}

# The row of a table whose leading columns equal KEYS (a dict name => value compared as numbers).
proc table_row {path keys} {
    foreach row [table_rows $path] {
        set match 1
        dict for {name value} $keys { if {abs([dict get $row $name] - $value) > 1e-9} { set match 0; break } }
        if {$match} { return $row }
    }
    error "$path has no row $keys"
}

# Runs a deck with ngspice in its own folder beside the kit's .spiceinit; returns the values it prints as
# `name = value`, as a dict.
set run_count 0
proc run_deck {lines} {
    global tmp kit_spiceinit run_count
    set dir [file join $tmp direct[incr run_count]]
    file mkdir $dir
    file copy -force $kit_spiceinit $dir
    spit [file join $dir deck.sp] [join $lines \n]\n
    set out [exec sh -c {cd "$1" && shift && PDK=ihp-sg13g2 "$@" 2>&1} sh $dir {*}[lunt::run::command -b deck.sp]]
    set values {}
    foreach {- name value} [regexp -all -inline -line {^(\S+)\s+=\s+(\S+)} $out] { dict set values $name $value }
    return $values
}

set version [lunt::run::version]
set a [file join $tmp a]
set b [file join $tmp b]

# ---------------------------------------------------------------- (a) the plan, the full run and a second run

test tables-plan-count {the plan has 48 decks: 2 devices x 5 corners x 3 temperatures, 3 rppd corners x 3 temperatures and 3 MIM corners x 3 temperatures} -body {
    set decks [lunt::tables::plan]
    set kinds {}
    foreach deck $decks { dict incr kinds [dict get $deck kind] }
    list [llength $decks] $kinds [llength [lsort -unique [lmap d $decks {dict get $d name}]]]
} -result {48 {mos 30 rppd 9 cmim 9} 48}

test tables-plan-rows {an NMOS deck gives saturation tables at VSB 0 and 0.4 V of 11 L x 8 VDS x 133 VGS rows and a triode table of 11 L x 5 VSB x 133 VGS rows; a PMOS deck no table at 0.4 V; an rppd deck 4 rows, a MIM deck 5} -body {
    set plan [lunt::tables::plan]
    lmap deck [list [lindex $plan 0] [lindex $plan 15] [lindex $plan 38] [lindex $plan end]] { lunt::tables::deck_tables $deck }
} -result {{{sg13_lv_nmos.mos_tt.T-40.sat.tsv sat 11704} {sg13_lv_nmos.mos_tt.T-40.satb.tsv satb 11704} {sg13_lv_nmos.mos_tt.T-40.triode.tsv triode 7315}} {{sg13_lv_pmos.mos_tt.T-40.sat.tsv sat 11704} {sg13_lv_pmos.mos_tt.T-40.triode.tsv triode 7315}} {{rppd.res_wcs.T125.tsv rppd 4}} {{cmim.cap_wcs.T125.tsv cmim 5}}}

test tables-command-j2 {lunt tables -j 2 builds the whole plan: 48 decks, 48 ngspice runs, at most 2 at once, 93 tables, 746211 rows} -body {
    set start [clock milliseconds]
    lassign [lunt {} tables -j 2 $a] status output
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "lunt tables -j 2: [format %.1f $seconds] s wall time on this machine ([exec nproc] processors)"
    list $status $output
} -result [list 0 "lunt tables: 48 decks, 48 ngspice runs, at most 2 at once (-j 2); 93 tables, 746211 rows; index in $a/index.tsv"]

test tables-index {index.tsv lists 30 saturation tables, 15 at a raised source, 30 triode, 9 rppd and 9 MIM tables; each file holds the rows the index gives} -body {
    set kinds {}
    set wrong {}
    foreach line [split [string trimright [slurp [file join $a index.tsv]] \n] \n] {
        if {[string index $line 0] eq "#" || [string match file\t* $line]} continue
        lassign [split $line \t] file kind device corner temp rows
        dict incr kinds $kind
        if {[llength [table_rows [file join $a $file]]] != $rows} { lappend wrong $file }
    }
    list $kinds $wrong
} -result {{sat 30 satb 15 triode 30 rppd 9 cmim 9} {}}

# The loader's checks on every table of the full plan, the ID/W along each sweep's falling part among them.
test tables-load-all {lunt::lookup::load_dir loads every table of the build and holds each to the index's row count} -body {
    lunt::lookup::clear
    set keys [lunt::lookup::load_dir $a]
    set kinds {}
    foreach key $keys { dict incr kinds [lindex $key 0] }
    lunt::lookup::clear
    set kinds
} -result {sat 30 satb 15 triode 30 rppd 9 cmim 9}

# The second run is made in this process with PDK set to another kit's name: the builder sets the kit itself.
test tables-second-run-identical {a second run (PDK=nokit in the caller's environment) gives the same files, byte for byte} -body {
    set saved $env(PDK)
    set env(PDK) nokit
    try { lunt::tables::build $b 2 } finally { set env(PDK) $saved }
    set files [lsort [glob -tails -directory $a *.tsv]]
    set differ [lmap f $files { if {[slurp [file join $a $f]] eq [slurp [file join $b $f]]} continue; set f }]
    list [llength $files] [expr {$files eq [lsort [glob -tails -directory $b *.tsv]]}] $differ $lunt::tables::run(peak)
} -result {94 1 {} 2}

test tables-header {a table's header names the kit, device, corner, temperature, ngspice version, sweep and each column with its unit} -body {
    set text [slurp [file join $a sg13_lv_nmos.mos_tt.T27.sat.tsv]]
    set lines [split $text \n]
    set missing {}
    foreach line [list "# kit: ihp-sg13g2" "# device: sg13_lv_nmos" "# corner: mos_tt (.lib cornerMOSlv.lib mos_tt)" \
            "# temperature: 27 C" "# simulator: $version, one thread" \
            "# sweep: saturation; VGS 0 to 1.32 V in 10 mV; VDS 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 V; VSB 0 V" "# vsb: 0" \
            "# lengths: 0.13 0.15 0.18 0.25 0.35 0.5 0.7 1 1.5 2 4 um; instance: XM d g s b sg13_lv_nmos w=40u l=L ng=8 m=1" \
            "# width: the figures per um are those of 8 fingers of 5 um, over w = 40 um"] {
        if {$line ni $lines} { lappend missing $line }
    }
    set columns [lsearch -all -inline -glob $lines "# column *"]
    set unitless [lsearch -all -inline -not -regexp $columns {\[[^]]+\]$}]
    list $missing [llength $columns] $unitless [lindex [lsearch -all -inline -not -glob $lines #*] 0]
} -result [list {} 12 {} "l_um\tvds_v\tvgs_v\tgm_id_per_v\tgds_id_per_v\tft_hz\tid_w_ua_per_um\tcgg_w_ff_per_um\tcgd_w_ff_per_um\tvdsat_v\tsid_w_pa2_per_hz_um\tsfl_w_pa2_per_hz_um"]

test tables-header-satb {the table at a raised source names its VSB in a line of its own, and its sweep, instance and width} -body {
    set lines [split [slurp [file join $a sg13_lv_nmos.mos_tt.T27.satb.tsv]] \n]
    set missing {}
    foreach line [list "# kit: ihp-sg13g2" "# device: sg13_lv_nmos" "# corner: mos_tt (.lib cornerMOSlv.lib mos_tt)" "# temperature: 27 C" "# vsb: 0.4" \
            "# sweep: saturation at a raised source; VGS 0 to 1.32 V in 10 mV; VDS 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 V; VSB 0.4 V" \
            "# lengths: 0.13 0.15 0.18 0.25 0.35 0.5 0.7 1 1.5 2 4 um; instance: XM d g s b sg13_lv_nmos w=40u l=L ng=8 m=1; bulk at 0 V, source at 0.4 V, gate and drain VGS and VDS above it" \
            "# width: the figures per um are those of 8 fingers of 5 um, over w = 40 um"] {
        if {$line ni $lines} { lappend missing $line }
    }
    list $missing [llength [lsearch -all -glob $lines "# vsb: *"]] [file exists [file join $a sg13_lv_pmos.mos_tt.T27.satb.tsv]]
} -result {{} 1 0}

test tables-no-path-no-date {no table names a path or a date} -body {
    set found {}
    foreach f [lsort [glob -directory $a *.tsv]] {
        set text [slurp $f]
        if {[regexp {/tmp|/opt|/work|/home|[0-9]{4}-[0-9]{2}-[0-9]{2}|[0-9]{2}:[0-9]{2}:[0-9]{2}} $text match]} { lappend found "[file tail $f]: $match" }
    }
    set found
} -result {}

test tables-deck-raised {an NMOS deck raises source and drain of its second set of saturation instances by 0.4 V, the gate following its source; a PMOS deck has no such set} -body {
    set plan [lunt::tables::plan]
    set nmos [split [lunt::tables::mos_deck [lindex $plan 1]] \n]
    set pmos [lunt::tables::mos_deck [lindex $plan 16]]
    list [lsearch -inline $nmos "vsb_r *"] [lsearch -inline $nmos "egs_r *"] [lsearch -inline $nmos "vds_r2 *"] \
        [lsearch -inline $nmos "xb_l7_v2 *"] [llength [lsearch -all $nmos "xb_*"]] [string first xb_ $pmos] [string first vsb_r $pmos]
} -result {{vsb_r sr 0 0.4} {egs_r gr sr g 0 1} {vds_r2 dr2 sr 0.3} {xb_l7_v2 dr2 gr sr 0 sg13_lv_nmos w=40u l=1u ng=8 m=1} 88 -1 -1}

# ---------------------------------------------------------------- (b) table points against second simulations

# One op of one device as the tables draw it, 8 fingers of 5 um, source at VSB, gate at VSB + VGS, drain at
# VSB + VDS, bulk at 0; PMOS mirrored.
proc device_op {device l vds vgs {vsb 0} {extra {}}} {
    set s [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set p @n.xm1.n$device
    set lines [list "* tables.test op" ".lib cornerMOSlv.lib mos_tt" ".temp 27" "vs s 0 [expr {$s * $vsb}]" \
        "vg g s [expr {$s * $vgs}]" "vd d s [expr {$s * $vds}]" "XM1 d g s 0 $device w=40u l=${l}u ng=8 m=1" \
        ".control" "set num_threads=1" "op"]
    foreach q [concat {ids gm gds cgg cgsol cgdol cgd vdss} $extra] { lappend lines "let $q = $p\[$q\]" "print $q" }
    lappend lines ".endc" ".end"
    return [run_deck $lines]
}

# The saturation columns from one op of a device 40 um wide, computed here.
proc sat_columns_of {op} {
    dict with op {}
    set id [expr {abs($ids)}]
    set cg [expr {$cgg + $cgsol + $cgdol}]
    return [dict create gm_id_per_v [expr {abs($gm) / $id}] id_w_ua_per_um [expr {$id / 40 * 1e6}] \
        gds_id_per_v [expr {abs($gds) / $id}] ft_hz [expr {abs($gm) / (2 * acos(-1) * $cg)}] \
        cgg_w_ff_per_um [expr {$cg / 40 * 1e15}] cgd_w_ff_per_um [expr {($cgd + $cgdol) / 40 * 1e15}] vdsat_v [expr {abs($vdss)}] \
        sid_w_pa2_per_hz_um [expr {$sid / 40 * 1e24}] sfl_w_pa2_per_hz_um [expr {$sfl / 40 * 1e24}]]
}

# A table's row at l 1 um, VDS 0.3 V, VGS 0.6 V against an op of the device at VSB (the satb table above VSB 0).
proc point_against_op {device {vsb 0}} {
    global a
    set kind [expr {$vsb == 0 ? "sat" : "satb"}]
    set row [table_row [file join $a $device.mos_tt.T27.$kind.tsv] {l_um 1 vds_v 0.3 vgs_v 0.6}]
    set op [sat_columns_of [device_op $device 1 0.3 0.6 $vsb {sid sfl}]]
    set bad {}
    dict for {name value} $op {
        if {[off [dict get $row $name] $value] > 0.02} { lappend bad "$name: table [dict get $row $name], op $value" }
    }
    return [list [format %.4f [dict get $row gm_id_per_v]] [format %.4f [dict get $op gm_id_per_v]] $bad]
}

test tables-point-op-nmos {sg13_lv_nmos, mos_tt, 27 C, l 1 um, VDS 0.3 V, VGS 0.6 V: gm/ID, ID/W and the other columns within 2 % of a separate op} -body {
    lindex [point_against_op sg13_lv_nmos] 2
} -result {}

test tables-point-op-pmos {sg13_lv_pmos at the same point, voltages mirrored: every column within 2 % of a separate op} -body {
    lindex [point_against_op sg13_lv_pmos] 2
} -result {}

test tables-point-op-satb {sg13_lv_nmos at the same point with source and drain raised by 0.4 V (the satb table): every column within 2 % of a separate op, and gm/ID not that of VSB 0} -body {
    lassign [point_against_op sg13_lv_nmos 0.4] table op bad
    set flat [dict get [table_row [file join $a sg13_lv_nmos.mos_tt.T27.sat.tsv] {l_um 1 vds_v 0.3 vgs_v 0.6}] gm_id_per_v]
    puts "sg13_lv_nmos l 1 um, VDS 0.3 V, VGS 0.6 V: gm/ID $table /V at VSB 0.4 V (op $op), [format %.4f $flat] /V at VSB 0"
    list $bad [expr {[off $table $flat] > 0.02}]
} -result {{} 1}

# The AC run: the gate driven with 1 V AC on its bias, the drain held by a DC source. Two crossovers are measured:
# |Re(id)| / |ig| = 1, the current gain of the transconductance alone, which is gm / (2 pi Cgg) by definition; and
# |id| / |ig| = 1, the full current gain, which the drain's transcapacitive current raises by 1 / sqrt(1 - (Cdg/Cgg)^2)
# in a quasi-static model.
set ac {}
proc ac_run {} {
    global ac
    if {[dict size $ac]} { return $ac }
    set p @n.xm1.nsg13_lv_nmos
    set ac [run_deck [list "* tables.test ac" ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
        "XM1 d g 0 0 sg13_lv_nmos w=40u l=1u ng=8 m=1" "vd d 0 0.3" "vg g 0 0.6 ac 1" \
        ".control" "set num_threads=1" "op" \
        "let cdg_total = $p\[cdg\] + $p\[cgdol\]" "let cgg_total = $p\[cgg\] + $p\[cgsol\] + $p\[cgdol\]" \
        "print cdg_total" "print cgg_total" \
        "ac dec 200 1e7 1e11" "let h_inphase = abs(real(i(vd))) / abs(i(vg))" "let h_full = abs(i(vd)) / abs(i(vg))" \
        "meas ac ft_inphase when h_inphase=1" "meas ac ft_full when h_full=1" ".endc" ".end"]]
    return $ac
}

test tables-ft-ac-inphase {fT of the table (sg13_lv_nmos, l 1 um, VDS 0.3 V, VGS 0.6 V) within 2 % of the AC crossover |Re(id)/ig| = 1} -body {
    set row [table_row [file join $a sg13_lv_nmos.mos_tt.T27.sat.tsv] {l_um 1 vds_v 0.3 vgs_v 0.6}]
    set r [ac_run]
    puts "fT: table [dict get $row ft_hz] Hz; AC |Re(id)/ig| = 1 at [dict get $r ft_inphase] Hz; |id/ig| = 1 at [dict get $r ft_full] Hz; Cdg/Cgg = [format %.3f [expr {[dict get $r cdg_total] / [dict get $r cgg_total]}]]"
    expr {[off [dict get $row ft_hz] [dict get $r ft_inphase]] <= 0.02}
} -result 1

# A known miss, for tests/misses: the full current gain crosses 1 about 10 % above gm / (2 pi Cgg) at this point
# (Cdg/Cgg about 0.42); the table's fT column is gm / (2 pi Cgg) as the plan defines it. The next test holds the
# difference to the quasi-static formula.
test tables-ft-ac-crossover {fT of the table within 2 % of the AC crossover |id/ig| = 1} -body {
    set row [table_row [file join $a sg13_lv_nmos.mos_tt.T27.sat.tsv] {l_um 1 vds_v 0.3 vgs_v 0.6}]
    expr {[off [dict get $row ft_hz] [dict get [ac_run] ft_full]] <= 0.02}
} -result 1

test tables-ft-ac-crossover-transcapacitance {the |id/ig| = 1 crossover within 2 % of table fT / sqrt(1 - (Cdg/Cgg)^2), Cdg and Cgg from the op} -body {
    set row [table_row [file join $a sg13_lv_nmos.mos_tt.T27.sat.tsv] {l_um 1 vds_v 0.3 vgs_v 0.6}]
    set r [ac_run]
    set k [expr {[dict get $r cdg_total] / [dict get $r cgg_total]}]
    expr {[off [expr {[dict get $row ft_hz] / sqrt(1 - $k * $k)}] [dict get $r ft_full]] <= 0.02}
} -result 1

# The noise analysis: the drain current through a 0 V source, turned into a voltage by a 1 ohm CCVS; the gate on an
# ideal source. The output density at 1 GHz is the white density (flicker is 1e-9 of its 1 Hz value there); at
# 1 Hz it is flicker plus white.
test tables-noise {sid and sfl of the table (sg13_lv_nmos, l 1 um, VDS 0.3 V, VGS 0.6 V) within 2 % of a noise analysis} -body {
    set row [table_row [file join $a sg13_lv_nmos.mos_tt.T27.sat.tsv] {l_um 1 vds_v 0.3 vgs_v 0.6}]
    set r [run_deck [list "* tables.test noise" ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
        "XM1 d g 0 0 sg13_lv_nmos w=40u l=1u ng=8 m=1" "vd dd 0 0.3" "vsense dd d 0" "vg g 0 0.6 ac 1" "hout out 0 vsense 1" \
        ".control" "set num_threads=1" "noise v(out) vg dec 1 1 1e9" "setplot noise1" \
        "let s = onoise_spectrum^2" "let s_1hz = s\[0\]" "let s_1ghz = s\[9\]" "print s_1hz" "print s_1ghz" ".endc" ".end"]]
    set white [dict get $r s_1ghz]
    set flicker [expr {[dict get $r s_1hz] - $white}]
    set sid [expr {[dict get $row sid_w_pa2_per_hz_um] * 40e-24}]
    set sfl [expr {[dict get $row sfl_w_pa2_per_hz_um] * 40e-24}]
    puts "noise: table sid x W $sid, analysis at 1 GHz $white A^2/Hz; table sfl x W $sfl, analysis at 1 Hz less white $flicker A^2/Hz"
    list [expr {[off $sid $white] <= 0.02}] [expr {[off $sfl $flicker] <= 0.02}]
} -result {1 1}

proc triode_against_op {device} {
    global a
    set row [table_row [file join $a $device.mos_tt.T27.triode.tsv] {l_um 0.13 vsb_v 0.6 vgs_v 0.6}]
    set op [device_op $device 0.13 0.01 0.6 0.6]
    set ron_w [expr {0.01 / abs([dict get $op ids]) * 40}]
    puts "$device R_on x W at l 0.13 um, VSB 0.6 V, VGS 0.6 V: table [dict get $row ron_w_ohm_um], op [format %.6g $ron_w] ohm um"
    expr {[off [dict get $row ron_w_ohm_um] $ron_w] <= 0.02}
}

test tables-triode-op-nmos {the triode table's R_on x W (sg13_lv_nmos, l 0.13 um, VSB 0.6 V, VGS 0.6 V) within 2 % of a separate op} -body {
    triode_against_op sg13_lv_nmos
} -result 1

test tables-triode-op-pmos {the same for sg13_lv_pmos, voltages mirrored} -body {
    triode_against_op sg13_lv_pmos
} -result 1

# The drain capacitance column on a grid point, against PSP's op parameters of a separate op.
proc cdiff_against_op {device vsb vgs} {
    global a
    set row [table_row [file join $a $device.mos_tt.T27.triode.tsv] [list l_um 0.13 vsb_v $vsb vgs_v $vgs]]
    set op [device_op $device 0.13 0.01 $vgs $vsb cjd]
    set cdiff [expr {([dict get $op cjd] + [dict get $op cgdol] + [dict get $op cgd]) / 40 * 1e15}]
    puts "$device Cdiff/W at l 0.13 um, VSB $vsb V, VGS $vgs V: table [dict get $row cdiff_w_ff_per_um], op [format %.6g $cdiff] fF/um"
    expr {[off [dict get $row cdiff_w_ff_per_um] $cdiff] <= 0.02}
}

test tables-triode-cdiff-op {the triode table's Cdiff/W (l 0.13 um; NMOS at VSB 0.4 V, PMOS at 0.8 V; VGS 0 and 0.6 V) within 2 % of a separate op} -body {
    list [cdiff_against_op sg13_lv_nmos 0.4 0] [cdiff_against_op sg13_lv_nmos 0.4 0.6] [cdiff_against_op sg13_lv_pmos 0.8 0] [cdiff_against_op sg13_lv_pmos 0.8 0.6]
} -result {1 1 1 1}

# A second measure of the off switch's drain capacitance: 1 V AC on the drain source at 1 MHz with source, gate and
# bulk held, C = -Im(I) / omega. It holds every charge at the drain, so it also catches a capacitance the column
# leaves out. Off switches only: with a channel the intrinsic drain charge is not PSP's cgd.
proc cdiff_against_ac {device vsb} {
    global a
    set s [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set row [table_row [file join $a $device.mos_tt.T27.triode.tsv] [list l_um 0.13 vsb_v $vsb vgs_v 0]]
    set r [run_deck [list "* tables.test drain ac" ".lib cornerMOSlv.lib mos_tt" ".temp 27" "vs s 0 [expr {$s * $vsb}]" \
        "vg g s 0" "vd d s [expr {$s * 0.01}] ac 1" "XM1 d g s 0 $device w=40u l=0.13u ng=8 m=1" \
        ".control" "set num_threads=1" "ac lin 1 1e6 1e6" "let c = -imag(i(vd)) / (2 * pi * 1e6) / 40 * 1e15" "print c" ".endc" ".end"]]
    puts "$device Cdiff/W at l 0.13 um, VSB $vsb V, VGS 0: table [dict get $row cdiff_w_ff_per_um], AC [format %.6g [dict get $r c]] fF/um"
    expr {[off [dict get $row cdiff_w_ff_per_um] [dict get $r c]] <= 0.02}
}

test tables-triode-cdiff-ac {the table's Cdiff/W of an off switch within 2 % of the AC drain current (NMOS at VSB 0 and 0.4 V, PMOS at 0 and 0.8 V)} -body {
    list [cdiff_against_ac sg13_lv_nmos 0] [cdiff_against_ac sg13_lv_nmos 0.4] [cdiff_against_ac sg13_lv_pmos 0] [cdiff_against_ac sg13_lv_pmos 0.8]
} -result {1 1 1 1}

test tables-rppd {rsh and rhead of the table (res_typ, 27 C) give R of rppd at l 10 um within 2 % of a separate op, at w 0.5, 2 and 4 um} -body {
    set out {}
    foreach w {0.5 2 4} {
        set row [table_row [file join $a rppd.res_typ.T27.tsv] [list w_um $w]]
        set r [run_deck [list "* tables.test rppd" ".lib cornerRES.lib res_typ" ".temp 27" "v1 n1 0 0.1" \
            "XR1 n1 0 0 rppd w=${w}u l=10u m=1 b=0" ".control" "set num_threads=1" "op" "let r = 0.1 / abs(i(v1))" "print r" ".endc" ".end"]]
        set predicted [expr {[dict get $row rsh_ohm_per_sq] * 10 / $w + 2 * [dict get $row rhead_ohm]}]
        puts "rppd w $w um, l 10 um: table [format %.2f $predicted] ohm, op [format %.2f [dict get $r r]] ohm"
        lappend out [expr {[off $predicted [dict get $r r]] <= 0.02}]
    }
    set out
} -result {1 1 1}

test tables-rppd-corners {the sheet resistance at w 1 um, 27 C, rises from res_bcs to res_typ to res_wcs} -body {
    set rsh [lmap corner {res_bcs res_typ res_wcs} {
        dict get [table_row [file join $a rppd.$corner.T27.tsv] {w_um 1}] rsh_ohm_per_sq
    }]
    lassign $rsh bcs typ wcs
    list [expr {$bcs < $typ}] [expr {$typ < $wcs}]
} -result {1 1}

test tables-cmim-header {a MIM table names the kit, device, corner, temperature, simulator, method and each column with its unit} -body {
    set lines [split [slurp [file join $a cmim.cap_typ.T27.tsv]] \n]
    set missing {}
    foreach line [list "# kit: ihp-sg13g2" "# device: cap_cmim" "# corner: cap_typ (.lib cornerCAP.lib cap_typ)" "# temperature: 27 C" \
            "# simulator: $version, one thread"] {
        if {$line ni $lines} { lappend missing $line }
    }
    set columns [lsearch -all -inline -glob $lines "# column *"]
    list $missing [llength [lsearch -all -inline -glob $lines "# method: *"]] [llength $columns] \
        [lsearch -all -inline -not -regexp $columns {\[[^]]+\]$}] [lindex [lsearch -all -inline -not -glob $lines #*] 0]
} -result [list {} 1 5 {} "w_um\tl_um\tc_ff\tcarea_ff_per_um2\tcperim_ff_per_um"]

# The kit's cornerCAP.lib scales cap_cmim's area capacitance by 0.9 at cap_bcs and 1.1 at cap_wcs and leaves its
# perimeter capacitance (CJSW of cmim_core) alone. The tables' fits at 27 C give the same.
test tables-cmim-corners {area capacitance at cap_bcs and cap_wcs over cap_typ is 0.9 and 1.1 (within 0.1 %); the perimeter capacitance is the same at all three} -body {
    foreach corner {cap_typ cap_bcs cap_wcs} {
        set row [lindex [table_rows [file join $a cmim.$corner.T27.tsv]] 0]
        set area($corner) [dict get $row carea_ff_per_um2]
        set perim($corner) [dict get $row cperim_ff_per_um]
    }
    set bcs [expr {$area(cap_bcs) / $area(cap_typ)}]
    set wcs [expr {$area(cap_wcs) / $area(cap_typ)}]
    puts "cap_cmim at 27 C: area capacitance $area(cap_typ) fF/um2 at cap_typ; cap_bcs / cap_typ [format %.5f $bcs], cap_wcs / cap_typ [format %.5f $wcs]; perimeter $perim(cap_typ), $perim(cap_bcs), $perim(cap_wcs) fF/um"
    list [expr {abs($bcs - 0.9) <= 0.0009}] [expr {abs($wcs - 1.1) <= 0.0011}] \
        [expr {[off $perim(cap_bcs) $perim(cap_typ)] <= 0.001}] [expr {[off $perim(cap_wcs) $perim(cap_typ)] <= 0.001}]
} -result {1 1 1 1}

# A second simulation of one size in the table: 10 x 10 um at cap_typ, 27 C, by a transient. A 1 V/us ramp drives a
# current C dV/dt through the capacitor, read at the last point (100 ns), long after the 8 fs time constant of the
# subcircuit's 55 mohm series resistor.
test tables-cmim-transient {the table's c_ff of 10 x 10 um (cap_typ, 27 C) within 1 % of the current of a 1 V/us ramp} -body {
    set row [table_row [file join $a cmim.cap_typ.T27.tsv] {w_um 10 l_um 10}]
    set r [run_deck [list "* tables.test cmim transient" ".lib cornerCAP.lib cap_typ" ".temp 27" \
        "v1 n 0 pwl(0 0 1u 1)" "x1 n 0 cap_cmim w=10u l=10u m=1" ".control" "set num_threads=1" "stop after 2000" \
        "tran 1n 100n" "let c = -i(v1)\[length(i(v1)) - 1\] / 1e6 * 1e15" "print c" ".endc" ".end"]]
    puts "cap_cmim 10 x 10 um: table [dict get $row c_ff] fF, transient [format %.6g [dict get $r c]] fF"
    expr {[off [dict get $row c_ff] [dict get $r c]] <= 0.01}
} -result 1

# ---------------------------------------------------------------- (c) the builder's failures

set one_mos [list [lindex [lunt::tables::plan] 1]]
set rppd_decks [lrange [lunt::tables::plan] 30 35]

# The deliberate test bug: a copy of lunt/tables.tcl whose parameter list names one the model does not have,
# sourced into its own interpreter.
test tables-fails-missing-parameter {a PSP parameter the model does not have stops the build, the vector named} -body {
    set text [slurp [file join $root lunt tables.tcl]]
    set from "variable psp_parameters {ids gm gds cgg cgsol cgdol cgd vdss sid sfl}"
    if {[string first $from $text] < 0} { error "lunt/tables.tcl has no line '$from' to patch" }
    file mkdir [file join $tmp patched]
    file copy -force [file join $root lunt run.tcl] [file join $tmp patched run.tcl]
    set copy [spit [file join $tmp patched tables.tcl] "# A deliberate test bug (tests/tables.test): lunt/tables.tcl with a PSP parameter, nosuchparameter, that the model does not have.\n[string map [list $from "variable psp_parameters {ids gm gds cgg cgsol cgdol cgd vdss sid sfl nosuchparameter}"] $text]"]
    set child [interp create]
    try {
        $child eval [list source $copy]
        $child eval [list catch [list lunt::tables::build [file join $tmp missing] 1 $one_mos] message]
        $child eval {set message}
    } finally {
        interp delete $child
    }
} -match glob -result "ngspice failed:\nsg13_lv_nmos.mos_tt.T27: ngspice printed lines not in the known list (*):\n  *no such vector @n.xs_l0_v0.nsg13_lv_nmos\\\[nosuchparameter\\\]*"

test tables-fails-missing-parameter-no-table {after that failure no table and no index were written} -body {
    glob -nocomplain -tails -directory [file join $tmp missing] *.tsv
} -result {}

set wr [file join $tmp wrdata]
proc wrdata_case {name text} {
    global wr
    return [spit [file join $wr $name] $text]
}

test tables-wrdata-good {a good wrdata file parses} -body {
    lunt::tables::read_wrdata [wrdata_case good.txt " v-sweep a b\n 0.0e+00 1.0e-03 2.0e+00\n 1.0e-02 -3.5e-01 4.0e+00\n"] v-sweep {a b} 2
} -result {{0.0e+00 1.0e-03 2.0e+00} {1.0e-02 -3.5e-01 4.0e+00}}

test tables-wrdata-garbled {a field that is not a number fails with its line} -body {
    set f [wrdata_case garbled.txt " v-sweep a b\n 0.0e+00 1.0e-03 2.0e+00\n 1.0e-02 abc 4.0e+00\n"]
    error_of { lunt::tables::read_wrdata $f v-sweep {a b} 2 }
} -match glob -result "*garbled.txt line 3: 'abc' is not a finite number"

test tables-wrdata-short-line {a line with a field missing fails as unparsed} -body {
    set f [wrdata_case short.txt " v-sweep a b\n 0.0e+00 1.0e-03 2.0e+00\n 1.0e-02 4.0e+00\n"]
    error_of { lunt::tables::read_wrdata $f v-sweep {a b} 2 }
} -match glob -result "*short.txt line 3: 2 fields, expected 3: unparsed line"

test tables-wrdata-nan {a NaN fails} -body {
    set f [wrdata_case nan.txt " v-sweep a b\n 0.0e+00 nan 2.0e+00\n 1.0e-02 1.0e-03 4.0e+00\n"]
    error_of { lunt::tables::read_wrdata $f v-sweep {a b} 2 }
} -match glob -result "*nan.txt line 2: 'nan' is not a finite number"

test tables-wrdata-missing-vector {a header without a saved vector fails, the vector named} -body {
    set f [wrdata_case novector.txt " v-sweep a\n 0.0e+00 1.0e-03\n 1.0e-02 4.0e+00\n"]
    error_of { lunt::tables::read_wrdata $f v-sweep {a b} 2 }
} -match glob -result "*novector.txt: header does not name the saved vectors in order; missing: b"

test tables-wrdata-short-sweep {a sweep with a row missing fails} -body {
    set f [wrdata_case fewrows.txt " v-sweep a b\n 0.0e+00 1.0e-03 2.0e+00\n"]
    error_of { lunt::tables::read_wrdata $f v-sweep {a b} 2 }
} -match glob -result "*fewrows.txt: 1 rows, the sweep has 2"

test tables-wrdata-missing-file {no wrdata file fails} -body {
    error_of { lunt::tables::read_wrdata [file join $wr none.txt] v-sweep {a b} 2 }
} -match glob -result "ngspice wrote no *none.txt"

# A copy of a real sweep file of run A with one edit, read back by mos_tables.
proc edited_sweep {name script} {
    global a tmp
    set deck [lindex [lunt::tables::plan] 1]
    set lines [split [string trimright [slurp [file join $a run [dict get $deck name] sweep.txt]] \n] \n]
    apply [list {linesVar} "upvar 1 \$linesVar lines; $script"] lines
    set path [spit [file join $tmp edited $name] [join $lines \n]\n]
    return [error_of { lunt::tables::mos_tables $deck $path ngspice-test }]
}

test tables-fails-zero-parameter {a parameter that is zero over a whole sweep fails: never a table of zeros} -body {
    edited_sweep zero.txt {
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
        set k [lsearch -exact $header {@n.xs_l3_v1.nsg13_lv_nmos[sfl]}]
        for {set i 1} {$i < [llength $lines]} {incr i} {
            lset lines $i [join [lreplace [regexp -all -inline {\S+} [lindex $lines $i]] $k $k 0.0000000e+00] " "]
        }
    }
} -match glob -result "*zero.txt: @n.xs_l3_v1.nsg13_lv_nmos\\\[sfl\\\] is zero over the whole sweep; the model does not compute it"

test tables-fails-off-grid {a sweep point off the VGS grid fails} -body {
    edited_sweep offgrid.txt {
        set fields [regexp -all -inline {\S+} [lindex $lines 5]]
        lset lines 5 [join [lreplace $fields 0 0 4.5000000e-02] " "]
    }
} -match glob -result "*offgrid.txt row 5: VGS 0.045 V is off the grid (4 x 0.01 V)"

test tables-fails-cdiff-not-positive {a drain capacitance cjd + cgdol + cgd of 0 at one point fails; 1e-30 F loads} -body {
    set edit {
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
        set fields [regexp -all -inline {\S+} [lindex $lines 3]]
        foreach {param value} [list cjd CJD cgdol 0.0000000e+00 cgd 0.0000000e+00] {
            set k [lsearch -exact $header "@n.xt_l2_b1.nsg13_lv_nmos\[$param\]"]
            lset fields $k $value
        }
        lset lines 3 [join $fields " "]
    }
    list [edited_sweep cdiff-zero.txt [string map {CJD 0.0000000e+00} $edit]] \
         [string match "no error: *" [edited_sweep cdiff-tiny.txt [string map {CJD 1.0000000e-30} $edit]]]
} -match glob -result {{*cdiff-zero.txt: xt_l2_b1 (l = 0.18 um, VSB = 0.2 V) at VGS = 0.02 V: cjd + cgdol + cgd is 0.0 F; it must be positive} 1}

# The MIM table from a printed AC output. Each current is that of an ideal capacitor of the model's C at 1 MHz,
# i = -j omega C, with C = 1.5 fF/um2 x area + 0.04 fF/um x perimeter; FACTORS scales each size's current.
set cmim_deck [lindex [lunt::tables::plan] end]
proc cmim_output {{factors {1 1 1 1 1}}} {
    set omega [expr {2 * acos(-1) * $lunt::tables::cmim_frequency}]
    set lines {"No. of Data Rows : 1"}
    set i 0
    foreach size $lunt::tables::cmim_sizes factor $factors {
        lassign $size w l
        set c [expr {(1.5 * $w * $l + 0.04 * 2 * ($w + $l)) * 1e-15 * $factor}]
        lappend lines "i(v_xc$i) = 0.000000e+00,[format %.6e [expr {-$omega * $c}]]"
        incr i
    }
    return [join $lines \n]\n
}
proc cmim_result {out} {
    global cmim_deck
    return [error_of { lunt::tables::cmim_table $cmim_deck $out ngspice-test }]
}

# The currents are printed to 7 digits, so the fit is held to 1e-6 of the area and 1e-4 of the perimeter capacitance.
test tables-cmim-fit-hand {printed currents of the model's capacitances give the fit 1.5 fF/um2 and 0.04 fF/um, and c_ff 151.6 fF at 10 x 10 um} -body {
    set text [lunt::tables::cmim_table $cmim_deck [cmim_output] ngspice-test]
    set rows [lsearch -all -inline -not -glob [split [string trim $text] \n] #*]
    lassign [split [lindex $rows 2] \t] w l c carea cperim
    list $w $l $c [expr {[off $carea 1.5] <= 1e-6}] [expr {[off $cperim 0.04] <= 1e-4}]
} -result {10.00 10.00 1.516000e+02 1 1}

test tables-cmim-fails-garbled {a garbled, missing, repeated or one-part current fails, the deck and current named} -body {
    set good [cmim_output]
    join [list \
        [cmim_result [string map {"i(v_xc2) = 0.000000e+00," "i(v_xc2) = 0.000000e+00,x"} $good]] \
        [cmim_result [regsub -line {^i\(v_xc3\) = .*$} $good {}]] \
        [cmim_result "$good[lindex [split $good \n] 1]\n"] \
        [cmim_result [regsub -line {^(i\(v_xc1\) = )0.000000e\+00,} $good {\1}]] \
        [cmim_result [string map {"i(v_xc1) = 0.000000e+00," "i(v_xc1) = nan,"} $good]]] |
} -match glob -result {cmim.cap_wcs.T125: i(v_xc2) = '0.000000e+00,x-*' is not a finite complex number|cmim.cap_wcs.T125: ngspice printed no i(v_xc3)|cmim.cap_wcs.T125: i(v_xc0) printed twice|cmim.cap_wcs.T125: i(v_xc1) = '-*' is not a complex number re,im|cmim.cap_wcs.T125: i(v_xc1) = 'nan,-*' is not a finite complex number}

test tables-cmim-fails-sign {a current with a positive imaginary part (the sense of an inductor, or a swapped source) fails} -body {
    cmim_result [regsub -line {^(i\(v_xc4\) = 0.000000e\+00,)-} [cmim_output] {\1}]
} -match glob -result {cmim.cap_wcs.T125: i(v_xc4) = 0.000000e+00,*: the imaginary part must be negative for a capacitor}

# The fit's limit of 0.5 %: one size's current raised by a factor moves that size's miss almost in proportion. A probe
# at +1 % gives the miss per factor; factors that give 0.51 % and 0.49 % are then just past and just inside the limit.
test tables-cmim-fit-limit {a fit that misses a measured size by just over 0.5 % fails, naming the size; just under loads} -body {
    set probe [cmim_result [cmim_output {1 1.01 1 1 1}]]
    if {![regexp {w 10 um, l 10 um, ([-+0-9.]+) % off} $probe - miss]} { error "the probe did not fail at 10 x 10 um: $probe" }
    set per [expr {abs($miss) / 1.0}]
    set over [cmim_result [cmim_output [list 1 [expr {1 + 0.51 / $per / 100}] 1 1 1]]]
    set under [cmim_result [cmim_output [list 1 [expr {1 + 0.49 / $per / 100}] 1 1 1]]]
    puts "cmim fit: +1 % on 10 x 10 um misses it by $miss %"
    list [string match "cmim.cap_wcs.T125: the fit gives * fF at w 10 um, l 10 um, -0.5? % off the measured * fF (limit 0.5 %)" $over] [string match "no error: # Capacitance of cap_cmim*" $under]
} -result {1 1}

test tables-unknown-log-line {an ngspice line outside the known list is reported; a good run's lines are not} -body {
    set good "\nNote: No compatibility mode selected!\n\n\nCircuit: * lunt tables deck x\n\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nUsing SPARSE 1.3 as Direct Linear Solver\n Reference value :  1.19000e+00\r\nNo. of Data Rows : 133\nNote: Simulation executed from .control section \n"
    append good "i(v_xc0) = -4.973799e-14,-9.528852e-07\ni(v_xr_w0_l1) = -1.2e-04\n"
    list [lunt::tables::unknown_log_lines $good] \
         [lunt::tables::unknown_log_lines "$good\nWarning: singular matrix:  check node d\n"]
} -result {{} {{Warning: singular matrix:  check node d}}}

test tables-fails-no-spiceinit {a kit without its .spiceinit fails before any run, the path named} -body {
    file mkdir [file join $tmp emptyroot]
    lunt [list PDK_ROOT [file join $tmp emptyroot]] tables -j 1 [file join $tmp nospiceinit]
} -result [list 1 "lunt tables: the kit's .spiceinit is missing: [file join $tmp emptyroot ihp-sg13g2 libs.tech ngspice .spiceinit] (PDK_ROOT=[file join $tmp emptyroot])"]

test tables-fails-no-ngspice {no ngspice on PATH fails} -body {
    file mkdir [file join $tmp emptybin]
    lunt [list PATH [file join $tmp emptybin]] tables -j 1 [file join $tmp nongspice]
} -result {1 {lunt tables: ngspice is not on PATH}}

test tables-fails-bad-j {-j 0, -j x, a missing count, an unknown option and two folders are refused} -body {
    lmap args {{-j 0 x} {-j x x} {-j} {-k 2 x} {x y}} { lunt {} tables {*}$args }
} -result {{1 {lunt tables: -j needs a whole number of jobs, 1 or more: '0'}} {1 {lunt tables: -j needs a whole number of jobs, 1 or more: 'x'}} {1 {lunt tables: usage: lunt tables ?-j N? ?OUTDIR?}} {1 {lunt tables: unknown option -k; usage: lunt tables ?-j N? ?OUTDIR?}} {1 {lunt tables: usage: lunt tables ?-j N? ?OUTDIR?}}}

# ---------------------------------------------------------------- (d) jobs bounded by count

# A stand-in for ngspice on PATH: for a deck run (-b) it logs its start and end around the real ngspice and holds
# each run 0.3 s longer, so that runs allowed to overlap do; `ngspice -v` passes through. AFTER, a shell line, runs
# in the run folder after the real ngspice (the deliberate faults of the tests below: an exit status, a NaN).
proc stand_in {dir log {after ""}} {
    set real [auto_execok ngspice]
    spit [file join $dir ngspice] "#!/bin/sh\n# tables.test stand-in for ngspice: logs each deck run's start and end[expr {$after eq "" ? "" : "; then a deliberate test fault: $after"}].\nif \[ \"\$1\" = -b \]; then\n  echo \"start \$\$\" >> '$log'\n  sleep 0.3\n  '$real' \"\$@\"\n  rc=\$?\n  echo \"end \$\$\" >> '$log'\n  $after\n  exit \$rc\nfi\nexec '$real' \"\$@\"\n"
    file attributes [file join $dir ngspice] -permissions 0755
}

# Builds DECKS with -j JOBS through the stand-in; returns {runs counted, most at once counted, run(peak)}.
proc counted_build {jobs decks name} {
    global tmp env
    set dir [file join $tmp standin-$name]
    file mkdir $dir
    set log [file join $dir log]
    stand_in $dir $log
    set saved $env(PATH)
    set env(PATH) $dir:$env(PATH)
    try {
        lunt::tables::build [file join $tmp out-$name] $jobs $decks
    } finally {
        set env(PATH) $saved
    }
    set running 0
    set most 0
    set runs 0
    foreach line [split [string trim [slurp $log]] \n] {
        if {[string match start* $line]} { incr runs; incr running; set most [expr {max($most, $running)}] } else { incr running -1 }
    }
    return [list $runs $most $lunt::tables::run(peak)]
}

test tables-jobs-1 {-j 1 on 6 rppd decks: 6 runs, never 2 at once} -body {
    counted_build 1 $rppd_decks j1
} -result {6 1 1}

test tables-jobs-2 {-j 2 on 6 rppd decks: 6 runs, 2 at once at most, and 2 reached} -body {
    counted_build 2 $rppd_decks j2
} -result {6 2 2}

test tables-jobs-3 {-j 3 on 6 rppd decks: 6 runs, 3 at once at most, and 3 reached} -body {
    counted_build 3 $rppd_decks j3
} -result {6 3 3}

# Builds DECKS with -j 1 through a stand-in that runs AFTER; returns the error.
proc faulty_build {name after decks} {
    global tmp env
    set dir [file join $tmp standin-$name]
    file mkdir $dir
    stand_in $dir [file join $dir log] $after
    set saved $env(PATH)
    set env(PATH) $dir:$env(PATH)
    try {
        return [error_of { lunt::tables::build [file join $tmp out-$name] 1 $decks }]
    } finally {
        set env(PATH) $saved
    }
}

test tables-fails-exit-status {an ngspice run that exits non-zero fails the build, the deck named; no more decks start} -body {
    set message [faulty_build exit {exit 3} $rppd_decks]
    list [string match "ngspice failed:\nrppd.res_typ.T-40 (*deck.sp): ngspice exited with status 3; output in *" $message] $lunt::tables::run(started)
} -result {1 1}

test tables-fails-nan-in-run {a NaN in a real run's wrdata output fails the build, the deck and line named} -body {
    faulty_build nan {sed -i -E '5s/^( *[^ ]+ +)[^ ]+/\1nan/' sweep.txt} $one_mos
} -match glob -result "ngspice failed:\nsg13_lv_nmos.mos_tt.T27: *sweep.txt line 5: 'nan' is not a finite number"

file delete -force $tmp
cleanupTests
