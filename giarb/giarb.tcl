#!/usr/bin/env tclsh
# Giarb command line

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root giarb]

# Print usage and stop
proc usage {} {
    puts stderr "usage: tclsh giarb/giarb.tcl emit pnp_array ?file?"
    puts stderr "       tclsh giarb/giarb.tcl emit res_array|pair_abba|mirror_cc ?file?"
    puts stderr "       tclsh giarb/giarb.tcl layout ?tile ...?"
    puts stderr "       tclsh giarb/giarb.tcl access ?file?"
    puts stderr "       tclsh giarb/giarb.tcl tables ?-kit KIT? ?-jobs N? ?-out FOLDER?"
    puts stderr "       tclsh giarb/giarb.tcl pnp TARGET"
    puts stderr "       tclsh giarb/giarb.tcl size TARGET"
    puts stderr "       tclsh giarb/giarb.tcl emit TARGET ?file?"
    puts stderr "       tclsh giarb/giarb.tcl benches TARGET ?folder?"
    puts stderr "       tclsh giarb/giarb.tcl check TARGET"
    exit 2
}

# Write a generated file and say so
proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "giarb: wrote $path"
}

# Read the committed schematic of the pnp array, which the block's netlist holds
proc array_netlist {} {
    global root
    set channel [open [file join $root netlist giarb_pnp_array.spice] r]
    set text [read $channel]
    close $channel
    return $text
}

# Name the sized netlist that the tiles are planned from
proc sized_netlist {} {
    global root env
    if {[info exists env(GIARB_NETLIST)]} {
        return $env(GIARB_NETLIST)
    }
    return [file join $root build netlist bgr_0v6.spice]
}

# Emit one netlist, by default over the committed copy
proc emit {what {path ""}} {
    global root
    switch -- $what {
        pnp_array {
            package require giarb::pnparray
            if {$path eq ""} {
                set path [file join $root netlist giarb_pnp_array.spice]
            }
            write_file $path [giarb::pnparray::netlist "tclsh giarb/giarb.tcl emit pnp_array"]
        }
        res_array - pair_abba - mirror_cc {
            package require giarb::tiles
            set source [sized_netlist]
            if {[catch {
                set channel [open $source]
                set text [read $channel]
                close $channel
                set plan [giarb::tiles::plan $what $text $source]
            } message]} {
                puts stderr "giarb: cannot plan giarb_$what: $message"
                exit 1
            }
            if {$path eq ""} {
                set path [file join $root netlist giarb_$what.spice]
            }
            write_file $path [giarb::tiles::schematic $plan "tclsh giarb/giarb.tcl emit $what"]
        }
        default {
            package require giarb::bgr
            set sizing_path [file join $root build $what sizing.tcl]
            if {[catch {
                set sizing [giarb::bgr::read_sizing $sizing_path]
                set text [giarb::bgr::netlist $sizing "tclsh giarb/giarb.tcl emit $what" [array_netlist]]
            } message]} {
                puts stderr "giarb: nothing to emit for '$what': $message"
                exit 2
            }
            if {$path eq ""} {
                set path [file join $root netlist $what.spice]
            }
            write_file $path $text
        }
    }
}

# Tile the arrays in Magic batch
proc layout {tiles} {
    global root env
    set every {pnp_array res_array pair_abba mirror_cc}
    if {$tiles eq ""} {
        set tiles $every
    }
    set env(GIARB_TILES) $tiles
    set env(GIARB_NETLIST) [sized_netlist]
    foreach tile $tiles {
        file delete [file join $root build mag giarb_$tile.mag]
    }
    package require giarb::leaves
    if {[catch {giarb::leaves::magicrc} rcfile]} {
        puts stderr "giarb: $rcfile"
        exit 1
    }

    # Keep Magic's chatter in a log and pass on Giarb's own lines
    file mkdir [file join $root build]
    set log [file join $root build layout.log]
    if {$tiles ne $every} {
        set log [file join $root build layout-[join $tiles -].log]
    }
    set script [file join $root giarb layout build.tcl]
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script >& $log} message]
    set channel [open $log]
    foreach line [split [read $channel] \n] {
        if {[string match "giarb:*" $line]} {
            puts $line
        }
    }
    close $channel
    if {$status} {
        puts stderr "giarb: Magic failed, see $log"
        exit 1
    }
    foreach tile $tiles {
        if {![file exists [file join $root build mag giarb_$tile.mag]]} {
            puts stderr "giarb: Magic wrote no giarb_$tile, see $log"
            exit 1
        }
    }
}

