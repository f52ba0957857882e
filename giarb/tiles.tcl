# Tile plans

package require Tcl 8.6
package require giarb::netedit
package require giarb::leaves

namespace eval giarb::tiles {
    # Ring segments: a straight between two corners, abutting at this pitch
    variable ring_straight_um 3.40
    variable ring_corner_um 0.41

    # Layout grid
    variable grid_um 0.005

    # Side of a via1 between metal1 and metal2
    variable via_um 0.26

    # Leaf cells, beside the tool
    variable cells [file join [file dirname [file dirname [file normalize [info script]]]] cells]
}

# Read a leaf's box and pins from cells/, with its values on the layout grid.
# Returns a dict of width, height and pins {name {layer x1 y1 x2 y2}}.
proc giarb::tiles::leaf {name} {
    variable cells
    set path [file join $cells $name.mag]
    if {![file isfile $path]} {
        error "leaf cell cells/$name.mag is missing"
    }
    set read [giarb::leaves::read $path]
    lassign [dict get $read bbox] x1 y1 x2 y2
    if {$x1 != 0 || $y1 != 0} {
        error "leaf cell cells/$name.mag has its box at $x1 $y1, not at the origin"
    }
    set pins [dict create]
    dict for {pin shape} [dict get $read pins] {
        dict set pins $pin [list [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {snap $value}]]
    }
    return [dict create width [snap $x2] height [snap $y2] pins $pins]
}

# Reading

# Collect the instances of an emitted netlist by group, the name without
# its x and its _N. Each instance is a dict of name, nodes, cell and params.
proc giarb::tiles::groups {text source} {
    set groups [dict create]
    set found 0
    foreach record [giarb::netedit::parse $text $source] {
        set line [dict get $record text]
        if {[dict get $record kind] ne "statement"} {
            continue
        }
        if {[string match -nocase .subckt* $line]} {
            incr found
            continue
        }
        if {[string tolower [string index $line 0]] ne "x"} {
            continue
        }
        set item [giarb::netedit::instance $line]
        set name [dict get $item name]
        if {[llength [dict get $item strays]] || [llength [dict get $item nodes]] < 2} {
            error "$source: cannot read instance '$line'"
        }
        if {![regexp {^x(.+)_(\d+)$} $name -> group index]} {
            set group [string range $name 1 end]
        }
        dict lappend groups $group $item
    }

    # Refuse text that holds no subcircuit, such as a garbled or empty file
    if {!$found} {
        error "$source holds no .subckt"
    }
    return $groups
}

# Return the instances of one group, failing with the group named
proc giarb::tiles::group {groups name source} {
    if {![dict exists $groups $name]} {
        error "$source has no instance of group $name (x${name}_1 and on)"
    }
    return [dict get $groups $name]
}

# Interleaving

