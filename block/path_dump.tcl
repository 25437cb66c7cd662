# Sourced by block/skew.tcl inside OpenSTA. Writes one timed path and the
# cells around it as Tcl lists, one a line, for block/path_sim.tcl:
#   path SOURCE EDGE ARRIVAL_NS START_EDGE   (EDGE at clk_out, rise or fall;
#                                            START_EDGE at the source, ^ or v)
#   point PIN EDGE                           each point in order
#   cell INSTANCE CELL ROLE                  ROLE: stage (on the path) or sink
#                                            (another load on a path net)
#   pin INSTANCE PIN DIRECTION NET VALUE     every pin of those cells, with
#                                            the logic value that the case
#                                            analysis gives it (0, 1 or X)

# The path's points are read first: queries of the network and of the case
# analysis may free the path objects that OpenSTA returned.
proc path_dump {fh source edge path} {
    set points [get_property $path points]
    set arrival [get_property [lindex $points end] arrival]
    set start_edge [[lindex $points 0] edge]
    set read {}
    foreach point $points {
        lappend read [list [$point pin] [$point edge]]
    }
    puts $fh [list path $source $edge $arrival $start_edge]
    set stages {}
    set objects {}
    set nets {}
    foreach item $read {
        lassign $item pin sense
        set name [get_full_name $pin]
        puts $fh [list point $name $sense]
        if {[string first / $name] < 0} {
            continue
        }
        set instance [get_cells -of_objects $pin]
        if {[get_full_name $instance] ni $stages} {
            lappend stages [get_full_name $instance]
            dict set objects [get_full_name $instance] $instance
        }
        lappend nets [get_nets -of_objects $pin]
    }
    set sinks {}
    foreach net $nets {
        foreach pin [get_pins -of_objects $net] {
            set instance [get_cells -of_objects $pin]
            set name [get_full_name $instance]
            if {$name ni $stages && $name ni $sinks} {
                lappend sinks $name
                dict set objects $name $instance
            }
        }
    }
    foreach role {stage sink} instances [list $stages $sinks] {
        foreach name $instances {
            set instance [dict get $objects $name]
            puts $fh [list cell $name [get_property $instance ref_name] $role]
            foreach pin [get_pins -of_objects $instance] {
                set net [get_nets -quiet -of_objects $pin]
                puts $fh [list pin $name [get_property $pin lib_pin_name] [get_property $pin direction] \
                    [expr {$net in {"" NULL} ? "" : [get_full_name $net]}] [sta::pin_sim_logic_value $pin]]
            }
        }
    }
}
