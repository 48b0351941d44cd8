set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts conversions.tcl]
source [file join $root scripts linearity.tcl]
source [file join $root scripts cpu.tcl]
source [file join $root scripts model.tcl]

set directory [bench::environment DIR]
set vdd [bench::environment VDD]
set vddclk [bench::environment VDDCLK]
set engine [bench::logic_image $root $directory]
set half [expr {$vdd / 2}]

# SCHEDULE
# The engine calibrates once. The ramp then runs in segments side by side, each from its own
# operating point with the logic restoring the codes that the engine found. Every run places the
# same devices in the same order, so the seed gives them the same mismatch.
set period 2e-9
set reset_end 1e-9
set start_time 50e-9
set calibration_stop 122e-9
set settle 8e-9
set lsb 0.05
set ramp_low -0.40
set ramp_high 0.40
set ramp_step 0.0045
set split_codes {4 8 12}
set overlap 2
set common 0.05

bench::prepare $directory
bench::mismatch_header [bench::environment HEADER] [file join $directory header_mismatch.spice]

# MODEL BLOCK RUNS
# The model's block simulations of this corner and seed run beside the converter's own runs.
set model_directory [file join $directory model]
set seed [bench::header_seed [bench::environment HEADER]]
file mkdir $model_directory
set block_runs [model::start_parameters $root $model_directory [bench::environment HEADER] \
    [bench::environment NETLIST] $vdd $vddclk $seed]

# CORE
# Supplies and references through 10 ohm, clock and input through 50 ohm, and the core with its logic.
proc core {channel input logic} {
    global root vdd vddclk half engine
    puts $channel ".include header_mismatch.spice"
    puts $channel [bench::options]
    puts $channel ".include [bench::environment NETLIST]"
    puts $channel ".include [file join $root spice comparator_bank.spice]"
    puts $channel ".include [file join $root spice flash_core.spice]"
    puts $channel "
vdd vdd 0 $vdd
vddclk vddclk 0 $vddclk
vgb vgb_source 0 1.5
vrt vrt_source 0 0.25
vrb vrb_source 0 -0.15
rgb vgb_source vgb 10
rrt vrt_source vrt 10
rrb vrb_source vrb 10
vckp ckp_source 0 sin(0.6 0.5 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.5 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
$input
rinp inp_source inp 50
rinn inn_source inn 50
xcore vdd vddclk 0 vgb vrt vrb inp inn ckp ckn cal
+ [join [lmap i [bench::range 0 89] {string cat trim$i}]]
+ [join [lmap k [bench::range 1 15] {string cat therm$k}]]
+ clkout flash_core"
    foreach k [bench::range 1 15] {
        puts $channel "xload_therm$k therm$k 0 cparasitic c=5f"
    }
    puts $channel "xload_clkout clkout 0 cparasitic c=5f"
    foreach i [bench::range 0 89] {
        puts $channel "rtrim$i trim_drive$i trim$i 1k"
    }
    puts $channel "rcal cal_drive cal 1k"
    foreach bit [bench::range 0 3] {
        puts $channel "rcode$bit code_drive$bit d$bit 1k"
        puts $channel "xload_code$bit d$bit 0 cparasitic c=5f"
    }
    set fault_digital [lmap i [lreverse [bench::range 0 14]] {string cat fault_digital$i}]
    set trim_digital [lmap i [lreverse [bench::range 0 89]] {string cat trim_digital$i}]
    set therm_digital [lmap k [lreverse [bench::range 1 15]] {string cat therm_digital$k}]
    set code_digital [lmap bit [lreverse [bench::range 0 3]] {string cat code_digital$bit}]
    lassign $logic reset start arguments
    puts $channel "
vreset reset 0 $reset
vstart start 0 $start
ainputs \[clkout reset start [lmap k [lreverse [bench::range 1 15]] {string cat therm$k}]\] \[clock_digital reset_digital start_digital $therm_digital\] logic_in
.model logic_in adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
alogic \[clock_digital reset_digital start_digital $therm_digital\] \[done_digital cal_digital $fault_digital $trim_digital $code_digital\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$engine\" $arguments\] delay=10p
aoutputs \[done_digital cal_digital $fault_digital $trim_digital $code_digital\] \[done cal_drive [lmap node $fault_digital {string map {fault_digital fault} $node}] [lmap node $trim_digital {string map {trim_digital trim_drive} $node}] [lmap node $code_digital {string map {code_digital code_drive} $node}]\] logic_out
.model logic_out dac_bridge out_low=0 out_high=$vdd t_rise=30p t_fall=30p"
}

proc level {value} {
    global common
    return [list [format %.6f [expr {$common + $value / 2}]] [format %.6f [expr {$common - $value / 2}]]]
}

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "converter: ngspice gave no $name"
    }
    return [dict get $figures $name]
}

