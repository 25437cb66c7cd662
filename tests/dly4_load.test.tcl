# DELAY-LOAD BENCH

namespace eval dly4_load {
    variable deck [file join $t::root cells dly4 dly4_load.sp]
}

# A stand-in ux_dly4_1 that charges its output through rise_ohms and
# discharges it through fall_ohms, switched at half the supply, so each
# delay step is ln 2 R dC in closed form.
proc dly4_load::run {name rise_ohms fall_ohms {with_cell 1}} {
    variable deck
    set dir [t::rundir dly4_load_$name]
    set fh [open $deck]
    set lines [split [read $fh] \n]
    close $fh
    set out [open [file join $dir bench.sp] w]
    puts $out "* dly4_load on a stand-in"
    puts $out ".param vdd=1.8"
    if {$with_cell} {
        puts $out ".model high SW(Ron=1 Roff=1e12 Vt=0.9)"
        puts $out ".model low SW(Ron=1 Roff=1e12 Vt=-0.9)"
        puts $out ".subckt ux_dly4_1 A VGND VNB VPB VPWR X"
        puts $out "Sup X up A VGND high"
        puts $out "Rup up VPWR $rise_ohms"
        puts $out "Sdown down X VGND A low"
        puts $out "Rdown down VGND $fall_ohms"
        puts $out ".ends"
    }
    puts $out [join [lrange $lines 1 end] \n]
    close $out
    catch {exec sh -c "cd [list $dir] && ngspice -b bench.sp" 2>@1} output
    set figures {}
    foreach {-> key value} [regexp -all -inline -line {^(\w+_ps) = (\S+)$} $output] {
        if {![string is double -strict $value]} {
            error "garbled figure $key = $value"
        }
        dict set figures $key $value
    }
    if {![dict exists $figures min_step_ps]} {
        error "the bench printed no min_step_ps"
    }
    return $figures
}

proc dly4_load::hand {ohms} {
    return [expr {log(2) * $ohms * 8e-15 * 1e12}]
}

# The 2 fF point sits close to the 83 ps input ramp, so 5% is allowed
t::case dly4_load.rise_step_least {
    set figures [dly4_load::run rise_least 10k 20k]
    t::near [dict get $figures min_step_ps] [dly4_load::hand 10e3] [expr {0.05 * [dly4_load::hand 10e3]}]
}
t::case dly4_load.fall_step_least {
    set figures [dly4_load::run fall_least 20k 10k]
    t::near [dict get $figures min_step_ps] [dly4_load::hand 10e3] [expr {0.05 * [dly4_load::hand 10e3]}]
}
t::case dly4_load.rises_with_load {
    set figures [dly4_load::run order 10k 10k]
    expr {[dict get $figures rise_2f_ps] < [dict get $figures rise_10f_ps]
          && [dict get $figures rise_10f_ps] < [dict get $figures rise_50f_ps]
          && [dict get $figures fall_2f_ps] < [dict get $figures fall_50f_ps]}
}
t::fails dly4_load.no_cell_fails "*printed no min_step_ps*" {
    dly4_load::run no_cell 10k 10k 0
}
