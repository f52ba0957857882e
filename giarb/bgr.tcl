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

    # Build the resistors from segments
    set r1 [dict get $core r1_ohm]
    set segment [segments [dict get $target resistor] $r1 [dict get $target segment_min_um]]
    set n1 [dict get $segment units]
    set r2_units [expr {[dict get $core r2_over_r1] * $n1}]
    lassign [giarb::core::quantize [expr {$tap * $r2_units}]] bottom bottom_groups
    lassign [giarb::core::quantize [expr {$r2_units - $bottom}]] top top_groups
    lassign [giarb::core::quantize [expr {[dict get $core r3_over_r1] * $n1}]] r3 r3_groups
    set resistors [dict create r1 [lrepeat $n1 1] r2_top $top_groups r2_bottom $bottom_groups r3 $r3_groups]
    set built_r2 [expr {$top + $bottom}]
    set built_tap [expr {$bottom / $built_r2}]

    # Predict TC both ways with the built ratios
    set predictions [dict create]
    dict for {name sweep} [dict get $core sweeps] {
        foreach way {flat kit} {
            dict set predictions $name $way [giarb::core::tc_box \
                [giarb::core::vref_curve [dict get $sweep $way] [expr {$built_r2 / $n1}] 1.0] [dict get $core span]]
        }
    }
    set typical_row [dict get $core typical]
    set vref_built [lindex [giarb::core::vref_curve [list $typical_row] [expr {$built_r2 / $n1}] [expr {$r3 / $n1}]] 0]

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

    # Size Cc on the typical point and collect the block as first sized
    set sizing [dict create target [dict get $target name] kit [dict get $target kit] unit $unit \
        pnp_choice [dict remove $choice units] core [dict remove $core sweeps] \
        segment $segment resistors $resistors tap $built_tap tap_wanted $tap \
        r2_over_r1 [expr {$built_r2 / $n1}] r3_over_r1 [expr {$r3 / $n1}] vref_predicted $vref_built \
        mirror [dict get $target mirror] load [dict get $target load] \
        pair [dict merge [dict get $target pair] [dict create fingers $pair_fingers]] \
        resistor [dict get $target resistor] resistor_dummies [dict get $target resistor_dummies] \
        startup [dict get $target startup] predictions $predictions headroom_margin [dict get $target headroom_margin] \
        cout [dict create units 0 side_um [dict get $target mim_unit_um] farads 0.0]]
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
        set supply [Supply $core $limits $candidate]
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

    # Predict the faults that the noise and loop rows must reveal
    dict set sizing faults [dict create \
        pair_area_eighth [dict get [giarb::noise::budget $sizing $target $limits -pair_scale [expr {sqrt(8.0)}]] without_bodies total] \
        ccomp_quarter [giarb::amp::phase_margin $sizing 0.25] phase_margin [giarb::amp::phase_margin $sizing 1.0]]

    # Predict PSRR and the supply current at every corner
    dict set sizing psrr [giarb::amp::psrr $sizing $limits]
    dict set sizing limits [dict create noise [giarb::limits::bound $limits noise max] \
        pm [giarb::limits::bound $limits pm min]]
    dict set sizing currents [SupplyCurrents $core $limits [dict get $sizing tail ratio]]
    return $sizing
}

