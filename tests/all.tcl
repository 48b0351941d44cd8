set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# LISTED MISSES
# A test that fails stays in, listed in signoff/pending under the key FILE/TEST, so CI prints it
# with its reason. A listed test that passes fails the run until its row is removed.
set pending [file join [file dirname $directory] signoff pending]
if {![file readable $pending]} {
    puts "tests: cannot read $pending"
    exit 1
}
set channel [open $pending r]
set listed {}
foreach line [split [read $channel] "\n"] {
    if {[regexp {^(\S+\.test)/(\S+)\s} $line -> file name]} {
        dict lappend listed $file $name
    }
}
close $channel
set misses 0

foreach file [lsort [glob -directory $directory *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set tail [file tail $file]
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total file_passed file_skipped file_failed]} {
        puts "$tail: no tcltest summary"
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_skipped
    set names [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
    set failures [lsort -unique [lmap {line name} $names {set name}]]
    if {[llength $failures] != $file_failed} {
        puts "$tail: $file_failed failures counted but [llength $failures] named"
        incr failed
    }
    set expected [expr {[dict exists $listed $tail] ? [dict get $listed $tail] : {}}]
    foreach name $failures {
        if {$name in $expected} {
            puts "$tail: $name fails, listed in signoff/pending"
            incr misses
        } else {
            incr failed
        }
    }
    foreach name $expected {
        if {$name ni $failures} {
            puts "$tail: $name is listed in signoff/pending but did not fail"
            incr failed
        }
    }
    if {$file_passed == 0} {
        puts "$tail: ran no test"
        incr failed
    }
}

foreach file [dict keys $listed] {
    if {![file exists [file join $directory $file]]} {
        puts "$file is listed in signoff/pending but does not exist"
        incr failed
    }
}

puts "tests: $passed passed, $misses listed misses, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
