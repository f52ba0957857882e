# Characterisation table reader

package require Tcl 8.6
package require giarb::physics
package require giarb::ngspice
package require giarb::characterise

namespace eval giarb::tables {
    namespace import ::giarb::ngspice::column
    namespace export use mos flicker vbe beta vbe_slope emitter_noise \
        emitter_noise_rms resistance kit_coefficients integrate vgs_sigma vbe_sigma resistor_sigma

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ""
    variable folder ""

    # Parsed tables, by path
    variable cache
    array set cache {}

    # Slack on the edges of a grid, so that a query at a printed grid value
    # is not refused for its last digit
    variable slack 1e-9
}

# Choose the kit and the folder of its tables
proc giarb::tables::use {name {where ""}} {
    variable root
    variable kit
    variable folder
    variable cache
    if {$name ni [giarb::ngspice::kits]} {
        error "unknown kit \"$name\": Giarb has tables for [join [giarb::ngspice::kits] {, }] only"
    }
    if {$where eq ""} {
        set where [file join $root build tables]
    }
    set path [file join $where $name]
    if {![file isdirectory $path]} {
        error "no tables for $name in $where (run tclsh giarb/giarb.tcl tables)"
    }
    set kit $name
    set folder $path
    array unset cache
    return $path
}

# Read one table file
proc giarb::tables::Load {file} {
    variable kit
    variable folder
    variable cache
    if {$kit eq ""} {
        error "no kit chosen (call giarb::tables::use first)"
    }
    set path [file join $folder $file]
    if {[info exists cache($path)]} {
        return $cache($path)
    }
    if {![file isfile $path]} {
        error "table $path not found (run tclsh giarb/giarb.tcl tables)"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # Read the header and the rows
    set header [dict create]
    set rows {}
    set width 0
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            if {[regexp {^#\s*(\S+)\s+(.*)$} $line -> key value]} {
                if {$key eq "columns"} {
                    set width [llength $value]
                }
                dict set header $key [string trim $value]
            }
            continue
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {!$width} {
            error "$path:$number: data before the columns line"
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "$path:$number: [llength $values] values, expected $width"
        }
        foreach value $values {
            if {![Decimal $value]} {
                error "$path:$number: unreadable value \"$value\""
            }
        }
        lappend rows $values
    }

    # Check the header
    if {!$width} {
        error "$path: no columns line"
    }
    if {![llength $rows]} {
        error "$path: no data"
    }
    if {![dict exists $header kit] || [dict get $header kit] ne $kit} {
        error "$path: the table is not of kit $kit"
    }
    set table [dict create path $path header $header columns [dict get $header columns] rows $rows]
    set cache($path) $table
    return $table
}

# Accept plain finite decimal numbers only. A leading zero is refused too,
# because the reader's expr would read 010 as octal 8.
proc giarb::tables::Decimal {value} {
    if {![giarb::physics::decimal $value]} {
        return 0
    }
    if {[regexp {^[-+]?0[0-9]} $value]} {
        return 0
    }
    return [expr {abs(double($value)) != Inf}]
}

proc giarb::tables::Number {key value} {
    if {![Decimal $value]} {
        error "-$key must be a number, got \"$value\""
    }
}

# Read the options of a query, each a number unless kinds names it a pair
# of numbers or a list of allowed words
proc giarb::tables::Options {arguments defaults required {kinds {}}} {
    if {[llength $arguments] % 2} {
        error "options must come in pairs, got \"$arguments\""
    }
    set options $defaults
    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {![string match -* $option] || ($key ni $required && ![dict exists $defaults $key])} {
            error "unknown option \"$option\": expected -[join [concat $required [dict keys $defaults]] {, -}]"
        }
        dict set options $key $value
    }
    foreach key $required {
        if {![dict exists $options $key]} {
            error "-$key is missing"
        }
    }
    dict for {key value} $options {
        set kind [expr {[dict exists $kinds $key] ? [dict get $kinds $key] : "number"}]
        if {$value eq "" && [dict exists $defaults $key] && [dict get $defaults $key] eq ""} {
            continue
        }
        switch -- $kind {
            number {
                Number $key $value
            }
            command {
                if {![string is list $value] || ![llength $value]} {
                    error "-$key must be a command prefix, got \"$value\""
                }
            }
            pair {
                if {![string is list $value] || [llength $value] != 2} {
                    error "-$key must be two numbers, got \"$value\""
                }
                foreach item $value {
                    Number $key $item
                }
            }
            default {
                if {$value ni $kind} {
                    error "-$key must be one of [join $kind {, }], got \"$value\""
                }
            }
        }
    }
    return $options
}

proc giarb::tables::Device {device names} {
    if {$device ni $names} {
        error "unknown device \"$device\": expected one of [join $names {, }]"
    }
}

proc giarb::tables::Corner {corner} {
    if {$corner ni $giarb::ngspice::processes} {
        error "unknown corner \"$corner\": expected one of $giarb::ngspice::processes"
    }
}

proc giarb::tables::Either {options} {
    if {([dict get $options gmid] eq "") == ([dict get $options vgs] eq "")} {
        error "give exactly one of -gmid and -vgs"
    }
    if {[dict get $options gmid] ne ""} {
        return [list gm_id_per_v [dict get $options gmid] gm/ID]
    }
    return [list vgs_v [dict get $options vgs] VGS]
}

# Group rows by the values of their first columns, in the order of the file
proc giarb::tables::Group {table count {single 0}} {
    variable cache
    set key "[dict get $table path] group $count $single"
    if {[info exists cache($key)]} {
        return $cache($key)
    }
    set groups [dict create]
    foreach row [dict get $table rows] {
        set values {}
        foreach value [lrange $row 0 [expr {$count - 1}]] {
            lappend values [expr {double($value)}]
        }
        dict lappend groups $values $row
    }
    set axes {}
    for {set index 0} {$index < $count} {incr index} {
        set axis {}
        foreach values [dict keys $groups] {
            lappend axis [lindex $values $index]
        }
        lappend axes [lsort -real -unique $axis]
    }

    # Refuse a grid with holes
    set expected 1
    foreach axis $axes {
        set expected [expr {$expected * [llength $axis]}]
    }
    if {[dict size $groups] != $expected} {
        error "[dict get $table path]: the grid has [dict size $groups] of its $expected points"
    }

    # Refuse a repeated point, where each point must be one row, and sweeps of
    # unequal length
    set lengths [lsort -integer -unique [lmap {values rows} $groups {llength $rows}]]
    if {[llength $lengths] != 1 || ($single && $lengths != 1)} {
        error "[dict get $table path]: some grid points repeat or their sweeps differ in length"
    }
    set cache($key) [list $groups $axes]
    return $cache($key)
}

# Refuse a value off a grid, and return the slack that the grid allows
proc giarb::tables::Inside {name value axis path} {
    variable slack
    set low [lindex $axis 0]
    set high [lindex $axis end]
    set span [expr {max(abs($high), abs($low), 1e-300)}]
    if {$value < $low - $slack * $span || $value > $high + $slack * $span} {
        error "$name $value is outside the table's $low to $high ($path)"
    }
    return [expr {$slack * $span}]
}

# Bracket a value on a grid, as pairs of grid value and weight
proc giarb::tables::Bracket {name value axis path {scale linear}} {
    set slack [Inside $name $value $axis $path]
    set count [llength $axis]
    if {$count == 1} {
        return [list [lindex $axis 0] 1.0]
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $axis $index+1]} {
            break
        }
    }
    set left [lindex $axis $index]
    set right [lindex $axis $index+1]
    if {abs($value - $left) <= $slack} {
        return [list $left 1.0]
    }
    if {abs($value - $right) <= $slack} {
        return [list $right 1.0]
    }
    if {$scale eq "log"} {
        set weight [expr {log(double($value) / $left) / log(double($right) / $left)}]
    } elseif {$scale eq "inverse"} {
        set weight [expr {(1.0 / $value - 1.0 / $left) / (1.0 / $right - 1.0 / $left)}]
    } else {
        set weight [expr {double($value - $left) / ($right - $left)}]
    }
    return [list $left [expr {1.0 - $weight}] $right $weight]
}

