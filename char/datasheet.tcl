# Usage: tclsh char/datasheet.tcl page CELL ...
#        tclsh char/datasheet.tcl reference HD_CELL ...
# page writes doc/datasheets/CELL.md and CELL.png, reference writes doc/hd_reference.md.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here liberty.tcl]
source [file join $root tests widths.tcl]

namespace eval datasheet {
    variable corners {tt_025C_1v80 ss_100C_1v60}
    variable points {{1 1} {3 3} {5 5}}     ;# slew and load indices, from 0
    variable check_point {2 3}
    variable figures {cell_rise cell_fall rise_transition fall_transition}
    variable texts {}                       ;# library path -> text
    variable cells {}                       ;# library path -> cell -> parsed group
    variable names {nand4 "four-input NAND gate" and4 "four-input AND gate"}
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
    if {![string is double -strict $text]} {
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

# RESULTS

proc datasheet::point_value {result values slew_index load_index} {
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "[dict get $result cell] table has [llength $values] values for [llength $slews] x [llength $loads]"
    }
    if {$slew_index < 0 || $slew_index >= [llength $slews] || $load_index < 0 || $load_index >= [llength $loads]} {
        error "point ($slew_index, $load_index) is outside the [dict get $result cell] tables"
    }
    return [lindex $values [expr {$slew_index * [llength $loads] + $load_index}]]
}

proc datasheet::result_arc {result pin} {
    foreach arc [dict get $result arcs] {
        if {[dict get $arc related] eq $pin} {
            return $arc
        }
    }
    error "no arc from $pin in the result of [dict get $result cell] at [dict get $result corner]"
}

# Figures of one arc at one point
proc datasheet::result_figures {result pin point} {
    variable figures
    set arc [result_arc $result $pin]
    set values {}
    foreach name [concat $figures rise_power fall_power] {
        dict set values $name [point_value $result [dict get $arc $name] {*}$point]
    }
    return $values
}

# The kit's figures at the same point, whose axes must be the characterised ones
proc datasheet::kit_figures {result pin point} {
    variable figures
    set path [project::kit_lib [dict get $result corner]]
    set cell [dict get $result reference]
    set arc [result_arc $result $pin]
    set when [dict get $arc when]
    set sense [dict get $arc sense]
    lassign $point slew_index load_index
    set slew [lindex [dict get $result slews] $slew_index]
    set load [lindex [dict get $result loads] $load_index]
    set values {}
    foreach name [concat $figures rise_power fall_power] {
        set kind [expr {$name in $figures ? "timing" : "internal_power"}]
        lassign [lookup [kit_table $path $cell $pin $when $kind $name $sense] {*}$point] kit_slew kit_load value
        if {abs($kit_slew - $slew) > 1e-4 * $slew || abs($kit_load - $load) > 1e-4 * $load} {
            error "$name of $cell is at $kit_slew ns, $kit_load pF in the kit, not at $slew ns, $load pF"
        }
        dict set values $name $value
    }
    return $values
}

proc datasheet::mean_leakage {result} {
    set values [lmap state [dict get $result leakage] {lindex $state 1}]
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
        set ours [liberty::read_result $root $corner $cell]
        set hd [liberty::read_result $root $corner [dict get $ours reference]]
        if {[dict get $hd slews] ne [dict get $ours slews] || [dict get $hd loads] ne [dict get $ours loads]} {
            error "$cell and [dict get $hd cell] were characterised on different axes at $corner"
        }
        dict set results $corner [list $ours $hd]
    }
    return $results
}

proc datasheet::arc_rows {ours hd pin point} {
    lassign $point slew_index load_index
    set slew [lindex [dict get $ours slews] $slew_index]
    set load [lindex [dict get $ours loads] $load_index]
    set rows {}
    set sources [list [dict get $ours cell] [result_figures $ours $pin $point] 0 \
        "[dict get $hd cell], our bench" [result_figures $hd $pin $point] 0 \
        "[dict get $hd cell], kit tables" [kit_figures $hd $pin $point] 1]
    foreach {source values kit} $sources {
        dict with values {}
        set sum [fj [expr {$rise_power + $fall_power}]]
        if {$kit} {
            set rise_energy -
            set fall_energy -
        } else {
            set rise_energy [fj $rise_power]
            set fall_energy [fj $fall_power]
        }
        lappend rows [list [format %.4g $slew] [format %.3g [expr {$load * 1e3}]] $source \
            [ps $cell_rise] [ps $cell_fall] [ps $rise_transition] [ps $fall_transition] \
            $rise_energy $fall_energy $sum]
    }
    return $rows
}

