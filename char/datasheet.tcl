# Usage: tclsh char/datasheet.tcl page CELL ...
#        tclsh char/datasheet.tcl reference HD_CELL ...
# page writes doc/datasheets/CELL.md and CELL.png, reference writes doc/hd_reference.md.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here liberty.tcl]
source [file join $here spice.tcl]
source [file join $root tests widths.tcl]

namespace eval datasheet {
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable middle {3 3}                   ;# slew and load indices, from 0
    variable check_point {2 3}
    variable constraint_point {0 0}         ;# related and constrained slew indices
    variable figures {cell_rise cell_fall rise_transition fall_transition}
    variable texts {}                       ;# library path -> text
    variable cells {}                       ;# library path -> cell -> parsed group
    variable page_limit 70                  ;# lines, one printed page
    variable names {
        nand4 "four-input NAND gate"
        and4 "four-input AND gate"
        clkmux2 "two-input clock multiplexer"
        dly4 "delay buffer"
        clkinv "clock inverter"
        clkbuf "clock buffer"
    }
    variable supply_uses {
        VPWR "Power"
        VGND "Ground"
        VPB "Nwell bias, tied to VPWR by the row's tap cells"
        VNB "Pwell bias, tied to VGND by the row's tap cells"
    }
}

# LIBERTY READER

proc datasheet::library_text {path} {
    variable texts
    if {![dict exists $texts $path]} {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set fh [open $path]
        dict set texts $path [read $fh]
        close $fh
    }
    return [dict get $texts $path]
}

proc datasheet::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
}

proc datasheet::unquote {token} {
    if {[string index $token 0] eq "\""} {
        return [string range $token 1 end-1]
    }
    return $token
}

# One group, NAME (ARGS) { ... }, from the token at position. Returns a dict
# of type, args, attributes (name -> value) and groups (list of such dicts).
proc datasheet::parse_group {tokens position_name} {
    upvar 1 $position_name position
    set count [llength $tokens]
    set type [lindex $tokens $position]
    if {[lindex $tokens [incr position]] ne "("} {
        error "garbled Liberty: expected ( after $type"
    }
    set args {}
    while {[set token [lindex $tokens [incr position]]] ne ")"} {
        if {$position >= $count} {
            error "garbled Liberty: unclosed ( after $type"
        }
        if {$token ne ","} {
            lappend args [unquote $token]
        }
    }
    if {[lindex $tokens [incr position]] ne "\{"} {
        error "garbled Liberty: expected \{ after $type ([join $args])"
    }
    incr position
    set attributes {}
    set groups {}
    while {1} {
        if {$position >= $count} {
            error "garbled Liberty: unclosed group $type ([join $args])"
        }
        set name [lindex $tokens $position]
        set next [lindex $tokens [expr {$position + 1}]]
        if {$name eq "\}"} {
            incr position
            break
        } elseif {$next eq ":"} {
            dict set attributes $name [unquote [lindex $tokens [expr {$position + 2}]]]
            incr position 3
            if {[lindex $tokens $position] eq ";"} {
                incr position
            }
        } elseif {$next eq "("} {
            # A complex attribute, such as values (...), has no body
            set close [lsearch -exact -start $position $tokens ")"]
            if {$close < 0} {
                error "garbled Liberty: unclosed ( after $name"
            }
            if {[lindex $tokens [expr {$close + 1}]] eq "\{"} {
                lappend groups [parse_group $tokens position]
            } else {
                set values {}
                foreach token [lrange $tokens [expr {$position + 2}] [expr {$close - 1}]] {
                    if {$token ne ","} {
                        lappend values [unquote $token]
                    }
                }
                dict set attributes $name $values
                set position [expr {$close + 1}]
                if {[lindex $tokens $position] eq ";"} {
                    incr position
                }
            }
        } else {
            error "garbled Liberty near \"$name $next\" in $type ([join $args])"
        }
    }
    return [dict create type $type args $args attributes $attributes groups $groups]
}

proc datasheet::subgroups {group type} {
    return [lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} continue
        set child
    }]
}

proc datasheet::attribute {group name} {
    set attributes [dict get $group attributes]
    if {![dict exists $attributes $name]} {
        error "[dict get $group type] ([join [dict get $group args]]) has no $name"
    }
    return [dict get $attributes $name]
}

proc datasheet::number {text} {
    set text [string trim $text]
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]} {
        error "garbled value \"$text\""
    }
    return $text
}

proc datasheet::numbers {text} {
    return [lmap item [split $text ,] {number $item}]
}

proc datasheet::kit_cell {path cell} {
    variable cells
    if {[dict exists $cells $path $cell]} {
        return [dict get $cells $path $cell]
    }
    set text [library_text $path]
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)" $text found]} {
        error "no cell $cell in $path"
    }
    set start [lindex $found 0]
    set end end
    if {[regexp -indices -start [expr {$start + 4}] {\mcell\s*\(} $text next]} {
        set end [expr {[lindex $next 0] - 1}]
    }
    set position 0
    set group [parse_group [tokens [string range $text $start $end]] position]
    dict set cells $path $cell $group
    return $group
}

# Template name -> its variables, from the library head
proc datasheet::templates {path} {
    set text [library_text $path]
    set end end
    if {[regexp -indices {\mcell\s*\(} $text first]} {
        set end [lindex $first 0]
    }
    set pattern {(?:lu_table|power_lut)_template\s*\(\s*"?([^")\s]+)"?\s*\)\s*\{([^\}]*)\}}
    set result {}
    foreach {- name body} [regexp -all -inline $pattern [string range $text 0 $end]] {
        set variables {}
        foreach key {variable_1 variable_2} {
            if {[regexp "$key\\s*:\\s*\"?(\\w+)\"?" $body -> variable]} {
                lappend variables $variable
            }
        }
        dict set result $name $variables
    }
    return $result
}

