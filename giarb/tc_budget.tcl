# TC budget by cause

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::core
package require giarb::amp

namespace eval giarb::tcbudget {
    namespace export curve budget causes table choose amplifier

    # Causes in the order that they are added
    variable causes {curvature beta resistors mirror handover offset}

    # Search of a best R2/R1 either side of the built or first one, in
    # golden-section steps, which narrow it to under 1e-9 of the ratio
    variable search_span 0.04
    variable search_steps 50
}

# Causes, in order
proc giarb::tcbudget::causes {} {
    variable causes
    return $causes
}

# Main amplifier of a sizing, as the offset needs it
proc giarb::tcbudget::amplifier {sizing} {
    set amplifier [dict create pair [dict get $sizing pair] tail [dict get $sizing tail] \
        load [dict get $sizing load] mirror [dict get $sizing mirror] tap [dict get $sizing tap] \
        r3_over_r1 [dict get $sizing r3_over_r1]]
    dict set amplifier mirror fingers [dict get $sizing core mirror fingers]
    return $amplifier
}

# Systematic offset of the main amplifier, as the shift of VREF that it
# gives. The output-side input device sits at vg and the mirror side at the
# diode's drain, so their drain voltages differ, and the loop settles with
# the taps apart by that difference times the output conductances over the
# pair's gm. The taps' difference reaches vref with R3 over k (Zb - Za).
proc giarb::tcbudget::Offset {amplifier vref corner temp point r1 r2} {
    set process [dict get $corner process]
    set tap [dict get $amplifier tap]
    set fingers [dict get $amplifier pair fingers]
    set at [dict create corner $corner temp $temp core $point vref $vref]
    set voltages [giarb::amp::Voltages $amplifier $at $tap $fingers]

    # Conductances at the output-side devices
    set pair [dict get $amplifier pair]
    set load [dict get $amplifier load]
    set half [expr {[dict get $voltages itail] / 2.0}]
    set vg [dict get $voltages vg]
    set tail [dict get $voltages tail]
    set pairop [giarb::tables::mos [dict get $pair device] $process -temp $temp -l [dict get $pair length] \
        -vds [giarb::core::Clamp [expr {$vg - $tail}] 0.1 0.9] -vsb [giarb::core::Clamp $tail 0 0.4] \
        -vgs [dict get $voltages vgs_pair]]
    set loadop [giarb::tables::mos [dict get $load device] $process -temp $temp -l [dict get $load length] \
        -vds [giarb::core::Clamp [dict get $voltages vsg1] 0.1 0.9] -vgs [dict get $voltages vsg_load]]
    set gm [expr {[dict get $pairop gm_id] * $half}]
    set conductance [expr {[giarb::core::conductance $pairop $half] + [giarb::core::conductance $loadop $half]}]
    set spread [expr {$vg - [dict get $voltages mir]}]

    # Gain from the taps to vref
    lassign $point - - - - current
    set vt [giarb::physics::thermal_voltage $temp]
    set re [expr {$vt / $current}]
    set za [expr {1.0 / (1.0 / $r2 + 1.0 / $re)}]
    set zb [expr {1.0 / (1.0 / $r2 + 1.0 / ($r1 + $re))}]
    set r3 [expr {[dict get $amplifier r3_over_r1] * $r1}]
    return [expr {$r3 / ($tap * ($zb - $za)) * $spread * $conductance / $gm}]
}

# Parts of VREF over the bench's temperatures at one corner and way, per
# unit R3/R1: VA and the R1 drop without the pnp's alpha, the alpha terms,
# the mirror ratio below and above the hand-over, and the offset's shift of
# VREF in volts
proc giarb::tcbudget::curve {core amplifier corner way temps} {
    set unit [dict get $core unit]
    set process [dict get $corner process]
    set passive [dict get $corner passive]
    set units [dict get $core emitter_ratio]
    set vref [dict get $core vref]
    set rows {}
    foreach temp $temps {
        set point [giarb::core::Point $core $corner $temp $way]
        lassign $point - va drop ratio current

        # Take alpha out of both VBEs
        set vt [giarb::physics::thermal_voltage $temp]
        set beta1 [giarb::tables::beta $unit $process -temp $temp -ie $current -passive $passive]
        set beta2 [giarb::tables::beta $unit $process -temp $temp -ie [expr {$current / $units}] -passive $passive]
        set alpha1 [expr {log($beta1 / ($beta1 + 1.0))}]
        set alpha2 [expr {log($beta2 / ($beta2 + 1.0))}]

        # Split the mirror ratio at the hand-over
        set below [expr {$va > $vref ? $ratio : 1.0}]
        set above [expr {$va > $vref ? 1.0 : $ratio}]

        # Shift VREF by the amplifier's offset at the corner's own resistors
        set factor [giarb::core::PassiveFactor $core $process $passive $temp $way]
        set r1 [expr {[dict get $core r1_ohm] * $factor}]
        set r2 [expr {[dict get $core r2_ohm] * $factor}]
        set offset [Offset $amplifier $vref $corner $temp $point $r1 $r2]

        lappend rows [dict create temp $temp va [expr {$va - $vt * $alpha1}] drop [expr {$drop - $vt * ($alpha1 - $alpha2)}] \
            alpha_va [expr {$vt * $alpha1}] alpha_drop [expr {$vt * ($alpha1 - $alpha2)}] \
            below $below above $above offset $offset]
    }
    return $rows
}

