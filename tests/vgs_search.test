# VGS search

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::tables
package require giarb::core
namespace import ::giarb::tables::mos ::giarb::tables::vgs_for

set tables [file join $root build tables]
set cases [file join $root tests cases vgs_search]
set scratch [file join $root build tests vgs_search]
if {![file exists [file join $tables sky130A runs.txt]]} {
    puts "vgs_search: [file join $tables sky130A runs.txt] is missing, run make tables first"
    exit 1
}
giarb::tables::use sky130A $tables

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt

# Bisect 24 times from 0.05 to 1.15 V on mos, as the sizing did before vgs_for
proc bisect {device corner density args} {
    set low 0.05
    set high 1.15
    set at_high [dict get [mos $device $corner {*}$args -vgs $high] id_w]
    if {$density <= 0 || $density > $at_high} {
        error "$device at $corner cannot carry [format %.3g $density] A/um within VGS of $high V ($args)"
    }
    for {set step 0} {$step < 24} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set value [dict get [mos $device $corner {*}$args -vgs $middle] id_w]
        if {$value < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc current {device corner vgs args} {
    dict get [mos $device $corner {*}$args -vgs $vgs] id_w
}

# Search the kit's tables against the bisection

# The densities are those of gate voltages from weak to strong inversion,
# each off the tables' 10 mV grid, so that the blend along the sweep counts.
# Each answer must lie within 0.1 mV of the bisection's, and mos must give
# the density back at it to one part in a billion.
foreach {name device} [list pfet $pfet nfet $nfet] {
    foreach corner {tt ss ff sf fs} {
        test grid-$name-$corner "$name at $corner: the bisection's VGS and the density back" -body {
            set worst 0.0
            set worst_back 0.0
            set points 0
            foreach temp {-40 27 80 125} {
                foreach length {1 3 8} {
                    foreach vds {0.1 0.45} {
                        set options [list -temp $temp -l $length -vds $vds]
                        foreach vgs {0.1234 0.2857 0.4321 0.6149 0.8765 1.0833} {
                            set density [current $device $corner $vgs {*}$options]
                            set found [vgs_for $device $corner $density {*}$options]
                            set old [bisect $device $corner $density {*}$options]
                            set back [current $device $corner $found {*}$options]
                            set worst [expr {max($worst, abs($found - $old))}]
                            set worst_back [expr {max($worst_back, abs($back / $density - 1))}]
                            incr points
                        }
                    }
                }
            }
            puts [format "vgs_search: %s at %s, %d points, at most %.2g V from the bisection, density back within %.1e" \
                $name $corner $points $worst $worst_back]
            list [expr {$worst < 1e-4}] [expr {$worst_back < 1e-9}]
        } -result {1 1}
    }
}

# Limits of the search

set options {-temp 27 -l 1 -vds 0.3}
set floor $giarb::tables::vgs_floor
set ceiling $giarb::tables::vgs_ceiling

test floor-1.1 {a density under the floor's current gives the floor, as the bisection nearly did} -body {
    set density [expr {0.9 * [current $nfet tt $floor {*}$options]}]
    set found [vgs_for $nfet tt $density {*}$options]
    list $found [expr {abs($found - [bisect $nfet tt $density {*}$options]) < 1e-4}]
} -result [list $floor 1]

test floor-1.2 {a density just over the floor's current gives a VGS just over the floor} -body {
    set density [expr {1.001 * [current $nfet tt $floor {*}$options]}]
    set found [vgs_for $nfet tt $density {*}$options]
    expr {$found > $floor && $found < $floor + 1e-3}
} -result 1

test ceiling-1.1 {the ceiling's own current is carried at the ceiling} -body {
    set found [vgs_for $pfet ss [current $pfet ss $ceiling {*}$options] {*}$options]
    expr {abs($found - $ceiling) < 1e-9}
} -result 1

test ceiling-1.2 {a density just over the ceiling's current is refused} -body {
    vgs_for $pfet ss [expr {1.000001 * [current $pfet ss $ceiling {*}$options]}] {*}$options
} -returnCodes error -match glob -result "$pfet at ss cannot carry * A/um within VGS of 1.15 V (-temp 27 -l 1 -vds 0.3)"

test refuse-1.1 {a density of zero is refused} -body {
    vgs_for $nfet tt 0 {*}$options
} -returnCodes error -result "$nfet at tt cannot carry 0 A/um within VGS of 1.15 V (-temp 27 -l 1 -vds 0.3)"

test refuse-1.2 {a negative density is refused} -body {
    vgs_for $nfet tt -1e-9 {*}$options
} -returnCodes error -result "$nfet at tt cannot carry -1e-09 A/um within VGS of 1.15 V (-temp 27 -l 1 -vds 0.3)"

test refuse-1.3 {a density that is a word is refused} -body {
    vgs_for $nfet tt abc {*}$options
} -returnCodes error -result "the current density of $nfet at tt must be a number, got \"abc\""

test refuse-1.4 {a density in hex is refused} -body {
    vgs_for $nfet tt 0x10 {*}$options
} -returnCodes error -result "the current density of $nfet at tt must be a number, got \"0x10\""

test refuse-1.5 {a device that does not exist is refused} -body {
    vgs_for nokit tt 1e-8 {*}$options
} -returnCodes error -match glob -result "unknown device \"nokit\": expected one of *"

test refuse-1.6 {a corner that does not exist is refused} -body {
    vgs_for $nfet nokit 1e-8 {*}$options
} -returnCodes error -result "unknown corner \"nokit\": expected one of tt ss ff sf fs"

test refuse-1.7 {a query without -vds is refused} -body {
    vgs_for $nfet tt 1e-8 -temp 27 -l 1
} -returnCodes error -result "-vds is missing"

test refuse-1.8 {a gm/ID is not an option of the search} -body {
    vgs_for $nfet tt 1e-8 {*}$options -gmid 15
} -returnCodes error -match glob -result "unknown option \"-gmid\": *"

test refuse-1.9 {a temperature past the table is refused} -body {
    vgs_for $nfet tt 1e-8 -temp 126 -l 1 -vds 0.3
} -returnCodes error -match glob -result "temperature 126 is outside the table's -40* to 125* (*)"

test core-1.1 {vgs_at gives the search's answer} -body {
    expr {[giarb::core::vgs_at $pfet sf 1e-8 {*}$options] == [vgs_for $pfet sf 1e-8 {*}$options]}
} -result 1

# Sweeps on grids of their own

# At 0 C the step from 0.4 to 0.8 V rises from 10 nA/um to 1 uA/um on a log
# scale and the step below it from zero on a linear one. At 50 C both sweeps
# weigh half, and 100 nA/um sits at 0.6 V on either. At 1 V the 0 C sweep is
# half-way up its step and the 100 C sweep a third of the way.
giarb::tables::use sky130A $cases
set case_options {-l 1 -vds 0.2}

foreach {name density temp expected} [list \
    case-1.1 1e-7 0 0.6 \
    case-1.2 5e-9 0 0.2 \
    case-1.3 1e-9 0 $floor \
    case-1.4 1e-7 100 0.6 \
    case-1.5 1e-7 50 0.6 \
    case-1.6 [expr {0.5 * (sqrt(1e-6 * 1e-5) + 10 ** (-17 / 3.0))}] 50 1.0] {
    test $name "[format %.3g $density] A/um at $temp C is carried at $expected V" -body {
        expr {abs([vgs_for $nfet tt $density -temp $temp {*}$case_options] - $expected) < 1e-12}
    } -result 1
}

test case-2.1 {between the sweeps' own grids the search follows the bisection} -body {
    set worst 0.0
    foreach temp {20 50 90} {
        foreach vgs {0.1 0.35 0.5 0.85 0.95 1.1} {
            set density [current $nfet tt $vgs -temp $temp {*}$case_options]
            set found [vgs_for $nfet tt $density -temp $temp {*}$case_options]
            set worst [expr {max($worst, abs($found - [bisect $nfet tt $density -temp $temp {*}$case_options]))}]
        }
    }
    puts [format "vgs_search: the test table, at most %.2g V from the bisection" $worst]
    expr {$worst < 1e-4}
} -result 1

test case-3.1 {a sweep whose VGS does not rise is refused} -setup {
    set channel [open [file join $cases sky130A mos_${nfet}_tt.tbl] r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [lreplace $lines end-2 end-1 [lindex $lines end-1] [lindex $lines end-2]]
    file delete -force $scratch
    file mkdir [file join $scratch sky130A]
    set channel [open [file join $scratch sky130A mos_${nfet}_tt.tbl] w]
    puts $channel [join $lines \n]
    close $channel
    giarb::tables::use sky130A $scratch
} -body {
    vgs_for $nfet tt 1e-7 -temp 50 {*}$case_options
} -cleanup {
    giarb::tables::use sky130A $cases
} -returnCodes error -match glob -result "the VGS of the sweep at 100.0 1.0 0.0 0.2 does not rise (*/mos_${nfet}_tt.tbl)"

giarb::tables::use sky130A $tables

cleanupTests
