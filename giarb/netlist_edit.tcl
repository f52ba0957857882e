# Netlist editing

package require Tcl 8.6
package require giarb::ngspice

namespace eval giarb::netedit {
    namespace export read parse tokens instance text kit_resistors measure plain_netlist card replace probe

    # Kit resistors that become plain resistors, by family. Only res_xhigh_po
    # is listed, because ngspice makes its body a behavioural source and drops
    # the card's coefficients. The res_high_po and res_generic_po bodies are
    # plain resistors that keep theirs, so those cells are left as they are.
    variable resistor_families {
        xhigh_po {
            pattern {^sky130_fd_pr__res_xhigh_po(_[0-9]+p[0-9]+)?$}
            cell sky130_fd_pr__res_xhigh_po
            model resbody
        }
    }
    variable resistor_ports {r0 r1 sub}

    # Kit cells by the terminals that carry a driven current
    variable driving_cells {
        {^sky130_fd_pr__[np]fet_} {d g s b} {0 2}
        {^sky130_fd_pr__(pnp|npn)_} {c b e} {0 2}
    }
    variable passive_cells {^sky130_fd_pr__(res|cap|diode)_}
}

# Reading

# Read a SPICE file into records, one a statement or a run of comment lines.
# A record keeps its physical lines for writing back unchanged, and its text
# with continuations joined and inline comments cut for parsing.
proc giarb::netedit::read {path} {
    if {![file isfile $path]} {
        error "netlist $path not found"
    }
    if {![file readable $path] || [catch {open $path r} channel]} {
        error "netlist $path cannot be read"
    }
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Split netlist text into records as read does, naming its source in errors
proc giarb::netedit::parse {text path} {
    set lines [split [string trimright $text \n] \n]
    set records {}
    set current ""
    set pending {}
    set scopes {}
    set number 0
    foreach line $lines {
        incr number
        set bare [string trim $line]

        # Fold a continuation into its statement
        if {[string index $bare 0] eq "+"} {
            if {$current eq ""} {
                error "$path:$number: continuation line with no statement before it"
            }
            dict lappend current lines {*}$pending $line
            set pending {}
            dict append current text " " [Bare [string range $bare 1 end]]
            continue
        }

        # Hold comments until the next statement
        if {$bare eq "" || [string index $bare 0] eq "*"} {
            lappend pending $line
            continue
        }

        # Start a statement
        if {$current ne ""} {
            lappend records $current
        }
        if {[llength $pending]} {
            lappend records [dict create kind comment number [expr {$number - [llength $pending]}] \
                lines $pending text "" scope [lindex $scopes end]]
            set pending {}
        }

        # Track the subcircuit, which holds its own .subckt and .ends lines
        set word [string tolower [lindex [regexp -all -inline {\S+} $bare] 0]]
        if {$word eq ".subckt"} {
            set name [string tolower [lindex [regexp -all -inline {\S+} $bare] 1]]
            if {$name eq ""} {
                error "$path:$number: .subckt without a name"
            }
            lappend scopes $name
        }
        set current [dict create kind statement number $number lines [list $line] \
            text [Bare $bare] scope [lindex $scopes end]]
        if {$word eq ".ends"} {
            if {![llength $scopes]} {
                error "$path:$number: .ends outside a subcircuit"
            }
            set scopes [lrange $scopes 0 end-1]
        }
    }
    if {$current ne ""} {
        lappend records $current
    }
    if {[llength $pending]} {
        lappend records [dict create kind comment number [expr {$number - [llength $pending] + 1}] \
            lines $pending text "" scope [lindex $scopes end]]
    }
    if {[llength $scopes]} {
        error "$path: subcircuit [lindex $scopes end] has no .ends"
    }
    return $records
}

# Cut an inline comment, which ngspice starts with a blank and $ or ;
proc giarb::netedit::Bare {text} {
    regsub {\s[$;].*$} $text "" text
    return [string trim $text]
}

# Split a statement into words, with each key = value joined into key=value
proc giarb::netedit::tokens {text} {
    set raw [regexp -all -inline {\{[^\}]*\}|'[^']*'|"[^"]*"|=|[^\s=\{'"]+} $text]
    set result {}
    set index 0
    set count [llength $raw]
    while {$index < $count} {
        set word [lindex $raw $index]
        if {$word ne "=" && [lindex $raw $index+1] eq "="} {
            set value [lindex $raw $index+2]
            if {$value eq "="} {
                set value ""
            }
            lappend result "$word=$value"
            incr index [expr {$value eq "" ? 2 : 3}]
        } else {
            lappend result $word
            incr index
        }
    }
    return $result
}

# Split a subcircuit instance into name, nodes, cell and parameters
proc giarb::netedit::instance {text} {
    set words [tokens $text]
    set positional {}
    set params [dict create]
    set strays {}
    foreach word $words {
        if {[string first = $word] > 0} {
            set key [string tolower [string range $word 0 [string first = $word]-1]]
            dict set params $key [string range $word [string first = $word]+1 end]
        } elseif {[dict size $params]} {
            lappend strays $word
        } else {
            lappend positional $word
        }
    }
    return [dict create name [lindex $positional 0] nodes [lrange $positional 1 end-1] \
        cell [lindex $positional end] params $params strays $strays words $words]
}

# Join records back into text
proc giarb::netedit::text {records} {
    set lines {}
    foreach record $records {
        lappend lines {*}[dict get $record lines]
    }
    return [join $lines \n]\n
}

# Kit resistors

# Find the kit resistors that become plain resistors. Each is a dict of its
# record index, name, nodes, cell, family, parameters and a key that is equal
# for equal cells and parameters. Fails on an instance that cannot be parsed.
proc giarb::netedit::kit_resistors {records path} {
    variable resistor_families
    variable resistor_ports
    set found {}
    set index -1
    foreach record $records {
        incr index
        set text [dict get $record text]
        if {[string tolower [string index $text 0]] ne "x"} {
            continue
        }
        set family ""
        set words [tokens $text]
        set position 0
        foreach word $words {
            dict for {name settings} $resistor_families {
                if {[regexp -nocase [dict get $settings pattern] $word]} {
                    set family $name
                    break
                }
            }
            if {$family ne ""} {
                break
            }
            incr position
        }
        if {$family eq ""} {
            continue
        }

        # Check the instance
        set where "$path:[dict get $record number]"
        set item [instance $text]
        set name [dict get $item name]
        set cell [string tolower [lindex $words $position]]
        if {[string tolower [dict get $item cell]] ne $cell} {
            error "$where: $name names $cell where a node or parameter is expected"
        }
        if {[llength [dict get $item strays]]} {
            error "$where: $name has \"[lindex [dict get $item strays] 0]\" among its parameters"
        }
        set count [llength [dict get $item nodes]]
        if {$count != [llength $resistor_ports]} {
            error "$where: $name has $count nodes, $cell takes [llength $resistor_ports] ($resistor_ports)"
        }
        set params [dict get $item params]
        if {![dict exists $params l]} {
            error "$where: $name gives no l="
        }
        dict for {key value} $params {
            if {$value eq ""} {
                error "$where: $name gives $key= without a value"
            }
        }
        set key $cell
        foreach parameter [lsort [dict keys $params]] {
            append key " $parameter=[dict get $params $parameter]"
        }
        lappend found [dict create index $index name $name nodes [dict get $item nodes] \
            cell $cell family $family params $params key $key scope [dict get $record scope] \
            number [dict get $record number]]
    }
    return $found
}

# Measure every distinct kit resistor with the models of a header, and
# evaluate the kit's body coefficients there. Returns the values by key and
# the coefficients by family. Progress goes to the say command, if given.
proc giarb::netedit::measure {header folder resistors volts {say ""}} {
    variable resistor_families

    # Refuse mismatch, which would give each instance its own value
    set channel [open $header r]
    set text [::read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)} $text -> switch] && $switch ne "0"} {
        error "$header switches mismatch on, and a plain resistor of one cell and length takes one value"
    }

    # Evaluate the coefficients with the corner's own parameters
    set lines [list "Kit resistor values" ".include $header"]
    set vectors {}
    set families [dict create]
    foreach resistor $resistors {
        dict set families [dict get $resistor family] 1
    }
    foreach family [dict keys $families] {
        set cell [dict get $resistor_families $family cell]
        set model [dict get $resistor_families $family model]
        dict for {key value} [card $header $cell $model] {
            lappend lines "b${family}_$key ${family}_$key 0 v={$value}"
            lappend vectors v(${family}_$key)
        }
    }

    # Bias each distinct cell and length once
    set keys {}
    foreach resistor $resistors {
        set key [dict get $resistor key]
        if {$key in $keys} {
            continue
        }
        set index [llength $keys]
        lappend keys $key
        set params {}
        dict for {parameter value} [dict get $resistor params] {
            lappend params $parameter=$value
        }
        lappend lines "vm$index m$index 0 dc $volts" \
            "xm$index m$index 0 0 [dict get $resistor cell] [join $params]"
        lappend vectors i(vm$index)
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" op \
        "wrdata values.txt [join $vectors]" "echo $giarb::ngspice::marker" .endc .end

    if {$say ne ""} {
        {*}$say "measuring [llength $keys] distinct kit resistors in $folder"
    }
    giarb::ngspice::prepare $folder [join $lines \n]\n
    if {[catch {giarb::ngspice::run_all [list [dict create name kit_values folder $folder outputs {values.txt 1}]] 1} message]} {
        error "the kit resistors could not be measured: $message"
    }
    set table [giarb::ngspice::read_columns [file join $folder values.txt]]
    set row [lindex [dict get $table rows] 0]

    # Read the values
    set values [dict create]
    set index 0
    foreach key $keys {
        set current [lindex $row [giarb::ngspice::column $table i(vm$index)]]
        if {$current >= 0} {
            error "kit resistor $key draws no current from its $volts V bias"
        }
        set ohms [expr {-$volts / $current}]
        dict set values $key $ohms
        if {$say ne ""} {
            {*}$say [format "%s is %.6g Ohm" $key $ohms]
        }
        incr index
    }
    set coefficients [dict create]
    foreach family [dict keys $families] {
        foreach key {tc1 tc2 tnom} {
            dict set coefficients $family $key [lindex $row [giarb::ngspice::column $table v(${family}_$key)]]
        }
        if {$say ne ""} {
            {*}$say "body of $family: [dict get $coefficients $family]"
        }
    }
    return [list $values $coefficients]
}

