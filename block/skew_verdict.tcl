# Worst rise-fall difference over the sources and its verdict against the
# budget. rows: {source rise fall} in ns.
proc skew_verdict {rows budget} {
    if {[llength $rows] == 0} {
        error "no skew figures"
    }
    set worst 0.0
    set worst_source ""
    foreach row $rows {
        if {[llength $row] != 3} {
            error "garbled skew row \"$row\""
        }
        lassign $row source rise fall
        foreach value [list $rise $fall] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "garbled arrival \"$value\" for $source"
            }
        }
        set difference [expr {abs($rise - $fall)}]
        if {$worst_source eq "" || $difference > $worst} {
            set worst $difference
            set worst_source $source
        }
    }
    return [list $worst_source $worst [expr {$worst < $budget ? "met" : "missed"}]]
}
