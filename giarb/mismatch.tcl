# VREF mismatch budget

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::characterise
package require giarb::core
package require giarb::limits
package require giarb::equaliser
package require giarb::noise

namespace eval giarb::mismatch {
    namespace export string_sigma sum budget table cases levers cheapest added_area
    variable finger_um 4.0
    variable levers {mirror_area pair_area load_area resistor_area unit}

    # Equaliser lines by sizing and corner, since no lever moves them
    variable equaliser_lines
    array set equaliser_lines {}
}

# Relative sigma of a resistor string from its segments' own. A group of k
# is k segments in parallel, which averages their draws, and the groups add
# in series by their values.
proc giarb::mismatch::string_sigma {groups segment} {
    if {![giarb::physics::decimal $segment] || $segment < 0} {
        error "string_sigma: the segment sigma \"$segment\" is not a number at or above zero"
    }
    if {![llength $groups]} {
        error "string_sigma: a string without segments"
    }
    set value 0.0
    set variance 0.0
    foreach group $groups {
        if {![string is integer -strict $group] || $group < 1} {
            error "string_sigma: a group of \"$group\" segments"
        }
        set value [expr {$value + 1.0 / $group}]
        set variance [expr {$variance + 1.0 / $group ** 3}]
    }
    return [expr {$segment * sqrt($variance) / $value}]
}

# Sum lines in power. Each line is a name and its sigma at vref. Returns the
# total and each line's share of the total power.
proc giarb::mismatch::sum {lines} {
    if {![llength $lines] || [llength $lines] % 2} {
        error "sum: lines come as names and sigmas, got \"$lines\""
    }
    set power 0.0
    foreach {name sigma} $lines {
        if {![giarb::physics::decimal $sigma] || $sigma < 0} {
            error "sum: line $name has \"$sigma\", not a sigma"
        }
        set power [expr {$power + double($sigma) ** 2}]
    }
    set shares {}
    foreach {name sigma} $lines {
        lappend shares $name [expr {$power > 0 ? double($sigma) ** 2 / $power : 0.0}]
    }
    return [dict create total [expr {sqrt($power)}] shares $shares]
}

# Drain-current sigma of a group of fingers at its current, from the
# gate-voltage sigma of one finger over the root of the finger count. The
# gate voltage follows the current density, as the sizing sets it.
proc giarb::mismatch::Mos {group process temp current vds {vsb 0.0} {vgs ""}} {
    variable finger_um
    set device [dict get $group device]
    set length [dict get $group length]
    set fingers [dict get $group fingers]
    set density [expr {$current / ($finger_um * $fingers)}]
    set options [list -temp $temp -l $length -vds [giarb::core::Clamp $vds 0.1 0.9] -vsb [giarb::core::Clamp $vsb 0 0.4]]
    if {$vgs eq ""} {
        set vgs [giarb::core::vgs_at $device $process $density {*}$options]
    }
    set op [giarb::tables::mos $device $process {*}$options -vgs $vgs]
    set gm [expr {[dict get $op gm_id] * $current}]
    set finger [giarb::tables::vgs_sigma $device $process -temp $temp -l $length -id_w $density]
    set sigma [expr {$finger / sqrt($fingers)}]
    return [dict create gm $gm gm_id [dict get $op gm_id] sigma_vgs $sigma sigma_id [expr {$gm * $sigma}] \
        density $density fingers $fingers]
}

# Name a group of fingers for the report
proc giarb::mismatch::Fingers {group} {
    variable finger_um
    return [format "%d x %g/%g" [dict get $group fingers] $finger_um [dict get $group length]]
}

# Build one line of the budget
proc giarb::mismatch::Line {name group devices source gain sigma} {
    return [dict create name $name group $group devices $devices source $source gain $gain sigma [expr {abs($sigma)}]]
}

# Read the lever options, each an area factor above zero or the pnp unit
proc giarb::mismatch::Options {arguments} {
    variable levers
    if {[llength $arguments] % 2} {
        error "budget: options come in pairs, got \"$arguments\""
    }
    set options [dict create mirror_area 1.0 pair_area 1.0 load_area 1.0 resistor_area 1.0 unit ""]
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {![string match -* $option] || $key ni $levers} {
            error "budget: unknown option \"$option\", expected -[join $levers {, -}]"
        }
        if {$key ne "unit" && (![giarb::physics::decimal $value] || $value <= 0)} {
            error "budget: $option must be a number above zero, got \"$value\""
        }
        dict set options $key $value
    }
    return $options
}

