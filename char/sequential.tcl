namespace eval sequential {
    variable release 0.2e-9        ;# state deck: clear released
    variable capture 0.5e-9        ;# state deck: clock edge that stores the start bit
    variable default_dwell 0.5e-9  ;# state deck: clock active after that edge
    variable dwells {short 0.5e-9 long 100e-9 stopped {}} ;# histories of the bisection runs
    variable settle_data 0.5e-9    ;# state deck: data to its level, after the park
    variable assert_at 1.0e-9      ;# state deck: clear asserted again (leakage), after the park
    variable prepared 1.5e-9       ;# state deck: end, after the park
    variable steps 12
    variable push 1.1              ;# clock-to-Q may grow by 10%
    variable settle 2e-9           ;# after the last edge of a bisection
    variable lead 0.25e-9          ;# before the first moving ramp of a bisection
}

# SETTINGS OF ONE FLOP

proc sequential::setup {corner_name cell} {
    global root
    set flop [project::sequential $root $cell]
    if {$flop eq ""} {
        error "$cell is not in char/sequential.tsv"
    }
    set corner [project::corner $root $corner_name]
    set reference [project::reference $root $cell]
    set lib [project::kit_lib $corner_name]
    lassign [kit::axes $lib $reference] slews loads
    lassign [kit::constraint_axes $lib $reference] related constrained widths
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} {
        error "no extracted netlist $netlist; run signoff extract first"
    }
    set ports [spice::ports $netlist $cell]
    foreach key {clock data reset output} {
        if {[dict get $flop $key] ni $ports} {
            error "$cell has no port [dict get $flop $key]"
        }
    }
    set inputs {}
    foreach port $ports {
        if {$port ne [dict get $flop output] && $port ni $char::supplies} {
            lappend inputs $port
        }
    }
    if {[lsort $inputs] ne [lsort [dict values [dict filter $flop key clock data reset]]]} {
        error "$cell has inputs {$inputs}, not its clock, data and clear alone"
    }
    set vdd [dict get $corner vdd]
    return [dict merge $flop [dict create cell $cell corner $corner_name vdd $vdd \
        temp [dict get $corner temp] process [dict get $corner process] reference $reference \
        slews $slews loads $loads related $related constrained $constrained widths $widths \
        quick [lindex $slews 0] inputs $inputs netlist $netlist ports $ports spacing [spacing $slews $loads] \
        inner [inner_nodes $netlist $cell] dir [file join $root build char $corner_name $cell]]]
}

# Time between clock edges: the slowest ramp, then Q's settling at the
# heaviest load. The 40 ns/pF is about five time constants of a _1 output at
# ss, which the 2% settling check needs.
proc sequential::spacing {slews loads} {
    return [expr {[ramp [lindex $slews end]] + 2e-9 + 40e-9 * [lindex $loads end]}]
}

# Run names, the longest first. Pulse widths are named by the pin's level, as
# Liberty's rise_constraint is the high pulse. A bisection takes one run for
# each history (setup_rise_long) and delay tables one for each input slew
# (clock_I, and clear_S_I for side state S), because ngspice's time grows
# faster than the number of copies.
proc sequential::runs {corner cell} {
    global root
    set slews [lindex [kit::axes [project::kit_lib $corner] [project::reference $root $cell]] 0]
    set names {}
    foreach kind [bisections] {
        foreach history [histories $kind] {
            lappend names ${kind}_$history
        }
    }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        lappend names clock_$i
    }
    for {set side 0} {$side < [llength [sides]]} {incr side} {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            lappend names clear_${side}_$i
        }
    }
    return [concat $names {leakage}]
}

proc sequential::bisections {} {
    return {setup_rise setup_fall hold_rise hold_fall recovery removal width_high width_low width_clear}
}

# Histories of one kind of bisection. A clear may come while the clock is
# stopped, so recovery and removal also start from a clear during which the
# clock has not run.
proc sequential::histories {kind} {
    if {$kind in {recovery removal}} {
        return {long short stopped}
    }
    return {long short}
}

# Clock's active phase after the storing edge, "" where it has not run
proc sequential::dwell {history} {
    variable dwells
    if {![dict exists $dwells $history]} {
        error "no history $history"
    }
    return [dict get $dwells $history]
}

# Settings of the run of one input slew
proc sequential::row {setup index} {
    set slew [lindex [dict get $setup slews] $index]
    return [dict replace $setup slews [list $slew] spacing [spacing [list $slew] [dict get $setup loads]]]
}

