# MAGIC RUN
# Every row is built in a cell of its own opened by template::start, at the
# heights ux_nand4_1 uses, so the pfets sit in the template nwell and the
# nfets clear of it. No implant is drawn, because Magic derives nsdm and psdm
# from the diffusion types when it writes masks.

set devices_script {
cd @DIR@
foreach part {rules wires devices template} {
    source @ROOT@/tech/$part.tcl
}
rules::load
template::read_table @ROOT@/tech/template.tsv
drc style drc(full)

proc probe {name body} {
    set status [catch {uplevel #0 $body} result]
    puts [list PROBE $name $status $result]
}

# One entry per rule message, with its error count
proc drc_report {cell} {
    load $cell
    box values -4000i -4000i 4000i 4000i
    drc check
    drc catchup
    set messages {}
    foreach {message boxes} [drc listall why] {
        lappend messages [list [string trim $message] [llength $boxes]]
    }
    puts [list DRC $cell $messages]
}

proc netlist {cell} {
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o @DIR@/$cell.spice
}

# DEFAULT GENERATOR SETTING
# The default-pitch rows put back the generator's own gate to contact
# distance. Their free ends are cut either where the generator stops the
# diffusion (own_ends) or licon.5a past the contact (trimmed_ends).
set generator ""
rename devices::parameters devices::library_parameters
rename devices::end_extension devices::library_end_extension

proc devices::parameters {kind w l} {
    set values [library_parameters $kind $w $l]
    if {$::generator ne ""} {
        dict set values gate_to_diffcont [dict get $sky130::ruleset gate_to_diffcont]
    }
    return $values
}

proc devices::end_extension {} {
    switch $::generator {
        "" {
            return [library_end_extension]
        }
        own_ends {
            return [dict get $sky130::ruleset diff_extension]
        }
        trimmed_ends {
            return [expr {[dict get $sky130::ruleset gate_to_diffcont] \
                + [rules::get licon.1] / 2.0 + [rules::get licon.5a]}]
        }
    }
}

# ROW BUILDING

proc gate_list {first pitch count} {
    set gates {}
    for {set i 0} {$i < $count} {incr i} {
        lappend gates [rules::snap_up [expr {$first + $i * $pitch}]]
    }
    return $gates
}

# Contacted pitch, with neighbouring contacts on a shared centre
proc contacted_pitch {l} {
    set to_contact [dict get [devices::parameters p 1.0 $l] gate_to_diffcont]
    return [expr {$l + 2 * $to_contact}]
}

# The row leaves li flush with each cut window, so a strap is painted over
# every window the way a cell's routing covers it, grown by li.5 along one axis.
proc strap {cell contact x0 x1 axis} {
    load $cell
    set far [rules::to_internal 10]
    select clear
    box values [rules::to_internal $x0]i -${far}i [rules::to_internal $x1]i ${far}i
    select area $contact
    lassign [select bbox] left bottom right top
    select clear
    if {$right - $left <= 1} {
        error "no $contact between $x0 and $x1 in $cell"
    }
    set grow [rules::to_internal [rules::get li.5]]
    if {$axis eq "x"} {
        incr left -$grow
        incr right $grow
    } else {
        incr bottom -$grow
        incr top $grow
    }
    wires::paint_internal locali $left $bottom $right $top
}

proc stack {cell w} {
    set l 0.15
    set y 0.56
    set pitch [expr {[rules::get poly.1a] + [rules::get poly.2]}]
    set gates [gate_list 0.47 $pitch 4]
    set half [expr {$w / 2.0 - [rules::get licon.5c]}]
    set window [list [expr {$y - $half}] [expr {$y + $half}]]

    template::start $cell 5
    devices::row $cell n $w $l $y $gates [list $window bare bare bare $window]

    # End straps grow along x, since along y they would come within li.3 of VGND
    strap $cell ndc -1 [lindex $gates 0] x
    strap $cell ndc [lindex $gates end] 5 x
    return $gates
}

# Four parallel pfets, every region contacted, the diffusion starting half of
# diff/tap.3 inside the cell
proc pullup {cell pitch} {
    set l 0.15
    set y 1.985
    set first [expr {[rules::get diff/tap.3] / 2.0 + [devices::end_extension] + $l / 2.0}]
    set gates [gate_list $first $pitch 4]

    # Output window of ux_nand4_1, whose strap clears the VPWR rail by li.3
    set window {1.575 2.385}

    template::start $cell 5
    devices::row $cell p 1.0 $l $y $gates [lrepeat 5 $window]

    # Straps grow along y, since along x neighbours would come within li.3
    set edges [concat -1 $gates 5]
    for {set i 0} {$i < 5} {incr i} {
        strap $cell pdc [lindex $edges $i] [lindex $edges $i+1] y
    }
    return $pitch
}

# Diffusion extent along x over every type that carries it
proc diffusion_span {cell types} {
    load $cell
    set far [rules::to_internal 10]
    set left {}
    set right {}
    foreach type $types {
        select clear
        box values -${far}i -${far}i ${far}i ${far}i
        select area $type
        lassign [select bbox] x0 y0 x1 y1
        select clear
        if {$x1 - $x0 <= 1} continue
        if {$left eq "" || $x0 < $left} {
            set left $x0
        }
        if {$right eq "" || $x1 > $right} {
            set right $x1
        }
    }
    if {$left eq ""} {
        error "no diffusion in $cell"
    }
    return [wires::microns [list $left $right]]
}

# NFET STACKS

probe stack_w065 {stack stack_w065 0.65}
drc_report stack_w065
probe stack_w065_netlist {netlist stack_w065}

probe stack_w036 {stack stack_w036 0.36}
drc_report stack_w036
probe stack_w036_netlist {netlist stack_w036}

# PULL-UP ROWS

probe row_limits {
    list [rules::get diff/tap.3] [expr {5 * $template::site}]
}

probe row_contacted {pullup row_contacted [contacted_pitch 0.15]}
drc_report row_contacted
probe row_contacted_span {diffusion_span row_contacted {pdiff pdc scpfethvt}}

set generator own_ends
probe row_default {pullup row_default [contacted_pitch 0.15]}
drc_report row_default
probe row_default_span {diffusion_span row_default {pdiff pdc scpfethvt}}

set generator trimmed_ends
probe row_trimmed {pullup row_trimmed [contacted_pitch 0.15]}
drc_report row_trimmed
probe row_trimmed_span {diffusion_span row_trimmed {pdiff pdc scpfethvt}}
set generator ""

# BAD INPUT

probe row_short_regions {
    load bad_row
    devices::row bad_row n 0.65 0.15 0.56 {0.47 0.83 1.19 1.55} {bare bare bare bare}
}
probe row_long_regions {
    load bad_row
    devices::row bad_row n 0.65 0.15 0.56 {0.47 0.83 1.19 1.55} {bare bare bare bare bare bare}
}
probe row_nothing_placed {
    load bad_row
    devices::extent ndiff
}
probe fet_unknown_kind {devices::fet q 0.65 0.15}
}

set devices_results [dict create]
set devices_failure ""
set devices_dir ""
set devices_seconds 0
if {[catch {
    set devices_dir [t::rundir devices]
    set start [clock milliseconds]
    set script [string map [list @ROOT@ $t::root @DIR@ $devices_dir] $devices_script]
    set output [t::magic $devices_dir $script]
    set devices_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach line [split $output \n] {
        if {[string match {PROBE *} $line] || [string match {DRC *} $line]} {
            lassign $line kind name
            dict set devices_results $name $kind [lrange $line 2 end]
        }
    }
} err]} {
    set devices_failure $err
}

# RESULT ACCESS

proc devices_probe {name} {
    global devices_results devices_failure
    if {$devices_failure ne ""} {
        error $devices_failure
    }
    if {![dict exists $devices_results $name PROBE]} {
        error "probe $name did not report"
    }
    return [dict get $devices_results $name PROBE]
}

proc devices_result {name} {
    lassign [devices_probe $name] status result
    if {$status} {
        error "probe $name failed: $result"
    }
    return $result
}

proc devices_error {name pattern} {
    lassign [devices_probe $name] status result
    if {!$status} {
        error "probe $name returned $result"
    }
    if {![string match $pattern $result]} {
        error "probe $name failed with '$result', expected '$pattern'"
    }
    return 1
}

# A lone cell has no taps, so the latch-up distance (LU.*) and the nwell tap
# rule (nwell.4) always fire and are left out.
proc devices_clean {cell} {
    global devices_results
    devices_result $cell
    if {![dict exists $devices_results $cell DRC]} {
        error "no DRC report for $cell"
    }
    set left {}
    foreach entry [lindex [dict get $devices_results $cell DRC] 0] {
        lassign $entry message count
        if {![regexp {\(([^()]*)\)\s*$} $message -> tag]} {
            set tag $message
        }
        if {[string match LU.* $tag] || $tag eq "nwell.4"} continue
        lappend left "$message x$count"
    }
    if {$left ne ""} {
        error "DRC fired: [join $left {; }]"
    }
    return 1
}

# NETLIST

# Device lines of an ext2spice deck, as dicts
proc devices_netlist {path} {
    if {![file exists $path]} {
        error "no netlist $path"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text

    set subcircuits 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        if {[string equal -nocase $first .subckt]} {
            incr subcircuits
        }
        if {![string match {[Xx]*} $first]} continue
        if {[lsearch -glob $words sky130_fd_pr__*] != 5} {
            error "garbled device line: $line"
        }
        lassign $words name drain gate source body model
        set device [dict create name $name drain $drain gate $gate source $source model $model]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                error "garbled parameter \"$word\" in: $line"
            }
            dict set device param_$key $value
        }
        foreach key {w l} {
            if {![dict exists $device param_$key]
                || ![string is double -strict [dict get $device param_$key]]} {
                error "no numeric $key in: $line"
            }
        }
        lappend devices $device
    }
    if {$subcircuits != 1} {
        error "$path holds $subcircuits subcircuits, expected 1"
    }
    return $devices
}

