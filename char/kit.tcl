namespace eval kit {}

proc kit::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Numbers of an index_N("...") line
proc kit::index_values {line} {
    if {![regexp {index_[0-9]\s*\(\s*"([^"]*)"\s*\)} $line -> inside]} {
        error "garbled index line: [string trim $line]"
    }
    set values {}
    foreach item [split $inside ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {
            error "garbled index value \"$item\""
        }
        lappend values $item
    }
    return $values
}

proc kit::cell_text {lib cell} {
    set text [slurp $lib]
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "no cell $cell in $lib"
    }
    set end [string first "\n    cell (" $text [expr {$start + 1}]]
    if {$end < 0} {
        set end [string length $text]
    }
    return [string range $text $start $end]
}

# Slew and load axes of a kit cell's first cell_rise table
proc kit::axes {lib cell} {
    set body [cell_text $lib $cell]
    set table [string first "cell_rise" $body]
    if {$table < 0} {
        error "no cell_rise table for $cell in $lib"
    }
    set rest [string range $body $table end]
    set slews ""
    set loads ""
    foreach line [split $rest \n] {
        if {[string match *index_1* $line] && $slews eq ""} {
            set slews [index_values $line]
        } elseif {[string match *index_2* $line] && $loads eq ""} {
            set loads [index_values $line]
        }
        if {$slews ne "" && $loads ne ""} break
    }
    if {$slews eq "" || $loads eq ""} {
        error "cell_rise of $cell has no index_1 and index_2 in $lib"
    }
    return [list $slews $loads]
}

# Axes of a kit flop's constraint tables: {related constrained} from the first
# table with two axes (setup and hold), and the pulse-width axis from the first
# with one. Both kit templates put the related pin's slew first.
proc kit::constraint_axes {lib cell} {
    set body [cell_text $lib $cell]
    set pair ""
    set width ""
    foreach {-> inside} [regexp -all -inline {_constraint\s*\("[^"]*"\)\s*\{([^\}]*)\}} $body] {
        set lines [split $inside \n]
        set first [lsearch -inline $lines *index_1*]
        set second [lsearch -inline $lines *index_2*]
        if {$first eq ""} {
            error "constraint table of $cell without index_1 in $lib"
        }
        if {$second ne "" && $pair eq ""} {
            set pair [list [index_values $first] [index_values $second]]
        } elseif {$second eq "" && $width eq ""} {
            set width [index_values $first]
        }
    }
    if {$pair eq "" || $width eq ""} {
        error "$cell has no setup and pulse-width tables in $lib"
    }
    return [list {*}$pair $width]
}

# The .param lines and model files that one section of sky130.lib.spice names
proc kit::model_section {libfile section} {
    set text [slurp $libfile]
    set base [file dirname $libfile]
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".lib" && [lindex $words 1] eq $section} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$head eq ".endl"} {
            return $lines
        }
        if {$head eq ".param"} {
            lappend lines [string trim $line]
        } elseif {$head eq ".include"} {
            set path [string trim [lindex $words 1] {"'}]
            lappend lines ".include [file join $base $path]"
        }
    }
    error "no section $section in $libfile"
}
