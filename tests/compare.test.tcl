# BLOCK COMPARISON

source [file join $t::root block compare.tcl]

namespace eval compare_test {
    variable cases [file join $t::root tests cases compare]
    variable lef [file join $t::root tests cases compare cells.lef]
}

proc compare_test::case {name} {
    variable cases
    return [file join $cases $name]
}

# A report folder with the given area reports and path reports at every
# corner, and the path simulation report that goes with the ux paths report
# (paths_X.txt with path_sim_X.txt)
proc compare_test::folder {name ux_area hd_area ux_paths hd_paths} {
    set dir [t::rundir compare_$name]
    file copy [case $ux_area] [file join $dir area_ux.txt]
    file copy [case $hd_area] [file join $dir area_hd.txt]
    foreach corner $compare::corners {
        file copy [case $ux_paths] [file join $dir paths_ux_$corner.txt]
        file copy [case $hd_paths] [file join $dir paths_hd_$corner.txt]
        file copy [case [string map {paths_ path_sim_} $ux_paths]] [file join $dir path_sim_ux_$corner.txt]
    }
    return $dir
}

proc compare_test::report {dir netlists} {
    variable lef
    set hd_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    return [compare::report $dir "test" $netlists [dict create ux [list $lef] hd [list $lef]] \
        [file join $t::root cells counterparts.tsv] [file join $t::root cells] $hd_lef]
}

# AREA REPORTS

t::case compare.area_sum {
    lassign [compare::read_area [compare_test::case area_small.txt]] area masters
    expr {abs($area - 16.2656) < 1e-9 && [dict size $masters] == 2}
}
t::fails compare.area_disagrees_with_masters "*states 16.2656 um2 but its masters add up to 12.5120" {
    compare::read_area [compare_test::case area_disagrees.txt]
}
t::fails compare.area_garbled_count "garbled count \"two\" of ux_nand4_1 in *" {
    compare::read_area [compare_test::case area_garbled.txt]
}
t::fails compare.area_without_total "no area line in *" {
    compare::read_area [compare_test::case area_no_total.txt]
}
t::fails compare.area_missing "no report *" {
    compare::read_area [compare_test::case area_absent.txt]
}

# SECOND CALCULATION FROM THE NETLIST

t::case compare.netlist_area_leaves_out_fill_and_taps {
    expr {abs([compare::netlist_area [compare_test::case netlist.v] [list $compare_test::lef]] - 16.2656) < 1e-9}
}
t::case compare.netlist_counts_escaped_names {
    set counts [compare::netlist_counts [compare_test::case netlist.v]]
    expr {[dict get $counts ux_nand4_1] == 2 && [dict get $counts nokit__inv_1] == 1}
}
t::fails compare.netlist_master_without_lef "no LEF macro for * of *netlist.v" {
    compare::netlist_area [compare_test::case netlist.v] [list [compare_test::case area_small.txt]]
}
t::fails compare.netlist_missing "no report *" {
    compare::netlist_area [compare_test::case absent.v] [list $compare_test::lef]
}

# PATH REPORTS

t::case compare.latest_is_a_rise {
    lassign [compare::read_paths [compare_test::case paths_a_rise.txt]] worst
    expr {$worst eq {clk_a rise 1.300}}
}
t::case compare.latest_is_b_fall {
    lassign [compare::read_paths [compare_test::case paths_b_fall.txt]] worst
    expr {$worst eq {clk_b fall 1.400}}
}
t::case compare.latest_tie_keeps_first {
    expr {[compare::latest {clk_a {1.0 1.2} clk_b {1.2 0.5}}] eq {clk_a fall 1.2}}
}
t::fails compare.paths_without_source "no arrival from clk_b in *" {
    compare::read_paths [compare_test::case paths_no_b.txt]
}
t::fails compare.paths_garbled "garbled arrival \"1.2OO\" in *" {
    compare::read_paths [compare_test::case paths_garbled.txt]
}
t::fails compare.paths_missing "no report *" {
    compare::read_paths [compare_test::case paths_absent.txt]
}

# WHOLE REPORT

