namespace eval model_parameters {
    variable levels 15
    variable common 0.05
    # Levels of the switch replicas, each input level of the sampling instant's fit
    variable instant_levels {-0.15 -0.05 0.05 0.15 0.25}
    # Bus common-mode shift of the sensitivity search
    variable common_shift 0.025
    # The integration phase of the comparator is taken as 100 ps, so the noise bandwidth is 5 GHz
    variable noise_bandwidth 5e9
}

# LEAST SQUARES
# Coefficients of y = sum c_i x^p_i, one for each power p_i, by the normal equations.
proc model_parameters::fit {xs ys powers} {
    set count [llength $xs]
    set terms [llength $powers]
    if {$count != [llength $ys]} {
        error "fit: $count abscissas against [llength $ys] values"
    }
    if {$terms < 1 || $count < $terms} {
        error "fit: $count points cannot fit $terms terms"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "fit: \"$value\" is not a number"
        }
    }
    set matrix {}
    set vector {}
    foreach p $powers {
        set row {}
        foreach q $powers {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + pow($x, $p + $q)}]
            }
            lappend row $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * pow($x, $p)}]
        }
        lappend matrix $row
        lappend vector $sum
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $terms} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $terms} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-300} {
            error "fit: the points do not determine the power [lindex $powers $column] term"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < $terms} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set j $column} {$j < $terms} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set result [lrepeat $terms 0.0]
    for {set row [expr {$terms - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $vector $row]
        for {set j [expr {$row + 1}]} {$j < $terms} {incr j} {
            set sum [expr {$sum - [lindex $matrix $row $j] * [lindex $result $j]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# HEADER
# The corner's models with the mismatch libraries, and the seed of the run.
proc model_parameters::header {source target seed} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "model_parameters: seed \"$seed\" is not a positive integer"
    }
    bench::mismatch_header $source $target
    set channel [open $target r]
    set text [read $channel]
    close $channel
    if {[regsub -all -nocase {(\n\.options?\s[^\n]*\mseed=)\d+} $text "\\1$seed" text] != 1} {
        error "model_parameters: $source sets no seed, or more than one"
    }
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

# CORE FEED
# The deck benches' feed of the core (every code at 32, supplies and references through 10 ohm),
# with the clock and the input through 50 ohm.
proc model_parameters::core {channel root netlist vdd vddclk input} {
    set path [file join $root benches core_feed.spice]
    if {![file readable $path]} {
        error "model_parameters: cannot read $path"
    }
    set file [open $path r]
    set feed [read $file]
    close $file
    puts $channel ".include header_mismatch.spice"
    puts $channel [bench::options]
    puts $channel ".include $netlist"
    puts $channel ".param vdd=$vdd"
    puts $channel [string map [list {$ROOT} $root] $feed]
    puts $channel "vddclk vddclk 0 $vddclk
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
$input
rinp inp_source inp 50
rinn inn_source inn 50"
}

# SAMPLING INSTANT AND STROBE
# A replica of the switch with its source at each input level finds the gate level at which it
# carries the crossing current, and the gate's falling edge crosses that level at the sampling
# instant. The nominal instant is the falling zero crossing of CKP. The edge near 15 ns is taken
# to keep the run short. The gate level then still lies some mV below its settled level, which
# moves every crossing alike and leaves the slope and curve of the fit.
proc model_parameters::instant_deck {path root netlist vdd vddclk} {
    variable instant_levels
    set deck [open $path w]
    puts $deck "crossclockflash sampling instant against a DC input"
    core $deck $root $netlist $vdd $vddclk "vinp inp_source 0 0.05\nvinn inn_source 0 0.05"
    puts $deck "vsweep sweep_gate 0 0"
    set index 0
    foreach level $instant_levels {
        incr index
        puts $deck "vsource$index source$index 0 $level"
        puts $deck "vdrain$index drain_supply$index source$index 0.1"
        puts $deck "vammeter$index drain_supply$index drain$index 0"
        puts $deck "xreplica$index drain$index sweep_gate source$index 0 sg13_lv_nmos w=20u l=0.13u ng=4 m=1"
    }
    set crossing [expr {100e-9 * 20 / 0.13}]
    puts $deck ".control"
    puts $deck "dc vsweep 0 1 1m"
    foreach index [bench::range 1 [llength $instant_levels]] {
        puts $deck "meas dc gate$index when i(vammeter$index)=$crossing rise=1"
        puts $deck "set level$index = \"\$&gate$index\""
    }
    puts $deck "reset"
    puts $deck "save xcore.gate ckn_source xcore.strobe"
    puts $deck "tran 5p 16n 0 5p"
    puts $deck "meas tran tclock when v(ckn_source)=0.6 rise=1 from=14.5n"
    foreach index [bench::range 1 [llength $instant_levels]] {
        puts $deck "meas tran tcross$index when v(xcore.gate)=\$level$index fall=1 from=14.5n to=15.5n"
        puts $deck "let instant$index = (tcross$index - tclock) * 1e12"
        puts $deck "echo \"instant$index = \$&instant$index\""
    }
    puts $deck "meas tran tstrobe when v(xcore.strobe)=[expr {$vdd / 2}] rise=1 from=14.5n"
    puts $deck "let strobe = (tstrobe - tclock) * 1e12"
    puts $deck "echo \"strobe = \$&strobe\""
    puts $deck ".endc\n.end"
    close $deck
}

# HOLD BUFFER AND REFERENCES
# At the operating point the clock sits at its mid level, where the switches conduct, so the bus
# follows a DC input through the sampler and the follower with the bank as load.
proc model_parameters::transfer_deck {path root netlist vdd vddclk} {
    variable common
    set deck [open $path w]
    puts $deck "crossclockflash hold buffer transfer and references"
    core $deck $root $netlist $vdd $vddclk "vinp inp_source 0 $common\nvinn inn_source 0 $common"
    puts $deck ".control"
    puts $deck "set wr_singlescale"
    puts $deck "set wr_vecnames"
    puts $deck "op"
    foreach k [bench::range 1 15] {
        puts $deck "let reference$k = v(xcore.ref$k)"
        puts $deck "echo \"reference$k = \$&reference$k\""
    }
    set low [expr {$common - 0.2}]
    set high [expr {$common + 0.2}]
    puts $deck "dc vinp $low $high 0.02"
    puts $deck "wrdata transfer_positive.txt v(xcore.outp)"
    puts $deck "dc vinn $low $high 0.02"
    puts $deck "wrdata transfer_negative.txt v(xcore.outn)"
    puts $deck ".endc\n.end"
    close $deck
}

# COMPARATOR NOISE
# ngspice's devices are silent in transient, so the noise is an estimate from .noise at the reset
# operating point, where the input pair carries its current into the first-stage nodes. The input
# referred density is integrated up to the noise bandwidth of a 100 ps integration. The reset
# devices conduct at this point but not while the pair integrates, so the estimate reads high.
# ngspice gives the integrated noise as an rms voltage.
proc model_parameters::noise_deck {path header netlist vdd} {
    variable noise_bandwidth
    set deck [open $path w]
    puts $deck "crossclockflash comparator noise estimate"
    search::core $deck $header $netlist $vdd [search::trim_sources $vdd [lrepeat 15 32]] "vcal cal_drive 0 dc 0"
    puts $deck ".control"
    foreach k {1 8 15} {
        puts $deck "alter vsearch_positive$k acmag = 1"
        puts $deck "noise v(xcomparator$k.firstp, xcomparator$k.firstn) vsearch_positive$k dec 10 1e6 $noise_bandwidth"
        puts $deck "let noise$k = inoise_total"
        puts $deck "echo \"noise$k = \$&noise$k\""
    }
    puts $deck ".endc\n.end"
    close $deck
}

# CALIBRATION SEARCH
# The engine's own successive approximation on the trim code with CAL high, keeping a bit whose
# decision reads high. Each bit is a two-cycle transient with the decision read in the second,
# as the engine lets each code settle for cycles before its votes.
proc model_parameters::calibration_deck {path header netlist vdd} {
    set half [expr {$vdd / 2}]
    set deck [open $path w]
    puts $deck "crossclockflash trim code search in calibration"
    search::core $deck $header $netlist $vdd [search::trim_sources $vdd [lrepeat 15 0]] "vcal cal_drive 0 dc $vdd"
    puts $deck ".control"
    puts $deck "save [join [lmap k [bench::range 1 15] {string cat v(out$k)}]]"
    foreach k [bench::range 1 15] {
        puts $deck "let code$k = 0"
    }
    foreach bit {5 4 3 2 1 0} {
        foreach k [bench::range 1 15] {
            puts $deck "alter vtrim[expr {6 * ($k - 1) + $bit}] dc = $vdd"
        }
        puts $deck "tran 20p 4n 0 100p"
        foreach k [bench::range 1 15] {
            puts $deck "meas tran decision$k find v(out$k) at=3.9n"
            puts $deck "if decision$k > $half"
            puts $deck "let code$k = code$k + [expr {1 << $bit}]"
            puts $deck "else"
            puts $deck "alter vtrim[expr {6 * ($k - 1) + $bit}] dc = 0"
            puts $deck "end"
        }
    }
    foreach k [bench::range 1 15] {
        puts $deck "echo \"calibration_code$k = \$&code$k\""
    }
    puts $deck ".endc\n.end"
    close $deck
}

proc model_parameters::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "model_parameters: ngspice gave no $name"
    }
    return [dict get $figures $name]
}

proc model_parameters::transfer_points {path column} {
    set table [conversions::read_table $path]
    set index [conversions::column $table $column]
    set points {}
    foreach row [dict get $table rows] {
        lappend points [lindex $row 0] [lindex $row $index]
    }
    return $points
}

# PARAMETERS
# Runs the block simulations of one corner and sample in a run folder of the caller's and returns
# the model's parameters as a dictionary in the order of the parameter file.
proc model_parameters::run {directory root header netlist vdd vddclk seed} {
    variable levels
    variable common
    variable instant_levels
    variable common_shift

    bench::prepare $directory
    header $header [file join $directory header_mismatch.spice] $seed
    set mismatch [file join $directory header_mismatch.spice]

    instant_deck [file join $directory instant.sp] $root $netlist $vdd $vddclk
    transfer_deck [file join $directory transfer.sp] $root $netlist $vdd $vddclk
    noise_deck [file join $directory noise.sp] $mismatch $netlist $vdd
    calibration_deck [file join $directory calibration.sp] $mismatch $netlist $vdd
    search::search_deck [file join $directory middle.sp] $mismatch $netlist $vdd \
        "crossclockflash trip points at code 32" [list [lrepeat $levels 32]] {middle} {} {} 0.032 7
    # Two decks run at a time, because the two samples of a corner run side by side.
    set figures {}
    foreach text [concat [bench::ngspice_all $directory {instant.sp middle.sp}] \
                         [bench::ngspice_all $directory {calibration.sp transfer.sp}]] {
        set figures [dict merge $figures [bench::figures $text]]
    }

    # The step and the common-mode search start from each comparator's trip point at code 32 and
    # reach 31.5 mV either side in six steps. Every search here ends within 0.25 mV, not the trim
    # bench's 0.125 mV, to save transients.
    set middles [lmap k [bench::range 1 $levels] {expr {[figure $figures middle$k] / 1000.0}}]
    search::search_deck [file join $directory stepped.sp] $mismatch $netlist $vdd \
        "crossclockflash trip points at code 40" [list [lrepeat $levels 40]] {stepped} {} \
        [lmap middle $middles {expr {$middle + 0.020}}] 0.016 6
    search::search_deck [file join $directory common.sp] $mismatch $netlist $vdd \
        "crossclockflash trip points with the bus common mode shifted" [list [lrepeat $levels 32]] {shifted} \
        [list $common_shift] $middles 0.016 6
    foreach text [concat [bench::ngspice_all $directory {stepped.sp common.sp}] \
                         [bench::ngspice_all $directory {noise.sp}]] {
        set figures [dict merge $figures [bench::figures $text]]
    }

    # Sampling instant
    set us [lmap level $instant_levels {expr {$level - $common}}]
    set instants [lmap index [bench::range 1 [llength $instant_levels]] {figure $figures instant$index}]
    lassign [fit $us $instants {0 1 2}] instant slope curve
    dict set result common_mode_v $common
    dict set result instant_ps $instant
    dict set result instant_slope_ps_per_v $slope
    dict set result instant_curve_ps_per_v2 $curve

    # Hold buffer, both sides in one fit
    set us {}
    set buses {}
    foreach {file column} {transfer_positive.txt v(xcore.outp) transfer_negative.txt v(xcore.outn)} {
        foreach {input bus} [transfer_points [file join $directory $file] $column] {
            lappend us [expr {$input - $common}]
            lappend buses $bus
        }
    }
    lassign [fit $us $buses {0 1 3}] shift gain cubic
    dict set result follower_shift_v $shift
    dict set result follower_gain $gain
    dict set result follower_cubic_per_v2 $cubic

    dict set result strobe_ps [expr {[figure $figures strobe] - $instant}]
    set noise 0.0
    foreach k {1 8 15} {
        set noise [expr {max($noise, [figure $figures noise$k])}]
    }
    dict set result noise_v $noise

    # Comparators
    foreach k [bench::range 1 $levels] {
        dict set result reference_$k [figure $figures reference$k]
    }
    foreach k [bench::range 1 $levels] {
        set middle [expr {[figure $figures middle$k] / 1000.0}]
        set shifted [expr {[figure $figures shifted$k] / 1000.0}]
        set common_mode($k) [expr {($shifted - $middle) / $common_shift}]
    }
    # The searches hold each comparator's inputs at the mean of its own taps, while in normal
    # operation they sit at the bus common mode, so the offset carries the difference.
    foreach k [bench::range 1 $levels] {
        set middle [expr {[figure $figures middle$k] / 1000.0}]
        set stepped [expr {[figure $figures stepped$k] / 1000.0}]
        set taps [expr {([figure $figures reference$k] + [figure $figures reference[expr {16 - $k}]]) / 2}]
        set step($k) [expr {($stepped - $middle) / 8.0}]
        set offset($k) [expr {$middle - 0.5 * $step($k) + $common_mode($k) * ($shift - $taps)}]
        dict set result offset_$k $offset($k)
    }
    foreach k [bench::range 1 $levels] {
        dict set result step_$k $step($k)
    }
    # The search ends at the largest code that reads high, so the threshold crosses zero between
    # that code and the next, taken at the middle.
    foreach k [bench::range 1 $levels] {
        set code [figure $figures calibration_code$k]
        dict set result calibration_shift_$k [expr {-$offset($k) - ($code + 0.5 - 32) * $step($k)}]
    }
    foreach k [bench::range 1 $levels] {
        dict set result common_mode_$k $common_mode($k)
    }
    return $result
}

proc model_parameters::write {path parameters} {
    set channel [open $path w]
    puts $channel "# noise_v is an estimate from .noise, not a transient figure"
    dict for {name value} $parameters {
        puts $channel [format "%s %.9g" $name $value]
    }
    close $channel
}

# COMMAND
# tclsh scripts/model_parameters.tcl ROOT DIRECTORY HEADER NETLIST VDD VDDCLK SEED writes
# DIRECTORY/model.parameters, for a bench that runs the block simulations beside its own.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 7} {
        puts stderr "usage: tclsh scripts/model_parameters.tcl ROOT DIRECTORY HEADER NETLIST VDD VDDCLK SEED"
        exit 2
    }
    lassign $argv root directory header netlist vdd vddclk seed
    source [file join $root scripts bench.tcl]
    source [file join $root scripts conversions.tcl]
    source [file join $root scripts search.tcl]
    if {[catch {
        file mkdir $directory
        set parameters [model_parameters::run $directory $root $header $netlist $vdd $vddclk $seed]
        model_parameters::write [file join $directory model.parameters] $parameters
    } message]} {
        puts stderr "model_parameters: $message"
        exit 1
    }
}
