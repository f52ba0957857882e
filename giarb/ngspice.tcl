# ngspice runs

package require Tcl 8.6
package require giarb::physics

namespace eval giarb::ngspice {
    namespace export kits library models mim_density mim_unit prepare run_all read_columns column

    # Kits that Giarb can characterise, each with its model library
    variable libraries {
        sky130A libs.tech/combined/sky130.lib.spice
    }

    # Process and passive corners of the combined library
    variable processes {tt ss ff sf fs}
    variable passives {nom low high}

    # Find the block's working point by a 50 us transient from power-on in
    # 0.2 us steps, then clear the capacitor currents that optran leaves by a
    # 10 us run from it. Coarser steps left the block at false points (its
    # zero-current state at ss_cold_low and 60 C with 1 us, and VREF at minus
    # tens of kilovolts in two mismatch samples with 0.5 us). The bench decks
    # write these lines out.
    variable working_point "optran 0 0 0 0.2u 50u 0"
    variable settle_run "tran 0.2u 10u"

    # Linearise a block with its load on vref at the last step of a 100 us
    # optran in 0.1 us steps. After 50 us VREF still sat 1.6 mV low at
    # ff_hot_low with 10 pF, which moved PSRR by 0.66 dB, and after 100 us
    # 19 uV low. The main loop's probe, whose margin moved by under 0.003 deg,
    # takes 50 us.
    variable linear_point "optran 0 0 0 0.1u 100u 0"
    variable loop_point "optran 0 0 0 0.1u 50u 0"

    # Every deck echoes this as its last line, so a run that stops early shows
    variable marker "giarb: run complete"

    # Lines of a log that end a run as failed
    variable failure {\m(error|aborted|fatal|failed|singular|timestep too small|no convergence)\M|is not available}

    # Runs under way, by channel
    variable active
    array set active {}
    variable failures {}
    variable finished 0

    # Seconds that each finished run took, by name
    variable durations [dict create]
}

# Find the kit

proc giarb::ngspice::kits {} {
    variable libraries
    return [dict keys $libraries]
}

proc giarb::ngspice::library {kit} {
    global env
    variable libraries
    if {![dict exists $libraries $kit]} {
        error "unknown kit \"$kit\": Giarb has tables for [join [kits] {, }] only"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the library of $kit cannot be found"
    }
    set path [file join $env(PDK_ROOT) $kit [dict get $libraries $kit]]
    if {![file isfile $path]} {
        error "kit library $path not found"
    }
    return $path
}

# Write out one section of the library with whole paths. The kit pairs its
# resistor and capacitor corners with typical transistors only, so for a low
# or high passive corner the section's nominal passive files are swapped.
proc giarb::ngspice::models {kit process {passive nom}} {
    variable processes
    variable passives
    if {$process ni $processes} {
        error "unknown process corner \"$process\": expected one of $processes"
    }
    if {$passive ni $passives} {
        error "unknown passive corner \"$passive\": expected one of $passives"
    }
    set path [library $kit]
    set folder [file dirname $path]
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Cut the section
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside} {
            set inside [regexp [format {^\.lib\s+%s\s*$} $process] $line]
            continue
        }
        if {[regexp {^\.endl} $line]} {
            set inside 2
            break
        }
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend lines ".include [file join $folder $file]"
        } elseif {[string match .* $line]} {
            lappend lines $line
        }
    }
    if {$inside != 2} {
        error "$path has no complete section $process"
    }
    set section [join $lines \n]

    # Swap the passive corner
    if {$passive ne "nom"} {
        foreach nominal {res_nom cap_nom res_typical__cap_typical} {
            if {[string first $nominal $section] < 0} {
                error "section $process of $path names no $nominal to replace"
            }
        }
        set section [string map [list \
            res_nom res_$passive cap_nom cap_$passive \
            res_typical__cap_typical res_${passive}__cap_$passive] $section]
    }
    return $section
}

