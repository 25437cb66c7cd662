# Usage: tclsh char/char.tcl makefile CORNERS CELLS   (rules for every run)
#        tclsh char/char.tcl run CORNER CELL RUN        (one ngspice run)
#        tclsh char/char.tcl collect CORNER CELL        (result.tcl)
# Characterises cells from their signoff-extracted netlists
# (build/extracted/CELL.spice). Each arc and the leakage is one ngspice run
# in its own folder build/char/CORNER/CELL/RUN/, so that make can run as
# many at once as there are cores. Flops listed in char/sequential.tsv take
# the runs of char/sequential.tcl instead.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach part {measure logic kit spice project sequential} {
    source [file join $here $part.tcl]
}

namespace eval char {
    variable supplies {VGND VNB VPB VPWR}
    variable start 0.5e-9          ;# first input edge
    variable margin 20e-12         ;# energy windows open this much before an edge
}

# COMBINATIONAL ARC DECK

# One copy of the cell for every slew and load point. The related pin starts
# low, rises at the first edge and falls at the second.
proc char::arc_deck {path header cell ports related side vdd slews loads output hold} {
    variable start
    set lines $header
    lappend lines "Vhi hi 0 $vdd" "Vlo lo 0 0"
    set copy 0
    foreach slew $slews {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set second [expr {$start + $hold}]
        foreach load $loads {
            set nodes {}
            foreach port $ports {
                if {$port eq $related} {
                    lappend nodes in$copy
                } elseif {$port eq $output} {
                    lappend nodes out$copy
                } elseif {$port in {VPWR VPB}} {
                    lappend nodes vdd$copy
                } elseif {$port in {VGND VNB}} {
                    lappend nodes 0
                } elseif {[dict exists $side $port]} {
                    lappend nodes [expr {[dict get $side $port] ? "hi" : "lo"}]
                } else {
                    error "port $port of $cell is neither an input, the output nor a supply"
                }
            }
            lappend lines "Vdd$copy vdd$copy 0 $vdd"
            lappend lines [format "Vin%d in%d 0 PWL(0 0 %.6e 0 %.6e %s %.6e %s %.6e 0)" \
                $copy $copy $start [expr {$start + $ramp}] $vdd $second $vdd [expr {$second + $ramp}]]
            lappend lines "X$copy [join $nodes] $cell"
            lappend lines [format "C%d out%d 0 %.6e" $copy $copy [expr {$load * 1e-12}]]
            incr copy
        }
    }
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend vectors v(in$k) v(out$k) i(Vdd$k) i(Vin$k)
    }
    # A 20 ps step limit with trtol 1 and reltol 1e-5 keeps every 50% crossing
    # of a nand4 table within 1 ps of a 2 ps fixed-limit run, in a third of its time.
    set stop [expr {$start + 2 * $hold}]
    lappend lines ".option trtol=1 reltol=1e-5"
    lappend lines [format ".tran 1e-11 %.6e 0 2e-11" $stop]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "run"
    lappend lines "wrdata wave.txt [join $vectors]" "quit" ".endc"
    spice::write $path $lines
}

# Half period: the slowest ramp plus time for the heaviest load to settle
proc char::hold_time {slews loads vdd} {
    set ramp [expr {[lindex $slews end] * 1e-9 / 0.6}]
    return [expr {$ramp + 4e-9 + 20e-9 * [lindex $loads end]}]
}

proc char::measure_arc {table slews loads vdd sense hold} {
    variable start
    variable margin
    set times [measure::column $table time]
    set first [expr {$start - $margin}]
    set second [expr {$start + $hold - $margin}]
    set stop [lindex $times end]
    if {$sense eq "positive_unate"} {
        set rise_window [list $first $second]
        set fall_window [list $second $stop]
    } else {
        set fall_window [list $first $second]
        set rise_window [list $second $stop]
    }
    set result {}
    set copy 0
    foreach slew $slews {
        foreach load $loads {
            set input [measure::column $table v(in$copy)]
            set output [measure::column $table v(out$copy)]
            set supply [measure::column $table i(vdd$copy)]

            foreach {edge window} [list rise $rise_window fall $fall_window] {
                lassign $window from to
                set in_direction [expr {($edge eq "rise") == ($sense eq "positive_unate") ? "rise" : "fall"}]
                lassign [measure::edge $times $input $output $vdd $in_direction $edge $from] delay transition
                set settled [measure::at $times $output [expr {$to - 1e-12}]]
                set rail [expr {$edge eq "rise" ? $vdd : 0}]
                if {abs($settled - $rail) > 0.02 * $vdd} {
                    error "copy $copy ($slew ns, $load pF) has not settled at [format %.3g $to] s"
                }
                set energy [measure::supply_energy $times $supply $vdd $from [expr {$to - 1e-12}]]
                set energy [measure::internal_energy $energy [expr {$load * 1e-12}] $vdd [expr {$edge eq "rise"}]]
                dict lappend result cell_$edge [expr {$delay * 1e9}]
                dict lappend result ${edge}_transition [expr {$transition * 1e9}]
                dict lappend result ${edge}_power [expr {$energy * 1e12}]
            }
            incr copy
        }
    }
    return $result
}