# Order devices over a grid of rows by columns, given as a list of
# {name count}, so that each one's units lie point-symmetric about the
# grid's centre. Unit i of the row-major order mirrors unit N-1-i. A device
# of odd count has one unit without a mirror: those units take the places
# nearest the centre, two devices at a time on mirrored places and the last
# one at the centre. The remaining pairs of places go to the devices in
# turn, each next when it is most behind its share, so that every device
# spreads evenly. Where the centre is a place, each two odd devices then
# trade one unit, so that both are centred exactly. Returns the device name
# of each place in row-major order.
proc giarb::tiles::interleave {rows columns devices {pitch_x 1.0} {pitch_y 1.0}} {
    set places [expr {$rows * $columns}]
    set total 0
    set odd {}
    foreach entry $devices {
        lassign $entry name count
        if {![string is integer -strict $count] || $count < 1} {
            error "device $name has a count of '$count', which is not a whole number above 0"
        }
        incr total $count
        if {$count % 2} {
            lappend odd $name
        }
    }
    if {$total != $places} {
        error "the devices hold $total units, and a grid of $rows x $columns has $places places"
    }
    set order [lrepeat $places {}]

    # Seat the unpaired units nearest the centre
    set nearest [Places $rows $columns $pitch_x $pitch_y]
    set near [lmap index $nearest {expr {$index < $places / 2 ? $index : [continue]}}]
    set seated {}
    set next 0
    while {[llength $odd] >= 2} {
        set odd [lassign $odd first second]
        set index [lindex $near $next]
        incr next
        lset order $index $first
        lset order [expr {$places - 1 - $index}] $second
        lappend seated $index
    }
    if {[llength $odd] == 1} {
        lset order [expr {$places / 2}] [lindex $odd 0]
    }

    # Hand out the mirrored pairs of places in turn
    set wanted [dict create]
    set placed [dict create]
    set last [dict create]
    foreach entry $devices {
        lassign $entry name count
        dict set wanted $name [expr {$count / 2}]
        dict set placed $name 0
        dict set last $name -1
    }
    set step 0
    for {set index 0} {$index < $places / 2} {incr index} {
        if {$index in $seated} {
            continue
        }
        set best ""
        foreach entry $devices {
            set name [lindex $entry 0]
            set want [dict get $wanted $name]
            if {[dict get $placed $name] >= $want} {
                continue
            }
            if {$best eq "" || [Before $name $best $wanted $placed $last]} {
                set best $name
            }
        }
        lset order $index $best
        lset order [expr {$places - 1 - $index}] $best
        dict incr placed $best
        dict set last $best $step
        incr step
    }

    # Centre two unpaired units exactly. Where the grid's centre is a
    # place, their offsets are one whole step v either way, so a unit of the
    # first at q and one of the second at q + v trade places.
    if {$places % 2} {
        set middle [expr {$places / 2}]
        foreach index $seated {
            set first [lindex $order $index]
            set second [lindex $order [expr {$places - 1 - $index}]]
            set step_row [expr {($places - 1 - $index) / $columns - $middle / $columns}]
            set step_column [expr {($places - 1 - $index) % $columns - $middle % $columns}]
            foreach place $nearest {
                set row [expr {$place / $columns + $step_row}]
                set column [expr {$place % $columns + $step_column}]
                if {$row < 0 || $row >= $rows || $column < 0 || $column >= $columns} {
                    continue
                }
                set other [expr {$row * $columns + $column}]
                if {[lindex $order $place] eq $first && [lindex $order $other] eq $second} {
                    lset order $place $second
                    lset order $other $first
                    break
                }
            }
        }
    }
    return $order
}

# List every place of a grid, nearest the centre first and then in
# row-major order
proc giarb::tiles::Places {rows columns pitch_x pitch_y} {
    set places {}
    for {set index 0} {$index < $rows * $columns} {incr index} {
        set dx [expr {($index % $columns - ($columns - 1) / 2.0) * $pitch_x}]
        set dy [expr {($index / $columns - ($rows - 1) / 2.0) * $pitch_y}]
        lappend places [list $index [expr {hypot($dx, $dy)}]]
    }
    return [lmap entry [lsort -real -index 1 $places] {lindex $entry 0}]
}

# Tell whether a device is due before another: the one further behind its
# share first, then the one placed last, so that equal devices snake
proc giarb::tiles::Before {name other wanted placed last} {
    set due [expr {(2 * [dict get $placed $name] + 1) * [dict get $wanted $other]}]
    set other_due [expr {(2 * [dict get $placed $other] + 1) * [dict get $wanted $name]}]
    if {$due != $other_due} {
        return [expr {$due < $other_due}]
    }
    return [expr {[dict get $last $name] > [dict get $last $other]}]
}

