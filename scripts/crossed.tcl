namespace eval crossed {}

# CORNER HEADER
# The header that signoff writes for its typical corner is turned into a crossed one. Each library
# section, the temperature and both supplies must be found exactly once, so a header of another form
# fails instead of running at the wrong corner.
proc crossed::header {text process temp vdd passives} {
    if {$process ni {tt ss ff sf fs}} {
        error "crossed: no process corner $process"
    }
    if {$passives ni {typ bcs wcs}} {
        error "crossed: no resistor and capacitor corner $passives"
    }
    foreach {name value} [list temperature $temp supply $vdd] {
        if {![string is double -strict $value]} {
            error "crossed: $name $value is no number"
        }
    }
    set found [dict create mos 0 res 0 cap 0 hbt 0 temp 0 vdd 0 vddclk 0]
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\.lib\s+(\S+cornerMOS(lv|hv)\.lib)\s+mos_\w+$} $line -> path]} {
            set line ".lib $path mos_$process"
            dict incr found mos
        } elseif {[regexp {^\.lib\s+(\S+corner(RES|CAP|HBT)\.lib)\s+(res|cap|hbt)_\w+$} $line -> path kind prefix]} {
            set line ".lib $path ${prefix}_$passives"
            dict incr found $prefix
        } elseif {[regexp {^\.temp\s+\S+$} $line]} {
            set line ".temp $temp"
            dict incr found temp
        } elseif {[regexp {^\.param\s+vdd\s*=\s*\S+$} $line]} {
            set line ".param vdd=$vdd"
            dict incr found vdd
        } elseif {[regexp {^\.param\s+vddclk\s*=\s*\S+$} $line]} {
            set line ".param vddclk=$vdd"
            dict incr found vddclk
        } elseif {[regexp {^\*\s*run at } $line]} {
            set line "* run at $process, $vdd V, $temp C, resistors and capacitors $passives"
        }
        lappend lines $line
    }
    dict for {key count} [dict create mos 2 res 1 cap 1 hbt 1 temp 1 vdd 1 vddclk 1] {
        if {[dict get $found $key] != $count} {
            error "crossed: the header has [dict get $found $key] lines for $key, not $count"
        }
    }
    return [join $lines "\n"]
}

# DECK BODY
# The bench deck's title line goes, and $ROOT becomes the project's root as signoff would make it.
proc crossed::body {text root} {
    set lines [split $text "\n"]
    if {[llength $lines] < 2 || [string trim [lindex $lines 0]] eq ""} {
        error "crossed: the deck has no title line"
    }
    if {![regexp -line {^\.end\s*$} $text]} {
        error "crossed: the deck has no .end"
    }
    return [string map [list {$ROOT} $root] [join [lrange $lines 1 end] "\n"]]
}

proc crossed::file_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc crossed::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: crossed.tcl DECK PROCESS TEMP VDD PASSIVES"
    }
    lassign $arguments deck process temp vdd passives
    set root [pwd]
    source [file join $root scripts bench.tcl]
    source [file join $root scripts cpu.tcl]
    set directory [bench::environment DIR]
    bench::prepare $directory
    # Included files name $ROOT too, which ngspice takes from the environment.
    set ::env(ROOT) $root
    set header [header [file_text [bench::environment HEADER]] $process $temp $vdd $passives]
    set name [file rootname [file tail $deck]]
    set channel [open [file join $directory $name.sp] w]
    puts $channel "$name at $process, $vdd V, $temp C, passives $passives"
    puts $channel $header
    puts $channel ".include [bench::environment NETLIST]"
    puts $channel [body [file_text $deck] $root]
    close $channel
    set log [bench::ngspice $directory $name.sp]
    set figures [bench::figures $log]
    if {![dict size $figures]} {
        error "crossed: $deck printed no figure"
    }
    dict for {figure value} $figures {
        puts "$figure = $value"
    }
    puts [format "cpu_s = %.2f" [cpu::analysis_seconds $log]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossed::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
