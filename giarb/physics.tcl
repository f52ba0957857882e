# Physical constants and hand formulas

package require Tcl 8.6

namespace eval giarb::physics {
    variable boltzmann 1.380649e-23
    variable elementary_charge 1.602176634e-19
    variable zero_celsius 273.15

    namespace export decimal kelvin thermal_voltage delta_vbe ptat_resistor \
        thermal_noise_vrms converter_lsb phase_margin

    # Sweep for the crossover, in points a decade, before it is bisected
    variable crossover_steps 20

}

# Check arguments

proc giarb::physics::Reject {caller name message} {
    return -code error -errorcode [list GIARB ARG $name] "$caller: $message"
}

# Tell plain decimal notation, without hex, inf or nan
proc giarb::physics::decimal {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# Accept plain decimal notation only, because expr reads 010 as octal 8
# and also takes hex, inf and nan.
proc giarb::physics::Argument {name value rule} {
    variable zero_celsius
    set caller [namespace tail [lindex [info level -1] 0]]

    if {$value eq ""} {
        Reject $caller $name "$name is missing"
    }

    # Read a converter width
    if {$rule eq "bits"} {
        if {![regexp {^[0-9]+$} $value]} {
            Reject $caller $name "$name must be a whole number, got \"$value\""
        }
        scan $value %lld bits

        # Cap the width at 64 bits, beyond any real converter, so that a
        # mistyped width fails instead of returning a vanishing step.
        if {$bits < 1 || $bits > 64} {
            Reject $caller $name "$name must be from 1 to 64, got $value"
        }
        return $bits
    }

    # Read a finite decimal number
    if {![decimal $value]} {
        Reject $caller $name "$name must be a decimal number, got \"$value\""
    }
    scan $value %g number
    if {abs($number) == Inf} {
        Reject $caller $name "$name must be finite, got $value"
    }

    # Apply the range
    switch -- $rule {
        positive {
            if {$number <= 0} {
                Reject $caller $name "$name must be above zero, got $value"
            }
        }
        ratio {
            if {$number <= 1} {
                Reject $caller $name "$name must be above 1, got $value"
            }
        }
        nonzero {
            if {$number == 0} {
                Reject $caller $name "$name must not be 0"
            }
        }
        celsius {
            if {$number + $zero_celsius <= 0} {
                Reject $caller $name \
                    "$name must be above absolute zero (-273.15 C), got $value"
            }
        }
        default {
            error "unknown argument rule \"$rule\""
        }
    }
    return $number
}

proc giarb::physics::Finite {value} {
    if {abs($value) == Inf} {
        set caller [namespace tail [lindex [info level -1] 0]]
        return -code error -errorcode [list GIARB RANGE $caller] \
            "$caller: result is out of the floating-point range"
    }
    return $value
}

# Convert temperature

proc giarb::physics::kelvin {{tempC ""}} {
    variable zero_celsius
    set celsius [Argument tempC $tempC celsius]
    return [expr {$celsius + $zero_celsius}]
}

proc giarb::physics::thermal_voltage {{tempC ""}} {
    variable boltzmann
    variable elementary_charge
    variable zero_celsius
    set celsius [Argument tempC $tempC celsius]
    return [expr {$boltzmann * ($celsius + $zero_celsius) / $elementary_charge}]
}

# Solve the Banba core

proc giarb::physics::delta_vbe {{ratio ""} {tempC ""}} {
    set ratio [Argument ratio $ratio ratio]
    set celsius [Argument tempC $tempC celsius]
    return [expr {[thermal_voltage $celsius] * log($ratio)}]
}

proc giarb::physics::ptat_resistor {{ratio ""} {current ""} {tempC ""}} {
    set ratio [Argument ratio $ratio ratio]
    set current [Argument current $current positive]
    set celsius [Argument tempC $tempC celsius]
    return [Finite [expr {[delta_vbe $ratio $celsius] / $current}]]
}

# Estimate noise and resolution

proc giarb::physics::thermal_noise_vrms {{resistance ""} {bandwidth ""} {tempC ""}} {
    variable boltzmann
    variable zero_celsius
    set resistance [Argument resistance $resistance positive]
    set bandwidth [Argument bandwidth $bandwidth positive]
    set celsius [Argument tempC $tempC celsius]
    set kelvin [expr {$celsius + $zero_celsius}]
    return [Finite [expr {sqrt(4.0 * $boltzmann * $kelvin * $resistance * $bandwidth)}]]
}

proc giarb::physics::converter_lsb {{bits ""} {fullscale ""}} {
    set bits [Argument bits $bits bits]
    set fullscale [Argument fullscale $fullscale positive]
    return [expr {$fullscale / 2.0**$bits}]
}

# Judge a loop

# Phase margin and crossover of a loop gain with its dominant pole, from the
# gain-bandwidth in Hz, the other poles and the zeros in Hz. A zero at a
# negative frequency lies in the right half-plane, so it lags. Without a DC
# gain the dominant pole sits at DC, and with one it sits at the
# gain-bandwidth over the gain.
proc giarb::physics::phase_margin {gain_bandwidth poles zeros {dc_gain ""}} {
    variable crossover_steps
    set gain_bandwidth [Argument gain_bandwidth $gain_bandwidth positive]
    set dominant 0.0
    if {$dc_gain ne ""} {
        set dc_gain [Argument dc_gain $dc_gain ratio]
        set dominant [expr {$gain_bandwidth / $dc_gain}]
    }
    if {![string is list $poles] || ![string is list $zeros]} {
        Reject phase_margin poles "the poles and zeros must be lists of frequencies"
    }
    set poles [lmap pole $poles {Argument {pole frequency} $pole positive}]
    set zeros [lmap zero $zeros {Argument {zero frequency} $zero nonzero}]

    # Sweep upward from well inside the loop's bandwidth to the first drop
    # under one, then bisect on a log scale
    set low [expr {($dominant > 0 ? min($dominant, $gain_bandwidth) : $gain_bandwidth) * 1e-3}]
    if {[Magnitude $gain_bandwidth $dominant $poles $zeros $low] <= 1} {
        Reject phase_margin gain_bandwidth "the loop gain is under one at [format %.3g $low] Hz, far inside its bandwidth"
    }
    set step [expr {10 ** (1.0 / $crossover_steps)}]
    set high $low
    while {[Magnitude $gain_bandwidth $dominant $poles $zeros $high] > 1} {
        set low $high
        set high [expr {$high * $step}]
        if {$high > 1e6 * $gain_bandwidth} {
            Reject phase_margin zeros "the loop gain stays above one up to [format %.3g $high] Hz, so it has no crossover"
        }
    }
    for {set pass 0} {$pass < 60} {incr pass} {
        set middle [expr {sqrt($low * $high)}]
        if {[Magnitude $gain_bandwidth $dominant $poles $zeros $middle] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set crossover [expr {sqrt($low * $high)}]

    # Add up the phase at the crossover
    set radians [expr {$dominant > 0 ? atan($crossover / $dominant) : acos(-1) / 2}]
    foreach pole $poles {
        set radians [expr {$radians + atan($crossover / $pole)}]
    }
    foreach zero $zeros {
        set radians [expr {$radians - atan($crossover / $zero)}]
    }
    return [dict create pm_deg [expr {180.0 - $radians * 180 / acos(-1)}] crossover_hz $crossover]
}

# Magnitude of the same loop gain at one frequency
proc giarb::physics::Magnitude {gain_bandwidth dominant poles zeros frequency} {
    if {$dominant > 0} {
        set gain [expr {$gain_bandwidth / $dominant / hypot(1.0, $frequency / $dominant)}]
    } else {
        set gain [expr {$gain_bandwidth / $frequency}]
    }
    foreach pole $poles {
        set gain [expr {$gain / hypot(1.0, $frequency / $pole)}]
    }
    foreach zero $zeros {
        set gain [expr {$gain * hypot(1.0, $frequency / $zero)}]
    }
    return $gain
}

package provide giarb::physics 0.1
