# Banba reference sizing, netlist and report

package require Tcl 8.6
package require giarb::physics
package require giarb::ngspice
package require giarb::tables
package require giarb::limits
package require giarb::core
package require giarb::amp
package require giarb::pnpunit
package require giarb::noise
package require giarb::equaliser
package require giarb::pairs
package require giarb::mismatch
package require giarb::tcbudget

namespace eval giarb::bgr {
    namespace export size segments netlist report startup_check
    variable finger_um 4
}

# Segment length and the unit count of R1, from the resistance per length
proc giarb::bgr::segments {resistor r1 minimum} {
    set r10 [giarb::tables::resistance $resistor tt nom -temp 27 -l 10]
    set r20 [giarb::tables::resistance $resistor tt nom -temp 27 -l 20]
    set slope [expr {($r20 - $r10) / 10.0}]
    set offset [expr {$r10 - 10.0 * $slope}]
    set count [expr {int(floor(($r1 - $offset) / ($slope * $minimum)))}]
    if {$count < 1} {
        error "R1 of [format %.0f $r1] ohm is shorter than one segment of $minimum um"
    }
    for {} {$count >= 1} {incr count -1} {
        set length [expr {(($r1 / $count) - $offset) / $slope}]
        if {$length >= $minimum} {
            break
        }
    }
    if {$count < 1} {
        error "R1 of [format %.0f $r1] ohm is shorter than one segment of $minimum um"
    }
    set length [expr {round($length * 100) / 100.0}]
    return [dict create units $count length_um $length unit_ohm [expr {$offset + $slope * $length}]]
}

# Size the whole block of a target
proc giarb::bgr::size {target limits} {
    # Choose the pnp unit
    set choice [giarb::pnpunit::choose $target]
    set unit [dict get $choice chosen]

    # Solve the core with the first mirror, then size the amplifier and solve
    # again. The tail starts at the first of its ratios.
    dict set target tail ratio [lindex [dict get $target tail_ratios] 0]
    set core [giarb::core::solve $target $limits $unit]
    lassign [giarb::amp::choose $target $core $limits] mirror_fingers tap pair_fingers least points
    if {[lindex $least 6] < 0} {
        lassign $least corner temp vdd device vds need margin
        error [format "headroom: %s has %.3f V at %s, %s C, %s V, under the %.3f V it needs (margin %.3f V); no mirror, pair and tap of the target hold every device" \
            $device $vds $corner $temp $vdd $need $margin]
    }
    if {$mirror_fingers != [dict get $target mirror fingers]} {
        dict set target mirror fingers $mirror_fingers
        set core [giarb::core::solve $target $limits $unit]
    }

    # Choose R2/R1 again with the amplifier's systematic offset in place,
    # over every transistor and passive corner at both supplies
    set amplifier [dict create pair [dict merge [dict get $target pair] [dict create fingers $pair_fingers]] \
        tail [dict get $target tail] load [dict get $target load] mirror [dict get $target mirror] \
        tap $tap r3_over_r1 [dict get $core r3_over_r1]]
    lassign [giarb::tcbudget::choose $core $amplifier $limits [dict get $core r2_over_r1] [dict get $target tc_margin]] \
        ratio worst worst_all held
    dict set core core_ratio [dict get $core r2_over_r1]
    set core [giarb::core::set_ratio $core $ratio $limits]
    dict set core predicted_worst_tc $worst
    dict set core predicted_worst_all $worst_all
    dict set core crossings_held $held

    # Find the typical point
    set nominal [giarb::core::Nominal $limits]
    set typical ""
    foreach point $points {
        if {[dict get $point corner name] eq [dict get $nominal name] && [dict get $point temp] == [dict get $nominal temp]} {
            set typical $point
        }
    }
    if {$typical eq ""} {
        error "no headroom point sits at the typical corner [dict get $nominal name]"
    }

    # Size the drain equaliser: the series device for the output's
    # headroom, then the pair by its gm/ID at the typical point
    set equaliser [giarb::equaliser::fingers $target]
    lassign [giarb::equaliser::choose_series $equaliser $points [dict get $target headroom_margin]] series_fingers series_least
    if {[lindex $series_least 6] < 0} {
        lassign $series_least corner temp vdd device vds need margin
        error [format "headroom: %s has %.3f V at %s, %s C, %s V, under the %.3f V it needs, with every series device of the target" \
            $device $vds $corner $temp $vdd $need]
    }
    dict set equaliser series fingers $series_fingers
    lassign [giarb::equaliser::choose_pair $equaliser $typical [dict get $equaliser pair_gmid]] equaliser_pair pair_gmid
    dict set equaliser pair fingers $equaliser_pair
    dict set equaliser pair_gmid_reached $pair_gmid
    set unit_farads [giarb::amp::mim_unit [dict get $target kit] [dict get $target mim_unit_um]]
    dict set equaliser compensation [giarb::equaliser::compensation $equaliser $typical $unit_farads]
    dict set equaliser compensation side_um [dict get $target mim_unit_um]

    # Build the resistors from segments
    set r1 [dict get $core r1_ohm]
    set segment [segments [dict get $target resistor] $r1 [dict get $target segment_min_um]]
    set n1 [dict get $segment units]
    set r2_units [expr {[dict get $core r2_over_r1] * $n1}]
    set largest [dict get $target largest_group]
    lassign [giarb::core::quantize_tap $r2_units $tap $largest] bottom bottom_groups top top_groups
    lassign [giarb::core::quantize [expr {[dict get $core r3_over_r1] * $n1}] $largest] r3 r3_groups
    set resistors [dict create r1 [lrepeat $n1 1] r2_top $top_groups r2_bottom $bottom_groups r3 $r3_groups]
    set built_r2 [expr {$top + $bottom}]
    set built_tap [expr {$bottom / $built_r2}]

    # Keep the least mirror ratio over temperature at each corner
    set predictions [dict create]
    dict for {name supplies} [dict get $core sweeps] {
        dict for {vdd sweep} $supplies {
            dict set predictions $name $vdd ratio [tcl::mathfunc::min {*}[lmap row [dict get $sweep flat] {lindex $row 3}]]
        }
    }
    set typical_row [dict get $core typical]
    set vref_built [lindex [giarb::core::vref_curve [list $typical_row] [expr {$built_r2 / $n1}] [expr {$r3 / $n1}]] 0]

    # Size Cc on the typical point and collect the block as first sized
    set sizing [dict create target [dict get $target name] kit [dict get $target kit] unit $unit \
        pnp_choice [dict remove $choice units] core [dict remove $core sweeps] \
        segment $segment resistors $resistors tap $built_tap tap_wanted $tap \
        r2_over_r1 [expr {$built_r2 / $n1}] r3_over_r1 [expr {$r3 / $n1}] vref_predicted $vref_built \
        mirror [dict get $target mirror] load [dict get $target load] \
        pair [dict merge [dict get $target pair] [dict create fingers $pair_fingers]] \
        resistor [dict get $target resistor] resistor_dummies [dict get $target resistor_dummies] \
        startup [dict get $target startup] predictions $predictions headroom_margin [dict get $target headroom_margin] \
        cout [dict create units 0 side_um [dict get $target mim_unit_um] farads 0.0] equaliser $equaliser]
    set sizing [Amplifier $sizing $target $core $typical $points $tap $pair_fingers]

    # Apply the noise levers in turn, each with the budget after it
    set levers {}
    lappend levers [list "as first sized" "" [giarb::noise::budget $sizing $target $limits]]

    set sizing [OutputCapacitor $sizing $target $limits]
    set current [giarb::noise::budget $sizing $target $limits]
    lappend levers [list "MIM at vref" [format "%d units, %s, to R3 C of %s at the highest R3" \
        [dict get $sizing cout units] [Si [dict get $sizing cout farads] F] [Si [dict get $sizing cout tau] s]] \
        $current]

    set larger [giarb::noise::budget $sizing $target $limits -pair_scale [expr {1.0 / sqrt(2.0)}]]
    lappend levers [list "input pair area doubled (not applied)" \
        "W and L each times 1.41, which buys only the pair's flicker noise" $larger]

    foreach candidate [lrange [dict get $target tail_ratios] 1 end] {
        set share [AmplifierShare $current $limits]
        if {$share <= [dict get $target amp_noise_share]} {
            break
        }

        # Widen the pair with its current, so that its VGS and the tail's
        # headroom stay where the tap was chosen
        set trial_target $target
        dict set trial_target tail ratio $candidate
        set fingers [expr {$pair_fingers * $candidate / [lindex [dict get $target tail_ratios] 0]}]
        set trial [Amplifier $sizing $trial_target $core $typical $points $tap $fingers]
        set least [dict get $trial least]
        set supply [Supply $core $limits $candidate [dict get $sizing equaliser]]
        if {$supply > [dict get $target idd_share]} {
            lappend levers [list "amplifier tail at $candidate times M4 (not applied)" \
                [format "the supply current would reach %.0f %% of its limit" [expr {100 * $supply}]] \
                [giarb::noise::budget $trial $target $limits]]
            break
        }
        if {[lindex $least 6] < 0} {
            lappend levers [list "amplifier tail at $candidate times M4 (not applied)" \
                [format "%s would keep %.0f mV under its need at %s, %s C, with the pair taking %.1f %% of the limit" \
                    [lindex $least 3] [expr {-1e3 * [lindex $least 6]}] [lindex $least 0] [lindex $least 1] [expr {100 * $share}]] \
                [giarb::noise::budget $trial $target $limits]]
            break
        }
        set sizing $trial
        set current [giarb::noise::budget $sizing $target $limits]
        lappend levers [list "amplifier tail at $candidate times M4" \
            [format "pair of %d fingers at %s a side" $fingers [Si [expr {$candidate * [lindex [dict get $typical core] 6] / 2.0}] A]] \
            $current]
    }
    dict set sizing levers [lmap lever $levers {
        lassign $lever name detail budget
        list $name $detail [dict get $budget with_bodies total] [dict get $budget without_bodies total]
    }]
    dict set sizing noise $current

    # Predict both loops at the typical corner, and the faults that the
    # noise and loop rows must reveal
    set cload [dict get [giarb::limits::spec $limits pm] at cload]
    set typical_temp [dict get $nominal temp]
    dict set sizing loop_typical [giarb::amp::loop_at $sizing $target $nominal $typical_temp $cload]
    dict set sizing equaliser_loop_typical [giarb::equaliser::loop_at $sizing $target $nominal $typical_temp]
    dict set sizing faults [dict create \
        pair_area_eighth [dict get [giarb::noise::budget $sizing $target $limits -pair_scale [expr {sqrt(8.0)}]] without_bodies total] \
        ccomp_quarter [dict get [giarb::amp::loop_at $sizing $target $nominal $typical_temp $cload 0.25] pm_deg] \
        phase_margin [dict get $sizing loop_typical pm_deg]]

    # Predict PSRR and the supply current at every corner, and the hand-over
    dict set sizing psrr [giarb::amp::psrr $sizing $limits]
    dict set sizing limits [dict create noise [giarb::limits::bound $limits noise max] \
        pm [giarb::limits::bound $limits pm min]]
    dict set sizing currents [SupplyCurrents $core $limits [dict get $sizing tail ratio] [dict get $sizing equaliser]]
    dict set sizing handover [HandOver $core $limits]
    dict set sizing series_vsd [SeriesDrain $core $limits]
    dict set sizing equaliser_figures [giarb::equaliser::gain [dict get $sizing equaliser] $typical]
    dict set sizing pairs [giarb::pairs::candidates $sizing $limits]

    # Budget the TC by cause at every corner as built, and take both
    # predictions from it
    set table [giarb::tcbudget::table $sizing $limits]
    dict set sizing tc_budget $table
    foreach row $table {
        lassign $row process passive vdd way
        dict set sizing predictions ${process}_$passive $vdd $way [lindex $row end]
    }

    # Budget VREF mismatch, each lever of the plan, and a cheap way to the
    # 3-sigma row, taken as a third of the row's half-width, with and
    # without the other pnp units
    set budget [giarb::mismatch::budget $sizing $target $limits]
    dict set sizing mismatch $budget
    set units [dict get $target pnp_units]
    dict set sizing mismatch_levers [giarb::mismatch::levers $sizing $target $limits [giarb::mismatch::cases $units $unit]]
    lassign [dict get $budget row] low high
    set goal [expr {($high - $low) / 6.0}]
    dict set sizing mismatch_goal $goal
    dict set sizing mismatch_paths [list \
        "with the sized pnp unit" [giarb::mismatch::cheapest $sizing $target $limits $goal {}] \
        "with the other pnp units of the target as well" [giarb::mismatch::cheapest $sizing $target $limits $goal $units]]
    return $sizing
}

