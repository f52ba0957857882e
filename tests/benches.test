# Plain benches

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set run_root [file join $root build tests benches]
set cases [file join $here cases benches]

set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::physics
package require giarb::ngspice
package require giarb::limits
package require giarb::benches

# Stop a run that hangs, the block's own runs later than the stand-ins
set time_limit 60
set block_time_limit 300

# Compare within an absolute tolerance
customMatch within [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}}]

# Read the limits through a fresh JSON copy
file delete -force $run_root
file mkdir $run_root
set limits_copy [file join $run_root limits.json]
set limits_ready [expr {![catch {
    exec python3 [file join $root giarb limits_json.py] \
        [file join $root signoff bgr_0v6.limits.toml] $limits_copy
    set limits [giarb::limits::load $limits_copy]
    set values [giarb::benches::values $limits]
    set cload [dict get [giarb::limits::spec $limits start] at cload]
} limits_message]}]
if {!$limits_ready} {
    puts "benches: $limits_message"
}
proc limits {} {
    global limits_ready limits_message
    if {!$limits_ready} {
        error $limits_message
    }
}

proc template {bench} {
    global root
    set channel [open [file join $root giarb benches $bench.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

# Read a bench as signoff gets it, filled from its template
proc bench_text {bench} {
    global values
    return [giarb::benches::fill [template $bench] $values]
}

# Find the load of the first row that reads a figure of the bench, or else
# the load of the start row
proc bench_cload {bench} {
    global limits cload
    foreach row [dict get $limits spec] {
        if {[string match $bench.* [dict get $row figure]] && [dict exists $row at cload]} {
            return [dict get $row at cload]
        }
    }
    return $cload
}

# Build a run deck as signoff does, with a stand-in cell or a netlist of the
# block from tests/cases/benches
proc bench_deck {bench cell temp vdd} {
    global cases
    set lines [split [bench_text $bench] \n]
    return [join [list \
        "* $bench on $cell at $temp C and $vdd V" \
        [giarb::ngspice::models sky130A tt] \
        ".option seed=1" \
        ".temp $temp" \
        ".param vdd=$vdd cload=[bench_cload $bench]" \
        ".include [file join $cases $cell.spice]" \
        {*}[lrange $lines 1 end]] \n]
}

# Run one deck in its own folder and keep its exit status and log
proc run_bench {bench cell temp vdd {time_limit ""}} {
    global run_root
    if {$time_limit eq ""} {
        set time_limit $::time_limit
    }
    limits
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH, so the $bench bench cannot be run"
        }
    }
    set name ${bench}_${cell}_${temp}_$vdd
    set folder [file join $run_root $name]
    giarb::ngspice::prepare $folder [bench_deck $bench $cell $temp $vdd]
    puts "benches: running $bench on $cell at $temp C and $vdd V in [file join build tests benches $name]"

    set previous [pwd]
    cd $folder
    try {
        set status [catch {
            exec timeout -k 5 $time_limit ngspice -b deck.sp >& ngspice.log
        } message options]
        set channel [open ngspice.log r]
        set log [read $channel]
        close $channel
    } finally {
        cd $previous
    }

    # Sort out the exit status
    set code 0
    if {$status} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} {
            error "ngspice failed on $name: $message"
        }
        set code [lindex $error 2]
        if {$code == 124 || $code == 137} {
            error "$name timed out after $time_limit s"
        }
    }
    return [dict create name $name status $code log $log]
}

# Sum up a run that a bench must void: its exit status, whether its log
# holds an Error line that matches the pattern, and whether it printed the
# figure all the same
proc voided {run pattern figure} {
    set log [dict get $run log]
    list [dict get $run status] [regexp -line "^Error: $pattern" $log] [regexp -line "^$figure = " $log]
}

# Count the lines of a run's log that say that a point is found again
proc retries {run bench} {
    regexp -all -line "^$bench: .* outside the rails, so the point is found again" [dict get $run log]
}

