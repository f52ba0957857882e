# Characterisation table reader

package require Tcl 8.6
package require giarb::physics
package require giarb::ngspice
package require giarb::characterise

namespace eval giarb::tables {
    namespace import ::giarb::ngspice::column
    namespace export use mos flicker vbe beta vbe_slope emitter_noise \
        emitter_noise_rms resistance kit_coefficients integrate vgs_sigma vbe_sigma resistor_sigma \
        vgs_for

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable kit ""
    variable folder ""

    # Parsed tables by path, and what was derived from them
    variable cache
    array set cache {}

    # Slack on the edges of a grid, so that a query at a printed grid value
    # is not refused for its last digit
    variable slack 1e-9

    # Gate voltages between which vgs_for searches
    variable vgs_floor 0.05
    variable vgs_ceiling 1.15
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

    # Read the header and the rows. A file of plain decimals, as the
    # generator writes it, is read a line at a time and its numbers are
    # checked all at once. Any other file, and a plain one that fails, is
    # read again value by value, so that the error names the first bad line.
    set plain [Plain $lines]
    if {[catch {Lines $path $lines $plain} result] || ($plain && ![Finite [lindex $result 2]])} {
        set result [Lines $path $lines 0]
    }
    lassign $result header width rows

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

# Read the header and the rows of a table's lines. A line of a plain file
# whose width fits is taken as it is.
proc giarb::tables::Lines {path lines plain} {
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
        if {$plain && [llength $line] == $width} {
            lappend rows [lrange $line 0 end]
            continue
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
    return [list $header $width $rows]
}

# Tell whether every value of the rows reads as a finite number. The rows
# are summed a thousand at a time, because one sum over a whole MOS table
# raised the sizing's peak memory by some 50 MB.
proc giarb::tables::Finite {rows} {
    for {set first 0} {$first < [llength $rows]} {incr first 1000} {
        if {[catch {::tcl::mathop::+ {*}[concat {*}[lrange $rows $first $first+999]]} sum] || abs($sum) == Inf} {
            return 0
        }
    }
    return 1
}

# Tell whether the data lines hold nothing but digits, signs, points,
# exponents and blanks, with no number that starts with a zero and a digit.
# Each word of such a line that Tcl reads as a number is then a plain
# decimal, and one that is finite needs no other check.
proc giarb::tables::Plain {lines} {
    set data [join [lsearch -all -inline -not -glob $lines #*] \n]
    return [expr {![regexp {[^-+0-9.eE \t\n]} $data] && ![regexp {(?:^|\s)[-+]?0[0-9]} $data]}]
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

    # Gather the rows by the words of their first columns, then key each
    # group by its numbers. Words that differ but read as the same numbers
    # would merge groups out of file order, so such a table is gathered
    # again row by row.
    set words [dict create]
    foreach row [dict get $table rows] {
        dict lappend words [lrange $row 0 $count-1] $row
    }
    set groups [dict create]
    dict for {head rows} $words {
        dict set groups [lmap value $head {expr {double($value)}}] $rows
    }
    if {[dict size $groups] != [dict size $words]} {
        set groups [dict create]
        foreach row [dict get $table rows] {
            dict lappend groups [lmap value [lrange $row 0 $count-1] {expr {double($value)}}] $row
        }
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
        return -code error -errorcode {GIARB TABLE OUTSIDE} "$name $value is outside the table's $low to $high ($path)"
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

# Every combination of bracketing grid points, as a key and its weight
proc giarb::tables::Combinations {brackets} {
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
    return $combinations
}

# Sum a body over every combination of bracketing grid points, weighted. The
# body runs in the caller with key set to the grid point and returns a dict.
proc giarb::tables::Combine {brackets body} {
    set result [dict create]
    foreach combination [Combinations $brackets] {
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

# One column of a sweep, with its least and greatest value and whether it
# rises or falls strictly
proc giarb::tables::Column {table groups key column} {
    variable cache
    set name "[dict get $table path] column $key $column"
    if {[info exists cache($name)]} {
        return $cache($name)
    }
    set values [lmap row [dict get $groups $key] {lindex $row $column}]
    set rising 1
    set falling 1
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value <= $previous} {
            set rising 0
        }
        if {$value >= $previous} {
            set falling 0
        }
        set previous $value
    }
    set order [expr {$rising ? "increasing" : ($falling ? "decreasing" : "")}]
    set cache($name) [list $values [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $order]
    return $cache($name)
}

# Find a point of a sweep by one of its columns, as Column gives it. For a
# target that is met more than once, the crossing nearest the end of the
# sweep is taken, which for gm/ID is the one at the top of weak inversion.
proc giarb::tables::Along {column target path label} {
    lassign $column values smallest largest order
    if {$target > $largest} {
        error "$label $target is above the table's largest [format %.4g $largest] ($path)"
    }
    if {$target < $smallest} {
        error "$label $target is below the table's smallest [format %.4g $smallest] ($path)"
    }

    # Search a column that rises or falls strictly by halves, which finds
    # the same crossing as the walk from the end
    set last [expr {[llength $values] - 2}]
    if {$order ne "" && $last >= 0} {
        set index [expr {min([lsearch -bisect -real -$order $values $target], $last)}]
        set left [lindex $values $index]
        return [list $index [expr {double($target - $left) / ([lindex $values $index+1] - $left)}]]
    }
    for {set index $last} {$index >= 0} {incr index -1} {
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

# Bracket the sweeps of a MOS table around a temperature, length, VSB and VDS
proc giarb::tables::Sweeps {device corner options} {
    set table [Load mos_${device}_$corner.tbl]
    set path [dict get $table path]
    lassign [Group $table 4] groups axes
    lassign $axes temps lengths vsbs vdss
    set brackets [list \
        [Bracket temperature [dict get $options temp] $temps $path] \
        [Bracket length [dict get $options l] $lengths $path log] \
        [Bracket VSB [dict get $options vsb] $vsbs $path] \
        [Bracket VDS [dict get $options vds] $vdss $path]]
    foreach needed {vgs_v id_w_a_per_um gm_id_per_v gm_gds cgg_w_f_per_um} {
        column $table $needed
    }
    return [list $table $groups $brackets]
}

# MOS operating point at a gm/ID or a VGS
proc giarb::tables::mos {device corner args} {
    variable cache
    set query [list mos $device $corner {*}$args]
    if {[info exists cache($query)]} {
        return $cache($query)
    }
    Device $device [dict keys $giarb::characterise::mos_devices]
    Corner $corner
    set options [Options $args {vsb 0 gmid "" vgs ""} {temp l vds}]
    lassign [Either $options] name target label
    lassign [Sweeps $device $corner $options] table groups brackets
    set path [dict get $table path]
    set columns [dict get $table columns]
    set column [column $table $name]
    set result [Combine $brackets {
        lassign [Along [Column $table $groups $key $column] $target $path $label] index weight
        Blend [dict get $groups $key] $index $weight $columns {id_w_a_per_um}
    }]
    set cache($query) [dict create vgs [dict get $result vgs_v] id_w [dict get $result id_w_a_per_um] \
        gm_id [dict get $result gm_id_per_v] gm_gds [dict get $result gm_gds] \
        cgg_w [dict get $result cgg_w_f_per_um]]
    return $cache($query)
}

# VGS at which a device carries a current density, solved on the same blend
# of the table that mos gives at a VGS, between the floor and the ceiling.
# A density that the floor already carries gives the floor. Note that this
# reads high for a device that needs less gate voltage than the floor.
proc giarb::tables::vgs_for {device corner density args} {
    variable vgs_floor
    variable vgs_ceiling
    Device $device [dict keys $giarb::characterise::mos_devices]
    Corner $corner
    set options [Options $args {vsb 0} {temp l vds}]
    if {![Decimal $density]} {
        error "the current density of $device at $corner must be a number, got \"$density\""
    }
    lassign [Sweeps $device $corner $options] table groups brackets
    set path [dict get $table path]
    set vgs [column $table vgs_v]
    set id [column $table id_w_a_per_um]

    # Collect the sweeps with their weights
    set parts {}
    foreach combination [Combinations $brackets] {
        lassign $combination key weight
        set sweep [Column $table $groups $key $vgs]
        if {[lindex $sweep 3] ne "increasing"} {
            error "the VGS of the sweep at $key does not rise ($path)"
        }
        lappend parts $weight [lindex $sweep 0] [lindex [Column $table $groups $key $id] 0]
    }

    # Refuse a density beyond the ceiling's current, and give the floor for
    # one that the floor carries
    set ceiling [Current $parts $vgs_ceiling $path]
    if {$density <= 0 || $density > $ceiling} {
        error "$device at $corner cannot carry [format %.3g $density] A/um within VGS of $vgs_ceiling V ($args)"
    }
    if {$density <= [Current $parts $vgs_floor $path]} {
        return $vgs_floor
    }

    # Gather the grid points of every sweep between the floor and the ceiling
    set points {}
    foreach {weight grid currents} $parts {
        lappend points {*}$grid
    }
    set points [lsort -real -unique $points]
    set inside [lrange $points [lsearch -bisect -real $points $vgs_floor]+1 [lsearch -bisect -real $points $vgs_ceiling]]
    if {[lindex $inside end] == $vgs_ceiling} {
        set inside [lrange $inside 0 end-1]
    }
    set points [list $vgs_floor {*}$inside $vgs_ceiling]

    # Halve down to the step between two points that holds the density
    set low 0
    set high [expr {[llength $points] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[Current $parts [lindex $points $middle] $path] < $density} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set low [lindex $points $low]
    set high [lindex $points $high]

    # Take each sweep's two rows about the step
    set terms [Terms $parts [expr {($low + $high) / 2.0}] $path]

    # Solve by Newton steps on the log of the current to well under a
    # nanovolt, halving the step wherever a Newton step would leave it
    set at [expr {($low + $high) / 2.0}]
    for {set count 0} {$count < 60} {incr count} {
        lassign [Blended $terms $at] current slope
        if {$current == $density} {
            break
        }
        if {$current < $density} {
            set low $at
        } else {
            set high $at
        }
        set next [expr {($low + $high) / 2.0}]
        if {$slope > 0} {
            if {$current > 0} {
                set step [expr {log($density / $current) * $current / $slope}]
            } else {
                set step [expr {($density - $current) / $slope}]
            }
            if {abs($step) < 1e-13} {
                return [expr {$at + $step}]
            }
            if {$at + $step > $low && $at + $step < $high} {
                set next [expr {$at + $step}]
            }
        }
        set at $next
    }
    return $at
}

# Each sweep's weight and its two rows about a VGS, found as Along does, with
# the logs of their currents where both are positive
proc giarb::tables::Terms {parts at path} {
    set terms {}
    foreach {weight grid currents} $parts {
        if {$at < [lindex $grid 0] || $at > [lindex $grid end]} {
            error "VGS $at is outside the sweep's [lindex $grid 0] to [lindex $grid end] ($path)"
        }
        set index [expr {min([lsearch -bisect -real $grid $at], [llength $grid] - 2)}]
        lassign [lrange $grid $index $index+1] left right
        lassign [lrange $currents $index $index+1] a b
        if {$a > 0 && $b > 0} {
            lappend terms $weight $left $right $a $b [expr {log($a)}] [expr {log($b)}]
        } else {
            lappend terms $weight $left $right $a $b "" ""
        }
    }
    return $terms
}

# Blended current of the sweeps at a VGS
proc giarb::tables::Current {parts at path} {
    return [lindex [Blended [Terms $parts $at $path] $at] 0]
}

# Blended current of the sweeps at a VGS between two rows, and its slope
proc giarb::tables::Blended {terms at} {
    set current 0.0
    set slope 0.0
    foreach {weight left right a b log_a log_b} $terms {
        set fraction [expr {double($at - $left) / ($right - $left)}]
        if {$log_a ne ""} {
            set value [expr {exp((1 - $fraction) * $log_a + $fraction * $log_b)}]
            set slope [expr {$slope + $weight * $value * ($log_b - $log_a) / ($right - $left)}]
        } else {
            set value [expr {(1 - $fraction) * $a + $fraction * $b}]
            set slope [expr {$slope + $weight * ($b - $a) / ($right - $left)}]
        }
        set current [expr {$current + $weight * $value}]
    }
    return [list $current $slope]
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
        lassign [Along [Column $table $groups $key $column] $target $path $label] index weight
        Blend [dict get $groups $key] $index $weight $columns $logs
    }]
    return [dict create vgs [dict get $result vgs_v] vds [dict get $result vds_v] \
        gm_id [dict get $result gm_id_per_v] svf_10hz [dict get $result svf_10hz_v2um2_per_hz] \
        svf_1khz [dict get $result svf_1khz_v2um2_per_hz] gamma [dict get $result gamma]]
}

# VBE and beta of one pnp unit at a temperature and emitter current
proc giarb::tables::Pnp {unit corner arguments} {
    variable cache
    set query [list pnp $unit $corner {*}$arguments]
    if {[info exists cache($query)]} {
        return $cache($query)
    }
    Device $unit $giarb::characterise::pnp_units
    Corner $corner
    set options [Options $arguments {passive nom} {temp ie} [list passive $giarb::ngspice::passives]]
    set table [Load [PnpFile $unit $corner [dict get $options passive]]]
    set path [dict get $table path]
    lassign [Group $table 2 1] groups axes
    lassign $axes temps currents
    set brackets [list \
        [Smooth temperature [dict get $options temp] $temps $path] \
        [Smooth current [dict get $options ie] $currents $path log]]
    set columns [dict get $table columns]
    set vbe [column $table vbe_v]
    set beta [column $table beta]
    set cache($query) [Combine $brackets {
        set row [lindex [dict get $groups $key] 0]
        dict create vbe [lindex $row $vbe] beta [lindex $row $beta]
    }]
    return $cache($query)
}

# Name of the VBE table of a unit at a process and passive corner
proc giarb::tables::PnpFile {unit corner passive} {
    if {$passive eq "nom"} {
        return vbe_${unit}_$corner.tbl
    }
    return vbe_${unit}_${corner}_$passive.tbl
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
    set options [Options $args {passive nom} {temp current} [list current command passive $giarb::ngspice::passives]]
    set temp [dict get $options temp]
    set current [dict get $options current]
    set passive [dict get $options passive]
    Device $unit $giarb::characterise::pnp_units
    Corner $corner
    set table [Load [PnpFile $unit $corner $passive]]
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
        set sum [expr {$sum + $factor * [vbe $unit $corner -temp $at -ie $amperes -passive $passive]}]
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
