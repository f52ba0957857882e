# pnp array layout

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

# Build giarb_pnp_array in the edit cell
proc giarb::layout::pnp_array {} {
    # Place the units and the p-tap ring
    set cells [giarb::pnparray::cells]
    foreach entry $cells {
        lassign $entry cell name x y turn
        place $cell $name $x $y $turn
    }
    puts "giarb: placed [llength [giarb::pnparray::devices]] pnp units and\
        [expr {[llength $cells] - [llength [giarb::pnparray::devices]]}] ring segments"

    # Paint the e8 loop and the e1 lead
    foreach entry [giarb::pnparray::rects] {
        rect {*}$entry
    }

    # Label the ports on metal at the top edge
    set index 0
    foreach entry [giarb::pnparray::labels] {
        lassign $entry name layer x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name n $layer
        port make [incr index]
    }
    puts "giarb: routed e1, e8 and vss"
}
