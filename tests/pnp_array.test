# pnp array unit tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::pnparray
source [file join $root tests tile_nets.tcl]

set cases [file join $root tests cases pnp_array]
set fixture [file join $root tests fixtures giarb_pnp_array_extracted.spice]
set run_folder [file join $root build tests pnp_array]

# Read a file's text
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Solve the access resistance of a case file
proc access_of {path} {
    puts "pnp_array: solving [file tail $path]"
    return [giarb::pnparray::access [slurp $path] [file tail $path]]
}

# Say whether two values agree within a relative tolerance
proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Gather the tile's conductors for the wiring check: the plan's own paint,
# the leaves' metal1, each unit's via1 and metal2, a mark of each emitter's
# net on its pad, and the port labels
proc array_shapes {rects} {
    set shapes {}
    foreach rect $rects {
        lappend shapes [list {*}$rect ""]
    }
    set ports [dict create]
    foreach entry [giarb::pnparray::devices] {
        dict set ports [lindex $entry 0] [lindex $entry 3]
    }
    foreach entry [giarb::pnparray::cells] {
        lassign $entry cell name x y turn
        set placed [giarb::leaves::place [tile_leaf $cell] $x $y $turn]
        foreach layer {metal1 viali via1 metal2} {
            if {![dict exists $placed $layer]} {
                continue
            }
            set drawn [expr {$layer eq "viali" ? "metal1" : $layer}]
            foreach rect [dict get $placed $layer] {
                lappend shapes [list $drawn {*}$rect ""]
            }
        }
        if {[dict exists $ports $name]} {
            set cx [expr {$x + $giarb::pnparray::unit_um / 2.0}]
            set cy [expr {$y + $giarb::pnparray::unit_um / 2.0}]
            lappend shapes [list metal1 [expr {$cx - 0.05}] [expr {$cy - 0.05}] \
                [expr {$cx + 0.05}] [expr {$cy + 0.05}] [dict get $ports $name]]
        }
    }
    foreach label [giarb::pnparray::labels] {
        lappend shapes [list {*}[lrange $label 1 end] [lindex $label 0]]
    }
    return $shapes
}

# Run an ngspice deck in the run folder and return its log
proc run_ngspice {name text} {
    global run_folder
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH, so $name.sp cannot be run"
    }
    file mkdir $run_folder
    set channel [open [file join $run_folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set channel [open [file join $run_folder $name.sp] w]
    puts -nonewline $channel $text
    close $channel
    puts "pnp_array: running $name.sp in build/tests/pnp_array"
    set previous [pwd]
    cd $run_folder
    try {
        set status [catch {exec ngspice -b $name.sp >& $name.log} message]
    } finally {
        cd $previous
    }
    set log [slurp [file join $run_folder $name.log]]
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {\m(error|aborted|singular)\M} $line]} {
            error "ngspice reported a failure on $name.sp: [string trim $line]"
        }
    }
    return $log
}

# Tiling

test devices-1.1 {nine units, Q1 first and at the centre} -body {
    set devices [giarb::pnparray::devices]
    list [llength $devices] [lindex $devices 0]
} -result {9 {q1 1 1 e1}}

test devices-1.2 {every grid place is used once} -body {
    set places {}
    foreach entry [giarb::pnparray::devices] {
        lappend places [lrange $entry 1 2]
    }
    list [llength [lsort -unique $places]] [lsort -unique [concat {*}$places]]
} -result {9 {0 1 2}}

test devices-1.3 {eight units on e8, none of them at the centre} -body {
    set count 0
    foreach entry [lrange [giarb::pnparray::devices] 1 end] {
        lassign $entry name column row port
        if {$port eq "e8" && !($column == 1 && $row == 1)} {
            incr count
        }
    }
    set count
} -result 8

test geometry-1.1 {pitch and outline in microns} -body {
    list [giarb::pnparray::pitch] [giarb::pnparray::outline]
} -result {3.81 11.84}

