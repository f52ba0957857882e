# Drain equaliser on M3

package require Tcl 8.6
package require giarb::physics
package require giarb::ngspice
package require giarb::tables
package require giarb::core
package require giarb::limits

namespace eval giarb::equaliser {
    namespace export fingers voltages biases margins choose_series choose_pair gain compensation loop_at supply psrr_term
    variable finger_um 4.0
}

# Whole fingers of a share of a branch, drawn as copies of the mirror
proc giarb::equaliser::Copies {name share mirror_fingers} {
    set fingers [expr {$share * $mirror_fingers}]
    if {abs($fingers - round($fingers)) > 1e-9 || round($fingers) < 1} {
        error "equaliser: the $name share $share of a branch is not a whole number of the mirror's $mirror_fingers fingers"
    }
    return [expr {int(round($fingers))}]
}

# Fingers of every device of the equaliser from the target's shares of a
# branch. The fold source must carry more than half the tail, so that the
# output device can be turned off, and no leg may carry more than half a branch.
proc giarb::equaliser::fingers {target} {
    set settings [dict get $target equaliser]
    set mirror_fingers [dict get $target mirror fingers]
    set shares [dict create]
    foreach key {reference source pullup tail} {
        set share [dict get $settings ${key}_share]
        if {![giarb::physics::decimal $share] || $share <= 0} {
            error "equaliser: the $key share \"$share\" is not a number above zero"
        }
        set leg [expr {$key eq "tail" ? $share / 2.0 : $share}]
        if {$leg > 0.5} {
            error "equaliser: the $key leg carries $leg of a branch, more than half a branch"
        }
        dict set shares $key $share
    }
    set fold [expr {[dict get $shares source] - [dict get $shares tail] / 2.0}]
    if {$fold <= 0} {
        error "equaliser: the fold source's share [dict get $shares source] does not exceed half the tail's [dict get $shares tail]"
    }

    set reference [Copies reference [dict get $shares reference] $mirror_fingers]
    set source [Copies source [dict get $shares source] $mirror_fingers]
    set pullup [Copies pullup [dict get $shares pullup] $mirror_fingers]
    set diode [dict get $settings diode_fingers]
    set tail [expr {[dict get $shares tail] / [dict get $shares reference] * $diode}]
    set output [expr {[dict get $shares pullup] / $fold * $diode}]
    foreach {name count} [list tail $tail output $output] {
        if {abs($count - round($count)) > 1e-9} {
            error "equaliser: the $name needs [format %.3g $count] fingers, not a whole number"
        }
    }
    set pfet [dict get $settings pfet]
    set nfet [dict get $settings nfet]
    return [dict create pfet $pfet nfet $nfet mirror_fingers $mirror_fingers \
        mirror_length [dict get $target mirror length] \
        reference [dict create device $pfet length [dict get $target mirror length] fingers $reference] \
        reference_diode [dict create device $nfet length [dict get $settings bias_length] fingers $diode] \
        tail [dict create device $nfet length [dict get $settings bias_length] fingers [expr {int(round($tail))}]] \
        pair [dict create device $nfet length [dict get $settings pair_length] fingers [lindex [dict get $settings pair_choices] 0]] \
        pair_choices [dict get $settings pair_choices] pair_gmid [dict get $settings pair_gmid] \
        source [dict create device $pfet length [dict get $target mirror length] fingers $source] \
        cascode [dict create device $pfet length [dict get $settings cascode_length] fingers $source] \
        diode [dict create device $nfet length [dict get $settings diode_length] fingers $diode] \
        output [dict create device $nfet length [dict get $settings diode_length] fingers [expr {int(round($output))}]] \
        pullup [dict create device $pfet length [dict get $target mirror length] fingers $pullup] \
        series [dict create device $pfet length [dict get $settings series_length] \
            fingers [lindex [dict get $settings series_choices] 0]] \
        series_choices [dict get $settings series_choices] dummies [dict get $settings dummies] \
        crossover_hz [dict get $settings crossover_hz]]
}

# Current of a copy of the mirror on vg at its own drain voltage, scaled
# from the branch that M1 carries at VDD - VBE1
proc giarb::equaliser::Copy {equaliser process temp branch vsg1 vsd1 fingers vsd} {
    set device [dict get $equaliser pfet]
    set length [dict get $equaliser mirror_length]
    set at [dict get [giarb::tables::mos $device $process -temp $temp -l $length \
        -vds [giarb::core::Clamp $vsd 0.1 0.9] -vgs $vsg1] id_w]
    set own [dict get [giarb::tables::mos $device $process -temp $temp -l $length \
        -vds [giarb::core::Clamp $vsd1 0.1 0.9] -vgs $vsg1] id_w]
    return [expr {$branch * $fingers / double([dict get $equaliser mirror_fingers]) * $at / $own}]
}

