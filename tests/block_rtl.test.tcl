# BLOCK RTL BENCH

source [file join $t::root tests bench_log.tcl]

namespace eval block_rtl {
    variable script [file join $t::root block tb run.sh]
    variable dir [t::rundir block_rtl]
    variable runs {}
    variable logs {}
    variable fields {ratio min_ratio shortest_ns at_ns pulses overlap overlap_ns clear_while_enabled unknown timeouts
        periods period_errors verdict}
    variable pattern {^RESULT (\S+) ratio ([0-9]+) min_ratio ([0-9]+\.[0-9]{4}) shortest_ns ([0-9]+\.[0-9]{3}) at_ns ([0-9]+\.[0-9]{3}) pulses ([0-9]+) overlap ([01]) overlap_ns ([0-9]+\.[0-9]{3}) clear_while_enabled ([01]) unknown ([01]) timeouts ([0-9]+) periods ([0-9]+) period_errors ([0-9]+) (PASS|FAIL)$}
    variable entries {
        startup
        periods_ratio_1 periods_ratio_2 periods_ratio_4 periods_ratio_8
        toggle_ratio_1 toggle_ratio_2 toggle_ratio_4 toggle_ratio_8
        flipback_ratio_1 flipback_ratio_4
        case1_sel_after_a_capture case2_flip_back_in_handover
        reset_a_high_ratio_1 reset_a_high_ratio_2 reset_a_high_ratio_4 reset_a_high_ratio_8
        reset_b_high_ratio_1 reset_b_high_ratio_8
        reset_div_8_to_1 reset_div_1_to_8
        reset_at_b_capture
        sweep_reset_ratio_1 sweep_reset_ratio_8
        sweep_case1_window sweep_case2_window
    }
    variable wrappers {cc_nand4 cc_and4 cc_mux2 cc_dly cc_dfrtp cc_dfrtn cc_inv cc_buf cc_conb}
}

# Shorter source half-period in ps: A at its ratio with clk_a at 10 ns, or B at 13.7 ns
proc block_rtl::limit_ps {ratio} {
    expr {min(5000 * $ratio, 6850)}
}

# Verdict that an entry's figures call for at its ratio
proc block_rtl::judge {name values path} {
    dict with values {}
    if {$ratio ni {1 2 4 8}} {
        error "entry $name has ratio $ratio in $path"
    }
    set limit [limit_ps $ratio]
    set shortest_ps [expr {round($shortest_ns * 1000)}]
    if {$pulses > 0 && abs($min_ratio - double($shortest_ps) / $limit) > 0.00006} {
        error "entry $name gives min_ratio $min_ratio for $shortest_ns ns at ratio $ratio in $path"
    }
    expr {$pulses > 0 && $shortest_ps >= $limit && !$overlap && !$clear_while_enabled
        && !$unknown && $timeouts == 0 && $period_errors == 0}
}

