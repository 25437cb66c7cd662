# Usage: openroad -no_init -exit block/view.tcl, with VIEW_ODB (routed
# database), VIEW_CDL (output) and VIEW_MASTERS (CDL files of every cell).

foreach name {VIEW_ODB VIEW_CDL VIEW_MASTERS} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}
read_db $::env(VIEW_ODB)
write_cdl -masters $::env(VIEW_MASTERS) -include_fillers $::env(VIEW_CDL)
puts "view done"
