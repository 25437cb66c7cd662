# BLOCK RTL BENCH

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

# Entries of one bench log as a dict by name, checked against its closing line
proc block_rtl::parse {path} {
    variable pattern
    variable fields
    if {![file exists $path]} {
        error "no simulator output: $path"
    }
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh

    set entries [dict create]
    set closing ""
    foreach line $lines {
        if {$closing ne ""} {
            error "line after the closing line in $path: $line"
        }
        if {[regexp $pattern $line -> name {*}$fields]} {
            if {[dict exists $entries $name]} {
                error "entry $name twice in $path"
            }
            if {$ratio ni {1 2 4 8}} {
                error "entry $name has ratio $ratio in $path"
            }
            set limit [limit_ps $ratio]
            set shortest_ps [expr {round($shortest_ns * 1000)}]
            if {$pulses > 0 && abs($min_ratio - double($shortest_ps) / $limit) > 0.00006} {
                error "entry $name gives min_ratio $min_ratio for $shortest_ns ns at ratio $ratio in $path"
            }
            set ok [expr {$pulses > 0 && $shortest_ps >= $limit && !$overlap && !$clear_while_enabled
                && !$unknown && $timeouts == 0 && $period_errors == 0}]
            if {$ok != ($verdict eq "PASS")} {
                error "entry $name says $verdict against its own figures in $path"
            }
            set values [dict create]
            foreach field $fields {
                dict set values $field [set $field]
            }
            dict set entries $name $values
        } elseif {[regexp {^([0-9]+) passed, ([0-9]+) failed$} $line -> said_passed said_failed]} {
            set closing [list $said_passed $said_failed]
        } else {
            error "unparsed line in $path: $line"
        }
    }
    if {$closing eq ""} {
        error "no closing line in $path"
    }

    set passed 0
    set failed 0
    dict for {name values} $entries {
        if {[dict get $values verdict] eq "PASS"} {
            incr passed
        } else {
            incr failed
        }
    }
    if {[list $passed $failed] ne $closing} {
        error "closing line says [join $closing /] passed/failed, entries give $passed/$failed in $path"
    }
    return [list $entries $closing]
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
        dict set logs $binding [parse [file join $dir $binding.log]]
    }
    return [dict get $logs $binding]
}

proc block_rtl::entry {binding name} {
    set entries [lindex [log $binding] 0]
    if {![dict exists $entries $name]} {
        error "no result for $name in the $binding log"
    }
    return [dict get $entries $name]
}

