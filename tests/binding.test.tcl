# BINDING CHECK

source [file join $t::root block check_binding.tcl]

namespace eval binding_test {
    variable cases [file join $t::root tests cases binding]
}

proc binding_test::check {netlist {banned 1}} {
    variable cases
    set arguments [list [file join $cases $netlist] [file join $cases rtl.v] [file join $cases bind.v]]
    if {$banned} {
        lappend arguments [file join $cases counterparts.tsv] [file join $cases cells]
    }
    return [binding::check {*}$arguments]
}

t::case binding.good_keeps_all {
    expr {[binding_test::check netlist_good.v] eq ""}
}
t::case binding.lost_instance_fails {
    set faults [binding_test::check netlist_lost.v]
    expr {[llength $faults] == 1 && [string match "b_drive.u (sky130_fd_sc_hd__clkbuf_4) is missing" [lindex $faults 0]]}
}
t::case binding.swapped_master_fails {
    set faults [binding_test::check netlist_swapped.v]
    expr {[llength $faults] == 1 && [string match "b_gate.u is sky130_fd_sc_hd__nand4_2, bound as ux_nand4_1" [lindex $faults 0]]}
}
t::case binding.hd_counterpart_fails {
    set faults [binding_test::check netlist_hd.v]
    expr {[llength $faults] == 1 && [string match "_1_ uses sky130_fd_sc_hd__nand4_1, the hd counterpart of ux_nand4_1" [lindex $faults 0]]}
}
t::case binding.undrawn_counterpart_allowed {
    # clkbuf_4 is the counterpart of ux_clkbuf_4, which has no LEF yet
    expr {[binding_test::check netlist_good.v] eq ""}
}
t::case binding.hd_variant_skips_counterparts {
    expr {[binding_test::check netlist_hd.v 0] eq ""}
}
t::fails binding.garbled_netlist_fails "no module in *" {
    binding_test::check netlist_garbled.v
}
t::fails binding.positional_ports_fail "*has no named ports*" {
    binding_test::check netlist_positional.v
}
t::fails binding.missing_netlist_fails "cannot read *" {
    binding_test::check netlist_none.v
}
