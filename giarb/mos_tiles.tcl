# MOS tiles

package require Tcl 8.6
package require giarb::tiles
package require giarb::leaves

namespace eval giarb::mostiles {
    # Pair rows
    variable rows 4

    # Mirror columns
    variable columns 3

    # Row tracks on metal2
    variable track_top_um 4.80
    variable track_bottom_um 1.60
    variable track_pitch_um 0.80
    variable track_pitch_least_um 0.60
    variable track_width_um 0.40

    # Metal1 pad of a via1
    variable pad_width_um 0.37
    variable pad_height_um 0.43

    # Channel spines on metal1
    variable spine_width_um 0.40
    variable spine_pitch_um 0.80
    variable channel_margin_um 0.60

    # Clearances inside the ring
    variable pair_gap_um 0.30
    variable exit_rise_um 0.50
    variable ring_clear_um 0.40

    # N-well gap, overhang and spacing
    variable well_gap_um 0.19
    variable well_overhang_um 0.215
    variable well_spacing_um 1.27

    # Port exits beside the series device
    variable exit_margin_um 0.60
}

# Reading

# Read one device in pair leaves
proc giarb::mostiles::Device {groups name source} {
    set instances [giarb::tiles::group $groups $name $source]
    set first [lindex $instances 0]
    set nodes [dict get $first nodes]
    if {[llength $nodes] != 4 || ![dict exists $first params l]} {
        error "$source: [dict get $first name] is no MOS finger (d g s b and l=)"
    }
    set lines {}
    foreach item $instances {
        if {[dict get $item nodes] ne $nodes || [dict get $item cell] ne [dict get $first cell]
                || [dict get $item params] ne [dict get $first params]} {
            error "$source: [dict get $item name] differs from [dict get $first name] in its nodes, model or size, so device $name cannot be drawn as one"
        }
        lappend lines [join [dict get $item words]]
    }

    # Refuse an odd count, because each leaf holds two fingers
    set count [llength $instances]
    if {$count % 2} {
        error "$source: device $name has $count fingers, an odd count, and its leaves hold two each"
    }
    set leaf [giarb::leaves::mos_name [dict get $first cell] [dict get $first params l] 2]
    return [dict create name $name nodes $nodes lines $lines leaves [expr {$count / 2}] leaf $leaf]
}

# Read devices sharing one leaf
proc giarb::mostiles::Devices {groups names source what} {
    set devices [dict create]
    foreach name $names {
        set device [Device $groups $name $source]
        set leaf [dict get $device leaf]
        if {[dict size $devices] && $leaf ne [set first [dict get [lindex [dict values $devices] 0] leaf]]} {
            error "$what: device $name is drawn in $leaf, and [lindex [dict keys $devices] 0] in $first, so they cannot share one grid"
        }
        dict set devices $name $device
    }
    return $devices
}

# Read a pair leaf and its pins
proc giarb::mostiles::Leaf {name} {
    set leaf [giarb::tiles::leaf $name]
    foreach pin {d g s b} {
        if {![dict exists $leaf pins $pin]} {
            error "leaf cell cells/$name.mag has no pin $pin"
        }
    }
    return $leaf
}

# Find the body and the spine nets
proc giarb::mostiles::Nets {devices ports what} {
    set body [lindex [dict get [lindex [dict values $devices] 0] nodes] 3]
    set nets {}
    dict for {name device} $devices {
        set nodes [dict get $device nodes]
        foreach net $nodes {
            if {$net ni $ports} {
                error "$what: net $net of device $name is no port of the tile ([join $ports {, }])"
            }
        }
        lassign $nodes drain gate source bulk
        if {$bulk ne $body} {
            error "$what: device $name has its body on $bulk, and the rows' body strips are on $body"
        }
        if {[llength [lsort -unique $nodes]] > 1} {
            lappend nets $drain $gate
            if {$source ne $bulk} {
                lappend nets $source
            }
        }
    }
    return [list $body [Ordered $nets $ports]]
}

# List labels in port order
proc giarb::mostiles::Labels {labels ports what} {
    foreach port $ports {
        if {![dict exists $labels $port]} {
            error "$what: port $port reaches no edge of the tile"
        }
    }
    return [lmap port $ports {dict get $labels $port}]
}

