# Leaf cells

package require Tcl 8.6
package require giarb::netedit

namespace eval giarb::leaves {
    # One lambda of each kit's Magic technology, in um
    variable lambda_um {sky130A 0.01}

    # Length that the kit's Magic extraction adds to a drawn resistor body
    variable extension_um {sky130A 0.16}

    # Device drawn by each kind of paint, and the layers of its body
    variable kinds {
        nmoslvt {layers nmoslvt model sky130_fd_pr__nfet_01v8_lvt diffusion {ndiff ndiffc}}
        pmoslvt {layers pmoslvt model sky130_fd_pr__pfet_01v8_lvt diffusion {pdiff pdiffc}}
        xpolyres {layers xpolyres model sky130_fd_pr__res_xhigh_po}
        mimcap {layers {mimcap mimcapcontact} model sky130_fd_pr__cap_mim_m3_1}
    }

    # Widths of the kit's binned xhigh_po resistors, and their model suffixes
    variable resistor_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # Half of the 0.005 um grid, within which two sizes are the same
    variable tolerance 0.0025
}

# Read a leaf's .mag into layers of rectangles in um, its pins as
# {layer x1 y1 x2 y2} by name, and its abutment box. A leaf holds paint
# only, so a subcell is refused.
proc giarb::leaves::read {path} {
    variable lambda_um
    if {![file isfile $path]} {
        error "leaf cell $path is missing"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # Check the header
    if {[lindex $lines 0] ne "magic"} {
        error "$path line 1: a .mag file begins with 'magic', not '[lindex $lines 0]'"
    }
    set tech ""
    set scale 1.0
    set section ""
    set layers [dict create]
    set pins [dict create]
    set bbox {}
    set ended 0
    set number 1

    # Read each line by its section
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {$ended} {
            error "$path line $number: text after '<< end >>'"
        }
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} {
                set ended 1
            }
            continue
        }
        if {[regexp {^tech (\S+)$} $line -> tech]} {
            if {![dict exists $lambda_um $tech]} {
                error "$path line $number: no lambda is known for technology '$tech'"
            }
            continue
        }
        if {[regexp {^magscale (\d+) (\d+)$} $line -> numerator denominator]} {
            if {$numerator == 0 || $denominator == 0} {
                error "$path line $number: magscale of zero"
            }
            set scale [expr {double($numerator) / $denominator}]
            continue
        }
        if {[regexp {^timestamp \d+$} $line]} {
            continue
        }
        if {$tech eq ""} {
            error "$path line $number: '$line' comes before the technology line"
        }
        set unit [expr {[dict get $lambda_um $tech] * $scale}]
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            if {$section in {"" labels properties end}} {
                error "$path line $number: a rectangle outside a layer"
            }
            if {$x2 <= $x1 || $y2 <= $y1} {
                error "$path line $number: an empty or inverted rectangle"
            }
            dict lappend layers $section [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
            continue
        }
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set pins $name [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]]
            continue
        }
        if {[regexp {^port \d+ \S+$} $line]} {
            continue
        }
        if {[regexp {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set bbox [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
            continue
        }
        if {$section eq "properties" && [regexp {^string \S+ } $line]} {
            continue
        }
        if {[regexp {^use } $line]} {
            error "$path line $number: a leaf holds no subcell"
        }
        error "$path line $number: cannot read '$line'"
    }
    if {!$ended} {
        error "$path ends without '<< end >>'"
    }
    if {$tech eq ""} {
        error "$path names no technology"
    }
    if {[dict size $layers] == 0} {
        error "$path holds no paint"
    }

    # Take the paint's extent where no abutment box is given
    if {$bbox eq ""} {
        set bbox [extent [concat {*}[dict values $layers]]]
    }
    return [dict create path $path tech $tech layers $layers bbox $bbox pins $pins]
}

# Extent of a list of rectangles
proc giarb::leaves::extent {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Round a size in um to the 0.005 um grid for printing and comparing
proc giarb::leaves::grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Say what a leaf draws: its device, the device's W and L in um, how many
# it holds, and the leaf's width and height. Gates are drawn across a
# diffusion that runs along x, so a gate's L is its x extent.
proc giarb::leaves::measure {path} {
    variable kinds
    variable extension_um
    variable resistor_widths
    set leaf [read $path]
    set layers [dict get $leaf layers]
    lassign [dict get $leaf bbox] left bottom right top
    set found [dict create path $path width [grid [expr {$right - $left}]] \
        height [grid [expr {$top - $bottom}]] device "" w 0 l 0 count 0]

    # Find the kinds of device drawn
    set drawn {}
    dict for {kind entry} $kinds {
        if {[dict exists $layers $kind]} {
            lappend drawn $kind
        }
    }
    if {[llength $drawn] == 0} {
        return $found
    }
    if {[llength $drawn] > 1} {
        error "$path draws more than one kind of device ([join $drawn {, }])"
    }
    set kind [lindex $drawn 0]
    set model [dict get $kinds $kind model]
    set rects {}
    foreach layer [dict get $kinds $kind layers] {
        if {[dict exists $layers $layer]} {
            lappend rects {*}[dict get $layers $layer]
        }
    }

    # Take each joined piece of the body as one device, which must be a
    # whole rectangle of the same size as the others
    set sizes {}
    set groups [groups $rects]
    foreach members $groups {
        lassign [extent $members] x1 y1 x2 y2
        set area 0.0
        foreach rect $members {
            lassign $rect a1 b1 a2 b2
            set area [expr {$area + ($a2 - $a1) * ($b2 - $b1)}]
        }
        if {abs($area - ($x2 - $x1) * ($y2 - $y1)) > 1e-6} {
            error "$path draws a $kind body that is not one rectangle at ($x1, $y1)"
        }
        lappend sizes [list [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]]]
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] > 1} {
        error "$path draws $kind of more than one size: [join $sizes {, }]"
    }
    lassign [lindex $sizes 0] across along
    switch -- $kind {
        xpolyres {
            if {[llength $groups] != 1} {
                error "$path draws [llength $groups] resistor bodies, and a segment leaf holds one"
            }
            set width [expr {min($across, $along)}]
            set length [expr {max($across, $along) + [dict get $extension_um [dict get $leaf tech]]}]
            set suffix ""
            foreach {binned name} $resistor_widths {
                if {abs($width - $binned) < 0.001} {
                    set suffix $name
                }
            }
            if {$suffix eq ""} {
                error "$path draws a resistor $width um wide, which is none of the kit's widths"
            }
            dict set found device ${model}_$suffix
            dict set found w $width
            dict set found l [grid $length]
        }
        mimcap {
            dict set found device $model
            dict set found w $across
            dict set found l $along
        }
        default {
            foreach members $groups {
                flanked $path [extent $members] $layers [dict get $kinds $kind diffusion]
            }
            dict set found device $model
            dict set found w $along
            dict set found l $across
        }
    }
    dict set found count [llength $groups]
    return $found
}