# The devices must form one chain through their sources and drains, with
# gates of their own.
proc devices_series {devices} {
    set uses [dict create]
    set gates {}
    foreach device $devices {
        set drain [dict get $device drain]
        set source [dict get $device source]
        if {$drain eq $source} {
            error "[dict get $device name] has drain and source on $drain"
        }
        dict incr uses $drain
        dict incr uses $source
        lappend gates [dict get $device gate]
    }
    if {[llength [lsort -unique $gates]] != [llength $devices]} {
        error "gates are shared: $gates"
    }
    foreach gate $gates {
        if {[dict exists $uses $gate]} {
            error "gate net $gate is also a diffusion net"
        }
    }

    set ends [dict keys [dict filter $uses value 1]]
    if {[llength $ends] != 2 || [dict size [dict filter $uses value 2]] != [llength $devices] - 1} {
        error "not a chain, diffusion net uses: $uses"
    }

    # Walk from one end, so that a loop cannot pass for a chain
    set net [lindex $ends 0]
    set remaining $devices
    while {[llength $remaining] > 0} {
        set next -1
        for {set i 0} {$i < [llength $remaining]} {incr i} {
            set device [lindex $remaining $i]
            if {$net in [list [dict get $device drain] [dict get $device source]]} {
                set next $i
                break
            }
        }
        if {$next < 0} {
            error "chain breaks at $net"
        }
        set device [lindex $remaining $next]
        if {[dict get $device drain] eq $net} {
            set net [dict get $device source]
        } else {
            set net [dict get $device drain]
        }
        set remaining [lreplace $remaining $next $next]
    }
    if {$net ne [lindex $ends 1]} {
        error "chain ends at $net, expected [lindex $ends 1]"
    }
    return 1
}