test geometry-1.2 {Q1 sits at the middle of the outline} -body {
    lassign [giarb::pnparray::unit_center 1 1] x y
    expr {abs($x - [giarb::pnparray::outline] / 2.0) < 1e-9 && $x == $y}
} -result 1

# Schematic

test netlist-1.1 {nine separate instances of the kit pnp, none with m=} -body {
    set text [giarb::pnparray::netlist test]
    list [regexp -all -line {^x\S+ vss vss e[18] sky130_fd_pr__pnp_05v5_W0p68L0p68$} $text] \
        [regexp -nocase {\sm\s*=} $text]
} -result {9 0}

test netlist-1.2 {one emitter on e1, eight on e8} -body {
    set text [giarb::pnparray::netlist test]
    list [regexp -all -line { e1 sky130} $text] [regexp -all -line { e8 sky130} $text]
} -result {1 8}

test netlist-1.3 {first lines name the generator} -body {
    lindex [split [giarb::pnparray::netlist "tclsh giarb/giarb.tcl emit pnp_array"] \n] 1
} -match glob -result {* Generated by tclsh giarb/giarb.tcl emit pnp_array *}

# Route

test route-1.1 {the tile paints nothing above metal2, so no via2 and no metal3} -body {
    set layers {}
    foreach rect [giarb::pnparray::rects] {
        lappend layers [lindex $rect 0]
    }
    foreach label [giarb::pnparray::labels] {
        lappend layers [lindex $label 1]
    }
    lsort -unique $layers
} -result {metal1 metal2 via1}

test route-1.2 {e1 leaves on metal2 at the top edge, over the e1 column} -body {
    lassign [lindex [giarb::pnparray::labels] 0] name layer x1 y1 x2 y2
    list $name $layer [expr {$y2 == [giarb::pnparray::outline]}]
} -result {e1 metal2 1}

test route-1.3 {every net is one piece, and e1 touches neither vss nor e8} -body {
    set shapes [array_shapes [giarb::pnparray::rects]]
    tile_problems $shapes
} -result {}

test route-1.4 {e1 drawn on metal1 across the ring above Q1 is found joined to vss} -body {
    lassign [giarb::pnparray::unit_center 1 1] x y
    set ring [expr {2 * [giarb::pnparray::pitch]}]
    set rects {}
    foreach rect [giarb::pnparray::rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "metal2" && $x2 < $x && $x1 > $x - 1.7 && $y1 < $ring && $y2 > $ring} {
            set layer metal1
        }
        lappend rects [list $layer $x1 $y1 $x2 $y2]
    }
    tile_problems [array_shapes $rects]
} -result {{e1 and vss joined}}

test route-1.5 {e1 taken straight up through the e8 strap on metal2 is found joined to e8} -body {
    lassign [giarb::pnparray::unit_center 1 1] x y
    set rects [giarb::pnparray::rects]
    lappend rects [list metal2 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [giarb::pnparray::outline]]
    tile_problems [array_shapes $rects]
} -result {{e1 and e8 joined}}

test route-1.6 {the e1 metal1 keeps 0.14 um from the ring's metal1 and the Q2 pad above Q1} -body {
    set pitch [giarb::pnparray::pitch]
    set ring $giarb::pnparray::ring_um
    set space 0.14
    lassign [giarb::pnparray::unit_center 1 2] px py
    set half_pad 0.335
    set close {}
    foreach rect [giarb::pnparray::rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer ne "metal1"} {
            continue
        }
        foreach line {1 2 3} {
            set low [expr {$line * $pitch - $space + 1e-6}]
            set high [expr {$line * $pitch + $ring + $space - 1e-6}]
            if {$y2 > $low && $y1 < $high} {
                lappend close "$rect near ring row $line"
            }
            if {$x2 > $low && $x1 < $high} {
                lappend close "$rect near ring column $line"
            }
        }
        set reach [expr {$half_pad + $space - 1e-6}]
        if {$x2 > $px - $reach && $y2 > $py - $reach} {
            lappend close "$rect near the pad of q2_7"
        }
    }
    set close
} -result {}

