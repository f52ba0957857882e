#!/usr/bin/env tclsh
# Giarb command line

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root giarb]

# Print usage and stop
proc usage {} {
    puts stderr "usage: tclsh giarb/giarb.tcl emit pnp_array ?file?"
    puts stderr "       tclsh giarb/giarb.tcl layout"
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
        default {
            puts stderr "giarb: nothing to emit for '$what'"
            exit 2
        }
    }
}

# Tile the arrays in Magic batch
proc layout {} {
    global root env
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "giarb: PDK_ROOT is not set"
        exit 1
    }
    set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rcfile]} {
        puts stderr "giarb: no Magic rc file at $rcfile"
        exit 1
    }

    # Keep Magic's chatter in a log and pass on Giarb's own lines
    file mkdir [file join $root build]
    set log [file join $root build layout.log]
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
    if {![file exists [file join $root build mag giarb_pnp_array.mag]]} {
        puts stderr "giarb: Magic wrote no giarb_pnp_array, see $log"
        exit 1
    }
}

# Run one subcommand
switch -- [lindex $argv 0] {
    emit {
        if {[llength $argv] ni {2 3}} usage
        emit {*}[lrange $argv 1 end]
    }
    layout {
        if {[llength $argv] != 1} usage
        layout
    }
    default usage
}
