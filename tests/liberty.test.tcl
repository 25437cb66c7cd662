source [file join $t::root char liberty.tcl]
source [file join $t::root char specify.tcl]

namespace eval liberty_test {
    variable cases [file join $t::root tests cases liberty]
    variable run [t::rundir liberty]
    variable corner tt_025C_1v80
    variable slews {0.01 0.2}
    variable loads {0.001 0.004 0.016}
    variable bases {cell_rise 0.1 rise_transition 0.2 cell_fall 0.3 fall_transition 0.4 rise_power 0.5 fall_power 0.6}
    variable keys {cell corner vdd temp slews loads inputs output function arcs capacitance leakage max_capacitance}
}

proc liberty_test::write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc liberty_test::read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# SYNTHETIC RESULTS
# Every table holds base + 0.01 * slew index + 0.001 * load index, slew
# major, so each point can be traced to its row and column.

proc liberty_test::values {base} {
    variable slews
    variable loads
    set values {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            lappend values [expr {$base + 0.01 * $i + 0.001 * $j}]
        }
    }
    return $values
}

proc liberty_test::arc {related sense when} {
    variable bases
    set arc [dict create related $related sense $sense when $when]
    foreach {name base} $bases {
        dict set arc $name [values $base]
    }
    return $arc
}

proc liberty_test::result {cell inputs output function arcs leakage} {
    variable corner
    variable slews
    variable loads
    set capacitance {}
    foreach pin $inputs {
        dict set capacitance $pin {0.0017 0.0016}
    }
    return [dict create cell $cell corner $corner vdd 1.8 temp 25 reference sky130_fd_sc_hd__inv_1 \
        slews $slews loads $loads inputs $inputs output $output function $function \
        max_capacitance [lindex $loads end] capacitance $capacitance arcs $arcs leakage $leakage]
}

proc liberty_test::inverter {} {
    return [result ux_inv_1 A Y !A [list [arc A negative_unate ""]] {{!A 0.0015} {A 0.0045}}]
}

# S has two arcs, A0 and A1 one each
proc liberty_test::mux {} {
    set arcs [list [arc A0 positive_unate !A1&!S] [arc A1 positive_unate !A0&S] \
        [arc S negative_unate A0&!A1] [arc S positive_unate !A0&A1]]
    set leakage {}
    foreach when {!A0&!A1&!S !A0&!A1&S !A0&A1&!S !A0&A1&S A0&!A1&!S A0&!A1&S A0&A1&!S A0&A1&S} \
        value {0.001 0.002 0.003 0.004 0.005 0.006 0.007 0.020} {
        lappend leakage [list $when $value]
    }
    return [result ux_mux2_1 {A0 A1 S} X "(A0&!S)|(A1&S)" $arcs $leakage]
}

proc liberty_test::tie {} {
    variable corner
    return [dict create cell ux_tie_1 corner $corner kind tie vdd 1.8 temp 25 \
        outputs {{HI 1} {LO 0}} leakage {{{} 0.0021}} seconds 1.0]
}

proc liberty_test::save {root result} {
    set path [file join $root build char [dict get $result corner] [dict get $result cell] result.tcl]
    write_file $path "$result\n"
}

proc liberty_test::lef {root folder cell size} {
    write_file [file join $root cells $folder $cell.lef] \
        "MACRO $cell\n  CLASS CORE ;\n$size  SITE unithd ;\nEND $cell\n"
}

# FAKE ROOT

namespace eval liberty_test {
    variable root [file join $run root]
    variable lib [file join $root lib uxen__$corner.lib]
    file mkdir [file join $root signoff]
    file copy [file join $t::root signoff uxen.limits.toml] [file join $root signoff]
    lef $root inv ux_inv_1 "  SIZE 1.38 BY 2.72 ;\n"
    lef $root mux ux_mux2_1 "  SIZE 4.14 BY 2.72 ;\n"
    lef $root nosize ux_nosize_1 ""
    lef $root first ux_twice_1 "  SIZE 1.38 BY 2.72 ;\n"
    lef $root second ux_twice_1 "  SIZE 1.84 BY 2.72 ;\n"
    lef $root broken ux_broken_1 "  SIZE 1.38 BY 2.72 ;\n"
    lef $root tie ux_tie_1 "  SIZE 1.38 BY 2.72 ;\n"
    save $root [inverter]
    save $root [mux]
    save $root [tie]
    liberty::write $root $corner $lib {ux_inv_1 ux_mux2_1 ux_tie_1}
    variable text [read_file $lib]
}