# Nets of a subcircuit other than its ports
proc sequential::inner_nodes {netlist cell} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    set ports {}
    set nodes {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} break
        switch -glob -- $head {
            x* {
                set terminals {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend terminals $word
                }
                set terminals [lrange $terminals 0 end-1]
            }
            c* - r* { set terminals [lrange $words 1 2] }
            default { set terminals {} }
        }
        foreach node $terminals {
            if {$node ni $ports && $node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    if {!$inside} {
        error "no .subckt $cell in $netlist"
    }
    return $nodes
}

# WAVEFORMS
# A plan gives one pin in logical levels: the clock's 1 is its active level
# and the clear's 1 is released. base is the level at 0 s, fixed holds
# {time slew sign} edges centred on their 50% point, and moving is one more
# edge {time slew sign} that a bisection moves.

proc sequential::ramp {slew} {
    return [expr {$slew * 1e-9 / 0.6}]
}

proc sequential::plan {base {fixed {}} {moving {}}} {
    return [dict create base $base fixed $fixed moving $moving]
}

proc sequential::add_edge {plan time slew sign} {
    dict lappend plan fixed [list $time $slew $sign]
    return $plan
}

# Level after every fixed edge
proc sequential::final {plan} {
    set level [dict get $plan base]
    foreach edge [dict get $plan fixed] {
        set level [expr {$level + [lindex $edge 2]}]
    }
    return $level
}

# The moving edge is a second source in series, so that it may pass a fixed
# edge of the same pin and the two ramps simply add.
proc sequential::sources {name node plan vdd inverted} {
    set share [dict get $plan base]
    set volts [expr {$inverted ? $vdd * (1 - $share) : $vdd * $share}]
    set points [list 0 $volts]
    set last -1
    foreach edge [lsort -real -index 0 [dict get $plan fixed]] {
        lassign $edge time slew sign
        set half [expr {[ramp $slew] / 2}]
        if {$time - $half <= $last} {
            error "edges of $node overlap at [format %.4g $time] s"
        }
        lappend points [expr {$time - $half}] $volts
        set share [expr {$share + $sign}]
        set volts [expr {$inverted ? $vdd * (1 - $share) : $vdd * $share}]
        lappend points [expr {$time + $half}] $volts
        set last [expr {$time + $half}]
    }
    set text [join [lmap value $points {format %.6e $value}]]
    set moving [dict get $plan moving]
    if {$moving eq ""} {
        return [list "V$name $node 0 PWL($text)"]
    }
    lassign $moving time slew sign
    set half [expr {[ramp $slew] / 2}]
    set step [expr {($inverted ? -$sign : $sign) * $vdd}]
    return [list "V$name $node ${node}_move PWL($text)" \
        [format "V%s_move %s_move 0 PWL(0 0 %.6e 0 %.6e %.6e)" $name $node [expr {$time - $half}] [expr {$time + $half}] $step]]
}

# One copy of the flop: its supply, pin sources and load
proc sequential::copy_lines {setup copy plans load} {
    dict with setup {}
    set lines [list "Vdd$copy vdd$copy 0 $vdd"]
    set nodes {}
    foreach port $ports {
        if {$port in {VPWR VPB}} {
            lappend nodes vdd$copy
        } elseif {$port in {VGND VNB}} {
            lappend nodes 0
        } else {
            lappend nodes [string tolower $port]$copy
        }
    }
    foreach role {clock reset data} {
        set pin [dict get $setup $role]
        set inverted [expr {$role eq "clock" ? $edge eq "falling" : $role eq "reset" ? $active : 0}]
        lappend lines {*}[sources [string tolower $pin]$copy [string tolower $pin]$copy [dict get $plans $role] $vdd $inverted]
    }
    lappend lines "X$copy [join $nodes] $cell"
    lappend lines [format "C%d %s%d 0 %.6e" $copy [string tolower $output] $copy [expr {$load * 1e-12}]]
    return $lines
}

# STORED STATE
# A test starts from a state with a stored bit. A transient of one copy for
# each start state (the state deck) gets there, and the node voltages at its
# end start the copies of the test circuit, whose sources hold the levels
# where the state deck ends. The test edges are then all that each transient
# of a bisection simulates.
#
# A bisection after a running clock starts from .ic lines, which hold every
# node through the DC solve, because stack nodes that float while the flop
# idles (nf1 and nf2 of ux_dfrtp_1's master keeper) carry the charge of the
# last clock phase, and a DC solve from .nodeset lines drains it. That charge
# grows with the time the clock stays at its active level, so each bisection
# runs once for each history: the storing edge followed by 0.5 ns (short) or
# 100 ns (long) at the active level, and for recovery and removal a clear
# during which the clock has not run (stopped). The long history covers a
# clock of 50% duty down to 5 MHz. The stopped history, the clear and the
# leakage runs start from .nodeset lines, because their DC solve is the state
# that a long wait with steady inputs leaves.

# Plans of the state deck. Q starts at start, the clock idles at clock, data
# waits at data, and the clear stays asserted while held; reassert asserts
# it again at the end. Given a dwell, the clock makes its storing edge
# whatever the start bit, as a running clock does.
proc sequential::prelude {quick start clock data held {reassert 0} {dwell ""}} {
    variable release
    variable capture
    variable settle_data
    variable assert_at
    set park [park $dwell]
    set reset [plan 0]
    if {!$held} {
        set reset [add_edge $reset $release $quick 1]
        if {$reassert} {
            set reset [add_edge $reset [expr {$park + $assert_at}] $quick -1]
        }
    }
    set clock_plan [plan 0]
    if {$start || $clock || $dwell ne ""} {
        set clock_plan [add_edge $clock_plan $capture $quick 1]
        if {!$clock} {
            set clock_plan [add_edge $clock_plan $park $quick -1]
        }
    }
    set data_plan [plan $start]
    if {$data != $start} {
        set data_plan [add_edge $data_plan [expr {$park + $settle_data}] $quick [expr {$data - $start}]]
    }
    return [dict create clock $clock_plan reset $reset data $data_plan]
}

# Time at which the clock of a state deck goes back to idle
proc sequential::park {dwell} {
    variable capture
    variable default_dwell
    if {$dwell eq ""} {
        set dwell $default_dwell
    }
    return [expr {$capture + $dwell}]
}

# End of a state deck
proc sequential::ready {dwell} {
    variable prepared
    return [expr {[park $dwell] + $prepared}]
}

# Plans of the test circuit: each pin held where its prelude ends
proc sequential::held {prelude} {
    return [dict map {role plan} $prelude {plan [final $plan]}]
}

# The state deck and the control lines that write start.inc for every copy
# of the test circuit. ends and keywords give each prelude's end and its
# start lines, .ic or .nodeset, and owners gives, for each copy, its
# prelude's index.
proc sequential::state_deck {setup header preludes ends keywords owners} {
    dict with setup {}
    foreach keyword $keywords {
        if {$keyword ni {.ic .nodeset}} {
            error "state deck with start lines \"$keyword\""
        }
    }
    set lines $header
    set index 0
    foreach prelude $preludes {
        lappend lines {*}[copy_lines $setup $index $prelude [lindex $loads 0]]
        incr index
    }
    lappend lines [format ".tran 1e-11 %.6e" [tcl::mathfunc::max {*}$ends]] ".control" "run"
    set nodes [concat [list [string tolower $output]] [lmap node $inner {string tolower $node}]]
    set index 0
    foreach end $ends {
        set number 0
        foreach node $nodes {
            set net [expr {$number == 0 ? "$node$index" : "x$index.$node"}]
            lappend lines [format "meas tran n%d_%d FIND v(%s) AT=%.6e" $index $number $net $end]
            incr number
        }
        incr index
    }
    lappend lines "echo \"* start\" > start.inc"
    set copy 0
    foreach owner $owners {
        set number 0
        foreach node $nodes {
            set net [expr {$number == 0 ? "$node$copy" : "x$copy.$node"}]
            lappend lines "echo \"[lindex $keywords $owner] v($net)=\$&n${owner}_$number\" >> start.inc"
            incr number
        }
        incr copy
    }
    lappend lines "source circuit.sp"
    return $lines
}

# deck.sp holds the state deck and the whole control section, which loads the
# test circuit from circuit.sp.
proc sequential::write_decks {folder state circuit control} {
    spice::write [file join $folder circuit.sp] [concat $circuit [list ".include start.inc"]]
    spice::write [file join $folder deck.sp] [concat $state $control [list "quit" ".endc"]]
}

proc sequential::arc_options {lines stop} {
    lappend lines ".option trtol=1 reltol=1e-5"
    lappend lines [format ".tran 1e-11 %.6e 0 2e-11" $stop]
    return $lines
}

proc sequential::wave_lines {vectors} {
    return [list "set wr_singlescale" "set wr_vecnames" "option numdgt=9" "run" "wrdata wave.txt [join $vectors]"]
}

# CLOCK TO Q
# The clear holds Q low until the deck starts. With S the spacing, the clock
# rises at S (Q rises), falls at 2S and rises at 3S (Q falls); data rises at
# S/2 and falls at 2.5S, both while the clock idles.

proc sequential::clock_deck {path header setup} {
    dict with setup {}
    set lines $header
    set copy 0
    foreach slew $slews {
        foreach load $loads {
            set plans [prelude $quick 0 0 0 0]
            dict set plans clock [plan 0 [list [list $spacing $slew 1] [list [expr {2 * $spacing}] $slew -1] [list [expr {3 * $spacing}] $slew 1]]]
            dict set plans data [plan 0 [list [list [expr {0.5 * $spacing}] $slew 1] [list [expr {2.5 * $spacing}] $slew -1]]]
            lappend lines {*}[copy_lines $setup $copy $plans $load]
            incr copy
        }
    }
    set clock_node [string tolower $clock]
    set data_node [string tolower $data]
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend vectors v($clock_node$k) v([string tolower $output]$k) i(Vdd$k) i(V$clock_node$k) i(V$data_node$k)
    }
    set lines [arc_options $lines [expr {4 * $spacing}]]
    spice::write $path [concat $lines [list ".control"] [wave_lines $vectors] [list "quit" ".endc"]]
}

