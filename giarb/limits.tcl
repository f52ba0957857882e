# Specification limits

package require Tcl 8.6
package require json

namespace eval giarb::limits {
    namespace export load corners corner spec bound temperature_range supply_range
}

# Read the JSON copy of a limits file
proc giarb::limits::load {path} {
    if {![file isfile $path]} {
        error "no limits copy at $path (make writes it from the TOML)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} limits]} {
        error "$path is not valid JSON: $limits"
    }
    foreach key {corner spec} {
        if {![dict exists $limits $key] || [llength [dict get $limits $key]] == 0} {
            error "$path holds no $key table"
        }
    }
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name] has $key \"[dict get $corner $key]\", not a number"
            }
        }
    }
    return $limits
}

# Corners as a list of dicts, with the passive corner filled in
proc giarb::limits::corners {limits} {
    set result {}
    foreach corner [dict get $limits corner] {
        set passive nom
        if {[dict exists $corner res]} {
            set passive [dict get $corner res]
        }
        dict set corner passive $passive
        lappend result $corner
    }
    return $result
}

# One corner by name, with its passive corner, for a caller that names its use
proc giarb::limits::corner {limits name use} {
    foreach corner [corners $limits] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "the limits hold no corner $name for $use"
}

# One spec row by name
proc giarb::limits::spec {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "the limits hold no spec row \"$name\""
}

# One bound of a spec row
proc giarb::limits::bound {limits name side} {
    if {$side ni {min max}} {
        error "bound side must be min or max, not \"$side\""
    }
    set row [spec $limits $name]
    if {![dict exists $row $side]} {
        error "spec row $name has no $side"
    }
    set value [dict get $row $side]
    if {![string is double -strict $value]} {
        error "spec row $name has $side \"$value\", not a number"
    }
    return $value
}

# Span of a corner field over every corner
proc giarb::limits::Span {limits key} {
    set values {}
    foreach corner [dict get $limits corner] {
        lappend values [dict get $corner $key]
    }
    set values [lsort -real $values]
    return [list [lindex $values 0] [lindex $values end]]
}

proc giarb::limits::temperature_range {limits} {
    return [Span $limits temp]
}

proc giarb::limits::supply_range {limits} {
    return [Span $limits vdd]
}

package provide giarb::limits 0.1
