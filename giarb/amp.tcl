# Error amplifier sizing and headroom

package require Tcl 8.6
package require giarb::physics
package require giarb::ngspice
package require giarb::tables
package require giarb::core
package require giarb::limits
package require giarb::equaliser

namespace eval giarb::amp {
    namespace import ::giarb::ngspice::mim_density ::giarb::ngspice::mim_unit
    namespace export points margins choose golden compensation mim_density mim_unit load_fingers loop_at psrr
    variable finger_um 4.0
    variable pair_fingers {16 32 64}
    variable psrr_hz 100.0
}

# Every corner at its supply, at the lowest, the typical, its own and the
# highest temperature
proc giarb::amp::points {core limits} {
    lassign [giarb::limits::temperature_range $limits] low high
    set typical [dict get [giarb::core::Nominal $limits] temp]
    set result {}
    foreach corner [giarb::limits::corners $limits] {
        foreach temp [lsort -unique -real [list $low $typical [dict get $corner temp] $high]] {
            set point [giarb::core::Point $core $corner $temp flat]
            lappend result [dict create corner $corner temp $temp core $point vref [dict get $core vref]]
        }
    }
    return $result
}

# Fingers of each load, at the current density of the mirror with half the tail's current
proc giarb::amp::load_fingers {mirror ratio} {
    return [expr {[dict get $mirror fingers] * $ratio / 2}]
}

# Round a bias to 10 mV, so that repeated lookups hit the cache
proc giarb::amp::Grid {value} {
    return [format %.2f $value]
}

# Device voltages of the core and amplifier at one point, for a tap fraction
# and a pair of so many fingers a side
proc giarb::amp::Voltages {target point tap fingers} {
    variable finger_um
    set corner [dict get $point corner]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $point temp]
    lassign [dict get $point core] - vbe1 - - - vsg1 branch
    set pair [dict get $target pair]
    set tail [dict get $target tail]
    set load [dict get $target load]
    set mirror [dict get $target mirror]

    # Bias the amplifier from M4, a copy of M1, through the NMOS diode, with
    # the tail repeated ratio times
    set itail [expr {$branch * [dict get $tail ratio]}]
    set diode [giarb::core::vgs_at [dict get $tail device] $process \
        [expr {$branch / ($finger_um * [dict get $tail fingers])}] -temp $temp -l [dict get $tail length] -vds 0.5]
    set load_fingers [load_fingers $mirror [dict get $tail ratio]]
    set vsg_load [giarb::core::vgs_at [dict get $load device] $process \
        [expr {$itail / 2.0 / ($finger_um * $load_fingers)}] -temp $temp -l [dict get $load length] \
        -vds [giarb::core::Clamp $vsg1 0.1 0.9]]

    # Find the tail voltage, which sets the pair's body bias
    set vg [expr {$vdd - $vsg1}]
    set vcm [expr {$tap * $vbe1}]
    set vtail 0.1
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [giarb::core::vgs_at [dict get $pair device] $process \
            [expr {$itail / 2.0 / ($finger_um * $fingers)}] -temp $temp -l [dict get $pair length] \
            -vds [Grid [giarb::core::Clamp [expr {$vg - $vtail}] 0.1 0.9]] -vsb [Grid [giarb::core::Clamp $vtail 0 0.4]]]
        set vtail [expr {$vcm - $vgs}]
    }
    set mir [expr {$vdd - $vsg_load}]
    return [dict create vg $vg mir $mir tail $vtail vgs_pair $vgs vsg1 $vsg1 vsg_load $vsg_load \
        diode $diode vcm $vcm vbe1 $vbe1 branch $branch itail $itail \
        devices [list \
            M1,M2 [expr {$vdd - $vbe1}] \
            M3 [expr {$vdd - [dict get $point vref]}] \
            M4 [expr {$vdd - $diode}] \
            "pair, output side" [expr {$vg - $vtail}] \
            "pair, mirror side" [expr {$mir - $vtail}] \
            tail $vtail \
            "load, output side" $vsg1 \
            "load, diode" $vsg_load]]
}

# Margins over 4 VT plus the target's margin, one row a point and device
proc giarb::amp::margins {target points tap fingers} {
    set rows {}
    foreach point $points {
        set voltages [Voltages $target $point $tap $fingers]
        set need [expr {4.0 * [giarb::physics::thermal_voltage [dict get $point temp]] + [dict get $target headroom_margin]}]
        foreach {device vds} [dict get $voltages devices] {
            lappend rows [list [dict get $point corner name] [dict get $point temp] \
                [dict get $point corner vdd] $device $vds $need [expr {$vds - $need}]]
        }
    }
    return $rows
}

