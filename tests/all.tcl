set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $directory *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed file_skipped file_failed]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed [expr {$file_failed + $file_skipped}]
    if {$file_passed == 0} {
        puts "[file tail $file]: ran no test"
        incr failed
    }
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
