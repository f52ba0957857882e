# Noise budget

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::target
package require giarb::limits
package require giarb::noise
package require giarb::bgr

# Read the built tables, the limits copy, the target and the sizing
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path $sizing_path] {
    if {![file exists $needed]} {
        puts "noise: $needed is missing, run make tables size first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set target [giarb::target::load bgr_0v6]
set sizing [giarb::bgr::read_sizing $sizing_path]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Integration

# Build a white floor with a 1/f corner through a one-pole transfer, and its
# integral over the band in closed form
proc known {floor corner pole low high} {
    set freqs [giarb::noise::frequencies $low $high 20]
    set powers [lmap f $freqs {expr {$floor * (1 + $corner / $f) / (1 + ($f / $pole) ** 2)}}]
    set white [expr {$pole * (atan($high / $pole) - atan($low / $pole))}]
    set flicker [expr {$corner * (log($high / $low) - 0.5 * log((1 + ($high / $pole) ** 2) / (1 + ($low / $pole) ** 2)))}]
    return [list [giarb::noise::integrate $freqs $powers] [expr {sqrt($floor * ($white + $flicker))}]]
}

test integrate-1.1 {white floor with a 1/f corner through one pole, against the closed form} -body {
    lassign [known 1e-14 1e3 2e4 10 100e3] numeric closed
    puts "integrate: [format %.4g $numeric] V against [format %.4g $closed] V"
    near $numeric $closed 0.005
} -result 1

test integrate-1.2 {a pole inside the band and a corner near its top} -body {
    lassign [known 4e-16 5e4 300 10 100e3] numeric closed
    near $numeric $closed 0.005
} -result 1

test integrate-1.3 {twice the floor reads the square root of two more, not twice} -body {
    lassign [known 2e-14 1e3 2e4 10 100e3] numeric
    lassign [known 1e-14 1e3 2e4 10 100e3] single
    format %.3f [expr {$numeric / $single}]
} -result 1.414

test integrate-1.4 {the band's ends are exact and the points rise} -body {
    set freqs [giarb::noise::frequencies 10 100e3 20]
    list [llength $freqs] [lindex $freqs 0] [lindex $freqs end] [expr {[lindex $freqs 1] > [lindex $freqs 0]}]
} -result {81 10.0 100000.0 1}

test integrate-2.1 {a negative density is refused} -body {
    giarb::noise::integrate {10 100} {1e-15 -1e-15}
} -returnCodes error -match glob -result {*not a number at or above zero*}

test integrate-2.2 {a garbled density is refused} -body {
    giarb::noise::integrate {10 100} {1e-15 x}
} -returnCodes error -match glob -result {*not a number*}

test integrate-2.3 {densities that do not match the frequencies are refused} -body {
    giarb::noise::integrate {10 100 1000} {1e-15 1e-15}
} -returnCodes error -match glob -result {*3 frequencies against 2 densities*}

test integrate-2.4 {a band that falls is refused} -body {
    giarb::noise::frequencies 100e3 10 20
} -returnCodes error -match glob -result {*must rise*}

# Sum in power

test sum-1.1 {two unequal sources, the larger last} -body {
    set result [giarb::noise::sum {a 3e-6 b 4e-6}]
    list [format %.3g [dict get $result total]] [dict get $result largest] [format %.2f [dict get $result shares b]]
} -result {5e-06 b 0.64}

test sum-1.2 {the same sources, the larger first} -body {
    set result [giarb::noise::sum {b 4e-6 a 3e-6}]
    list [format %.3g [dict get $result total]] [dict get $result largest] [format %.2f [dict get $result shares a]]
} -result {5e-06 b 0.36}

test sum-1.3 {the larger source named a} -body {
    dict get [giarb::noise::sum {a 4e-6 b 3e-6}] largest
} -result a

test sum-2.1 {no source is refused} -body {
    giarb::noise::sum {}
} -returnCodes error -match glob -result {*no noise sources*}

test sum-2.2 {a garbled value is refused} -body {
    giarb::noise::sum {a 3e-6 b four}
} -returnCodes error -match glob -result {*source b has "four"*}

# Budget of the sized block

puts "noise: budget of the sized block at tt, 27 C"
set budget [giarb::noise::budget $sizing $target $limits]

test budget-1.1 {R3 alone through the output pole, against 2kT/(pi C) atan} -body {
    set row [lsearch -inline -index 1 [lmap row [dict get $budget rows] {list $row [dict get $row name]}] R3]
    set rms [dict get [lindex $row 0] rms]
    set op [dict get $budget op]
    set kt [expr {1.380649e-23 * 300.15}]
    set x [expr {2 * acos(-1) * [dict get $op r3] * [dict get $op cout]}]
    set closed [expr {sqrt(2 * $kt / (acos(-1) * [dict get $op cout]) * (atan($x * 100e3) - atan($x * 10)))}]
    puts "budget: R3 [format %.2f [expr {$rms * 1e6}]] uV against [format %.2f [expr {$closed * 1e6}]] uV"
    near $rms $closed 0.01
} -result 1

test budget-1.2 {every resistor body counts with the bodies and none without} -body {
    set bodies 0.0
    set others 0.0
    foreach row [dict get $budget rows] {
        set power [expr {[dict get $row rms] ** 2}]
        if {[dict get $row group] eq "resistor"} {
            set bodies [expr {$bodies + $power}]
        } else {
            set others [expr {$others + $power}]
        }
    }
    list [near [dict get $budget with_bodies total] [expr {sqrt($bodies + $others)}] 1e-9] \
        [near [dict get $budget without_bodies total] [expr {sqrt($others)}] 1e-9]
} -result {1 1}

test budget-1.3 {the gains at va and vb follow Za and Zb over their difference} -body {
    set op [dict get $budget op]
    set gains [dict create]
    foreach row [dict get $budget rows] {
        dict set gains [dict get $row name] [dict get $row gain]
    }
    set difference [expr {[dict get $op zb] - [dict get $op za]}]
    list [near [dict get $gains M1] [expr {[dict get $op r3] * [dict get $op za] / $difference}] 1e-9] \
        [near [dict get $gains M2] [expr {[dict get $op r3] * [dict get $op zb] / $difference}] 1e-9] \
        [expr {[dict get $gains M2] > [dict get $gains M1]}]
} -result {1 1 1}

test budget-1.4 {an eighth of the pair's area raises the noise} -body {
    set faulted [giarb::noise::budget $sizing $target $limits -pair_scale [expr {sqrt(8.0)}]]
    expr {[dict get $faulted without_bodies total] > [dict get $budget without_bodies total]}
} -result 1

test budget-1.5 {the table lists every source and both totals} -body {
    set text [giarb::noise::table $budget 150]
    list [expr {[llength [split $text \n]] == [llength [dict get $budget rows]] + 4}] \
        [string match "*total with resistor bodies*" $text]
} -result {1 1}

test budget-2.1 {a missing pnp noise table fails with its name} -setup {
    set folder [file join $root build tests noise tables]
    file delete -force $folder
    file mkdir [file join $folder sky130A]
    foreach file [glob -directory [file join $tables sky130A] *] {
        if {![string match *pnpnoise_* [file tail $file]]} {
            file copy $file [file join $folder sky130A]
        }
    }
    giarb::tables::use sky130A $folder
} -body {
    giarb::noise::budget $sizing $target $limits
} -cleanup {
    giarb::tables::use sky130A $tables
} -returnCodes error -match glob -result {*pnpnoise_sky130_fd_pr__pnp_05v5_W0p68L0p68_tt*}

test budget-2.2 {a tap of zero leaves no transfer from the pair} -body {
    giarb::noise::budget [dict replace $sizing tap 0] $target $limits
} -returnCodes error -match glob -result {*transfer from the pair's input*}

test budget-2.3 {a loop without crossover leaves no closed-loop transfer} -body {
    set broken $sizing
    dict set broken loop crossover_hz 0
    giarb::noise::budget $broken $target $limits
} -returnCodes error -match glob -result {*closed-loop transfers cannot be formed*}

test budget-2.5 {an unknown option is refused} -body {
    giarb::noise::budget $sizing $target $limits -pairscale 2
} -returnCodes error -match glob -result {*unknown option "-pairscale"*}

test budget-2.4 {a noise corner that the limits lack fails} -body {
    giarb::noise::budget $sizing [dict replace $target noise_corner nocorner] $limits
} -returnCodes error -match glob -result {*no corner nocorner*}

cleanupTests
