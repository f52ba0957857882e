# Banba core solver

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::limits

namespace eval giarb::core {
    namespace export solve vgs_at tc_box quantize vref_curve conductance emitter_resistance built_point
    variable temp_step 5
    variable vgs_cache
    array set vgs_cache {}
}

# VGS (magnitude) at which a device carries a current density, by bisection on the table
proc giarb::core::vgs_at {device corner density args} {
    variable vgs_cache
    set key [list $device $corner $density {*}$args]
    if {[info exists vgs_cache($key)]} {
        return $vgs_cache($key)
    }
    set low 0.05
    set high 1.15
    set at_high [dict get [giarb::tables::mos $device $corner {*}$args -vgs $high] id_w]
    if {$density <= 0 || $density > $at_high} {
        error "$device at $corner cannot carry [format %.3g $density] A/um within VGS of $high V ($args)"
    }
    for {set step 0} {$step < 24} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [dict get [giarb::tables::mos $device $corner {*}$args -vgs $middle] id_w]
        if {$value < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs_cache($key) [expr {($low + $high) / 2.0}]
    return $vgs_cache($key)
}

# Output conductance of a device that carries a current, from its table figures
proc giarb::core::conductance {op current} {
    return [expr {[dict get $op gm_id] * $current / [dict get $op gm_gds]}]
}

# Small-signal resistance of a pnp unit's emitter
proc giarb::core::emitter_resistance {unit process temp current} {
    set step 0.01
    set high [giarb::tables::vbe $unit $process -temp $temp -ie [expr {$current * (1 + $step)}]]
    set low [giarb::tables::vbe $unit $process -temp $temp -ie [expr {$current * (1 - $step)}]]
    return [expr {($high - $low) / (2 * $step * $current)}]
}

# Clamp a bias onto the table's axis
proc giarb::core::Clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Box temperature coefficient in ppm/C of a list of values over a span in C
proc giarb::core::tc_box {values span} {
    if {[llength $values] < 2} {
        error "a box TC needs at least two values, got [llength $values]"
    }
    if {$span <= 0} {
        error "a box TC needs a positive temperature span, got $span"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "box TC input \"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    if {$mean <= 0} {
        error "box TC input has a mean of $mean, not above zero"
    }
    set sorted [lsort -real $values]
    return [expr {([lindex $sorted end] - [lindex $sorted 0]) / ($mean * $span) * 1e6}]
}

# Kit resistor factor R(T)/R(tnom) from the body's coefficients
proc giarb::core::KitFactor {coefficients temp} {
    set delta [expr {$temp - [dict get $coefficients body_tnom]}]
    return [expr {1.0 + [dict get $coefficients body_tc1] * $delta + [dict get $coefficients body_tc2] * $delta * $delta}]
}

# VBE difference of one unit against the ratio of units at the same total current
proc giarb::core::DeltaVbe {unit corner temp current ratio} {
    return [expr {[giarb::tables::vbe $unit $corner -temp $temp -ie $current] \
        - [giarb::tables::vbe $unit $corner -temp $temp -ie [expr {$current / $ratio}]]}]
}

# Core quantities of one corner at one temperature, with flat resistors or
# with the kit's coefficient: the temperature, VBE1, the VBE difference, the
# mirror ratio I3/I1, the PTAT current, VSG of M1 and the branch current
proc giarb::core::Point {core corner temp way} {
    set unit [dict get $core unit]
    set ratio [dict get $core emitter_ratio]
    set r1 [dict get $core r1_ohm]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set mirror [dict get $core mirror]
    set device [dict get $mirror device]
    set width [expr {4.0 * [dict get $mirror fingers]}]
    set factor 1.0
    if {$way eq "kit"} {
        set coefficients [giarb::tables::kit_coefficients [dict get $core resistor] $process [dict get $corner passive]]
        set factor [KitFactor $coefficients $temp]
    }

    lassign [Ptat $unit $process $temp [expr {$r1 * $factor}] $ratio [dict get $core ptat_current]] current delta
    set vbe1 [giarb::tables::vbe $unit $process -temp $temp -ie $current]

    # Compare M3 with M1 at the same gate voltage
    set branch [expr {$current + $vbe1 / ([dict get $core r2_ohm] * $factor)}]
    set vsd1 [Clamp [expr {$vdd - $vbe1}] 0.1 0.9]
    set vsg [vgs_at $device $process [expr {$branch / $width}] \
        -temp $temp -l [dict get $mirror length] -vds $vsd1]
    set ratio [MirrorRatio $core $process $temp $vdd $vbe1 $vsg]
    return [list $temp $vbe1 $delta $ratio $current $vsg $branch]
}

# Core quantities of a sizing at one corner and temperature, with its
# built resistors at the corner's own sheet resistance. Returns R1, R2 and
# the point as Point gives it.
proc giarb::core::built_point {sizing corner temp} {
    set segment [dict get $sizing segment]
    set ohms [giarb::tables::resistance [dict get $sizing resistor] [dict get $corner process] \
        [dict get $corner passive] -temp $temp -l [dict get $segment length_um]]
    set core [dict get $sizing core]
    dict set core r1_ohm [expr {[dict get $segment units] * $ohms}]
    dict set core r2_ohm [expr {[dict get $sizing r2_over_r1] * [dict get $core r1_ohm]}]
    return [dict create r1 [dict get $core r1_ohm] r2 [dict get $core r2_ohm] point [Point $core $corner $temp flat]]
}

# Mirror ratio I3/I1. The drain equaliser holds M3 at the drain voltage of M1
# while VBE1 is above VREF, so the ratio is one there. Below, the series
# device is fully on, M3 sits at VDD - VREF and M1 at VDD - VBE1, and the
# ratio is that of the table's currents at the two drain voltages.
proc giarb::core::MirrorRatio {core process temp vdd vbe1 vsg} {
    set vref [dict get $core vref]
    if {[dict exists $core equalised] && [dict get $core equalised] && $vbe1 > $vref} {
        return 1.0
    }
    set mirror [dict get $core mirror]
    set device [dict get $mirror device]
    set length [dict get $mirror length]
    set vsd1 [Clamp [expr {$vdd - $vbe1}] 0.1 0.9]
    set vsd3 [Clamp [expr {$vdd - $vref}] 0.1 0.9]
    set i1 [dict get [giarb::tables::mos $device $process -temp $temp -l $length -vds $vsd1 -vgs $vsg] id_w]
    set i3 [dict get [giarb::tables::mos $device $process -temp $temp -l $length -vds $vsd3 -vgs $vsg] id_w]
    return [expr {$i3 / $i1}]
}

# Solve the PTAT current through R1, which depends weakly on itself through
# the VBE difference. Returns the current and the VBE difference.
proc giarb::core::Ptat {unit corner temp r1 ratio start} {
    set current $start
    for {set pass 0} {$pass < 4} {incr pass} {
        set delta [DeltaVbe $unit $corner $temp $current $ratio]
        set current [expr {$delta / $r1}]
    }
    return [list $current $delta]
}

# Core quantities of one corner over temperature: VBE1, the VBE difference
# and the mirror ratio I3/I1, both with the simulator's flat resistors and
# with the kit's coefficient on plain ones
proc giarb::core::Sweep {core corner} {
    variable temp_step
    lassign [dict get $core temps] low high
    set result [dict create]
    foreach way {flat kit} {
        set rows {}
        for {set temp $low} {$temp <= $high} {incr temp $temp_step} {
            lappend rows [Point $core $corner $temp $way]
        }
        dict set result $way $rows
    }
    return $result
}

# VREF over temperature for an R2/R1 and R3/R1, from a corner's sweep
proc giarb::core::vref_curve {rows r2_over_r1 r3_over_r1} {
    set values {}
    foreach row $rows {
        lassign $row temp vbe1 delta mirror
        lappend values [expr {$mirror * $r3_over_r1 * ($vbe1 / $r2_over_r1 + $delta)}]
    }
    return $values
}

# Worst box TC over the corners and supplies, both ways, for one R2/R1
proc giarb::core::Worst {sweeps ratio span} {
    set worst 0.0
    dict for {name supplies} $sweeps {
        dict for {vdd sweep} $supplies {
            foreach way {flat kit} {
                set tc [tc_box [vref_curve [dict get $sweep $way] $ratio 1.0] $span]
                set worst [expr {max($worst, $tc)}]
            }
        }
    }
    return $worst
}

# Nearest value that a series string of unit segments and up to two groups
# of two to four parallel segments can take, in units. Returns the value and
# the groups (1 for a single segment, k for k segments in parallel).
proc giarb::core::quantize {units} {
    if {![string is double -strict $units] || $units < 1} {
        error "a resistor of \"$units\" units cannot be built from whole segments"
    }
    set fractions [list {0.0 {}}]
    foreach first {2 3 4} {
        lappend fractions [list [expr {1.0 / $first}] [list $first]]
        foreach second {2 3 4} {
            if {$second >= $first} {
                lappend fractions [list [expr {1.0 / $first + 1.0 / $second}] [list $first $second]]
            }
        }
    }
    set best ""
    foreach whole [list [expr {int(floor($units))}] [expr {int(floor($units)) + 1}]] {
        foreach fraction $fractions {
            lassign $fraction part groups
            set value [expr {$whole + $part}]
            if {$whole < 1} {
                continue
            }
            set error [expr {abs($value - $units)}]
            set count [expr {$whole + [::tcl::mathop::+ 0 {*}$groups]}]
            if {$best eq "" || $error < [lindex $best 0] - 1e-12 \
                    || (abs($error - [lindex $best 0]) <= 1e-12 && $count < [lindex $best 3])} {
                set best [list $error $value [concat [lrepeat $whole 1] $groups] $count]
            }
        }
    }
    return [lrange $best 1 2]
}

# Solve the core of a target at every corner of its limits
proc giarb::core::solve {target limits unit} {
    set ratio [dict get $target emitter_ratio]
    set current [dict get $target ptat_current]
    set resistor [dict get $target resistor]
    set nominal [Nominal $limits]
    set temp0 [dict get $nominal temp]
    set process [dict get $nominal process]
    set vref [expr {([giarb::limits::bound $limits vref min] + [giarb::limits::bound $limits vref max]) / 2.0}]

    # Set R1 from the VBE difference at the PTAT current
    set delta [DeltaVbe $unit $process $temp0 $current $ratio]
    set r1 [expr {$delta / $current}]

    # Take the VBE slope along the PTAT current that R1 sets
    set ptat [list giarb::core::PtatCurrent $unit $process $ratio $r1 $current]
    set slope [giarb::tables::vbe_slope $unit $process -temp $temp0 -current $ptat]
    set low [lindex [Ptat $unit $process [expr {$temp0 - 1}] $r1 $ratio $current] 1]
    set high [lindex [Ptat $unit $process [expr {$temp0 + 1}] $r1 $ratio $current] 1]
    set delta_slope [expr {($high - $low) / 2.0}]
    set first_ratio [expr {-$slope / $delta_slope}]

    # Collect the core
    set core [dict create unit $unit emitter_ratio $ratio r1_ohm $r1 r2_ohm [expr {$first_ratio * $r1}] \
        resistor $resistor ptat_current $current vref $vref mirror [dict get $target mirror] \
        temps [giarb::limits::temperature_range $limits] equalised [dict exists $target equaliser]]
    lassign [dict get $core temps] tlow thigh
    set span [expr {$thigh - $tlow}]

    # Sweep every corner at both ends of the supply range, because the
    # mirror ratio above the hand-over follows the supply
    set sweeps [dict create]
    foreach corner [giarb::limits::corners $limits] {
        foreach vdd [lsort -unique -real [giarb::limits::supply_range $limits]] {
            dict set corner vdd $vdd
            dict set sweeps [dict get $corner name] $vdd [Sweep $core $corner]
        }
    }

    # Choose R2/R1 for the least worst TC of both ways
    set best ""
    for {set index -150} {$index <= 150} {incr index} {
        set trial [expr {$first_ratio * (1.0 + $index * 0.001)}]
        set worst [Worst $sweeps $trial $span]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $trial $worst]
        }
    }
    lassign $best chosen_ratio predicted_worst

    # Set R3 for the nominal VREF at the typical corner
    dict set core r2_ohm [expr {$chosen_ratio * $r1}]
    set typical [Point $core $nominal $temp0 flat]
    set one [lindex [vref_curve [list $typical] $chosen_ratio 1.0] 0]
    set r3_ratio [expr {$vref / $one}]
    dict set core typical $typical

    dict set core r2_over_r1 $chosen_ratio
    dict set core r3_over_r1 $r3_ratio
    dict set core first_ratio $first_ratio
    dict set core vbe_slope $slope
    dict set core delta_slope $delta_slope
    dict set core delta_vbe $delta
    dict set core predicted_worst_tc $predicted_worst
    dict set core sweeps $sweeps
    dict set core span $span
    return $core
}

# PTAT current at a temperature with flat resistors
proc giarb::core::PtatCurrent {unit corner ratio r1 start temp} {
    return [lindex [Ptat $unit $corner $temp $r1 $ratio $start] 0]
}

# The corner that the vref row names
proc giarb::core::Nominal {limits} {
    set row [giarb::limits::spec $limits vref]
    if {![dict exists $row corners] || [llength [dict get $row corners]] != 1} {
        error "the vref row names no single corner"
    }
    return [giarb::limits::corner $limits [lindex [dict get $row corners] 0] "the vref row"]
}

package provide giarb::core 0.1
