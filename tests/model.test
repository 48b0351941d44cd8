package require tcltest
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts model_parameters.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts linearity.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_[pid]]
set images ${scratch}_images
file mkdir $scratch $images
set nominal [file join $root tests cases nominal.parameters]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Each term is {bin amplitude phase}.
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

# Codes 0 to 15 of an ideal 4-bit quantiser over -0.4 to +0.4 V.
proc quantised {samples} {
    return [lmap value $samples {expr {min(15, max(0, int(floor($value / 0.05)) + 8))}}]
}

# RAMP BENCH
# A parameter file that the model refuses stops the run with a message and a non-zero exit.
proc ramp {parameters {conversions 1800}} {
    global root images
    set image [file join $images ramp_[incr ::ramp_count].vvp]
    set sources [lmap name {model/flash_model.sv tests/model_ramp.sv} {file join $root $name}]
    exec iverilog -g2012 -Wall "-DPARAMETERS=\"$parameters\"" -Pmodel_ramp.CONVERSIONS=$conversions \
        -s model_ramp -o $image {*}$sources 2>@1
    set status [catch {exec vvp -n $image 2>@1} output]
    return [list $status $output]
}

# Transition k lies half a step below the first conversion of the ramp that reads its bit high,
# counted from the number of conversions that read it low.
proc transitions {output} {
    set lows [lrepeat 15 0]
    set conversions 0
    set start ""
    set step ""
    foreach line [split $output "\n"] {
        if {![regexp {^conversion (\d+) (\S+) ([01]{15})$} $line -> n difference bits]} {
            continue
        }
        if {$n == 0} {
            set start $difference
        } elseif {$n == 1} {
            set step [expr {$difference - $start}]
        }
        incr conversions
        foreach k [bench::range 1 15] {
            if {[string index $bits [expr {15 - $k}]] eq "0"} {
                lset lows [expr {$k - 1}] [expr {[lindex $lows [expr {$k - 1}]] + 1}]
            }
        }
    }
    if {$conversions < 2} {
        error "ramp: no conversions printed"
    }
    return [lmap low $lows {
        if {$low == 0 || $low == $conversions} {
            error "ramp: a comparator never changes"
        }
        expr {$start + $step * ($low - 0.5)}
    }]
}

proc edited {name lines} {
    global nominal
    set channel [open $nominal r]
    set text [read $channel]
    close $channel
    return [makeFile [string cat $text [join $lines "\n"]] $name]
}

proc replaced {name pattern replacement} {
    global nominal
    set channel [open $nominal r]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    return [makeFile $text $name]
}

configure -tmpdir $scratch

# SNDR AND ENOB
test sndr-known {a tone with one spur a tenth of its amplitude reads 20 dB} -body {
    set samples [tone 256 [list {127 0.4 0.3} {20 0.04 1.0}] 7.5]
    near [spectrum::sndr $samples 127] 20.0 0.01
} -result 1

test sndr-half {a spur half as large reads 6 dB more} -body {
    set samples [tone 256 [list {127 0.4 0.3} {20 0.02 1.0}] 7.5]
    near [spectrum::sndr $samples 127] 26.02 0.01
} -result 1

test sndr-sum {two equal spurs add their powers} -body {
    set samples [tone 256 [list {127 0.4 0.3} {20 0.04 1.0} {90 0.04 0.2}]]
    near [spectrum::sndr $samples 127] 16.99 0.01
} -result 1

test sndr-nyquist {a spur in the Nyquist bin counts once} -body {
    set samples [tone 256 [list {127 0.4 0.0} [list 128 0.04 [expr {acos(-1.0) / 2}]]]]
    near [spectrum::sndr $samples 127] 16.99 0.01
} -result 1

test enob-ideal {an ideal 4-bit quantiser of a full-scale tone gives about 4 bits} -body {
    set codes [quantised [tone 256 {{127 0.399 0.3}}]]
    set enob [spectrum::enob [spectrum::sndr $codes 127]]
    list [expr {$enob > 3.85}] [expr {$enob < 4.15}]
} -result {1 1}

test enob-coarse {a quantiser of doubled steps loses a bit} -body {
    set codes [lmap value [tone 256 {{127 0.399 0.3}}] {expr {min(7, max(0, int(floor($value / 0.1)) + 4))}}]
    set enob [spectrum::enob [spectrum::sndr $codes 127]]
    list [expr {$enob > 2.85}] [expr {$enob < 3.15}]
} -result {1 1}

test enob-of-sndr {ENOB of 25.84 dB is 4 bits} -body {
    near [spectrum::enob 25.84] 4.0 0.001
} -result 1

