# Prediction check

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::bgr
package require giarb::check
package require giarb::ngspice

set cases [file join $here cases check]
set netlist_path [file join $root build netlist bgr_0v6.spice]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
foreach needed [list $netlist_path $sizing_path] {
    if {![file exists $needed]} {
        puts "check: $needed is missing, run make first"
        exit 1
    }
}

# Two fingers of M1 and the pnp Q1, as the readers see them
set fingers [list \
    [dict create name xm1_1 cell sky130_fd_pr__pfet_01v8_lvt] \
    [dict create name xm1_2 cell sky130_fd_pr__pfet_01v8_lvt]]
set small_groups [list \
    [dict create label M1 key m1 kind mos members $fingers] \
    [dict create label Q1 key q1 kind pnp members [list [dict create name xq1 cell sky130_fd_pr__pnp_05v5_w0p68l0p68]]]]

# Compare one made-up pair and say whether it lies within 15 %
proc within {predicted simulated} {
    set row [lindex [giarb::check::compare [list [list figure key $predicted $simulated V]]] 0]
    puts [format "check: %s against %s deviates by %.2f %%" $predicted $simulated [expr {100 * [dict get $row deviation]}]]
    return [dict get $row within]
}

# Rows of a given deviation for the worst pick
proc deviating {pairs} {
    set rows {}
    foreach {label predicted} $pairs {
        lappend rows [list $label $label $predicted 1.0 V]
    }
    return [giarb::check::compare $rows]
}

puts "check: comparison"

test check-1.1 {a prediction 14.9 % over the simulation passes} -body {
    within 114.9 100.0
} -result 1

test check-1.2 {a prediction 15.1 % over the simulation misses} -body {
    within 115.1 100.0
} -result 0

test check-1.3 {a prediction 14.97 % under the simulation passes} -body {
    within 100.0 117.6
} -result 1

test check-1.4 {a prediction 15.04 % under the simulation misses} -body {
    within 100.0 117.7
} -result 0

test check-1.5 {the worst pick takes the larger deviation when it comes last} -body {
    dict get [giarb::check::worst [deviating {a 1.2 b 0.6}]] label
} -result b

test check-1.6 {the worst pick takes the larger deviation when it comes first} -body {
    dict get [giarb::check::worst [deviating {b 0.6 a 1.2}]] label
} -result b

test check-1.7 {a prediction that is not a number fails} -body {
    giarb::check::compare {{figure key abc 1.0 V}}
} -returnCodes error -result {figure: the predicted figure "abc" is not a number}

test check-1.8 {a simulation of zero fails rather than passing any ratio} -body {
    giarb::check::compare {{figure key 1.0 0 V}}
} -returnCodes error -match glob -result {figure: the simulation reads zero*}

test check-1.9 {each missing key is named once} -body {
    giarb::check::misses [giarb::check::compare {{a pm 90 70 deg} {b pm 80 70 deg} {c gm_m1 1 1 S}}]
} -result pm

puts "check: the open list"

test check-2.1 {a miss that the open list lacks is a problem} -body {
    giarb::check::settle {pm noise_m2} [dict create pm "why"]
} -result {{giarb:predict:noise_m2 misses but is not in signoff/pending}}

test check-2.2 {a listed prediction that is met is a problem} -body {
    giarb::check::settle {} [dict create pm "why"]
} -result {{giarb:predict:pm is in signoff/pending but its prediction is met}}

test check-2.3 {every miss listed and nothing more settles} -body {
    giarb::check::settle {pm} [dict create pm "why"]
} -result {}

test check-2.4 {the open list's prediction rows are read with their reasons} -setup {
    set path [makeFile "# rows\ngiarb:build:x   not built\ngiarb:predict:pm   84.9 against 71.1 deg\n" pending]
} -body {
    giarb::check::pending_rows $path
} -cleanup {
    removeFile pending
} -result {pm {84.9 against 71.1 deg}}

puts "check: noise runs"

test check-3.1 {two fingers sum in power} -body {
    set noise [giarb::check::read_noise [file join $cases noise_two.txt] [file join $cases noise_log.txt] $small_groups {mos pnp}]
    list [dict get $noise total] [format %.3g [dict get $noise groups M1]] [format %.3g [dict get $noise groups Q1]]
} -result {6.000000e-06 5e-06 1.2e-06}

test check-3.2 {a device missing from the noise run fails} -body {
    giarb::check::read_noise [file join $cases noise_missing.txt] [file join $cases noise_log.txt] $small_groups {mos pnp}
} -returnCodes error -match glob -result {*noise_missing.txt gives no noise of xm1_2 *}