# Gate voltage of a group of fingers at a current. A short device at a
# fast, hot corner can carry its current with no gate voltage at all, and
# the tables hold no negative gate voltage, so such a device reads 0 V.
proc giarb::equaliser::Gate {group process temp current vds args} {
    variable finger_um
    set density [expr {$current / ($finger_um * [dict get $group fingers])}]
    set options [list -temp $temp -l [dict get $group length] -vds [format %.2f [giarb::core::Clamp $vds 0.1 0.9]] {*}$args]
    if {[dict get [giarb::tables::mos [dict get $group device] $process {*}$options -vgs 0.0] id_w] >= $density} {
        return 0.0
    }
    return [giarb::core::vgs_at [dict get $group device] $process $density {*}$options]
}

# Node voltages and currents of the equaliser at one point. While VBE1 is
# above VREF the amplifier balances with d3 at va, and below it the pair
# is switched to the d3 side and the output sits at ground.
proc giarb::equaliser::voltages {equaliser point} {
    set corner [dict get $point corner]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $point temp]
    set vref [dict get $point vref]
    lassign [dict get $point core] - vbe1 - - - vsg1 branch
    set vg [expr {$vdd - $vsg1}]
    set vsd1 [expr {$vdd - $vbe1}]
    set equalising [expr {$vbe1 > $vref}]

    # Bias the tail from a copy of M1 through the reference diode
    set reference [Copy $equaliser $process $temp $branch $vsg1 $vsd1 [dict get $equaliser reference fingers] 0.6]
    set bias [Gate [dict get $equaliser reference_diode] $process $temp $reference 0.5]
    set reference [Copy $equaliser $process $temp $branch $vsg1 $vsd1 [dict get $equaliser reference fingers] [expr {$vdd - $bias}]]
    set bias [Gate [dict get $equaliser reference_diode] $process $temp $reference $bias]
    set tail [expr {$reference * [dict get $equaliser tail fingers] / double([dict get $equaliser reference_diode fingers])}]

    # Place the series gate, where the output device needs its headroom
    set series [dict get $equaliser series]
    if {$equalising} {
        set vsg_series [Gate $series $process $temp $branch [expr {$vbe1 - $vref}]]
        set gate [expr {$vbe1 - $vsg_series}]
    } else {
        set vsg_series ""
        set gate 0.0
    }
    set pullup [Copy $equaliser $process $temp $branch $vsg1 $vsd1 [dict get $equaliser pullup fingers] [expr {$vdd - $gate}]]

    # Balance the output: the output device must sink the pull-up's current
    # at its own drain voltage, which sets the folded current and with it the
    # pair's split. Once handed over, the pair is switched to the d3 side.
    set output [dict get $equaliser output]
    set ratio [expr {[dict get $output fingers] / double([dict get $equaliser diode fingers])}]
    set source [dict get $equaliser source fingers]
    set fold [expr {$vg + 0.3}]
    set folded [expr {$pullup / $ratio}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set supplied [Copy $equaliser $process $temp $branch $vsg1 $vsd1 $source [expr {$vdd - $fold}]]
        set diode [Gate [dict get $equaliser diode] $process $temp $folded 0.4]
        if {$equalising} {
            set options [list -temp $temp -l [dict get $output length] -vgs $diode]
            set mirrored [expr {[dict get [giarb::tables::mos [dict get $output device] $process {*}$options \
                -vds [giarb::core::Clamp $gate 0.1 0.9]] id_w] / [dict get [giarb::tables::mos [dict get $output device] \
                $process {*}$options -vds [giarb::core::Clamp $diode 0.1 0.9]] id_w]}]
            set folded [expr {$pullup / ($ratio * $mirrored)}]
            set pair_b [expr {$supplied - $folded}]
        } else {
            set pair_b 0.0
            set folded $supplied
        }
        set cascode [Gate [dict get $equaliser cascode] $process $temp $folded [expr {$fold - $diode}]]
        set fold [expr {$vg + $cascode}]
    }
    set pair_a [expr {$tail - $pair_b}]
    if {$pair_a <= 0 || ($equalising && $pair_b <= 0)} {
        error [format "equaliser: the output cannot balance at %s, %s C, with %s A from the fold source against the tail's %s A" \
            [dict get $corner name] $temp [format %.3g $supplied] [format %.3g $tail]]
    }

    # Find the pair's split in gate voltage, the systematic offset of d3
    # against va, and the tail node, which sets the pair's body bias
    set node 0.3
    set offset 0.0
    set vgs_b ""
    for {set pass 0} {$pass < 3} {incr pass} {
        set body [list -vsb [format %.2f [giarb::core::Clamp $node 0 0.4]]]
        set vgs [Gate [dict get $equaliser pair] $process $temp $pair_a [expr {$vdd - $node}] {*}$body]
        if {$equalising} {
            set vgs_b [Gate [dict get $equaliser pair] $process $temp $pair_b [expr {$fold - $node}] {*}$body]
            set offset [expr {$vgs - $vgs_b}]
            set node [expr {$vbe1 - $vgs_b}]
        } else {
            set node [expr {$vref - $vgs}]
        }
    }
    set d3 [expr {$equalising ? $vbe1 + $offset : $vref}]

    # List each device's drain voltage. The pair's va side is off and the
    # output at ground once the amplifier has handed over.
    set devices [list \
        "equaliser reference" [expr {$vdd - $bias}] \
        "equaliser tail" $node \
        "equaliser pair, d3 side" [expr {$vdd - $node}] \
        "equaliser fold source" [expr {$vdd - $fold}] \
        "equaliser cascode" [expr {$fold - $diode}] \
        "equaliser pull-up" [expr {$vdd - $gate}]]
    if {$equalising} {
        lappend devices "equaliser pair, va side" [expr {$fold - $node}] "equaliser output" $gate
    }
    return [dict create equalising $equalising vg $vg d3 $d3 offset $offset bias $bias tail_node $node fold $fold diode $diode \
        gate $gate vsg_series $vsg_series vgs_pair $vgs vgs_b $vgs_b cascode $cascode \
        reference $reference tail $tail pair_a $pair_a pair_b $pair_b supplied $supplied folded $folded \
        pullup $pullup series_vsd [expr {$vbe1 - $vref}] devices $devices]
}

