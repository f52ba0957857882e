# Loop models and their phase margins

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
        puts "loop: $needed is missing, run make tables size first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set target [giarb::target::load bgr_0v6]
set sizing [giarb::bgr::read_sizing $sizing_path]
set cload [dict get [giarb::limits::spec $limits pm] at cload]

customMatch close [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

proc corner {name} {
    global limits
    return [giarb::limits::corner $limits $name "the loop tests"]
}

# Phase margin from a gain-bandwidth, poles and zeros

# With the crossover at 600 kHz, poles at 1.44 MHz and 800 kHz sit at 5/12
# and 3/4 of it, so they divide the gain there by 13/12 and 5/4 (the 5-12-13
# and 3-4-5 triangles). The gain-bandwidth must then be 600 kHz times 65/48,
# 812.5 kHz, and the margin is 90 - atan(5/12) - atan(3/4) = 90 - 22.620 -
# 36.870 = 30.510 deg.
test margin-1.1 {a three-pole loop against the hand figure} -body {
    set figures [giarb::physics::phase_margin 812.5e3 {1.44e6 800e3} {}]
    puts [format "loop: three poles, crossover %.1f Hz, margin %.3f deg" [dict get $figures crossover_hz] \
        [dict get $figures pm_deg]]
    list [format %.1f [dict get $figures crossover_hz]] [format %.3f [dict get $figures pm_deg]]
} -result {600000.0 30.510}

# A zero on a pole cancels it, so the loop crosses at the gain-bandwidth
# with 90 deg. The same zero in the right half-plane keeps the magnitude
# but lags as the pole does, 2 atan(0.1) = 11.421 deg.
test margin-1.2 {a zero cancels a pole, and lags as much again in the right half-plane} -body {
    set left [giarb::physics::phase_margin 1e5 {1e6} {1e6}]
    set right [giarb::physics::phase_margin 1e5 {1e6} {-1e6}]
    list [format %.1f [dict get $left crossover_hz]] [format %.3f [dict get $left pm_deg]] \
        [format %.1f [dict get $right crossover_hz]] [format %.3f [dict get $right pm_deg]]
} -result {100000.0 90.000 100000.0 78.579}

# A DC gain of 100 puts the dominant pole at 1 kHz, so the gain of 100 /
# sqrt(1 + (f / 1 kHz)^2) falls to one at 1 kHz times sqrt(9999), 99995 Hz,
# where the pole has taken atan(99.995) = 89.427 deg
test margin-1.3 {a finite DC gain moves the dominant pole off DC} -body {
    set figures [giarb::physics::phase_margin 1e5 {} {} 100]
    list [format %.0f [dict get $figures crossover_hz]] [format %.3f [dict get $figures pm_deg]]
} -result {99995 90.573}

test margin-2.1 {a pole at zero frequency is refused} -body {
    giarb::physics::phase_margin 1e5 {0 1e6} {}
} -returnCodes error -result {phase_margin: pole frequency must be above zero, got 0}

test margin-2.2 {a pole at a negative frequency is refused} -body {
    giarb::physics::phase_margin 1e5 {-1e6} {}
} -returnCodes error -result {phase_margin: pole frequency must be above zero, got -1e6}

test margin-2.3 {a garbled pole is refused} -body {
    giarb::physics::phase_margin 1e5 {1e6x} {}
} -returnCodes error -result {phase_margin: pole frequency must be a decimal number, got "1e6x"}

test margin-2.4 {a missing gain-bandwidth is refused} -body {
    giarb::physics::phase_margin "" {1e6} {}
} -returnCodes error -result {phase_margin: gain_bandwidth is missing}

test margin-2.5 {a zero at DC is refused} -body {
    giarb::physics::phase_margin 1e5 {1e6} {0}
} -returnCodes error -result {phase_margin: zero frequency must not be 0}

test margin-2.6 {a DC gain of one has no crossover to judge} -body {
    giarb::physics::phase_margin 1e5 {} {} 1
} -returnCodes error -result {phase_margin: dc_gain must be above 1, got 1}

test margin-2.7 {more zeros than poles leave the gain above one} -body {
    giarb::physics::phase_margin 1e5 {} {1e4}
} -returnCodes error -match glob -result {phase_margin: the loop gain stays above one up to * Hz, so it has no crossover}

test margin-2.8 {a pole list that is not a list is refused} -body {
    giarb::physics::phase_margin 1e5 "\{1e6" {}
} -returnCodes error -result {phase_margin: the poles and zeros must be lists of frequencies}

# Main loop

set typical [giarb::amp::loop_at $sizing $target [corner tt] 27 $cload]
set cold [giarb::amp::loop_at $sizing $target [corner ss_cold_high] -40 $cload]
puts [format "loop: main loop %.1f deg at %.4g Hz at tt, %.1f deg at %.4g Hz at ss_cold_high, -40 C" \
    [dict get $typical pm_deg] [dict get $typical crossover_hz] [dict get $cold pm_deg] [dict get $cold crossover_hz]]

test main-1.1 {the main loop names its poles at vg, va, the taps, vb and the mirror} -body {
    dict keys [dict get $typical poles]
} -result {vg va ta vb tb mir}

test main-1.2 {the margin is the helper's on the loop's own gain-bandwidth, poles and zeros} -body {
    set poles [lrange [dict values [dict get $typical poles]] 1 end]
    set figures [giarb::physics::phase_margin [dict get $typical gain_bandwidth_hz] $poles \
        [dict values [dict get $typical zeros]] [dict get $typical dc_gain]]
    format %.6f [expr {[dict get $figures pm_deg] - [dict get $typical pm_deg]}]
} -result 0.000000

test main-1.3 {at tt the crossover lies within 10 % of the one that Cc was sized for} -body {
    dict get $typical crossover_hz
} -match close -result [list [dict get $sizing loop crossover_hz] 0.1]

test main-1.4 {at tt the taps' poles lie within 5 % of the zero of the capacitor above the tap, as the divider was matched there} -body {
    set lead [dict get $typical zeros lead]
    list [expr {abs([dict get $typical poles ta] / $lead - 1) < 0.05}] [expr {abs([dict get $typical poles tb] / $lead - 1) < 0.05}]
} -result {1 1}

test main-1.5 {each side's faster pole is Z times the pair's gate capacitance through the tap, Zb's below Za's} -body {
    set gates [expr {[dict get $typical pair_gates] * [dict get $sizing tap]}]
    set va [expr {1.0 / (2 * acos(-1) * [dict get $typical za] * $gates)}]
    set vb [expr {1.0 / (2 * acos(-1) * [dict get $typical zb] * $gates)}]
    puts [format "loop: va %.3g Hz against %.3g Hz by hand, vb %.3g Hz against %.3g Hz" \
        [dict get $typical poles va] $va [dict get $typical poles vb] $vb]
    list [expr {abs([dict get $typical poles va] / $va - 1) < 0.1}] [expr {abs([dict get $typical poles vb] / $vb - 1) < 0.1}] \
        [expr {[dict get $typical poles vb] < [dict get $typical poles va]}]
} -result {1 1 1}

# The tail carries twice M4's current, so its share of the signal is 2 gm4
# over the loop's transconductance, and the mirror's zero sits at twice its
# pole over one less that share
test main-1.6 {the tail's share moves the mirror's zero from twice its pole} -body {
    set share [dict get $typical share]
    set hand [expr {2 * [dict get $typical poles mir] / (1.0 - $share)}]
    puts [format "loop: tail's share %.3f, mirror zero %.4g Hz" $share [dict get $typical zeros mir]]
    list [format %.6f [expr {[dict get $typical zeros mir] / $hand}]] [expr {$share > 0 && $share < 1}]
} -result {1.000000 1}

test main-1.7 {a quarter of Cc moves the crossover up and the margin down} -body {
    set quarter [giarb::amp::loop_at $sizing $target [corner tt] 27 $cload 0.25]
    puts [format "loop: Cc at a quarter gives %.1f deg at %.4g Hz" [dict get $quarter pm_deg] [dict get $quarter crossover_hz]]
    list [expr {[dict get $quarter pm_deg] < [dict get $typical pm_deg]}] \
        [expr {[dict get $quarter crossover_hz] > 2 * [dict get $typical crossover_hz]}]
} -result {1 1}

test main-1.8 {the low capacitor corner at ss_cold_high leaves the taps' poles under the zero of the capacitor above the tap} -body {
    expr {[dict get $cold poles ta] < [dict get $cold zeros lead] && [dict get $cold poles tb] < [dict get $cold zeros lead]}
} -result 1

test main-2.1 {a garbled load on vref is refused} -body {
    giarb::amp::loop_at $sizing $target [corner tt] 27 10p
} -returnCodes error -result {loop_at: the load on vref "10p" is not a capacitance}

test main-2.2 {a scale of Cc at zero is refused} -body {
    giarb::amp::loop_at $sizing $target [corner tt] 27 $cload 0
} -returnCodes error -result {loop_at: the scale of Cc "0" is not a number above zero}

test main-2.3 {a kit without tables stops the loop} -body {
    giarb::amp::loop_at $sizing [dict replace $target kit nokit] [corner tt] 27 $cload
} -returnCodes error -match glob -result {*nokit*}

# Auxiliary loop

test aux-1.1 {the auxiliary loop names its poles at sg, ek, ef and d3} -body {
    dict keys [dict get [giarb::equaliser::loop_at $sizing $target [corner tt] 27] poles]
} -result {sg ek ef d3}

test aux-1.2 {at tt the crossover lies within 10 % of the one that the units on sg were sized for} -body {
    set figures [giarb::equaliser::loop_at $sizing $target [corner tt] 27]
    puts [format "loop: auxiliary loop %.1f deg at %.4g Hz at tt" [dict get $figures pm_deg] [dict get $figures crossover_hz]]
    dict get $figures crossover_hz
} -match close -result [list [dict get $sizing equaliser compensation crossover_hz] 0.1]

test aux-1.3 {the diode node ek holds the slowest of the other poles} -body {
    set poles [dict get [giarb::equaliser::loop_at $sizing $target [corner ff_hot_high] -40] poles]
    expr {[dict get $poles ek] < [dict get $poles ef] && [dict get $poles ek] < [dict get $poles d3]}
} -result 1

test aux-2.1 {above the hand-over the auxiliary loop fails} -body {
    giarb::equaliser::loop_at $sizing $target [corner tt] 125
} -returnCodes error -result {equaliser: the amplifier has handed over at tt, 125 C, so it has no gain}

test aux-2.2 {at ff_hot_high's own 125 C the auxiliary loop fails} -body {
    giarb::equaliser::loop_at $sizing $target [corner ff_hot_high] 125
} -returnCodes error -match glob -result {equaliser: the amplifier has handed over at ff_hot_high, 125 C*}

# MIM units at the passive corners

test mim-1.1 {the low corner's density and trim are the nominal ones plus the corner's shifts} -body {
    lassign [giarb::ngspice::mim_density sky130A low] density trim
    list [format %.4g $density] [format %.4g $trim]
} -result {1.78e-15 0.055}

test mim-1.2 {the unit grows from the low to the high corner} -body {
    set units [lmap passive {low nom high} {giarb::ngspice::mim_unit sky130A 10 $passive}]
    expr {[lindex $units 0] < [lindex $units 1] && [lindex $units 1] < [lindex $units 2]}
} -result 1

test mim-1.3 {the made-up kit nokit is refused} -body {
    giarb::ngspice::mim_density nokit
} -returnCodes error -match glob -result {*nokit*}

cleanupTests
