set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts conversions.tcl]
source [file join $root scripts linearity.tcl]

set directory [bench::environment DIR]
set vdd [bench::environment VDD]
set vddclk [bench::environment VDDCLK]
set engine [file join $root build cosim.vvp]
if {![file readable $engine]} {
    error "converter: no compiled logic at $engine; run make first"
}
set half [expr {$vdd / 2}]

# SCHEDULE
# The engine calibrates in one run. The ramp then runs in four segments side by side, each from
# its own operating point with the codes that the engine found; every run places the same devices
# in the same order, so the seed gives them the same mismatch.
set period 2e-9
set reset_end 10e-9
set start_time 20e-9
set calibration_stop 100e-9
set settle 24e-9
set ramp_low -0.41
set ramp_high 0.41
set ramp_step 0.0045
set segments 4
set conversions [expr {int(ceil(($ramp_high - $ramp_low) / $ramp_step))}]
set per_segment [expr {int(ceil(double($conversions) / $segments))}]
set common 0.05

bench::prepare $directory
bench::mismatch_header [bench::environment HEADER] [file join $directory header_mismatch.spice]

proc range {from to} {
    set result {}
    for {set i $from} {$i <= $to} {incr i} {
        lappend result $i
    }
    return $result
}

# CORE
# Supplies, references, the 50 ohm clock and input sources and the core, common to every run.
proc core {channel input trim_drive cal_drive} {
    global root vdd vddclk
    puts $channel ".include header_mismatch.spice"
    puts $channel [bench::options]
    puts $channel ".include [bench::environment NETLIST]"
    puts $channel ".include [file join $root spice comparator_bank.spice]"
    puts $channel ".include [file join $root spice flash_core.spice]"
    puts $channel "
vdd vdd 0 $vdd
vddclk vddclk 0 $vddclk
vgb vgb 0 1.5
vrt vrt 0 0.25
vrb vrb 0 -0.15
vckp ckp_source 0 sin(0.6 0.3 500meg 0 0 0)
vckn ckn_source 0 sin(0.6 -0.3 500meg 0 0 0)
rckp ckp_source ckp 50
rckn ckn_source ckn 50
$input
rinp inp_source inp 50
rinn inn_source inn 50
xcore vdd vddclk 0 vgb vrt vrb inp inn ckp ckn cal
+ [join [lmap i [range 0 89] {string cat trim$i}]]
+ [join [lmap k [range 1 15] {string cat therm$k}]]
+ clkout flash_core"
    foreach k [range 1 15] {
        puts $channel "xload_therm$k therm$k 0 cparasitic c=5f"
    }
    puts $channel "xload_clkout clkout 0 cparasitic c=5f"
    puts $channel $trim_drive
    puts $channel $cal_drive
    foreach i [range 0 89] {
        puts $channel "rtrim$i trim_drive$i trim$i 1k"
    }
    puts $channel "rcal cal_drive cal 1k"
}

proc level {value} {
    global common
    return [list [format %.6f [expr {$common + $value / 2}]] [format %.6f [expr {$common - $value / 2}]]]
}

# CALIBRATION RUN
set trim_digital [lmap i [lreverse [range 0 89]] {string cat trim_digital$i}]
set therm_digital [lmap k [lreverse [range 1 15]] {string cat therm_digital$k}]
set logic "
vreset reset 0 pwl(0 0 $reset_end 0 [expr {$reset_end + 30e-12}] $vdd)
vstart start 0 pwl(0 0 $start_time 0 [expr {$start_time + 30e-12}] $vdd [expr {$start_time + 3e-9}] $vdd [expr {$start_time + 3.03e-9}] 0)
ainputs \[clkout reset start [lmap k [lreverse [range 1 15]] {string cat therm$k}]\] \[clock_digital reset_digital start_digital $therm_digital\] logic_in
.model logic_in adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
alogic \[clock_digital reset_digital start_digital $therm_digital\] \[done_digital cal_digital $trim_digital code3 code2 code1 code0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$engine\"\] delay=10p
aoutputs \[done_digital cal_digital $trim_digital\] \[done cal_drive [lmap node $trim_digital {string map {trim_digital trim_drive} $node}]\] logic_out
.model logic_out dac_bridge out_low=0 out_high=$vdd t_rise=30p t_fall=30p"
lassign [level $ramp_low] positive negative
set deck [open [file join $directory calibration.sp] w]
puts $deck "crossclockflash calibration at $::env(SIGNOFF_CORNER)"
core $deck "vinp inp_source 0 $positive\nvinn inn_source 0 $negative" $logic ""
puts $deck ".tran 20p $calibration_stop 0 100p
.control
save v(done) [join [lmap i [range 0 89] {string cat v(trim$i)}]]
run
meas tran done_time when v(done)=$half rise=1"
foreach i [range 0 89] {
    puts $deck "meas tran trim_level$i find v(trim$i) at=[expr {$calibration_stop - 1e-9}]"
}
puts $deck ".endc\n.end"
close $deck

set figures [bench::figures [bench::ngspice $directory calibration.sp]]
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "converter: ngspice gave no $name"
    }
    return [dict get $figures $name]
}
if {[figure $figures done_time] > $calibration_stop - 4e-9} {
    error "converter: calibration ended at [figure $figures done_time], too late for its run"
}
set codes {}
foreach k [range 1 15] {
    set code 0
    foreach bit [range 0 5] {
        if {[figure $figures trim_level[expr {6 * ($k - 1) + $bit}]] > $half} {
            incr code [expr {1 << $bit}]
        }
    }
    lappend codes $code
}
set trim_sources [join [lmap i [range 0 89] {
    set code [lindex $codes [expr {$i / 6}]]
    string cat "vtrim$i trim_drive$i 0 [expr {($code >> ($i % 6)) & 1 ? $vdd : 0}]"
}] "\n"]