# Group, current, gate, drain and body voltage of every device of the
# equaliser while it equalises, by name. The output device sinks the
# pull-up's current.
proc giarb::equaliser::biases {equaliser point voltages} {
    if {![dict get $voltages equalising]} {
        error "equaliser: the amplifier has handed over at [dict get $point corner name], [dict get $point temp] C, so its devices have no working bias"
    }
    set vdd [dict get $point corner vdd]
    lassign [dict get $point core] - - - - - vsg1 branch
    set node [dict get $voltages tail_node]
    set fold [dict get $voltages fold]
    set bias [dict get $voltages bias]
    set diode [dict get $voltages diode]
    set gate [dict get $voltages gate]
    set result [dict create]
    foreach {name key current vgs vds vsb} [list \
            "series device" series $branch [dict get $voltages vsg_series] [dict get $voltages series_vsd] 0 \
            "equaliser reference" reference [dict get $voltages reference] $vsg1 [expr {$vdd - $bias}] 0 \
            "equaliser reference diode" reference_diode [dict get $voltages reference] $bias $bias 0 \
            "equaliser tail" tail [dict get $voltages tail] $bias $node 0 \
            "equaliser pair, d3 side" pair [dict get $voltages pair_a] [dict get $voltages vgs_pair] [expr {$vdd - $node}] $node \
            "equaliser pair, va side" pair [dict get $voltages pair_b] [dict get $voltages vgs_b] [expr {$fold - $node}] $node \
            "equaliser fold source" source [dict get $voltages supplied] $vsg1 [expr {$vdd - $fold}] 0 \
            "equaliser cascode" cascode [dict get $voltages folded] [dict get $voltages cascode] [expr {$fold - $diode}] 0 \
            "equaliser diode" diode [dict get $voltages folded] $diode $diode 0 \
            "equaliser output" output [dict get $voltages pullup] $diode $gate 0 \
            "equaliser pull-up" pullup [dict get $voltages pullup] $vsg1 [expr {$vdd - $gate}] 0] {
        dict set result $name [list [dict get $equaliser $key] $current $vgs $vds $vsb]
    }
    return $result
}

