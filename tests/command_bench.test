# Command benches

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set run_root [file join $root build tests command_bench]
set cases [file join $here cases command_bench]
set script [file join $root giarb command_bench.tcl]

set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::ngspice
package require giarb::netedit
source $script

set narrow sky130_fd_pr__res_xhigh_po_0p35
set wide sky130_fd_pr__res_xhigh_po_0p69

# Compare within a relative tolerance
customMatch close [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

# Write a header as signoff does, from one section of the kit
proc header {name process passive temp} {
    global run_root
    set path [file join $run_root headers $name.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [giarb::ngspice::models sky130A $process $passive]
    puts $channel ".temp $temp"
    close $channel
    return $path
}

set headers_ready [expr {![catch {
    set tt_header [header tt tt nom 27]
    set ss_header [header ss_high ss high -40]
} headers_message]}]
if {!$headers_ready} {
    puts "command_bench: $headers_message"
}
proc headers {} {
    global headers_ready headers_message
    if {!$headers_ready} {
        error $headers_message
    }
}

# Run the script with the variables that signoff sets
proc run_bench {name command netlist header vdd temp {benches ""}} {
    global env script run_root
    set folder [file join $run_root $name]
    file delete -force $folder
    set saved [array get env SIGNOFF_*]
    foreach variable [array names env SIGNOFF_*] {
        unset env($variable)
    }
    array set env [list SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $header SIGNOFF_DIR $folder \
        SIGNOFF_CORNER $name SIGNOFF_PROCESS [lindex [split $name _] 0] SIGNOFF_VDD $vdd \
        SIGNOFF_TEMP $temp SIGNOFF_SEED 1 SIGNOFF_CLOAD 1e-11]
    set arguments [list $command]
    if {$benches ne ""} {
        lappend arguments -benches $benches
    }
    puts "command_bench: $command on [file tail $netlist] in [file join build tests command_bench $name]"
    file mkdir $run_root
    set out [file join $run_root $name.out]
    set err [file join $run_root $name.err]
    set status [catch {exec [info nameofexecutable] $script {*}$arguments > $out 2> $err}]
    foreach variable [array names env SIGNOFF_*] {
        unset env($variable)
    }
    array set env $saved

    # Read what it printed
    set result [dict create status $status figures {} folder $folder]
    foreach stream {out err} {
        set channel [open [set $stream] r]
        dict set result $stream [string trim [read $channel]]
        close $channel
    }
    foreach line [split [dict get $result out] \n] {
        puts "command_bench:   $line"
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set result figures $figure $value
        }
    }
    if {[dict get $result err] ne ""} {
        puts "command_bench:   stderr: [dict get $result err]"
    }
    return $result
}

proc cached_bench {name args} {
    global cached
    if {![info exists cached($name)]} {
        set cached($name) [run_bench $name {*}$args]
    }
    return $cached($name)
}

proc figure {result name} {
    if {[dict get $result status]} {
        error "the bench failed: [dict get $result err]"
    }
    if {![dict exists $result figures $name]} {
        error "the bench printed no $name"
    }
    return [dict get $result figures $name]
}

# Expect a failure with its message and no figure
proc refused {result} {
    if {![dict get $result status]} {
        error "the bench passed and printed [dict get $result figures]"
    }
    if {[dict size [dict get $result figures]]} {
        error "the bench printed [dict get $result figures] before failing"
    }
    return [dict get $result err]
}

# Read the plain resistors and model card of a replaced netlist
proc replaced {result} {
    set path [file join [dict get $result folder] kit_netlist.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set plain [dict create]
    foreach {-> name ohms} [regexp -all -inline -line {^(r\S+) \S+ \S+ rkit_xhigh_po r=(\S+)$} $text] {
        dict set plain $name $ohms
    }
    set card [dict create]
    foreach key {tc1 tc2 tnom} {
        regexp -line [format {^\.model rkit_xhigh_po r .*\m%s=(\S+)} $key] $text -> value
        dict set card $key $value
    }
    return [dict create text $text plain $plain card $card]
}

# Measure kit segments on their own at a corner, with 0.1 V across each
proc kit_ohms {name header cells} {
    global run_root
    set lines [list "Kit segments on their own" ".include $header"]
    set vectors {}
    set index 0
    foreach {cell length} $cells {
        lappend lines "vs$index s$index 0 dc 0.1" "xs$index s$index 0 0 $cell l=$length"
        lappend vectors i(vs$index)
        incr index
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" op "wrdata ohms.txt [join $vectors]" \
        "echo $giarb::ngspice::marker" .endc .end
    set folder [file join $run_root $name]
    giarb::ngspice::prepare $folder [join $lines \n]\n
    puts "command_bench: measuring kit segments in [file join build tests command_bench $name]"
    giarb::ngspice::run_all [list [dict create name $name folder $folder outputs {ohms.txt 1}]] 1
    set table [giarb::ngspice::read_columns [file join $folder ohms.txt]]
    set row [lindex [dict get $table rows] 0]
    return [lmap vector $vectors {expr {-0.1 / [lindex $row [giarb::ngspice::column $table $vector]]}}]
}

# Give the divider's output of the stand-in, with a 100 kOhm top resistor
# over two wide segments and one narrow, each carrying the kit's body
# coefficients at the high resistor corner
proc divider_vref {vdd wide narrow temp} {
    set tc1 [expr {-1.47e-3 - 5e-7 * 2300}]
    set delta [expr {$temp - 25.0}]
    set bottom [expr {(2 * $wide + $narrow) * (1 + $tc1 * $delta + 2.7e-6 * $delta ** 2)}]
    return [expr {$vdd * $bottom / ($bottom + 100e3)}]
}

# Solve the stand-in loop gm1 r1 into 1 + s r1 c1, times 1 / (1 + s r2 c2)
proc two_pole {gain r1 c1 r2 c2} {
    set pi [expr {acos(-1)}]
    set first [expr {1 / (2 * $pi * $r1 * $c1)}]
    set second [expr {1 / (2 * $pi * $r2 * $c2)}]
    set low 1.0
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set frequency [expr {sqrt($low * $high)}]
        if {$gain / sqrt((1 + ($frequency / $first) ** 2) * (1 + ($frequency / $second) ** 2)) > 1} {
            set low $frequency
        } else {
            set high $frequency
        }
    }
    set phase [expr {-(atan($frequency / $first) + atan($frequency / $second)) * 180 / $pi}]
    return [dict create pm_deg [expr {180 + $phase}] fc_hz $frequency]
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

# Read the load that a noise_body run gave its deck
proc run_cload {result} {
    set path [file join [dict get $result folder] noise_body deck.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param cload=(\S+)$} $text -> farads]} {
        error "$path sets no cload"
    }
    return $farads
}

# Give the stand-in's resistance at vref from its plain values, two
# segments in series beside a third
proc stand_in_ohms {plain} {
    set series [expr {[dict get $plain rxr_1] + [dict get $plain rxr_2]}]
    set third [dict get $plain rxr_3]
    return [expr {$series * $third / ($series + $third)}]
}

# Run noise.sp as signoff runs a plain deck, on the netlist as it is
proc plain_noise {name netlist header cload} {
    global env root run_root
    set body [giarb::bench::Body [file join $root benches] noise_body]
    set env(SIGNOFF_CLOAD) $cload
    try {
        set deck [giarb::bench::Deck noise [dict create header $header vdd 1.2] $netlist $body]
    } finally {
        unset env(SIGNOFF_CLOAD)
    }
    puts "command_bench: noise.sp on [file tail $netlist] in [file join build tests command_bench $name]"
    set log [giarb::bench::Run noise [file join $run_root $name] $deck]
    set figures [giarb::bench::Figures $log noise {vn_uvrms vref}]
    puts "command_bench:   vn_uvrms = [dict get $figures vn_uvrms]"
    return $figures
}

# Kit resistor replacement

test command_bench-1.1 {each plain value is the kit segment's own at ss with res high, -40 C} -body {
    headers
    set result [cached_bench ss_high tc_kit [file join $cases divider.spice] $ss_header 1.08 -40 $cases]
    set plain [dict get [replaced $result] plain]
    lassign [kit_ohms ss_high_kit $ss_header [list $wide 20 $narrow 10]] wide_ohms narrow_ohms
    set worst 0
    foreach {name ohms} [list rxrbot_1 $wide_ohms rxr_1 $wide_ohms rxrbot_2 $narrow_ohms] {
        set worst [expr {max($worst, abs([dict get $plain $name] / $ohms - 1))}]
    }
    expr {$worst < 1e-3 && [dict size $plain] == 3}
} -result 1

# The high corner puts the sheet resistance at 2300 Ohm/sq
test command_bench-1.2 {the model card carries the kit's body coefficients at the corner} -body {
    headers
    set result [cached_bench ss_high tc_kit [file join $cases divider.spice] $ss_header 1.08 -40 $cases]
    set card [dict get [replaced $result] card]
    list [expr {abs([dict get $card tc1] - (-1.47e-3 - 5e-7 * 2300)) < 1e-9}] \
        [dict get $card tc2] [dict get $card tnom]
} -result {1 2.7e-06 25}

test command_bench-1.3 {every kit segment is replaced and the dummy dropped} -body {
    headers
    set result [cached_bench ss_high tc_kit [file join $cases divider.spice] $ss_header 1.08 -40 $cases]
    set text [dict get [replaced $result] text]
    list [regexp {sky130_fd_pr__res_xhigh_po} $text] [regexp -line {^\* xrd dropped} $text] \
        [regexp -line {^xleg tap vss giarb_leg$} $text]
} -result {0 1 1}

test command_bench-1.4 {tc_kit passes the bench's box figure through} -body {
    headers
    set result [cached_bench ss_high tc_kit [file join $cases divider.spice] $ss_header 1.08 -40 $cases]
    lassign [kit_ohms ss_high_kit $ss_header [list $wide 20 $narrow 10]] wide_ohms narrow_ohms
    set cold [divider_vref 1.08 $wide_ohms $narrow_ohms -40]
    set hot [divider_vref 1.08 $wide_ohms $narrow_ohms 125]
    set expected [expr {($cold - $hot) / (0.5 * ($cold + $hot) * 165) * 1e6}]
    list [expr {abs([figure $result tc_ppm] / $expected - 1) < 1e-3}] \
        [expr {abs([figure $result vref_max] / $cold - 1) < 1e-3}] \
        [expr {abs([figure $result vref_min] / $hot - 1) < 1e-3}]
} -result {1 1 1}

test command_bench-1.5 {op_kit prints the divider's output and supply current at tt, 27 C} -body {
    headers
    set result [run_bench tt_op op_kit [file join $cases divider.spice] $tt_header 1.2 27 $cases]
    set plain [dict get [replaced $result] plain]
    set tc1 [dict get [replaced $result] card tc1]
    set bottom [expr {([dict get $plain rxrbot_1] + [dict get $plain rxrbot_2] + [dict get $plain rxr_1]) \
        * (1 + $tc1 * 2 + 2.7e-6 * 4)}]
    list [expr {abs([figure $result vref] / (1.2 * $bottom / ($bottom + 100e3)) - 1) < 1e-3}] \
        [expr {abs([figure $result idd_ua] / (1.2 / ($bottom + 100e3) * 1e6) - 1) < 1e-3}]
} -result {1 1}

test command_bench-1.6 {tc_kit on the emitted tc.sp voids a block that has not started} -body {
    headers
    refused [run_bench kit_not_started tc_kit [file join $cases kit_not_started.spice] $tt_header 1.2 27]
} -match glob -result {*Error: the block draws * uA at -40 C, under the 1 uA of a dead block, so it has not started*}

# Refused inputs

test command_bench-2.1 {netlist without a kit resistor fails} -body {
    headers
    refused [run_bench no_resistor tc_kit [file join $cases no_resistor.spice] $tt_header 1.2 27 $cases]
} -match glob -result {*no_resistor.spice holds no kit resistor to replace}

test command_bench-2.2 {kit resistor with a node missing fails} -body {
    headers
    refused [run_bench garbled tc_kit [file join $cases garbled.spice] $tt_header 1.2 27 $cases]
} -match glob -result "*garbled.spice:4: xrbot has 2 nodes, $wide takes 3 (r0 r1 sub)"

test command_bench-2.3 {kit resistor without its length fails} -body {
    headers
    refused [run_bench no_length op_kit [file join $cases no_length.spice] $tt_header 1.2 27 $cases]
} -match glob -result {*no_length.spice:4: xrbot gives no l=}

test command_bench-2.4 {missing netlist fails} -body {
    headers
    refused [run_bench missing_netlist tc_kit [file join $cases nokit_netlist.spice] $tt_header 1.2 27 $cases]
} -match glob -result {*SIGNOFF_NETLIST names *nokit_netlist.spice, which is not there}

test command_bench-2.5 {missing header fails} -body {
    refused [run_bench missing_header op_kit [file join $cases divider.spice] \
        [file join $cases nokit_header.spice] 1.2 27 $cases]
} -match glob -result {*SIGNOFF_HEADER names *nokit_header.spice, which is not there}

test command_bench-2.6 {header without the kit's resistor models fails} -body {
    set path [file join $run_root headers no_models.spice]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel ".temp 27"
    close $channel
    refused [run_bench no_models tc_kit [file join $cases divider.spice] $path 1.2 27 $cases]
} -match glob -result {*no file that *no_models.spice includes defines subcircuit sky130_fd_pr__res_xhigh_po}

test command_bench-2.7 {length that the kit cannot simulate fails its measurement} -body {
    headers
    refused [run_bench bad_length op_kit [file join $cases bad_length.spice] $tt_header 1.2 27 $cases]
} -match glob -result {*the kit resistors could not be measured: *kit_values: ngspice*}

test command_bench-2.8 {missing bench body fails} -body {
    headers
    refused [run_bench no_body tc_kit [file join $cases divider.spice] $tt_header 1.2 27 [file join $cases nokit]]
} -match glob -result {*tc_kit needs the bench *nokit*tc.sp, which is not there}

# Loop probe

test command_bench-3.1 {probe moves the drains, sources and output pairs on vg only} -body {
    set path [file join $cases probe.spice]
    lindex [giarb::netedit::probe [giarb::netedit::read $path] bgr_0v6 vg $path] 1
} -result {xmp:d xmn:d xms:s gx:p fx:n ib:n}

test command_bench-3.2 {probe keeps gates, controls and passive devices on vg and closes the loop inside the cell} -body {
    set path [file join $cases probe.spice]
    set text [giarb::netedit::text [lindex [giarb::netedit::probe [giarb::netedit::read $path] bgr_0v6 vg $path] 0]]
    set found {}
    foreach line {
        {xmp vg_drive vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8}
        {xms vdd vb vg_drive vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1}
        {xmg vref vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8}
        {gc ta 0 vg 0 1e-6}
        {ex vref 0 vg 0 1}
        {xcc vg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10}
        {rvg vg 0 1meg}
        {xr vg ta vss sky130_fd_pr__res_xhigh_po_0p69 l=10}
        "vi vg vg_drive dc 0 ac 0\nii 0 vg dc 0 ac 0\n.ends bgr_0v6"
    } {
        lappend found [expr {[string first $line $text] >= 0}]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1}

test command_bench-3.3 {stb refuses a netlist without vg} -body {
    headers
    refused [run_bench no_vg stb [file join $cases no_vg.spice] $tt_header 1.2 27]
} -match glob -result {*net vg does not appear in subcircuit bgr_0v6 of *no_vg.spice}

test command_bench-3.4 {probe refuses a vg that nothing drives} -body {
    set path [file join $cases undriven.spice]
    giarb::netedit::probe [giarb::netedit::read $path] bgr_0v6 vg $path
} -returnCodes error -match glob -result {nothing drives net vg in subcircuit bgr_0v6 of *undriven.spice}

test command_bench-3.5 {probe refuses a netlist without bgr_0v6} -body {
    set path [file join $cases no_cell.spice]
    giarb::netedit::probe [giarb::netedit::read $path] bgr_0v6 vg $path
} -returnCodes error -match glob -result {*no_cell.spice has no subcircuit bgr_0v6}

test command_bench-3.6 {probe refuses a cell on vg that it cannot sort} -body {
    set path [file join $cases unknown_driver.spice]
    giarb::netedit::probe [giarb::netedit::read $path] bgr_0v6 vg $path
} -returnCodes error -match glob -result {*unknown_driver.spice:3: cannot tell whether xq (giarb_pnp_array) drives vg}

# Phase margin of known loops

test command_bench-4.1 {phase margin of the two-pole loop near 50 degrees} -body {
    headers
    set result [cached_bench loop_pm50 stb [file join $cases loop_pm50.spice] $tt_header 1.2 27]
    set expected [two_pole 1000 1e6 1.6e-9 1e3 1.8e-9]
    puts [format "command_bench: by hand %.2f deg at %.4g Hz" [dict get $expected pm_deg] [dict get $expected fc_hz]]
    expr {abs([figure $result pm_deg] - [dict get $expected pm_deg]) <= 1}
} -result 1

test command_bench-4.2 {crossover of the two-pole loop near 50 degrees} -body {
    headers
    set result [cached_bench loop_pm50 stb [file join $cases loop_pm50.spice] $tt_header 1.2 27]
    figure $result fc_hz
} -match close -result [list [dict get [two_pole 1000 1e6 1.6e-9 1e3 1.8e-9] fc_hz] 0.02]

test command_bench-4.3 {phase margin of the two-pole loop near 75 degrees} -body {
    headers
    set result [cached_bench loop_pm75 stb [file join $cases loop_pm75.spice] $tt_header 1.2 27]
    set expected [two_pole 1000 1e6 1.6e-9 1e3 0.45e-9]
    puts [format "command_bench: by hand %.2f deg at %.4g Hz" [dict get $expected pm_deg] [dict get $expected fc_hz]]
    expr {abs([figure $result pm_deg] - [dict get $expected pm_deg]) <= 1}
} -result 1

test command_bench-4.4 {crossover of the two-pole loop near 75 degrees} -body {
    headers
    set result [cached_bench loop_pm75 stb [file join $cases loop_pm75.spice] $tt_header 1.2 27]
    figure $result fc_hz
} -match close -result [list [dict get [two_pole 1000 1e6 1.6e-9 1e3 0.45e-9] fc_hz] 0.02]

test command_bench-4.5 {stb prints the loop's DC gain and the output} -body {
    headers
    set result [cached_bench loop_pm50 stb [file join $cases loop_pm50.spice] $tt_header 1.2 27]
    list [format %.2f [figure $result dc_gain_db]] [format %.4f [figure $result vref]]
} -result {60.00 0.6000}

test command_bench-4.7 {an output just over the start row's floor is linearised} -body {
    headers
    set result [run_bench loop_above_floor stb [file join $cases loop_above_floor.spice] $tt_header 1.2 27]
    format %.4f [figure $result vref]
} -result 0.5712

test command_bench-4.8 {an output just under the start row's floor is not a working point} -body {
    headers
    refused [run_bench loop_under_floor stb [file join $cases loop_under_floor.spice] $tt_header 1.2 27]
} -match glob -result {*vref is 0.5688* under the start row's floor*}

test command_bench-4.6 {loop of the wrong sign never passes 60 degrees} -body {
    headers
    refused [run_bench loop_positive stb [file join $cases loop_positive.spice] $tt_header 1.2 27]
} -match glob -result {*phase is 179.* deg at 1 Hz, so the loop is positive feedback and has no phase margin}

test command_bench-4.9 {stb still probes vg and gives the old figures on the two-pole loop near 50 degrees} -body {
    headers
    set result [cached_bench loop_pm50 stb [file join $cases loop_pm50.spice] $tt_header 1.2 27]
    list [lindex [split [dict get $result out] \n] 0] [figure $result pm_deg] [figure $result fc_hz]
} -result {{stb: probe at vg, moved onto vg_drive: g1:p} 49.5437 75600.9}

# Count the lines of a command bench's log that say that a point is found again
proc retries {result command} {
    set channel [open [file join [dict get $result folder] $command ngspice.log] r]
    set log [read $channel]
    close $channel
    regexp -all -line "^$command: .* outside the rails, so the point is found again" $log
}

test command_bench-4.10 {stb voids a working point with va just under -0.1 V after one more try} -body {
    headers
    set result [run_bench loop_va_low_out stb [file join $cases loop_va_low_out.spice] $tt_header 1.2 27]
    set message [refused $result]
    list [string match {*Error: xdut.va is at -0.101 V, outside -0.1 V to VDD + 0.1 V with VDD at 1.2 V*} $message] \
        [retries $result stb]
} -result {1 1}

test command_bench-4.11 {stb linearises a working point with va just over -0.1 V on the first try} -body {
    headers
    set result [run_bench loop_va_low_in stb [file join $cases loop_va_low_in.spice] $tt_header 1.2 27]
    list [expr {abs([figure $result pm_deg] - [dict get [two_pole 1000 1e6 1.6e-9 1e3 1.8e-9] pm_deg]) <= 1}] \
        [retries $result stb]
} -result {1 0}

# Auxiliary loop at sg

# The stand-ins carry the main loop of loop_pm75.spice at vg beside the
# auxiliary loop, so a probe on the wrong net reads near 75 degrees
test command_bench-8.1 {stb_aux reads the auxiliary loop just under 60 degrees under 60} -body {
    headers
    set result [cached_bench aux_pm58 stb_aux [file join $cases loop_aux_pm58.spice] $tt_header 1.2 27]
    set expected [two_pole 100 100e3 1.6e-9 1e3 1.2e-9]
    puts [format "command_bench: by hand %.2f deg at %.4g Hz" [dict get $expected pm_deg] [dict get $expected fc_hz]]
    list [expr {[figure $result pm_deg] < 60}] \
        [expr {abs([figure $result pm_deg] - [dict get $expected pm_deg]) <= 1}]
} -result {1 1}

test command_bench-8.2 {crossover of the auxiliary loop just under 60 degrees} -body {
    headers
    set result [cached_bench aux_pm58 stb_aux [file join $cases loop_aux_pm58.spice] $tt_header 1.2 27]
    figure $result fc_hz
} -match close -result [list [dict get [two_pole 100 100e3 1.6e-9 1e3 1.2e-9] fc_hz] 0.02]

test command_bench-8.3 {stb_aux reads the auxiliary loop just over 60 degrees over 60} -body {
    headers
    set result [cached_bench aux_pm62 stb_aux [file join $cases loop_aux_pm62.spice] $tt_header 1.2 27]
    set expected [two_pole 100 100e3 1.6e-9 1e3 1e-9]
    puts [format "command_bench: by hand %.2f deg at %.4g Hz" [dict get $expected pm_deg] [dict get $expected fc_hz]]
    list [expr {[figure $result pm_deg] > 60}] \
        [expr {abs([figure $result pm_deg] - [dict get $expected pm_deg]) <= 1}]
} -result {1 1}

test command_bench-8.4 {stb_aux probes sg only and prints every figure of stb} -body {
    headers
    set result [cached_bench aux_pm58 stb_aux [file join $cases loop_aux_pm58.spice] $tt_header 1.2 27]
    list [lindex [split [dict get $result out] \n] 0] [lsort [dict keys [dict get $result figures]]] \
        [format %.2f [figure $result dc_gain_db]] [format %.4f [figure $result vref]]
} -result {{stb_aux: probe at sg, moved onto sg_drive: gaux:p} {dc_gain_db dc_phase_deg fc_hz pm_deg vref vref_swing_uv} 40.00 0.6000}

test command_bench-8.5 {stb on the same stand-in reads the main loop at vg} -body {
    headers
    set result [run_bench aux_pm58_main stb [file join $cases loop_aux_pm58.spice] $tt_header 1.2 27]
    expr {abs([figure $result pm_deg] - [dict get [two_pole 1000 1e6 1.6e-9 1e3 0.45e-9] pm_deg]) <= 1}
} -result 1

test command_bench-8.6 {auxiliary loop of the wrong sign is refused} -body {
    headers
    refused [run_bench aux_positive stb_aux [file join $cases loop_aux_positive.spice] $tt_header 1.2 27]
} -match glob -result {*phase is 179.* deg at 1 Hz, so the loop is positive feedback and has no phase margin}

test command_bench-8.7 {stb_aux on a missing netlist fails} -body {
    headers
    refused [run_bench aux_missing stb_aux [file join $cases nokit_aux.spice] $tt_header 1.2 27]
} -match glob -result {*SIGNOFF_NETLIST names *nokit_aux.spice, which is not there}

test command_bench-8.8 {stb_aux refuses a series device on sg with a node missing} -body {
    headers
    refused [run_bench aux_garbled stb_aux [file join $cases garbled_sg.spice] $tt_header 1.2 27]
} -match glob -result {*garbled_sg.spice:8: xmser has 3 nodes, sky130_fd_pr__pfet_01v8_lvt takes d g s b}

test command_bench-8.9 {stb_aux refuses a netlist without sg} -body {
    headers
    refused [run_bench no_sg stb_aux [file join $cases no_sg.spice] $tt_header 1.2 27]
} -match glob -result {*net sg does not appear in subcircuit bgr_0v6 of *no_sg.spice}

# Margin from a loop gain

test command_bench-5.1 {least margin counts when it comes at the last crossing} -body {
    set margin [giarb::bench::margin {{1 20 0} {10 -10 -90} {100 10 -120} {1000 -10 -160}}]
    list [format %.1f [dict get $margin pm_deg]] [format %.4g [dict get $margin fc_hz]]
} -result {40.0 316.2}

test command_bench-5.2 {least margin counts when it comes at the first crossing} -body {
    set margin [giarb::bench::margin {{1 20 0} {3 10 -120} {10 -10 -140} {100 10 -60} {1000 -10 -80}}]
    list [format %.1f [dict get $margin pm_deg]] [format %.4g [dict get $margin fc_hz]]
} -result {50.0 5.477}

test command_bench-5.3 {phase of 89 degrees at the first point is negative feedback} -body {
    format %.1f [dict get [giarb::bench::margin {{1 20 -89} {10 -20 -179}}] pm_deg]
} -result 46.0

test command_bench-5.4 {phase of 91 degrees at the first point is positive feedback} -body {
    giarb::bench::margin {{1 20 91} {10 -20 1}}
} -returnCodes error -result {the loop gain's phase is 91.0 deg at 1 Hz, so the loop is positive feedback and has no phase margin}

test command_bench-5.5 {phase of -91 degrees at the first point is positive feedback} -body {
    giarb::bench::margin {{1 20 -91} {10 -20 -181}}
} -returnCodes error -result {the loop gain's phase is -91.0 deg at 1 Hz, so the loop is positive feedback and has no phase margin}

test command_bench-5.6 {loop gain above 0 dB to the end of the sweep has no margin} -body {
    giarb::bench::margin {{1 40 0} {1e9 0.5 -170}}
} -returnCodes error -result {the loop gain is still 0.5 dB at 1e+09 Hz, so there is no crossover in the sweep}

test command_bench-5.7 {loop gain under 0 dB throughout has no margin} -body {
    giarb::bench::margin {{1 -0.5 0} {1e9 -40 -170}}
} -returnCodes error -result {the loop gain is -0.5 dB at 1 Hz and never reaches 0 dB}

# Settled point of the loop

# Build a run of 100 points whose second half swings by the given volts, in
# the given sense, after a first half that swings far more
proc swinging {swing sense} {
    set rows {}
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {$index * 1e-6}]
        if {$index < 50} {
            set volts [expr {0.3 + 0.006 * $index}]
        } else {
            set volts [expr {0.6 + $sense * $swing * ($index - 50) / 50.0}]
        }
        lappend rows [list $time $volts]
    }
    return $rows
}

test command_bench-7.1 {a rising swing just under the limit counts as settled} -body {
    format %.4g [giarb::bench::settled [swinging 0.99e-3 1] 1e-3]
} -result 0.00099

test command_bench-7.2 {a falling swing just under the limit counts as settled} -body {
    format %.4g [giarb::bench::settled [swinging 0.99e-3 -1] 1e-3]
} -result 0.00099

test command_bench-7.3 {a rising swing just over the limit fails} -body {
    giarb::bench::settled [swinging 1.01e-3 1] 1e-3
} -returnCodes error -match glob -result {vref swings by 0.00101 V*not at a settled point*}

test command_bench-7.4 {a falling swing just over the limit fails} -body {
    giarb::bench::settled [swinging 1.01e-3 -1] 1e-3
} -returnCodes error -match glob -result {vref swings by 0.00101 V*}

test command_bench-7.5 {a run of too few points fails} -body {
    giarb::bench::settled {{0 0.6} {1e-6 0.6}} 1e-3
} -returnCodes error -result {the run after the working point has 2 points}

# Body noise

# The stand-in feeds 4 uA into two 20 um segments in series beside one of
# 40 um, with 10 pF at vref beside the bench's load
test command_bench-6.1 {noise_body gives the thermal noise of the plain values through the output pole} -body {
    headers
    set result [cached_bench noise_tt noise_body [file join $cases noise_rc.spice] $tt_header 1.2 27]
    set ohms [stand_in_ohms [dict get [replaced $result] plain]]
    set expected [rc_noise $ohms [expr {[run_cload $result] + 10e-12}] 27]
    puts [format "command_bench: by hand %.4f uV from %.6g Ohm" $expected $ohms]
    list [expr {abs([figure $result vn_uvrms] / $expected - 1) < 0.03}] \
        [expr {abs([figure $result vref] / (4e-6 * $ohms) - 1) < 1e-3}]
} -result {1 1}

test command_bench-6.2 {noise_body writes the plain resistors without a temperature coefficient} -body {
    headers
    set result [cached_bench noise_tt noise_body [file join $cases noise_rc.spice] $tt_header 1.2 27]
    set card [dict get [replaced $result] card]
    list [dict get $card tc1] [dict get $card tc2] [dict size [dict get [replaced $result] plain]]
} -result {0 0 3}

test command_bench-6.3 {noise_body takes each plain value and the noise at the run's corner and temperature} -body {
    headers
    set result [run_bench noise_ss noise_body [file join $cases noise_rc.spice] $ss_header 1.08 -40]
    set plain [dict get [replaced $result] plain]
    lassign [kit_ohms noise_ss_kit $ss_header [list $wide 20 $wide 40]] short_ohms long_ohms
    set worst 0
    foreach {name ohms} [list rxr_1 $short_ohms rxr_2 $short_ohms rxr_3 $long_ohms] {
        set worst [expr {max($worst, abs([dict get $plain $name] / $ohms - 1))}]
    }
    set expected [rc_noise [stand_in_ohms $plain] [expr {[run_cload $result] + 10e-12}] -40]
    puts [format "command_bench: by hand %.4f uV" $expected]
    list [expr {$worst < 1e-3}] [expr {abs([figure $result vn_uvrms] / $expected - 1) < 0.03}]
} -result {1 1}

# ngspice gives the kit body no noise, only its heads
test command_bench-6.4 {the same stand-in through the plain noise.sp on the kit netlist reads far lower} -body {
    headers
    set result [cached_bench noise_tt noise_body [file join $cases noise_rc.spice] $tt_header 1.2 27]
    set kit [plain_noise noise_tt_plain [file join $cases noise_rc.spice] $tt_header [run_cload $result]]
    expr {[dict get $kit vn_uvrms] < 0.25 * [figure $result vn_uvrms]}
} -result 1

test command_bench-6.5 {noise_body on a netlist without a kit resistor fails} -body {
    headers
    refused [run_bench noise_no_resistor noise_body [file join $cases no_resistor.spice] $tt_header 1.2 27]
} -match glob -result {*no_resistor.spice holds no kit resistor to replace}

test command_bench-6.6 {noise_body on a missing netlist fails} -body {
    headers
    refused [run_bench noise_missing noise_body [file join $cases nokit_noise.spice] $tt_header 1.2 27]
} -match glob -result {*SIGNOFF_NETLIST names *nokit_noise.spice, which is not there}

test command_bench-6.7 {noise_body fails when the body prints no vn_uvrms} -body {
    headers
    refused [run_bench noise_no_figure noise_body [file join $cases noise_rc.spice] $tt_header 1.2 27 \
        [file join $cases no_figure]]
} -match glob -result {*noise_body printed no vn_uvrms}

test command_bench-6.8 {noise_body voids a block that has not started, naming its current} -body {
    headers
    refused [run_bench noise_not_started noise_body [file join $cases kit_not_started.spice] $tt_header 1.2 27]
} -match glob -result {*Error: the block draws * uA, under the 1 uA of a dead block, so it has not started*}

cleanupTests
