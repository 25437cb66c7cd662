# Usage: tclsh char/liberty.tcl CORNER OUTPUT CELL ...
# Writes one whole Liberty library for a corner from the characteriser's
# results in build/char/CORNER/CELL/result.tcl.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here project.tcl]

namespace eval liberty {
    variable supplies {
        VGND {primary_ground 0}
        VNB  {pwell 0}
        VPB  {nwell vdd}
        VPWR {primary_power vdd}
    }
    variable flop_keys {cell corner vdd temp slews loads related constrained widths inputs output
        clock edge data reset active clocked_on next_state clear capacitance edge_arc clear_arc
        constraints widths_high widths_low widths_clear leakage max_capacitance}
}

proc liberty::read_result {root corner cell} {
    set path [file join $root build char $corner $cell result.tcl]
    if {![file readable $path]} {
        error "no characterisation result $path"
    }
    set fh [open $path]
    set result [read $fh]
    close $fh
    set keys {cell corner vdd temp slews loads inputs output function arcs capacitance leakage max_capacitance}
    if {[dict exists $result kind] && [dict get $result kind] eq "sequential"} {
        variable flop_keys
        set keys $flop_keys
    } elseif {[dict exists $result kind] && [dict get $result kind] eq "tie"} {
        set keys {cell corner vdd temp outputs leakage}
    } elseif {[dict exists $result kind]} {
        error "result $path is of the unknown kind [dict get $result kind]"
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "result $path has no $key"
        }
    }
    if {[dict get $result cell] ne $cell || [dict get $result corner] ne $corner} {
        error "result $path is for [dict get $result cell] at [dict get $result corner]"
    }
    return $result
}

# Area from the SIZE line of the committed LEF
proc liberty::area {root cell} {
    set paths [glob -nocomplain [file join $root cells * $cell.lef]]
    if {[llength $paths] != 1} {
        error "expected one committed LEF for $cell, found [llength $paths]"
    }
    set fh [open [lindex $paths 0]]
    set text [read $fh]
    close $fh
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        error "no SIZE in [lindex $paths 0]"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc liberty::numbers {values format} {
    return [join [lmap value $values {format $format $value}] ", "]
}

# 7 x 7 table rows, slew major
proc liberty::table {indent name template values slews loads format} {
    set columns [llength $loads]
    if {[llength $values] != [llength $slews] * $columns} {
        error "$name has [llength $values] values for a [llength $slews] x $columns table"
    }
    set lines [list "$indent$name (\"$template\") \{"]
    lappend lines "$indent    index_1(\"[numbers $slews %.9g]\");"
    lappend lines "$indent    index_2(\"[numbers $loads %.9g]\");"
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend rows "\"[numbers [lrange $values [expr {$i * $columns}] [expr {($i + 1) * $columns - 1}]] $format]\""
    }
    lappend lines "$indent    values([join $rows ", \\\n$indent        "]);"
    lappend lines "$indent\}"
    return $lines
}

# Mean and per-state leakage of a cell
proc liberty::leakage_lines {leakage} {
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [lindex $state 1]}]
    }
    set lines [list "        cell_leakage_power : [format %.6g [expr {$total / [llength $leakage]}]];"]
    foreach state $leakage {
        lassign $state when value
        set when_line [expr {$when eq "" ? {} : [list "            when : \"$when\";"]}]
        lappend lines "        leakage_power () \{" {*}$when_line \
            "            value : [format %.6g $value];" \
            "        \}"
    }
    return $lines
}

proc liberty::supply_lines {} {
    variable supplies
    set lines {}
    foreach {name info} $supplies {
        lassign $info type level
        lappend lines "        pg_pin (\"$name\") \{" \
            "            pg_type : \"$type\";" \
            "            voltage_name : \"$name\";" \
            "        \}"
    }
    return $lines
}