# Four-point Lagrange weights around a value on a grid, for the smooth VBE
proc giarb::tables::Smooth {name value axis path {scale linear}} {
    Inside $name $value $axis $path
    set count [llength $axis]
    if {$count < 4} {
        error "$path: the $name axis has fewer than four points"
    }
    set start 0
    while {$start < $count - 4 && $value > [lindex $axis $start+2]} {
        incr start
    }
    set grid [lrange $axis $start $start+3]
    set position [expr {$scale eq "log" ? log($value) : $value}]
    set points {}
    foreach point $grid {
        lappend points [expr {$scale eq "log" ? log($point) : $point}]
    }
    set result {}
    foreach point $grid this $points {
        set weight 1.0
        foreach other $points {
            if {$other != $this} {
                set weight [expr {$weight * ($position - $other) / ($this - $other)}]
            }
        }
        lappend result $point $weight
    }
    return $result
}

# Sum a body over every combination of bracketing grid points, weighted. The
# body runs in the caller with key set to the grid point and returns a dict.
proc giarb::tables::Combine {brackets body} {
    set combinations {{{} 1.0}}
    foreach bracket $brackets {
        set next {}
        foreach combination $combinations {
            lassign $combination key weight
            foreach {value part} $bracket {
                lappend next [list [concat $key [list $value]] [expr {$weight * $part}]]
            }
        }
        set combinations $next
    }
    set result [dict create]
    foreach combination $combinations {
        lassign $combination key weight
        uplevel 1 [list set key $key]
        dict for {name value} [uplevel 1 $body] {
            if {![dict exists $result $name]} {
                dict set result $name 0.0
            }
            dict set result $name [expr {[dict get $result $name] + $weight * $value}]
        }
    }
    return $result
}

