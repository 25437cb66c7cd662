namespace eval bands {
    variable script [file join $t::root tests check_bands.py]
    variable template [file join $t::root tech template.tsv]
    variable rows {nwell nsdm psdm hvtp npc boundary areaid.sc}
    variable dir ""
}

proc bands::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

# Returns the exit status and the combined output of one check.
proc bands::run {gds cell {template ""}} {
    variable script
    set command [list [python] $script $gds $cell]
    if {$template ne ""} {
        lappend command --template $template
    }
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "cannot run check_bands.py: $output"
        }
        # Tcl appends its own line when a child exits non-zero.
        regsub {\n?child process exited abnormally$} $output "" output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Every row not named in failures must print ok, and each named one must match its pattern.
proc bands::expect {result status failures} {
    variable rows
    lassign $result code output
    if {$code != $status} {
        error "exit $code, expected $status: $output"
    }
    set lines [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> name rest]} {
            dict set lines $name $rest
        }
    }
    foreach name $rows {
        if {![dict exists $lines $name]} {
            error "no line for $name: $output"
        }
        set text [dict get $lines $name]
        if {[dict exists $failures $name]} {
            set pattern [dict get $failures $name]
            if {![regexp -- $pattern $text]} {
                error "$name printed '$text', expected /$pattern/"
            }
        } elseif {$text ne "ok"} {
            error "$name printed '$text', expected ok"
        }
    }
    return 1
}

# The check must stop before any band line, with a message matching the glob pattern.
proc bands::refuse {result pattern} {
    lassign $result code output
    if {$code != 2} {
        error "exit $code, expected 2: $output"
    }
    if {![string match $pattern $output]} {
        error "printed '$output', expected '$pattern'"
    }
    return 1
}

proc bands::cell {name {template ""}} {
    variable dir
    run [file join $dir $name.gds] $name $template
}

# REAL CELLS
# Run from the build once build/gds holds the generated cells. A missing file fails the case.

proc bands::real_cell {name} {
    set gds [file join $t::root build gds $name.gds]
    if {![file exists $gds]} {
        error "$gds is missing"
    }
    expect [run $gds $name] 0 {}
}

proc bands::real_cells {} {
    foreach name {ux_nand4_1 ux_and4_2} {
        t::case bands.real.$name [list bands::real_cell $name]
    }
}

# FIXTURES

set bands::dir [t::rundir bands]

t::case bands.fixtures {
    exec [bands::python] [file join $t::root tests cases bands_gds.py] $bands::dir 2>@1
    file exists [file join $bands::dir good.gds]
}

# MATCHING CELLS

t::case bands.good {
    set result [bands::cell good]
    bands::expect $result 0 {}
    regexp {(?n)^width\s+2\.300 um$} [lindex $result 1]
}

t::case bands.npc_inside {
    bands::expect [bands::cell npc_inside] 0 {}
}

# FAULTY CELLS

t::case bands.short {
    bands::expect [bands::cell short] 1 {
        nsdm {^uncovered x 2\.295\.\.2\.300 y -0\.190\.\.1\.015 \(0\.005 x 1\.205 um\)$}
    }
}

t::case bands.long {
    bands::expect [bands::cell long] 1 {
        psdm {^beyond x 2\.300\.\.2\.305 y 1\.355\.\.2\.910 \(0\.005 x 1\.555 um\)$}
    }
}

t::case bands.no_nwell {
    bands::expect [bands::cell no_nwell] 1 {
        nwell {^missing, no shapes on 64/20$}
    }
}

t::case bands.wide_boundary {
    bands::expect [bands::cell wide_boundary] 1 {
        nwell {^uncovered x 2\.490\.\.2\.950 y 1\.305\.\.2\.910 }
        nsdm {^uncovered x 2\.300\.\.2\.760 y -0\.190\.\.1\.015 }
        psdm {^uncovered x 2\.300\.\.2\.760 y 1\.355\.\.2\.910 }
        hvtp {^uncovered x 2\.300\.\.2\.760 y 1\.250\.\.2\.720 }
        npc {^uncovered x 2\.300\.\.2\.760 y 0\.975\.\.1\.345 }
        areaid.sc {^uncovered x 2\.300\.\.2\.760 y 0\.000\.\.2\.720 }
    }
}

t::case bands.shifted_boundary {
    bands::expect [bands::cell shifted_boundary] 1 {
        boundary {^uncovered x 0\.000\.\.0\.460 y 0\.000\.\.2\.720 .*, beyond x 2\.300\.\.2\.760 y 0\.000\.\.2\.720 }
    }
}

t::case bands.psdm_extra {
    bands::expect [bands::cell psdm_extra] 1 {
        psdm {^beyond x 0\.500\.\.0\.800 y 1\.100\.\.1\.355 }
    }
}

t::case bands.npc_edge {
    bands::expect [bands::cell npc_edge] 1 {
        npc {^beyond x 0\.000\.\.0\.300 y 1\.345\.\.1\.420 }
    }
}

# BAD INPUT

t::case bands.garbled_table {
    set fh [open $bands::template]
    set text [read $fh]
    close $fh
    set garbled [file join $bands::dir garbled.tsv]
    set fh [open $garbled w]
    puts -nonewline $fh [regsub -line {^(psdm\t[^\t]*\t[^\t]*\t[^\t]*)\t[^\t]*} $text {\1}]
    close $fh
    bands::refuse [bands::cell good $garbled] "*garbled.tsv:*: 7 tab-separated fields, expected 8"
}

t::case bands.missing_file {
    bands::refuse [bands::run [file join $bands::dir absent.gds] absent] \
        "*cannot read *absent.gds: No such file or directory"
}

t::case bands.missing_cell {
    bands::refuse [bands::run [file join $bands::dir good.gds] absent] \
        "*cell absent is not in *good.gds"
}

t::case bands.truncated {
    bands::refuse [bands::cell truncated] "*cannot read *truncated.gds: *end-of-file*"
}

t::case bands.not_gds {
    bands::refuse [bands::run [file join $bands::dir text.gds] text] \
        "*cannot read *text.gds: not a GDS stream"
}