# Write a netlist with each kit resistor as a plain resistor of its value
# under a header's models. Flat zeroes the body's coefficients, so that each
# plain resistor keeps exactly the value measured at the header's
# temperature and only its thermal noise is new. Otherwise the plain
# resistor's value at tnom is the kit's simulated value, which ngspice keeps
# flat in temperature, and the heads, about 0.5 % of a 10 um segment, carry
# the body's coefficient.
proc giarb::netedit::plain_netlist {netlist header folder path volts flat title {say ""}} {
    set records [read $netlist]
    set resistors [kit_resistors $records $netlist]
    if {![llength $resistors]} {
        error "$netlist holds no kit resistor to replace"
    }
    if {$say ne ""} {
        {*}$say "[llength $resistors] kit resistor instances in $netlist"
    }
    lassign [measure $header $folder $resistors $volts $say] values coefficients

    # Zero the coefficients for a run at one temperature
    if {$flat} {
        foreach family [dict keys $coefficients] {
            dict set coefficients $family tc1 0
            dict set coefficients $family tc2 0
        }
        append title ", flat in temperature"
        if {$say ne ""} {
            {*}$say "plain resistors carry no temperature coefficient"
        }
    }

    # Write the replaced netlist
    set channel [open $path w]
    puts -nonewline $channel [text [replace $records $resistors $values $coefficients $title]]
    close $channel
}

