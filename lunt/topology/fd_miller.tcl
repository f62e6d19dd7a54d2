# lunt/topology/fd_miller.tcl: the fd_miller template, its design equations and its free choices
#
# The equations are those of the Lunt architecture, section 5, numbered as there. Each device is fixed from its own
# grid, in the order below, by the first grid point that meets its equations at every corner; only the ladder unit
# and the GBW margin are searched jointly (review finding B4). Of the joint candidates, the one that misses the
# limits least is taken, then the one that misses the targets least, then the one with the least supply current.
source [file join [file dirname [file normalize [info script]]] fd_miller lunt_dec.tcl]
namespace eval lunt::topology::fd_miller {
    namespace import ::lunt::sizer::*

    # Design targets, tighter than the specification's limits; a target missed is logged with its binding equation.
    variable targets {
        noise_nv 16.0
        gain_error_db 0.15
        bandwidth_mhz 4.0
        phase_margin_deg 55.0
        cmfb_phase_margin_deg 55.0
        supply_ma 1.2
        headroom_mv 50.0
        output_cm_mv 15.0
        quantisation_db 0.05
        switch_noise_share 0.10
    }

    # Test frequency, noise band and output swing
    variable frequency 100e3
    variable band {1e3 2e6}
    variable swing_vppd 0.8
    variable codes {0 1 2 3 4 5 6 7 8}

    # Joint grids: the ladder unit (rppd width and length, um) and the GBW margin
    variable unit_widths {2.0 3.0 4.0}
    variable unit_lengths {0.5 0.7}
    variable gbw_margins {1.3 1.6 2.0}
    # Ladder unit counts tried, in order
    variable ladder_counts {300 900}

    # Device grids, each in the order tried
    variable mirror_grid {{1.0 1} {0.7 1} {0.5 1} {2.0 1}}
    variable tail_units {6 8 10 12 14 16 18 20 22 24 26 28 30 32}
    variable pair_lengths {0.5 1.0 1.5 2.0 3.0 4.0}
    variable pair_gm_id {20 18 16 14 12}
    variable load_lengths {0.5 0.7 1.0 1.5 2.0 3.0}
    variable load_gm_id {5 6 8}
    variable sink_units {10 12 14 16 18 20 22 24 26 28 30 34 38 42 46 50 56 60}
    variable stage_lengths {0.2 0.3 0.5 0.7 1.0}
    variable stage_gm_id {8 10 12 14}
    variable switch_widths {5 10 20 30 40 60 80 100 150 200 300}
    variable nulling_lengths {2 3 4 5 6 8 10 12 14 16 18 20}
    variable nulling_width 1.0
    variable cap_sides {}
    for {set a 10.0} {$a <= 60.0} {set a [expr {$a + 0.5}]} { lappend cap_sides $a }

    # lunt_cmfb: the averaging resistors' share of the output load at code 8, their width and longest segment (um),
    # the loop's crossover against the pole at cmc, and the grids of its pair and tail
    variable averaging_load 0.15
    variable averaging_width 0.5
    variable averaging_segment 40.0
    variable cmc_pole_share 0.4
    variable sense_lengths {0.3 0.5 1.0}
    variable sense_gm_id {20 17 14 11}
    variable sense_tail_units {4 6 8 10 12 14 16 20 24 28 32}
    # The pair's gm/ID at tt taken before lunt_cmfb is sized, for the loads' common-mode check
    variable sense_gm_id_first 15
    # Poly to substrate, per um2 of an rppd body; an assumed figure, since the tables hold no rppd capacitance
    variable poly_cap 0.09e-15

    # The most fingers the cells' layout scripts draw for each device
    variable drawn_most {M1 80 M3 24 M5 32 M6 48 M8 64 kt 32 sense 32 diode 24}
}

# lunt_ladder's devices
source [file join [file dirname [file normalize [info script]]] fd_miller lunt_ladder.tcl]

# ---- the operating point --------------------------------------------------------------------------------------

# The widths [um] of the design's devices: a device's own w where the design gives one (the hand-sized cells),
# else its fingers of the tables' width.
proc lunt::topology::fd_miller::widths {d} {
    set f $lunt::sizer::finger
    set result [dict create unit [expr {[dict exists $d mirror w] ? [dict get $d mirror w] : [dict get $d mirror fingers] * $f}]]
    foreach name {M1 M3 M6} {
        dict set result $name [expr {[dict exists $d $name w] ? [dict get $d $name w] : [dict get $d $name ng] * $f}]
    }
    return $result
}

# lunt_ota's operating point at corner C: every device's figures and the node voltages. VDD overrides the corner's.
proc lunt::topology::fd_miller::op {d c {vdd ""}} {
    if {$vdd eq ""} { set vdd [dict get $c vdd] }
    set iref [dict get $c iref]
    set vcm [dict get $c vcm]
    set w [widths $d]
    set lm [dict get $d mirror l]
    set wu [dict get $w unit]

    # bias diode
    set vgs10 0.45
    for {set i 0} {$i < 3} {incr i} {
        set m10 [mos n $c $lm $wu $iref $vgs10]
        set vgs10 [dict get $m10 vgs]
    }

    # sinks and second stage
    set k8 [dict get $d k8]
    set i8 [expr {$k8 * $iref}]
    for {set i 0} {$i < 2} {incr i} {
        set m8 [mos n $c $lm [expr {$k8 * $wu}] $i8 $vcm]
        set i8 [expr {$k8 * $iref * (1.0 + [dict get $m8 gds_id] * ($vcm - $vgs10))}]
    }
    set m6 [mos p $c [dict get $d M6 l] [dict get $w M6] $i8 [expr {$vdd - $vcm}]]
    set x [expr {$vdd - [dict get $m6 vgs]}]

    # first stage, with the tail's drain voltage set by the pair's VGS
    set k5 [dict get $d k5]
    set i5 [expr {$k5 * $iref}]
    set vgs1 0.4
    for {set i 0} {$i < 4} {incr i} {
        set tail [expr {$vcm - $vgs1}]
        set m1 [mos n $c [dict get $d M1 l] [dict get $w M1] [expr {$i5 / 2.0}] [expr {$x - $tail}] $tail]
        set vgs1 [dict get $m1 vgs]
        set tail [expr {$vcm - $vgs1}]
        set m5 [mos n $c $lm [expr {$k5 * $wu}] $i5 [expr {max(0.1, $tail)}]]
        set i5 [expr {$k5 * $iref * (1.0 + [dict get $m5 gds_id] * ($tail - $vgs10))}]
    }
    set m1 [mos n $c [dict get $d M1 l] [dict get $w M1] [expr {$i5 / 2.0}] [expr {$x - $tail}] $tail]
    set m3 [mos p $c [dict get $d M3 l] [dict get $w M3] [expr {$i5 / 2.0}] [expr {$vdd - $x}]]
    set cmc [expr {$vdd - [dict get $m3 vgs]}]

    # headroom VDS - Vdsat of each device
    set headroom [dict create \
        M1 [expr {$x - $tail - [dict get $m1 vdsat]}] \
        M3 [expr {$vdd - $x - [dict get $m3 vdsat]}] \
        M5 [expr {$tail - [dict get $m5 vdsat]}] \
        M6 [expr {$vdd - $vcm - [dict get $m6 vdsat]}] \
        M8 [expr {$vcm - [dict get $m8 vdsat]}] \
        M10 [expr {$vgs10 - [dict get $m10 vdsat]}]]
    foreach name {m1 m3 m5 m6 m8 m10} {
        if {[dict get [set $name] clamped]} { dict set headroom [string toupper $name] -1.0 }
    }
    return [dict create vdd $vdd m1 $m1 m3 $m3 m5 $m5 m6 $m6 m8 $m8 m10 $m10 \
        vgs1 $vgs1 vgs10 $vgs10 tail $tail x $x cmc $cmc i1 [expr {$i5 / 2.0}] i5 $i5 i8 $i8 headroom $headroom]
}

# ---- the ladder (equation 2) ----------------------------------------------------------------------------------

# G(k) = 10^(3 k / 20), the gain of code k.
proc lunt::topology::fd_miller::gain {k} { expr {pow(10.0, 3.0 * min($k, 8) / 20.0)} }

# The taps of N units for the ratios GAINS (code => gain aimed at): {n quantisation-dB-by-code worst}.
proc lunt::topology::fd_miller::taps {count gains} {
    set n {}
    set errors {}
    set worst 0.0
    dict for {k g} $gains {
        set t [expr {round($count / (1.0 + $g))}]
        if {$t < 1} { return [list {} {} 99.0] }
        set q [expr {20.0 * log10((double($count) - $t) / $t / $g)}]
        dict set n $k $t
        dict set errors $k $q
        set worst [expr {max($worst, abs($q))}]
    }
    return [list $n $errors $worst]
}

# The first unit count in [FROM, TO] whose taps meet the quantisation target for GAINS; "" if none.
proc lunt::topology::fd_miller::ladder_count {gains from to} {
    variable targets
    for {set count $from} {$count <= $to} {incr count} {
        lassign [taps $count $gains] n errors worst
        if {$worst <= [target quantisation_db]} { return [list $count $n $errors $worst] }
    }
    return ""
}

# ---- the small-signal model ----------------------------------------------------------------------------------

# The OTA's small-signal figures at corner C from its operating point P: gains, poles, zero, GBW, noise.
proc lunt::topology::fd_miller::ota {d c p} {
    variable frequency
    set pi [expr {acos(-1)}]
    set m1 [dict get $p m1]; set m3 [dict get $p m3]; set m6 [dict get $p m6]; set m8 [dict get $p m8]
    set vdd [dict get $p vdd]
    set vcm [dict get $c vcm]
    set w [widths $d]
    set cc [cmim $c [dict get $d cc] [dict get $d cc]]
    set rz [rppd $c [dict get $d R1 w] [dict get $d R1 l]]
    if {[dict exists $d ladder ideal]} {
        set rt [expr {[lindex [dict get $d ladder ideal] 0] + [lindex [dict get $d ladder ideal] 1]}]
    } else {
        set rt [expr {[dict get $d ladder count] * [rppd $c [dict get $d ladder w] [dict get $d ladder l]]}]
    }

    # node capacitances
    set c1 [expr {[dict get $m6 cgg] + [drain_cap n $c [dict get $w M1] [dict get $p x]] \
        + [drain_cap p $c [dict get $w M3] [expr {$vdd - [dict get $p x]}]]}]
    lassign [cmfb_load $d $c $p] gsense csense
    set c2own [expr {[dict get $c cload] + [drain_cap p $c [dict get $w M6] [expr {$vdd - $vcm}]] \
        + [drain_cap n $c [expr {[dict get $d k8] * [dict get $w unit]}] $vcm]}]
    set c2 [expr {$c2own + $csense}]

    # gains
    set r1 [expr {1.0 / ([dict get $m1 gds] + [dict get $m3 gds])}]
    set r2 [expr {1.0 / ([dict get $m6 gds] + [dict get $m8 gds] + $gsense + 1.0 / $rt)}]
    set gm1 [dict get $m1 gm]
    set gm6 [dict get $m6 gm]
    set a1 [expr {$gm1 * $r1}]
    set a2 [expr {$gm6 * $r2}]

    # GBW with the finite stage gains, p2, the nulling zero and the third pole
    set cceff [expr {$cc + ($c1 + $cc) / ($gm6 * $r2) + ($c2 + $cc) / ($gm6 * $r1)}]
    set gbw [expr {$gm1 / (2.0 * $pi * $cceff)}]
    set p2 [expr {$gm6 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2)) / (2.0 * $pi)}]
    set rzeff [expr {$rz - 1.0 / $gm6}]
    set fz [expr {$rzeff > 0 ? 1.0 / (2.0 * $pi * $cc * $rzeff) : -1.0}]
    set p3 [expr {1.0 / (2.0 * $pi * $rz * $c1)}]

    # noise at the test frequency, input-referred, differential
    set s1 [expr {[dict get $m1 sid] + [dict get $m1 sfl] / $frequency}]
    set s3 [expr {[dict get $m3 sid] + [dict get $m3 sfl] / $frequency}]
    set s6 [expr {[dict get $m6 sid] + [dict get $m6 sfl] / $frequency}]
    set s8 [expr {[dict get $m8 sid] + [dict get $m8 sfl] / $frequency}]
    set noise_pair [expr {2.0 * $s1 / ($gm1 * $gm1)}]
    set noise_load [expr {2.0 * $s3 / ($gm1 * $gm1)}]
    set noise_stage [expr {2.0 * ($s6 + $s8) / pow($gm6 * $a1, 2)}]
    set white [expr {2.0 * ([dict get $m1 sid] + [dict get $m3 sid]) / ($gm1 * $gm1) + 2.0 * ([dict get $m6 sid] + [dict get $m8 sid]) / pow($gm6 * $a1, 2)}]

    return [dict create cc $cc rz $rz rt $rt c1 $c1 c2 $c2 r1 $r1 r2 $r2 gm1 $gm1 gm6 $gm6 a1 $a1 a2 $a2 \
        gout [expr {[dict get $m6 gds] + [dict get $m8 gds] + $gsense}] gown [expr {[dict get $m6 gds] + [dict get $m8 gds]}] \
        c2own $c2own gsense $gsense csense $csense \
        a0 [expr {$a1 * $a2}] cceff $cceff gbw $gbw p2 $p2 fz $fz p3 $p3 \
        noise_pair $noise_pair noise_load $noise_load noise_stage $noise_stage \
        noise [expr {$noise_pair + $noise_load + $noise_stage}] white $white \
        cin [expr {[dict get $m1 cgg]}]]
}

# A(jw) of the OTA, one half-circuit, as {re im}.
proc lunt::topology::fd_miller::open_loop {o f} {
    set pi [expr {acos(-1)}]
    set a0 [dict get $o a0]
    set f1 [expr {[dict get $o gbw] / $a0}]
    set num [list 1.0 [expr {[dict get $o fz] > 0 ? $f / [dict get $o fz] : 0.0}]]
    set a [list $a0 0.0]
    set a [cmul $a $num]
    foreach pole [list $f1 [dict get $o p2] [dict get $o p3]] {
        set a [cdiv $a [list 1.0 [expr {$f / $pole}]]]
    }
    return $a
}

