package require tcltest
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts conversions.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] engine_[pid]]
file mkdir $scratch
set image [file join $scratch calibration_bench.vvp]

# BENCH
# The bench runs the converter logic as d_cosim sees it, behind one input and one output vector.
# Any message from the compiler fails, and a missing compiler or image fails every case.
proc compile {} {
    global root image
    set sources [lmap name {tests/calibration_bench.sv rtl/calibration.sv rtl/encoder.sv rtl/converter_logic.sv rtl/cosim.sv} {file join $root $name}]
    return [exec iverilog -g2012 -Wall -s calibration_bench -o $image {*}$sources 2>@1]
}

proc run_case {name args} {
    global root image
    if {![file readable $image]} {
        error "engine: no compiled bench"
    }
    return [exec vvp -n $image +case=[file join $root tests cases $name.case] {*}$args 2>@1]
}

# Checks in the order that the bench prints them, as name and verdict. A check printed twice fails.
proc checks {output} {
    set result {}
    foreach line [split $output "\n"] {
        if {[regexp {^(PASS|FAIL) ([a-z_]+)[: ]} $line -> verdict name]} {
            if {[dict exists $result $name]} {
                error "engine: check $name printed twice"
            }
            dict set result $name $verdict
        }
    }
    return $result
}

set search {unknown PASS calibrations PASS cycles PASS done PASS codes PASS fault PASS}

test compile-clean {the bench and the RTL compile without a message} -body {
    compile
} -result {}

test checks-parsed {check lines are read as name and verdict, other lines are left} -body {
    checks "PASS unknown: none\nnote\nFAIL codes: 3 8\n  PASS d: 8"
} -result {unknown PASS codes FAIL}

test checks-twice {a check printed twice fails} -body {
    checks "PASS codes: 3\nFAIL codes: 4"
} -returnCodes error -match glob -result {*printed twice*}

# START
test start-pulse {a CAL_START pulse of 3 ns calibrates once in 34 cycles} -body {
    checks [run_case start_pulse]
} -result $search

test start-held {CAL_START held high for 200 cycles calibrates once} -body {
    checks [run_case start_held]
} -result $search

test start-through-reset {CAL_START high from time zero through reset starts nothing} -body {
    checks [run_case start_through_reset]
} -result {unknown PASS calibrations PASS done PASS codes PASS fault PASS}

test start-again {CAL_START high through reset, low, then high again calibrates once} -body {
    checks [run_case start_again]
} -result $search

test start-twice {two rising edges of CAL_START calibrate twice} -body {
    checks [run_case recalibrate]
} -result $search

# RESET
test reset-zero {RST_N low from time zero clears every output before the first clock edge} -body {
    checks [run_case reset_zero]
} -result {unknown PASS cleared PASS calibrations PASS cycles PASS done PASS codes PASS fault PASS}

# DECISIONS
test decision-unknown {unknown and floating decisions set their FAULT bits and leave no output unknown} -body {
    checks [run_case unknown]
} -result $search

test decision-stuck {comparators stuck high and low end at 63 and 0 with their FAULT bits} -body {
    checks [run_case stuck]
} -result $search

test decision-votes {one inverted vote is outvoted and two carry the bit} -body {
    checks [run_case votes]
} -result $search

# ROUNDING
test rounding {balances at 20.4 and 20.6 codes end at 20 and 21, with D after CAL} -body {
    checks [run_case rounding]
} -result {unknown PASS calibrations PASS cycles PASS done PASS codes PASS fault PASS d PASS}

test rounding-garbled {the rounding case with two codes swapped fails on its codes} -body {
    checks [run_case rounding_garbled]
} -result {unknown PASS calibrations PASS cycles PASS done PASS codes FAIL fault PASS d PASS}

# RESTORE
test restore {codes given as +trim in the converter's hexadecimal load without a search} -body {
    checks [run_case restore +trim=[conversions::trim_hex {1 2 3 5 8 13 21 34 55 62 0 63 17 40 9}]]
} -result {unknown PASS done PASS codes PASS fault PASS}

# CASES
test case-malformed {a case with a comparator that does not exist fails} -body {
    checks [run_case malformed]
} -result {case FAIL}

test case-missing {a case file that does not exist fails} -body {
    checks [run_case none]
} -result {case FAIL}

file delete -force $scratch
cleanupTests
