# A bench namespace holds dir, pattern and fields, a judge proc that returns
# the verdict an entry's figures call for, and a log proc that returns a parsed
# log by its key.
namespace eval bench_log {}

# READING

# Entries of one testbench log as a dict by name, checked against its closing line
proc bench_log::parse {bench path} {
    set pattern [set ${bench}::pattern]
    set fields [set ${bench}::fields]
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
        set match [regexp -inline $pattern $line]
        if {$match ne ""} {
            set name [lindex $match 1]
            set values [dict create]
            foreach field $fields value [lrange $match 2 end] {
                dict set values $field $value
            }
            if {[dict exists $entries $name]} {
                error "entry $name twice in $path"
            }
            set verdict [dict get $values verdict]
            if {[${bench}::judge $name $values $path] != ($verdict eq "PASS")} {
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

proc bench_log::entry {bench key name} {
    set entries [lindex [${bench}::log $key] 0]
    if {![dict exists $entries $name]} {
        error "no result for $name in the $key log"
    }
    return [dict get $entries $name]
}

proc bench_log::write {bench name text} {
    set path [file join [set ${bench}::dir] $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# CASES

# One case a row: each {field operator value} of the row must hold for the entry
proc bench_log::figure_cases {bench key rows} {
    foreach {case name checks} $rows {
        t::case $bench.$case {
            set values [entry $bench $key $name]
            set ok 1
            foreach {field operator want} $checks {
                if {![::tcl::mathop::$operator [dict get $values $field] $want]} {
                    set ok 0
                }
            }
            set ok
        }
    }
}

# One case a row: the good line with its text mapped must be refused with the pattern
proc bench_log::altered_line_cases {bench good rows} {
    foreach {case map pattern} $rows {
        t::fails $bench.$case $pattern {
            parse $bench [write $bench $case.log "[string map $map $good]\n1 passed, 0 failed\n"]
        }
    }
}

# Reader cases every bench log shares, around a good RESULT line and a map that garbles it
proc bench_log::reader_cases {bench good garble} {
    t::case $bench.reader_good {
        set path [write $bench good.log "$good\n1 passed, 0 failed\n"]
        expr {[lindex [parse $bench $path] 1] eq {1 0}}
    }
    t::fails $bench.reader_missing_output "no simulator output*" {
        parse $bench [file join [set ${bench}::dir] absent.log]
    }
    altered_line_cases $bench $good [list reader_garbled_figure $garble "unparsed line*"]
    t::fails $bench.reader_stray_line "unparsed line*" {
        parse $bench [write $bench stray.log "$good\nwatchdog: simulation did not finish\n"]
    }
    t::fails $bench.reader_no_closing_line "no closing line*" {
        parse $bench [write $bench open.log "$good\n"]
    }
    t::fails $bench.reader_empty "no closing line*" {
        parse $bench [write $bench empty.log ""]
    }
    t::fails $bench.reader_count_mismatch "closing line says*" {
        parse $bench [write $bench count.log "$good\n2 passed, 0 failed\n"]
    }
}
