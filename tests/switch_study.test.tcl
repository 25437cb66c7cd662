# SWITCH STUDY

source [file join $t::root tests bench_log.tcl]

namespace eval switch_study {
    variable script [file join $t::root block study run.sh]
    variable dir [t::rundir switch_study]
    variable logs {}
    variable limit 0.9
    variable pattern {^RESULT (\S+) min_ratio ([0-9]+\.[0-9]{4}) shortest_ns ([0-9]+\.[0-9]{3}) at_ns ([0-9]+\.[0-9]{3}) pulses ([0-9]+) overlap ([01]) overlap_ns ([0-9]+\.[0-9]{3}) clear_while_enabled ([01]) unknown ([01]) timeouts ([0-9]+) (PASS|FAIL)$}
    variable fields {min_ratio shortest_ns at_ns pulses overlap overlap_ns clear_while_enabled unknown timeouts verdict}
}

# Verdict that an entry's figures call for
proc switch_study::judge {name values path} {
    variable limit
    dict with values {}
    expr {$pulses > 0 && $min_ratio >= $limit && !$overlap && !$clear_while_enabled
        && !$unknown && $timeouts == 0}
}

# Runs both models and the known waveforms once, then returns the parsed log of one
proc switch_study::log {model} {
    variable script
    variable dir
    variable logs
    if {![dict exists $logs run]} {
        if {[catch {exec sh $script $dir 2>@1} output]} {
            dict set logs run "run.sh failed: [string range $output end-600 end]"
        } else {
            dict set logs run ""
        }
    }
    if {[dict get $logs run] ne ""} {
        error [dict get $logs run]
    }
    if {![dict exists $logs $model]} {
        dict set logs $model [bench_log::parse switch_study [file join $dir $model.log]]
    }
    return [dict get $logs $model]
}

interp alias {} switch_study::entry {} bench_log::entry switch_study

# PLAN MODEL REPRODUCES EACH CASE

bench_log::figure_cases switch_study plan [subst {
    plan_case1_overlap_reproduced               case1_sel_after_a_capture   {overlap == 1 min_ratio < $switch_study::limit}
    plan_case2_overlap_reproduced               case2_flip_back_in_handover {overlap == 1 min_ratio < $switch_study::limit}
    plan_case3_short_pulse_reproduced           case3_reset_a_high          {min_ratio < $switch_study::limit}
    plan_case3_clear_while_enabled_reproduced   case3_reset_a_high          {clear_while_enabled == 1}
    plan_case1_window_reproduced                sweep_case1_window          {overlap == 1 min_ratio < $switch_study::limit}
    plan_case2_window_reproduced                sweep_case2_window          {overlap == 1 min_ratio < $switch_study::limit}
}]

# FIXED MODEL PASSES EVERY CASE AND SWEEP

set switch_study::fixed_entries {
    case1_sel_after_a_capture case2_flip_back_in_handover case3_reset_a_high
    reset_b_high reset_at_b_capture sweep_toggle sweep_flipback sweep_reset
    sweep_case1_window sweep_case2_window
}
foreach name $switch_study::fixed_entries {
    t::case switch_study.fixed_$name [list apply {{name} {
        expr {[dict get [switch_study::entry fixed $name] verdict] eq "PASS"}
    }} $name]
}
t::case switch_study.fixed_closing_line {
    lassign [switch_study::log fixed] entries closing
    set count [llength $switch_study::fixed_entries]
    expr {$closing eq [list $count 0] && [dict size $entries] == $count}
}

# MEASUREMENT ON HAND-MADE WAVEFORMS

bench_log::figure_cases switch_study known {
    known_at_limit_passes               known_at_limit              {min_ratio == 0.9 verdict eq PASS}
    known_just_under_fails              known_just_under            {shortest_ns == 4.499 verdict eq FAIL}
    known_shortest_first                known_shortest_first        {shortest_ns == 4.6}
    known_shortest_last                 known_shortest_last         {shortest_ns == 4.6}
    known_short_low_pulse               known_short_low             {shortest_ns == 1.0 verdict eq FAIL}
    known_before_first_clock_ignored    known_before_first_clock    {min_ratio == 1.0 pulses == 3 verdict eq PASS}
    known_overlap_fails                 known_overlap               {overlap == 1 overlap_ns == 0.1 min_ratio == 1.0 verdict eq FAIL}
    known_unknown_fails                 known_unknown               {unknown == 1 verdict eq FAIL}
    known_clear_while_enabled_fails     known_clear_while_enabled   {clear_while_enabled == 1 min_ratio == 1.0 verdict eq FAIL}
    known_no_pulses_fails               known_no_pulses             {pulses == 0 verdict eq FAIL}
}

# LOG READER

set switch_study::good_line "RESULT one min_ratio 1.0000 shortest_ns 5.000 at_ns 12.000 pulses 4 overlap 0 overlap_ns 0.000 clear_while_enabled 0 unknown 0 timeouts 0 PASS"

bench_log::reader_cases switch_study $switch_study::good_line {1.0000 1.OOOO}
bench_log::altered_line_cases switch_study $switch_study::good_line {
    reader_verdict_against_figures  {{min_ratio 1.0000} {min_ratio 0.8998}}  "*against its own figures*"
}
t::fails switch_study.reader_missing_entry "no result for*" {
    switch_study::entry fixed no_such_entry
}