# The sized gate voltage of a group, or none where a lever widens it
proc giarb::mismatch::Sized {vgs factor} {
    return [expr {$factor == 1.0 ? $vgs : ""}]
}

# Widen a group by an area factor in whole fingers at its own length
proc giarb::mismatch::Widen {group factor} {
    dict set group fingers [expr {max(1, int(round([dict get $group fingers] * $factor)))}]
    return $group
}

# Every source of VREF mismatch at the typical corner, each with its sigma,
# its gain to vref from the core's own equations and its sigma at vref. The
# options ask what a lever would bring: more fingers of the mirror, the
# pair or the loads at their own current, segments of more area, or
# another pnp unit at the same currents. The operating point stays the
# sized one.
proc giarb::mismatch::budget {sizing target limits args} {
    set options [Options $args]
    set corner [giarb::core::Nominal $limits]
    set temp [dict get $corner temp]
    set process [dict get $corner process]
    set op [giarb::noise::operating_point $sizing $target $corner $temp 0.0]
    foreach key {vdd r1 r2 r3 tap vbe1 ptat branch vsg1 re1 re2 za zb voltages} {
        set $key [dict get $op $key]
    }
    set gains [giarb::noise::transfers $op]
    set lines {}

    # Add the current sources, each drawn on its own: M1 into va, M2 into
    # vb and M3 into vref. Pairwise lines would share M1 and could not be
    # summed in power.
    set vref [dict get $sizing core vref]
    set equalising [expr {$vbe1 > $vref}]
    set mirror [Widen [dict get $sizing mirror] [dict get $options mirror_area]]
    set vsd1 [expr {$vdd - $vbe1}]
    set vsd3 [expr {$equalising ? $vsd1 : $vdd - $vref}]
    set vsg [Sized $vsg1 [dict get $options mirror_area]]
    if {$vsg eq ""} {
        set vsg [giarb::core::vgs_at [dict get $mirror device] $process [expr {$branch / (4.0 * [dict get $mirror fingers])}] \
            -temp $temp -l [dict get $mirror length] -vds [giarb::core::Clamp $vsd1 0.1 0.9]]
    }
    foreach {name vsd gain} [list M1 $vsd1 into_va M2 $vsd1 into_vb M3 $vsd3 into_vref] {
        set device [Mos $mirror $process $temp $branch $vsd 0.0 $vsg]
        set transfer [dict get $gains $gain]
        lappend lines [Line $name mirror [Fingers $mirror] \
            [format "%.3f mV VGS, %.2f %% of ID" [expr {1e3 * [dict get $device sigma_vgs]}] \
                [expr {100 * [dict get $device sigma_id] / $branch}]] \
            [format "%.1f kOhm" [expr {1e-3 * $transfer}]] [expr {$transfer * [dict get $device sigma_id]}]]
    }

    # Add the amplifier's offset, each side on its own: the pair at the
    # input, the loads referred to it through the pair's gm
    set half [expr {$branch * [dict get $sizing tail ratio] / 2.0}]
    set pair [Widen [dict get $sizing pair] [dict get $options pair_area]]
    set tail_volts [dict get $voltages tail]
    set vds_pair [expr {[dict get $voltages vg] - $tail_volts}]
    set input [Mos $pair $process $temp $half $vds_pair $tail_volts \
        [Sized [dict get $voltages vgs_pair] [dict get $options pair_area]]]
    set load [Widen [dict get $sizing load] [dict get $options load_area]]
    set mirror_load [Mos $load $process $temp $half [dict get $voltages vsg_load] 0.0 \
        [Sized [dict get $voltages vsg_load] [dict get $options load_area]]]
    set at_input [dict get $gains at_input]
    foreach name {"pair, mirror side" "pair, output side"} {
        lappend lines [Line $name amplifier [Fingers $pair] \
            [format "%.3f mV VGS" [expr {1e3 * [dict get $input sigma_vgs]}]] \
            [format "%.2f V/V" $at_input] [expr {$at_input * [dict get $input sigma_vgs]}]]
    }
    set referred [expr {[dict get $mirror_load gm] / [dict get $input gm]}]
    foreach name {"load, diode" "load, output side"} {
        lappend lines [Line $name amplifier [Fingers $load] \
            [format "%.3f mV VGS, %.3f mV at the input" [expr {1e3 * [dict get $mirror_load sigma_vgs]}] \
                [expr {1e3 * $referred * [dict get $mirror_load sigma_vgs]}]] \
            [format "%.2f V/V" $at_input] [expr {$at_input * $referred * [dict get $mirror_load sigma_vgs]}]]
    }

    # Add the pnp units as VBE errors: Q1 moves va through its emitter
    # resistance, Q2 moves the current of R1
    set unit [dict get $sizing core unit]
    if {[dict get $options unit] ne ""} {
        set unit [dict get $options unit]
    }
    set units [dict get $sizing core emitter_ratio]
    set q1 [giarb::tables::vbe_sigma $unit $process -temp $temp -ie $ptat]
    set q2 [expr {[giarb::tables::vbe_sigma $unit $process -temp $temp -ie [expr {$ptat / $units}]] / sqrt($units)}]
    set short [string map {sky130_fd_pr__pnp_05v5_ ""} $unit]
    foreach {name devices sigma gain} [list \
            Q1 "1 x $short" $q1 [expr {[dict get $gains into_va] / $re1}] \
            Q2 "$units x $short" $q2 [dict get $gains R1]] {
        lappend lines [Line $name pnp $devices [format "%.3f mV VBE" [expr {1e3 * $sigma}]] \
            [format "%.2f V/V" $gain] [expr {$gain * $sigma}]]
    }

    # Add each resistor string through the voltage across it. A part of
    # R2A or R2B moves the tap as well as the string's current, and its gain
    # holds both.
    set resistor [dict get $sizing resistor]
    set length [dict get $sizing segment length_um]
    set segment [expr {[giarb::tables::resistor_sigma $resistor $process -temp $temp -l $length] \
        / sqrt([dict get $options resistor_area])}]
    set strings [dict get $sizing resistors]
    foreach {name key across gain} [list \
            R1 r1 [expr {$ptat * $r1}] [dict get $gains R1] \
            "R2A top" r2_top [expr {(1 - $tap) * $vbe1}] [dict get $gains "R2A top"] \
            "R2A bottom" r2_bottom [expr {$tap * $vbe1}] [dict get $gains "R2A bottom"] \
            "R2B top" r2_top [expr {(1 - $tap) * $vbe1}] [dict get $gains "R2B top"] \
            "R2B bottom" r2_bottom [expr {$tap * $vbe1}] [dict get $gains "R2B bottom"] \
            R3 r3 [expr {$branch * $r3}] 1.0] {
        set groups [dict get $strings $key]
        set relative [string_sigma $groups $segment]
        lappend lines [Line $name resistor "[llength $groups] groups of [format %g $length] um" \
            [format "%.3f %% of %.1f mV" [expr {100 * $relative}] [expr {1e3 * $across}]] \
            [format "%.2f V/V" $gain] [expr {$gain * $across * $relative}]]
    }

    # Add the equaliser's offset while it holds d3 at va
    if {$equalising} {
        lappend lines {*}[EqualiserLines $sizing $corner $op]
    }

    # Sum in power
    set total [sum [concat {*}[lmap line $lines {list [dict get $line name] [dict get $line sigma]}]]]
    set groups [dict create]
    foreach line $lines {
        dict lappend groups [dict get $line group] [dict get $line name] [dict get $line sigma]
    }
    set by_group {}
    dict for {group items} $groups {
        lappend by_group $group [dict get [sum $items] total]
    }
    set sigma [dict get $total total]
    set row [list [giarb::limits::bound $limits vref_3sigma min] [giarb::limits::bound $limits vref_3sigma max]]
    return [dict create corner [dict get $corner name] temp $temp vdd $vdd options $options row $row \
        vref [dict get $sizing vref_predicted] lines $lines shares [dict get $total shares] \
        groups [dict get [sum $by_group] shares] group_sigmas $by_group sigma $sigma three_sigma [expr {3 * $sigma}]]
}