# Margins over 4 VT plus the target's margin, in the rows of the amplifier's table
proc giarb::equaliser::margins {equaliser points margin} {
    set rows {}
    foreach point $points {
        set voltages [voltages $equaliser $point]
        set need [expr {4.0 * [giarb::physics::thermal_voltage [dict get $point temp]] + $margin}]
        foreach {device vds} [dict get $voltages devices] {
            lappend rows [list [dict get $point corner name] [dict get $point temp] \
                [dict get $point corner vdd] $device $vds $need [expr {$vds - $need}]]
        }
    }
    return $rows
}

# Choose the smallest series device of the target's list that leaves the
# output device its headroom at every equalising point, since its gate
# charge couples into vref when the gate swings during start-up
proc giarb::equaliser::choose_series {equaliser points margin} {
    set best ""
    foreach fingers [dict get $equaliser series_choices] {
        set trial $equaliser
        dict set trial series fingers $fingers
        set least ""
        foreach row [margins $trial $points $margin] {
            if {[lindex $row 3] eq "equaliser output" && ($least eq "" || [lindex $row 6] < [lindex $least 6])} {
                set least $row
            }
        }
        if {$least eq ""} {
            error "equaliser: no point of the headroom table lies below the hand-over"
        }
        if {$best eq "" || [lindex $least 6] > [lindex $best 1 6]} {
            set best [list $fingers $least]
        }
        if {[lindex $least 6] >= 0} {
            return [list $fingers $least]
        }
    }
    return $best
}

# Table figures of the pair's va side at its operating point
proc giarb::equaliser::PairSide {equaliser point voltages} {
    set pair [dict get $equaliser pair]
    set node [dict get $voltages tail_node]
    return [giarb::tables::mos [dict get $pair device] [dict get $point corner process] -temp [dict get $point temp] \
        -l [dict get $pair length] -vds [giarb::core::Clamp [expr {[dict get $voltages fold] - $node}] 0.1 0.9] \
        -vsb [giarb::core::Clamp $node 0 0.4] -vgs [dict get $voltages vgs_b]]
}

# Choose the fewest pair fingers of the target's list that reach the
# target's gm/ID at a point, the typical one
proc giarb::equaliser::choose_pair {equaliser point gmid} {
    set corner [dict get $point corner]
    foreach fingers [dict get $equaliser pair_choices] {
        dict set equaliser pair fingers $fingers
        set op [PairSide $equaliser $point [voltages $equaliser $point]]
        if {[dict get $op gm_id] >= $gmid} {
            return [list $fingers [dict get $op gm_id]]
        }
    }
    error [format "equaliser: no pair of %s fingers reaches gm/ID of %s at %s, %s C" \
        [join [dict get $equaliser pair_choices] ", "] $gmid [dict get $corner name] [dict get $point temp]]
}