# Read the coefficients of a model card inside a kit subcircuit, as written,
# from the files that a header includes
proc giarb::netedit::card {header cell model} {
    set folder [file dirname $header]
    set channel [open $header r]
    set text [::read $channel]
    close $channel
    set files {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> file]} {
            lappend files [file join $folder $file]
        }
    }
    set result [giarb::ngspice::model_card $files $cell $model]
    if {$result eq ""} {
        error "no file that $header includes defines subcircuit $cell"
    }
    return $result
}

# Replace each kit resistor by a plain resistor of its measured value, with
# one model card for each family. Values are by key, coefficients by family.
# A dummy with every terminal on one net is dropped.
proc giarb::netedit::replace {records resistors values coefficients title} {
    variable resistor_families

    # Refuse a name that is taken
    set taken [dict create]
    foreach record $records {
        if {[dict get $record kind] eq "statement"} {
            set first [string tolower [lindex [tokens [dict get $record text]] 0]]
            dict set taken "[dict get $record scope] $first" 1
        }
    }

    set families {}
    foreach resistor $resistors {
        set index [dict get $resistor index]
        set name [dict get $resistor name]
        lassign [dict get $resistor nodes] first second substrate
        set record [lindex $records $index]
        if {[string equal -nocase $first $second] && [string equal -nocase $first $substrate]} {
            lset records $index [dict replace $record lines [list "* $name dropped, every terminal on $first"]]
            continue
        }
        set family [dict get $resistor family]
        set plain r[string tolower $name]
        if {[dict exists $taken "[dict get $resistor scope] $plain"]} {
            error "line [dict get $resistor number]: $name cannot become $plain, which is already used"
        }
        set ohms [dict get $values [dict get $resistor key]]

        # Drop the substrate terminal. The kit's poly-to-substrate capacitance
        # goes with it, which a DC bench does not see.
        lset records $index [dict replace $record lines \
            [list [format "%s %s %s rkit_%s r=%.9g" $plain $first $second $family $ohms]]]
        if {$family ni $families} {
            lappend families $family
        }
    }

    # Put the model cards first
    set cards [list "* $title"]
    foreach family [lsort $families] {
        set values [dict get $coefficients $family]
        lappend cards [format ".model rkit_%s r tc1=%.9g tc2=%.9g tnom=%.9g" $family \
            [dict get $values tc1] [dict get $values tc2] [dict get $values tnom]]
    }
    return [linsert $records 0 [dict create kind comment number 0 lines $cards text "" scope ""]]
}