# VREF over temperature with some causes in place, at an R2/R1
proc giarb::tcbudget::Vref {rows ratio r3_ratio included} {
    set values {}
    foreach row $rows {
        set va [dict get $row va]
        set drop [dict get $row drop]
        if {"beta" in $included} {
            set va [expr {$va + [dict get $row alpha_va]}]
            set drop [expr {$drop + [dict get $row alpha_drop]}]
        }
        set mirror 1.0
        if {"mirror" in $included} {
            set mirror [expr {$mirror * [dict get $row below]}]
        }
        if {"handover" in $included} {
            set mirror [expr {$mirror * [dict get $row above]}]
        }
        set value [expr {$mirror * $r3_ratio * ($va / $ratio + $drop)}]
        if {"offset" in $included} {
            set value [expr {$value + [dict get $row offset]}]
        }
        lappend values $value
    }
    return $values
}

# Least of a function of R2/R1 over a span either side of a ratio, by
# golden section on 1/R2/R1. The box is a largest less a least of terms
# linear in 1/R2/R1, so it has one minimum there.
proc giarb::tcbudget::Least {function ratio} {
    variable search_span
    variable search_steps
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set low [expr {1.0 / ($ratio * (1.0 + $search_span))}]
    set high [expr {1.0 / ($ratio * (1.0 - $search_span))}]
    set a [expr {$high - $golden * ($high - $low)}]
    set b [expr {$low + $golden * ($high - $low)}]
    set fa [{*}$function [expr {1.0 / $a}]]
    set fb [{*}$function [expr {1.0 / $b}]]
    for {set step 0} {$step < $search_steps} {incr step} {
        if {$fa < $fb} {
            set high $b
            set b $a
            set fb $fa
            set a [expr {$high - $golden * ($high - $low)}]
            set fa [{*}$function [expr {1.0 / $a}]]
        } else {
            set low $a
            set a $b
            set fa $fb
            set b [expr {$low + $golden * ($high - $low)}]
            set fb [{*}$function [expr {1.0 / $b}]]
        }
    }
    if {$fa < $fb} {
        return [list [expr {1.0 / $a}] $fa]
    }
    return [list [expr {1.0 / $b}] $fb]
}

# Box TC with some causes in place, at an R2/R1
proc giarb::tcbudget::BoxAt {rows r3_ratio included span ratio} {
    return [giarb::core::tc_box [Vref $rows $ratio $r3_ratio $included] $span]
}

# Box TC with some causes in place. Until the resistors are among them,
# R2/R1 sits at the best ratio for the curve.
proc giarb::tcbudget::Box {rows ratio r3_ratio included span} {
    if {"resistors" in $included} {
        return [BoxAt $rows $r3_ratio $included $span $ratio]
    }
    return [lindex [Least [list giarb::tcbudget::BoxAt $rows $r3_ratio $included $span] $ratio] 1]
}

# Worst box over sets of rows at an R2/R1, with every cause in place
proc giarb::tcbudget::WorstAt {sets r3_ratio included span ratio} {
    set worst 0.0
    foreach rows $sets {
        set worst [expr {max($worst, [BoxAt $rows $r3_ratio $included $span $ratio])}]
    }
    return $worst
}