# Small-signal figures of the amplifier at one point: the pair's gm, the
# output's transconductance from the input, the output resistance on the
# series gate, the DC gain, and the series device's gm, gate capacitance
# and the conductance at d3
proc giarb::equaliser::gain {equaliser point} {
    variable finger_um
    set voltages [voltages $equaliser $point]
    if {![dict get $voltages equalising]} {
        error "equaliser: the amplifier has handed over at [dict get $point corner name], [dict get $point temp] C, so it has no gain"
    }
    set process [dict get $point corner process]
    set vdd [dict get $point corner vdd]
    set temp [dict get $point temp]
    lassign [dict get $point core] - - - - - vsg1

    # Read each device at its operating point
    set pairop [PairSide $equaliser $point $voltages]
    set gm_pair [expr {[dict get $pairop gm_id] * [dict get $voltages pair_b]}]
    set output [dict get $equaliser output]
    set ratio [expr {[dict get $output fingers] / double([dict get $equaliser diode fingers])}]
    set outop [giarb::tables::mos [dict get $output device] $process -temp $temp -l [dict get $output length] \
        -vds [giarb::core::Clamp [dict get $voltages gate] 0.1 0.9] -vgs [dict get $voltages diode]]
    set g_output [giarb::core::conductance $outop [expr {$ratio * [dict get $voltages folded]}]]
    set pullop [giarb::tables::mos [dict get $equaliser pfet] $process -temp $temp -l [dict get $equaliser mirror_length] \
        -vds [giarb::core::Clamp [expr {$vdd - [dict get $voltages gate]}] 0.1 0.9] -vgs $vsg1]
    set g_pullup [giarb::core::conductance $pullop [dict get $voltages pullup]]
    set refop [giarb::tables::mos [dict get $equaliser pfet] $process -temp $temp -l [dict get $equaliser mirror_length] \
        -vds [giarb::core::Clamp [expr {$vdd - [dict get $voltages bias]}] 0.1 0.9] -vgs $vsg1]
    set g_reference [giarb::core::conductance $refop [dict get $voltages reference]]

    # Follow the series gate into d3. The series device's own conductance
    # and M3's share its gm, so d3 follows sg with a gain under one.
    set series [dict get $equaliser series]
    set seriesop [giarb::tables::mos [dict get $series device] $process -temp $temp -l [dict get $series length] \
        -vds [giarb::core::Clamp [dict get $voltages series_vsd] 0.1 0.9] -vgs [dict get $voltages vsg_series]]
    lassign [dict get $point core] - - - - - - branch
    set gm_series [expr {[dict get $seriesop gm_id] * $branch}]
    set m3op [giarb::tables::mos [dict get $equaliser pfet] $process -temp $temp -l [dict get $equaliser mirror_length] \
        -vds [giarb::core::Clamp [expr {$vdd - [dict get $voltages d3]}] 0.1 0.9] -vgs $vsg1]
    set g3 [giarb::core::conductance $m3op $branch]
    set follower [expr {$gm_series / ($gm_series + [giarb::core::conductance $seriesop $branch] + $g3)}]

    # Half the pair's signal current reaches the fold, and the output
    # mirror multiplies it
    set transconductance [expr {$ratio * $gm_pair / 2.0}]
    set resistance [expr {1.0 / ($g_output + $g_pullup)}]
    return [dict create gm_pair $gm_pair transconductance $transconductance resistance $resistance \
        dc_gain [expr {$transconductance * $resistance}] follower $follower gm_series $gm_series \
        g_d3 [expr {$gm_series + [giarb::core::conductance $seriesop $branch] + $g3}] \
        series_gates [expr {$finger_um * [dict get $series fingers] * [dict get $seriesop cgg_w]}] \
        loop_gain [expr {$transconductance * $resistance * $follower}] g_output $g_output g_pullup $g_pullup \
        g_reference $g_reference output_ratio $ratio \
        tail_ratio [expr {[dict get $equaliser tail fingers] / double([dict get $equaliser reference_diode fingers])}] \
        voltages $voltages]
}

# MIM units on the series gate for the target's crossover of the auxiliary
# loop. The series device follows its gate into d3, so the loop is the
# amplifier's transconductance into the capacitance on the gate, times the
# follower's gain.
proc giarb::equaliser::compensation {equaliser point unit} {
    set figures [gain $equaliser $point]
    set pi [expr {acos(-1)}]
    set loop [expr {[dict get $figures transconductance] * [dict get $figures follower]}]
    set total [expr {$loop / (2 * $pi * [dict get $equaliser crossover_hz])}]
    set units [expr {max(1, int(round($total / $unit)))}]
    set farads [expr {$units * $unit}]
    return [dict create units $units farads $farads crossover_hz [expr {$loop / (2 * $pi * $farads)}] \
        dc_gain [dict get $figures dc_gain] loop_gain [dict get $figures loop_gain] \
        transconductance [dict get $figures transconductance]]
}

