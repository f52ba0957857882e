# Predictions against ngspice

package require Tcl 8.6
package require md5
package require giarb::physics
package require giarb::ngspice
package require giarb::netedit
package require giarb::tables
package require giarb::limits
package require giarb::core
package require giarb::amp
package require giarb::noise
package require giarb::equaliser

namespace eval giarb::check {
    namespace export groups instances predict op_deck noise_deck read_op read_noise read_bench \
        compare worst misses pending_rows settle report
    variable tolerance 0.15

    # Transistor groups of the block: label, key and instance prefix
    variable mos_groups {
        M1 m1 xm1
        M2 m2 xm2
        M3 m3 xm3
        M4 m4 xm4
        "pair, mirror side" pair_mirror xmpa
        "pair, output side" pair_output xmpb
        "load, diode" load_diode xmla
        "load, output side" load_output xmlb
        tail tail xmt
        "bias diode" bias_diode xmb
        "series device" series xms
        "equaliser reference" equaliser_reference xmer
        "equaliser reference diode" equaliser_reference_diode xmen
        "equaliser tail" equaliser_tail xmet
        "equaliser pair, d3 side" equaliser_pair_d3 xmea
        "equaliser pair, va side" equaliser_pair_va xmeb
        "equaliser fold source" equaliser_source xmef
        "equaliser cascode" equaliser_cascode xmec
        "equaliser diode" equaliser_diode xmek
        "equaliser output" equaliser_output xmeo
        "equaliser pull-up" equaliser_pullup xmeu
    }

    # Other noise sources of the budget: label, key and instance prefix
    variable other_groups {
        Q1 q1 xq1
        Q2 q2 xq2
        R1 r1 xr1
        "R2A top" r2a_top xr2at
        "R2A bottom" r2a_bottom xr2ab
        "R2B top" r2b_top xr2bt
        "R2B bottom" r2b_bottom xr2bb
        R3 r3 xr3
    }

    # Nodes whose voltage is compared: label, key and net inside the block
    variable nodes {
        VREF vref vref
        va va va
        vb vb vb
        "tap of R2A" ta ta
        "tap of R2B" tb tb
        vg vg vg
        d3 d3 d3
        "series gate" sg sg
    }

    # Bench script of the loop probes
    variable script [file join [file dirname [info script]] command_bench.tcl]
}

# Instances

# Instances of the block and of the pnp array, as name and cell, from the
# emitted netlist
proc giarb::check::instances {netlist} {
    set result {}
    foreach record [giarb::netedit::read $netlist] {
        if {[dict get $record kind] ne "statement"} {
            continue
        }
        set text [dict get $record text]
        if {[string tolower [string index $text 0]] ne "x"} {
            continue
        }
        set item [giarb::netedit::instance $text]
        lappend result [dict create name [string tolower [dict get $item name]] \
            cell [string tolower [dict get $item cell]] scope [dict get $record scope] nodes [dict get $item nodes]]
    }
    return $result
}

# Instances of one group, by its prefix, which must match at least one
proc giarb::check::members {instances prefix} {
    set found {}
    foreach instance $instances {
        if {[regexp "^${prefix}(_\[0-9\]+)?\$" [dict get $instance name]]} {
            lappend found $instance
        }
    }
    if {![llength $found]} {
        error "the netlist holds no instance of $prefix"
    }
    return $found
}

# Every group that the check compares: label, key, kind and instances
proc giarb::check::groups {instances} {
    variable mos_groups
    variable other_groups
    set result {}
    foreach {label key prefix} $mos_groups {
        lappend result [dict create label $label key $key kind mos members [members $instances $prefix]]
    }
    foreach {label key prefix} $other_groups {
        set kind [expr {[string match xq* $prefix] ? "pnp" : "resistor"}]
        lappend result [dict create label $label key $key kind $kind members [members $instances $prefix]]
    }
    return $result
}