# Figures of a clean run, by name
proc figures {run names} {
    set name [dict get $run name]
    if {[dict get $run status] != 0} {
        error "ngspice exited with status [dict get $run status] on $name"
    }
    set found [dict create]
    foreach line [split [dict get $run log] \n] {
        if {[regexp -nocase {\m(error|aborted|fatal|singular|timestep too small)\M} $line]} {
            error "ngspice reported \"[string trim $line]\" on $name"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set found $figure $value
        }
    }
    set result {}
    foreach figure $names {
        if {![dict exists $found $figure]} {
            error "$name printed no $figure"
        }
        set value [dict get $found $figure]
        if {![giarb::physics::decimal $value]} {
            error "$name printed $figure = $value, not a number"
        }
        puts "benches: $name printed $figure = $value"
        lappend result $value
    }
    return $result
}

# Give the rms noise in uV of 4kTR through the pole of R and C, from 10 Hz
# to 100 kHz
proc rc_noise {ohms farads celsius} {
    set pi [expr {acos(-1)}]
    set kelvin [expr {$celsius + 273.15}]
    set tau [expr {$ohms * $farads}]
    set square [expr {2 * 1.380649e-23 * $kelvin / ($pi * $farads) \
        * (atan(2 * $pi * 100e3 * $tau) - atan(2 * $pi * 10 * $tau))}]
    return [expr {sqrt($square) * 1e6}]
}

# Temperatures that the log says were simulated
proc temperatures {run} {
    set result {}
    foreach {line celsius} [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} [dict get $run log]] {
        lappend result [expr {double($celsius)}]
    }
    return $result
}

# Box figure by hand of a stand-in VREF = 0.6 + sign * coefficient * T^2
proc box_tc {sign coefficient} {
    global limits
    lassign [giarb::limits::temperature_range $limits] low high
    set points {}
    for {set step 0} {$low + 15 * $step < $high} {incr step} {
        lappend points [expr {$low + 15 * $step}]
    }
    lappend points $high
    set vrefs {}
    foreach celsius $points {
        lappend vrefs [expr {0.6 + $sign * $coefficient * $celsius * $celsius}]
    }
    set sum 0.0
    foreach vref $vrefs {
        set sum [expr {$sum + $vref}]
    }
    set mean [expr {$sum / [llength $vrefs]}]
    set sorted [lsort -real $vrefs]
    set minimum [lindex $sorted 0]
    set maximum [lindex $sorted end]
    set tc [expr {($maximum - $minimum) / ($mean * ($high - $low)) * 1e6}]
    return [list [llength $points] $tc $minimum $maximum]
}

# Placeholders

test fill-1.1 {every placeholder takes its value} -body {
    giarb::benches::fill "let low = @TEMP_LOW@\nlet high = @TEMP_HIGH@ * @TEMP_LOW@\n" {TEMP_LOW -5 TEMP_HIGH 70}
} -result "let low = -5\nlet high = 70 * -5\n"

test fill-1.2 {a placeholder without a value is refused} -body {
    giarb::benches::fill "let load = @CLOAD_MAX@\nlet low = @TEMP_LOW@\n" {TEMP_LOW -5}
} -returnCodes error -result {unknown placeholder @CLOAD_MAX@}

test fill-1.3 {a placeholder left half written is refused} -body {
    giarb::benches::fill "let low = @TEMP_LOW@\nlet supply = @VDD_LOW\n" {TEMP_LOW -5 VDD_LOW 1}
} -returnCodes error -result {placeholder @VDD_LOW left after filling}

test fill-1.4 {a device reference of ngspice passes untouched} -body {
    giarb::benches::fill "let run_vdd = @vdd\[dc\]\n" {TEMP_LOW -5}
} -result "let run_vdd = @vdd\[dc\]\n"

test values-1.1 {values come from the corners and the start row} -setup limits -body {
    set expected [dict create]
    lassign [giarb::limits::temperature_range $limits] low high
    dict set expected TEMP_LOW $low
    dict set expected TEMP_HIGH $high
    lassign [giarb::limits::supply_range $limits] low high
    dict set expected VDD_LOW $low
    dict set expected VDD_HIGH $high
    dict set expected START_FLOOR [giarb::limits::bound $limits start min]
    dict set expected IDD_MAX [giarb::limits::bound $limits idd max]
    expr {[lsort -stride 2 $values] eq [lsort -stride 2 $expected]}
} -result 1