# Check the dummy count
proc giarb::mostiles::Dummies {devices drawn what kind} {
    set held 0
    foreach device [dict values $devices] {
        incr held [expr {2 * [dict get $device leaves]}]
        if {[llength [lsort -unique [dict get $device nodes]]] != 1} {
            error "$what: dummy [dict get $device name] has nodes [dict get $device nodes], and a dummy is drawn with all four on one net"
        }
    }
    if {$held != $drawn} {
        error "$what: the netlist holds $held dummy fingers ([join [dict keys $devices] {, }]) and the tile draws $drawn, so the target's $kind dummies must match"
    }
}

# Geometry

# Offset a rectangle onto the grid
proc giarb::mostiles::Rect {layer x y x1 y1 x2 y2} {
    return [list $layer {*}[lmap value [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] {
        giarb::tiles::snap $value
    }]]
}

# Reach past a via's centre
proc giarb::mostiles::End {} {
    variable pad_height_um
    return [expr {$pad_height_um / 2}]
}

# Order nets like the ports
proc giarb::mostiles::Ordered {nets order} {
    set nets [lsort -unique $nets]
    set known [lmap net $order {expr {$net in $nets ? $net : [continue]}}]
    return [concat $known [lsort [lmap net $nets {expr {$net in $order ? [continue] : $net}}]]]
}

# Rows

# Wire one row of leaves. Each leaf is {cell x nodes}, nodes d g s b, and
# a leaf on one net is a dummy. Returns the rects and the tracks as
# net -> {y x1 x2}, x1 and x2 the outermost vias.
proc giarb::mostiles::Row {shapes leaves y order} {
    variable track_top_um
    variable track_bottom_um
    variable track_pitch_um
    variable track_pitch_least_um
    variable pad_width_um

    # Stack the nets, gates highest
    set gates {}
    set others {}
    foreach entry $leaves {
        lassign [lindex $entry 2] drain gate source body
        if {[llength [lsort -unique [lindex $entry 2]]] == 1} {
            continue
        }
        lappend gates $gate
        lappend others $drain
        if {$source ne $body} {
            lappend others $source
        }
    }
    set gates [Ordered $gates $order]
    set nets [concat $gates [lmap net [Ordered $others $order] {expr {$net in $gates ? [continue] : $net}}]]

    # Close the pitch for a crowded row
    set span [expr {$track_top_um - $track_bottom_um}]
    set pitch $track_pitch_um
    if {[llength $nets] > 1} {
        set pitch [expr {min($pitch, $span / ([llength $nets] - 1))}]
    }
    if {$pitch < $track_pitch_least_um - 1e-9} {
        error [format "the row at y = %.3f um needs %d tracks (%s), and a row holds %d" \
            $y [llength $nets] [join $nets {, }] [expr {int($span / $track_pitch_least_um + 1e-9) + 1}]]
    }
    set level [dict create]
    foreach net $nets {
        dict set level $net [giarb::tiles::snap [expr {$y + $track_top_um - [dict size $level] * $pitch}]]
    }

    # Wire each leaf
    set rects {}
    set vias [dict create]
    set end [End]
    set half [expr {$pad_width_um / 2}]
    foreach entry $leaves {
        lassign $entry cell x nodes
        lassign $nodes drain gate source body
        foreach pin {d g s b} {
            lassign [dict get $shapes $cell pins $pin] - ${pin}1 ${pin}_bottom ${pin}2 ${pin}_top
        }
        set strip [expr {$d2 - $d1}]

        # Tie a dummy to its body
        if {[llength [lsort -unique $nodes]] == 1} {
            lappend rects [Rect metal1 $x $y $s1 $b_top $s2 $s_bottom] \
                [Rect metal1 $x $y $d1 $s_top $d2 $d_bottom] \
                [Rect metal1 $x $y $d1 $d_top $d2 $g_bottom]
            continue
        }

        # Drop the drain to its track
        set centre [expr {$d1 + $half}]
        set track [dict get $level $drain]
        lappend rects [Rect metal1 [expr {$x + $centre}] $track -$half -$end $half $end] \
            [giarb::tiles::via [expr {$x + $centre}] $track]
        dict lappend vias $drain [expr {$x + $centre}]

        # Drop the gate over its poly
        set centre [expr {($s1 + $strip + $d1) / 2}]
        set track [dict get $level $gate]
        lappend rects [Rect metal1 [expr {$x + $centre}] $track -$half -$end $half [expr {$y + ($g_bottom + $g_top) / 2 - $track}]] \
            [giarb::tiles::via [expr {$x + $centre}] $track]
        dict lappend vias $gate [expr {$x + $centre}]

        # Tie or drop the source
        if {$source eq $body} {
            lappend rects [Rect metal1 $x $y $s1 $b_top $s2 $s_bottom]
            continue
        }
        set centre [expr {$s1 + $strip - $half}]
        set track [dict get $level $source]
        lappend rects [Rect metal1 [expr {$x + $centre}] $track -$half -$end $half $end] \
            [giarb::tiles::via [expr {$x + $centre}] $track]
        dict lappend vias $source [expr {$x + $centre}]
    }

    # Span each track
    set tracks [dict create]
    dict for {net places} $vias {
        dict set tracks $net [list [giarb::tiles::snap [dict get $level $net]] \
            [tcl::mathfunc::min {*}$places] [tcl::mathfunc::max {*}$places]]
    }
    return [list $rects $tracks]
}

