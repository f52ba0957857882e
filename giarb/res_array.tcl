# Resistor array tile

package require Tcl 8.6
package require giarb::tiles

namespace eval giarb::resarray {
    # Array shape
    variable rows 1
    variable resistors {R1 {r1} R2A {r2at r2ab} R2B {r2bt r2bb} R3 {r3}}
    variable dummy rd
    variable ground vss
    variable ports {va vb vb1 ta tb vref vss}
    variable model sky130_fd_pr__res_xhigh_po_0p69

    # The taps go first, so that their odd segments take mirrored places
    # next to the centre and R2A and R2B stay alike
    variable interleave {r2at r2bt r2ab r2bb r1 r3}
    variable taps {r2at r2bt}

    # Leaves
    variable segment_cell giarb_res_seg
    variable dummy_cell giarb_res_seg_dummy
    variable ring_prefix giarb_ring_ptap

    # Channel tracks (metal2, um)
    variable track_um 0.40
    variable track_space_um 0.20

    # Metal1 enclosure of a via1 (um)
    variable enclosure_um 0.085

    # Clearances (um)
    variable row_gap_um 0.30
    variable ring_gap_um 0.50
    variable side_gap_um 1.00
    variable ring_reach_um 0.10
}

# Plan giarb_res_array from the sized netlist
proc giarb::resarray::plan {text source} {
    variable ports
    set leaves [Leaves]

    # Walk each resistor's chain and give every net its side of the row
    set groups [giarb::tiles::groups $text $source]
    set chains [Chains $groups $source]
    set sides [Sides $chains]
    Enclosed $groups $chains $source

    # Order the row and hold its matching
    set pitch [dict get $leaves pitch]
    set order [Order $chains $pitch]
    set row [Row $order $chains $sides [Dummies $groups $chains $source]]

    # Draw the row, its channels and the ring
    set drawing [Draw $row $leaves]
    set devices [lmap slot $row {Device $slot}]
    return [dict merge [dict create name giarb_res_array title "matched resistor array" \
        ports $ports devices $devices] $drawing]
}

# Reading

# Read the leaves and check that both segments share one pitch
proc giarb::resarray::Leaves {} {
    variable segment_cell
    variable dummy_cell
    variable ring_prefix
    set segment [giarb::tiles::leaf $segment_cell]
    set dummy [giarb::tiles::leaf $dummy_cell]
    giarb::tiles::leaf ${ring_prefix}_straight
    giarb::tiles::leaf ${ring_prefix}_corner
    foreach {cell read pins} [list $segment_cell $segment {a b} $dummy_cell $dummy {a}] {
        foreach pin $pins {
            if {![dict exists $read pins $pin]} {
                error "leaf cell cells/$cell.mag has no pin $pin"
            }
        }
    }
    foreach key {width height} {
        if {[dict get $segment $key] != [dict get $dummy $key]} {
            error "leaf cells $segment_cell and $dummy_cell differ in $key ([dict get $segment $key] and [dict get $dummy $key] um)"
        }
    }
    return [dict create pitch [dict get $segment width] height [dict get $segment height] \
        segment $segment dummy $dummy]
}

# List the groups that the row holds
proc giarb::resarray::Groups {} {
    variable resistors
    return [concat {*}[dict values $resistors]]
}

# Check one segment against the first: three nodes, the leaf's model and
# the same parameters, with its body on the ground
proc giarb::resarray::Segment {instance first source} {
    variable model
    variable ground
    set name [dict get $instance name]
    set nodes [dict get $instance nodes]
    if {[llength $nodes] != 3} {
        error "$source: $name has [llength $nodes] nodes, and a resistor segment has three (two ends and the body)"
    }
    if {[dict get $instance cell] ne $model} {
        error "$source: $name is a [dict get $instance cell], and the array draws $model"
    }
    if {[lindex $nodes 2] ne $ground} {
        error "$source: the body of $name is on [lindex $nodes 2], and the array's ring ties it to $ground"
    }
    if {[dict get $instance params] ne [dict get $first params]} {
        error "$source: $name has [Params $instance], and [dict get $first name] has [Params $first], and every segment is drawn from one leaf"
    }
}

