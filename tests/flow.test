package require tcltest
namespace import -force tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]

proc case {name} {
    global root
    set channel [open [file join $root tests cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Sections of the report keyed by their heading, to put them in another order
proc reordered {text order} {
    set sections {}
    set heading ""
    foreach line [split $text "\n"] {
        if {[string match "==== *" $line]} {
            set heading $line
        }
        dict append sections $heading "$line\n"
    }
    set result [expr {[dict exists $sections ""] ? [dict get $sections ""] : ""}]
    foreach heading $order {
        append result [dict get $sections "==== $heading"]
    }
    return $result
}

set report [case flow_timing.rpt]
set fast_first [reordered $report {{setup fast} {hold fast} {setup slow} {hold slow}}]

# ROUTING
test route-count {the final count is read, not the counts of the router's iterations} -body {
    flow::route_violations [case flow_route.json]
} -result 3

test route-zero {a clean route reads zero} -body {
    flow::route_violations [string map {"drc_errors\": 3" "drc_errors\": 0"} [case flow_route.json]]
} -result 0

test route-other-counts {the antenna count beside it is not taken} -body {
    flow::route_violations [string map {"violating__nets\": 0" "violating__nets\": 7"} [case flow_route.json]]
} -result 3

test route-missing {metrics with no violation count fail} -body {
    flow::route_violations [string map {drc_errors wrong_key} [case flow_route.json]]
} -returnCodes error -match glob -result {*no detailedroute__route__drc_errors*}

test route-garbled {a count that is no integer fails} -body {
    flow::route_violations [string map {"drc_errors\": 3" "drc_errors\": 3.5"} [case flow_route.json]]
} -returnCodes error -match glob -result {*no count*}

test route-negative {a negative count fails} -body {
    flow::route_violations [string map {"drc_errors\": 3" "drc_errors\": -1"} [case flow_route.json]]
} -returnCodes error -match glob -result {*no count*}

# SLACK
test slack-each {each section gives its own slack} -body {
    lmap {check corner} {setup slow hold slow setup fast hold fast} {flow::slack $report $check $corner}
} -result {0.4435 0.2100 0.3900 0.0520}

test group-least-first {of two path groups the least slack is taken when it comes first} -body {
    flow::slack $report setup slow
} -result 0.4435

test group-least-second {and when it comes second} -body {
    flow::slack $report hold slow
} -result 0.2100

test setup-worst {setup takes the fast corner, whose 0.3900 is below the slow corner's 0.4435} -body {
    flow::worst $report setup
} -result {0.3900 fast}

test hold-worst {hold takes the fast corner} -body {
    flow::worst $report hold
} -result {0.0520 fast}

test worst-fast-first {the same worst with the fast corner's sections first} -body {
    list [flow::worst $fast_first setup] [flow::worst $fast_first hold]
} -result {{0.3900 fast} {0.0520 fast}}

test worst-slow-smaller {the slow corner is taken where its slack is the smaller, in both orders} -body {
    set swapped [string map {0.3900 0.5500 0.2100 0.0100} $report]
    set swapped_fast_first [string map {0.3900 0.5500 0.2100 0.0100} $fast_first]
    list [flow::worst $swapped setup] [flow::worst $swapped hold] [flow::worst $swapped_fast_first setup] [flow::worst $swapped_fast_first hold]
} -result {{0.4435 slow} {0.0100 slow} {0.4435 slow} {0.0100 slow}}

test slack-negative {a violated slack is read with its sign} -body {
    set violated [string map {"0.0520   slack (MET)" "-0.0520   slack (VIOLATED)"} $report]
    flow::worst $violated hold
} -result {-0.0520 fast}

test section-missing {a report without the fast hold section fails} -body {
    flow::worst [reordered $report {{setup slow} {hold slow} {setup fast}}] hold
} -returnCodes error -match glob -result {*no section hold fast*}

test section-twice {a section given twice fails} -body {
    flow::slack [reordered $report {{setup slow} {hold slow} {setup fast} {hold fast} {setup slow}}] setup slow
} -returnCodes error -match glob -result {*twice*}

test section-no-path {a section where report_checks found no path fails} -body {
    set empty [string map {"0.3900   slack (MET)" "No paths found."} $report]
    flow::slack $empty setup fast
} -returnCodes error -match glob -result {*has no slack*}

test slack-garbled {a slack that is no number fails} -body {
    flow::slack [string map {0.4435 0.44.35} $report] setup slow
} -returnCodes error -match glob -result {*no number*}

test slack-sign-verdict {a negative slack marked as met fails} -body {
    flow::slack [string map {"0.4435   slack (MET)" "-0.4435   slack (MET)"} $report] setup slow
} -returnCodes error -match glob -result {*marked MET*}

# CONSTRAINTS
test constrained-clean {a report with nothing ahead of its sections passes} -body {
    flow::constrained $report
} -result 1

test constrained-warning {a warning of check_setup ahead of the sections fails} -body {
    flow::constrained "Warning: There are 2 unconstrained endpoints.\n$report"
} -returnCodes error -match glob -result {*unconstrained endpoints*}

test constrained-empty {an empty report fails} -body {
    flow::constrained ""
} -returnCodes error -match glob -result {*no section*}

# DERATE
test derate-read {the timed constraints carry both derates} -body {
    flow::derated [case flow_timed.sdc]
} -result 1

test derate-late-missing {constraints without the late derate fail} -body {
    flow::derated [string map {"set_timing_derate -late 1.0500" ""} [case flow_timed.sdc]]
} -returnCodes error -match glob -result {*no late derate*}

test derate-wrong {a derate of 10% instead of 5% fails} -body {
    flow::derated [string map {0.9500 0.9000} [case flow_timed.sdc]]
} -returnCodes error -match glob -result {*early derate is 0.9000*}

test derate-swapped {early and late swapped fail} -body {
    flow::derated [string map {"-early 0.9500" "-early 1.0500" "-late 1.0500" "-late 0.9500"} [case flow_timed.sdc]]
} -returnCodes error -match glob -result {*early derate is 1.0500*}

# CPU TIME
test cpu-sum {user and system seconds add up} -body {
    flow::cpu_seconds "412.50 17.25\n"
} -result 429.75

test cpu-garbled {a time record with a message fails} -body {
    flow::cpu_seconds "Command exited with non-zero status 2\n1.0 0.5"
} -returnCodes error -match glob -result {*not "user system"*}

test cpu-missing {an empty time record fails} -body {
    flow::cpu_seconds ""
} -returnCodes error -match glob -result {*not "user system"*}

cleanupTests