# Input capacitance from the charge the driver delivers over each swing, at
# the middle slew and the lightest load
proc char::capacitance {table slews loads vdd hold} {
    variable start
    variable margin
    set copy [expr {([llength $slews] / 2) * [llength $loads]}]
    set times [measure::column $table time]
    set current [measure::column $table i(vin$copy)]
    set second [expr {$start + $hold - $margin}]
    set rise [expr {abs([measure::integral $times $current [expr {$start - $margin}] $second]) / $vdd}]
    set fall [expr {abs([measure::integral $times $current $second [lindex $times end]]) / $vdd}]
    return [list [expr {$rise * 1e12}] [expr {$fall * 1e12}]]
}

# LEAKAGE

proc char::leakage_deck {path header cell ports inputs vdd} {
    set lines $header
    set states [logic::states $inputs]
    set copy 0
    foreach state $states {
        set nodes {}
        foreach port $ports {
            if {$port in {VPWR VPB}} {
                lappend nodes vdd$copy
            } elseif {$port in {VGND VNB}} {
                lappend nodes 0
            } elseif {[dict exists $state $port]} {
                lappend nodes [expr {[dict get $state $port] ? "vdd$copy" : "0"}]
            } else {
                lappend nodes open${copy}_$port
            }
        }
        lappend lines "Vdd$copy vdd$copy 0 $vdd" "X$copy [join $nodes] $cell"
        incr copy
    }
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend vectors i(Vdd$k)
    }
    lappend lines ".control" {*}[leakage_control $vectors] "quit" ".endc"
    spice::write $path $lines
    return $states
}

# Operating point at gmin and again at a tenth of it
proc char::leakage_control {vectors} {
    set lower [expr {$spice::gmin / 10.0}]
    return [list "op" "print [join $vectors]" "echo gmin check at $lower" \
        "option gmin=$lower" "op" "print [join $vectors]"]
}

# "i(vdd3) = -1.23e-12" lines of an ngspice print
proc char::read_prints {log count} {
    return [prints_in [kit::slurp $log] $log $count]
}

proc char::prints_in {text log count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        if {![regexp -nocase "\\mi\\(vdd$k\\)\\s*=\\s*(\\S+)" $text -> value]} {
            error "no leakage result for copy $k in $log"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "garbled leakage result \"$value\" for copy $k in $log"
        }
        lappend values $value
    }
    return $values
}

# Supply currents of the leakage control block, at gmin. Each copy must
# agree within the tolerance with its current at a tenth of gmin, where
# gmin no longer outweighs the cell.
proc char::read_leakage {log count} {
    lassign [leakage_pair $log $count] first second
    for {set k 0} {$k < $count} {incr k} {
        set at [lindex $first $k]
        set below [lindex $second $k]
        if {![leakage_settled $at $below]} {
            error [format "leakage of copy %d moves from %.4g to %.4g A at a tenth of gmin in %s" \
                $k $at $below $log]
        }
    }
    return $first
}

# Supply currents at gmin and at a tenth of it
proc char::leakage_pair {log count} {
    set text [kit::slurp $log]
    set parts [regexp -all -inline -indices -line {^gmin check at \S+$} $text]
    if {[llength $parts] != 1} {
        error "no single gmin check in $log"
    }
    lassign [lindex $parts 0] start end
    return [list [prints_in [string range $text 0 $start] $log $count] \
        [prints_in [string range $text $end end] $log $count]]
}