# Group of a key
proc giarb::check::Group {groups key} {
    foreach group $groups {
        if {[dict get $group key] eq $key} {
            return $group
        }
    }
    error "no group $key"
}

# Predictions

# Transconductance of a group at its current and bias, from the tables
proc giarb::check::Gm {group process temp current vgs vds {vsb 0}} {
    set op [giarb::tables::mos [dict get $group device] $process -temp $temp -l [dict get $group length] \
        -vds [giarb::core::Clamp $vds 0.1 0.9] -vgs $vgs -vsb [giarb::core::Clamp $vsb 0 0.4]]
    return [expr {[dict get $op gm_id] * $current}]
}

# Giarb's figures at the noise budget's point: gm of every group, the
# branch and tail currents, the supply current, node voltages and the noise
# of every line of the budget
proc giarb::check::predict {sizing target limits} {
    set row [giarb::limits::spec $limits noise]
    set cload [dict get $row at cload]
    set corner [giarb::limits::corner $limits [dict get $target noise_corner] "the prediction check"]
    set temp [dict get $target noise_temp]
    set process [dict get $corner process]
    set vdd [dict get $corner vdd]
    set op [giarb::noise::operating_point $sizing $target $corner $temp $cload]
    set voltages [dict get $op voltages]
    set vbe1 [dict get $op vbe1]
    set branch [dict get $op branch]
    set vsg1 [dict get $op vsg1]
    set vref [dict get $sizing vref_predicted]

    # Bias the equaliser at the same point
    set point [dict create corner $corner temp $temp core [list $temp $vbe1 - - [dict get $op ptat] $vsg1 $branch] \
        vref [dict get $sizing core vref]]
    set equaliser [dict get $sizing equaliser]
    set eq [giarb::equaliser::voltages $equaliser $point]

    # Give each group of the core and the amplifier its current, gate,
    # drain and body voltage, and take the equaliser's from its own table
    set mirror [dict get $sizing mirror]
    set tail [dict get $sizing tail]
    set pair [dict get $sizing pair]
    set load [dict get $sizing load]
    set half [expr {[dict get $voltages itail] / 2.0}]
    set vsd1 [expr {$vdd - $vbe1}]
    set tail_volts [dict get $voltages tail]
    set diode [dict get $voltages diode]
    set tail_group [dict merge $tail [dict create fingers [expr {[dict get $tail fingers] * [dict get $sizing tail ratio]}]]]
    set biases [dict create \
        M1 [list $mirror $branch $vsg1 $vsd1 0] \
        M2 [list $mirror $branch $vsg1 $vsd1 0] \
        M3 [list $mirror $branch $vsg1 [expr {$vsd1 - [dict get $eq offset]}] 0] \
        M4 [list $mirror $branch $vsg1 [expr {$vdd - $diode}] 0] \
        "pair, mirror side" [list $pair $half [dict get $voltages vgs_pair] [expr {[dict get $voltages mir] - $tail_volts}] $tail_volts] \
        "pair, output side" [list $pair $half [dict get $voltages vgs_pair] [expr {[dict get $voltages vg] - $tail_volts}] $tail_volts] \
        "load, diode" [list $load $half [dict get $voltages vsg_load] [dict get $voltages vsg_load] 0] \
        "load, output side" [list $load $half [dict get $voltages vsg_load] $vsg1 0] \
        tail [list $tail_group [dict get $voltages itail] $diode $tail_volts 0] \
        "bias diode" [list $tail $branch $diode $diode 0]]
    set biases [dict merge $biases [giarb::equaliser::biases $equaliser $point $eq]]

    # Predict gm of every group
    variable mos_groups
    set gm [dict create]
    set fingers [dict create]
    foreach {label key prefix} $mos_groups {
        if {![dict exists $biases $label]} {
            error "the prediction check has no bias for $label"
        }
        lassign [dict get $biases $label] group current vgs vds vsb
        dict set gm $key [Gm $group $process $temp $current $vgs $vds $vsb]
        dict set fingers $key [dict get $group fingers]
    }

    # Predict the currents and the node voltages
    set ratio [dict get $sizing tail ratio]
    set currents [dict create i1 $branch i2 $branch i3 $branch tail [dict get $voltages itail] \
        equaliser_tail [dict get $eq tail] \
        idd [expr {(4 + $ratio) * $branch + [giarb::equaliser::supply $equaliser $point]}]]
    set tap [dict get $sizing tap]
    set nodes [dict create vref $vref va $vbe1 vb $vbe1 ta [expr {$tap * $vbe1}] tb [expr {$tap * $vbe1}] \
        vg [dict get $voltages vg] d3 [dict get $eq d3] sg [dict get $eq gate]]

    # Take the noise lines of the budget at the same point
    set budget [giarb::noise::budget $sizing $target $limits]
    set noise [dict create]
    foreach line [dict get $budget rows] {
        dict set noise [dict get $line name] [dict get $line rms]
    }
    dict set noise "total as ngspice sees the kit netlist" [dict get $budget without_bodies total]
    dict set noise "total with resistor bodies" [dict get $budget with_bodies total]
    return [dict create corner $corner temp $temp vdd $vdd cload $cload gm $gm fingers $fingers \
        currents $currents nodes $nodes noise $noise]
}

