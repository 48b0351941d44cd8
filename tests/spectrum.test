package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts spectrum.tcl]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spectrum-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

# SIGNALS
# Each term is {bin amplitude phase}, with bins above N/2 left to alias.
proc tone {count terms {offset 0.0}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach term $terms {
            lassign $term bin amplitude phase
            set value [expr {$value + $amplitude * sin(2.0 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

proc decibels {level} {
    return [expr {pow(10.0, -$level / 20.0)}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc run {args} {
    set command [list [info nameofexecutable] $::script {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status $output]
}

# KNOWN ANSWERS
test third-harmonic {tone in bin 31 with a -45 dBc third harmonic aliased to bin 29} -body {
    set samples [tone 64 [list {31 0.2 0.3} [list 93 [expr {0.2 * [decibels 45]}] 1.1]]]
    near [spectrum::sfdr $samples 31] 45.0 0.1
} -result 1

test single-spur {a -30 dBc spur in bin 12} -body {
    set samples [tone 64 [list {31 0.5 0.0} [list 12 [expr {0.5 * [decibels 30]}] 0.7]]]
    near [spectrum::sfdr $samples 31] 30.0 0.1
} -result 1

test other-bin {the second run places the tone in bin 7} -body {
    set samples [tone 64 [list {7 0.2 0.2} [list 21 [expr {0.2 * [decibels 52]}] 0.4]]]
    near [spectrum::sfdr $samples 7] 52.0 0.1
} -result 1

test swapped-bin {naming the spur's bin as the tone reads a negative SFDR} -body {
    set samples [tone 64 [list {31 0.5 0.0} [list 12 [expr {0.5 * [decibels 30]}] 0.7]]]
    near [spectrum::sfdr $samples 12] -30.0 0.1
} -result 1

test dc-excluded {a large offset does not count as a spur} -body {
    set samples [tone 64 [list {31 0.2 0.0} [list 5 [expr {0.2 * [decibels 40]}] 0.0]] 0.6]
    near [spectrum::sfdr $samples 31] 40.0 0.1
} -result 1

test nyquist-spur {a spur in the Nyquist bin is not counted twice} -body {
    set samples [tone 64 [list {31 0.2 0.0} [list 32 [expr {0.2 * [decibels 30]}] [expr {acos(-1.0) / 2}]]]]
    near [spectrum::sfdr $samples 31] 30.0 0.1
} -result 1

# LARGEST SPUR
test largest-spur-later {the larger of two unequal spurs is in the higher bin} -body {
    set samples [tone 64 [list {31 0.2 0.0} [list 5 [expr {0.2 * [decibels 40]}] 0.0] [list 9 [expr {0.2 * [decibels 35]}] 0.0]]]
    near [spectrum::sfdr $samples 31] 35.0 0.1
} -result 1

test largest-spur-earlier {the larger of two unequal spurs is in the lower bin} -body {
    set samples [tone 64 [list {31 0.2 0.0} [list 5 [expr {0.2 * [decibels 35]}] 0.0] [list 9 [expr {0.2 * [decibels 40]}] 0.0]]]
    near [spectrum::sfdr $samples 31] 35.0 0.1
} -result 1

# BAD INPUT TO THE PROCEDURE
test too-few {fewer than eight samples} -body {
    spectrum::sfdr {0.1 0.2 0.3} 1
} -returnCodes error -match glob -result {need at least 8 samples*}

test bin-beyond-half {tone bin 31 needs more than 62 samples} -body {
    spectrum::sfdr [tone 32 {{7 0.2 0.0}}] 31
} -returnCodes error -match glob -result {tone bin 31 is outside*}

test bin-zero {the DC bin cannot be the tone} -body {
    spectrum::sfdr [tone 64 {{7 0.2 0.0}}] 0
} -returnCodes error -match glob -result {tone bin 0 is outside*}

test garbled-sample {a word among the samples} -body {
    spectrum::sfdr [lreplace [tone 64 {{31 0.2 0.0}}] 10 10 abc] 31
} -returnCodes error -match glob -result {sample "abc" is not a finite number}

test not-finite {NaN among the samples} -body {
    spectrum::sfdr [lreplace [tone 64 {{31 0.2 0.0}}] 10 10 NaN] 31
} -returnCodes error -match glob -result {sample "NaN" is not a finite number}

# COMMAND LINE
test command-line {prints the figure from a sample file} -body {
    set path [makeFile [join [tone 64 [list {31 0.2 0.3} [list 93 [expr {0.2 * [decibels 45]}] 1.1]]] \n] good.txt]
    lassign [run $path 31] status output
    list $status [regexp {^sfdr_db = (-?[0-9.]+)$} $output -> figure] [near $figure 45.0 0.1]
} -result {0 1 1}

test command-line-name {prints the figure under the name given} -body {
    set path [makeFile [join [tone 64 [list {7 0.2 0.3} [list 21 [expr {0.2 * [decibels 50]}] 0.4]]] \n] low.txt]
    lassign [run $path 7 sfdr_low_db] status output
    list $status [regexp {^sfdr_low_db = (-?[0-9.]+)$} $output -> figure] [near $figure 50.0 0.1]
} -result {0 1 1}

test missing-file {a sample file that does not exist} -body {
    lassign [run [file join $scratch absent.txt] 31] status output
    list $status [string match "*cannot read sample file*" $output]
} -result {1 1}

test short-file {a file with too few samples for bin 31} -body {
    set path [makeFile [join [tone 16 {{3 0.2 0.0}}] \n] short.txt]
    lassign [run $path 31] status output
    list $status [string match "*outside*" $output]
} -result {1 1}

test garbled-line {a file with a line that is not a number} -body {
    set samples [tone 64 {{31 0.2 0.0}}]
    set path [makeFile [join [linsert $samples 20 "0.1 volts"] \n] garbled.txt]
    lassign [run $path 31] status output
    list $status [string match "*line 21 is not a number*" $output]
} -result {1 1}

test empty-file {a file with no samples} -body {
    set path [makeFile "" empty.txt]
    lassign [run $path 31] status output
    list $status [string match "*need at least 8 samples*" $output]
} -result {1 1}

test missing-bin {the tone bin is left off the command line} -body {
    set path [makeFile [join [tone 64 {{31 0.2 0.0}}] \n] nobin.txt]
    lassign [run $path] status output
    list $status [string match "usage:*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