proc sequential::clock_measure {table setup} {
    dict with setup {}
    set margin $char::margin
    set times [measure::column $table time]
    set stop [lindex $times end]
    set direction [expr {$edge eq "rising" ? "rise" : "fall"}]
    set clock_node [string tolower $clock]
    set output_node [string tolower $output]
    set result {}
    set copy 0
    foreach slew $slews {
        set half [expr {[ramp $slew] / 2}]
        set rise_window [list [expr {$spacing - $half - $margin}] [expr {2 * $spacing - $half - $margin}]]
        set fall_window [list [expr {3 * $spacing - $half - $margin}] [expr {$stop - 1e-12}]]
        foreach load $loads {
            set input [measure::column $table v($clock_node$copy)]
            set q [measure::column $table v($output_node$copy)]
            set supply [measure::column $table i(vdd$copy)]
            foreach {change window} [list rise $rise_window fall $fall_window] {
                lassign $window from to
                lassign [measure::edge $times $input $q $vdd $direction $change $from] delay transition
                set settled [measure::at $times $q $to]
                set rail [expr {$change eq "rise" ? $vdd : 0}]
                if {abs($settled - $rail) > 0.02 * $vdd} {
                    error "copy $copy ($slew ns, $load pF) has not settled at [format %.3g $to] s"
                }
                set energy [edge_energy $times $supply $q $vdd [expr {$load * 1e-12}] $from $to]
                dict lappend result cell_$change [expr {$delay * 1e9}]
                dict lappend result ${change}_transition [expr {$transition * 1e9}]
                dict lappend result ${change}_power [expr {$energy * 1e12}]
            }
            incr copy
        }
    }

    # Input charge at the middle slew and the lightest load
    set copy [expr {([llength $slews] / 2) * [llength $loads]}]
    set half [expr {[ramp [lindex $slews [expr {[llength $slews] / 2}]]] / 2}]
    set windows [dict create \
        $clock [list [expr {$spacing - $half - $margin}] [expr {2 * $spacing - $half - $margin}] \
            [expr {2.5 * $spacing - $half - $margin}]] \
        $data [list [expr {0.5 * $spacing - $half - $margin}] [expr {$spacing - $half - $margin}] \
            [expr {2.5 * $spacing - $half - $margin}] [expr {3 * $spacing - $half - $margin}]]]
    set capacitance {}
    foreach pin [list $clock $data] {
        set current [measure::column $table i(v[string tolower $pin]$copy)]
        set window [dict get $windows $pin]
        if {[llength $window] == 3} {
            lassign $window first second third
            set pairs [list $first $second $second $third]
        } else {
            set pairs $window
        }
        set charges {}
        foreach {from to} $pairs {
            lappend charges [expr {abs([measure::integral $times $current $from $to]) / $vdd * 1e12}]
        }
        # Rising first in the deck, so a falling-edge clock's first charge is its fall
        if {$pin eq $clock && $edge eq "falling"} {
            set charges [lreverse $charges]
        }
        dict set capacitance $pin $charges
    }
    dict set result capacitance $capacitance
    return $result
}