# LIBERTY PARSING
# Kept apart from specify.tcl so that the two cannot share a mistake.

# Bodies of every HEAD { ... } group in text
proc liberty_test::groups {text head} {
    set bodies {}
    set length [string length $text]
    set at [string first "$head \{" $text]
    while {$at >= 0} {
        set open [expr {$at + [string length $head] + 1}]
        set depth 0
        for {set i $open} {$i < $length} {incr i} {
            set char [string index $text $i]
            if {$char eq "\{"} {
                incr depth
            } elseif {$char eq "\}" && [incr depth -1] == 0} {
                break
            }
        }
        lappend bodies [string range $text [expr {$open + 1}] [expr {$i - 1}]]
        set at [string first "$head \{" $text $i]
    }
    return $bodies
}

proc liberty_test::cell {name} {
    variable text
    return [lindex [groups $text "cell (\"$name\")"] 0]
}

proc liberty_test::attribute {body name} {
    if {![regexp "\n\\s*$name : \"?(\[^\";\]*)\"?;" $body -> value]} {
        error "no $name"
    }
    return $value
}

proc liberty_test::numbers {text} {
    return [lmap item [split $text ,] {string trim $item}]
}

# {index_1 index_2 rows} of a table group body
proc liberty_test::table {body} {
    if {![regexp {index_1\("([^"]*)"\)} $body -> index_1]
        || ![regexp {index_2\("([^"]*)"\)} $body -> index_2]
        || ![regexp {values\(([^;]*)\);} $body -> values]} {
        error "garbled table {$body}"
    }
    set rows [lmap {-> row} [regexp -all -inline {"([^"]*)"} $values] {numbers $row}]
    return [list [numbers $index_1] [numbers $index_2] $rows]
}

proc liberty_test::same {got want tol} {
    if {[llength $got] != [llength $want]} {
        error "got {$got}, expected {$want}"
    }
    foreach a $got b $want {
        if {![t::near $a $b $tol]} {
            error "got {$got}, expected {$want}"
        }
    }
    return 1
}

# Timing or internal_power groups of the output pin, as {related when} pairs
proc liberty_test::arc_whens {cell output kind} {
    set pin [lindex [groups [cell $cell] "pin (\"$output\")"] 0]
    set pairs {}
    foreach body [groups $pin "$kind ()"] {
        set when ""
        regexp {when : "([^"]*)"} $body -> when
        lappend pairs [list [attribute $body related_pin] $when]
    }
    return $pairs
}

# Runs an OpenSTA script and returns its output
proc liberty_test::sta {name script} {
    variable run
    set path [file join $run $name.tcl]
    write_file $path "$script\nputs STA-DONE\n"
    set out [exec sta -no_init -no_splash -exit $path 2>@1]
    if {[string first STA-DONE $out] < 0} {
        error "sta did not finish: $out"
    }
    return $out
}

# Tool output must hold no warning or error
proc liberty_test::quiet {out} {
    set lines [lsearch -all -inline -regexp [split $out \n] {(?i)warning|error}]
    if {[llength $lines] > 0} {
        error "[llength $lines] warnings, first: [lindex $lines 0]"
    }
    return 1
}

# Every table of the inverter against its synthetic values
proc liberty_test::tables_match {} {
    variable slews
    variable loads
    variable bases
    set body [cell ux_inv_1]
    foreach {name base} $bases {
        set template [expr {[string match *_power $name] ? "power" : "delay"}]_ux_inv_1
        set tables [groups $body "$name (\"$template\")"]
        if {[llength $tables] != 1} {
            error "[llength $tables] $name tables"
        }
        lassign [table [lindex $tables 0]] index_1 index_2 rows
        same $index_1 $slews 1e-12
        same $index_2 $loads 1e-12
        if {[llength $rows] != [llength $slews]} {
            error "$name has [llength $rows] rows"
        }
        set i 0
        foreach row $rows {
            set want {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                lappend want [expr {$base + 0.01 * $i + 0.001 * $j}]
            }
            same $row $want 1e-9
            incr i
        }
    }
    return 1
}

# OpenSTA delay of the inverter at every axis point against its synthetic
# values. The rising input gives the falling output.
proc liberty_test::lookups_match {} {
    variable run
    variable lib
    variable slews
    variable loads
    variable bases
    set netlist [file join $run top.v]
    write_file $netlist "module top (a, y);\n  input a;\n  output y;\n  ux_inv_1 u1 (.A(a), .Y(y));\nendmodule\n"
    set script [list "read_liberty $lib" "read_verilog $netlist" "link_design top"]
    foreach slew $slews {
        foreach load $loads {
            lappend script "set_input_transition $slew \[get_ports a\]" "set_load $load \[get_ports y\]" \
                "puts \"POINT $slew $load\"" "report_dcalc -from u1/A -to u1/Y -digits 6"
        }
    }

    set got {}
    foreach line [split [sta lookup [join $script \n]] \n] {
        if {[regexp {^POINT (\S+) (\S+)$} $line -> slew load]} {
            set point [list $slew $load]
        } elseif {[regexp {^A (\^|v) -> Y (\^|v)$} $line -> in out]} {
            set table [expr {$out eq "^" ? "cell_rise" : "cell_fall"}]
        } elseif {[regexp {^Delay = (\S+)$} $line -> delay]} {
            dict set got $point $table $delay
        }
    }

    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            foreach table {cell_rise cell_fall} {
                if {![dict exists $got [list $slew $load] $table]} {
                    error "no $table delay at $slew ns, $load pF"
                }
                set delay [dict get $got [list $slew $load] $table]
                set want [expr {[dict get $bases $table] + 0.01 * $i + 0.001 * $j}]
                if {![t::near $delay $want 1e-6]} {
                    error "$table at $slew ns, $load pF is $delay, expected $want"
                }
            }
            incr j
        }
        incr i
    }
    return 1
}

