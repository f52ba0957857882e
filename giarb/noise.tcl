# Output noise budget

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::core
package require giarb::amp
package require giarb::limits
package require giarb::equaliser

namespace eval giarb::noise {
    namespace export frequencies integrate sum budget operating_point transfers equaliser_gains table
    variable finger_um 4.0
    variable per_decade 20
}

# Frequencies spaced evenly on a log scale, both ends included
proc giarb::noise::frequencies {low high per_decade} {
    foreach value [list $low $high $per_decade] {
        if {![giarb::physics::decimal $value] || $value <= 0} {
            error "frequencies: \"$value\" is not a number above zero"
        }
    }
    if {$high <= $low} {
        error "frequencies: the band must rise, got $low to $high"
    }
    set count [expr {max(2, int(ceil(log10(double($high) / $low) * $per_decade)) + 1)}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$low * pow(double($high) / $low, double($index) / ($count - 1))}]
    }
    lset result end [expr {double($high)}]
    return $result
}

# Integrate an output density in V^2/Hz over the band of its points, in volts rms
proc giarb::noise::integrate {freqs powers} {
    foreach power $powers {
        if {![giarb::physics::decimal $power] || $power < 0} {
            error "integrate: the density \"$power\" is not a number at or above zero"
        }
    }
    if {[llength $freqs] != [llength $powers]} {
        error "integrate: [llength $freqs] frequencies against [llength $powers] densities"
    }

    # Floor the zeros, since the power law between points needs logarithms
    set floored [lmap power $powers {expr {max(double($power), 1e-60)}}]
    return [expr {sqrt([giarb::tables::integrate $freqs $floored [lindex $freqs 0] [lindex $freqs end]])}]
}

# Sum sources in power. Each source is a name and its rms value. Returns the
# total, the largest source, and each source's share of the total power.
proc giarb::noise::sum {sources} {
    if {![llength $sources]} {
        error "sum: no noise sources"
    }
    set power 0.0
    set largest ""
    foreach {name value} $sources {
        if {![giarb::physics::decimal $value] || $value < 0} {
            error "sum: source $name has \"$value\", not an rms value"
        }
        set power [expr {$power + double($value) ** 2}]
        if {$largest eq "" || $value > [lindex $largest 1]} {
            set largest [list $name $value]
        }
    }
    set shares {}
    foreach {name value} $sources {
        lappend shares $name [expr {$power > 0 ? double($value) ** 2 / $power : 0.0}]
    }
    return [dict create total [expr {sqrt($power)}] largest [lindex $largest 0] shares $shares]
}

# Spectra

# Drain current noise of a MOS device at its operating point: channel noise
# 4kT gamma gm and the flicker noise from the table's density per gate area,
# as a power law through its 10 Hz and 1 kHz points
proc giarb::noise::Drain {device process temp length width current vgs vds freqs} {
    set op [giarb::tables::mos $device $process -temp $temp -l $length -vds [giarb::core::Clamp $vds 0.1 0.9] -vgs $vgs]
    set gm [expr {[dict get $op gm_id] * $current}]
    set flicker [giarb::tables::flicker $device $process -temp $temp -l $length -gmid [dict get $op gm_id]]
    set kt [expr {$giarb::physics::boltzmann * [giarb::physics::kelvin $temp]}]
    set white [expr {4 * $kt * [dict get $flicker gamma] * $gm}]
    set area [expr {$width * $length}]
    set at10 [expr {[dict get $flicker svf_10hz] / $area}]
    set at1k [expr {[dict get $flicker svf_1khz] / $area}]
    set exponent [expr {log($at10 / $at1k) / log(100.0)}]
    set densities {}
    foreach freq $freqs {
        lappend densities [expr {$white + $gm * $gm * $at10 * pow(10.0 / $freq, $exponent)}]
    }
    return [dict create gm $gm gds [expr {$gm / [dict get $op gm_gds]}] gamma [dict get $flicker gamma] \
        white $white densities $densities]
}

