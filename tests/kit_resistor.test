# Kit resistor in ngspice

package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set run_root [file join $root build tests kit_resistor]

set auto_path [linsert $auto_path 0 [file join $root giarb]]
package require giarb::physics

# Stop a run that hangs
set time_limit 120

# Run folders
proc prepare_run {name} {
    global env run_root

    # Find the kit
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit library cannot be found"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $library]} {
        error "kit library $library not found"
    }

    # Start from an empty folder
    set folder [file join $run_root $name]
    file delete -force $folder
    file mkdir $folder

    # Let the decks name the library relative to PDK_ROOT, so that no machine path is committed.
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ngbehavior=hsa"
    puts $init "set num_threads=1"
    puts $init "set sourcepath = ( $env(PDK_ROOT) )"
    close $init
    return $folder
}

proc run_ngspice {folder deck} {
    global time_limit

    # Find the tools
    foreach tool {ngspice timeout} {
        if {[auto_execok $tool] eq ""} {
            error "$tool not found on PATH, so $deck cannot be run"
        }
    }
    puts "kit_resistor: running $deck in [file join build tests kit_resistor [file tail $folder]]"

    # Run in the folder so that ngspice reads its .spiceinit
    set previous [pwd]
    cd $folder
    try {
        set status [catch {
            exec timeout -k 5 $time_limit ngspice -b $deck >& ngspice.log
        } message options]
        set log ""
        if {[file isfile ngspice.log]} {
            set channel [open ngspice.log r]
            set log [read $channel]
            close $channel
        }
    } finally {
        cd $previous
    }

    # Check exit status
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set exit_status [lindex $code 2]
            if {$exit_status == 124 || $exit_status == 137} {
                error "$deck timed out after $time_limit s"
            }
            error "ngspice exited with status $exit_status on $deck, see [file join $folder ngspice.log]"
        }
        error "ngspice failed on $deck: $message"
    }

    # Check for reported errors
    if {$log eq ""} {
        error "ngspice left no output for $deck in $folder"
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {\m(error|aborted)\M} $line]} {
            error "ngspice reported a failure on $deck: [string trim $line]"
        }
    }
    return $log
}

# Printed values
proc parse_values {log} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc read_values {log names source} {
    set found [parse_values $log]
    set values [dict create]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$source: $name missing from the output"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "$source: $name has unparsable value '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# Committed decks
proc deck_values {deck names} {
    global here cached

    if {![info exists cached($deck)]} {
        set folder [prepare_run $deck]
        file copy [file join $here cases $deck.sp] $folder
        set cached($deck) [run_ngspice $folder $deck.sp]
        dict for {name value} [parse_values $cached($deck)] {
            puts "kit_resistor: $deck.sp printed $name = $value"
        }
    }
    return [read_values $cached($deck) $names $deck.sp]
}

# Comparisons
proc expect_close {name value expected tolerance} {
    set deviation [expr {abs($value - $expected) / abs($expected)}]
    if {$deviation > $tolerance} {
        error [format "%s is %.4g, %.2f %% away from %.4g, limit %.2f %%" \
            $name $value [expr {100 * $deviation}] $expected [expr {100 * $tolerance}]]
    }
}

proc expect_below {name value bound} {
    if {$value >= $bound} {
        error [format "%s is %.4g, not below %.4g" $name $value $bound]
    }
}

# Give the density in one hertz at the 27 C that ngspice uses by default
proc thermal_density {resistance} {
    return [::giarb::physics::thermal_noise_vrms $resistance 1 27]
}

# Temperature

# Expect a flat reading. ngspice makes the body a behavioural source and drops
# its coefficient, so only the heads move. With the kit's tc1 and tc2 applied
# the segment would read 17.8 % high at -40 C and 21.6 % low at 125 C.
test kit_resistor-1.1 {kit resistor reads the same at -40, 27 and 125 C} -body {
    set values [deck_values kit_resistor_temp {r_cold_ohm r_room_ohm r_hot_ohm}]
    set room [dict get $values r_room_ohm]
    expect_close r_cold_ohm [dict get $values r_cold_ohm] $room 0.001
    expect_close r_hot_ohm [dict get $values r_hot_ohm] $room 0.001
} -result {}

# Noise

test kit_resistor-2.1 {plain resistor of the kit value gives 4kTR} -body {
    set values [deck_values kit_resistor_noise {rplain_ohm vn_plain}]
    expect_close vn_plain [dict get $values vn_plain] \
        [thermal_density [dict get $values rplain_ohm]] 0.02
} -result {}

# Hold the kit resistor under 5 % of the plain one. Its two heads of about
# 92 Ohm give about 2.4 %, and a body that emitted thermal noise would give 100 %.
test kit_resistor-2.2 {kit resistor is far quieter than a plain one} -body {
    set values [deck_values kit_resistor_noise {vn_kit vn_plain}]
    expect_below vn_kit [dict get $values vn_kit] [expr {0.05 * [dict get $values vn_plain]}]
} -result {}

test kit_resistor-2.3 {kit resistor noise is that of its two heads} -body {
    set values [deck_values kit_resistor_noise {rhead_ohm vn_kit}]
    expect_close vn_kit [dict get $values vn_kit] \
        [thermal_density [expr {2 * [dict get $values rhead_ohm]}]] 0.02
} -result {}

# Failure paths

test kit_resistor-3.1 {deck that lacks a value fails} -body {
    set folder [prepare_run missing_value]
    set channel [open [file join $folder missing_value.sp] w]
    puts $channel "Deck without the hot value\n"
    puts $channel "iplain 0 top dc 1u\nrplain top 0 1k\n"
    puts $channel ".control\nop\nlet r_room_ohm = v(top) / 1u\nprint r_room_ohm\n.endc\n\n.end"
    close $channel
    set log [run_ngspice $folder missing_value.sp]
    read_values $log {r_room_ohm r_hot_ohm} missing_value.sp
} -returnCodes error -result {missing_value.sp: r_hot_ohm missing from the output}

test kit_resistor-3.2 {deck with an unknown cell fails} -body {
    set folder [prepare_run unknown_cell]
    set channel [open [file join $folder unknown_cell.sp] w]
    puts $channel "Deck with an unknown cell\n"
    puts $channel "iplain 0 top dc 1u\nxbad top 0 giarb_no_such_cell\n"
    puts $channel ".control\nop\nprint v(top)\n.endc\n\n.end"
    close $channel
    run_ngspice $folder unknown_cell.sp
} -returnCodes error -match glob -result {*unknown_cell.sp*}

test kit_resistor-3.3 {garbled value fails} -body {
    read_values "vn_kit = 1.7e-0x9\n" {vn_kit} garbled
} -returnCodes error -result {garbled: vn_kit has unparsable value '1.7e-0x9'}

cleanupTests