# Budget of the box TC at one corner and way, by cause, added in an order.
# The curvature comes first and is the box of the core without the pnp's
# alpha, mirror error, offset or resistor model at its own best R2/R1. Each
# later cause gives the rise of the box when it is added, and the parts sum
# to the box with every cause in place.
proc giarb::tcbudget::budget {sizing corner way limits {order ""}} {
    variable causes
    if {$order eq ""} {
        set order [lrange $causes 1 end]
    }
    if {[lsort $order] ne [lsort [lrange $causes 1 end]]} {
        error "a budget order must hold each of [join [lrange $causes 1 end] {, }] once, got \"$order\""
    }
    if {$way ni {flat kit}} {
        error "a budget takes the flat or the kit way, not \"$way\""
    }
    lassign [giarb::limits::temperature_range $limits] low high
    set span [expr {$high - $low}]
    set rows [curve [giarb::core::built_core $sizing] [amplifier $sizing] $corner $way [giarb::core::tc_temps $low $high]]
    set ratio [dict get $sizing r2_over_r1]
    set r3_ratio [dict get $sizing r3_over_r1]

    # Add the causes in turn
    set included {}
    set previous [Box $rows $ratio $r3_ratio $included $span]
    set lines [dict create curvature $previous]
    foreach cause $order {
        lappend included $cause
        set box [Box $rows $ratio $r3_ratio $included $span]
        dict set lines $cause [expr {$box - $previous}]
        set previous $box
    }
    return [dict create lines $lines total $previous \
        vref [Vref $rows $ratio $r3_ratio $included] temps [lmap row $rows {dict get $row temp}]]
}

# R2/R1 with the least worst box of both ways, with every cause of the
# budget in place, searched either side of a first ratio. The corners of the
# specification bind, and until the block is extracted they are held both
# with the emitter access resistance and without it, as the schematic has
# none. The crossings join them only while the worst box of all stays under
# the lower TC limit less the target's own margin, because a crossing that
# cannot hold that margin would push a corner of the specification toward
# its limit. Returns the ratio, its worst box over the specification's
# corners, its worst box over every corner with the access resistance, and
# whether the crossings were held.
proc giarb::tcbudget::choose {core amplifier limits first margin} {
    lassign [giarb::limits::temperature_range $limits] low high
    set span [expr {$high - $low}]
    set temps [giarb::core::tc_temps $low $high]
    set bare $core
    dict set bare re1 0.0
    dict set bare re2 0.0

    # Sort the conditions into the specification's and the crossings
    set binding {}
    foreach corner [giarb::limits::corners $limits] {
        lappend binding [list [dict get $corner process] [dict get $corner passive]]
    }
    set spec {}
    set crossings {}
    foreach corner [giarb::core::tc_corners $limits] {
        foreach way {flat kit} {
            set rows [curve $core $amplifier $corner $way $temps]
            if {[list [dict get $corner process] [dict get $corner passive]] in $binding} {
                lappend spec $rows [curve $bare $amplifier $corner $way $temps]
            } else {
                lappend crossings $rows
            }
        }
    }

    # Hold the crossings as well while they keep the margin
    set r3_ratio [dict get $amplifier r3_over_r1]
    set limit [expr {min([giarb::limits::bound $limits tc max], [giarb::limits::bound $limits tc_kit max]) - $margin}]
    lassign [Pick $spec $crossings $r3_ratio $limit $first $span] ratio held
    set included [lrange [causes] 1 end]
    set with_access [lmap {rows -} $spec {set rows}]
    return [list $ratio [WorstAt $spec $r3_ratio $included $span $ratio] \
        [WorstAt [concat $with_access $crossings] $r3_ratio $included $span $ratio] $held]
}

# R2/R1 for the least worst box over the specification's curves and the
# crossings' together, while that worst stays at or under a limit, or else
# over the specification's alone. Returns the ratio and whether the
# crossings were held.
proc giarb::tcbudget::Pick {spec crossings r3_ratio limit first span} {
    set included [lrange [causes] 1 end]
    lassign [Least [list giarb::tcbudget::WorstAt [concat $spec $crossings] $r3_ratio $included $span] $first] ratio worst
    if {$worst <= $limit} {
        return [list $ratio 1]
    }
    return [list [lindex [Least [list giarb::tcbudget::WorstAt $spec $r3_ratio $included $span] $first] 0] 0]
}

# Budgets of a sizing at every transistor and passive corner and both ends
# of the supply range, both ways, as rows of process, passive, supply, way,
# the line of each cause and the total
proc giarb::tcbudget::table {sizing limits} {
    variable causes
    set rows {}
    foreach corner [giarb::core::tc_corners $limits] {
        foreach way {flat kit} {
            set budget [budget $sizing $corner $way $limits]
            set row [list [dict get $corner process] [dict get $corner passive] [dict get $corner vdd] $way]
            foreach cause $causes {
                lappend row [dict get $budget lines $cause]
            }
            lappend rows [concat $row [dict get $budget total]]
        }
    }
    return $rows
}

package provide giarb::tcbudget 0.1
