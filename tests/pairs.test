# Input pair candidates

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::limits
package require giarb::bgr
package require giarb::pairs

# Read the built tables, the limits copy and the sizing
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path $sizing_path] {
    if {![file exists $needed]} {
        puts "pairs: $needed is missing, run make tables size first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set sizing [giarb::bgr::read_sizing $sizing_path]
set core [dict get $sizing core]
set margin [dict get $sizing headroom_margin]
set low [lindex [giarb::limits::supply_range $limits] 0]

# Build a point at a corner of the limits at the lowest supply
proc point {name temp} {
    global limits core low
    set corner [giarb::limits::corner $limits $name "the pair tests"]
    dict set corner vdd $low
    return [dict create corner $corner temp $temp core [giarb::core::Point $core $corner $temp flat] \
        vref [dict get $core vref]]
}
set cold [point ss_cold_low -40]
set hot [point ss_cold_low 125]

# Move the need so that a candidate's least margin at one point lands half
# a millivolt either side of zero
proc crossing {command point} {
    global margin
    set least [giarb::amp::Least [giarb::pairs::margins $command [list $point] $margin]]
    set result {}
    foreach shift {0.0005 -0.0005} {
        set row [giarb::amp::Least [giarb::pairs::margins $command [list $point] \
            [expr {$margin + [lindex $least 6] + $shift}]]]
        lappend result [format %.1f [expr {1e3 * [lindex $row 6]}]] [expr {[lindex $row 3] eq [lindex $least 3]}]
    }
    puts [format "pairs: %s least %.1f mV at %s, %s C (%s)" [lindex $command 0] [expr {1e3 * [lindex $least 6]}] \
        [dict get $point corner name] [dict get $point temp] [lindex $least 3]]
    return $result
}

# Drain voltage of one device of a list
proc drain {devices name} {
    if {![dict exists $devices $name]} {
        error "no device \"$name\" in [dict keys $devices]"
    }
    return [dict get $devices $name]
}

# Points

test points-1.1 {three corners give nine points, every one at the lowest supply} -body {
    set small $limits
    dict set small corner [lrange [dict get $limits corner] 0 2]
    set points [giarb::pairs::points $core $small]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point corner vdd}]] \
        [lsort -unique -real [lmap point $points {dict get $point temp}]]
} -result [list 9 $low {-40 27 125}]

test points-1.2 {a corner keeps its process and passive corner} -body {
    set small $limits
    dict set small corner [lrange [dict get $limits corner] 0 1]
    set corner [dict get [lindex [giarb::pairs::points $core $small] end] corner]
    list [dict get $corner name] [dict get $corner process] [dict get $corner passive] [dict get $corner vdd]
} -result [list ss_cold_low ss high $low]

# Each pair type just past its margin

test margin-1.1 {main amplifier, NMOS pair on the built taps} -body {
    crossing [list giarb::pairs::main_nmos $sizing [dict get $sizing tap]] $cold
} -result {-0.5 1 0.5 1}

test margin-1.2 {main amplifier, PMOS pair on va and vb} -body {
    crossing [list giarb::pairs::main_pmos $sizing 1.0] $cold
} -result {-0.5 1 0.5 1}

test margin-1.3 {auxiliary amplifier, folded NMOS pair as built} -body {
    crossing [list giarb::pairs::auxiliary_folded $sizing] $cold
} -result {-0.5 1 0.5 1}

test margin-1.4 {auxiliary amplifier, NMOS five-transistor OTA} -body {
    crossing [list giarb::pairs::auxiliary_nmos $sizing] $cold
} -result {-0.5 1 0.5 1}

test margin-1.5 {auxiliary amplifier, PMOS pair with NMOS mirror} -body {
    crossing [list giarb::pairs::auxiliary_pmos $sizing] $cold
} -result {-0.5 1 0.5 1}

# Drain voltages against the nodes that set them

test nodes-1.1 {the PMOS output side and the tail of the main amplifier share VSG of M1} -body {
    lassign [dict get $cold core] - - - - - vsg1
    set devices [giarb::pairs::main_pmos $sizing 0.5 $cold]
    list [expr {abs([drain $devices "pair, output side"] + [drain $devices tail] - $vsg1) < 1e-6}] \
        [expr {abs([drain $devices "load, output side"] - ($low - $vsg1)) < 1e-6}]
} -result {1 1}