# Refuse a gate that has no diffusion on both its left and right edges,
# because Giarb reads L along x
proc giarb::leaves::flanked {path gate layers diffusion} {
    lassign $gate x1 y1 x2 y2
    set left 0
    set right 0
    foreach layer $diffusion {
        if {![dict exists $layers $layer]} {
            continue
        }
        foreach rect [dict get $layers $layer] {
            lassign $rect a1 b1 a2 b2
            if {min($y2, $b2) - max($y1, $b1) < 1e-6} {
                continue
            }
            if {abs($a2 - $x1) < 1e-6} {
                set left 1
            }
            if {abs($a1 - $x2) < 1e-6} {
                set right 1
            }
        }
    }
    if {!($left && $right)} {
        error [format "%s draws a gate at (%s, %s) without diffusion on its left and right, and Giarb reads gates across a diffusion that runs along x" \
            $path [grid $x1] [grid $y1]]
    }
}

# Side of a square MIM unit leaf in um
proc giarb::leaves::mim_side {path} {
    set unit [measure $path]
    if {[dict get $unit device] ne "sky130_fd_pr__cap_mim_m3_1" || [dict get $unit count] != 1} {
        error "$path draws [dict get $unit count] of '[dict get $unit device]', and a MIM unit leaf holds one sky130_fd_pr__cap_mim_m3_1"
    }
    if {[dict get $unit w] != [dict get $unit l]} {
        error "$path draws a MIM unit of [dict get $unit w] x [dict get $unit l] um, and Giarb draws square units"
    }
    return [format %g [dict get $unit w]]
}

