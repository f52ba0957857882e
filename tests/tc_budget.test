# Core at every passive corner, ratio choice and TC budget

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::limits
package require giarb::ngspice
package require giarb::core
package require giarb::bgr
package require giarb::tcbudget

set scratch [file join $root build tests tc_budget]
file delete -force $scratch
file mkdir $scratch

# Read the built tables, the limits copy and the sizing
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path $sizing_path] {
    if {![file exists $needed]} {
        puts "tc_budget: $needed is missing, run make size first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set sizing [giarb::bgr::read_sizing $sizing_path]
set unit [dict get $sizing unit]
set resistor [dict get $sizing resistor]
set length [dict get $sizing segment length_um]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# Core of the sizing with its built resistors and chosen access resistance
proc built {{re1 ""} {re2 ""}} {
    global sizing
    set core [giarb::core::built_core $sizing]
    if {$re1 ne ""} {
        dict set core re1 $re1
        dict set core re2 $re2
    }
    return $core
}

proc corner {process passive vdd} {
    return [dict create name ${process}_$passive process $process passive $passive vdd $vdd]
}

# Run a deck in its own folder with one thread and read its printed values
proc run_deck {name deck names} {
    global scratch
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set folder [file join $scratch $name]
    giarb::ngspice::prepare $folder $deck
    puts "tc_budget: running $name in $folder"
    set log [exec ngspice -b [file join $folder deck.sp] 2>@1]
    set result {}
    foreach wanted $names {
        if {![regexp -line "^$wanted = (\\S+)$" $log -> value]} {
            error "$name printed no $wanted"
        }
        lappend result $value
    }
    return $result
}

# PTAT current by hand: R1 at the corner from the resistor table, the VBE
# difference from the pnp table at the same passive corner, iterated
proc hand_ptat {process passive temp r1_units access} {
    global unit resistor length
    set r1 [expr {$r1_units * [giarb::tables::resistance $resistor $process $passive -temp $temp -l $length]}]
    set current 0.4e-6
    for {set pass 0} {$pass < 20} {incr pass} {
        set delta [expr {[giarb::tables::vbe $unit $process -temp $temp -ie $current -passive $passive] \
            - [giarb::tables::vbe $unit $process -temp $temp -ie [expr {$current / 8.0}] -passive $passive]}]
        set current [expr {$delta / ($r1 + $access)}]
    }
    return $current
}

# The pnp at each passive corner

test pnp-1.1 {VBE at the low and high passives follows a second simulation of the kit} -body {
    set result {}
    foreach passive {low nom high} {
        set deck [join [list "pnp at ss with $passive passives" [giarb::ngspice::models sky130A ss $passive] \
            ".temp 27" "ie 0 e dc 0.4u" "xq 0 0 e $unit" \
            ".control" "set num_threads=1" "op" "let vbe = v(e)" "print vbe" ".endc" ".end"] \n]
        set simulated [lindex [run_deck pnp_$passive $deck vbe] 0]
        set table [giarb::tables::vbe $unit ss -temp 27 -ie 0.4e-6 -passive $passive]
        puts "tc_budget: VBE at ss, $passive passives: [format %.6f $table] V from the table, $simulated V simulated"
        lappend result [expr {abs($table - $simulated) < 0.3e-3}]
    }
    set result
} -result {1 1 1}

test pnp-1.2 {VBE at a fixed current falls at the low passives and rises at the high ones} -body {
    set low [giarb::tables::vbe $unit tt -temp 27 -ie 0.4e-6 -passive low]
    set nom [giarb::tables::vbe $unit tt -temp 27 -ie 0.4e-6]
    set high [giarb::tables::vbe $unit tt -temp 27 -ie 0.4e-6 -passive high]
    list [expr {$low < $nom - 2e-3}] [expr {$high > $nom + 2e-3}]
} -result {1 1}

test pnp-1.3 {an unknown passive corner is refused} -body {
    giarb::tables::vbe $unit tt -temp 27 -ie 0.4e-6 -passive nokit
} -returnCodes error -match glob -result {*-passive must be one of nom, low, high*}

# The core at every passive corner

test ptat-1.1 {the PTAT current at the low, nominal and high passives matches a hand calculation} -body {
    set core [built 0.0 0.0]
    set units [dict get $sizing segment units]
    set result {}
    foreach passive {low nom high} {
        set point [giarb::core::Point $core [corner tt $passive 1.2] 27 flat]
        set hand [hand_ptat tt $passive 27 $units 0.0]
        puts "tc_budget: PTAT current at tt, $passive passives: [lindex $point 4] A, [format %.5g $hand] A by hand"
        lappend result [near [lindex $point 4] $hand 0.002]
    }
    set result
} -result {1 1 1}

test ptat-1.2 {the PTAT current follows the sheet resistance, not the nominal R1} -body {
    set core [built 0.0 0.0]
    set low [lindex [giarb::core::Point $core [corner tt low 1.2] 27 flat] 4]
    set high [lindex [giarb::core::Point $core [corner tt high 1.2] 27 flat] 4]
    set ohms_low [giarb::tables::resistance $resistor tt low -temp 27 -l $length]
    set ohms_high [giarb::tables::resistance $resistor tt high -temp 27 -l $length]
    near [expr {$low / $high}] [expr {$ohms_high / $ohms_low}] 0.02
} -result 1

test access-1.1 {the emitter access resistance sets the effective R1 to R1 + re2/8 - re1} -body {
    set units [dict get $sizing segment units]
    set result {}
    foreach {re1 re2} {163.5 170.1 2000.0 0.0 0.0 16000.0} {
        set point [giarb::core::Point [built $re1 $re2] [corner tt nom 1.2] 27 flat]
        set hand [hand_ptat tt nom 27 $units [expr {$re2 / 8.0 - $re1}]]
        lappend result [near [lindex $point 4] $hand 0.002]
    }
    set result
} -result {1 1 1}

test access-1.2 {VA holds Q1's drop on its access resistance} -body {
    set without [giarb::core::Point [built 0.0 0.0] [corner tt nom 1.2] 27 flat]
    set with [giarb::core::Point [built 1000.0 8000.0] [corner tt nom 1.2] 27 flat]
    lassign $with - va - - current
    set vbe [giarb::tables::vbe $unit tt -temp 27 -ie $current]
    expr {abs($va - $vbe - $current * 1000.0) < 1e-9}
} -result 1

test access-1.3 {a target without the access resistance is refused} -body {
    set target [dict create emitter_ratio 8 ptat_current 0.4e-6 resistor $resistor access {re1 163.5}]
    giarb::core::solve $target $limits $unit
} -returnCodes error -match glob -result {*emitter access resistance gives no re2*}

# R2/R1 chosen over corners

# A sweep whose VREF curve is a bow with its best R2/R1 near a given ratio:
# VA falls linearly and the drop on R1 rises with a little curvature
proc bow {best curvature} {
    set rows {}
    foreach temp {-40 -25 -10 5 20 35 50 65 80 95 110 125} {
        set slope -1.8e-3
        set va [expr {0.7 + $slope * ($temp - 27)}]
        set drop [expr {0.05 + (-$slope / $best) * ($temp - 27) - $curvature * ($temp - 27) ** 2}]
        lappend rows [list $temp $va $drop 1.0]
    }
    return [dict create flat $rows kit $rows]
}

test choose-1.1 {two corners with their optima on either side give a ratio between them, in both orders} -body {
    set first [dict create a [dict create 1.2 [bow 9.0 1e-7]] b [dict create 1.2 [bow 9.2 1e-7]]]
    set second [dict create b [dict create 1.2 [bow 9.2 1e-7]] a [dict create 1.2 [bow 9.0 1e-7]]]
    set low [giarb::core::Choose [dict create a [dict create 1.2 [bow 9.0 1e-7]]] 9.1 165]
    set high [giarb::core::Choose [dict create b [dict create 1.2 [bow 9.2 1e-7]]] 9.1 165]
    set one [giarb::core::Choose $first 9.1 165]
    set two [giarb::core::Choose $second 9.1 165]
    puts "tc_budget: optima [format %.4f $low] and [format %.4f $high], chosen [format %.4f $one] and [format %.4f $two]"
    list [expr {$low < $high}] [expr {$one > $low && $one < $high}] [expr {abs($one - $two) < 1e-9}]
} -result {1 1 1}

test choose-1.2 {a corner whose box rises past the other's moves the choice toward its own optimum} -body {
    set even [giarb::core::Choose [dict create a [dict create 1.2 [bow 9.0 1e-7]] b [dict create 1.2 [bow 9.2 1e-7]]] 9.1 165]
    set steeper [giarb::core::Choose [dict create a [dict create 1.2 [bow 9.0 1.2e-7]] b [dict create 1.2 [bow 9.2 1e-7]]] 9.1 165]
    expr {$steeper < $even}
} -result 1

# The same bow as rows of the budget, with every cause but the bare core at nothing
proc bow_rows {best curvature} {
    lmap row [dict get [bow $best $curvature] flat] {
        lassign $row temp va drop
        dict create temp $temp va $va drop $drop alpha_va 0.0 alpha_drop 0.0 below 1.0 above 1.0 offset 0.0
    }
}

# Worst box of the two bows together at their joint best R2/R1
proc joint_worst {spec crossing} {
    set sets [list $spec $crossing]
    set included [lrange [giarb::tcbudget::causes] 1 end]
    lassign [giarb::tcbudget::Least [list giarb::tcbudget::WorstAt $sets 1.0 $included 165] 9.1] ratio worst
    return [list $ratio $worst]
}

test pick-1.1 {a crossing whose joint box lies just under the limit joins the choice} -body {
    set spec [bow_rows 9.0 1e-7]
    set crossing [bow_rows 9.2 1e-7]
    lassign [joint_worst $spec $crossing] joint worst
    lassign [giarb::tcbudget::Pick [list $spec] [list $crossing] 1.0 [expr {$worst + 0.01}] 9.1 165] ratio held
    list $held [expr {abs($ratio - $joint) < 1e-6}]
} -result {1 1}

test pick-1.2 {a crossing whose joint box lies just over the limit leaves the choice to the specification} -body {
    set spec [bow_rows 9.0 1e-7]
    set crossing [bow_rows 9.2 1e-7]
    lassign [joint_worst $spec $crossing] joint worst
    set alone [lindex [giarb::tcbudget::Least [list giarb::tcbudget::WorstAt [list $spec] 1.0 \
        [lrange [giarb::tcbudget::causes] 1 end] 165] 9.1] 0]
    lassign [giarb::tcbudget::Pick [list $spec] [list $crossing] 1.0 [expr {$worst - 0.01}] 9.1 165] ratio held
    puts "tc_budget: joint R2/R1 [format %.4f $joint], the specification's alone [format %.4f $alone], picked [format %.4f $ratio]"
    list $held [expr {abs($ratio - $alone) < 1e-6}] [expr {abs($ratio - $joint) > 0.01}]
} -result {0 1 1}

test pick-1.3 {the specification's and the crossings' curves in either order give the same joint choice} -body {
    set one [bow_rows 9.0 1e-7]
    set two [bow_rows 9.2 1.1e-7]
    lassign [giarb::tcbudget::Pick [list $one] [list $two] 1.0 1000.0 9.1 165] first
    lassign [giarb::tcbudget::Pick [list $two] [list $one] 1.0 1000.0 9.1 165] second
    expr {abs($first - $second) < 1e-6}
} -result 1

test choose-1.3 {the offset-aware choice over every corner lies within the search around the core's own} -body {
    set first [dict get $sizing core core_ratio]
    set chosen [dict get $sizing core r2_over_r1]
    list [expr {abs($chosen / $first - 1.0) < 0.04}] [expr {abs([dict get $sizing r2_over_r1] / $chosen - 1.0) < 0.0005}]
} -result {1 1}

# The tap string split finely

test tap-1.1 {both parts together come within a sixtieth of a unit of the total} -body {
    set result {}
    foreach total {36.1 36.17 36.333 40.05} {
        lassign [giarb::core::quantize_tap $total 0.72 8] bottom - top -
        lappend result [expr {abs($bottom + $top - $total) <= 1.0 / 60}]
    }
    set result
} -result {1 1 1 1}

test tap-1.2 {the part below the tap stays within half a unit of the tap} -body {
    lassign [giarb::core::quantize_tap 36.17 0.72 8] bottom
    expr {abs($bottom - 0.72 * 36.17) <= 0.5}
} -result 1

test tap-1.3 {groups of up to four alone leave a coarser sum than groups of up to eight} -body {
    lassign [giarb::core::quantize_tap 36.04 0.72 4] b4 - t4 -
    lassign [giarb::core::quantize_tap 36.04 0.72 8] b8 - t8 -
    expr {abs($b8 + $t8 - 36.04) < abs($b4 + $t4 - 36.04)}
} -result 1

test tap-1.4 {the groups of each part sum to its value} -body {
    lassign [giarb::core::quantize_tap 36.17 0.72 8] bottom bottom_groups top top_groups
    set sum 0.0
    foreach group [concat $bottom_groups] {
        set sum [expr {$sum + 1.0 / $group}]
    }
    set other 0.0
    foreach group $top_groups {
        set other [expr {$other + 1.0 / $group}]
    }
    list [expr {abs($sum - $bottom) < 1e-9}] [expr {abs($other - $top) < 1e-9}]
} -result {1 1}

test tap-1.5 {a tap outside the string is refused} -body {
    giarb::core::quantize_tap 36.17 1.2 8
} -returnCodes error -match glob -result {*cannot be split*}

test tap-1.6 {a garbled total is refused} -body {
    giarb::core::quantize_tap abc 0.72 8
} -returnCodes error -match glob -result {*cannot be split*}

test tap-1.7 {a largest group under two is refused} -body {
    giarb::core::quantize 3.4 1
} -returnCodes error -match glob -result {*largest parallel group*}

# The budget

test budget-1.1 {the parts sum to the total, added in the plan's order and in reverse} -body {
    set corner [corner sf low 1.08]
    set forward [giarb::tcbudget::budget $sizing $corner kit $limits]
    set backward [giarb::tcbudget::budget $sizing $corner kit $limits {offset handover mirror resistors beta}]
    set result {}
    foreach budget [list $forward $backward] {
        set sum 0.0
        dict for {cause value} [dict get $budget lines] {
            set sum [expr {$sum + $value}]
        }
        lappend result [expr {abs($sum - [dict get $budget total]) < 1e-9}]
    }
    lappend result [expr {abs([dict get $forward total] - [dict get $backward total]) < 1e-9}]
} -result {1 1 1}

test budget-1.2 {the curvature line is the least box that any R2/R1 gives the bare core} -body {
    set budget [giarb::tcbudget::budget $sizing [corner tt nom 1.2] flat $limits]
    set total [dict get $budget total]
    set curvature [dict get $budget lines curvature]
    list [expr {$curvature > 0}] [expr {$curvature <= $total}]
} -result {1 1}

test budget-1.3 {an order that leaves a cause out is refused} -body {
    giarb::tcbudget::budget $sizing [corner tt nom 1.2] flat $limits {beta resistors mirror handover}
} -returnCodes error -match glob -result {*must hold each of*}

test budget-1.4 {a way other than flat or kit is refused} -body {
    giarb::tcbudget::budget $sizing [corner tt nom 1.2] nokit $limits
} -returnCodes error -match glob -result {*flat or the kit way*}

test budget-1.5 {a missing pnp table stops the budget with the file named} -setup {
    set copy [file join $scratch tables sky130A]
    file mkdir $copy
    foreach path [glob -directory [file join $tables sky130A] *.tbl] {
        file copy -force $path $copy
    }
    file delete [file join $copy vbe_${unit}_tt_low.tbl]
    giarb::tables::use sky130A [file join $scratch tables]
} -body {
    giarb::tcbudget::budget $sizing [corner tt low 1.2] flat $limits
} -cleanup {
    giarb::tables::use sky130A $tables
} -returnCodes error -match glob -result "*vbe_${unit}_tt_low.tbl*"

test budget-1.6 {a garbled pnp table stops the budget} -setup {
    set copy [file join $scratch garbled sky130A]
    file mkdir $copy
    foreach path [glob -directory [file join $tables sky130A] *.tbl] {
        file copy -force $path $copy
    }
    set channel [open [file join $copy vbe_${unit}_tt_high.tbl] a]
    puts $channel "27 abc 0.7 120"
    close $channel
    giarb::tables::use sky130A [file join $scratch garbled]
} -body {
    giarb::tcbudget::budget $sizing [corner tt high 1.2] flat $limits
} -cleanup {
    giarb::tables::use sky130A $tables
} -returnCodes error -match glob -result {*}

test budget-2.1 {the budget's total at tt lies within 2 ppm/C of the tc bench on the emitted netlist} -body {
    set netlist [file join $root netlist bgr_0v6.spice]
    set bench [file join $root benches tc.sp]
    set channel [open $bench]
    set lines [lrange [split [read $channel] \n] 2 end]
    close $channel
    set deck [join [concat [list "tc at tt" [giarb::ngspice::models sky130A tt] ".temp 27" ".param vdd=1.2" \
        ".include $netlist"] $lines] \n]
    set simulated [lindex [run_deck tc_tt $deck tc_ppm] 0]

    # Take the access resistance out, because the schematic has none
    set bare $sizing
    dict set bare core re1 0.0
    dict set bare core re2 0.0
    set budget [giarb::tcbudget::budget $bare [corner tt nom 1.2] flat $limits]
    puts "tc_budget: tt, flat: [format %.2f [dict get $budget total]] ppm/C from the budget, $simulated ppm/C simulated"
    expr {abs([dict get $budget total] - $simulated) <= 2.0}
} -result 1

cleanupTests