# The feedback network of code K at corner C: conductances, switch resistance and capacitances.
proc lunt::topology::fd_miller::network {d c o k} {
    if {[dict exists $d ladder ideal]} {
        lassign [dict get $d ladder ideal] ra rf cf
        if {$cf eq ""} { set cf 0.0 }
        return [dict create ga [expr {1.0 / $ra}] gf [expr {1.0 / $rf}] gon 1e9 cin [dict get $o cin] cf $cf \
            ra $ra rf $rf ron 0.0]
    }
    set ru [rppd $c [dict get $d ladder w] [dict get $d ladder l]]
    set count [dict get $d ladder count]
    set n [dict get $d ladder n $k]
    lassign [dict get $d switch $k] wn wp
    set cin [expr {[dict get $o cin]}]
    foreach j [dict keys [dict get $d switch]] {
        lassign [dict get $d switch $j] sn sp
        set cin [expr {$cin + [gate_cap $c $sn $sp [dict get $c vcm]]}]
    }
    # no feedback capacitor before the switches are sized
    set cf [expr {[dict exists $d cf $k] && [dict get $d cf $k] > 0 ? [cmim $c [dict get $d cf $k] [dict get $d cf $k]] : 0.0}]
    return [dict create ga [expr {1.0 / ($n * $ru)}] gf [expr {1.0 / (($count - $n) * $ru)}] \
        gon [expr {1.0 / [gate_ron $c $wn $wp [dict get $c vcm]]}] cin $cin cf $cf \
        ra [expr {$n * $ru}] rf [expr {($count - $n) * $ru}] ron [gate_ron $c $wn $wp [dict get $c vcm]]]
}

# The OTA's figures O with the output loaded by the network NET: R_f sets the second stage's load, and the feedback
# capacitor in series with the OTA's input capacitance moves p2.
proc lunt::topology::fd_miller::loaded {o net} {
    set cf [dict get $net cf]
    set cin [dict get $net cin]
    set c2 [expr {[dict get $o c2] + ($cf > 0 ? $cf * $cin / ($cf + $cin) : 0.0)}]
    set c1 [dict get $o c1]
    set cc [dict get $o cc]
    set gm6 [dict get $o gm6]
    set r1 [dict get $o r1]

    # the output's load is R_f to the OTA's input, a virtual ground at low frequencies
    set r2 [expr {1.0 / ([dict get $o gout] + 1.0 / [dict get $net rf])}]
    set a2 [expr {$gm6 * $r2}]
    set cceff [expr {$cc + ($c1 + $cc) / ($gm6 * $r2) + ($c2 + $cc) / ($gm6 * $r1)}]
    return [dict replace $o c2 $c2 r2 $r2 a2 $a2 a0 [expr {[dict get $o a1] * $a2}] cceff $cceff \
        gbw [expr {[dict get $o gm1] / (2.0 * acos(-1) * $cceff)}] \
        p2 [expr {$gm6 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2)) / (2.0 * acos(-1))}]]
}

# The frequency [Hz] at which |A| falls through 1.
proc lunt::topology::fd_miller::unity {o} {
    set lo 1e3
    set hi 1e11
    for {set i 0} {$i < 60} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[cabs [open_loop $o $mid]] < 1.0} { set hi $mid } else { set lo $mid }
    }
    return [expr {sqrt($lo * $hi)}]
}

# beta(jw) of a network, as {re im}.
proc lunt::topology::fd_miller::beta {net f} {
    set s [expr {2.0 * acos(-1) * $f}]
    dict with net {}
    set dt [expr {$ga + $gf + $gon}]
    set num [list [expr {$gon * $gf / $dt}] [expr {$s * $cf}]]
    set den [list [expr {$gon - $gon * $gon / $dt}] [expr {$s * ($cin + $cf)}]]
    return [cdiv $num $den]
}

# The loop gain T(jw) = beta A, as {re im}, and its phase in degrees, unwrapped over its factors.
proc lunt::topology::fd_miller::loop {o net f} {
    set b [beta $net $f]
    set a [open_loop $o $f]
    set phase [expr {[carg $b] - atan($f * [dict get $o a0] / [dict get $o gbw]) - atan($f / [dict get $o p2]) - atan($f / [dict get $o p3])}]
    if {[dict get $o fz] > 0} { set phase [expr {$phase + atan($f / [dict get $o fz])}] }
    return [list [cmul $b $a] [expr {$phase * 180.0 / acos(-1)}]]
}

# The crossover [Hz] and phase margin [deg] of the loop of code K; {"" ""} when |T| never falls through 1.
proc lunt::topology::fd_miller::margin {o net} {
    set f 1e3
    if {[loop_size $o $net $f] < 1.0} { return {"" ""} }
    set lo $f
    while {$f < 1e11} {
        set f [expr {$f * 2.0}]
        if {[loop_size $o $net $f] < 1.0} break
        set lo $f
    }
    if {$f >= 1e11} { return {"" ""} }
    set hi $f
    for {set i 0} {$i < 24} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[loop_size $o $net $mid] < 1.0} { set hi $mid } else { set lo $mid }
    }
    set fc [expr {sqrt($lo * $hi)}]
    return [list $fc [expr {180.0 + [lindex [loop $o $net $fc] 1]}]]
}

# |T(jw)|, from the sizes of its factors.
proc lunt::topology::fd_miller::loop_size {o net f} {
    set a [expr {[dict get $o a0] / hypot(1.0, $f * [dict get $o a0] / [dict get $o gbw]) / hypot(1.0, $f / [dict get $o p2]) / hypot(1.0, $f / [dict get $o p3])}]
    if {[dict get $o fz] > 0} { set a [expr {$a * hypot(1.0, $f / [dict get $o fz])}] }
    return [expr {$a * [cabs [beta $net $f]]}]
}

# The closed-loop gain H(jw) = vout / vin of code K, as {re im}; its size tends to R_f / R_a.
proc lunt::topology::fd_miller::closed_loop {o net f} {
    set s [expr {2.0 * acos(-1) * $f}]
    set a [open_loop $o $f]
    dict with net {}
    set dt [expr {$ga + $gf + $gon}]
    set first [cadd [list $gon [expr {$s * ($cf + $cin)}]] [cmul [list 0.0 [expr {$s * $cf}]] $a]]
    set den [cadd [csub [cmul $first [list [expr {$dt / $gon}] 0.0]] [list $gon 0.0]] [cmul [list $gf 0.0] $a]]
    return [cdiv [cmul $a [list $ga 0.0]] $den]
}

# The -3 dB frequency [Hz] of code K's closed loop against its gain at the test frequency; "" when not found.
proc lunt::topology::fd_miller::bandwidth {o net} {
    variable frequency
    set ref [cabs [closed_loop $o $net $frequency]]
    set level [expr {$ref / sqrt(2.0)}]
    set lo $frequency
    set f $frequency
    while {$f < 1e10} {
        set f [expr {$f * 1.2}]
        if {[cabs [closed_loop $o $net $f]] < $level} break
        set lo $f
    }
    if {$f >= 1e10} { return "" }
    set hi $f
    for {set i 0} {$i < 40} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[cabs [closed_loop $o $net $mid]] < $level} { set hi $mid } else { set lo $mid }
    }
    return [expr {sqrt($lo * $hi)}]
}

# ---- lunt_cmfb (equation 8) -----------------------------------------------------------------------------------

# The length [um] of an rppd of W x L with B bends, as the kit's model counts it.
proc lunt::topology::fd_miller::bent_length {w l b} {
    return [expr {($b + 1) * $l + (2.0 / 1.85 * ($w + 0.006) + 0.18) * $b}]
}

# An averaging resistor RS {w l b} at corner C [ohm].
proc lunt::topology::fd_miller::averaging_r {c rs} {
    set w [dict get $rs w]
    return [rppd $c $w [bent_length $w [dict get $rs l] [dict get $rs b]]]
}

# lunt_cmfb's load on each output at corner C, as {conductance capacitance}: the averaging resistor and the
# capacitor across it, both to the sense node, which the differential signal does not move. The hand-sized cells'
# differential-difference sense loads the output with a sensing gate only.
proc lunt::topology::fd_miller::cmfb_load {d c p} {
    set cm [dict get $d cmfb]
    if {[dict get $cm kind] eq "dda"} {
        return [list 0.0 [dict get [sense_point $d $c $p] cgg]]
    }
    set cs [dict get $cm cs]
    return [list [expr {1.0 / [averaging_r $c [dict get $cm rs]]}] [cmim $c $cs $cs]]
}

# The hand-sized cells' sensing device at balance: its figures at corner C.
proc lunt::topology::fd_miller::sense_point {d c p} {
    set cm [dict get $d cmfb]
    set it [expr {[dict get $cm kt] * [dict get $c iref]}]
    set vcm [dict get $c vcm]
    set vgs 0.35
    for {set i 0} {$i < 3} {incr i} {
        set t1 [expr {$vcm - $vgs}]
        set m [mos n $c [dict get $cm l] [dict get $cm w] [expr {$it / 2.0}] [expr {max(0.1, [dict get $p cmc] - $t1)}] $t1]
        set vgs [dict get $m vgs]
    }
    return $m
}

# The averaging resistor of design D: R_s = R_f(8) / averaging_load at tt, in segments of at most averaging_segment.
proc lunt::topology::fd_miller::averaging_resistor {d tt} {
    variable averaging_load
    variable averaging_width
    variable averaging_segment
    set w $averaging_width
    set rf [expr {([dict get $d ladder count] - [dict get $d ladder n 8]) * [rppd $tt [dict get $d ladder w] [dict get $d ladder l]]}]
    set target [expr {$rf / $averaging_load}]
    set heads [rppd $tt $w 0.0]
    set length [expr {($target - $heads) / ([rppd $tt $w 1.0] - $heads)}]
    set b [expr {max(0, int(ceil($length / $averaging_segment)) - 1)}]
    set l [expr {round(100.0 * ($length - [bent_length $w 0.0 $b]) / ($b + 1)) / 100.0}]
    return [dict create w $w l $l b $b]
}

# lunt_cmfb's first sizes, before its own step: the tail of lunt_ota's tail units, the diodes of lunt_ota's loads,
# the pair at sense_gm_id_first and L 0.5 um at tt.
proc lunt::topology::fd_miller::first_cmfb {d tt} {
    variable sense_gm_id_first
    set f $lunt::sizer::finger
    set kt [dict get $d k5]
    set idw [density n $tt 0.5 0.3 $sense_gm_id_first]
    set ng [expr {max(2, 2 * int(round($kt * [dict get $tt iref] / 2.0 / ($idw * 1e-6) / (2.0 * $f))))}]
    return [dict create kind average kt $kt diode [dict create ng [dict get $d M3 ng]] \
        pair [dict create ng $ng l 0.5 gm_id $sense_gm_id_first] rs [averaging_resistor $d $tt] cs 10.0]
}

# lunt_cmfb at corner C: its devices at balance (cmfb_point) and its loop with the network NET (cmfb_loop).
proc lunt::topology::fd_miller::cmfb {d c p o net} {
    return [cmfb_loop [cmfb_point $d $c $p $o] $o $net]
}

# lunt_cmfb's devices at balance at corner C, with lunt_ota's point P: currents, cmc, the static error, headroom,
# the sense's gain, and the conductance and capacitance at cmc and at the sense node.
proc lunt::topology::fd_miller::cmfb_point {d c p o} {
    variable poly_cap
    set cm [dict get $d cmfb]
    set f $lunt::sizer::finger
    set vdd [dict get $p vdd]
    set vcm [dict get $c vcm]
    set iref [dict get $c iref]
    set w [widths $d]
    set lm [dict get $d mirror l]
    set kt [dict get $cm kt]
    set ws [expr {[dict get $cm pair ng] * $f}]
    set ls [dict get $cm pair l]
    set w4 [expr {[dict get $cm diode ng] * $f}]
    set l4 [dict get $d M3 l]

    # tail and pair, the tail's current with its drain voltage, the pair's drain first at lunt_ota's cmc
    set it [expr {$kt * $iref}]
    set vgs 0.4
    set cmc [dict get $p cmc]
    for {set i 0} {$i < 3} {incr i} {
        set t [expr {$vcm - $vgs}]
        set mt [mos n $c $lm [expr {$kt * [dict get $w unit]}] [expr {$kt * $iref}] [expr {max(0.1, $t)}]]
        set it [expr {$kt * $iref * (1.0 + [dict get $mt gds_id] * ($t - [dict get $p vgs10]))}]
        set m2 [mos n $c $ls $ws [expr {$it / 2.0}] [expr {max(0.1, $cmc - $t)}] [expr {max(0.0, $t)}]]
        set vgs [dict get $m2 vgs]
    }
    set t [expr {$vcm - $vgs}]

    # diodes at cmc and nd, then the pair at that cmc
    set m4 [mos p $c $l4 $w4 [expr {$it / 2.0}] 0.6]
    set m4 [mos p $c $l4 $w4 [expr {$it / 2.0}] [dict get $m4 vgs]]
    set cmc [expr {$vdd - [dict get $m4 vgs]}]
    set m2 [mos n $c $ls $ws [expr {$it / 2.0}] [expr {max(0.1, $cmc - $t)}] [expr {max(0.0, $t)}]]

    # static error: the loop moves the output common mode until cmc meets the cmc that lunt_ota needs
    set gcmc [expr {[dict get $m4 gm] + [dict get $m4 gds] + [dict get $m2 gds]}]
    set acm [expr {[dict get $m2 gm] / 2.0 / $gcmc}]
    set error [expr {($cmc - [dict get $p cmc]) / $acm}]

    # cmc carries lunt_ota's two load gates; the sense node M2's gate and the resistors' ends
    set m3 [dict get $p m3]
    set ccmc [expr {2.0 * [dict get $m3 cgg] + [dict get $m4 cgg] + [drain_cap p $c $w4 [dict get $m4 vgs]] \
        + [drain_cap n $c $ws $cmc]}]
    set rs [dict get $cm rs]
    set body [expr {0.5 * [bent_length [dict get $rs w] [dict get $rs l] [dict get $rs b]] * [dict get $rs w] * $poly_cap}]
    set cavg [expr {[dict get $m2 cgg] + 2.0 * $body}]

    # headroom VDS - Vdsat; the reference device M3 sits as M2 at balance
    set headroom [dict create tail [expr {$t - [dict get $mt vdsat]}] pair [expr {$cmc - $t - [dict get $m2 vdsat]}] \
        diode [expr {[dict get $m4 vgs] - [dict get $m4 vdsat]}]]
    foreach {name m} [list tail $mt pair $m2 diode $m4] {
        if {[dict get $m clamped]} { dict set headroom $name -1.0 }
    }
    set cs [dict get $cm cs]
    return [dict create it $it idd $it cmc $cmc tail $t acm $acm error $error tone_error $error slope_ratio 1.0 \
        vocm_tone [expr {$vcm + $error}] \
        gcmc $gcmc ccmc $ccmc pcmc [expr {$gcmc / (2.0 * acos(-1) * $ccmc)}] \
        rs [averaging_r $c $rs] cs [cmim $c $cs $cs] cavg $cavg \
        gm2 [dict get $m2 gm] gm3 [dict get $m3 gm] gds5 [dict get $p m5 gds] headroom $headroom]
}