# Decks

# Kit section and temperature of the check's point
proc giarb::check::header {kit corner temp} {
    return "[giarb::ngspice::models $kit [dict get $corner process] [dict get $corner passive]]\n.temp $temp\n"
}

# Parameter vector of one transistor of the block
proc giarb::check::Vector {instance parameter} {
    return "@m.xdut.[dict get $instance name].m[dict get $instance cell]\[$parameter\]"
}

# Operating point: settle from power-on, then read every transistor of the
# groups, the supply current and the nodes at the end of a short run
proc giarb::check::op_deck {groups netlist vdd cload} {
    variable nodes
    set lines [list "check operating point of bgr_0v6" ".include header.spice" ".include $netlist" \
        "xdut vdd vref 0 bgr_0v6" "vdd vdd 0 dc $vdd" "cl vref 0 $cload" .control \
        $giarb::ngspice::linear_point $giarb::ngspice::settle_run "let last = length(time) - 1" \
        "let idd = -i(vdd)\[last\]"]
    set names idd
    foreach {label key net} $nodes {
        set vector [expr {$net eq "vref" ? "v(vref)" : "v(xdut.$net)"}]
        lappend lines "let v_$key = ${vector}\[last\]"
        lappend names v_$key
    }
    lappend lines "print [join $names]"
    foreach group $groups {
        if {[dict get $group kind] ne "mos"} {
            continue
        }
        foreach instance [dict get $group members] {
            lappend lines "print [Vector $instance gm] [Vector $instance id]"
        }
    }
    lappend lines "echo $giarb::ngspice::marker" .endc .end
    return [join $lines \n]\n
}

# Output noise over the band, every generator's integral written to a file
proc giarb::check::noise_deck {netlist vdd cload band title} {
    lassign $band low high
    return [join [list "check noise of bgr_0v6, $title" ".include header.spice" ".include $netlist" \
        "xdut vdd vref 0 bgr_0v6" "vdd vdd 0 dc $vdd ac 1" "cl vref 0 $cload" .control \
        $giarb::ngspice::linear_point "noise v(vref) vdd dec 50 $low $high 1" "setplot noise2" \
        "print all > integrated.txt" "echo $giarb::ngspice::marker" .endc .end] \n]\n
}

# Reading

# Read the lines name = value of a text, every one a number. A line that
# starts like a figure but does not read as one fails.
proc giarb::check::Figures {text source} {
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![giarb::physics::decimal $value]} {
                error "$source:$number: $name reads \"$value\", not a number"
            }
            dict set figures [string tolower $name] $value
        } elseif {[regexp -nocase {^\s*(@|v_|idd|onoise|inoise)} $line]} {
            error "$source:$number: unreadable line \"[string trim $line]\""
        }
    }
    return $figures
}