# Emitter noise current of a pnp unit, from its table between the table's points
proc giarb::noise::Emitter {unit process temp current freqs} {
    set densities {}
    foreach freq $freqs {
        set density [giarb::tables::emitter_noise $unit $process -temp $temp -ie $current -freq $freq]
        lappend densities [expr {$density * $density}]
    }
    return $densities
}

# Operating point

# Small-signal quantities of the sized block at one corner and temperature
proc giarb::noise::operating_point {sizing target corner temp cload} {
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]

    # Resistors as built
    set core [giarb::core::built_core $sizing]
    set r1 [dict get $core r1_ohm]
    set r2 [dict get $core r2_ohm]
    set r3 [expr {[dict get $sizing r3_over_r1] * $r1}]
    set tap [dict get $sizing tap]
    if {![giarb::physics::decimal $tap] || $tap <= 0 || $tap > 1} {
        error "the tap fraction is \"$tap\", so the transfer from the pair's input to vref cannot be formed"
    }

    # Core currents and impedances at va and vb
    lassign [giarb::core::Point $core $corner $temp flat] - vbe1 - ratio ptat vsg1 branch
    set unit [dict get $core unit]
    set units [dict get $core emitter_ratio]
    set re1 [giarb::core::emitter_resistance $unit $process $temp $ptat]
    set re2 [expr {[giarb::core::emitter_resistance $unit $process $temp [expr {$ptat / $units}]] / $units}]
    set za [expr {1.0 / (1.0 / $r2 + 1.0 / $re1)}]
    set zb [expr {1.0 / (1.0 / $r2 + 1.0 / ($r1 + $re2))}]
    if {$zb <= $za} {
        error "the core has Zb [format %.4g $zb] at or under Za [format %.4g $za] Ohm at [dict get $corner name], $temp C, so its loop is not negative"
    }

    # Amplifier voltages
    set point [dict create corner $corner temp $temp core [list $temp $vbe1 - - $ptat $vsg1 $branch] \
        vref [dict get $core vref]]
    set amp_target [dict merge $target [dict create mirror [dict get $sizing mirror] \
        pair [dict get $sizing pair] load [dict get $sizing load] tail [dict get $sizing tail]]]
    set voltages [giarb::amp::Voltages $amp_target $point $tap [dict get $sizing pair fingers]]

    # Capacitance at vref and the loop's crossover at this point
    set cout [expr {$cload + [dict get $sizing cout farads]}]
    set crossover [dict get $sizing loop crossover_hz]
    if {![giarb::physics::decimal $crossover] || $crossover <= 0} {
        error "the loop crossover is \"$crossover\", so the closed-loop transfers cannot be formed"
    }
    return [dict create corner [dict get $corner name] process $process vdd $vdd temp $temp \
        r1 $r1 r2 $r2 r3 $r3 tap $tap vbe1 $vbe1 ptat $ptat branch $branch vsg1 $vsg1 \
        re1 $re1 re2 $re2 za $za zb $zb cout $cout crossover $crossover voltages $voltages]
}

# Transfers

# Low-frequency gains to vref of the core's sources: a current into va, vb
# and vref, a voltage at the pair's input, and a voltage across R1 or across
# either part of R2A and R2B. A tap segment's voltage reaches the pair's
# input directly as well as through its current into va or vb.
proc giarb::noise::transfers {op} {
    foreach key {r1 r2 r3 tap re2 za zb} {
        set $key [dict get $op $key]
    }
    set difference [expr {$zb - $za}]
    set into_vb [expr {$r3 * $zb / $difference}]
    set below [expr {(1 - $tap) / $tap}]
    return [dict create into_va [expr {$r3 * $za / $difference}] into_vb $into_vb into_vref $r3 \
        at_input [expr {$r3 / ($tap * $difference)}] \
        R1 [expr {$into_vb / ($r1 + $re2)}] \
        "R2A top" [expr {$r3 * (1 - $za / $r2) / $difference}] \
        "R2A bottom" [expr {$r3 * ($below + $za / $r2) / $difference}] \
        "R2B top" [expr {$r3 * (1 - $zb / $r2) / $difference}] \
        "R2B bottom" [expr {$r3 * ($below + $zb / $r2) / $difference}]]
}

