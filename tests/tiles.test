# Tile plan tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::tiles

set cases [file join $root tests cases tiles]

# Print a grid order as one line of letters a row
proc rows {order columns} {
    set lines {}
    for {set start 0} {$start < [llength $order]} {incr start $columns} {
        lappend lines [join [lrange $order $start [expr {$start + $columns - 1}]] ""]
    }
    return $lines
}

# Return the largest centroid offset of any device in um
proc worst {order columns pitch_x pitch_y} {
    set worst 0.0
    dict for {name offset} [giarb::tiles::centroids $order $columns $pitch_x $pitch_y] {
        lassign $offset dx dy
        set worst [expr {max($worst, hypot($dx, $dy))}]
    }
    return $worst
}

# Interleaving

test interleave-1.1 {two equal devices in one row give ABBA, and both orders give the mirror image} -body {
    puts "tiles: ABBA in both orders"
    list [rows [giarb::tiles::interleave 1 8 {{A 4} {B 4}}] 8] \
        [rows [giarb::tiles::interleave 1 8 {{B 4} {A 4}}] 8]
} -result {ABBAABBA BAABBAAB}

test interleave-1.2 {four equal devices snake along the row and back} -body {
    rows [giarb::tiles::interleave 2 8 {{A 4} {B 4} {C 4} {D 4}}] 8
} -result {ABCDDCBA ABCDDCBA}

test interleave-1.3 {every device sits at the centre for even counts over several grids} -body {
    puts "tiles: centroids of even counts"
    set result {}
    foreach {rows columns devices} {
        4 16 {{A 32} {B 32}}
        16 3 {{m1 8} {m2 8} {m3 8} {m4 8} {la 8} {lb 8}}
        3 4 {{A 6} {B 2} {C 4}}
        1 10 {{A 2} {B 8}}
    } {
        set order [giarb::tiles::interleave $rows $columns $devices 1.09 15.69]
        lappend result [expr {[worst $order $columns 1.09 15.69] < 1e-9}]
    }
    set result
} -result {1 1 1 1}

test interleave-1.4 {one odd device takes the centre of an odd grid} -body {
    rows [giarb::tiles::interleave 1 7 {{A 3} {B 4}}] 7
} -result {BABABAB}

test interleave-1.5 {two odd devices sit on mirrored places next to the centre, in both orders} -body {
    list [rows [giarb::tiles::interleave 1 6 {{A 3} {B 3}}] 6] \
        [rows [giarb::tiles::interleave 1 6 {{B 3} {A 3}}] 6]
} -result {ABABBA BABAAB}

test interleave-1.6 {three odd devices in a grid with a centre place are all centred exactly} -body {
    puts "tiles: centroids of odd counts"
    set result {}
    foreach {rows columns devices} {
        1 113 {{r1 4} {r2at 13} {r2ab 30} {r2bt 13} {r2bb 30} {r3 23}}
        3 3 {{A 3} {B 3} {C 3}}
        3 5 {{A 5} {B 5} {C 5}}
    } {
        set order [giarb::tiles::interleave $rows $columns $devices 1.09 15.69]
        lappend result [expr {[worst $order $columns 1.09 15.69] < 1e-9}]
    }
    set result
} -result {1 1 1}

test interleave-1.8 {two odd devices trade one unit each across a step, by hand} -body {
    # Seated ABACBBA leaves A at -1 and B at +1 step; A at 0 and B at 1 trade
    rows [giarb::tiles::interleave 1 7 {{A 3} {B 3} {C 1}}] 7
} -result {BAACBBA}

test interleave-1.7 {devices of unequal counts spread evenly} -body {
    rows [giarb::tiles::interleave 1 12 {{A 4} {B 8}}] 12
} -result {BABBABBABBAB}

test interleave-2.1 {counts that do not fill the grid fail with both numbers} -body {
    giarb::tiles::interleave 2 4 {{A 4} {B 3}}
} -returnCodes error -result {the devices hold 7 units, and a grid of 2 x 4 has 8 places}

test interleave-2.2 {a count that is not a whole number fails with the device named} -body {
    giarb::tiles::interleave 1 4 {{A two} {B 2}}
} -returnCodes error -result {device A has a count of 'two', which is not a whole number above 0}

test interleave-2.3 {a count of zero fails} -body {
    giarb::tiles::interleave 1 4 {{A 0} {B 4}}
} -returnCodes error -match glob -result {device A has a count of '0'*}

# Centroids

test centroid-1.1 {a hand-placed order gives the centroid offsets by hand} -body {
    # A at columns 0 and 1 of a row of four at 2 um: (-3 - 1) / 2 = -2 um
    giarb::tiles::centroids {A A B B} 4 2.0 5.0
} -result {A {-2.0 0.0} B {2.0 0.0}}

test centroid-1.2 {rows count in y} -body {
    # A on the lower row of two at 5 um: -2.5 um
    giarb::tiles::centroids {A A B B} 2 2.0 5.0
} -result {A {0.0 -2.5} B {0.0 2.5}}

