package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

test figures-known {figures are read as name = number and other lines are left} -body {
    bench::figures "power_mw = 9.61\nNote: x = y\n  codes = 16 \ncpu_s = 1e3"
} -result {power_mw 9.61 codes 16 cpu_s 1e3}

test figures-garbled {a value that is no number is not a figure} -body {
    bench::figures "power_mw = 9.6.1\ncodes = nan"
} -result {}

cleanupTests
