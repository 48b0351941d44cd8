package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts cpu.tcl]

test one-analysis {one analysis time is read} -body {
    cpu::analysis_seconds "No. of Data Rows : 59\nTotal analysis time (seconds) = 12.5 \nNote: done"
} -result 12.5

test two-analyses {two analyses add up, not the larger alone} -body {
    cpu::analysis_seconds "Total analysis time (seconds) = 3.25\nx\nTotal analysis time (seconds) = 20"
} -result 23.25

test other-times {elapsed and load times are not taken for the analysis time} -body {
    cpu::analysis_seconds "Total elapsed time (seconds) = 99\nNetlist loading time = 7\nTotal analysis time (seconds) = 2"
} -result 2.0

test missing {a log with no analysis time fails} -body {
    cpu::analysis_seconds "Total elapsed time (seconds) = 99"
} -returnCodes error -match glob -result {*no analysis time*}

test garbled {a time that is no number fails} -body {
    cpu::analysis_seconds "Total analysis time (seconds) = 1.2.3"
} -returnCodes error -match glob -result {*no number*}

test missing-file {a missing log makes the command fail} -body {
    set status [catch {exec [info nameofexecutable] [file join [file dirname [file normalize [info script]]] .. scripts cpu.tcl] /nonexistent/run.log} output]
    list $status [string match "*cpu:*" $output]
} -result {1 1}

cleanupTests