# RAMP SEGMENTS
set decks {}
set windows {}
foreach segment [range 0 [expr {$segments - 1}]] {
    set first [expr {$segment * $per_segment}]
    set last [expr {min(($segment + 1) * $per_segment, $conversions)}]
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
vinn inn_source 0 pwl(0 $negative_low $settle $negative_low $end $negative_high)" $trim_sources "vcal cal_drive 0 0"
    set saved [concat v(xcore.gate) v(clkout) v(inp_source) v(inn_source) [lmap k [range 1 15] {string cat v(therm$k)}]]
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
.endc
.end"
    close $deck
    lappend decks $name
    lappend windows [list $settle $end [expr {$last - $first}]]
}
set logs [bench::ngspice_all $directory $decks]

# MEASURE
# The input of a conversion is the bench source behind its 50 ohm, which the sampling edge does not kick.
set pairs {}
set powers {}
foreach segment [range 0 [expr {$segments - 1}]] {
    lappend powers [figure [bench::figures [lindex $logs $segment]] power_mw]
    lassign [lindex $windows $segment] from to count
    set table [conversions::read_table [file join $directory segment$segment.txt]]
    set names [lmap name [dict get $table names] {regsub {^v\((?:xcore\.)?([a-z0-9_]+)\)$} $name {\1}}]
    set table [dict replace $table names $names]
    set gate_index [conversions::column $table gate]
    set gate_values [lmap row [dict get $table rows] {lindex $row $gate_index}]
    set gate_high [tcl::mathfunc::max {*}$gate_values]
    set gate_low [tcl::mathfunc::min {*}$gate_values]
    if {$gate_high > 2.0 || $gate_low < -1.0} {
        error "converter: GATE of segment $segment spans $gate_low to $gate_high V, so the run diverged"
    }
    set gate_level [expr {($gate_high + $gate_low) / 2.0}]
    set segment_pairs [conversions::pairs $table -gate gate -gate_level $gate_level -clock clkout -logic_level $half -positive inp_source -negative inn_source -after $from]
    if {[llength $segment_pairs] < $count} {
        error "converter: segment $segment gave [llength $segment_pairs] conversions, not $count"
    }
    lappend pairs {*}[lrange $segment_pairs 0 [expr {$count - 1}]]
}
set result [linearity::figures $pairs]

puts "codes = [dict get $result codes]"
puts "inl_lsb = [format %.4f [dict get $result inl_lsb]]"
puts "dnl_lsb = [format %.4f [dict get $result dnl_lsb]]"
puts "step_lsb = [format %.4f [dict get $result step_lsb]]"
puts "lsb_mv = [format %.3f [expr {1000 * [dict get $result lsb]}]]"
puts "power_mw = [format %.3f [expr {[tcl::mathop::+ {*}$powers] / $segments}]]"
puts "calibration_ns = [format %.2f [expr {1e9 * ([figure $figures done_time] - $start_time)}]]"
foreach k [range 1 15] {
    puts "trim_code_$k = [lindex $codes [expr {$k - 1}]]"
    puts "transition_${k}_mv = [format %.2f [expr {1000 * [lindex [dict get $result transitions] [expr {$k - 1}]]}]]"
    puts "inl_${k}_lsb = [format %.4f [lindex [dict get $result inl] [expr {$k - 1}]]]"
}
foreach k [range 1 14] {
    puts "dnl_${k}_lsb = [format %.4f [lindex [dict get $result dnl] [expr {$k - 1}]]]"
}
puts "cpu_s = [bench::cpu_seconds]"