# Name the leaf of a device and length that holds the given number of
# fingers (2 for a pair, 1 for a single finger): L 0.5 gives L0p5
proc giarb::leaves::mos_name {model length fingers} {
    if {![regexp {__([np])fet_} $model -> type]} {
        error "$model is no MOS device"
    }
    set text [string map {. p} [format %g $length]]
    return giarb_${type}fet_[expr {$fingers == 2 ? "pair" : "finger"}]_L$text
}

# Read the devices of a netlist: each x instance's name without its x,
# model and parameters
proc giarb::leaves::devices {text source} {
    set devices {}
    foreach record [giarb::netedit::parse $text $source] {
        set line [dict get $record text]
        if {[dict get $record kind] ne "statement" || [string tolower [string index $line 0]] ne "x"} {
            continue
        }
        set item [giarb::netedit::instance $line]
        lappend devices [dict create name [string range [dict get $item name] 1 end] \
            model [dict get $item cell] parameters [dict get $item params]]
    }
    return $devices
}

# List the leaves that an emitted netlist needs: a segment and its dummy
# for the resistors, the MIM unit, and for each MOS device drawn in fingers
# of the leaf width a pair leaf of its length, with a one-finger leaf where
# its count is odd. Devices of other widths (the start-up's) are drawn by
# the block and need no leaf.
proc giarb::leaves::needs {text finger_um} {
    set needs [dict create]
    set groups [dict create]
    foreach device [devices $text "the sized netlist"] {
        set model [dict get $device model]
        set parameters [dict get $device parameters]
        if {[string match *res_xhigh_po* $model]} {
            if {![dict exists $parameters l]} {
                error "resistor x[dict get $device name] has no length"
            }
            if {![regexp {_(\d+)p(\d+)$} $model -> whole part]} {
                error "resistor model $model names no width"
            }
            foreach leaf {giarb_res_seg giarb_res_seg_dummy} {
                dict set needs $leaf [dict create device $model w $whole.$part l [dict get $parameters l] count 1]
            }
        } elseif {[string match *cap_mim_m3_1 $model]} {
            if {![dict exists $parameters w] || ![dict exists $parameters l]} {
                error "capacitor x[dict get $device name] has no w or l"
            }
            dict set needs giarb_mim_unit [dict create device $model \
                w [dict get $parameters w] l [dict get $parameters l] count 1]
        } elseif {[regexp {__[np]fet_} $model]} {
            if {![dict exists $parameters w] || ![dict exists $parameters l]} {
                error "transistor x[dict get $device name] has no w or l"
            }
            if {abs([dict get $parameters w] - $finger_um) > 1e-9} {
                continue
            }

            # Count the fingers of each device, named NAME_INDEX
            set group [regsub {_\d+$} [dict get $device name] ""]
            set key [list $group $model [dict get $parameters l]]
            dict incr groups $key
        }
    }

    # Draw each device from pairs, and its odd finger from a single
    dict for {key count} $groups {
        lassign $key group model length
        foreach fingers {2 1} {
            if {($fingers == 2 && $count >= 2) || ($fingers == 1 && $count % 2)} {
                dict set needs [mos_name $model $length $fingers] \
                    [dict create device $model w $finger_um l $length count $fingers]
            }
        }
    }
    return $needs
}

