# BUILT CELLS

# The real cells' bands against the template; bands.test.tcl defines the proc
# and runs first.
if {[info commands bands::real_cells] eq ""} {
    source [file join $t::root tests bands.test.tcl]
}
bands::real_cells