# Internal energy of one clock edge. Leakage is the mean current over the
# stretch before the edge, and the load's share on the rising edge is the
# charge that Q has taken by the window's end, because at the heaviest loads
# Q still creeps towards the rail there and the current at the end is not
# yet leakage.
proc sequential::edge_energy {times current q vdd load from to} {
    set charge [expr {-[measure::integral $times $current $from $to]}]
    set before [expr {$from - $measure::quiet}]
    set leak [expr {-[measure::mean $times $current $before $from] * ($to - $from)}]
    set swing [expr {[measure::at $times $q $to] - [measure::at $times $q $from]}]
    return [expr {$vdd * ($charge - $leak) - ($swing > 0 ? $load * $vdd * $swing : 0)}]
}

# CLEAR
# Q starts at 1 with the clock and data at the side state; the clear is
# asserted at A and released at A + S.

proc sequential::sides {} {
    return {{0 0} {0 1} {1 0} {1 1}}
}

proc sequential::assert_time {slews} {
    return [expr {[ramp [lindex $slews end]] / 2 + 0.5e-9}]
}

proc sequential::clear_deck {folder header setup side} {
    dict with setup {}
    lassign $side clock_level data_level
    set prelude [prelude $quick 1 $clock_level $data_level 0]
    set start [assert_time $slews]
    set lines $header
    set copy 0
    foreach slew $slews {
        foreach load $loads {
            set plans [held $prelude]
            dict set plans reset [plan 1 [list [list $start $slew -1] [list [expr {$start + $spacing}] $slew 1]]]
            lappend lines {*}[copy_lines $setup $copy $plans $load]
            incr copy
        }
    }
    set reset_node [string tolower $reset]
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend vectors v($reset_node$k) v([string tolower $output]$k) i(V$reset_node$k)
    }
    set circuit [arc_options $lines [expr {$start + 1.5 * $spacing}]]
    set state [state_deck $setup $header [list $prelude] [list [ready ""]] {.nodeset} [lrepeat $copy 0]]
    write_decks $folder $state $circuit [wave_lines $vectors]
}

proc sequential::clear_measure {table setup} {
    dict with setup {}
    set margin $char::margin
    set times [measure::column $table time]
    set stop [lindex $times end]
    set direction [expr {$active ? "rise" : "fall"}]
    set reset_node [string tolower $reset]
    set output_node [string tolower $output]
    set result {}
    set copy 0
    set start [assert_time $slews]
    foreach slew $slews {
        set half [expr {[ramp $slew] / 2}]
        set from [expr {$start - $half - $margin}]
        set to [expr {$start + $spacing - $half - $margin}]
        foreach load $loads {
            set input [measure::column $table v($reset_node$copy)]
            set q [measure::column $table v($output_node$copy)]
            if {[measure::at $times $q $from] < 0.98 * $vdd} {
                error "copy $copy ($slew ns, $load pF) does not hold Q high before the clear"
            }
            lassign [measure::edge $times $input $q $vdd $direction fall $from] delay transition
            if {[measure::at $times $q $to] > 0.02 * $vdd} {
                error "copy $copy ($slew ns, $load pF) has not cleared at [format %.3g $to] s"
            }
            dict lappend result cell_fall [expr {$delay * 1e9}]
            dict lappend result fall_transition [expr {$transition * 1e9}]
            incr copy
        }
    }

    set copy [expr {([llength $slews] / 2) * [llength $loads]}]
    set half [expr {[ramp [lindex $slews [expr {[llength $slews] / 2}]]] / 2}]
    set current [measure::column $table i(v$reset_node$copy)]
    set asserting [expr {abs([measure::integral $times $current [expr {$start - $half - $margin}] \
        [expr {$start + $spacing - $half - $margin}]]) / $vdd * 1e12}]
    set releasing [expr {abs([measure::integral $times $current [expr {$start + $spacing - $half - $margin}] \
        [expr {$stop - 1e-12}]]) / $vdd * 1e12}]
    dict set result capacitance [expr {$active ? [list $asserting $releasing] : [list $releasing $asserting]}]
    return $result
}