# Size the amplifier's tail, headroom and Cc for the target's tail ratio
proc giarb::bgr::Amplifier {sizing target core typical points tap pair_fingers} {
    set margins [giarb::amp::margins $target $points $tap $pair_fingers]
    set loop [giarb::amp::compensation $target $core $typical $tap $pair_fingers [dict get $target kit]]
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
proc giarb::bgr::Supply {core limits ratio} {
    set highest 0.0
    foreach row [SupplyCurrents $core $limits $ratio] {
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
# flat resistors and with the kit's coefficient: three branches, M4 and the
# amplifier tail, ratio times M4
proc giarb::bgr::SupplyCurrents {core limits ratio} {
    set row [giarb::limits::spec $limits idd]
    set vdd [dict get $row at vdd]
    set result {}
    foreach corner [giarb::limits::corners $limits] {
        dict set corner vdd $vdd
        foreach temp [dict get $row at temp] {
            foreach way {flat kit} {
                set point [giarb::core::Point $core $corner $temp $way]
                set branch [lindex $point 6]
                lappend result [list [dict get $corner name] $temp $way [expr {(4 + $ratio) * $branch}]]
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
            ".control" "set wr_singlescale" "set wr_vecnames" \
            "dc vref 0 0.7 [expr {0.7 / $steps}]" "let pull = -i(vg)" "let sense = -i(vdd)" \
            "wrdata sweep.txt v(vref) pull sense" "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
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
        set rows [dict get $table rows]
        set start [lindex $rows 0 $pcol]
        if {$start <= 0} {
            error "the start-up pulls no current from vg at $name with vref at 0 V"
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
        for {set index 1} {$index < [llength $rows]} {incr index} {
            set a [lindex $rows [expr {$index - 1}]]
            set b [lindex $rows $index]
            if {[lindex $a $vcol] <= $vref && [lindex $b $vcol] >= $vref} {
                set weight [expr {($vref - [lindex $a $vcol]) / ([lindex $b $vcol] - [lindex $a $vcol])}]
                set left [expr {[lindex $a $pcol] + $weight * ([lindex $b $pcol] - [lindex $a $pcol])}]
                set sense_left [expr {[lindex $a $scol] + $weight * ([lindex $b $scol] - [lindex $a $scol])}]
            }
        }

        # Take the dead-zone edge where Q1 carries a tenth of the PTAT current
        set corner [giarb::limits::corner $limits $name "the start-up check"]
        set va_edge [giarb::tables::vbe [dict get $sizing unit] [dict get $corner process] \
            -temp [dict get $corner temp] -ie [expr {0.1 * [dict get $sizing core ptat_current]}]]
        set edge [expr {$va_edge * [dict get $sizing r3_over_r1] / [dict get $sizing r2_over_r1]}]
        lappend result [dict create corner $name pull_start $start release $release edge $edge \
            floor $floor left $left sense $sense_left \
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
    foreach {key label} {sense_p "start-up sense PMOS" sense_n "start-up sense NMOS" pull "start-up pull-down"} {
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
    lappend lines "" "A resistor group of k is k segments in parallel, and the groups of a string are in series." ""

    # Loop
    set loop [dict get $sizing loop]
    lappend lines "## Loop at the typical corner" "" "| quantity | value |" "|---|---|"
    lappend lines "| gm of M2 | [Si [dict get $loop gm_mirror] S] |" "| gm of each pair side | [Si [dict get $loop gm_pair] S] |"
    lappend lines "| Za, Zb | [Si [dict get $loop za] Ohm], [Si [dict get $loop zb] Ohm] |"
    lappend lines "| gate capacitance on vg | [Si [dict get $loop gates] F] |"
    lappend lines "| Cc | [Si [dict get $loop cc] F] |"
    lappend lines "| crossover, predicted | [Si [dict get $loop crossover_hz] Hz] |" ""

    # TC both ways
    lappend lines "## Temperature coefficient, predicted" "" \
        "With flat resistors, as ngspice simulates the kit device, and with plain resistors that carry the kit's coefficient. The prediction holds the pnp, the resistors and the mirror ratio I3/I1, not the amplifier's offset." "" \
        "| corner | flat (ppm/C) | kit coefficient (ppm/C) |" "|---|---|---|"
    dict for {corner figures} [dict get $sizing predictions] {
        lappend lines [format "| %s | %.1f | %.1f |" $corner [dict get $figures flat] [dict get $figures kit]]
    }
    lappend lines ""

    # Headroom
    lappend lines "## Headroom" "" \
        "Each device must have 4 VT plus [format %.0f [expr {1e3 * [dict get $sizing headroom_margin]}]] mV of drain voltage at every corner, at its supply, and at the lowest, its own and the highest temperature. The inputs come from the taps of R2A and R2B, because an NMOS pair on va and vb leaves its output side in triode at 1.08 V and -40 C. A PMOS pair on va and vb would need VCM + VSG + tail, about 1.55 V, which exceeds the supply; on the taps its NMOS load puts the output near ground, far below vg, so it would need a second stage. The table lists every device under 30 mV of margin, and the least margin." "" \
        "| corner | temp (C) | VDD (V) | device | VDS (V) | needs (V) | margin (mV) |" "|---|---|---|---|---|---|---|"
    foreach row [lsort -real -index 6 [dict get $sizing margins]] {
        lassign $row corner temp vdd device vds need margin
        if {$margin < 0.03 || $row eq [dict get $sizing least]} {
            lappend lines [format "| %s | %s | %s | %s | %.3f | %.3f | %.1f |" $corner $temp $vdd $device $vds $need [expr {1e3 * $margin}]]
        }
    }
    lappend lines ""

    # Start-up
    lappend lines "## Start-up" "" \
        "An lvt inverter senses vref and drives an lvt pull-down on vg. The native nfet_03v3_nvt is not used, because the lvt devices pull vg down with vref at 0 V and release it above the dead zone at both corners below." "" \
        "| corner | pull-down at vref = 0 | release point | dead-zone edge | start floor | left at VREF nominal | sense current at VREF nominal | holds |" "|---|---|---|---|---|---|---|---|"
    foreach check [dict get $sizing startup_checks] {
        lappend lines [format "| %s | %s | %.3f V | %.3f V | %.3f V | %s | %s | %s |" [dict get $check corner] \
            [Si [dict get $check pull_start] A] [dict get $check release] [dict get $check edge] [dict get $check floor] \
            [Si [dict get $check left] A] [Si [dict get $check sense] A] [expr {[dict get $check holds] ? "yes" : "no"}]]
    }
    lappend lines "" "The release point is the vref at which the pull-down falls to 1 % of its current at 0 V. The dead-zone edge is the vref that R3/R2 gives when va is the VBE of Q1 at a tenth of the PTAT current, below which the loop has almost no error signal." ""

    # Supply current
    lappend lines "## Supply current at the idd row's supply" "" \
        [format "The branches of M1 to M4 and the amplifier's tail at %s times M4, without the start-up's sense current." [dict get $sizing tail ratio]] "" \
        "| corner | temp (C) | flat (uA) | kit coefficient (uA) |" "|---|---|---|---|"
    set pairs [dict create]
    foreach row [dict get $sizing currents] {
        lassign $row corner temp way amperes
        dict set pairs "$corner $temp" $way $amperes
    }
    dict for {key ways} $pairs {
        lassign $key corner temp
        lappend lines [format "| %s | %s | %.2f | %.2f |" $corner $temp [expr {1e6 * [dict get $ways flat]}] [expr {1e6 * [dict get $ways kit]}]]
    }
    lappend lines ""

    # Noise
    set noise [dict get $sizing noise]
    lassign [dict get $noise band] low high
    lappend lines "## Noise at [dict get $noise corner], [dict get $noise temp] C" "" \
        [format "Each source passes through its own transfer to vref: through the closed loop (a pole at the crossover) when it sits inside the loop, then through the pole of R3 with %s at vref. The densities come from the tables and 4kTR, and each source is integrated from %g to %g Hz and summed in power. The share is of the noise limit, in power. The kit netlist gives the resistor bodies no noise, so the noise bench should read the second total and the noise_body bench the first." \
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
        "From R3 and the output conductances of M3 against M1 and M2. The loop holds I1 and I2, so vg cancels the change in M1 and M2 and M3 passes on the difference. The amplifier's own supply term is left out, because its mirror side and output side move with vdd together." "" \
        "| corner | temp (C) | VDD (V) | R3 (kOhm) | gds of M1, M2 (nS) | gds of M3 (nS) | PSRR (dB) |" "|---|---|---|---|---|---|---|"
    foreach row [dict get $sizing psrr] {
        lappend lines [format "| %s | %s | %s | %.1f | %.2f | %.2f | %.1f |" [dict get $row corner] [dict get $row temp] \
            [dict get $row vdd] [expr {1e-3 * [dict get $row r3]}] [expr {1e9 * [dict get $row gds12]}] \
            [expr {1e9 * [dict get $row gds3]}] [dict get $row psrr_db]]
    }
    lappend lines ""

    # Faults
    set faults [dict get $sizing faults]
    lappend lines "## Predicted faults" "" "| fault | figure | predicted | limit |" "|---|---|---|---|"
    lappend lines [format "| input pair W and L each divided by the square root of 8 | noise, kit netlist | %.1f uV | at most %s uV |" \
        [expr {1e6 * [dict get $faults pair_area_eighth]}] [Limit $sizing noise]]
    lappend lines [format "| none | phase margin | %.1f deg | at least %s deg |" [dict get $faults phase_margin] [Limit $sizing pm]]
    lappend lines [format "| Cc cut to a quarter | phase margin | %.1f deg | at least %s deg |" [dict get $faults ccomp_quarter] [Limit $sizing pm]]
    lappend lines "" "The phase margin counts the dominant pole on vg and the mirror's pole with its zero. It leaves out the poles at va, vb and the taps, so it reads high, and the stb bench gives the figure." ""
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
    foreach {name drain} {m1 va m2 vb m3 vref m4 nb} {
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

    # Start-up
    lappend lines "* start-up: an inverter on vref pulls vg down while vref is low"
    set sense_p [dict get $startup sense_p]
    set sense_n [dict get $startup sense_n]
    set pull [dict get $startup pull]
    lappend lines "xs1 su vref vdd vdd sky130_fd_pr__$pdev w=[dict get $sense_p w] l=[dict get $sense_p l]"
    lappend lines "xs2 su vref vss vss sky130_fd_pr__$ndev w=[dict get $sense_n w] l=[dict get $sense_n l]"
    lappend lines "xs3 vg su vss vss sky130_fd_pr__$ndev w=[dict get $pull w] l=[dict get $pull l]"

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