test values-1.2 {limits without the start row are refused} -setup limits -body {
    set rows {}
    foreach row [dict get $limits spec] {
        if {[dict get $row name] ne "start"} {
            lappend rows $row
        }
    }
    giarb::benches::values [dict replace $limits spec $rows]
} -returnCodes error -result {the limits hold no spec row "start"}

test values-1.3 {a start row without its min is refused} -setup limits -body {
    set rows {}
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq "start"} {
            dict unset row min
        }
        lappend rows $row
    }
    giarb::benches::values [dict replace $limits spec $rows]
} -returnCodes error -result {spec row start has no min}

# Emitter

test emit-1.1 {every bench is written with the title first and the generator second} -setup limits -body {
    set folder [file join $run_root emitted]
    set paths [giarb::benches::emit $limits $folder "tclsh tests/benches.test"]
    set problems {}
    foreach bench {op tc line startup psrr noise} {
        set path [file join $folder $bench.sp]
        if {$path ni $paths} {
            lappend problems "$bench.sp not written"
            continue
        }
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        set filled [split [giarb::benches::fill [template $bench] $values] \n]
        if {[lindex $lines 0] ne [lindex $filled 0]} {
            lappend problems "$bench.sp does not start with its title"
        }
        if {[lindex $lines 1] ne "* Generated by tclsh tests/benches.test from giarb/benches/$bench.sp; do not edit by hand."} {
            lappend problems "$bench.sp has \"[lindex $lines 1]\" as its second line"
        }
        if {[lrange $lines 2 end] ne [lrange $filled 1 end]} {
            lappend problems "$bench.sp differs from its filled template"
        }
    }
    set problems
} -output "*giarb: wrote [file join $run_root emitted op.sp]\n*" -match glob -result {}

test emit-1.2 {the start-up bench runs no optran command, where the op bench does} -body {
    set pattern {^\s*optran\M}
    list [regexp -line -nocase $pattern [template startup]] [regexp -line -nocase $pattern [template op]]
} -result {0 1}

# Read the decks of every bench, templates and written ones alike
proc decks {} {
    global root
    set result {}
    foreach path [lsort [glob [file join $root giarb benches *.sp] [file join $root benches *.sp]]] {
        set channel [open $path r]
        dict set result $path [read $channel]
        close $channel
    }
    return $result
}

# Give a time in microseconds, written as ngspice takes it with the suffix u
proc micro {text} {
    if {![regexp {^([0-9.]+)u$} $text -> value]} {
        error "\"$text\" is not a time in us"
    }
    return $value
}

test emit-1.3 {every bench finds its working point first in Giarb's own steps, and again only in finer ones} -body {
    set problems {}
    dict for {path text} [decks] {
        set lines [lmap line [regexp -all -inline -line {^\s*optran\M.*$} $text] {string trim $line}]
        if {![llength $lines]} {
            continue
        }
        set first [lindex $lines 0]
        if {$first ni [list $giarb::ngspice::working_point $giarb::ngspice::linear_point $giarb::ngspice::loop_point]} {
            lappend problems "[file tail $path] first runs \"$first\""
            continue
        }
        set step [lindex $first 4]
        foreach line [lrange $lines 1 end] {
            if {$line ne $first && !([lreplace $line 4 4 $step] eq $first && [micro [lindex $line 4]] < [micro $step])} {
                lappend problems "[file tail $path] tries again with \"$line\""
            }
        }
    }
    set problems
} -result {}

test emit-1.4 {every bench that finds a working point ramps its supply and holds every node to the rails} -body {
    set problems {}
    dict for {path text} [decks] {
        if {![regexp -line {^\s*optran\M} $text]} {
            continue
        }
        foreach pattern {
            {^vdd supply 0 }
            {^rramp supply vdd 10m\M}
            {^cramp vdd 0 100u$}
            {^\s*alter cramp = 50u$}
            {^\s*foreach node vref xdut.va xdut.vb xdut.vg xdut.ta xdut.tb$}
            {^let rail_low = -0.1$}
            {^\s*let rail_high = (run_vdd|supply) \+ 0.1$}
        } {
            if {![regexp -line $pattern $text]} {
                lappend problems "[file tail $path] has no line like $pattern"
            }
        }
    }
    set problems
} -result {}

