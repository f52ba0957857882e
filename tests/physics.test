# Physics unit tests

package require tcltest
namespace import ::tcltest::*

set auto_path [linsert $auto_path 0 \
    [file join [file dirname [file dirname [file normalize [info script]]]] giarb]]
package require giarb::physics
namespace import ::giarb::physics::*

# Compare within a relative tolerance
customMatch close [list apply {{expected actual} {
    lassign $expected value tolerance
    expr {abs($actual - $value) <= $tolerance * abs($value)}
}}]

# Check the constants

test constants-1.1 {Boltzmann constant is the exact SI value} {
    set ::giarb::physics::boltzmann
} 1.380649e-23

test constants-1.2 {elementary charge is the exact SI value} {
    set ::giarb::physics::elementary_charge
} 1.602176634e-19

test constants-1.3 {0 C is 273.15 K} {
    kelvin 0
} 273.15

# Recompute the note's worked values
#
# Run these at 300 K (26.85 C), the temperature behind the kT of 4.14e-21 J
# in section 4.1, since the note names none. The note's rounded figures
# are held to 1 %, and hand values to 10 ppm so that a wrong constant or
# a 273 K offset also fails.

test kelvin-1.1 {26.85 C is 300 K} -body {
    kelvin 26.85
} -match close -result {300.0 1e-12}

test note-1.1 {kT at 300 K is 4.14e-21 J as in section 4.1} -body {
    expr {$::giarb::physics::boltzmann * [kelvin 26.85]}
} -match close -result {4.14e-21 0.01}

test note-1.2 {VT ln 8 at 300 K is about 54 mV as in section 5.2} -body {
    delta_vbe 8 26.85
} -match close -result {54e-3 0.01}

test note-1.3 {R1 for 20 uA at 300 K is about 2.7 kOhm as in section 5.2} -body {
    ptat_resistor 8 20e-6 26.85
} -match close -result {2.7e3 0.01}

test note-1.4 {25 kOhm over 1 kHz at 300 K gives 0.64 uVrms as in section 4.1} -body {
    thermal_noise_vrms 25e3 1e3 26.85
} -match close -result {0.64e-6 0.01}

test note-1.5 {16 bits over 4.096 V give a 62.5 uV LSB as in section 1.1} -body {
    converter_lsb 16 4.096
} -match close -result {62.5e-6 1e-12}

test note-2.1 {kT at 300 K by hand} -body {
    expr {$::giarb::physics::boltzmann * [kelvin 26.85]}
} -match close -result {4.141947e-21 1e-5}

test note-2.2 {VT at 300 K by hand} -body {
    thermal_voltage 26.85
} -match close -result {25.85200e-3 1e-5}

test note-2.3 {VT ln 8 at 300 K by hand} -body {
    delta_vbe 8 26.85
} -match close -result {53.75772e-3 1e-5}

test note-2.4 {R1 for 20 uA at 300 K by hand} -body {
    ptat_resistor 8 20e-6 26.85
} -match close -result {2687.886 1e-5}

test note-2.5 {noise of 25 kOhm over 1 kHz at 300 K by hand} -body {
    thermal_noise_vrms 25e3 1e3 26.85
} -match close -result {0.6435796e-6 1e-5}

# Check VT at -40, 27 and 125 C

test thermal_voltage-1.1 {VT at -40 C by hand} -body {
    thermal_voltage -40
} -match close -result {20.09131e-3 1e-5}

test thermal_voltage-1.2 {VT at 27 C by hand} -body {
    thermal_voltage 27
} -match close -result {25.86493e-3 1e-5}

test thermal_voltage-1.3 {VT at 125 C by hand} -body {
    thermal_voltage 125
} -match close -result {34.30991e-3 1e-5}

test thermal_voltage-1.4 {a leading zero reads as decimal, not octal} -body {
    expr {[thermal_voltage 010] == [thermal_voltage 10]}
} -result 1

# Check scaling

test delta_vbe-1.1 {delta VBE of ratio 64 is twice that of ratio 8} -body {
    expr {[delta_vbe 64 27] / [delta_vbe 8 27]}
} -match close -result {2.0 1e-12}

test ptat_resistor-1.1 {R1 halves when the PTAT current doubles} -body {
    expr {[ptat_resistor 8 40e-6 27] / [ptat_resistor 8 20e-6 27]}
} -match close -result {0.5 1e-12}

test thermal_noise_vrms-1.1 {noise grows with the square root of bandwidth} -body {
    expr {[thermal_noise_vrms 25e3 4e3 27] / [thermal_noise_vrms 25e3 1e3 27]}
} -match close -result {2.0 1e-12}

test converter_lsb-1.1 {a leading zero in bits reads as decimal, not octal} -body {
    converter_lsb 016 4.096
} -match close -result {62.5e-6 1e-12}

# Probe each range limit

