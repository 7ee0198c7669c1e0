# figures of the sequencer's benches and flow

# counts printed as "name = N", each exactly once
proc printed_counts {text names} {
    set counts [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name = (.*)$" $text]
        if {[llength $found] != 2} {
            error "$name is printed [expr {[llength $found] / 2}] times"
        }
        set value [string trim [lindex $found 1]]
        if {![string is digit -strict $value]} {
            error "$name is not a count: $value"
        }
        dict set counts $name $value
    }
    return $counts
}

# the detailed router's last violation count
proc route_violations {text} {
    set count ""
    foreach line [split $text \n] {
        regexp {\[INFO DRT-0199\]\s+Number of violations = (\d+)} $line -> count
    }
    if {$count eq ""} {
        error "no violation count from the detailed router"
    }
    return $count
}

# slack printed by a timing session as "setup_slack = S" and "hold_slack = S"
proc session_slack {text check} {
    if {![regexp -line "^${check}_slack = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
        error "no $check slack"
    }

    # OpenSTA reports an unconstrained design as a huge slack
    if {abs($value) >= 1e6} {
        error "$check slack $value, so no path is constrained"
    }
    return $value
}

# least slack over the corners of a dict corner -> slack
proc worst_slack {slacks} {
    if {![dict size $slacks]} {
        error "no corner"
    }
    set worst ""
    dict for {corner value} $slacks {
        if {![string is double -strict $value]} {
            error "slack at $corner is not a number: $value"
        }
        if {$worst eq "" || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}
