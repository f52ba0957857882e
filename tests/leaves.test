# Leaf cell tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::leaves

set cells [file join $root cells]
set cases [file join $root tests cases leaves]
set finger 4

# Read the committed netlist of the block
set channel [open [file join $root netlist bgr_0v6.spice] r]
set netlist [read $channel]
close $channel
set needs [giarb::leaves::needs $netlist $finger]

# Extract one leaf in a run folder of its own
proc extract {folder leaf} {
    global root
    puts "leaves: extracting $leaf with Magic"
    giarb::leaves::extract $folder $leaf [file join $root build tests leaves $leaf]
}

# Reading a leaf

test read-1.1 {every committed leaf reads, with its abutment box} -body {
    lmap path [lsort [glob -directory $cells *.mag]] {
        llength [dict get [giarb::leaves::read $path] bbox]
    }
} -result {4 4 4 4 4 4 4 4 4 4 4 4 4 4}

test read-1.2 {a garbled rectangle fails with its line} -body {
    giarb::leaves::read [file join $cases garbled.mag]
} -returnCodes error -match glob -result {*garbled.mag line 8: cannot read 'rect 0 58 82 eighty-two'}

test read-1.3 {a file cut short fails} -body {
    giarb::leaves::read [file join $cases no_end.mag]
} -returnCodes error -match glob -result {*no_end.mag ends without '<< end >>'}

test read-1.4 {a leaf with a subcell fails} -body {
    giarb::leaves::read [file join $cases with_use.mag]
} -returnCodes error -match glob -result {*with_use.mag line 7: a leaf holds no subcell}

test read-1.5 {a missing leaf fails} -body {
    giarb::leaves::read [file join $cases giarb_nokit_unit.mag]
} -returnCodes error -match glob -result {leaf cell *giarb_nokit_unit.mag is missing}

# Measuring a leaf from its paint

test measure-1.1 {the resistor segment draws 0.69 x 11.14 um with the contact extension} -body {
    dict filter [giarb::leaves::measure [file join $cells giarb_res_seg.mag]] key device w l count
} -result {device sky130_fd_pr__res_xhigh_po_0p69 w 0.69 l 11.14 count 1}

test measure-1.2 {the pairs draw two fingers of W 4 um at their lengths, the singles one} -body {
    lmap leaf {giarb_nfet_pair_L1 giarb_nfet_pair_L4 giarb_pfet_pair_L8 giarb_pfet_pair_L0p5 giarb_nfet_finger_L4 giarb_pfet_finger_L8} {
        set drawn [giarb::leaves::measure [file join $cells $leaf.mag]]
        list [dict get $drawn w] [dict get $drawn l] [dict get $drawn count] [dict get $drawn width]
    }
} -result {{4.0 1.0 2 5.6} {4.0 4.0 2 17.6} {4.0 8.0 2 33.6} {4.0 0.5 2 3.6} {4.0 4.0 1 13.14} {4.0 8.0 1 25.14}}

test measure-1.3 {the MIM unit draws 10 x 10 um, and the rings draw no device} -body {
    list [dict filter [giarb::leaves::measure [file join $cells giarb_mim_unit.mag]] key device w l] \
        [dict get [giarb::leaves::measure [file join $cells giarb_ring_ntap_straight.mag]] count]
} -result {{device sky130_fd_pr__cap_mim_m3_1 w 10.0 l 10.0} 0}

test measure-1.4 {the ring segments abut on a pitch of 3.4 um and 0.41 um} -body {
    lmap leaf {giarb_ring_ntap_straight giarb_ring_ntap_corner} {
        set drawn [giarb::leaves::measure [file join $cells $leaf.mag]]
        list [dict get $drawn width] [dict get $drawn height]
    }
} -result {{3.4 0.41} {0.41 0.41}}

test measure-1.5 {the MIM unit's side is read from its leaf} -body {
    giarb::leaves::mim_side [file join $cells giarb_mim_unit.mag]
} -result 10

test measure-1.6 {an oblong MIM unit fails} -body {
    giarb::leaves::mim_side [file join $cases mim_oblong.mag]
} -returnCodes error -match glob -result {*mim_oblong.mag draws a MIM unit of 10.0 x 12.0 um, and Giarb draws square units}

test measure-1.7 {a leaf that draws no MIM unit fails as one} -body {
    giarb::leaves::mim_side [file join $cells giarb_res_seg.mag]
} -returnCodes error -match glob -result {*giarb_res_seg.mag draws 1 of 'sky130_fd_pr__res_xhigh_po_0p69', and a MIM unit leaf holds one sky130_fd_pr__cap_mim_m3_1}

