# Input pair candidates at the lowest supply

package require Tcl 8.6
package require giarb::physics
package require giarb::tables
package require giarb::core
package require giarb::limits
package require giarb::amp
package require giarb::equaliser

namespace eval giarb::pairs {
    namespace export points main_nmos main_pmos auxiliary_folded auxiliary_nmos auxiliary_pmos \
        margins choose_tap candidates report
    variable finger_um 4.0
}

# Every corner at the lowest supply, at the lowest, the typical and the
# highest temperature
proc giarb::pairs::points {core limits} {
    set vdd [lindex [giarb::limits::supply_range $limits] 0]
    lassign [giarb::limits::temperature_range $limits] low high
    set typical [dict get [giarb::core::Nominal $limits] temp]
    set result {}
    foreach corner [giarb::limits::corners $limits] {
        dict set corner vdd $vdd
        foreach temp [lsort -unique -real [list $low $typical $high]] {
            lappend result [dict create corner $corner temp $temp \
                core [giarb::core::Point $core $corner $temp flat] vref [dict get $core vref]]
        }
    }
    return $result
}

# Same geometry in the other polarity
proc giarb::pairs::Mirrored {group} {
    dict set group device [string map {nfet pfet pfet nfet} [dict get $group device]]
    return $group
}

# Clamp a bias onto the table's axis and round it to 10 mV, so that
# repeated lookups hit the cache
proc giarb::pairs::Grid {value low high} {
    return [format %.2f [giarb::core::Clamp $value $low $high]]
}

# Main amplifier's devices as the sizing builds it, with its NMOS pair on
# a tap fraction of VBE1 (one puts it on va and vb)
proc giarb::pairs::main_nmos {sizing tap point} {
    set target [dict create mirror [dict get $sizing mirror] pair [dict get $sizing pair] \
        load [dict get $sizing load] tail [dict get $sizing tail]]
    set voltages [giarb::amp::Voltages $target $point $tap [dict get $sizing pair fingers]]
    set devices {}
    foreach {device vds} [dict get $voltages devices] {
        if {$device ni {M1,M2 M3}} {
            lappend devices $device $vds
        }
    }
    return $devices
}

# Main amplifier with a PMOS pair on a tap fraction of VBE1, an NMOS mirror
# load and a PMOS tail from VDD, each the built device in the other polarity.
# The output side drains into vg, which the core holds at VDD - VSG(M1).
proc giarb::pairs::main_pmos {sizing tap point} {
    variable finger_um
    set corner [dict get $point corner]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set temp [dict get $point temp]
    lassign [dict get $point core] - vbe1 - - - vsg1 branch
    set pair [Mirrored [dict get $sizing pair]]
    set load [Mirrored [dict get $sizing load]]
    set half [expr {$branch * [dict get $sizing tail ratio] / 2.0}]
    set vg [expr {$vdd - $vsg1}]
    set vcm [expr {$tap * $vbe1}]

    # Place the diode of the mirror load
    set vgs_load 0.4
    for {set pass 0} {$pass < 2} {incr pass} {
        set vgs_load [giarb::core::vgs_at [dict get $load device] $process \
            [expr {$half / ($finger_um * [dict get $load fingers])}] -temp $temp -l [dict get $load length] \
            -vds [Grid $vgs_load 0.1 0.9]]
    }

    # Find the tail node, with the pair's body on VDD, on a bias rounded to
    # 10 mV and then twice on the bias itself, because the rounded bias can
    # swing between two steps
    set vtail [expr {$vcm + 0.5}]
    foreach rounded {1 1 1 0 0} {
        set bias [expr {$rounded ? "Grid" : "giarb::core::Clamp"}]
        set vds [$bias [expr {$vtail - $vg}] 0.1 0.9]
        set vsb [$bias [expr {$vdd - $vtail}] 0 0.4]
        set vsg [giarb::core::vgs_at [dict get $pair device] $process \
            [expr {$half / ($finger_um * [dict get $pair fingers])}] -temp $temp -l [dict get $pair length] \
            -vds $vds -vsb $vsb]
        set vtail [expr {$vcm + $vsg}]
    }
    return [list \
        "pair, output side" [expr {$vtail - $vg}] \
        "pair, mirror side" [expr {$vtail - $vgs_load}] \
        tail [expr {$vdd - $vtail}] \
        "load, output side" $vg \
        "load, diode" $vgs_load]
}