test sndr-garbled {a word among the codes} -body {
    spectrum::sndr [lreplace [tone 256 {{127 0.4 0.0}}] 3 3 seven] 127
} -returnCodes error -match glob -result {sample "seven" is not a finite number}

test sndr-short {too few codes for the tone bin} -body {
    spectrum::sndr [tone 64 {{7 0.4 0.0}}] 127
} -returnCodes error -match glob -result {tone bin 127 is outside*}

# FITS
test fit-quadratic {a quadratic comes back exactly} -body {
    set xs {-0.2 -0.1 0.0 0.1 0.2}
    set ys [lmap x $xs {expr {12.0 - 150.0 * $x + 40.0 * $x * $x}}]
    lassign [model_parameters::fit $xs $ys {0 1 2}] a b c
    list [near $a 12.0 1e-9] [near $b -150.0 1e-9] [near $c 40.0 1e-9]
} -result {1 1 1}

test fit-cubic {the follower's odd fit leaves out the square} -body {
    set xs {}
    for {set i -10} {$i <= 10} {incr i} { lappend xs [expr {$i * 0.02}] }
    set ys [lmap x $xs {expr {0.6 + 0.9 * $x - 0.3 * $x ** 3}}]
    lassign [model_parameters::fit $xs $ys {0 1 3}] a b c
    list [near $a 0.6 1e-9] [near $b 0.9 1e-9] [near $c -0.3 1e-9]
} -result {1 1 1}

test fit-least-squares {a line through two pairs of scattered points} -body {
    lassign [model_parameters::fit {0 0 1 1} {-1 1 1 3} {0 1}] a b
    list [near $a 0.0 1e-9] [near $b 2.0 1e-9]
} -result {1 1}

test fit-too-few {two points do not fit three terms} -body {
    model_parameters::fit {0 1} {1 2} {0 1 2}
} -returnCodes error -match glob -result {fit: 2 points cannot fit 3 terms}

test fit-garbled {a value that is not a number} -body {
    model_parameters::fit {0 1 2} {1 x 3} {0 1}
} -returnCodes error -match glob -result {fit: "x" is not a number}

test fit-unequal {more values than abscissas} -body {
    model_parameters::fit {0 1 2} {1 2 3 4} {0 1}
} -returnCodes error -match glob -result {fit: 3 abscissas against 4 values}

test fit-singular {equal abscissas cannot give a slope} -body {
    model_parameters::fit {1 1 1} {1 2 3} {0 1}
} -returnCodes error -match glob -result {fit: the points do not determine*}