# Rows of the devices whose drain voltage depends on the tap
proc giarb::amp::TapRows {rows} {
    return [lsearch -all -inline -regexp -index 3 $rows {^(pair|tail)}]
}

# Least margin of the rows that move with the tap, at one tap
proc giarb::amp::TapLeast {target points fingers tap} {
    return [lindex [Least [TapRows [margins $target $points $tap $fingers]]] 6]
}

# Tap fraction between two bounds with the largest score, by golden
# section, rounded to half a percent
proc giarb::amp::golden {score low high} {
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    while {$high - $low > 0.004} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[{*}$score $a] < [{*}$score $b]} {
            set low $a
        } else {
            set high $b
        }
    }
    return [expr {round(($low + $high) / 2 * 200) / 200.0}]
}

# Least margin of a set of rows, with the row that sets it
proc giarb::amp::Least {rows} {
    if {[llength $rows] == 0} {
        error "no headroom rows to rank"
    }
    set least [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 6] < [lindex $least 6]} {
            set least $row
        }
    }
    return $least
}

# Choose the mirror and pair sizes and the tap fraction. The first mirror
# of the target's list and the smallest pair whose least margin is not
# negative win; failing that, the largest least margin is returned. Returns
# the mirror fingers, the tap, the pair fingers, the row that sets the least
# margin and the points of that mirror.
proc giarb::amp::choose {target core limits} {
    variable pair_fingers
    set best ""
    foreach mirror_fingers [dict get $target mirror_choices] {
        set trial_target $target
        dict set trial_target mirror fingers $mirror_fingers
        dict set core mirror fingers $mirror_fingers
        set points [points $core $limits]
        foreach fingers $pair_fingers {

            # Search the tap by golden section, since the tail gains room
            # and the output side loses it as the tap rises. Only the rows
            # of the pair and tail move with the tap, and a row that does
            # not would leave the search on a plateau.
            set tap [golden [list giarb::amp::TapLeast $trial_target $points $fingers] 0.70 1.0]
            set least [Least [margins $trial_target $points $tap $fingers]]
            if {$best eq "" || [lindex $least 6] > [lindex $best 3 6]} {
                set best [list $mirror_fingers $tap $fingers $least $points]
            }

            # Take the first mirror and the smallest pair that hold every margin
            if {[lindex $least 6] >= 0} {
                return [list $mirror_fingers $tap $fingers $least $points]
            }
        }
    }
    return $best
}

# Size Cc for the target crossover at the typical point, with the gate
# capacitance on vg counted
proc giarb::amp::compensation {target core typical tap fingers kit} {
    variable finger_um
    set corner [dict get $typical corner]
    set process [dict get $corner process]
    set temp [dict get $typical temp]
    set voltages [Voltages $target $typical $tap $fingers]
    lassign [dict get $typical core] - vbe1 - - ptat vsg1 branch
    set mirror [dict get $target mirror]
    set load [dict get $target load]
    set pair [dict get $target pair]

    # Small-signal quantities from the tables
    set vdd [dict get $corner vdd]
    set m1 [giarb::tables::mos [dict get $mirror device] $process -temp $temp -l [dict get $mirror length] \
        -vds [giarb::core::Clamp [expr {$vdd - $vbe1}] 0.1 0.9] -vgs $vsg1]
    set gm_mirror [expr {[dict get $m1 gm_id] * $branch}]
    set pairop [giarb::tables::mos [dict get $pair device] $process -temp $temp -l [dict get $pair length] \
        -vds [giarb::core::Clamp [expr {[dict get $voltages vg] - [dict get $voltages tail]}] 0.1 0.9] \
        -vsb [giarb::core::Clamp [dict get $voltages tail] 0 0.4] -vgs [dict get $voltages vgs_pair]]
    set gm_pair [expr {[dict get $pairop gm_id] * [dict get $voltages itail] / 2.0}]
    set loadop [giarb::tables::mos [dict get $load device] $process -temp $temp -l [dict get $load length] \
        -vds [giarb::core::Clamp $vsg1 0.1 0.9] -vgs [dict get $voltages vsg_load]]

    # Impedances at va and vb
    set vt [giarb::physics::thermal_voltage $temp]
    set re [expr {$vt / $ptat}]
    set r1 [dict get $core r1_ohm]
    set r2 [expr {[dict get $core r2_over_r1] * $r1}]
    set za [expr {1.0 / (1.0 / $r2 + 1.0 / $re)}]
    set zb [expr {1.0 / (1.0 / $r2 + 1.0 / ($r1 + $re))}]

    # Gate capacitance on vg: M1 to M4 and the two loads
    set mirror_width [expr {$finger_um * [dict get $mirror fingers]}]
    set load_width [expr {$finger_um * [load_fingers $mirror [dict get $target tail ratio]]}]
    set gates [expr {4 * $mirror_width * [dict get $m1 cgg_w] + 2 * $load_width * [dict get $loadop cgg_w]}]

    # Set the total on vg for the crossover, then Cc in whole units
    set gain_bandwidth [expr {$gm_pair * $tap * $gm_mirror * ($zb - $za)}]
    set total [expr {$gain_bandwidth / (2 * acos(-1) * [dict get $target crossover_hz])}]
    set unit [mim_unit $kit [dict get $target mim_unit_um]]
    set units [expr {max(1, int(round(($total - $gates) / $unit)))}]
    set cc [expr {$units * $unit}]
    set predicted [expr {$gain_bandwidth / (2 * acos(-1) * ($cc + $gates))}]
    set gm_load [expr {[dict get $loadop gm_id] * [dict get $voltages itail] / 2.0}]
    return [dict create gm_mirror $gm_mirror gm_pair $gm_pair za $za zb $zb gates $gates \
        total $total units $units unit_f $unit cc $cc crossover_hz $predicted gain_bandwidth $gain_bandwidth \
        gm_load $gm_load mirror_node [expr {2 * $load_width * [dict get $loadop cgg_w]}] \
        pair_gates [expr {$finger_um * $fingers * [dict get $pairop cgg_w]}]]
}