test measure-1.8 {a gate with its diffusion above and below it fails} -body {
    giarb::leaves::measure [file join $cases gate_along_x.mag]
} -returnCodes error -match glob -result {*gate_along_x.mag draws a gate at (0.0, 1.0) without diffusion on its left and right*}

test measure-1.9 {a pair's width is 1.6 um plus four gate lengths, a single's 1.14 um plus three} -body {
    lmap {leaf length fingers} {giarb_nfet_pair_L1 1 2 giarb_pfet_pair_L8 8 2 giarb_nfet_finger_L4 4 1 giarb_pfet_finger_L8 8 1} {
        set hand [expr {$fingers == 2 ? 1.6 + 4 * $length : 1.14 + 3 * $length}]
        expr {abs([dict get [giarb::leaves::measure [file join $cells $leaf.mag]] width] - $hand) < 1e-9}
    }
} -result {1 1 1 1}

# What the netlist needs

test needs-1.1 {the block needs the segment, its dummy, the MIM unit, four pairs and two single fingers} -body {
    lsort [dict keys $needs]
} -result {giarb_mim_unit giarb_nfet_finger_L4 giarb_nfet_pair_L1 giarb_nfet_pair_L4 giarb_pfet_finger_L8 giarb_pfet_pair_L0p5 giarb_pfet_pair_L8 giarb_res_seg giarb_res_seg_dummy}

test needs-1.2 {every needed leaf matches what it draws} -body {
    lsort [dict keys [giarb::leaves::check $cells $needs]]
} -result {giarb_mim_unit giarb_nfet_finger_L4 giarb_nfet_pair_L1 giarb_nfet_pair_L4 giarb_pfet_finger_L8 giarb_pfet_pair_L0p5 giarb_pfet_pair_L8 giarb_res_seg giarb_res_seg_dummy}

test needs-1.3 {a length that has no pair leaf stops with the leaf named} -body {
    set text "xmp_1 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35\nxmp_2 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35\n"
    giarb::leaves::check $cells [giarb::leaves::needs $text $finger]
} -returnCodes error -match glob -result {the sizing needs leaf *cells/giarb_nfet_pair_L0p35.mag (sky130_fd_pr__nfet_01v8_lvt of W 4 um and L 0.35 um), which is not drawn*}

test needs-1.4 {a segment length that no leaf draws stops with both lengths} -body {
    set text "xr1_1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=11.2\n"
    giarb::leaves::check $cells [giarb::leaves::needs $text $finger]
} -returnCodes error -match glob -result {*giarb_res_seg.mag draws l = 11.14 um, and the sizing needs sky130_fd_pr__res_xhigh_po_0p69 of W 0.69 um and L 11.2 um}

test needs-1.5 {a segment one grid step longer than the netlist's fails} -body {
    giarb::leaves::check [file join $cases long] [dict filter $needs key giarb_res_seg]
} -returnCodes error -match glob -result {*giarb_res_seg.mag draws l = 11.145 um, and the sizing needs * L 11.14 um}

test needs-1.6 {an odd count of fingers needs a pair leaf and a one-finger leaf} -body {
    set text "xmt_1 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=4\nxmt_2 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=4\nxmt_3 a b c d sky130_fd_pr__nfet_01v8_lvt w=4 l=4\nxmb_1 a a c d sky130_fd_pr__pfet_01v8_lvt w=4 l=8\n"
    set found [giarb::leaves::needs $text $finger]
    lmap leaf [lsort [dict keys $found]] {list $leaf [dict get $found $leaf count]}
} -result {{giarb_nfet_finger_L4 1} {giarb_nfet_pair_L4 2} {giarb_pfet_finger_L8 1}}

test needs-1.7 {devices of other widths need no leaf} -body {
    set text "xs1 su vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20\n"
    dict size [giarb::leaves::needs $text $finger]
} -result 0

test needs-1.8 {a garbled transistor line fails} -body {
    giarb::leaves::needs "xm1_1 va vg vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8\n" $finger
} -returnCodes error -result {transistor xm1_1 has no w or l}

# Magic's extraction against the netlist