# Auxiliary amplifier as built, the folded NMOS pair
proc giarb::pairs::auxiliary_folded {sizing point} {
    return [dict get [giarb::equaliser::voltages [dict get $sizing equaliser] $point] devices]
}

# Auxiliary amplifier as a five-transistor NMOS OTA whose output drives the
# series gate directly, biased as built, with the built pair and a PMOS
# mirror of the fold source's geometry. The d3 side is the output side.
proc giarb::pairs::auxiliary_nmos {sizing point} {
    set equaliser [dict get $sizing equaliser]
    set voltages [giarb::equaliser::voltages $equaliser $point]
    set process [dict get $point corner process]
    set vdd [dict get $point corner vdd]
    set temp [dict get $point temp]
    set vbe1 [lindex [dict get $point core] 1]
    set pair [dict get $equaliser pair]
    set tail [dict get $voltages tail]
    set devices [list "equaliser reference" [expr {$vdd - [dict get $voltages bias]}]]

    # Give the whole tail to the d3 side once handed over, which pulls sg down
    if {![dict get $voltages equalising]} {
        set node 0.2
        for {set pass 0} {$pass < 2} {incr pass} {
            set vgs [giarb::equaliser::Gate $pair $process $temp $tail 0.1 -vsb [Grid $node 0 0.4]]
            set node [expr {[dict get $point vref] - $vgs}]
        }
        lappend devices tail $node
        return $devices
    }

    # Place the diode of the mirror load, then the tail node
    set half [expr {$tail / 2.0}]
    set sg [dict get $voltages gate]
    set load [dict get $equaliser source]
    set vsg_load 0.4
    for {set pass 0} {$pass < 2} {incr pass} {
        set vsg_load [giarb::equaliser::Gate $load $process $temp $half $vsg_load]
    }
    set node 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [giarb::equaliser::Gate $pair $process $temp $half [expr {$sg - $node}] -vsb [Grid $node 0 0.4]]
        set node [expr {$vbe1 - $vgs}]
    }
    lappend devices \
        "pair, output side" [expr {$sg - $node}] \
        "pair, mirror side" [expr {$vdd - $vsg_load - $node}] \
        tail $node \
        "load, output side" [expr {$vdd - $sg}] \
        "load, diode" $vsg_load
    return $devices
}

# Auxiliary amplifier as a PMOS pair with an NMOS mirror load and a PMOS
# tail, each the built device in the other polarity. The d3 side is the
# output side, so that sg falls as d3 rises.
proc giarb::pairs::auxiliary_pmos {sizing point} {
    set equaliser [dict get $sizing equaliser]
    set voltages [giarb::equaliser::voltages $equaliser $point]
    set process [dict get $point corner process]
    set vdd [dict get $point corner vdd]
    set temp [dict get $point temp]
    set vbe1 [lindex [dict get $point core] 1]
    set pair [Mirrored [dict get $equaliser pair]]
    set load [Mirrored [dict get $equaliser source]]
    set equalising [dict get $voltages equalising]
    set sg [dict get $voltages gate]

    # Split the tail evenly, or give all of it to the va side once handed over
    set side [expr {$equalising ? [dict get $voltages tail] / 2.0 : [dict get $voltages tail]}]
    set vgs_load 0.4
    for {set pass 0} {$pass < 2} {incr pass} {
        set vgs_load [giarb::equaliser::Gate $load $process $temp $side $vgs_load]
    }

    # Find the tail node, with the pair's body on VDD
    set vtail [expr {$vbe1 + 0.5}]
    for {set pass 0} {$pass < 3} {incr pass} {
        set drain [expr {$equalising ? $sg : $vgs_load}]
        set vsg [giarb::equaliser::Gate $pair $process $temp $side [expr {$vtail - $drain}] \
            -vsb [Grid [expr {$vdd - $vtail}] 0 0.4]]
        set vtail [expr {$vbe1 + $vsg}]
    }
    set devices [list \
        "pair, mirror side" [expr {$vtail - $vgs_load}] \
        tail [expr {$vdd - $vtail}] \
        "load, diode" $vgs_load]
    if {$equalising} {
        lappend devices "pair, output side" [expr {$vtail - $sg}] "load, output side" $sg
    }
    return $devices
}