# Operating point

test op-1.1 {op prints VREF and the supply current at 27 C and 1.2 V} -body {
    figures [run_bench op op_known 27 1.2] {vref idd_ua}
} -match glob -result {6.0*e-01 5.7*e+00}

test op-1.2 {op follows the run's temperature and supply} -body {
    lassign [figures [run_bench op op_known 125 1.32] {vref idd_ua}] vref idd
    list [expr {abs($vref - (0.6 + 20e-6 * 98)) < 1e-7}] [expr {abs($idd - 5.82) < 1e-4}]
} -result {1 1}

foreach {number cell current side} {
    1 op_idd_under 9.99e-6 under
    2 op_idd_over 10.01e-6 over
} {
    test op-3.$number "op reads the supply current of $cell on its side of the bound" -setup limits -body {
        set bound [giarb::limits::bound $limits idd max]
        set expected [expr {$current * 1e6}]
        if {($side eq "under") != ($expected < $bound) || abs($expected - $bound) > 0.02} {
            error "the stand-in draws $expected uA, not just $side $bound"
        }
        set idd [lindex [figures [run_bench op $cell 27 1.32] {vref idd_ua}] 1]
        list [expr {abs($idd - $expected) < 1e-4}] [expr {($idd < $bound) == ($side eq "under")}]
    } -result {1 1}
}

test op-2.1 {a VREF just under a tenth of the start floor voids the run} -setup limits -body {
    set floor [giarb::limits::bound $limits start min]
    if {!(0.0569 < $floor / 10 && $floor / 10 - 0.0569 < 2e-4)} {
        error "the stand-in sits at 0.0569 V, not just under a tenth of the $floor V floor"
    }
    set run [run_bench op op_dead_under 27 1.2]
    list [dict get $run status] \
        [regexp -line {^Error: VREF is 0.0569 V, under a tenth of the start floor} [dict get $run log]] \
        [regexp -line {^idd_ua = } [dict get $run log]]
} -result {1 1 0}

test op-2.2 {a VREF just over a tenth of the start floor passes} -setup limits -body {
    set floor [giarb::limits::bound $limits start min]
    if {!(0.0571 > $floor / 10 && 0.0571 - $floor / 10 < 2e-4)} {
        error "the stand-in sits at 0.0571 V, not just over a tenth of the $floor V floor"
    }
    lindex [figures [run_bench op op_dead_over 27 1.2] {vref idd_ua}] 0
} -match within -result {0.0571 1e-7}

# Temperature coefficient

foreach {number cell sign coefficient side} {
    1 tc_under_max_first -1 3.79e-7 under
    2 tc_over_max_first -1 3.80e-7 over
    3 tc_under_min_first 1 3.81e-7 under
    4 tc_over_min_first 1 3.82e-7 over
} {
    test tc-1.$number "tc gives the box figure of $cell" -setup limits -body {
        lassign [box_tc $sign $coefficient] count expected minimum maximum
        set bound [giarb::limits::bound $limits tc max]
        if {($side eq "under") != ($expected < $bound) || abs($expected / $bound - 1) > 0.01} {
            error "the stand-in gives $expected ppm/C, not just $side $bound"
        }
        set run [run_bench tc $cell 27 1.2]
        lassign [figures $run {tc_ppm vref_min vref_max}] tc vref_min vref_max
        list [llength [temperatures $run]] [expr {abs($tc - $expected) < 1e-4 * $expected}] \
            [expr {($tc < $bound) == ($side eq "under")}] \
            [expr {abs($vref_min - $minimum) < 1e-7}] [expr {abs($vref_max - $maximum) < 1e-7}]
    } -result {12 1 1 1 1}
}

test tc-2.1 {the sweep runs from the lowest to the highest corner temperature} -setup limits -body {
    set simulated [temperatures [run_bench tc tc_under_max_first 27 1.2]]
    lassign [giarb::limits::temperature_range $limits] low high
    list [expr {[lindex $simulated 0] == $low}] [expr {[lindex $simulated end] == $high}]
} -result {1 1}

