package require tcltest
namespace import -force tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts crossed.tcl]

set typical {* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
.param vddclk=1.2}

test slow-hot {slow transistors, hot, low supply, passives at their best case} -body {
    set text [crossed::header $typical ss 105 1.08 bcs]
    list [regexp -all {mos_ss} $text] [regexp {res_bcs} $text] [regexp {cap_bcs} $text] \
        [regexp {hbt_bcs} $text] [regexp -line {^\.temp 105$} $text] [regexp -line {^\.param vdd=1.08$} $text] \
        [regexp -line {^\.param vddclk=1.08$} $text] [regexp {mos_tt|res_typ|cap_typ|\.temp 27} $text]
} -result {2 1 1 1 1 1 1 0}

test fast-cold {fast and cold keeps the supply it is given, not the typical one} -body {
    set text [crossed::header $typical ff -40 1.32 wcs]
    list [regexp -line {^\.temp -40$} $text] [regexp -line {^\.param vdd=1.32$} $text] \
        [regexp {res_wcs} $text] [regexp {mos_ff} $text]
} -result {1 1 1 1}

test diode-untouched {the diode library is left at its own corner} -body {
    regexp {dio_tt} [crossed::header $typical ss 105 1.08 bcs]
} -result 1

test missing-temperature {a header without a temperature fails} -body {
    crossed::header [string map {".temp 27\n" ""} $typical] ss 105 1.08 bcs
} -returnCodes error -match glob -result {*for temp*}

test twice-supply {a header with two supply lines fails} -body {
    crossed::header "$typical\n.param vdd=1.3" ss 105 1.08 bcs
} -returnCodes error -match glob -result {*for vdd*}

test wrong-process {a process corner the kit lacks fails} -body {
    crossed::header $typical nokit 105 1.08 bcs
} -returnCodes error -match glob -result {*no process corner*}

test garbled-temperature {a temperature that is no number fails} -body {
    crossed::header $typical ss 1o5 1.08 bcs
} -returnCodes error -match glob -result {*no number*}

test body-title {the title goes and the root is filled in} -body {
    crossed::body "title line\n.include \$ROOT/spice/x.spice\nr1 a 0 1\n.end" /project
} -result ".include /project/spice/x.spice\nr1 a 0 1\n.end"

test body-no-end {a deck without .end fails} -body {
    crossed::body "title\nr1 a 0 1" /project
} -returnCodes error -match glob -result {*no .end*}

cleanupTests