# Paint a track between two vias
proc giarb::mostiles::Track {y x1 x2} {
    variable track_width_um
    set end [End]
    set half [expr {$track_width_um / 2}]
    return [Rect metal2 0 $y [expr {$x1 - $end}] -$half [expr {$x2 + $end}] $half]
}

# Run the tracks to the spines. Stops gives each spine's further vias.
proc giarb::mostiles::Channel {tracks spines stops} {
    variable spine_width_um
    # Extend the tracks
    set rects {}
    set reach $stops
    foreach row $tracks {
        dict for {net track} $row {
            lassign $track y x1 x2
            set spine [dict get $spines $net]
            lappend rects [Track $y [expr {min($spine, $x1)}] [expr {max($spine, $x2)}]] [giarb::tiles::via $spine $y]
            dict lappend reach $net $y
        }
    }

    # Paint the spines
    set end [End]
    set half [expr {$spine_width_um / 2}]
    dict for {net heights} $reach {
        set spine [dict get $spines $net]
        if {[dict exists $stops $net]} {
            foreach y [dict get $stops $net] {
                lappend rects [giarb::tiles::via $spine $y]
            }
        }
        lappend rects [Rect metal1 $spine 0 -$half [expr {[tcl::mathfunc::min {*}$heights] - $end}] \
            $half [expr {[tcl::mathfunc::max {*}$heights] + $end}]]
    }
    return $rects
}

# Place the spines
proc giarb::mostiles::Spines {nets array_x} {
    variable channel_margin_um
    variable spine_pitch_um
    set spines [dict create]
    foreach net $nets {
        dict set spines $net [giarb::tiles::snap [expr {$array_x - $channel_margin_um - [dict size $spines] * $spine_pitch_um}]]
    }
    return $spines
}

# Size the channel
proc giarb::mostiles::Channel_width {count} {
    variable channel_margin_um
    variable spine_pitch_um
    variable spine_width_um
    variable ring_clear_um
    return [expr {$channel_margin_um + ($count - 1) * $spine_pitch_um + $spine_width_um / 2 + $ring_clear_um}]
}

# Carry a spine to the edge
proc giarb::mostiles::Exit {net x y edge} {
    variable track_width_um
    set end [End]
    set half [expr {$track_width_um / 2}]
    set wire [Rect metal2 $x 0 -$half [expr {$y - $end}] $half $edge]
    set label [list $net {*}[Rect metal2 $x 0 -$half [expr {$edge - $track_width_um}] $half $edge]]
    return [list [list $wire] $label]
}

# Label the ring's net on its top
proc giarb::mostiles::Ring_port {net x y across up edge} {
    variable track_width_um
    set pitch [expr {$giarb::tiles::ring_straight_um + $giarb::tiles::ring_corner_um}]
    set corner $giarb::tiles::ring_corner_um
    set centre_x [expr {$x + ($across / 2) * $pitch + $corner + $giarb::tiles::ring_straight_um / 2}]
    set centre_y [expr {$y + $up * $pitch + $corner / 2}]
    set end [End]
    set half [expr {$track_width_um / 2}]
    set pad [Rect metal2 $centre_x 0 -$end [expr {$centre_y - $half}] $end $edge]
    return [list [list [giarb::tiles::via $centre_x $centre_y] $pad] [list $net {*}$pad]]
}

# Bridge the body strips to the ring
proc giarb::mostiles::Bridges {leaf x1 x2 y0 rows} {
    lassign [dict get $leaf pins b] - - bottom - top
    set rects {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y0 + $row * [dict get $leaf height]}]
        lappend rects [Rect metal1 0 $y $x1 $bottom $x2 $top]
    }
    return $rects
}