# lunt_ota O for the common mode: each output loaded by R_a + R_f to vcm and by C_s in series with half the sense
# node's capacitance.
proc lunt::topology::fd_miller::cm_open_loop {o net cavg cs} {
    set pi [expr {acos(-1)}]
    set half [expr {$cavg / 2.0}]
    set c2 [expr {[dict get $o c2own] + $cs * $half / ($cs + $half)}]
    set c1 [dict get $o c1]
    set cc [dict get $o cc]
    set gm6 [dict get $o gm6]
    set r1 [dict get $o r1]
    set r2 [expr {1.0 / ([dict get $o gown] + 1.0 / ([dict get $net ra] + [dict get $net rf]))}]
    set a2 [expr {$gm6 * $r2}]
    set cceff [expr {$cc + ($c1 + $cc) / ($gm6 * $r2) + ($c2 + $cc) / ($gm6 * $r1)}]
    return [dict replace $o c2 $c2 r2 $r2 a2 $a2 a0 [expr {[dict get $o a1] * $a2}] cceff $cceff \
        gbw [expr {[dict get $o gm1] / (2.0 * $pi * $cceff)}] \
        p2 [expr {$gm6 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2)) / (2.0 * $pi)}]]
}

# The loop's two factors at F: Z(jw) = A_cm(jw) / gm1, from a current at x to the output, and
# B(jw) = H(jw) A_cmfb(jw) gm3 - beta_cm gds5 / 2, with H the sense node's doublet and A_cmfb the sense's gain
# with its pole at cmc. The second term of B is lunt_ota's own common-mode loop through R_f, R_a and its tail.
proc lunt::topology::fd_miller::cm_factors {point om internal f} {
    set s [expr {2.0 * acos(-1) * $f}]
    set rs [dict get $point rs]
    set cs [dict get $point cs]
    set h [cdiv [list 1.0 [expr {$s * $rs * $cs}]] [list 1.0 [expr {$s * $rs * ($cs + [dict get $point cavg] / 2.0)}]]]
    set a [cdiv [list [expr {[dict get $point acm] * [dict get $point gm3]}] 0.0] \
        [list 1.0 [expr {$s * [dict get $point ccmc] / [dict get $point gcmc]}]]]
    set sense [cmul $h $a]
    set z [cdiv [open_loop $om $f] [list [dict get $om gm1] 0.0]]
    return [list $z $sense [csub $sense [list $internal 0.0]]]
}

# The common-mode loop of POINT on lunt_ota O with the feedback network NET. The characteristic is 1 + Z B = 0; Z B
# has no pole in the right half-plane, so its crossover and margin are the loop's. Adds them, the gain of lunt_ota's
# own loop at DC (above 1, the return ratio that a probe at cmc reads is negative at low frequencies) and that
# return ratio at 10 kHz, Z H A_cmfb gm3 / (1 - Z beta_cm gds5 / 2).
proc lunt::topology::fd_miller::cmfb_loop {point o net} {
    set pi [expr {acos(-1)}]
    set cs [dict get $point cs]
    set om [cm_open_loop $o $net [dict get $point cavg] $cs]
    set beta [expr {[dict get $net ra] / ([dict get $net ra] + [dict get $net rf])}]
    set internal [expr {$beta * [dict get $point gds5] / 2.0}]
    set size {{f} {
        upvar 1 point point om om internal internal
        lassign [cm_factors $point $om $internal $f] z sense b
        return [expr {[cabs $z] * [cabs $b]}]
    } ::lunt::topology::fd_miller}
    lassign [cm_factors $point $om $internal 1e4] z sense b
    set rr [cdiv [cmul $z $sense] [csub {1.0 0.0} [cmul $z [list $internal 0.0]]]]
    set result [dict merge $point [dict create beta_cm $beta \
        internal_dc [expr {[dict get $om a0] / [dict get $om gm1] * $internal}] \
        ratio [expr {[dict get $point acm] * [dict get $point gm3] / $internal}] \
        return_ratio [lindex $rr 0] ugf "" pm ""]]
    if {[dict get $point acm] * [dict get $point gm3] <= $internal} { return $result }

    # crossover of |Z B|, first bracketed about the integrator's, then the phase of Z from its factors and of B
    set h [expr {2.0 * $cs / (2.0 * $cs + [dict get $point cavg])}]
    set guess [expr {$h * [dict get $point acm] * [dict get $point gm3] / (2.0 * $pi * [dict get $o cc])}]
    set lo [expr {$guess / 8.0}]
    set hi [expr {$guess * 8.0}]
    if {!([apply $size $lo] >= 1.0 && [apply $size $hi] < 1.0)} {
        set f 1e3
        if {[apply $size $f] < 1.0} { return $result }
        set lo $f
        while {$f < 1e11} {
            set f [expr {$f * 4.0}]
            if {[apply $size $f] < 1.0} break
            set lo $f
        }
        if {$f >= 1e11} { return $result }
        set hi $f
    }
    for {set i 0} {$i < 20} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        if {[apply $size $mid] < 1.0} { set hi $mid } else { set lo $mid }
    }
    set fc [expr {sqrt($lo * $hi)}]
    lassign [cm_factors $point $om $internal $fc] z sense b
    set phase [expr {-atan($fc * [dict get $om a0] / [dict get $om gbw]) - atan($fc / [dict get $om p2]) - atan($fc / [dict get $om p3])}]
    if {[dict get $om fz] > 0} { set phase [expr {$phase + atan($fc / [dict get $om fz])}] }
    set phase [expr {$phase + [carg $b]}]
    dict set result ugf $fc
    dict set result pm [expr {180.0 + 180.0 / $pi * $phase}]
    return $result
}

# ---- evaluation of a whole design ------------------------------------------------------------------------------

# Every figure of design D at corner C: the operating point, the OTA, each code's network, margin and gain error,
# the bandwidth at code 8, the noise, lunt_cmfb, the supply current at 1.2 V and the headroom of every device.
proc lunt::topology::fd_miller::evaluate_corner {d c} {
    variable frequency
    variable band
    variable codes
    variable swing_vppd
    set p [op $d $c]
    set o [ota $d $c $p]
    set e [dict create op $p ota $o]

    # feedback networks, loop margins and gain at the test frequency
    foreach k $codes {
        set net [network $d $c $o $k]
        set ok [loaded $o $net]
        lassign [margin $ok $net] fc pm
        set h [cabs [closed_loop $ok $net $frequency]]
        dict set e code $k [dict create net $net fc $fc pm $pm gain_db [expr {20.0 * log10($h)}] \
            error_db [expr {20.0 * log10($h / [gain $k])}] loop [cabs [lindex [loop $ok $net $frequency] 0]]]
    }
    set net8 [dict get $e code 8 net]
    dict set e bandwidth [bandwidth [loaded $o $net8] $net8]

    # noise at the test frequency, input-referred, and its band average for the snr row
    set g [expr {[dict get $net8 rf] / [dict get $net8 ra]}]
    set kt4 [four_kt $c]
    set resistors [expr {2.0 * $kt4 * [dict get $net8 ra] * (1.0 + 1.0 / $g)}]
    set switch [expr {2.0 * $kt4 * [dict get $net8 ron] * pow(1.0 + 1.0 / $g, 2)}]
    set total [expr {$resistors + $switch + [dict get $o noise]}]
    lassign $band f1 f2
    set white [expr {$resistors + $switch + [dict get $o white]}]
    set flicker [expr {$total - $white}]
    set band_power [expr {$white * ($f2 - $f1) + $flicker * $frequency * log($f2 / $f1)}]
    set band_density [expr {sqrt($band_power / ($f2 - $f1))}]
    set out_rms [expr {$swing_vppd / (2.0 * sqrt(2.0))}]
    dict set e noise [dict create resistors $resistors switch $switch pair [dict get $o noise_pair] \
        load [dict get $o noise_load] stage [dict get $o noise_stage] total $total \
        density [expr {sqrt($total)}] band_density $band_density \
        snr_db [expr {20.0 * log10($out_rms / ([gain 8] * sqrt($band_power)))}]]

    # lunt_cmfb, its loop at codes 8 and 0
    dict set e cmfb [cmfb $d $c $p $o $net8]
    dict set e cmfb0 [cmfb_loop [dict get $e cmfb] $o [dict get $e code 0 net]]

    # supply current at 1.2 V, iref included
    set p12 [op $d $c 1.2]
    set cm12 [cmfb_point $d $c $p12 [ota $d $c $p12]]
    dict set e supply [expr {[dict get $c iref] + [dict get $p12 i5] + 2.0 * [dict get $p12 i8] + [dict get $cm12 idd]}]

    # THD bound: the second stage's own distortion at the output swing, divided by 1 + T at the test frequency
    set m6 [dict get $p m6]
    set vov [expr {2.0 / [dict get $m6 gm_id]}]
    set peak [expr {$swing_vppd / 4.0}]
    set hd [expr {$peak / [dict get $o a2] / (4.0 * $vov) / (1.0 + [dict get $e code 8 loop])}]
    dict set e thd_db [expr {20.0 * log10($hd)}]
    dict set e swing_headroom [expr {[dict get $p vdd] - [dict get $c vcm] - $peak - [dict get $m6 vdsat]}]
    return $e
}

# The design's figures at every corner: a dict corner => evaluate_corner.
proc lunt::topology::fd_miller::evaluate {d corners} {
    set result {}
    foreach c $corners {
        count
        dict set result [dict get $c name] [evaluate_corner $d $c]
    }
    return $result
}

# The worst of one figure over the corners (least or greatest), as {corner value}.
proc lunt::topology::fd_miller::worst {ev pick script} {
    set values {}
    dict for {corner e} $ev { dict set values $corner [apply [list {e} $script] $e] }
    return [$pick $values]
}

# The verdicts of an evaluated design: a list of {name figure corner value target limit met-target met-limit unit}.
proc lunt::topology::fd_miller::verdicts {ev limits} {
    variable targets
    variable codes
    set rows {}

    # a figure with its worst corner, against an upper or a lower bound
    set add {{name unit pick script target limit sense} {
        upvar 1 ev ev rows rows
        lassign [lunt::topology::fd_miller::worst $ev $pick $script] corner value
        if {$value eq ""} { set value [expr {$sense eq "max" ? 1e99 : -1e99}] }
        set met_t [expr {$sense eq "max" ? $value <= $target : $value >= $target}]
        set met_l [expr {$limit eq "" ? 1 : ($sense eq "max" ? $value <= $limit : $value >= $limit)}]
        lappend rows [list $name $unit $corner $value $target $limit $met_t $met_l]
    }}
    apply $add input_noise nV/rtHz greatest {expr {1e9 * [dict get $e noise density]}} \
        [target noise_nv] [dict get $limits input_noise] max
    apply $add gain_error dB greatest {
        set m 0.0
        foreach k {0 1 2 3 4 5 6 7 8} { set m [expr {max($m, abs([dict get $e code $k error_db]))}] }
        set m
    } [target gain_error_db] [dict get $limits gain_error] max
    apply $add gain_step dB greatest {
        set m 0.0
        foreach k {1 2 3 4 5 6 7 8} {
            set m [expr {max($m, abs([dict get $e code $k gain_db] - [dict get $e code [expr {$k - 1}] gain_db] - 3.0))}]
        }
        set m
    } [target gain_error_db] [dict get $limits gain_step] max
    apply $add bandwidth MHz least {
        set b [dict get $e bandwidth]
        expr {$b eq "" ? "" : $b / 1e6}
    } [target bandwidth_mhz] [dict get $limits bandwidth] min
    apply $add loop_phase_margin deg least {
        set m 1e99
        foreach k {0 1 2 3 4 5 6 7 8} {
            set pm [dict get $e code $k pm]
            set m [expr {$pm eq "" ? -1e99 : min($m, $pm)}]
        }
        set m
    } [target phase_margin_deg] [dict get $limits loop_phase_margin] min
    apply $add supply_current mA greatest {expr {1e3 * [dict get $e supply]}} \
        [target supply_ma] [dict get $limits supply_current] max
    apply $add headroom mV least {
        set m 1e99
        dict for {name v} [dict get $e op headroom] { set m [expr {min($m, $v)}] }
        dict for {name v} [dict get $e cmfb headroom] { set m [expr {min($m, $v)}] }
        expr {1e3 * $m}
    } [target headroom_mv] "" min
    apply $add output_cm_error mV greatest {expr {1e3 * max(abs([dict get $e cmfb error]), abs([dict get $e cmfb tone_error]))}} [target output_cm_mv] [expr {1e3 * min([dict get $limits output_cm_max] - 0.6, 0.6 - [dict get $limits output_cm_min])}] max
    apply $add sense_slope_ratio - least {dict get $e cmfb slope_ratio} 0.5 "" min
    apply $add cmfb_phase_margin deg least {
        set m 1e99
        foreach key {cmfb cmfb0} {
            set pm [dict get $e $key pm]
            set m [expr {$pm eq "" ? -1e99 : min($m, $pm)}]
        }
        set m
    } [target cmfb_phase_margin_deg] [dict get $limits cmfb_phase_margin] min
    return $rows
}

# ---- the steps -------------------------------------------------------------------------------------------------

# The limits this topology is held to, from the datasheet's rows: name => the bound in the rows' units.
proc lunt::topology::fd_miller::limits_of {sheet} {
    set rows [dict get $sheet rows]
    set bound {{name which} {
        upvar 1 rows rows
        if {![dict exists $rows $name]} { lunt::sizer::fail "the datasheet has no row $name, which fd_miller sizes for" }
        set v [dict get $rows $name $which]
        if {$v eq ""} { lunt::sizer::fail "the datasheet's row $name has no $which" }
        return $v
    }}
    dict create \
        input_noise [apply $bound input_noise maximum] \
        gain_error [apply $bound gain_error maximum] \
        gain_step [apply $bound gain_step maximum] \
        bandwidth [apply $bound bandwidth minimum] \
        loop_phase_margin [apply $bound loop_phase_margin minimum] \
        supply_current [apply $bound supply_current maximum] \
        cmfb_phase_margin [apply $bound cmfb_phase_margin minimum] \
        output_cm_min [apply $bound output_cm minimum] \
        output_cm_max [apply $bound output_cm maximum] \
        thd [apply $bound thd maximum]
}