# A tie cell's devices are both on with no drain-source voltage and its
# junctions are unbiased, so its supply current is zero to the solver's
# rounding and the settled test cannot judge it. Each copy must stay
# within tie_bound at both gmin values, and the bound is its leakage.
proc char::read_tie_leakage {log count} {
    foreach currents [leakage_pair $log $count] {
        foreach current $currents {
            if {abs($current) > $spice::tie_bound} {
                error [format "tie cell draws %.4g A, more than the bound of %.4g A, in %s" \
                    $current $spice::tie_bound $log]
            }
        }
    }
    return [lrepeat $count [expr {-$spice::tie_bound}]]
}

# Two figures of one state agree within the tolerance of the larger; two
# zeros tell nothing, so they do not
proc char::leakage_settled {at below} {
    set largest [expr {max(abs($at), abs($below))}]
    return [expr {$largest > 0 && abs($at - $below) <= $spice::leak_tolerance * $largest}]
}

# SETTINGS OF ONE CELL

proc char::setup {corner_name cell} {
    global root
    set corner [project::corner $root $corner_name]
    if {[project::tie $root $cell]} {
        return [tie_setup $corner_name $cell $corner]
    }
    lassign [project::function $root $cell] output function
    set reference [project::reference $root $cell]
    lassign [kit::axes [project::kit_lib $corner_name] $reference] slews loads
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; run signoff extract first"
    }
    set ports [spice::ports $netlist $cell]
    set inputs {}
    foreach port $ports {
        if {$port ne $output && $port ni $char::supplies} {
            lappend inputs $port
        }
    }
    set vdd [dict get $corner vdd]
    return [dict create cell $cell corner $corner_name vdd $vdd temp [dict get $corner temp] \
        process [dict get $corner process] reference $reference slews $slews loads $loads \
        inputs $inputs output $output function $function netlist $netlist ports $ports \
        hold [hold_time $slews $loads $vdd] dir [file join $root build char $corner_name $cell]]
}

# A tie cell has no input and no arc, only its leakage
proc char::tie_setup {corner_name cell corner} {
    global root
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; run signoff extract first"
    }
    set ports [spice::ports $netlist $cell]
    set outputs [project::outputs $root $cell]
    foreach port $ports {
        if {$port ni $char::supplies && $port ni [lmap row $outputs {lindex $row 0}]} {
            error "tie cell $cell has the input $port"
        }
    }
    return [dict create cell $cell corner $corner_name kind tie vdd [dict get $corner vdd] \
        temp [dict get $corner temp] process [dict get $corner process] outputs $outputs \
        reference [project::reference $root $cell] \
        inputs {} netlist $netlist ports $ports dir [file join $root build char $corner_name $cell]]
}

# Arc runs of a cell: arc_PIN_N for each sensitising side state. Pins are
# taken in name order, so the names do not hang on the netlist.
proc char::runs {function pins} {
    set pins [lsort $pins]
    set runs {}
    foreach pin $pins {
        set arcs [logic::arcs $function $pins $pin]
        if {[llength $arcs] == 0} {
            error "the output does not depend on $pin"
        }
        for {set index 0} {$index < [llength $arcs]} {incr index} {
            lappend runs [list arc_${pin}_$index $pin $index [lindex $arcs $index]]
        }
    }
    return $runs
}

# ONE RUN

proc char::run {corner_name cell name} {
    global root
    set setup [setup $corner_name $cell]
    dict with setup {}
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    spice::write_init $folder
    set models [kit::model_section [project::model_lib] $process]
    set deck [file join $folder deck.sp]
    set started [clock milliseconds]

    if {$name eq "leakage"} {
        set header [spice::header "$cell leakage at $corner" $models $netlist $temp]
        set states [leakage_deck $deck $header $cell $ports $inputs $vdd]
        set log [spice::run $deck]
        if {[dict exists $setup kind]} {
            set currents [read_tie_leakage $log [llength $states]]
        } else {
            set currents [read_leakage $log [llength $states]]
        }
        set result {}
        foreach state $states current $currents {
            dict lappend result leakage [list [logic::when $state] [expr {-$current * $vdd * 1e9}]]
        }
    } elseif {[dict exists $setup kind]} {
        error "$cell has no run $name"
    } else {
        set found ""
        foreach run [runs $function $inputs] {
            if {[lindex $run 0] eq $name} {
                set found $run
            }
        }
        if {$found eq ""} {
            error "$cell has no run $name"
        }
        lassign $found - pin index arc
        lassign $arc side sense
        set header [spice::header "$cell $pin to $output at $corner" $models $netlist $temp]
        arc_deck $deck $header $cell $ports $pin $side $vdd $slews $loads $output $hold
        spice::run $deck
        set wave [file join $folder wave.txt]
        set table [measure::read_table $wave]
        set result [dict create related $pin sense $sense when [logic::when $side] \
            {*}[measure_arc $table $slews $loads $vdd $sense $hold] \
            capacitance [capacitance $table $slews $loads $vdd $hold]]
        file delete $wave
    }

    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set fh [open [file join $folder result.tcl] w]
    puts $fh $result
    close $fh
}

