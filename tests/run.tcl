#!/usr/bin/env tclsh
# A test named in tests/misses may fail without failing the run. It is still
# run and printed, and a listed name that no test file has fails the run.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# LISTED MISSES
set misses [dict create]
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts stderr "tests/misses: unparsed line: $line"
            exit 2
        }
        dict set misses $name $reason
    }
    close $handle
}

proc run_file {file} {
    set status [catch {exec tclsh $file -verbose pe 2>@1} output options]
    set failed {}
    set passed {}
    set total ""
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .* FAILED$} $line -> name]} {
            lappend failed $name
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            lappend passed $name
        }
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> t p s f]} {
            set total [list $t $p $s $f]
        }
    }
    return [list $status $output $total $failed $passed]
}

set passed 0
set failed 0
set missed 0
set problems {}
set seen {}
set failures_all {}
foreach file [lsort [glob -nocomplain tests/test_*.tcl]] {
    lassign [run_file $file] status output total failures successes
    lappend seen {*}$failures {*}$successes
    lappend failures_all {*}$failures
    if {$total eq ""} {
        puts "$file: no tcltest summary (exit status $status)"
        puts $output
        incr failed
        lappend problems "$file ended without a summary"
        continue
    }
    lassign $total count pass skip fail
    incr passed $pass
    if {$skip > 0} {
        incr failed $skip
        lappend problems "$file skipped $skip tests"
    }
    if {[llength $failures] != $fail} {
        incr failed
        lappend problems "$file reported $fail failures but named [llength $failures]"
    }
    foreach name $failures {
        if {[dict exists $misses $name]} {
            incr missed
            puts "listed miss: $name ([dict get $misses $name])"
        } else {
            incr failed
            lappend problems "$file: $name failed"
        }
    }
    if {$status != 0 && $fail == 0} {
        incr failed
        lappend problems "$file exited with status $status"
    }
    puts [format "%-32s %3d passed %3d failed %3d skipped" $file $pass $fail $skip]
}

# LISTED MISSES NOT RUN OR NOW PASSING
foreach name [dict keys $misses] {
    if {$name ni $seen} {
        incr failed
        lappend problems "tests/misses names $name, which no test file ran"
    } elseif {$name ni $failures_all} {
        puts "listed miss now passes: $name"
    }
}

foreach problem $problems {
    puts "FAIL: $problem"
}
if {$missed > 0} {
    puts "$missed listed misses"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