# Write an instance's parameters as key=value words
proc giarb::resarray::Params {instance} {
    return [lmap {key value} [dict get $instance params] {string cat $key = $value}]
}

# Walk every group's series chain from its first terminal
proc giarb::resarray::Chains {groups source} {
    set first ""
    set chains [dict create]
    foreach name [Groups] {
        set instances [giarb::tiles::group $groups $name $source]
        if {$first eq ""} {
            set first [lindex $instances 0]
        }
        foreach instance $instances {
            Segment $instance $first $source
        }
        dict set chains $name [Chain $name $instances $source]
    }
    return $chains
}

# Return a group's chain as its nodes in order and its segments, each with
# the index of its stage, segments that share both nodes being one stage
proc giarb::resarray::Chain {name instances source} {
    set stages {}
    set members [dict create]
    set links [dict create]
    set seen {}
    foreach instance $instances {
        lassign [dict get $instance nodes] one two
        if {$one eq $two} {
            error "$source: [dict get $instance name] of group $name has both ends on $one"
        }
        set key [lsort [list $one $two]]
        if {![dict exists $members $key]} {
            lappend stages $key
            dict lappend links $one $key
            dict lappend links $two $key
        }
        dict lappend members $key $instance
        foreach node [list $one $two] {
            if {$node ni $seen} {
                lappend seen $node
            }
        }
    }

    # Start from the end that the netlist names first
    set ends [lmap node $seen {expr {[llength [dict get $links $node]] == 1 ? $node : [continue]}}]
    if {[llength $ends] != 2} {
        error "$source: group $name is no series chain, because it has [llength $ends] ends ([join $ends {, }])"
    }
    set node [lindex $ends 0]
    set nodes [list $node]
    set walked {}
    while {1} {
        set next [lmap key [dict get $links $node] {expr {$key in $walked ? [continue] : $key}}]
        if {![llength $next]} {
            break
        }
        if {[llength $next] > 1} {
            error "$source: group $name is no series chain, because node $node joins [expr {[llength $next] + 1}] stages"
        }
        set key [lindex $next 0]
        lappend walked $key
        set node [lindex $key [expr {[lindex $key 0] eq $node}]]
        lappend nodes $node
    }
    if {[llength $walked] != [llength $stages]} {
        error "$source: group $name is no series chain, because [expr {[llength $stages] - [llength $walked]}] of its stages are not joined to [lindex $ends 0]"
    }

    set segments {}
    set index 0
    foreach key $walked {
        foreach instance [dict get $members $key] {
            lappend segments [list $instance $index]
        }
        incr index
    }
    return [dict create nodes $nodes segments $segments]
}

# Give each net a side of the row, 0 below and 1 above, so that the nodes
# of a chain alternate. The ground can take both, because the ring is on it.
proc giarb::resarray::Sides {chains} {
    variable ground
    set sides [dict create]
    set owners [dict create]
    dict for {name chain} $chains {
        set nodes [dict get $chain nodes]
        set last [expr {[llength $nodes] - 1}]
        set base 0
        if {[dict exists $sides [lindex $nodes 0]]} {
            set base [dict get $sides [lindex $nodes 0]]
        } elseif {[dict exists $sides [lindex $nodes end]]} {
            set base [expr {([dict get $sides [lindex $nodes end]] + $last) % 2}]
        }
        set index 0
        foreach node $nodes {
            set side [expr {($base + $index) % 2}]
            incr index
            if {$node eq $ground} {
                continue
            }
            if {[dict exists $sides $node] && [dict get $sides $node] != $side} {
                error "net $node falls below the row for group [dict get $owners $node] and above it for group $name, and the tile routes each net on one side"
            }
            dict set sides $node $side
            dict set owners $node $name
        }
    }
    return $sides
}

