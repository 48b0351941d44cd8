namespace eval logic {
    variable levels 15
    variable groups {start_through_reset reset_during_calibration search codes faults steps ramps bubbles trim_held}
    # Lines of a failing group that the bench prints before it only counts
    variable printed 10
}

# PARAMETER FILES
# One name and one value a line, with comments after #. The model judges the names themselves.
proc logic::parameters {text} {
    set result {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim [lindex [split $line "#"] 0]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "logic: parameter line $number is not one name and one number: $line"
        }
        if {[dict exists $result $name]} {
            error "logic: parameter $name is given twice"
        }
        dict set result $name $value
    }
    return $result
}

# The nominal text with the offset lines of the given comparators replaced, the rest kept as it is.
proc logic::with_offsets {text offsets} {
    set lines {}
    set replaced {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*offset_(\d+)\s} $line -> k] && [dict exists $offsets $k]} {
            if {$k in $replaced} {
                error "logic: offset_$k is given twice"
            }
            set line "offset_$k [dict get $offsets $k]"
            lappend replaced $k
        }
        lappend lines $line
    }
    foreach k [dict keys $offsets] {
        if {$k ni $replaced} {
            error "logic: no offset_$k line to replace"
        }
    }
    return [join $lines "\n"]
}

# The values that the bench needs, in the order that it reads them.
proc logic::values {parameters} {
    variable levels
    set names {common_mode_v instant_ps instant_slope_ps_per_v instant_curve_ps_per_v2 follower_gain follower_cubic_per_v2 noise_v}
    for {set k 1} {$k <= $levels} {incr k} {
        lappend names reference_$k offset_$k step_$k calibration_shift_$k
    }
    set lines {}
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "logic: the parameters give no $name"
        }
        lappend lines "$name [dict get $parameters $name]"
    }
    return "[join $lines "\n"]\n"
}

# BENCH OUTPUT
# The counts come from the summary, which must agree with the group lines and the printed failures
# of every channel and end the output. Anything short of that fails.
proc logic::results {text channels} {
    variable groups
    variable printed
    set summary {}
    set group_checks 0
    set group_failures 0
    set unknowns 0
    set listed {}
    set printed_failures {}
    set ended 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {$ended} {
            # vvp reports the bench's own $finish after it
            if {[regexp {^\S+: \$finish called at \d+ } $line]} {
                continue
            }
            error "logic: output goes on after END"
        }
        if {[regexp {^ERROR (.*)$} $line -> message]} {
            error "logic: the bench stopped: $message"
        } elseif {[regexp {^GROUP } $line]} {
            if {![regexp {^GROUP (\S+) (\S+) checks (\d+) failures (\d+)$} $line -> channel group checks failures]
                || $channel ni $channels || $group ni $groups || $failures > $checks} {
                error "logic: unread group line: $line"
            }
            if {[dict exists $listed $channel $group]} {
                error "logic: group $group of $channel is printed twice"
            }
            dict set listed $channel $group $failures
            incr group_checks $checks
            incr group_failures $failures
        } elseif {[regexp {^UNKNOWN } $line]} {
            if {![regexp {^UNKNOWN (\S+) (\d+)$} $line -> channel count] || $channel ni $channels} {
                error "logic: unread unknown line: $line"
            }
            if {[dict exists $listed $channel unknown]} {
                error "logic: unknown bits of $channel are printed twice"
            }
            dict set listed $channel unknown $count
            incr unknowns $count
        } elseif {[regexp {^FAIL } $line]} {
            if {![regexp {^FAIL (\S+) (\S+): } $line -> channel group] || $channel ni $channels || $group ni $groups} {
                error "logic: unread failure line: $line"
            }
            dict incr printed_failures "$channel $group"
        } elseif {[regexp {^SUMMARY } $line]} {
            if {[llength $summary]} {
                error "logic: summary printed twice"
            }
            if {![regexp {^SUMMARY checks (\d+) failures (\d+) reset_unknowns (\d+)$} $line -> checks failures reset_unknowns]} {
                error "logic: unread summary: $line"
            }
            set summary [dict create checks $checks failures $failures reset_unknowns $reset_unknowns]
        } elseif {$line eq "END"} {
            if {![llength $summary]} {
                error "logic: END without a summary"
            }
            set ended 1
        }
    }
    if {!$ended} {
        error "logic: the output ends before END"
    }
    foreach channel $channels {
        foreach group [concat $groups unknown] {
            if {![dict exists $listed $channel $group]} {
                error "logic: no $group line of $channel"
            }
        }
        foreach group $groups {
            set expected [expr {min([dict get $listed $channel $group], $printed)}]
            set found [expr {[dict exists $printed_failures "$channel $group"] ? [dict get $printed_failures "$channel $group"] : 0}]
            if {$found != $expected} {
                error "logic: $found failure lines of $group in $channel against $expected counted"
            }
        }
    }
    if {$group_checks != [dict get $summary checks] || $group_failures != [dict get $summary failures]
        || $unknowns != [dict get $summary reset_unknowns]} {
        error "logic: the summary does not add up from the groups"
    }
    if {[dict get $summary checks] == 0} {
        error "logic: the bench made no check"
    }
    return $summary
}
