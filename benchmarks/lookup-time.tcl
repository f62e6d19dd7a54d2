# benchmarks/lookup-time.tcl: load times of the tables and the time of one look-up, from build/tables (run `make tables` first)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt lookup.tcl]
set dir [file join $root build tables]

# The least of ROUNDS runs of SCRIPT, in ms, each after clear. Other work on the machine slows some rounds by a
# factor of 2 or more; the least round is the nearest to an idle machine.
proc load_ms {rounds script} {
    set least Inf
    for {set round 0} {$round < $rounds} {incr round} {
        lunt::lookup::clear
        set start [clock microseconds]
        uplevel 1 $script
        set least [expr {min($least, ([clock microseconds] - $start) / 1000.0)}]
    }
    return [format %.0f $least]
}

# The tables of one device at one corner and temperature
set nmos [load_ms 5 {
    foreach kind {sat satb triode} { lunt::lookup::load[expr {$kind eq "sat" ? "" : "_$kind"}] [file join $dir sg13_lv_nmos.mos_tt.T27.$kind.tsv] }
}]
set pmos [load_ms 5 {
    foreach kind {sat triode} { lunt::lookup::load[expr {$kind eq "sat" ? "" : "_$kind"}] [file join $dir sg13_lv_pmos.mos_tt.T27.$kind.tsv] }
}]
puts "load of one device at mos_tt, 27 C: sg13_lv_nmos sat, satb and triode $nmos ms; sg13_lv_pmos sat and triode $pmos ms (least of 5)"

# The sizer's set: both devices at seven corner and temperature pairs, rppd and cmim at their three corners and
# three temperatures
proc sizer_set {table} {
    lassign $table kind device corner temp
    if {$kind in {rppd cmim}} { return 1 }
    return [expr {[list $corner $temp] in {{mos_tt 27} {mos_ss 125} {mos_ss -40} {mos_ff 125} {mos_ff -40} {mos_sf 27} {mos_fs 27}}}]
}
set sizer [load_ms 3 { set keys [lunt::lookup::load_dir $dir sizer_set] }]
set kinds {}
foreach key $keys { dict incr kinds [lindex $key 0] }
puts "load_dir of the sizer's set ($kinds): $sizer ms (least of 3)"
set all [load_ms 1 { set keys [lunt::lookup::load_dir $dir] }]
puts "load_dir of every table ([llength $keys] tables): $all ms"

# The least of 10 means of 200 calls, in us.
proc mean {script} {
    set least Inf
    for {set round 0} {$round < 10} {incr round} {
        set least [expr {min($least, [lindex [uplevel 1 [list time $script 200]] 0])}]
    }
    return [format %.1f $least]
}

# Same arguments each call
foreach {what l vds vsb} {
    "at a table length and VDS" 0.5 0.3 0
    "between two table lengths" 0.6 0.3 0
    "between two table VDS values" 0.5 0.45 0
    "between lengths and VDS values" 0.6 0.45 0
    "between lengths and VDS values, VSB 0.2 V" 0.6 0.45 0.2
} {
    set by_gm [mean { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 $l $vds 15 $vsb }]
    set by_density [mean { lunt::lookup::at_density sg13_lv_nmos mos_tt 27 $l $vds 3 $vsb }]
    puts "one look-up $what (l $l um, VDS $vds V): lookup $by_gm us, at_density $by_density us (least of 10 means of 200)"
}

# A new gm/ID or ID/W and VDS each call, as a sizer's search asks: the bracket of VDS is found anew each time.
set i 0
set by_gm [mean { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.6 [expr {0.4 + 1e-5 * [incr i]}] [expr {15 - 1e-4 * $i}] }]
set by_density [mean { lunt::lookup::at_density sg13_lv_nmos mos_tt 27 0.6 [expr {0.4 + 1e-5 * [incr i]}] [expr {3 + 1e-4 * $i}] }]
puts "one look-up between lengths and VDS values, new arguments each call: lookup $by_gm us, at_density $by_density us (least of 10 means of 200)"
puts "load average: [lrange [exec cat /proc/loadavg] 0 2]"
