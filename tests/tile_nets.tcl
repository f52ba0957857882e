# Tile wiring check for the tests

package require giarb::tiles
package require giarb::leaves

# Read a leaf once
proc tile_leaf {cell} {
    global tile_leaves
    if {![info exists tile_leaves($cell)]} {
        set tile_leaves($cell) [giarb::leaves::read [file join $giarb::tiles::cells $cell.mag]]
    }
    return $tile_leaves($cell)
}

# Gather a plan's conductors as {layer x1 y1 x2 y2 net}: its own paint,
# each leaf's metal1 (a contact to li counts as metal1), the pins given as
# a dict of leaf instance to {pin net ...}, and each port label on its port
proc tile_shapes {plan pins} {
    set shapes {}
    foreach rect [dict get $plan rects] {
        lappend shapes [list {*}$rect ""]
    }
    foreach entry [dict get $plan cells] {
        lassign $entry cell name x y turn
        set leaf [tile_leaf $cell]
        set placed [giarb::leaves::place $leaf $x $y $turn]
        foreach layer {metal1 viali} {
            if {[dict exists $placed $layer]} {
                foreach rect [dict get $placed $layer] {
                    lappend shapes [list metal1 {*}$rect ""]
                }
            }
        }
        if {![dict exists $pins $name]} {
            continue
        }
        dict for {pin net} [dict get $pins $name] {
            if {[dict exists $leaf pins $pin]} {
                lassign [dict get $leaf pins $pin] layer x1 y1 x2 y2
                lappend shapes [list $layer [expr {$x + $x1}] [expr {$y + $y1}] \
                    [expr {$x + $x2}] [expr {$y + $y2}] $net]
            }
        }
    }
    foreach label [dict get $plan labels] {
        lappend shapes [list {*}[lrange $label 1 end] [lindex $label 0]]
    }
    return $shapes
}

# Follow a union-find parent dict to its root
proc tile_root {parent index} {
    while {[dict get $parent $index] != $index} {
        set index [dict get $parent $index]
    }
    return $index
}

# Join shapes of one layer that overlap or share an edge, and a via1 with
# either metal that it overlaps, sweeping from left to right. List each
# net that is in more than one piece and each piece that holds two nets.
proc tile_problems {shapes} {
    puts "tiles: joining [llength $shapes] conductors"
    set count [llength $shapes]
    set parent [dict create]
    set order {}
    for {set index 0} {$index < $count} {incr index} {
        dict set parent $index $index
        lappend order [list $index [lindex $shapes $index 1]]
    }
    set order [lmap item [lsort -real -index 1 $order] {lindex $item 0}]
    for {set i 0} {$i < $count} {incr i} {
        set first [lindex $order $i]
        lassign [lindex $shapes $first] layer_a ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set second [lindex $order $j]
            lassign [lindex $shapes $second] layer_b bx1 by1 bx2 by2
            if {$bx1 > $ax2 + 1e-6} {
                break
            }
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set along [expr {min($ay2, $by2) - max($ay1, $by1)}]
            set layers [lsort [list $layer_a $layer_b]]
            if {$layer_a eq $layer_b} {
                set joined [expr {$across > -1e-6 && $along > -1e-6 && ($across > 1e-6 || $along > 1e-6)}]
            } elseif {$layers in {{metal1 via1} {metal2 via1}}} {
                set joined [expr {$across > 1e-6 && $along > 1e-6}]
            } else {
                set joined 0
            }
            if {$joined} {
                set a [tile_root $parent $first]
                set b [tile_root $parent $second]
                if {$a != $b} {
                    dict set parent $b $a
                }
            }
        }
    }

    # Hold each net to one piece and each piece to one net
    set pieces [dict create]
    set holders [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set net [lindex $shapes $index 5]
        if {$net eq ""} {
            continue
        }
        set piece [tile_root $parent $index]
        if {![dict exists $pieces $net] || $piece ni [dict get $pieces $net]} {
            dict lappend pieces $net $piece
        }
        if {![dict exists $holders $piece] || $net ni [dict get $holders $piece]} {
            dict lappend holders $piece $net
        }
    }
    set problems {}
    dict for {net found} $pieces {
        if {[llength $found] > 1} {
            lappend problems "$net in [llength $found] pieces"
        }
    }
    dict for {piece found} $holders {
        if {[llength $found] > 1} {
            lappend problems "[join [lsort $found] { and }] joined"
        }
    }
    return [lsort -unique $problems]
}
