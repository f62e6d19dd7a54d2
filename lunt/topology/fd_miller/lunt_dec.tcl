# lunt/topology/fd_miller/lunt_dec.tcl: lunt_dec, the gain decoder of lunt_vga, as a list of devices
namespace eval lunt::topology::fd_miller {
    # The .subckt port order of lunt_dec (lunt_dec.sym)
    variable dec_ports {g0 g1 g2 g3 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
        selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 vdd vss}

    # Widths of the static CMOS gates (um), all at L 0.13 um and one finger
    variable dec_sizes {l 0.13 nmos 0.5 pmos 1.0 nor_pmos 4.0}
}

# One MOS of lunt_dec in the sizes file's form.
proc lunt::topology::fd_miller::dec_mos {model d g s w role} {
    variable dec_sizes
    set b [expr {$model eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    list object [list model [list string $model] d [list string $d] g [list string $g] s [list string $s] \
        b [list string $b] w [list number $w] l [list number [dict get $dec_sizes l]] ng {int 1} m {int 1} \
        role [list string $role]]
}

# A static inverter: the devices NAME N and NAME P from IN to OUT.
proc lunt::topology::fd_miller::dec_inverter {name in out role} {
    variable dec_sizes
    list ${name}N [dec_mos sg13_lv_nmos $out $in vss [dict get $dec_sizes nmos] "$role, NMOS"] \
        ${name}P [dec_mos sg13_lv_pmos $out $in vdd [dict get $dec_sizes pmos] "$role, PMOS"]
}

# The four inputs of code K's NOR4, as {device-suffix net}: g3 first, then the literal of bits 2, 1 and 0 that
# is low when the bit equals bit i of K.
proc lunt::topology::fd_miller::dec_literals {k} {
    set inputs [list 3 g3]
    foreach i {2 1 0} {
        lappend inputs $i [expr {($k >> $i) & 1 ? "g${i}_b" : "g$i"}]
    }
    return $inputs
}

# The devices of lunt_dec: sel8 = g3, sel_k = (not g3) and (g2 g1 g0 = k), selb = not sel.
proc lunt::topology::fd_miller::dec_devices {} {
    variable dec_sizes
    set devices {}

    # input inverters; MIN3 drives selb8 and MSEL8 sel8
    foreach i {0 1 2} {
        lappend devices {*}[dec_inverter MIN$i g$i g${i}_b "input inverter of g$i"]
    }
    lappend devices {*}[dec_inverter MIN3 g3 selb8 "input inverter of g3, drives selb8"]
    lappend devices {*}[dec_inverter MSEL8 selb8 sel8 "drives sel8"]

    # one NOR4 and one output inverter a code
    foreach k {0 1 2 3 4 5 6 7} {
        set above vdd
        set step 0
        foreach {i net} [dec_literals $k] {
            incr step
            # the PMOS stack from vdd down to sel_k, g3's device at vdd
            set below [expr {$step == 4 ? "sel$k" : "nor${k}_$step"}]
            lappend devices MNOR${k}_N$i [dec_mos sg13_lv_nmos sel$k $net vss [dict get $dec_sizes nmos] \
                "NOR4 of code $k, input $net, NMOS"]
            lappend devices MNOR${k}_P$i [dec_mos sg13_lv_pmos $below $net $above [dict get $dec_sizes nor_pmos] \
                "NOR4 of code $k, input $net, series PMOS"]
            set above $below
        }
        lappend devices {*}[dec_inverter MSELB$k sel$k selb$k "drives selb$k"]
    }
    return $devices
}
