package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file normalize [exec mktemp -d]]

set ::cost_test 1
source [file join [file dirname [info script]] .. char cost.tcl]

# A scratch tree of cpu.txt files: {corner cell deck seconds ...}
proc cost_tree {name entries} {
    set folder [makeDirectory $name]
    foreach {corner cell deck seconds} $entries {
        file mkdir $folder/$corner/$cell/$deck
        spit $folder/$corner/$cell/$deck/cpu.txt "$seconds\n"
    }
    return $folder
}

test cost-1 {decks add up by cell and corner, the mismatch samples apart} -body {
    set costs [deck_costs [cost_tree sums {
        tt cell delay 10.5  tt cell setup 20.25  ss cell hold 3.0  ss cell sigma_1 7.5  ss cell sigma_2 2.5
    }]]
    list [dict get $costs cell tt decks] [dict get $costs cell ss decks] [dict get $costs cell ss mismatch]
} -result {30.75 3.0 10.0}

test cost-2 {the total of unequal corners is the same in both orders} -body {
    set first [cost_report [deck_costs [cost_tree order_a {tt cell delay 1.0 ss cell delay 9.0}]]]
    set second [cost_report [deck_costs [cost_tree order_b {tt cell delay 9.0 ss cell delay 1.0}]]]
    list [lindex [split $first \n] end-1] [lindex [split $second \n] end-1]
} -result [list [format "%-26s %-14s %8.1f %10.1f" cell total 10.0 0.0] [format "%-26s %-14s %8.1f %10.1f" cell total 10.0 0.0]]

test cost-3 {a garbled cpu.txt fails} -body {
    deck_costs [cost_tree garbled {tt cell delay 1.2.3}]
} -returnCodes error -match glob -result {*tt/cell/delay/cpu.txt: unparsed CPU time '1.2.3'}

test cost-4 {an empty cpu.txt fails} -body {
    deck_costs [cost_tree empty {tt cell delay {}}]
} -returnCodes error -match glob -result {*tt/cell/delay/cpu.txt: unparsed CPU time ''}

test cost-5 {a folder without any cpu.txt fails} -body {
    deck_costs [makeDirectory nothing]
} -returnCodes error -match glob -result {no cpu.txt under *nothing}

test cost-6 {the command fails on a missing folder} -body {
    list [catch {exec tclsh char/cost.tcl [file join [temporaryDirectory] absent]} message] $message
} -match glob -result {1 {cost: no cpu.txt under *absent*}}

cleanupTests