# BISECTION IN NGSPICE
# Each copy has its own gap and bracket, kept in control variables. The first
# run is at far, which gives each copy's reference delay; the passing end hi
# and the failing end lo are then checked, and every step halves each copy's
# bracket. verdict and mover are command prefixes that, given a copy, return
# control lines: verdict sets the vectors ok (Q right) and late (Q's delay
# from the fixed edge, 0 when Q stands), and mover puts the copy's moving
# edge at the variable gap. The edge is moved by alter on its PWL source
# rather than by alterparam, because the reset that alterparam needs parses
# the deck again, which takes longer than the transient itself.

proc sequential::control {far hi lo steps verdict mover} {
    variable push
    set copies {}
    for {set k 0} {$k < [llength $hi]} {incr k} {
        lappend copies $k
    }
    set lines {}

    set judge [list]
    foreach k $copies {
        lappend judge "let pass$k = 0" "if ok$k" "if late$k <= $push * \$ref$k" \
            "let pass$k = 1" "end" "end"
    }
    set measure [list]
    foreach k $copies {
        lappend measure {*}[{*}$verdict $k]
    }

    foreach k $copies {
        lappend lines "set lo$k = [lindex $lo $k]" "set hi$k = [lindex $hi $k]" \
            "set gap$k = [lindex $far $k]"
    }
    lappend lines "run" {*}$measure
    foreach k $copies {
        lappend lines "echo bisection: reference $k \$&ok$k \$&late$k" "set ref$k = \"\$&late$k\""
    }

    foreach {name ends} [list top $hi bottom $lo] {
        if {$name eq "top" && $far eq $hi} {
            lappend lines {*}$judge
        } else {
            foreach k $copies {
                lappend lines "set gap$k = [lindex $ends $k]" {*}[{*}$mover $k]
            }
            lappend lines "run" {*}$measure {*}$judge
        }
        foreach k $copies {
            lappend lines "echo bisection: $name $k \$&pass$k \$&late$k"
        }
    }

    if {$steps > 0} {
        lappend lines "repeat $steps"
        foreach k $copies {
            lappend lines "let mid$k = (\$lo$k + \$hi$k) / 2" "set gap$k = \"\$&mid$k\"" {*}[{*}$mover $k]
        }
        lappend lines "run" {*}$measure {*}$judge
        foreach k $copies {
            lappend lines "if pass$k" "set hi$k = \"\$gap$k\"" "else" "set lo$k = \"\$gap$k\"" "end" \
                "echo bisection: step $k \$gap$k \$&pass$k"
        }
        lappend lines "end"
    }
    foreach k $copies {
        lappend lines "echo bisection: result $k \$lo$k \$hi$k \$ref$k"
    }
    return $lines
}

# Reads the "bisection:" lines of a log: for each copy {lo hi reference},
# in seconds. A copy that fails at its passing end, passes at its failing
# end, or lacks a line is an error.
proc sequential::read_bisection {log count steps lo hi} {
    if {![file readable $log]} {
        error "no bisection log $log"
    }
    set fh [open $log]
    set text [read $fh]
    close $fh
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "bisection:"} continue
        set words [lrange $words 1 end]
        if {[lindex $words 0] ni {reference top bottom step result} || [llength $words] < 4
            || ![string is integer -strict [lindex $words 1]]} {
            error "garbled bisection line \"[string trim $line]\" in $log"
        }
        foreach value [lrange $words 2 end] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "garbled bisection line \"[string trim $line]\" in $log"
            }
        }
        dict lappend found [lindex $words 1] [lindex $words 0] [lrange $words 2 end]
    }

    set results {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $found $k]} {
            error "no bisection result for copy $k in $log"
        }
        set kinds {}
        foreach {kind values} [dict get $found $k] {
            dict lappend kinds $kind $values
        }
        set want [dict create reference 1 top 1 bottom 1 step $steps result 1]
        dict for {kind number} $want {
            set have [expr {[dict exists $kinds $kind] ? [llength [dict get $kinds $kind]] : 0}]
            if {$have != $number} {
                error "copy $k has $have $kind lines in $log, expected $number"
            }
        }
        set low [lindex $lo $k]
        set high [lindex $hi $k]
        if {![lindex [dict get $kinds top] 0 0]} {
            error "copy $k never passes: it fails at [format %.4g $high] s, the passing end, in $log"
        }
        if {![lindex [dict get $kinds reference] 0 0]} {
            error "copy $k does not work even at its reference time, in $log"
        }
        if {[lindex [dict get $kinds bottom] 0 0]} {
            error "copy $k never fails: it passes at [format %.4g $low] s, the failing end, in $log"
        }
        lassign [lindex [dict get $kinds result] 0] last_lo last_hi reference
        set width [expr {($high - $low) / double(1 << $steps)}]
        if {!($last_lo >= $low - 1e-15 && $last_hi <= $high + 1e-15)
            || abs(($last_hi - $last_lo) - $width) > 0.01 * $width + 1e-16} {
            error "copy $k ends at [format %.6g $last_lo] .. [format %.6g $last_hi] s, not a bracket of [format %.4g $width] s inside the start, in $log"
        }
        lappend results [list $last_lo $last_hi $reference]
    }
    return $results
}

