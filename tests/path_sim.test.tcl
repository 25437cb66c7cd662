# PATH SIMULATION (block/path_sim.tcl)

source [file join $t::root block path_sim.tcl]

namespace eval path_sim_test {
    # One path from clk_a through one buffer to clk_out, with a flop as the
    # other load on clk_a
    variable dump {conditions 0.010 0.06
path clk_a rise 0.5 ^
point clk_a ^
point b.u/A ^
point b.u/X ^
point clk_out ^
cell b.u ux_clkbuf_4 stage
pin b.u A input clk_a X
pin b.u X output clk_out X
cell f.u ux_dfrtp_1 sink
pin f.u CLK input clk_a X
pin f.u D input d 1
pin f.u RESET_B input r X
pin f.u Q output q X
}
    variable spef {*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 clk_a
*2 clk\_out
*3 b\.net
*D_NET *1 0.002
*D_NET *2 0.0005
*D_NET *3 0.001
}
}

proc path_sim_test::file_with {name text} {
    set path [file join [t::rundir path_sim_$name] file.txt]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# PATHS FILE

t::case path_sim.read_paths {
    set dump [path_sim::read_paths [path_sim_test::file_with read $path_sim_test::dump]]
    set path [lindex [dict get $dump paths] 0]
    expr {[dict get $dump conditions] eq {0.010 0.06} && [llength [dict get $dump paths]] == 1
        && [dict get $path source] eq "clk_a" && [dict get $path edge] eq "rise" && [dict get $path sense] eq "^"
        && [llength [dict get $path points]] == 4 && [llength [dict get $path cells]] == 2
        && [llength [dict get $path pins f.u]] == 4}
}
t::fails path_sim.paths_missing "cannot read *" {
    path_sim::read_paths [file join [t::rundir path_sim_absent] none.txt]
}
t::fails path_sim.paths_unknown_record "garbled line 3 in *" {
    path_sim::read_paths [path_sim_test::file_with unknown "conditions 0.01 0.06\npath clk_a rise 0.5 ^\nstep b.u/A ^\n"]
}
t::fails path_sim.paths_short_pin "garbled line 3 in *" {
    path_sim::read_paths [path_sim_test::file_with short "conditions 0.01 0.06\npath clk_a rise 0.5 ^\npin b.u A input clk_a\n"]
}
t::fails path_sim.paths_pin_before_path "line 2 in * comes before any path" {
    path_sim::read_paths [path_sim_test::file_with early "conditions 0.01 0.06\npin b.u A input clk_a X\n"]
}
t::fails path_sim.paths_bad_edge "garbled line 2 in *" {
    path_sim::read_paths [path_sim_test::file_with edge "conditions 0.01 0.06\npath clk_a up 0.5 ^\n"]
}
t::fails path_sim.paths_zero_arrival "garbled line 2 in *" {
    path_sim::read_paths [path_sim_test::file_with zero "conditions 0.01 0.06\npath clk_a rise 0 ^\n"]
}
t::fails path_sim.paths_no_conditions "no conditions line in *" {
    path_sim::read_paths [path_sim_test::file_with noconditions "path clk_a rise 0.5 ^\n"]
}
t::fails path_sim.paths_none "no path in *" {
    path_sim::read_paths [path_sim_test::file_with nopath "conditions 0.01 0.06\n"]
}

# SPEF

t::case path_sim.spef_pf_and_names {
    set caps [path_sim::read_spef [path_sim_test::file_with spef $path_sim_test::spef]]
    expr {[t::near [dict get $caps clk_a] 2e-15 1e-21] && [t::near [dict get $caps clk_out] 0.5e-15 1e-21]
        && [t::near [dict get $caps b.net] 1e-15 1e-21]}
}
t::case path_sim.spef_ff {
    set caps [path_sim::read_spef [path_sim_test::file_with spef_ff [string map {"1 PF" "1 FF"} $path_sim_test::spef]]]
    t::near [dict get $caps clk_a] 2e-18 1e-24
}
t::fails path_sim.spef_unknown_unit "unknown capacitance unit \"1 KF\" in *" {
    path_sim::read_spef [path_sim_test::file_with spef_kf [string map {"1 PF" "1 KF"} $path_sim_test::spef]]
}
t::fails path_sim.spef_no_unit "no *C_UNIT before the nets in *" {
    path_sim::read_spef [path_sim_test::file_with spef_nounit [string map {"*C_UNIT 1 PF" ""} $path_sim_test::spef]]
}
t::fails path_sim.spef_garbled_total "garbled total \"0.0O1\" in *" {
    path_sim::read_spef [path_sim_test::file_with spef_garbled [string map {"*3 0.001" "*3 0.0O1"} $path_sim_test::spef]]
}
t::fails path_sim.spef_no_nets "no *D_NET in *" {
    path_sim::read_spef [path_sim_test::file_with spef_empty "*C_UNIT 1 PF\n"]
}

# DECK

t::case path_sim.deck_connects_path_and_loads {
    set dump [path_sim::read_paths [path_sim_test::file_with deck $path_sim_test::dump]]
    set caps [path_sim::read_spef [path_sim_test::file_with deck_spef $path_sim_test::spef]]
    lassign [path_sim::deck [lindex [dict get $dump paths] 0] $caps [dict get $dump conditions] 1.8] \
        subckts lines source output
    # ux_clkbuf_4 ports: A VGND VNB VPB VPWR X; ux_dfrtp_1: CLK D RESET_B VGND VNB VPB VPWR Q
    expr {"Xb_u n_clk_a 0 0 vdd vdd n_clk_out ux_clkbuf_4" in $lines
        && "Xf_u n_clk_a vdd 0 0 0 vdd vdd open1 ux_dfrtp_1" in $lines
        && "Cload n_clk_out 0 1e-14" in $lines && "Cn_clk_a n_clk_a 0 2e-15" in $lines
        && "Vsource n_clk_a 0 PWL(0 0 1n 0 1.1n 1.8)" in $lines
        && $source eq "n_clk_a" && $output eq "n_clk_out" && [llength $subckts] == 2}
}
t::fails path_sim.deck_net_not_in_spef "no net clk_out in the SPEF" {
    set dump [path_sim::read_paths [path_sim_test::file_with deck_nonet $path_sim_test::dump]]
    set caps [path_sim::read_spef [path_sim_test::file_with deck_nonet_spef [string map {"*D_NET *2 0.0005" ""} $path_sim_test::spef]]]
    path_sim::deck [lindex [dict get $dump paths] 0] $caps [dict get $dump conditions] 1.8
}
t::fails path_sim.deck_pin_not_dumped "pin RESET_B of f.u (ux_dfrtp_1) is not in the paths file" {
    set dump [path_sim::read_paths [path_sim_test::file_with deck_nopin [string map {"pin f.u RESET_B input r X\n" ""} $path_sim_test::dump]]]
    set caps [path_sim::read_spef [path_sim_test::file_with deck_nopin_spef $path_sim_test::spef]]
    path_sim::deck [lindex [dict get $dump paths] 0] $caps [dict get $dump conditions] 1.8
}

# DELAY

# A table with a source ramp from 1.0 to 1.1 ns and an output ramp from
# start to start + 0.2 ns, each of the given sense (1 rising)
proc path_sim_test::table {source_up output_up start} {
    set times {0 1.0e-9 1.1e-9 2.0e-9 5.0e-9}
    set out_times [list 0 [expr {$start * 1e-9}] [expr {($start + 0.2) * 1e-9}] 6.0e-9]
    set all [lsort -real -unique [concat $times $out_times]]
    set src {}
    set out {}
    foreach time $all {
        set s [expr {$time <= 1.0e-9 ? 0.0 : ($time >= 1.1e-9 ? 1.0 : ($time - 1.0e-9) / 0.1e-9)}]
        set o [expr {$time <= $start * 1e-9 ? 0.0 : ($time >= ($start + 0.2) * 1e-9 ? 1.0 : ($time - $start * 1e-9) / 0.2e-9)}]
        lappend src [expr {1.8 * ($source_up ? $s : 1.0 - $s)}]
        lappend out [expr {1.8 * ($output_up ? $o : 1.0 - $o)}]
    }
    return [dict create time $all v(n_a) $src v(n_out) $out]
}

# Source 50% at 1.05 ns, output 50% at start + 0.1 ns
t::case path_sim.delay_rise {
    t::near [path_sim::delay [path_sim_test::table 1 1 1.6] n_a n_out 1.8 rise] 0.65e-9 1e-15
}
t::case path_sim.delay_fall {
    t::near [path_sim::delay [path_sim_test::table 0 0 2.0] n_a n_out 1.8 fall] 1.05e-9 1e-15
}
t::fails path_sim.delay_wrong_sense "the output's first crossing is a fall, not a rise" {
    path_sim::delay [path_sim_test::table 1 0 1.6] n_a n_out 1.8 rise
}
t::fails path_sim.delay_output_before_source "the output does not rise after the source" {
    path_sim::delay [path_sim_test::table 1 1 0.5] n_a n_out 1.8 rise
}
t::fails path_sim.delay_garbled "garbled waveform point*" {
    set table [path_sim_test::table 1 1 1.6]
    dict set table v(n_out) [lreplace [dict get $table v(n_out)] 2 2 nan]
    path_sim::delay $table n_a n_out 1.8 rise
}