# One table of the timing or internal_power group of a cell's output that
# belongs to the related pin: a dict of index_1, index_2, rows (lists of
# numbers) and variables (the template's variable_1 and variable_2)
proc datasheet::kit_table {path cell related when kind name {sense ""}} {
    set group [kit_cell $path $cell]
    set outputs [lmap pin [subgroups $group pin] {
        if {[attribute $pin direction] ne "output"} continue
        set pin
    }]
    if {[llength $outputs] != 1} {
        error "$cell in $path has [llength $outputs] outputs, expected one"
    }
    set arcs [lmap arc [subgroups [lindex $outputs 0] $kind] {
        if {[attribute $arc related_pin] ne $related} continue
        set arc
    }]
    if {[llength $arcs] > 1} {
        set matched [lmap arc $arcs {
            if {![dict exists [dict get $arc attributes] when] || [attribute $arc when] ne $when} continue
            set arc
        }]

        # The kit splits some arcs by sense instead of by state
        if {[llength $matched] == 0 && $sense ne ""} {
            set matched [lmap arc $arcs {
                if {![dict exists [dict get $arc attributes] timing_sense] || [attribute $arc timing_sense] ne $sense} continue
                set arc
            }]
        }
        set arcs $matched
    }
    if {[llength $arcs] != 1} {
        error "$cell in $path has [llength $arcs] $kind groups for $related when $when, expected one"
    }
    set tables [subgroups [lindex $arcs 0] $name]
    if {[llength $tables] != 1} {
        error "$cell in $path has no single $name table for $related"
    }
    set table [lindex $tables 0]
    set template [lindex [dict get $table args] 0]
    set known [templates $path]
    if {![dict exists $known $template]} {
        error "no template $template in $path"
    }
    set slews [numbers [lindex [attribute $table index_1] 0]]
    set loads [numbers [lindex [attribute $table index_2] 0]]
    set rows [lmap row [attribute $table values] {numbers $row}]
    if {[llength $rows] != [llength $slews]} {
        error "$name of $cell for $related has [llength $rows] rows for [llength $slews] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            error "$name of $cell for $related has a row of [llength $row] for [llength $loads] index_2 values"
        }
    }
    return [dict create index_1 $slews index_2 $loads rows $rows variables [dict get $known $template]]
}

# {slew load value} of a kit table at a slew index and a load index
proc datasheet::lookup {table slew_index load_index} {
    lassign [dict get $table variables] first second
    if {[string match *transition* $first] && [string match *capacitance* $second]} {
        set row $slew_index
        set column $load_index
        set slews [dict get $table index_1]
        set loads [dict get $table index_2]
    } elseif {[string match *capacitance* $first] && [string match *transition* $second]} {
        set row $load_index
        set column $slew_index
        set slews [dict get $table index_2]
        set loads [dict get $table index_1]
    } else {
        error "table axes $first and $second are not a slew and a load"
    }
    if {$slew_index < 0 || $slew_index >= [llength $slews] || $load_index < 0 || $load_index >= [llength $loads]} {
        error "point ($slew_index, $load_index) is outside a [llength $slews] x [llength $loads] table"
    }
    return [list [lindex $slews $slew_index] [lindex $loads $load_index] [lindex [dict get $table rows] $row $column]]
}

proc datasheet::kit_pin {path cell pin} {
    foreach group [subgroups [kit_cell $path $cell] pin] {
        if {[lindex [dict get $group args] 0] eq $pin} {
            return $group
        }
    }
    error "no pin $pin of $cell in $path"
}

