namespace eval cpu {}

# ngspice prints "Total analysis time (seconds) = N" for each "rusage time"; a deck may run several analyses.
proc cpu::analysis_seconds {text} {
    set total 0.0
    set found 0
    foreach {match seconds} [regexp -all -inline {Total analysis time \(seconds\) = ([^\s]+)} $text] {
        if {![string is double -strict $seconds] || $seconds < 0} {
            error "cpu: analysis time is no number: $seconds"
        }
        set total [expr {$total + $seconds}]
        incr found
    }
    if {!$found} {
        error "cpu: the log has no analysis time; the deck must end with rusage time"
    }
    return $total
}

proc cpu::main {arguments} {
    if {[llength $arguments] > 1} {
        puts stderr "usage: cpu.tcl ?LOG?"
        exit 2
    }
    set path [lindex $arguments 0]
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            puts stderr "cpu: no log given and SIGNOFF_DIR is not set"
            exit 1
        }
        set path [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set seconds [analysis_seconds $text]
    } message]} {
        puts stderr "cpu: $message"
        exit 1
    }
    puts [format "cpu_s = %.2f" $seconds]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    cpu::main $::argv
}
