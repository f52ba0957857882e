# Characterisation runs and tables

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set run_root [file join $root build tests characterisation]

set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::physics
package require giarb::ngspice
package require giarb::characterise
package require giarb::tables
package require giarb::target
package require giarb::pnpunit

set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8_lvt
set small sky130_fd_pr__pnp_05v5_W0p68L0p68
set large sky130_fd_pr__pnp_05v5_W3p40L3p40
set segment sky130_fd_pr__res_xhigh_po_0p69

# Compare within a relative tolerance
customMatch close [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

proc ratio_error {value expected} {
    return [expr {abs($value / $expected - 1)}]
}

# Run one deck of the test's own through the project's runner
proc run_deck {name deck outputs} {
    global run_root
    set folder [file join $run_root $name]
    giarb::ngspice::prepare $folder $deck
    puts "characterisation: running $name in [file join build tests characterisation $name]"
    giarb::ngspice::run_all [list [dict create name $name folder $folder outputs $outputs]] 1
    return $folder
}

proc header {process} {
    return [giarb::ngspice::models sky130A $process]
}

# Use the tables that make built
set tables_ready [expr {![catch {giarb::tables::use sky130A} tables_message]}]
if {!$tables_ready} {
    puts "characterisation: $tables_message"
}
proc tables {} {
    global tables_ready tables_message
    if {!$tables_ready} {
        error $tables_message
    }
}

# Runner

test runner-1.1 {a deck that prints an error fails the step and names the run} -body {
    run_deck printed_error "Deck that writes a missing vector\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\nwrdata out.txt v(giarb_no_such_node)\necho $giarb::ngspice::marker\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {*printed_error: ngspice reported "Error: no such vector*}

test runner-1.2 {a deck that ngspice cannot read fails the step and names the run} -body {
    run_deck unknown_cell "Deck with an unknown cell\nxbad a 0 giarb_no_such_cell\n.control\nop\necho $giarb::ngspice::marker\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {*unknown_cell: ngspice exited with status 1*}

test runner-1.3 {a deck that misses an output fails the step} -body {
    run_deck missing_output "Deck without its output\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\necho $giarb::ngspice::marker\n.endc\n.end\n" {out.txt 1}
} -returnCodes error -match glob -result {*missing_output: out.txt was not written*}

test runner-1.4 {a deck that ends before its last line fails the step} -body {
    run_deck ended_early "Deck that quits early\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\nquit\necho $giarb::ngspice::marker\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {*ended_early: the run ended before its last line*}

test runner-1.5 {an output with the wrong number of rows fails the step} -body {
    run_deck short_output "Deck with one row too few\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nset wr_singlescale\nset wr_vecnames\ndc i1 0 1m 1m\nwrdata out.txt v(a)\necho $giarb::ngspice::marker\n.endc\n.end\n" {out.txt 3}
} -returnCodes error -match glob -result {*short_output: out.txt holds 2 rows, expected 3*}

test runner-1.6 {a deck that runs cleanly passes} -body {
    set folder [run_deck clean_run "Clean deck\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nset wr_singlescale\nset wr_vecnames\ndc i1 0 1m 1m\nwrdata out.txt v(a)\necho $giarb::ngspice::marker\n.endc\n.end\n" {out.txt 2}]
    lindex [dict get [giarb::ngspice::read_columns [file join $folder out.txt]] rows] end end
} -match close -result {1.0 1e-9}

test runner-1.7 {jobs below one are refused} -body {
    giarb::ngspice::run_all {} 0
} -returnCodes error -match glob -result {jobs must be a whole number above zero*}

# ngspice only warns when print meets a missing vector, and goes on
test runner-1.8 {a deck that prints a missing measure fails the step} -body {
    run_deck missing_measure "Deck that prints a missing vector\nr1 a 0 1k\ni1 0 a dc 1m\n.control\nop\nprint v(giarb_no_such_node)\necho $giarb::ngspice::marker\n.endc\n.end\n" {}
} -returnCodes error -match glob -result {*missing_measure: ngspice reported "Warning*is not available*}

test runner-1.9 {an output with a garbled value or a short line is refused} -body {
    set folder [file join $run_root garbled_output]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder out.txt] w]
    puts $channel " v-sweep v(a)\n 0.0e+00 0x10\n 1.0e-03"
    close $channel
    list [catch {giarb::ngspice::read_columns [file join $folder out.txt]} message] $message
} -match glob -result {1 {*out.txt:2: unreadable value "0x10"}}

# Kit sections

test models-1.1 {the made-up kit nokit is refused} -body {
    giarb::ngspice::models nokit tt
} -returnCodes error -match glob -result {unknown kit "nokit"*}

test models-1.2 {an unknown process corner is refused} -body {
    giarb::ngspice::models sky130A xx
} -returnCodes error -match glob -result {unknown process corner "xx"*}

test models-1.3 {a high passive corner swaps the nominal resistor and capacitor files} -body {
    set section [giarb::ngspice::models sky130A ss high]
    list [string match *parameters_res_high.spice* $section] [string match *res_nom* $section] \
        [string match *parameters_fet_ss.spice* $section] [string match *res_high__cap_high.spice* $section]
} -result {1 0 1 1}

test models-1.4 {the resistor body coefficients are read from the kit's card} -body {
    giarb::characterise::res_coefficients sky130A tt sky130_fd_pr__res_xhigh_po resbody
} -match glob -result {tc1 -1.47e-3*sw_sky130_fd_pr__res_xhigh_po_rs tc2 2.7e-6 tnom 25}

test models-1.5 {a model card that the kit lacks is refused} -body {
    giarb::characterise::res_coefficients sky130A tt sky130_fd_pr__res_xhigh_po giarb_no_model
} -returnCodes error -match glob -result {*has no .model giarb_no_model card}

test plan-1.1 {the plan holds every corner of every device} -body {
    set names {}
    foreach run [giarb::characterise::plan sky130A [file join $run_root plan]] {
        lappend names [dict get $run name]
    }
    list [llength $names] [lsearch -all -inline $names *_ss*]
} -result {43 {mos_nfet_01v8_lvt_ss mos_pfet_01v8_lvt_ss pnp_ss pnp_ss_low pnp_ss_high res_ss_nom res_ss_low res_ss_high}}

test plan-1.3 {the pnp runs at the low and high passives read the kit at that passive corner} -body {
    set found {}
    foreach run [giarb::characterise::plan sky130A [file join $run_root plan]] {
        if {[dict get $run name] in {pnp_tt pnp_tt_low pnp_tt_high}} {
            lappend found [dict get $run name] [dict get $run passive] \
                [regexp -line {parameters_res_(\w+)\.spice} [dict get $run deck] -> file] [expr {[info exists file] ? $file : ""}]
            unset -nocomplain file
        }
    }
    set found
} -result {pnp_tt nom 1 nom pnp_tt_low low 1 low pnp_tt_high high 1 high}

test plan-1.2 {the mismatch samples are three runs at tt with mismatch switched on and a fixed seed} -body {
    set found {}
    foreach run [giarb::characterise::plan sky130A [file join $run_root plan]] {
        if {[string match mismatch_* [dict get $run name]]} {
            set deck [dict get $run deck]
            lappend found [dict get $run name] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck] \
                [regexp -line {^\.option seed=1$} $deck] [expr {[llength [dict get $run outputs]] / 2}]
        }
    }
    set found
} -result {mismatch_mos_tt 1 1 16 mismatch_pnp_tt 1 1 6 mismatch_res_tt 1 1 4}

# Second sources for each kind of figure

# Take n from the table's own subthreshold slope between two rows, and hold
# gm/ID, which ngspice computes from its derivative, to 1/(n VT).
test weak-1.1 {gm/ID in weak inversion is 1/(n VT) with n from the slope of ID/W} -body {
    tables
    foreach device [list $nfet $pfet] {
        set low [giarb::tables::mos $device tt -temp 27 -l 1 -vds 0.3 -vgs 0.15]
        set high [giarb::tables::mos $device tt -temp 27 -l 1 -vds 0.3 -vgs 0.20]
        set vt [giarb::physics::thermal_voltage 27]
        set slope [expr {0.05 / ($vt * log([dict get $high id_w] / [dict get $low id_w]))}]
        set hand [expr {1 / ($slope * $vt)}]
        set table [expr {([dict get $low gm_id] + [dict get $high gm_id]) / 2}]
        puts [format "characterisation: %s n = %.3f, 1/(n VT) = %.2f /V, table gm/ID = %.2f /V" $device $slope $hand $table]
        if {[ratio_error $table $hand] > 0.02 || $slope < 1 || $slope > 2} {
            error "$device: gm/ID $table against 1/(n VT) $hand"
        }
    }
} -result {}

test op-1.1 {gm/gds, gm/ID, ID/W and the gate capacitance match a separate .op and .ac of one device} -body {
    tables
    set deck [join [list "One device of each kind" [header tt] \
        "vgn gn 0 dc 0.5 ac 1" "vdn dn 0 dc 0.3" "xn dn gn 0 0 $nfet w=4 l=1" \
        "vgp gp 0 dc -0.5 ac 1" "vdp dp 0 dc -0.3" "xp dp gp 0 0 $pfet w=4 l=1" \
        ".control" "set wr_singlescale" "set wr_vecnames" "op" \
        "wrdata op.txt @m.xn.m$nfet\[gm\] @m.xn.m$nfet\[gds\] @m.xn.m$nfet\[id\] @m.xp.m$pfet\[gm\] @m.xp.m$pfet\[gds\] @m.xp.m$pfet\[id\]" \
        "destroy all" "ac lin 1 1e6 1e6" \
        "let cn = imag(-i(vgn)) / (2 * pi * 1e6)" "let cp = imag(-i(vgp)) / (2 * pi * 1e6)" \
        "wrdata ac.txt cn cp" "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
    set folder [run_deck op_check $deck {op.txt 1 ac.txt 1}]
    set op [giarb::ngspice::read_columns [file join $folder op.txt]]
    set ac [giarb::ngspice::read_columns [file join $folder ac.txt]]
    set names [dict get $op columns]
    set values [lindex [dict get $op rows] 0]
    set problems {}
    foreach {letter device} [list n $nfet p $pfet] {
        foreach quantity {gm gds id} {
            set $quantity [expr {abs([lindex $values [lsearch -exact $names "@m.x$letter.m$device\[$quantity\]"]])}]
        }
        set capacitance [lindex [dict get $ac rows] 0 [giarb::ngspice::column $ac c$letter]]
        set table [giarb::tables::mos $device tt -temp 27 -l 1 -vds 0.3 -vgs 0.5]
        puts [format "characterisation: %s gm/gds %.2f against %.2f, gm/ID %.3f against %.3f, Cgg %.3g against %.3g F" \
            $device [dict get $table gm_gds] [expr {$gm / $gds}] [dict get $table gm_id] [expr {$gm / $id}] \
            [expr {[dict get $table cgg_w] * 4}] $capacitance]
        foreach {name tabled separate tolerance} [list gm/gds [dict get $table gm_gds] [expr {$gm / $gds}] 0.005 \
            gm/ID [dict get $table gm_id] [expr {$gm / $id}] 0.005 \
            ID/W [dict get $table id_w] [expr {$id / 4}] 0.005 \
            Cgg [expr {[dict get $table cgg_w] * 4}] $capacitance 0.02] {
            if {[ratio_error $tabled $separate] > $tolerance} {
                lappend problems "$device $name $tabled against $separate"
            }
        }
    }
    join $problems \n
} -result {}

# Put two 4 um fingers in parallel, so that the area doubles, and hold the
# input-referred density at 10 Hz to the table's value per unit area.
test flicker-1.1 {the flicker density per unit area matches a .noise run on twice the area} -body {
    tables
    set deck [join [list "Two fingers in parallel" [header tt] \
        "vg g 0 dc 0.45 ac 1" "vd d 0 dc 0.3" "hout out 0 vd 1" \
        "xa d g 0 0 $nfet w=4 l=4" "xb d g 0 0 $nfet w=4 l=4" \
        ".control" "set wr_singlescale" "set wr_vecnames" "noise v(out) vg dec 1 10 100 1" \
        "setplot previous" "wrdata noise.txt inoise_spectrum" "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
    set folder [run_deck flicker_check $deck {noise.txt 2}]
    set noise [giarb::ngspice::read_columns [file join $folder noise.txt]]
    set density [lindex [dict get $noise rows] 0 [giarb::ngspice::column $noise inoise_spectrum]]
    set separate [expr {$density ** 2 * 2 * 4 * 4}]
    set table [dict get [giarb::tables::flicker $nfet tt -temp 27 -l 4 -vgs 0.45] svf_10hz]
    puts [format "characterisation: flicker per area %.4g against %.4g V2 um2/Hz" $table $separate]
    expr {[ratio_error $table $separate] < 0.03}
} -result 1

# Scale VT ln 8 by the emission coefficient nf of each unit's model card
# (1.028 and 1.0009). The base current's recombination term and the series
# resistances add a little more, so the limit is 3 %.
test vbe-1.1 {VBE at an eighth of the current is lower by nf VT ln 8} -body {
    tables
    set problems {}
    foreach unit [list $small $large] emission {1.028 1.0009} {
        set hand [expr {$emission * [giarb::physics::delta_vbe 8 27]}]
        set difference [expr {[giarb::tables::vbe $unit tt -temp 27 -ie 0.8e-6] - [giarb::tables::vbe $unit tt -temp 27 -ie 0.1e-6]}]
        puts [format "characterisation: %s VBE(0.8 uA) - VBE(0.1 uA) = %.2f mV, nf VT ln 8 = %.2f mV" $unit [expr {$difference * 1e3}] [expr {$hand * 1e3}]]
        if {[ratio_error $difference $hand] > 0.03} {
            lappend problems "$unit: $difference V against $hand V"
        }
    }
    join $problems \n
} -result {}

test vbe-1.2 {VBE and beta match a separate .op of one unit} -body {
    tables
    set deck [join [list "One small pnp unit" [header tt] \
        "ie 0 e dc 0.5e-6" "xq c b e $small" "vc c 0 dc 0" "vb b 0 dc 0" \
        ".control" "set wr_singlescale" "set wr_vecnames" "op" \
        "wrdata op.txt v(e) i(vc) i(vb)" "echo $giarb::ngspice::marker" ".endc" ".end"] \n]
    set folder [run_deck vbe_check $deck {op.txt 1}]
    set op [giarb::ngspice::read_columns [file join $folder op.txt]]
    lassign [lrange [lindex [dict get $op rows] 0] 1 end] vbe collector base
    set table_vbe [giarb::tables::vbe $small tt -temp 27 -ie 0.5e-6]
    set table_beta [giarb::tables::beta $small tt -temp 27 -ie 0.5e-6]
    puts [format "characterisation: VBE %.5f against %.5f V, beta %.3f against %.3f" $table_vbe $vbe $table_beta [expr {$collector / $base}]]
    list [expr {abs($table_vbe - $vbe) < 50e-6}] [expr {[ratio_error $table_beta [expr {$collector / $base}]] < 0.01}]
} -result {1 1}

test vbe-1.3 {VBE falls with temperature, and more steeply at a constant current than along a PTAT one} -body {
    tables
    set constant [giarb::tables::vbe_slope $small tt -temp 27 -current {apply {temp {expr {0.5e-6}}}}]
    set ptat [giarb::tables::vbe_slope $small tt -temp 27 -current {apply {temp {expr {0.5e-6 * ($temp + 273.15) / 300.15}}}}]
    puts [format "characterisation: dVBE/dT %.3f mV/K at 0.5 uA, %.3f mV/K along PTAT" [expr {$constant * 1e3}] [expr {$ptat * 1e3}]]

    # Expect the difference to be (k/q) ln of the current ratio per kelvin
    set expected [expr {$giarb::physics::boltzmann / $giarb::physics::elementary_charge}]
    list [expr {$constant < -1e-3 && $constant > -3e-3}] [expr {[ratio_error [expr {$ptat - $constant}] $expected] < 0.1}]
} -result {1 1}

test noise-1.1 {the small unit's emitter noise at 100 kHz is the shot noise 2qI} -body {
    tables
    set problems {}
    foreach current {0.1e-6 0.5012e-6 2.512e-6} {
        set table [giarb::tables::emitter_noise $small tt -temp 27 -ie $current -freq 100000]
        set hand [expr {sqrt(2 * $giarb::physics::elementary_charge * $current)}]
        puts [format "characterisation: %.4g A gives %.4g A/rtHz, 2qI gives %.4g" $current $table $hand]
        if {[ratio_error $table $hand] > 0.03} {
            lappend problems "$current A: $table against $hand"
        }
    }
    join $problems \n
} -result {}

# Work the 0.69 x 100 um segment from the kit's sheet resistance of
# 2000 Ohm/sq, its length and width biases of 0.0592 and 0.056 um, and its
# two heads.
test res-1.1 {the simulated segment matches the hand formula of its sheet resistance} -body {
    tables
    set head [dict get [giarb::tables::kit_coefficients $segment tt nom] head_ohm]
    set hand [expr {2000 * (100 - 0.0592) / (0.69 - 0.056) + 2 * $head}]
    set table [giarb::tables::resistance $segment tt nom -temp 27 -l 100]
    puts [format "characterisation: 0.69 x 100 um is %.1f Ohm, %.1f from the hand formula" $table $hand]
    expr {[ratio_error $table $hand] < 0.002}
} -result 1

test res-1.2 {ngspice keeps the segment flat, and the kit's coefficient does not} -body {
    tables
    foreach model {sim kit} {
        foreach temp {-40 27 125} {
            set value($model,$temp) [giarb::tables::resistance $segment tt nom -temp $temp -l 100 -model $model]
        }
    }
    set hot [expr {$value(kit,125) / $value(kit,27)}]
    set cold [expr {$value(kit,-40) / $value(kit,27)}]

    # Expect tc1 -2.47e-3 and tc2 2.7e-6 about 25 C on the body
    set hand_hot [expr {(1 - 2.47e-3 * 100 + 2.7e-6 * 100 ** 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)}]
    set hand_cold [expr {(1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2) / (1 - 2.47e-3 * 2 + 2.7e-6 * 4)}]
    puts [format "characterisation: simulated R(125)/R(27) %.5f, R(-40)/R(27) %.5f; kit %.4f and %.4f, hand formula %.4f and %.4f" \
        [expr {$value(sim,125) / $value(sim,27)}] [expr {$value(sim,-40) / $value(sim,27)}] $hot $cold $hand_hot $hand_cold]
    list [expr {[ratio_error $value(sim,125) $value(sim,27)] < 0.001}] \
        [expr {[ratio_error $value(sim,-40) $value(sim,27)] < 0.001}] \
        [expr {abs($hot - $hand_hot) < 0.002}] [expr {abs($cold - $hand_cold) < 0.002}]
} -result {1 1 1 1}

test res-1.3 {the high and low resistor corners move the sheet resistance by 15 %} -body {
    tables
    set nominal [giarb::tables::resistance $segment tt nom -temp 27 -l 100]
    list [format %.2f [expr {[giarb::tables::resistance $segment tt high -temp 27 -l 100] / $nominal}]] \
        [format %.2f [expr {[giarb::tables::resistance $segment tt low -temp 27 -l 100] / $nominal}]]
} -result {1.15 0.85}

# Mismatch samples

# Read a matching constant from the kit's global parameters
proc matching {name} {
    set path [file join [file dirname [giarb::ngspice::library sky130A]] continuous models_global.spice]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line [format {^\+\s*sw_mm_%s\s*=\s*([-+0-9.eE]+)} $name] $text -> value]} {
        error "$path gives no matching constant sw_mm_$name"
    }
    return $value
}

# Build a deck of pnp units, each fed 100 nA, with mismatch on or off and a seed
proc pnp_draws {name switch seed count} {
    global small
    set section [giarb::ngspice::mismatch_models sky130A tt]
    if {!$switch} {
        set section [string map {"MC_MM_SWITCH=1" "MC_MM_SWITCH=0"} $section]
    }
    set lines [list "pnp draws" $section ".option seed=$seed"]
    set vectors {}
    for {set index 0} {$index < $count} {incr index} {
        lappend lines "ie$index 0 e$index dc 1e-7" "xq$index 0 0 e$index $small"
        lappend vectors v(e$index)
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" op "wrdata draws.txt [join $vectors]" \
        "echo $giarb::ngspice::marker" .endc .end
    set folder [run_deck $name [join $lines \n]\n {draws.txt 1}]
    return [giarb::characterise::Samples $folder draws.txt $vectors]
}

test mm-1.1 {each instance draws its own deviation, and a fixed seed repeats the draws} -body {
    set first [pnp_draws draws_seed1 1 1 20]
    set again [pnp_draws draws_seed1_again 1 1 20]
    set other [pnp_draws draws_seed2 1 2 20]
    lassign [giarb::characterise::draws $first "20 units"] mean sigma
    puts [format "characterisation: 20 units draw %.3f mV of VBE sigma, seed 2 moves the first by %.3f mV" \
        [expr {1e3 * $sigma}] [expr {1e3 * ([lindex $other 0] - [lindex $first 0])}]]
    list [expr {$first eq $again}] [expr {$first ne $other}] [expr {$sigma > 0}]
} -result {1 1 1}

test mm-1.2 {with mismatch switched off every draw repeats, and the conversion refuses the point} -body {
    giarb::characterise::draws [pnp_draws draws_off 0 1 20] "20 units"
} -returnCodes error -match glob -result {20 units: a draw repeats, so the kit does not draw its mismatch for each instance}

test mm-1.3 {neighbouring draws that move together are refused} -body {
    giarb::characterise::draws {0.100 0.101 0.102 0.103 0.104 0.105 0.106} "a ramp"
} -returnCodes error -match glob -result {a ramp: neighbouring instances correlate by 0.57*}

# The nfet's gate voltage follows its threshold draw one for one, so its
# sigma is the kit's constant over the root of the gate area, within the
# sampling error of 200 draws at each of four densities
test mm-2.1 {the nfet finger's gate-voltage sigma is the kit's matching constant over the root of W L} -body {
    tables
    set constant [matching vth0_sky130_fd_pr__nfet_01v8_lvt]
    set result {}
    foreach length {1 4} {
        set sum 0.0
        foreach density $giarb::characterise::mm_densities {
            set sum [expr {$sum + [giarb::tables::vgs_sigma $nfet tt -temp 27 -l $length -id_w $density]}]
        }
        set table [expr {$sum / [llength $giarb::characterise::mm_densities]}]
        set hand [expr {$constant / sqrt(4.0 * $length)}]
        puts [format "characterisation: nfet L %g: %.3f mV from the samples, %.3f mV from the kit's constant" \
            $length [expr {1e3 * $table}] [expr {1e3 * $hand}]]
        lappend result [expr {[ratio_error $table $hand] < 0.12}]
    }
    set result
} -result {1 1}

# The pfet's gate moves by less than its threshold draw, so the table is
# held to the slope that a second run reads from each instance's delvto
test mm-2.2 {the pfet finger's gate-voltage sigma is its threshold draw times the gate's slope on it} -body {
    tables
    set lines [list "pfet draws" [giarb::ngspice::mismatch_models sky130A tt] ".option seed=3" "vdd vdd 0 dc 1.2"]
    set gates {}
    set shifts {}
    for {set index 0} {$index < 100} {incr index} {
        lappend lines "ig$index g$index 0 dc 4e-8" "xg$index g$index g$index vdd vdd $pfet w=4 l=8"
        lappend gates v(g$index)
        lappend shifts "@m.xg$index.m$pfet\[delvto\]"
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" op "wrdata gates.txt [join $gates]" \
        "wrdata shifts.txt [join $shifts]" "echo $giarb::ngspice::marker" .endc .end
    set folder [run_deck pfet_slope [join $lines \n]\n {gates.txt 1 shifts.txt 1}]
    set vg [giarb::characterise::Samples $folder gates.txt $gates]
    set dv [giarb::characterise::Samples $folder shifts.txt $shifts]
    set mean_vg [expr {[::tcl::mathop::+ {*}$vg] / 100.0}]
    set mean_dv [expr {[::tcl::mathop::+ {*}$dv] / 100.0}]
    set products 0.0
    set squares 0.0
    foreach x $dv y $vg {
        set products [expr {$products + ($x - $mean_dv) * ($y - $mean_vg)}]
        set squares [expr {$squares + ($x - $mean_dv) ** 2}]
    }
    set slope [expr {abs($products / $squares)}]
    set hand [expr {$slope * [matching vth0_sky130_fd_pr__pfet_01v8_lvt] / sqrt(32.0)}]
    set table [giarb::tables::vgs_sigma $pfet tt -temp 27 -l 8 -id_w 1e-8]
    puts [format "characterisation: pfet L 8 gate moves %.3f of its delvto; %.3f mV from the samples, %.3f mV by hand" \
        $slope [expr {1e3 * $table}] [expr {1e3 * $hand}]]
    list [expr {$slope > 0.8 && $slope < 0.98}] [expr {[ratio_error $table $hand] < 0.12}]
} -result {1 1}

test mm-2.3 {the segment's relative sigma is the kit's body constant over the root of W L} -body {
    tables
    set constant [matching sky130_fd_pr__res_xhigh_po]
    set table [giarb::tables::resistor_sigma $segment tt -temp 27 -l 20]
    set hand [expr {$constant / sqrt(0.69 * 20)}]
    puts [format "characterisation: 0.69 x 20 um segment %.3f %% from the samples, %.3f %% from the kit's constant" \
        [expr {100 * $table}] [expr {100 * $hand}]]
    expr {[ratio_error $table $hand] < 0.1}
} -result 1

test mm-2.4 {the small unit's VBE sigma at 1 uA is VT times the kit's saturation-current constant} -body {
    tables
    set hand [expr {[giarb::physics::thermal_voltage 27] * [matching sky130_fd_pr__pnp_05v5_W0p68L0p68_is]}]
    set table [giarb::tables::vbe_sigma $small tt -temp 27 -ie 1e-6]
    puts [format "characterisation: small unit at 1 uA %.3f mV from the samples, %.3f mV by hand" \
        [expr {1e3 * $table}] [expr {1e3 * $hand}]]
    expr {[ratio_error $table $hand] < 0.1}
} -result 1

# Corners by behaviour

test corner-1.1 {sf has fast NMOS and slow PMOS in these models} -body {
    tables
    set result {}
    foreach device [list $nfet $pfet] {
        set typical [dict get [giarb::tables::mos $device tt -temp 27 -l 1 -vds 0.3 -gmid 15] vgs]
        set crossed [dict get [giarb::tables::mos $device sf -temp 27 -l 1 -vds 0.3 -gmid 15] vgs]
        lappend result [expr {$crossed < $typical ? "fast" : "slow"}]
    }
    set result
} -result {fast slow}

# pnp choice

test choice-1.1 {the small unit is chosen for bgr_0v6, in either order of the units} -body {
    tables
    set target [giarb::target::load bgr_0v6]
    set forward [giarb::pnpunit::choose $target]
    dict set target pnp_units [lreverse [dict get $target pnp_units]]
    set backward [giarb::pnpunit::choose $target]
    puts [format "characterisation: %s chosen, %.2f times quieter" [dict get $forward chosen] [dict get $forward factor]]
    list [dict get $forward chosen] [dict get $backward chosen] [expr {[dict get $forward factor] > 1}] \
        [expr {abs([dict get $forward factor] - [dict get $backward factor]) < 1e-9}]
} -result [list $small $small 1 1]

test choice-1.2 {a target with one unit cannot choose} -body {
    tables
    set target [giarb::target::load bgr_0v6]
    dict set target pnp_units [list $small]
    giarb::pnpunit::choose $target
} -returnCodes error -match glob -result {*fewer than two pnp units*}

test target-1.1 {a missing target is refused} -body {
    giarb::target::load giarb_no_target
} -returnCodes error -match glob -result {no target giarb_no_target*}

cleanupTests