# WRITTEN LIBRARY

t::case liberty_opensta_reads_clean {
    liberty_test::quiet [liberty_test::sta read "read_liberty $liberty_test::lib"]
}
t::case liberty_yosys_reads_clean {
    liberty_test::quiet [exec yosys -q -p "read_liberty -lib $liberty_test::lib" 2>@1]
}
t::case liberty_rows_are_slews {
    liberty_test::tables_match
}
t::case liberty_opensta_rows_are_slews {
    liberty_test::lookups_match
}

# AREA

t::case liberty_area_from_lef {
    expr {[liberty_test::attribute [liberty_test::cell ux_inv_1] area] eq "3.7536"
          && [liberty_test::attribute [liberty_test::cell ux_mux2_1] area] eq "11.2608"}
}
t::fails liberty_lef_without_size {no SIZE in *ux_nosize_1.lef} {
    liberty::area $liberty_test::root ux_nosize_1
}
t::fails liberty_two_lefs {expected one committed LEF for ux_twice_1, found 2} {
    liberty::area $liberty_test::root ux_twice_1
}
t::fails liberty_no_lef {expected one committed LEF for ux_absent_1, found 0} {
    liberty::area $liberty_test::root ux_absent_1
}

# RESULTS

proc liberty_test::broken_write {result} {
    variable root
    variable corner
    variable run
    write_file [file join $root build char $corner ux_broken_1 result.tcl] "$result\n"
    liberty::write $root $corner [file join $run broken.lib] ux_broken_1
}

t::fails liberty_missing_result {no characterisation result *ux_absent_1/result.tcl} {
    liberty::read_result $liberty_test::root $liberty_test::corner ux_absent_1
}
t::fails liberty_result_other_corner {result * is for ux_broken_1 at ss_100C_1v60} {
    set result [dict replace [liberty_test::inverter] cell ux_broken_1 corner ss_100C_1v60]
    liberty_test::broken_write $result
}
t::fails liberty_result_other_cell {result * is for ux_inv_1 at tt_025C_1v80} {
    liberty_test::broken_write [liberty_test::inverter]
}
foreach key $liberty_test::keys {
    t::fails liberty_result_without_$key "result * has no $key" [list apply {{key} {
        liberty_test::broken_write [dict remove [dict replace [liberty_test::inverter] cell ux_broken_1] $key]
    }} $key]
}
t::fails liberty_result_other_vdd {ux_broken_1 was characterised at another voltage or temperature than tt_025C_1v80} {
    liberty_test::broken_write [dict replace [liberty_test::inverter] cell ux_broken_1 vdd 1.6]
}
t::fails liberty_table_wrong_count {cell_fall has 5 values for a 2 x 3 table} {
    set result [dict replace [liberty_test::inverter] cell ux_broken_1]
    set arc [lindex [dict get $result arcs] 0]
    dict set arc cell_fall [lrange [dict get $arc cell_fall] 0 end-1]
    dict set result arcs [list $arc]
    liberty_test::broken_write $result
}

# CONDITIONS AND LEAKAGE

