# Device characterisation

package require Tcl 8.6
package require giarb::physics
package require giarb::ngspice

namespace eval giarb::characterise {
    namespace import ::giarb::ngspice::column
    namespace export plan run res_coefficients

    # MOS grid. Every finger is 4 um wide, inside one width bin of the lvt
    # models, and Giarb draws its devices from fingers of that width.
    variable mos_devices {
        sky130_fd_pr__nfet_01v8_lvt n
        sky130_fd_pr__pfet_01v8_lvt p
    }
    variable finger_um 4
    variable lengths_um {0.35 0.5 1 2 4 8 16}
    variable mos_temps {-40 27 125}
    variable vsb_values {0 0.2 0.4}
    variable vgs_sweep {0 1.2 0.01}
    variable vds_sweep {0.1 0.9 0.1}

    # Noise bias points, at one drain voltage and no body bias
    variable noise_vds 0.3
    variable noise_vgs {0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0}
    variable noise_freqs {10 100 1000}

    # pnp grid. The currents reach down to 10 nA so that a unit of the
    # eight-unit device at an eighth of the branch current stays inside.
    variable pnp_units {
        sky130_fd_pr__pnp_05v5_W0p68L0p68
        sky130_fd_pr__pnp_05v5_W3p40L3p40
    }
    variable pnp_decades {-8 -5}
    variable pnp_per_decade 10
    variable pnp_temp_sweep {-40 125 1}
    variable pnp_noise_temps {-40 27 125}
    variable pnp_noise_freqs {10 100 1000 10000 100000}

    # Resistor grid, each segment measured with 50 mV across it
    variable resistors {
        sky130_fd_pr__res_xhigh_po_0p35 0.35
        sky130_fd_pr__res_xhigh_po_0p69 0.69
    }
    variable res_lengths_um {10 20 50 100 200}
    variable res_volts 0.05
    variable res_temp_sweep {-40 125 1}

    # Mismatch samples at the typical corner and 27 C. Each instance draws
    # its own deviation, so one deck holds every sample of a point. The seed
    # of the deck matches the rndseed that giarb::ngspice::prepare writes.
    variable mm_process tt
    variable mm_temp 27
    variable mm_seed 1
    variable mm_samples 200
    variable mm_lengths {
        sky130_fd_pr__nfet_01v8_lvt {1 4}
        sky130_fd_pr__pfet_01v8_lvt {0.5 8}
    }
    variable mm_densities {1e-10 1e-9 1e-8 1e-7}
    variable mm_vdd 1.2
    variable mm_currents {1e-8 1e-7 1e-6}
    variable mm_res_lengths_um {10 20}

    # Largest correlation of neighbouring instances that still counts as
    # independent draws, about four standard errors at 200 samples
    variable mm_correlation 0.3
}

