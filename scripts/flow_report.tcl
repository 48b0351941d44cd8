namespace eval flow {
    variable corners {slow fast}
}

# ROUTING
# The detailed router writes its violation count into the metrics of the routing step.
proc flow::route_violations {text} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]+)} $text]
    if {[llength $found] == 0} {
        error "flow: the routing metrics have no detailedroute__route__drc_errors"
    }
    if {[llength $found] > 2} {
        error "flow: the routing metrics give the violation count more than once"
    }
    set count [lindex $found 1]
    if {![string is integer -strict $count] || $count < 0} {
        error "flow: the violation count is no count: $count"
    }
    return $count
}

# TIMING
# The timing report holds one section for each check and corner, headed "==== CHECK CORNER".
proc flow::section {text check corner} {
    set lines [split $text "\n"]
    set start [lsearch -exact $lines "==== $check $corner"]
    if {$start < 0} {
        error "flow: the timing report has no section $check $corner"
    }
    if {[lsearch -exact [lrange $lines [expr {$start + 1}] end] "==== $check $corner"] >= 0} {
        error "flow: the timing report has the section $check $corner twice"
    }
    set body {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "==== *" $line]} break
        lappend body $line
    }
    return [join $body "\n"]
}

# report_checks gives the worst path of each path group, so the section's slack is the least of them.
proc flow::slack {text check corner} {
    set body [section $text $check $corner]
    set found [regexp -all -line -inline {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $body]
    if {[llength $found] == 0} {
        error "flow: the section $check $corner has no slack"
    }
    set least ""
    foreach {match value verdict} $found {
        if {![string is double -strict $value]} {
            error "flow: a slack of $check $corner is no number: $value"
        }
        if {($verdict eq "MET") != ($value >= 0)} {
            error "flow: a slack of $check $corner is $value but marked $verdict"
        }
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

# Worst slack of a check over the corners, with the corner that gives it
proc flow::worst {text check} {
    variable corners
    set worst ""
    foreach corner $corners {
        set value [slack $text $check $corner]
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    return $worst
}

# CPU TIME
# GNU time writes "user system" seconds with -f "%U %S", children that were waited for included.
proc flow::cpu_seconds {text} {
    if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $text -> user system]} {
        error "flow: the time record is not \"user system\": [string trim $text]"
    }
    foreach value [list $user $system] {
        if {![string is double -strict $value] || $value < 0} {
            error "flow: the CPU time is no number: $value"
        }
    }
    return [expr {$user + $system}]
}

# DERATE
# The constraints as the timer holds them must carry the 5% derate, early and late.
proc flow::derated {text} {
    foreach {side factor} {early 0.95 late 1.05} {
        set found 0
        foreach {match value} [regexp -all -inline -line "^set_timing_derate\\s+-$side\\s+(\\S+)\\s*\$" $text] {
            if {![string is double -strict $value] || abs($value - $factor) > 1e-6} {
                error "flow: the $side derate is $value, not $factor"
            }
            incr found
        }
        if {!$found} {
            error "flow: the constraints have no $side derate"
        }
    }
    return 1
}

# CONSTRAINTS
# check_setup writes ahead of the first section, and a clean check writes nothing.
proc flow::constrained {text} {
    set found {}
    foreach line [split $text "\n"] {
        if {[string match "==== *" $line]} {
            break
        }
        if {[string trim $line] ne ""} {
            lappend found [string trim $line]
        }
    }
    if {[llength $found] > 0} {
        error "flow: check_setup reports [lindex $found 0]"
    }
    if {![regexp -line {^==== } $text]} {
        error "flow: the timing report has no section"
    }
    return 1
}