# Refuse a log that shows a failed or unfinished run
proc giarb::check::Finished {log source} {
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[regexp -nocase $giarb::ngspice::failure $line]} {
            error "$source:$number: ngspice reported \"[string trim $line]\""
        }
    }
    if {[string first $giarb::ngspice::marker $log] < 0} {
        error "$source: the run ended before its last line"
    }
}

# Write a file whole
proc giarb::check::Write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Read a file whole
proc giarb::check::Slurp {path} {
    if {![file isfile $path]} {
        error "$path is not there"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Simulated gm and drain current of every group, the supply current and the
# nodes, from the operating-point log
proc giarb::check::read_op {path groups} {
    variable nodes
    set log [Slurp $path]
    Finished $log $path
    set figures [Figures $log $path]
    foreach name [concat idd [lmap {label key net} $nodes {string cat v_ $key}]] {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
    }
    set result [dict create idd [dict get $figures idd]]
    foreach {label key net} $nodes {
        dict set result nodes $key [dict get $figures v_$key]
    }
    foreach group $groups {
        if {[dict get $group kind] ne "mos"} {
            continue
        }
        set gm 0.0
        set current 0.0
        foreach instance [dict get $group members] {
            foreach parameter {gm id} {
                set name [string tolower [Vector $instance $parameter]]
                if {![dict exists $figures $name]} {
                    error "$path gives no $parameter of [dict get $instance name]"
                }
            }
            set gm [expr {$gm + [dict get $figures [string tolower [Vector $instance gm]]]}]
            set current [expr {$current + abs([dict get $figures [string tolower [Vector $instance id]]])}]
        }
        dict set result gm [dict get $group key] $gm
        dict set result current [dict get $group key] $current
    }
    return $result
}

# Name of a device's whole output noise in the integrated plot. The kit's
# transistors and pnps sit one level into their cells, a plain resistor
# replaces its kit cell at the block's level.
proc giarb::check::NoiseName {group instance} {
    set name [dict get $instance name]
    set cell [dict get $instance cell]
    switch -- [dict get $group kind] {
        mos {return "onoise_total.m.xdut.$name.m$cell"}
        pnp {return "onoise_total_q.xdut.xq.$name.q$cell"}
        resistor {return "onoise_total_r.xdut.r$name"}
    }
    error "no noise name for a [dict get $group kind]"
}

# Integrated output noise of each group in volts rms, summed in power over
# its devices, and the run's total, from a file that print all wrote
proc giarb::check::read_noise {path log groups kinds} {
    Finished [Slurp $log] $log
    set figures [Figures [Slurp $path] $path]
    if {![dict exists $figures onoise_total]} {
        error "$path gives no onoise_total"
    }
    set result [dict create total [dict get $figures onoise_total]]
    foreach group $groups {
        if {[dict get $group kind] ni $kinds} {
            continue
        }
        set power 0.0
        foreach instance [dict get $group members] {
            set name [NoiseName $group $instance]
            if {![dict exists $figures $name]} {
                error "$path gives no noise of [dict get $instance name] ($name)"
            }
            set power [expr {$power + [dict get $figures $name] ** 2}]
        }
        dict set result groups [dict get $group label] [expr {sqrt($power)}]
    }
    return $result
}

# Read the figures that a loop bench printed
proc giarb::check::read_bench {path} {
    set figures [Figures [Slurp $path] $path]
    foreach name {pm_deg fc_hz} {
        if {![dict exists $figures $name]} {
            error "$path gives no $name"
        }
    }
    return $figures
}

# Comparison

# Compare each row of label, key, predicted, simulated and unit. A row
# passes while the prediction lies within the tolerance of the simulation.
proc giarb::check::compare {rows {limit ""}} {
    variable tolerance
    if {$limit eq ""} {
        set limit $tolerance
    }
    set result {}
    foreach row $rows {
        lassign $row label key predicted simulated unit
        foreach {name value} [list predicted $predicted simulated $simulated] {
            if {![giarb::physics::decimal $value]} {
                error "$label: the $name figure \"$value\" is not a number"
            }
        }
        if {$simulated == 0} {
            error "$label: the simulation reads zero, so no ratio can be formed"
        }
        set ratio [expr {double($predicted) / $simulated}]
        set deviation [expr {abs(double($predicted) - $simulated) / abs($simulated)}]
        lappend result [dict create label $label key $key predicted $predicted simulated $simulated unit $unit \
            ratio $ratio deviation $deviation within [expr {$deviation <= $limit}]]
    }
    return $result
}

# Row with the largest deviation
proc giarb::check::worst {rows} {
    if {![llength $rows]} {
        error "no compared rows to rank"
    }
    set worst [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row deviation] > [dict get $worst deviation]} {
            set worst $row
        }
    }
    return $worst
}