# Equaliser lines while it holds d3 at va. Each device's current error
# reaches vref as its noise does, through R3 gds3. The reference diode moves
# the tail's gate, the series device is divided by one plus the auxiliary
# loop's gain, and the cascode passes its current whatever its threshold.
proc giarb::mismatch::EqualiserLines {sizing corner op} {
    variable equaliser_lines
    set key [list $giarb::tables::folder $sizing $corner]
    if {[info exists equaliser_lines($key)]} {
        return $equaliser_lines($key)
    }
    foreach name {vdd r3 vbe1 ptat branch vsg1 temp} {
        set $name [dict get $op $name]
    }
    set process [dict get $corner process]
    set vref [dict get $sizing core vref]
    set lines {}
    set equaliser [dict get $sizing equaliser]
    set point [dict create corner $corner temp $temp core [list $temp $vbe1 - - $ptat $vsg1 $branch] vref $vref]
    set figures [giarb::equaliser::gain $equaliser $point]
    set biases [giarb::equaliser::biases $equaliser $point [dict get $figures voltages]]
    set m3 [giarb::tables::mos [dict get $sizing mirror device] $process -temp $temp \
        -l [dict get $sizing mirror length] -vds [giarb::core::Clamp [expr {$vdd - $vbe1}] 0.1 0.9] -vgs $vsg1]
    set into_d3 [expr {$r3 * [giarb::core::conductance $m3 $branch]}]
    set gains [giarb::noise::equaliser_gains $figures $into_d3]
    dict set gains "equaliser reference diode" [dict get $gains "equaliser tail"]
    dict set gains "series device" [expr {$into_d3 / (1.0 + [dict get $figures loop_gain])}]
    dict for {name gain} $gains {
        lassign [dict get $biases $name] group current vgs vds vsb
        set device [Mos $group $process $temp $current $vds $vsb $vgs]
        set error [dict get $device sigma_id]
        if {$name eq "equaliser reference diode"} {
            lassign [dict get $biases "equaliser tail"] tail_group tail_current tail_vgs tail_vds
            set tail [Mos $tail_group $process $temp $tail_current $tail_vds 0.0 $tail_vgs]
            set error [expr {[dict get $tail gm] * [dict get $device sigma_vgs]}]
        } elseif {$name eq "series device"} {
            set error [dict get $device sigma_vgs]
        }
        lappend lines [Line $name equaliser [Fingers $group] \
            [format "%.3f mV VGS" [expr {1e3 * [dict get $device sigma_vgs]}]] \
            [expr {$name eq "series device" ? [format "%.4f V/V" $gain] : [format "%.1f kOhm" [expr {1e-3 * $gain}]]}] \
            [expr {$gain * $error}]]
    }
    set equaliser_lines($key) $lines
    return $lines
}