# Hold each needed leaf against what it draws, and return what was read
proc giarb::leaves::check {folder needs} {
    variable tolerance
    set found [dict create]
    dict for {leaf need} $needs {
        set path [file join $folder $leaf.mag]
        set summary [format "%s of W %s um and L %s um" [dict get $need device] [dict get $need w] [dict get $need l]]
        if {![file isfile $path]} {
            error "the sizing needs leaf $path ($summary), which is not drawn; add it as doc/layout.md says"
        }
        set drawn [measure $path]
        if {[dict get $drawn device] ne [dict get $need device]} {
            error "$path draws '[dict get $drawn device]', and the sizing needs $summary"
        }
        foreach key {w l} {
            if {abs([dict get $drawn $key] - [dict get $need $key]) > $tolerance} {
                error [format "%s draws %s = %s um, and the sizing needs %s" \
                    $path $key [dict get $drawn $key] $summary]
            }
        }
        if {[dict get $drawn count] != [dict get $need count]} {
            error "$path draws [dict get $drawn count] devices, and the leaf for $summary holds [dict get $need count]"
        }
        dict set found $leaf $drawn
    }
    return $found
}

# Print the leaves that a sizing uses as a Markdown table
proc giarb::leaves::report {found} {
    set lines [list "## Leaf cells" "" \
        "Each leaf in cells/ that the sizing draws, read from its .mag file." "" \
        "| leaf | device | W (um) | L (um) | devices | width x height (um) |" \
        "|---|---|---|---|---|---|"]
    foreach leaf [lsort [dict keys $found]] {
        set drawn [dict get $found $leaf]
        lappend lines [format "| %s | %s | %g | %g | %d | %.2f x %.2f |" $leaf [dict get $drawn device] \
            [dict get $drawn w] [dict get $drawn l] [dict get $drawn count] \
            [dict get $drawn width] [dict get $drawn height]]
    }
    return [join $lines \n]\n
}

# Find the kit's Magic rc file
proc giarb::leaves::magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so Magic cannot load the kit"
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rcfile]} {
        error "no Magic rc file at $rcfile"
    }
    return $rcfile
}