# Extract the pnp array with resistance and write its emitter access resistance
proc access {{path ""}} {
    global root
    package require giarb::pnparray
    cd $root
    set layout build/mag/giarb_pnp_array.mag
    set extracted build/extracted/giarb_pnp_array.spice
    set config build/access/giarb_pnp_array.toml
    if {$path eq ""} {
        set path [file join $root netlist giarb_pnp_array_access.txt]
    }
    if {[catch {
        if {![file isfile $layout]} {
            error "$layout is missing (run tclsh giarb/giarb.tcl layout pnp_array)"
        }
        write_file $config [join [list \
            "# pnp array with wiring resistance, for tclsh giarb/giarb.tcl access" \
            {include = "signoff/bgr_0v6.limits.toml"} \
            {name = "giarb_access"} \
            "" \
            {[library]} \
            {mag_path = ["cells"]} \
            "" \
            {[[cell]]} \
            {name = "giarb_pnp_array"} \
            "layout = \"$layout\"" \
            {schematic = "netlist/giarb_pnp_array.spice"} \
            {ports = "e1 e8 vss"} \
            {parasitics = "rc"}] \n]\n

        # Drop the last extraction so that a failed run leaves nothing to read
        file delete $extracted
        puts "giarb: extracting giarb_pnp_array with resistance"
        if {[catch {exec signoff extract $config giarb_pnp_array 2>@1} output]} {
            error "signoff extract $config failed: [lindex [split [string trim $output] \n] end]"
        }
        if {![file isfile $extracted]} {
            error "signoff extract wrote no $extracted"
        }
        set channel [open $extracted r]
        set text [read $channel]
        close $channel
        set figures [giarb::pnparray::access $text $extracted]
    } message]} {
        puts stderr "giarb: access failed: $message"
        exit 1
    }
    dict for {name value} $figures {
        puts [format "giarb: %s %.1f Ohm" $name $value]
    }
    write_file $path [giarb::pnparray::access_view $figures $extracted "tclsh giarb/giarb.tcl access"]
}