# Loop probe

# Move every terminal that drives a net inside a subcircuit onto a new net,
# and join the two through a probe voltage source, with a probe current source
# into the net. Gates, passive devices and controlling nodes stay on the net.
# Returns the records and the moved terminals as name:terminal.
proc giarb::netedit::probe {records cell net path} {
    variable driving_cells
    variable passive_cells
    set cell [string tolower $cell]
    set net [string tolower $net]
    set drive ${net}_drive

    # Find the subcircuit
    set start -1
    set end -1
    set index -1
    foreach record $records {
        incr index
        if {[dict get $record kind] ne "statement" || [dict get $record scope] ne $cell} {
            continue
        }
        set words [tokens [dict get $record text]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set start $index
            set ports [lmap word [lrange $words 2 end] {string tolower $word}]
        } elseif {$first eq ".ends"} {
            set end $index
        }
    }
    if {$start < 0} {
        error "$path has no subcircuit $cell"
    }

    # Sort the elements that touch the net
    set touched 0
    set moved {}
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set record [lindex $records $index]
        if {[dict get $record kind] ne "statement" || [dict get $record scope] ne $cell} {
            continue
        }
        set words [tokens [dict get $record text]]
        set name [lindex $words 0]
        if {[string index $name 0] eq "."} {
            continue
        }
        set lower [lmap word $words {string tolower $word}]
        if {[lsearch -exact $lower $drive] >= 0 || [string tolower $name] in {vi ii}} {
            error "$path:[dict get $record number]: $name already uses a name of the probe"
        }
        if {[lsearch -exact [lrange $lower 1 end] $net] < 0} {
            continue
        }
        set where "$path:[dict get $record number]"
        set letter [string tolower [string index $name 0]]
        switch -- $letter {
            m {
                set terminals {d g s b}
                set positions {0 2}
            }
            q {
                set terminals {c b e}
                set positions {0 2}
            }
            g - f - i - e - h - v - b {
                set terminals {p n}
                set positions {0 1}
            }
            r - c - l - d {
                set positions {}
            }
            x {
                set item [instance [dict get $record text]]
                set kitcell [string tolower [dict get $item cell]]
                set positions ""
                foreach {pattern terminals drives} $driving_cells {
                    if {[regexp $pattern $kitcell]} {
                        if {[llength [dict get $item nodes]] < [llength $terminals]} {
                            error "$where: $name has [llength [dict get $item nodes]] nodes, $kitcell takes $terminals"
                        }
                        set positions $drives
                        break
                    }
                }
                if {$positions eq ""} {
                    if {![regexp $passive_cells $kitcell]} {
                        error "$where: cannot tell whether $name ($kitcell) drives $net"
                    }
                    set positions {}
                }
            }
            default {
                error "$where: cannot tell whether $name drives $net"
            }
        }
        incr touched
        set changed 0
        foreach position $positions {
            set word [expr {$position + 1}]
            if {[string tolower [lindex $words $word]] eq $net} {
                lset words $word $drive
                lappend moved $name:[lindex $terminals $position]
                set changed 1
            }
        }
        if {$changed} {
            lset records $index [dict replace $record lines [list [join $words]] text [join $words]]
        }
    }
    if {!$touched && $net ni $ports} {
        error "net $net does not appear in subcircuit $cell of $path"
    }
    if {![llength $moved]} {
        error "nothing drives net $net in subcircuit $cell of $path"
    }

    # Insert the probe
    set probe [dict create kind statement number 0 scope $cell \
        lines [list "vi $net $drive dc 0 ac 0" "ii 0 $net dc 0 ac 0"] text ""]
    set records [linsert $records $end $probe]
    return [list $records $moved]
}

package provide giarb::netedit 0.1
