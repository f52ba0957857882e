# pnp array tiling

package require Tcl 8.6
package require giarb::tiles

namespace eval giarb::pnparray {
    namespace export devices cells rects labels plan netlist access access_read

    # Leaf cells and device
    variable unit_cell giarb_pnp_unit
    variable straight_cell giarb_ring_ptap_straight
    variable corner_cell giarb_ring_ptap_corner
    variable device sky130_fd_pr__pnp_05v5_W0p68L0p68

    # Grid in microns. The unit cell is square, and a ring segment of the
    # same length sits between every two units, so each unit has the same
    # p-tap on all four sides.
    variable size 3
    variable unit_um 3.40
    variable ring_um 0.41
    variable center {1 1}

    # Routing in microns. The tile keeps to metal2 and below, because the
    # MIM arrays sit over it on metal3 and metal4. e1 runs on metal1 beside
    # the Q2 unit above Q1 and takes metal2 only over the p-tap ring.
    variable e8_width_um 0.40
    variable e1_width_um 0.60
    variable e1_offset_um 1.32
    variable ring_gap_um 0.20
    variable label_um 0.40
}

# Return the pitch of the grid
proc giarb::pnparray::pitch {} {
    variable unit_um
    variable ring_um
    return [expr {$unit_um + $ring_um}]
}

# Return the outer size of the array
proc giarb::pnparray::outline {} {
    variable size
    variable ring_um
    return [expr {$size * [pitch] + $ring_um}]
}

# List devices as {name column row port}, Q1 first
proc giarb::pnparray::devices {} {
    variable size
    variable center

    set result [list [list q1 {*}$center e1]]
    set index 0
    for {set row 0} {$row < $size} {incr row} {
        for {set column 0} {$column < $size} {incr column} {
            if {[list $column $row] eq $center} {
                continue
            }
            incr index
            lappend result [list q2_$index $column $row e8]
        }
    }
    return $result
}

# Return the centre of the unit at a column and row
proc giarb::pnparray::unit_center {column row} {
    variable unit_um
    variable ring_um
    set step [pitch]
    set half [expr {$ring_um + $unit_um / 2.0}]
    return [list [expr {$column * $step + $half}] [expr {$row * $step + $half}]]
}

# Round a rectangle's corners to the tiles' grid
proc giarb::pnparray::snap {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {giarb::tiles::snap $value}]]
}

# Return the tile's plan, in the form that the tile painter draws
proc giarb::pnparray::plan {} {
    return [dict create name giarb_pnp_array cells [cells] rects [rects] labels [labels]]
}

# List the leaves as {cell name x y turn}, units first
proc giarb::pnparray::cells {} {
    variable size
    variable ring_um
    variable unit_cell
    variable straight_cell
    variable corner_cell
    set pitch [pitch]

    set result {}
    foreach entry [devices] {
        lassign $entry name column row
        lappend result [list $unit_cell $name [expr {$column * $pitch + $ring_um}] \
            [expr {$row * $pitch + $ring_um}] 0]
    }

    # Close the p-tap grid with corners and straight segments
    for {set j 0} {$j <= $size} {incr j} {
        for {set k 0} {$k <= $size} {incr k} {
            lappend result [list $corner_cell ring_corner_${k}_$j [expr {$k * $pitch}] [expr {$j * $pitch}] 0]
            if {$k < $size} {
                lappend result [list $straight_cell ring_across_${k}_$j \
                    [expr {$k * $pitch + $ring_um}] [expr {$j * $pitch}] 0]
            }
            if {$j < $size} {
                lappend result [list $straight_cell ring_up_${k}_$j \
                    [expr {$k * $pitch}] [expr {$j * $pitch + $ring_um}] 90]
            }
        }
    }
    return $result
}

