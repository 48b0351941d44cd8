package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts conversions.tcl]

# SYNTHETIC RECORD
# A 2 ns cycle with GATE falling at 0.5 ns, CLKOUT rising at 1.8 ns and the thermometer
# holding the count of thresholds below the input, which steps at 1.0 ns of each cycle.
proc record {path inputs {thresholds {0.0}} {clock_rise 1.8}} {
    set channel [open $path w]
    set header "time gate clkout inp inn"
    for {set k 1} {$k <= [llength $thresholds]} {incr k} {
        append header " therm$k"
    }
    puts $channel $header
    set cycles [llength $inputs]
    for {set i 0} {$i <= $cycles * 200} {incr i} {
        set time [expr {$i * 1e-11}]
        set cycle [expr {int($time / 2e-9)}]
        set phase [expr {$time - $cycle * 2e-9}]
        set gate [expr {$phase < 0.5e-9 ? 1.0 : 0.0}]
        set clkout [expr {$phase >= $clock_rise * 1e-9 ? 1.2 : 0.0}]
        set index [expr {$phase < 1.0e-9 ? $cycle : $cycle + 1}]
        set index [expr {min($index, $cycles - 1)}]
        set held [lindex $inputs [expr {min($phase < 0.5e-9 ? $cycle - 1 : $cycle, $cycles - 1)}]]
        set input [lindex $inputs $index]
        set row [format "%.6e %.3f %.3f %.6f %.6f" $time $gate $clkout [expr {0.05 + $input / 2}] [expr {0.05 - $input / 2}]]
        foreach threshold $thresholds {
            if {$held ne "" && $held >= $threshold} {
                append row " 1.2"
            } else {
                append row " 0.0"
            }
        }
        puts $channel $row
    }
    close $channel
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] conversions_[pid]]
file mkdir $scratch

test pairs-known {each sampling instant gives the differential input and the next code} -body {
    record $scratch/a.txt {-0.1 -0.05 0.05 0.1} {-0.075 0.0 0.075}
    set table [conversions::read_table $scratch/a.txt]
    lmap pair [conversions::pairs $table -gate_level 0.5] {format "%.3f %d" {*}$pair}
} -result {{-0.100 0} {-0.050 1} {0.050 2} {0.100 3}}

test pairs-sign {inputs swapped in sign read with the opposite sign} -body {
    record $scratch/b.txt {0.1 0.05 -0.05 -0.1} {-0.075 0.0 0.075}
    set table [conversions::read_table $scratch/b.txt]
    lmap pair [conversions::pairs $table -gate_level 0.5] {format "%.3f %d" {*}$pair}
} -result {{0.100 3} {0.050 2} {-0.050 1} {-0.100 0}}

test crossing-edge {a falling crossing is found on the falling edge, not the rising one} -body {
    record $scratch/c.txt {0.0 0.0}
    set table [conversions::read_table $scratch/c.txt]
    lmap time [conversions::crossings $table gate 0.5 fall] {format %.2e $time}
} -result {5.05e-10 2.50e-09}

test crossing-rise {a rising crossing of CLKOUT is found at its edge} -body {
    record $scratch/d.txt {0.0 0.0}
    set table [conversions::read_table $scratch/d.txt]
    lmap time [conversions::crossings $table clkout 0.6 rise] {format %.2e $time}
} -result {1.80e-09 3.80e-09}

test value-between {a value between rows is interpolated} -body {
    set channel [open $scratch/e.txt w]
    puts $channel "time inp"
    puts $channel "0.0 0.0"
    puts $channel "1.0 2.0"
    close $channel
    conversions::value_at [conversions::read_table $scratch/e.txt] inp 0.25
} -result 0.5

test missing-file {a missing record fails} -body {
    conversions::read_table $scratch/none.txt
} -returnCodes error -match glob -result {*cannot read*}

test garbled-value {a value that is no number fails} -body {
    set channel [open $scratch/f.txt w]
    puts $channel "time inp"
    puts $channel "0.0 0.0"
    puts $channel "1.0 nan?"
    close $channel
    conversions::read_table $scratch/f.txt
} -returnCodes error -match glob -result {*no number*}

test short-row {a row with a missing column fails} -body {
    set channel [open $scratch/g.txt w]
    puts $channel "time inp inn"
    puts $channel "0.0 0.0 0.0"
    puts $channel "1.0 2.0"
    close $channel
    conversions::read_table $scratch/g.txt
} -returnCodes error -match glob -result {*columns*}

test no-header {a record without vector names fails} -body {
    set channel [open $scratch/h.txt w]
    puts $channel "0.0 0.0"
    puts $channel "1.0 2.0"
    close $channel
    conversions::read_table $scratch/h.txt
} -returnCodes error -match glob -result {*no header*}

test no-column {a missing vector fails} -body {
    record $scratch/i.txt {0.0 0.0}
    conversions::column [conversions::read_table $scratch/i.txt] strobe
} -returnCodes error -match glob -result {*no column strobe*}

file delete -force $scratch
cleanupTests