t::case compare.report_ux_smaller_met {
    set dir [compare_test::folder met area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    lassign [compare_test::report $dir [dict create ux [compare_test::case netlist.v] hd [compare_test::case netlist_hd.v]]] \
        lines ux hd verdict misses worsts
    expr {$verdict eq "met" && abs($ux - 16.2656) < 1e-9 && abs($hd - 20.0192) < 1e-9
        && [dict get $worsts ss_100C_1v60 ux] == 1.3 && [dict get $worsts ss_100C_1v60 hd] == 1.4
        && "| ux | 3 | 16.27 | 13 |" in $lines && $misses eq ""}
}
t::case compare.report_ux_larger_missed {
    set dir [compare_test::folder missed area_large.txt area_small.txt paths_b_fall.txt paths_a_rise.txt]
    lassign [compare_test::report $dir [dict create ux [compare_test::case netlist_hd.v] hd [compare_test::case netlist.v]]] \
        lines ux hd verdict misses worsts
    expr {$verdict eq "missed" && [dict get $worsts tt_025C_1v80 ux] == 1.4}
}
t::fails compare.report_second_calculation_disagrees "the ux database gives 16.2656 um2 but its netlist and LEF sizes give 20.0192" {
    set dir [compare_test::folder disagree area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    compare_test::report $dir [dict create ux [compare_test::case netlist_hd.v] hd [compare_test::case netlist_hd.v]]
}
t::case compare.report_path_sim_rows {
    set dir [compare_test::folder path_sim area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    lassign [compare_test::report $dir [dict create ux [compare_test::case netlist.v] hd [compare_test::case netlist_hd.v]]] lines
    expr {"| tt_025C_1v80 | clk_a rise | 1.300 | 1.320 | +1.5% |" in $lines
        && "| ss_100C_1v60 | clk_b fall | 0.950 | 0.940 | -1.1% |" in $lines}
}
t::fails compare.report_path_sim_other_arrival "*path_sim_ux_tt_025C_1v80.txt gives OpenSTA's clk_a rise as 1.2000 ns, the paths report as 1.300 ns" {
    set dir [compare_test::folder path_sim_other area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    file copy -force [compare_test::case path_sim_b_fall.txt] [file join $dir path_sim_ux_tt_025C_1v80.txt]
    compare_test::report $dir [dict create ux [compare_test::case netlist.v] hd [compare_test::case netlist_hd.v]]
}
t::fails compare.report_path_sim_missing "no report *path_sim_ux_ss_100C_1v60.txt" {
    set dir [compare_test::folder path_sim_missing area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    file delete [file join $dir path_sim_ux_ss_100C_1v60.txt]
    compare_test::report $dir [dict create ux [compare_test::case netlist.v] hd [compare_test::case netlist_hd.v]]
}
t::fails compare.path_sim_garbled "garbled line \"path_sim: clk_a rise sta 1.3 spice\" in *" {
    set path [file join [t::rundir compare_path_sim_garbled] path_sim.txt]
    set fh [open $path w]
    puts $fh "path_sim: clk_a rise sta 1.3 spice"
    close $fh
    compare::read_path_sim $path
}
t::fails compare.path_sim_row_missing "no single clk_b fall line in *" {
    set path [file join [t::rundir compare_path_sim_short] path_sim.txt]
    set fh [open $path w]
    puts $fh "path_sim: clk_a rise sta 1.3 spice 1.3\npath_sim: clk_a fall sta 1.2 spice 1.2\npath_sim: clk_b rise sta 0.9 spice 0.9"
    close $fh
    compare::read_path_sim $path
}
t::fails compare.path_sim_not_positive "a delay in *is not positive" {
    set path [file join [t::rundir compare_path_sim_zero] path_sim.txt]
    set fh [open $path w]
    puts $fh "path_sim: clk_a rise sta 1.3 spice 0"
    close $fh
    compare::read_path_sim $path
}
t::fails compare.report_missing_corner "no report *paths_hd_ss_100C_1v60.txt" {
    set dir [compare_test::folder nocorner area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    file delete [file join $dir paths_hd_ss_100C_1v60.txt]
    compare_test::report $dir [dict create ux [compare_test::case netlist.v] hd [compare_test::case netlist_hd.v]]
}

# EARLIER BLOCKS

proc compare_test::before {name text} {
    set path [file join [t::rundir compare_before_$name] area_before.tsv]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}
t::case compare.before_rows {
    set rows [compare::read_before [compare_test::before rows "# header\nwide flops\t875.84\t700\tcommit abc\n"]]
    expr {$rows eq {{{wide flops} 875.84 700 {commit abc}}}}
}
t::fails compare.before_sites_off_by_one "701 sites do not match 875.84 um2 in *" {
    compare::read_before [compare_test::before off "wide flops\t875.84\t701\tcommit abc\n"]
}
t::fails compare.before_garbled_area "garbled area \"875.8A\" in *" {
    compare::read_before [compare_test::before garbled "wide flops\t875.8A\t700\tcommit abc\n"]
}
t::fails compare.before_short_line "garbled line *" {
    compare::read_before [compare_test::before short "wide flops\t875.84\t700\n"]
}
t::fails compare.before_empty "no earlier block in *" {
    compare::read_before [compare_test::before empty "# header only\n"]
}
t::fails compare.before_missing "no report *" {
    compare::read_before [file join [t::rundir compare_before_missing] none.tsv]
}
t::case compare.report_before_and_now {
    set dir [compare_test::folder before area_small.txt area_large.txt paths_a_rise.txt paths_b_fall.txt]
    variable compare_test::lef
    set hd_lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    lassign [compare::report $dir "test" [dict create ux [compare_test::case netlist.v] hd [compare_test::case netlist_hd.v]] \
        [dict create ux [list $compare_test::lef] hd [list $compare_test::lef]] [file join $t::root cells counterparts.tsv] \
        [file join $t::root cells] $hd_lef {{{wide flops} 20.0192 16 {commit abc}}}] lines
    expr {"| wide flops (commit abc) | 20.02 | 16 |" in $lines && "| now (test) | 16.27 | 13 |" in $lines}
}