foreach {name command code message} {
    kelvin-2.1 {kelvin -273.15} error {kelvin: tempC must be above absolute zero*}
    kelvin-2.2 {kelvin -273.14} ok {}
    thermal_voltage-2.1 {thermal_voltage -273.15} error {thermal_voltage: tempC must be above absolute zero*}
    thermal_voltage-2.2 {thermal_voltage -273.14} ok {}
    delta_vbe-2.1 {delta_vbe 1 27} error {delta_vbe: ratio must be above 1*}
    delta_vbe-2.2 {delta_vbe 1.001 27} ok {}
    delta_vbe-2.3 {delta_vbe 0.5 27} error {delta_vbe: ratio must be above 1*}
    delta_vbe-2.4 {delta_vbe 8 -273.15} error {delta_vbe: tempC must be above absolute zero*}
    delta_vbe-2.5 {delta_vbe 8 -273.14} ok {}
    ptat_resistor-2.1 {ptat_resistor 1 20e-6 27} error {ptat_resistor: ratio must be above 1*}
    ptat_resistor-2.2 {ptat_resistor 1.001 20e-6 27} ok {}
    ptat_resistor-2.3 {ptat_resistor 8 0 27} error {ptat_resistor: current must be above zero*}
    ptat_resistor-2.4 {ptat_resistor 8 1e-12 27} ok {}
    ptat_resistor-2.5 {ptat_resistor 8 -20e-6 27} error {ptat_resistor: current must be above zero*}
    ptat_resistor-2.6 {ptat_resistor 8 20e-6 -273.15} error {ptat_resistor: tempC must be above absolute zero*}
    ptat_resistor-2.7 {ptat_resistor 8 20e-6 -273.14} ok {}
    thermal_noise_vrms-2.1 {thermal_noise_vrms 0 1e3 27} error {thermal_noise_vrms: resistance must be above zero*}
    thermal_noise_vrms-2.2 {thermal_noise_vrms 1e-3 1e3 27} ok {}
    thermal_noise_vrms-2.3 {thermal_noise_vrms 25e3 0 27} error {thermal_noise_vrms: bandwidth must be above zero*}
    thermal_noise_vrms-2.4 {thermal_noise_vrms 25e3 1e-3 27} ok {}
    thermal_noise_vrms-2.5 {thermal_noise_vrms -25e3 1e3 27} error {thermal_noise_vrms: resistance must be above zero*}
    thermal_noise_vrms-2.6 {thermal_noise_vrms 25e3 1e3 -273.15} error {thermal_noise_vrms: tempC must be above absolute zero*}
    thermal_noise_vrms-2.7 {thermal_noise_vrms 25e3 1e3 -273.14} ok {}
    converter_lsb-2.1 {converter_lsb 0 4.096} error {converter_lsb: bits must be from 1 to 64*}
    converter_lsb-2.2 {converter_lsb 1 4.096} ok {}
    converter_lsb-2.3 {converter_lsb 65 4.096} error {converter_lsb: bits must be from 1 to 64*}
    converter_lsb-2.4 {converter_lsb 64 4.096} ok {}
    converter_lsb-2.5 {converter_lsb 16 0} error {converter_lsb: fullscale must be above zero*}
    converter_lsb-2.6 {converter_lsb 16 1e-9} ok {}
    converter_lsb-2.7 {converter_lsb -16 4.096} error {converter_lsb: bits must be a whole number*}
    converter_lsb-2.8 {converter_lsb 16.0 4.096} error {converter_lsb: bits must be a whole number*}
} {
    if {$code eq "ok"} {
        test $name "$command is accepted" -body {
            string is double -strict [eval $command]
        } -result 1
    } else {
        test $name "$command is refused" -body {
            eval $command
        } -returnCodes error -match glob -result $message
    }
}

# Refuse results beyond double range

test ptat_resistor-3.1 {a current too small for a finite R1 is refused} -body {
    ptat_resistor 8 1e-320 27
} -returnCodes error -errorCode {GIARB RANGE ptat_resistor} \
    -result {ptat_resistor: result is out of the floating-point range}

test thermal_noise_vrms-3.1 {a noise power beyond double range is refused} -body {
    thermal_noise_vrms 1e300 1e300 27
} -returnCodes error -errorCode {GIARB RANGE thermal_noise_vrms} \
    -result {thermal_noise_vrms: result is out of the floating-point range}

# Refuse missing and garbled arguments

set valid {
    kelvin {tempC 27}
    thermal_voltage {tempC 27}
    delta_vbe {ratio 8 tempC 27}
    ptat_resistor {ratio 8 current 20e-6 tempC 27}
    thermal_noise_vrms {resistance 25e3 bandwidth 1e3 tempC 27}
    converter_lsb {bits 16 fullscale 4.096}
}

dict for {command arguments} $valid {
    set names [dict keys $arguments]
    set values [dict values $arguments]

    for {set i 0} {$i < [llength $names]} {incr i} {
        set name [lindex $names $i]

        test $command-4.[expr {$i + 1}] "$command without $name is refused" -body {
            $command {*}[lrange $values 0 [expr {$i - 1}]]
        } -returnCodes error -errorCode [list GIARB ARG $name] \
            -result "$command: $name is missing"

        set case 0
        foreach garbled {abc {} 1e nan inf 1e999 0x10 { 5}} {
            incr case
            set call [lreplace $values $i $i $garbled]
            test $command-5.[expr {$i + 1}].$case \
                "$command with $name \"$garbled\" is refused" -body {
                $command {*}$call
            } -returnCodes error -errorCode [list GIARB ARG $name] \
                -match glob -result "$command: $name *"
        }
    }

    test $command-6.1 "$command with an extra argument is refused" -body {
        $command {*}$values 1
    } -returnCodes error -match glob -result {wrong # args*}
}

cleanupTests
