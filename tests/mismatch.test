# VREF mismatch budget

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::target
package require giarb::limits
package require giarb::characterise
package require giarb::noise
package require giarb::mismatch
package require giarb::bgr

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set small sky130_fd_pr__pnp_05v5_W0p68L0p68
set large sky130_fd_pr__pnp_05v5_W3p40L3p40
set segment sky130_fd_pr__res_xhigh_po_0p69
set cases [file join $here cases mismatch]
set scratch [file join $root build tests mismatch]
file delete -force $scratch
file mkdir $scratch

# Read the built tables, the limits copy, the target and the sizing
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path $sizing_path] {
    if {![file exists $needed]} {
        puts "mismatch: $needed is missing, run make tables size first"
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

# Read one line's sigma from a budget
proc line {budget name} {
    foreach line [dict get $budget lines] {
        if {[dict get $line name] eq $name} {
            return [dict get $line sigma]
        }
    }
    error "the budget has no line $name"
}

# Run a body on another folder of tables, then go back to the built ones
proc with_tables {folder body} {
    giarb::tables::use sky130A $folder
    try {
        return [uplevel 1 $body]
    } finally {
        giarb::tables::use sky130A $::tables
    }
}

# Link the built tables into a scratch folder, leaving one out or writing
# it afresh, so that a budget can be run on a table that is missing or garbled
proc tables_without {name table {text ""}} {
    global tables scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir [file join $folder sky130A]
    foreach path [glob -directory [file join $tables sky130A] *] {
        if {[file tail $path] ne $table} {
            file link -symbolic [file join $folder sky130A [file tail $path]] $path
        }
    }
    if {$text ne ""} {
        set channel [open [file join $folder sky130A $table] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

# Sum in power

test sum-1.1 {two unequal lines sum in power, each with its share} -body {
    set result [giarb::mismatch::sum {R2A 3e-3 M2 4e-3}]
    puts [format "mismatch: 3 and 4 mV sum to %.3f mV" [expr {1e3 * [dict get $result total]}]]
    list [format %.6f [dict get $result total]] [format %.2f [dict get $result shares R2A]] [format %.2f [dict get $result shares M2]]
} -result {0.005000 0.36 0.64}

test sum-1.2 {the same lines in the other order give the same total and shares} -body {
    set result [giarb::mismatch::sum {M2 4e-3 R2A 3e-3}]
    list [format %.6f [dict get $result total]] [format %.2f [dict get $result shares R2A]] [format %.2f [dict get $result shares M2]]
} -result {0.005000 0.36 0.64}

test sum-1.3 {a line that is not a sigma is refused} -body {
    giarb::mismatch::sum {M2 4e-3 R2A x}
} -returnCodes error -result {sum: line R2A has "x", not a sigma}

test sum-1.4 {a negative sigma is refused} -body {
    giarb::mismatch::sum {M2 -4e-3}
} -returnCodes error -result {sum: line M2 has "-4e-3", not a sigma}

# Resistor strings

test string-1.1 {four segments in series average to half a segment, two in parallel to its root of two} -body {
    list [format %.6f [giarb::mismatch::string_sigma {1 1 1 1} 0.02]] [format %.6f [giarb::mismatch::string_sigma {2} 0.02]]
} -result {0.010000 0.014142}

# Groups 1 1 2 3 are 2 + 1/2 + 1/3 units whose variance is 2 + 1/8 + 1/27
# units squared times the segment's
test string-1.2 {a string of singles and parallel groups against the hand sum} -body {
    set hand [expr {0.02 * sqrt(2 + 1 / 8.0 + 1 / 27.0) / (2 + 1 / 2.0 + 1 / 3.0)}]
    near [giarb::mismatch::string_sigma {1 1 2 3} 0.02] $hand 1e-12
} -result 1

test string-1.3 {a group of no segments is refused} -body {
    giarb::mismatch::string_sigma {1 0 1} 0.02
} -returnCodes error -result {string_sigma: a group of "0" segments}

# Gains against a solve of the core's own equations

# Solve a Banba core of ideal pnps for VREF with each source of mismatch:
# M2 and M3 against M1 (m2, m3), the pair's offset at the taps (vos), the
# VBE errors of Q1 and Q2 (e1, e2) and each resistor. The pair holds the taps
# equal less the offset, and the loop sets I2 to m2 times I1.
proc banba {settings} {
    dict with settings {}
    set r2a [expr {$r2at + $r2ab}]
    set r2b [expr {$r2bt + $r2bb}]
    set ka [expr {$r2ab / $r2a}]
    set kb [expr {$r2bb / $r2b}]
    set residual {{q1} {
        upvar 1 vt vt is is units units r1 r1 r2a r2a r2b r2b ka ka kb kb m2 m2 vos vos e1 e1 e2 e2
        set va [expr {$vt * log($q1 / $is) + $e1}]
        set vb [expr {($ka * $va - $vos) / $kb}]
        set low -30.0
        set high -5.0
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {($low + $high) / 2}]
            set current [expr {exp($middle)}]
            if {$r1 * $current + $vt * log($current / ($units * $is)) + $e2 > $vb} {
                set high $middle
            } else {
                set low $middle
            }
        }
        set current [expr {exp(($low + $high) / 2)}]
        return [list [expr {$current + $vb / $r2b - $m2 * ($q1 + $va / $r2a)}] $va $vb $current]
    }}
    set low [expr {log(1e-8)}]
    set high [expr {log(1e-5)}]
    set sign [expr {[lindex [apply $residual [expr {exp($low)}]] 0] > 0}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {([lindex [apply $residual [expr {exp($middle)}]] 0] > 0) == $sign} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set q1 [expr {exp(($low + $high) / 2)}]
    lassign [apply $residual $q1] - va vb current
    set branch [expr {$q1 + $va / $r2a}]
    return [dict create vref [expr {$m3 * $r3 * $branch}] q1 $q1 va $va ptat $current branch $branch]
}

# Build the core at 0.4 uA a branch with the sized ratios, and the operating
# point that giarb::noise::transfers reads
set vt [giarb::physics::thermal_voltage 27]
set ptat 0.4e-6
set nominal [dict create vt $vt units 8 is [expr {$ptat / exp(0.717 / $vt)}] \
    r1 [expr {$vt * log(8) / $ptat}] m2 1.0 m3 1.0 vos 0.0 e1 0.0 e2 0.0]
dict set nominal r2at [expr {(1 - 0.756) * 9.04 * [dict get $nominal r1]}]
dict set nominal r2ab [expr {0.756 * 9.04 * [dict get $nominal r1]}]
dict set nominal r2bt [dict get $nominal r2at]
dict set nominal r2bb [dict get $nominal r2ab]
dict set nominal r3 [expr {4.44 * [dict get $nominal r1]}]
set solved [banba $nominal]
set r2 [expr {9.04 * [dict get $nominal r1]}]
set re [expr {$vt / [dict get $solved ptat]}]
set op [dict create r1 [dict get $nominal r1] r2 $r2 r3 [dict get $nominal r3] tap 0.756 re2 $re \
    za [expr {1.0 / (1.0 / $r2 + 1.0 / $re)}] zb [expr {1.0 / (1.0 / $r2 + 1.0 / ([dict get $nominal r1] + $re))}]]
set gains [giarb::noise::transfers $op]

# Move one setting by a small step both ways and return the change of VREF per step
proc moved {key step {scale 0}} {
    global nominal
    set result {}
    foreach sign {1 -1} {
        set settings $nominal
        if {$scale} {
            dict set settings $key [expr {[dict get $nominal $key] * (1 + $sign * $step)}]
        } else {
            dict set settings $key [expr {[dict get $nominal $key] + $sign * $step}]
        }
        lappend result [dict get [banba $settings] vref]
    }
    return [expr {([lindex $result 0] - [lindex $result 1]) / (2 * $step)}]
}

proc compare {label solved predicted} {
    puts [format "mismatch: %-10s dVREF per unit %.5g from the solve, %.5g from the gains" $label $solved $predicted]
    near [expr {abs($solved)}] [expr {abs($predicted)}] 0.005
}

test gain-1.1 {the solve holds the nominal core: the PTAT current and va} -body {
    list [format %.4g [dict get $solved ptat]] [format %.4f [dict get $solved va]]
} -result {4e-07 0.7170}

test gain-1.2 {M2 and M3 against M1 reach vref through vb and directly} -body {
    set branch [dict get $solved branch]
    list [compare M2 [moved m2 1e-4] [expr {[dict get $gains into_vb] * $branch}]] \
        [compare M3 [moved m3 1e-4] [expr {[dict get $gains into_vref] * $branch}]]
} -result {1 1}

# An error of M1 alone lowers both ratios, m2 and m3 at 1 / (1 + e)
test gain-1.3 {M1 reaches vref through va} -body {
    set moves {}
    foreach sign {1 -1} {
        set settings $nominal
        dict set settings m2 [expr {1.0 / (1 + $sign * 1e-4)}]
        dict set settings m3 [expr {1.0 / (1 + $sign * 1e-4)}]
        lappend moves [dict get [banba $settings] vref]
    }
    compare M1 [expr {([lindex $moves 0] - [lindex $moves 1]) / 2e-4}] \
        [expr {[dict get $gains into_va] * [dict get $solved branch]}]
} -result 1

test gain-1.4 {the pair's offset reaches vref through the taps} -body {
    compare offset [moved vos 1e-5] [dict get $gains at_input]
} -result 1

test gain-1.5 {Q1 moves va through its emitter resistance, Q2 the current of R1} -body {
    list [compare Q1 [moved e1 1e-5] [expr {[dict get $gains into_va] / $re}]] [compare Q2 [moved e2 1e-5] [dict get $gains R1]]
} -result {1 1}

test gain-1.6 {each resistor moves vref by the voltage across it through its gain, a tap part through both paths} -body {
    set va [dict get $solved va]
    set result {}
    foreach {key name across} [list r1 R1 [expr {[dict get $solved ptat] * [dict get $nominal r1]}] \
            r2at "R2A top" [expr {0.244 * $va}] r2ab "R2A bottom" [expr {0.756 * $va}] \
            r2bt "R2B top" [expr {0.244 * $va}] r2bb "R2B bottom" [expr {0.756 * $va}]] {
        lappend result [compare $name [moved $key 1e-4 1] [expr {[dict get $gains $name] * $across}]]
    }
    lappend result [compare R3 [moved r3 1e-4 1] [dict get $solved vref]]
} -result {1 1 1 1 1 1}

# Entries and tables

test entry-1.1 {a length that was not sampled has no mismatch entry} -body {
    giarb::tables::vgs_sigma $nfet tt -temp 27 -l 2 -id_w 1e-8
} -returnCodes error -match glob -result "no mismatch entry for $nfet at L 2 um in *mismatch_${nfet}_tt.tbl (lengths 1.0, 4.0)"

test entry-1.2 {a pair at a length that was not sampled fails the budget, naming the device} -body {
    set faulted $sizing
    dict set faulted pair length 2
    puts "mismatch: budget with the pair at L 2"
    giarb::mismatch::budget $faulted $target $limits
} -returnCodes error -match glob -result "no mismatch entry for $nfet at L 2 um*"

test entry-1.3 {a pnp unit without its mismatch table fails the budget, not a zero} -body {
    set folder [tables_without no_pnp mismatch_${small}_tt.tbl]
    puts "mismatch: budget without the table of $small"
    with_tables $folder {giarb::mismatch::budget $sizing $target $limits}
} -returnCodes error -match glob -result "no mismatch entry for $small at tt: table *mismatch_${small}_tt.tbl not found*"

test entry-1.4 {a garbled resistor table fails the budget} -body {
    set folder [tables_without garbled_res mismatch_${segment}_tt.tbl \
        "# kit sky130A\n# temp_c 27\n# columns l_um r_mean_ohm sigma_r_rel\n10 3.2e+04 0.0185\n20 6.3e+04 O.0124\n"]
    puts "mismatch: budget with a garbled table of $segment"
    with_tables $folder {giarb::mismatch::budget $sizing $target $limits}
} -returnCodes error -match glob -result {*mismatch_sky130_fd_pr__res_xhigh_po_0p69_tt.tbl:5: unreadable value "O.0124"}

test entry-1.5 {a device outside the characterisation has no mismatch entry} -body {
    giarb::tables::vgs_sigma sky130_fd_pr__nfet_01v8 tt -temp 27 -l 1 -id_w 1e-8
} -returnCodes error -match glob -result {no mismatch entry for sky130_fd_pr__nfet_01v8 at tt: table * not found*}

test table-1.1 {a garbled sigma is refused with its file and line} -body {
    with_tables [file join $cases tables] {giarb::tables::vgs_sigma $nfet tt -temp 27 -l 1 -id_w 1e-9}
} -returnCodes error -match glob -result {*mismatch_sky130_fd_pr__nfet_01v8_lvt_tt.tbl:11: unreadable value "2.7e-0x"}

test table-1.2 {a sigma of zero is refused, since it would hide the device's mismatch} -body {
    with_tables [file join $cases tables] {giarb::tables::vgs_sigma $pfet tt -temp 27 -l 8 -id_w 5e-9}
} -returnCodes error -match glob -result "*a mismatch sigma of $pfet at or below zero"

test table-1.3 {samples at another temperature are refused} -body {
    with_tables [file join $cases tables] {giarb::tables::vbe_sigma $large tt -temp 27 -ie 1e-7}
} -returnCodes error -match glob -result "no mismatch entry for $large at 27 C: the samples in * are at 50 C"

test table-1.4 {a table of another kit is refused} -body {
    with_tables [file join $cases tables] {giarb::tables::resistor_sigma sky130_fd_pr__res_xhigh_po_0p35 tt -temp 27 -l 10}
} -returnCodes error -match glob -result {*the table is not of kit sky130A}

# The case's variance is 4e-3 um over L, so L 16 gives 2.5e-4 exactly
test table-1.5 {the segment's variance is interpolated in 1/L, which holds the area law} -body {
    with_tables [file join $cases tables] {
        format %.7f [giarb::tables::resistor_sigma $segment tt -temp 27 -l 16]
    }
} -result 0.0158114

test table-1.6 {a length outside the samples is refused} -body {
    with_tables [file join $cases tables] {giarb::tables::resistor_sigma $segment tt -temp 27 -l 25}
} -returnCodes error -match glob -result {length 25 is outside the table's 10.0 to 20.0*}

# Hand Pelgrom figure

# Take the constant from the samples at one of their densities, as sigma
# times the root of one finger's area, and scale it to one side of the pair
test pelgrom-1.1 {the input pair's line against a hand Pelgrom figure from the measured constant} -body {
    set budget [giarb::mismatch::budget $sizing $target $limits]
    set corner [giarb::core::Nominal $limits]
    set op [giarb::noise::operating_point $sizing $target $corner 27 0.0]
    set constant [expr {[giarb::tables::vgs_sigma $nfet tt -temp 27 -l 1 -id_w 1e-9] * sqrt(4.0 * 1.0)}]
    set area [expr {4.0 * [dict get $sizing pair fingers] * [dict get $sizing pair length]}]
    set gain [expr {[dict get $op r3] / ([dict get $op tap] * ([dict get $op zb] - [dict get $op za]))}]
    set hand [expr {$gain * $constant / sqrt($area)}]
    set found [line $budget "pair, output side"]
    puts [format "mismatch: constant %.3f mV um, pair side of %g um^2, gain %.2f: %.3f mV by hand, %.3f mV in the budget" \
        [expr {1e3 * $constant}] $area $gain [expr {1e3 * $hand}] [expr {1e3 * $found}]]
    near $found $hand 0.08
} -result 1

# Budget as built

test budget-1.1 {the total is the power sum of every line, with a line for each device of the core} -body {
    set budget [giarb::mismatch::budget $sizing $target $limits]
    set power 0.0
    set names {}
    foreach line [dict get $budget lines] {
        set power [expr {$power + [dict get $line sigma] ** 2}]
        lappend names [dict get $line name]
    }
    puts [format "mismatch: %d lines, %.2f mV of sigma, %.1f mV of 3 sigma" [llength $names] \
        [expr {1e3 * [dict get $budget sigma]}] [expr {1e3 * [dict get $budget three_sigma]}]]
    set missing {}
    foreach name {M1 M2 M3 "pair, mirror side" "pair, output side" "load, diode" "load, output side" Q1 Q2 \
            R1 "R2A top" "R2A bottom" "R2B top" "R2B bottom" R3 "series device"} {
        if {$name ni $names} {
            lappend missing $name
        }
    }
    list [near [dict get $budget sigma] [expr {sqrt($power)}] 1e-12] $missing
} -result {1 {}}

test budget-1.2 {four times the resistor area halves the resistor group} -body {
    set before [giarb::mismatch::budget $sizing $target $limits]
    set after [giarb::mismatch::budget $sizing $target $limits -resistor_area 4]
    format %.4f [expr {[dict get $after group_sigmas resistor] / [dict get $before group_sigmas resistor]}]
} -result 0.5000

test budget-1.3 {an unknown lever is refused} -body {
    giarb::mismatch::budget $sizing $target $limits -cascode_area 4
} -returnCodes error -match glob -result {budget: unknown option "-cascode_area"*}

test budget-1.4 {a lever that is not a number above zero is refused} -body {
    giarb::mismatch::budget $sizing $target $limits -pair_area 0
} -returnCodes error -result {budget: -pair_area must be a number above zero, got "0"}

test cheapest-1.1 {the cheapest path drops a lever that leaves the mismatch tables and goes on} -body {
    puts "mismatch: walking the cheapest path to the end of every lever"
    set steps [giarb::mismatch::cheapest $sizing $target $limits 0.0 {} 64]
    set widest 0.0
    foreach step $steps {
        set widest [expr {max($widest, [dict get $step options pair_area])}]
    }
    set density [expr {[dict get $sizing noise op branch] * [dict get $sizing tail ratio] / 2.0 \
        / (4.0 * [dict get $sizing pair fingers] * $widest)}]
    puts [format "mismatch: the pair went to %g times its area, %.3g A/um" $widest $density]
    list [expr {[llength $steps] > 1}] [expr {$widest > 1}] [expr {$density >= 1e-10}]
} -result {1 1 1}

test cheapest-1.2 {an error other than a table's edge stops the cheapest path} -body {
    set broken $sizing
    dict set broken pair device nokit
    giarb::mismatch::cheapest $broken $target $limits 0.0 {} 64
} -returnCodes error -match glob -result {*nokit*}

# Characterisation conversion on the committed case

# Each case point holds five draws, 3, 1, -2, -4 and 2 steps off the mean, so
# the sigma is the root of 34/4 steps and neighbours barely correlate
set small_plan [dict create mm_lengths [list $nfet {1} $pfet {8}] mm_densities {1e-8} mm_samples 5 \
    pnp_units [list $small] mm_currents {1e-7} resistors [list $segment 0.69] mm_res_lengths_um {10}]

proc with_plan {body} {
    global small_plan
    set saved {}
    dict for {name value} $small_plan {
        lappend saved $name [set giarb::characterise::$name]
        set giarb::characterise::$name $value
    }
    try {
        return [uplevel 1 $body]
    } finally {
        foreach {name value} $saved {
            set giarb::characterise::$name $value
        }
    }
}

proc convert {kind} {
    global cases scratch
    set folder [file join $scratch conversion sky130A]
    file mkdir $folder
    set run [dict create name mismatch_${kind}_tt kind mm_$kind process tt \
        folder [file join $cases runs mismatch_${kind}_tt]]
    puts "mismatch: converting the case of mismatch_${kind}_tt"
    with_plan {giarb::characterise::convert_mm_$kind sky130A $run $folder}
    return [file dirname $folder]
}

test convert-1.1 {the MOS case gives each device's gate-voltage sigma, the pfet's from its source} -body {
    set folder [convert mos]
    with_tables $folder {
        list [format %.6f [giarb::tables::vgs_sigma $nfet tt -temp 27 -l 1 -id_w 1e-8]] \
            [format %.6f [giarb::tables::vgs_sigma $pfet tt -temp 27 -l 8 -id_w 1e-8]]
    }
} -result [list [format %.6f [expr {1e-3 * sqrt(34 / 4.0)}]] [format %.6f [expr {2e-3 * sqrt(34 / 4.0)}]]]

test convert-1.2 {the pnp and resistor cases give the VBE sigma and the relative sigma of a segment} -body {
    set folder [convert pnp]
    convert res
    with_tables $folder {
        list [format %.7f [giarb::tables::vbe_sigma $small tt -temp 27 -ie 1e-7]] \
            [format %.6f [giarb::tables::resistor_sigma $segment tt -temp 27 -l 10]]
    }
} -result [list [format %.7f [expr {1e-4 * sqrt(34 / 4.0)}]] [format %.6f [expr {0.005 * sqrt(34 / 4.0)}]]]

test convert-1.3 {the written table names its seed, samples and temperature} -body {
    set folder [convert mos]
    set channel [open [file join $folder sky130A mismatch_${nfet}_tt.tbl] r]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^# (?:temp_c|seed|samples|columns) .*$} $text
} -result {{# temp_c 27} {# seed 1} {# samples 5} {# columns l_um id_w_a_per_um vgs_mean_v sigma_vgs_v}}

test convert-1.4 {a point whose output is missing fails the conversion} -body {
    set run [dict create name mismatch_mos_tt kind mm_mos process tt folder [file join $cases runs mismatch_pnp_tt]]
    with_plan {giarb::characterise::convert_mm_mos sky130A $run [file join $scratch missing]}
} -returnCodes error -match glob -result {couldn't open "*mos_d0_l0_i0.txt": no such file or directory}

test convert-1.5 {a point with a repeated draw is refused} -body {
    giarb::characterise::draws {0.300 0.301 0.299 0.301 0.302} "a case point"
} -returnCodes error -result {a case point: a draw repeats, so the kit does not draw its mismatch for each instance}

cleanupTests