# Take a leaf's two fingers
proc giarb::mostiles::Take {devices_name drawn_name name} {
    upvar 1 $devices_name devices $drawn_name drawn
    set lines [dict get $devices $name lines]
    dict set devices $name lines [lrange $lines 2 end]
    dict lappend drawn $name {*}[lrange $lines 0 1]
    return ${name}_[expr {[llength [dict get $drawn $name]] / 2}]
}

# Arrays

# Place and wire rows of leaves, each row a list of device names
proc giarb::mostiles::Rows {grid leaf_name leaf x0 y0 ports devices_name drawn_name} {
    upvar 1 $devices_name devices $drawn_name drawn
    set width [dict get $leaf width]
    set height [dict get $leaf height]
    set cells {}
    set rects {}
    set tracks {}
    set row 0
    foreach names $grid {
        set y [giarb::tiles::snap [expr {$y0 + $row * $height}]]
        set leaves {}
        set column 0
        foreach name $names {
            set x [giarb::tiles::snap [expr {$x0 + $column * $width}]]
            lappend cells [list $leaf_name [Take devices drawn $name] $x $y 0]
            lappend leaves [list $leaf_name $x [dict get $devices $name nodes]]
            incr column
        }
        lassign [Row [dict create $leaf_name $leaf] $leaves $y $ports] row_rects row_tracks
        lappend rects {*}$row_rects
        lappend tracks $row_tracks
        incr row
    }
    return [list $cells $rects $tracks]
}

# Join the rows in the channel left of x0 and carry each net up to the edge
proc giarb::mostiles::Outlets {tracks nets x0 top edge stops} {
    set spines [Spines $nets $x0]
    foreach net $nets {
        dict lappend stops $net $top
    }
    set rects [Channel $tracks $spines $stops]
    set labels [dict create]
    foreach net $nets {
        lassign [Exit $net [dict get $spines $net] $top $edge] wire label
        lappend rects {*}$wire
        dict set labels $net $label
    }
    return [list $rects $labels $spines]
}

# Place the series device in a row at x on the bottom edge. Its body strip
# runs left to a via at link, where a metal2 wire rises to low, and its
# other nets go down to the edge beside it, the lowest track nearest.
proc giarb::mostiles::Series {device leaf_name leaf x link low ports drawn_name} {
    upvar 1 $drawn_name drawn
    variable exit_margin_um
    variable track_width_um
    variable track_pitch_um
    set devices [dict create [dict get $device name] $device]
    set grid [list [lrepeat [dict get $device leaves] [dict get $device name]]]
    lassign [Rows $grid $leaf_name $leaf $x 0.0 $ports devices drawn] cells rects tracks

    # Carry its own nets down
    set end [End]
    set half [expr {$track_width_um / 2}]
    set right [expr {$x + [dict get $device leaves] * [dict get $leaf width] + $exit_margin_um}]
    set labels [dict create]
    set index 0
    foreach {net track} [lsort -stride 2 -index {1 0} -real [lindex $tracks 0]] {
        lassign $track y x1 x2
        set exit [giarb::tiles::snap [expr {$right + $index * $track_pitch_um}]]
        lappend rects [Track $y $x1 $exit] [Rect metal2 $exit 0 -$half 0 $half [expr {$y + $half}]]
        dict set labels $net [list $net {*}[Rect metal2 $exit 0 -$half 0 $half $track_width_um]]
        incr index
    }

    # Join its body to the spine's wire
    lassign [dict get $leaf pins b] - - bottom - top
    set middle [expr {($bottom + $top) / 2}]
    lappend rects [Rect metal1 $link 0 -$end $bottom [expr {$x - $link + [dict get $leaf width] / 2}] $top] \
        [giarb::tiles::via $link $middle] [Rect metal2 $link 0 -$half [expr {$middle - $end}] $half [expr {$low + $end}]]
    return [list $cells $rects $labels]
}

# Tiles

