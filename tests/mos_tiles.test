# MOS tile tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::tiles
package require giarb::leaves
package require giarb::mostiles

set cases [file join $root tests cases tiles]
set cells $giarb::tiles::cells
set grid $giarb::tiles::grid_um

# Read a netlist's text
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Plan a tile from a netlist file
proc plan {tile path} {
    puts "mos tiles: planning $tile from [file tail $path]"
    giarb::tiles::plan $tile [slurp $path] [file tail $path]
}

set sized [file join $root netlist bgr_0v6.spice]
set pair [plan pair_abba $sized]
set mirror [plan mirror_cc $sized]

# Return the group of a placed leaf, or "" for a ring segment
proc group {name} {
    if {[regexp {^(.+)_\d+$} $name -> group] && ![string match ring_* $name]} {
        return $group
    }
    return ""
}

# Print each row of a plan's leaves of one cell as letters, the lowest row
# first, naming each leaf by its group's letter in a map
proc pattern {plan cell letters} {
    set rows [dict create]
    foreach entry [lsort -real -index 2 [dict get $plan cells]] {
        lassign $entry name - x y
        if {[lindex $entry 0] eq $cell} {
            dict append rows $y [dict get $letters [group [lindex $entry 1]]]
        }
    }
    return [lmap y [lsort -real [dict keys $rows]] {dict get $rows $y}]
}

# Return the worst offset in um of any named device's centroid from the
# centroid of all their leaves together
proc worst {plan names} {
    set sums [dict create]
    set all {0 0.0 0.0}
    foreach entry [dict get $plan cells] {
        lassign $entry cell name x y
        set group [group $name]
        if {$group ni $names} {
            continue
        }
        if {![dict exists $sums $group]} {
            dict set sums $group {0 0.0 0.0}
        }
        lassign [dict get $sums $group] count sum_x sum_y
        dict set sums $group [list [incr count] [expr {$sum_x + $x}] [expr {$sum_y + $y}]]
        lassign $all count sum_x sum_y
        set all [list [incr count] [expr {$sum_x + $x}] [expr {$sum_y + $y}]]
    }
    lassign $all count sum_x sum_y
    set centre_x [expr {$sum_x / $count}]
    set centre_y [expr {$sum_y / $count}]
    set worst 0.0
    foreach name $names {
        lassign [dict get $sums $name] count sum_x sum_y
        set worst [expr {max($worst, hypot($sum_x / $count - $centre_x, $sum_y / $count - $centre_y))}]
    }
    return $worst
}

source [file join $root tests tile_nets.tcl]

# Check a plan's nets, each leaf's pins on the nodes of its group
proc reach {plan netlist} {
    set groups [giarb::tiles::groups [slurp $netlist] [file tail $netlist]]
    set pins [dict create]
    foreach entry [dict get $plan cells] {
        set name [lindex $entry 1]
        set group [group $name]
        if {$group ne ""} {
            set nodes [dict get [lindex [dict get $groups $group] 0] nodes]
            dict set pins $name [concat {*}[lmap pin {d g s b} net $nodes {list $pin $net}]]
        }
    }
    return [tile_problems [tile_shapes $plan $pins]]
}

# Input pair

test pair-1.1 {the committed sizing gives ABBA in every row, between dummies} -body {
    puts "mos tiles: pair pattern"
    pattern $pair giarb_nfet_pair_L1 {mpa A mpb B mnd D}
} -result {DABBAABBAABBAABBAD DABBAABBAABBAABBAD DABBAABBAABBAABBAD DABBAABBAABBAABBAD}

test pair-1.2 {both sides of the committed sizing sit at the centre within a grid step} -body {
    puts "mos tiles: pair centroids"
    expr {[worst $pair {mpa mpb}] <= $grid}
} -result 1

test pair-1.3 {the plan lists every finger as drawn, with the netlist's names} -body {
    set devices [dict get $pair devices]
    list [llength $devices] [lindex $devices 0] [lindex $devices end] \
        [llength [lsearch -all [dict get $pair cells] giarb_nfet_pair_L1*]]
} -result {144 {xmpa_1 mir tb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1} {xmnd_16 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1} 72}

test pair-1.4 {the ports are labelled in order on metal2} -body {
    lmap label [dict get $pair labels] {lrange $label 0 1}
} -result {{mir metal2} {vg metal2} {ta metal2} {tb metal2} {tail metal2} {vss metal2}}

test pair-1.5 {each net of the committed pair reaches every pin and its label, and no two nets touch} -body {
    puts "mos tiles: joining the pair's wiring"
    reach $pair $sized
} -result {}

test pair-1.6 {a made-up pair of four rows of four gives ABBA and sits at the centre} -body {
    set plan [plan pair_abba [file join $cases mos_pair_even.spice]]
    list [pattern $plan giarb_nfet_pair_L1 {mpa A mpb B mnd D}] [expr {[worst $plan {mpa mpb}] <= $grid}] \
        [reach $plan [file join $cases mos_pair_even.spice]]
} -result {{DABBAD DABBAD DABBAD DABBAD} 1 {}}

test pair-1.7 {odd leaf counts in one row of seven sit at the centre, in both orders} -setup {
    set giarb::mostiles::rows 1
} -body {
    set result {}
    foreach name {mos_pair_odd_ab mos_pair_odd_ba} {
        set path [file join $cases $name.spice]
        set plan [plan pair_abba $path]
        lappend result [pattern $plan giarb_nfet_pair_L1 {mpa A mpb B mnd D}] \
            [expr {[worst $plan {mpa mpb}] <= $grid}] [reach $plan $path]
    }
    set result
} -cleanup {
    set giarb::mostiles::rows 4
} -result {DBABABABD 1 {} DABABABAD 1 {}}