# Write out one section with the kit's mismatch switched on, so that each
# instance draws its own deviation
proc giarb::ngspice::mismatch_models {kit process} {
    set section [models $kit $process]
    set pattern {(?n)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$}
    if {[regexp -all $pattern $section] != 1} {
        error "section $process of $kit does not set MC_MM_SWITCH=0 exactly once, so mismatch cannot be switched on"
    }
    regsub $pattern $section ".param MC_MM_SWITCH=1" section
    return $section
}

# Files that a section includes, for reading the kit's model cards
proc giarb::ngspice::included {kit process} {
    set files {}
    foreach line [split [models $kit $process] \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> file]} {
            lappend files $file
        }
    }
    return $files
}

# Read tc1, tc2 and tnom of a model card inside a kit subcircuit, as
# written, from the first of the files that defines the subcircuit. Returns
# nothing when none does.
proc giarb::ngspice::model_card {files cell model} {
    foreach file $files {
        if {![file isfile $file]} {
            error "model file $file is not there"
        }
        set channel [open $file r]
        set text [read $channel]
        close $channel

        # Find the card inside the subcircuit
        set inside 0
        set settings ""
        foreach line [split $text \n] {
            if {[regexp -nocase [format {^\.subckt\s+%s\s} $cell] $line]} {
                set inside 1
            } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
                break
            } elseif {$inside && [regexp -nocase [format {^\.model\s+%s\s+r\s+(.*)$} $model] $line -> settings]} {
                break
            }
        }
        if {!$inside} {
            continue
        }
        if {$settings eq ""} {
            error "$file: subcircuit $cell has no .model $model card"
        }
        set result {}
        foreach key {tc1 tc2 tnom} {
            if {![regexp [format {\m%s\s*=\s*(\{[^\}]*\}|\S+)} $key] $settings -> value]} {
                error "$file: .model $model of $cell gives no $key"
            }
            dict set result $key [string trim $value "{}"]
        }
        return $result
    }
    return ""
}

# MIM capacitance per square um and the edge trim in um at a passive
# corner, from the capacitor parameters that the kit's section includes
proc giarb::ngspice::mim_density {kit {passive nom}} {
    set section [models $kit tt $passive]
    set number {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?}
    if {![regexp -line [format {^\.param\s+corner_factor\s*=\s*(%s)\s*$} $number] $section -> factor]} {
        error "the $passive section of $kit sets no corner_factor"
    }
    if {![regexp -line {^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$} $section -> path]} {
        error "the $passive section of $kit includes no capacitor parameters"
    }
    if {![file isfile $path]} {
        error "no capacitor parameters at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Each value is written as a nominal plus corner_factor times its shift
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        set pattern [format {^\.param\s+%s\s*=\s*\{\s*(%s)\s*(?:\+\s*corner_factor\s*\*\s*(%s)\s*)?\}} $name $number $number]
        if {![regexp -line $pattern $text -> nominal shift]} {
            error "$path gives no value for $name"
        }
        foreach part [list $nominal $shift] {
            if {$part ne "" && ![giarb::physics::decimal $part]} {
                error "$path gives $name as \"$part\", not a number"
            }
        }
        set value($name) [expr {$nominal + ($shift eq "" ? 0.0 : $shift * $factor)}]
    }
    return [list $value(sw_cap_mim_ca) [expr {$value(sw_cap_mim_dw) * 1e6}]]
}

# Capacitance of one square MIM unit of a side in um, with the kit's edge trim
proc giarb::ngspice::mim_unit {kit side {passive nom}} {
    lassign [mim_density $kit $passive] density trim
    return [expr {$density * ($side + $trim) ** 2}]
}

