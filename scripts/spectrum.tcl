namespace eval spectrum {}

# SFDR IN DB
proc spectrum::sfdr {samples bin} {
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
    set fundamental 0.0
    set spur 0.0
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
        set amplitude [expr {$scale * hypot($real, $imaginary) / $count}]
        if {$k == $bin} {
            set fundamental $amplitude
        } elseif {$amplitude > $spur} {
            set spur $amplitude
        }
    }

    if {$fundamental <= 0.0} {
        error "no signal in tone bin $bin"
    }
    if {$spur <= 0.0} {
        error "no spur above zero, SFDR is unbounded"
    }
    return [expr {20.0 * log10($fundamental / $spur)}]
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