# Device area that a lever adds: gate area of the widened groups, body
# area of the resistor strings, emitter area of the pnp array, in um^2
proc giarb::mismatch::added_area {sizing options} {
    variable finger_um
    set area 0.0
    foreach {key lever copies} {mirror mirror_area 4 pair pair_area 2 load load_area 2} {
        set group [dict get $sizing $key]
        set wider [Widen $group [dict get $options $lever]]
        set extra [expr {[dict get $wider fingers] - [dict get $group fingers]}]
        set area [expr {$area + $copies * $extra * $finger_um * [dict get $group length]}]
    }
    set segments 0
    dict for {key groups} [dict get $sizing resistors] {
        set count [::tcl::mathop::+ {*}$groups]
        set segments [expr {$segments + ($key in {r2_top r2_bottom} ? 2 : 1) * $count}]
    }
    set body [expr {$segments * [dict get $giarb::characterise::resistors [dict get $sizing resistor]] \
        * [dict get $sizing segment length_um]}]
    set area [expr {$area + ([dict get $options resistor_area] - 1.0) * $body}]
    if {[dict get $options unit] ne ""} {
        set units [expr {1 + [dict get $sizing core emitter_ratio]}]
        set area [expr {$area + $units * ([Emitter [dict get $options unit]] - [Emitter [dict get $sizing core unit]])}]
    }
    return $area
}

# Emitter area of a pnp unit from its name
proc giarb::mismatch::Emitter {unit} {
    if {![regexp {_W([0-9]+)p([0-9]+)L([0-9]+)p([0-9]+)$} $unit -> wi wf li lf]} {
        error "the pnp unit $unit gives no emitter size in its name"
    }
    return [expr {double("$wi.$wf") * double("$li.$lf")}]
}

