# SKEW VERDICT

source [file join $t::root block skew_verdict.tcl]

t::case skew.just_under_budget_met {
    expr {[lindex [skew_verdict {{clk_a 1.000 1.249}} 0.25] 2] eq "met"}
}
t::case skew.at_budget_missed {
    expr {[lindex [skew_verdict {{clk_a 1.000 1.250}} 0.25] 2] eq "missed"}
}
t::case skew.just_past_budget_missed {
    expr {[lindex [skew_verdict {{clk_a 1.251 1.000}} 0.25] 2] eq "missed"}
}
t::case skew.worst_first {
    lassign [skew_verdict {{clk_a 1.0 1.4} {clk_b 1.0 1.1}} 0.25] source worst
    expr {$source eq "clk_a" && abs($worst - 0.4) < 1e-9}
}
t::case skew.worst_last {
    lassign [skew_verdict {{clk_a 1.0 1.1} {clk_b 1.4 1.0}} 0.25] source worst
    expr {$source eq "clk_b" && abs($worst - 0.4) < 1e-9}
}
t::fails skew.no_rows "no skew figures" {
    skew_verdict {} 0.25
}
t::fails skew.garbled_arrival "garbled arrival*" {
    skew_verdict {{clk_a 1.0 nan}} 0.25
}
t::fails skew.short_row "garbled skew row*" {
    skew_verdict {{clk_a 1.0}} 0.25
}
t::case skew.sta_missing_results_fails {
    set dir [t::rundir skew]
    set status [catch {
        exec env SKEW_RESULTS=[file join $dir none] SKEW_LIBS= sta -no_init -exit [file join $t::root block skew.tcl] 2>@1
    } output]
    expr {$status != 0 || ![string match "*skew: worst*" $output]}
}
