# CTS rewires the clock pins of bound flops and clock gates, which a
# dont_touch instance refuses, so the bound instances are released for CTS
# and kept again after it (keep_bound.tcl as POST_CTS_TCL). Inverters stay
# kept, because repair_clock_inverters would otherwise replace a bound
# clock inverter by one clone per register. CTS timing repair is skipped,
# so nothing resizes the released instances in between.
set released {}
foreach cell [get_cells b_*] {
    if {![string match *inv* [[[sta::sta_to_db_inst $cell] getMaster] getName]]} {
        lappend released $cell
    }
}
puts "dont_touch released on [llength $released] bound instances for CTS"
unset_dont_touch $released