# Drain voltage of the series device, VBE1 - VREF, at each corner at the
# lowest, the typical and the highest temperature
proc giarb::bgr::SeriesDrain {core limits} {
    lassign [dict get $core temps] low high
    set typical [dict get [giarb::core::Nominal $limits] temp]
    set rows {}
    foreach corner [giarb::limits::corners $limits] {
        set row [list [dict get $corner name] [dict get $corner vdd]]
        foreach temp [list $low $typical $high] {
            lappend row [expr {[lindex [giarb::core::Point $core $corner $temp flat] 1] - [dict get $core vref]}]
        }
        lappend rows $row
    }
    return $rows
}

# Temperature at which VBE1 falls to VREF at each corner, where the
# equaliser hands M3 over to VDD - VREF
proc giarb::bgr::HandOver {core limits} {
    set vref [dict get $core vref]
    lassign [dict get $core temps] low high
    set rows {}
    foreach corner [giarb::limits::corners $limits] {
        set previous ""
        set crossing ""
        for {set temp $low} {$temp <= $high} {incr temp} {
            set vbe1 [lindex [giarb::core::Point $core $corner $temp flat] 1]
            if {$previous ne "" && $crossing eq "" && [lindex $previous 1] > $vref && $vbe1 <= $vref} {
                set crossing [expr {[lindex $previous 0] + ([lindex $previous 1] - $vref) / ([lindex $previous 1] - $vbe1)}]
            }
            set previous [list $temp $vbe1]
        }
        lappend rows [dict create corner [dict get $corner name] temp $crossing]
    }
    return $rows
}

