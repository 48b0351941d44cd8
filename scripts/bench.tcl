namespace eval bench {}

proc bench::range {from to} {
    set result {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend result $i
    }
    return $result
}

proc bench::environment {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "bench: SIGNOFF_$name is not set; run this through signoff"
    }
    return $::env(SIGNOFF_$name)
}

# RUN FOLDER
# The kit's .spiceinit loads the PSP and resistor OSDI models, and ngspice reads it from the run folder.
# ngspice cuts trtol to 1 wherever XSPICE bridges are present, which tripled the run time of the converter
# at the same accuracy of its transitions, so the usual 7 is restored.
proc bench::prepare {directory} {
    set init [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $init]} {
        error "bench: no ngspice init file of the kit at $init"
    }
    set channel [open $init r]
    set text [read $channel]
    close $channel
    set channel [open [file join $directory .spiceinit] w]
    puts $channel $text
    puts $channel "set num_threads=1"
    puts $channel "set xtrtol=7"
    close $channel
}

# ngspice folds the deck to lower case, the paths in sim_args too, so the compiled logic is copied
# into the run folder and named there without a path.
proc bench::logic_image {root directory} {
    set image [file join $root build cosim.vvp]
    if {![file readable $image]} {
        error "bench: no compiled logic at $image; run make first"
    }
    file copy -force $image [file join $directory cosim.vvp]
    return cosim.vvp
}

# A 1e12 ohm shunt on every node cleared a "timestep too small" on a bias node in the trim search.
proc bench::options {} {
    return ".options rshunt=1e12"
}

# Device models of the corner with the kit's mismatch libraries, so one fixed seed gives every device its own draw.
proc bench::mismatch_header {source target} {
    set channel [open $source r]
    set text [read $channel]
    close $channel
    set lines {}
    set changed 0
    foreach line [split $text "\n"] {
        if {[regexp {^\.lib\s+(\S+corner(MOSlv|RES|CAP)\.lib)\s+(\S+)$} $line -> path kind section]} {
            if {![string match *_mismatch $section]} {
                set line ".lib $path ${section}_mismatch"
            }
            incr changed
        }
        lappend lines $line
    }
    if {$changed != 3} {
        error "bench: $source does not name the MOS, resistor and capacitor libraries"
    }
    set channel [open $target w]
    puts $channel [join $lines "\n"]
    close $channel
}

# The seed that a header's options give its run.
proc bench::header_seed {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set seeds [regexp -all -inline -nocase -line {^\.options?\s.*\mseed=(\d+)} $text]
    if {[llength $seeds] != 2} {
        error "bench: $path sets no seed, or more than one"
    }
    return [lindex $seeds 1]
}

proc bench::ngspice {directory deck} {
    return [lindex [ngspice_all $directory [list $deck]] 0]
}

# Decks run side by side, one ngspice process each, and every one must finish cleanly. Bridges
# that do not match the logic's ports draw only a warning from ngspice, which fails here too.
proc bench::ngspice_all {directory decks} {
    set channels {}
    foreach deck $decks {
        set log [file join $directory [file rootname $deck].log]
        lappend channels [open "|env PDK=ihp-sg13g2 sh -c [list "cd [list $directory] && exec ngspice -b [list $deck] > [list $log] 2>&1"]" r]
    }
    set failures {}
    foreach channel $channels deck $decks {
        if {[catch {close $channel} message]} {
            lappend failures "$deck: $message"
        }
    }
    set texts {}
    foreach deck $decks {
        set log [file join $directory [file rootname $deck].log]
        if {![file readable $log]} {
            lappend failures "$deck: no log"
            continue
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        foreach pattern {{*Error*} {*doAnalyses*} {*Timestep too small*} {*simulation(s) aborted*} {*mismatched XSPICE*}} {
            if {[string match -nocase $pattern $text]} {
                lappend failures "$deck: ngspice reported a failure (see $log)"
                break
            }
        }
        lappend texts $text
    }
    if {[llength $failures]} {
        error "bench: [join $failures {; }]"
    }
    return $texts
}

# Figures printed by a deck as "name = number".
proc bench::figures {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set result $name $value
        }
    }
    return $result
}

# CPU time of every finished child process, from the kernel's own count.
proc bench::cpu_seconds {} {
    set channel [open /proc/[pid]/stat r]
    set fields [split [lindex [split [read $channel] ")"] end]]
    close $channel
    set fields [lsearch -all -inline -not -exact $fields ""]
    # Fields after the command name start at the state, the third field of proc(5).
    set children_user [lindex $fields 13]
    set children_system [lindex $fields 14]
    if {![string is integer -strict $children_user] || ![string is integer -strict $children_system]} {
        error "bench: cannot read the CPU time of the run"
    }
    return [expr {($children_user + $children_system) / 100.0}]
}
