# Giarb layout build

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
lappend auto_path [file join $root giarb]
package require giarb::pnparray
source [file join $root giarb layout pnp_array.tcl]

# Read the hand-drawn leaves
addpath cells
file mkdir build/mag build/gds

# Tile each array and write it out
foreach tile {pnp_array} {
    set cell giarb_$tile
    puts "giarb: building $cell"
    load $cell -silent
    if {[catch {giarb::layout::$tile} message]} {
        puts "giarb: $cell failed: $message"
        exit 1
    }
    save build/mag/$cell
    gds write build/gds/$cell.gds
    puts "giarb: wrote build/mag/$cell.mag and build/gds/$cell.gds"
}
quit -noprompt