# Size the amplifier's tail, headroom and Cc for the target's tail ratio,
# with the equaliser's devices in the headroom table
proc giarb::bgr::Amplifier {sizing target core typical points tap pair_fingers} {
    set margins [giarb::amp::margins $target $points $tap $pair_fingers]
    lappend margins {*}[giarb::equaliser::margins [dict get $sizing equaliser] $points [dict get $target headroom_margin]]
    set loop [giarb::amp::compensation $target $core $typical $tap $pair_fingers [dict get $target kit]]

    # Match each tap string with a capacitive divider, so that the pair's
    # gate capacitance on the tap adds no pole to the loop: the capacitor
    # above the tap times the resistance above it equals the pair's gate
    # capacitance times the resistance below, with the taps as built
    set built [dict get $sizing tap]
    dict set loop lead [expr {[dict get $loop pair_gates] * $built / (1.0 - $built)}]
    dict set loop lead_units [expr {int(round([dict get $loop lead] / [dict get $loop unit_f]))}]
    dict set sizing tail [dict get $target tail]
    dict set sizing pair fingers $pair_fingers
    dict set sizing load fingers [giarb::amp::load_fingers [dict get $target mirror] [dict get $target tail ratio]]
    dict set sizing margins $margins
    dict set sizing least [giarb::amp::Least $margins]
    dict set sizing loop $loop
    dict set sizing cc [dict create units [dict get $loop units] side_um [dict get $target mim_unit_um] farads [dict get $loop cc]]
    return $sizing
}

# Highest predicted supply current over both rows, as a share of its limit
proc giarb::bgr::Supply {core limits ratio equaliser} {
    set highest 0.0
    foreach row [SupplyCurrents $core $limits $ratio $equaliser] {
        set limit [giarb::limits::bound $limits [expr {[lindex $row 2] eq "kit" ? "idd_kit" : "idd"}] max]
        set highest [expr {max($highest, [lindex $row 3] * 1e6 / $limit)}]
    }
    return $highest
}

# Share of the noise limit, in power, that the amplifier takes
proc giarb::bgr::AmplifierShare {budget limits} {
    set limit [expr {[giarb::limits::bound $limits noise max] * 1e-6}]
    set power 0.0
    foreach row [dict get $budget rows] {
        if {[dict get $row group] eq "amplifier"} {
            set power [expr {$power + [dict get $row rms] ** 2}]
        }
    }
    return [expr {$power / $limit ** 2}]
}

# Add MIM units at vref while R3 times the whole capacitance there stays
# under the target's bound at the highest R3 of any corner and temperature
proc giarb::bgr::OutputCapacitor {sizing target limits} {
    set resistor [dict get $sizing resistor]
    set length [dict get $sizing segment length_um]
    set units [expr {[dict get $sizing r3_over_r1] * [dict get $sizing segment units]}]
    set highest 0.0
    foreach corner [giarb::limits::corners $limits] {
        foreach temp [giarb::limits::temperature_range $limits] {
            set ohms [giarb::tables::resistance $resistor [dict get $corner process] [dict get $corner passive] \
                -temp $temp -l $length]
            set highest [expr {max($highest, $units * $ohms)}]
        }
    }
    set row [giarb::limits::spec $limits noise]
    set cload [dict get $row at cload]
    set side [dict get $target mim_unit_um]
    set unit [giarb::amp::mim_unit [dict get $target kit] $side]
    set count [expr {max(0, int(floor(([dict get $target vref_tau] / $highest - $cload) / $unit)))}]
    set farads [expr {$count * $unit}]
    dict set sizing cout [dict create units $count side_um $side farads $farads \
        tau [expr {$highest * ($cload + $farads)}] r3_highest $highest]
    return $sizing
}


# Supply current at the highest supply and the idd row's temperatures, with
# flat resistors and with the kit's coefficient: three branches, M4, the
# amplifier tail at ratio times M4, and the equaliser
proc giarb::bgr::SupplyCurrents {core limits ratio equaliser} {
    set row [giarb::limits::spec $limits idd]
    set vdd [dict get $row at vdd]
    set result {}
    foreach corner [giarb::limits::corners $limits] {
        dict set corner vdd $vdd
        foreach temp [dict get $row at temp] {
            foreach way {flat kit} {
                set point [giarb::core::Point $core $corner $temp $way]
                set branch [lindex $point 6]
                set extra [giarb::equaliser::supply $equaliser \
                    [dict create corner $corner temp $temp core $point vref [dict get $core vref]]]
                lappend result [list [dict get $corner name] $temp $way [expr {(4 + $ratio) * $branch + $extra}] $extra]
            }
        }
    }
    return $result
}