# Find a point of a sweep by one of its columns. For a target that is met
# more than once, the crossing nearest the end of the sweep is taken, which
# for gm/ID is the one at the top of weak inversion.
proc giarb::tables::Along {rows column target path label} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $column]
    }
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    if {$target > $largest} {
        error "$label $target is above the table's largest [format %.4g $largest] ($path)"
    }
    if {$target < $smallest} {
        error "$label $target is below the table's smallest [format %.4g $smallest] ($path)"
    }
    for {set index [expr {[llength $rows] - 2}]} {$index >= 0} {incr index -1} {
        set left [lindex $values $index]
        set right [lindex $values $index+1]
        if {($left - $target) * ($right - $target) <= 0} {
            if {$left == $right} {
                return [list $index 0.0]
            }
            return [list $index [expr {double($target - $left) / ($right - $left)}]]
        }
    }
    error "$label $target is not crossed along the sweep ($path)"
}

# Blend two neighbouring rows, the columns in logs on a log scale
proc giarb::tables::Blend {rows index weight columns logs} {
    set left [lindex $rows $index]
    set right [lindex $rows [expr {min($index + 1, [llength $rows] - 1)}]]
    set result [dict create]
    for {set position 0} {$position < [llength $columns]} {incr position} {
        set name [lindex $columns $position]
        set a [lindex $left $position]
        set b [lindex $right $position]
        if {$name in $logs && $a > 0 && $b > 0} {
            dict set result $name [expr {exp((1 - $weight) * log($a) + $weight * log($b))}]
        } else {
            dict set result $name [expr {(1 - $weight) * $a + $weight * $b}]
        }
    }
    return $result
}

# MOS operating point at a gm/ID or a VGS
proc giarb::tables::mos {device corner args} {
    Device $device [dict keys $giarb::characterise::mos_devices]
    Corner $corner
    set options [Options $args {vsb 0 gmid "" vgs ""} {temp l vds}]
    lassign [Either $options] name target label
    set table [Load mos_${device}_$corner.tbl]
    set path [dict get $table path]
    lassign [Group $table 4] groups axes
    lassign $axes temps lengths vsbs vdss
    set brackets [list \
        [Bracket temperature [dict get $options temp] $temps $path] \
        [Bracket length [dict get $options l] $lengths $path log] \
        [Bracket VSB [dict get $options vsb] $vsbs $path] \
        [Bracket VDS [dict get $options vds] $vdss $path]]
    set columns [dict get $table columns]
    foreach needed {vgs_v id_w_a_per_um gm_id_per_v gm_gds cgg_w_f_per_um} {
        column $table $needed
    }
    set column [column $table $name]
    set result [Combine $brackets {
        set rows [dict get $groups $key]
        lassign [Along $rows $column $target $path $label] index weight
        Blend $rows $index $weight $columns {id_w_a_per_um}
    }]
    return [dict create vgs [dict get $result vgs_v] id_w [dict get $result id_w_a_per_um] \
        gm_id [dict get $result gm_id_per_v] gm_gds [dict get $result gm_gds] \
        cgg_w [dict get $result cgg_w_f_per_um]]
}

