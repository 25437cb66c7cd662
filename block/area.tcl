# Usage: openroad -no_init -exit block/area.tcl, with AREA_ODB set to a
# routed database. Prints each master's instance count and size and the
# placed cell area. Fill and tap cells (LEF classes CORE SPACER and CORE
# WELLTAP) are left out.

if {![info exists ::env(AREA_ODB)] || ![file readable $::env(AREA_ODB)]} {
    puts "area: no routed database"
    exit 1
}
read_db $::env(AREA_ODB)
set block [ord::get_db_block]
set unit [$block getDbUnitsPerMicron]

set counts [dict create]
set sizes [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    set name [$master getName]
    dict incr counts $name
    dict set sizes $name [list [expr {double([$master getWidth]) / $unit}] [expr {double([$master getHeight]) / $unit}]]
}

set area 0.0
set total 0
foreach name [lsort [dict keys $counts]] {
    lassign [dict get $sizes $name] width height
    set count [dict get $counts $name]
    puts [format "master: %s %d %.3f %.3f" $name $count $width $height]
    set area [expr {$area + $count * $width * $height}]
    incr total $count
}
puts [format "area: %d cells %.4f um2" $total $area]