# Gains to vref of the equaliser's amplifier devices, each for a drain
# current. Its input error moves d3, and M3 turns that into current through
# its output conductance, so each gain is referred to the input and scaled
# by into_d3, which is R3 gds3.
proc giarb::noise::equaliser_gains {figures into_d3} {
    set gm_eq [dict get $figures gm_pair]
    set fold_gain [expr {$into_d3 / ($gm_eq / 2.0)}]
    set out_gain [expr {$into_d3 / [dict get $figures transconductance]}]
    return [list \
        "equaliser pair, d3 side" [expr {$into_d3 / $gm_eq}] \
        "equaliser pair, va side" [expr {$into_d3 / $gm_eq}] \
        "equaliser tail" [expr {$into_d3 / $gm_eq}] \
        "equaliser reference" [expr {$into_d3 * [dict get $figures tail_ratio] / $gm_eq}] \
        "equaliser fold source" $fold_gain \
        "equaliser diode" $fold_gain \
        "equaliser output" $out_gain \
        "equaliser pull-up" $out_gain]
}

# Budget

# Every source of output noise, each with its density, transfer to vref
# through the closed loop and output pole, and rms value over the band.
# Resistor bodies are marked, since the kit netlist gives them no noise.
proc giarb::noise::budget {sizing target limits args} {
    variable finger_um
    variable per_decade
    if {[llength $args] % 2} {
        error "budget: options come in pairs, got \"$args\""
    }
    set options [dict create -pair_scale 1.0]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "budget: unknown option \"$option\", expected -pair_scale"
        }
        if {![giarb::physics::decimal $value] || $value <= 0} {
            error "budget: $option must be a number above zero, got \"$value\""
        }
        dict set options $option $value
    }
    lassign [dict get $target noise_band] low high
    set row [giarb::limits::spec $limits noise]
    if {![dict exists $row at cload]} {
        error "the noise row gives no load capacitance"
    }
    set cload [dict get $row at cload]
    set corner [giarb::limits::corner $limits [dict get $target noise_corner] "the noise budget"]
    set temp [dict get $target noise_temp]
    set op [operating_point $sizing $target $corner $temp $cload]
    foreach key {vdd r1 r2 r3 tap vbe1 ptat branch vsg1 re1 re2 za zb cout crossover voltages} {
        set $key [dict get $op $key]
    }
    set process [dict get $corner process]
    set freqs [frequencies $low $high $per_decade]
    set kt [expr {$giarb::physics::boltzmann * [giarb::physics::kelvin $temp]}]
    set pi [expr {acos(-1)}]

    # Shape of each path: the loop's closed-loop response, then the output pole
    set loop {}
    set pole {}
    set suppressed {}
    foreach freq $freqs {
        lappend loop [expr {1.0 / (1.0 + ($freq / $crossover) ** 2)}]
        lappend pole [expr {1.0 / (1.0 + (2 * $pi * $freq * $r3 * $cout) ** 2)}]
    }

    # Take the gains to vref of a current into va, vb and vref and of a voltage at the pair's input
    set gains [transfers $op]
    set into_va [dict get $gains into_va]
    set into_vb [dict get $gains into_vb]
    set at_input [dict get $gains at_input]

    # Gather the sources as name, group, body flag, gain, path (loop,
    # equaliser or open) and densities
    set sources {}
    set mirror [dict get $sizing mirror]
    set width [expr {$finger_um * [dict get $mirror fingers]}]
    set length [dict get $mirror length]
    set vsd1 [expr {$vdd - $vbe1}]
    set vsd3 [expr {$vdd - [dict get $sizing core vref]}]
    set equalising [expr {$vbe1 > [dict get $sizing core vref]}]
    if {$equalising} {
        set vsd3 $vsd1
    }
    set m1 [Drain [dict get $mirror device] $process $temp $length $width $branch $vsg1 $vsd1 $freqs]
    set m3 [Drain [dict get $mirror device] $process $temp $length $width $branch $vsg1 $vsd3 $freqs]
    lappend sources [list M1 mirror 0 $into_va loop [dict get $m1 densities]]
    lappend sources [list M2 mirror 0 $into_vb loop [dict get $m1 densities]]
    lappend sources [list M3 mirror 0 $r3 open [dict get $m3 densities]]

    # Add the pnp units, Q2 through its share of the R1 branch
    set unit [dict get $sizing core unit]
    set units [dict get $sizing core emitter_ratio]
    set q1 [Emitter $unit $process $temp $ptat $freqs]
    set q2 [lmap value [Emitter $unit $process $temp [expr {$ptat / $units}] $freqs] {expr {$units * $value}}]
    lappend sources [list Q1 pnp 0 $into_va loop $q1]
    lappend sources [list Q2 pnp 0 [expr {$into_vb * $re2 / ($re2 + $r1)}] loop $q2]

    # Add the resistor bodies
    set top [expr {(1 - $tap) * $r2}]
    set bottom [expr {$tap * $r2}]
    set white [lrepeat [llength $freqs] 1.0]
    foreach {name ohms} [list R1 $r1 "R2A top" $top "R2A bottom" $bottom "R2B top" $top "R2B bottom" $bottom] {
        lappend sources [list $name resistor 1 [dict get $gains $name] loop [lmap one $white {expr {4 * $kt * $ohms}}]]
    }
    lappend sources [list R3 resistor 1 $r3 open [lmap one $white {expr {4 * $kt / $r3}}]]

    # Add the amplifier, referred to its input through the pair's gm
    set pair [dict get $sizing pair]
    set load [dict get $sizing load]
    set half [expr {$branch * [dict get $sizing tail ratio] / 2.0}]
    set pair_width [expr {$finger_um * [dict get $pair fingers] / [dict get $options -pair_scale]}]
    set pair_length [expr {[dict get $pair length] / [dict get $options -pair_scale]}]
    set tail_volts [dict get $voltages tail]
    set input [Drain [dict get $pair device] $process $temp $pair_length $pair_width $half \
        [dict get $voltages vgs_pair] [expr {[dict get $voltages vg] - $tail_volts}] $freqs]
    set gm_pair [dict get $input gm]
    set mirror_load [Drain [dict get $load device] $process $temp [dict get $load length] \
        [expr {$finger_um * [dict get $load fingers]}] $half [dict get $voltages vsg_load] \
        [dict get $voltages vsg_load] $freqs]
    foreach name {"pair, mirror side" "pair, output side"} {
        lappend sources [list $name amplifier 0 [expr {$at_input / $gm_pair}] loop [dict get $input densities]]
    }
    foreach name {"load, diode" "load, output side"} {
        lappend sources [list $name amplifier 0 [expr {$at_input / $gm_pair}] loop [dict get $mirror_load densities]]
    }

    # Add the equaliser. Its input error moves d3, and M3 turns that into
    # current through its output conductance, so each source is referred to
    # the input and scaled by R3 gds3. The series device is M3's cascode and
    # passes its own noise on divided by its gm over gds3.
    if {$equalising} {
        set equaliser [dict get $sizing equaliser]
        set point [dict create corner $corner temp $temp core [list $temp $vbe1 - - $ptat $vsg1 $branch] \
            vref [dict get $sizing core vref]]
        set figures [giarb::equaliser::gain $equaliser $point]
        set eq [dict get $figures voltages]
        set g3 [dict get $m3 gds]
        set into_d3 [expr {$r3 * $g3}]
        set biases [giarb::equaliser::biases $equaliser $point $eq]
        foreach {name gain} [list {*}[equaliser_gains $figures $into_d3] "series device" ""] {
            lassign [dict get $biases $name] group current vgs vds
            set spectrum [Drain [dict get $group device] $process $temp [dict get $group length] \
                [expr {$finger_um * [dict get $group fingers]}] $current $vgs $vds $freqs]
            if {$name eq "series device"} {
                lappend sources [list $name equaliser 0 [expr {$into_d3 / [dict get $spectrum gm]}] equaliser [dict get $spectrum densities]]
            } else {
                lappend sources [list $name equaliser 0 $gain open [dict get $spectrum densities]]
            }
        }

        # Shape the series device's own noise by the auxiliary loop, which
        # holds d3 at va and so divides it by one plus the loop gain, a
        # single pole that crosses over where the compensation puts it
        set loop_gain [dict get $figures loop_gain]
        set corner_hz [expr {[dict get $equaliser compensation crossover_hz] / $loop_gain}]
        foreach freq $freqs {
            set x [expr {$freq / $corner_hz}]
            set real [expr {1.0 + $loop_gain / (1.0 + $x * $x)}]
            set imaginary [expr {$loop_gain * $x / (1.0 + $x * $x)}]
            lappend suppressed [expr {1.0 / ($real * $real + $imaginary * $imaginary)}]
        }
    }

    # Integrate each source through its path
    set rows {}
    foreach source $sources {
        lassign $source name group body gain looped densities
        set powers {}
        foreach density $densities shape $loop output $pole local $suppressed {
            switch -- $looped {
                loop {set path [expr {$gain * $gain * $output * $shape}]}
                equaliser {set path [expr {$gain * $gain * $output * $local}]}
                open {set path [expr {$gain * $gain * $output}]}
                default {error "noise source $name takes the unknown path \"$looped\""}
            }
            lappend powers [expr {$density * $path}]
        }
        if {[catch {integrate $freqs $powers} rms]} {
            error "noise source $name: $rms"
        }
        lappend rows [dict create name $name group $group body $body gain $gain looped $looped \
            at_10hz [expr {sqrt([lindex $powers 0])}] rms $rms]
    }

    # Sum with and without the resistor bodies
    set all {}
    set kit {}
    foreach row $rows {
        lappend all [dict get $row name] [dict get $row rms]
        if {![dict get $row body]} {
            lappend kit [dict get $row name] [dict get $row rms]
        }
    }
    return [dict create corner [dict get $corner name] temp $temp band [list $low $high] cload $cload \
        op [dict remove $op voltages] rows $rows with_bodies [sum $all] without_bodies [sum $kit]]
}

# Print a budget as a table against the noise limit
proc giarb::noise::table {budget limit} {
    set lines [list "| source | group | gain to vref | density at 10 Hz (nV/rtHz) | rms (uV) | share of $limit uV (power) |" \
        "|---|---|---|---|---|---|"]
    foreach row [dict get $budget rows] {
        set rms [dict get $row rms]
        lappend lines [format "| %s | %s | %.4g | %.1f | %.1f | %.1f %% |" [dict get $row name] \
            [dict get $row group] [dict get $row gain] [expr {[dict get $row at_10hz] * 1e9}] \
            [expr {$rms * 1e6}] [expr {100.0 * ($rms * 1e6) ** 2 / double($limit) ** 2}]]
    }
    foreach {label key} {"total with resistor bodies" with_bodies "total as ngspice sees the kit netlist" without_bodies} {
        set value [expr {[dict get $budget $key total] * 1e6}]
        lappend lines [format "| %s | | | | %.1f | %.1f %% |" $label $value [expr {100.0 * $value ** 2 / double($limit) ** 2}]]
    }
    return [join $lines \n]
}

package provide giarb::noise 0.1