# Plan the input pair
proc giarb::mostiles::pair_abba {text source} {
    variable rows
    variable pair_gap_um
    variable exit_rise_um
    variable ring_clear_um
    set what giarb_pair_abba
    set ports {mir vg ta tb tail vss}

    # Read the devices
    set groups [giarb::tiles::groups $text $source]
    set devices [Devices $groups {mpa mpb mnd} $source $what]
    set leaf_name [dict get $devices mpa leaf]
    set leaf [Leaf $leaf_name]
    set width [dict get $leaf width]
    set height [dict get $leaf height]
    giarb::tiles::leaf giarb_ring_ptap_straight
    lassign [Nets $devices $ports $what] body nets

    # Interleave the sides
    set counts [lmap name {mpa mpb} {list $name [dict get $devices $name leaves]}]
    set count [expr {[dict get $devices mpa leaves] + [dict get $devices mpb leaves]}]
    if {$count % $rows} {
        error "$what: the pair's $count leaves (mpa and mpb) do not fill $rows rows"
    }
    set columns [expr {$count / $rows}]
    set order [giarb::tiles::interleave $rows $columns $counts $width $height]
    giarb::tiles::centred $order $columns $width $height {mpa mpb} $giarb::tiles::grid_um $what
    Dummies [dict filter $devices key mnd] [expr {4 * $rows}] $what pair

    # Size the ring
    set array_width [expr {($columns + 2) * $width}]
    set array_height [expr {$rows * $height}]
    set across [giarb::tiles::ring_count [expr {[Channel_width [llength $nets]] + $array_width + $pair_gap_um}]]
    set up [giarb::tiles::ring_count [expr {$pair_gap_um + $array_height + $exit_rise_um + [End] + $ring_clear_um}]]
    set pitch [expr {$giarb::tiles::ring_straight_um + $giarb::tiles::ring_corner_um}]
    set corner $giarb::tiles::ring_corner_um
    set inside_right [expr {$across * $pitch}]
    set edge [expr {$up * $pitch + $corner}]
    set x0 [giarb::tiles::snap [expr {$inside_right - $pair_gap_um - $array_width}]]
    set y0 [giarb::tiles::snap [expr {$corner + $pair_gap_um}]]

    # Place and wire the rows
    set grid {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [list mnd {*}[lrange $order [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] mnd]
    }
    set drawn [dict create]
    lassign [Rows $grid $leaf_name $leaf $x0 $y0 $ports devices drawn] cells rects tracks
    lassign [Outlets $tracks $nets $x0 [expr {$y0 + $array_height + $exit_rise_um}] $edge {}] outlets labels

    # Tie the body to the ring
    lappend cells {*}[giarb::tiles::ring giarb_ring_ptap 0 0 $across $up]
    lappend rects {*}$outlets {*}[Bridges $leaf [expr {$x0 + $array_width - $width / 2}] [expr {$inside_right + $corner / 2}] $y0 $rows]
    lassign [Ring_port $body 0 0 $across $up $edge] port label
    lappend rects {*}$port
    dict set labels $body $label

    return [dict create name $what title "input pair, ABBA over $rows rows" ports $ports \
        devices [concat {*}[lmap name {mpa mpb mnd} {dict get $drawn $name}]] \
        box [list 0.0 0.0 [giarb::tiles::snap [expr {$across * $pitch + $corner}]] [giarb::tiles::snap $edge]] \
        cells $cells rects $rects labels [Labels $labels $ports $what]]
}

# Plan the PMOS mirrors
proc giarb::mostiles::mirror_cc {text source} {
    variable columns
    variable well_gap_um
    variable well_overhang_um
    variable well_spacing_um
    variable exit_rise_um
    variable ring_clear_um
    variable exit_margin_um
    set what giarb_mirror_cc
    set ports {vdd vg mir va vb d3 nb vref sg}
    set mirrors {m1 m2 m3 m4 mla mlb}

    # Read the devices
    set groups [giarb::tiles::groups $text $source]
    set devices [Devices $groups [concat $mirrors mdp mld] $source $what]
    set series [Device $groups ms $source]
    set leaf_name [dict get $devices m1 leaf]
    set leaf [Leaf $leaf_name]
    set width [dict get $leaf width]
    set height [dict get $leaf height]
    set series_leaf [Leaf [dict get $series leaf]]
    giarb::tiles::leaf giarb_ring_ntap_straight
    lassign [Nets $devices $ports $what] body nets

    # Interleave the six devices
    set counts [lmap name $mirrors {list $name [dict get $devices $name leaves]}]
    set count [tcl::mathop::+ {*}[lmap entry $counts {lindex $entry 1}]]
    if {$count % $columns} {
        error "$what: the mirror's $count leaves ([join $mirrors {, }]) do not fill rows of $columns"
    }
    set rows [expr {$count / $columns}]
    set order [giarb::tiles::interleave $rows $columns $counts $width $height]
    giarb::tiles::centred $order $columns $width $height {m1 m2 m3 mla mlb} $giarb::tiles::grid_um $what
    Dummies [dict filter $devices key mdp mld] [expr {4 * $columns}] $what mirror

    # Check the series body
    lassign [dict get $series nodes] - - series_source series_body
    if {$series_source ne $series_body || $series_source ni $nets} {
        error "$what: series device ms has its source on $series_source and its body on $series_body, and the tile ties its body to a source that the mirror carries"
    }

    # Size the ring, and keep the series device's well the well spacing
    # below the ring's
    set moat [expr {$well_spacing_um + $well_overhang_um}]
    set array_width [expr {$columns * $width}]
    set array_height [expr {($rows + 2) * $height}]
    set across [giarb::tiles::ring_count [expr {[Channel_width [llength $nets]] + $array_width + $well_gap_um}]]
    set up [giarb::tiles::ring_count [expr {$well_gap_um + $array_height + $exit_rise_um + [End] + $ring_clear_um}]]
    set pitch [expr {$giarb::tiles::ring_straight_um + $giarb::tiles::ring_corner_um}]
    set corner $giarb::tiles::ring_corner_um
    set ring_y [giarb::tiles::snap [expr {[dict get $series_leaf height] + $moat}]]
    set inside_right [expr {$well_overhang_um + $across * $pitch}]
    set edge [expr {$ring_y + $up * $pitch + $corner + $well_overhang_um}]
    set x0 [giarb::tiles::snap [expr {$inside_right - $well_gap_um - $array_width}]]
    set y0 [giarb::tiles::snap [expr {$ring_y + $corner + $well_gap_um}]]

    # Place and wire the rows
    set pool {}
    foreach name {mdp mld} {
        lappend pool {*}[lrepeat [dict get $devices $name leaves] $name]
    }
    set grid [list [lrange $pool 0 [expr {$columns - 1}]]]
    for {set row 0} {$row < $rows} {incr row} {
        lappend grid [lrange $order [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]]
    }
    lappend grid [lrange $pool $columns end]
    set drawn [dict create]
    lassign [Rows $grid $leaf_name $leaf $x0 $y0 $ports devices drawn] cells rects tracks
    lassign [dict get $leaf pins b] - - body_bottom - body_top
    set low [expr {$y0 + ($body_bottom + $body_top) / 2}]
    lassign [Outlets $tracks $nets $x0 [expr {$y0 + $array_height + $exit_rise_um}] $edge \
        [dict create $series_source $low]] outlets labels spines

    # Tie the body to the ring, and fill the ring with one n-well
    lappend cells {*}[giarb::tiles::ring giarb_ring_ntap $well_overhang_um $ring_y $across $up]
    lappend rects [list nwell 0.0 [giarb::tiles::snap [expr {$ring_y - $well_overhang_um}]] \
        [giarb::tiles::snap [expr {$across * $pitch + $corner + 2 * $well_overhang_um}]] [giarb::tiles::snap $edge]]
    lappend rects {*}$outlets {*}[Bridges $leaf [expr {$x0 + $array_width - $width / 2}] [expr {$inside_right + $corner / 2}] $y0 [expr {$rows + 2}]]
    lassign [Ring_port $body $well_overhang_um $ring_y $across $up $edge] port label
    lappend rects {*}$port
    dict set labels $body $label

    # Place the series device
    set link [dict get $spines $series_source]
    lassign [Series $series [dict get $series leaf] $series_leaf [giarb::tiles::snap [expr {$link + 2 * $exit_margin_um}]] \
        $link $low $ports drawn] series_cells series_rects series_labels
    lappend cells {*}$series_cells
    lappend rects {*}$series_rects
    set labels [dict merge $labels $series_labels]

    return [dict create name $what title "PMOS mirrors in common centroid" ports $ports \
        devices [concat {*}[lmap name [concat $mirrors mdp mld ms] {dict get $drawn $name}]] \
        box [list 0.0 0.0 [giarb::tiles::snap [expr {$across * $pitch + $corner + 2 * $well_overhang_um}]] [giarb::tiles::snap $edge]] \
        cells $cells rects $rects labels [Labels $labels $ports $what]]
}

package provide giarb::mostiles 0.1
