namespace eval logic {}

# Liberty function to a Tcl expression over the array "value"
proc logic::to_expr {function pins} {
    set text $function
    foreach op {{!} {&} {|} {^} {(} {)} {*} {+}} {
        set text [string map [list $op " $op "] $text]
    }
    set result {}
    foreach word [regexp -all -inline {\S+} $text] {
        switch -- $word {
            ! { append result "!" }
            & - * { append result " && " }
            | - + { append result " || " }
            ^ { append result " != " }
            ( - ) { append result $word }
            default {
                if {$word ni $pins} {
                    error "function \"$function\" names $word, which is not an input"
                }
                append result "\$value($word)"
            }
        }
    }
    return $result
}

proc logic::evaluate {function pins assignment} {
    array set value $assignment
    set code [to_expr $function $pins]
    if {[catch {expr $code} result]} {
        error "cannot evaluate \"$function\": $result"
    }
    return [expr {$result ? 1 : 0}]
}

# Every assignment of the pins, as name value lists
proc logic::states {pins} {
    set count [llength $pins]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state {}
        for {set i 0} {$i < $count} {incr i} {
            lappend state [lindex $pins $i] [expr {($code >> ($count - 1 - $i)) & 1}]
        }
        lappend states $state
    }
    return $states
}

# Side states under which the output follows the pin, each with its sense:
# {side_assignment positive_unate|negative_unate}
proc logic::arcs {function pins pin} {
    set others [lsearch -all -inline -not -exact $pins $pin]
    set arcs {}
    foreach side [states $others] {
        set low [evaluate $function $pins [concat $side [list $pin 0]]]
        set high [evaluate $function $pins [concat $side [list $pin 1]]]
        if {$low == $high} continue
        lappend arcs [list $side [expr {$high ? "positive_unate" : "negative_unate"}]]
    }
    return $arcs
}

# Liberty when-condition of a side state
proc logic::when {side} {
    set terms {}
    foreach {name value} $side {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms "&"]
}