# Loop gain of the equaliser at one corner and temperature, broken at the
# series gate sg. The MIM units on sg set the dominant pole, with the series
# gate's own capacitance, which d3 follows, counted for the part that d3
# does not follow. The other poles sit at the diode node ek, at the fold
# node ef and at d3, where the series gate's capacitance also feeds sg
# forward into a zero. Fails above the hand-over, where the loop is open.
proc giarb::equaliser::loop_at {sizing target corner temp} {
    variable finger_um
    set equaliser [dict get $sizing equaliser]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set pi [expr {acos(-1)}]
    set built [giarb::core::built_point $sizing $corner $temp]
    set point [dict create corner $corner temp $temp core [dict get $built point] vref [dict get $sizing core vref]]
    set figures [gain $equaliser $point]
    set voltages [dict get $figures voltages]
    set folded [dict get $voltages folded]

    # Add up the capacitance on sg
    set compensation [dict get $equaliser compensation]
    set unit [giarb::ngspice::mim_unit [dict get $target kit] [dict get $compensation side_um] [dict get $corner passive]]
    set follower [dict get $figures follower]
    set series_gates [dict get $figures series_gates]
    set capacitance [expr {[dict get $compensation units] * $unit + (1.0 - $follower) * $series_gates}]
    set gain_bandwidth [expr {[dict get $figures transconductance] * $follower / (2 * $pi * $capacitance)}]

    # Place d3 with the pair's gate on it
    set pair [dict get $equaliser pair]
    set node [dict get $voltages tail_node]
    set pairop [giarb::tables::mos [dict get $pair device] $process -temp $temp -l [dict get $pair length] \
        -vds [giarb::core::Clamp [expr {$vdd - $node}] 0.1 0.9] -vsb [giarb::core::Clamp $node 0 0.4] \
        -vgs [dict get $voltages vgs_pair]]
    set d3_gates [expr {$finger_um * [dict get $pair fingers] * [dict get $pairop cgg_w]}]
    set d3 [expr {[dict get $figures g_d3] / (2 * $pi * ($series_gates + $d3_gates))}]
    set d3_zero [expr {[dict get $figures gm_series] / (2 * $pi * $series_gates)}]

    # Place ef. The tables hold no source capacitance, so the cascode's
    # whole gate capacitance stands for it, and its body effect is left out.
    set cascode [dict get $equaliser cascode]
    set op [giarb::tables::mos [dict get $cascode device] $process -temp $temp -l [dict get $cascode length] \
        -vds [giarb::core::Clamp [expr {[dict get $voltages fold] - [dict get $voltages diode]}] 0.1 0.9] \
        -vgs [dict get $voltages cascode]]
    set ef [expr {([dict get $op gm_id] * $folded + [giarb::core::conductance $op $folded]) \
        / (2 * $pi * $finger_um * [dict get $cascode fingers] * [dict get $op cgg_w])}]

    # Place ek, the diode with the output's gates
    set diode [dict get $equaliser diode]
    set output [dict get $equaliser output]
    set diode_op [giarb::tables::mos [dict get $diode device] $process -temp $temp -l [dict get $diode length] \
        -vds [giarb::core::Clamp [dict get $voltages diode] 0.1 0.9] -vgs [dict get $voltages diode]]
    set output_op [giarb::tables::mos [dict get $output device] $process -temp $temp -l [dict get $output length] \
        -vds [giarb::core::Clamp [dict get $voltages gate] 0.1 0.9] -vgs [dict get $voltages diode]]
    set ek_gates [expr {$finger_um * ([dict get $diode fingers] * [dict get $diode_op cgg_w] \
        + [dict get $output fingers] * [dict get $output_op cgg_w])}]
    set ek [expr {([dict get $diode_op gm_id] * $folded + [giarb::core::conductance $diode_op $folded]) / (2 * $pi * $ek_gates)}]

    set dc_gain [dict get $figures loop_gain]
    set margin [giarb::physics::phase_margin $gain_bandwidth [list $ek $ef $d3] [list $d3_zero] $dc_gain]
    return [dict create pm_deg [dict get $margin pm_deg] crossover_hz [dict get $margin crossover_hz] \
        gain_bandwidth_hz $gain_bandwidth dc_gain $dc_gain \
        poles [list sg [expr {$gain_bandwidth / $dc_gain}] ek $ek ef $ef d3 $d3] zeros [list d3 $d3_zero] \
        corner [dict get $corner name] temp $temp capacitance $capacitance follower $follower]
}

# Supply current of the equaliser at one point: the reference, the d3 side
# of the pair, the fold source and the pull-up
proc giarb::equaliser::supply {equaliser point} {
    set voltages [voltages $equaliser $point]
    return [expr {[dict get $voltages reference] + [dict get $voltages pair_a] \
        + [dict get $voltages supplied] + [dict get $voltages pullup]}]
}

# Error of d3 against va for a volt on the supply. The copies on vg all
# move together and cancel at the balanced output, which leaves the own
# conductance of the pull-up and of the reference through the tail. The
# amplifier's finite gain divides it by one plus the gain.
proc giarb::equaliser::psrr_term {figures} {
    set imbalance [expr {[dict get $figures g_pullup] \
        + [dict get $figures output_ratio] * [dict get $figures tail_ratio] * [dict get $figures g_reference] / 2.0}]
    set resistance [dict get $figures resistance]
    return [expr {$imbalance * $resistance / (1.0 + [dict get $figures dc_gain])}]
}

package provide giarb::equaliser 0.1
