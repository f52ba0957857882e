# Giarb layout build

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
lappend auto_path [file join $root giarb]
package require giarb::pnparray
package require giarb::tiles
source [file join $root giarb layout tile.tcl]

# Take the tiles and the sized netlist from the layout command
set tiles [expr {[info exists env(GIARB_TILES)] ? $env(GIARB_TILES) : "pnp_array"}]
set netlist [expr {[info exists env(GIARB_NETLIST)] ? $env(GIARB_NETLIST) : ""}]

# Read the leaves
addpath cells
file mkdir build/mag build/gds

# Tile each array and write it out
foreach tile $tiles {
    set cell giarb_$tile
    puts "giarb: building $cell"
    load $cell -silent
    if {[catch {giarb::layout::build $tile $netlist} message]} {
        puts "giarb: $cell failed: $message"
        exit 1
    }
    save build/mag/$cell
    gds write build/gds/$cell.gds
    puts "giarb: wrote build/mag/$cell.mag and build/gds/$cell.gds"
}
quit -noprompt