test nodes-1.2 {the PMOS pair's VSG is the table's at its own current and bias} -body {
    lassign [dict get $cold core] - vbe1 - - - vsg1 branch
    set tap 0.5
    set devices [giarb::pairs::main_pmos $sizing $tap $cold]
    set vg [expr {$low - $vsg1}]
    set vtail [expr {$vg + [drain $devices "pair, output side"]}]
    set pair [dict get $sizing pair]
    set half [expr {$branch * [dict get $sizing tail ratio] / 2.0}]
    set op [giarb::tables::mos sky130_fd_pr__pfet_01v8_lvt ss -temp -40 -l [dict get $pair length] \
        -vds [expr {min(max($vtail - $vg, 0.1), 0.9)}] -vsb [expr {min(max($low - $vtail, 0.0), 0.4)}] -vgs [expr {$vtail - $tap * $vbe1}]]
    set density [expr {$half / (4.0 * [dict get $pair fingers])}]
    puts [format "pairs: PMOS pair at %.4g A/um against %.4g A/um wanted" [dict get $op id_w] $density]
    expr {abs([dict get $op id_w] / $density - 1) < 0.02}
} -result 1

test nodes-1.3 {the NMOS OTA's output side and tail stack up to the series gate} -body {
    set sg [dict get [giarb::equaliser::voltages [dict get $sizing equaliser] $cold] gate]
    set devices [giarb::pairs::auxiliary_nmos $sizing $cold]
    expr {abs([drain $devices "pair, output side"] + [drain $devices tail] - $sg) < 1e-6}
} -result 1

test nodes-1.4 {the PMOS OTA's output side and tail stack up to VDD less the series gate} -body {
    set sg [dict get [giarb::equaliser::voltages [dict get $sizing equaliser] $cold] gate]
    set devices [giarb::pairs::auxiliary_pmos $sizing $cold]
    list [expr {abs([drain $devices "pair, output side"] + [drain $devices tail] - ($low - $sg)) < 1e-6}] \
        [expr {abs([drain $devices "load, output side"] - $sg) < 1e-6}]
} -result {1 1}

test nodes-1.5 {above the hand-over no candidate keeps a row on the series gate or the off side} -body {
    lmap command {auxiliary_folded auxiliary_nmos auxiliary_pmos} {
        lsort [dict keys [giarb::pairs::$command $sizing $hot]]
    }
} -result [list \
    [lsort {{equaliser reference} {equaliser tail} {equaliser pair, d3 side} {equaliser fold source} {equaliser cascode} {equaliser pull-up}}] \
    [lsort {{equaliser reference} tail}] \
    [lsort {{pair, mirror side} tail {load, diode}}]]

test nodes-1.6 {the mirrored candidates swap the polarity and keep the geometry} -body {
    set group [giarb::pairs::Mirrored [dict get $sizing pair]]
    list [dict get $group device] [expr {[dict remove $group device] eq [dict remove [dict get $sizing pair] device]}] \
        [dict get [giarb::pairs::Mirrored [dict get $sizing load]] device]
} -result {sky130_fd_pr__pfet_01v8_lvt 1 sky130_fd_pr__nfet_01v8_lvt}

# Tap of the PMOS pair

test tap-1.1 {the chosen tap does no worse than a step to either side} -body {
    set points [list $cold $hot]
    set tap [giarb::pairs::choose_tap $sizing $points $margin]
    set here [giarb::pairs::TapLeast $sizing $points $margin $tap]
    set worse 1
    foreach step {-0.05 0.05} {
        set other [expr {$tap + $step}]
        if {$other >= 0.05 && $other <= 1.0} {
            set worse [expr {$worse && [giarb::pairs::TapLeast $sizing $points $margin $other] <= $here + 1e-6}]
        }
    }
    puts [format "pairs: PMOS tap %.3f, least margin of its pair and tail %.1f mV" $tap [expr {1e3 * $here}]]
    list [expr {$tap >= 0.05 && $tap <= 1.0}] $worse
} -result {1 1}

# Least margin pick