test check-3.3 {a garbled line of the noise run fails} -body {
    giarb::check::read_noise [file join $cases noise_garbled.txt] [file join $cases noise_log.txt] $small_groups {mos pnp}
} -returnCodes error -match glob -result {*noise_garbled.txt:6: *4.0000#0e-06*not a number}

test check-3.4 {a noise run whose log did not finish fails} -body {
    giarb::check::read_noise [file join $cases noise_two.txt] [file join $cases op_unfinished.txt] $small_groups {mos pnp}
} -returnCodes error -match glob -result {*the run ended before its last line}

puts "check: operating-point runs"

test check-4.1 {gm and current of a group sum over its fingers} -body {
    set op [giarb::check::read_op [file join $cases op_two.txt] $small_groups]
    list [format %.3g [dict get $op gm m1]] [format %.3g [dict get $op current m1]] [dict get $op idd] [dict get $op nodes sg]
} -result {4e-06 8e-08 6.000000e-06 4.000000e-01}

test check-4.2 {a transistor missing from the operating point fails} -body {
    giarb::check::read_op [file join $cases op_missing.txt] $small_groups
} -returnCodes error -match glob -result {*op_missing.txt gives no id of xm1_2}

test check-4.3 {a garbled line of the operating point fails} -body {
    giarb::check::read_op [file join $cases op_garbled.txt] $small_groups
} -returnCodes error -match glob -result {*op_garbled.txt:13: unreadable line*}

test check-4.4 {an operating point that did not converge fails} -setup {
    set folder [file join $root build tests check no_convergence]
    set channel [open [file join $cases op_no_convergence.sp] r]
    giarb::ngspice::prepare $folder [read $channel]
    close $channel
    catch {giarb::ngspice::run_all [list [dict create name no_convergence folder $folder outputs {}]] 1}
} -body {
    giarb::check::read_op [file join $folder ngspice.log] $small_groups
} -returnCodes error -match glob -result {*ngspice reported "Error: Transient op failed, timestep too small"}

test check-4.5 {an operating point whose log did not finish fails} -body {
    giarb::check::read_op [file join $cases op_unfinished.txt] $small_groups
} -returnCodes error -match glob -result {*the run ended before its last line}

puts "check: the emitted netlist"

set sizing [giarb::bgr::read_sizing $sizing_path]
set groups [giarb::check::groups [giarb::check::instances $netlist_path]]

test check-5.1 {each mirror group holds the sizing's fingers} -body {
    lmap key {m1 m2 m3 m4} {llength [dict get [giarb::check::Group $groups $key] members]}
} -result [lrepeat 4 [dict get $sizing mirror fingers]]

test check-5.2 {each side of the pair holds the sizing's fingers} -body {
    lmap key {pair_mirror pair_output} {llength [dict get [giarb::check::Group $groups $key] members]}
} -result [lrepeat 2 [dict get $sizing pair fingers]]

test check-5.3 {Q2 is eight units and Q1 one} -body {
    lmap key {q1 q2} {llength [dict get [giarb::check::Group $groups $key] members]}
} -result {1 8}

test check-5.4 {a prefix that the netlist lacks fails} -body {
    giarb::check::members [giarb::check::instances $netlist_path] xnothere
} -returnCodes error -result {the netlist holds no instance of xnothere}

test check-5.5 {the operating-point deck reads every finger of every transistor group} -body {
    set deck [giarb::check::op_deck $groups $netlist_path 1.2 1e-11]
    set expected 0
    foreach group $groups {
        if {[dict get $group kind] eq "mos"} {
            incr expected [llength [dict get $group members]]
        }
    }
    puts "check: the deck reads [regexp -all {\[gm\]} $deck] transistors of $expected"
    list [expr {[regexp -all {\[gm\]} $deck] == $expected}] [expr {$expected > 200}]
} -result {1 1}

puts "check: runs of a bench script"

# Run a Tcl one-liner as a bench script with its own environment and last line
proc scripted {script marker} {
    global root
    set folder [file join $root build tests check scripted]
    file delete -force $folder
    file mkdir $folder
    set run [dict create name scripted folder $folder outputs {} marker $marker \
        env [dict create GIARB_FIGURE 62.5]]
    set channel [open [file join $folder script.tcl] w]
    puts $channel $script
    close $channel
    dict set run command [list [info nameofexecutable] script.tcl]
    giarb::ngspice::run_all [list $run] 1
    return [giarb::check::read_bench [file join $folder ngspice.log]]
}

test check-6.1 {a bench script sees its environment and prints its figures} -body {
    scripted {puts "pm_deg = $env(GIARB_FIGURE)"; puts "fc_hz = 1e5"} "pm_deg = "
} -result {pm_deg 62.5 fc_hz 1e5}

test check-6.2 {a bench script that never prints its last line fails} -body {
    scripted {puts "fc_hz = 1e5"} "pm_deg = "
} -returnCodes error -match glob -result {*the run ended before its last line*}

test check-6.3 {a bench script that prints no crossover fails} -body {
    scripted {puts "pm_deg = 62.5"} "pm_deg = "
} -returnCodes error -match glob -result {*gives no fc_hz}

cleanupTests
