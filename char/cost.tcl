#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root common runs.tcl]

# CPU seconds of every deck under CHAR/CORNER/CELL/DECK/cpu.txt, as a table
# of cell by corner with the mismatch samples apart.
proc deck_costs {folder} {
    set costs [dict create]
    set files [glob -nocomplain -directory $folder */*/*/cpu.txt]
    if {![llength $files]} { error "no cpu.txt under $folder" }
    foreach path [lsort $files] {
        lassign [lrange [file split $path] end-3 end-1] corner cell deck
        set text [string trim [slurp $path]]
        if {![finite $text] || $text < 0} { error "$path: unparsed CPU time '$text'" }
        set group [expr {[string match sigma_* $deck] ? "mismatch" : "decks"}]
        dict set costs $cell $corner $group [expr {[dict_or_zero $costs $cell $corner $group] + $text}]
    }
    return $costs
}

proc dict_or_zero {dictionary args} {
    if {[dict exists $dictionary {*}$args]} { return [dict get $dictionary {*}$args] }
    return 0.0
}

proc cost_report {costs} {
    set text [format "%-26s %-14s %8s %10s\n" cell corner decks mismatch]
    dict for {cell corners} $costs {
        set decks 0.0
        set mismatch 0.0
        dict for {corner groups} $corners {
            set here [dict_or_zero $groups decks]
            set samples [dict_or_zero $groups mismatch]
            append text [format "%-26s %-14s %8.1f %10.1f\n" $cell $corner $here $samples]
            set decks [expr {$decks + $here}]
            set mismatch [expr {$mismatch + $samples}]
        }
        append text [format "%-26s %-14s %8.1f %10.1f\n" $cell total $decks $mismatch]
    }
    return $text
}

if {[info exists ::cost_test]} return
if {[llength $argv] != 1} {
    puts stderr "usage: cost.tcl CHAR_FOLDER"
    exit 1
}
if {[catch {cost_report [deck_costs [lindex $argv 0]]} report]} {
    puts stderr "cost: $report"
    exit 1
}
puts "CHARACTERISATION CPU SECONDS"
puts -nonewline $report