# SEED
test header-seed {the run's seed replaces the header's} -body {
    set source [makeFile ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n.option seed=1 reltol=1e-4" header.spice]
    set target [file join $::images header_two.spice]
    model_parameters::header $source $target 2
    set channel [open $target r]
    set text [read $channel]
    close $channel
    list [regexp {seed=2 } $text] [regexp {mos_tt_mismatch} $text]
} -result {1 1}

test header-no-seed {a header without a seed fails} -body {
    set source [makeFile ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_typ\n.option reltol=1e-4" noseed.spice]
    model_parameters::header $source [file join $::images header_none.spice] 1
} -returnCodes error -match glob -result {*sets no seed*}

# MODEL ON A SLOW RAMP
test ramp-nominal {every transition of the nominal set within 0.05 LSB of (k - 8) * 50 mV} -body {
    lassign [ramp $nominal] status output
    set errors {}
    foreach k [bench::range 1 15] level [transitions $output] {
        set error [expr {($level - ($k - 8) * 0.05) / 0.05}]
        if {abs($error) > 0.05} {
            lappend errors "$k: [format %.3f $error] LSB"
        }
    }
    list $status $errors
} -result {0 {}}

test ramp-offset {an offset of 25 mV on comparator 3 moves its transition by half an LSB} -body {
    lassign [ramp [replaced offset.parameters {^offset_3 .*$} "offset_3 0.0225"]] status output
    set level [lindex [transitions $output] 2]
    list $status [near [expr {($level + 0.25) / 0.05}] 0.5 0.05]
} -result {0 1}

# PARAMETER FILE
test parameters-missing {a file without step_7 stops the model} -body {
    lassign [ramp [replaced missing.parameters {^step_7 .*$} ""] 5] status output
    list $status [string match "*does not give step_7*" $output]
} -result {1 1}

test parameters-repeated {a second noise_v stops the model} -body {
    lassign [ramp [edited repeated.parameters {"noise_v 0.001"}] 5] status output
    list $status [string match "*repeats noise_v*" $output]
} -result {1 1}

test parameters-unknown {an unknown name stops the model} -body {
    lassign [ramp [edited unknown.parameters {"offset_16 0"}] 5] status output
    list $status [string match "*unknown parameter offset_16*" $output]
} -result {1 1}

test parameters-garbled {a value with a unit stops the model} -body {
    lassign [ramp [replaced garbled.parameters {^follower_gain .*$} "follower_gain 0.9V"] 5] status output
    list $status [string match "*unparsed value 0.9V*" $output]
} -result {1 1}

test parameters-extra-field {a line with two values stops the model} -body {
    lassign [ramp [replaced extra.parameters {^strobe_ps .*$} "strobe_ps 350 400"] 5] status output
    list $status [string match "*not one name and one value*" $output]
} -result {1 1}

test parameters-absent {a file that does not exist stops the model} -body {
    lassign [ramp [file join $scratch absent.parameters] 5] status output
    list $status [string match "*cannot read parameter file*" $output]
} -result {1 1}

test parameters-comments {comments and blank lines are read past} -body {
    lassign [ramp [edited comments.parameters {"" "# trailing comment" "   "}] 5] status output
    list $status [regexp {conversion 4 } $output]
} -result {0 1}

# CALIBRATED RAMP AND AGREEMENT
test calibrated-ramp {after its own calibration the quiet nominal set sits half a step low, a conversion late reads 0.5 mV high} -body {
    set quiet [replaced quiet.parameters {^noise_v .*$} "noise_v 0"]
    set directory [file join $images calibrated]
    file mkdir $directory
    set record [file join $directory ramp.txt]
    model::run $root $directory $quiet 1 $record +ramp
    set pairs [model::read_ramp $record]
    set levels [linearity::transitions $pairs]
    set errors [lmap k [bench::range 1 15] level $levels {expr {$level - ($k - 8) * 0.05}}]
    set mean [expr {[tcl::mathop::+ {*}$errors] / 15.0}]
    list [llength $pairs] [lindex $pairs 0] [near $mean [expr {-0.00065 / 0.9}] 0.00015]
} -result {1800 {-0.450000 0} 1}

test run-missing-parameters {a parameter file that does not exist fails before the run} -body {
    model::run $root $images [file join $scratch none.parameters] 1 [file join $images none.txt]
} -returnCodes error -match glob -result {*cannot read*none.parameters*}

test ramp-record-read {inputs and codes come back in order} -body {
    model::read_ramp [makeFile "-0.450000 0\n-0.449500 0\n\n-0.449000 1\n" record.txt]
} -result {{-0.450000 0} {-0.449500 0} {-0.449000 1}}

test ramp-record-garbled {a line with a word for its code fails} -body {
    model::read_ramp [makeFile "-0.450000 0\n-0.449500 x\n" garbled_record.txt]
} -returnCodes error -match glob -result {*line 2 is not an input and a code*}

test ramp-record-empty {an empty record fails} -body {
    model::read_ramp [makeFile "" empty_record.txt]
} -returnCodes error -match glob -result {*holds no conversion*}

test ramp-record-absent {a missing record fails} -body {
    model::read_ramp [file join $scratch absent_record.txt]
} -returnCodes error -match glob -result {*cannot read ramp file*}

test agreement-known {transitions 10 mV apart at the worst read 0.2 LSB} -body {
    format %.4f [model::agreement {-0.35 0.0 0.35} {-0.352 0.010 0.349} 0.05]
} -result 0.2000

test agreement-orders {the worst is the same in either order and in either list} -body {
    lmap value [list [model::agreement {0.010 0.0} {0.0 0.0} 0.05] [model::agreement {0.0 0.010} {0.0 0.0} 0.05] \
        [model::agreement {0.0 0.0} {0.0 0.010} 0.05]] {format %.4f $value}
} -result {0.2000 0.2000 0.2000}

test agreement-unequal {lists of unequal length fail} -body {
    model::agreement {0.0 0.05} {0.0} 0.05
} -returnCodes error -match glob -result {*2 transistor transitions against 1*}

test agreement-garbled {a transition that is not a number fails} -body {
    model::agreement {0.0 abc} {0.0 0.05} 0.05
} -returnCodes error -match glob -result {*is not a number*}

test parameters-command-usage {the block-run command with too few arguments exits with its usage} -body {
    list [catch {exec tclsh [file join $root scripts model_parameters.tcl] $root $scratch} message] \
        [string match "*usage:*" $message]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch $images
exit [expr {$failed > 0}]