# Margin rows of one candidate over the points, in the rows of the
# headroom table. The command is called with each point appended.
proc giarb::pairs::margins {command points margin} {
    set rows {}
    foreach point $points {
        set need [expr {4.0 * [giarb::physics::thermal_voltage [dict get $point temp]] + $margin}]
        foreach {device vds} [{*}$command $point] {
            lappend rows [list [dict get $point corner name] [dict get $point temp] \
                [dict get $point corner vdd] $device $vds $need [expr {$vds - $need}]]
        }
    }
    return $rows
}

# Choose the PMOS pair's tap for its largest least margin. Only the pair
# and tail move with the tap, so the search ranks their rows alone to stay
# off the plateau of the loads.
proc giarb::pairs::choose_tap {sizing points margin} {
    return [giarb::amp::golden [list giarb::pairs::TapLeast $sizing $points $margin] 0.05 1.0]
}

# Least margin of the PMOS pair and tail at one tap
proc giarb::pairs::TapLeast {sizing points margin tap} {
    set rows [margins [list giarb::pairs::main_pmos $sizing $tap] $points $margin]
    return [lindex [giarb::amp::Least [giarb::amp::TapRows $rows]] 6]
}

# Every candidate of both amplifiers with its margin rows at the lowest
# supply. The sizing must come from the tables in use.
proc giarb::pairs::candidates {sizing limits} {
    # Refuse a sizing from another kit's tables
    set kit [dict get $sizing kit]
    if {$kit ne $giarb::tables::kit} {
        error "pairs: the sizing is for kit $kit, but the tables in use are for \"$giarb::tables::kit\""
    }
    set points [points [dict get $sizing core] $limits]
    set margin [dict get $sizing headroom_margin]
    set vdd [dict get [lindex $points 0] corner vdd]

    # Work out the main amplifier's candidates, with the PMOS pair's own tap
    set built [dict get $sizing tap]
    set pmos_tap [choose_tap $sizing $points $margin]
    set main [dict create]
    foreach {key label command tap} [list \
            nmos_direct "NMOS pair on va and vb" main_nmos 1.0 \
            nmos_taps [format "NMOS pair on taps at %.3f" $built] main_nmos $built \
            pmos_direct "PMOS pair on va and vb" main_pmos 1.0 \
            pmos_taps [format "PMOS pair on taps at %.3f" $pmos_tap] main_pmos $pmos_tap] {
        dict set main $key [dict create label $label tap $tap \
            rows [margins [list giarb::pairs::$command $sizing $tap] $points $margin]]
    }

    # Work out the auxiliary amplifier's candidates
    set auxiliary [dict create]
    foreach {key label command} {
        folded "folded two-stage NMOS amplifier" auxiliary_folded
        nmos_ota "NMOS five-transistor OTA" auxiliary_nmos
        pmos_ota "PMOS pair with NMOS mirror" auxiliary_pmos
    } {
        dict set auxiliary $key [dict create label $label \
            rows [margins [list giarb::pairs::$command $sizing] $points $margin]]
    }

    # Mark the points below the hand-over
    set where {}
    foreach point $points {
        lappend where [list [dict get $point corner name] [dict get $point temp] \
            [expr {[lindex [dict get $point core] 1] > [dict get $point vref]}]]
    }
    return [dict create vdd $vdd margin $margin points $where \
        main [dict create used nmos_taps candidates $main] \
        auxiliary [dict create used folded candidates $auxiliary]]
}

