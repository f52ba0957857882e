# Drain equaliser

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::target
package require giarb::limits
package require giarb::bgr
package require giarb::ngspice
package require giarb::netedit

# Read the built tables, the limits copy, the target, the sizing and the netlist
set tables [file join $root build tables]
set limits_path [file join $root build bgr_0v6 limits.json]
set sizing_path [file join $root build bgr_0v6 sizing.tcl]
set netlist_path [file join $root build netlist bgr_0v6.spice]
foreach needed [list [file join $tables sky130A runs.txt] $limits_path $sizing_path $netlist_path] {
    if {![file exists $needed]} {
        puts "equaliser: $needed is missing, run make first"
        exit 1
    }
}
giarb::tables::use sky130A $tables
set limits [giarb::limits::load $limits_path]
set target [giarb::target::load bgr_0v6]
set sizing [giarb::bgr::read_sizing $sizing_path]
set equaliser [dict get $sizing equaliser]
set core [dict get $sizing core]
set vref [dict get $core vref]
dict set target mirror fingers [dict get $sizing mirror fingers]

customMatch close [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

# Build a headroom point at a corner of the limits, at its own or a given supply
proc point {name temp {vdd ""}} {
    global limits core vref
    set corner [giarb::limits::corner $limits $name "the equaliser tests"]
    if {$vdd ne ""} {
        dict set corner vdd $vdd
    }
    return [dict create corner $corner temp $temp core [giarb::core::Point $core $corner $temp flat] vref $vref]
}

# Fingers from the target's shares

test fingers-1.1 {the target's shares become copies of the mirror's fingers} -body {
    set built [giarb::equaliser::fingers $target]
    lmap key {reference source pullup tail output} {dict get $built $key fingers}
} -result [list [expr {[dict get $sizing mirror fingers] / 16}] [expr {[dict get $sizing mirror fingers] / 8}] \
    [expr {[dict get $sizing mirror fingers] / 8}] 2 2]

test fingers-1.2 {a pull-up of exactly half a branch is taken} -body {
    set half $target
    dict set half equaliser pullup_share 0.5
    dict get [giarb::equaliser::fingers $half] pullup fingers
} -result [expr {[dict get $sizing mirror fingers] / 2}]

test fingers-1.3 {a pull-up one finger over half a branch is refused} -body {
    set over $target
    dict set over equaliser pullup_share [expr {0.5 + 1.0 / [dict get $sizing mirror fingers]}]
    giarb::equaliser::fingers $over
} -returnCodes error -match glob -result {*pullup leg carries*more than half a branch*}

test fingers-1.4 {a tail whose legs pass half a branch is refused} -body {
    set over $target
    dict set over equaliser tail_share 1.125
    giarb::equaliser::fingers $over
} -returnCodes error -match glob -result {*tail leg carries*}

test fingers-1.5 {a fold source of exactly half the tail is refused} -body {
    set starved $target
    dict set starved equaliser source_share [expr {[dict get $target equaliser tail_share] / 2.0}]
    giarb::equaliser::fingers $starved
} -returnCodes error -match glob -result {*does not exceed half the tail*}

test fingers-1.6 {a share that is not a whole number of fingers is refused} -body {
    set odd $target
    dict set odd equaliser source_share 0.1
    giarb::equaliser::fingers $odd
} -returnCodes error -match glob -result {*not a whole number*}

test fingers-1.7 {a garbled share is refused} -body {
    set garbled $target
    dict set garbled equaliser reference_share 1/16
    giarb::equaliser::fingers $garbled
} -returnCodes error -match glob -result {*reference*}

# Mirror ratio of the TC prediction, in both orders of VBE1 against VREF

set ss [giarb::limits::corner $limits ss_cold_low "the equaliser tests"]
set hot_vsg [lindex [giarb::core::Point $core $ss 125 flat] 5]

proc table_ratio {vdd vbe1 temp vsg} {
    global core vref
    set mirror [dict get $core mirror]
    set options [list -temp $temp -l [dict get $mirror length] -vgs $vsg]
    set i1 [dict get [giarb::tables::mos [dict get $mirror device] ss {*}$options -vds [expr {$vdd - $vbe1}]] id_w]
    set i3 [dict get [giarb::tables::mos [dict get $mirror device] ss {*}$options -vds [expr {$vdd - $vref}]] id_w]
    return [expr {$i3 / $i1}]
}

test ratio-1.1 {VBE1 above VREF with the equaliser gives one} -body {
    giarb::core::MirrorRatio [dict replace $core equalised 1] ss 125 1.08 [expr {$vref + 0.05}] $hot_vsg
} -result 1.0

test ratio-1.2 {VBE1 below VREF with the equaliser gives the table's ratio at the two drain voltages} -body {
    set vbe1 [expr {$vref - 0.05}]
    set ratio [giarb::core::MirrorRatio [dict replace $core equalised 1] ss 125 1.08 $vbe1 $hot_vsg]
    set hand [table_ratio 1.08 $vbe1 125 $hot_vsg]
    puts [format "equaliser: I3/I1 %.6f against %.6f by hand" $ratio $hand]
    list [format %.6f [expr {$ratio - $hand}]] [expr {$ratio < 1.0}]
} -result {0.000000 1}

test ratio-1.3 {VBE1 above VREF without the equaliser still gives the table's ratio} -body {
    set vbe1 [expr {$vref + 0.05}]
    set ratio [giarb::core::MirrorRatio [dict replace $core equalised 0] ss 125 1.08 $vbe1 $hot_vsg]
    list [format %.6f [expr {$ratio - [table_ratio 1.08 $vbe1 125 $hot_vsg]}]] [expr {$ratio > 1.0}]
} -result {0.000000 1}

test ratio-1.4 {below VREF the ratio moves toward one at the higher supply} -body {
    set vbe1 [expr {$vref - 0.05}]
    set low [giarb::core::MirrorRatio [dict replace $core equalised 1] ss 125 1.08 $vbe1 $hot_vsg]
    set high [giarb::core::MirrorRatio [dict replace $core equalised 1] ss 125 1.32 $vbe1 $hot_vsg]
    expr {$low < $high && $high < 1.0}
} -result 1

# Series device against a hand calculation at tt, -40 C, 1.2 V

set cold [point tt -40]

test series-1.1 {the series device's drain voltage is VBE1 at the PTAT current less VREF} -body {
    set ptat [lindex [dict get $cold core] 4]
    set hand [expr {[giarb::tables::vbe [dict get $core unit] tt -temp -40 -ie $ptat] - $vref}]
    set voltages [giarb::equaliser::voltages $equaliser $cold]
    puts [format "equaliser: series VSD %.4f V, by hand %.4f V" [dict get $voltages series_vsd] $hand]
    dict get $voltages series_vsd
} -match close -result [list [expr {[giarb::tables::vbe [dict get $core unit] tt -temp -40 \
    -ie [lindex [dict get $cold core] 4]] - $vref}] 0.01]

test series-1.2 {the series gate sits at va less the device's VSG at the branch current} -body {
    set voltages [giarb::equaliser::voltages $equaliser $cold]
    lassign [dict get $cold core] - vbe1 - - - - branch
    set series [dict get $equaliser series]
    set density [expr {$branch / (4.0 * [dict get $series fingers])}]
    set vsg [giarb::core::vgs_at [dict get $series device] tt $density -temp -40 -l [dict get $series length] \
        -vds [format %.2f [dict get $voltages series_vsd]]]
    format %.4f [expr {[dict get $voltages gate] - ($vbe1 - $vsg)}]
} -result 0.0000

# Headroom of the equaliser's devices

set points [giarb::amp::points $core $limits]

test headroom-2.1 {every point lists the equaliser's devices, two fewer above the hand-over} -body {
    set rows [giarb::equaliser::margins $equaliser $points [dict get $target headroom_margin]]
    set counts [dict create -40 0 125 0]
    foreach row $rows {
        dict incr counts [lindex $row 1]
    }
    set cold_points 0
    set hot_points 0
    foreach point $points {
        incr cold_points [expr {[dict get $point temp] == -40}]
        incr hot_points [expr {[dict get $point temp] == 125}]
    }
    list [expr {[dict get $counts -40] / $cold_points}] [expr {[dict get $counts 125] / $hot_points}]
} -result {8 6}

test headroom-2.2 {a margin just past the equaliser's least one turns it negative} -body {
    set margin [dict get $target headroom_margin]
    set least [lindex [giarb::amp::Least [giarb::equaliser::margins $equaliser $points $margin]] 6]
    set again [giarb::amp::Least [giarb::equaliser::margins $equaliser $points [expr {$margin + $least + 0.001}]]]
    puts [format "equaliser: least margin %.1f mV, then %.1f mV at %s" [expr {1e3 * $least}] \
        [expr {1e3 * [lindex $again 6]}] [lindex $again 3]]
    list [expr {$least >= 0 ? "holds" : "short"}] [expr {[lindex $again 6] < 0 ? "short" : "holds"}] \
        [string match "equaliser *" [lindex $again 3]]
} -result {holds short 1}

test headroom-2.3 {the series device is the smallest of the list that keeps the output's headroom} -body {
    set margin [dict get $target headroom_margin]
    lassign [giarb::equaliser::choose_series $equaliser $points $margin] fingers least
    list $fingers [expr {[lindex $least 6] >= 0}]
} -result [list [dict get $equaliser series fingers] 1]

test headroom-2.4 {a margin that the smallest series device just misses takes a larger one} -body {
    set margin [dict get $target headroom_margin]
    set smallest [lindex [dict get $equaliser series_choices] 0]
    set trial $equaliser
    dict set trial series fingers $smallest
    set output [lsearch -all -inline -index 3 [giarb::equaliser::margins $trial $points $margin] "equaliser output"]
    set tight [expr {$margin + [lindex [giarb::amp::Least $output] 6] + 0.0005}]
    lassign [giarb::equaliser::choose_series $trial $points $tight] fingers least
    puts "equaliser: at a margin of [format %.1f [expr {1e3 * $tight}]] mV the series device takes $fingers fingers"
    list [expr {$fingers > $smallest}] [expr {[lindex $least 6] >= 0}]
} -result {1 1}

test headroom-2.5 {an unknown kit stops the equaliser's rows} -body {
    giarb::tables::use nokit $tables
    giarb::equaliser::margins $equaliser $points [dict get $target headroom_margin]
} -returnCodes error -match glob -result {*nokit*} -cleanup {
    giarb::tables::use sky130A $tables
}

test headroom-2.6 {a missing table stops the equaliser's rows} -setup {
    set copy [file join $root build tests equaliser missing_table]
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
    giarb::equaliser::margins $equaliser $points [dict get $target headroom_margin]
} -returnCodes error -match glob -result {*mos_sky130_fd_pr__nfet_01v8_lvt_ss.tbl not found*} -cleanup {
    giarb::tables::use sky130A $tables
    array unset giarb::core::vgs_cache
}

# Device biases

test biases-1.1 {the output sinks the pull-up's current and the pair's sides add up to the tail} -body {
    set at [point tt -40]
    set voltages [giarb::equaliser::voltages $equaliser $at]
    set biases [giarb::equaliser::biases $equaliser $at $voltages]
    set sides [expr {[lindex [dict get $biases "equaliser pair, d3 side"] 1] + [lindex [dict get $biases "equaliser pair, va side"] 1]}]
    list [expr {[lindex [dict get $biases "equaliser output"] 1] == [lindex [dict get $biases "equaliser pull-up"] 1]}] \
        [format %.6f [expr {$sides / [lindex [dict get $biases "equaliser tail"] 1]}]] [llength [dict keys $biases]]
} -result {1 1.000000 11}

test biases-1.2 {above the hand-over the devices have no working bias} -body {
    set at [point tt 125]
    giarb::equaliser::biases $equaliser $at [giarb::equaliser::voltages $equaliser $at]
} -returnCodes error -match glob -result {equaliser: the amplifier has handed over at tt, 125 C*}

# Supply rejection against a hand figure

set psrr [giarb::amp::psrr $sizing $limits]
proc psrr_row {name} {
    global psrr
    foreach row $psrr {
        if {[dict get $row corner] eq $name} {
            return $row
        }
    }
    error "no PSRR row for $name"
}

test psrr-3.1 {above the hand-over the mirror term is R3 times the conductances at VDD - VBE1 and VDD - VREF} -body {
    set row [psrr_row ff_hot_low]
    set hot [point ff_hot_low 125]
    lassign [dict get $hot core] - vbe1 - - - vsg1 branch
    set mirror [dict get $core mirror]
    set conductances {}
    foreach vsd [list [expr {1.08 - $vbe1}] [expr {1.08 - $vref}]] {
        set op [giarb::tables::mos [dict get $mirror device] ff -temp 125 -l [dict get $mirror length] -vds $vsd -vgs $vsg1]
        lappend conductances [expr {[dict get $op gm_id] * $branch / [dict get $op gm_gds]}]
    }
    set hand [expr {-20 * log10([dict get $row r3] * abs([lindex $conductances 1] - [lindex $conductances 0]))}]
    puts [format "equaliser: mirror term %.2f dB, by hand %.2f dB" [dict get $row mirror_db] $hand]
    list [dict get $row equalising] [format %.2f [expr {[dict get $row mirror_db] - $hand}]]
} -result {0 0.00}

test psrr-3.2 {while equalising the equaliser term is R3 gds3 times the pull-up's and reference's conductance over one plus the gain} -body {
    set row [psrr_row ss_cold_low]
    set figures [giarb::equaliser::gain $equaliser [point ss_cold_low -40]]
    set output [expr {[dict get $equaliser output fingers] / double([dict get $equaliser diode fingers])}]
    set tail [expr {[dict get $equaliser tail fingers] / double([dict get $equaliser reference_diode fingers])}]
    set imbalance [expr {[dict get $figures g_pullup] + $output * $tail * [dict get $figures g_reference] / 2.0}]
    set error [expr {$imbalance * [dict get $figures resistance] / (1 + [dict get $figures dc_gain])}]
    set hand [expr {-20 * log10([dict get $row r3] * [dict get $row gds3] * $error)}]
    puts [format "equaliser: equaliser term %.2f dB, by hand %.2f dB, error %.3f mV/V" \
        [dict get $row equaliser_db] $hand [expr {1e3 * $error}]]
    list [dict get $row equalising] [format %.2f [expr {[dict get $row equaliser_db] - $hand}]]
} -result {1 0.00}

test psrr-3.3 {the three terms sum in magnitude} -body {
    set row [psrr_row ss_cold_low]
    set sum 0.0
    foreach key {mirror_db equaliser_db amp_db} {
        set sum [expr {$sum + 10 ** (-[dict get $row $key] / 20.0)}]
    }
    format %.3f [expr {[dict get $row psrr_db] + 20 * log10($sum)}]
} -result 0.000

# Simulated against predicted: one operating point and one loop gain

proc run_deck {name deck outputs} {
    global root
    set folder [file join $root build tests equaliser $name]
    giarb::ngspice::prepare $folder $deck
    return [dict create name $name folder $folder outputs $outputs]
}

set sim_ready [expr {![catch {
    set header [giarb::ngspice::models sky130A tt nom]
    set probe_records [lindex [giarb::netedit::probe [giarb::netedit::read $netlist_path] bgr_0v6 sg $netlist_path] 0]
    file mkdir [file join $root build tests equaliser]
    set probed [file join $root build tests equaliser probed.spice]
    set channel [open $probed w]
    puts -nonewline $channel [giarb::netedit::text $probe_records]
    close $channel
    set op_deck [join [list "equaliser operating point at tt, -40 C, 1.2 V" $header ".temp -40" \
        ".include $netlist_path" "xdut vdd vref 0 bgr_0v6" "vdd vdd 0 1.2" "cl vref 0 10p" \
        ".control" $giarb::ngspice::linear_point $giarb::ngspice::settle_run "set wr_singlescale" "set wr_vecnames" \
        "let last = length(time) - 1" "let d3 = v(xdut.d3)\[last\]" "let va = v(xdut.va)\[last\]" \
        "let sg = v(xdut.sg)\[last\]" "let out = v(vref)\[last\]" "print d3 va sg out" \
        "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
    set loop_deck [join [list "equaliser loop gain at tt, 27 C, 1.2 V" $header ".temp 27" \
        ".include $probed" "xdut vdd vref 0 bgr_0v6" "vdd vdd 0 1.2" "cl vref 0 10p" \
        ".control" $giarb::ngspice::linear_point \
        "alter @v.xdut.vi\[acmag\]=1" "alter @i.xdut.ii\[acmag\]=0" "ac dec 20 10 1e8" \
        "let v1 = v(xdut.sg)" "let i1 = i(v.xdut.vi)" \
        "alter @v.xdut.vi\[acmag\]=0" "alter @i.xdut.ii\[acmag\]=1" "ac dec 20 10 1e8" \
        "let v2 = v(xdut.sg)" "let i2 = i(v.xdut.vi)" \
        "let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))" \
        "let gain_db = db(t)" "let phase_deg = cph(t)*180/pi" "set wr_singlescale" "set wr_vecnames" \
        "wrdata loop.txt gain_db phase_deg" "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
    set runs [list [run_deck op $op_deck {}] [run_deck loop $loop_deck {loop.txt 141}]]
    puts "equaliser: simulating the emitted netlist in build/tests/equaliser (two runs)"
    giarb::ngspice::run_all $runs 2
    set channel [open [file join [dict get [lindex $runs 0] folder] ngspice.log] r]
    set log [read $channel]
    close $channel
    set op_row [list -]
    foreach name {d3 va sg out} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "the operating point run printed no $name"
        }
        lappend op_row $value
    }
    set loop_table [giarb::ngspice::read_columns [file join [dict get [lindex $runs 1] folder] loop.txt]]
} sim_message]}]
if {!$sim_ready} {
    puts "equaliser: $sim_message"
}
proc simulated {} {
    global sim_ready sim_message
    if {!$sim_ready} {
        error "the simulation of the emitted netlist failed: $sim_message"
    }
}

test simulated-1.1 {the series device's drain voltage at tt, -40 C, 1.2 V against ngspice} -body {
    simulated
    lassign $op_row - d3 va sg out
    set predicted [dict get [giarb::equaliser::voltages $equaliser $cold] series_vsd]
    puts [format "equaliser: d3 - vref %.4f V simulated, %.4f V predicted" [expr {$d3 - $out}] $predicted]
    expr {$d3 - $out}
} -match close -result [list [dict get [giarb::equaliser::voltages $equaliser [point tt -40]] series_vsd] 0.1]

test simulated-1.2 {the series gate at tt, -40 C, 1.2 V against ngspice within 30 mV} -body {
    simulated
    lassign $op_row - d3 va sg out
    set predicted [dict get [giarb::equaliser::voltages $equaliser $cold] gate]
    puts [format "equaliser: sg %.4f V simulated, %.4f V predicted" $sg $predicted]
    expr {abs($sg - $predicted) < 0.03}
} -result 1

test simulated-1.3 {d3 follows va at tt, -40 C, 1.2 V within 10 mV} -body {
    simulated
    lassign $op_row - d3 va sg out
    puts [format "equaliser: d3 - va %.2f mV simulated, %.2f mV predicted" [expr {1e3 * ($d3 - $va)}] \
        [expr {1e3 * [dict get [giarb::equaliser::voltages $equaliser $cold] offset]}]]
    expr {abs($d3 - $va) < 0.01}
} -result 1

test simulated-1.4 {the DC loop gain at tt, 27 C against the loop gain by probe} -body {
    simulated
    set first [lindex [dict get $loop_table rows] 0]
    set measured [expr {10 ** ([lindex $first [giarb::ngspice::column $loop_table gain_db]] / 20.0)}]
    set figures [giarb::equaliser::gain $equaliser [point tt 27]]
    puts [format "equaliser: DC loop gain %.1f simulated, %.1f predicted (amplifier %.1f, sg to d3 %.3f)" $measured \
        [dict get $figures loop_gain] [dict get $figures dc_gain] [dict get $figures follower]]
    set measured
} -match close -result [list [dict get [giarb::equaliser::gain $equaliser [point tt 27]] loop_gain] 0.4]

test simulated-1.7 {the gain from sg to d3 against a hand calculation from the series device's and M3's table figures} -body {
    set figures [giarb::equaliser::gain $equaliser [point tt 27]]
    set voltages [dict get $figures voltages]
    set typical [point tt 27]
    lassign [dict get $typical core] - - - - - vsg1 branch
    set series [dict get $equaliser series]
    set op [giarb::tables::mos [dict get $series device] tt -temp 27 -l [dict get $series length] \
        -vds [dict get $voltages series_vsd] -vgs [dict get $voltages vsg_series]]
    set gm [expr {[dict get $op gm_id] * $branch}]
    set m3 [giarb::tables::mos [dict get $equaliser pfet] tt -temp 27 -l [dict get $equaliser mirror_length] \
        -vds [expr {1.2 - [dict get $voltages d3]}] -vgs $vsg1]
    set hand [expr {$gm / ($gm + $gm / [dict get $op gm_gds] + [dict get $m3 gm_id] * $branch / [dict get $m3 gm_gds])}]
    puts [format "equaliser: sg to d3 %.4f, by hand %.4f" [dict get $figures follower] $hand]
    list [format %.4f [expr {[dict get $figures follower] - $hand}]] [expr {$hand > 0.5 && $hand < 1.0}]
} -result {0.0000 1}

test simulated-1.5 {the loop gain starts in phase, so the loop is negative feedback} -body {
    simulated
    set first [lindex [dict get $loop_table rows] 0]
    expr {abs([lindex $first [giarb::ngspice::column $loop_table phase_deg]]) < 10}
} -result 1

test simulated-1.6 {the predicted crossover against the loop gain by probe within 40 %} -body {
    simulated
    set rows [dict get $loop_table rows]
    set gcol [giarb::ngspice::column $loop_table gain_db]
    set crossing ""
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {$crossing eq "" && [lindex $a $gcol] >= 0 && [lindex $b $gcol] < 0} {
            set fraction [expr {[lindex $a $gcol] / ([lindex $a $gcol] - [lindex $b $gcol])}]
            set crossing [expr {exp(log([lindex $a 0]) + $fraction * (log([lindex $b 0]) - log([lindex $a 0])))}]
        }
    }
    set predicted [dict get $equaliser compensation crossover_hz]
    puts [format "equaliser: crossover %.3g Hz simulated, %.3g Hz predicted" $crossing $predicted]
    set crossing
} -match close -result [list [dict get $equaliser compensation crossover_hz] 0.4]

cleanupTests