# Loop gain of the core at one corner and temperature, broken at vg. The
# signal runs from vg through M1 and M2 into va and vb, down each tap string
# to the pair, and back to vg through the pair and the mirror. vref lies
# outside the loop, so cload is only checked. Cc can be scaled for a
# planted fault.
proc giarb::amp::loop_at {sizing target corner temp cload {cc_scale 1.0}} {
    variable finger_um
    if {![giarb::physics::decimal $cload] || $cload < 0} {
        error "loop_at: the load on vref \"$cload\" is not a capacitance"
    }
    if {![giarb::physics::decimal $cc_scale] || $cc_scale <= 0} {
        error "loop_at: the scale of Cc \"$cc_scale\" is not a number above zero"
    }
    set process [dict get $corner process]
    set passive [dict get $corner passive]
    set vdd [dict get $corner vdd]
    set pi [expr {acos(-1)}]

    # Solve the core with the built resistors at the corner
    set built [giarb::core::built_point $sizing $corner $temp]
    set r1 [dict get $built r1]
    set r2 [dict get $built r2]
    set tap [dict get $sizing tap]
    set top [expr {(1.0 - $tap) * $r2}]
    set bottom [expr {$tap * $r2}]
    set core [dict get $sizing core]
    set point [dict get $built point]
    lassign $point - vbe1 - - ptat vsg1 branch
    set unit [dict get $core unit]
    set units [dict get $core emitter_ratio]
    set re1 [giarb::core::emitter_resistance $unit $process $temp $ptat]
    set re2 [expr {[giarb::core::emitter_resistance $unit $process $temp [expr {$ptat / $units}]] / $units}]

    # Read every device of the loop at its operating point
    set amp_target [dict create mirror [dict get $sizing mirror] pair [dict get $sizing pair] \
        load [dict get $sizing load] tail [dict get $sizing tail]]
    set at [dict create corner $corner temp $temp core $point vref [dict get $core vref]]
    set voltages [Voltages $amp_target $at $tap [dict get $sizing pair fingers]]
    set mirror [dict get $sizing mirror]
    set pair [dict get $sizing pair]
    set load [dict get $sizing load]
    set half [expr {[dict get $voltages itail] / 2.0}]
    set m1 [giarb::tables::mos [dict get $mirror device] $process -temp $temp -l [dict get $mirror length] \
        -vds [giarb::core::Clamp [expr {$vdd - $vbe1}] 0.1 0.9] -vgs $vsg1]
    set m4 [giarb::tables::mos [dict get $mirror device] $process -temp $temp -l [dict get $mirror length] \
        -vds [giarb::core::Clamp [expr {$vdd - [dict get $voltages diode]}] 0.1 0.9] -vgs $vsg1]
    set pairop [giarb::tables::mos [dict get $pair device] $process -temp $temp -l [dict get $pair length] \
        -vds [giarb::core::Clamp [expr {[dict get $voltages vg] - [dict get $voltages tail]}] 0.1 0.9] \
        -vsb [giarb::core::Clamp [dict get $voltages tail] 0 0.4] -vgs [dict get $voltages vgs_pair]]
    set loadop [giarb::tables::mos [dict get $load device] $process -temp $temp -l [dict get $load length] \
        -vds [giarb::core::Clamp $vsg1 0.1 0.9] -vgs [dict get $voltages vsg_load]]
    set gm_mirror [expr {[dict get $m1 gm_id] * $branch}]
    set gm_bias [expr {[dict get $m4 gm_id] * $branch}]
    set gm_pair [expr {[dict get $pairop gm_id] * $half}]
    set gm_load [expr {[dict get $loadop gm_id] * $half}]
    set g_vg [expr {[giarb::core::conductance $pairop $half] + [giarb::core::conductance $loadop $half]}]

    # Add up the capacitance on vg: Cc, M1 to M4 and the equaliser's gates
    set unit_f [mim_unit [dict get $target kit] [dict get $sizing cc side_um] $passive]
    set cc [expr {$cc_scale * [dict get $sizing cc units] * $unit_f}]
    set gates [expr {4 * $finger_um * [dict get $mirror fingers] * [dict get $m1 cgg_w] \
        + [EqualiserGates [dict get $sizing equaliser] $at]}]

    # Form each side's poles, then the loop's gain
    set lead [expr {[dict get $sizing loop lead_units] * $unit_f}]
    set pair_gates [expr {$finger_um * [dict get $pair fingers] * [dict get $pairop cgg_w]}]
    set g_mirror [giarb::core::conductance $m1 $branch]
    lassign [Side [expr {1.0 / $re1 + $g_mirror}] $top $bottom $lead $pair_gates] a_dc a_poles
    lassign [Side [expr {1.0 / ($r1 + $re2) + $g_mirror}] $top $bottom $lead $pair_gates] b_dc b_poles
    set loop_gm [expr {$gm_pair * $gm_mirror * ($b_dc - $a_dc)}]
    if {$loop_gm <= 0} {
        error "loop_at: the tap of R2B moves no more than the tap of R2A at [dict get $corner name], $temp C, so the loop is not negative"
    }
    set dc_gain [expr {$loop_gm / $g_vg}]
    set gain_bandwidth [expr {$loop_gm / (2 * $pi * ($cc + $gates))}]

    # Place the mirror's pole and its zero. The fast half of the pair's
    # signal alone puts the zero at twice the pole. The tail follows vg
    # through M4, and its current, ratio times M4's gm, reaches vg only
    # through the mirror, which moves the zero out, and into the right
    # half-plane once that share passes the loop's own transconductance.
    set load_fingers [dict get $load fingers]
    set mirror_node [expr {2 * $finger_um * $load_fingers * [dict get $loadop cgg_w]}]
    set mirror_pole [expr {$gm_load / (2 * $pi * $mirror_node)}]
    set share [expr {[dict get $sizing tail ratio] * $gm_bias / $loop_gm}]
    set zeros {}
    if {abs(1.0 - $share) > 1e-9} {
        lappend zeros mir [expr {2 * $mirror_pole / (1.0 - $share)}]
    }

    # List the poles, the faster of each side at va or vb. The capacitor
    # above each tap gives both sides the same zero, and the difference of
    # the sides adds another at the tap node's own time constant, both near
    # the taps' poles.
    set poles {}
    foreach found [list $a_poles $b_poles] node {va vb} tap_node {ta tb} {
        lappend poles $node [lindex $found end]
        if {[llength $found] == 2} {
            lappend poles $tap_node [lindex $found 0]
        }
    }
    lappend poles mir $mirror_pole
    if {$lead > 0} {
        lappend zeros lead [expr {1.0 / (2 * $pi * $top * $lead)}]
    }
    lappend zeros taps [expr {(1.0 / $top + 1.0 / $bottom) / (2 * $pi * ($lead + $pair_gates))}]

    set margin [giarb::physics::phase_margin $gain_bandwidth [dict values $poles] [dict values $zeros] $dc_gain]
    return [dict create pm_deg [dict get $margin pm_deg] crossover_hz [dict get $margin crossover_hz] \
        gain_bandwidth_hz $gain_bandwidth dc_gain $dc_gain \
        poles [list vg [expr {$gain_bandwidth / $dc_gain}] {*}$poles] zeros $zeros \
        corner [dict get $corner name] temp $temp cload $cload \
        gm_mirror $gm_mirror gm_pair $gm_pair gm_load $gm_load gm_bias $gm_bias share $share \
        za [expr {1.0 / (1.0 / $r2 + 1.0 / $re1)}] zb [expr {1.0 / (1.0 / $r2 + 1.0 / ($r1 + $re2))}] \
        cc $cc gates $gates lead $lead pair_gates $pair_gates mirror_node $mirror_node]
}