test extract-1.1 {each needed leaf extracts to the netlist's device and size} -body {
    set agreed {}
    foreach leaf [lsort [dict keys $needs]] {
        set devices [extract $cells $leaf]
        giarb::leaves::agree $leaf $devices [dict get $needs $leaf]
        lappend agreed $leaf [lindex $devices 0]
    }
    set agreed
} -result {giarb_mim_unit {sky130_fd_pr__cap_mim_m3_1 10 10} giarb_nfet_finger_L4 {sky130_fd_pr__nfet_01v8_lvt 4 4} giarb_nfet_pair_L1 {sky130_fd_pr__nfet_01v8_lvt 4 1} giarb_nfet_pair_L4 {sky130_fd_pr__nfet_01v8_lvt 4 4} giarb_pfet_finger_L8 {sky130_fd_pr__pfet_01v8_lvt 4 8} giarb_pfet_pair_L0p5 {sky130_fd_pr__pfet_01v8_lvt 4 0.5} giarb_pfet_pair_L8 {sky130_fd_pr__pfet_01v8_lvt 4 8} giarb_res_seg {sky130_fd_pr__res_xhigh_po_0p69 0.69 11.14} giarb_res_seg_dummy {sky130_fd_pr__res_xhigh_po_0p69 0.69 11.14}}

test extract-1.2 {the segment one grid step long extracts past the netlist's length and fails} -body {
    giarb::leaves::agree giarb_res_seg [extract [file join $cases long] giarb_res_seg] [dict get $needs giarb_res_seg]
} -returnCodes error -result {giarb_res_seg extracts to w = 0.69 um and l = 11.145 um, and the sizing needs w = 0.69 um and l = 11.14 um}

test extract-1.3 {the ring segments extract to no device} -body {
    list [extract $cells giarb_ring_ntap_straight] [extract $cells giarb_ring_ntap_corner]
} -result {{} {}}

test extract-1.4 {a wrong count or model fails} -body {
    set need [dict get $needs giarb_nfet_pair_L1]
    list [catch {giarb::leaves::agree pair {{sky130_fd_pr__nfet_01v8_lvt 4 1}} $need} one] $one \
        [catch {giarb::leaves::agree pair {{sky130_fd_pr__pfet_01v8_lvt 4 1} {sky130_fd_pr__pfet_01v8_lvt 4 1}} $need} two] $two
} -result {1 {pair extracts to 1 devices, and the sizing needs 2} 1 {pair extracts to sky130_fd_pr__pfet_01v8_lvt, and the sizing needs sky130_fd_pr__nfet_01v8_lvt}}

test extract-1.5 {a missing leaf fails before Magic runs} -body {
    extract $cases giarb_nokit_unit
} -returnCodes error -match glob -result {leaf cell *giarb_nokit_unit.mag is missing}

# Ring segments that abut

test ring-1.1 {two straight segments abut into one run} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_straight 0 0 0} {giarb_ring_ntap_straight 3.4 0 0}} \
        {nsubdiff nsubdiffcont}
} -result {0.0 0.0 6.8 0.41}

test ring-1.2 {a gap of one grid step is found} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_straight 0 0 0} {giarb_ring_ntap_straight 3.405 0 0}} \
        {nsubdiff nsubdiffcont}
} -returnCodes error -result {the tap is 2 pieces, and the first break lies between x = 3.400 and 3.405 um}

test ring-1.3 {the gap is found with the segments in the other order} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_straight 3.405 0 0} {giarb_ring_ntap_straight 0 0 0}} \
        {nsubdiff nsubdiffcont}
} -returnCodes error -result {the tap is 2 pieces, and the first break lies between x = 3.400 and 3.405 um}

test ring-1.4 {a corner joins a straight turned upright} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_corner 0 0 0} {giarb_ring_ntap_straight 0 0.41 90}} \
        {nsubdiff nsubdiffcont}
} -result {0.0 0.0 0.41 3.81}

test ring-1.5 {a straight turned upright with a gap of one grid step is found} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_corner 0 0 0} {giarb_ring_ntap_straight 0 0.415 90}} \
        {nsubdiff nsubdiffcont}
} -returnCodes error -match glob -result {the tap is 2 pieces*}

test ring-1.6 {corners that touch only at a point are two pieces} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_corner 0 0 0} {giarb_ring_ntap_corner 0.41 0.41 0}} \
        {nsubdiff nsubdiffcont}
} -returnCodes error -match glob -result {the tap is 2 pieces*}

test ring-1.7 {a layer that the leaves do not draw fails} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_corner 0 0 0}} {psubdiff}
} -returnCodes error -result {the placed leaves draw none of psubdiff}

test ring-1.8 {a rotation other than 0 or 90 degrees fails} -body {
    giarb::leaves::joined $cells {{giarb_ring_ntap_corner 0 0 180}} {nsubdiff}
} -returnCodes error -result {rotation 180 is neither 0 nor 90 degrees}

cleanupTests
