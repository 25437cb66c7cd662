namespace eval spice {
    # ngspice's default of 1e-12 S across every junction draws more than
    # the cells leak; the leakage runs check that a tenth of this moves
    # no state by more than leak_tolerance.
    variable gmin 1e-17
    variable leak_tolerance 0.05
    variable tie_bound 1e-15       ;# A, the stated leakage of a tie cell
}

# Ports of the first .subckt in a netlist
proc spice::ports {netlist cell} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lrange $words 2 end]
        }
    }
    error "no .subckt $cell in $netlist"
}

# Deck header: title, corner models, netlist, run options. Every run folder
# has a .spiceinit with one thread and no model check, because loading the
# section through .lib costs seconds a run.
proc spice::header {title models netlist temp} {
    set lines [list "* $title"]
    lappend lines {*}$models
    lappend lines ".include $netlist"
    lappend lines ".temp $temp"
    lappend lines ".option seed=1"
    lappend lines ".option gmin=$spice::gmin"
    return $lines
}

proc spice::write_init {dir} {
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ng_nomodcheck"
    puts $fh "set num_threads=1"
    puts $fh "option noinit"
    close $fh
}

proc spice::write {path lines} {
    set fh [open $path w]
    puts $fh [join $lines \n]
    puts $fh ".end"
    close $fh
}

# Runs ngspice in the deck's folder; a non-zero exit or an error line fails.
proc spice::run {deck} {
    set dir [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {
        exec sh -c "cd [list $dir] && ngspice -b [list [file tail $deck]] > [list [file tail $log]] 2>&1"
    } err]
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {$status} {
        error "ngspice failed on $deck: [string range $text end-600 end]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|could not find|simulation interrupted|timestep too small} $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck"
        }
    }
    return $log
}
