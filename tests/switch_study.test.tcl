# SWITCH STUDY

namespace eval switch_study {
    variable script [file join $t::root block study run.sh]
    variable dir [t::rundir switch_study]
    variable logs {}
    variable limit 0.9
    variable pattern {^RESULT (\S+) min_ratio ([0-9]+\.[0-9]{4}) shortest_ns ([0-9]+\.[0-9]{3}) at_ns ([0-9]+\.[0-9]{3}) pulses ([0-9]+) overlap ([01]) overlap_ns ([0-9]+\.[0-9]{3}) clear_while_enabled ([01]) unknown ([01]) timeouts ([0-9]+) (PASS|FAIL)$}
    variable fields {min_ratio shortest_ns at_ns pulses overlap overlap_ns clear_while_enabled unknown timeouts verdict}
}

# Entries of one testbench log as a dict by name, checked against its closing line
proc switch_study::parse {path} {
    variable pattern
    variable fields
    variable limit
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
            set values [dict create]
            foreach field $fields {
                dict set values $field [set $field]
            }
            if {[dict exists $entries $name]} {
                error "entry $name twice in $path"
            }
            set ok [expr {$pulses > 0 && $min_ratio >= $limit && !$overlap && !$clear_while_enabled
                && !$unknown && $timeouts == 0}]
            if {$ok != ($verdict eq "PASS")} {
                error "entry $name says $verdict against its own figures in $path"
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
        dict set logs $model [parse [file join $dir $model.log]]
    }
    return [dict get $logs $model]
}

proc switch_study::entry {model name} {
    set entries [lindex [log $model] 0]
    if {![dict exists $entries $name]} {
        error "no result for $name in the $model log"
    }
    return [dict get $entries $name]
}

proc switch_study::write {name text} {
    variable dir
    set path [file join $dir $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# PLAN MODEL REPRODUCES EACH CASE

t::case switch_study.plan_case1_overlap_reproduced {
    set r [switch_study::entry plan case1_sel_after_a_capture]
    expr {[dict get $r overlap] == 1 && [dict get $r min_ratio] < $switch_study::limit}
}
t::case switch_study.plan_case2_overlap_reproduced {
    set r [switch_study::entry plan case2_flip_back_in_handover]
    expr {[dict get $r overlap] == 1 && [dict get $r min_ratio] < $switch_study::limit}
}
t::case switch_study.plan_case3_short_pulse_reproduced {
    set r [switch_study::entry plan case3_reset_a_high]
    expr {[dict get $r min_ratio] < $switch_study::limit}
}
t::case switch_study.plan_case3_clear_while_enabled_reproduced {
    set r [switch_study::entry plan case3_reset_a_high]
    expr {[dict get $r clear_while_enabled] == 1}
}
t::case switch_study.plan_case1_window_reproduced {
    set r [switch_study::entry plan sweep_case1_window]
    expr {[dict get $r overlap] == 1 && [dict get $r min_ratio] < $switch_study::limit}
}
t::case switch_study.plan_case2_window_reproduced {
    set r [switch_study::entry plan sweep_case2_window]
    expr {[dict get $r overlap] == 1 && [dict get $r min_ratio] < $switch_study::limit}
}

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

t::case switch_study.known_at_limit_passes {
    set r [switch_study::entry known known_at_limit]
    expr {[dict get $r min_ratio] == 0.9 && [dict get $r verdict] eq "PASS"}
}
t::case switch_study.known_just_under_fails {
    set r [switch_study::entry known known_just_under]
    expr {[dict get $r shortest_ns] == 4.499 && [dict get $r verdict] eq "FAIL"}
}
t::case switch_study.known_shortest_first {
    expr {[dict get [switch_study::entry known known_shortest_first] shortest_ns] == 4.6}
}
t::case switch_study.known_shortest_last {
    expr {[dict get [switch_study::entry known known_shortest_last] shortest_ns] == 4.6}
}
t::case switch_study.known_short_low_pulse {
    set r [switch_study::entry known known_short_low]
    expr {[dict get $r shortest_ns] == 1.0 && [dict get $r verdict] eq "FAIL"}
}
t::case switch_study.known_before_first_clock_ignored {
    set r [switch_study::entry known known_before_first_clock]
    expr {[dict get $r min_ratio] == 1.0 && [dict get $r pulses] == 3 && [dict get $r verdict] eq "PASS"}
}
t::case switch_study.known_overlap_fails {
    set r [switch_study::entry known known_overlap]
    expr {[dict get $r overlap] == 1 && [dict get $r overlap_ns] == 0.1 && [dict get $r min_ratio] == 1.0
        && [dict get $r verdict] eq "FAIL"}
}
t::case switch_study.known_unknown_fails {
    set r [switch_study::entry known known_unknown]
    expr {[dict get $r unknown] == 1 && [dict get $r verdict] eq "FAIL"}
}
t::case switch_study.known_clear_while_enabled_fails {
    set r [switch_study::entry known known_clear_while_enabled]
    expr {[dict get $r clear_while_enabled] == 1 && [dict get $r min_ratio] == 1.0 && [dict get $r verdict] eq "FAIL"}
}
t::case switch_study.known_no_pulses_fails {
    set r [switch_study::entry known known_no_pulses]
    expr {[dict get $r pulses] == 0 && [dict get $r verdict] eq "FAIL"}
}

# LOG READER

set switch_study::good_line "RESULT one min_ratio 1.0000 shortest_ns 5.000 at_ns 12.000 pulses 4 overlap 0 overlap_ns 0.000 clear_while_enabled 0 unknown 0 timeouts 0 PASS"

t::case switch_study.reader_good {
    set path [switch_study::write good.log "$switch_study::good_line\n1 passed, 0 failed\n"]
    expr {[lindex [switch_study::parse $path] 1] eq {1 0}}
}
t::fails switch_study.reader_missing_output "no simulator output*" {
    switch_study::parse [file join $switch_study::dir absent.log]
}
t::fails switch_study.reader_garbled_figure "unparsed line*" {
    switch_study::parse [switch_study::write garbled.log \
        "[string map {1.0000 1.OOOO} $switch_study::good_line]\n1 passed, 0 failed\n"]
}
t::fails switch_study.reader_stray_line "unparsed line*" {
    switch_study::parse [switch_study::write stray.log \
        "$switch_study::good_line\nwatchdog: simulation did not finish\n"]
}
t::fails switch_study.reader_no_closing_line "no closing line*" {
    switch_study::parse [switch_study::write open.log "$switch_study::good_line\n"]
}
t::fails switch_study.reader_empty "no closing line*" {
    switch_study::parse [switch_study::write empty.log ""]
}
t::fails switch_study.reader_count_mismatch "closing line says*" {
    switch_study::parse [switch_study::write count.log "$switch_study::good_line\n2 passed, 0 failed\n"]
}
t::fails switch_study.reader_verdict_against_figures "*against its own figures*" {
    switch_study::parse [switch_study::write verdict.log \
        "[string map {{min_ratio 1.0000} {min_ratio 0.8998}} $switch_study::good_line]\n1 passed, 0 failed\n"]
}
t::fails switch_study.reader_missing_entry "no result for*" {
    switch_study::entry fixed no_such_entry
}