test tc-3.1 {a VREF just under the start floor at one temperature gives the figure of a started block} -setup limits -body {
    set floor [giarb::limits::bound $limits start min]
    if {!(0.5699 < $floor && $floor - 0.5699 < 0.001)} {
        error "the stand-in dips to 0.5699 V, not just under the $floor V floor"
    }
    lindex [figures [run_bench tc tc_under_floor 27 1.2] {tc_ppm vref_min}] 1
} -match within -result {0.5699 1e-7}

test tc-3.2 {a VREF just over the start floor passes} -setup limits -body {
    set floor [giarb::limits::bound $limits start min]
    if {!(0.5701 > $floor && 0.5701 - $floor < 0.001)} {
        error "the stand-in dips to 0.5701 V, not just over the $floor V floor"
    }
    lindex [figures [run_bench tc tc_over_floor 27 1.2] {tc_ppm vref_min}] 1
} -match within -result {0.5701 1e-7}

# Line regulation

test line-1.1 {line gives the spread of a known supply slope over the supply range} -setup limits -body {
    lassign [giarb::limits::supply_range $limits] low high
    set run [run_bench line line_slope 27 1.2]
    lassign [figures $run {line_mv vref}] line vref
    list [expr {abs($line - 5 * ($high - $low)) < 1e-6}] [expr {abs($vref - 0.6) < 1e-7}] \
        [llength [temperatures $run]]
} -result {1 1 5}

test line-1.2 {line reads VREF at a supply off its grid and at the run's temperature} -setup limits -body {
    lassign [giarb::limits::supply_range $limits] low high
    set run [run_bench line line_slope 85 1.25]
    lassign [figures $run {line_mv vref}] line vref
    list [expr {abs($line - 5 * ($high - $low)) < 1e-6}] \
        [expr {abs($vref - (0.6 + 5e-3 * 0.05 + 10e-6 * 58)) < 1e-7}] [llength [temperatures $run]]
} -result {1 1 6}

foreach {number cell slope side} {
    1 line_under 8.3e-3 under
    2 line_over 8.4e-3 over
} {
    test line-3.$number "line reads the spread of $cell on its side of the bound" -setup limits -body {
        lassign [giarb::limits::supply_range $limits] low high
        set bound [giarb::limits::bound $limits line max]
        set expected [expr {$slope * ($high - $low) * 1e3}]
        if {($side eq "under") != ($expected < $bound) || abs($expected - $bound) > 0.02} {
            error "the stand-in spreads by $expected mV, not just $side $bound"
        }
        set spread [lindex [figures [run_bench line $cell 27 1.2] {line_mv vref}] 0]
        list [expr {abs($spread - $expected) < 1e-6}] [expr {($spread < $bound) == ($side eq "under")}]
    } -result {1 1}
}

test line-2.1 {a VREF just under the start floor at the lowest supply gives the spread of a started block} -setup limits -body {
    set floor [giarb::limits::bound $limits start min]
    if {!(0.5699 < $floor && $floor - 0.5699 < 0.001)} {
        error "the stand-in dips to 0.5699 V, not just under the $floor V floor"
    }
    lindex [figures [run_bench line line_under_floor 27 1.2] {line_mv vref}] 0
} -match within -result {30.1 1e-6}

test line-2.2 {a VREF just over the start floor at the lowest supply passes} -setup limits -body {
    set floor [giarb::limits::bound $limits start min]
    if {!(0.5701 > $floor && 0.5701 - $floor < 0.001)} {
        error "the stand-in dips to 0.5701 V, not just over the $floor V floor"
    }
    lindex [figures [run_bench line line_over_floor 27 1.2] {line_mv vref}] 0
} -match within -result {29.9 1e-6}

# Start-up

test startup-1.1 {settling from above is timed from the end of the ramp} -body {
    lassign [figures [run_bench startup startup_above 27 1.2] {vref_end settle_us}] vref settle
    list [expr {abs($vref - 0.6) < 1e-7}] [expr {abs($settle - 5 * log(0.2 / 0.01)) <= 0.2}]
} -result {1 1}

test startup-1.2 {settling from below is timed from the end of the ramp} -body {
    lassign [figures [run_bench startup startup_below 27 1.2] {vref_end settle_us}] vref settle
    list [expr {abs($vref - 0.6) < 1e-7}] [expr {abs($settle - 4 * log(0.3 / 0.01)) <= 0.2}]
} -result {1 1}

