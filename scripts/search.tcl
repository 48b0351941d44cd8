namespace eval search {}

# BANK NETLIST
# Every run places the same devices in the same order, so one seed gives them the same mismatch.
# Each comparator sees its own taps, and a bench source puts the search input x on top of them:
# INP = REF(k) + x/2 and INN = REF(16-k) - x/2, so x is the input from the comparator's own threshold.
proc search::core {channel header netlist vdd trim_drive cal_drive} {
    puts $channel ".include $header"
    puts $channel [bench::options]
    puts $channel ".include $netlist"
    puts $channel "vdd vdd 0 $vdd"
    puts $channel "vgb vgb_source 0 1.5"
    puts $channel "vrt vrt_source 0 0.25"
    puts $channel "vrb vrb_source 0 -0.15"
    puts $channel "rgb vgb_source vgb 10"
    puts $channel "rrt vrt_source vrt 10"
    puts $channel "rrb vrb_source vrb 10"
    puts $channel "xbias vdd 0 vgb cal nbias pbias calh calhb bias"
    puts $channel "xladder vdd 0 vrt vrb pbias [join [lmap k [bench::range 1 15] {string cat ref$k}]] ladder"
    foreach k [bench::range 1 15] {
        set bits [lmap bit [bench::range 0 5] {string cat trim[expr {6 * ($k - 1) + $bit}]}]
        puts $channel "xcomparator$k vdd 0 inp$k inn$k ref$k ref[expr {16 - $k}] strobe calh calhb [join $bits] nbias out$k outb$k comparator"
        puts $channel "xload$k out$k 0 cparasitic c=5f"
        puts $channel "vsearch_positive$k inp$k ref$k dc 0"
        puts $channel "vsearch_negative$k inn$k ref[expr {16 - $k}] dc 0"
    }
    # An ideal 50 ps STROBE stands in for the clock buffer here, because with the real one the bench
    # costs about 40 CPU minutes a sample and corner instead of about 16.
    puts $channel "vstrobe strobe_source 0 pulse(0 $vdd 1n 50p 50p 950p 2n)"
    puts $channel "rstrobe strobe_source strobe 50"
    puts $channel "vclock clock_source 0 pulse($vdd 0 1n 50p 50p 950p 2n)"
    puts $channel "rclock clock_source clock 50"
    puts $channel $trim_drive
    puts $channel $cal_drive
    foreach i [bench::range 0 89] {
        puts $channel "rtrim$i trim_drive$i trim$i 1k"
    }
    puts $channel "rcal cal_drive cal 1k"
}

proc search::trim_sources {vdd codes} {
    return [join [lmap i [bench::range 0 89] {
        set code [lindex $codes [expr {$i / 6}]]
        string cat "vtrim$i trim_drive$i 0 [expr {($code >> ($i % 6)) & 1 ? $vdd : 0}]"
    }] "\n"]
}

proc search::trim_alters {channel vdd codes} {
    foreach i [bench::range 0 89] {
        set code [lindex $codes [expr {$i / 6}]]
        puts $channel "alter vtrim$i dc = [expr {($code >> ($i % 6)) & 1 ? $vdd : 0}]"
    }
}

# A binary search on x for every comparator at once: a three-cycle transient a step with the
# decision read in the last cycle. alter changes only the sources, so the mismatch stays. A common
# shift moves both inputs of every comparator by the same amount. A search may start from a value
# of its own for each comparator, with a smaller first step and fewer steps.
proc search::search {channel vdd label {common 0} {starts {}} {first 0.032} {steps 8}} {
    set half [expr {$vdd / 2}]
    foreach k [bench::range 1 15] {
        puts $channel "let x$k = [expr {[llength $starts] ? [lindex $starts [expr {$k - 1}]] : 0}]"
    }
    puts $channel "let step = $first"
    foreach s [bench::range 1 $steps] {
        foreach k [bench::range 1 15] {
            if {$common == 0} {
                puts $channel "let positive = x$k / 2"
                puts $channel "let negative = -x$k / 2"
            } else {
                puts $channel "let positive = x$k / 2 + $common"
                puts $channel "let negative = -x$k / 2 + $common"
            }
            puts $channel "alter vsearch_positive$k dc = \$&positive"
            puts $channel "alter vsearch_negative$k dc = \$&negative"
        }
        puts $channel "tran 20p 6n 0 100p"
        foreach k [bench::range 1 15] {
            puts $channel "meas tran decision$k find v(out$k) at=5.9n"
            puts $channel "if decision$k > $half"
            puts $channel "let x$k = x$k - step"
            puts $channel "else"
            puts $channel "let x$k = x$k + step"
            puts $channel "end"
        }
        puts $channel "let step = step / 2"
    }
    foreach k [bench::range 1 15] {
        puts $channel "let ${label}$k = 1000 * x$k"
        puts $channel "echo \"${label}$k = \$&${label}$k\""
    }
}

# One deck searches every code set in turn, each under its own label, with CAL low. A search
# may move both inputs by a common shift, one for each code set, and take the start, first step
# and number of steps of search::search.
proc search::search_deck {path header netlist vdd title codes labels {commons {}} {starts {}} {first 0.032} {steps 8}} {
    set deck [open $path w]
    puts $deck $title
    core $deck $header $netlist $vdd [trim_sources $vdd [lindex $codes 0]] "vcal cal_drive 0 dc 0"
    puts $deck ".control"
    puts $deck "save [join [lmap k [bench::range 1 15] {string cat v(out$k)}]]"
    foreach label $labels code_set $codes common $commons {
        if {$label eq ""} {
            error "search: more code sets or shifts than labels"
        }
        trim_alters $deck $vdd $code_set
        search $deck $vdd $label [expr {$common eq "" ? 0 : $common}] $starts $first $steps
    }
    puts $deck ".endc\n.end"
    close $deck
}