proc datasheet::page {root cell} {
    variable corners
    variable points
    variable names
    variable supply_uses
    set results [read_results $root $cell]
    lassign [dict get $results [lindex $corners 0]] typical typical_hd
    set hd [dict get $typical reference]
    set output [dict get $typical output]
    set inputs [dict get $typical inputs]
    set arc_pins [list [lindex $inputs 0] [lindex $inputs end]]

    set gds [file join $root build gds $cell.gds]
    set png [file join $root doc datasheets $cell.png]
    set lef [cell_lef $root $cell]
    set ports [lef_pins $lef $cell]
    set hd_ports [lef_pins [kit_lef] $hd]
    if {[lsort [dict keys $ports]] ne [lsort [dict keys $hd_ports]]} {
        error "$cell has pins [lsort [dict keys $ports]] and $hd has [lsort [dict keys $hd_ports]]"
    }
    set width [lindex [widths::size $lef $cell] 0]
    set hd_width [lindex [widths::size [kit_lef] $hd] 0]
    set function [file tail [file dirname $lef]]
    set name [expr {[dict exists $names $function] ? [dict get $names $function] : "$function cell"}]
    set equation "$output = [pretty [dict get $typical function]]"
    set versions {}
    foreach corner $corners {
        foreach result [dict get $results $corner] {
            set version [simulator $root $result]
            if {$version ni $versions} {
                lappend versions $version
            }
        }
    }
    set provenance [commit $root]

    set lines [list "<!-- Generated by `tclsh char/datasheet.tcl page $cell` at $provenance. Edit the generator, not this page. -->" ""]
    lappend lines "# $cell" ""
    lappend lines "$cell is a $name, $equation. Its hd counterpart is $hd, whose pin names it keeps." ""
    lappend lines {*}[table {Cell {Width (um)} {Width (sites)}} [list \
        [list $cell [format %.3f $width] [widths::sites $width]] \
        [list $hd [format %.3f $hd_width] [widths::sites $hd_width]]]] ""
    lappend lines "!\[Layout of $cell\]($cell.png)" ""
    lappend lines "The picture is drawn from build/gds/$cell.gds. Diffusion is hatched green, poly hatched red, li1 dotted blue and met1 outlined in purple. Licon contacts are grey, mcon contacts orange and the nwell is outlined in brown." ""

    # Ports
    lappend lines "## Ports" ""
    set rows {}
    foreach pin [concat $inputs [list $output] VPWR VGND VPB VNB] {
        if {![dict exists $ports $pin]} {
            error "$cell has no pin $pin in $lef"
        }
        set direction [dict get $ports $pin direction]
        set capacitance ""
        if {$pin in $inputs} {
            set purpose "Logic input"
            lassign [dict get $typical capacitance $pin] rise fall
            set capacitance "[ff $rise] / [ff $fall]"
        } elseif {$pin eq $output} {
            set purpose "Output, $equation"
        } else {
            set purpose [dict get $supply_uses $pin]
        }
        lappend rows [list $pin $direction $purpose $capacitance]
    }
    lappend lines {*}[table {Port Direction Function {Capacitance at tt, rise / fall (fF)}} $rows] ""

    # Provenance and conventions
    lappend lines "## Characterisation" ""
    lappend lines "The figures for $cell and for $hd on our bench come from `make char` at $provenance. That target runs char/char.tcl, which simulates the signoff-extracted netlist of each cell (build/extracted/CELL.spice) with [join $versions " and "]. The kit's figures are the values of its shipped Liberty tables (sky130_fd_sc_hd__CORNER.lib) at the same table points, whose slew and load axes our runs share." ""
    lappend lines "Delay is taken from 50 % of the input to 50 % of the output, and slew between 20 % and 80 % of the supply. Input capacitance is the charge that the input draws over one swing divided by the supply, at the middle slew and the lightest load. Leakage is the mean over every input state." ""
    lappend lines "Energy is per output edge. Our rise energy has the load's C V^2 taken off, because the supply charges the load on the rising edge, and our fall energy has nothing taken off, so rise plus fall is what the cell itself dissipates in one cycle. The kit's tables split C V^2 half and half between rise and fall, so only its sum can be compared with ours and only the sum is shown." ""

    # Timing and energy
    foreach corner $corners {
        lassign [dict get $results $corner] ours theirs
        lappend lines "### $corner ([format %.2f [dict get $ours vdd]] V, [dict get $ours temp] C)" ""
        foreach pin $arc_pins {
            set when [dict get [result_arc $ours $pin] when]
            lappend lines "$pin to $output, with [side_text $when]:" ""
            set rows {}
            foreach point $points {
                lappend rows {*}[arc_rows $ours $theirs $pin $point]
            }
            lappend lines {*}[table {{Slew (ns)} {Load (fF)} Source {Rise delay (ps)} {Fall delay (ps)} \
                {Rise slew (ps)} {Fall slew (ps)} {Rise energy (fJ)} {Fall energy (fJ)} {Energy per cycle (fJ)}} $rows] ""
        }
    }

    # Duty distortion of every arc at ss, mid table
    lassign [dict get $results ss_100C_1v60] ours theirs
    set mid [list 3 3]
    set slew [lindex [dict get $ours slews] 3]
    set load [lindex [dict get $ours loads] 3]
    lappend lines "### Rise less fall at ss_100C_1v60" ""
    lappend lines "Each arc's rise delay less its fall delay at the middle table point ([format %.4g $slew] ns, [format %.3g [expr {$load * 1000}]] fF), for $cell and for $hd on our bench. A clock path adds these up, so they are what the block's skew budget is spent on." ""
    set rows {}
    foreach arc [dict get $ours arcs] {
        set pin [dict get $arc related]
        set when [dict get $arc when]
        set rise [point_value $ours [dict get $arc cell_rise] {*}$mid]
        set fall [point_value $ours [dict get $arc cell_fall] {*}$mid]
        set hd_difference "-"
        foreach other [dict get $theirs arcs] {
            if {[dict get $other related] eq $pin && [dict get $other when] eq $when} {
                set hd_difference [format %+.1f [expr {1000 * ([point_value $theirs [dict get $other cell_rise] {*}$mid] - [point_value $theirs [dict get $other cell_fall] {*}$mid])}]]
            }
        }
        lappend rows [list "$pin to $output" [side_text $when] [format %+.1f [expr {1000 * ($rise - $fall)}]] $hd_difference]
    }
    lappend lines {*}[table [list Arc Condition "$cell (ps)" "$hd, our bench (ps)"] $rows] ""

    # Capacitance and leakage
    lappend lines "### Input capacitance" ""
    set rows {}
    foreach corner $corners {
        lassign [dict get $results $corner] ours theirs
        set kit_path [project::kit_lib $corner]
        foreach pin $inputs {
            set kit_pin [kit_pin $kit_path $hd $pin]
            set row [list $corner $pin]
            foreach result [list $ours $theirs] {
                lassign [dict get $result capacitance $pin] rise fall
                lappend row "[ff $rise] / [ff $fall]"
            }
            lappend row "[ff [number [attribute $kit_pin rise_capacitance]]] / [ff [number [attribute $kit_pin fall_capacitance]]]"
            lappend rows $row
        }
    }
    lappend lines {*}[table [list Corner Pin "$cell, rise / fall (fF)" "$hd, our bench" "$hd, kit tables"] $rows] ""

    lappend lines "### Leakage" ""
    set rows {}
    foreach corner $corners {
        lassign [dict get $results $corner] ours theirs
        lappend rows [list $corner [nw [mean_leakage $ours]] [nw [mean_leakage $theirs]] \
            [nw [kit_leakage [project::kit_lib $corner] $hd]]]
    }
    lappend lines {*}[table [list Corner "$cell (nW)" "$hd, our bench (nW)" "$hd, kit tables (nW)"] $rows]

    render $gds $png
    write_file [file join $root doc datasheets $cell.md] $lines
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
            set result [liberty::read_result $root $corner $cell]
            set version [simulator $root $result]
            if {$version ni $versions} {
                lappend versions $version
            }
            set pin [lindex [dict get $result inputs] 0]
            set ours [result_figures $result $pin $check_point]
            set kit [kit_figures $result $pin $check_point]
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