test startup-1.3 {a VREF that is in its band when the ramp ends settles in no time} -body {
    lindex [figures [run_bench startup startup_flat 27 1.2] {vref_end settle_us}] 1
} -match within -result {0 1e-12}

test startup-1.4 {the start-up run starts from zero without an operating point} -body {
    set log [dict get [run_bench startup startup_flat 27 1.2] log]
    list [string match "*Transient op*" $log] [string match "*Initial Transient Solution*" $log]
} -result {0 0}

# Output noise

# The plain stand-in is 60 kOhm with 10 pF at vref, fed 4 uA
test noise-1.1 {noise gives the thermal noise of the plain stand-in through its output pole} -setup limits -body {
    lassign [figures [run_bench noise noise_rc 27 1.2] {vn_uvrms vref}] noise vref
    set expected [rc_noise 60e3 [expr {[bench_cload noise] + 10e-12}] 27]
    puts [format "benches: by hand %.4f uV" $expected]
    list [expr {abs($noise / $expected - 1) < 0.03}] [expr {abs($vref - 0.24) < 1e-6}]
} -result {1 1}

test noise-1.2 {noise follows the run's temperature} -setup limits -body {
    set noise [lindex [figures [run_bench noise noise_rc 125 1.2] {vn_uvrms vref}] 0]
    set expected [rc_noise 60e3 [expr {[bench_cload noise] + 10e-12}] 125]
    puts [format "benches: by hand %.4f uV" $expected]
    expr {abs($noise / $expected - 1) < 0.03}
} -result 1

# Each stand-in amplifies the noise of 100 kOhm with 1 pF
foreach {number cell gain current side} {
    1 noise_under 11.54 0.52e-6 under
    2 noise_over 11.78 0.51e-6 over
} {
    test noise-2.$number "noise of $cell is read on its side of the bound" -setup limits -body {
        set bound [giarb::limits::bound $limits noise max]
        set expected [expr {$gain * [rc_noise 100e3 1e-12 27]}]
        if {($side eq "under") != ($expected < $bound) || abs($expected / $bound - 1) > 0.015} {
            error "the stand-in gives $expected uV, not just $side $bound"
        }
        lassign [figures [run_bench noise $cell 27 1.2] {vn_uvrms vref}] noise vref
        list [expr {abs($noise / $expected - 1) < 2e-3}] [expr {($noise < $bound) == ($side eq "under")}] \
            [expr {abs($vref - $gain * $current * 100e3) < 1e-6}]
    } -result {1 1 1}
}

# Supply rejection

foreach {number cell top side} {
    1 psrr_under 978.55e3 under
    2 psrr_over 1001.6e3 over
} {
    test psrr-1.$number "psrr of $cell is the divider's inverse ratio, on its side of the bound" -setup limits -body {
        set bound [giarb::limits::bound $limits psrr min]
        set expected [expr {20 * log10(($top + 10e3) / 10e3)}]
        if {($side eq "under") != ($expected < $bound) || abs($expected - $bound) > 0.2} {
            error "the stand-in gives $expected dB, not just $side $bound"
        }
        lassign [figures [run_bench psrr $cell 27 1.2] {psrr_db vref}] psrr vref
        list [expr {abs($psrr - $expected) < 0.1}] [expr {($psrr < $bound) == ($side eq "under")}] \
            [expr {abs($vref - 1.2 * 10e3 / ($top + 10e3)) < 1e-6}]
    } -result {1 1 1}
}

test psrr-2.1 {an output that the supply cannot reach voids the run} -setup limits -body {
    figures [run_bench psrr psrr_isolated 27 1.2] {psrr_db vref}
} -returnCodes error -match glob -result {*argument out of range for db* on psrr_psrr_isolated_27_1.2}

# Rails of the working point

# Each stand-in holds one node just past or just inside a rail at 1.2 V
set rails {
    rails_vref_low_out vref -0.101 out
    rails_vref_low_in vref -0.099 in
    rails_vref_high_out vref 1.301 out
    rails_vref_high_in vref 1.299 in
    rails_va_low_out xdut.va -0.101 out
    rails_va_low_in xdut.va -0.099 in
    rails_va_high_out xdut.va 1.301 out
    rails_va_high_in xdut.va 1.299 in
}

