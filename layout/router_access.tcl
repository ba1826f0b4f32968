# Run by openroad: one instance of each cell in ROUTER_CELLS, all in the
# orientation ROUTER_ORIENT, each in a row of its own, through the detailed
# router's pin access. The database goes to ROUTER_ODB.
set platform $::env(FLOW_HOME)/platforms/sky130hd
read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
foreach lef $::env(ROUTER_LEFS) { read_lef $lef }

# NETLIST
set ports {}
set body ""
set count 0
foreach cell $::env(ROUTER_CELLS) {
    set master [[ord::get_db] findMaster $cell]
    if {$master eq "NULL"} { error "no cell $cell in the LEF files" }
    set connections {}
    foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] in {POWER GROUND}} continue
        set port p${count}_[$mterm getName]
        lappend ports [list [expr {[$mterm getIoType] eq "OUTPUT" ? "output" : "input"}] $port]
        lappend connections ".[$mterm getName]($port)"
    }
    append body "  $cell u$count ([join $connections ,]);\n"
    incr count
}
set verilog [file rootname $::env(ROUTER_ODB)].v
set handle [open $verilog w]
puts $handle "module top([join [lmap port $ports {lindex $port 1}] ,]);"
foreach port $ports { puts $handle "  [lindex $port 0] [lindex $port 1];" }
puts -nonewline $handle $body
puts $handle "endmodule"
close $handle
read_verilog $verilog
link_design top

# PLACEMENT
# Rows two apart keep every instance clear of the others.
set height [expr {(2 * $count + 2) * 2.72}]
initialize_floorplan -die_area [list 0 0 60 [expr {$height + 5.44}]] \
    -core_area [list 2.76 2.72 57.04 [expr {$height + 2.72}]] -site unithd
source $platform/make_tracks.tcl
place_pins -hor_layers met3 -ver_layers met2
set block [ord::get_db_block]
for {set index 0} {$index < $count} {incr index} {
    set inst [$block findInst u$index]
    $inst setOrient $::env(ROUTER_ORIENT)
    $inst setLocation 4600 [expr {2720 + 5440 * ($index + 1)}]
    $inst setPlacementStatus FIRM
}

pin_access
write_db $::env(ROUTER_ODB)
