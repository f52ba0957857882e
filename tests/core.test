# Core solver and headroom

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::target
package require giarb::limits
package require giarb::core
package require giarb::amp
package require giarb::bgr

# Read the built tables, the limits copy and the target
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path] {
    if {![file exists $needed]} {
        puts "core: $needed is missing, run make tables size first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set target [giarb::target::load bgr_0v6]
set unit sky130_fd_pr__pnp_05v5_W0p68L0p68

# Take the mirror, pair and tap that the sizer chose
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
if {![file exists $sizing_path]} {
    puts "core: $sizing_path is missing, run make size first"
    exit 1
}
set sizing [giarb::bgr::read_sizing $sizing_path]
dict set target mirror fingers [dict get $sizing mirror fingers]
dict set target tail [dict get $sizing tail]
set tap [dict get $sizing tap_wanted]
set pair_fingers [dict get $sizing pair fingers]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Box TC

test box-1.1 {a known curve, maximum before minimum} -body {
    format %.3f [giarb::core::tc_box {0.601 0.600 0.599} 100]
} -result [format %.3f [expr {0.002 / (0.6 * 100) * 1e6}]]

test box-1.2 {the same curve, minimum before maximum} -body {
    format %.3f [giarb::core::tc_box {0.599 0.600 0.601} 100]
} -result [format %.3f [expr {0.002 / (0.6 * 100) * 1e6}]]

test box-1.3 {one value is refused} -body {
    giarb::core::tc_box {0.6} 100
} -returnCodes error -match glob -result {*at least two values*}

test box-1.4 {a garbled value is refused} -body {
    giarb::core::tc_box {0.6 0.6x} 100
} -returnCodes error -match glob -result {*not a number*}

test box-1.5 {a zero span is refused} -body {
    giarb::core::tc_box {0.6 0.61} 0
} -returnCodes error -match glob -result {*positive temperature span*}

# Segment strings

test quantize-1.1 {a whole count needs no group} -body {
    giarb::core::quantize 3.0
} -result {3.0 {1 1 1}}

test quantize-1.2 {a half takes two segments in parallel} -body {
    giarb::core::quantize 3.49
} -result {3.5 {1 1 1 2}}

test quantize-1.3 {a third takes three in parallel} -body {
    lindex [giarb::core::quantize 2.34] 1
} -result {1 1 3}

test quantize-1.4 {five sixths takes a half and a third} -body {
    lindex [giarb::core::quantize 1.83] 1
} -result {1 2 3}

test quantize-1.5 {under one segment is refused} -body {
    giarb::core::quantize 0.5
} -returnCodes error -match glob -result {*cannot be built*}

test quantize-1.6 {a garbled count is refused} -body {
    giarb::core::quantize abc
} -returnCodes error -match glob -result {*cannot be built*}

# Solver against a hand calculation at tt and 27 C

puts "core: solving the core of bgr_0v6 from the tables"
set core [giarb::core::solve $target $limits $unit]
set current [dict get $target ptat_current]
set vt [giarb::physics::thermal_voltage 27]

test solve-1.1 {R1 is VT ln 8 over the PTAT current, within the emission coefficient} -body {
    set hand [expr {$vt * log(8) / $current}]
    puts "core: R1 [format %.0f [dict get $core r1_ohm]] ohm against [format %.0f $hand] by hand"
    near [dict get $core r1_ohm] $hand 0.06
} -result 1

test solve-1.2 {R2/R1 from the slopes is the VBE slope over (k/q) ln 8, both positive} -body {
    # Take the slope by hand as (VBE - VG0 - (4 - m) VT) / T with VG0 1.12 V and m 1.5
    set vbe [giarb::tables::vbe $unit tt -temp 27 -ie $current]
    set slope [expr {($vbe - 1.12 - 2.5 * $vt) / [giarb::physics::kelvin 27]}]
    set hand [expr {-$slope / ($vt / [giarb::physics::kelvin 27] * log(8))}]
    puts "core: R2/R1 from the slopes [format %.3f [dict get $core first_ratio]] against [format %.3f $hand] by hand"
    list [expr {[dict get $core first_ratio] > 0}] [near [dict get $core first_ratio] $hand 0.08]
} -result {1 1}

test solve-1.3 {the chosen R2/R1 stays near the first} -body {
    near [dict get $core r2_over_r1] [dict get $core first_ratio] 0.10
} -result 1

test solve-1.4 {R3 sets 0.600 V from the branch current by hand} -body {
    set vbe [giarb::tables::vbe $unit tt -temp 27 -ie $current]
    set r1 [dict get $core r1_ohm]
    set r2 [expr {[dict get $core r2_over_r1] * $r1}]
    set hand [expr {0.6 / ($vbe / $r2 + $vt * log(8) / $r1) / $r1}]
    puts "core: R3/R1 [format %.3f [dict get $core r3_over_r1]] against [format %.3f $hand] by hand"
    near [dict get $core r3_over_r1] $hand 0.06
} -result 1

test solve-1.5 {a factor of 2 in the PTAT current halves R1} -body {
    set doubled $target
    dict set doubled ptat_current [expr {2 * $current}]
    set other [giarb::core::solve $doubled $limits $unit]
    near [dict get $other r1_ohm] [expr {[dict get $core r1_ohm] / 2}] 0.03
} -result 1

# Headroom

set points [giarb::amp::points $core $limits]

test headroom-1.1 {every point holds the core and amplifier devices} -body {
    llength [giarb::amp::margins $target $points $tap $pair_fingers]
} -result [expr {[llength $points] * 8}]

test headroom-1.2 {a margin just past the least one turns it negative} -body {
    set rows [giarb::amp::margins $target $points $tap $pair_fingers]
    set least [lindex [giarb::amp::Least $rows] 6]
    set tight $target
    dict set tight headroom_margin [expr {[dict get $target headroom_margin] + $least + 0.001}]
    set again [lindex [giarb::amp::Least [giarb::amp::margins $tight $points $tap $pair_fingers]] 6]
    list [expr {$least >= 0 ? "holds" : "short"}] [expr {$again < 0 ? "short" : "holds"}]
} -result {holds short}

test headroom-1.3 {the least row is found in either order} -body {
    set a {c 27 1.2 M1 0.3 0.1 0.2}
    set b {c 27 1.2 tail 0.2 0.15 0.05}
    list [lindex [giarb::amp::Least [list $a $b]] 3] [lindex [giarb::amp::Least [list $b $a]] 3]
} -result {tail tail}

test headroom-1.4 {no rows is refused} -body {
    giarb::amp::Least {}
} -returnCodes error -match glob -result {*no headroom rows*}

test headroom-1.5 {an unknown kit stops the report} -body {
    giarb::tables::use nokit $tables
    giarb::amp::margins $target $points $tap $pair_fingers
} -returnCodes error -match glob -result {*nokit*} -cleanup {
    giarb::tables::use sky130A $tables
}

test headroom-1.6 {a missing table stops the report} -setup {
    set copy [file join $root build tests core missing_table]
    file delete -force $copy
    file mkdir [file join $copy sky130A]
    foreach file [glob -directory [file join $tables sky130A] *] {
        if {[file tail $file] ne "mos_sky130_fd_pr__nfet_01v8_lvt_ss.tbl"} {
            file link -symbolic [file join $copy sky130A [file tail $file]] $file
        }
    }
    giarb::tables::use sky130A $copy
    array unset giarb::core::vgs_cache
} -body {
    giarb::amp::margins $target $points $tap $pair_fingers
} -returnCodes error -match glob -result {*mos_sky130_fd_pr__nfet_01v8_lvt_ss.tbl not found*} -cleanup {
    giarb::tables::use sky130A $tables
    array unset giarb::core::vgs_cache
}

# Supply current estimate against a hand sum of five branches

test current-1.1 {five branch currents at the typical point} -body {
    set typical [dict get $core typical]
    set branch [lindex $typical 6]
    set vbe1 [lindex $typical 1]
    set hand [expr {$current + $vbe1 / ([dict get $core r2_over_r1] * [dict get $core r1_ohm])}]
    near $branch $hand 0.05
} -result 1

cleanupTests