# Input-referred flicker noise per unit of gate area, and the channel noise factor
proc giarb::tables::flicker {device corner args} {
    Device $device [dict keys $giarb::characterise::mos_devices]
    Corner $corner
    set options [Options $args {gmid "" vgs ""} {temp l}]
    lassign [Either $options] name target label
    set table [Load flicker_${device}_$corner.tbl]
    set path [dict get $table path]
    lassign [Group $table 2] groups axes
    lassign $axes temps lengths
    set brackets [list \
        [Bracket temperature [dict get $options temp] $temps $path] \
        [Bracket length [dict get $options l] $lengths $path log]]
    set columns [dict get $table columns]
    foreach needed {vgs_v vds_v gm_id_per_v svf_10hz_v2um2_per_hz svf_1khz_v2um2_per_hz gamma} {
        column $table $needed
    }
    set column [column $table $name]
    set logs {id_w_a_per_um svf_10hz_v2um2_per_hz svf_1khz_v2um2_per_hz}
    set result [Combine $brackets {
        set rows [dict get $groups $key]
        lassign [Along $rows $column $target $path $label] index weight
        Blend $rows $index $weight $columns $logs
    }]
    return [dict create vgs [dict get $result vgs_v] vds [dict get $result vds_v] \
        gm_id [dict get $result gm_id_per_v] svf_10hz [dict get $result svf_10hz_v2um2_per_hz] \
        svf_1khz [dict get $result svf_1khz_v2um2_per_hz] gamma [dict get $result gamma]]
}

# VBE and beta of one pnp unit at a temperature and emitter current
proc giarb::tables::Pnp {unit corner arguments} {
    Device $unit $giarb::characterise::pnp_units
    Corner $corner
    set options [Options $arguments {} {temp ie}]
    set table [Load vbe_${unit}_$corner.tbl]
    set path [dict get $table path]
    lassign [Group $table 2 1] groups axes
    lassign $axes temps currents
    set brackets [list \
        [Smooth temperature [dict get $options temp] $temps $path] \
        [Smooth current [dict get $options ie] $currents $path log]]
    set columns [dict get $table columns]
    set vbe [column $table vbe_v]
    set beta [column $table beta]
    return [Combine $brackets {
        set row [lindex [dict get $groups $key] 0]
        dict create vbe [lindex $row $vbe] beta [lindex $row $beta]
    }]
}

proc giarb::tables::vbe {unit corner args} {
    return [dict get [Pnp $unit $corner $args] vbe]
}

proc giarb::tables::beta {unit corner args} {
    return [dict get [Pnp $unit $corner $args] beta]
}

# Slope of VBE over temperature along a current that is itself a function of
# temperature, given as a command prefix that returns amperes for degrees C
proc giarb::tables::vbe_slope {unit corner args} {
    set options [Options $args {} {temp current} {current command}]
    set temp [dict get $options temp]
    set current [dict get $options current]
    Device $unit $giarb::characterise::pnp_units
    Corner $corner
    set table [Load vbe_${unit}_$corner.tbl]
    set temps [lindex [Group $table 2 1] 1 0]

    # Step half a degree, one-sided at the ends of the table
    set step 0.5
    if {$temp - $step < [lindex $temps 0]} {
        set offsets {0 1 2}
        set factors {-3 4 -1}
    } elseif {$temp + $step > [lindex $temps end]} {
        set offsets {0 -1 -2}
        set factors {3 -4 1}
    } else {
        set offsets {-1 1}
        set factors {-1 1}
    }
    set sum 0.0
    foreach offset $offsets factor $factors {
        set at [expr {$temp + $offset * $step}]
        set amperes [{*}$current $at]
        if {![string is double -strict $amperes]} {
            error "the current command gave \"$amperes\" at $at C, not a number"
        }
        set sum [expr {$sum + $factor * [vbe $unit $corner -temp $at -ie $amperes]}]
    }
    return [expr {$sum / (2 * $step)}]
}

# Emitter noise current density of one pnp unit, from the nearest grid points
proc giarb::tables::Spectrum {unit corner temp current} {
    set table [Load pnpnoise_${unit}_$corner.tbl]
    set path [dict get $table path]
    lassign [Group $table 2 1] groups axes
    lassign $axes temps currents
    set brackets [list [Bracket temperature $temp $temps $path] \
        [Bracket current $current $currents $path log]]
    set columns [dict get $table columns]
    set freqs {}
    foreach name [lrange $columns 2 end] {
        if {![regexp {^in_([0-9]+)hz_a_per_rthz$} $name -> freq]} {
            error "$path: unknown column $name"
        }
        if {[llength $freqs] && $freq <= [lindex $freqs end]} {
            error "$path: the frequency columns do not rise"
        }
        lappend freqs $freq
    }
    set names [lrange $columns 2 end]
    set result [Combine $brackets {
        set row [lindex [dict get $groups $key] 0]
        set values {}
        foreach name $names value [lrange $row 2 end] {
            if {$value <= 0} {
                error "$path: a noise density that is not above zero"
            }
            lappend values $name [expr {log($value)}]
        }
        set values
    }]
    set densities {}
    foreach name $names {
        lappend densities [expr {exp([dict get $result $name])}]
    }
    return [list $freqs $densities $path]
}