# TESTS OF THE CONSTRAINTS
# Each test is one copy: its start state (start, clock, data, held), its fixed
# edge {role time slew sign}, its moving edge {role side slew sign}, where
# side -1 puts the edge the gap before the fixed one and 1 after, the Q it
# should end at (0, 1, or stand for a Q that must not move), its point and the
# dwell of its history.

proc sequential::tests {setup name dwell} {
    dict with setup {}
    set copies {}
    switch -- $name {
        setup_rise - setup_fall - hold_rise - hold_fall - recovery - removal {
            # start, idle clock, data, held clear, moving pin, sign, side, expected Q
            set shape [dict get {
                setup_rise {0 0 0 0 data 1 -1 1}
                setup_fall {1 0 1 0 data -1 -1 0}
                hold_rise {1 0 0 0 data 1 1 0}
                hold_fall {0 0 1 0 data -1 1 1}
                recovery {0 0 1 1 reset 1 -1 1}
                removal {0 0 1 1 reset 1 1 stand}
            } $name]
            lassign $shape start idle level kept role sign side expect
            foreach clock_slew $related {
                foreach slew $constrained {
                    lappend copies [dict create start $start clock $idle data $level held $kept \
                        fixed [list clock 0 $clock_slew 1] moving [list $role $side $slew $sign] \
                        expect $expect point [list $clock_slew $slew]]
                }
            }
        }
        width_high - width_low {
            # Either bit may be the one stored; the high pulse of a
            # falling-edge clock is its idle phase.
            set active_high [expr {($name eq "width_high") == ($edge eq "rising")}]
            foreach slew $widths {
                foreach stake {1 0} {
                    if {$active_high} {
                        set idle 0
                        set moving [list clock 1 $slew -1]
                    } else {
                        set idle 1
                        set moving [list clock -1 $slew -1]
                    }
                    lappend copies [dict create start [expr {1 - $stake}] clock $idle data $stake held 0 \
                        fixed [list clock 0 $slew 1] moving $moving expect $stake point $slew]
                }
            }
        }
        width_clear {
            foreach slew $widths {
                foreach side [sides] {
                    lassign $side idle level
                    lappend copies [dict create start 1 clock $idle data $level held 0 \
                        fixed [list reset 0 $slew -1] moving [list reset 1 $slew 1] \
                        expect 0 point $slew]
                }
            }
        }
        default {
            error "no constraint run $name"
        }
    }
    return [lmap copy $copies {dict replace $copy dwell $dwell}]
}

# Failing and passing ends of a test's gap. They grow with its slower ramp,
# so that the passing end is a long time by the test's own edges and a step
# is as fine as the slews allow.
proc sequential::bracket {name test} {
    set ramp [ramp [expr {max([lindex [dict get $test fixed] 2], [lindex [dict get $test moving] 2])}]]
    if {[string match width_* $name]} {
        return [list 0 [expr {$ramp + 4e-9}]]
    }
    return [list [expr {-$ramp - 1.5e-9}] [expr {$ramp + 2.5e-9}]]
}

# Time of the fixed edges: every moving ramp starts after lead
proc sequential::event_time {tests far hi} {
    variable lead
    set event 0
    foreach test $tests gap [lmap a $far b $hi {expr {max($a, $b)}}] {
        lassign [dict get $test moving] - side slew
        if {$side < 0} {
            set event [expr {max($event, $gap + [ramp $slew] / 2 + $lead)}]
        }
        set event [expr {max($event, [ramp [lindex [dict get $test fixed] 2]] / 2 + $lead)}]
    }
    return $event
}

# The test circuit, its state deck and the bisection's control lines. far,
# hi and lo hold one time for each test.
proc sequential::bisection_deck {folder header setup tests far hi lo steps} {
    variable settle
    dict with setup {}
    set event [event_time $tests $far $hi]
    set preludes {}
    set ends {}
    set keywords {}
    set owners {}
    set lines $header
    set largest 0
    set copy 0
    foreach test $tests {
        set dwell [dict get $test dwell]
        set prelude [prelude $quick {*}[lmap key {start clock data held} {dict get $test $key}] 0 $dwell]
        set owner [lsearch -exact $preludes $prelude]
        if {$owner < 0} {
            set owner [llength $preludes]
            lappend preludes $prelude
            lappend ends [ready $dwell]
            lappend keywords [expr {$dwell eq "" ? ".nodeset" : ".ic"}]
        }
        lappend owners $owner

        set plans [held $prelude]
        lassign [dict get $test fixed] role time slew sign
        dict set plans $role [add_edge [dict get $plans $role] [expr {$event + $time}] $slew $sign]
        lassign [dict get $test moving] role side slew sign
        set at [expr {$event + $side * [lindex $far $copy]}]
        dict set plans $role [dict replace [dict get $plans $role] moving [list $at $slew $sign]]
        lappend lines {*}[copy_lines $setup $copy $plans [lindex $loads 0]]
        set largest [expr {max($largest, [ramp $slew], [ramp [lindex [dict get $test fixed] 2]])}]
        incr copy
    }
    set stop [expr {$event + [tcl::mathfunc::max {*}$far {*}$hi] + $largest / 2 + $settle}]
    # A 100 ps step limit moves the reference delay by under 0.1 ps and
    # takes 40% off the time of a bisection against the arc decks' 20 ps.
    lappend lines ".option trtol=1 reltol=1e-5"
    lappend lines [format ".tran 1e-11 %.6e 0 1e-10" $stop]
    set state [state_deck $setup $header $preludes $ends $keywords $owners]
    set control [control $far $hi $lo $steps [list ::sequential::verdict $tests $output $vdd $event $stop] \
        [list ::sequential::mover $setup $tests $event]]
    write_decks $folder $state $lines $control
}

