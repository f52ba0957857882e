# Tile drawing

namespace eval giarb::layout {}

# Place one leaf with its lower-left corner at x y microns
proc giarb::layout::place {cell name x y {orientation 0}} {
    # Stop at a missing leaf, which Magic would place as an empty cell
    if {![file exists [file join cells $cell.mag]]} {
        error "leaf cell cells/$cell.mag is missing"
    }
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orientation
    identify $name
}

# Paint a rectangle given in microns
proc giarb::layout::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Build one tile in the edit cell from its plan. The pnp array's plan needs
# no netlist.
proc giarb::layout::build {tile netlist} {
    if {$tile eq "pnp_array"} {
        draw [giarb::pnparray::plan]
        return
    }
    if {$netlist eq ""} {
        error "no sized netlist was given for $tile"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    draw [giarb::tiles::plan $tile $text $netlist]
}

# Draw a plan: its leaves, its paint and its port labels
proc giarb::layout::draw {plan} {
    foreach entry [dict get $plan cells] {
        lassign $entry cell name x y turn
        place $cell $name $x $y $turn
    }
    puts "giarb: placed [llength [dict get $plan cells]] leaves"

    foreach entry [dict get $plan rects] {
        rect {*}$entry
    }
    puts "giarb: painted [llength [dict get $plan rects]] rectangles"

    set index 0
    foreach entry [dict get $plan labels] {
        lassign $entry name layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
    }
    puts "giarb: labelled [llength [dict get $plan labels]] ports"
}
