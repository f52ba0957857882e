# Banba core solver

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::limits
package require giarb::ngspice

namespace eval giarb::core {
    namespace export solve set_ratio vgs_at tc_box tc_temps tc_corners quantize quantize_tap vref_curve conductance emitter_resistance built_core built_point

    # Sweep temperature in the tc bench's own steps
    variable temp_step 15
    variable vgs_cache
    array set vgs_cache {}
    variable factor_cache
    array set factor_cache {}
}

# VGS (magnitude) at which a device carries a current density, from the table
proc giarb::core::vgs_at {device corner density args} {
    variable vgs_cache
    set key [list $device $corner $density {*}$args]
    if {![info exists vgs_cache($key)]} {
        set vgs_cache($key) [giarb::tables::vgs_for $device $corner $density {*}$args]
    }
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
proc giarb::core::DeltaVbe {unit corner temp current ratio {passive nom}} {
    return [expr {[giarb::tables::vbe $unit $corner -temp $temp -ie $current -passive $passive] \
        - [giarb::tables::vbe $unit $corner -temp $temp -ie [expr {$current / $ratio}] -passive $passive]}]
}

# Resistor factor of a corner against the typical one at 27 C: the
# simulated value over temperature for flat resistors, or the simulated value
# at 27 C with the kit's body coefficient for plain ones
proc giarb::core::PassiveFactor {core process passive temp way} {
    variable factor_cache
    set key [list [dict get $core resistor] [dict get $core segment_um] $process $passive $temp $way]
    if {[info exists factor_cache($key)]} {
        return $factor_cache($key)
    }
    set resistor [dict get $core resistor]
    set length [dict get $core segment_um]
    set typical [giarb::tables::resistance $resistor tt nom -temp 27 -l $length]
    if {$way eq "kit"} {
        set coefficients [giarb::tables::kit_coefficients $resistor $process $passive]
        set value [expr {[giarb::tables::resistance $resistor $process $passive -temp 27 -l $length] \
            * [KitFactor $coefficients $temp]}]
    } else {
        set value [giarb::tables::resistance $resistor $process $passive -temp $temp -l $length]
    }
    set factor_cache($key) [expr {$value / $typical}]
    return $factor_cache($key)
}

# Core quantities of one corner at one temperature, with flat resistors or
# with the kit's coefficient, at the corner's own resistors: the
# temperature, VA (VBE1 and the drop on Q1's emitter access resistance), the
# drop on R1, the mirror ratio I3/I1, the PTAT current, VSG of M1 and the
# branch current
proc giarb::core::Point {core corner temp way} {
    set unit [dict get $core unit]
    set ratio [dict get $core emitter_ratio]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set mirror [dict get $core mirror]
    set device [dict get $mirror device]
    set width [expr {4.0 * [dict get $mirror fingers]}]
    set passive [dict get $corner passive]
    set factor [PassiveFactor $core $process $passive $temp $way]
    set r1 [expr {[dict get $core r1_ohm] * $factor}]
    set access [AccessOhms $core]

    # Solve the PTAT current through R1 and the emitter access resistance.
    # The pnp's VBE follows the passive corner as well.
    lassign [Ptat $unit $process $temp [expr {$r1 + $access}] $ratio [dict get $core ptat_current] $passive] current
    set va [expr {[giarb::tables::vbe $unit $process -temp $temp -ie $current -passive $passive] \
        + $current * [dict get $core re1]}]

    # Compare M3 with M1 at the same gate voltage
    set branch [expr {$current + $va / ([dict get $core r2_ohm] * $factor)}]
    set vsd1 [Clamp [expr {$vdd - $va}] 0.1 0.9]
    set vsg [vgs_at $device $process [expr {$branch / $width}] \
        -temp $temp -l [dict get $mirror length] -vds $vsd1]
    set mirror_ratio [MirrorRatio $core $process $temp $vdd $va $vsg]
    return [list $temp $va [expr {$current * $r1}] $mirror_ratio $current $vsg $branch]
}

# Emitter access resistance in series with R1: the Q2 units' share, less
# Q1's, which lifts VA by as much as it drops
proc giarb::core::AccessOhms {core} {
    return [expr {[dict get $core re2] / double([dict get $core emitter_ratio]) - [dict get $core re1]}]
}

# Core quantities of a sizing at one corner and temperature, with its
# built resistors at the corner's own sheet resistance. Returns R1, R2 and
# the point as Point gives it.
proc giarb::core::built_point {sizing corner temp} {
    set core [built_core $sizing]
    set factor [PassiveFactor $core [dict get $corner process] [dict get $corner passive] $temp flat]
    return [dict create r1 [expr {[dict get $core r1_ohm] * $factor}] r2 [expr {[dict get $core r2_ohm] * $factor}] \
        point [Point $core $corner $temp flat]]
}

# Core of a sizing with its built segment, R1 and R2 at the typical corner
proc giarb::core::built_core {sizing} {
    set segment [dict get $sizing segment]
    set core [dict get $sizing core]
    dict set core segment_um [dict get $segment length_um]
    dict set core r1_ohm [expr {[dict get $segment units] * [dict get $segment unit_ohm]}]
    dict set core r2_ohm [expr {[dict get $sizing r2_over_r1] * [dict get $core r1_ohm]}]
    return $core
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
proc giarb::core::Ptat {unit corner temp r1 ratio start {passive nom}} {
    set current $start
    for {set pass 0} {$pass < 4} {incr pass} {
        set delta [DeltaVbe $unit $corner $temp $current $ratio $passive]
        set current [expr {$delta / $r1}]
    }
    return [list $current $delta]
}

# Core quantities of one corner over temperature: VBE1, the VBE difference
# and the mirror ratio I3/I1, both with the simulator's flat resistors and
# with the kit's coefficient on plain ones
proc giarb::core::Sweep {core corner} {
    set result [dict create]
    foreach way {flat kit} {
        set rows {}
        foreach temp [tc_temps {*}[dict get $core temps]] {
            lappend rows [Point $core $corner $temp $way]
        }
        dict set result $way $rows
    }
    return $result
}

# Temperatures of the tc bench from the lowest to the highest
proc giarb::core::tc_temps {low high} {
    variable temp_step
    set temps {}
    for {set temp $low} {$temp < $high} {incr temp $temp_step} {
        lappend temps $temp
    }
    lappend temps $high
    return $temps
}

# Conditions of the TC rows: every transistor corner of the limits with
# every passive corner at both ends of the supply range, which holds the
# specification's corners and every crossing of them
proc giarb::core::tc_corners {limits} {
    set processes [lsort -unique [lmap corner [giarb::limits::corners $limits] {dict get $corner process}]]
    set result {}
    foreach process $processes {
        foreach passive $giarb::ngspice::passives {
            foreach vdd [lsort -unique -real [giarb::limits::supply_range $limits]] {
                lappend result [dict create name ${process}_$passive process $process passive $passive vdd $vdd]
            }
        }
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

# Sweeps of the TC rows' conditions, named PROCESS_PASSIVE, by supply
proc giarb::core::TcSweeps {core limits} {
    set sweeps [dict create]
    foreach corner [tc_corners $limits] {
        dict set sweeps [dict get $corner name] [dict get $corner vdd] [Sweep $core $corner]
    }
    return $sweeps
}

# R2/R1 with the least worst box TC over the sweeps, searched in steps of
# 0.1 % over 15 % either side of a first ratio, then in steps of 0.005 %
# around the best coarse step. A tie keeps the lower ratio.
proc giarb::core::Choose {sweeps first span} {
    set best ""
    for {set index -150} {$index <= 150} {incr index} {
        set trial [expr {$first * (1.0 + $index * 0.001)}]
        set worst [Worst $sweeps $trial $span]
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $trial $worst]
        }
    }
    set coarse [lindex $best 0]
    for {set index -20} {$index <= 20} {incr index} {
        set trial [expr {$coarse * (1.0 + $index * 0.00005)}]
        set worst [Worst $sweeps $trial $span]
        if {$worst < [lindex $best 1]} {
            set best [list $trial $worst]
        }
    }
    return [lindex $best 0]
}

# Fractions of a unit that one or two groups of two to LARGEST segments in
# parallel give, as {value groups}, with none for zero
proc giarb::core::Fractions {largest} {
    if {![string is integer -strict $largest] || $largest < 2} {
        error "the largest parallel group must be a whole count of at least 2, got \"$largest\""
    }
    set fractions [list {0.0 {}}]
    for {set first 2} {$first <= $largest} {incr first} {
        lappend fractions [list [expr {1.0 / $first}] [list $first]]
        for {set second $first} {$second <= $largest} {incr second} {
            lappend fractions [list [expr {1.0 / $first + 1.0 / $second}] [list $first $second]]
        }
    }
    return $fractions
}

# Nearest value that a series string of unit segments and up to two groups
# of two to LARGEST parallel segments can take, in units. Returns the value
# and the groups (1 for a single segment, k for k segments in parallel).
proc giarb::core::quantize {units {largest 4}} {
    if {![string is double -strict $units] || $units < 1} {
        error "a resistor of \"$units\" units cannot be built from whole segments"
    }
    set best ""
    foreach whole [list [expr {int(floor($units))}] [expr {int(floor($units)) + 1}]] {
        foreach fraction [Fractions $largest] {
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

# Split a tap string of TOTAL units into the part below the tap, near TAP
# of the whole, and the part above, choosing both together so that their sum
# comes nearest the total. A tie keeps the nearer tap, then fewer segments.
# Returns the bottom's value and groups, then the top's.
proc giarb::core::quantize_tap {total tap {largest 4}} {
    if {![string is double -strict $total] || ![string is double -strict $tap] || $tap <= 0 || $tap >= 1} {
        error "a tap string of \"$total\" units tapped at \"$tap\" cannot be split"
    }
    set wanted [expr {$tap * $total}]
    set best ""
    for {set whole [expr {int(floor($wanted)) - 1}]} {$whole <= int(floor($wanted)) + 1} {incr whole} {
        if {$whole < 1} {
            continue
        }
        foreach fraction [Fractions $largest] {
            lassign $fraction part groups
            set bottom [expr {$whole + $part}]
            if {abs($bottom - $wanted) > 0.5 || $total - $bottom < 1} {
                continue
            }
            lassign [quantize [expr {$total - $bottom}] $largest] top top_groups
            set error [expr {abs($bottom + $top - $total)}]
            set miss [expr {abs($bottom - $wanted)}]
            set count [expr {[llength $top_groups] + $whole + [::tcl::mathop::+ 0 {*}$groups]}]
            set key [list $error $miss $count]
            if {$best eq "" || [Before $key [lindex $best 0]]} {
                set best [list $key $bottom [concat [lrepeat $whole 1] $groups] $top $top_groups]
            }
        }
    }
    if {$best eq ""} {
        error "a tap string of $total units has no part of at least one unit at $tap of it"
    }
    return [lrange $best 1 end]
}

# Compare two keys of error, tap miss and count, the first two within a
# rounding margin
proc giarb::core::Before {key other} {
    foreach a [lrange $key 0 1] b [lrange $other 0 1] {
        if {$a < $b - 1e-12} {
            return 1
        }
        if {$a > $b + 1e-12} {
            return 0
        }
    }
    return [expr {[lindex $key 2] < [lindex $other 2]}]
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

    # Set R1 from the VBE difference at the PTAT current, less the emitter
    # access resistance that the pnp tile puts in series with it
    set access [dict get $target access]
    foreach key {re1 re2} {
        if {![dict exists $access $key] || ![string is double -strict [dict get $access $key]] || [dict get $access $key] < 0} {
            error "the target's emitter access resistance gives no $key in Ohm"
        }
    }
    set delta [DeltaVbe $unit $process $temp0 $current $ratio]
    set r1 [expr {$delta / $current - ([dict get $access re2] / double($ratio) - [dict get $access re1])}]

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
        temps [giarb::limits::temperature_range $limits] equalised [dict exists $target equaliser] \
        segment_um [dict get $target segment_min_um] re1 [dict get $access re1] re2 [dict get $access re2]]
    lassign [dict get $core temps] tlow thigh
    set span [expr {$thigh - $tlow}]

    # Sweep every transistor corner with every passive corner at both ends
    # of the supply range, which holds the specification's corners and every
    # crossing of them, because the mirror ratio above the hand-over follows
    # the supply and the PTAT current follows the resistors
    set sweeps [TcSweeps $core $limits]

    # Choose R2/R1 for the least worst TC of both ways, coarse then fine
    set chosen_ratio [Choose $sweeps $first_ratio $span]
    set predicted_worst [Worst $sweeps $chosen_ratio $span]

    # Set R3 for the nominal VREF at the typical corner
    set core [set_ratio $core $chosen_ratio $limits]
    dict set core first_ratio $first_ratio
    dict set core vbe_slope $slope
    dict set core delta_slope $delta_slope
    dict set core delta_vbe $delta
    dict set core predicted_worst_tc $predicted_worst
    dict set core sweeps $sweeps
    dict set core span $span
    return $core
}

# Take an R2/R1, and set R3/R1 for the nominal VREF at the typical corner
proc giarb::core::set_ratio {core ratio limits} {
    set nominal [Nominal $limits]
    dict set core r2_ohm [expr {$ratio * [dict get $core r1_ohm]}]
    set typical [Point $core $nominal [dict get $nominal temp] flat]
    set one [lindex [vref_curve [list $typical] $ratio 1.0] 0]
    dict set core typical $typical
    dict set core r2_over_r1 $ratio
    dict set core r3_over_r1 [expr {[dict get $core vref] / $one}]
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