# Make an empty run folder with its start-up file
proc giarb::ngspice::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set num_threads=1"
    puts $channel "set rndseed=1"
    close $channel
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Run a list of runs, each a dict of name, folder and outputs (file and row
# count), and optionally a command, its environment and the line that its
# log must hold, at most jobs at a time. Returns nothing, or fails naming every run
# that failed.
proc giarb::ngspice::run_all {runs jobs {progress ""}} {
    variable active
    variable failures
    variable finished
    variable durations
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number above zero, got \"$jobs\""
    }
    set failures {}
    set finished 0
    set durations [dict create]
    set queue $runs
    set total [llength $runs]

    while {[llength $queue] || [array size active]} {
        while {[llength $queue] && [array size active] < $jobs} {
            set queue [lassign $queue run]
            Start $run
        }
        vwait ::giarb::ngspice::finished
        if {$progress ne ""} {
            {*}$progress $finished $total
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of $total ngspice runs failed:\n[join $failures \n]"
    }
}

# Start one run. A run may give its own command and environment instead of
# ngspice on deck.sp, for a bench script that runs ngspice itself.
proc giarb::ngspice::Start {run} {
    variable active
    set folder [dict get $run folder]
    set command [list ngspice -b deck.sp]
    if {[dict exists $run command]} {
        set command [dict get $run command]
    }
    if {[dict exists $run env]} {
        set assignments {}
        dict for {name value} [dict get $run env] {
            lappend assignments $name=$value
        }
        set command [list env {*}$assignments {*}$command]
    }
    set previous [pwd]
    cd $folder
    try {
        set channel [open |[list {*}$command 2>@1] r]
    } finally {
        cd $previous
    }
    fconfigure $channel -blocking 0 -translation lf
    set log [open [file join $folder ngspice.log] w]
    set active($channel) [dict merge $run [dict create log $log started [clock milliseconds]]]
    fileevent $channel readable [list giarb::ngspice::Drain $channel]
}

proc giarb::ngspice::Drain {channel} {
    variable active
    variable failures
    variable finished
    variable durations
    set run $active($channel)
    puts -nonewline [dict get $run log] [read $channel]
    if {![eof $channel]} {
        return
    }

    # Collect the exit status
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message options]
    close [dict get $run log]
    unset active($channel)
    dict set durations [dict get $run name] [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
    set problem ""
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set problem "ngspice exited with status [lindex $code 2]"
        } elseif {[lindex $code 0] eq "CHILDKILLED"} {
            set problem "ngspice was killed by [lindex $code 2]"
        } elseif {[lindex $code 0] ne "NONE"} {
            set problem "ngspice failed: $message"
        }
    }
    if {$problem eq ""} {
        set problem [Check $run]
    }
    if {$problem ne ""} {
        lappend failures "[dict get $run name]: $problem (see [file join [dict get $run folder] ngspice.log])"
    }
    incr finished
}

# Read the log and the outputs of a finished run
proc giarb::ngspice::Check {run} {
    variable failure
    variable marker
    set folder [dict get $run folder]
    set channel [open [file join $folder ngspice.log] r]
    set log [read $channel]
    close $channel
    foreach line [split $log \n] {
        if {[regexp -nocase $failure $line]} {
            return "ngspice reported \"[string trim $line]\""
        }
    }
    set last $marker
    if {[dict exists $run marker]} {
        set last [dict get $run marker]
    }
    if {[string first $last $log] < 0} {
        return "the run ended before its last line"
    }
    foreach {file rows} [dict get $run outputs] {
        set path [file join $folder $file]
        if {![file isfile $path]} {
            return "$file was not written"
        }
        if {[catch {read_columns $path} table]} {
            return $table
        }
        set count [llength [dict get $table rows]]
        if {$count != $rows} {
            return "$file holds $count rows, expected $rows"
        }
    }
    return ""
}

# Read a wrdata file written with wr_vecnames and wr_singlescale
proc giarb::ngspice::read_columns {path} {
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    if {![llength $lines]} {
        error "$path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path:$number: [llength $values] values, expected $width"
        }
        foreach value $values {
            if {![giarb::physics::decimal $value]} {
                error "$path:$number: unreadable value \"$value\""
            }
        }
        lappend rows $values
    }
    return [dict create path $path columns $names rows $rows]
}

# Find a column of a table read here or by the table reader, which must have it
proc giarb::ngspice::column {table name} {
    set index [lsearch -exact [dict get $table columns] $name]
    if {$index < 0} {
        error "[dict get $table path]: no column $name"
    }
    return $index
}

package provide giarb::ngspice 0.1