# Give the Error line of a point outside the rails, as each bench words it
proc rails_error {bench node volts} {
    set where [dict get {op "" tc " at -40 C" noise ""} $bench]
    set verb [dict get {op reaches tc reaches noise "is at"} $bench]
    return "[string map {. \.} $node] $verb $volts V$where, outside -0\\.1 V to VDD \\+ 0\\.1 V with VDD at 1\\.2 V"
}

set number 0
foreach {cell node volts side} $rails {
    incr number
    if {$side eq "in"} {
        continue
    }
    foreach {bench figure} {op idd_ua tc tc_ppm noise vn_uvrms} {
        test rails-1.$number.$bench "$bench voids a run whose $node sits at $volts V after one more try" -body {
            if {!($volts < -0.1 || $volts > 1.3) || min(abs($volts + 0.1), abs($volts - 1.3)) > 0.002} {
                error "$cell holds $node at $volts V, not just outside -0.1 to 1.3 V"
            }
            set run [run_bench $bench $cell 27 1.2]
            list {*}[voided $run [rails_error $bench $node $volts] $figure] [retries $run $bench]
        } -result {1 1 0 1}
    }
}

set number 0
foreach {cell node volts side} $rails {
    incr number
    if {$side eq "out"} {
        continue
    }
    foreach {bench figure} {op idd_ua tc tc_ppm noise vn_uvrms} {
        if {$bench eq "op" && $node eq "vref" && $volts < 0} {
            continue
        }
        test rails-2.$number.$bench "$bench gives its figure with $node at $volts V, on the first try" -body {
            if {$volts < -0.1 || $volts > 1.3 || min(abs($volts + 0.1), abs($volts - 1.3)) > 0.002} {
                error "$cell holds $node at $volts V, not just inside -0.1 to 1.3 V"
            }
            set run [run_bench $bench $cell 27 1.2]
            list [llength [figures $run $figure]] [retries $run $bench]
        } -result {1 0}
    }
}

# VREF just over -0.1 V passes the rails and meets the op bench's own guard
test rails-2.2.op {op voids a VREF of -0.099 V by a tenth of the start floor, not by the rails} -body {
    set run [run_bench op rails_vref_low_in 27 1.2]
    list {*}[voided $run {VREF is -0.099 V, under a tenth of the start floor} idd_ua] [retries $run op]
} -result {1 1 0 0}

test rails-3.1 {tc voids a point that starts outside the rails and comes back inside by the end of the run} -body {
    set run [run_bench tc rails_vref_early 27 1.2]
    voided $run [rails_error tc vref 1.301] tc_ppm
} -result {1 1 0}

test rails-3.2 {tc voids a point that starts inside the rails and leaves them by the end of the run} -body {
    set run [run_bench tc rails_vref_late 27 1.2]
    voided $run [rails_error tc vref 1.301] tc_ppm
} -result {1 1 0}

# The stand-in latches at its working point only with the faster ramp, so
# tc finds every temperature again
foreach {bench names tries} {op {vref idd_ua} 1 tc {vref_min tc_ppm} 12 noise {vref vn_uvrms} 1} {
    test rails-4.1.$bench "$bench gives the figure of a point that the second try finds inside the rails" -body {
        set run [run_bench $bench rails_retry 27 1.2]
        list [expr {abs([lindex [figures $run $names] 0] - 0.6) < 1e-6}] [retries $run $bench]
    } -result [list 1 $tries]
}

foreach {bench figure} {op idd_ua tc tc_ppm noise vn_uvrms} {
    test rails-5.1.$bench "$bench voids a run that has no va" -body {
        voided [run_bench $bench rails_no_va 27 1.2] {the run has no node xdut\.va to hold to the rails} $figure
    } -result {1 1 0}
}

# Started block

