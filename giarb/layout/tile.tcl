# Tile drawing

namespace eval giarb::layout {}

# Build one tile in the edit cell, from its plan where it has one
proc giarb::layout::build {tile netlist} {
    if {$tile eq "pnp_array"} {
        pnp_array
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