proc datasheet::kit_leakage {path cell} {
    set group [kit_cell $path $cell]
    set values [lmap state [subgroups $group leakage_power] {number [attribute $state value]}]
    if {[llength $values] == 0} {
        return [number [attribute $group cell_leakage_power]]
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# One constraint table of an input pin, from its timing group of the type
# (setup_rising, min_pulse_width) related to the pin given: a dict of index_1,
# index_2 (empty for a pulse width), rows and variables
proc datasheet::kit_constraint {path cell pin related type name} {
    set groups [kit_constraint_groups $path $cell $pin $related $type]
    if {[llength $groups] != 1} {
        error "$cell in $path has [llength $groups] $type groups on $pin for $related, expected one"
    }
    set tables [subgroups [lindex $groups 0] $name]
    if {[llength $tables] != 1} {
        error "$cell in $path has no single $name table for $type on $pin"
    }
    set table [lindex $tables 0]
    set template [lindex [dict get $table args] 0]
    set known [templates $path]
    if {![dict exists $known $template]} {
        error "no template $template in $path"
    }
    set first [numbers [lindex [attribute $table index_1] 0]]
    set second {}
    if {[dict exists [dict get $table attributes] index_2]} {
        set second [numbers [lindex [attribute $table index_2] 0]]
    }
    set rows [lmap row [attribute $table values] {numbers $row}]
    set shape [expr {[llength $second] ? [llength $first] : 1}]
    set width [expr {[llength $second] ? [llength $second] : [llength $first]}]
    if {[llength $rows] != $shape} {
        error "$name of $type on $pin of $cell has [llength $rows] rows, expected $shape"
    }
    foreach row $rows {
        if {[llength $row] != $width} {
            error "$name of $type on $pin of $cell has a row of [llength $row] for $width index values"
        }
    }
    return [dict create index_1 $first index_2 $second rows $rows variables [dict get $known $template]]
}

proc datasheet::kit_constraint_groups {path cell pin related type} {
    return [lmap arc [subgroups [kit_pin $path $cell $pin] timing] {
        set attributes [dict get $arc attributes]
        if {![dict exists $attributes timing_type] || [dict get $attributes timing_type] ne $type} continue
        if {[attribute $arc related_pin] ne $related} continue
        set arc
    }]
}

# Value of a constraint table at a related slew and, for a two-way table, a
# constrained slew. Returns - when the kit has no such table or its axes miss
# the point.
proc datasheet::kit_constraint_value {path cell pin related type name slews} {
    set groups [kit_constraint_groups $path $cell $pin $related $type]
    if {[llength $groups] == 0 || ([llength $groups] == 1 && [llength [subgroups [lindex $groups 0] $name]] == 0)} {
        return -
    }
    set table [kit_constraint $path $cell $pin $related $type $name]
    set axes [list [dict get $table index_1]]
    if {[llength [dict get $table index_2]]} {
        lappend axes [dict get $table index_2]
    }
    if {[llength $axes] != [llength $slews]} {
        error "$name of $type on $pin of $cell has [llength $axes] axes, not [llength $slews]"
    }
    set indices {}
    foreach axis $axes slew $slews {
        set found -1
        for {set i 0} {$i < [llength $axis]} {incr i} {
            if {abs([lindex $axis $i] - $slew) <= 1e-4 * $slew} {
                set found $i
            }
        }
        if {$found < 0} {
            return -
        }
        lappend indices $found
    }
    if {[llength $indices] == 1} {
        return [lindex [dict get $table rows] 0 [lindex $indices 0]]
    }
    return [lindex [dict get $table rows] {*}$indices]
}

# Energy of one rising or falling edge on an input pin, at a slew index
proc datasheet::kit_input_energy {path cell pin name slew} {
    set groups [subgroups [kit_pin $path $cell $pin] internal_power]
    if {[llength $groups] != 1} {
        error "$pin of $cell in $path has [llength $groups] internal_power groups, expected one"
    }
    set tables [subgroups [lindex $groups 0] $name]
    if {[llength $tables] != 1} {
        error "$pin of $cell in $path has no single $name table"
    }
    set table [lindex $tables 0]
    set axis [numbers [lindex [attribute $table index_1] 0]]
    set values [numbers [lindex [attribute $table values] 0]]
    foreach point $axis value $values {
        if {abs($point - $slew) <= 1e-4 * $slew} {
            return $value
        }
    }
    error "$name of $pin of $cell has no point at $slew ns"
}

# RESULTS

proc datasheet::read_result {root corner cell} {
    set path [file join $root build char $corner $cell result.tcl]
    if {[file readable $path]} {
        set fh [open $path]
        set text [read $fh]
        close $fh
        if {![string is list $text] || [llength $text] % 2 != 0} {
            error "garbled result $path"
        }
    }
    return [liberty::read_result $root $corner $cell]
}

proc datasheet::point_value {result values slew_index load_index} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "[dict get $result cell] table has [llength $values] values for [llength $slews] x [llength $loads]"
    }
    if {$slew_index < 0 || $slew_index >= [llength $slews] || $load_index < 0 || $load_index >= [llength $loads]} {
        error "point ($slew_index, $load_index) is outside the [dict get $result cell] tables"
    }
    return [number [lindex $values [expr {$slew_index * [llength $loads] + $load_index}]]]
}

# Slew and load of a point, from a result's own axes
proc datasheet::point_axes {result point} {
    lassign $point slew_index load_index
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    if {$slew_index < 0 || $slew_index >= [llength $slews] || $load_index < 0 || $load_index >= [llength $loads]} {
        error "point ($slew_index, $load_index) is outside the [dict get $result cell] axes"
    }
    return [list [number [lindex $slews $slew_index]] [number [lindex $loads $load_index]]]
}

proc datasheet::result_arc {result pin} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc related] eq $pin} {
            return $arc
        }
    }
    error "no arc from $pin in the result of [dict get $result cell] at [dict get $result corner]"
}

# The arc of another result with the same related pin and side state
proc datasheet::matching_arc {result arc} {
    set pin [dict get $arc related]
    set when [dict get $arc when]
    foreach other [dict get $result arcs] {
        if {[dict get $other related] eq $pin && [dict get $other when] eq $when} {
            return $other
        }
    }
    error "no arc from $pin when \"$when\" in the result of [dict get $result cell] at [dict get $result corner]"
}

# Figures of one arc at one point
proc datasheet::result_figures {result arc point} {
    variable figures
    set values {}
    foreach name [concat $figures rise_power fall_power] {
        if {![dict exists $arc $name]} {
            error "arc from [dict get $arc related] of [dict get $result cell] at [dict get $result corner] has no $name"
        }
        dict set values $name [point_value $result [dict get $arc $name] {*}$point]
    }
    return $values
}

# The kit's figures at the same point, whose axes must be the characterised ones
proc datasheet::kit_figures {result arc point} {
    variable figures
    set path [project::kit_lib [dict get $result corner]]
    set cell [dict get $result reference]
    set pin [dict get $arc related]
    lassign [point_axes $result $point] slew load
    set values {}
    foreach name [concat $figures rise_power fall_power] {
        set kind [expr {$name in $figures ? "timing" : "internal_power"}]
        set table [kit_table $path $cell $pin [dict get $arc when] $kind $name [dict get $arc sense]]
        lassign [lookup $table {*}$point] kit_slew kit_load value
        if {abs($kit_slew - $slew) > 1e-4 * $slew || abs($kit_load - $load) > 1e-4 * $load} {
            error "$name of $cell is at $kit_slew ns, $kit_load pF in the kit, not at $slew ns, $load pF"
        }
        dict set values $name $value
    }
    return $values
}

# Supply energy over one output cycle from the internal energy of its two
# edges. Our runs take the load's C V^2 off the rising edge and the kit takes
# half off each edge, so either sum is short of it once.
proc datasheet::cycle_energy {result point internal} {
    lassign [point_axes $result $point] - load
    set vdd [number [dict get $result vdd]]
    return [expr {$internal + $load * $vdd * $vdd}]
}