# Return each device's centroid offset from the grid's centre in microns,
# as a dict of name to {dx dy}
proc giarb::tiles::centroids {order columns pitch_x pitch_y} {
    set places [llength $order]
    if {$places == 0 || $places % $columns} {
        error "an order of $places places does not fill rows of $columns"
    }
    set rows [expr {$places / $columns}]
    set sums [dict create]
    for {set index 0} {$index < $places} {incr index} {
        set name [lindex $order $index]
        set x [expr {($index % $columns - ($columns - 1) / 2.0) * $pitch_x}]
        set y [expr {($index / $columns - ($rows - 1) / 2.0) * $pitch_y}]
        if {![dict exists $sums $name]} {
            dict set sums $name {0 0.0 0.0}
        }
        lassign [dict get $sums $name] count sum_x sum_y
        dict set sums $name [list [incr count] [expr {$sum_x + $x}] [expr {$sum_y + $y}]]
    }
    set result [dict create]
    dict for {name sum} $sums {
        lassign $sum count sum_x sum_y
        dict set result $name [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    }
    return $result
}

# Fail unless each named device's centroid lies within a tolerance of the
# centre, naming the first that does not
proc giarb::tiles::centred {order columns pitch_x pitch_y names tolerance what} {
    set offsets [centroids $order $columns $pitch_x $pitch_y]
    foreach name $names {
        if {![dict exists $offsets $name]} {
            error "$what: device $name has no place in the grid"
        }
        lassign [dict get $offsets $name] dx dy
        set distance [expr {hypot($dx, $dy)}]
        if {$distance > $tolerance} {
            error [format "%s: the centroid of %s lies %.3f um from the centre (x %.3f, y %.3f um), more than %g um, so the counts cannot make a common centroid" \
                $what $name $distance $dx $dy $tolerance]
        }
    }
    return $offsets
}

# Rings

# Count the straights of a ring side whose inside spans a length in microns
proc giarb::tiles::ring_count {length} {
    variable ring_straight_um
    variable ring_corner_um
    set pitch [expr {$ring_straight_um + $ring_corner_um}]
    return [expr {max(1, int(ceil(($length + $ring_corner_um) / $pitch - 1e-9)))}]
}

# Return the inside of a ring of a count of straights a side, in microns
proc giarb::tiles::ring_inside {count} {
    variable ring_straight_um
    variable ring_corner_um
    return [snap [expr {$count * ($ring_straight_um + $ring_corner_um) - $ring_corner_um}]]
}

# List the segments of a closed ring as {cell name x y turn}, with its
# lower-left corner at x y and a count of straights across and up
proc giarb::tiles::ring {prefix x y across up} {
    variable ring_straight_um
    variable ring_corner_um
    set pitch [expr {$ring_straight_um + $ring_corner_um}]
    set segments {}
    foreach j [list 0 $up] {
        for {set k 0} {$k <= $across} {incr k} {
            lappend segments [list ${prefix}_corner ring_corner_${k}_$j \
                [snap [expr {$x + $k * $pitch}]] [snap [expr {$y + $j * $pitch}]] 0]
            if {$k < $across} {
                lappend segments [list ${prefix}_straight ring_across_${k}_$j \
                    [snap [expr {$x + $k * $pitch + $ring_corner_um}]] [snap [expr {$y + $j * $pitch}]] 0]
            }
        }
    }
    foreach k [list 0 $across] {
        for {set j 0} {$j < $up} {incr j} {
            if {$j > 0} {
                lappend segments [list ${prefix}_corner ring_corner_${k}_$j \
                    [snap [expr {$x + $k * $pitch}]] [snap [expr {$y + $j * $pitch}]] 0]
            }
            lappend segments [list ${prefix}_straight ring_up_${k}_$j \
                [snap [expr {$x + $k * $pitch}]] [snap [expr {$y + $j * $pitch + $ring_corner_um}]] 90]
        }
    }
    return $segments
}

# Plans

# Plan a tile from an emitted netlist. A plan is a dict of name, title,
# ports, devices (SPICE lines exactly as drawn), box {x1 y1 x2 y2}, cells
# {cell name x y turn}, rects {layer x1 y1 x2 y2} and labels
# {name layer x1 y1 x2 y2} in port order, all in microns.
proc giarb::tiles::plan {tile text source} {
    switch -- $tile {
        res_array {
            package require giarb::resarray
            return [giarb::resarray::plan $text $source]
        }
        pair_abba - mirror_cc {
            package require giarb::mostiles
            return [giarb::mostiles::$tile $text $source]
        }
        default {
            error "Giarb has no tile '$tile'"
        }
    }
}

# Write a plan's schematic as SPICE text
proc giarb::tiles::schematic {plan generator} {
    set name [dict get $plan name]
    set lines [list "* $name: [dict get $plan title]" \
        "* Generated by $generator from the sized netlist; do not edit by hand." "" \
        ".subckt $name [join [dict get $plan ports]]"]
    lappend lines {*}[dict get $plan devices]
    lappend lines ".ends $name"
    return "[join $lines \n]\n"
}

# Return a via1 centred at x y as {via1 x1 y1 x2 y2}
proc giarb::tiles::via {x y} {
    variable via_um
    set half [expr {$via_um / 2.0}]
    return [list via1 {*}[lmap value [list [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]] {snap $value}]]
}

# Round a length in microns to the layout grid
proc giarb::tiles::snap {value} {
    variable grid_um
    return [expr {round($value / $grid_um) / double(round(1.0 / $grid_um))}]
}

package provide giarb::tiles 0.1