# Fail where a net of the array that is no port reaches another device
proc giarb::resarray::Enclosed {groups chains source} {
    variable ports
    variable dummy
    set inner {}
    dict for {name chain} $chains {
        lappend inner {*}[dict get $chain nodes]
    }
    foreach port $ports {
        if {$port ni $inner} {
            error "$source: port $port is on no segment of [join [Groups] {, }]"
        }
    }
    dict for {group instances} $groups {
        if {$group in [Groups] || $group eq $dummy} {
            continue
        }
        foreach instance $instances {
            foreach node [dict get $instance nodes] {
                if {$node in $inner && $node ni $ports} {
                    error "$source: net $node of the resistor array also reaches [dict get $instance name], and it is no port of the tile"
                }
            }
        }
    }
}

# Check the dummies and split them over the row ends
proc giarb::resarray::Dummies {groups chains source} {
    variable dummy
    variable ground
    variable rows
    set first [lindex [dict get $chains [lindex [Groups] 0] segments] 0 0]
    set instances [giarb::tiles::group $groups $dummy $source]
    foreach instance $instances {
        Segment $instance $first $source
        if {[lrange [dict get $instance nodes] 0 1] ne [list $ground $ground]} {
            error "$source: dummy [dict get $instance name] is on [join [dict get $instance nodes]], and the array ties a dummy's ends to $ground"
        }
    }
    set count [llength $instances]
    set ends [expr {2 * $rows}]
    if {$count % $ends} {
        set low [expr {$count / $ends * $ends}]
        set drawn [expr {$low ? "$low or [expr {$low + $ends}]" : $ends}]
        error "$source has $count dummy segments ($dummy), and the tile draws the same number at each of its $ends row ends, so it draws $drawn"
    }
    return $instances
}

# Ordering

# Interleave the segments over the row and hold each resistor's centroid
# and the taps' likeness
proc giarb::resarray::Order {chains pitch} {
    variable rows
    variable interleave
    variable resistors
    variable taps
    if {$rows != 1} {
        error "the resistor array draws one row, and rows is set to $rows"
    }
    set devices [lmap name $interleave {list $name [llength [dict get $chains $name segments]]}]
    set columns [tcl::mathop::+ {*}[lmap entry $devices {lindex $entry 1}]]
    set order [giarb::tiles::interleave $rows $columns $devices $pitch 1.0]

    set combined [lmap name $order {Resistor $name}]
    set what "giarb_res_array"
    giarb::tiles::centred $combined $columns $pitch 1.0 [dict keys $resistors] $pitch $what
    giarb::tiles::centred $order $columns $pitch 1.0 [Groups] $pitch $what
    alike $order {*}$taps $pitch
    return $order
}

# Name the resistor that a group belongs to
proc giarb::resarray::Resistor {group} {
    variable resistors
    dict for {name members} $resistors {
        if {$group in $members} {
            return $name
        }
    }
    error "group $group belongs to no resistor"
}