# A design target, held at least as tight as the datasheet's limit: the run's targets are set by design.
proc lunt::topology::fd_miller::target {name} {
    variable effective
    return [dict get $effective $name]
}

# The run's targets: each of the topology's own, or the datasheet's limit where that is tighter.
proc lunt::topology::fd_miller::set_targets {limits} {
    variable targets
    variable effective
    set effective $targets
    foreach {name row sense scale} {noise_nv input_noise max 1.0 gain_error_db gain_error max 1.0
        bandwidth_mhz bandwidth min 1.0 phase_margin_deg loop_phase_margin min 1.0
        cmfb_phase_margin_deg cmfb_phase_margin min 1.0 supply_ma supply_current max 1.0} {
        set limit [expr {[dict get $limits $row] * $scale}]
        set own [dict get $targets $name]
        dict set effective $name [expr {$sense eq "max" ? min($own, $limit) : max($own, $limit)}]
    }
    dict set effective cmfb_limit_deg [dict get $limits cmfb_phase_margin]
    dict set effective supply_limit_ma [dict get $limits supply_current]
    dict set effective output_cm_limit_mv [expr {1e3 * min([dict get $limits output_cm_max] - 0.6, 0.6 - [dict get $limits output_cm_min])}]
    dict set effective gain_error_limit_db [dict get $limits gain_error]
}

# The corner named NAME.
proc lunt::topology::fd_miller::corner {corners name} {
    foreach c $corners { if {[dict get $c name] eq $name} { return $c } }
    lunt::sizer::fail "no corner $name"
}

# Equation 2, first pass: the ladder of unit W x L with the taps of the nominal gains.
proc lunt::topology::fd_miller::step_ladder {d corners gains} {
    variable ladder_counts
    lassign $ladder_counts from to
    set found [ladder_count $gains $from $to]
    set unmet 0
    if {$found eq ""} {
        set unmet 1
        set found [ladder_best $gains $from $to]
    }
    lassign $found count n errors worst
    dict set d ladder count $count
    dict set d ladder n $n
    dict set d ladder quantisation $errors
    return [list $d $unmet]
}

# The unit count in [FROM, TO] with the least worst quantisation error, when none meets the target.
proc lunt::topology::fd_miller::ladder_best {gains from to} {
    set best ""
    for {set count $from} {$count <= $to} {incr count} {
        lassign [taps $count $gains] n errors worst
        if {$best eq "" || $worst < [lindex $best 3]} { set best [list $count $n $errors $worst] }
    }
    return $best
}

# Equation 1: the code-8 switch, the smallest whose noise stays within its share at every corner.
proc lunt::topology::fd_miller::step_switch {d corners} {
    variable switch_widths
    variable targets
    set share [expr {[dict get $targets switch_noise_share] * pow([target noise_nv] * 1e-9, 2)}]
    set g [gain 8]
    foreach wn $switch_widths {
        count
        set ok 1
        foreach c $corners {
            set s [expr {2.0 * [four_kt $c] * [gate_ron $c $wn [expr {2.0 * $wn}] [dict get $c vcm]] * pow(1.0 + 1.0 / $g, 2)}]
            if {$s > $share} { set ok 0; break }
        }
        if {$ok} {
            foreach k {0 1 2 3 4 5 6 7 8} { dict set d switch $k [list $wn [expr {2.0 * $wn}]] }
            return [list $d 0]
        }
    }
    set wn [lindex $switch_widths end]
    foreach k {0 1 2 3 4 5 6 7 8} { dict set d switch $k [list $wn [expr {2.0 * $wn}]] }
    return [list $d 1]
}

# The OTA's noise budget at each corner: the target less the resistors' and the code-8 switch's shares.
proc lunt::topology::fd_miller::budget {d corners} {
    variable targets
    set result {}
    set g [gain 8]
    foreach c $corners {
        set ru [rppd $c [dict get $d ladder w] [dict get $d ladder l]]
        set ra [expr {[dict get $d ladder n 8] * $ru}]
        set rf [expr {([dict get $d ladder count] - [dict get $d ladder n 8]) * $ru}]
        lassign [dict get $d switch 8] wn wp
        set kt4 [four_kt $c]
        set s [expr {2.0 * $kt4 * $ra * (1.0 + $ra / $rf) + 2.0 * $kt4 * [gate_ron $c $wn $wp [dict get $c vcm]] * pow(1.0 + $ra / $rf, 2)}]
        # A budget used up by the resistors is held at a hundredth of the target, so that a design that cannot
        # meet the target still reaches for the least noise.
        set total [expr {pow([target noise_nv] * 1e-9, 2)}]
        dict set result [dict get $c name] [expr {max($total - $s, 0.01 * $total)}]
    }
    return $result
}

# Equations 4, 8 and 9: the mirror unit, the tail, the pair and the loads. For the first mirror unit that has one,
# the least tail, then the first pair length, pair gm/ID, load length and load gm/ID, whose pair and loads keep
# within nine tenths of the OTA's noise budget, whose tail keeps its headroom, and whose loads leave the common-mode loop its
# margin, at every corner. The second stage is not sized yet, so x is taken 0.55 V under vdd here; equation 10
# checks it on the whole design. A device's current density at each corner does not depend on the tail's units,
# so each device is looked up once a corner and the units only scale its figures.
proc lunt::topology::fd_miller::step_pair {d corners budget gbw_target} {
    variable drawn_most
    variable mirror_grid
    variable tail_units
    variable pair_lengths
    variable pair_gm_id
    variable load_lengths
    variable load_gm_id
    variable frequency
    variable sense_gm_id_first
    set tt [lindex $corners 0]
    set f $lunt::sizer::finger
    set pi [expr {acos(-1)}]
    set margin [expr {[target headroom_mv] * 1e-3}]
    set pm_target [target cmfb_limit_deg]
    set fallback ""
    foreach mirror $mirror_grid {
        lassign $mirror lm fingers
        set wu [expr {$fingers * $f}]

        # the least tail over the combinations of this mirror unit
        set found ""

        # the bias diode at each corner
        set vgs10 {}
        foreach c $corners {
            set v 0.45
            for {set j 0} {$j < 3} {incr j} { set v [dict get [mos n $c $lm $wu [dict get $c iref] $v] vgs] }
            dict set vgs10 [dict get $c name] $v
        }

        foreach l1 $pair_lengths {
            foreach g1 $pair_gm_id {
                if {[catch {density n $tt $l1 0.3 $g1} idw1]} continue

                # the pair and the tail a corner, per um of pair width; the tail's mirror factor
                variable pair_cache
                set key [list $lm $fingers $l1 $g1]
                if {[info exists pair_cache($key)]} {
                    lassign $pair_cache($key) usable pair
                    if {!$usable} continue
                }
                if {![info exists pair_cache($key)]} {
                set pair {}
                set usable 1
                foreach c $corners {
                    set name [dict get $c name]
                    if {[catch {
                        set vcm [dict get $c vcm]
                        set x [expr {[dict get $c vdd] - 0.55}]
                        set factor 1.0
                        set vgs1 0.4
                        for {set j 0} {$j < 3} {incr j} {
                            set idw [expr {$idw1 * $factor * [dict get $c iref] / [dict get $tt iref]}]
                            set tail [expr {$vcm - $vgs1}]
                            set m1 [mos n $c $l1 1.0 [expr {$idw * 1e-6}] [expr {$x - $tail}] $tail]
                            set vgs1 [dict get $m1 vgs]
                            set tail [expr {$vcm - $vgs1}]
                            set m5 [mos n $c $lm $wu [dict get $c iref] [expr {max(0.1, $tail)}]]
                            set factor [expr {1.0 + [dict get $m5 gds_id] * ($tail - [dict get $vgs10 $name])}]
                        }
                        if {$tail - [dict get $m5 vdsat] < $margin || [dict get $m5 clamped]} { set usable 0 }
                        dict set pair $name [dict create m1 $m1 factor $factor idw $idw]
                    }]} { set usable 0 }
                    if {!$usable} break
                }
                set pair_cache($key) [list $usable $pair]
                if {!$usable} continue
                }

                foreach l3 $load_lengths {
                    foreach g3 $load_gm_id {
                        if {[catch {density p $tt $l3 0.55 $g3} idw3]} continue

                        # the loads a corner, per um; the common-mode loop's pole at cmc (three such gates)
                        set lkey [list $lm $fingers $l1 $g1 $l3 $g3]
                        if {![info exists pair_cache($lkey)]} {
                            set load {}
                            set usable 1
                            foreach c $corners {
                                set name [dict get $c name]
                                set idw [expr {$idw3 * [dict get $pair $name idw] / $idw1}]
                                if {[catch {mos p $c $l3 1.0 [expr {$idw * 1e-6}] 0.55} m3]} { set usable 0; break }
                                dict set load $name [dict create m3 $m3 pcmc [expr {[dict get $m3 gm] / (2.0 * $pi * 3.0 * [dict get $m3 cgg])}]]
                            }
                            set pair_cache($lkey) [list $usable $load]
                        }
                        lassign $pair_cache($lkey) usable load
                        if {!$usable} continue

                        # the noise at one tail unit, which falls as 1 / units: the least units that meet the budget
                        count
                        set unit1 [expr {[dict get $tt iref] / 2.0 * [dict get $pair tt factor]}]
                        set need 0.0
                        foreach c $corners {
                            set name [dict get $c name]
                            set m1 [dict get $pair $name m1]
                            set m3 [dict get $load $name m3]
                            set w1 [expr {$unit1 / ($idw1 * 1e-6)}]
                            set w3 [expr {$unit1 / ($idw3 * 1e-6)}]
                            set gm [expr {[dict get $m1 gm] * $w1}]
                            set s1 [expr {([dict get $m1 sid] + [dict get $m1 sfl] / $frequency) * $w1}]
                            set s3 [expr {([dict get $m3 sid] + [dict get $m3 sfl] / $frequency) * $w3}]
                            set room [dict get $budget $name]
                            set need [expr {max($need, $room > 0 ? 2.0 * ($s1 + $s3) / ($gm * $gm) / (0.9 * $room) : 1e9)}]
                        }
                        set tries 0
                        foreach k5 $tail_units {
                            if {$k5 < $need && $k5 != [lindex $tail_units end]} continue
                            if {[incr tries] > 3} break
                            set i1tt [expr {$k5 * $unit1}]
                            set w1 [expr {$i1tt / ($idw1 * 1e-6)}]
                            set w3 [expr {$i1tt / ($idw3 * 1e-6)}]
                            set worst [expr {$need / $k5}]
                            set ok [expr {$worst <= 1.0}]
                            set gm1 {}
                            foreach c $corners {
                                dict set gm1 [dict get $c name] [expr {[dict get $pair [dict get $c name] m1 gm] * $w1}]
                            }

                            # the common-mode loop: crossover g / (2 pi Cc) against the pole at cmc and p2 at 1.5 GBW
                            if {$ok} {
                                set cc [expr {1e99}]
                                foreach c $corners {
                                    set cc [expr {min($cc, [dict get $gm1 [dict get $c name]] / (2.0 * $pi * $gbw_target) / [cmim $c 20.0 20.0] * [cmim $tt 20.0 20.0])}]
                                }
                                # lunt_cmfb's crossover A_cmfb gm3 / (2 pi Cc) = (gm/ID of its pair) I1 / 2 / (2 pi Cc)
                                foreach c $corners {
                                    set name [dict get $c name]
                                    set cmim [expr {$cc * [cmim $c 20.0 20.0] / [cmim $tt 20.0 20.0]}]
                                    set i1 [expr {[dict get $pair $name idw] * 1e-6 * $w1}]
                                    set ugf [expr {$sense_gm_id_first / 2.0 * $i1 / (2.0 * $pi * $cmim)}]
                                    set gbw [expr {[dict get $gm1 $name] / (2.0 * $pi * $cmim)}]
                                    set pm [expr {90.0 - 180.0 / $pi * (atan($ugf / [dict get $load $name pcmc]) + atan($ugf / (1.5 * $gbw)))}]
                                    if {$pm < $pm_target} { set ok 0; set worst [expr {max($worst, 1.0 + ($pm_target - $pm) / $pm_target)}]; break }
                                }
                            }

                            set ng1 [expr {max(8, 4 * int(round($w1 / (4.0 * $f))))}]
                            set ng3 [expr {max(2, 2 * int(round($w3 / (2.0 * $f))))}]
                            if {$ng1 > [dict get $drawn_most M1] || $ng3 > [dict get $drawn_most M3]} break
                            set choice [dict create mirror [dict create l $lm fingers $fingers] k5 $k5 \
                                M1 [dict create ng $ng1 l $l1 gm_id $g1] M3 [dict create ng $ng3 l $l3 gm_id $g3]]
                            if {$ok} {
                                if {$found eq "" || $k5 < [dict get $found k5]} { set found $choice }
                                break
                            }
                            if {$fallback eq "" || $worst < [lindex $fallback 1]} { set fallback [list $choice $worst] }
                        }
                    }
                }
            }
        }
        if {$found ne ""} { return [list [dict merge $d $found] 0] }
    }
    if {$fallback eq ""} { return "" }
    return [list [dict merge $d [lindex $fallback 0]] 1]
}

# Equation 3: the Miller capacitor, the largest square cmim on its grid that keeps gm1 / (2 pi Cc) at or above the
# GBW target at every corner.
proc lunt::topology::fd_miller::step_cc {d corners target} {
    variable cap_sides
    set gm1 {}
    foreach c $corners {
        dict set d k8 10
        dict set d M6 [dict create ng 20 l 0.3]
        set p [op $d $c]
        dict set gm1 [dict get $c name] [dict get $p m1 gm]
    }
    set chosen ""
    foreach a $cap_sides {
        count
        set ok 1
        foreach c $corners {
            if {[dict get $gm1 [dict get $c name]] / (2.0 * acos(-1) * [cmim $c $a $a]) < $target} { set ok 0; break }
        }
        if {!$ok} break
        set chosen $a
    }
    if {$chosen eq ""} {
        dict set d cc [lindex $cap_sides 0]
        return [list $d 1]
    }
    dict set d cc $chosen
    return [list $d 0]
}