proc gate_table {path} {
    set table [conversions::read_table $path]
    set names [lmap name [dict get $table names] {regsub {^v\((?:xcore\.)?([a-z0-9_]+)\)$} $name {\1}}]
    return [dict replace $table names $names]
}

# At ss_cold the solver puts spikes of a few volts on GATE in the first four cycles from the
# operating point, so the check for a diverged run reads GATE from the fifth cycle on.
proc settled_gate {table} {
    global period
    set gate_index [conversions::column $table gate]
    set time_index [conversions::column $table time]
    return [lmap row [dict get $table rows] {
        if {[lindex $row $time_index] < 5 * $period} continue
        lindex $row $gate_index
    }]
}

set reset_wave "pwl(0 0 $reset_end 0 [expr {$reset_end + 30e-12}] $vdd)"

# CALIBRATION RUN
lassign [level $ramp_low] positive negative
set deck [open [file join $directory calibration.sp] w]
puts $deck "crossclockflash calibration at $::env(SIGNOFF_CORNER)"
core $deck "vinp inp_source 0 $positive\nvinn inn_source 0 $negative" [list $reset_wave "pwl(0 0 $start_time 0 [expr {$start_time + 30e-12}] $vdd [expr {$start_time + 3e-9}] $vdd [expr {$start_time + 3.03e-9}] 0)" ""]
puts $deck ".options interp
.tran 20p $calibration_stop 0 100p
.control
save v(done) v(xcore.gate) [join [lmap i [bench::range 0 89] {string cat v(trim$i)}]] [join [lmap i [bench::range 0 14] {string cat v(fault$i)}]]
run
set wr_singlescale
set wr_vecnames
wrdata calibration.txt v(xcore.gate)
meas tran done_time when v(done)=$half rise=1"
foreach i [bench::range 0 89] {
    puts $deck "meas tran trim_level$i find v(trim$i) at=[expr {$calibration_stop - 1e-9}]"
}
foreach i [bench::range 0 14] {
    puts $deck "meas tran fault_level$i find v(fault$i) at=[expr {$calibration_stop - 1e-9}]"
}
puts $deck "rusage time\n.endc\n.end"
close $deck

set calibration_log [bench::ngspice $directory calibration.sp]
set figures [bench::figures $calibration_log]
if {[figure $figures done_time] > $calibration_stop - 4e-9} {
    error "converter: calibration ended at [figure $figures done_time], too late for its run"
}
set codes [conversions::trim_codes [lmap i [bench::range 0 89] {figure $figures trim_level$i}] $half]
set flagged [conversions::faults [lmap i [bench::range 0 14] {figure $figures fault_level$i}] $half]
if {[llength $flagged] > 0} {
    error "converter: the calibration set FAULT for comparators [join $flagged {, }]"
}

# The gate level starts from the operating point with the clock stopped and takes up to sixteen
# cycles to settle under the running clock, so CAL_START waits 25 cycles, and the run prints the
# level's spread over the last four cycles before it and its move until the end of the run.
set table [gate_table [file join $directory calibration.txt]]
set gate_values [settled_gate $table]
if {[tcl::mathfunc::max {*}$gate_values] > 2.0 || [tcl::mathfunc::min {*}$gate_values] < -1.0} {
    error "converter: GATE of the calibration run leaves -1 to 2 V, so the run diverged"
}
set first_cycle [expr {round($start_time / $period) - 4}]
set before [conversions::mid_levels $table gate $period [expr {$first_cycle * $period}] [expr {($first_cycle + 4) * $period}]]
set after [conversions::mid_levels $table gate $period [expr {$calibration_stop - 2 * $period}] [expr {$calibration_stop - $period}]]
set gate_drift [expr {[tcl::mathfunc::max {*}$before] - [tcl::mathfunc::min {*}$before]}]
set gate_settle [expr {[lindex $after end] - [lindex $before end]}]
set gate_mid [lindex $before end]