# Least row of a candidate at one corner and temperature, or nothing
proc giarb::pairs::PointLeast {candidate corner temp} {
    set rows {}
    foreach row [dict get $candidate rows] {
        if {[lindex $row 0] eq $corner && [lindex $row 1] == $temp} {
            lappend rows $row
        }
    }
    if {[llength $rows] == 0} {
        return ""
    }
    return [giarb::amp::Least $rows]
}

# Margin in mV with the device that sets it
proc giarb::pairs::Cell {row} {
    return [format "%.1f (%s)" [expr {1e3 * [lindex $row 6]}] [lindex $row 3]]
}

# Least margin of a row with where it falls
proc giarb::pairs::Where {row} {
    lassign $row corner temp - device - - margin
    return [format "%.1f mV at %s and %s C (%s)" [expr {1e3 * $margin}] $corner $temp $device]
}

# One or two sentences on the pair that an amplifier uses, drawn from its
# figures, so that they follow any change of the design
proc giarb::pairs::Verdict {name amplifier vdd} {
    set candidates [dict get $amplifier candidates]
    set used [dict get $amplifier used]
    set label [dict get $candidates $used label]

    # Rank the candidates by their least margins
    set lows [dict create]
    set holding {}
    set best ""
    dict for {key candidate} $candidates {
        set row [giarb::amp::Least [dict get $candidate rows]]
        dict set lows $key $row
        if {[lindex $row 6] >= 0} {
            lappend holding $key
        }
        if {$best eq "" || [lindex $row 6] > [lindex [dict get $lows $best] 6]} {
            set best $key
        }
    }

    # Name the others by their least margins
    set own [Where [dict get $lows $used]]
    set others [lmap key [dict keys $candidates] {
        if {$key eq $used} continue
        format "%.1f mV (%s)" [expr {1e3 * [lindex [dict get $lows $key] 6]}] [dict get $candidates $key label]
    }]
    switch [llength $others] {
        0 {set rest ""}
        1 {set rest " The other reaches [lindex $others 0]."}
        default {set rest " The others reach [join [lrange $others 0 end-1] {, }] and [lindex $others end]."}
    }

    # Give the reason that the figures support
    if {$used in $holding && [llength $holding] == 1} {
        return "The $name uses the $label, because it is the only candidate that keeps every margin at $vdd V,\
            with $own.$rest"
    }
    if {$used in $holding && $best eq $used} {
        return "The $name uses the $label, because of the [llength $holding] candidates that keep every margin\
            at $vdd V it has the largest least margin, $own.$rest"
    }
    if {$best eq $used} {
        return "The $name uses the $label, although it falls short at $vdd V with $own,\
            because no candidate keeps every margin and it comes closest.$rest"
    }
    set other [dict get $candidates $best label]
    if {$used in $holding} {
        return "The $name uses the $label, which keeps every margin at $vdd V with $own,\
            although the $other has a larger least margin, [Where [dict get $lows $best]].$rest"
    }
    return "The $name uses the $label, although it falls short at $vdd V with $own,\
        and the $other has the largest least margin, [Where [dict get $lows $best]].$rest"
}