# Extract a leaf with Magic in a run folder of its own and return its
# devices, each as model, w and l
proc giarb::leaves::extract {folder leaf run} {
    set rcfile [magicrc]
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    if {![file isfile [file join $folder $leaf.mag]]} {
        error "leaf cell [file join $folder $leaf.mag] is missing"
    }

    # Write the script, which extracts before anything else because a GDS
    # written first in the same session loses the resistor device
    file delete -force $run
    file mkdir $run
    set script [file join $run extract.tcl]
    set channel [open $script w]
    puts $channel [join [list \
        "addpath [list [file normalize $folder]]" \
        "load $leaf" \
        "extract all" \
        "ext2spice lvs" \
        "ext2spice -o $leaf.spice" \
        "quit -noprompt"] \n]
    close $channel

    # Run Magic and read its netlist
    set log [file join $run magic.log]
    if {[catch {exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" extract.tcl} sh \
            [file normalize $run] $rcfile >& $log} message]} {
        error "Magic failed on $leaf: $message (see $log)"
    }
    set netlist [file join $run $leaf.spice]
    if {![file isfile $netlist]} {
        error "Magic wrote no netlist for $leaf (see $log)"
    }
    set channel [open $netlist r]
    set text [::read $channel]
    close $channel
    if {![regexp -line "^\\.subckt ${leaf}( |\$)" $text]} {
        error "the netlist of $leaf holds no subcircuit $leaf"
    }
    # Take a binned resistor's width from its model, as Magic gives only l
    set devices {}
    foreach device [devices $text $netlist] {
        set model [dict get $device model]
        set parameters [dict get $device parameters]
        if {![dict exists $parameters w] && [regexp {res_xhigh_po_(\d+)p(\d+)$} $model -> whole part]} {
            dict set parameters w $whole.$part
        }
        lappend devices [list $model \
            [expr {[dict exists $parameters w] ? [dict get $parameters w] : 0}] \
            [expr {[dict exists $parameters l] ? [dict get $parameters l] : 0}]]
    }
    return $devices
}

# Hold a leaf's extracted devices against what the sizing needs
proc giarb::leaves::agree {leaf devices need} {
    variable tolerance
    if {[llength $devices] != [dict get $need count]} {
        error "$leaf extracts to [llength $devices] devices, and the sizing needs [dict get $need count]"
    }
    foreach device $devices {
        lassign $device model w l
        if {$model ne [dict get $need device]} {
            error "$leaf extracts to $model, and the sizing needs [dict get $need device]"
        }
        if {abs($w - [dict get $need w]) > $tolerance || abs($l - [dict get $need l]) > $tolerance} {
            error "$leaf extracts to w = $w um and l = $l um, and the sizing needs w = [dict get $need w] um and l = [dict get $need l] um"
        }
    }
    return 1
}

# Turn a leaf's rectangles by 0 or 90 degrees counter-clockwise and move them so that its abutment box's lower-left corner lands at x y
proc giarb::leaves::place {leaf x y rotation} {
    lassign [dict get $leaf bbox] left bottom right top
    set placed [dict create]
    dict for {layer rects} [dict get $leaf layers] {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set x1 [expr {$x1 - $left}]
            set x2 [expr {$x2 - $left}]
            set y1 [expr {$y1 - $bottom}]
            set y2 [expr {$y2 - $bottom}]
            set height [expr {$top - $bottom}]
            switch -- $rotation {
                0 {set turned [list $x1 $y1 $x2 $y2]}
                90 {set turned [list [expr {$height - $y2}] $x1 [expr {$height - $y1}] $x2]}
                default {error "rotation $rotation is neither 0 nor 90 degrees"}
            }
            lassign $turned x1 y1 x2 y2
            dict lappend placed $layer [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        }
    }
    return $placed
}

# Join rectangles that overlap or share an edge into groups, each a list
# of its rectangles, in the order of their first member
proc giarb::leaves::groups {rects} {
    set count [llength $rects]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }

    # Join each pair that touches along more than a corner
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $rects $first] ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $rects $second] bx1 by1 bx2 by2
            set across [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set along [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$across < -1e-6 || $along < -1e-6 || ($across < 1e-6 && $along < 1e-6)} {
                continue
            }
            set a [root $parent $first]
            set b [root $parent $second]
            if {$a != $b} {
                lset parent $b $a
            }
        }
    }

    # Gather each group's rectangles
    set found [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend found [root $parent $index] [lindex $rects $index]
    }
    return [dict values $found]
}

# Extent of each joined piece, from left to right
proc giarb::leaves::pieces {rects} {
    return [lsort -real -index 0 [lmap members [groups $rects] {extent $members}]]
}

# Follow a union-find parent list to its root
proc giarb::leaves::root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# Place leaves (each a cell, x, y and rotation in um and degrees) and hold
# that their tap on the given layers is one piece; name the first break
proc giarb::leaves::joined {folder placements layers} {
    set rects {}
    foreach placement $placements {
        lassign $placement cell x y rotation
        set leaf [read [file join $folder $cell.mag]]
        set placed [place $leaf $x $y $rotation]
        foreach layer $layers {
            if {[dict exists $placed $layer]} {
                lappend rects {*}[dict get $placed $layer]
            }
        }
    }
    if {[llength $rects] == 0} {
        error "the placed leaves draw none of [join $layers {, }]"
    }
    set pieces [pieces $rects]
    if {[llength $pieces] > 1} {
        lassign [lindex $pieces 0] - - right -
        lassign [lindex $pieces 1] left - - -
        error [format "the tap is %d pieces, and the first break lies between x = %.3f and %.3f um" \
            [llength $pieces] $right $left]
    }
    return [lmap value [lindex $pieces 0] {grid $value}]
}

package provide giarb::leaves 0.1