proc devices_stack {cell model w l} {
    global devices_dir
    devices_result ${cell}_netlist
    set devices [devices_netlist [file join $devices_dir $cell.spice]]
    if {[llength $devices] != 4} {
        error "extracted [llength $devices] devices, expected 4"
    }
    foreach device $devices {
        set got [list [dict get $device model] [dict get $device param_w] [dict get $device param_l]]
        if {[lindex $got 0] ne $model
            || ![t::near [lindex $got 1] $w 1e-9] || ![t::near [lindex $got 2] $l 1e-9]} {
            error "[dict get $device name] is $got, expected $model $w $l"
        }
    }
    devices_series $devices
    puts "      $cell: 4 x $model w=$w l=$l in series"
    return 1
}

# Diffusion width plus half of diff/tap.3 at each cell edge, and five sites
proc devices_row_width {cell} {
    lassign [devices_result row_limits] spacing sites
    lassign [devices_result ${cell}_span] left right
    set diffusion [expr {$right - $left}]
    set needed [expr {$diffusion + $spacing}]
    return [list $needed $sites $diffusion]
}

proc devices_row_print {cell} {
    lassign [devices_row_width $cell] needed sites diffusion
    puts [format "      %s: pitch %.3f um, diffusion %.3f um, with diff/tap.3 %.3f um (five sites %.3f um)" \
        $cell [devices_result $cell] $diffusion $needed $sites]
}

# NFET STACKS

t::case stack_w065_clean {devices_clean stack_w065}
t::case stack_w065_series {devices_stack stack_w065 sky130_fd_pr__nfet_01v8 0.65 0.15}
t::case stack_w036_clean {devices_clean stack_w036}
t::case stack_w036_series {devices_stack stack_w036 sky130_fd_pr__special_nfet_01v8 0.36 0.15}

# PULL-UP ROWS

t::case row_contacted_clean {devices_clean row_contacted}
t::case row_contacted_fits {
    devices_row_print row_contacted
    lassign [devices_row_width row_contacted] needed sites
    expr {$needed <= $sites + 1e-9}
}

# With the generator's own pitch and ends the row does not fit in five sites
t::case row_default_clean {devices_clean row_default}
t::case row_default_over {
    devices_row_print row_default
    lassign [devices_row_width row_default] needed sites
    expr {$needed > $sites + 1e-9}
}

t::case row_trimmed_clean {devices_clean row_trimmed}
t::case row_trimmed_wider {
    devices_row_print row_trimmed
    lassign [devices_row_width row_trimmed] needed sites
    lassign [devices_row_width row_contacted] contacted
    expr {$needed > $contacted + 1e-9}
}

# BAD INPUT

t::case row_short_regions_fails {
    devices_error row_short_regions "a row of 4 gates needs 5 regions"
}
t::case row_long_regions_fails {
    devices_error row_long_regions "a row of 4 gates needs 5 regions"
}
t::case row_nothing_placed {devices_error row_nothing_placed "no ndiff in bad_row"}
t::case fet_unknown_kind_fails {devices_error fet_unknown_kind {*"q"*}}

if {$devices_failure eq ""} {
    puts [format "      magic run %.1f s" $devices_seconds]
}