proc sequential::mover {setup tests event copy} {
    dict with setup {}
    lassign [dict get [lindex $tests $copy] moving] role side slew sign
    set pin [string tolower [dict get $setup $role]]
    set inverted [expr {$role eq "clock" ? $edge eq "falling" : $role eq "reset" ? $active : 0}]
    set half [format %.6e [expr {[ramp $slew] / 2}]]
    set step [format %.6e [expr {($inverted ? -$sign : $sign) * $vdd}]]
    return [list \
        [format "let at%d = %.6e %s (\$gap%d)" $copy $event [expr {$side < 0 ? "-" : "+"}] $copy] \
        "let from$copy = at$copy - $half" "let to$copy = at$copy + $half" \
        "alter @v$pin${copy}_move\[pwl\] = \[ 0 0 \$&from$copy 0 \$&to$copy $step \]"]
}

proc sequential::verdict {tests output vdd event stop copy} {
    set node [string tolower $output]$copy
    set expect [dict get [lindex $tests $copy] expect]
    set lines [list "let ok$copy = 0" "let late$copy = 0"]
    if {$expect eq "stand"} {
        lappend lines [format "meas tran peak%d MAX v(%s) FROM=0 TO=%.6e" $copy $node $stop] \
            [format "if peak%d < %.6g" $copy [expr {0.1 * $vdd}]] "let ok$copy = 1" "end"
        return $lines
    }
    set test [expr {$expect ? "> [format %.6g [expr {0.9 * $vdd}]]" : "< [format %.6g [expr {0.1 * $vdd}]]"}]
    lappend lines [format "meas tran end%d FIND v(%s) AT=%.6e" $copy $node [expr {$stop - 1e-11}]] \
        "if end$copy $test" \
        [format "meas tran cross%d WHEN v(%s)=%.6g CROSS=LAST" $copy $node [expr {0.5 * $vdd}]] \
        [format "let late%d = cross%d - %.6e" $copy $copy $event] \
        "let ok$copy = 1" "end"
    return $lines
}

# Constraint values in ns: the passing end of each copy's bracket, and the
# largest over the copies of one point
proc sequential::constraint_values {tests results} {
    set values {}
    foreach test $tests result $results {
        set point [dict get $test point]
        set value [expr {[lindex $result 1] * 1e9}]
        if {![dict exists $values $point] || $value > [dict get $values $point]} {
            dict set values $point $value
        }
    }
    return [dict values $values]
}

# The largest value at each point over the runs of every history of a kind
proc sequential::worst_history {parts kind} {
    set worst {}
    foreach history [histories $kind] {
        set values [dict get $parts ${kind}_$history values]
        if {$worst eq ""} {
            set worst $values
        } elseif {[llength $values] != [llength $worst]} {
            error "$kind has [llength $values] points in history $history, [llength $worst] in another"
        } else {
            set worst [lmap a $worst b $values {expr {max($a, $b)}}]
        }
    }
    return $worst
}

# LEAKAGE
# Every state of the inputs and of the stored bit; Q is 0 while the clear is
# asserted. The operating point of each copy comes from its state deck's
# nodesets. A transient tail alone does not serve, because nodes that a state
# leaves floating relax for far longer than any tail.

proc sequential::states {setup} {
    dict with setup {}
    set states {}
    foreach state [logic::states $inputs] {
        set asserted [expr {[dict get $state $reset] == $active}]
        foreach q [expr {$asserted ? {0} : {0 1}}] {
            lappend states [concat $state [list $output $q]]
        }
    }
    return $states
}

proc sequential::leakage_deck {folder header setup states} {
    dict with setup {}
    set preludes {}
    set lines $header
    set copy 0
    foreach state $states {
        set level [expr {[dict get $state $clock] ^ ($edge eq "falling")}]
        set asserted [expr {[dict get $state $reset] == $active}]
        set prelude [prelude $quick [dict get $state $output] $level [dict get $state $data] 0 $asserted]
        lappend preludes $prelude
        lappend lines {*}[copy_lines $setup $copy [held $prelude] [lindex $loads 0]]
        incr copy
    }
    set owners {}
    set vectors {}
    for {set k 0} {$k < $copy} {incr k} {
        lappend owners $k
        lappend vectors i(Vdd$k)
    }
    set count [llength $preludes]
    write_decks $folder [state_deck $setup $header $preludes [lrepeat $count [ready ""]] [lrepeat $count .nodeset] $owners] $lines \
        [char::leakage_control $vectors]
}

# ONE RUN

