package require tcltest
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]

proc case_text {name} {
    set channel [open [file join $::root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

set channels {nominal.parameters spread.parameters ends.parameters}
set output [case_text logic_output.log]

# BENCH OUTPUT
test results-known {a known output gives its counts} -body {
    logic::results $output $channels
} -result {checks 4632 failures 14 reset_unknowns 4}

test results-truncated {an output cut before END fails} -body {
    logic::results [string range $output 0 [string first "SUMMARY" $output]-1] $channels
} -returnCodes error -match glob -result {*ends before END*}

test results-no-summary {END without a summary fails} -body {
    logic::results [regsub -line {^SUMMARY .*$} $output ""] $channels
} -returnCodes error -match glob -result {*END without a summary*}

test results-garbled-group {a group line with a garbled count fails} -body {
    logic::results [string map {"codes checks 15 failures 2" "codes checks 15 failures 2x"} $output] $channels
} -returnCodes error -match glob -result {*unread group line*}

test results-garbled-summary {a summary with a garbled count fails} -body {
    logic::results [string map {"failures 14 " "failures 1.4 "} $output] $channels
} -returnCodes error -match glob -result {*unread summary*}

test results-sum {a summary that the groups do not add up to fails} -body {
    logic::results [string map {"failures 14 " "failures 13 "} $output] $channels
} -returnCodes error -match glob -result {*does not add up*}

test results-unknowns {reset unknowns that the channels do not add up to fail} -body {
    logic::results [string map {"reset_unknowns 4" "reset_unknowns 0"} $output] $channels
} -returnCodes error -match glob -result {*does not add up*}

test results-missing-channel {a channel with no group lines fails} -body {
    logic::results $output [concat $channels other.parameters]
} -returnCodes error -match glob -result {*no start_through_reset line of other.parameters*}

test results-missing-failure-line {a failure counted but not printed fails} -body {
    logic::results [regsub -line {^FAIL spread.parameters codes: comparator 9 .*$} $output ""] $channels
} -returnCodes error -match glob -result {*1 failure lines of codes in spread.parameters against 2*}

test results-error {a bench that stops with an error fails} -body {
    logic::results "ERROR ends.parameters: cannot read ends.values\n$output" $channels
} -returnCodes error -match glob -result {*cannot read ends.values*}

test results-after-end {lines after END other than the finish of vvp fail} -body {
    logic::results "${output}GROUP ends.parameters codes checks 15 failures 0\n" $channels
} -returnCodes error -match glob -result {*after END*}

test results-empty {an empty output fails} -body {
    logic::results "" $channels
} -returnCodes error -match glob -result {*ends before END*}

# PARAMETER FILES
test parameters-read {names and values are read, comments and blank lines are left} -body {
    logic::parameters "# model\nfollower_gain 0.9\n\noffset_3 -0.0013 # trimmed\n"
} -result {follower_gain 0.9 offset_3 -0.0013}

test parameters-garbled {a value that is not a number fails} -body {
    logic::parameters "follower_gain 0.9V\n"
} -returnCodes error -match glob -result {*line 1 is not one name and one number*}

test parameters-twice {a name given twice fails} -body {
    logic::parameters "offset_1 0\noffset_1 0.001\n"
} -returnCodes error -match glob -result {*offset_1 is given twice*}

test offsets-replaced {the offset lines of the given comparators alone are replaced} -body {
    logic::with_offsets "offset_1 0\noffset_2 0\noffset_12 0\nstep_1 0.0013" {2 -0.06 12 0.05}
} -result "offset_1 0\noffset_2 -0.06\noffset_12 0.05\nstep_1 0.0013"

test offsets-missing {an offset with no line to replace fails} -body {
    logic::with_offsets "offset_1 0\nstep_1 0.0013" {1 0.01 3 0.02}
} -returnCodes error -match glob -result {*no offset_3 line*}

proc full_parameters {} {
    set parameters {common_mode_v 0.05 instant_ps 10 instant_slope_ps_per_v -20 instant_curve_ps_per_v2 5
        follower_shift_v -0.6 follower_gain 0.9 follower_cubic_per_v2 -0.3 strobe_ps 350 noise_v 0.0005}
    for {set k 1} {$k <= 15} {incr k} {
        dict set parameters reference_$k [expr {0.0225 * ($k - 8)}]
        dict set parameters offset_$k [expr {0.001 * $k}]
        dict set parameters step_$k 0.0013
        dict set parameters calibration_shift_$k [expr {-0.0001 * $k}]
        dict set parameters common_mode_$k 0.02
    }
    return $parameters
}

test values-order {the bench's values come in its order, without the ones it does not read} -body {
    set lines [split [string trim [logic::values [full_parameters]]] "\n"]
    list [llength $lines] [lindex $lines 4] [lindex $lines 6] [lindex $lines 7] [lindex $lines 12] [lindex $lines end]
} -result {67 {follower_gain 0.9} {noise_v 0.0005} {reference_1 -0.1575} {offset_2 0.002} {calibration_shift_15 -0.0015}}

test values-missing {parameters without a name that the bench needs fail} -body {
    logic::values [dict remove [full_parameters] step_7]
} -returnCodes error -match glob -result {*give no step_7*}

cleanupTests