# Return the route of e8 and e1 as {layer x1 y1 x2 y2}
proc giarb::pnparray::rects {} {
    variable size
    variable center
    variable ring_um
    variable e8_width_um
    variable e1_width_um
    variable e1_offset_um
    variable ring_gap_um
    set outline [outline]
    set pitch [pitch]
    set result {}

    # Join the eight outer emitters in a metal2 loop and lead it out at the top
    set first [lindex [unit_center 0 0] 0]
    set last [lindex [unit_center [expr {$size - 1}] 0] 0]
    set half [expr {$e8_width_um / 2.0}]
    set low [expr {$first - $half}]
    set high [expr {$last + $half}]
    lappend result [list metal2 $low $low $high [expr {$first + $half}]]
    lappend result [list metal2 $low [expr {$last - $half}] $high $high]
    lappend result [list metal2 $low $low [expr {$first + $half}] $outline]
    lappend result [list metal2 [expr {$last - $half}] $low $high $high]

    # Step e1 left off Q1's pad onto a metal1 column clear of the Q2 pad above
    lassign [unit_center {*}$center] x y
    set half [expr {$e1_width_um / 2.0}]
    set left [expr {$x - $e1_offset_um}]
    set right [expr {$left + $e1_width_um}]
    lappend result [list metal1 $left [expr {$y - $half}] $x [expr {$y + $half}]]

    # Run the column up through each unit above Q1 and hop each ring on
    # metal2. Each via1 is kept 0.03 um inside the column's sides, so that
    # both metals enclose it by the extra the rules ask in one direction.
    set bottom [expr {$y - $half}]
    set via_left [expr {$left + 0.03}]
    set via_right [expr {$right - 0.03}]
    for {set row [expr {[lindex $center 1] + 1}]} {$row <= $size} {incr row} {
        set ring_low [expr {$row * $pitch}]
        set ring_high [expr {$ring_low + $ring_um}]
        set below [expr {$ring_low - $ring_gap_um}]
        lappend result [list metal1 $left $bottom $right $below]
        lappend result [list via1 $via_left [expr {$below - $e1_width_um}] $via_right $below]
        if {$row == $size} {
            lappend result [list metal2 $left [expr {$below - $e1_width_um}] $right $outline]
            break
        }
        set above [expr {$ring_high + $ring_gap_um}]
        lappend result [list metal2 $left [expr {$below - $e1_width_um}] $right [expr {$above + $e1_width_um}]]
        lappend result [list via1 $via_left $above $via_right [expr {$above + $e1_width_um}]]
        set bottom $above
    }
    return [lmap rect $result {snap $rect}]
}

# List the port labels as {name layer x1 y1 x2 y2} in port order
proc giarb::pnparray::labels {} {
    variable ring_um
    variable e8_width_um
    variable e1_width_um
    variable e1_offset_um
    variable label_um
    variable center
    set outline [outline]
    set top [expr {$outline - $label_um}]

    set first [lindex [unit_center 0 0] 0]
    set x [lindex [unit_center {*}$center] 0]
    set left [expr {$x - $e1_offset_um}]
    set middle [expr {($first + $x) / 2.0}]
    set half [expr {$e8_width_um / 2.0}]
    set result [list \
        [list e1 metal2 $left $top [expr {$left + $e1_width_um}] $outline] \
        [list e8 metal2 [expr {$first - $half}] $top [expr {$first + $half}] $outline] \
        [list vss metal1 [expr {$middle - $label_um / 2.0}] [expr {$outline - $ring_um}] \
            [expr {$middle + $label_um / 2.0}] $outline]]
    return [lmap label $result {list [lindex $label 0] {*}[snap [lrange $label 1 end]]}]
}

# Write the schematic as SPICE text
proc giarb::pnparray::netlist {generator} {
    variable device

    set lines [list \
        "* giarb_pnp_array: 3x3 pnp array, Q1 at the centre" \
        "* Generated by $generator from giarb/pnp_array.tcl; do not edit by hand." \
        "" \
        ".subckt giarb_pnp_array e1 e8 vss"]

    # Collector and base of every unit go to vss
    foreach entry [devices] {
        lassign $entry name column row port
        lappend lines [format "x%s vss vss %s %s" $name $port $device]
    }
    lappend lines ".ends giarb_pnp_array"
    return "[join $lines \n]\n"
}