# Equations 5 and 10: the second stage and its sinks. The least sink units, then the first length and gm/ID, that
# keep p2 at least 2.2 times the code-0 crossover (about GBW / 2), every device's headroom and the OTA's noise
# within its budget at every corner. Densities do not depend on the sink units, so each length and gm/ID is
# evaluated once a corner and the units only scale the second stage's figures.
proc lunt::topology::fd_miller::step_stage {d corners budget} {
    variable drawn_most
    variable frequency
    variable sink_units
    variable stage_lengths
    variable stage_gm_id
    set tt [lindex $corners 0]
    set f $lunt::sizer::finger
    set pi [expr {acos(-1)}]
    set margin [expr {[target headroom_mv] * 1e-3}]
    dict set d R1 [dict create w 1.0 l 2.0]
    set k0 [lindex $sink_units 0]
    set found ""
    set found_limit ""
    set fallback ""
    foreach l6 $stage_lengths {
        foreach g6 $stage_gm_id {
            if {[catch {density p $tt $l6 0.6 $g6} idw6]} continue
            set i8 [expr {$k0 * [dict get $tt iref]}]
            set per_unit [expr {[dict get $tt iref] / ($idw6 * 1e-6) / $f}]
            set ng0 [expr {$i8 / ($idw6 * 1e-6) / $f}]
            set trial [dict replace $d k8 $k0 M6 [dict create ng $ng0 l $l6 gm_id $g6]]

            # each corner at the first sink count: headroom, and the figures that scale with the units
            variable stage_cache
            set skey [list [dict get $d mirror] [dict get $d k5] [dict get $d M1] [dict get $d M3] [dict get $d cc] $l6 $g6]
            if {[info exists stage_cache($skey)]} {
                lassign $stage_cache($skey) usable worst points
            } else {
            set points {}
            set usable 1
            set worst 0.0
            foreach c $corners {
                if {[catch {
                    set p [op $trial $c]
                    set o [ota $trial $c $p]
                    dict for {name h} [dict get $p headroom] {
                        set worst [expr {max($worst, 1.0 + ($margin - $h) / $margin)}]
                        if {$h < $margin} { set usable 0 }
                    }
                    set nets [list [network $trial $c $o 0]]
                    dict set points [dict get $c name] [list $p $o [cmfb_point $trial $c $p $o] $nets]
                }]} { set usable 0; set worst 1e12 }
                if {$worst >= 1e9} break
            }
            set stage_cache($skey) [list $usable $worst $points]
            }
            if {!$usable} {
                if {$fallback eq "" || $worst < [lindex $fallback 1]} { set fallback [list [dict get $trial M6] $worst $k0] }
                continue
            }

            foreach k8 $sink_units {
                if {$k8 * $per_unit > [dict get $drawn_most M6] || $k8 > [dict get $drawn_most M8]} break
                count
                set scale [expr {double($k8) / $k0}]
                set worst_target 0.0
                set worst_limit 0.0
                set loss_tt ""
                foreach c $corners {
                    lassign [dict get $points [dict get $c name]] p o point nets
                    set m6 [dict get $p m6]
                    set gm6 [expr {[dict get $m6 gm] * $scale}]
                    set cgg6 [expr {[dict get $m6 cgg] * $scale}]
                    set c1 [expr {[dict get $o c1] + $cgg6 - [dict get $m6 cgg]}]
                    set cload [dict get $c cload]
                    set c2 [expr {$cload + ([dict get $o c2] - $cload) * $scale}]
                    set cc [dict get $o cc]
                    set p2 [expr {$gm6 * $cc / ($c1 * $c2 + $cc * ($c1 + $c2)) / (2.0 * $pi)}]
                    set w [expr {2.2 * 0.5 * [dict get $o gbw] / $p2}]
                    set room [dict get $budget [dict get $c name]]
                    set noise [expr {[dict get $o noise_pair] + [dict get $o noise_load] + [dict get $o noise_stage] / $scale}]
                    set w [expr {max($w, $room > 0 ? $noise / $room : 1e9)}]

                    # the gain's spread over the corners at code 8 once the taps are pre-corrected at tt
                    set a2 [expr {$gm6 / (([dict get $m6 gds] + [dict get $p m8 gds]) * $scale + 1.0 / [dict get $o rt])}]
                    set a0 [expr {[dict get $o a1] * $a2}]
                    set t [expr {$a0 / (1.0 + [gain 8])}]
                    set x [expr {$frequency * $a0 / [dict get $o gbw]}]
                    set loss [expr {abs($t) / hypot(1.0 + $t, $x)}]
                    if {$loss_tt eq ""} { set loss_tt $loss }
                    set spread [expr {abs(20.0 * log10($loss / $loss_tt))}]
                    set room_target [expr {[target gain_error_db] - [target quantisation_db]}]
                    set room_limit [expr {[target gain_error_limit_db] - [target quantisation_db]}]

                    # the common-mode loop with this second stage at code 0, its worse code
                    set os [dict replace $o gm6 $gm6 c1 $c1 c2own [expr {$cload + ([dict get $o c2own] - $cload) * $scale}] \
                        gown [expr {[dict get $o gown] * $scale}]]
                    set pm 1e99
                    foreach net $nets {
                        set q [dict get [cmfb_loop $point $os $net] pm]
                        set pm [expr {$q eq "" ? -1e9 : min($pm, $q)}]
                    }
                    set cmt [target cmfb_phase_margin_deg]
                    set cml [target cmfb_limit_deg]
                    set worst_target [expr {max($worst_target, $w, $spread / $room_target, 1.0 + ($cmt - $pm) / $cmt)}]
                    set worst_limit [expr {max($worst_limit, $w, $spread / $room_limit, 1.0 + ($cml - $pm) / $cml)}]
                    if {$worst_limit > 1.0 && $found_limit ne ""} break
                }
                if {$worst_target <= 1.0} {
                    if {$found eq "" || $k8 < [lindex $found 0]} { set found [list $k8 $l6 $g6 $idw6] }
                    break
                }
                if {$worst_limit <= 1.0 && ($found_limit eq "" || $k8 < [lindex $found_limit 0])} {
                    set found_limit [list $k8 $l6 $g6 $idw6]
                }
                if {$fallback eq "" || $worst_limit < [lindex $fallback 1]} { set fallback [list [dict create l $l6 gm_id $g6 idw $idw6] $worst_limit $k8] }
            }
        }
    }
    if {$found eq "" && $found_limit ne ""} {
        lassign $found_limit k8 l6 g6 idw6
        set i8 [expr {$k8 * [dict get $tt iref]}]
        dict set d k8 $k8
        dict set d M6 [dict create ng [expr {max(4, 2 * int(round($i8 / ($idw6 * 1e-6) / (2.0 * $f))))}] l $l6 gm_id $g6]
        return [list $d 1]
    }
    if {$found ne ""} {
        lassign $found k8 l6 g6 idw6
        set unmet 0
    } elseif {$fallback ne ""} {
        lassign $fallback m6 worst k8
        set l6 [dict get $m6 l]
        set g6 [dict get $m6 gm_id]
        set idw6 [expr {[dict exists $m6 idw] ? [dict get $m6 idw] : [density p $tt $l6 0.6 $g6]}]
        set unmet 1
    } else {
        return ""
    }
    set i8 [expr {$k8 * [dict get $tt iref]}]
    set ng6 [expr {max(4, 2 * int(round($i8 / ($idw6 * 1e-6) / (2.0 * $f))))}]
    dict set d k8 $k8
    dict set d M6 [dict create ng $ng6 l $l6 gm_id $g6]
    return [list $d $unmet]
}

# Equation 6: the nulling resistor, the longest rppd on its grid whose zero lies at or beyond p2 and in the left
# half-plane at every corner; else the shortest in the left half-plane.
proc lunt::topology::fd_miller::step_nulling {d corners} {
    variable nulling_lengths
    variable nulling_width
    set pi [expr {acos(-1)}]
    set figures {}
    foreach c $corners {
        set p [op $d $c]
        set o [ota $d $c $p]
        dict set figures [dict get $c name] [list [dict get $o gm6] [dict get $o p2] [dict get $o cc]]
    }
    set beyond ""
    set lhp ""
    foreach l $nulling_lengths {
        count
        set ok_lhp 1
        set ok_beyond 1
        foreach c $corners {
            lassign [dict get $figures [dict get $c name]] gm6 p2 cc
            set rz [rppd $c $nulling_width $l]
            if {$rz <= 1.0 / $gm6} { set ok_lhp 0; set ok_beyond 0; break }
            if {$rz - 1.0 / $gm6 > 1.0 / (2.0 * $pi * $p2 * $cc)} { set ok_beyond 0 }
        }
        if {$ok_beyond} { set beyond $l }
        if {$ok_lhp && $lhp eq ""} { set lhp $l }
    }
    set l [expr {$beyond ne "" ? $beyond : $lhp}]
    if {$l eq ""} { return "" }
    dict set d R1 [dict create w $nulling_width l $l]
    return [list $d [expr {$beyond eq ""}]]
}

# Equations 8, 9 and 10: lunt_cmfb. The averaging resistor is set by its share of the output load
# (averaging_resistor). The pair's length and gm/ID and the tail's units are searched, the diodes scaled from
# lunt_ota's loads and trimmed for the least static error at tt, and the averaging capacitor from the crossover it
# sets (averaging_side), against every device's headroom, the static error, the loop's margin at code 0 and
# the supply current at every corner. The first, with the least tail, that meets the targets is taken; else, of those that meet the limits (margin
# 45 deg, no device out of saturation, the supply and output common-mode limits), the one whose relative shortfalls against the targets sum
# least.
proc lunt::topology::fd_miller::step_cmfb {d corners} {
    variable sense_lengths
    variable sense_gm_id
    variable sense_tail_units
    variable drawn_most
    set tt [lindex $corners 0]
    set f $lunt::sizer::finger
    set margin [expr {[target headroom_mv] * 1e-3}]
    set pmt [target cmfb_phase_margin_deg]
    set pml [target cmfb_limit_deg]
    set supply_target [expr {[target supply_ma] * 1e-3}]
    set supply_limit [expr {[target supply_limit_ma] * 1e-3}]
    set error_target [expr {[target output_cm_mv] * 1e-3}]
    set error_limit [expr {[target output_cm_limit_mv] * 1e-3}]
    set ng3 [dict get $d M3 ng]
    set k5 [dict get $d k5]
    set cm [dict replace [dict get $d cmfb] rs [averaging_resistor $d $tt]]

    # lunt_ota's point, figures, networks and supply current a corner; none depends on lunt_cmfb
    set points {}
    foreach c $corners {
        set p [op $d $c]
        set o [ota $d $c $p]
        set p12 [op $d $c 1.2]
        dict set points [dict get $c name] [list $p $o [network $d $c $o 0] [network $d $c $o 8] \
            [expr {[dict get $c iref] + [dict get $p12 i5] + 2.0 * [dict get $p12 i8]}]]
    }

    set within ""
    set fallback ""
    foreach kt $sense_tail_units {
        # two fingers at least, so that M4 and M5 can share a centroid
        set diode [expr {max(2, int(round($ng3 * double($kt) / $k5)))}]
        if {$kt > [dict get $drawn_most kt] || $diode > [dict get $drawn_most diode]} break
        foreach ls $sense_lengths {
            set tried {}
            foreach gs $sense_gm_id {
                count
                if {[catch {density n $tt $ls 0.3 $gs} idw]} continue
                set ng [expr {max(2, 2 * int(round($kt * [dict get $tt iref] / 2.0 / ($idw * 1e-6) / (2.0 * $f))))}]
                if {$ng > [dict get $drawn_most sense] || $ng in $tried} continue
                lappend tried $ng
                set trial [dict replace $d cmfb [dict replace $cm kt $kt diode [dict create ng $diode] \
                    pair [dict create ng $ng l $ls gm_id $gs]]]

                # the diode's fingers whose cmc meets lunt_ota's at tt best: the static error's trim
                set best ""
                lassign [dict get $points tt] p o
                for {set n [expr {max(2, $diode - 1)}]} {$n <= min($diode + 1, [dict get $drawn_most diode])} {incr n} {
                    dict set trial cmfb diode ng $n
                    if {[catch {expr {abs([dict get [cmfb_point $trial $tt $p $o] error])}} e]} continue
                    if {$best eq "" || $e < [lindex $best 1] - 1e-12} { set best [list $n $e] }
                }
                if {$best eq ""} continue
                dict set trial cmfb diode ng [lindex $best 0]
                # worst relative shortfall of each figure against its target, and against the limits
                set short [dict create headroom 0.0 margin 0.0 supply 0.0 error 0.0]
                set limit 0.0
                if {[catch {
                    # each corner's point; the averaging capacitor from the sense node's capacitance
                    set found {}
                    foreach c $corners {
                        lassign [dict get $points [dict get $c name]] p o
                        dict set found [dict get $c name] [cmfb_point $trial $c $p $o]
                    }
                    set cs [averaging_side $corners $found [dict map {name v} $points { dict get [lindex $v 1] cc }]]
                    dict set trial cmfb cs $cs
                    foreach c $corners {
                        lassign [dict get $points [dict get $c name]] p o net0 net8 supply
                        set point [dict replace [dict get $found [dict get $c name]] cs [cmim $c $cs $cs]]
                        set error [expr {abs([dict get $point error])}]
                        dict set short error [expr {max([dict get $short error], $error / $error_target - 1.0)}]
                        set limit [expr {max($limit, $error / $error_limit)}]
                        dict for {name h} [dict get $point headroom] {
                            dict set short headroom [expr {max([dict get $short headroom], ($margin - $h) / $margin)}]
                            if {$h < 0.0} { set limit [expr {max($limit, 1.0 - $h / $margin)}] }
                        }

                        # lunt_cmfb's current hardly moves with vdd: its tail sits at vcm - VGS
                        set total [expr {$supply + [dict get $point idd]}]
                        dict set short supply [expr {max([dict get $short supply], $total / $supply_target - 1.0)}]
                        set limit [expr {max($limit, $total / $supply_limit)}]
                        if {$limit > 1.0 && $within ne ""} break
                        # code 0, the worse code; the whole design's evaluation takes both
                        foreach net [list $net0] {
                            set pm [dict get [cmfb_loop $point $o $net] pm]
                            if {$pm eq ""} { set pm -1e9 }
                            dict set short margin [expr {max([dict get $short margin], ($pmt - $pm) / $pmt)}]
                            set limit [expr {max($limit, 1.0 + ($pml - $pm) / $pml)}]
                        }
                        if {$limit > 1.0 && $within ne ""} break

                        # no better than the best within the limits so far
                        set sum [tcl::mathop::+ {*}[lmap v [dict values $short] { expr {max(0.0, $v)} }]]
                        if {$within ne "" && $sum >= [lindex $within 1]} { set limit 1e12; break }
                    }
                }]} { set short {headroom 1e12}; set limit 1e12 }
                set target [tcl::mathop::+ {*}[lmap v [dict values $short] { expr {max(0.0, $v)} }]]
                if {$target <= 0.0} { return [list $trial 0] }
                if {$limit <= 1.0 && ($within eq "" || $target < [lindex $within 1] - 1e-9)} { set within [list $trial $target] }
                if {$fallback eq "" || $limit < [lindex $fallback 1] - 1e-9} { set fallback [list $trial $limit] }
            }
        }
    }
    if {$within ne ""} { return [list [lindex $within 0] 1] }
    if {$fallback eq ""} { return "" }
    return [list [lindex $fallback 0] 1]
}