# Table of one amplifier, point by point, then the least of each candidate
proc giarb::pairs::Tables {pairs name} {
    set amplifier [dict get $pairs $name]
    set candidates [dict get $amplifier candidates]
    set labels [lmap key [dict keys $candidates] {dict get $candidates $key label}]
    set auxiliary [expr {$name eq "auxiliary"}]
    set header "| corner | temp (C) |"
    set rule "|---|---|"
    if {$auxiliary} {
        append header " equalising |"
        append rule "---|"
    }
    foreach label $labels {
        append header " $label (mV) |"
        append rule "---|"
    }
    # List each point
    set lines [list $header $rule]
    foreach where [dict get $pairs points] {
        lassign $where corner temp equalising
        set line "| $corner | $temp |"
        if {$auxiliary} {
            append line [expr {$equalising ? " yes |" : " no, sg at ground |"}]
        }
        foreach key [dict keys $candidates] {
            set row [PointLeast [dict get $candidates $key] $corner $temp]
            if {$row eq ""} {
                error "pairs: the $name candidate $key has no row at $corner, $temp C"
            }
            append line " [Cell $row] |"
        }
        lappend lines $line
    }

    # Add the least of each candidate over every point
    lappend lines "" "| candidate | least margin (mV) | device | corner | temp (C) |" "|---|---|---|---|---|"
    dict for {key candidate} $candidates {
        lassign [giarb::amp::Least [dict get $candidate rows]] corner temp - device - - margin
        set label [dict get $candidate label]
        if {$key eq [dict get $amplifier used]} {
            append label " (built)"
        }
        lappend lines [format "| %s | %.1f | %s | %s | %s |" $label [expr {1e3 * $margin}] $device $corner $temp]
    }
    return $lines
}

# Report section on the candidates of both amplifiers
proc giarb::pairs::report {pairs} {
    set vdd [dict get $pairs vdd]
    set need [format %.0f [expr {1e3 * [dict get $pairs margin]}]]
    set temps [lsort -unique -real [lmap where [dict get $pairs points] {lindex $where 1}]]
    set temps [join [list [join [lrange $temps 0 end-1] ", "] [lindex $temps end]] " and "]
    set lines [list "## Input pairs at $vdd V" "" \
        "Every candidate input pair of both amplifiers is worked out at each corner of the specification, with its process and passive corner but the supply at $vdd V, at $temps C. A candidate carries the built pair's current a side and takes the fingers and lengths of the built pair, load and tail, in lvt devices of the other polarity where its pair is PMOS. Each cell gives the candidate's least margin over 4 VT plus $need mV, with the device that sets it." ""]

    # Describe the main amplifier's candidates
    set text "The amplifier must hold vg at VDD - VSG(M1). A PMOS candidate drains its output side into vg, so that device keeps VCM + VSG(pair) - vg and the NMOS load under it keeps vg. M4 biases only the NMOS tails, so it counts for the NMOS candidates alone. The PMOS pair on taps takes the tap with the largest least margin of its pair and tail."
    set candidates [dict get $pairs main candidates]
    if {[dict exists $candidates pmos_taps] && [dict get $candidates pmos_taps tap] >= 0.995} {
        append text " That tap is the top of the string, where the candidate is the PMOS pair on va and vb again."
    }
    lappend lines "### Main amplifier" "" $text "" {*}[Tables $pairs main] "" \
        [Verdict "main amplifier" [dict get $pairs main] $vdd] ""

    # Describe the auxiliary amplifier's candidates
    lappend lines "### Auxiliary amplifier" "" \
        "The amplifier compares d3 with va, both near VBE1, and must hold the series gate (sg) at VBE1 - VSG(series). The five-transistor OTA drives sg from its output side, which keeps sg less its tail node, and the PMOS candidate's output side keeps its tail node less sg. Each candidate's mirror load takes the fingers and length of the built fold source. Above the hand-over the built amplifier holds sg at ground by design and its pair is switched to one side, so the rows of the off side and of the devices that drain into sg are left out there for every candidate." "" \
        {*}[Tables $pairs auxiliary] "" [Verdict "auxiliary amplifier" [dict get $pairs auxiliary] $vdd] ""
    return [join $lines \n]\n
}

package provide giarb::pairs 0.1