foreach {number cell amps} {
    1 started_idd_under 0.99
    2 started_idd_over 1.01
} {
    test started-1.$number "tc judges a block that draws $amps uA against a tenth of the idd row's max" -setup limits -body {
        set bound [expr {[giarb::limits::bound $limits idd max] / 10.0}]
        if {abs($amps - $bound) > 0.02} {
            error "$cell draws $amps uA, not just past $bound uA"
        }
        set run [run_bench tc $cell 27 1.2]
        set pattern "the block draws $amps uA at -40 C, under the [format %g $bound] uA of a dead block, so it has not started"
        list [expr {$amps < $bound}] {*}[voided $run $pattern tc_ppm]
    } -result [expr {$amps < 1 ? {1 1 1 0} : {0 0 0 1}}]
}

foreach {number cell high low apart} {
    1 started_ta_over ta tb 0.051
    2 started_tb_over tb ta 0.051
    3 started_ta_under ta tb 0.049
    4 started_tb_under tb ta 0.049
} {
    test started-2.$number "tc judges taps $apart V apart with $high above $low against 50 mV" -body {
        set run [run_bench tc $cell 27 1.2]
        set pattern "the taps are $apart V apart at -40 C, over 0.05 V, so the amplifier does not hold them"
        voided $run $pattern tc_ppm
    } -result [expr {$apart > 0.05 ? {1 1 0} : {0 0 1}}]
}

foreach {bench where figure} {
    tc " at -40 C" tc_ppm
    line " at 1.08 V" line_mv
    psrr "" psrr_db
    noise "" vn_uvrms
} {
    test started-3.$bench "$bench voids a block that has not started" -body {
        set run [run_bench $bench not_started 27 1.2]
        voided $run "the block draws \\S+ uA$where, under the 1 uA of a dead block, so it has not started" $figure
    } -result {1 1 0}
}

test started-4.1 {tc gives the figure of a started block at the wrong VREF} -setup limits -body {
    lassign [giarb::limits::temperature_range $limits] low high
    set run [run_bench tc tc_wrong_vref 27 1.2]
    lassign [figures $run {tc_ppm vref_min vref_max}] tc vref_min vref_max
    set middle [expr {($low + $high) / 2.0}]
    set expected [expr {10e-6 * ($high - $low) / (0.53 * ($high - $low)) * 1e6}]
    list [expr {abs($tc - $expected) < 1e-4 * $expected}] \
        [expr {abs($vref_min - (0.53 + 10e-6 * ($low - $middle))) < 1e-7}] \
        [expr {abs($vref_max - (0.53 + 10e-6 * ($high - $middle))) < 1e-7}]
} -result {1 1 1}

# The block's own netlist

test block-1.1 {tc on the block with the pnp tile's emitter resistors prints a figure only from a point inside the rails} -setup limits -body {
    set run [run_bench tc bgr_0v6_emitter_r 27 1.2 $block_time_limit]
    set log [dict get $run log]
    set points [regexp -all -inline -line {^tc: VREF is (\S+) V at (\S+) C$} $log]
    puts "benches: [retries $run tc] points of bgr_0v6_emitter_r found again"
    if {[dict get $run status]} {
        puts "benches: [lindex [regexp -inline -line {^Error: .*$} $log] 0]"
        if {[voided $run {\S+ reaches \S+ V at \S+ C, outside -0\.1 V to VDD \+ 0\.1 V} tc_ppm] eq {1 1 0}} {
            return voided
        }
        return "voided without its Error line"
    }
    set tc [lindex [figures $run {tc_ppm vref_min vref_max}] 0]
    set plausible [expr {[llength $points] == 36 && $tc < 2 * [giarb::limits::bound $limits tc max]}]
    foreach {-> volts celsius} $points {
        set plausible [expr {$plausible && abs($volts - 0.6) < 0.03}]
    }
    if {$plausible} {
        return "plausible figure"
    }
    return "a figure of $tc ppm/C from [expr {[llength $points] / 3}] points"
} -match regexp -result {^(voided|plausible figure)$}

test block-1.2 {tc on the block with R2A and R2B 20 % high prints a figure far above the tc row's max} -setup limits -body {
    set run [run_bench tc bgr_0v6_r2_high 27 1.2 $block_time_limit]
    lassign [figures $run {tc_ppm vref_min vref_max}] tc vref_min vref_max
    list [expr {$tc > 2 * [giarb::limits::bound $limits tc max]}] [expr {$vref_min > 0.5 && $vref_max < 0.57}]
} -result {1 1}

cleanupTests