proc giarb::tables::emitter_noise {unit corner args} {
    Device $unit $giarb::characterise::pnp_units
    Corner $corner
    set options [Options $args {} {temp ie freq}]
    lassign [Spectrum $unit $corner [dict get $options temp] [dict get $options ie]] freqs densities path
    set result 0.0
    foreach {grid weight} [Bracket frequency [dict get $options freq] $freqs $path log] {
        set result [expr {$result + $weight * log([lindex $densities [lsearch -real $freqs $grid]])}]
    }
    return [expr {exp($result)}]
}

proc giarb::tables::emitter_noise_rms {unit corner args} {
    Device $unit $giarb::characterise::pnp_units
    Corner $corner
    set options [Options $args {} {temp ie band} {band pair}]
    lassign [Spectrum $unit $corner [dict get $options temp] [dict get $options ie]] freqs densities path
    set powers {}
    foreach density $densities {
        lappend powers [expr {$density ** 2}]
    }
    if {[catch {integrate $freqs $powers {*}[dict get $options band]} power]} {
        error "$power ($path)"
    }
    return [expr {sqrt($power)}]
}

# Integrate a spectral density given at points, as a power law between
# neighbouring points, over a band
proc giarb::tables::integrate {freqs powers low high} {
    foreach value [concat $freqs $powers [list $low $high]] {
        if {![Decimal $value]} {
            error "integrate: \"$value\" is not a number"
        }
    }
    if {[llength $freqs] != [llength $powers] || [llength $freqs] < 2} {
        error "integrate: needs two or more frequencies, each with one density"
    }
    if {$low <= 0 || $high <= $low} {
        error "integrate: the band must rise from above zero, got $low to $high"
    }
    for {set index 0} {$index < [llength $freqs]} {incr index} {
        if {[lindex $powers $index] <= 0 || ($index && [lindex $freqs $index] <= [lindex $freqs $index-1])} {
            error "integrate: frequencies must rise and densities must be above zero"
        }
    }
    if {$low < [lindex $freqs 0] * (1 - 1e-9) || $high > [lindex $freqs end] * (1 + 1e-9)} {
        error "integrate: the band $low to $high leaves the points' [lindex $freqs 0] to [lindex $freqs end]"
    }
    set total 0.0
    for {set index 0} {$index < [llength $freqs] - 1} {incr index} {
        set f1 [lindex $freqs $index]
        set f2 [lindex $freqs $index+1]
        set s1 [expr {double([lindex $powers $index])}]
        set s2 [expr {double([lindex $powers $index+1])}]
        set a [expr {max($f1, $low)}]
        set b [expr {min($f2, $high)}]
        if {$b <= $a} {
            continue
        }
        set exponent [expr {log($s2 / $s1) / log(double($f2) / $f1)}]
        set scale [expr {$s1 / double($f1) ** $exponent}]
        if {abs($exponent + 1) < 1e-9} {
            set total [expr {$total + $scale * log(double($b) / $a)}]
        } else {
            set total [expr {$total + $scale * (double($b) ** ($exponent + 1) - double($a) ** ($exponent + 1)) / ($exponent + 1)}]
        }
    }
    return $total
}

# Resistance of one segment, as ngspice simulates it or with the kit's coefficients
proc giarb::tables::Resistor {device corner passive} {
    Device $device [dict keys $giarb::characterise::resistors]
    Corner $corner
    if {$passive ni $giarb::ngspice::passives} {
        error "unknown passive corner \"$passive\": expected one of $giarb::ngspice::passives"
    }
    return [Load res_${device}_${corner}_$passive.tbl]
}