# Fail unless two groups lie alike along a row order. Alike means the same
# count, centroids within a pitch of the centre and of each other, each
# half of the row holding as many of one as of the other (give or take the
# unpaired segment of an odd count), and mean distances from the centre
# within a pitch of each other, so that a gradient of first or second
# order moves both alike. Returns each group's {count left right centroid
# spread}, lengths in um.
proc giarb::resarray::alike {order first second pitch} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set found [dict create]
    foreach name [list $first $second] {
        set count 0
        set left 0
        set right 0
        set sum 0.0
        set spread 0.0
        set index 0
        foreach place $order {
            if {$place eq $name} {
                set offset [expr {($index - $centre) * $pitch}]
                incr count
                if {$offset < 0} {
                    incr left
                } elseif {$offset > 0} {
                    incr right
                }
                set sum [expr {$sum + $offset}]
                set spread [expr {$spread + abs($offset)}]
            }
            incr index
        }
        if {!$count} {
            error "group $name has no place in the row"
        }
        dict set found $name [list $count $left $right [expr {$sum / $count}] [expr {$spread / $count}]]
    }

    lassign [dict get $found $first] count left right centroid spread
    lassign [dict get $found $second] other_count other_left other_right other_centroid other_spread
    set slack [expr {$count % 2}]
    set problem ""
    if {$count != $other_count} {
        set problem "they hold $count and $other_count segments"
    } elseif {abs($centroid) > $pitch || abs($other_centroid) > $pitch} {
        set problem [format "their centroids lie %.3f and %.3f um from the centre" $centroid $other_centroid]
    } elseif {abs($centroid - $other_centroid) > $pitch} {
        set problem [format "their centroids lie %.3f um apart" [expr {abs($centroid - $other_centroid)}]]
    } elseif {abs($left - $other_left) > $slack || abs($right - $other_right) > $slack} {
        set problem "the left half holds $left and $other_left of them, the right half $right and $other_right"
    } elseif {abs($spread - $other_spread) > $pitch} {
        set problem [format "their mean distances from the centre are %.3f and %.3f um" $spread $other_spread]
    }
    if {$problem ne ""} {
        error "groups $first and $second are not placed alike: $problem"
    }
    return $found
}

# Lay out the row's slots from left to right: the dummies at both ends and
# each group's segments, in chain order, on its places. A slot is a dict
# of the instance, its leaf and the nets on its pins a (below) and b.
proc giarb::resarray::Row {order chains sides dummies} {
    variable segment_cell
    variable dummy_cell
    variable ground
    set half [expr {[llength $dummies] / 2}]
    set slots {}
    foreach instance [lrange $dummies 0 $half-1] {
        lappend slots [dict create instance $instance cell $dummy_cell a $ground b ""]
    }

    set taken [dict create]
    foreach name $order {
        set index [expr {[dict exists $taken $name] ? [dict get $taken $name] : 0}]
        dict set taken $name [expr {$index + 1}]
        lassign [lindex [dict get $chains $name segments] $index] instance stage
        set nodes [dict get $chains $name nodes]
        set low [lindex $nodes $stage]
        set high [lindex $nodes $stage+1]

        # Put the net that lies below the row on pin a
        set below [expr {$low eq $ground ? [dict get $sides $high] == 1 : [dict get $sides $low] == 0}]
        if {$below} {
            lappend slots [dict create instance $instance cell $segment_cell a $low b $high]
        } else {
            lappend slots [dict create instance $instance cell $segment_cell a $high b $low]
        }
    }

    foreach instance [lrange $dummies $half end] {
        lappend slots [dict create instance $instance cell $dummy_cell a $ground b ""]
    }
    return $slots
}

# Write a slot's SPICE line with its nodes as drawn
proc giarb::resarray::Device {slot} {
    set instance [dict get $slot instance]
    set b [dict get $slot b]
    lassign [dict get $instance nodes] - - body
    if {$b eq ""} {
        set b [dict get $slot a]
    }
    return [join [list [dict get $instance name] [dict get $slot a] $b $body [dict get $instance cell] {*}[Params $instance]]]
}

# Drawing

