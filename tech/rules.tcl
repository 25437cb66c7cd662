namespace eval rules {
    variable statements {}   ;# one dict per rule statement
    variable lambda ""       ;# nm, from the first cifoutput style
    variable grid_nm 5       ;# manufacturing grid
    variable internal_nm 5   ;# Magic internal unit after the kit's scalegrid 1 2

    # word index of the value in each statement form
    variable forms {
        width       {2 length}
        maxwidth    {2 length}
        notch       {2 length}
        spacing     {3 length}
        surround    {3 length}
        overhang    {3 length}
        extend      {3 length}
        widespacing {4 length}
        area        {2 area}
        cifwidth    {2 length}
        cifmaxwidth {2 length}
        cifspacing  {3 length}
        cifarea     {2 area}
    }
}

# TECH FILE

proc rules::read_tech {path} {
    variable statements
    variable lambda
    variable forms

    set fh [open $path]
    set text [read $fh]
    close $fh

    # Continuation lines
    regsub -all {\\[ \t]*\r?\n} $text " " text

    set section ""
    set lambda_nm ""
    set drc_scale 1
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {"[^"]*"|\S+} $line]
        set keyword [lindex $words 0]

        if {$section eq ""} {
            set section $keyword
            continue
        }
        if {$keyword eq "end" && [llength $words] == 1} {
            set section ""
            continue
        }

        # Lambda from the first output style
        if {$section eq "cifoutput" && $keyword eq "scalefactor" && $lambda_nm eq ""} {
            set lambda_nm [cif_lambda $words]
            continue
        }
        if {$section ne "drc"} continue

        if {$keyword eq "scalefactor"} {
            set drc_scale [lindex $words 1]
            continue
        }
        if {![dict exists $forms $keyword]} continue
        lassign [dict get $forms $keyword] position kind

        set message [lindex $words end]
        if {[string index $message 0] ne "\""} continue
        if {![regexp {\(([^()]*)\)\s*"$} $message -> tag]} continue

        lappend found [dict create \
            tag [string trim $tag] \
            kind $kind \
            raw [lindex $words $position] \
            scale $drc_scale \
            statement $line]
    }

    if {$lambda_nm eq ""} {
        error "no cifoutput scalefactor in $path"
    }
    set statements $found
    set lambda $lambda_nm
    return [llength $statements]
}

# Output scalefactor in nanometers; the default unit is the centimicron.
proc rules::cif_lambda {words} {
    set scale [lindex $words 1]
    set factor 10.0
    if {"nanometers" in $words} {
        set factor 1.0
    } elseif {"angstroms" in $words} {
        set factor 0.1
    }
    return [expr {$scale * $factor}]
}

# Inside Magic the internal unit follows the scalegrid the rc file applied.
proc rules::load {} {
    variable lambda
    variable internal_nm
    set count [read_tech [tech filename]]
    lassign [tech lambda] numerator denominator
    set internal_nm [expr {$lambda * $numerator / double($denominator)}]
    return $count
}

# LOOKUP

proc rules::get {tag {match ""}} {
    variable statements
    variable lambda

    set candidates {}
    foreach entry $statements {
        if {[dict get $entry tag] ne $tag} continue
        if {$match ne "" && [string first $match [dict get $entry statement]] < 0} continue
        lappend candidates $entry
    }
    if {[llength $candidates] == 0} {
        if {$match eq ""} {
            error "rule $tag not found"
        }
        error "rule $tag not found matching \"$match\""
    }

    set values {}
    foreach entry $candidates {
        set raw [dict get $entry raw]
        if {![regexp {^[0-9]+$} $raw]} {
            error "rule $tag has a garbled value \"$raw\" in: [dict get $entry statement]"
        }
        set unit [expr {$lambda / [dict get $entry scale] / 1000.0}]
        if {[dict get $entry kind] eq "area"} {
            set value [expr {$raw * $unit * $unit}]
        } else {
            set value [expr {$raw * $unit}]
        }
        lappend values [round_residue $value]
    }

    set distinct [lsort -unique -real $values]
    if {[llength $distinct] > 1} {
        error "rule $tag is ambiguous (values [join $distinct {, }]), give a match string"
    }
    return [lindex $distinct 0]
}

# Floating residue from the unit conversion is removed at 1e-9 um.
proc rules::round_residue {value} {
    return [expr {round($value * 1e9) / 1e9}]
}

# GRID

proc rules::snap_up {um} {
    variable grid_nm
    set steps [expr {int(ceil($um * 1000.0 / $grid_nm - 1e-6))}]
    return [expr {$steps * $grid_nm / 1000.0}]
}

proc rules::to_internal {um} {
    variable internal_nm
    set units [expr {round($um * 1000.0 / $internal_nm)}]
    if {abs($units * $internal_nm / 1000.0 - $um) > 1e-6} {
        error "$um um is off the [expr {$internal_nm / 1000.0}] um grid"
    }
    return $units
}

proc rules::from_internal {units} {
    variable internal_nm
    return [expr {$units * $internal_nm / 1000.0}]
}
