# Run by openroad on the final database named in BLOCK_ODB.
read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# CORE
set core [$block getCoreArea]
puts [format "core_um2 %.4f" [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]

# INSTANCES
# Fillers are left out, as the flow's own design area leaves them out. A pin
# of the library's cells counts as routed when its net carries a routed wire.
set area 0.0
set counts [dict create]
set routed [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    dict incr counts [$master getName]
    if {[$master getName] ni $::env(BLOCK_CELLS)} continue
    foreach iterm [$inst getITerms] {
        set key [list [$master getName] [[$iterm getMTerm] getName]]
        dict incr routed $key 0
        set net [$iterm getNet]
        if {$net ne "NULL" && [$net getWire] ne "NULL"} { dict incr routed $key }
    }
}
puts [format "design_um2 %.4f" $area]
dict for {name count} $counts {
    puts "master $name $count"
}
dict for {key count} $routed {
    puts "routed [lindex $key 0] [lindex $key 1] $count"
}
puts "tally end"