# The averaging capacitor's side. C_s and the sense node's C_avg divide the output common mode above the doublet,
# H = 2 C_s / (2 C_s + C_avg), and so set the loop's crossover, about H A_cmfb gm3 / (2 pi Cc). The side is the
# largest on the grid whose divider keeps that crossover within cmc_pole_share of the pole at cmc at every corner,
# FOUND (corner => cmfb_point) and CC (corner => Cc); the doublet then lies a decade or more under the crossover.
proc lunt::topology::fd_miller::averaging_side {corners found cc} {
    variable cmc_pole_share
    set sides {}
    for {set a 5.0} {$a <= 30.0} {set a [expr {$a + 0.5}]} { lappend sides $a }
    set most 1e99
    foreach c $corners {
        set point [dict get $found [dict get $c name]]
        set f0 [expr {[dict get $point acm] * [dict get $point gm3] / (2.0 * acos(-1) * [dict get $cc [dict get $c name]])}]
        set h [expr {$cmc_pole_share * [dict get $point pcmc] / $f0}]
        if {$h >= 1.0} continue
        set most [expr {min($most, $h * [dict get $point cavg] / (2.0 * (1.0 - $h)))}]
    }
    set chosen [lindex $sides 0]
    foreach a $sides {
        set ok 1
        foreach c $corners {
            if {[cmim $c $a $a] > $most} { set ok 0; break }
        }
        if {$ok} { set chosen $a }
    }
    return $chosen
}

# A feedback capacitor [um, a square cmim side] that cancels code K's input pole at tt: Cf = C_in R_a / R_f.
proc lunt::topology::fd_miller::cf_side {d tt o k} {
    dict set d cf $k 0
    set net [network $d $tt $o $k]
    set cf [expr {[dict get $net cin] * [dict get $net ra] / [dict get $net rf]}]
    set a 2.0
    while {[cmim $tt $a $a] < $cf && $a < 60.0} { set a [expr {$a + 0.5}] }
    return $a
}

# Equation 7: for each code, the smallest switch on its grid (code 8's is fixed by the noise) that keeps the loop's
# phase margin at or above the target at every corner, first without a feedback capacitor, then with one.
proc lunt::topology::fd_miller::step_switches {d corners} {
    variable switch_widths
    variable targets
    variable codes
    set target [target phase_margin_deg]
    set tt [lindex $corners 0]
    foreach k $codes { dict set d cf $k 0 }
    set ev {}
    foreach c $corners {
        set p [op $d $c]
        dict set ev [dict get $c name] [ota $d $c $p]
    }
    set margins {{d k target} {
        upvar 1 corners corners ev ev
        set least 1e99
        foreach c $corners {
            set o [dict get $ev [dict get $c name]]
            set net [lunt::topology::fd_miller::network $d $c $o $k]
            lassign [lunt::topology::fd_miller::margin [lunt::topology::fd_miller::loaded $o $net] $net] fc pm
            if {$pm eq ""} { return -1e99 }
            set least [expr {min($least, $pm)}]
            if {$least < $target} break
        }
        return $least
    }}

    # the corners that bind the loop margin most often first, so that a failing width is seen early
    set order {}
    foreach name {ff_cold ff_hot ss_hot} {
        foreach c $corners { if {[dict get $c name] eq $name} { lappend order $c } }
    }
    foreach c $corners { if {$c ni $order} { lappend order $c } }
    set corners $order
    set unmet 0
    for {set pass 0} {$pass < 1} {incr pass} {
        set unmet 0
        foreach k [lreverse $codes] {
            set widths [expr {$k == 8 ? [list [lindex [dict get $d switch 8] 0]] : $switch_widths}]
            set done 0
            foreach withcap {0 1} {
                dict set d cf $k [expr {$withcap ? [cf_side $d $tt [dict get $ev tt] $k] : 0}]
                # the least width that meets the margin, by bisection over the sorted grid
                set lo -1
                set hi [llength $widths]
                while {$hi - $lo > 1} {
                    set mid [expr {($lo + $hi) / 2}]
                    set wn [lindex $widths $mid]
                    count
                    set trial [dict replace $d switch [dict replace [dict get $d switch] $k [list $wn [expr {2.0 * $wn}]]]]
                    if {[apply $margins $trial $k $target] >= $target} { set hi $mid } else { set lo $mid }
                }
                if {$hi < [llength $widths]} {
                    set wn [lindex $widths $hi]
                    set d [dict replace $d switch [dict replace [dict get $d switch] $k [list $wn [expr {2.0 * $wn}]]]]
                    set done 1
                }
                if {$done} break
            }
            if {!$done} {
                set unmet 1
                dict set d cf $k [cf_side $d $tt [dict get $ev tt] $k]
                dict set d switch $k [list [lindex $widths end] [expr {2.0 * [lindex $widths end]}]]
            }
        }
    }
    return [list $d $unmet]
}

# Equations 2 and 12: the ladder's taps pre-corrected by the loop-gain loss of each code at tt.
proc lunt::topology::fd_miller::step_precorrect {d corners} {
    variable codes
    variable frequency
    variable ladder_counts
    set tt [lindex $corners 0]
    set p [op $d $tt]
    set o [ota $d $tt $p]
    set gains {}
    set losses {}
    foreach k $codes {
        set net [network $d $tt $o $k]
        set loss [expr {[cabs [closed_loop [loaded $o $net] $net $frequency]] / ([dict get $net rf] / [dict get $net ra])}]
        dict set losses $k $loss
        dict set gains $k [expr {[gain $k] / $loss}]
    }
    lassign [step_ladder $d $corners $gains] d unmet
    dict set d ladder loss $losses
    return [list $d $unmet]
}

# ---- one joint candidate, and the search ----------------------------------------------------------------------

# The design of one joint candidate (ladder unit W x L, GBW margin), its devices fixed in order. Returns
# {design step} where step names the equation that found no grid point, or "" when every step found one.
proc lunt::topology::fd_miller::candidate {corners limits unit margin} {
    variable targets
    lassign $unit uw ul
    set d [dict create ladder [dict create w $uw l $ul] margin $margin]
    set gains {}
    foreach k {0 1 2 3 4 5 6 7 8} { dict set gains $k [gain $k] }
    set steps [list \
        {ladder "equation 2, the ladder's taps"} \
        {switch "equation 1, the code-8 switch's noise share"} \
        {pair "equations 4 and 9, the pair and loads against the OTA's noise budget"} \
        {cc "equation 3, Cc against the GBW target"} \
        {stage "equations 5 and 10, the second stage"} \
        {nulling "equation 6, the nulling resistor"} \
        {cmfb "equations 8 and 10, lunt_cmfb"} \
        {switches "equation 7, the switches and feedback capacitors"} \
        {precorrect "equations 2 and 12, the pre-corrected taps"}]
    set gbw_target [expr {[target bandwidth_mhz] * 1e6 * (1.0 + [gain 8]) * $margin}]
    foreach step $steps {
        lassign $step name what
        switch -- $name {
            ladder { set next [step_ladder $d $corners $gains] }
            switch { set next [step_switch $d $corners] }
            pair {
                set budget [budget $d $corners]
                set next [step_pair $d $corners $budget $gbw_target]
                if {$next ne ""} { lset next 0 [dict replace [lindex $next 0] cmfb [first_cmfb [lindex $next 0] [lindex $corners 0]]] }
            }
            cc { set next [step_cc $d $corners $gbw_target] }
            stage { set next [step_stage $d $corners $budget] }
            nulling { set next [step_nulling $d $corners] }
            cmfb { set next [step_cmfb $d $corners] }
            switches { set next [step_switches $d $corners] }
            precorrect { set next [step_precorrect $d $corners] }
        }
        if {$next eq ""} { return [list $d $what] }
        lassign $next d unmet
        if {$unmet} { dict lappend d unmet $what }
    }
    return [list $d ""]
}

# How far a design misses: the sum over its verdicts of each shortfall against its target (or its limit),
# relative to the bound.
proc lunt::topology::fd_miller::shortfall {rows which} {
    set sum 0.0
    foreach row $rows {
        lassign $row name unit corner value target limit met_t met_l
        set bound [expr {$which eq "target" ? $target : $limit}]
        if {$bound eq "" || ($which eq "target" ? $met_t : $met_l)} continue
        set scale [expr {abs($bound) > 1e-9 ? abs($bound) : 1.0}]
        set sum [expr {$sum + abs($value - $bound) / $scale}]
    }
    return $sum
}

# Sizes lunt_vga's cells for SHEET at CORNERS. Returns a dict: feasible, json, reason and the unmet rows.
proc lunt::topology::fd_miller::design {sheet corners} {
    variable unit_widths
    variable unit_lengths
    variable gbw_margins
    variable pair_cache
    variable stage_cache
    array unset pair_cache
    array unset stage_cache
    set limits [limits_of $sheet]
    set_targets $limits
    if {[dict get [lindex $corners 0] name] ne "tt"} { lunt::sizer::fail "the first corner must be tt, the corner the design starts from" }
    set tried {}
    set best ""
    foreach uw $unit_widths {
        foreach ul $unit_lengths {
            foreach margin $gbw_margins {
                lassign [candidate $corners $limits [list $uw $ul] $margin] d stuck
                set row [dict create unit [list $uw $ul] margin $margin stuck $stuck]
                if {$stuck eq ""} {
                    set ev [evaluate $d $corners]
                    set rows [verdicts $ev $limits]
                    set supply [lindex [lsearch -inline -index 0 $rows supply_current] 3]
                    set score [list [shortfall $rows limit] [shortfall $rows target] $supply]
                    dict set row rows $rows
                    dict set row score $score
                    dict set row design $d
                    dict set row ev $ev
                    if {$best eq "" || [better $score [dict get $best score]]} { set best $row }
                }
                lappend tried $row
            }
        }
    }
    return [report $sheet $corners $limits $tried $best]
}

# Whether score A beats score B: less shortfall against the limits, then against the targets, then less current.
proc lunt::topology::fd_miller::better {a b} {
    foreach x $a y $b {
        if {abs($x - $y) > 1e-12} { return [expr {$x < $y}] }
    }
    return 0
}

# ---- the log and the sizes file -------------------------------------------------------------------------------

# A row of a corner table: one figure at each corner, scaled, with the binding corner named.
proc lunt::topology::fd_miller::figure_row {ev corners name unit scale script {pick ""}} {
    set values {}
    foreach c $corners {
        set v [apply [list {e} $script] [dict get $ev [dict get $c name]]]
        dict set values [dict get $c name] $v
    }
    set cells [lmap {corner v} $values { expr {$v eq "" ? "-" : [num [expr {$v * $scale}]]} }]
    set binding ""
    if {$pick ne ""} {
        set numeric [dict filter $values script {k v} { expr {$v ne ""} }]
        if {[dict size $numeric]} { set binding [lindex [$pick $numeric] 0] }
    }
    return "| $name ($unit) | [join $cells { | }] | $binding |"
}

# Writes the sizing log of the chosen design and returns a dict: feasible, json, reason and the unmet rows.
proc lunt::topology::fd_miller::report {sheet corners limits tried best} {
    variable targets
    variable frequency
    set names [lmap c $corners { dict get $c name }]
    say "# Sizing log of [dict get $sheet name] (topology fd_miller)" ""
    say "This log was written by lunt size. Each equation is that of the Lunt architecture, section 5, with its\
number. Figures are predicted at every corner of the datasheet; the binding corner is the worst one." ""
    say "## Corners" "" "| corner | MOS | resistor | capacitor | temperature (C) | vdd (V) | iref (uA) |" "|---|---|---|---|---|---|---|"
    foreach c $corners {
        say "| [dict get $c name] | [dict get $c mos] | [dict get $c res] | [dict get $c cap] | [num [dict get $c temp] 3] | [num [dict get $c vdd] 3] | [num [expr {[dict get $c iref] * 1e6}] 3] |"
    }
    say "" "## Targets" "" "| figure | target | limit |" "|---|---|---|"
    foreach {name unit row} {noise_nv nV/rtHz input_noise gain_error_db dB gain_error bandwidth_mhz MHz bandwidth
        phase_margin_deg deg loop_phase_margin supply_ma mA supply_current headroom_mv mV -} {
        say "| $name ($unit) | [num [target $name]] | [expr {$row eq "-" ? "-" : [num [dict get $limits $row]]}] |"
    }
    say "" "## Joint search (ladder unit and GBW margin)" "" \
        "| unit w x l (um) | GBW margin | R_a(8) at tt (ohm) | supply (mA) | worst noise (nV/rtHz) | worst gain error (dB) | least loop PM (deg) | steps unmet |" \
        "|---|---|---|---|---|---|---|---|"
    set tt [lindex $corners 0]
    foreach row $tried {
        set unit [dict get $row unit]
        if {[dict get $row stuck] ne ""} {
            say "| [join $unit { x }] | [dict get $row margin] | - | - | - | - | - | stopped at [dict get $row stuck] |"
            continue
        }
        set d [dict get $row design]
        set v {}
        foreach r [dict get $row rows] { dict set v [lindex $r 0] [lindex $r 3] }
        set ra [expr {[dict get $d ladder n 8] * [rppd $tt [dict get $d ladder w] [dict get $d ladder l]]}]
        set unmet [expr {[dict exists $d unmet] ? [join [dict get $d unmet] {; }] : "-"}]
        say "| [join $unit { x }] | [dict get $row margin] | [num $ra] | [num [dict get $v supply_current]] | [num [dict get $v input_noise]] | [num [dict get $v gain_error]] | [num [dict get $v loop_phase_margin]] | $unmet |"
    }
    say "" "Candidates evaluated: $lunt::sizer::candidates." ""

    if {$best eq ""} {
        return [dict create feasible 0 json "{}" reason "no joint candidate came through its steps" unmet {}]
    }
    set d [dict get $best design]
    set ev [dict get $best ev]
    say "The chosen candidate: ladder unit [join [dict get $best unit] { x }] um, GBW margin [dict get $best margin]." ""
    log_equations $d $ev $corners
    set rows [dict get $best rows]
    say "## Verdicts" "" "| figure | worst corner | predicted | target | limit | target met | limit met |" "|---|---|---|---|---|---|---|"
    set failing {}
    foreach r $rows {
        lassign $r name unit corner value target limit met_t met_l
        say "| $name ($unit) | $corner | [num $value] | [num $target] | [expr {$limit eq "" ? "-" : [num $limit]}] | [expr {$met_t ? "yes" : "no"}] | [expr {$met_l ? "yes" : "no"}] |"
        if {!$met_l} { lappend failing "$name [num $value] $unit at $corner against [num $limit]" }
    }
    say ""
    set json [sizes_json $sheet $d $ev $rows]
    if {[llength $failing]} {
        say "Infeasible: [join $failing {; }]."
        set unmet [lmap item $failing { spec_row [lindex [split $item] 0] }]
        return [dict create feasible 0 json $json reason "[join $failing {; }] ([equation_of [lindex [split [lindex $failing 0]] 0]])" unmet $unmet]
    }
    return [dict create feasible 1 json $json reason "" unmet {}]
}