# Compiles and runs the bench once for a binding; returns "" or the failure
proc block_rtl::run {binding} {
    variable script
    variable dir
    variable runs
    if {![dict exists $runs $binding]} {
        set start [clock milliseconds]
        if {[catch {exec sh $script $binding $dir 2>@1} output]} {
            dict set runs $binding [list 1 $output]
        } else {
            dict set runs $binding [list 0 ""]
        }
        puts "# $binding run took [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    }
    return [dict get $runs $binding]
}

proc block_rtl::log {binding} {
    variable dir
    variable logs
    lassign [run $binding] status output
    if {$status} {
        error "bench with $binding failed to run: [string range $output end-600 end]"
    }
    if {![dict exists $logs $binding]} {
        dict set logs $binding [bench_log::parse block_rtl [file join $dir $binding.log]]
    }
    return [dict get $logs $binding]
}

interp alias {} block_rtl::entry {} bench_log::entry block_rtl

# Binding file with one wrapper module left out
proc block_rtl::without {wrapper} {
    set fh [open [file join $t::root block bind_ux.v]]
    set text [read $fh]
    close $fh
    if {![regexp -indices "module $wrapper \\(.*?endmodule\n" $text span]} {
        error "no module $wrapper in bind_ux.v"
    }
    return [bench_log::write block_rtl bind_no_$wrapper.v [string replace $text {*}$span ""]]
}

# EVERY ENTRY PASSES WITH BOTH BINDINGS

foreach binding {ux hd} {
    foreach name $block_rtl::entries {
        t::case block_rtl.${binding}_$name [list apply {{binding name} {
            expr {[dict get [block_rtl::entry $binding $name] verdict] eq "PASS"}
        }} $binding $name]
    }
    t::case block_rtl.${binding}_closing_line [list apply {{binding} {
        lassign [block_rtl::log $binding] entries closing
        set count [llength $block_rtl::entries]
        expr {$closing eq [list $count 0] && [dict size $entries] == $count}
    }} $binding]
}

t::case block_rtl.startup_checks_periods {
    set r [block_rtl::entry ux startup]
    expr {[dict get $r ratio] == 8 && [dict get $r periods] >= 8}
}
t::case block_rtl.ratio_entries_check_periods {
    set ok 1
    foreach ratio {1 2 4 8} {
        if {[dict get [block_rtl::entry ux periods_ratio_$ratio] periods] < 24} {
            set ok 0
        }
    }
    set ok
}

# RTL DEPENDS ON THE BINDING

t::case block_rtl.no_binding_fails_to_compile {
    lassign [block_rtl::run none] status output
    set missing 1
    foreach wrapper $block_rtl::wrappers {
        if {![string match "*Unknown module type: $wrapper*" $output]} {
            set missing 0
        }
    }
    expr {$status != 0 && $missing && ![file exists [file join $block_rtl::dir none.log]]}
}
foreach wrapper $block_rtl::wrappers {
    t::case block_rtl.missing_${wrapper}_fails_to_compile [list apply {{wrapper} {
        set path [block_rtl::without $wrapper]
        set status [catch {exec sh $block_rtl::script $path $block_rtl::dir 2>@1} output]
        set others 0
        foreach other $block_rtl::wrappers {
            if {$other ne $wrapper && [string match "*Unknown module type: $other*" $output]} {
                incr others
            }
        }
        expr {$status != 0 && [string match "*Unknown module type: $wrapper*" $output] && $others == 0}
    }} $wrapper]
}

# MEASUREMENT ON HAND-MADE WAVEFORMS

bench_log::figure_cases block_rtl known {
    known_at_limit_passes               known_at_limit              {shortest_ns == 5.0 verdict eq PASS}
    known_just_under_fails              known_just_under            {shortest_ns == 4.999 verdict eq FAIL}
    known_ratio_2_limit_is_b            known_ratio_2_at_limit      {shortest_ns == 6.85 min_ratio == 1.0 verdict eq PASS}
    known_ratio_2_just_under_fails      known_ratio_2_just_under    {shortest_ns == 6.849 verdict eq FAIL}
    known_shortest_first                known_shortest_first        {shortest_ns == 5.2}
    known_shortest_last                 known_shortest_last         {shortest_ns == 5.2}
    known_short_low_fails               known_short_low             {shortest_ns == 1.0 verdict eq FAIL}
    known_before_first_clock_ignored    known_before_first_clock    {pulses == 3 verdict eq PASS}
    known_overlap_fails                 known_overlap               {overlap == 1 overlap_ns == 0.1 verdict eq FAIL}
    known_unknown_fails                 known_unknown               {unknown == 1 verdict eq FAIL}
    known_clear_while_enabled_fails     known_clear_while_enabled   {clear_while_enabled == 1 verdict eq FAIL}
    known_no_pulses_fails               known_no_pulses             {pulses == 0 verdict eq FAIL}
    known_periods_pass                  known_periods               {periods == 8 period_errors == 0 verdict eq PASS}
    known_period_off_fails              known_period_off            {periods == 8 period_errors == 1 verdict eq FAIL}
}

# LOG READER

set block_rtl::good_line "RESULT one ratio 2 min_ratio 1.0000 shortest_ns 6.850 at_ns 12.000 pulses 4 overlap 0 overlap_ns 0.000 clear_while_enabled 0 unknown 0 timeouts 0 periods 8 period_errors 0 PASS"

bench_log::reader_cases block_rtl $block_rtl::good_line {6.850 6.8S0}
bench_log::altered_line_cases block_rtl $block_rtl::good_line {
    reader_bad_ratio                    {{ratio 2 } {ratio 3 }}                     "*has ratio 3*"
    reader_min_ratio_against_shortest   {{min_ratio 1.0000} {min_ratio 1.2000}}     "*gives min_ratio*"
    reader_verdict_against_figures      {{period_errors 0} {period_errors 1}}       "*against its own figures*"
    reader_just_under_as_pass           {{min_ratio 1.0000 shortest_ns 6.850} {min_ratio 0.9999 shortest_ns 6.849}} "*against its own figures*"
}
t::fails block_rtl.reader_missing_entry "no result for*" {
    block_rtl::entry ux no_such_entry
}
