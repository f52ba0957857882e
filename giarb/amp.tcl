# Error amplifier sizing and headroom

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::core
package require giarb::limits

namespace eval giarb::amp {
    namespace export points margins choose compensation mim_density load_fingers
    variable finger_um 4.0
    variable pair_fingers {16 32 64}
}

# Every corner at its supply, at the lowest, its own and the highest temperature
proc giarb::amp::points {core limits} {
    lassign [giarb::limits::temperature_range $limits] low high
    set result {}
    foreach corner [giarb::limits::corners $limits] {
        foreach temp [lsort -unique -real [list $low [dict get $corner temp] $high]] {
            set point [giarb::core::Point $core $corner $temp flat]
            lappend result [dict create corner $corner temp $temp core $point vref [dict get $core vref]]
        }
    }
    return $result
}

# Fingers of each load, at the current density of the mirror with half its current
proc giarb::amp::load_fingers {mirror} {
    return [expr {[dict get $mirror fingers] / 2}]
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

    # Bias the amplifier from M4, a copy of M1, through the NMOS diode
    set itail $branch
    set diode [giarb::core::vgs_at [dict get $tail device] $process \
        [expr {$itail / ($finger_um * [dict get $tail fingers])}] -temp $temp -l [dict get $tail length] -vds 0.5]
    set load_fingers [load_fingers $mirror]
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
        diode $diode vcm $vcm vbe1 $vbe1 branch $branch \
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
            # and the output side loses it as the tap rises
            set low 0.70
            set high 1.0
            set ratio [expr {(sqrt(5.0) - 1) / 2}]
            while {$high - $low > 0.004} {
                set a [expr {$high - $ratio * ($high - $low)}]
                set b [expr {$low + $ratio * ($high - $low)}]
                if {[lindex [Least [margins $trial_target $points $a $fingers]] 6] \
                        < [lindex [Least [margins $trial_target $points $b $fingers]] 6]} {
                    set low $a
                } else {
                    set high $b
                }
            }
            set tap [expr {round(($low + $high) / 2 * 200) / 200.0}]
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

# MIM capacitance per unit from the kit's nominal parameters
proc giarb::amp::mim_density {kit} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $kit libs.tech combined continuous parameters_cap_nom.spice]
    if {![file isfile $path]} {
        error "no capacitor parameters at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp [format {\.param\s+%s\s*=\s*\x7b?([0-9.]+(?:[eE][-+]?[0-9]+)?)} $name] $text -> value($name)]} {
            error "$path gives no value for $name"
        }
    }
    return [list $value(sw_cap_mim_ca) [expr {$value(sw_cap_mim_dw) * 1e6}]]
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
    set gm_pair [expr {[dict get $pairop gm_id] * $branch / 2.0}]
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
    set load_width [expr {$finger_um * [load_fingers $mirror]}]
    set gates [expr {4 * $mirror_width * [dict get $m1 cgg_w] + 2 * $load_width * [dict get $loadop cgg_w]}]

    # Set the total on vg for the crossover, then Cc in whole units
    set gain_bandwidth [expr {$gm_pair * $tap * $gm_mirror * ($zb - $za)}]
    set total [expr {$gain_bandwidth / (2 * acos(-1) * [dict get $target crossover_hz])}]
    lassign [mim_density $kit] density trim
    set side [dict get $target mim_unit_um]
    set unit [expr {$density * ($side + $trim) * ($side + $trim)}]
    set units [expr {max(1, int(round(($total - $gates) / $unit)))}]
    set cc [expr {$units * $unit}]
    set predicted [expr {$gain_bandwidth / (2 * acos(-1) * ($cc + $gates))}]
    return [dict create gm_mirror $gm_mirror gm_pair $gm_pair za $za zb $zb gates $gates \
        total $total units $units unit_f $unit cc $cc crossover_hz $predicted gain_bandwidth $gain_bandwidth]
}

package provide giarb::amp 0.1