# The specification row of a verdict's figure.
proc lunt::topology::fd_miller::spec_row {name} {
    if {$name eq "output_cm_error"} { return output_cm }
    return $name
}

# The equation that bears a verdict's figure.
proc lunt::topology::fd_miller::equation_of {name} {
    dict get {input_noise "equation 1, the noise budget" gain_error "equation 12, the gain error"
        gain_step "equation 12, the gain error" bandwidth "equation 3, the GBW" loop_phase_margin "equation 7, the loop phase margin"
        supply_current "equation 9, the currents" headroom "equation 10, the headroom" output_cm_error "equation 8, lunt_cmfb"
        cmfb_phase_margin "equation 8, lunt_cmfb" sense_slope_ratio "equation 8, lunt_cmfb" thd_bound "equation 11, the THD bound"} $name
}

# The equations of the chosen design, each with its numbers and its figure at every corner.
proc lunt::topology::fd_miller::log_equations {d ev corners} {
    variable frequency
    set names [lmap c $corners { dict get $c name }]
    set tt [lindex $corners 0]
    set header [corner_header $names]
    set w [widths $d]
    set f $lunt::sizer::finger

    say "## Equation 2: the ladder" "" \
        "R_T = N R_u; n_k = round(N / (1 + G'(k))); G'(k) = G(k) / loss(k), the loss being |H(100 kHz)| / (R_f / R_a) of code k at tt." \
        "Each side is one string of N = [dict get $d ladder count] identical rppd units of [dict get $d ladder w] x [dict get $d ladder l] um; the units' bodies of both sides cover [num [expr {2.0 * [dict get $d ladder count] * [dict get $d ladder w] * [dict get $d ladder l]}]] um2." ""
    say "| code | G(k) | loss at tt | n_k | quantisation (dB) |" "|---|---|---|---|---|"
    foreach k {0 1 2 3 4 5 6 7 8} {
        set loss [expr {[dict exists $d ladder loss] ? [num [dict get $d ladder loss $k] 5] : "-"}]
        say "| $k | [num [gain $k]] | $loss | [dict get $d ladder n $k] | [num [dict get $d ladder quantisation $k] 3] |"
    }

    # the count against area
    variable ladder_counts
    lassign $ladder_counts from to
    set aimed {}
    foreach k {0 1 2 3 4 5 6 7 8} {
        dict set aimed $k [expr {[dict exists $d ladder loss] ? [gain $k] / [dict get $d ladder loss $k] : [gain $k]}]
    }
    set unit_area [expr {2.0 * [dict get $d ladder w] * [dict get $d ladder l]}]
    say "" "N is the least count from $from to $to whose worst quantisation error is within its target of [format %g [target quantisation_db]] dB, and so the least area. The best count up to each bound, for the same G'(k):" "" \
        "| N up to | best N | worst quantisation (dB) | units of both sides (um2) |" "|---|---|---|---|"
    foreach bound {250 300 400 500 600 700 800 900} {
        lassign [ladder_best $aimed 10 $bound] count - - worst
        say "| $bound | $count | [num $worst 3] | [num [expr {$count * $unit_area}]] |"
    }
    say "" {*}$header
    set n8 [dict get $d ladder n 8]
    say [figure_row $ev $corners "R_u" ohm 1.0 "expr {\[dict get \$e code 8 net ra\] / $n8}"]
    say [figure_row $ev $corners "R_a(8)" ohm 1.0 {dict get $e code 8 net ra}]
    say [figure_row $ev $corners "R_f(8)" ohm 1.0 {dict get $e code 8 net rf}] ""

    say "## Equation 1: the noise budget at 100 kHz, maximum gain" "" \
        "vn^2 = 2 x 4kT R_a(8) (1 + 1/G) + 2 x 4kT R_on(8) (1 + 1/G)^2 + vn_ota^2; vn_ota^2 = 2 (S_I1 + S_I3) / gm1^2 + 2 (S_I6 + S_I8) / (gm6 A1)^2, S_I = sid + sfl / f." \
        "The code-8 switch is a transmission gate of [lindex [dict get $d switch 8] 0] um NMOS and [lindex [dict get $d switch 8] 1] um PMOS at L 0.13 um." ""
    say {*}$header
    say [figure_row $ev $corners "resistors" nV^2/Hz 1e18 {dict get $e noise resistors} greatest]
    say [figure_row $ev $corners "code-8 switch" nV^2/Hz 1e18 {dict get $e noise switch} greatest]
    say [figure_row $ev $corners "pair M1, M2" nV^2/Hz 1e18 {dict get $e noise pair} greatest]
    say [figure_row $ev $corners "loads M3, M4" nV^2/Hz 1e18 {dict get $e noise load} greatest]
    say [figure_row $ev $corners "second stage" nV^2/Hz 1e18 {dict get $e noise stage} greatest]
    say [figure_row $ev $corners "input noise" nV/rtHz 1e9 {dict get $e noise density} greatest]
    say [figure_row $ev $corners "band average, 1 kHz to 2 MHz" nV/rtHz 1e9 {dict get $e noise band_density} greatest]
    say [figure_row $ev $corners "SNR at 0.8 Vppd" dB 1.0 {dict get $e noise snr_db} least] ""

    say "## Equations 4 and 9: the pair, the loads and the currents" "" \
        "W = I / (ID/W at the gm/ID chosen at tt), in fingers of $f um; I_tail = k5 iref (1 + gds/ID (V_tail - VGS10)); gm = (gm/ID) I at each corner's current density." \
        "Mirror unit M10: [dict get $d mirror fingers] finger(s) of $f um at L [dict get $d mirror l] um; tail M5 [dict get $d k5] units; sinks M8, M9 [dict get $d k8] units each; lunt_cmfb's tail [dict get $d cmfb kt] units." \
        "Pair M1, M2: [dict get $d M1 ng] fingers, W [num [dict get $w M1]] um, L [dict get $d M1 l] um (gm/ID [dict get $d M1 gm_id] at tt). Loads M3, M4: [dict get $d M3 ng] fingers, L [dict get $d M3 l] um (gm/ID [dict get $d M3 gm_id] at tt)." ""
    say {*}$header
    say [figure_row $ev $corners "I1" uA 1e6 {dict get $e op i1} least]
    say [figure_row $ev $corners "gm/ID of M1" 1/V 1.0 {dict get $e op m1 gm_id}]
    say [figure_row $ev $corners "gm1" uS 1e6 {dict get $e ota gm1} least]
    say [figure_row $ev $corners "I8 (= I6)" uA 1e6 {dict get $e op i8}]
    say [figure_row $ev $corners "supply at 1.2 V, iref included" mA 1e3 {dict get $e supply} greatest] ""

    say "## Equation 3: GBW and Cc" "" \
        "GBW = gm1 / (2 pi Cc_eff), Cc_eff = Cc + (C1 + Cc)/(gm6 R2) + (C2 + Cc)/(gm6 R1); the target is 4 MHz (1 + G(8)) x [dict get $d margin] at the worst corner." \
        "Cc: cmim [dict get $d cc] x [dict get $d cc] um." ""
    say {*}$header
    say [figure_row $ev $corners "Cc" pF 1e12 {dict get $e ota cc}]
    say [figure_row $ev $corners "GBW" MHz 1e-6 {dict get $e ota gbw} least]
    say [figure_row $ev $corners "A0" V/V 1.0 {dict get $e ota a0} least] ""

    say "## Equations 5 and 6: the second stage and the nulling resistor" "" \
        "p2 = gm6 Cc / (C1 C2 + Cc (C1 + C2)); fz = 1 / (2 pi Cc (Rz - 1/gm6)); p3 = 1 / (2 pi Rz C1)." \
        "M6, M7: [dict get $d M6 ng] fingers, L [dict get $d M6 l] um (gm/ID [dict get $d M6 gm_id] at tt). R1, R2: rppd [dict get $d R1 w] x [dict get $d R1 l] um." ""
    say {*}$header
    say [figure_row $ev $corners "gm6" uS 1e6 {dict get $e ota gm6}]
    say [figure_row $ev $corners "C1 (x)" fF 1e15 {dict get $e ota c1}]
    say [figure_row $ev $corners "C2 (output)" fF 1e15 {dict get $e ota c2}]
    say [figure_row $ev $corners "p2" MHz 1e-6 {dict get $e ota p2} least]
    say [figure_row $ev $corners "p2 / GBW" - 1.0 {expr {[dict get $e ota p2] / [dict get $e ota gbw]}} least]
    say [figure_row $ev $corners "Rz" ohm 1.0 {dict get $e ota rz}]
    say [figure_row $ev $corners "fz" MHz 1e-6 {dict get $e ota fz}]
    say [figure_row $ev $corners "p3" MHz 1e-6 {dict get $e ota p3}] ""

    say "## Equation 7: the loop phase margin at every code" "" \
        "T(s) = beta(s) A(s), beta(s) from the ladder's R_a and R_f, the switch's R_on, C_in (the pair's gate and nine switch sides) and the feedback capacitor Cf(k) from the output to the OTA's input." ""
    say "| code | switch NMOS / PMOS (um) | Cf (cmim side, um) |" "|---|---|---|"
    foreach k {0 1 2 3 4 5 6 7 8} {
        say "| $k | [join [dict get $d switch $k] { / }] | [expr {[dict get $d cf $k] > 0 ? [dict get $d cf $k] : "none"}] |"
    }
    say "" {*}$header
    foreach k {0 1 2 3 4 5 6 7 8} {
        say [figure_row $ev $corners "PM, code $k" deg 1.0 "dict get \$e code $k pm" least]
    }
    say [figure_row $ev $corners "crossover, code 0" MHz 1e-6 {dict get $e code 0 fc} greatest] ""

    say "## Equation 3, closed loop: the bandwidth at code 8" "" "The -3 dB frequency of H(s) against its size at 100 kHz." ""
    say {*}$header
    say [figure_row $ev $corners "bandwidth" MHz 1e-6 {dict get $e bandwidth} least] ""

    set cm [dict get $d cmfb]
    set rs [dict get $cm rs]
    set kt [dict get $cm kt]
    say "## Equation 8: lunt_cmfb" "" \
        "R1 and R2 average the outputs into the sense node avg, C1 and C2 across them; M2 (avg) and M3 (vcm) share the tail M1; the diode M4 at cmc sets lunt_ota's loads." \
        "R_s = R_f(8) / [num [set lunt::topology::fd_miller::averaging_load]] at tt; C_s the largest side whose divider 2 C_s / (2 C_s + C_avg) keeps the crossover within [num [set lunt::topology::fd_miller::cmc_pole_share]] of the pole at cmc at every corner. The average is linear, so the sense keeps its whole slope at the thd swing (the rppd's voltage coefficient is not in the tables), and the output common mode under the tone is the static one." \
        "Static error = (cmc_M4 - cmc_ota) / A_cmfb, A_cmfb = (gm2 / 2) / (gm4 + gds4 + gds2)." \
        "The loop is 1 + Z(s) B(s) = 0 with Z = A_cm(s) / gm1 (lunt_ota with R_a + R_f as its common-mode load), B = H(s) A_cmfb gm3 / (1 + s C_cmc / g_cmc) - beta_cm gds5 / 2, H(s) = (1 + s R_s C_s) / (1 + s R_s (C_s + C_avg / 2)). The last term of B is lunt_ota's own common-mode loop through R_f, R_a and its tail (review finding R3): its gain at DC above 1 makes the return ratio that a probe at cmc reads negative at low frequencies, and the loop is stable while B(0) > 0." \
        "Tail M1: $kt mirror units. Pair M2, M3: [dict get $cm pair ng] fingers of $f um, L [dict get $cm pair l] um (gm/ID [dict get $cm pair gm_id] at tt). Diodes M4, M5: [dict get $cm diode ng] fingers of lunt_ota's M3. R1, R2: rppd [dict get $rs w] um x [dict get $rs l] um, [dict get $rs b] bends. C1, C2: cmim [dict get $cm cs] x [dict get $cm cs] um." ""
    say {*}$header
    say [figure_row $ev $corners "tail current" uA 1e6 {dict get $e cmfb it}]
    say [figure_row $ev $corners "R_s" kohm 1e-3 {dict get $e cmfb rs}]
    say [figure_row $ev $corners "C_s" fF 1e15 {dict get $e cmfb cs}]
    say [figure_row $ev $corners "C_avg" fF 1e15 {dict get $e cmfb cavg} greatest]
    say [figure_row $ev $corners "A_cmfb" V/V 1.0 {dict get $e cmfb acm} least]
    say [figure_row $ev $corners "pole at cmc" MHz 1e-6 {dict get $e cmfb pcmc} least]
    say [figure_row $ev $corners "sense slope at the swing / at balance" - 1.0 {dict get $e cmfb slope_ratio} least]
    say [figure_row $ev $corners "static output common-mode error" mV 1e3 {dict get $e cmfb error} largest_size]
    say [figure_row $ev $corners "output common mode under the tone" V 1.0 {dict get $e cmfb vocm_tone}]
    foreach {key code} {cmfb 8 cmfb0 0} {
        say [figure_row $ev $corners "lunt_ota's own loop at DC, code $code" V/V 1.0 "dict get \$e $key internal_dc" greatest]
        say [figure_row $ev $corners "B(0) over that loop's term, code $code" - 1.0 "dict get \$e $key ratio" least]
        say [figure_row $ev $corners "return ratio at cmc, 10 kHz, code $code" - 1.0 "dict get \$e $key return_ratio"]
        say [figure_row $ev $corners "loop crossover, code $code" MHz 1e-6 "dict get \$e $key ugf"]
        say [figure_row $ev $corners "loop phase margin, code $code" deg 1.0 "dict get \$e $key pm" least]
    }
    say ""

    say "## Equation 10: headroom, VDS - Vdsat" "" {*}$header
    foreach name {M1 M3 M5 M6 M8 M10} {
        say [figure_row $ev $corners "lunt_ota $name" mV 1e3 "dict get \$e op headroom $name" least]
    }
    foreach name {tail pair diode} {
        say [figure_row $ev $corners "lunt_cmfb $name" mV 1e3 "dict get \$e cmfb headroom $name" least]
    }
    say ""

    say "## Equations 11 and 12: loop gain, THD bound and gain error at 100 kHz" "" \
        "The THD bound is the second stage's own distortion at 0.2 V peak, (v_x / (4 Vov6)), divided by 1 + |T|; a bound, logged only." ""
    say {*}$header
    say [figure_row $ev $corners "|T| at code 8" V/V 1.0 {dict get $e code 8 loop} least]
    say [figure_row $ev $corners "THD bound" dBc 1.0 {dict get $e thd_db} greatest]
    say [figure_row $ev $corners "M6 headroom at the swing's peak" mV 1e3 {dict get $e swing_headroom} least]
    foreach k {0 1 2 3 4 5 6 7 8} {
        say [figure_row $ev $corners "gain error, code $k" dB 1.0 "dict get \$e code $k error_db" largest_size]
    }
    say ""
}

