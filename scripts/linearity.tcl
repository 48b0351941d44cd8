namespace eval linearity {
    variable levels 15
}

# TRANSITIONS
# Pairs of {input code} in the order of the ramp, which must rise.
proc linearity::transitions {pairs} {
    variable levels
    if {[llength $pairs] < 2} {
        error "linearity: too few conversions ([llength $pairs])"
    }
    set previous ""
    foreach pair $pairs {
        if {[llength $pair] != 2 || ![string is double -strict [lindex $pair 0]] || ![string is integer -strict [lindex $pair 1]]} {
            error "linearity: not an input and a code: $pair"
        }
        lassign $pair input code
        if {$code < 0 || $code > $levels} {
            error "linearity: code $code out of range"
        }
        if {$previous ne "" && $input <= $previous} {
            error "linearity: the ramp does not rise at $input"
        }
        set previous $input
    }
    set result {}
    for {set k 1} {$k <= $levels} {incr k} {
        set found 0
        for {set i 1} {$i < [llength $pairs]} {incr i} {
            lassign [lindex $pairs $i] input code
            lassign [lindex $pairs [expr {$i - 1}]] below below_code
            if {$code >= $k && $below_code < $k} {
                lappend result [expr {($input + $below) / 2.0}]
                set found 1
                break
            }
        }
        if {!$found} {
            error "linearity: no transition into code $k"
        }
    }
    return $result
}

# FIGURES
# Errors are in LSB of the endpoint fit, the line through the first and last transitions.
proc linearity::figures {pairs} {
    variable levels
    set transitions [transitions $pairs]
    set first [lindex $transitions 0]
    set last [lindex $transitions end]
    set lsb [expr {($last - $first) / ($levels - 1)}]
    if {$lsb <= 0} {
        error "linearity: transitions do not rise"
    }
    set inl 0.0
    set inl_list {}
    set dnl_list {}
    set dnl 0.0
    for {set k 0} {$k < $levels} {incr k} {
        set error [expr {([lindex $transitions $k] - $first) / $lsb - $k}]
        lappend inl_list $error
        if {abs($error) > abs($inl)} {
            set inl $error
        }
        if {$k > 0} {
            set width [expr {([lindex $transitions $k] - [lindex $transitions [expr {$k - 1}]]) / $lsb - 1.0}]
            lappend dnl_list $width
            if {abs($width) > abs($dnl)} {
                set dnl $width
            }
        }
    }
    set codes {}
    set step 0.0
    set previous ""
    foreach pair $pairs {
        lassign $pair input code
        dict set codes $code 1
        if {$previous ne ""} {
            set step [expr {max($step, $input - $previous)}]
        }
        set previous $input
    }
    return [dict create \
        transitions $transitions lsb $lsb \
        inl_lsb [expr {abs($inl)}] inl $inl_list \
        dnl_lsb [expr {abs($dnl)}] dnl $dnl_list \
        codes [dict size $codes] step_lsb [expr {$step / $lsb}]]
}