proc datasheet::mean_leakage {result} {
    set values [lmap state [dict get $result leakage] {number [lindex $state 1]}]
    if {[llength $values] == 0} {
        error "no leakage states in the result of [dict get $result cell] at [dict get $result corner]"
    }
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# ngspice version from the banner of a run's logs
proc datasheet::simulator {root result} {
    set dir [file join $root build char [dict get $result corner] [dict get $result cell]]
    foreach path [lsort [glob -nocomplain -directory $dir *.log */*.log]] {
        set fh [open $path]
        set text [read $fh]
        close $fh
        if {[regexp {ngspice-(\S+)\s+done} $text -> version]} {
            return "ngspice $version"
        }
    }
    error "no ngspice log beside the result in $dir"
}

proc datasheet::commit {root} {
    set hash [exec git -C $root rev-parse --short HEAD]
    set changed [exec git -C $root status --porcelain -- char cells tech signoff :!char/datasheet.tcl]
    if {$changed eq ""} {
        return "commit $hash"
    }
    set dirs {}
    foreach line [split $changed \n] {
        set path [lindex [split [string trim [string range $line 3 end] {"}] /] 0]
        if {$path ni $dirs} {
            lappend dirs $path
        }
    }
    return "commit $hash, with uncommitted changes in [join [lmap dir [lsort $dirs] {format %s/ $dir}] ", "]"
}

# LEF

proc datasheet::lef_pins {path macro} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set inside 0
    set pin ""
    set pins {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO { set inside [expr {[lindex $words 1] eq $macro}] }
            PIN {
                if {$inside} {
                    set pin [lindex $words 1]
                    dict set pins $pin direction ""
                }
            }
            DIRECTION {
                if {$inside && $pin ne ""} {
                    dict set pins $pin direction [string tolower [lindex $words 1]]
                }
            }
            END {
                if {[lindex $words 1] eq $pin} {
                    set pin ""
                } elseif {[lindex $words 1] eq $macro} {
                    set inside 0
                }
            }
        }
    }
    if {[dict size $pins] == 0} {
        error "no pins of $macro in $path"
    }
    return $pins
}

proc datasheet::cell_lef {root cell} {
    set paths [glob -nocomplain [file join $root cells * $cell.lef]]
    if {[llength $paths] != 1} {
        error "expected one committed LEF for $cell, found [llength $paths]"
    }
    return [lindex $paths 0]
}

proc datasheet::kit_lef {} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
}

# PICTURE

# Drawn bottom layer first; contacts are solid and labels are drawn last, so
# a pin label on a contact stays readable.
proc datasheet::render {gds png} {
    set script {
import sys
import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
scale = 150  # pixels per um
layers = [
    ("nwell", "64/20", 0xb08000, 1, 1),
    ("diff", "65/20", 0x00a000, 5, 1),
    ("poly", "66/20", 0xd00000, 9, 1),
    ("li1", "67/20", 0x2040ff, 3, 1),
    ("licon", "66/44", 0xa8a8a8, 0, 1),
    ("mcon", "67/44", 0xff8000, 0, 1),
    ("met1", "68/20", 0x8000ff, 1, 1),
    ("li1 labels", "67/5", 0x000000, 1, 1),
    ("met1 labels", "68/5", 0x000000, 1, 1),
]
view = lay.LayoutView()
for key, value in [("background-color", "#ffffff"), ("grid-visible", "false"),
                   ("text-visible", "true"), ("apply-text-trans", "false"),
                   ("default-font-size", "2"), ("text-color", "#000000"), ("text-font", "0")]:
    view.set_config(key, value)
view.load_layout(gds, False)
view.clear_layers()
for name, source, colour, pattern, width in layers:
    node = lay.LayerProperties()
    node.source = source
    node.name = name
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = pattern
    node.width = width
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.1, 0.1)
view.save_image_with_options(png, round(box.width() * scale), round(box.height() * scale),
                             0, 0, 0, box, False)
}
    if {![file readable $gds]} {
        error "no GDS $gds"
    }
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    file mkdir [file dirname $png]
    exec $python - $gds $png << $script 2>@1
    if {![file exists $png]} {
        error "no picture written to $png"
    }
}

# MARKDOWN

proc datasheet::table {header rows} {
    set lines [list "| [join $header " | "] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row " | "] |"
    }
    return $lines
}

proc datasheet::pretty {function} {
    return [string map {& " & " | " | "} $function]
}

proc datasheet::side_text {when} {
    set high {}
    set low {}
    foreach term [split $when &] {
        if {[string index $term 0] eq "!"} {
            lappend low [string range $term 1 end]
        } else {
            lappend high $term
        }
    }
    set parts {}
    foreach {pins level} [list $high high $low low] {
        if {[llength $pins] == 1} {
            lappend parts "$pins $level"
        } elseif {[llength $pins] > 1} {
            lappend parts "[join [lrange $pins 0 end-1] ", "] and [lindex $pins end] $level"
        }
    }
    return [join $parts ", "]
}

# Ours / hd on our bench / the kit's tables, in one entry
proc datasheet::triple {format values} {
    return [join [lmap value $values {$format $value}] " / "]
}

proc datasheet::ps {value} { format %.1f [expr {$value * 1e3}] }
proc datasheet::fj {value} { format %.2f [expr {$value * 1e3}] }
proc datasheet::ff {value} { format %.2f [expr {$value * 1e3}] }
proc datasheet::nw {value} { format %.3g $value }

proc datasheet::write_file {path lines} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# DATASHEET PAGE

proc datasheet::read_results {root cell} {
    variable corners
    set results {}
    foreach corner $corners {
        set ours [read_result $root $corner $cell]
        set hd [read_result $root $corner [dict get $ours reference]]
        foreach key {slews loads related constrained widths} {
            if {[dict exists $ours $key] && [dict get $hd $key] ne [dict get $ours $key]} {
                error "$cell and [dict get $hd cell] were characterised on different axes at $corner"
            }
        }
        dict set results $corner [list $ours $hd]
    }
    return $results
}

proc datasheet::fit {cell lines} {
    variable page_limit
    if {[llength $lines] > $page_limit} {
        error "the page of $cell has [llength $lines] lines, more than $page_limit"
    }
    return $lines
}

proc datasheet::arc_label {arc output} {
    set label "[dict get $arc related] to $output"
    if {[dict get $arc when] ne ""} {
        append label " with [side_text [dict get $arc when]]"
    }
    return $label
}

# One row per arc of one corner
proc datasheet::arc_rows {ours hd point} {
    variable figures
    lassign [point_axes $ours $point] slew load
    set rows {}
    foreach arc [dict get $ours arcs] {
        set hd_arc [matching_arc $hd $arc]
        set sources [list [result_figures $ours $arc $point] [result_figures $hd $hd_arc $point] \
            [kit_figures $hd $hd_arc $point]]
        set row [list [arc_label $arc [dict get $ours output]] [dict get $ours corner] \
            [format %.4g $slew] [format %.3g [expr {$load * 1e3}]]]
        foreach name $figures {
            lappend row [triple ps [lmap values $sources {dict get $values $name}]]
        }
        set energies [lmap values $sources result [list $ours $hd $hd] {
            cycle_energy $result $point [expr {[dict get $values rise_power] + [dict get $values fall_power]}]
        }]
        lappend row [triple fj $energies]
        lappend rows $row
    }
    return $rows
}

# Title, widths, layout picture and port table, shared by every page
proc datasheet::front_lines {root cell hd provenance intro uses results} {
    variable corners
    variable supply_uses
    set typical_corner [lindex $corners 0]
    lassign [dict get $results $typical_corner] typical typical_hd
    set lef [cell_lef $root $cell]
    set ports [lef_pins $lef $cell]
    set hd_ports [lef_pins [kit_lef] $hd]
    if {[lsort [dict keys $ports]] ne [lsort [dict keys $hd_ports]]} {
        error "$cell has pins [lsort [dict keys $ports]] and $hd has [lsort [dict keys $hd_ports]]"
    }
    set width [lindex [widths::size $lef $cell] 0]
    set hd_width [lindex [widths::size [kit_lef] $hd] 0]
    set inputs [expr {[dict exists $typical inputs] ? [dict get $typical inputs] : {}}]
    if {[dict exists $typical outputs]} {
        set outputs [lmap row [dict get $typical outputs] {lindex $row 0}]
    } else {
        set outputs [list [dict get $typical output]]
    }
    set kit_path [project::kit_lib $typical_corner]

    set lines [list "<!-- Generated by `tclsh char/datasheet.tcl page $cell` at $provenance. Edit the generator, not this page. -->" ""]
    lappend lines "# $cell" "" $intro ""
    lappend lines {*}[table {Cell {Width (um)} {Width (sites)}} [list \
        [list $cell [format %.3f $width] [widths::sites $width]] \
        [list $hd [format %.3f $hd_width] [widths::sites $hd_width]]]] ""
    lappend lines "!\[Layout of $cell\]($cell.png)" ""
    lappend lines "The picture is drawn from build/gds/$cell.gds. Diffusion is hatched green, poly hatched red, li1 dotted blue and met1 outlined in purple. Licon contacts are grey, mcon contacts orange and the nwell is outlined in brown." ""

    # Ports
    lappend lines "## Ports" ""
    set rows {}
    foreach pin [concat $inputs $outputs VPWR VGND VPB VNB] {
        if {![dict exists $ports $pin]} {
            error "$cell has no pin $pin in $lef"
        }
        set purpose [expr {[dict exists $uses $pin] ? [dict get $uses $pin] : [dict get $supply_uses $pin]}]
        set row [list $pin [dict get $ports $pin direction] $purpose]
        if {$pin in $inputs} {
            foreach result [list $typical $typical_hd] {
                lassign [dict get $result capacitance $pin] rise fall
                lappend row "[ff [number $rise]] / [ff [number $fall]]"
            }
            set kit [kit_pin $kit_path $hd $pin]
            lappend row "[ff [number [attribute $kit rise_capacitance]]] / [ff [number [attribute $kit fall_capacitance]]]"
        } else {
            lappend row "" "" ""
        }
        lappend rows $row
    }
    lappend lines {*}[table [list Port Direction Function "Capacitance at tt, rise / fall (fF)" \
        "$hd, our bench" "$hd, kit tables"] $rows] ""
    return $lines
}

# Where the figures come from and which point the tables give
proc datasheet::source_text {root cell hd provenance results extra} {
    variable corners
    variable middle
    set versions {}
    foreach corner $corners {
        foreach result [dict get $results $corner] {
            set version [simulator $root $result]
            if {$version ni $versions} {
                lappend versions $version
            }
        }
    }
    lassign [dict get $results [lindex $corners 0]] typical
    lassign $middle slew_index load_index
    set shape "[llength [dict get $typical slews]] x [llength [dict get $typical loads]]"
    return "The figures for $cell and for $hd on our bench come from `make char` at $provenance. That target runs char/char.tcl, which simulates the signoff-extracted netlist of each cell (build/extracted/CELL.spice) with [join $versions " and "]$extra. Our runs share the axes of the kit's Liberty (sky130_fd_sc_hd__CORNER.lib), so its own tables are read at the same points. Each arc is given at the middle point of the $shape slew and load axes (slew index $slew_index and load index $load_index, counted from 0), and the full tables are in our Liberty (lib/uxen__CORNER.lib). Where an entry holds three figures, they are for $cell, for $hd on our bench and from the kit's tables, in that order."
}

proc datasheet::page {root cell} {
    set results [read_results $root $cell]
    set lines [page_lines $root $cell $results]
    render [file join $root build gds $cell.gds] [file join $root doc datasheets $cell.png]
    write_file [file join $root doc datasheets $cell.md] $lines
}

proc datasheet::page_lines {root cell results} {
    variable corners
    variable middle
    variable names
    lassign [dict get $results [lindex $corners 0]] typical
    if {[dict exists $typical kind] && [dict get $typical kind] eq "sequential"} {
        return [fit $cell [flop_lines $root $cell $results]]
    }
    if {[dict exists $typical kind] && [dict get $typical kind] eq "tie"} {
        return [fit $cell [tie_lines $root $cell $results]]
    }
    set hd [dict get $typical reference]
    set output [dict get $typical output]
    set function [file tail [file dirname [cell_lef $root $cell]]]
    set name [expr {[dict exists $names $function] ? [dict get $names $function] : "$function cell"}]
    set equation "$output = [pretty [dict get $typical function]]"
    set provenance [commit $root]

    set uses [dict create $output "Output, $equation"]
    foreach pin [dict get $typical inputs] {
        dict set uses $pin "Logic input"
    }
    set intro "$cell is a $name, $equation. Its hd counterpart is $hd, whose pin names it keeps."
    set lines [front_lines $root $cell $hd $provenance $intro $uses $results]

    # Method
    lappend lines "## Characterisation" ""
    lappend lines [source_text $root $cell $hd $provenance $results ""] ""
    lappend lines "Delay is taken from 50 % of the input to 50 % of the output, and slew between 20 % and 80 % of the supply. Input capacitance is the charge that the input draws over one swing divided by the supply, at the middle slew and the lightest load, and leakage is the mean over every input state. Energy per cycle is what the supply delivers while the output rises and falls once, which is the internal energy of both edges plus the load's C V^2. Our internal energy has C V^2 taken off the rising edge only and the kit splits it half and half between its rise and fall tables, so C V^2 is added once to either sum." ""

    # Arcs
    set rows {}
    foreach corner $corners {
        lassign [dict get $results $corner] ours theirs
        lappend rows {*}[arc_rows $ours $theirs $middle]
    }
    lappend lines {*}[table {Arc Corner {Slew (ns)} {Load (fF)} {Rise delay (ps)} {Fall delay (ps)} \
        {Rise slew (ps)} {Fall slew (ps)} {Energy per cycle (fJ)}} $rows] ""

    lappend lines {*}[leakage_table $cell $hd $corners $results]
    return [fit $cell $lines]
}

# A tie cell has ports and leakage only
proc datasheet::tie_lines {root cell results} {
    variable corners
    lassign [dict get $results [lindex $corners 0]] typical
    set hd [dict get $typical reference]
    set provenance [commit $root]
    set uses {}
    set equations {}
    foreach row [dict get $typical outputs] {
        lassign $row pin level
        dict set uses $pin "Output, tied to $level"
        lappend equations "$pin = $level"
    }
    set intro "$cell is a tie cell, [join $equations " and "]. Its hd counterpart is $hd, whose pin names it keeps. A pfet from VPWR drives HI with its gate on LO, and an nfet from VGND drives LO with its gate on HI, so no pin drives a gate."
    set lines [front_lines $root $cell $hd $provenance $intro $uses $results]
    lappend lines "## Characterisation" ""
    lappend lines "The cell has no input and no arc. The figures come from `make char` at $provenance, in which char/char.tcl takes the operating point of the signoff-extracted netlist at gmin and at a tenth of it. Both devices of our cell are on with no drain-source voltage and every junction is unbiased, so its supply current is zero to the simulator's rounding. The characteriser requires it to stay within [format %.0e $spice::tie_bound] A at both gmin values and states that bound, times the supply, as the leakage. The same holds for $hd, whose outputs hang on poly resistors." ""
    lappend lines {*}[leakage_table $cell $hd $corners $results]
    return $lines
}

# Mean leakage of a cell beside its counterpart's, both corners
proc datasheet::leakage_table {cell hd corners results} {
    set rows {}
    foreach corner $corners {
        lassign [dict get $results $corner] ours theirs
        lappend rows [list $corner [nw [mean_leakage $ours]] [nw [mean_leakage $theirs]] \
            [nw [kit_leakage [project::kit_lib $corner] $hd]]]
    }
    return [table [list Corner "Leakage of $cell (nW)" "$hd, our bench (nW)" "$hd, kit tables (nW)"] $rows]
}

# FLOP PAGE

proc datasheet::edge_figures {result point} {
    set values {}
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        dict set values $name [point_value $result [dict get $result edge_arc $name] {*}$point]
    }
    return $values
}

proc datasheet::kit_edge_figures {result point} {
    set path [project::kit_lib [dict get $result corner]]
    set cell [dict get $result reference]
    set clock [dict get $result clock]
    lassign [point_axes $result $point] slew load
    set values {}
    foreach name {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        set kind [expr {[string match *_power $name] ? "internal_power" : "timing"}]
        lassign [lookup [kit_table $path $cell $clock "" $kind $name] {*}$point] kit_slew kit_load value
        if {abs($kit_slew - $slew) > 1e-4 * $slew || abs($kit_load - $load) > 1e-4 * $load} {
            error "$name of $cell is at $kit_slew ns, $kit_load pF in the kit, not at $slew ns, $load pF"
        }
        dict set values $name $value
    }

    # Our window holds one active clock edge for each Q edge, whose energy the
    # kit books on the clock pin, so it is added here.
    set clock_edge [expr {[dict get $result edge] eq "rising" ? "rise_power" : "fall_power"}]
    dict set values clock_power [kit_input_energy $path $cell $clock $clock_edge $slew]
    return $values
}

# Clock to output and clear to output of one corner
proc datasheet::flop_arc_rows {ours hd point} {
    variable figures
    lassign [point_axes $ours $point] slew load
    set corner [dict get $ours corner]
    set output [dict get $ours output]
    set reset [dict get $ours reset]
    set axes [list [format %.4g $slew] [format %.3g [expr {$load * 1e3}]]]

    # Clock to output
    set sources [list [edge_figures $ours $point] [edge_figures $hd $point] [kit_edge_figures $hd $point]]
    set row [list "[dict get $ours clock] to $output" $corner {*}$axes]
    foreach name $figures {
        lappend row [triple ps [lmap values $sources {dict get $values $name}]]
    }
    set energies {}
    foreach values $sources result [list $ours $hd $hd] {
        set internal [expr {[dict get $values rise_power] + [dict get $values fall_power]}]
        if {[dict exists $values clock_power]} {
            set internal [expr {$internal + 2 * [dict get $values clock_power]}]
        }
        lappend energies [cycle_energy $result $point $internal]
    }
    lappend row [triple fj $energies]
    set rows [list $row]

    # Clear to output
    set path [project::kit_lib $corner]
    set kit_cell [dict get $hd reference]
    set shown {}
    foreach name {cell_fall fall_transition} {
        set values [lmap result [list $ours $hd] {
            point_value $result [dict get $result clear_arc $name] {*}$point
        }]
        lassign [lookup [kit_table $path $kit_cell $reset "" timing $name] {*}$point] kit_slew kit_load value
        if {abs($kit_slew - $slew) > 1e-4 * $slew || abs($kit_load - $load) > 1e-4 * $load} {
            error "$name of $kit_cell for $reset is at $kit_slew ns, $kit_load pF in the kit, not at $slew ns, $load pF"
        }
        lappend values $value
        lappend shown [triple ps $values]
    }
    lappend rows [list "$reset to $output" $corner {*}$axes - [lindex $shown 0] - [lindex $shown 1] -]
    return $rows
}

# Constraint figures: label, pin, related pin, timing type, kit table, our
# values and whether the table runs over both slews
proc datasheet::constraint_checks {result} {
    dict with result {}
    set suffix [expr {$edge eq "rising" ? "rising" : "falling"}]
    set release [expr {$active ? "fall" : "rise"}]
    set assert [expr {$active ? "rise" : "fall"}]
    set level [expr {$active ? "high" : "low"}]
    return [list \
        "Setup, $data rise" $data $clock setup_$suffix rise_constraint [dict get $constraints setup rise] 1 \
        "Setup, $data fall" $data $clock setup_$suffix fall_constraint [dict get $constraints setup fall] 1 \
        "Hold, $data rise" $data $clock hold_$suffix rise_constraint [dict get $constraints hold rise] 1 \
        "Hold, $data fall" $data $clock hold_$suffix fall_constraint [dict get $constraints hold fall] 1 \
        "Recovery, $reset" $reset $clock recovery_$suffix ${release}_constraint [dict get $constraints recovery release] 1 \
        "Removal, $reset" $reset $clock removal_$suffix ${release}_constraint [dict get $constraints removal release] 1 \
        "$clock high pulse" $clock $clock min_pulse_width rise_constraint $widths_high 0 \
        "$clock low pulse" $clock $clock min_pulse_width fall_constraint $widths_low 0 \
        "$reset $level pulse" $reset $reset min_pulse_width ${assert}_constraint $widths_clear 0]
}

proc datasheet::constraint_rows {ours hd} {
    variable constraint_point
    lassign $constraint_point related_index constrained_index
    set corner [dict get $ours corner]
    set path [project::kit_lib $corner]
    set cell [dict get $hd reference]
    set related_slew [lindex [dict get $ours related] $related_index]
    set constrained_slew [lindex [dict get $ours constrained] $constrained_index]
    set width_slew [lindex [dict get $ours widths] $related_index]
    set columns [llength [dict get $ours constrained]]
    set rows {}
    foreach {label pin related type name values both} [constraint_checks $ours] \
        {- - - - - hd_values -} [constraint_checks $hd] {
        if {$both} {
            set index [expr {$related_index * $columns + $constrained_index}]
            set slews [list $related_slew $constrained_slew]
            set shown [list [format %.4g $related_slew] [format %.4g $constrained_slew]]
        } else {
            set index $related_index
            set slews [list $width_slew]
            set shown [list [format %.4g $width_slew] ""]
        }
        set kit [kit_constraint_value $path $cell $pin $related $type $name $slews]
        lappend rows [list $label $corner {*}$shown [ps [number [lindex $values $index]]] \
            [ps [number [lindex $hd_values $index]]] [expr {$kit eq "-" ? "-" : [ps $kit]}]]
    }
    return $rows
}

proc datasheet::flop_lines {root cell results} {
    variable corners
    variable middle
    variable constraint_point
    lassign [dict get $results [lindex $corners 0]] typical
    dict with typical {}
    set hd $reference
    set provenance [commit $root]
    set level [expr {$active ? "high" : "low"}]
    set edge_name [expr {$edge eq "rising" ? "rising" : "falling"}]
    set clock_energy [expr {$edge eq "rising" ? "rise" : "fall"}]

    set uses [dict create \
        $clock "Clock, $output takes $data at its $edge_name edge" \
        $data "Data" \
        $reset "Clear, asynchronous, active $level" \
        $output "Output, the stored bit"]
    set intro "$cell is a D flip-flop with an asynchronous clear. $output takes $data at the $edge_name edge of $clock and is held low while $reset is $level. Its hd counterpart is $hd, whose pin names it keeps."
    set lines [front_lines $root $cell $hd $provenance $intro $uses $results]

    # Method
    lassign $constraint_point related_index constrained_index
    lappend lines "## Characterisation" ""
    lappend lines [source_text $root $cell $hd $provenance $results \
        " and takes the flop runs of char/sequential.tcl"] ""
    lappend lines "Delay is taken from 50 % of the input to 50 % of the output, and slew between 20 % and 80 % of the supply. Input capacitance is the charge that the input draws over one swing divided by the supply, at the middle slew and the lightest load, and leakage is the mean over every state of the inputs and the stored bit. Energy per cycle is what the supply delivers over the two clock edges that take $output up and back down, the flop's own clock buffers included. It is the internal energy of both $output edges plus the load's C V^2, and our internal energy has C V^2 taken off the rising edge only. The kit splits C V^2 half and half between its $output tables and books the clock buffers on the $clock pin, so two of its $clock $clock_energy energies are added to its sum." ""
    lappend lines "A constraint is the shortest time between the 50 % points of the two edges at which $output still ends right and its delay from the fixed edge grows by no more than 10 % over that of a distant edge. It is bisected at the lightest load and is the worst over the stored bits and side states tried and over the clock's histories before the test: its active level held for 0.5 ns or for 100 ns after the edge that stores the old bit, and for recovery and removal also a clear during which the clock has not run. Every constraint is given at the first point of its slew axes (index $related_index of the clock and $constrained_index of the constrained pin), which is the point that the specify blocks of our Verilog models take. The pulse widths are compared there because the kit's widths at the slower points are bound by the slew rather than by the cell." ""

    # Arcs and constraints
    set arcs {}
    set checks {}
    foreach corner $corners {
        lassign [dict get $results $corner] ours theirs
        lappend arcs {*}[flop_arc_rows $ours $theirs $middle]
        lappend checks {*}[constraint_rows $ours $theirs]
    }
    lappend lines {*}[table {Arc Corner {Slew (ns)} {Load (fF)} {Rise delay (ps)} {Fall delay (ps)} \
        {Rise slew (ps)} {Fall slew (ps)} {Energy per cycle (fJ)}} $arcs] ""
    lappend lines {*}[table [list Constraint Corner {Related slew (ns)} {Constrained slew (ns)} "$cell (ps)" \
        "$hd, our bench (ps)" "$hd, kit tables (ps)"] $checks] ""

    lappend lines {*}[leakage_table $cell $hd $corners $results]
    return $lines
}

# HD REFERENCE

proc datasheet::reference {root cells} {
    variable corners
    variable check_point
    variable figures
    set labels {cell_rise "Rise delay" cell_fall "Fall delay" rise_transition "Rise slew" fall_transition "Fall slew"}
    set rows {}
    set versions {}
    foreach cell $cells {
        foreach corner $corners {
            set result [read_result $root $corner $cell]
            # A tie cell has no table to compare
            if {[dict exists $result kind] && [dict get $result kind] eq "tie"} {
                continue
            }
            set version [simulator $root $result]
            if {$version ni $versions} {
                lappend versions $version
            }
            set pin [lindex [dict get $result inputs] 0]
            set arc [result_arc $result $pin]
            set ours [result_figures $result $arc $check_point]
            set kit [kit_figures $result $arc $check_point]
            lassign $check_point slew_index load_index
            set slew [lindex [dict get $result slews] $slew_index]
            set load [lindex [dict get $result loads] $load_index]
            foreach name $figures {
                set mine [dict get $ours $name]
                set theirs [dict get $kit $name]
                lappend rows [list $cell $corner "$pin to [dict get $result output]" \
                    [format %.4g $slew] [format %.3g [expr {$load * 1e3}]] [dict get $labels $name] \
                    [ps $mine] [ps $theirs] [format %+.1f [expr {100.0 * ($mine - $theirs) / $theirs}]]]
            }
        }
    }
    set provenance [commit $root]
    lassign $check_point slew_index load_index
    set lines [list "<!-- Generated by `tclsh char/datasheet.tcl reference [join $cells]` at $provenance. Edit the generator, not this page. -->" ""]
    lappend lines "# hd reference check" ""
    lappend lines "We characterise the kit's own cells on the same bench as ours and compare the result with the kit's shipped Liberty tables. The difference shows how far our bench and the signoff extraction move a figure away from the kit's own characterisation, so a difference between a ux cell and its hd counterpart can be judged against it." ""
    lappend lines "Our figures come from `make char` at $provenance. That target runs char/char.tcl, which simulates the signoff-extracted netlist of each cell (build/extracted/CELL.spice) with [join $versions " and "]. The kit's figures are the values of its tables sky130_fd_sc_hd__CORNER.lib at the same point. The point is slew index $slew_index and load index $load_index (counted from 0) of each cell's own axes, which are the kit's axes at that corner, so the slew and load differ between cells and corners." ""
    lappend lines "Delay is taken from 50 % of the input to 50 % of the output, and slew between 20 % and 80 % of the supply. The difference is ours less the kit's, in percent of the kit's figure." ""
    lappend lines {*}[table {Cell Corner Arc {Slew (ns)} {Load (fF)} Figure {Ours (ps)} {Kit (ps)} {Difference (%)}} $rows]
    write_file [file join $root doc hd_reference.md] $lines
}

# MAIN

proc datasheet::main {root argv} {
    set mode [lindex $argv 0]
    set cells [lrange $argv 1 end]
    if {[llength $cells] == 0 || $mode ni {page reference}} {
        error "usage: tclsh char/datasheet.tcl page CELL ... | reference HD_CELL ..."
    }
    if {$mode eq "page"} {
        foreach cell $cells {
            page $root $cell
            puts "wrote doc/datasheets/$cell.md and $cell.png"
        }
    } else {
        reference $root $cells
        puts "wrote doc/hd_reference.md"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $root $argv} err]} {
        puts stderr "datasheet: $err"
        exit 1
    }
}