# DC transfer from a current into va or vb to its tap, and the side's poles
# in Hz, slower first. The node's own conductance sits under the string, the
# capacitor above the tap across its upper part and the pair's gates under the tap.
proc giarb::amp::Side {conductance top bottom lead gates} {
    set pi [expr {acos(-1)}]
    set upper [expr {1.0 / $top}]
    set lower [expr {1.0 / $bottom}]
    set d0 [expr {$conductance * ($upper + $lower) + $upper * $lower}]
    set d1 [expr {$conductance * ($lead + $gates) + $upper * $gates + $lead * $lower}]
    set d2 [expr {$lead * $gates}]
    if {$d2 == 0} {
        return [list [expr {$upper / $d0}] [list [expr {$d0 / $d1 / (2 * $pi)}]]]
    }
    set root [expr {sqrt(max(0.0, $d1 ** 2 - 4 * $d2 * $d0))}]
    return [list [expr {$upper / $d0}] [list [expr {2 * $d0 / ($d1 + $root) / (2 * $pi)}] \
        [expr {($d1 + $root) / (2 * $d2) / (2 * $pi)}]]]
}

# Gate capacitance that the equaliser puts on vg: the reference, the fold
# source and the pull-up, which copy M1, and the cascode
proc giarb::amp::EqualiserGates {equaliser point} {
    variable finger_um
    set voltages [giarb::equaliser::voltages $equaliser $point]
    set process [dict get $point corner process]
    set vdd [dict get $point corner vdd]
    set temp [dict get $point temp]
    lassign [dict get $point core] - - - - - vsg1
    set total 0.0
    foreach {key vsd} [list reference [expr {$vdd - [dict get $voltages bias]}] \
            source [expr {$vdd - [dict get $voltages fold]}] pullup [expr {$vdd - [dict get $voltages gate]}]] {
        set group [dict get $equaliser $key]
        set op [giarb::tables::mos [dict get $group device] $process -temp $temp -l [dict get $group length] \
            -vds [giarb::core::Clamp $vsd 0.1 0.9] -vgs $vsg1]
        set total [expr {$total + $finger_um * [dict get $group fingers] * [dict get $op cgg_w]}]
    }
    set cascode [dict get $equaliser cascode]
    set op [giarb::tables::mos [dict get $cascode device] $process -temp $temp -l [dict get $cascode length] \
        -vds [giarb::core::Clamp [expr {[dict get $voltages fold] - [dict get $voltages diode]}] 0.1 0.9] \
        -vgs [dict get $voltages cascode]]
    return [expr {$total + $finger_um * [dict get $cascode fingers] * [dict get $op cgg_w]}]
}