t::case liberty_when_for_shared_pin {
    set want {{A0 {}} {A1 {}} {S A0&!A1} {S !A0&A1}}
    expr {[liberty_test::arc_whens ux_mux2_1 X timing] eq $want
          && [liberty_test::arc_whens ux_mux2_1 X internal_power] eq $want}
}
t::case liberty_no_when_for_one_arc {
    set pin [lindex [liberty_test::groups [liberty_test::cell ux_inv_1] "pin (\"Y\")"] 0]
    expr {[liberty_test::arc_whens ux_inv_1 Y timing] eq {{A {}}}
          && [liberty_test::arc_whens ux_inv_1 Y internal_power] eq {{A {}}}
          && [string first when $pin] < 0}
}

# The mux states average to 0.006, away from their median (0.0045) and
# midrange (0.0105).
t::case liberty_leakage_is_mean {
    expr {[t::near [liberty_test::attribute [liberty_test::cell ux_mux2_1] cell_leakage_power] 0.006 1e-9]
          && [t::near [liberty_test::attribute [liberty_test::cell ux_inv_1] cell_leakage_power] 0.003 1e-9]}
}

# SPECIFY
# tiny.lib has one cell (ux_and2_1, output X) with 4 x 5 tables whose value
# at row r, column c is base + 0.01 * r + 0.001 * c. The bases are 0.1 and
# 0.3 for the A rise and fall delays and 0.5 and 0.7 for B.

namespace eval liberty_test {
    variable tiny [file join $cases tiny.lib]
    variable and2 [file join $cases ux_and2_1.v]
}

# {related output rise fall} of each specify path
proc liberty_test::paths {path} {
    set paths {}
    foreach line [split [read_file $path] \n] {
        if {[regexp {^\s+\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$} $line -> related output rise fall]} {
            lappend paths [list $related $output $rise $fall]
        }
    }
    return $paths
}

proc liberty_test::generate {liberty source name} {
    variable run
    set output [file join $run specify $name.v]
    specify::generate $liberty $source $output
    return $output
}

proc liberty_test::header {path} {
    foreach line [split [read_file $path] \n] {
        if {[string match "    // Generated by char/specify.tcl*" $line]} {
            return $line
        }
    }
    error "no generated header in $path"
}

t::case specify_point_2_2 {
    set output [liberty_test::generate $liberty_test::tiny $liberty_test::and2 point]
    expr {[liberty_test::paths $output] eq {{A X 0.122 0.322} {B X 0.522 0.722}}
          && [string match "* from tiny.lib at 0.04 ns input slew and 0.004 pF load;*" [liberty_test::header $output]]}
}

# At (2, 2) a row and column swap lands on the same value, so the point is
# moved off the diagonal here.
t::case specify_point_off_diagonal {
    set saved [list $specify::slew_index $specify::load_index]
    set specify::slew_index 1
    set specify::load_index 3
    try {
        set output [liberty_test::generate $liberty_test::tiny $liberty_test::and2 off_diagonal]
    } finally {
        lassign $saved specify::slew_index specify::load_index
    }
    expr {[liberty_test::paths $output] eq {{A X 0.113 0.313} {B X 0.513 0.713}}
          && [string match "* at 0.02 ns input slew and 0.008 pF load;*" [liberty_test::header $output]]}
}

t::case specify_rerun_same {
    set first [liberty_test::generate $liberty_test::tiny $liberty_test::and2 first]
    set second [liberty_test::generate $liberty_test::tiny $first second]
    expr {[liberty_test::read_file $first] eq [liberty_test::read_file $second]}
}

# The block sits just before endmodule, and the rest is the source untouched
t::case specify_block_marked {
    set output [liberty_test::generate $liberty_test::tiny $liberty_test::and2 marked]
    set lines [split [liberty_test::read_file $output] \n]
    set begin [lsearch -glob $lines "    // Generated by char/specify.tcl*"]
    set end [lsearch -exact $lines "    // End of generated part"]
    set rest [join [lreplace $lines $begin $end] \n]
    expr {$begin >= 0 && $end == $begin + 5
          && [lsearch -all -glob $lines "*Generated by char/specify.tcl*"] eq $begin
          && [lindex $lines [expr {$begin + 1}]] eq "    specify"
          && [lindex $lines [expr {$end - 1}]] eq "    endspecify"
          && [lindex $lines [expr {$end + 1}]] eq "endmodule"
          && $rest eq [liberty_test::read_file $liberty_test::and2]}
}