# Print a budget as a table against the 3-sigma row
proc giarb::mismatch::table {budget} {
    set lines [list "| line | group | devices | source sigma | gain to vref | sigma at vref (mV) | share (power) |" \
        "|---|---|---|---|---|---|---|"]
    foreach line [dict get $budget lines] {
        lappend lines [format "| %s | %s | %s | %s | %s | %.2f | %.1f %% |" [dict get $line name] [dict get $line group] \
            [dict get $line devices] [dict get $line source] [dict get $line gain] [expr {1e3 * [dict get $line sigma]}] \
            [expr {100 * [dict get [dict get $budget shares] [dict get $line name]]}]]
    }
    lappend lines [format "| total | | | | | %.2f | 100 %% |" [expr {1e3 * [dict get $budget sigma]}]]
    return [join $lines \n]
}

# Each lever of the plan at four times its area, the other pnp units of
# the target, and all of them together
proc giarb::mismatch::cases {units chosen} {
    set together {-mirror_area 4 -pair_area 4 -load_area 4 -resistor_area 4}
    set cases [list "as sized" {} \
        "M1 to M4 at 4 times the area" {-mirror_area 4} \
        "input pair at 4 times the area" {-pair_area 4} \
        "loads at 4 times the area" {-load_area 4} \
        "resistor segments at 4 times the area" {-resistor_area 4}]
    foreach unit $units {
        if {$unit ne $chosen} {
            lappend cases "pnp unit $unit" [list -unit $unit]
            lappend together -unit $unit
        }
    }
    lappend cases "all of the above" $together
    return $cases
}

# The budget after each lever of the plan, alone and together, with the
# device area that each adds
proc giarb::mismatch::levers {sizing target limits cases} {
    set rows {}
    foreach {label arguments} $cases {
        set budget [budget $sizing $target $limits {*}$arguments]
        lappend rows [dict create label $label arguments $arguments sigma [dict get $budget sigma] \
            group_sigmas [dict get $budget group_sigmas] area [added_area $sizing [dict get $budget options]]]
    }
    return $rows
}

# Find a cheap way to the 3-sigma row: from the sized block, take at each
# step the lever that buys the most variance for the device area it adds,
# doubling an area or taking the other pnp unit, until the sigma reaches
# the goal or every area has reached the largest factor. Returns each step.
proc giarb::mismatch::cheapest {sizing target limits goal units {largest 64}} {
    set options [dict create mirror_area 1.0 pair_area 1.0 load_area 1.0 resistor_area 1.0 unit ""]
    set current [budget $sizing $target $limits]
    set area 0.0
    set steps [list [dict create options $options sigma [dict get $current sigma] area $area lever "as sized"]]
    while {[dict get $current sigma] > $goal} {
        set best ""
        set trials {}
        foreach key {mirror_area pair_area load_area resistor_area} {
            if {[dict get $options $key] * 2 <= $largest} {
                lappend trials $key [dict replace $options $key [expr {[dict get $options $key] * 2}]]
            }
        }
        if {[dict get $options unit] eq ""} {
            foreach unit $units {
                if {$unit ne [dict get $sizing core unit]} {
                    lappend trials unit [dict replace $options unit $unit]
                }
            }
        }
        foreach {key trial} $trials {
            set arguments [concat {*}[lmap {name value} $trial {
                if {$value eq ""} continue
                list -$name $value
            }]]
            # Drop a lever that takes a device past the mismatch tables,
            # which cannot judge it
            if {[catch {budget $sizing $target $limits {*}$arguments} next options]} {
                if {[lrange [dict get $options -errorcode] 0 2] ne {GIARB TABLE OUTSIDE}} {
                    return -options $options $next
                }
                continue
            }
            set added [expr {[added_area $sizing $trial] - $area}]
            set bought [expr {([dict get $current sigma] ** 2 - [dict get $next sigma] ** 2) / max($added, 1e-9)}]
            if {$best eq "" || $bought > [lindex $best 0]} {
                set best [list $bought $key $trial $next]
            }
        }
        if {$best eq ""} {
            break
        }
        lassign $best - key options current
        set area [added_area $sizing $options]
        lappend steps [dict create options $options sigma [dict get $current sigma] area $area lever $key]
    }
    return $steps
}

package provide giarb::mismatch 0.1