# Draw the row, its two channels and the ring. Returns the plan's box,
# cells, rects and labels, and the count of tracks below and above.
proc giarb::resarray::Draw {row leaves} {
    variable side_gap_um
    variable ring_gap_um
    variable row_gap_um
    variable ring_prefix
    set ring $giarb::tiles::ring_corner_um
    set pitch [dict get $leaves pitch]
    set height [dict get $leaves height]

    # Size the ring across and centre the row in it
    set length [expr {[llength $row] * $pitch}]
    set across [giarb::tiles::ring_count [expr {$length + 2 * $side_gap_um}]]
    set inside [giarb::tiles::ring_inside $across]
    set width [giarb::tiles::snap [expr {$inside + 2 * $ring}]]
    set left [giarb::tiles::snap [expr {$ring + ($inside - $length) / 2.0}]]

    # Route each side's nets on tracks
    set pins [Pins $row $leaves $left]
    set routes [dict create]
    foreach side {0 1} {
        dict set routes $side [Channel [dict get $pins $side] $width]
    }

    # Size the ring up from the channels and centre the row in it
    set channels [lmap side {0 1} {Band [dict get $routes $side count]}]
    set needed [expr {$height + 2 * ($row_gap_um + $ring_gap_um) + [tcl::mathop::+ {*}$channels]}]
    set up [giarb::tiles::ring_count $needed]
    set inside [giarb::tiles::ring_inside $up]
    set tall [giarb::tiles::snap [expr {$inside + 2 * $ring}]]
    set bottom [giarb::tiles::snap [expr {$ring + $ring_gap_um + [lindex $channels 0] + $row_gap_um \
        + ($inside - $needed) / 2.0}]]

    # Place the leaves
    set cells {}
    set index 0
    foreach slot $row {
        lappend cells [list [dict get $slot cell] [dict get $slot instance name] \
            [giarb::tiles::snap [expr {$left + $index * $pitch}]] $bottom 0]
        incr index
    }
    lappend cells {*}[giarb::tiles::ring $ring_prefix 0 0 $across $up]

    set rects [Paint $pins $routes $bottom $height $tall]
    set labels [Labels $routes $bottom $height $width]
    return [dict create box [list 0 0 $width $tall] cells $cells rects $rects labels $labels \
        tracks [list [dict get $routes 0 count] [dict get $routes 1 count]]]
}

# Collect the pins of each side, 0 below the row and 1 above, as
# {net x y1 y2}: the pin's centre line and its pad's extent in the leaf
proc giarb::resarray::Pins {row leaves left} {
    variable dummy_cell
    set pitch [dict get $leaves pitch]
    set pins {0 {} 1 {}}
    set index 0
    foreach slot $row {
        set leaf [dict get $leaves [expr {[dict get $slot cell] eq $dummy_cell ? "dummy" : "segment"}]]
        set x [expr {$left + $index * $pitch}]
        foreach {side pin} {0 a 1 b} {
            set net [dict get $slot $pin]
            if {$net ne ""} {
                lassign [dict get $leaf pins $pin] - x1 y1 x2 y2
                dict lappend pins $side [list $net [giarb::tiles::snap [expr {$x + ($x1 + $x2) / 2.0}]] $y1 $y2]
            }
        }
        incr index
    }
    return $pins
}

# Paint the stubs, vias and tracks of both channels. A ground pin's stub
# runs on to the ring instead of a track.
proc giarb::resarray::Paint {pins routes bottom height tall} {
    variable ground
    variable ring_reach_um
    variable track_um
    set rects {}
    foreach side {0 1} {
        set route [dict get $routes $side]
        foreach pin [dict get $pins $side] {
            lassign $pin net x y1 y2
            set pad [expr {$bottom + ($y1 + $y2) / 2.0}]
            if {$net eq $ground} {
                lappend rects [Stub $x $pad [expr {$side ? $tall - $ring_reach_um : $ring_reach_um}]]
            } else {
                set y [Track $side [dict get $route tracks $net] $bottom $height]
                lappend rects [Stub $x $pad $y 1] [giarb::tiles::via $x $y]
            }
        }
        dict for {net span} [dict get $route spans] {
            lassign $span x1 x2
            set y [Track $side [dict get $route tracks $net] $bottom $height]
            lappend rects [list metal2 $x1 [giarb::tiles::snap [expr {$y - $track_um / 2.0}]] \
                $x2 [giarb::tiles::snap [expr {$y + $track_um / 2.0}]]]
        }
    }
    return $rects
}