proc liberty::cell_lines {root result} {
    if {[dict exists $result kind] && [dict get $result kind] eq "tie"} {
        return [tie_lines $root $result]
    }
    if {[dict exists $result kind]} {
        return [flop_lines $root $result]
    }
    dict with result {}
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines "        area : [area $root $cell];"

    lappend lines {*}[leakage_lines $leakage]

    lappend lines {*}[supply_lines]

    # Inputs
    foreach pin $inputs {
        lassign [dict get $capacitance $pin] rise fall
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";" \
            "            capacitance : [format %.6f [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [format %.6f $rise];" \
            "            fall_capacitance : [format %.6f $fall];" \
            "            max_transition : [format %.4f [lindex $slews end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }

    # Output and its arcs
    set delay_template delay_$cell
    set power_template power_$cell
    lappend lines "        pin (\"$output\") \{" \
        "            direction : \"output\";" \
        "            function : \"$function\";" \
        "            max_capacitance : [format %.7f $max_capacitance];" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";"
    set counts {}
    foreach arc $arcs {
        dict incr counts [dict get $arc related]
    }
    foreach arc $arcs {
        set related [dict get $arc related]
        set when_line {}
        if {[dict get $counts $related] > 1} {
            set when_line [list "                when : \"[dict get $arc when]\";"]
        }
        lappend lines "            timing () \{" \
            "                related_pin : \"$related\";" \
            "                timing_sense : \"[dict get $arc sense]\";" \
            "                timing_type : \"combinational\";" {*}$when_line
        foreach name {cell_rise rise_transition cell_fall fall_transition} {
            lappend lines {*}[table "                " $name $delay_template [dict get $arc $name] $slews $loads %.6f]
        }
        lappend lines "            \}"
        lappend lines "            internal_power () \{" \
            "                related_pin : \"$related\";" {*}$when_line
        foreach name {rise_power fall_power} {
            lappend lines {*}[table "                " $name $power_template [dict get $arc $name] $slews $loads %.7f]
        }
        lappend lines "            \}"
    }
    lappend lines "        \}" "    \}"
    return $lines
}

proc liberty::templates {result} {
    if {[dict exists $result kind] && [dict get $result kind] eq "tie"} {
        return {}
    }
    if {[dict exists $result kind]} {
        return [flop_templates $result]
    }
    dict with result {}
    set axes [list "        index_1(\"[numbers $slews %.9g]\");" "        index_2(\"[numbers $loads %.9g]\");"]
    return [list \
        "    lu_table_template (\"delay_$cell\") \{" \
        "        variable_1 : \"input_net_transition\";" \
        "        variable_2 : \"total_output_net_capacitance\";" {*}$axes "    \}" \
        "    power_lut_template (\"power_$cell\") \{" \
        "        variable_1 : \"input_transition_time\";" \
        "        variable_2 : \"total_output_net_capacitance\";" {*}$axes "    \}"]
}

# TIE CELLS

proc liberty::tie_lines {root result} {
    dict with result {}
    set lines [list "    cell (\"$cell\") \{" "        area : [area $root $cell];"]
    lappend lines {*}[leakage_lines $leakage]
    lappend lines {*}[supply_lines]
    foreach row $outputs {
        lassign $row pin function
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"output\";" \
            "            function : \"$function\";" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";" \
            "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# FLOPS

proc liberty::flop_templates {result} {
    set lines [templates [dict remove $result kind]]
    dict with result {}
    return [concat $lines [list \
        "    lu_table_template (\"constraint_$cell\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        variable_2 : \"constrained_pin_transition\";" \
        "        index_1(\"[numbers $related %.9g]\");" \
        "        index_2(\"[numbers $constrained %.9g]\");" "    \}" \
        "    lu_table_template (\"width_$cell\") \{" \
        "        variable_1 : \"related_pin_transition\";" \
        "        index_1(\"[numbers $widths %.9g]\");" "    \}"]]
}

proc liberty::row {indent name template values axis format} {
    if {[llength $values] != [llength $axis]} {
        error "$name has [llength $values] values for [llength $axis] points"
    }
    return [list "$indent$name (\"$template\") \{" \
        "$indent    index_1(\"[numbers $axis %.9g]\");" \
        "$indent    values(\"[numbers $values $format]\");" \
        "$indent\}"]
}

proc liberty::flop_lines {root result} {
    dict with result {}
    set indent "                "
    set suffix [expr {$edge eq "rising" ? "rising" : "falling"}]
    set lines [list "    cell (\"$cell\") \{"]
    lappend lines "        area : [area $root $cell];"

    lappend lines {*}[leakage_lines $leakage]

    lappend lines "        ff (\"IQ\",\"IQN\") \{" \
        "            clocked_on : \"$clocked_on\";" \
        "            next_state : \"$next_state\";" \
        "            clear : \"$clear\";" \
        "        \}"

    lappend lines {*}[supply_lines]

    # Inputs and their constraints
    foreach pin $inputs {
        lassign [dict get $capacitance $pin] rise fall
        lappend lines "        pin (\"$pin\") \{" \
            "            direction : \"input\";"
        if {$pin eq $clock} {
            lappend lines "            clock : true;"
        }
        lappend lines "            capacitance : [format %.6f [expr {($rise + $fall) / 2}]];" \
            "            rise_capacitance : [format %.6f $rise];" \
            "            fall_capacitance : [format %.6f $fall];" \
            "            max_transition : [format %.4f [lindex $slews end]];" \
            "            related_power_pin : \"VPWR\";" \
            "            related_ground_pin : \"VGND\";"
        if {$pin eq $clock} {
            lappend lines "            timing () \{" \
                "                related_pin : \"$clock\";" \
                "                timing_type : \"min_pulse_width\";" \
                {*}[row $indent rise_constraint width_$cell $widths_high $widths %.6f] \
                {*}[row $indent fall_constraint width_$cell $widths_low $widths %.6f] \
                "            \}"
        } elseif {$pin eq $data} {
            foreach kind {setup hold} {
                lappend lines "            timing () \{" \
                    "                related_pin : \"$clock\";" \
                    "                timing_type : \"${kind}_$suffix\";"
                foreach change {rise fall} {
                    lappend lines {*}[table $indent ${change}_constraint constraint_$cell \
                        [dict get $constraints $kind $change] $related $constrained %.6f]
                }
                lappend lines "            \}"
            }
        } elseif {$pin eq $reset} {
            set release [expr {$active ? "fall" : "rise"}]
            set assert [expr {$active ? "rise" : "fall"}]
            foreach kind {recovery removal} {
                lappend lines "            timing () \{" \
                    "                related_pin : \"$clock\";" \
                    "                timing_type : \"${kind}_$suffix\";" \
                    {*}[table $indent ${release}_constraint constraint_$cell \
                        [dict get $constraints $kind release] $related $constrained %.6f] \
                    "            \}"
            }
            lappend lines "            timing () \{" \
                "                related_pin : \"$reset\";" \
                "                timing_type : \"min_pulse_width\";" \
                {*}[row $indent ${assert}_constraint width_$cell $widths_clear $widths %.6f] \
                "            \}"
        }
        lappend lines "        \}"
    }

    # Output, its clock and clear arcs and the clock's energy
    lappend lines "        pin (\"$output\") \{" \
        "            direction : \"output\";" \
        "            function : \"IQ\";" \
        "            max_capacitance : [format %.7f $max_capacitance];" \
        "            related_power_pin : \"VPWR\";" \
        "            related_ground_pin : \"VGND\";" \
        "            timing () \{" \
        "                related_pin : \"$clock\";" \
        "                timing_sense : \"non_unate\";" \
        "                timing_type : \"${suffix}_edge\";"
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        lappend lines {*}[table $indent $name delay_$cell [dict get $edge_arc $name] $slews $loads %.6f]
    }
    lappend lines "            \}" \
        "            timing () \{" \
        "                related_pin : \"$reset\";" \
        "                timing_sense : \"[expr {$active ? "negative_unate" : "positive_unate"}]\";" \
        "                timing_type : \"clear\";"
    foreach name {cell_fall fall_transition} {
        lappend lines {*}[table $indent $name delay_$cell [dict get $clear_arc $name] $slews $loads %.6f]
    }
    lappend lines "            \}" \
        "            internal_power () \{" \
        "                related_pin : \"$clock\";"
    foreach name {rise_power fall_power} {
        lappend lines {*}[table $indent $name power_$cell [dict get $edge_arc $name] $slews $loads %.7f]
    }
    lappend lines "            \}" "        \}" "    \}"
    return $lines
}

proc liberty::write {root corner_name output cells} {
    variable supplies
    set corner [project::corner $root $corner_name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set results [lmap cell $cells {read_result $root $corner_name $cell}]
    foreach result $results {
        if {abs([dict get $result vdd] - $vdd) > 1e-9 || abs([dict get $result temp] - $temp) > 1e-9} {
            error "[dict get $result cell] was characterised at another voltage or temperature than $corner_name"
        }
    }

    set lines [list "/* Generated by char/liberty.tcl from ngspice runs of the signoff-extracted netlists; do not edit. */"]
    lappend lines "library (\"uxen__$corner_name\") \{" \
        "    technology (\"cmos\");" \
        "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    nom_process : 1.0;" \
        "    nom_temperature : $temp;" \
        "    nom_voltage : $vdd;" \
        "    operating_conditions (\"$corner_name\") \{" \
        "        process : 1.0;" \
        "        temperature : $temp;" \
        "        voltage : $vdd;" \
        "        tree_type : \"balanced_tree\";" \
        "    \}" \
        "    default_operating_conditions : \"$corner_name\";" \
        "    input_threshold_pct_rise : 50;" \
        "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" \
        "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" \
        "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" \
        "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1.0;" \
        "    default_input_pin_cap : 0.0;" \
        "    default_output_pin_cap : 0.0;" \
        "    default_inout_pin_cap : 0.0;" \
        "    default_fanout_load : 1.0;" \
        "    default_leakage_power_density : 0.0;" \
        "    default_cell_leakage_power : 0.0;"
    foreach {name info} $supplies {
        set level [expr {[lindex $info 1] eq "vdd" ? $vdd : 0}]
        lappend lines "    voltage_map (\"$name\", $level);"
    }
    foreach result $results {
        lappend lines {*}[templates $result]
    }
    foreach result $results {
        lappend lines {*}[cell_lines $root $result]
    }
    lappend lines "\}"

    file mkdir [file dirname $output]
    set fh [open $output w]
    puts $fh [join $lines \n]
    close $fh
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 3} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUTPUT CELL ..."
        exit 2
    }
    if {[catch {liberty::write $root [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} err]} {
        puts stderr "liberty: $err"
        exit 1
    }
}