# Keys of the rows that miss, each once, in order
proc giarb::check::misses {rows} {
    set keys {}
    foreach row $rows {
        if {![dict get $row within] && [dict get $row key] ni $keys} {
            lappend keys [dict get $row key]
        }
    }
    return $keys
}

# Keys and reasons of the open list's prediction rows
proc giarb::check::pending_rows {path} {
    set rows [dict create]
    foreach line [split [Slurp $path] \n] {
        if {[regexp {^\s*giarb:predict:(\S+)\s+(.*)$} $line -> key reason]} {
            dict set rows $key $reason
        }
    }
    return $rows
}

# Hold the misses against the open list: every miss must stand there, and
# a row whose figure is now met must go
proc giarb::check::settle {misses listed} {
    set problems {}
    foreach key $misses {
        if {![dict exists $listed $key]} {
            lappend problems "giarb:predict:$key misses but is not in signoff/pending"
        }
    }
    foreach key [dict keys $listed] {
        if {$key ni $misses} {
            lappend problems "giarb:predict:$key is in signoff/pending but its prediction is met"
        }
    }
    return $problems
}

# Runs

# Points of each loop to probe: the typical one and the one where Giarb's
# model gives the least margin, the main loop at each corner's own
# temperature and the auxiliary loop at the lowest and the typical one
proc giarb::check::loop_points {sizing target limits cload} {
    set nominal [giarb::core::Nominal $limits]
    set typical [giarb::limits::corner $limits [dict get $nominal name] "the loop check"]
    lassign [giarb::limits::temperature_range $limits] low
    set result {}
    foreach bench {stb stb_aux} {
        set candidates {}
        foreach corner [giarb::limits::corners $limits] {
            set temps [expr {$bench eq "stb" ? [list [dict get $corner temp]] : [list $low [dict get $nominal temp]]}]
            foreach temp $temps {
                lappend candidates [list $corner $temp [LoopModel $bench $sizing $target $corner $temp $cload]]
            }
        }
        set least [lindex $candidates 0]
        set first ""
        foreach candidate $candidates {
            lassign $candidate corner temp model
            if {[dict get $model pm_deg] < [dict get [lindex $least 2] pm_deg]} {
                set least $candidate
            }
            if {[dict get $corner name] eq [dict get $typical name] && $temp == [dict get $nominal temp]} {
                set first $candidate
            }
        }
        if {$first eq ""} {
            error "the $bench loop has no candidate at [dict get $typical name], [dict get $nominal temp] C"
        }
        lappend result [list $bench {*}$first]
        if {$least ne $first} {
            lappend result [list $bench {*}$least]
        }
    }
    return $result
}

# Giarb's model of one loop at a point
proc giarb::check::LoopModel {bench sizing target corner temp cload} {
    if {$bench eq "stb"} {
        return [giarb::amp::loop_at $sizing $target $corner $temp $cload]
    }
    return [giarb::equaliser::loop_at $sizing $target $corner $temp]
}

