# Bound instances keep their masters through every repair and buffer
# removal. Their supplies are connected first, because global_connect skips
# a dont_touch instance, and the inst pattern must match the whole name.
foreach {net pattern kind} {VDD {^VPWR$|^VPB$} -power VSS {^VGND$|^VNB$} -ground} {
    add_global_connection -net $net -inst_pattern {^b_.*} -pin_pattern $pattern $kind
}
global_connect

set bound [get_cells b_*]
if {[llength $bound] == 0} {
    error "no bound instance (b_*) in the design"
}
puts "dont_touch on [llength $bound] bound instances"
set_dont_touch $bound
