package require tcltest
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts netlist.tcl]

proc case {name} {
    global root
    return [file join $root tests cases $name.spice]
}

test ideal-inside {a probe and a controlled source inside a subcircuit are found, the supply outside is not} -body {
    netlist::file_ideal_elements [case ideal_inside]
} -result {{stage vprobe} {stage egain}}

test clean-inside {kit devices, comments and continuation lines alone pass} -body {
    netlist::file_ideal_elements [case clean_inside]
} -result {}

test nested {an element inside a nested subcircuit is named with its own subcircuit} -body {
    netlist::ideal_elements ".subckt outer A B\n.subckt inner C D\nGmeter C D A B 1m\n.ends inner\nW1 A B vcontrol model\n.ends outer"
} -result {{inner gmeter} {outer w1}}

test switch-and-behaviour {switches, behavioural sources and XSPICE models are found} -body {
    netlist::ideal_elements ".subckt cell A B\nS1 A B C D model\nB1 A B v=1\nA1 A B gain\nI1 A B 1u\nF1 A B vsense 2\nH1 A B vsense 1k\n.ends"
} -result {{cell s1} {cell b1} {cell a1} {cell i1} {cell f1} {cell h1}}

test unclosed {a subcircuit that is never closed fails} -body {
    netlist::file_ideal_elements [case unclosed_inside]
} -returnCodes error -match glob -result {*never closed*}

test stray-ends {an .ends without its .subckt fails} -body {
    netlist::ideal_elements "r1 a b 1k\n.ends"
} -returnCodes error -match glob -result {*never opened*}

test no-subcircuit {a file with no subcircuit fails} -body {
    netlist::ideal_elements "v1 a 0 1\nr1 a 0 1k\n"
} -returnCodes error -match glob -result {*no subcircuit*}

test missing-file {a missing netlist fails} -body {
    netlist::file_ideal_elements [case absent]
} -returnCodes error -match glob -result {*cannot read*}

# SHIPPED NETLISTS
# The cells are read as xschem netlists them, so every schematic must have its netlist in build.
proc shipped {paths} {
    set found {}
    foreach path $paths {
        foreach element [netlist::file_ideal_elements $path] {
            lappend found "[file tail $path]: $element"
        }
    }
    return $found
}

test shipped-spice {the hand-written subcircuits hold no ideal element} -body {
    shipped [lsort [glob -directory [file join $root spice] *.spice]]
} -result {}

test shipped-cells {every netlisted cell holds no ideal element} -body {
    set paths {}
    foreach schematic [lsort [glob -directory [file join $root cells] *.sch]] {
        lappend paths [file join $root build [file rootname [file tail $schematic]].spice]
    }
    shipped $paths
} -result {}

cleanupTests
