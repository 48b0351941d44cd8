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
# instant, and the registered output D read halfway between the logic clock edge that captures
# the conversion and the next one. Bits are named most significant first.
proc conversions::pairs {table args} {
    array set option {-gate gate -gate_level "" -clock clkout -logic_level 0.6 -positive inp -negative inn -bits {d3 d2 d1 d0} -after 0.0}
    foreach {key value} $args {
        if {![info exists option($key)]} {
            error "conversions: unknown option $key"
        }
        set option($key) $value
    }
    if {$option(-gate_level) eq ""} {
        error "conversions: -gate_level is needed"
    }
    if {[llength $option(-bits)] == 0} {
        error "conversions: no output bits"
    }
    foreach name $option(-bits) {
        column $table $name
    }
    set instants [crossings $table $option(-gate) $option(-gate_level) fall $option(-after)]
    set edges [crossings $table $option(-clock) $option(-logic_level) rise $option(-after)]
    set result {}
    foreach instant $instants {
        set capture ""
        set following ""
        foreach candidate $edges {
            if {$capture eq ""} {
                if {$candidate > $instant} {
                    set capture $candidate
                }
            } else {
                set following $candidate
                break
            }
        }
        if {$following eq ""} {
            break
        }
        set input [expr {[value_at $table $option(-positive) $instant] - [value_at $table $option(-negative) $instant]}]
        set read [expr {($capture + $following) / 2.0}]
        set code 0
        foreach name $option(-bits) {
            set code [expr {2 * $code + ([value_at $table $name $read] > $option(-logic_level))}]
        }
        lappend result [list $input $code]
    }
    return $result
}

# GATE LEVEL
# Mid level (highest plus lowest, halved) of a column in each whole period from a start time to an end time.
proc conversions::mid_levels {table name period from to} {
    set index [column $table $name]
    if {$period <= 0 || $to - $from < $period * (1 - 1e-6)} {
        error "conversions: no whole period between $from and $to"
    }
    set count [expr {int(floor(($to - $from) / $period + 1e-9))}]
    set highs [lrepeat $count ""]
    set lows [lrepeat $count ""]
    foreach row [dict get $table rows] {
        set time [lindex $row 0]
        if {$time < $from || $time >= $from + $count * $period} {
            continue
        }
        set cycle [expr {min(int(($time - $from) / $period), $count - 1)}]
        set value [lindex $row $index]
        if {[lindex $highs $cycle] eq "" || $value > [lindex $highs $cycle]} {
            lset highs $cycle $value
        }
        if {[lindex $lows $cycle] eq "" || $value < [lindex $lows $cycle]} {
            lset lows $cycle $value
        }
    }
    set result {}
    foreach high $highs low $lows {
        if {$high eq "" || $high == $low} {
            error "conversions: $name does not swing in every period"
        }
        lappend result [expr {($high + $low) / 2.0}]
    }
    return $result
}