# Read a resistance with an optional SPICE scale suffix, or return ""
proc giarb::pnparray::ohms {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$} $word -> number scale]} {
        return ""
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# Follow a union-find parent dict to its root
proc giarb::pnparray::root {tree_name node} {
    upvar 1 $tree_name parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Solve the resistance from one node into a set of nodes held together, by
# the node equations of the network with those nodes as ground
proc giarb::pnparray::resistance {resistors from targets} {
    # Number the nodes other than the ground
    set index [dict create]
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            if {$node ni $targets && ![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    set count [dict size $index]

    # Stamp the conductances
    set row [lrepeat $count 0.0]
    set matrix [lrepeat $count $row]
    foreach resistor $resistors {
        lassign $resistor a b value
        set conductance [expr {1.0 / $value}]
        set ends {}
        foreach node [list $a $b] {
            lappend ends [expr {[dict exists $index $node] ? [dict get $index $node] : -1}]
        }
        lassign $ends i j
        if {$i >= 0} {
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $conductance}]
        }
        if {$j >= 0} {
            lset matrix $j $j [expr {[lindex $matrix $j $j] + $conductance}]
        }
        if {$i >= 0 && $j >= 0} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $conductance}]
            lset matrix $j $i [expr {[lindex $matrix $j $i] - $conductance}]
        }
    }

    # Drive one ampere into the node and eliminate with partial pivoting
    set current [lrepeat $count 0.0]
    lset current [dict get $index $from] 1.0
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $count} {incr r} {
            if {abs([lindex $matrix $r $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $r
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-15} {
            error "the network from $from is singular"
        }
        if {$pivot != $k} {
            set swap [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $current $k]
            lset current $k [lindex $current $pivot]
            lset current $pivot $swap
        }
        set diagonal [lindex $matrix $k $k]
        for {set r [expr {$k + 1}]} {$r < $count} {incr r} {
            set factor [expr {[lindex $matrix $r $k] / $diagonal}]
            if {$factor == 0.0} {
                continue
            }
            for {set c $k} {$c < $count} {incr c} {
                lset matrix $r $c [expr {[lindex $matrix $r $c] - $factor * [lindex $matrix $k $c]}]
            }
            lset current $r [expr {[lindex $current $r] - $factor * [lindex $current $k]}]
        }
    }
    set voltage [lrepeat $count 0.0]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $current $k]
        for {set c [expr {$k + 1}]} {$c < $count} {incr c} {
            set sum [expr {$sum - [lindex $matrix $k $c] * [lindex $voltage $c]}]
        }
        lset voltage $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return [lindex $voltage [dict get $index $from]]
}