test pair-2.1 {sides of 30 and 34 fingers cannot share a centroid} -body {
    plan pair_abba [file join $cases mos_pair_uneven.spice]
} -returnCodes error -match glob -result {giarb_pair_abba: the centroid of mpa lies * um from the centre *, so the counts cannot make a common centroid}

test pair-2.2 {a dummy count that does not match fails with both numbers} -body {
    plan pair_abba [file join $cases mos_pair_dummies.spice]
} -returnCodes error -result {giarb_pair_abba: the netlist holds 12 dummy fingers (mnd) and the tile draws 16, so the target's pair dummies must match}

test pair-2.3 {an odd finger count fails with the device named} -body {
    plan pair_abba [file join $cases mos_pair_odd_fingers.spice]
} -returnCodes error -result {mos_pair_odd_fingers.spice: device mpa has 63 fingers, an odd count, and its leaves hold two each}

test pair-2.4 {a garbled netlist fails with the line} -body {
    plan pair_abba [file join $cases mos_garbled.spice]
} -returnCodes error -result {mos_garbled.spice: cannot read instance 'xmpa_2 mir tb'}

test pair-2.5 {a missing leaf fails with its name} -setup {
    set giarb::tiles::cells $cases
} -body {
    plan pair_abba $sized
} -cleanup {
    set giarb::tiles::cells $cells
} -returnCodes error -result {leaf cell cells/giarb_nfet_pair_L1.mag is missing}

test pair-2.6 {leaves that do not fill the rows fail} -setup {
    set giarb::mostiles::rows 3
} -body {
    plan pair_abba $sized
} -cleanup {
    set giarb::mostiles::rows 4
} -returnCodes error -result {giarb_pair_abba: the pair's 64 leaves (mpa and mpb) do not fill 3 rows}

# Mirrors

test mirror-1.1 {the committed sizing snakes the six devices over three columns between dummy rows} -body {
    puts "mos tiles: mirror pattern"
    pattern $mirror giarb_pfet_pair_L8 {m1 1 m2 2 m3 3 m4 4 mla a mlb b mdp D mld d}
} -result {DDD 123 4ab ba4 321 123 4ab ba4 321 123 4ab ba4 321 123 4ab ba4 321 Ddd}

test mirror-1.2 {every mirror device of the committed sizing sits at the centre within a grid step} -body {
    puts "mos tiles: mirror centroids"
    list [expr {[worst $mirror {m1 m2 m3}] <= $grid}] [expr {[worst $mirror {mla mlb}] <= $grid}] \
        [expr {[worst $mirror {m1 m2 m3 m4 mla mlb}] <= $grid}]
} -result {1 1 1}

test mirror-1.3 {the series device is drawn in a row of its own leaves} -body {
    list [pattern $mirror giarb_pfet_pair_L0p5 {ms s}] [lrange [dict get $mirror devices] end-7 end-7]
} -result {ssss {{xms_1 vref sg d3 d3 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5}}}

test mirror-1.4 {the ports are labelled in order on metal2} -body {
    lmap label [dict get $mirror labels] {lindex $label 0}
} -result {vdd vg mir va vb d3 nb vref sg}

test mirror-1.5 {each net of the committed mirror reaches every pin and its label, and no two nets touch} -body {
    puts "mos tiles: joining the mirror's wiring"
    reach $mirror $sized
} -result {}

test mirror-1.6 {a made-up mirror of four rows of three sits at the centre and is joined} -body {
    set path [file join $cases mos_mirror_even.spice]
    set plan [plan mirror_cc $path]
    list [pattern $plan giarb_pfet_pair_L8 {m1 1 m2 2 m3 3 m4 4 mla a mlb b mdp D mld d}] \
        [expr {[worst $plan {m1 m2 m3 m4 mla mlb}] <= $grid}] [reach $plan $path]
} -result {{DDD 123 4ab ba4 321 Ddd} 1 {}}

test mirror-1.7 {an odd leaf count takes the centre of a grid of five columns} -setup {
    set giarb::mostiles::columns 5
} -body {
    set path [file join $cases mos_mirror_odd.spice]
    set plan [plan mirror_cc $path]
    list [pattern $plan giarb_pfet_pair_L8 {m1 1 m2 2 m3 3 m4 4 mla a mlb b mdp D mld d}] \
        [expr {[worst $plan {m1 m2 m3 m4 mla mlb}] <= $grid}] [reach $plan $path]
} -cleanup {
    set giarb::mostiles::columns 3
} -result {{DDDDD b1234 ab1ba 4321b Ddddd} 1 {}}

test mirror-2.1 {odd leaf counts in a grid without a centre fail} -body {
    plan mirror_cc [file join $cases mos_mirror_no_centre.spice]
} -returnCodes error -match glob -result {giarb_mirror_cc: the centroid of m1 lies * um from the centre *, so the counts cannot make a common centroid}

test mirror-2.2 {a dummy count that does not match fails with both numbers} -body {
    plan mirror_cc [file join $cases mos_mirror_dummies.spice]
} -returnCodes error -result {giarb_mirror_cc: the netlist holds 14 dummy fingers (mdp, mld) and the tile draws 12, so the target's mirror dummies must match}

test mirror-2.3 {a missing leaf fails with its name} -setup {
    set giarb::tiles::cells $cases
} -body {
    plan mirror_cc $sized
} -cleanup {
    set giarb::tiles::cells $cells
} -returnCodes error -result {leaf cell cells/giarb_pfet_pair_L8.mag is missing}

test mirror-2.4 {a garbled netlist fails with the line} -body {
    plan mirror_cc [file join $cases mos_garbled.spice]
} -returnCodes error -result {mos_garbled.spice: cannot read instance 'xmpa_2 mir tb'}

cleanupTests
