# MAGIC RUN
# Every probe draws into its own cell, then full DRC reports the rule tags
# that fire there. Probe results come back as Tcl lists on PROBE and DRC lines.

set wires_script {
source @ROOT@/tech/rules.tcl
source @ROOT@/tech/wires.tcl
rules::load
snap internal
drc style drc(full)

proc probe {name body} {
    load $name
    set status [catch {uplevel #0 $body} result]
    puts [list PROBE $name $status $result]
    box values -4000i -4000i 4000i 4000i
    drc check
    drc catchup
    set tags {}
    foreach {message boxes} [drc listall why] {
        if {![regexp {\(([^()]*)\)\s*$} $message -> tag]} {
            set tag $message
        }
        lappend tags $tag
    }
    puts [list DRC $name [lsort -unique $tags]]
}

# N-diffusion contacts
probe ndc_limit {
    wires::rect ndiff 0 0 0.25 0.29
    wires::contact_array ndc 0 0 0.25 0.29
}
probe ndc_narrow {
    wires::rect ndiff 0 0 0.245 0.29
    wires::contact_array ndc 0 0 0.245 0.29
}
probe ndc_short {
    wires::rect ndiff 0 0 0.25 0.285
    wires::contact_array ndc 0 0 0.25 0.285
}
probe ndc_column {
    wires::rect ndiff 0 0 0.25 0.97
    wires::contact_array ndc 0 0 0.25 0.97
}
probe ndc_column_short {
    wires::rect ndiff 0 0 0.25 0.965
    wires::contact_array ndc 0 0 0.25 0.965
}
probe ndc_drawn_5a {
    wires::rect ndiff 0 0 0.245 0.29
    wires::rect locali 0.035 -0.02 0.205 0.31
    wires::rect ndc 0.035 0.06 0.205 0.23
}
probe ndc_drawn_5c {
    wires::rect ndiff 0 0 0.25 0.28
    wires::rect locali 0.04 -0.025 0.21 0.305
    wires::rect ndc 0.04 0.055 0.21 0.225
}

# Tap contacts
probe psc_limit {
    wires::rect psd 0 0 0.25 0.41
    wires::contact_array psc 0 0 0.25 0.41
}
probe nsc_limit {
    wires::rect nwell -0.3 -0.3 0.55 0.71
    wires::rect nsd 0 0 0.25 0.41
    wires::contact_array nsc 0 0 0.25 0.41
}
probe nsc_short {
    wires::rect nwell -0.3 -0.3 0.55 0.705
    wires::rect nsd 0 0 0.25 0.405
    wires::contact_array nsc 0 0 0.25 0.405
}

# Poly contacts
probe pc_limit {
    wires::rect poly 0 0 0.27 0.33
    wires::contact_array pc 0 0 0.27 0.33
}
probe pc_short {
    wires::rect poly 0 0 0.27 0.325
    wires::contact_array pc 0 0 0.27 0.325
}

# Metal1 contacts
probe mcon_limit {
    wires::rect locali 0 0 0.53 0.17
    wires::contact_array mcon 0 0 0.53 0.17
}
probe mcon_short {
    wires::rect locali 0 0 0.53 0.165
    wires::contact_array mcon 0 0 0.53 0.165
}
probe mcon_narrow {
    wires::rect locali 0 0 0.525 0.17
    wires::contact_array mcon 0 0 0.525 0.17
}
probe mcon_drawn_met1_4 {
    wires::rect locali 0 0 0.53 0.17
    wires::rect metal1 -0.06 -0.025 0.59 0.195
    wires::rect mcon 0 0 0.53 0.17
}
probe mcon_drawn_met1_5 {
    wires::rect locali 0 0 0.53 0.17
    wires::rect metal1 -0.055 -0.03 0.585 0.2
    wires::rect mcon 0 0 0.53 0.17
}

# Minimum area
probe li_area_limit {
    wires::min_area li 0 0 0.17 0.17 n
}
probe li_area_short {
    wires::rect locali 0 0 0.17 0.325
}
probe met1_area_limit {
    wires::min_area metal1 0 0 0.2 0.2 n
}
probe met1_area_short {
    wires::rect metal1 0 0 0.2 0.41
}
probe met1_area_split {
    wires::min_area metal1 0 0 0.14 0.14 ns
}
probe li_area_west {
    wires::min_area li 0 0 0.17 0.17 w
}
probe li_area_large {
    wires::min_area li 0 0 0.5 0.5 e
}

# Bad input
probe unknown_cut {
    wires::contact_array ndcx 0 0 0.25 0.29
}
probe unknown_direction {
    wires::min_area li 0 0 0.17 0.17 up
}
probe unknown_layer {
    wires::min_area metal2 0 0 0.17 0.17 n
}
probe off_grid {
    wires::rect locali 0 0 0.17 0.1725
}
}

set wires_results [dict create]
set wires_failure ""
if {[catch {
    set dir [t::rundir wires]
    set output [t::magic $dir [string map [list @ROOT@ $t::root] $wires_script]]
    foreach line [split $output \n] {
        if {[string match {PROBE *} $line] || [string match {DRC *} $line]} {
            lassign $line kind name
            dict set wires_results $name $kind [lrange $line 2 end]
        }
    }
} err]} {
    set wires_failure $err
}

# Status and result of a probe's own body
proc wires_probe {name} {
    global wires_results wires_failure
    if {$wires_failure ne ""} {
        error $wires_failure
    }
    if {![dict exists $wires_results $name PROBE]} {
        error "probe $name did not report"
    }
    return [dict get $wires_results $name PROBE]
}

# Tags reported by DRC, leaving out the latch-up tap distance (LU.*) that
# fires on every probe because none of them places a well tap.
proc wires_tags {name} {
    global wires_results
    wires_probe $name
    set tags {}
    foreach tag [lindex [dict get $wires_results $name DRC] 0] {
        if {![string match LU.* $tag]} {
            lappend tags $tag
        }
    }
    return $tags
}

proc wires_result {name} {
    lassign [wires_probe $name] status result
    if {$status} {
        error "probe $name failed: $result"
    }
    return $result
}

# The probe body must have raised an error matching the pattern
proc wires_error {name pattern} {
    lassign [wires_probe $name] status result
    if {!$status} {
        error "probe $name returned $result"
    }
    if {![string match $pattern $result]} {
        error "probe $name failed with '$result', expected '$pattern'"
    }
    return 1
}

proc wires_clean {name} {
    set tags [wires_tags $name]
    if {$tags ne ""} {
        error "DRC fired: $tags"
    }
    return 1
}

proc wires_fires {name tag} {
    set tags [wires_tags $name]
    if {$tag ni $tags} {
        error "$tag did not fire, DRC reported: {$tags}"
    }
    return 1
}

proc wires_same {rect expected} {
    foreach a $rect b $expected {
        if {![t::near $a $b 1e-9]} {
            error "got {$rect}, expected {$expected}"
        }
    }
    return 1
}

# CONTACT ARRAYS

t::case ndc_limit_one_cut {
    lassign [wires_result ndc_limit] top count
    expr {$count == 1 && [wires_same $top {0.04 -0.02 0.21 0.31}]}
}
t::case ndc_limit_clean {wires_clean ndc_limit}
t::case ndc_narrow_fails {wires_error ndc_narrow "no ndc cut fits*"}
t::case ndc_short_fails {wires_error ndc_short "no ndc cut fits*"}
t::case ndc_column_three_cuts {
    expr {[lindex [wires_result ndc_column] 1] == 3}
}
t::case ndc_column_clean {wires_clean ndc_column}
t::case ndc_column_short_two_cuts {
    expr {[lindex [wires_result ndc_column_short] 1] == 2}
}
t::case ndc_column_short_clean {wires_clean ndc_column_short}
t::case ndc_drawn_fires_licon_5a {wires_fires ndc_drawn_5a licon.5a}
t::case ndc_drawn_fires_licon_5c {wires_fires ndc_drawn_5c licon.5c}

t::case psc_limit_clean {
    expr {[lindex [wires_result psc_limit] 1] == 1 && [wires_clean psc_limit]}
}
t::case nsc_limit_clean {
    expr {[lindex [wires_result nsc_limit] 1] == 1 && [wires_clean nsc_limit]}
}
t::case nsc_short_fails {wires_error nsc_short "no nsc cut fits*"}

t::case pc_limit_clean {
    expr {[lindex [wires_result pc_limit] 1] == 1 && [wires_clean pc_limit]}
}
t::case pc_short_fails {wires_error pc_short "no pc cut fits*"}

t::case mcon_limit_two_cuts {
    lassign [wires_result mcon_limit] top count
    expr {$count == 2 && [wires_same $top {-0.06 -0.03 0.59 0.2}]}
}
t::case mcon_limit_clean {wires_clean mcon_limit}
t::case mcon_short_fails {wires_error mcon_short "no mcon cut fits*"}
t::case mcon_narrow_one_cut {
    expr {[lindex [wires_result mcon_narrow] 1] == 1}
}
t::case mcon_drawn_fires_met1_4 {wires_fires mcon_drawn_met1_4 met1.4}
t::case mcon_drawn_fires_met1_5 {wires_fires mcon_drawn_met1_5 met1.5}

# MINIMUM AREA

t::case li_area_limit_rect {
    wires_same [wires_result li_area_limit] {0 0 0.17 0.33}
}
t::case li_area_limit_clean {wires_clean li_area_limit}
t::case li_area_short_fires_li_6 {wires_fires li_area_short li.6}
t::case met1_area_limit_rect {
    wires_same [wires_result met1_area_limit] {0 0 0.2 0.415}
}
t::case met1_area_limit_clean {wires_clean met1_area_limit}
t::case met1_area_short_fires_met1_6 {wires_fires met1_area_short met1.6}

# 0.083 / 0.14 = 0.5929 um, so 0.455 um is added and each edge rounds out to 0.23 um.
t::case met1_area_split_rounds_out {
    wires_same [wires_result met1_area_split] {0 -0.23 0.14 0.37}
}
t::case met1_area_split_clean {wires_clean met1_area_split}
t::case li_area_west_rect {
    wires_same [wires_result li_area_west] {-0.16 0 0.17 0.17}
}
t::case li_area_large_unchanged {
    wires_same [wires_result li_area_large] {0 0 0.5 0.5}
}

# BAD INPUT

t::case unknown_cut_fails {wires_error unknown_cut "unknown contact type*"}
t::case unknown_direction_fails {wires_error unknown_direction "unknown direction*"}
t::case unknown_layer_fails {wires_error unknown_layer "unknown layer*"}
t::case off_grid_fails {wires_error off_grid "*off the 0.005 um grid*"}