t::case specify_output_not_pg_pin {
    set output [liberty_test::generate $liberty_test::tiny $liberty_test::and2 pg_first]
    expr {[lsort -unique [lmap arc [liberty_test::paths $output] {lindex $arc 1}]] eq "X"}
}

# Same cell with its pg_pin groups moved behind the output pin
t::case specify_output_not_pg_pin_last {
    set lines [split [liberty_test::read_file $liberty_test::tiny] \n]
    set first [lsearch -glob $lines {        pg_pin (*}]
    set last [expr {[lsearch -exact $lines "        pin (\"A\") \{"] - 1}]
    set close [lindex [lsearch -all -exact $lines "    \}"] end]
    set moved [linsert $lines $close {*}[lrange $lines $first $last]]
    set moved [lreplace $moved $first $last]
    set liberty [file join $liberty_test::run pg_last.lib]
    liberty_test::write_file $liberty [join $moved \n]
    set output [liberty_test::generate $liberty $liberty_test::and2 pg_last]
    expr {[lsearch -glob $moved {        pg_pin (*}] > [lsearch -glob $moved {        pin ("X")*}]
          && [liberty_test::paths $output] eq {{A X 0.122 0.322} {B X 0.522 0.722}}}
}

t::fails specify_missing_liberty {cannot read *absent.lib} {
    liberty_test::generate [file join $liberty_test::cases absent.lib] $liberty_test::and2 missing
}
t::fails specify_cell_not_in_liberty {no cell ux_or2_1 in the Liberty} {
    liberty_test::generate $liberty_test::tiny [file join $liberty_test::cases ux_or2_1.v] other_cell
}
t::fails specify_garbled_value {garbled value "0.7O1000" in cell_fall} {
    set liberty [file join $liberty_test::run garbled.lib]
    liberty_test::write_file $liberty [string map {0.701000 0.7O1000} [liberty_test::read_file $liberty_test::tiny]]
    liberty_test::generate $liberty $liberty_test::and2 garbled
}
t::fails specify_no_endmodule {no endmodule in *no_endmodule.v} {
    liberty_test::generate $liberty_test::tiny [file join $liberty_test::cases no_endmodule.v] no_endmodule
}

# STATE-DEPENDENT PATHS

t::case specify_when_becomes_if {
    expr {[specify::condition "!A0&A1"] eq "!A0 & A1"}
}
t::fails specify_when_garbled "unsupported when condition*" {
    specify::condition "A0|(A1"
}

# TIE CELLS

t::case liberty_tie_pins_constant {
    set body [liberty_test::cell ux_tie_1]
    set pins [liberty_test::groups $body {pin ("HI")}]
    set low [liberty_test::groups $body {pin ("LO")}]
    expr {[llength $pins] == 1 && [string match {*function : "1";*} [lindex $pins 0]]
          && [llength $low] == 1 && [string match {*function : "0";*} [lindex $low 0]]
          && ![string match "*timing*" $body] && ![string match "*when*" $body]
          && [string match "*cell_leakage_power : 0.0021;*" $body]}
}
t::fails liberty_tie_without_outputs "result * has no outputs" {
    liberty_test::broken_write [dict remove [dict replace [liberty_test::tie] cell ux_broken_1] outputs]
}
t::fails liberty_result_unknown_kind "result * is of the unknown kind latch" {
    liberty_test::broken_write [dict replace [liberty_test::tie] cell ux_broken_1 kind latch]
}
t::case specify_tie_keeps_model {
    set source [file join $liberty_test::run ux_tie_1.v]
    liberty_test::write_file $source "module ux_tie_1 (HI, LO);\n    output HI;\n    output LO;\n    assign HI = 1'b1;\n    assign LO = 1'b0;\nendmodule\n"
    set output [liberty_test::generate $liberty_test::lib $source tie]
    expr {[liberty_test::read_file $output] eq [liberty_test::read_file $source]}
}
t::fails specify_inputs_without_arcs "no timing arcs for ux_broken_1" {
    set lib [file join $liberty_test::run noarcs.lib]
    liberty_test::write_file [file join $liberty_test::root build char $liberty_test::corner ux_broken_1 result.tcl] \
        "[dict replace [liberty_test::inverter] cell ux_broken_1 arcs {}]\n"
    liberty::write $liberty_test::root $liberty_test::corner $lib ux_broken_1
    set source [file join $liberty_test::run ux_broken_1.v]
    liberty_test::write_file $source "module ux_broken_1 (Y, A);\n    output Y;\n    input A;\n    assign Y = ~A;\nendmodule\n"
    liberty_test::generate $lib $source noarcs
}