test centroid-2.1 {an offset just past the tolerance fails with the device named} -body {
    giarb::tiles::centred {A A B B} 4 2.0 5.0 {A B} 1.995 "test tile"
} -returnCodes error -match glob -result {test tile: the centroid of A lies 2.000 um from the centre*cannot make a common centroid}

test centroid-2.2 {an offset at the tolerance passes} -body {
    dict size [giarb::tiles::centred {A A B B} 4 2.0 5.0 {A B} 2.0 "test tile"]
} -result 2

test centroid-2.3 {the worst device is named in either order} -body {
    list [catch {giarb::tiles::centred {A B B A A A B B} 8 1.0 1.0 {A B} 0.495 t} first] $first \
        [catch {giarb::tiles::centred {A B B A A A B B} 8 1.0 1.0 {B A} 0.495 t} second] $second
} -match glob -result {1 {t: the centroid of A lies 0.500 um*} 1 {t: the centroid of B lies 0.500 um*}}

test centroid-2.4 {a device with no place fails} -body {
    giarb::tiles::centred {A A} 2 1.0 1.0 {A C} 1.0 t
} -returnCodes error -result {t: device C has no place in the grid}

test centroid-2.5 {an order that does not fill its rows fails} -body {
    giarb::tiles::centroids {A A B} 2 1.0 1.0
} -returnCodes error -result {an order of 3 places does not fill rows of 2}

# Rings

test ring-1.1 {the inside of a ring just holds a length, and one grid step more takes a straight more} -body {
    set inside [giarb::tiles::ring_inside 3]
    list $inside [giarb::tiles::ring_count $inside] [giarb::tiles::ring_count [expr {$inside + 0.005}]]
} -result {11.02 3 4}

test ring-1.2 {a ring of two by one holds six corners and six straights, two of them upright} -body {
    set segments [giarb::tiles::ring giarb_ring_ptap 0 0 2 1]
    list [llength [lsearch -all -index 0 $segments *_corner]] [llength [lsearch -all -index 0 $segments *_straight]] \
        [llength [lsearch -all -index 4 $segments 90]]
} -result {6 6 2}

test ring-1.3 {the ring's corners lie on the 3.81 um grid from its origin} -body {
    lmap entry [lsearch -all -inline -index 0 [giarb::tiles::ring giarb_ring_ntap 1.0 2.0 1 1] *_corner] {
        lrange $entry 2 3
    }
} -result {{1.0 2.0} {4.81 2.0} {1.0 5.81} {4.81 5.81}}

test via-1.1 {a via1 is 0.26 um square about its centre, on the grid} -body {
    giarb::tiles::via 1.0 2.0
} -result {via1 0.87 1.87 1.13 2.13}

# Reading

test groups-1.1 {the committed netlist gives every group of the tiles} -body {
    set channel [open [file join $root netlist bgr_0v6.spice]]
    set groups [giarb::tiles::groups [read $channel] netlist/bgr_0v6.spice]
    close $channel
    lmap name {mpa mpb mnd m1 mla rd r2at r3} {llength [dict get $groups $name]}
} -result {64 64 16 16 16 4 13 24}

test groups-2.1 {a garbled netlist fails with the line} -body {
    set channel [open [file join $cases garbled.spice]]
    set text [read $channel]
    close $channel
    giarb::tiles::groups $text garbled.spice
} -returnCodes error -result {garbled.spice: cannot read instance 'xm1_2 va w=4 vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8'}

test groups-2.2 {an instance cut short fails} -body {
    giarb::tiles::groups ".subckt t a b\nxm1_1 va vg\n.ends\n" cut.spice
} -returnCodes error -result {cut.spice: cannot read instance 'xm1_1 va vg'}

test groups-2.3 {a netlist without a subcircuit fails} -body {
    giarb::tiles::groups "* nothing here\n" empty.spice
} -returnCodes error -result {empty.spice holds no .subckt}

test groups-2.4 {a missing group is named} -body {
    giarb::tiles::group [dict create m1 {}] mpa bgr.spice
} -returnCodes error -result {bgr.spice has no instance of group mpa (xmpa_1 and on)}

test leaf-1.1 {a leaf gives its box and pins on the grid} -body {
    set leaf [giarb::tiles::leaf giarb_nfet_pair_L1]
    list [dict get $leaf width] [dict get $leaf height] [dict get $leaf pins d]
} -result {5.6 5.8 {metal1 2.685 1.19 2.915 5.07}}

test leaf-2.1 {a missing leaf is named} -body {
    giarb::tiles::leaf giarb_nfet_pair_L0p35
} -returnCodes error -result {leaf cell cells/giarb_nfet_pair_L0p35.mag is missing}

test plan-2.1 {an unknown tile is refused} -body {
    giarb::tiles::plan nokit_array "" x
} -returnCodes error -result {Giarb has no tile 'nokit_array'}

cleanupTests