# Write the sizing as a Tcl dict
proc giarb::bgr::sizing_text {sizing generator} {
    set lines [list "# [dict get $sizing target] sizing" \
        "# Generated by $generator from the tables, the limits and targets/[dict get $sizing target].tcl; do not edit by hand." ""]
    lappend lines "set sizing {"
    dict for {key value} $sizing {
        lappend lines "    [list $key $value]"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

# Read a sizing file back
proc giarb::bgr::read_sizing {path} {
    if {![file isfile $path]} {
        error "no sizing at $path (run tclsh giarb/giarb.tcl size first)"
    }
    set interpreter [interp create -safe]
    try {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        $interpreter eval $text
        return [$interpreter eval {set sizing}]
    } finally {
        interp delete $interpreter
    }
}

# Check the start-up at the named corners: the pull-down current on vg while
# vref rises, its release point against the dead-zone edge of the core, and
# the current left at the nominal VREF
proc giarb::bgr::startup_check {sizing limits folder corners} {
    set startup [dict get $sizing startup]
    set pdev [dict get $sizing mirror device]
    set ndev [dict get $sizing pair device]
    set floor [giarb::limits::bound $limits start min]
    set vref [dict get $sizing core vref]
    set runs {}
    set steps 140
    foreach name $corners {
        set corner [giarb::limits::corner $limits $name "the start-up check"]
        set vdd [dict get $corner vdd]
        set sense_p [dict get $startup sense_p]
        set sense_n [dict get $startup sense_n]
        set pull [dict get $startup pull]
        set deck [join [list "start-up check at $name" \
            [giarb::ngspice::models [dict get $sizing kit] [dict get $corner process] [dict get $corner passive]] \
            ".temp [dict get $corner temp]" "vdd vdd 0 $vdd" "vref vref 0 0" \
            "vg vg 0 [expr {$vdd - 0.6}]" \
            "xs1 su vref vdd vdd $pdev w=[dict get $sense_p w] l=[dict get $sense_p l]" \
            "xs2 su vref 0 0 $ndev w=[dict get $sense_n w] l=[dict get $sense_n l]" \
            "xs3 vg su 0 0 $ndev w=[dict get $pull w] l=[dict get $pull l]" \
            "vsg sg 0 0.3" \
            "xs4 sg su 0 0 $ndev w=[dict get $startup pull_series w] l=[dict get $startup pull_series l]" \
            ".control" "set wr_singlescale" "set wr_vecnames" \
            "dc vref 0 0.7 [expr {0.7 / $steps}]" "let pull = -i(vg)" "let sense = -i(vdd)" "let series = -i(vsg)" \
            "wrdata sweep.txt v(vref) pull sense series" "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
        set run_folder [file join $folder startup_$name]
        giarb::ngspice::prepare $run_folder $deck\n
        lappend runs [dict create name startup_$name folder $run_folder outputs [list sweep.txt [expr {$steps + 1}]]]
    }
    giarb::ngspice::run_all $runs [llength $runs]

    # Read each sweep
    set result {}
    foreach name $corners run $runs {
        set table [giarb::ngspice::read_columns [file join [dict get $run folder] sweep.txt]]
        set columns [dict get $table columns]
        set vcol [giarb::ngspice::column $table v(vref)]
        set pcol [giarb::ngspice::column $table pull]
        set scol [giarb::ngspice::column $table sense]
        set gcol [giarb::ngspice::column $table series]
        set rows [dict get $table rows]
        set start [lindex $rows 0 $pcol]
        if {$start <= 0} {
            error "the start-up pulls no current from vg at $name with vref at 0 V"
        }
        set series_start [lindex $rows 0 $gcol]
        if {$series_start <= 0} {
            error "the start-up pulls no current from the series gate at $name with vref at 0 V"
        }
        set release ""
        foreach row $rows {
            if {$release eq "" && [lindex $row $pcol] < 0.01 * $start} {
                set release [lindex $row $vcol]
            }
        }
        if {$release eq ""} {
            error "the start-up never releases vg at $name up to 0.7 V on vref"
        }

        # Interpolate the current left at the nominal VREF
        set left ""
        set sense_left ""
        set series_left ""
        for {set index 1} {$index < [llength $rows]} {incr index} {
            set a [lindex $rows [expr {$index - 1}]]
            set b [lindex $rows $index]
            if {[lindex $a $vcol] <= $vref && [lindex $b $vcol] >= $vref} {
                set weight [expr {($vref - [lindex $a $vcol]) / ([lindex $b $vcol] - [lindex $a $vcol])}]
                set left [expr {[lindex $a $pcol] + $weight * ([lindex $b $pcol] - [lindex $a $pcol])}]
                set sense_left [expr {[lindex $a $scol] + $weight * ([lindex $b $scol] - [lindex $a $scol])}]
                set series_left [expr {[lindex $a $gcol] + $weight * ([lindex $b $gcol] - [lindex $a $gcol])}]
            }
        }

        # Take the dead-zone edge where Q1 carries a tenth of the PTAT current
        set corner [giarb::limits::corner $limits $name "the start-up check"]
        set va_edge [giarb::tables::vbe [dict get $sizing unit] [dict get $corner process] \
            -temp [dict get $corner temp] -ie [expr {0.1 * [dict get $sizing core ptat_current]}]]
        set edge [expr {$va_edge * [dict get $sizing r3_over_r1] / [dict get $sizing r2_over_r1]}]
        lappend result [dict create corner $name pull_start $start release $release edge $edge \
            floor $floor left $left sense $sense_left series_start $series_start series_left $series_left \
            holds [expr {$release > $edge && $release < $floor}]]
    }
    return $result
}

# Format a number with a unit prefix
proc giarb::bgr::Si {value unit} {
    foreach {scale prefix} {1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale} {
            return [format "%.4g %s%s" [expr {$value / $scale}] $prefix $unit]
        }
    }
    return [format "%.4g %s" $value $unit]
}

# Sizing report in Markdown
proc giarb::bgr::report {sizing} {
    set name [dict get $sizing target]
    set core [dict get $sizing core]
    set segment [dict get $sizing segment]
    set unit_ohm [dict get $segment unit_ohm]
    set lines [list "# $name sizing report" "" \
        "Generated by tclsh giarb/giarb.tcl size $name from the tables in build/tables, the limits and targets/$name.tcl." \
        "The figures are Giarb's predictions from the tables. The benches of signoff/$name.toml measure the block." ""]

    # Core
    set r1 [expr {[llength [dict get $sizing resistors r1]] * $unit_ohm}]
    lappend lines "## Core at the typical corner" "" "| quantity | value |" "|---|---|"
    lappend lines "| pnp unit | [dict get $sizing unit] |"
    lappend lines "| PTAT current per pnp | [Si [dict get $core ptat_current] A] |"
    lappend lines "| VBE difference, 1 unit against [dict get $core emitter_ratio] | [Si [dict get $core delta_vbe] V] |"
    lappend lines "| VBE slope along the PTAT current | [format %.3f [expr {1e3 * [dict get $core vbe_slope]}]] mV/K |"
    lappend lines "| R2/R1 from the slopes alone | [format %.3f [dict get $core first_ratio]] |"
    lappend lines "| R2/R1 chosen for both TC rows, then built | [format %.3f [dict get $core r2_over_r1]], [format %.3f [dict get $sizing r2_over_r1]] |"
    lappend lines "| R3/R1 built | [format %.3f [dict get $sizing r3_over_r1]] |"
    lappend lines "| segment | [dict get $sizing resistor], l = [dict get $segment length_um] um, [Si $unit_ohm Ohm] |"
    lappend lines "| R1 | [Si $r1 Ohm] |"
    lappend lines "| R2A, R2B | [Si [expr {[dict get $sizing r2_over_r1] * $r1}] Ohm], tapped at [format %.3f [dict get $sizing tap]] from ground |"
    lappend lines "| R3 | [Si [expr {[dict get $sizing r3_over_r1] * $r1}] Ohm] |"
    lappend lines "| VREF predicted | [format %.4f [dict get $sizing vref_predicted]] V |"
    lappend lines ""

    # Devices
    lappend lines "## Devices" "" "| device | cell | W (um) | L (um) | fingers or units |" "|---|---|---|---|---|"
    foreach {label key} {"M1, M2, M3, M4" mirror "amplifier loads (each side)" load "input pair (each side)" pair "bias diode" tail} {
        set device [dict get $sizing $key]
        set fingers [dict get $device fingers]
        lappend lines "| $label | [dict get $device device] | [expr {4 * $fingers}] | [dict get $device length] | $fingers |"
    }
    set tail [dict get $sizing tail]
    set fingers [expr {[dict get $tail fingers] * [dict get $tail ratio]}]
    lappend lines "| amplifier tail | [dict get $tail device] | [expr {4 * $fingers}] | [dict get $tail length] | $fingers |"
    set equaliser [dict get $sizing equaliser]
    foreach {key label} {series "series device (own n-well on d3)" reference "equaliser reference" \
            reference_diode "equaliser reference diode" tail "equaliser tail" pair "equaliser pair (each side)" \
            source "equaliser fold source" cascode "equaliser cascode" diode "equaliser diode" \
            output "equaliser output" pullup "equaliser pull-up"} {
        set device [dict get $equaliser $key]
        set fingers [dict get $device fingers]
        lappend lines "| $label | [dict get $device device] | [expr {4 * $fingers}] | [dict get $device length] | $fingers |"
    }
    foreach {key label} {sense_p "start-up sense PMOS" sense_n "start-up sense NMOS" pull "start-up pull-down on vg" \
            pull_series "start-up pull-down on the series gate"} {
        set device [dict get $sizing startup $key]
        lappend lines "| $label | | [dict get $device w] | [dict get $device l] | 1 |"
    }
    foreach {key label} {r1 R1 r2_top "R2A, R2B above the tap" r2_bottom "R2A, R2B below the tap" r3 R3} {
        lappend lines "| $label | [dict get $sizing resistor] | 0.69 | [dict get $segment length_um] | groups [join [dict get $sizing resistors $key] { }] |"
    }
    set cc [dict get $sizing cc]
    lappend lines "| Cc | sky130_fd_pr__cap_mim_m3_1 | [dict get $cc side_um] | [dict get $cc side_um] | [dict get $cc units] units, [Si [dict get $cc farads] F] |"
    set cout [dict get $sizing cout]
    lappend lines "| output capacitor at vref | sky130_fd_pr__cap_mim_m3_1 | [dict get $cout side_um] | [dict get $cout side_um] | [dict get $cout units] units, [Si [dict get $cout farads] F] |"
    set loop [dict get $sizing loop]
    lappend lines "| capacitors across R2A and R2B above the taps (each) | sky130_fd_pr__cap_mim_m3_1 | [dict get $cc side_um] | [dict get $cc side_um] | [dict get $loop lead_units] units, [Si [expr {[dict get $loop lead_units] * [dict get $loop unit_f]}] F] |"
    set compensation [dict get $equaliser compensation]
    lappend lines "| capacitor on the series gate | sky130_fd_pr__cap_mim_m3_1 | [dict get $compensation side_um] | [dict get $compensation side_um] | [dict get $compensation units] units, [Si [dict get $compensation farads] F] |"
    lappend lines "" "A resistor group of k is k segments in parallel, and the groups of a string are in series." ""

    # Loop
    set predicted [dict get $sizing loop_typical]
    set auxiliary [dict get $sizing equaliser_loop_typical]
    lappend lines "## Loop at the typical corner" "" "| quantity | value |" "|---|---|"
    lappend lines "| gm of M2 | [Si [dict get $loop gm_mirror] S] |" "| gm of each pair side | [Si [dict get $loop gm_pair] S] |"
    lappend lines "| Za, Zb | [Si [dict get $loop za] Ohm], [Si [dict get $loop zb] Ohm] |"
    lappend lines "| gate capacitance on vg, as Cc was sized and in the loop model | [Si [dict get $loop gates] F], [Si [dict get $predicted gates] F] |"
    lappend lines "| Cc | [Si [dict get $loop cc] F] |"
    lappend lines "| pair's gate capacitance on each tap, capacitor above the tap for a flat divider | [Si [dict get $loop pair_gates] F], [Si [dict get $loop lead] F] |"
    lappend lines "| crossover that Cc was sized for | [Si [dict get $loop crossover_hz] Hz] |"
    foreach {label figures} [list "" $predicted "auxiliary loop: " $auxiliary] {
        set gain [dict get $figures dc_gain]
        lappend lines [format "| %sDC loop gain | %.1f (%.1f dB) |" $label $gain [expr {20 * log10($gain)}]]
        foreach kind {poles zeros} {
            set listed [lmap {name hertz} [dict get $figures $kind] {string cat $name " " [Si $hertz Hz]}]
            lappend lines "| ${label}$kind | [join $listed {, }] |"
        }
        lappend lines [format "| %scrossover, phase margin | %s, %.1f deg |" $label [Si [dict get $figures crossover_hz] Hz] [dict get $figures pm_deg]]
    }
    lappend lines "" \
        "The loop model breaks the core's loop at vg. Each tap string, with its capacitor above the tap and the pair's gate capacitance below it, gives its side two poles, the faster at va or vb. Both sides share the zero of the capacitor above the tap, and their difference adds a zero at the corner of the tap node, so the taps' poles nearly cancel while the divider stays matched. The tail's current follows vg through M4 and reaches vg only through the mirror, which moves the mirror's zero from twice its pole toward higher frequencies. A zero at a negative frequency lies in the right half-plane. Cc was sized with the loads' gates counted on vg, while they sit on the mirror node, and the loop model counts M1 to M4 and the equaliser's gates on vg." \
        "" "The auxiliary loop is broken at sg. Its dominant pole is set by the MIM units on sg and the part of the series gate's capacitance that d3 does not follow, and its other poles sit at the diode node ek, the fold node ef and d3, where the series gate's capacitance also adds a zero." ""

    # Equaliser
    set figures [dict get $sizing equaliser_figures]
    lappend lines "## Drain equaliser at the typical corner" "" \
        "A PMOS series device between M3 and vref holds the drain of M3 (d3) at va, so that M3 sees the drain voltage of M1 at any supply. An auxiliary amplifier drives its gate (sg). Its NMOS pair compares d3 with va, the d3 side drains to vdd, and the va side folds through a PMOS cascode (gate on vg) into an NMOS diode that an output device on sg mirrors, against a pull-up copied from M1. The reference, fold source and pull-up are copies of M1 on vg, so the amplifier's currents follow the branch. Above the hand-over, where VBE1 falls below VREF, the amplifier pulls sg to ground and the series device is fully on." "" \
        "| quantity | value |" "|---|---|"
    set voltages [dict get $figures voltages]
    lappend lines "| d3, sg | [format %.3f [dict get $voltages d3]] V, [format %.3f [dict get $voltages gate]] V |"
    lappend lines "| VSG of the series device | [format %.3f [dict get $voltages vsg_series]] V |"
    lappend lines "| VSD of the series device (VBE1 - VREF) | [format %.3f [dict get $voltages series_vsd]] V |"
    lappend lines "| tail, each pair side | [Si [dict get $voltages tail] A], [Si [dict get $voltages pair_b] A] |"
    lappend lines "| pair gm/ID, reached against the target's | [format %.1f [dict get $equaliser pair_gmid_reached]] /V, [dict get $equaliser pair_gmid] /V |"
    lappend lines "| gm of each pair side | [Si [dict get $figures gm_pair] S] |"
    lappend lines "| transconductance onto sg (output ratio [format %g [dict get $figures output_ratio]] times half the pair's gm) | [Si [dict get $figures transconductance] S] |"
    lappend lines "| resistance on sg | [Si [dict get $figures resistance] Ohm] |"
    lappend lines "| DC gain of the amplifier | [format %.1f [dict get $figures dc_gain]] ([format %.1f [expr {20 * log10([dict get $figures dc_gain])}]] dB) |"
    lappend lines "| gain from sg to d3 | [format %.3f [dict get $figures follower]] |"
    lappend lines "| DC loop gain | [format %.1f [dict get $figures loop_gain]] ([format %.1f [expr {20 * log10([dict get $figures loop_gain])}]] dB) |"
    lappend lines "| systematic offset of d3 against va | [format %.2f [expr {1e3 * [dict get $voltages offset]}]] mV |"
    lappend lines "| capacitor on sg, crossover predicted | [Si [dict get $compensation farads] F], [Si [dict get $compensation crossover_hz] Hz] |" ""
    lappend lines "The crossover counts only the MIM units on sg, because the series device's gate follows d3 and carries little charge of its own. The gain from sg to d3 is gm over gm plus the conductances of the series device and M3. The stb_aux bench measures the loop." ""

    # Series device
    lappend lines "## Series device drain voltage" "" \
        "The series device is not held to 4 VT, because the amplifier keeps d3 at va as long as the device conducts, in saturation or not. Its drain voltage is VBE1 - VREF, which falls to zero at the hand-over, and the equaliser holds the ratio at one while it is above zero." "" \
        "| corner | VDD (V) | -40 C (mV) | 27 C (mV) | 125 C (mV) |" "|---|---|---|---|---|"
    foreach row [dict get $sizing series_vsd] {
        lassign $row corner vdd cold typical hot
        lappend lines [format "| %s | %s | %.1f | %.1f | %.1f |" $corner $vdd [expr {1e3 * $cold}] [expr {1e3 * $typical}] [expr {1e3 * $hot}]]
    }
    lappend lines ""

    # Hand-over
    lappend lines "## Hand-over of the equaliser" "" \
        "Where VBE1 falls to VREF, the series device is fully on, and M3 sits at VDD - VREF while M1 sits at VDD - VBE1." "" \
        "| corner | hand-over (C) |" "|---|---|"
    foreach row [dict get $sizing handover] {
        set temp [dict get $row temp]
        lappend lines "| [dict get $row corner] | [expr {$temp eq "" ? "none in range" : [format %.1f $temp]}] |"
    }
    lappend lines ""

    # TC both ways, by cause
    lappend lines "## Temperature coefficient, predicted" "" \
        [format "R2/R1 is %.5f as built. Giarb chose %.5f with the amplifier's systematic offset in place, after the core's own choice of %.5f. %s The worst box predicted is %.1f ppm/C over the specification's corners, with the pnp tile's access resistance and without it, and %.1f ppm/C over every transistor corner with every passive corner at both ends of the supply range, with it." \
            [dict get $sizing r2_over_r1] [dict get $sizing core r2_over_r1] [dict get $sizing core core_ratio] \
            [expr {[dict get $sizing core crossings_held] ? "The crossings hold the target's margin, so they joined the choice." : "The crossings cannot hold the target's margin, so the specification's corners alone set it."}] \
            [dict get $sizing core predicted_worst_tc] [dict get $sizing core predicted_worst_all]] "" \
        "Each row splits the box of one corner into its causes, added in this order: the curvature of the core with neither the pnp's alpha, the resistor model, the mirror error nor the offset, at its own best R2/R1; the pnp's alpha; the built R2/R1 against the best one for the row's resistors (flat, as ngspice simulates the kit device, or with the kit's coefficient); the mirror ratio I3/I1 below the hand-over, one while the equaliser holds d3 at va; the hand-over, above which I3/I1 is the ratio of the table's currents at VDD - VREF and VDD - VBE1; and the main amplifier's systematic offset. The parts sum to the total. The last column gives the least I3/I1 over temperature." "" \
        "| corner | VDD (V) | resistors | curvature | alpha | R2/R1 | mirror | hand-over | offset | total (ppm/C) | least I3/I1 |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $sizing tc_budget] {
        lassign $row process passive vdd way curvature beta resistors mirror handover offset total
        lappend lines [format "| %s, %s passives | %s | %s | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.5f |" \
            $process $passive $vdd $way $curvature $beta $resistors $mirror $handover $offset $total \
            [dict get $sizing predictions ${process}_$passive $vdd ratio]]
    }
    lappend lines ""

    # Headroom
    lappend lines "## Headroom" "" \
        "Each device must have 4 VT plus [format %.0f [expr {1e3 * [dict get $sizing headroom_margin]}]] mV of drain voltage at every corner, at its supply, and at the lowest, its own and the highest temperature. The next section sets the built input pairs beside the alternatives at the lowest supply. The equaliser's devices are held to the same need. Above the hand-over its va side is off and its output at ground by design, so those two rows are left out there. The table lists every device under 30 mV of margin, and the least margin." "" \
        "| corner | temp (C) | VDD (V) | device | VDS (V) | needs (V) | margin (mV) |" "|---|---|---|---|---|---|---|"
    foreach row [lsort -real -index 6 [dict get $sizing margins]] {
        lassign $row corner temp vdd device vds need margin
        if {$margin < 0.03 || $row eq [dict get $sizing least]} {
            lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %.1f |" $corner $temp $vdd $device $vds $need [expr {1e3 * $margin}]]
        }
    }
    lappend lines ""

    # Input pairs
    lappend lines [string trimright [giarb::pairs::report [dict get $sizing pairs]] \n] ""

    # Start-up
    lappend lines "## Start-up" "" \
        "An lvt inverter senses vref and drives lvt pull-downs on vg and on the series gate, so that the series device conducts while vref is low. The native nfet_03v3_nvt is not used, because the lvt devices pull vg down with vref at 0 V and release it above the dead zone at both corners below." "" \
        "| corner | pull-down at vref = 0 | on the series gate | release point | dead-zone edge | start floor | left at VREF nominal | left on the series gate | sense current at VREF nominal | holds |" "|---|---|---|---|---|---|---|---|---|---|"
    foreach check [dict get $sizing startup_checks] {
        lappend lines [format "| %s | %s | %s | %.3f V | %.3f V | %.3f V | %s | %s | %s | %s |" [dict get $check corner] \
            [Si [dict get $check pull_start] A] [Si [dict get $check series_start] A] [dict get $check release] \
            [dict get $check edge] [dict get $check floor] [Si [dict get $check left] A] [Si [dict get $check series_left] A] \
            [Si [dict get $check sense] A] [expr {[dict get $check holds] ? "yes" : "no"}]]
    }
    lappend lines "" "The release point is the vref at which the pull-down falls to 1 % of its current at 0 V. The dead-zone edge is the vref that R3/R2 gives when va is the VBE of Q1 at a tenth of the PTAT current, below which the loop has almost no error signal." ""

    # Supply current
    lappend lines "## Supply current at the idd row's supply" "" \
        [format "The branches of M1 to M4, the amplifier's tail at %s times M4 and the equaliser, without the start-up's sense current. The equaliser's share is given with the kit's coefficient." [dict get $sizing tail ratio]] "" \
        "| corner | temp (C) | flat (uA) | kit coefficient (uA) | of which the equaliser (uA) |" "|---|---|---|---|---|"
    set pairs [dict create]
    foreach row [dict get $sizing currents] {
        lassign $row corner temp way amperes extra
        dict set pairs "$corner $temp" $way $amperes
        dict set pairs "$corner $temp" ${way}_equaliser $extra
    }
    dict for {key ways} $pairs {
        lassign $key corner temp
        lappend lines [format "| %s | %s | %.2f | %.2f | %.2f |" $corner $temp [expr {1e6 * [dict get $ways flat]}] \
            [expr {1e6 * [dict get $ways kit]}] [expr {1e6 * [dict get $ways kit_equaliser]}]]
    }
    lappend lines ""

    # Noise
    set noise [dict get $sizing noise]
    lassign [dict get $noise band] low high
    lappend lines "## Noise at [dict get $noise corner], [dict get $noise temp] C" "" \
        [format "Each source passes through its own transfer to vref: through the closed loop (a pole at the crossover) when it sits inside the loop, the series device divided by one plus the auxiliary loop's gain, then through the pole of R3 with %s at vref. The densities come from the tables and 4kTR, and each source is integrated from %g to %g Hz and summed in power. The share is of the noise limit, in power. The kit netlist gives the resistor bodies no noise, so the noise bench should read the second total and the noise_body bench the first." \
            [Si [dict get $noise op cout] F] $low $high] "" \
        [giarb::noise::table $noise [Limit $sizing noise]] "" \
        "M4, the tail and the bias diode move both sides of the amplifier alike, so their lines are left out. The start-up devices are off in operation." ""

    # Levers
    lappend lines "## Noise levers, in the order applied" "" \
        "| lever | detail | with resistor bodies (uV) | as ngspice sees the kit netlist (uV) |" "|---|---|---|---|"
    foreach lever [dict get $sizing levers] {
        lassign $lever name detail with without
        lappend lines [format "| %s | %s | %.1f | %.1f |" $name $detail [expr {1e6 * $with}] [expr {1e6 * $without}]]
    }
    lappend lines "" "The core current is not raised, because the weak-inversion sources of the core integrate to about q VREF / (2 C) whatever the current, and more current buys only through more capacitance, which the settling bound holds. M1 to M3 are not degenerated, because M1 and M2 keep only about 0.25 V of drain voltage at 1.08 V and -40 C." ""

    # Supply rejection
    lappend lines "## Supply rejection at 100 Hz, predicted" "" \
        "Three terms, summed in magnitude. The loop holds I1 and I2, so vg cancels the change in M1 and M2, and M3 passes on the difference of the output conductances, R3 |gds3 - gds12|. While the equaliser holds M3 at the drain voltage of M1, that difference comes only from the equaliser's systematic offset (d3 against va), which counts because the conductance is steep at the cold corners. The equaliser's own error (d3 against va, for a volt on the supply, from the pull-up's and the reference's own conductance over one plus its gain) reaches vref as R3 gds3 times that error. The main amplifier needs an input error to move vg against the supply, its gain at 100 Hz into Cc and the gates, which reaches vref as the pair's input does, R3 / (k (Zb - Za))." "" \
        "| corner | temp (C) | VDD (V) | equalising | offset of d3 (mV) | R3 (kOhm) | gds of M1, M2 (nS) | gds of M3 (nS) | mirror term (dB) | equaliser error (mV/V) | equaliser term (dB) | amplifier term (dB) | PSRR (dB) |" "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row [dict get $sizing psrr] {
        lappend lines [format "| %s | %s | %s | %s | %.2f | %.1f | %.2f | %.2f | %.1f | %.3f | %.1f | %.1f | %.1f |" [dict get $row corner] [dict get $row temp] \
            [dict get $row vdd] [expr {[dict get $row equalising] ? "yes" : "no"}] [dict get $row offset_mv] [expr {1e-3 * [dict get $row r3]}] \
            [expr {1e9 * [dict get $row gds12]}] [expr {1e9 * [dict get $row gds3]}] [dict get $row mirror_db] \
            [dict get $row error_mv_per_v] [dict get $row equaliser_db] [dict get $row amp_db] [dict get $row psrr_db]]
    }
    lappend lines ""

    # Mismatch
    set budget [dict get $sizing mismatch]
    lassign [dict get $budget row] low high
    set sigma [dict get $budget sigma]
    set vref [dict get $budget vref]
    lappend lines "## VREF mismatch at [dict get $budget corner], [dict get $budget temp] C" "" \
        "Each line is one device or string drawn on its own. Its sigma comes from the kit's mismatch samples in the tables (one finger, segment or unit at 27 C), over the square root of its fingers, segments or units, and reaches vref through its DC gain, which the core's equations give as the noise budget's low-frequency gains. A MOS group moves its drain current by gm times its gate-voltage sigma, a pnp moves its VBE, and a resistor string moves the voltage across it by its relative sigma. The lines are summed in power, and the share is of the total power." "" \
        [giarb::mismatch::table $budget] "" \
        "M4, the amplifier's tail and its bias diode move both sides of the amplifier alike, the equaliser's cascode passes its current whatever its threshold, and the start-up devices are off, so they have no line. M1 to M3 are separate lines because each is drawn on its own; M2 against M1 and M3 against M1 would share M1 and could not be summed in power." "" \
        "| group | sigma (mV) | share (power) | total without the group (mV) |" "|---|---|---|---|"
    foreach {group value} [dict get $budget group_sigmas] {
        lappend lines [format "| %s | %.2f | %.1f %% | %.2f |" $group [expr {1e3 * $value}] \
            [expr {100 * [dict get $budget groups $group]}] [expr {1e3 * sqrt(max(0.0, $sigma ** 2 - $value ** 2))}]]
    }
    lappend lines "" [format "The total is %.2f mV of sigma, %.1f mV of 3 sigma, so VREF of %.4f V spans %.4f to %.4f V at 3 sigma against the vref_3sigma row's %g to %g V, whose half-width allows %.1f mV of 3 sigma." \
        [expr {1e3 * $sigma}] [expr {3e3 * $sigma}] $vref [expr {$vref - 3 * $sigma}] [expr {$vref + 3 * $sigma}] \
        $low $high [expr {1e3 * ($high - $low) / 2}]] ""
    lappend lines "## Mismatch levers, not applied" "" \
        "Each lever at the sized operating point: more fingers at the same length and current, which also lowers the density and raises gm/ID, segments of more area at the same resistance, or the other pnp unit at the same currents. The area is the device area added: the gate area of M1 to M4, the pair or the loads, the body area of every resistor string, and the emitter area of the nine pnp units." "" \
        "| lever | sigma (mV) | 3 sigma (mV) | device area added (um^2) |" "|---|---|---|---|"
    foreach row [dict get $sizing mismatch_levers] {
        lappend lines [format "| %s | %.2f | %.1f | %.0f |" [dict get $row label] [expr {1e3 * [dict get $row sigma]}] \
            [expr {3e3 * [dict get $row sigma]}] [dict get $row area]]
    }
    lappend lines "" [format "Two paths to a sigma of %.2f mV follow, each taking at each step the lever that buys the most variance for the area it adds, by doubling an area or taking another pnp unit. They hold nothing but the device area, so a step may cost noise, phase margin or headroom that the budget does not see." \
        [expr {1e3 * [dict get $sizing mismatch_goal]}]] ""
    foreach {label path} [dict get $sizing mismatch_paths] {
        lappend lines "Path $label:" "" \
            "| step | lever | mirror, pair, loads, resistors (area factors) | pnp unit | sigma (mV) | device area added (um^2) |" "|---|---|---|---|---|---|"
        set step 0
        foreach row $path {
            set options [dict get $row options]
            lappend lines [format "| %d | %s | %g, %g, %g, %g | %s | %.2f | %.0f |" $step [string map {_area "" unit "pnp unit"} [dict get $row lever]] \
                [dict get $options mirror_area] [dict get $options pair_area] [dict get $options load_area] [dict get $options resistor_area] \
                [expr {[dict get $options unit] eq "" ? [dict get $sizing unit] : [dict get $options unit]}] \
                [expr {1e3 * [dict get $row sigma]}] [dict get $row area]]
            incr step
        }
        if {[dict get [lindex $path end] sigma] > [dict get $sizing mismatch_goal]} {
            lappend lines "" "This path stops at the largest area factor without reaching the goal."
        }
        lappend lines ""
    }

    # Faults
    set faults [dict get $sizing faults]
    lappend lines "## Predicted faults" "" "| fault | figure | predicted | limit |" "|---|---|---|---|"
    lappend lines [format "| input pair W and L each divided by the square root of 8 | noise, kit netlist | %.1f uV | at most %s uV |" \
        [expr {1e6 * [dict get $faults pair_area_eighth]}] [Limit $sizing noise]]
    lappend lines [format "| none | phase margin | %.1f deg | at least %s deg |" [dict get $faults phase_margin] [Limit $sizing pm]]
    lappend lines [format "| Cc cut to a quarter | phase margin | %.1f deg | at least %s deg |" [dict get $faults ccomp_quarter] [Limit $sizing pm]]
    lappend lines "" "Both phase margins come from the loop model at the typical corner. It leaves out the transit delay of the long mirror and load devices and the capacitance of the resistor bodies." ""
    return [join $lines \n]\n
}

# A limit of the specification, as the sizing carries it
proc giarb::bgr::Limit {sizing row} {
    return [dict get $sizing limits $row]
}

# Lines of one device drawn as fingers of 4 um
proc giarb::bgr::Fingers {name nodes device length count} {
    variable finger_um
    set lines {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "x${name}_$index $nodes sky130_fd_pr__$device w=$finger_um l=$length"
    }
    return $lines
}

# Lines of one resistor string: a group of k is k segments in parallel
proc giarb::bgr::String {name from to groups cell length} {
    set lines {}
    set count 0
    set nodes [list $from]
    for {set index 1} {$index < [llength $groups]} {incr index} {
        lappend nodes ${name}_$index
    }
    lappend nodes $to
    set position 0
    foreach group $groups {
        set a [lindex $nodes $position]
        set b [lindex $nodes [expr {$position + 1}]]
        for {set copy 0} {$copy < $group} {incr copy} {
            incr count
            lappend lines "x${name}_$count $a $b vss $cell l=$length"
        }
        incr position
    }
    return $lines
}

# Lines of the drain equaliser: the series device in its own n-well tied to
# d3, the reference and tail, the pair with its d3 side drained to vdd, the
# fold source and cascode into the diode, the output stage on the series
# gate, its MIM units, and dummies of each device and length
proc giarb::bgr::Equaliser {equaliser} {
    set lines [list "* drain equaliser: the series device holds the drain of M3 at va, driven by the auxiliary amplifier"]
    foreach {key name nodes} {
        series ms "vref sg d3 d3"
        reference mer "en vg vdd vdd"
        reference_diode men "en en vss vss"
        tail met "et en vss vss"
        pair mea "vdd d3 et vss"
        pair meb "ef va et vss"
        source mef "ef vg vdd vdd"
        cascode mec "ek vg ef vdd"
        diode mek "ek ek vss vss"
        output meo "sg ek vss vss"
        pullup meu "sg vg vdd vdd"
    } {
        set group [dict get $equaliser $key]
        set device [string map {sky130_fd_pr__ ""} [dict get $group device]]
        lappend lines {*}[Fingers $name $nodes $device [dict get $group length] [dict get $group fingers]]
    }

    # Draw dummies of each device and length
    set drawn {}
    foreach key {series reference reference_diode tail pair source cascode diode output pullup} {
        set group [dict get $equaliser $key]
        set device [string map {sky130_fd_pr__ ""} [dict get $group device]]
        set kind [list $device [dict get $group length]]
        if {$kind in $drawn} {
            continue
        }
        lappend drawn $kind
        set rail [expr {[string match *pfet* $device] ? "vdd" : "vss"}]
        set name med[llength $drawn]
        lappend lines {*}[Fingers $name "$rail $rail $rail $rail" $device [dict get $group length] [dict get $equaliser dummies]]
    }

    set compensation [dict get $equaliser compensation]
    set side [dict get $compensation side_um]
    for {set index 1} {$index <= [dict get $compensation units]} {incr index} {
        lappend lines "xce_$index sg vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    return $lines
}

# Netlist of the block, with the pnp array subcircuit
proc giarb::bgr::netlist {sizing generator pnp_array} {
    set mirror [dict get $sizing mirror]
    set load [dict get $sizing load]
    set pair [dict get $sizing pair]
    set tail [dict get $sizing tail]
    set cell [dict get $sizing resistor]
    set length [dict get $sizing segment length_um]
    set resistors [dict get $sizing resistors]
    set pdev [string map {sky130_fd_pr__ ""} [dict get $mirror device]]
    set ndev [string map {sky130_fd_pr__ ""} [dict get $pair device]]
    set tdev [string map {sky130_fd_pr__ ""} [dict get $tail device]]
    set startup [dict get $sizing startup]

    set lines [list "* [dict get $sizing target]: 0.6 V Banba bandgap reference" \
        "* Generated by $generator from build/[dict get $sizing target]/sizing.tcl; do not edit by hand." "" \
        ".subckt [dict get $sizing target] vdd vref vss"]

    # Current sources, their copy for the amplifier bias, and dummies
    lappend lines "* current sources M1 to M3 and the bias copy M4"
    foreach {name drain} {m1 va m2 vb m3 d3 m4 nb} {
        lappend lines {*}[Fingers $name "$drain vg vdd vdd" $pdev [dict get $mirror length] [dict get $mirror fingers]]
    }
    lappend lines {*}[Fingers mdp "vdd vdd vdd vdd" $pdev [dict get $mirror length] [dict get $mirror dummies]]

    # Amplifier
    lappend lines "* error amplifier: pair on the taps of R2A and R2B, PMOS mirror load, tail from M4"
    lappend lines {*}[Fingers mla "mir mir vdd vdd" $pdev [dict get $load length] [dict get $load fingers]]
    lappend lines {*}[Fingers mlb "vg mir vdd vdd" $pdev [dict get $load length] [dict get $load fingers]]
    lappend lines {*}[Fingers mld "vdd vdd vdd vdd" $pdev [dict get $load length] [dict get $load dummies]]
    lappend lines {*}[Fingers mpa "mir tb tail vss" $ndev [dict get $pair length] [dict get $pair fingers]]
    lappend lines {*}[Fingers mpb "vg ta tail vss" $ndev [dict get $pair length] [dict get $pair fingers]]
    lappend lines {*}[Fingers mnd "vss vss vss vss" $ndev [dict get $pair length] [dict get $pair dummies]]
    lappend lines {*}[Fingers mt "tail nb vss vss" $tdev [dict get $tail length] [expr {[dict get $tail fingers] * [dict get $tail ratio]}]]
    lappend lines {*}[Fingers mb "nb nb vss vss" $tdev [dict get $tail length] [dict get $tail fingers]]

    # Drain equaliser
    lappend lines {*}[Equaliser [dict get $sizing equaliser]]

    # Start-up
    lappend lines "* start-up: an inverter on vref pulls vg and the series gate down while vref is low"
    set sense_p [dict get $startup sense_p]
    set sense_n [dict get $startup sense_n]
    set pull [dict get $startup pull]
    lappend lines "xs1 su vref vdd vdd sky130_fd_pr__$pdev w=[dict get $sense_p w] l=[dict get $sense_p l]"
    lappend lines "xs2 su vref vss vss sky130_fd_pr__$ndev w=[dict get $sense_n w] l=[dict get $sense_n l]"
    lappend lines "xs3 vg su vss vss sky130_fd_pr__$ndev w=[dict get $pull w] l=[dict get $pull l]"
    set pull_series [dict get $startup pull_series]
    lappend lines "xs4 sg su vss vss sky130_fd_pr__$ndev w=[dict get $pull_series w] l=[dict get $pull_series l]"

    # Resistors
    lappend lines "* R1, R2A, R2B and R3 from segments of $length um, a group of k being k segments in parallel, with dummies"
    lappend lines {*}[String r1 vb vb1 [dict get $resistors r1] $cell $length]
    lappend lines {*}[String r2at va ta [dict get $resistors r2_top] $cell $length]
    lappend lines {*}[String r2ab ta vss [dict get $resistors r2_bottom] $cell $length]
    lappend lines {*}[String r2bt vb tb [dict get $resistors r2_top] $cell $length]
    lappend lines {*}[String r2bb tb vss [dict get $resistors r2_bottom] $cell $length]
    lappend lines {*}[String r3 vref vss [dict get $resistors r3] $cell $length]
    for {set index 1} {$index <= [dict get $sizing resistor_dummies]} {incr index} {
        lappend lines "xrd_$index vss vss vss $cell l=$length"
    }

    # Compensation and the pnp array
    lappend lines "* compensation from vg to vdd, MIM units"
    set side [dict get $sizing cc side_um]
    lappend lines "* capacitors across R2A and R2B above the taps, matched to the pair's gate capacitance"
    for {set index 1} {$index <= [dict get $sizing loop lead_units]} {incr index} {
        lappend lines "xcla_$index va ta sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
        lappend lines "xclb_$index vb tb sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    for {set index 1} {$index <= [dict get $sizing cc units]} {incr index} {
        lappend lines "xcc_$index vg vdd sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    set side [dict get $sizing cout side_um]
    if {[dict get $sizing cout units]} {
        lappend lines "* output capacitance from vref to vss, MIM units"
    }
    for {set index 1} {$index <= [dict get $sizing cout units]} {incr index} {
        lappend lines "xco_$index vref vss sky130_fd_pr__cap_mim_m3_1 w=$side l=$side"
    }
    lappend lines "* Q1 at the centre of the 3x3 array, Q2 the eight around it" "xq va vb1 vss giarb_pnp_array"
    lappend lines ".ends [dict get $sizing target]" ""

    # Append the array, without its own header lines
    set array [split $pnp_array \n]
    while {[llength $array] && ([string match "\\**" [lindex $array 0]] || [string trim [lindex $array 0]] eq "")} {
        set array [lrange $array 1 end]
    }
    lappend lines "* pnp array, as netlist/giarb_pnp_array.spice" {*}$array
    return [string trimright [join $lines \n] \n]\n
}

package provide giarb::bgr 0.1
