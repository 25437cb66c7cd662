source [file join $t::root tech rules.tcl]

set rules_kit [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]

proc rules_case_file {name} {
    return [rules::read_tech [file join $t::root tests cases $name.tech]]
}

# KIT TECH FILE

t::case kit_reads_statements {
    expr {[rules::read_tech $rules_kit] > 100 && $rules::lambda == 10}
}
t::case kit_li_1 {expr {[rules::get li.1] == 0.17}}
t::case kit_li_5 {expr {[rules::get li.5] == 0.08}}
t::case kit_li_6_area {expr {[rules::get li.6] == 0.0561}}
t::case kit_met1_6_area {expr {[rules::get met1.6] == 0.083}}
t::case kit_mcon_2 {expr {[rules::get mcon.2] == 0.19}}
t::case kit_met1_5 {expr {[rules::get met1.5] == 0.06}}
t::case kit_licon_1_agrees {expr {[rules::get licon.1] == 0.17}}
t::case kit_licon_11_standard_cell {
    expr {[rules::get licon.11 "standard cell"] == 0.05}
}
t::fails kit_licon_11_ambiguous {rule licon.11 is ambiguous*} {
    rules::get licon.11
}
t::fails kit_missing_tag {rule li.99 not found} {
    rules::get li.99
}
t::fails kit_match_misses {rule licon.11 not found matching*} {
    rules::get licon.11 "no such gate"
}

# Tags the library reads; licon.11 and poly.8 need a match string on this kit.
t::case kit_library_tags {
    set values {}
    foreach tag {
        li.1 li.3 li.5 li.6 licon.1 licon.2 licon.5a licon.5c licon.7
        licon.8 licon.8a licon.14 mcon.1 mcon.2 met1.1 met1.2 met1.4
        met1.5 met1.6 poly.1a poly.2 poly.4 poly.7 diff/tap.1 diff/tap.3
    } {
        lappend values [rules::get $tag]
    }
    lappend values [rules::get licon.11 "standard cell"]
    lappend values [rules::get poly.8 allfetsstd]
    set expected {
        0.17 0.17 0.08 0.0561 0.17 0.17 0.04 0.06 0.12
        0.05 0.08 0.19 0.17 0.19 0.14 0.14 0.03
        0.06 0.083 0.15 0.21 0.075 0.25 0.15 0.27
        0.05 0.13
    }
    set matched 1
    foreach value $values want $expected {
        if {![t::near $value $want 1e-9]} {
            set matched 0
        }
    }
    if {!$matched} {
        error "got {$values}"
    }
    set matched
}

# CASE TECH FILES

t::case scaled_width {
    rules_case_file rules_scaled
    expr {[rules::get li.1] == 0.17}
}
t::case scaled_area {
    rules_case_file rules_scaled
    expr {[rules::get li.6] == 0.0561}
}
t::case scaled_continued_statement {
    rules_case_file rules_scaled
    expr {[rules::get met1.5] == 0.06}
}
t::fails scaled_missing_tag {rule mcon.2 not found} {
    rules_case_file rules_scaled
    rules::get mcon.2
}

t::fails garbled_value {*garbled*} {
    rules_case_file rules_garbled
    rules::get li.1
}
t::case garbled_other_tag_reads {
    rules_case_file rules_garbled
    expr {[rules::get li.3] == 0.17}
}

t::fails tags_ambiguous {rule licon.11 is ambiguous*} {
    rules_case_file rules_tags
    rules::get licon.11
}
t::case tags_match {
    rules_case_file rules_tags
    expr {[rules::get licon.11 "standard cell"] == 0.05
          && [rules::get licon.11 nfet,pfet] == 0.055}
}
t::fails tags_compound_not_li_5 {rule li.5 not found} {
    rules_case_file rules_tags
    rules::get li.5
}
t::case tags_shared_value {
    rules_case_file rules_tags
    expr {[rules::get licon.1] == 0.17}
}
t::fails tags_outside_drc_section {rule li.1 not found} {
    rules_case_file rules_tags
    rules::get li.1
}

# GRID

t::case snap_up_rounds_up {
    expr {[rules::snap_up 0.3001] == 0.305 && [rules::snap_up 0.17] == 0.17
          && [rules::snap_up -0.0049] == 0.0}
}
t::case to_internal_units {
    expr {[rules::to_internal 0.17] == 34 && [rules::to_internal -0.08] == -16
          && [rules::to_internal 0.1700000001] == 34}
}
t::fails to_internal_off_grid {*off the 0.005 um grid*} {
    rules::to_internal 0.1725
}