# Count the points of a sweep
proc giarb::characterise::Count {sweep} {
    lassign $sweep start stop step
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

proc giarb::characterise::Currents {} {
    variable pnp_decades
    variable pnp_per_decade
    lassign $pnp_decades low high
    set currents {}
    set steps [expr {($high - $low) * $pnp_per_decade}]
    for {set index 0} {$index <= $steps} {incr index} {
        lappend currents [format %.4g [expr {10.0 ** ($low + double($index) / $pnp_per_decade)}]]
    }
    return $currents
}

# Name the inner device of a kit cell as ngspice does
proc giarb::characterise::Inner {instance device prefix} {
    return "$prefix.$instance.$prefix[string tolower $device]"
}

# Build the deck of one MOS device at one process corner
proc giarb::characterise::mos_deck {kit device polarity process} {
    variable finger_um
    variable lengths_um
    variable mos_temps
    variable vsb_values
    variable vgs_sweep
    variable vds_sweep
    variable noise_vds
    variable noise_vgs
    variable noise_freqs

    set sign [expr {$polarity eq "n" ? 1 : -1}]
    set lines [list "gm/ID characterisation of $device at $process" \
        [giarb::ngspice::models $kit $process] \
        "vg g 0 dc 0 ac 1" "vd d 0 dc [expr {$sign * $noise_vds}]" "vb b 0 dc 0" \
        "hout out 0 vd 1"]
    set index 0
    foreach length $lengths_um {
        lappend lines "xl$index d g 0 b $device w=$finger_um l=$length"
        incr index
    }

    # Name the saved quantities
    set dc_vectors {v(g) v(d) v(b)}
    set op_vectors {v(g) v(d)}
    set noise_vectors {}
    for {set index 0} {$index < [llength $lengths_um]} {incr index} {
        set inner [Inner xl$index $device m]
        foreach quantity {id gm gds cgg cgso cgdo} {
            lappend dc_vectors "@$inner\[$quantity\]"
        }
        foreach quantity {id gm} {
            lappend op_vectors "@$inner\[$quantity\]"
        }
        lappend noise_vectors "onoise.$inner.1overf" "onoise.$inner.id"
    }

    lappend lines .control "set wr_singlescale" "set wr_vecnames"

    # Measure the noise first, because a save list would drop the noise of each generator
    lassign [list [lindex $noise_freqs 0] [lindex $noise_freqs end]] first last
    foreach temp $mos_temps {
        set tindex [lsearch $mos_temps $temp]
        lappend lines "option temp=$temp"
        set bindex 0
        foreach vgs $noise_vgs {
            lappend lines "alter vg dc=[expr {$sign * $vgs}]" op \
                "wrdata op_t${tindex}_g$bindex.txt [join $op_vectors]" "destroy all" \
                "noise v(out) vg dec 1 $first $last 1" "setplot previous" \
                "wrdata noise_t${tindex}_g$bindex.txt [join $noise_vectors]" "destroy all"
            incr bindex
        }
    }

    # Sweep the gate and drain at each body bias and temperature
    lassign $vgs_sweep gstart gstop gstep
    lassign $vds_sweep dstart dstop dstep
    set sweep [format "dc vg %g %g %g vd %g %g %g" \
        [expr {$sign * $gstart}] [expr {$sign * $gstop}] [expr {$sign * $gstep}] \
        [expr {$sign * $dstart}] [expr {$sign * $dstop}] [expr {$sign * $dstep}]]
    lappend lines "save [join $dc_vectors]"
    foreach temp $mos_temps {
        set tindex [lsearch $mos_temps $temp]
        lappend lines "option temp=$temp"
        set bindex 0
        foreach vsb $vsb_values {
            lappend lines "alter vb dc=[expr {-$sign * $vsb}]" $sweep \
                "wrdata dc_t${tindex}_b$bindex.txt [join $dc_vectors]" "destroy all"
            incr bindex
        }
    }
    lappend lines "echo $giarb::ngspice::marker" .endc .end
    return [join $lines \n]\n
}

# Build the deck of both pnp units at one process corner
proc giarb::characterise::pnp_deck {kit process {passive nom}} {
    variable pnp_units
    variable pnp_temp_sweep
    variable pnp_noise_temps
    variable pnp_noise_freqs

    # The kit divides the pnp's saturation current by the p+ diffusion's
    # sheet factor of the resistor corner, so VBE follows the passive corner
    set lines [list "VBE and noise characterisation of the pnp units at $process with $passive passives" \
        [giarb::ngspice::models $kit $process $passive] "vsense acg 0 dc 0" "hout out 0 vsense 1"]

    # Bias each unit from its own current, and short its emitter to the sense
    # source through a large capacitor so that its noise current is measured
    set dc_vectors {}
    set noise_vectors {}
    set currents [Currents]
    foreach unit $pnp_units {
        set uindex [lsearch $pnp_units $unit]
        set cindex 0
        foreach current $currents {
            set name u${uindex}i$cindex
            set ac [expr {$uindex == 0 && $cindex == 0 ? " ac 1" : ""}]
            lappend lines "ie$name 0 e$name dc $current$ac" \
                "xq$name c$name b$name e$name $unit" \
                "vc$name c$name 0 dc 0" "vb$name b$name 0 dc 0" \
                "ce$name e$name acg 1"
            lappend dc_vectors "v(e$name)" "i(vc$name)" "i(vb$name)"
            lappend noise_vectors "onoise_[Inner xq$name $unit q]"
            incr cindex
        }
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"

    # Measure the noise of every unit at each temperature
    set first [lindex $pnp_noise_freqs 0]
    set last [lindex $pnp_noise_freqs end]
    foreach temp $pnp_noise_temps {
        set tindex [lsearch $pnp_noise_temps $temp]
        lappend lines "option temp=$temp" "noise v(out) ieu0i0 dec 1 $first $last 1" \
            "setplot previous" "wrdata noise_t$tindex.txt [join $noise_vectors]" "destroy all"
    }

    # Sweep the temperature at every current
    lassign $pnp_temp_sweep start stop step
    lappend lines "save [join $dc_vectors]" "dc temp $start $stop $step" \
        "wrdata vbe.txt [join $dc_vectors]" "destroy all" \
        "echo $giarb::ngspice::marker" .endc .end
    return [join $lines \n]\n
}

# Read the kit's temperature coefficients of a resistor model from the
# files that the section includes, as written in the model card
proc giarb::characterise::res_coefficients {kit process cell model} {
    set result [giarb::ngspice::model_card [giarb::ngspice::included $kit $process] $cell $model]
    if {$result eq ""} {
        error "no file of section $process defines subcircuit $cell"
    }
    return $result
}

# Build the deck of the resistor segments at one process and passive corner
proc giarb::characterise::res_deck {kit process passive} {
    variable resistors
    variable res_lengths_um
    variable res_volts
    variable res_temp_sweep

    set lines [list "res_xhigh_po characterisation at $process with $passive passives" \
        [giarb::ngspice::models $kit $process $passive]]

    # Evaluate the kit's stated coefficients at this corner
    set vectors {}
    foreach model {resbody reshead} {
        dict for {key value} [res_coefficients $kit $process sky130_fd_pr__res_xhigh_po $model] {
            lappend lines "b${model}_$key ${model}_$key 0 v={$value}"
            lappend vectors "v(${model}_$key)"
        }
    }

    # Bias every segment
    set sindex 0
    foreach {cell width} $resistors {
        foreach length $res_lengths_um {
            set name s$sindex
            lappend lines "v$name t$name 0 dc $res_volts" "x$name t$name 0 0 $cell l=$length"
            lappend vectors "i(v$name)"
            incr sindex
        }
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames"

    # Read the heads' nominal value, since @r[resistance] gives it at every temperature
    lappend lines op
    set heads {}
    for {set index 0} {$index < $sindex} {incr index} {
        lappend heads "@r.xs$index.x0.rend1\[resistance\]"
    }
    lappend lines "wrdata heads.txt [join $heads]" "destroy all"

    lassign $res_temp_sweep start stop step
    lappend lines "save [join $vectors]" "dc temp $start $stop $step" \
        "wrdata res.txt [join $vectors]" "destroy all" \
        "echo $giarb::ngspice::marker" .endc .end
    return [join $lines \n]\n
}

# Start a mismatch deck: the section with mismatch on, its seed and temperature
proc giarb::characterise::MismatchHeader {kit title} {
    variable mm_process
    variable mm_temp
    variable mm_seed
    return [list $title [giarb::ngspice::mismatch_models $kit $mm_process] \
        ".option seed=$mm_seed" ".temp $mm_temp"]
}

# Close a mismatch deck with one operating point and a file of each point's samples
proc giarb::characterise::MismatchControl {lines files} {
    lappend lines .control "set wr_singlescale" "set wr_vecnames" op
    foreach {file vectors} $files {
        lappend lines "wrdata $file [join $vectors]"
    }
    lappend lines "echo $giarb::ngspice::marker" .endc .end
    return [join $lines \n]\n
}

# Name the nodes of one point's samples, for the deck and its conversion alike
proc giarb::characterise::SampleNodes {point} {
    variable mm_samples
    set nodes {}
    for {set s 0} {$s < $mm_samples} {incr s} {
        lappend nodes ${point}s$s
    }
    return $nodes
}

# Build the mismatch deck of single MOS fingers, each diode-connected and
# fed its own current, so that its gate voltage carries its own draw
proc giarb::characterise::mm_mos_deck {kit} {
    variable finger_um
    variable mm_lengths
    variable mm_densities
    variable mm_vdd
    variable mm_process
    set lines [MismatchHeader $kit "lvt MOS mismatch samples at $mm_process"]
    lappend lines "vdd vdd 0 dc $mm_vdd"
    set files {}
    set d 0
    foreach {device lengths} $mm_lengths {
        set pfet [string match *pfet* $device]
        set l 0
        foreach length $lengths {
            set i 0
            foreach density $mm_densities {
                set current [format %.6g [expr {$density * $finger_um}]]
                set vectors {}
                foreach node [SampleNodes g${d}l${l}i$i] {
                    if {$pfet} {
                        lappend lines "i$node $node 0 dc $current" "x$node $node $node vdd vdd $device w=$finger_um l=$length"
                    } else {
                        lappend lines "i$node 0 $node dc $current" "x$node $node $node 0 0 $device w=$finger_um l=$length"
                    }
                    lappend vectors v($node)
                }
                lappend files mos_d${d}_l${l}_i$i.txt $vectors
                incr i
            }
            incr l
        }
        incr d
    }
    return [MismatchControl $lines $files]
}

# Build the mismatch deck of single pnp units, each fed its own emitter current
proc giarb::characterise::mm_pnp_deck {kit} {
    variable pnp_units
    variable mm_currents
    variable mm_process
    set lines [MismatchHeader $kit "pnp mismatch samples at $mm_process"]
    set files {}
    set u 0
    foreach unit $pnp_units {
        set c 0
        foreach current $mm_currents {
            set vectors {}
            foreach node [SampleNodes e${u}c$c] {
                lappend lines "i$node 0 $node dc $current" "x$node 0 0 $node $unit"
                lappend vectors v($node)
            }
            lappend files pnp_u${u}_c$c.txt $vectors
            incr c
        }
        incr u
    }
    return [MismatchControl $lines $files]
}

# Build the mismatch deck of single resistor segments, each with the
# characterisation's voltage across it
proc giarb::characterise::mm_res_deck {kit} {
    variable resistors
    variable res_volts
    variable mm_res_lengths_um
    variable mm_process
    set lines [MismatchHeader $kit "res_xhigh_po mismatch samples at $mm_process"]
    set files {}
    set r 0
    foreach {cell width} $resistors {
        set l 0
        foreach length $mm_res_lengths_um {
            set vectors {}
            foreach node [SampleNodes t${r}l$l] {
                lappend lines "v$node $node 0 dc $res_volts" "x$node $node 0 0 $cell l=$length"
                lappend vectors i(v$node)
            }
            lappend files res_r${r}_l$l.txt $vectors
            incr l
        }
        incr r
    }
    return [MismatchControl $lines $files]
}

# Output files of a mismatch deck, each one row
proc giarb::characterise::MismatchOutputs {deck} {
    set outputs {}
    foreach {-> file} [regexp -all -inline -line {^wrdata (\S+)} $deck] {
        lappend outputs $file 1
    }
    return $outputs
}

# List every run of a kit: name, folder, deck and the rows that each output must hold
proc giarb::characterise::plan {kit folder} {
    variable mos_devices
    variable mos_temps
    variable vsb_values
    variable vgs_sweep
    variable vds_sweep
    variable noise_vgs
    variable noise_freqs
    variable pnp_noise_temps
    variable pnp_noise_freqs
    variable pnp_temp_sweep
    variable res_temp_sweep

    set runs {}
    set dc_rows [expr {[Count $vgs_sweep] * [Count $vds_sweep]}]
    foreach process $giarb::ngspice::processes {
        foreach {device polarity} $mos_devices {
            set outputs {}
            for {set t 0} {$t < [llength $mos_temps]} {incr t} {
                for {set b 0} {$b < [llength $vsb_values]} {incr b} {
                    lappend outputs dc_t${t}_b$b.txt $dc_rows
                }
                for {set g 0} {$g < [llength $noise_vgs]} {incr g} {
                    lappend outputs op_t${t}_g$g.txt 1 noise_t${t}_g$g.txt [llength $noise_freqs]
                }
            }
            set name mos_[string map {sky130_fd_pr__ ""} $device]_$process
            lappend runs [dict create name $name kind mos device $device polarity $polarity \
                process $process folder [file join $folder runs $name] outputs $outputs \
                deck [mos_deck $kit $device $polarity $process]]
        }

        set outputs [list vbe.txt [Count $pnp_temp_sweep]]
        for {set t 0} {$t < [llength $pnp_noise_temps]} {incr t} {
            lappend outputs noise_t$t.txt [llength $pnp_noise_freqs]
        }
        foreach passive $giarb::ngspice::passives {
            set name [expr {$passive eq "nom" ? "pnp_$process" : "pnp_${process}_$passive"}]
            lappend runs [dict create name $name kind pnp process $process passive $passive \
                folder [file join $folder runs $name] outputs $outputs deck [pnp_deck $kit $process $passive]]
        }

        foreach passive $giarb::ngspice::passives {
            set name res_${process}_$passive
            lappend runs [dict create name $name kind res process $process passive $passive \
                folder [file join $folder runs $name] \
                outputs [list heads.txt 1 res.txt [Count $res_temp_sweep]] \
                deck [res_deck $kit $process $passive]]
        }
    }

    # Add the mismatch samples, one run for each kind of device
    variable mm_process
    foreach kind {mos pnp res} {
        set name mismatch_${kind}_$mm_process
        set deck [mm_${kind}_deck $kit]
        lappend runs [dict create name $name kind mm_$kind process $mm_process \
            folder [file join $folder runs $name] outputs [MismatchOutputs $deck] deck $deck]
    }
    return $runs
}

# Header of a table file
proc giarb::characterise::Header {kit fields columns} {
    set lines [list "# Generated by tclsh giarb/giarb.tcl tables from the kit's combined sky130.lib.spice, do not edit" \
        "# kit $kit"]
    foreach {key value} $fields {
        lappend lines "# $key $value"
    }
    lappend lines "# columns [join $columns]"
    return [join $lines \n]
}

proc giarb::characterise::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Turn the outputs of a MOS run into its gm/ID and noise tables
proc giarb::characterise::convert_mos {kit run folder} {
    variable finger_um
    variable lengths_um
    variable mos_temps
    variable vsb_values
    variable noise_vgs
    variable noise_freqs

    set device [dict get $run device]
    set sign [expr {[dict get $run polarity] eq "n" ? 1 : -1}]
    set runfolder [dict get $run folder]
    set process [dict get $run process]

    # Convert the sweeps
    set rows {}
    foreach temp $mos_temps {
        set t [lsearch $mos_temps $temp]
        foreach vsb $vsb_values {
            set b [lsearch $vsb_values $vsb]
            set table [giarb::ngspice::read_columns [file join $runfolder dc_t${t}_b$b.txt]]
            set gate [column $table v(g)]
            set drain [column $table v(d)]
            set index 0
            foreach length $lengths_um {
                set inner [Inner xl$index $device m]
                foreach quantity {id gm gds cgg cgso cgdo} {
                    set at($quantity) [column $table "@$inner\[$quantity\]"]
                }
                foreach values [dict get $table rows] {
                    set id [expr {abs([lindex $values $at(id)])}]
                    set gm [expr {abs([lindex $values $at(gm)])}]
                    set gds [expr {abs([lindex $values $at(gds)])}]
                    set cgate [expr {[lindex $values $at(cgg)] + [lindex $values $at(cgso)] + [lindex $values $at(cgdo)]}]
                    if {$id <= 0 || $gds <= 0 || $cgate <= 0} {
                        error "[dict get $run name]: no current, output conductance or gate capacitance at L $length, VGS [lindex $values $gate]"
                    }
                    lappend rows [format "%g %g %g %.4f %.4f %.6e %.6e %.6e %.6e" \
                        $temp $length $vsb [expr {$sign * [lindex $values $drain]}] \
                        [expr {$sign * [lindex $values $gate]}] [expr {$id / $finger_um}] \
                        [expr {$gm / $id}] [expr {$gm / $gds}] [expr {$cgate / $finger_um}]]
                }
                incr index
            }
        }
    }
    set name [file join $folder mos_${device}_$process.tbl]
    Write $name [Header $kit [list device $device corner $process finger_um $finger_um] \
        {temp_c l_um vsb_v vds_v vgs_v id_w_a_per_um gm_id_per_v gm_gds cgg_w_f_per_um}]\n[join $rows \n]

    # Convert the noise points
    set rows {}
    foreach temp $mos_temps {
        set t [lsearch $mos_temps $temp]
        set kelvin [giarb::physics::kelvin $temp]
        for {set g 0} {$g < [llength $noise_vgs]} {incr g} {
            set op [giarb::ngspice::read_columns [file join $runfolder op_t${t}_g$g.txt]]
            set noise [giarb::ngspice::read_columns [file join $runfolder noise_t${t}_g$g.txt]]
            set opvalues [lindex [dict get $op rows] 0]
            set freq [column $noise frequency]
            set index 0
            foreach length $lengths_um {
                set inner [Inner xl$index $device m]
                set id [expr {abs([lindex $opvalues [column $op "@$inner\[id\]"]])}]
                set gm [expr {abs([lindex $opvalues [column $op "@$inner\[gm\]"]])}]
                set flicker [column $noise "onoise.$inner.1overf"]
                set thermal [column $noise "onoise.$inner.id"]
                set densities {}
                foreach values [dict get $noise rows] expected $noise_freqs {
                    if {abs([lindex $values $freq] / $expected - 1) > 1e-6} {
                        error "[dict get $run name]: noise point at [lindex $values $freq] Hz, expected $expected Hz"
                    }
                    set current [lindex $values $flicker]
                    lappend densities [expr {($current / $gm) ** 2 * $finger_um * $length}]
                }
                set white [lindex [dict get $noise rows] end $thermal]
                set gamma [expr {$white ** 2 / (4 * $giarb::physics::boltzmann * $kelvin * $gm)}]
                lappend rows [format "%g %g %.4f %.4f %.6e %.6e %.6e %.6e %.4f" \
                    $temp $length [expr {$sign * [lindex $opvalues [column $op v(d)]]}] \
                    [expr {$sign * [lindex $opvalues [column $op v(g)]]}] \
                    [expr {$id / $finger_um}] [expr {$gm / $id}] \
                    [lindex $densities 0] [lindex $densities end] $gamma]
                incr index
            }
        }
    }
    set name [file join $folder flicker_${device}_$process.tbl]
    Write $name [Header $kit [list device $device corner $process finger_um $finger_um] \
        {temp_c l_um vds_v vgs_v id_w_a_per_um gm_id_per_v svf_10hz_v2um2_per_hz svf_1khz_v2um2_per_hz gamma}]\n[join $rows \n]
}

# Turn the outputs of a pnp run into its VBE and noise tables
proc giarb::characterise::convert_pnp {kit run folder} {
    variable pnp_units
    variable pnp_noise_temps
    variable pnp_noise_freqs

    set runfolder [dict get $run folder]
    set process [dict get $run process]
    set passive [expr {[dict exists $run passive] ? [dict get $run passive] : "nom"}]
    set suffix [expr {$passive eq "nom" ? "" : "_$passive"}]
    set currents [Currents]
    set dc [giarb::ngspice::read_columns [file join $runfolder vbe.txt]]
    set sweep [column $dc temp-sweep]
    foreach unit $pnp_units {
        set u [lsearch $pnp_units $unit]

        # Tabulate VBE and beta
        set places {}
        for {set c 0} {$c < [llength $currents]} {incr c} {
            lappend places [list [column $dc v(eu${u}i$c)] [column $dc i(vcu${u}i$c)] [column $dc i(vbu${u}i$c)]]
        }
        set rows {}
        foreach values [dict get $dc rows] {
            foreach current $currents place $places {
                lassign [lmap index $place {lindex $values $index}] vbe collector base
                if {$collector <= 0 || $base <= 0} {
                    error "[dict get $run name]: $unit at $current A draws no collector or base current"
                }
                lappend rows [format "%g %.4e %.7f %.5f" [lindex $values $sweep] $current $vbe \
                    [expr {$collector / $base}]]
            }
        }
        Write [file join $folder vbe_${unit}_$process$suffix.tbl] \
            [Header $kit [list device $unit corner $process passive $passive] {temp_c ie_a vbe_v beta}]\n[join $rows \n]

        # Tabulate the emitter noise current at the nominal passives only
        if {$passive ne "nom"} {
            continue
        }
        set rows {}
        foreach temp $pnp_noise_temps {
            set t [lsearch $pnp_noise_temps $temp]
            set noise [giarb::ngspice::read_columns [file join $runfolder noise_t$t.txt]]
            set c 0
            foreach current $currents {
                set column [column $noise "onoise_[Inner xqu${u}i$c $unit q]"]
                set row [list $temp $current]
                foreach values [dict get $noise rows] {
                    lappend row [format %.5e [lindex $values $column]]
                }
                lappend rows [join $row]
                incr c
            }
        }
        set columns {temp_c ie_a}
        foreach freq $pnp_noise_freqs {
            lappend columns in_${freq}hz_a_per_rthz
        }
        Write [file join $folder pnpnoise_${unit}_$process.tbl] \
            [Header $kit [list device $unit corner $process] $columns]\n[join $rows \n]
    }
}

# Turn the outputs of a resistor run into its R(T) tables
proc giarb::characterise::convert_res {kit run folder} {
    variable resistors
    variable res_lengths_um
    variable res_volts

    set runfolder [dict get $run folder]
    set process [dict get $run process]
    set passive [dict get $run passive]
    set heads [giarb::ngspice::read_columns [file join $runfolder heads.txt]]
    set table [giarb::ngspice::read_columns [file join $runfolder res.txt]]
    set sweep [column $table temp-sweep]
    set first [lindex [dict get $table rows] 0]
    foreach model {resbody reshead} {
        foreach key {tc1 tc2 tnom} {
            set coefficient($model,$key) [lindex $first [column $table v(${model}_$key)]]
        }
    }

    set sindex 0
    foreach {cell width} $resistors {
        set rows {}
        foreach length $res_lengths_um {
            set head [lindex [dict get $heads rows] 0 [column $heads "@r.xs$sindex.x0.rend1\[resistance\]"]]
            set source [column $table i(vs$sindex)]
            set samples {}
            set body ""
            foreach values [dict get $table rows] {
                set temp [expr {double([lindex $values $sweep])}]
                set ohms [expr {-$res_volts / [lindex $values $source]}]
                lappend samples $temp $ohms
                if {abs($temp - $coefficient(resbody,tnom)) < 1e-6} {
                    set body [expr {$ohms - 2 * $head}]
                }
            }

            # Apply the kit's coefficients to the body and the heads, the
            # body's value taken from the simulation at its own tnom
            if {$body eq ""} {
                error "[dict get $run name]: the temperature sweep misses tnom $coefficient(resbody,tnom)"
            }
            foreach {temp ohms} $samples {
                set body_dt [expr {$temp - $coefficient(resbody,tnom)}]
                set head_dt [expr {$temp - $coefficient(reshead,tnom)}]
                set kit_ohms [expr {$body * (1 + $coefficient(resbody,tc1) * $body_dt + $coefficient(resbody,tc2) * $body_dt ** 2) \
                    + 2 * $head * (1 + $coefficient(reshead,tc1) * $head_dt + $coefficient(reshead,tc2) * $head_dt ** 2)}]
                lappend rows [format "%g %g %.6e %.6e" $temp $length $ohms $kit_ohms]
            }
            incr sindex
        }
        set fields [list device $cell corner $process passive $passive width_um $width volts $res_volts \
            body_tc1 $coefficient(resbody,tc1) body_tc2 $coefficient(resbody,tc2) body_tnom $coefficient(resbody,tnom) \
            head_tc1 $coefficient(reshead,tc1) head_tc2 $coefficient(reshead,tc2) head_tnom $coefficient(reshead,tnom) \
            head_ohm $head]
        Write [file join $folder res_${cell}_${process}_$passive.tbl] \
            [Header $kit $fields {temp_c l_um r_sim_ohm r_kit_ohm}]\n[join $rows \n]
    }
}

# Mean and sample sigma of one point's draws. A repeated draw, or
# neighbouring instances that move together, mean that the kit did not draw
# for each instance, and the point is refused.
proc giarb::characterise::draws {values label} {
    variable mm_correlation
    set count [llength $values]
    if {$count < 3} {
        error "$label: $count draws, too few for a sigma"
    }
    if {[llength [lsort -unique -real $values]] != $count} {
        error "$label: a draw repeats, so the kit does not draw its mismatch for each instance"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set products 0.0
    set previous ""
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {$previous ne ""} {
            set products [expr {$products + ($value - $mean) * ($previous - $mean)}]
        }
        set previous $value
    }
    set correlation [expr {$products / $squares}]
    if {abs($correlation) > $mm_correlation} {
        error [format "%s: neighbouring instances correlate by %.2f, so their draws are not independent" $label $correlation]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Read the draws of one point, one value for each vector of the deck's line
proc giarb::characterise::Samples {runfolder file vectors} {
    set table [giarb::ngspice::read_columns [file join $runfolder $file]]
    set row [lindex [dict get $table rows] 0]
    return [lmap vector $vectors {lindex $row [column $table $vector]}]
}

proc giarb::characterise::MismatchFields {fields} {
    variable mm_process
    variable mm_temp
    variable mm_seed
    variable mm_samples
    return [concat $fields [list corner $mm_process temp_c $mm_temp seed $mm_seed samples $mm_samples]]
}

# Turn the MOS mismatch samples into the gate-voltage sigma of one finger
proc giarb::characterise::convert_mm_mos {kit run folder} {
    variable finger_um
    variable mm_lengths
    variable mm_densities
    variable mm_vdd
    set runfolder [dict get $run folder]
    set d 0
    foreach {device lengths} $mm_lengths {
        set pfet [string match *pfet* $device]
        set rows {}
        set l 0
        foreach length $lengths {
            set i 0
            foreach density $mm_densities {
                set vectors [lmap node [SampleNodes g${d}l${l}i$i] {string cat v( $node )}]
                set gates [Samples $runfolder mos_d${d}_l${l}_i$i.txt $vectors]
                if {$pfet} {
                    set gates [lmap gate $gates {expr {$mm_vdd - $gate}}]
                }
                lassign [draws $gates "$device at L $length, $density A/um"] mean sigma
                lappend rows [format "%g %g %.6f %.6e" $length $density $mean $sigma]
                incr i
            }
            incr l
        }
        Write [file join $folder mismatch_${device}_[dict get $run process].tbl] \
            [Header $kit [MismatchFields [list device $device finger_um $finger_um]] \
                {l_um id_w_a_per_um vgs_mean_v sigma_vgs_v}]\n[join $rows \n]
        incr d
    }
}

# Turn the pnp mismatch samples into the VBE sigma of one unit
proc giarb::characterise::convert_mm_pnp {kit run folder} {
    variable pnp_units
    variable mm_currents
    set runfolder [dict get $run folder]
    set u 0
    foreach unit $pnp_units {
        set rows {}
        set c 0
        foreach current $mm_currents {
            set vectors [lmap node [SampleNodes e${u}c$c] {string cat v( $node )}]
            lassign [draws [Samples $runfolder pnp_u${u}_c$c.txt $vectors] "$unit at $current A"] mean sigma
            lappend rows [format "%g %.7f %.6e" $current $mean $sigma]
            incr c
        }
        Write [file join $folder mismatch_${unit}_[dict get $run process].tbl] \
            [Header $kit [MismatchFields [list device $unit]] {ie_a vbe_mean_v sigma_vbe_v}]\n[join $rows \n]
        incr u
    }
}

# Turn the resistor mismatch samples into the relative sigma of one segment
proc giarb::characterise::convert_mm_res {kit run folder} {
    variable resistors
    variable res_volts
    variable mm_res_lengths_um
    set runfolder [dict get $run folder]
    set r 0
    foreach {cell width} $resistors {
        set rows {}
        set l 0
        foreach length $mm_res_lengths_um {
            set vectors [lmap node [SampleNodes t${r}l$l] {string cat i(v $node )}]
            set currents [Samples $runfolder res_r${r}_l$l.txt $vectors]
            set ohms {}
            foreach current $currents {
                if {$current >= 0} {
                    error "$cell at L $length: a segment draws no current from its source"
                }
                lappend ohms [expr {-$res_volts / $current}]
            }
            lassign [draws $ohms "$cell at L $length"] mean sigma
            lappend rows [format "%g %.6e %.6e" $length $mean [expr {$sigma / $mean}]]
            incr l
        }
        Write [file join $folder mismatch_${cell}_[dict get $run process].tbl] \
            [Header $kit [MismatchFields [list device $cell width_um $width volts $res_volts]] \
                {l_um r_mean_ohm sigma_r_rel}]\n[join $rows \n]
        incr r
    }
}

# Run the whole plan and write the tables
proc giarb::characterise::run {kit folder jobs} {
    set runs [plan $kit $folder]
    file delete [file join $folder $kit runs.txt]
    foreach item $runs {
        giarb::ngspice::prepare [dict get $item folder] [dict get $item deck]
    }
    puts "tables: [llength $runs] ngspice runs for $kit, $jobs at a time"
    set start [clock milliseconds]
    giarb::ngspice::run_all $runs $jobs [list apply {{done total} {
        puts "tables: $done of $total runs done"
    }}]
    puts [format "tables: simulation took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]

    set folder [file join $folder $kit]
    file mkdir $folder
    foreach item $runs {
        if {[catch {convert_[dict get $item kind] $kit $item $folder} message]} {
            error "[dict get $item name]: $message"
        }
    }

    # List the runs with their times, which also marks the tables complete
    set lines [list "# Generated by tclsh giarb/giarb.tcl tables, do not edit" "# columns run seconds"]
    dict for {name seconds} $giarb::ngspice::durations {
        lappend lines [format "%s %.1f" $name $seconds]
    }
    Write [file join $folder runs.txt] [join $lines \n]
    puts "tables: wrote [llength [glob -directory $folder *.tbl]] tables to $folder"
}

package provide giarb::characterise 0.1
