# Noise levers, supply rejection and predicted faults

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::target
package require giarb::limits
package require giarb::bgr

# Read the built tables, the limits copy, the target and the sizing
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path $sizing_path] {
    if {![file exists $needed]} {
        puts "levers: $needed is missing, run make tables size first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set target [giarb::target::load bgr_0v6]
set sizing [giarb::bgr::read_sizing $sizing_path]

# Output capacitor

test cout-1.1 {the capacitor at vref stays under the bound, and one unit more passes it} -body {
    set sized [giarb::bgr::OutputCapacitor $sizing $target $limits]
    set cout [dict get $sized cout]
    set unit [expr {[dict get $sized cout farads] / [dict get $cout units]}]
    set cload [dict get [giarb::limits::spec $limits noise] at cload]
    set bound [dict get $target vref_tau]
    set more [expr {[dict get $cout r3_highest] * ($cload + [dict get $cout farads] + $unit)}]
    puts "levers: R3 C [format %.3g [dict get $cout tau]] s, one unit more [format %.3g $more] s, bound $bound s"
    list [expr {[dict get $cout tau] <= $bound}] [expr {$more > $bound}]
} -result {1 1}

test cout-1.2 {a bound under R3 times the load alone adds no capacitor} -body {
    dict get [giarb::bgr::OutputCapacitor $sizing [dict replace $target vref_tau 1e-6] $limits] cout units
} -result 0

test cout-1.3 {the highest R3 is no lower than R3 at the typical corner} -body {
    set sized [giarb::bgr::OutputCapacitor $sizing $target $limits]
    expr {[dict get $sized cout r3_highest] >= [dict get $sizing noise op r3]}
} -result 1

# Supply current share

test supply-1.1 {a third tail reaches more of the limit than a second} -body {
    set core [dict get $sizing core]
    set equaliser [dict get $sizing equaliser]
    set two [giarb::bgr::Supply $core $limits 2 $equaliser]
    set three [giarb::bgr::Supply $core $limits 3 $equaliser]
    puts "levers: supply share [format %.3f $two] with two tails, [format %.3f $three] with three"
    list [expr {$three > $two}] [expr {$two <= [dict get $target idd_share]}]
} -result {1 1}

test supply-1.2 {the chosen tail ratio keeps the share, and the next would pass it} -body {
    set core [dict get $sizing core]
    set ratio [dict get $sizing tail ratio]
    set ratios [dict get $target tail_ratios]
    set next [lindex $ratios [expr {[lsearch $ratios $ratio] + 1}]]
    set equaliser [dict get $sizing equaliser]
    list [expr {[giarb::bgr::Supply $core $limits $ratio $equaliser] <= [dict get $target idd_share]}] \
        [expr {$next eq "" || [giarb::bgr::Supply $core $limits $next $equaliser] > [dict get $target idd_share]}]
} -result {1 1}

# Supply rejection

set psrr [giarb::amp::psrr $sizing $limits]

test psrr-1.1 {one row for each corner of the limits} -body {
    expr {[llength $psrr] == [llength [giarb::limits::corners $limits]]}
} -result 1

test psrr-1.2 {above the hand-over the figure follows R3 times the difference of the conductances and the amplifier's term} -body {
    set row [lindex $psrr [lsearch -exact [lmap row $psrr {dict get $row equalising}] 0]]
    set hand [expr {-20 * log10([dict get $row r3] * abs([dict get $row gds3] - [dict get $row gds12]) \
        + 10 ** (-[dict get $row amp_db] / 20.0))}]
    format %.6f [expr {[dict get $row psrr_db] - $hand}]
} -result 0.000000

test psrr-2.1 {a resistor that the tables lack fails} -body {
    giarb::amp::psrr [dict replace $sizing resistor nokit_resistor] $limits
} -returnCodes error -match glob -result {*nokit_resistor*}

# Capacitors above the taps

test lead-1.1 {the capacitor above each tap matches the pair's gate capacitance through the tap ratio} -body {
    set loop [dict get $sizing loop]
    set tap [dict get $sizing tap]
    set hand [expr {[dict get $loop pair_gates] * $tap / (1.0 - $tap)}]
    puts [format "levers: capacitor above the tap %.3g F, by hand %.3g F, %d units" [dict get $loop lead] $hand \
        [dict get $loop lead_units]]
    list [format %.4f [expr {[dict get $loop lead] / $hand}]] \
        [expr {abs([dict get $loop lead_units] * [dict get $loop unit_f] - $hand) <= [dict get $loop unit_f] / 2.0}]
} -result {1.0000 1}

test lead-1.2 {the pair's gate capacitance per um of width lies between 1 and 10 fF} -body {
    set loop [dict get $sizing loop]
    set per_um [expr {[dict get $loop pair_gates] / (4.0 * [dict get $sizing pair fingers])}]
    list [expr {$per_um > 1e-15 && $per_um < 1e-14}]
} -result 1

test lead-1.3 {every capacitor above a tap joins va to ta or vb to tb} -body {
    set text [giarb::bgr::netlist $sizing "tests/levers.test" ""]
    set a [regexp -all -line {^xcla_\d+ va ta sky130_fd_pr__cap_mim_m3_1 } $text]
    set b [regexp -all -line {^xclb_\d+ vb tb sky130_fd_pr__cap_mim_m3_1 } $text]
    list [expr {$a == [dict get $sizing loop lead_units]}] [expr {$b == $a}]
} -result {1 1}

# Emitted netlist

test netlist-1.1 {every resistor segment and the capacitor at vref follow the sizing} -body {
    set text [giarb::bgr::netlist $sizing "tests/levers.test" ""]
    set length [dict get $sizing segment length_um]
    set lengths {}
    set capacitors 0
    foreach line [split $text \n] {
        if {[regexp {res_xhigh_po_0p69 l=(\S+)} $line -> found]} {
            dict incr lengths $found
        }
        if {[string match "xco_* vref vss *" $line]} {
            incr capacitors
        }
    }
    list [dict keys $lengths] [expr {$capacitors == [dict get $sizing cout units]}]
} -result [list [dict get $sizing segment length_um] 1]

cleanupTests