# Run the operating point, both noise runs and the loop probes, each in its
# own folder, and read them
proc giarb::check::simulate {sizing target limits predicted netlist folder jobs say} {
    set kit [dict get $sizing kit]
    set corner [dict get $predicted corner]
    set temp [dict get $predicted temp]
    set vdd [dict get $predicted vdd]
    set cload [dict get $predicted cload]
    set netlist [file normalize $netlist]
    set folder [file normalize $folder]
    set groups [groups [instances $netlist]]
    file delete -force $folder
    file mkdir $folder

    # Hold the netlist to the sizing before any run
    dict for {key fingers} [dict get $predicted fingers] {
        set group [Group $groups $key]
        set count [llength [dict get $group members]]
        if {$count != $fingers} {
            error "$netlist holds $count instances of [dict get $group label], the sizing $fingers"
        }
    }

    # Make the plain-resistor netlist
    set header [header $kit $corner $temp]
    set header_path [file join $folder header.spice]
    Write $header_path $header
    set plain [file join $folder plain_netlist.spice]
    giarb::netedit::plain_netlist $netlist $header_path [file join $folder kit_values] $plain 0.05 1 \
        "$netlist with each kit resistor as a plain resistor" $say

    # Write the decks
    set band [dict get $target noise_band]
    set runs {}
    foreach {name deck} [list \
            op [op_deck $groups $netlist $vdd $cload] \
            noise_kit [noise_deck $netlist $vdd $cload $band "kit netlist"] \
            noise_plain [noise_deck $plain $vdd $cload $band "plain resistors"]] {
        set run_folder [file join $folder $name]
        giarb::ngspice::prepare $run_folder $deck
        Write [file join $run_folder header.spice] $header
        lappend runs [dict create name $name folder $run_folder outputs {}]
    }

    # Add the loop probes through the project's own bench script
    set points [loop_points $sizing $target $limits $cload]
    variable script
    foreach point $points {
        lassign $point bench loop_corner loop_temp model
        set run_folder [file join $folder ${bench}_[dict get $loop_corner name]_$loop_temp]
        file mkdir $run_folder
        set loop_header [file join $run_folder header.spice]
        Write $loop_header [header $kit $loop_corner $loop_temp]
        lappend runs [dict create name [file tail $run_folder] folder $run_folder outputs {} marker "pm_deg = " \
            command [list [info nameofexecutable] $script $bench] \
            env [dict create SIGNOFF_NETLIST $netlist SIGNOFF_HEADER $loop_header SIGNOFF_DIR [file join $run_folder bench] \
                SIGNOFF_VDD [dict get $loop_corner vdd] SIGNOFF_CLOAD $cload SIGNOFF_CORNER [dict get $loop_corner name]]]
    }

    # Run them all
    {*}$say "running [llength $runs] runs, [expr {min($jobs, [llength $runs])}] at a time, in $folder"
    giarb::ngspice::run_all $runs [expr {min($jobs, [llength $runs])}] [list giarb::check::Progress $say]

    # Read them
    set op [read_op [file join $folder op ngspice.log] $groups]
    set kit_noise [read_noise [file join $folder noise_kit integrated.txt] [file join $folder noise_kit ngspice.log] \
        $groups {mos pnp}]
    set plain_noise [read_noise [file join $folder noise_plain integrated.txt] [file join $folder noise_plain ngspice.log] \
        $groups {resistor}]
    set loops {}
    foreach point $points {
        lassign $point bench loop_corner loop_temp model
        set log [file join $folder ${bench}_[dict get $loop_corner name]_$loop_temp ngspice.log]
        lappend loops [dict create bench $bench corner [dict get $loop_corner name] temp $loop_temp \
            model $model probe [read_bench $log]]
    }
    return [dict create groups $groups op $op kit_noise $kit_noise plain_noise $plain_noise loops $loops]
}

# Report a finished run
proc giarb::check::Progress {say finished total} {
    {*}$say "$finished of $total runs finished"
}

# Print a line of progress
proc giarb::check::Say {message} {
    puts "giarb: $message"
}

