# Magic tiling unit tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# Copy the tool and leaves into a run folder and tile there
proc tile_copy {name {drop ""}} {
    global root
    set folder [file join $root build tests layout $name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root giarb] [file join $root cells] $folder
    if {$drop ne ""} {
        file delete [file join $folder cells $drop]
    }
    puts "layout: tiling in build/tests/layout/$name"
    exec [info nameofexecutable] [file join $folder giarb giarb.tcl] layout pnp_array 2>@1
    return $folder
}

# Tile the whole array once and return its .mag
proc whole_array {} {
    global root
    set mag [file join $root build tests layout whole build mag giarb_pnp_array.mag]
    if {![info exists ::tiled]} {
        tile_copy whole
        set ::tiled 1
    }
    return $mag
}

# Count the instances of a leaf in a .mag file
proc count_uses {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -all -line "^use $cell " $text
}

test layout-1.1 {the array holds nine units, sixteen corners and twenty-four straights} -body {
    set mag [whole_array]
    list [count_uses $mag giarb_pnp_unit] [count_uses $mag giarb_ring_ptap_corner] \
        [count_uses $mag giarb_ring_ptap_straight]
} -result {9 16 24}

test layout-1.2 {the ports are labelled on metal in the top cell, in schematic order} -body {
    set channel [open [whole_array]]
    set text [read $channel]
    close $channel
    set ports {}
    foreach {- layer name index} [regexp -all -inline -line \
            {^rlabel (metal\d) -?\d+ -?\d+ -?\d+ -?\d+ \d+ (\S+)\nport (\d+) } $text] {
        lappend ports [list $index $name $layer]
    }
    lsort -index 0 -integer $ports
} -result {{1 e1 metal2} {2 e8 metal2} {3 vss metal1}}

test layout-1.3 {a missing leaf stops the tiling} -body {
    tile_copy missing giarb_ring_ptap_corner.mag
} -returnCodes error -match glob -result {*cells/giarb_ring_ptap_corner.mag is missing*}

cleanupTests
