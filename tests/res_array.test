# Resistor array tile tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::tiles
package require giarb::resarray
package require giarb::leaves

set cells [file join $root cells]
set cases [file join $root tests cases tiles]
set committed [file join $root netlist bgr_0v6.spice]
set pitch 1.09

# Read a file's text
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Plan the tile from a netlist file
proc plan_of {path} {
    puts "res_array: planning from [file tail $path]"
    return [giarb::resarray::plan [slurp $path] $path]
}

# Map each drawn instance to its nodes on pins a and b
proc drawn {plan} {
    set nodes [dict create]
    foreach line [dict get $plan devices] {
        dict set nodes [lindex $line 0] [lrange $line 1 2]
    }
    return $nodes
}

# List the drawn segments as {group x} from left to right, the dummies as rd
proc placed {plan} {
    set found {}
    foreach entry [dict get $plan cells] {
        lassign $entry cell name x
        if {[string match giarb_res_seg* $cell]} {
            regexp {^x(.+)_\d+$} $name -> group
            lappend found [list $group $x]
        }
    }
    return [lsort -real -index 1 $found]
}

# Offset in um of each resistor's and each group's centroid from the row's
# centre, measured from the placed leaves
proc offsets {plan} {
    set row [placed $plan]
    set centre [expr {([lindex $row 0 1] + [lindex $row end 1]) / 2.0}]
    set sums [dict create]
    foreach entry $row {
        lassign $entry group x
        set names [list $group]
        if {$group ne "rd"} {
            lappend names [giarb::resarray::Resistor $group]
        }
        foreach name $names {
            dict lappend sums $name [expr {$x - $centre}]
        }
    }
    set result [dict create]
    dict for {name values} $sums {
        dict set result $name [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    return $result
}

# Name each resistor and group whose centroid lies further than a pitch
# from the centre
proc off_centre {plan} {
    global pitch
    set far {}
    dict for {name offset} [offsets $plan] {
        if {abs($offset) > $pitch} {
            lappend far [format "%s %.3f" $name $offset]
        }
    }
    return $far
}

# The group of each segment place, left to right, without the dummies
proc order_of {plan} {
    lmap entry [placed $plan] {expr {[lindex $entry 0] eq "rd" ? [continue] : [lindex $entry 0]}}
}

# Connectivity

source [file join $root tests tile_nets.tcl]

# Check a plan's nets, each segment's pins on the nets that it is drawn with
proc nets_of {plan} {
    set pins [dict create]
    dict for {name nodes} [drawn $plan] {
        dict set pins $name [list a [lindex $nodes 0] b [lindex $nodes 1]]
    }
    return [tile_problems [tile_shapes $plan $pins]]
}

set plans [dict create]
foreach name {committed even odd reversed} path [list $committed {*}[lmap name {even odd reversed} {file join $cases res_$name.spice}]] {
    dict set plans $name [plan_of $path]
}

# The committed sizing

test plan-1.1 {every segment and dummy of the netlist is drawn once, with its own ends} -body {
    puts "res_array: comparing the drawn devices with the netlist"
    set netlist [giarb::tiles::groups [slurp $committed] $committed]
    set wanted {}
    foreach group {r1 r2at r2ab r2bt r2bb r3 rd} {
        foreach instance [dict get $netlist $group] {
            lappend wanted [list [dict get $instance name] [lsort [lrange [dict get $instance nodes] 0 1]]]
        }
    }
    set got [lmap line [dict get [dict get $plans committed] devices] {list [lindex $line 0] [lsort [lrange $line 1 2]]}]
    list [llength $got] [expr {[lsort $got] eq [lsort $wanted]}]
} -result {138 1}

test plan-1.2 {the schematic lists the ports in order and a body on vss for each device} -body {
    puts "res_array: writing the schematic"
    set text [giarb::tiles::schematic [dict get $plans committed] test]
    set lines [split [string trim $text] \n]
    list [lindex $lines 3] [llength [lsearch -all -regexp $lines {^x\S+ \S+ \S+ vss sky130_fd_pr__res_xhigh_po_0p69 l=11.14$}]]
} -result {{.subckt giarb_res_array va vb vb1 ta tb vref vss} 138}

test plan-1.3 {every net but vss has all its pins on one side of the row} -body {
    puts "res_array: finding the side of every pin"
    set found {}
    foreach plan [dict values $plans] {
        set sides [dict create]
        dict for {name nodes} [drawn $plan] {
            foreach net $nodes side {0 1} {
                if {$net ne "vss"} {
                    dict lappend sides $net $side
                }
            }
        }
        dict for {net list} $sides {
            if {[llength [lsort -unique $list]] > 1} {
                lappend found $net
            }
        }
    }
    set found
} -result {}

test plan-1.4 {dummies stand at both ends of the row} -body {
    puts "res_array: reading the row ends"
    lmap name {committed even odd} {
        set row [lmap entry [placed [dict get $plans $name]] {lindex $entry 0}]
        list [lrange $row 0 1] [lrange $row end-1 end]
    }
} -result {{{rd rd} {rd rd}} {{rd r2ab} {r2ab rd}} {{rd rd} {rd rd}}}

test plan-1.5 {the row's leaves abut at the segment pitch} -body {
    puts "res_array: measuring the pitch"
    set row [placed [dict get $plans committed]]
    set steps {}
    for {set index 1} {$index < [llength $row]} {incr index} {
        lappend steps [format %.3f [expr {[lindex $row $index 1] - [lindex $row $index-1 1]}]]
    }
    lsort -unique $steps
} -result 1.090

# Centroids

test centroid-1.1 {each resistor and group of the committed sizing is centred within a pitch} -body {
    puts "res_array: measuring the committed sizing's centroids"
    off_centre [dict get $plans committed]
} -result {}

test centroid-1.2 {even counts centre within a pitch} -body {
    puts "res_array: measuring res_even.spice's centroids"
    off_centre [dict get $plans even]
} -result {}

test centroid-1.3 {odd counts centre within a pitch} -body {
    puts "res_array: measuring res_odd.spice's centroids"
    off_centre [dict get $plans odd]
} -result {}

test centroid-1.4 {the groups' order in the netlist does not change the row} -body {
    puts "res_array: comparing res_odd.spice with res_reversed.spice"
    expr {[order_of [dict get $plans odd]] eq [order_of [dict get $plans reversed]]}
} -result 1

test centroid-1.5 {R1 and R3 trade their odd places in the two orders of interleaving, centred in both} -setup {
    set saved $giarb::resarray::interleave
} -body {
    set found {}
    foreach order {{r2at r2bt r2ab r2bb r1 r3} {r2at r2bt r2ab r2bb r3 r1}} {
        puts "res_array: interleaving res_odd.spice as $order"
        set giarb::resarray::interleave $order
        set plan [plan_of [file join $cases res_odd.spice]]
        lappend found [order_of $plan] [off_centre $plan]
    }
    lassign $found first first_far second second_far
    list [lsearch -all $first r1] [lsearch -all $second r1] $first_far $second_far
} -cleanup {
    set giarb::resarray::interleave $saved
} -result {{5 9 18} {5 14 18} {} {}}

test centroid-1.6 {a segment of every group cannot make a common centroid, and R1 is named} -body {
    plan_of [file join $cases res_scattered.spice]
} -returnCodes error -result {giarb_res_array: the centroid of R1 lies 2.725 um from the centre (x -2.725, y 0.000 um), more than 1.09 um, so the counts cannot make a common centroid}

test centroid-1.7 {dummies that do not split over the row ends fail with both counts} -body {
    plan_of [file join $cases res_dummies.spice]
} -returnCodes error -match glob -result {*res_dummies.spice has 3 dummy segments (rd), and the tile draws the same number at each of its 2 row ends, so it draws 2 or 4}

# The taps alike

# R2A and R2B are tapped alike when r2at and r2bt hold the same count,
# their centroids lie within a pitch of the centre and of each other, each
# half of the row holds as many of one as of the other give or take the
# unpaired segment of an odd count, and their mean distances from the
# centre agree within a pitch.
test alike-1.1 {r2at and r2bt of the committed sizing are alike and both centred} -body {
    puts "res_array: comparing r2at and r2bt of the committed sizing"
    set found [giarb::resarray::alike [order_of [dict get $plans committed]] r2at r2bt $pitch]
    lassign [dict get $found r2at] count left right centroid spread
    lassign [dict get $found r2bt] - other_left other_right other_centroid other_spread
    list $count $left $right $other_left $other_right [format %.3f $centroid] [format %.3f $other_centroid] \
        [format %.3f [expr {abs($spread - $other_spread)}]]
} -result {13 7 6 6 7 -0.042 0.042 0.000}

test alike-1.2 {r2at and r2bt of the made-up sizings are alike} -body {
    lmap name {even odd reversed} {
        puts "res_array: comparing r2at and r2bt of res_$name.spice"
        dict size [giarb::resarray::alike [order_of [dict get $plans $name]] r2at r2bt $pitch]
    }
} -result {2 2 2}

test alike-1.3 {taps heaped on opposite halves are not alike} -body {
    puts "res_array: comparing taps on opposite halves"
    giarb::resarray::alike {r2at r2at r1 r3 r3 r1 r2bt r2bt} r2at r2bt $pitch
} -returnCodes error -result {groups r2at and r2bt are not placed alike: their centroids lie -3.270 and 3.270 um from the centre}

test alike-1.4 {taps with their halves uneven are not alike} -body {
    puts "res_array: comparing taps with uneven halves"
    giarb::resarray::alike {r2at r2at r2bt r2bt r2bt r1 r1 r2at r2bt r2at} r2at r2bt $pitch
} -returnCodes error -result {groups r2at and r2bt are not placed alike: the left half holds 2 and 3 of them, the right half 2 and 1}

test alike-1.5 {taps of one centroid and different spreads are not alike} -body {
    puts "res_array: comparing taps at the centre with taps at the ends"
    giarb::resarray::alike {r2bt r1 r1 r1 r2at r2at r3 r3 r3 r2bt} r2at r2bt $pitch
} -returnCodes error -result {groups r2at and r2bt are not placed alike: their mean distances from the centre are 0.545 and 4.905 um}

test alike-1.6 {taps of different counts are not alike} -body {
    puts "res_array: comparing taps of 2 and 1 segments"
    giarb::resarray::alike {r2at r2bt r2at} r2at r2bt $pitch
} -returnCodes error -result {groups r2at and r2bt are not placed alike: they hold 2 and 1 segments}

# Wiring

test nets-1.1 {every net of the committed sizing reaches all its pins and its port, apart from every other} -body {
    nets_of [dict get $plans committed]
} -result {}

test nets-1.2 {every net of the made-up sizings reaches all its pins and its port} -body {
    lmap name {even odd} {nets_of [dict get $plans $name]}
} -result {{} {}}

test nets-1.3 {a via taken away breaks its net} -body {
    set plan [dict get $plans even]
    set index [lsearch -index 0 [dict get $plan rects] via1]
    dict set plan rects [lreplace [dict get $plan rects] $index $index]
    llength [nets_of $plan]
} -result 1

test nets-1.4 {a metal2 strap across the lower channel shorts its nets} -body {
    set plan [dict get $plans even]
    lassign [dict get $plan box] - - width
    dict lappend plan rects [list metal2 2 0.5 2.4 5]
    expr {[llength [lsearch -all -glob [nets_of $plan] "* joined"]] > 0}
} -result 1

test nets-1.5 {each port label lies at the tile's edge} -body {
    puts "res_array: finding the port labels"
    set plan [dict get $plans committed]
    lassign [dict get $plan box] left bottom right top
    lmap label [dict get $plan labels] {
        lassign $label net layer x1 y1 x2 y2
        list $net $layer [expr {$x1 == $left || $x2 == $right || $y1 == $bottom || $y2 == $top}]
    }
} -result {{va metal2 1} {vb metal2 1} {vb1 metal2 1} {ta metal2 1} {tb metal2 1} {vref metal2 1} {vss metal1 1}}

test nets-1.6 {each channel uses as many tracks as its densest point needs} -body {
    puts "res_array: counting tracks against the channels' density"
    set plan [dict get $plans committed]
    set middle [expr {([lindex [dict get $plan box] 3]) / 2.0}]
    set found {}
    foreach side {below above} {
        set spans [lmap rect [dict get $plan rects] {
            lassign $rect layer x1 y1 x2 y2
            if {$layer ne "metal2" || ($side eq "below") != ($y1 < $middle)} {
                continue
            }
            list $x1 $x2 $y1
        }]
        set densest 0
        foreach span $spans {
            set x [lindex $span 0]
            set covering [llength [lmap other $spans {expr {[lindex $other 0] <= $x && $x <= [lindex $other 1] ? 1 : [continue]}}]]
            set densest [expr {max($densest, $covering)}]
        }
        lappend found [llength [lsort -unique [lmap span $spans {lindex $span 2}]]] $densest
    }
    concat $found [dict get $plan tracks]
} -result {8 8 6 6 8 6}

# Bad inputs

test leaf-1.1 {a missing segment leaf fails with the leaf named} -setup {
    set saved $giarb::tiles::cells
    set folder [file join $root build tests res_array no_segment]
    file delete -force $folder
    file mkdir $folder
    foreach cell {giarb_res_seg_dummy giarb_ring_ptap_straight giarb_ring_ptap_corner} {
        file copy [file join $cells $cell.mag] $folder
    }
    set giarb::tiles::cells $folder
} -body {
    plan_of $committed
} -cleanup {
    set giarb::tiles::cells $saved
} -returnCodes error -result {leaf cell cells/giarb_res_seg.mag is missing}

test leaf-1.2 {a missing ring corner fails with the leaf named} -setup {
    set saved $giarb::tiles::cells
    set folder [file join $root build tests res_array no_corner]
    file delete -force $folder
    file mkdir $folder
    foreach cell {giarb_res_seg giarb_res_seg_dummy giarb_ring_ptap_straight} {
        file copy [file join $cells $cell.mag] $folder
    }
    set giarb::tiles::cells $folder
} -body {
    plan_of $committed
} -cleanup {
    set giarb::tiles::cells $saved
} -returnCodes error -result {leaf cell cells/giarb_ring_ptap_corner.mag is missing}

test garbled-1.1 {text that holds no subcircuit fails} -body {
    puts "res_array: planning from garbled text"
    giarb::resarray::plan "resistors: r1 4, r2at 13\n" garbled.txt
} -returnCodes error -result {garbled.txt holds no .subckt}

test garbled-1.2 {a segment line that lost a node fails with the instance named} -body {
    plan_of [file join $cases res_garbled.spice]
} -returnCodes error -match glob -result {*res_garbled.spice: xr2at_2 has 2 nodes, and a resistor segment has three (two ends and the body)}

test garbled-1.3 {a group with a third end is no chain} -body {
    plan_of [file join $cases res_branch.spice]
} -returnCodes error -match glob -result {*res_branch.spice: group r1 is no series chain, because it has 3 ends (vb, vb1, spur)}

test garbled-1.4 {an inner node that reaches another device fails} -body {
    plan_of [file join $cases res_leak.spice]
} -returnCodes error -match glob -result {*res_leak.spice: net r1_1 of the resistor array also reaches xm1_1, and it is no port of the tile}

test garbled-1.5 {a net that both sides of the row would need fails with the groups named} -body {
    plan_of [file join $cases res_sides.spice]
} -returnCodes error -result {net va falls below the row for group r2at and above it for group r3, and the tile routes each net on one side}

test garbled-1.6 {a missing group fails with the group named} -body {
    puts "res_array: planning without r3"
    set text [join [lsearch -all -inline -not -glob [split [slurp [file join $cases res_even.spice]] \n] xr3_*] \n]
    giarb::resarray::plan $text no_r3.spice
} -returnCodes error -result {no_r3.spice has no instance of group r3 (xr3_1 and on)}

cleanupTests