proc giarb::tables::resistance {device corner passive args} {
    set table [Resistor $device $corner $passive]
    set options [Options $args {model sim} {temp l} {model {sim kit}}]
    set path [dict get $table path]
    lassign [Group $table 2 1] groups axes
    lassign $axes temps lengths
    set brackets [list [Bracket temperature [dict get $options temp] $temps $path] \
        [Bracket length [dict get $options l] $lengths $path]]
    set column [column $table r_[dict get $options model]_ohm]
    return [dict get [Combine $brackets {
        dict create ohms [lindex [dict get $groups $key] 0 $column]
    }] ohms]
}

proc giarb::tables::kit_coefficients {device corner passive} {
    set table [Resistor $device $corner $passive]
    set header [dict get $table header]
    set result [dict create]
    foreach key {body_tc1 body_tc2 body_tnom head_tc1 head_tc2 head_tnom head_ohm} {
        if {![dict exists $header $key] || ![Decimal [dict get $header $key]]} {
            error "[dict get $table path]: the header gives no number for $key"
        }
        dict set result $key [dict get $header $key]
    }
    return $result
}

# Mismatch samples of one device at a temperature. A device, corner,
# temperature or length that the characterisation did not sample has no
# entry, and is refused.
proc giarb::tables::Mismatch {device corner temp needed} {
    variable slack
    Corner $corner
    if {[catch {Load mismatch_${device}_$corner.tbl} table]} {
        error "no mismatch entry for $device at $corner: $table"
    }
    set header [dict get $table header]
    if {![dict exists $header temp_c] || ![Decimal [dict get $header temp_c]]} {
        error "[dict get $table path]: the header gives no number for temp_c"
    }
    if {abs($temp - [dict get $header temp_c]) > $slack * max(abs($temp), 1.0)} {
        error "no mismatch entry for $device at $temp C: the samples in [dict get $table path] are at [dict get $header temp_c] C"
    }
    foreach name $needed {
        column $table $name
    }
    return $table
}

# Refuse a sigma that is not above zero, which would hide a device's mismatch
proc giarb::tables::Sigma {value device path} {
    if {$value <= 0} {
        error "$path: a mismatch sigma of $device at or below zero"
    }
    return $value
}

# Gate-voltage sigma of one MOS finger at a current density, at a sampled length
proc giarb::tables::vgs_sigma {device corner args} {
    variable slack
    set options [Options $args {} {temp l id_w}]
    set table [Mismatch $device $corner [dict get $options temp] {l_um id_w_a_per_um sigma_vgs_v}]
    set path [dict get $table path]
    lassign [Group $table 2 1] groups axes
    lassign $axes lengths densities
    set length [dict get $options l]
    set found ""
    foreach value $lengths {
        if {abs($value - $length) <= $slack * max(abs($value), 1.0)} {
            set found $value
        }
    }
    if {$found eq ""} {
        error "no mismatch entry for $device at L $length um in $path (lengths [join $lengths {, }])"
    }
    set column [column $table sigma_vgs_v]
    set result [Combine [list [list $found 1.0] [Bracket "current density" [dict get $options id_w] $densities $path log]] {
        dict create sigma [Sigma [lindex [dict get $groups $key] 0 $column] $device $path]
    }]
    return [dict get $result sigma]
}

# VBE sigma of one pnp unit at an emitter current
proc giarb::tables::vbe_sigma {unit corner args} {
    set options [Options $args {} {temp ie}]
    set table [Mismatch $unit $corner [dict get $options temp] {ie_a sigma_vbe_v}]
    set path [dict get $table path]
    lassign [Group $table 1 1] groups axes
    set column [column $table sigma_vbe_v]
    set result [Combine [list [Bracket current [dict get $options ie] [lindex $axes 0] $path log]] {
        dict create sigma [Sigma [lindex [dict get $groups $key] 0 $column] $unit $path]
    }]
    return [dict get $result sigma]
}

# Relative sigma of one resistor segment at a length. The variance is
# interpolated in 1/L, which holds the body's area law exactly.
proc giarb::tables::resistor_sigma {device corner args} {
    set options [Options $args {} {temp l}]
    set table [Mismatch $device $corner [dict get $options temp] {l_um sigma_r_rel}]
    set path [dict get $table path]
    lassign [Group $table 1 1] groups axes
    set column [column $table sigma_r_rel]
    set result [Combine [list [Bracket length [dict get $options l] [lindex $axes 0] $path inverse]] {
        dict create variance [expr {[Sigma [lindex [dict get $groups $key] 0 $column] $device $path] ** 2}]
    }]
    return [expr {sqrt([dict get $result variance])}]
}

package provide giarb::tables 0.1
