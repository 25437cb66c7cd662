# WIDTH LIST

source [file join $t::root tests widths.tcl]

namespace eval widths_test {
    variable dir [t::rundir widths]
}

# A LEF with one macro of the given width
proc widths_test::lef {path macro width} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "MACRO $macro\n  CLASS CORE ;\n  SIZE $width BY 2.720 ;\nEND $macro"
    close $fh
}

proc widths_test::setup {name ours theirs {hd_text ""}} {
    variable dir
    set root [file join $dir $name]
    file mkdir $root
    set fh [open [file join $root counterparts.tsv] w]
    puts $fh "# cell\tfunction\thd"
    puts $fh "ux_try_1\ttry\tkit__try_1"
    close $fh
    if {$ours ne ""} {
        lef [file join $root cells try ux_try_1.lef] ux_try_1 $ours
    }
    if {$hd_text ne ""} {
        set fh [open [file join $root hd.lef] w]
        puts $fh $hd_text
        close $fh
    } else {
        lef [file join $root hd.lef] kit__try_1 $theirs
    }
    return [widths::table [file join $root counterparts.tsv] [file join $root cells] [file join $root hd.lef]]
}

t::case widths.equal_is_ok {
    expr {[lindex [widths_test::setup equal 2.300 2.300] 0 4] eq "ok"}
}
t::case widths.one_site_wider_is_a_miss {
    set row [lindex [widths_test::setup wider 2.760 2.300] 0]
    expr {[lindex $row 4] eq "wider" && [lindex $row 1] == 6 && [lindex $row 3] == 5}
}
t::case widths.one_site_narrower_is_ok {
    set row [lindex [widths_test::setup narrower 2.300 2.760] 0]
    expr {[lindex $row 4] eq "ok" && [lindex $row 1] == 5 && [lindex $row 3] == 6}
}
t::case widths.not_drawn {
    expr {[lindex [widths_test::setup absent "" 2.300] 0 4] eq "not drawn"}
}
t::fails widths.garbled_size "garbled SIZE*" {
    widths_test::setup garbled 2.300 "" "MACRO kit__try_1\n  SIZE 2.3OO BY 2.720 ;\nEND kit__try_1"
}
t::fails widths.off_site "*not a whole number of sites*" {
    widths_test::setup off_site 2.305 2.300
}
t::fails widths.missing_hd_macro "no SIZE for kit__try_1*" {
    widths_test::setup missing_macro 2.300 "" "MACRO other_1\n  SIZE 2.300 BY 2.720 ;\nEND other_1"
}
t::fails widths.missing_counterparts "cannot read*" {
    widths::table [file join $widths_test::dir none.tsv] $widths_test::dir [file join $widths_test::dir none.lef]
}
t::fails widths.missing_hd_lef "cannot read*" {
    widths_test::setup equal 2.300 2.300
    set root [file join $widths_test::dir equal]
    widths::table [file join $root counterparts.tsv] [file join $root cells] [file join $root none.lef]
}
