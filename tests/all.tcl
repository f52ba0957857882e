# Giarb unit-test runner

fconfigure stdout -buffering line
set root [file dirname [file dirname [file normalize [info script]]]]
set usage "usage: tclsh tests/all.tcl ?-testdir DIR? ?-file PATTERN? ?-timeout SECONDS?"

# Read options

set options [dict create -testdir [file join $root tests] -file *.test -timeout 600]
if {[llength $argv] % 2} {
    puts stderr $usage
    exit 1
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        puts stderr "unknown option \"$option\"\n$usage"
        exit 1
    }
    dict set options $option $value
}
set testdir [file normalize [dict get $options -testdir]]
set timeout [dict get $options -timeout]
if {![string is integer -strict $timeout] || $timeout < 1} {
    puts stderr "-timeout must be a whole number of seconds, got \"$timeout\""
    exit 1
}

# Find the time limiter

# Run each file under coreutils timeout, which signals the whole process
# group, so an ngspice started by a test is stopped along with it.
set limiter [auto_execok timeout]
if {$limiter eq ""} {
    puts "timeout (coreutils) not found, no test file can be run"
    puts "unit tests: 0 passed, 1 failed"
    exit 1
}

# Feed each file through a small script, because a test file run directly
# buffers its pipe output until the end and its progress would not show.
set bootstrap {
    fconfigure stdout -buffering line
    set argv0 %FILE%
    set argv %ARGV%
    set argc [llength $argv]
    if {[catch {source -encoding utf-8 $argv0} message options]} {
        puts stderr [dict get $options -errorinfo]
        exit 1
    }
    exit 0
}
set childOptions [list -verbose {body error line pass skip} \
    -tmpdir [file join $root build tests tcltest]]

proc run_file {path} {
    global limiter bootstrap childOptions timeout
    set name [file tail $path]
    set script [string map [list %FILE% [list $path] %ARGV% [list $childOptions]] $bootstrap]

    set passed 0
    set failed 0
    set skipped 0
    set totals ""

    # Run the file and echo its lines
    set summaryPattern {^(.+):\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$}
    set command [list | {*}$limiter -k 10 $timeout [info nameofexecutable] << $script 2>@1]
    set channel [open $command r]
    while {[gets $channel line] >= 0} {
        puts [string trimright "    $line"]
        if {[regexp $summaryPattern $line -> reporter] && $reporter eq $name} {
            set totals [lrange [regexp -inline $summaryPattern $line] 2 end]
        } elseif {[regexp {^\+\+\+\+ \S+ PASSED$} $line]} {
            incr passed
        } elseif {[regexp {^==== \S+ FAILED$} $line]} {
            incr failed
        } elseif {[regexp {^\+\+\+\+ \S+ SKIPPED:} $line]} {
            incr skipped
        }
    }

    # Read the exit status
    set problem ""
    if {[catch {close $channel} message closeOptions]} {
        set code [dict get $closeOptions -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                if {[lindex $code 2] == 124} {
                    set problem "timed out after $timeout s"
                } else {
                    set problem "exited with status [lindex $code 2]"
                }
            }
            CHILDKILLED {
                set problem "killed by [lindex $code 2]"
            }
            default {
                set problem "could not be run: $message"
            }
        }
    }

    # Settle the counts
    if {$totals ne ""} {
        lassign $totals total passed skipped failed
        if {$total == 0 && $problem eq ""} {
            set problem "ran no tests"
        }
    } elseif {$problem eq ""} {
        set problem "ended without a tcltest summary"
    }
    if {$problem ne ""} {
        incr failed
    }

    set summary "$name: $passed passed, $failed failed, $skipped skipped"
    if {$problem ne ""} {
        append summary " ($problem, counted as one failure)"
    }
    puts $summary
    return [list $passed [expr {$failed + $skipped}]]
}

# Run every file

cd $root
set files [lsort [glob -nocomplain -types f -directory $testdir -- [dict get $options -file]]]
puts "unit tests in $testdir"

set passedTotal 0
set failedTotal 0
if {![llength $files]} {
    puts "no file matches [dict get $options -file] in $testdir"
    incr failedTotal
}
foreach path $files {
    puts "running [file tail $path]"
    lassign [run_file $path] passed failed
    incr passedTotal $passed
    incr failedTotal $failed
}

# Print the totals

puts "unit tests: $passedTotal passed, $failedTotal failed"
exit [expr {$failedTotal > 0}]
