package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts linearity.tcl]

# IDEAL CONVERTER
# A ramp in 5 mV steps through thresholds at (k - 8) * 50 mV with chosen errors in volts.
proc ramp {errors {step 0.005} {start -0.4225} {stop 0.4225}} {
    set pairs {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set input [expr {$start + $i * $step}]
        set code 0
        for {set k 1} {$k <= 15} {incr k} {
            if {$input >= ($k - 8) * 0.05 + [lindex $errors [expr {$k - 1}]]} {
                incr code
            }
        }
        lappend pairs [list $input $code]
    }
    return $pairs
}
proc zeros {} {lrepeat 15 0.0}

test ideal-codes {an ideal ramp shows all sixteen codes} -body {
    dict get [linearity::figures [ramp [zeros]]] codes
} -result 16

test ideal-inl {an ideal ramp has no transition error beyond half a step} -body {
    expr {[dict get [linearity::figures [ramp [zeros]]] inl_lsb] < 0.051}
} -result 1

test ideal-lsb {the fitted LSB is 50 mV} -body {
    format %.4f [dict get [linearity::figures [ramp [zeros]]] lsb]
} -result 0.0500

test ideal-step {5 mV steps read as 0.1 LSB} -body {
    format %.3f [dict get [linearity::figures [ramp [zeros]]] step_lsb]
} -result 0.100

test transition-midpoint {a transition is the midpoint between the last lower code and the first code at or above it} -body {
    set transitions [linearity::transitions {{0.0 0} {0.1 0} {0.2 1} {0.3 2} {0.4 3} {0.5 4} {0.6 5} {0.7 6} {0.8 7} {0.9 8} {1.0 9} {1.1 10} {1.2 11} {1.3 12} {1.4 13} {1.5 14} {1.6 15}}]
    lmap value $transitions {format %.2f $value}
} -result {0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45 1.55}

test inl-known {one transition 20 mV high reads 0.4 LSB} -body {
    set errors [zeros]
    lset errors 6 0.020
    format %.2f [dict get [linearity::figures [ramp $errors 0.001]] inl_lsb]
} -result 0.40

test inl-sign {a transition 20 mV low reads the same magnitude, with its sign in the list} -body {
    set errors [zeros]
    lset errors 6 -0.020
    set figures [linearity::figures [ramp $errors 0.001]]
    list [format %.2f [dict get $figures inl_lsb]] [format %.2f [lindex [dict get $figures inl] 6]]
} -result {0.40 -0.40}

test inl-worst-both-orders {the largest error wins whichever transition carries it} -body {
    set first [zeros]
    lset first 3 0.010
    lset first 10 -0.025
    set second [zeros]
    lset second 3 -0.025
    lset second 10 0.010
    list [format %.2f [dict get [linearity::figures [ramp $first 0.001]] inl_lsb]] \
         [format %.2f [dict get [linearity::figures [ramp $second 0.001]] inl_lsb]]
} -result {0.50 0.50}

test dnl-known {a code 30 mV wide reads a DNL of -0.4} -body {
    set errors [zeros]
    lset errors 7 -0.020
    set figures [linearity::figures [ramp $errors 0.001]]
    format %.2f [lindex [dict get $figures dnl] 6]
} -result -0.40

test endpoint-gain {a gain error of the whole ramp does not count as nonlinearity} -body {
    set errors {}
    for {set k 1} {$k <= 15} {incr k} {
        lappend errors [expr {($k - 8) * 0.05 * 0.1}]
    }
    set figures [linearity::figures [ramp $errors 0.001 -0.5005 0.5005]]
    list [format %.4f [dict get $figures lsb]] [expr {[dict get $figures inl_lsb] < 0.03}]
} -result {0.0550 1}

test missing-code {a missing code is counted and still gives a transition} -body {
    set errors [zeros]
    lset errors 8 0.050
    dict get [linearity::figures [ramp $errors]] codes
} -result 15

test no-top {a ramp that never reaches code 15 fails} -body {
    linearity::figures [ramp [zeros] 0.005 -0.4225 0.3275]
} -returnCodes error -match glob -result {*no transition into code 15*}

test falling-ramp {a ramp that does not rise fails} -body {
    linearity::transitions {{0.1 0} {0.0 1}}
} -returnCodes error -match glob -result {*does not rise*}

test garbled {a pair that is not a number fails} -body {
    linearity::transitions {{0.1 0} {abc 1}}
} -returnCodes error -match glob -result {*not an input and a code*}

test empty {no conversions fails} -body {
    linearity::figures {}
} -returnCodes error -match glob -result {*too few*}

cleanupTests
