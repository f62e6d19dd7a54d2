# benchmarks/lookup-time.tcl: the time of one gm/ID look-up, from build/tables (run `make tables` first)
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lunt lookup.tcl]
lunt::lookup::load_dir [file join $root build tables]

set between [lindex [time { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.6 0.3 15 } 1000] 0]
set grid [lindex [time { lunt::lookup::lookup sg13_lv_nmos mos_tt 27 0.5 0.3 15 } 1000] 0]
puts [format "one look-up: %.1f us between two table lengths, %.1f us at a table length (mean of 1000)" $between $grid]