# Access resistance

test access-1.1 {series, parallel and a bridge against a hand calculation} -body {
    # e1: 10 || 40 = 8, then 6, then the bridge b-c 20, b-d 30, c-d 60 to
    # c-q1 40 and d-q1 50. Its delta b, c, d is the star 600/110, 1200/110
    # and 1800/110, so the bridge is 600/110 + (5600/110 || 7300/110).
    set bridge [expr {600.0 / 110 + 1.0 / (110.0 / 5600 + 110.0 / 7300)}]
    set re1 [expr {8.0 + 6.0 + $bridge}]
    # e8: 2 to the hub, then 100 to 170 in steps of 10 in parallel
    set sum 0.0
    for {set ohms 100} {$ohms <= 170} {incr ohms 10} {
        set sum [expr {$sum + 1.0 / $ohms}]
    }
    set re8 [expr {2.0 + 1.0 / $sum}]
    set figures [access_of [file join $cases network.spice]]
    puts [format "pnp_array: re1 %.4f against %.4f, re8 %.4f against %.4f" \
        [dict get $figures re1] $re1 [dict get $figures re8] $re8]
    list [within [dict get $figures re1] $re1 0.001] [within [dict get $figures re8] $re8 0.001] \
        [within [dict get $figures re2] [expr {8 * $re8}] 0.001] [format %.2f $re1]
} -result {1 1 1 48.26}

test access-1.2 {the extracted tile's re1 against an ngspice .op of the same network} -body {
    set text [slurp $fixture]
    set emitter ""
    set deck [list "* e1 of the extracted pnp array, 1 uA into e1 and Q1's emitter held at 0 V" \
        ".options rshunt=1e12"]
    foreach line [split $text \n] {
        if {[string match R* $line]} {
            lappend deck $line
        } elseif {[regexp {^X\S+ \S+ \S+ (e1\S*) sky130_fd_pr__pnp} $line -> node]} {
            set emitter $node
        }
    }
    if {$emitter eq ""} {
        error "[file tail $fixture] holds no emitter on e1"
    }
    lappend deck "vq1 $emitter 0 0" "ie1 0 e1 1u" ".control" "op" \
        "print v(e1) i(vq1)" ".endc" ".end"
    set log [run_ngspice access_e1 "[join $deck \n]\n"]
    if {![regexp -line {^v\(e1\) = (\S+)} $log -> volts] || ![regexp -line {^i\(vq1\) = (\S+)} $log -> amps]} {
        error "access_e1.log holds no v(e1) or i(vq1)"
    }
    set simulated [expr {$volts / 1e-6}]
    set solved [dict get [access_of $fixture] re1]
    puts [format "pnp_array: re1 %.3f Ohm solved, %.3f Ohm from ngspice, %.4g A in Q1's emitter" \
        $solved $simulated $amps]
    list [within $solved $simulated 0.01] [within $amps 1e-6 0.001]
} -result {1 1}

test access-1.3 {the extracted tile has one Q1 and eight Q2 emitters, each behind a resistor} -body {
    set figures [access_of $fixture]
    list [expr {[dict get $figures re1] > 10}] [expr {[dict get $figures re8] > 1}] \
        [within [dict get $figures re2] [expr {8 * [dict get $figures re8]}] 1e-9]
} -result {1 1 1}

test access-2.1 {an emitter straight on its port, with no resistor, is refused} -body {
    access_of [file join $cases no_resistor.spice]
} -returnCodes error -result {no_resistor.spice has no resistor between e1 and the emitter of X0 (e1)}

test access-2.2 {a missing port is refused} -body {
    access_of [file join $cases missing_port.spice]
} -returnCodes error -result {missing_port.spice has no port e8}

test access-2.3 {a missing emitter is refused} -body {
    access_of [file join $cases missing_emitter.spice]
} -returnCodes error -result {missing_emitter.spice holds no emitter on e1}