proc block_rtl::write {name text} {
    variable dir
    set path [file join $dir $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Binding file with one wrapper module left out
proc block_rtl::without {wrapper} {
    set fh [open [file join $t::root block bind_ux.v]]
    set text [read $fh]
    close $fh
    if {![regexp -indices "module $wrapper \\(.*?endmodule\n" $text span]} {
        error "no module $wrapper in bind_ux.v"
    }
    return [write bind_no_$wrapper.v [string replace $text {*}$span ""]]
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

t::case block_rtl.known_at_limit_passes {
    set r [block_rtl::entry known known_at_limit]
    expr {[dict get $r shortest_ns] == 5.0 && [dict get $r verdict] eq "PASS"}
}
t::case block_rtl.known_just_under_fails {
    set r [block_rtl::entry known known_just_under]
    expr {[dict get $r shortest_ns] == 4.999 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_ratio_2_limit_is_b {
    set r [block_rtl::entry known known_ratio_2_at_limit]
    expr {[dict get $r shortest_ns] == 6.85 && [dict get $r min_ratio] == 1.0 && [dict get $r verdict] eq "PASS"}
}
t::case block_rtl.known_ratio_2_just_under_fails {
    set r [block_rtl::entry known known_ratio_2_just_under]
    expr {[dict get $r shortest_ns] == 6.849 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_shortest_first {
    expr {[dict get [block_rtl::entry known known_shortest_first] shortest_ns] == 5.2}
}
t::case block_rtl.known_shortest_last {
    expr {[dict get [block_rtl::entry known known_shortest_last] shortest_ns] == 5.2}
}
t::case block_rtl.known_short_low_fails {
    set r [block_rtl::entry known known_short_low]
    expr {[dict get $r shortest_ns] == 1.0 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_before_first_clock_ignored {
    set r [block_rtl::entry known known_before_first_clock]
    expr {[dict get $r pulses] == 3 && [dict get $r verdict] eq "PASS"}
}
t::case block_rtl.known_overlap_fails {
    set r [block_rtl::entry known known_overlap]
    expr {[dict get $r overlap] == 1 && [dict get $r overlap_ns] == 0.1 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_unknown_fails {
    set r [block_rtl::entry known known_unknown]
    expr {[dict get $r unknown] == 1 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_clear_while_enabled_fails {
    set r [block_rtl::entry known known_clear_while_enabled]
    expr {[dict get $r clear_while_enabled] == 1 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_no_pulses_fails {
    set r [block_rtl::entry known known_no_pulses]
    expr {[dict get $r pulses] == 0 && [dict get $r verdict] eq "FAIL"}
}
t::case block_rtl.known_periods_pass {
    set r [block_rtl::entry known known_periods]
    expr {[dict get $r periods] == 8 && [dict get $r period_errors] == 0 && [dict get $r verdict] eq "PASS"}
}
t::case block_rtl.known_period_off_fails {
    set r [block_rtl::entry known known_period_off]
    expr {[dict get $r periods] == 8 && [dict get $r period_errors] == 1 && [dict get $r verdict] eq "FAIL"}
}

# LOG READER

set block_rtl::good_line "RESULT one ratio 2 min_ratio 1.0000 shortest_ns 6.850 at_ns 12.000 pulses 4 overlap 0 overlap_ns 0.000 clear_while_enabled 0 unknown 0 timeouts 0 periods 8 period_errors 0 PASS"

t::case block_rtl.reader_good {
    set path [block_rtl::write good.log "$block_rtl::good_line\n1 passed, 0 failed\n"]
    expr {[lindex [block_rtl::parse $path] 1] eq {1 0}}
}
t::fails block_rtl.reader_missing_output "no simulator output*" {
    block_rtl::parse [file join $block_rtl::dir absent.log]
}
t::fails block_rtl.reader_garbled_figure "unparsed line*" {
    block_rtl::parse [block_rtl::write garbled.log \
        "[string map {6.850 6.8S0} $block_rtl::good_line]\n1 passed, 0 failed\n"]
}
t::fails block_rtl.reader_stray_line "unparsed line*" {
    block_rtl::parse [block_rtl::write stray.log \
        "$block_rtl::good_line\nwatchdog: simulation did not finish\n"]
}
t::fails block_rtl.reader_no_closing_line "no closing line*" {
    block_rtl::parse [block_rtl::write open.log "$block_rtl::good_line\n"]
}
t::fails block_rtl.reader_empty "no closing line*" {
    block_rtl::parse [block_rtl::write empty.log ""]
}
t::fails block_rtl.reader_count_mismatch "closing line says*" {
    block_rtl::parse [block_rtl::write count.log "$block_rtl::good_line\n2 passed, 0 failed\n"]
}
t::fails block_rtl.reader_bad_ratio "*has ratio 3*" {
    block_rtl::parse [block_rtl::write ratio.log \
        "[string map {{ratio 2 } {ratio 3 }} $block_rtl::good_line]\n1 passed, 0 failed\n"]
}
t::fails block_rtl.reader_min_ratio_against_shortest "*gives min_ratio*" {
    block_rtl::parse [block_rtl::write min_ratio.log \
        "[string map {{min_ratio 1.0000} {min_ratio 1.2000}} $block_rtl::good_line]\n1 passed, 0 failed\n"]
}
t::fails block_rtl.reader_verdict_against_figures "*against its own figures*" {
    block_rtl::parse [block_rtl::write verdict.log \
        "[string map {{period_errors 0} {period_errors 1}} $block_rtl::good_line]\n1 passed, 0 failed\n"]
}
t::fails block_rtl.reader_just_under_as_pass "*against its own figures*" {
    block_rtl::parse [block_rtl::write under.log \
        "[string map {{min_ratio 1.0000 shortest_ns 6.850} {min_ratio 0.9999 shortest_ns 6.849}} $block_rtl::good_line]\n1 passed, 0 failed\n"]
}
t::fails block_rtl.reader_missing_entry "no result for*" {
    block_rtl::entry ux no_such_entry
}