# RAMP SEGMENTS
# Segments split midway between nominal transitions, and each reaches two conversions past its
# split on either side. A transition that moved 20 mV from nominal can still fall in an overlap.
set splits [conversions::split_inputs $split_codes $lsb]
set edges [concat $ramp_low $splits $ramp_high]
set segments [llength $splits]
incr segments
set restore "\"+trim=[conversions::trim_hex $codes]\""
set decks {}
set windows {}
foreach segment [bench::range 0 [expr {$segments - 1}]] {
    set first [expr {int(floor(([lindex $edges $segment] - $ramp_low) / $ramp_step + 1e-9))}]
    set last [expr {int(ceil(([lindex $edges [expr {$segment + 1}]] - $ramp_low) / $ramp_step - 1e-9))}]
    if {$segment > 0} {
        incr first -$overlap
    }
    if {$segment < $segments - 1} {
        incr last $overlap
    }
    set low [expr {$ramp_low + $first * $ramp_step}]
    set high [expr {$ramp_low + $last * $ramp_step}]
    set end [expr {$settle + ($last - $first) * $period}]
    set stop [expr {$end + 3 * $period}]
    lassign [level $low] positive_low negative_low
    lassign [level $high] positive_high negative_high
    set name segment$segment.sp
    set deck [open [file join $directory $name] w]
    puts $deck "crossclockflash ramp segment $segment at $::env(SIGNOFF_CORNER)"
    core $deck "vinp inp_source 0 pwl(0 $positive_low $settle $positive_low $end $positive_high)
vinn inn_source 0 pwl(0 $negative_low $settle $negative_low $end $negative_high)" [list $reset_wave 0 $restore]
    set saved [concat v(xcore.gate) v(clkout) v(inp_source) v(inn_source) v(d3) v(d2) v(d1) v(d0)]
    puts $deck ".options interp
.tran 20p $stop 0 100p
.control
save [join $saved] i(vdd) i(vddclk) i(vgb) i(vrt) i(vrb)
run
set wr_singlescale
set wr_vecnames
wrdata segment$segment.txt [join $saved]
meas tran supply_vdd avg i(vdd) from=$settle to=$end
meas tran supply_vddclk avg i(vddclk) from=$settle to=$end
meas tran supply_vgb avg i(vgb) from=$settle to=$end
meas tran supply_vrt avg i(vrt) from=$settle to=$end
meas tran supply_vrb avg i(vrb) from=$settle to=$end
let power_mw = -1000 * ($vdd * supply_vdd + $vddclk * supply_vddclk + 1.5 * supply_vgb + 0.25 * supply_vrt - 0.15 * supply_vrb)
echo \"power_mw = \$&power_mw\"
rusage time
.endc
.end"
    close $deck
    lappend decks $name
    lappend windows [list $settle $end [expr {$last - $first}]]
}
set logs [bench::ngspice_all $directory $decks]

# MEASURE
# The input of a conversion is the bench source behind its 50 ohm, which the sampling edge does not kick.
set segment_pairs {}
set powers {}
set durations {}
set run_seconds [list [cpu::analysis_seconds $calibration_log]]
foreach segment [bench::range 0 [expr {$segments - 1}]] {
    set log [lindex $logs $segment]
    lappend run_seconds [cpu::analysis_seconds $log]
    lassign [lindex $windows $segment] from to count
    lappend powers [figure [bench::figures $log] power_mw]
    lappend durations [expr {$to - $from}]
    set table [gate_table [file join $directory segment$segment.txt]]
    set gate_values [settled_gate $table]
    set gate_high [tcl::mathfunc::max {*}$gate_values]
    set gate_low [tcl::mathfunc::min {*}$gate_values]
    if {$gate_high > 2.0 || $gate_low < -1.0} {
        error "converter: GATE of segment $segment spans $gate_low to $gate_high V, so the run diverged"
    }
    set gate_level [expr {($gate_high + $gate_low) / 2.0}]
    set pairs [conversions::pairs $table -gate gate -gate_level $gate_level -clock clkout -logic_level $half -positive inp_source -negative inn_source -bits {d3 d2 d1 d0} -after $from]
    if {[llength $pairs] < $count} {
        error "converter: segment $segment gave [llength $pairs] conversions, not $count"
    }
    lappend segment_pairs [lrange $pairs 0 [expr {$count - 1}]]
}

