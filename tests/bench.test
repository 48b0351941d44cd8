package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts bench.tcl]

test figures-known {figures are read as name = number and other lines are left} -body {
    bench::figures "power_mw = 9.61\nNote: x = y\n  codes = 16 \ncpu_s = 1e3"
} -result {power_mw 9.61 codes 16 cpu_s 1e3}

test figures-garbled {a value that is no number is not a figure} -body {
    bench::figures "power_mw = 9.6.1\ncodes = nan"
} -result {}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bench_[pid]]
file mkdir [file join $scratch Root build] [file join $scratch Run]

test logic-copied {the compiled logic is copied into the run folder and named without a path} -body {
    set channel [open [file join $scratch Root build cosim.vvp] w]
    puts $channel image
    close $channel
    list [bench::logic_image [file join $scratch Root] [file join $scratch Run]] \
        [file exists [file join $scratch Run cosim.vvp]]
} -result {cosim.vvp 1}

test logic-missing {a project without compiled logic fails} -body {
    bench::logic_image [file join $scratch None] [file join $scratch Run]
} -returnCodes error -match glob -result {*no compiled logic*}

proc header {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test seed-read {the seed of the options line is read} -body {
    bench::header_seed [header one.spice ".lib models.lib mos_tt\n.option seed=17 reltol=1e-4\n"]
} -result 17

test seed-options {the plural options line gives its seed too} -body {
    bench::header_seed [header plural.spice ".options reltol=1e-4 seed=3\n"]
} -result 3

test seed-none {a header without a seed fails} -body {
    bench::header_seed [header none.spice ".option reltol=1e-4\n"]
} -returnCodes error -match glob -result {*sets no seed*}

test seed-two {a header with two seeds fails} -body {
    bench::header_seed [header two.spice ".option seed=1\n.options seed=2\n"]
} -returnCodes error -match glob -result {*more than one*}

file delete -force $scratch

cleanupTests