# TRIM CODES
# Fifteen 6-bit codes from the ninety TRIM levels, bit 6(k-1)+b of comparator k.
proc conversions::trim_codes {levels threshold} {
    if {[llength $levels] != 90} {
        error "conversions: [llength $levels] trim levels, not 90"
    }
    set codes {}
    for {set k 0} {$k < 15} {incr k} {
        set code 0
        for {set bit 0} {$bit < 6} {incr bit} {
            set level [lindex $levels [expr {6 * $k + $bit}]]
            if {![string is double -strict $level]} {
                error "conversions: trim level is no number: $level"
            }
            if {$level > $threshold} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend codes $code
    }
    return $codes
}

# Comparators whose FAULT bit is set, from the levels of FAULT[0] to FAULT[14].
proc conversions::faults {levels threshold} {
    if {[llength $levels] != 15} {
        error "conversions: [llength $levels] fault levels, not 15"
    }
    set result {}
    set k 0
    foreach level $levels {
        incr k
        if {![string is double -strict $level] || $level != $level} {
            error "conversions: fault level is no number: $level"
        }
        if {$level > $threshold} {
            lappend result $k
        }
    }
    return $result
}

# TRIM[89:0] as hexadecimal digits, most significant first, for the logic's +trim restore.
proc conversions::trim_hex {codes} {
    if {[llength $codes] != 15} {
        error "conversions: [llength $codes] trim codes, not 15"
    }
    set value 0
    foreach code [lreverse $codes] {
        if {![string is integer -strict $code] || $code < 0 || $code > 63} {
            error "conversions: trim code out of range: $code"
        }
        set value [expr {($value << 6) | $code}]
    }
    return [format %023llx $value]
}

# SEGMENTS
# Split inputs midway between the nominal transitions of codes k and k + 1, (k - 8) x LSB + LSB / 2.
proc conversions::split_inputs {codes lsb} {
    set result {}
    set previous ""
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 14} {
            error "conversions: no split inside code $code"
        }
        if {$previous ne "" && $code <= $previous} {
            error "conversions: split codes must rise"
        }
        set previous $code
        lappend result [expr {($code - 8) * $lsb + $lsb / 2.0}]
    }
    return $result
}

# Conversions of two neighbouring segments at the same input, within a tolerance.
# Returns the number compared and the number whose codes differ.
proc conversions::overlap {lower upper tolerance minimum} {
    if {[llength $lower] == 0 || [llength $upper] == 0} {
        error "conversions: a segment has no conversions"
    }
    set upper_first [lindex $upper 0 0]
    set lower_last [lindex $lower end 0]
    if {$upper_first > $lower_last} {
        error "conversions: the segments do not overlap ($upper_first above $lower_last)"
    }
    set compared 0
    set mismatches 0
    foreach pair $lower {
        lassign $pair input code
        if {$input < $upper_first - $tolerance} {
            continue
        }
        set match ""
        foreach candidate $upper {
            if {abs([lindex $candidate 0] - $input) <= $tolerance} {
                set match $candidate
                break
            }
        }
        if {$match eq ""} {
            error "conversions: no conversion of the upper segment at [format %.6f $input]"
        }
        incr compared
        if {[lindex $match 1] != $code} {
            incr mismatches
        }
    }
    if {$compared < $minimum} {
        error "conversions: $compared conversions in the overlap, fewer than $minimum"
    }
    return [list $compared $mismatches]
}

# One ramp from segments in rising order, each taken from the split below it up to the split above it.
proc conversions::join_segments {segments splits} {
    if {[llength $segments] != [llength $splits] + 1} {
        error "conversions: [llength $segments] segments need [expr {[llength $segments] - 1}] splits"
    }
    set result {}
    set index 0
    foreach pairs $segments {
        set low [expr {$index == 0 ? -inf : [lindex $splits [expr {$index - 1}]]}]
        set high [expr {$index == [llength $splits] ? inf : [lindex $splits $index]}]
        if {$index > 0 && [lindex $pairs 0 0] > $low} {
            error "conversions: segment $index starts above its split"
        }
        if {$index < [llength $splits] && [lindex $pairs end 0] < $high} {
            error "conversions: segment $index ends below its split"
        }
        foreach pair $pairs {
            if {[lindex $pair 0] >= $low && [lindex $pair 0] < $high} {
                lappend result $pair
            }
        }
        incr index
    }
    return $result
}

# Mean of values weighted by durations.
proc conversions::weighted_mean {values weights} {
    if {[llength $values] == 0 || [llength $values] != [llength $weights]} {
        error "conversions: values and weights do not match"
    }
    set sum 0.0
    set total 0.0
    foreach value $values weight $weights {
        if {![string is double -strict $value] || ![string is double -strict $weight] || $weight < 0} {
            error "conversions: no number: $value $weight"
        }
        set sum [expr {$sum + $value * $weight}]
        set total [expr {$total + $weight}]
    }
    if {$total <= 0} {
        error "conversions: weights add up to nothing"
    }
    return [expr {$sum / $total}]
}