set compared 0
set mismatches 0
foreach segment [bench::range 1 [expr {$segments - 1}]] {
    lassign [conversions::overlap [lindex $segment_pairs [expr {$segment - 1}]] [lindex $segment_pairs $segment] [expr {$ramp_step / 4}] 3] count differing
    incr compared $count
    incr mismatches $differing
}
set pairs [conversions::join_segments $segment_pairs $splits]
if {[lindex $pairs 0 1] != 0 || [lindex $pairs end 1] != 15} {
    error "converter: the ramp reads codes [lindex $pairs 0 1] to [lindex $pairs end 1], not 0 to 15"
}
set result [linearity::figures $pairs]

# MODEL RAMP
# The model calibrates itself and takes a ramp of 0.5 mV steps with the parameters of this
# corner's block runs. ngspice's devices are silent in transient, so the model's noise is set to
# zero beside the transistors. Its comparators carry the block runs' own mismatch draw, so each
# side's transitions hold its own calibration residuals.
set parameters [model::finish_parameters $block_runs $model_directory]
set channel [open $parameters r]
set text [read $channel]
close $channel
if {[regsub -line {^noise_v .*$} $text {noise_v 0} text] != 1} {
    error "converter: $parameters gives no noise_v"
}
set quiet [file join $model_directory quiet.parameters]
set channel [open $quiet w]
puts -nonewline $channel $text
close $channel
set ramp_file [file join $model_directory ramp.txt]
model::run $root $model_directory $quiet $seed $ramp_file +ramp
set model_transitions [linearity::transitions [model::read_ramp $ramp_file]]
set agreement [model::agreement [dict get $result transitions] $model_transitions $lsb]

puts "codes = [dict get $result codes]"
puts "inl_lsb = [format %.4f [dict get $result inl_lsb]]"
puts "dnl_lsb = [format %.4f [dict get $result dnl_lsb]]"
puts "step_lsb = [format %.4f [dict get $result step_lsb]]"
puts "lsb_mv = [format %.3f [expr {1000 * [dict get $result lsb]}]]"
puts "conversions = [llength $pairs]"
puts "power_mw = [format %.3f [conversions::weighted_mean $powers $durations]]"
puts "overlap_conversions = $compared"
puts "overlap_mismatches = $mismatches"
puts "calibration_ns = [format %.2f [expr {1e9 * ([figure $figures done_time] - $start_time)}]]"
puts "gate_mid_v = [format %.4f $gate_mid]"
puts "gate_drift_mv = [format %.3f [expr {1000 * $gate_drift}]]"
puts "gate_settle_mv = [format %.3f [expr {1000 * $gate_settle}]]"
foreach k [bench::range 1 15] {
    puts "trim_code_$k = [lindex $codes [expr {$k - 1}]]"
    puts "transition_${k}_mv = [format %.2f [expr {1000 * [lindex [dict get $result transitions] [expr {$k - 1}]]}]]"
    puts "inl_${k}_lsb = [format %.4f [lindex [dict get $result inl] [expr {$k - 1}]]]"
}
foreach k [bench::range 1 14] {
    puts "dnl_${k}_lsb = [format %.4f [lindex [dict get $result dnl] [expr {$k - 1}]]]"
}
foreach k [bench::range 1 15] {
    puts "model_transition_${k}_mv = [format %.2f [expr {1000 * [lindex $model_transitions [expr {$k - 1}]]}]]"
}
puts "agreement_lsb = [format %.4f $agreement]"
puts "calibration_cpu_s = [format %.1f [lindex $run_seconds 0]]"
puts "segment_cpu_s = [format %.1f [tcl::mathfunc::max {*}[lrange $run_seconds 1 end]]]"
puts "cpu_s = [bench::cpu_seconds]"