# Count the cores that this process may use
proc cores {} {
    if {[auto_execok nproc] ne "" && ![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    puts "giarb: nproc gave no core count, so runs go one at a time"
    return 1
}

# Characterise the kit's devices into tables
proc tables {arguments} {
    global root
    set options [dict create -kit sky130A -jobs [cores] -out [file join $root build tables]]
    if {[llength $arguments] % 2} usage
    foreach {option value} $arguments {
        if {![dict exists $options $option]} usage
        dict set options $option $value
    }
    package require giarb::characterise
    set start [clock milliseconds]
    if {[catch {
        giarb::characterise::run [dict get $options -kit] [dict get $options -out] [dict get $options -jobs]
    } message]} {
        puts stderr "giarb: tables failed: $message"
        exit 1
    }
    puts [format "giarb: tables took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# Choose the pnp unit of a target from the tables
proc pnp {name} {
    global root
    package require giarb::target
    package require giarb::pnpunit
    if {[catch {
        set target [giarb::target::load $name]
        giarb::tables::use [dict get $target kit]
        set choice [giarb::pnpunit::choose $target]
        set text [giarb::pnpunit::report $target $choice]
    } message]} {
        puts stderr "giarb: pnp choice failed: $message"
        exit 1
    }
    puts -nonewline $text
    write_file [file join $root build $name pnp_unit.md] $text
}

# Read a target and its limits copy
proc target_and_limits {name} {
    global root
    package require giarb::target
    package require giarb::limits
    set target [giarb::target::load $name]
    set json [file join $root build $name limits.json]
    set limits [giarb::limits::load $json]
    return [list $target $limits]
}

# Size the block of a target and write the sizing and its report
proc size {name} {
    global root
    package require giarb::bgr
    package require giarb::leaves
    if {[catch {
        lassign [target_and_limits $name] target limits
        giarb::tables::use [dict get $target kit]
        puts "giarb: sizing $name"
        set sizing [giarb::bgr::size $target $limits]
        set checks [giarb::bgr::startup_check $sizing $limits [file join $root build $name startup] \
            [dict get $target startup_corners]]
        dict set sizing startup_checks $checks
        foreach check $checks {
            if {![dict get $check holds]} {
                error [format "start-up at %s releases vg at %.3f V on vref, outside the dead-zone edge %.3f V and the start floor %.3f V" \
                    [dict get $check corner] [dict get $check release] [dict get $check edge] [dict get $check floor]]
            }
        }
        set report [giarb::bgr::report $sizing]

        # Hold the leaves in cells/ against what the sizing draws
        set text [giarb::bgr::netlist $sizing "tclsh giarb/giarb.tcl size $name" [array_netlist]]
        set leaves [giarb::leaves::check [file join $root cells] \
            [giarb::leaves::needs $text $giarb::bgr::finger_um]]
        puts "giarb: leaves [join [dict keys $leaves] {, }] match the sizing"
        append report \n [giarb::leaves::report $leaves]
    } message]} {
        puts stderr "giarb: sizing failed: $message"
        exit 1
    }
    write_file [file join $root build $name sizing.tcl] \
        [giarb::bgr::sizing_text $sizing "tclsh giarb/giarb.tcl size $name"]
    write_file [file join $root build $name report.md] $report
}

# Fill the bench templates from the limits
proc benches {name {folder ""}} {
    global root
    package require giarb::benches
    if {$folder eq ""} {
        set folder [file join $root benches]
    }
    if {[catch {
        lassign [target_and_limits $name] target limits
        giarb::benches::emit $limits $folder "tclsh giarb/giarb.tcl benches $name"
    } message]} {
        puts stderr "giarb: benches failed: $message"
        exit 1
    }
}

# Compare the sizing's predictions with ngspice, write the report and hold
# its misses against the open list
proc check {name} {
    global root
    package require giarb::bgr
    package require giarb::check
    set command "tclsh giarb/giarb.tcl check $name"
    set netlist [file join build netlist $name.spice]
    set sizing_path [file join build $name sizing.tcl]
    set committed [file join doc predictions.md]
    cd $root
    file delete [file join build $name predictions.md]
    if {[catch {
        lassign [target_and_limits $name] target limits
        giarb::tables::use [dict get $target kit]
        set sizing [giarb::bgr::read_sizing $sizing_path]
        puts "giarb: predicting $name at [dict get $target noise_corner], [dict get $target noise_temp] C"
        set predicted [giarb::check::predict $sizing $target $limits]
        set simulated [giarb::check::simulate $sizing $target $limits $predicted $netlist \
            [file join build $name check] [cores] [list giarb::check::Say]]
        set compared [dict map {section rows} [giarb::check::pairs $predicted $simulated] {giarb::check::compare $rows}]

        # Name the run
        set channel [open $netlist r]
        set md5 [string tolower [md5::md5 -hex [read $channel]]]
        close $channel
        catch {exec ngspice --version} version
        if {![regexp {ngspice-\S+} $version release]} {
            error "ngspice gives no version in \"$version\""
        }
        set run [dict create command $command netlist $netlist md5 $md5 sizing $sizing_path ngspice $release \
            corner [dict get $predicted corner name] temp [dict get $predicted temp] vdd [dict get $predicted vdd] \
            cload [dict get $predicted cload]]
        set report [giarb::check::report $compared $simulated $run]
        set listed [giarb::check::pending_rows [file join signoff pending]]
    } message]} {
        puts stderr "giarb: check failed: $message"
        exit 1
    }
    write_file [file join build $name predictions.md] $report

    # Print every comparison and the misses
    set all {}
    foreach section [dict keys $compared] {
        foreach row [dict get $compared $section] {
            lappend all $row
            puts [format "giarb: %-44s predicted %-11.4g simulated %-11.4g ratio %.3f%s" [dict get $row label] \
                [dict get $row predicted] [dict get $row simulated] [dict get $row ratio] \
                [expr {[dict get $row within] ? "" : "  miss giarb:predict:[dict get $row key]"}]]
        }
    }
    set misses [giarb::check::misses $all]
    puts "giarb: [llength $all] figures compared, [llength $misses] keys miss: [join $misses {, }]"

    # Hold the misses to the open list and the report to its committed copy
    set problems [giarb::check::settle $misses $listed]
    if {![file isfile $committed]} {
        lappend problems "$committed is not there (copy build/$name/predictions.md)"
    } else {
        set channel [open $committed r]
        set old [read $channel]
        close $channel
        if {$old ne $report} {
            lappend problems "$committed differs from build/$name/predictions.md (run make update-predictions and commit it)"
        }
    }
    foreach problem $problems {
        puts stderr "giarb: $problem"
    }
    if {[llength $problems]} {
        exit 1
    }
    puts "giarb: check of $name passed, with every miss on the open list"
}

# Run one subcommand
switch -- [lindex $argv 0] {
    emit {
        if {[llength $argv] ni {2 3}} usage
        emit {*}[lrange $argv 1 end]
    }
    layout {
        layout [lrange $argv 1 end]
    }
    access {
        if {[llength $argv] ni {1 2}} usage
        access {*}[lrange $argv 1 end]
    }
    tables {
        tables [lrange $argv 1 end]
    }
    size {
        if {[llength $argv] != 2} usage
        size [lindex $argv 1]
    }
    benches {
        if {[llength $argv] ni {2 3}} usage
        benches {*}[lrange $argv 1 end]
    }
    pnp {
        if {[llength $argv] != 2} usage
        pnp [lindex $argv 1]
    }
    check {
        if {[llength $argv] != 2} usage
        check [lindex $argv 1]
    }
    default usage
}
