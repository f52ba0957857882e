# Target files

package require Tcl 8.6
package require giarb::leaves
package require giarb::pnparray

namespace eval giarb::target {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable required {kit limits emitter_ratio ptat_current pnp_units resistor segment_min_um resistor_dummies
        mirror mirror_choices load pair tail headroom_margin crossover_hz mim_unit startup startup_corners noise_band noise_corner noise_temp
        tail_ratios amp_noise_share idd_share vref_tau equaliser pnp_access largest_group tc_margin}
}

# Read a target in an interpreter of its own, so that it sets nothing here
proc giarb::target::load {name} {
    variable root
    variable required
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "target name \"$name\" must be a word of letters, digits and underscores"
    }
    set path [file join $root targets $name.tcl]
    if {![file isfile $path]} {
        error "no target $name (expected $path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            error "$path: $message"
        }
        set target [dict create name $name path $path]
        foreach key $required {
            if {![$interpreter eval [list info exists $key]]} {
                error "$path sets no $key"
            }
            dict set target $key [$interpreter eval [list set $key]]
        }
    } finally {
        interp delete $interpreter
    }

    # Read the MIM unit's side from its leaf
    dict set target mim_unit_um [giarb::leaves::mim_side [file join $root cells [dict get $target mim_unit].mag]]

    # Read the emitter access resistance of the extracted pnp tile
    dict set target access [giarb::pnparray::access_read [file join $root [dict get $target pnp_access]]]
    return $target
}

package provide giarb::target 0.1