# Return the emitter access resistance of an extracted pnp array as
# {re1 OHMS re2 OHMS re8 OHMS}. re1 runs from e1 to Q1's emitter, re8 from
# e8 to the eight Q2 emitters held together, and re2 is the series
# resistance of one Q2 unit that gives the same composite.
proc giarb::pnparray::access {text {source "the netlist"}} {
    variable device

    # Join continued lines and keep their numbers
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines]} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }

    # Read the ports, the resistors and the emitters
    set ports {}
    set resistors {}
    set emitters {}
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set ports [lrange $words 2 end]
        } elseif {[string match r* $first]} {
            set value [ohms [lindex $words 3]]
            if {[llength $words] != 4 || $value eq "" || $value < 0} {
                error "$source line $number: cannot read resistor \"[string trim $line]\""
            }
            lappend resistors [list [lindex $words 1] [lindex $words 2] $value [lindex $words 0]]
        } elseif {[string match x* $first]} {
            set nodes [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
            if {[lindex $nodes end] ne $device} {
                continue
            }
            if {[llength $nodes] != 4} {
                error "$source line $number: $device [lindex $words 0] needs collector, base and emitter"
            }
            lappend emitters [list [lindex $words 0] [lindex $nodes 2]]
        }
    }

    # Merge the nodes of zero-ohm resistors
    set parent [dict create]
    foreach resistor $resistors {
        foreach node [lrange $resistor 0 1] {
            dict set parent $node $node
        }
    }
    foreach entry $emitters {
        dict set parent [lindex $entry 1] [lindex $entry 1]
    }
    foreach port {e1 e8} {
        dict set parent $port $port
    }
    foreach resistor $resistors {
        lassign $resistor a b value
        if {$value == 0.0} {
            set a [root parent $a]
            set b [root parent $b]
            if {$a ne $b} {
                dict set parent $b $a
            }
        }
    }
    set network {}
    foreach resistor $resistors {
        lassign $resistor a b value
        if {$value > 0.0} {
            lappend network [list [root parent $a] [root parent $b] $value]
        }
    }

    # Find each port's emitters. Magic names the pieces of net N as N__...,
    # so an emitter belongs to the port that its node is named after.
    set expected [dict create e1 1 e8 [expr {[llength [devices]] - 1}]]
    set found [dict create e1 {} e8 {}]
    foreach entry $emitters {
        lassign $entry name node
        foreach port {e1 e8} {
            if {$node eq $port || [string match ${port}__* $node]} {
                dict lappend found $port $entry
            }
        }
    }
    set figures [dict create]
    foreach port {e1 e8} {
        if {$port ni $ports} {
            error "$source has no port $port"
        }
        set held [dict get $found $port]
        if {[llength $held] == 0} {
            error "$source holds no emitter on $port"
        }
        if {[llength $held] != [dict get $expected $port]} {
            error "$source holds [llength $held] emitters on $port, not [dict get $expected $port]"
        }

        # Gather the port's piece of the network
        set start [root parent $port]
        set reached [dict create $start 1]
        set piece {}
        set changed 1
        while {$changed} {
            set changed 0
            foreach resistor $network {
                lassign $resistor a b
                if {[dict exists $reached $a] != [dict exists $reached $b]} {
                    dict set reached $a 1
                    dict set reached $b 1
                    set changed 1
                }
            }
        }
        foreach resistor $network {
            if {[dict exists $reached [lindex $resistor 0]]} {
                lappend piece $resistor
            }
        }

        # Refuse a port that sits on an emitter, misses one or meets the other net
        set targets {}
        foreach entry $held {
            lassign $entry name node
            set target [root parent $node]
            if {$target eq $start} {
                error "$source has no resistor between $port and the emitter of $name ($node)"
            }
            if {![dict exists $reached $target]} {
                error "$port does not reach the emitter of $name ($node) through the resistors of $source"
            }
            lappend targets $target
        }
        set other [expr {$port eq "e1" ? "e8" : "e1"}]
        foreach entry [dict get $found $other] {
            if {[dict exists $reached [root parent [lindex $entry 1]]]} {
                error "$port reaches the emitter of [lindex $entry 0] on $other in $source"
            }
        }
        dict set figures $port [resistance $piece $start [lsort -unique $targets]]
    }

    set units [dict get $expected e8]
    set re8 [dict get $figures e8]
    return [dict create re1 [dict get $figures e1] re2 [expr {$units * $re8}] re8 $re8]
}

# Write the access resistance as a generated view
proc giarb::pnparray::access_view {figures source generator} {
    set lines [list "giarb_pnp_array emitter access resistance (Ohm)" \
        "Generated by $generator from $source; do not edit by hand"]
    foreach name {re1 re2 re8} {
        lappend lines [format "%s %.1f" $name [dict get $figures $name]]
    }
    return "[join $lines \n]\n"
}

# Read a generated access view back as {re1 OHMS re2 OHMS re8 OHMS}
proc giarb::pnparray::access_read {path} {
    if {![file isfile $path]} {
        error "access resistance file $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {![string match "Generated by *" [lindex $lines 1]]} {
        error "$path line 2 does not name its generator"
    }
    set figures [dict create]
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        if {![regexp {^(re1|re2|re8) (\d+\.\d)$} $line -> name value]} {
            error "$path line $number: cannot read \"$line\""
        }
        if {[dict exists $figures $name]} {
            error "$path line $number: $name is given twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    foreach name {re1 re2 re8} {
        if {![dict exists $figures $name]} {
            error "$path has no $name line"
        }
    }
    return [dict create re1 [dict get $figures re1] re2 [dict get $figures re2] re8 [dict get $figures re8]]
}

package provide giarb::pnparray 0.1