test least-1.1 {the least of two unequal rows is found in either order} -body {
    set a {c -40 1.08 {pair, output side} 0.12 0.09 0.03}
    set b {c -40 1.08 tail 0.05 0.09 -0.04}
    list [lindex [giarb::amp::Least [list $a $b]] 3] [lindex [giarb::amp::Least [list $b $a]] 3]
} -result {tail tail}

test least-1.2 {the least of one point is found in either order, and another point's rows are ignored} -body {
    set a {c -40 1.08 tail 0.12 0.09 0.03}
    set b {c -40 1.08 {load, diode} 0.10 0.09 0.01}
    set other {c 125 1.08 {pair, output side} 0.0 0.15 -0.15}
    list [lindex [giarb::pairs::PointLeast [dict create rows [list $a $b $other]] c -40] 3] \
        [lindex [giarb::pairs::PointLeast [dict create rows [list $other $b $a]] c -40] 3] \
        [giarb::pairs::PointLeast [dict create rows [list $a]] c 27]
} -result {{load, diode} {load, diode} {}}

test least-1.3 {no rows is refused} -body {
    giarb::amp::Least {}
} -returnCodes error -match glob -result {*no headroom rows*}

test least-1.4 {a negative margin prints as a number} -body {
    giarb::pairs::Cell {c -40 1.08 tail 0.05 0.0623 -0.0123}
} -result {-12.3 (tail)}

# Report from made-up figures

# Pairs of two candidates at two points, with margins in mV at each point
proc made_up {built other} {
    set candidates [dict create]
    foreach key {built other} label {"built pair" "other pair"} margins [list $built $other] {
        set rows [lmap temp {-40 125} value $margins {
            list c $temp 1.08 tail 0.1 0.1 [expr {$value / 1e3}]
        }]
        dict set candidates $key [dict create label $label rows $rows]
    }
    set amplifier [dict create used built candidates $candidates]
    return [dict create vdd 1.08 margin 0.01 points {{c -40 1} {c 125 0}} main $amplifier auxiliary $amplifier]
}

test report-1.1 {the only candidate that holds is named as such} -body {
    set text [giarb::pairs::report [made_up {5 20} {-30 40}]]
    list [string match "*uses the built pair, because it is the only candidate*" $text] \
        [string match "*| c | -40 | 5.0 (tail) | -30.0 (tail) |*" $text]
} -result {1 1}

test report-1.2 {a built pair that falls short is not called the choice that holds} -body {
    set text [giarb::pairs::report [made_up {-5 20} {10 40}]]
    list [string match "*uses the built pair, although it falls short*" $text] \
        [string match "*only candidate*" $text] [string match "*the other pair has the largest*" $text]
} -result {1 0 1}

test report-1.3 {of two that hold, a better alternative is named} -body {
    set text [giarb::pairs::report [made_up {5 20} {10 40}]]
    string match "*keeps every margin at 1.08 V with 5.0 mV*although the other pair has a larger*" $text
} -result 1

test report-1.4 {a built pair that comes closest of all that fall short says so} -body {
    set text [giarb::pairs::report [made_up {-5 20} {-10 40}]]
    list [string match "*no candidate keeps every margin and it comes closest. The other reaches -10.0 mV (other pair).*" $text] \
        [string match "*only candidate*" $text]
} -result {1 0}

test report-1.5 {the sizing report carries the section right after the headroom} -body {
    set text [giarb::bgr::report $sizing]
    set headroom [string first "## Headroom" $text]
    set pairs [string first "## Input pairs at $low V" $text]
    set startup [string first "## Start-up" $text]
    list [expr {$headroom >= 0 && $pairs > $headroom && $startup > $pairs}] \
        [regexp {\n## [^\n]*\n} [string range $text [expr {$headroom + 1}] [expr {$pairs + 2}]]]
} -result {1 0}

# Tables of a made-up kit

test kit-1.1 {a sizing for the made-up kit nokit is refused} -body {
    giarb::pairs::candidates [dict replace $sizing kit nokit] $limits
} -returnCodes error -match glob -result {*nokit*}

test kit-1.2 {tables for the made-up kit nokit are refused} -body {
    giarb::tables::use nokit $tables
} -returnCodes error -match glob -result {*nokit*} -cleanup {
    giarb::tables::use sky130A $tables
}

cleanupTests