# Label each port in port order: a signal on its track where it crosses
# the ring to the tile's edge, the ground on the ring's first straight below
proc giarb::resarray::Labels {routes bottom height width} {
    variable ground
    variable ports
    variable track_um
    set ring $giarb::tiles::ring_corner_um
    set labels [dict create $ground [list $ground metal1 $ring 0 \
        [expr {$ring + $giarb::tiles::ring_straight_um}] $ring]]
    foreach side {0 1} {
        set route [dict get $routes $side]
        dict for {net span} [dict get $route spans] {
            if {$net ni $ports} {
                continue
            }
            set y [Track $side [dict get $route tracks $net] $bottom $height]
            set edge [expr {[lindex $span 0] == 0 ? 0 : $width - $ring}]
            dict set labels $net [list $net metal2 $edge [giarb::tiles::snap [expr {$y - $track_um / 2.0}]] \
                [giarb::tiles::snap [expr {$edge + $ring}]] [giarb::tiles::snap [expr {$y + $track_um / 2.0}]]]
        }
    }
    return [lmap port $ports {dict get $labels $port}]
}

# Assign the nets of one side to tracks, left edge first, so that nets on
# one track keep the track spacing. A port runs to the nearer edge of the
# tile. Returns a dict of count, tracks (net to index) and spans (net to
# x1 x2).
proc giarb::resarray::Channel {pins width} {
    variable ground
    variable ports
    variable enclosure_um
    variable track_space_um
    set reach [expr {$giarb::tiles::via_um / 2.0 + $enclosure_um}]
    set spans [dict create]
    foreach pin $pins {
        lassign $pin net x
        if {$net eq $ground} {
            continue
        }
        set x1 [giarb::tiles::snap [expr {$x - $reach}]]
        set x2 [giarb::tiles::snap [expr {$x + $reach}]]
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            set x1 [expr {min($x1, $low)}]
            set x2 [expr {max($x2, $high)}]
        }
        dict set spans $net [list $x1 $x2]
    }
    dict for {net span} $spans {
        if {$net in $ports} {
            lassign $span x1 x2
            dict set spans $net [expr {$x1 <= $width - $x2 ? [list 0 $x2] : [list $x1 $width]}]
        }
    }

    set ends {}
    set tracks [dict create]
    foreach net [lsort -real -index 1 [lsort -index 0 [lmap {net span} $spans {list $net {*}$span}]]] {
        lassign $net name x1 x2
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + $track_space_um > $x1 + 1e-9} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $x2
        } else {
            lset ends $track $x2
        }
        dict set tracks $name $track
    }
    return [dict create count [llength $ends] tracks $tracks spans $spans]
}

# Height of a channel of a count of tracks
proc giarb::resarray::Band {count} {
    variable track_um
    variable track_space_um
    return [expr {$count ? $count * ($track_um + $track_space_um) - $track_space_um : 0.0}]
}

# Centre line of a track, track 0 being next to the row
proc giarb::resarray::Track {side index bottom height} {
    variable row_gap_um
    variable track_um
    variable track_space_um
    set step [expr {$index * ($track_um + $track_space_um) + $row_gap_um + $track_um / 2.0}]
    if {$side} {
        return [giarb::tiles::snap [expr {$bottom + $height + $step}]]
    }
    return [giarb::tiles::snap [expr {$bottom - $step}]]
}

# A metal1 stub at x from a pin pad to a height, reaching past a via there
proc giarb::resarray::Stub {x from to {via 0}} {
    variable enclosure_um
    set half [expr {$giarb::tiles::via_um / 2.0 + $enclosure_um}]
    set reach [expr {$via ? $half : 0.0}]
    set low [expr {min($from, $to) - ($to < $from ? $reach : 0.0)}]
    set high [expr {max($from, $to) + ($to > $from ? $reach : 0.0)}]
    return [list metal1 [giarb::tiles::snap [expr {$x - $half}]] [giarb::tiles::snap $low] \
        [giarb::tiles::snap [expr {$x + $half}]] [giarb::tiles::snap $high]]
}

package provide giarb::resarray 0.1