# The sizes file of design D: lunt_ota, lunt_cmfb, lunt_dec (fixed sizes, lunt_dec.tcl), lunt_ladder and the ladder's design values.
proc lunt::topology::fd_miller::sizes_json {sheet d ev rows} {
    variable dec_ports
    set f $lunt::sizer::finger
    set w [widths $d]
    set lm [dict get $d mirror l]
    set wu [dict get $w unit]
    set mos {{model dn g s b w l ng role} {
        list object [list model [list string $model] d [list string $dn] g [list string $g] s [list string $s] \
            b [list string $b] w [list number $w] l [list number $l] ng [list int $ng] m {int 1} role [list string $role]]
    }}
    set ota [list \
        M1 [apply $mos sg13_lv_nmos x1 inp tail vss [dict get $w M1] [dict get $d M1 l] [dict get $d M1 ng] "input pair, inp side"] \
        M2 [apply $mos sg13_lv_nmos x2 inn tail vss [dict get $w M1] [dict get $d M1 l] [dict get $d M1 ng] "input pair, inn side"] \
        M3 [apply $mos sg13_lv_pmos x1 cmc vdd vdd [dict get $w M3] [dict get $d M3 l] [dict get $d M3 ng] "first-stage load, its whole current set by cmc"] \
        M4 [apply $mos sg13_lv_pmos x2 cmc vdd vdd [dict get $w M3] [dict get $d M3 l] [dict get $d M3 ng] "first-stage load, its whole current set by cmc"] \
        M5 [apply $mos sg13_lv_nmos tail iref vss vss [expr {[dict get $d k5] * $wu}] $lm [expr {[dict get $d k5] * [dict get $d mirror fingers]}] "tail, [dict get $d k5] mirror units"] \
        M6 [apply $mos sg13_lv_pmos outp x1 vdd vdd [dict get $w M6] [dict get $d M6 l] [dict get $d M6 ng] "second stage, drives outp"] \
        M7 [apply $mos sg13_lv_pmos outn x2 vdd vdd [dict get $w M6] [dict get $d M6 l] [dict get $d M6 ng] "second stage, drives outn"] \
        M8 [apply $mos sg13_lv_nmos outp iref vss vss [expr {[dict get $d k8] * $wu}] $lm [expr {[dict get $d k8] * [dict get $d mirror fingers]}] "second-stage sink on outp, [dict get $d k8] mirror units"] \
        M9 [apply $mos sg13_lv_nmos outn iref vss vss [expr {[dict get $d k8] * $wu}] $lm [expr {[dict get $d k8] * [dict get $d mirror fingers]}] "second-stage sink on outn, [dict get $d k8] mirror units"] \
        M10 [apply $mos sg13_lv_nmos iref iref vss vss $wu $lm [dict get $d mirror fingers] "bias diode, sinks iref; 1 mirror unit"] \
        C1 [list object [list model {string cap_cmim} plus {string outp} minus {string z1} w [list number [dict get $d cc]] l [list number [dict get $d cc]] m {int 1} role {string "Miller capacitor, outp side"}]] \
        C2 [list object [list model {string cap_cmim} plus {string outn} minus {string z2} w [list number [dict get $d cc]] l [list number [dict get $d cc]] m {int 1} role {string "Miller capacitor, outn side"}]] \
        R1 [list object [list model {string rppd} p {string x1} n {string z1} w [list number [dict get $d R1 w]] l [list number [dict get $d R1 l]] b {int 0} m {int 1} role {string "nulling resistor, outp side"}]] \
        R2 [list object [list model {string rppd} p {string x2} n {string z2} w [list number [dict get $d R1 w]] l [list number [dict get $d R1 l]] b {int 0} m {int 1} role {string "nulling resistor, outn side"}]]]
    set cm [dict get $d cmfb]
    set kt [dict get $cm kt]
    set ws [expr {[dict get $cm pair ng] * $f}]
    set ls [dict get $cm pair l]
    set ns [dict get $cm pair ng]
    set nd [dict get $cm diode ng]
    set rs [dict get $cm rs]
    set cs [dict get $cm cs]
    set rppd {{p n role} {
        upvar 1 rs rs
        list object [list model {string rppd} p [list string $p] n [list string $n] w [list number [dict get $rs w]] \
            l [list number [dict get $rs l]] b [list int [dict get $rs b]] m {int 1} role [list string $role]]
    }}
    set cmim {{minus role} {
        upvar 1 cs cs
        list object [list model {string cap_cmim} plus {string avg} minus [list string $minus] w [list number $cs] \
            l [list number $cs] m {int 1} role [list string $role]]
    }}
    set cmfb [list \
        M1 [apply $mos sg13_lv_nmos tail iref vss vss [expr {$kt * $wu}] $lm [expr {$kt * [dict get $d mirror fingers]}] "tail, $kt mirror units of lunt_ota's M10"] \
        M2 [apply $mos sg13_lv_nmos cmc avg tail vss $ws $ls $ns "senses the outputs' average"] \
        M3 [apply $mos sg13_lv_nmos nd vcm tail vss $ws $ls $ns "reference, vcm"] \
        M4 [apply $mos sg13_lv_pmos cmc cmc vdd vdd [expr {$nd * $f}] [dict get $d M3 l] $nd "diode at cmc, $nd fingers of lunt_ota's M3"] \
        M5 [apply $mos sg13_lv_pmos nd nd vdd vdd [expr {$nd * $f}] [dict get $d M3 l] $nd "diode of the reference side"] \
        R1 [apply $rppd outp avg "averaging resistor, outp side"] \
        R2 [apply $rppd outn avg "averaging resistor, outn side"] \
        C1 [apply $cmim outp "averaging capacitor, outp side"] \
        C2 [apply $cmim outn "averaging capacitor, outn side"]]
    set taps {}
    set switches {}
    set caps {}
    foreach k {0 1 2 3 4 5 6 7 8} {
        lappend taps [list int [dict get $d ladder n $k]]
        lappend switches [list array [list [list number [lindex [dict get $d switch $k] 0]] [list number [lindex [dict get $d switch $k] 1]]]]
        lappend caps [list number [dict get $d cf $k]]
    }
    set ladder [list \
        unit [list object [list model {string rppd} w [list number [dict get $d ladder w]] l [list number [dict get $d ladder l]] b {int 0}]] \
        count [list int [dict get $d ladder count]] \
        taps [list array $taps] \
        switches [list array $switches] \
        feedback_caps [list array $caps] \
        about {string "Design values of lunt_ladder, whose devices are cells.lunt_ladder: N units a side from input to output, tap n_k counted from the input; switch k a transmission gate of NMOS and PMOS widths at L 0.13 um; Cf(k) a square cmim side in um from the output to tap n_k, 0 for none."}]
    set unmet [expr {[dict exists $d unmet] ? [dict get $d unmet] : {}}]
    set verdicts {}
    foreach r $rows {
        lassign $r name unit corner value target limit met_t met_l
        lappend verdicts [list object [list figure [list string $name] unit [list string $unit] corner [list string $corner] \
            predicted [list number $value] target [list number $target] limit [expr {$limit eq "" ? {string none} : [list number $limit]}] \
            target_met [list int $met_t] limit_met [list int $met_l]]]
    }
    # the figures that benches/cm_tone.tcl sets beside its runs
    set predictions {}
    dict for {corner e} $ev {
        lappend predictions $corner [list object [list vocm_tone_v [list number [dict get $e cmfb vocm_tone]] \
            sense_slope_ratio [list number [dict get $e cmfb slope_ratio]] thd_bound_dbc [list number [dict get $e thd_db]]]]
    }
    set top [list \
        about {string "Device sizes of lunt_vga's cells, written by lunt size (lunt/sizer.tcl, lunt/topology/fd_miller.tcl); do not edit. Lengths and widths in um; w is the total width of all ng fingers."} \
        kit {string ihp-sg13g2} \
        datasheet_sha256 [list string [dict get $sheet sha256]] \
        cells [list object [list \
            lunt_ota [list object [list ports {array {{string inp} {string inn} {string outp} {string outn} {string cmc} {string iref} {string vdd} {string vss}}} devices [list object $ota]]] \
            lunt_cmfb [list object [list ports {array {{string outp} {string outn} {string vcm} {string cmc} {string iref} {string vdd} {string vss}}} devices [list object $cmfb]]] \
            lunt_dec [list object [list ports [list array [lmap port $dec_ports {list string $port}]] devices [list object [dec_devices]]]] \
            lunt_ladder [list object [list ports [list array [lmap port [ladder_ports] {list string $port}]] devices [list object [ladder_devices $d]]]]]] \
        ladder [list object $ladder] \
        predictions [list object $predictions] \
        verdicts [list array $verdicts]]
    return [json [list object $top]]
}

# ---- the hand-sized cells --------------------------------------------------------------------------------------

# The design of a sizes file drawn in fingers of any width (the hand-sized cells), with the ideal feedback resistors
# RA and RF of its benches and no switches: the form the equations take it in.
proc lunt::topology::fd_miller::from_sizes {sizes ra rf} {
    set ota [dict get $sizes cells lunt_ota devices]
    set cmfb [dict get $sizes cells lunt_cmfb devices]
    set unit [dict get $ota M10 w]
    set d [dict create \
        mirror [dict create l [dict get $ota M10 l] fingers [dict get $ota M10 ng] w $unit] \
        k5 [expr {round([dict get $ota M5 w] / $unit)}] \
        k8 [expr {round([dict get $ota M8 w] / $unit)}] \
        cc [dict get $ota C1 w] \
        R1 [dict create w [dict get $ota R1 w] l [dict get $ota R1 l]] \
        ladder [dict create ideal [list $ra $rf]]]
    foreach name {M1 M3 M6} {
        dict set d $name [dict create w [dict get $ota $name w] l [dict get $ota $name l] ng [dict get $ota $name ng]]
    }

    # lunt_cmfb: the resistive average, or the hand-sized cells' differential-difference sense
    set kt [expr {round([dict get $cmfb M1 w] / $unit)}]
    if {[dict exists $cmfb R1]} {
        set f $lunt::sizer::finger
        dict set d cmfb [dict create kind average kt $kt \
            pair [dict create ng [expr {[dict get $cmfb M2 w] / $f}] l [dict get $cmfb M2 l]] \
            diode [dict create ng [expr {[dict get $cmfb M4 w] / $f}]] \
            rs [dict create w [dict get $cmfb R1 w] l [dict get $cmfb R1 l] b [dict get $cmfb R1 b]] cs [dict get $cmfb C1 w]]
    } else {
        dict set d cmfb [dict create kind dda kt $kt w [dict get $cmfb M3 w] l [dict get $cmfb M3 l]]
    }
    foreach k {0 1 2 3 4 5 6 7 8} {
        dict set d cf $k 0
        dict set d switch $k {1 2}
    }
    return $d
}

# The figures of the hand calculation at corner C for design D: GBW [Hz], A0, the gain error at 100 kHz [dB]
# and the OTA's input noise at 100 kHz [V/rtHz].
proc lunt::topology::fd_miller::hand_figures {d c} {
    variable frequency
    set p [op $d $c]
    set o [ota $d $c $p]
    set net [network $d $c $o 8]
    set h [cabs [closed_loop $o $net $frequency]]
    return [dict create gbw [dict get $o gbw] a0 [dict get $o a0] \
        gain_error_db [expr {20.0 * log10($h / ([dict get $net rf] / [dict get $net ra]))}] \
        noise [expr {sqrt([dict get $o noise])}]]
}

# ---- the bench's configuration ----------------------------------------------------------------------------------

# The design of a sizes file written by lunt size, with code K's ladder replaced by ideal resistors RA and RF and an
# ideal feedback capacitor CF [F], and no switch: the circuit of benches/ota_loop.sp.
proc lunt::topology::fd_miller::from_written {sizes ra rf cf} {
    set d [from_sizes $sizes $ra $rf]
    dict set d ladder ideal [list $ra $rf $cf]
    return $d
}

# The figures benches/ota_loop.sp measures, predicted at corner C for design D (from_written): the OTA's A0 and
# unity-gain frequency, the closed loop's bandwidth and gain error against RF / RA at 100 kHz, its loop margin, the input noise at
# 100 kHz with the ideal resistors' own noise, and the supply current with iref at the corner's vdd.
proc lunt::topology::fd_miller::bench_figures {d c} {
    variable frequency
    set p [op $d $c]
    set o [ota $d $c $p]
    set net [network $d $c $o 8]
    set o [loaded $o $net]
    lassign [margin $o $net] fc pm
    set h [cabs [closed_loop $o $net $frequency]]
    set g [expr {[dict get $net rf] / [dict get $net ra]}]
    set resistors [expr {2.0 * [four_kt $c] * [dict get $net ra] * (1.0 + 1.0 / $g)}]
    set cm [cmfb_point $d $c $p $o]
    return [dict create a0 [dict get $o a0] gbw [unity $o] bw [bandwidth $o $net] \
        gain_error_db [expr {20.0 * log10($h / $g)}] pm $pm ugf $fc \
        noise [expr {sqrt($resistors + [dict get $o noise])}] \
        supply [expr {[dict get $c iref] + [dict get $p i5] + 2.0 * [dict get $p i8] + [dict get $cm idd]}] \
        vocm [expr {[dict get $c vcm] + [dict get $cm error]}]]
}
