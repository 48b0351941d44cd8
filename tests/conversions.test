package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts conversions.tcl]

# SYNTHETIC RECORD
# A 2 ns cycle with GATE falling at 0.5 ns and CLKOUT rising at 1.8 ns. The input steps at 1.0 ns of
# each cycle, and D[3:0] takes the count of thresholds below the held input at each CLKOUT edge.
# One idle cycle follows the last input, so its code is read before the next edge.
proc record {path inputs {thresholds {0.0}} {clock_rise 1.8}} {
    set channel [open $path w]
    puts $channel "time gate clkout inp inn d3 d2 d1 d0"
    set cycles [llength $inputs]
    for {set i 0} {$i <= ($cycles + 1) * 200} {incr i} {
        set time [expr {$i * 1e-11}]
        set cycle [expr {int($time / 2e-9 + 1e-9)}]
        set phase [expr {$time - $cycle * 2e-9}]
        set gate [expr {$phase < 0.5e-9 ? 1.0 : 0.0}]
        set clkout [expr {$phase >= $clock_rise * 1e-9 ? 1.2 : 0.0}]
        set index [expr {min($phase < 1.0e-9 ? $cycle : $cycle + 1, $cycles - 1)}]
        set input [lindex $inputs $index]
        set held [expr {$phase >= $clock_rise * 1e-9 ? $cycle : $cycle - 1}]
        set code 0
        if {$held >= 0 && $held < $cycles} {
            foreach threshold $thresholds {
                if {[lindex $inputs $held] >= $threshold} {
                    incr code
                }
            }
        }
        set row [format "%.6e %.3f %.3f %.6f %.6f" $time $gate $clkout [expr {0.05 + $input / 2}] [expr {0.05 - $input / 2}]]
        foreach bit {3 2 1 0} {
            append row " " [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        puts $channel $row
    }
    close $channel
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] conversions_[pid]]
file mkdir $scratch

set thresholds {-0.075 0.0 0.075 0.15 0.16 0.17}

test pairs-known {each sampling instant gives the differential input and the code that D[3:0] registers for it} -body {
    record $scratch/a.txt {-0.1 -0.05 0.05 0.1 0.2} $thresholds
    set table [conversions::read_table $scratch/a.txt]
    lmap pair [conversions::pairs $table -gate_level 0.5] {format "%.3f %d" {*}$pair}
} -result {{-0.100 0} {-0.050 1} {0.050 2} {0.100 3} {0.200 6}}

test pairs-sign {inputs swapped in sign read with the opposite sign} -body {
    record $scratch/b.txt {0.2 0.1 0.05 -0.05 -0.1} $thresholds
    set table [conversions::read_table $scratch/b.txt]
    lmap pair [conversions::pairs $table -gate_level 0.5] {format "%.3f %d" {*}$pair}
} -result {{0.200 6} {0.100 3} {0.050 2} {-0.050 1} {-0.100 0}}

test pairs-bit-order {bits named least significant first read other codes} -body {
    set table [conversions::read_table $scratch/a.txt]
    lmap pair [conversions::pairs $table -gate_level 0.5 -bits {d0 d1 d2 d3}] {lindex $pair 1}
} -result {0 8 4 12 6}

test pairs-after {instants before the given time are left out} -body {
    set table [conversions::read_table $scratch/a.txt]
    lmap pair [conversions::pairs $table -gate_level 0.5 -after 3e-9] {lindex $pair 1}
} -result {2 3 6}

test pairs-missing-bit {a missing output bit fails} -body {
    set channel [open $scratch/j.txt w]
    puts $channel "time gate clkout inp inn d3 d2 d1"
    puts $channel "0.0 1 0 0 0 0 0 0"
    puts $channel "1.0 0 1 0 0 0 0 0"
    close $channel
    conversions::pairs [conversions::read_table $scratch/j.txt] -gate_level 0.5
} -returnCodes error -match glob -result {*no column d0*}

test crossing-edge {a falling crossing is found on the falling edge, not the rising one} -body {
    record $scratch/c.txt {0.0 0.0}
    set table [conversions::read_table $scratch/c.txt]
    lmap time [conversions::crossings $table gate 0.5 fall] {format %.2e $time}
} -result {5.05e-10 2.50e-09 4.50e-09}

test crossing-rise {a rising crossing of CLKOUT is found at its edge} -body {
    record $scratch/d.txt {0.0 0.0}
    set table [conversions::read_table $scratch/d.txt]
    lmap time [conversions::crossings $table clkout 0.6 rise] {format %.2e $time}
} -result {1.80e-09 3.80e-09 5.80e-09}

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

# GATE LEVEL
proc gate_record {path levels} {
    set channel [open $path w]
    puts $channel "time gate"
    set cycle 0
    foreach level $levels {
        for {set i 0} {$i < 200} {incr i} {
            set time [expr {($cycle * 200 + $i) * 1e-11}]
            puts $channel [format "%.6e %.6f" $time [expr {$level + 0.4 * sin(2 * 3.14159265358979 * $i / 200.0)}]]
        }
        incr cycle
    }
    close $channel
}

test mid-levels-known {each period gives its own mid level} -body {
    gate_record $scratch/k.txt {0.60 0.61 0.63}
    lmap level [conversions::mid_levels [conversions::read_table $scratch/k.txt] gate 2e-9 0.0 6e-9] {format %.3f $level}
} -result {0.600 0.610 0.630}

test mid-levels-window {only whole periods inside the window are taken} -body {
    lmap level [conversions::mid_levels [conversions::read_table $scratch/k.txt] gate 2e-9 2e-9 5.9e-9] {format %.3f $level}
} -result {0.610}

test mid-levels-flat {a column that does not swing fails} -body {
    set channel [open $scratch/l.txt w]
    puts $channel "time gate"
    foreach time {0 1e-9 2e-9 3e-9} {
        puts $channel "$time 0.5"
    }
    close $channel
    conversions::mid_levels [conversions::read_table $scratch/l.txt] gate 2e-9 0.0 2e-9
} -returnCodes error -match glob -result {*does not swing*}

test mid-levels-short {a window shorter than a period fails} -body {
    conversions::mid_levels [conversions::read_table $scratch/k.txt] gate 2e-9 0.0 1e-9
} -returnCodes error -match glob -result {*no whole period*}

# TRIM CODES
test trim-codes-known {levels give codes with bit 0 first in each group of six} -body {
    set levels [lrepeat 90 0.0]
    lset levels 0 1.2
    lset levels 11 1.2
    lset levels 84 1.2
    lset levels 89 1.2
    set codes [conversions::trim_codes $levels 0.6]
    list [lindex $codes 0] [lindex $codes 1] [lindex $codes 14]
} -result {1 32 33}

test trim-codes-count {a missing level fails} -body {
    conversions::trim_codes [lrepeat 89 0.0] 0.6
} -returnCodes error -match glob -result {*not 90*}

test trim-codes-garbled {a level that is no number fails} -body {
    conversions::trim_codes [lreplace [lrepeat 90 0.0] 7 7 high] 0.6
} -returnCodes error -match glob -result {*no number*}

test faults-known {FAULT[0] belongs to comparator 1 and FAULT[14] to comparator 15} -body {
    set levels [lrepeat 15 0.0]
    lset levels 0 1.2
    lset levels 13 1.2
    lset levels 14 0.7
    conversions::faults $levels 0.6
} -result {1 14 15}

test faults-clear {levels all low flag no comparator} -body {
    conversions::faults [lrepeat 15 0.01] 0.6
} -result {}

test faults-count {a missing level fails} -body {
    conversions::faults [lrepeat 14 0.0] 0.6
} -returnCodes error -match glob -result {*not 15*}

test faults-garbled {a level that is no number fails} -body {
    conversions::faults [lreplace [lrepeat 15 0.0] 3 3 high] 0.6
} -returnCodes error -match glob -result {*no number*}

test faults-nan {a level that is not a number fails rather than reading low} -body {
    conversions::faults [lreplace [lrepeat 15 0.0] 3 3 nan] 0.6
} -returnCodes error -match glob -result {*no number*}

test trim-hex-known {comparator 1 takes the lowest six bits of TRIM} -body {
    conversions::trim_hex {1 2 0 0 0 0 0 0 0 0 0 0 0 0 63}
} -result 3f000000000000000000081

test trim-hex-range {a code above 63 fails} -body {
    conversions::trim_hex {64 0 0 0 0 0 0 0 0 0 0 0 0 0 0}
} -returnCodes error -match glob -result {*out of range*}

# SEGMENTS
test splits-known {splits sit midway inside codes 4, 8 and 12} -body {
    lmap value [conversions::split_inputs {4 8 12} 0.05] {format %.3f $value}
} -result {-0.175 0.025 0.225}

test splits-order {falling split codes fail} -body {
    conversions::split_inputs {8 4} 0.05
} -returnCodes error -match glob -result {*must rise*}

test splits-end {a split inside code 15 fails} -body {
    conversions::split_inputs {15} 0.05
} -returnCodes error -match glob -result {*no split*}

set lower {{0.00 1} {0.01 1} {0.02 1} {0.03 2} {0.04 2}}
set upper {{0.02 1} {0.03 2} {0.04 2} {0.05 2} {0.06 3}}

test overlap-agree {three equal conversions in the overlap} -body {
    conversions::overlap $lower $upper 0.001 3
} -result {3 0}

test overlap-mismatch-upper {a differing code in the upper segment is counted} -body {
    conversions::overlap $lower [lreplace $upper 1 1 {0.03 1}] 0.001 3
} -result {3 1}

test overlap-mismatch-lower {a differing code in the lower segment is counted} -body {
    conversions::overlap [lreplace $lower 4 4 {0.04 3}] $upper 0.001 3
} -result {3 1}

test overlap-short {fewer conversions in the overlap than asked fails} -body {
    conversions::overlap $lower [lrange $upper 1 end] 0.001 3
} -returnCodes error -match glob -result {*fewer than 3*}

test overlap-none {segments that do not overlap fail} -body {
    conversions::overlap $lower {{0.05 2} {0.06 3}} 0.001 3
} -returnCodes error -match glob -result {*do not overlap*}

test overlap-shifted {an upper segment at other inputs fails} -body {
    conversions::overlap $lower {{0.015 1} {0.025 1} {0.035 2} {0.045 2}} 0.001 3
} -returnCodes error -match glob -result {*no conversion*}

test join-known {each segment gives the conversions between its splits} -body {
    conversions::join_segments [list $lower $upper] {0.025}
} -result {{0.00 1} {0.01 1} {0.02 1} {0.03 2} {0.04 2} {0.05 2} {0.06 3}}

test join-gap {a segment that stops short of its split fails} -body {
    conversions::join_segments [list $lower $upper] {0.045}
} -returnCodes error -match glob -result {*ends below its split*}

test join-count {a missing split fails} -body {
    conversions::join_segments [list $lower $upper] {}
} -returnCodes error -match glob -result {*need 1 splits*}

test mean-known {a longer window weighs more} -body {
    conversions::weighted_mean {9.0 12.0} {3.0 1.0}
} -result 9.75

test mean-garbled {a value that is no number fails} -body {
    conversions::weighted_mean {9.0 x} {1.0 1.0}
} -returnCodes error -match glob -result {*no number*}

file delete -force $scratch
cleanupTests