proc sequential::run {corner_name cell name} {
    variable steps
    set setup [setup $corner_name $cell]
    dict with setup {}
    if {$name ni [runs $corner_name $cell]} {
        error "$cell has no run $name"
    }
    set folder [file join $dir $name]
    file delete -force $folder
    file mkdir $folder
    spice::write_init $folder
    set models [kit::model_section [project::model_lib] $process]
    set deck [file join $folder deck.sp]
    set header [spice::header "$cell $name at $corner_name" $models $netlist $temp]
    set started [clock milliseconds]
    set wave [file join $folder wave.txt]

    switch -glob -- $name {
        clock_* {
            set row [row $setup [lindex [split $name _] 1]]
            clock_deck $deck $header $row
            spice::run $deck
            set result [clock_measure [measure::read_table $wave] $row]
            file delete $wave
        }
        clear_* {
            lassign [lrange [split $name _] 1 2] index slew_index
            set side [lindex [sides] $index]
            set row [row $setup $slew_index]
            clear_deck $folder $header $row $side
            spice::run $deck
            set result [clear_measure [measure::read_table $wave] $row]
            lassign $side clock_level data_level
            dict set result when [logic::when [list $clock [expr {$clock_level ^ ($edge eq "falling")}] $data $data_level]]
            file delete $wave
        }
        leakage {
            set states [states $setup]
            leakage_deck $folder $header $setup $states
            set currents [char::read_leakage [spice::run $deck] [llength $states]]
            set result {}
            foreach state $states current $currents {
                dict lappend result leakage [list [logic::when $state] [expr {-$current * $vdd * 1e9}]]
            }
        }
        default {
            if {![regexp {^(\w+)_([a-z]+)$} $name -> kind history]} {
                error "no run $name"
            }
            set tests [tests $setup $kind [dwell $history]]
            set lo {}
            set hi {}
            foreach test $tests {
                lassign [bracket $kind $test] low high
                lappend lo $low
                lappend hi $high
            }
            bisection_deck $folder $header $setup $tests $hi $hi $lo $steps
            set log [spice::run $deck]
            set results [read_bisection $log [llength $tests] $steps $lo $hi]
            set result [dict create values [constraint_values $tests $results] \
                brackets $results points [lmap test $tests {dict get $test point}]]
        }
    }

    dict set result seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set fh [open [file join $folder result.tcl] w]
    puts $fh $result
    close $fh
}

# COLLECT

proc sequential::read_part {dir name cell corner} {
    set path [file join $dir $name result.tcl]
    if {![file readable $path]} {
        error "no result of run $name of $cell at $corner ($path)"
    }
    set fh [open $path]
    set part [read $fh]
    close $fh
    return $part
}

proc sequential::collect {corner_name cell} {
    set setup [setup $corner_name $cell]
    dict with setup {}
    set result [dict create kind sequential cell $cell corner $corner_name vdd $vdd temp $temp \
        reference $reference slews $slews loads $loads related $related constrained $constrained \
        widths $widths inputs $inputs output $output clock $clock edge $edge data $data \
        reset $reset active $active clocked_on $clocked_on next_state $next_state clear $clear \
        max_capacitance [lindex $loads end]]
    set seconds 0.0
    set parts {}
    foreach name [runs $corner_name $cell] {
        set part [read_part $dir $name $cell $corner_name]
        set seconds [expr {$seconds + [dict get $part seconds]}]
        dict set parts $name $part
    }

    # Rows in slew order; input charge from the middle row
    set middle [expr {[llength $slews] / 2}]
    set edge_arc {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        foreach key {cell_rise rise_transition cell_fall fall_transition rise_power fall_power} {
            dict lappend edge_arc $key {*}[dict get $parts clock_$i $key]
        }
    }
    dict set result edge_arc $edge_arc
    set capacitance [dict get $parts clock_$middle capacitance]
    dict set capacitance $reset [dict get $parts clear_0_$middle capacitance]
    dict set result capacitance $capacitance

    # The clear arc keeps, at each point, the slowest side state
    set clear_arc {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set delays {}
            for {set side 0} {$side < [llength [sides]]} {incr side} {
                lappend delays [lindex [dict get $parts clear_${side}_$i cell_fall] $j]
            }
            set worst [measure::worst $delays]
            dict lappend clear_arc cell_fall [lindex $delays $worst]
            dict lappend clear_arc fall_transition [lindex [dict get $parts clear_${worst}_$i fall_transition] $j]
        }
    }
    dict set result clear_arc $clear_arc

    set constraints {}
    foreach {kind names} {setup {setup_rise setup_fall} hold {hold_rise hold_fall}
        recovery recovery removal removal} {
        foreach name $names {
            set change [expr {[string match *_fall $name] ? "fall" : [string match *_rise $name] ? "rise" : "release"}]
            dict set constraints $kind $change [worst_history $parts $name]
        }
    }
    dict set result constraints $constraints
    dict set result widths_high [worst_history $parts width_high]
    dict set result widths_low [worst_history $parts width_low]
    dict set result widths_clear [worst_history $parts width_clear]
    dict set result leakage [dict get $parts leakage leakage]
    dict set result seconds $seconds
    set fh [open [file join $dir result.tcl] w]
    puts $fh $result
    close $fh
    puts "$cell at $corner_name: [format %.1f $seconds] s of ngspice runs"
}