test access-2.4 {a resistor line without a value is refused with its line} -body {
    access_of [file join $cases garbled_resistor.spice]
} -returnCodes error -result {garbled_resistor.spice line 15: cannot read resistor "R3 e1__a e1__b six"}

test access-2.5 {an emitter that its port does not reach is refused} -body {
    access_of [file join $cases unreached.spice]
} -returnCodes error -result {e8 does not reach the emitter of X8 (e8__q9) through the resistors of unreached.spice}

test access-2.6 {a resistor from e1 into e8's network is refused} -body {
    access_of [file join $cases joined.spice]
} -returnCodes error -result {e1 reaches the emitter of X1 on e8 in joined.spice}

test access-2.7 {an empty netlist is refused} -body {
    giarb::pnparray::access "" empty
} -returnCodes error -result {empty has no port e1}

# Access view

test view-1.1 {the view reads back as written, to 0.1 Ohm} -body {
    set figures [access_of [file join $cases network.spice]]
    set path [file join $run_folder access.txt]
    file mkdir $run_folder
    set channel [open $path w]
    puts -nonewline $channel [giarb::pnparray::access_view $figures network.spice test]
    close $channel
    giarb::pnparray::access_read $path
} -result {re1 48.3 re2 147.0 re8 18.4}

test view-1.2 {the committed case reads, and its second line names the generator} -body {
    list [giarb::pnparray::access_read [file join $cases access.txt]] \
        [lindex [split [slurp [file join $cases access.txt]] \n] 1]
} -result {{re1 48.3 re2 147.0 re8 18.4} {Generated by tclsh giarb/giarb.tcl access from build/extracted/giarb_pnp_array.spice; do not edit by hand}}

test view-1.3 {the committed view of the tile reads} -body {
    dict keys [giarb::pnparray::access_read [file join $root netlist giarb_pnp_array_access.txt]]
} -result {re1 re2 re8}

test view-2.1 {a missing file is refused} -body {
    giarb::pnparray::access_read [file join $cases no_such_access.txt]
} -returnCodes error -match glob -result {access resistance file */no_such_access.txt is missing}

test view-2.2 {a missing line is refused} -body {
    giarb::pnparray::access_read [file join $cases access_missing_line.txt]
} -returnCodes error -match glob -result {*access_missing_line.txt has no re8 line}

test view-2.3 {a garbled line is refused with its line} -body {
    giarb::pnparray::access_read [file join $cases access_garbled.txt]
} -returnCodes error -match glob -result {*access_garbled.txt line 3: cannot read "re1 48.3 Ohm"}

test view-2.4 {a view without its generator line is refused} -body {
    giarb::pnparray::access_read [file join $cases access_no_generator.txt]
} -returnCodes error -match glob -result {*access_no_generator.txt line 2 does not name its generator}

# Command line

test command-1.1 {emit refuses an unknown target} -body {
    exec [info nameofexecutable] [file join $root giarb giarb.tcl] emit unknown_array
} -returnCodes error -match glob -result {*nothing to emit for 'unknown_array'*}

test command-1.2 {a missing subcommand prints the usage} -body {
    exec [info nameofexecutable] [file join $root giarb giarb.tcl]
} -returnCodes error -match glob -result {usage: *}

test command-1.3 {emit writes the schematic where it is told} -body {
    set path [file join $root build tests pnp_array netlist.spice]
    file delete $path
    exec [info nameofexecutable] [file join $root giarb giarb.tcl] emit pnp_array $path
    file size $path
} -match regexp -result {^[1-9][0-9]+$}

test command-1.4 {access stops at a missing layout and names it} -body {
    set folder [file join $run_folder tool]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $root giarb] $folder
    puts "pnp_array: running access in build/tests/pnp_array/tool, which has no layout"
    exec [info nameofexecutable] [file join $folder giarb giarb.tcl] access [file join $folder access.txt]
} -returnCodes error -match glob -result {*access failed: build/mag/giarb_pnp_array.mag is missing*}

cleanupTests
