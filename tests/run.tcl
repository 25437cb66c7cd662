# Usage: tclsh tests/run.tcl ?NAME ...?   (NAME.test.tcl under tests/, default all)

source [file join [file dirname [info script]] harness.tcl]

set here [file dirname [file normalize [info script]]]
if {$argc > 0} {
    set files {}
    foreach name $argv {
        lappend files [file join $here $name.test.tcl]
    }
} else {
    set files [lsort [glob -directory $here *.test.tcl]]
}

foreach path $files {
    set t::current [file rootname [file rootname [file tail $path]]]
    puts "# $t::current"
    if {[catch {source $path} err]} {
        t::report "$t::current (file)" 0 "error: $err"
    }
}

t::summary
