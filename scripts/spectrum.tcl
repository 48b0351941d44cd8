namespace eval spectrum {}

# SFDR IN DB
proc spectrum::sfdr {samples bin} {
    set amplitudes [spectrum::amplitudes $samples $bin]
    set fundamental [lindex $amplitudes [expr {$bin - 1}]]
    set spur 0.0
    set k 0
    foreach amplitude $amplitudes {
        incr k
        if {$k != $bin && $amplitude > $spur} {
            set spur $amplitude
        }
    }
    if {$spur <= 0.0} {
        error "no spur above zero, SFDR is unbounded"
    }
    return [expr {20.0 * log10($fundamental / $spur)}]
}

# SNDR IN DB
# Every bin but DC and the tone counts as noise and distortion.
proc spectrum::sndr {samples bin} {
    set amplitudes [spectrum::amplitudes $samples $bin]
    set half [llength $amplitudes]
    set count [llength $samples]
    set signal 0.0
    set rest 0.0
    set k 0
    foreach amplitude $amplitudes {
        incr k
        # A bin's power is half its amplitude squared, but the Nyquist bin is a cosine of samples
        # that alternate in sign, whose power is its amplitude squared.
        set power [expr {$k == $half && $count % 2 == 0 ? $amplitude ** 2 : $amplitude ** 2 / 2.0}]
        if {$k == $bin} {
            set signal $power
        } else {
            set rest [expr {$rest + $power}]
        }
    }
    if {$rest <= 0.0} {
        error "no noise or distortion above zero, SNDR is unbounded"
    }
    return [expr {10.0 * log10($signal / $rest)}]
}

proc spectrum::enob {sndr_db} {
    return [expr {($sndr_db - 1.76) / 6.02}]
}

# DFT
# Amplitudes of bins 1 to N/2 after the checks that every measure shares.
proc spectrum::amplitudes {samples bin} {
    set count [llength $samples]
    if {$count < 8} {
        error "need at least 8 samples, got $count"
    }
    if {![string is integer -strict $bin]} {
        error "tone bin \"$bin\" is not an integer"
    }
    set half [expr {$count / 2}]
    if {$bin < 1 || $bin >= $half} {
        error "tone bin $bin is outside 1 to [expr {$half - 1}] for $count samples"
    }
    foreach value $samples {
        if {![spectrum::finite $value]} {
            error "sample \"$value\" is not a finite number"
        }
    }

    set step [expr {2.0 * acos(-1.0) / $count}]
    set amplitudes {}
    for {set k 1} {$k <= $half} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $samples {
            set phase [expr {$step * (($k * $n) % $count)}]
            set real [expr {$real + $value * cos($phase)}]
            set imaginary [expr {$imaginary - $value * sin($phase)}]
            incr n
        }
        # The Nyquist bin has no mirror image, so its amplitude is not doubled
        set scale [expr {$k == $half && $count % 2 == 0 ? 1.0 : 2.0}]
        lappend amplitudes [expr {$scale * hypot($real, $imaginary) / $count}]
    }
    if {[lindex $amplitudes [expr {$bin - 1}]] <= 0.0} {
        error "no signal in tone bin $bin"
    }
    return $amplitudes
}

proc spectrum::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        return 0
    }
    return 1
}

# SAMPLE FILE
proc spectrum::read_samples {path} {
    if {![file readable $path]} {
        error "cannot read sample file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set samples {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![spectrum::finite $line]} {
            error "$path line $line_number is not a number: \"$line\""
        }
        lappend samples $line
    }
    return $samples
}

proc spectrum::main {arguments} {
    if {[llength $arguments] ni {2 3}} {
        puts stderr "usage: spectrum.tcl SAMPLE_FILE TONE_BIN ?FIGURE_NAME?"
        exit 2
    }
    lassign $arguments path bin name
    if {$name eq ""} {
        set name sfdr_db
    }
    if {[catch {
        set samples [spectrum::read_samples $path]
        set result [spectrum::sfdr $samples $bin]
    } message]} {
        puts stderr "spectrum: $message"
        exit 1
    }
    puts [format "%s = %.3f" $name $result]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    spectrum::main $::argv
}
