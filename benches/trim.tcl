set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts conversions.tcl]
source [file join $root scripts search.tcl]

set directory [bench::environment DIR]
set vdd [bench::environment VDD]
set header [bench::environment HEADER]
set netlist [bench::environment NETLIST]
set engine [bench::logic_image $root $directory]
set levels 15
set half [expr {$vdd / 2}]

bench::prepare $directory

# ENGINE RUN
set reset_end 6e-9
set start_time 10e-9
set stop 90e-9
set fault_nodes [lmap i [lreverse [bench::range 0 14]] {string cat fault_digital$i}]
set trim_nodes [lmap i [lreverse [bench::range 0 89]] {string cat trim_digital$i}]
set therm_nodes [lmap k [lreverse [bench::range 1 $levels]] {string cat out$k}]
set therm_digital [lmap k [lreverse [bench::range 1 $levels]] {string cat out_digital$k}]
set logic "
vreset reset 0 pwl(0 0 $reset_end 0 [expr {$reset_end + 30e-12}] $vdd)
vstart start 0 pwl(0 0 $start_time 0 [expr {$start_time + 30e-12}] $vdd [expr {$start_time + 3e-9}] $vdd [expr {$start_time + 3.03e-9}] 0)
ainputs \[clock reset start $therm_nodes\] \[clock_digital reset_digital start_digital $therm_digital\] logic_in
.model logic_in adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
alogic \[clock_digital reset_digital start_digital $therm_digital\] \[done_digital cal_digital $fault_nodes $trim_nodes code3 code2 code1 code0\] logic
.model logic d_cosim simulation=\"ivlng\" sim_args=\[\"$engine\"\] delay=10p
aoutputs \[done_digital cal_digital $fault_nodes $trim_nodes\] \[done cal_drive [lmap node $fault_nodes {string map {fault_digital fault} $node}] [lmap node $trim_nodes {string map {trim_digital trim_drive} $node}]\] logic_out
.model logic_out dac_bridge out_low=0 out_high=$vdd t_rise=30p t_fall=30p"

set deck [open [file join $directory engine.sp] w]
puts $deck "crossclockflash trim search by the engine"
search::core $deck $header $netlist $vdd $logic ""
puts $deck ".tran 20p $stop 0 100p"
puts $deck ".control"
puts $deck "save v(done) [join [lmap i [bench::range 0 89] {string cat v(trim$i)}]] [join [lmap i [bench::range 0 14] {string cat v(fault$i)}]]"
puts $deck "run"
puts $deck "meas tran done_time when v(done)=$half rise=1"
foreach i [bench::range 0 89] {
    puts $deck "meas tran trim_level$i find v(trim$i) at=[expr {$stop - 1e-9}]"
}
foreach i [bench::range 0 14] {
    puts $deck "meas tran fault_level$i find v(fault$i) at=[expr {$stop - 1e-9}]"
}
puts $deck ".endc\n.end"
close $deck

# Untrimmed at code 32, and code 40 for the step, side by side with the engine.
search::search_deck [file join $directory before.sp] $header $netlist $vdd "crossclockflash trip points before trim" [list [lrepeat $levels 32] [lrepeat $levels 40]] {untrimmed stepped}
lassign [bench::ngspice_all $directory {engine.sp before.sp}] engine_log before_log
set engine_figures [bench::figures $engine_log]
set before_figures [bench::figures $before_log]

proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "trim: ngspice gave no $name"
    }
    return [dict get $figures $name]
}

if {[figure $engine_figures done_time] > $stop - 4e-9} {
    error "trim: the engine finished at [figure $engine_figures done_time], too late for its run"
}
set codes [conversions::trim_codes [lmap i [bench::range 0 89] {figure $engine_figures trim_level$i}] $half]
set flagged [conversions::faults [lmap i [bench::range 0 14] {figure $engine_figures fault_level$i}] $half]
if {[llength $flagged] > 0} {
    error "trim: the engine set FAULT for comparators [join $flagged {, }]"
}

# After trim, with the codes that the engine found.
search::search_deck [file join $directory after.sp] $header $netlist $vdd "crossclockflash trip points after trim" [list $codes] {trimmed}
set after_figures [bench::figures [bench::ngspice $directory after.sp]]

# FIGURES
# A search that ends at its edge reads 63.75 mV, which fails every row rather than hiding.
set worst_untrimmed 0.0
set worst_trimmed 0.0
set margin 64
set steps {}
foreach k [bench::range 1 $levels] {
    set code [lindex $codes [expr {$k - 1}]]
    set margin [expr {min($margin, $code, 63 - $code)}]
    set untrimmed [figure $before_figures untrimmed$k]
    set stepped [figure $before_figures stepped$k]
    set trimmed [figure $after_figures trimmed$k]
    lappend steps [expr {($stepped - $untrimmed) / 8.0}]
    set worst_untrimmed [expr {max($worst_untrimmed, abs($untrimmed))}]
    set worst_trimmed [expr {max($worst_trimmed, abs($trimmed))}]
    puts "trim_code_$k = $code"
    if {$k in {1 2 14 15}} {
        puts "offset_untrimmed_${k}_mv = [format %.2f $untrimmed]"
        puts "offset_trimmed_${k}_mv = [format %.2f $trimmed]"
    }
}
puts "offset_untrimmed_mv = [format %.2f $worst_untrimmed]"
puts "offset_trimmed_mv = [format %.2f $worst_trimmed]"
puts "code_margin = $margin"
puts "trim_step_mv = [format %.3f [expr {[tcl::mathop::+ {*}$steps] / $levels}]]"
puts "calibration_ns = [format %.2f [expr {1e9 * ([figure $engine_figures done_time] - $start_time)}]]"
puts "cpu_s = [bench::cpu_seconds]"