# Pair each prediction with its simulation, by section
proc giarb::check::pairs {predicted simulated} {
    variable nodes
    set groups [dict get $simulated groups]
    set op [dict get $simulated op]
    set result [dict create]

    # Pair gm by group
    set rows {}
    foreach group $groups {
        if {[dict get $group kind] ne "mos"} {
            continue
        }
        set key [dict get $group key]
        lappend rows [list [dict get $group label] gm_$key [dict get $predicted gm $key] [dict get $op gm $key] S]
    }
    dict set result gm $rows

    # Pair the currents
    set rows {}
    foreach {label key group} {I1 i1 m1 I2 i2 m2 I3 i3 m3 "amplifier tail" tail tail "equaliser tail" equaliser_tail equaliser_tail} {
        lappend rows [list $label current_$key [dict get $predicted currents $key] [dict get $op current $group] A]
    }
    lappend rows [list "supply current" current_idd [dict get $predicted currents idd] [dict get $op idd] A]
    dict set result currents $rows

    # Pair the nodes
    set rows {}
    foreach {label key net} $nodes {
        lappend rows [list $label voltage_$key [dict get $predicted nodes $key] [dict get $op nodes $key] V]
    }
    dict set result nodes $rows

    # Pair each noise line of the budget with its group
    set rows {}
    set labels [dict create]
    foreach group $groups {
        dict set labels [dict get $group label] [dict get $group key]
    }
    dict for {label value} [dict get $predicted noise] {
        if {$label eq "total as ngspice sees the kit netlist"} {
            lappend rows [list $label noise_total_kit $value [dict get $simulated kit_noise total] Vrms]
        } elseif {$label eq "total with resistor bodies"} {
            lappend rows [list $label noise_total_body $value [dict get $simulated plain_noise total] Vrms]
        } elseif {![dict exists $labels $label]} {
            error "the noise budget's line \"$label\" has no group in the netlist"
        } elseif {[dict exists $simulated kit_noise groups $label]} {
            lappend rows [list $label noise_[dict get $labels $label] $value [dict get $simulated kit_noise groups $label] Vrms]
        } else {
            lappend rows [list $label noise_[dict get $labels $label] $value [dict get $simulated plain_noise groups $label] Vrms]
        }
    }
    dict set result noise $rows

    # Pair the margins and crossovers of the loops, the main loop's under
    # one key each and the auxiliary loop's under another
    set margins {}
    set crossovers {}
    foreach loop [dict get $simulated loops] {
        set main [expr {[dict get $loop bench] eq "stb"}]
        set label "[expr {$main ? "main loop" : "auxiliary loop"}] at [dict get $loop corner], [dict get $loop temp] C"
        lappend margins [list $label [expr {$main ? "pm" : "pm_aux"}] \
            [dict get $loop model pm_deg] [dict get $loop probe pm_deg] deg]
        lappend crossovers [list $label [expr {$main ? "crossover" : "crossover_aux"}] \
            [dict get $loop model crossover_hz] [dict get $loop probe fc_hz] Hz]
    }
    dict set result loops $margins
    dict set result crossovers $crossovers
    return $result
}

# Report

# Unit in which a figure is shown, and the figure in it
proc giarb::check::Shown {unit} {
    return [dict get {S uS A nA V V Vrms uV deg deg Hz kHz} $unit]
}

proc giarb::check::Scaled {value unit} {
    switch -- $unit {
        S {return [format %.4g [expr {$value * 1e6}]]}
        A {return [format %.4g [expr {$value * 1e9}]]}
        V {return [format %.4f $value]}
        Vrms {return [format %.2f [expr {$value * 1e6}]]}
        deg {return [format %.1f $value]}
        Hz {return [format %.1f [expr {$value * 1e-3}]]}
    }
    error "no scale for $unit"
}