# COLLECT

proc char::collect {corner_name cell} {
    set setup [setup $corner_name $cell]
    if {[dict exists $setup kind]} {
        return [collect_tie $setup]
    }
    dict with setup {}
    set result [dict create cell $cell corner $corner vdd $vdd temp $temp \
        reference $reference slews $slews loads $loads inputs $inputs output $output \
        function $function max_capacitance [lindex $loads end]]
    set seconds 0.0
    foreach run [concat [runs $function $inputs] [list leakage]] {
        set name [lindex $run 0]
        set path [file join $dir $name result.tcl]
        if {![file readable $path]} {
            error "no result of run $name of $cell at $corner ($path)"
        }
        set fh [open $path]
        set part [read $fh]
        close $fh
        set seconds [expr {$seconds + [dict get $part seconds]}]
        if {$name eq "leakage"} {
            dict set result leakage [dict get $part leakage]
            continue
        }
        lassign $run - pin index
        if {$index == 0} {
            dict set result capacitance $pin [dict get $part capacitance]
        }
        dict lappend result arcs [dict remove $part capacitance seconds]
    }
    dict set result seconds $seconds
    set fh [open [file join $dir result.tcl] w]
    puts $fh $result
    close $fh
    puts "$cell at $corner: [format %.1f $seconds] s of ngspice runs"
}

proc char::collect_tie {setup} {
    dict with setup {}
    set path [file join $dir leakage result.tcl]
    if {![file readable $path]} {
        error "no result of run leakage of $cell at $corner ($path)"
    }
    set part [kit::slurp $path]
    set result [dict create cell $cell corner $corner kind tie vdd $vdd temp $temp outputs $outputs \
        reference $reference leakage [dict get $part leakage] seconds [dict get $part seconds]]
    set fh [open [file join $dir result.tcl] w]
    puts $fh $result
    close $fh
    puts "$cell at $corner: [format %.1f [dict get $part seconds]] s of ngspice runs"
}

# MAKE RULES

# One rule for every run and one for each cell's result, so that make can
# share the cores among all runs of all cells.
proc char::makefile {corners cells} {
    global root
    set lines {}
    foreach cell $cells {
        if {[project::sequential $root $cell] ne ""} {
            set names [sequential::runs [lindex $corners 0] $cell]
        } elseif {[project::tie $root $cell]} {
            set names [list leakage]
        } else {
            lassign [project::function $root $cell] output function
            set pins [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function]]
            set names [concat [lmap run [runs $function $pins] {lindex $run 0}] [list leakage]]
        }
        foreach corner $corners {
            set folder build/char/$corner/$cell
            set parts {}
            foreach name $names {
                lappend lines "$folder/$name/result.tcl: build/extracted/stamp \$(CHAR_SOURCES)" \
                    "\ttclsh char/char.tcl run $corner $cell $name" ""
                lappend parts $folder/$name/result.tcl
            }
            lappend lines "$folder/result.tcl: [join $parts]" \
                "\ttclsh char/char.tcl collect $corner $cell" ""
        }
    }
    return [join $lines \n]
}

proc char::main {mode args} {
    global root
    set cell [lindex $args 1]
    if {$mode in {run collect} && [project::sequential $root $cell] ne ""} {
        return [sequential::$mode {*}$args]
    }
    switch -- $mode {
        makefile {
            lassign $args corners cells
            puts [makefile [split $corners ,] [split $cells ,]]
        }
        run {
            run {*}$args
        }
        collect {
            collect {*}$args
        }
        default {
            error "unknown mode $mode"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {char::main {*}$argv} err]} {
        puts stderr "char: $err"
        exit 1
    }
}