# Supply rejection at 100 Hz at every corner, as three terms summed in
# magnitude. The loop holds I1 and I2, so vg moves to cancel the change in
# M1 and M2, and M3 passes on the difference of the output conductances,
# which the equaliser removes while VBE1 is above VREF. The equaliser's own
# error moves d3 against va, which M3 turns into current through its
# conductance. The main amplifier needs an input error to move vg against
# the supply, which reaches vref as the pair's input does.
proc giarb::amp::psrr {sizing limits} {
    variable finger_um
    variable psrr_hz
    set core [dict get $sizing core]
    set segment [dict get $sizing segment]
    set resistor [dict get $sizing resistor]
    set mirror [dict get $sizing mirror]
    set device [dict get $mirror device]
    set length [dict get $mirror length]
    set units [dict get $segment units]
    set tap [dict get $sizing tap]
    set pi [expr {acos(-1)}]
    set amp_target [dict create mirror $mirror pair [dict get $sizing pair] load [dict get $sizing load] \
        tail [dict get $sizing tail]]
    set rows {}
    foreach corner [giarb::limits::corners $limits] {
        set process [dict get $corner process]
        set vdd [dict get $corner vdd]
        set temp [dict get $corner temp]
        set point [giarb::core::Point $core $corner $temp flat]
        lassign $point - vbe1 - - ptat vsg1 branch
        set ohms [giarb::tables::resistance $resistor $process [dict get $corner passive] \
            -temp $temp -l [dict get $segment length_um]]
        set r1 [expr {$units * $ohms}]
        set r2 [expr {[dict get $sizing r2_over_r1] * $r1}]
        set r3 [expr {[dict get $sizing r3_over_r1] * $r1}]

        # Find the output conductances of M1 and M3 at their drain voltages.
        # The equaliser holds M3 at the drain voltage of M1 less its own
        # systematic offset, which counts where the conductance is steep.
        set equalising [expr {$vbe1 > [dict get $core vref]}]
        set vsd1 [expr {$vdd - $vbe1}]
        set at [dict create corner $corner temp $temp core $point vref [dict get $core vref]]
        set offset 0.0
        set error 0.0
        if {$equalising} {
            set figures [giarb::equaliser::gain [dict get $sizing equaliser] $at]
            set offset [dict get $figures voltages offset]
            set error [giarb::equaliser::psrr_term $figures]
        }
        set vsd3 [expr {$equalising ? $vsd1 - $offset : $vdd - [dict get $core vref]}]
        set m1 [giarb::tables::mos $device $process -temp $temp -l $length -vds [giarb::core::Clamp $vsd1 0.1 0.9] -vgs $vsg1]
        set m3 [giarb::tables::mos $device $process -temp $temp -l $length -vds [giarb::core::Clamp $vsd3 0.1 0.9] -vgs $vsg1]
        set g12 [giarb::core::conductance $m1 $branch]
        set g3 [giarb::core::conductance $m3 $branch]
        set gm1 [expr {[dict get $m1 gm_id] * $branch}]
        set mirror_term [expr {$r3 * abs($g3 - $g12)}]

        # Add the equaliser's error while it equalises
        set equaliser_term [expr {$r3 * $g3 * $error}]

        # Add the main amplifier's input error for the move of vg
        set voltages [Voltages $amp_target $at $tap [dict get $sizing pair fingers]]
        set pair [dict get $sizing pair]
        set pairop [giarb::tables::mos [dict get $pair device] $process -temp $temp -l [dict get $pair length] \
            -vds [giarb::core::Clamp [expr {[dict get $voltages vg] - [dict get $voltages tail]}] 0.1 0.9] \
            -vsb [giarb::core::Clamp [dict get $voltages tail] 0 0.4] -vgs [dict get $voltages vgs_pair]]
        set half [expr {[dict get $voltages itail] / 2.0}]
        set load [dict get $sizing load]
        set loadop [giarb::tables::mos [dict get $load device] $process -temp $temp -l [dict get $load length] \
            -vds [giarb::core::Clamp $vsg1 0.1 0.9] -vgs [dict get $voltages vsg_load]]
        set gm_pair [expr {[dict get $pairop gm_id] * $half}]
        set g_vg [expr {[giarb::core::conductance $pairop $half] + [giarb::core::conductance $loadop $half]}]
        set capacitance [expr {[dict get $sizing loop cc] + [dict get $sizing loop gates]}]
        set amp_gain [expr {($gm_pair / $g_vg) / sqrt(1.0 + (2 * $pi * $psrr_hz * $capacitance / $g_vg) ** 2)}]
        set vt [giarb::physics::thermal_voltage $temp]
        set re [expr {$vt / $ptat}]
        set za [expr {1.0 / (1.0 / $r2 + 1.0 / $re)}]
        set zb [expr {1.0 / (1.0 / $r2 + 1.0 / ($r1 + $re))}]
        set amp_term [expr {$r3 / ($tap * ($zb - $za)) * ($g12 / $gm1) / $amp_gain}]

        set gain [expr {$mirror_term + $equaliser_term + $amp_term}]
        lappend rows [dict create corner [dict get $corner name] temp $temp vdd $vdd r3 $r3 gds12 $g12 gds3 $g3 \
            equalising $equalising offset_mv [expr {1e3 * $offset}] mirror_db [Decibels $mirror_term] equaliser_db [Decibels $equaliser_term] \
            amp_db [Decibels $amp_term] error_mv_per_v [expr {1e3 * $error}] psrr_db [Decibels $gain]]
    }
    return $rows
}

# Rejection in dB of a gain from the supply, floored so that a zero term prints
proc giarb::amp::Decibels {gain} {
    return [expr {-20 * log10(max($gain, 1e-12))}]
}

package provide giarb::amp 0.1