# One table of compared rows
proc giarb::check::Table {rows heading} {
    set unit [Shown [dict get [lindex $rows 0] unit]]
    set lines [list "| $heading | predicted ($unit) | simulated ($unit) | ratio | within |" "|---|---|---|---|---|"]
    foreach row $rows {
        lappend lines [format "| %s | %s | %s | %.3f | %s |" [dict get $row label] \
            [Scaled [dict get $row predicted] [dict get $row unit]] [Scaled [dict get $row simulated] [dict get $row unit]] \
            [dict get $row ratio] [expr {[dict get $row within] ? "yes" : "no"}]]
    }
    return $lines
}

# The committed report of one check
proc giarb::check::report {compared simulated run} {
    variable tolerance
    set percent [format %.0f [expr {100 * $tolerance}]]
    set lines [list "# Predictions against ngspice" "" \
        "Generated by [dict get $run command] from [dict get $run netlist] (MD5 [dict get $run md5]) and [dict get $run sizing], with [dict get $run ngspice]. Do not edit." "" \
        [format "The check runs one operating point and two noise runs of the emitted netlist at %s, %s C and %s V with %s pF on vref, each in its own folder with one thread, and compares them with Giarb's predictions from its tables. A figure passes within %s %% of the simulation. The noise of the transistors and pnps comes from the kit netlist, and that of the resistors from the same netlist with each kit resistor as a plain resistor of its own value, because the kit's resistor body has no noise in ngspice. The loops are probed by the stb and stb_aux benches at the typical point and where Giarb's model gives the least margin." \
            [dict get $run corner] [dict get $run temp] [dict get $run vdd] [format %.4g [expr {[dict get $run cload] * 1e12}]] $percent] ""]

    # List the transistors that the budget leaves out
    set budgeted [lmap row [dict get $compared noise] {dict get $row label}]
    set outside {}
    foreach group [dict get $simulated groups] {
        set label [dict get $group label]
        if {[dict get $group kind] eq "mos" && $label ni $budgeted} {
            lappend outside $label
        }
    }

    # Tabulate each section, the noise with the lines outside the budget
    foreach {section heading title} {
        gm group "Transconductance, summed over each group's fingers"
        currents current "Currents"
        nodes node "Node voltages"
        noise source "Output noise, 10 Hz to 100 kHz"
        loops loop "Phase margin"
        crossovers loop "Crossover"
    } {
        lappend lines "## $title" "" {*}[Table [dict get $compared $section] $heading] ""
        if {$section eq "noise"} {
            lappend lines "The budget leaves out [join $outside {, }]. Their noise in the kit netlist is:" "" \
                "| group | simulated (uV) |" "|---|---|"
            foreach label $outside {
                lappend lines [format "| %s | %s |" $label [Scaled [dict get $simulated kit_noise groups $label] Vrms]]
            }
            lappend lines ""
        }
    }

    # Name the misses
    set all {}
    foreach section {gm currents nodes noise loops crossovers} {
        lappend all {*}[dict get $compared $section]
    }
    set missed {}
    foreach row $all {
        if {![dict get $row within]} {
            lappend missed $row
        }
    }
    lappend lines "## Misses" ""
    if {![llength $missed]} {
        lappend lines "Every figure lies within $percent %."
    } else {
        lappend lines "These figures lie outside $percent % and stand in signoff/pending as giarb:predict:KEY with their cause." "" \
            "| key | figure | predicted | simulated | ratio |" "|---|---|---|---|---|"
        foreach row $missed {
            set unit [dict get $row unit]
            lappend lines [format "| %s | %s | %s %s | %s %s | %.3f |" [dict get $row key] [dict get $row label] \
                [Scaled [dict get $row predicted] $unit] [Shown $unit] [Scaled [dict get $row simulated] $unit] [Shown $unit] \
                [dict get $row ratio]]
        }
    }
    set worst [worst $all]
    lappend lines "" [format "The largest deviation is that of %s, %.1f %%." [dict get $worst label] [expr {100 * [dict get $worst deviation]}]]
    return [join $lines \n]\n
}

package provide giarb::check 0.1
