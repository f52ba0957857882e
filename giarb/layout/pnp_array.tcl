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
    namespace upvar ::giarb::pnparray size size ring_um ring unit_um unit \
        unit_cell unit_cell straight_cell straight corner_cell corner \
        e8_width_um e8_width e1_width_um e1_width via2_um via2 label_um label_size
    set pitch [giarb::pnparray::pitch]
    set outline [giarb::pnparray::outline]

    # Place the units
    foreach entry [giarb::pnparray::devices] {
        lassign $entry name column row
        place $unit_cell $name [expr {$column * $pitch + $ring}] [expr {$row * $pitch + $ring}]
    }
    puts "giarb: placed [llength [giarb::pnparray::devices]] pnp units"

    # Close the p-tap grid with corners, then straight segments
    set count 0
    for {set j 0} {$j <= $size} {incr j} {
        for {set k 0} {$k <= $size} {incr k} {
            place $corner ring_corner_${k}_$j [expr {$k * $pitch}] [expr {$j * $pitch}]
            incr count
            if {$k < $size} {
                place $straight ring_across_${k}_$j [expr {$k * $pitch + $ring}] [expr {$j * $pitch}]
                incr count
            }
            if {$j < $size} {
                place $straight ring_up_${k}_$j [expr {$k * $pitch}] [expr {$j * $pitch + $ring}] 90
                incr count
            }
        }
    }
    puts "giarb: placed $count ring segments"

    # Join the eight outer emitters in a metal2 loop and lead it out at the top
    set first [lindex [giarb::pnparray::unit_center 0 0] 0]
    set last [lindex [giarb::pnparray::unit_center [expr {$size - 1}] 0] 0]
    set half [expr {$e8_width / 2.0}]
    set low [expr {$first - $half}]
    set high [expr {$last + $half}]
    rect metal2 $low $low $high [expr {$first + $half}]
    rect metal2 $low [expr {$last - $half}] $high $high
    rect metal2 $low $low [expr {$first + $half}] $outline
    rect metal2 [expr {$last - $half}] $low $high $high

    # Lift Q1's emitter to metal3 and lead it out at the top
    lassign [giarb::pnparray::unit_center {*}$::giarb::pnparray::center] x y
    set half [expr {$via2 / 2.0}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set half [expr {$e1_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $outline

    # Label the ports on metal at the top edge
    set top [expr {$outline - $label_size}]
    set half [expr {$e8_width / 2.0}]
    box [expr {$first - $half}]um ${top}um [expr {$first + $half}]um ${outline}um
    label e8 n metal2
    port make 2
    set half [expr {$e1_width / 2.0}]
    box [expr {$x - $half}]um ${top}um [expr {$x + $half}]um ${outline}um
    label e1 n metal3
    port make 1
    set middle [expr {($first + $x) / 2.0}]
    box [expr {$middle - $label_size / 2.0}]um [expr {$outline - $ring}]um \
        [expr {$middle + $label_size / 2.0}]um ${outline}um
    label vss n metal1
    port make 3
    puts "giarb: routed e1, e8 and vss"
}
