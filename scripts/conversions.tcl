namespace eval conversions {}

# TABLE
# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames.
proc conversions::read_table {path} {
    if {![file readable $path]} {
        error "conversions: cannot read $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "conversions: $path has no header of vector names"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $names]} {
            error "conversions: $path has a row of [llength $row] columns, not [llength $names]"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                error "conversions: $path has a value that is no number: $value"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "conversions: $path has no data"
    }
    return [dict create names $names rows $rows]
}

proc conversions::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "conversions: no column $name"
    }
    return $index
}

# CROSSINGS
# Times at which a column crosses a level in one direction (rise or fall), linearly interpolated.
proc conversions::crossings {table name level direction {after 0.0}} {
    set index [column $table $name]
    set result {}
    set previous ""
    foreach row [dict get $table rows] {
        set time [lindex $row 0]
        set value [lindex $row $index]
        if {$previous ne ""} {
            lassign $previous before_time before_value
            if {$direction eq "rise"} {
                set crossed [expr {$before_value < $level && $value >= $level}]
            } elseif {$direction eq "fall"} {
                set crossed [expr {$before_value > $level && $value <= $level}]
            } else {
                error "conversions: direction must be rise or fall"
            }
            if {$crossed && $time > $after} {
                lappend result [expr {$before_time + ($level - $before_value) * ($time - $before_time) / ($value - $before_value)}]
            }
        }
        set previous [list $time $value]
    }
    return $result
}

# Value of a column at a time, linearly interpolated.
proc conversions::value_at {table name time} {
    set index [column $table $name]
    set rows [dict get $table rows]
    set low 0
    set high [expr {[llength $rows] - 1}]
    if {$time < [lindex $rows $low 0] || $time > [lindex $rows $high 0]} {
        error "conversions: time $time outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $rows $low 0]
    set t1 [lindex $rows $high 0]
    set v0 [lindex $rows $low $index]
    set v1 [lindex $rows $high $index]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# PAIRS
# One {input code} pair a sampling instant after a given time: the differential input at the
# instant, and the number of high thermometer lines at the next rising edge of the logic clock.
proc conversions::pairs {table args} {
    array set option {-gate gate -gate_level "" -clock clkout -logic_level 0.6 -positive inp -negative inn -after 0.0}
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "conversions: unknown option $key"
        }
        set option($key) $value
    }
    if {$option(-gate_level) eq ""} {
        error "conversions: -gate_level is needed"
    }
    set names [dict get $table names]
    set therm [lsearch -all -inline -regexp $names {^therm\d+$}]
    if {[llength $therm] == 0} {
        error "conversions: no thermometer columns"
    }
    set instants [crossings $table $option(-gate) $option(-gate_level) fall $option(-after)]
    set edges [crossings $table $option(-clock) $option(-logic_level) rise $option(-after)]
    set result {}
    foreach instant $instants {
        set edge ""
        foreach candidate $edges {
            if {$candidate > $instant} {
                set edge $candidate
                break
            }
        }
        if {$edge eq ""} {
            break
        }
        set input [expr {[value_at $table $option(-positive) $instant] - [value_at $table $option(-negative) $instant]}]
        set code 0
        foreach name $therm {
            if {[value_at $table $name $edge] > $option(-logic_level)} {
                incr code
            }
        }
        lappend result [list $input $code]
    }
    return $result
}
