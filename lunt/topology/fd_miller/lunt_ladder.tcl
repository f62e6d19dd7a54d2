# lunt_ladder's devices from the ladder of a design, in the form lunt::sizer::json takes
namespace eval lunt::topology::fd_miller {
    # The switches' length [um], the one the tables' switch figures are taken at (lunt::sizer::gate_ron)
    variable switch_length 0.13
}

# The devices of lunt_ladder for design D: ten segments of unit rppd, each a vector of COUNT units from the input
# over the taps n_8 < n_7 < ... < n_0 to the output, a transmission gate from each tap to sum, and a feedback
# cmim from the output to each tap whose side is above 0.
proc lunt::topology::fd_miller::ladder_devices {d} {
    variable switch_length
    set f $lunt::sizer::finger
    set total [dict get $d ladder count]
    set w [dict get $d ladder w]
    set l [dict get $d ladder l]

    # Segments, input first
    set nets {in tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 out}
    set ends [list 0]
    foreach k {8 7 6 5 4 3 2 1 0} { lappend ends [dict get $d ladder n $k] }
    lappend ends $total
    set devices {}
    foreach name {R8 R7 R6 R5 R4 R3 R2 R1 R0 RF} p [lrange $nets 0 end-1] n [lrange $nets 1 end] \
            from [lrange $ends 0 end-1] to [lrange $ends 1 end] {
        set count [expr {$to - $from}]
        if {$count < 1} {
            lunt::sizer::fail "lunt_ladder: segment $name from $p to $n would hold $count units (taps n_8 to n_0 [lrange $ends 1 end-1] of $total)"
        }
        lappend devices $name [list object [list model {string rppd} p [list string $p] n [list string $n] \
            w [list number $w] l [list number $l] b {int 0} m {int 1} count [list int $count] \
            role [list string "$count unit[expr {$count == 1 ? "" : "s"}] from $p to $n"]]]
    }

    # Switches, drawn in fingers of the tables' width
    foreach k {0 1 2 3 4 5 6 7 8} {
        lassign [dict get $d switch $k] wn wp
        foreach model {sg13_lv_nmos sg13_lv_pmos} prefix {MN MP} width [list $wn $wp] gate [list sel$k selb$k] body {vss vdd} {
            set ng [expr {max(1, int(ceil($width / $f - 1e-9)))}]
            lappend devices $prefix$k [list object [list model [list string $model] d [list string tap$k] \
                g [list string $gate] s {string sum} b [list string $body] w [list number $width] \
                l [list number $switch_length] ng [list int $ng] m {int 1} role [list string "switch of code $k, tap$k to sum"]]]
        }
    }

    # Feedback caps, the bottom plate (minus) on the driven output
    foreach k {0 1 2 3 4 5 6 7 8} {
        set side [dict get $d cf $k]
        if {$side <= 0} continue
        lappend devices CF$k [list object [list model {string cap_cmim} plus [list string tap$k] minus {string out} \
            w [list number $side] l [list number $side] m {int 1} role [list string "feedback capacitor of code $k, out to tap$k"]]]
    }
    return $devices
}

# lunt_ladder's ports in the symbol's order
proc lunt::topology::fd_miller::ladder_ports {} {
    return [concat {in out sum} [lmap k {0 1 2 3 4 5 6 7 8} {string cat sel $k}] [lmap k {0 1 2 3 4 5 6 7 8} {string cat selb $k}] {vdd vss}]
}
