set root [pwd]
source [file join $root scripts flow_report.tcl]

foreach name {SIGNOFF_DIR FLOW_HOME} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set directory [file normalize $::env(SIGNOFF_DIR)]
set flow_home $::env(FLOW_HOME)
set platform [file join $flow_home platforms ihp-sg13g2]
set design converter_logic
set results [file join $directory results ihp-sg13g2 $design base]
set logs [file join $directory logs ihp-sg13g2 $design base]

proc write_file {name text} {
    global directory
    set channel [open [file join $directory $name] w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    if {![file readable $path]} {
        puts stderr "flow: missing $path"
        exit 1
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a command under GNU time and adds its CPU seconds, children included
proc timed {name arguments} {
    global directory cpu
    set log [file join $directory $name.log]
    set record [file join $directory $name.time]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $record {*}$arguments >& $log}]} {
        puts stderr "flow: $name failed, last lines of $log:"
        puts stderr [join [lrange [split [read_file $log] "\n"] end-30 end] "\n"]
        exit 1
    }
    if {[catch {flow::cpu_seconds [read_file $record]} seconds]} {
        puts stderr $seconds
        exit 1
    }
    set cpu [expr {$cpu + $seconds}]
}

file mkdir $directory
set cpu 0.0

# CONSTRAINTS
write_file constraint.sdc [string map [list @DESIGN@ $design] {current_design @DESIGN@

create_clock -name clock -period 2.0 [get_ports clock]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# THERM settles within 450 ps of STROBE and 800 ps of decision after the instant, and changes no
# sooner than the next STROBE, 250 ps after the next instant. CLKOUT rises 1.37 to 1.48 ns after the
# instant (signoff sim of crossing at tt), so THERM settles by 1.88 ns after a CLKOUT edge and holds
# until 0.77 ns after the next.
set therm [get_ports {decision[*]}]
set_input_delay -clock clock -max 1.88 $therm
set_input_delay -clock clock -min 0.77 $therm

# CAL_START and RST_N must be launched by CLKOUT and arrive within 0.5 ns, because the engine takes both on the next edge
set control [get_ports {cal_start reset_n}]
set_input_delay -clock clock -max 0.5 $control
set_input_delay -clock clock -min 0.0 $control

# The stored codes and RESTORE are set before reset ends and held, so they start no timed path
set_input_delay -clock clock 0.0 [get_ports {stored[*] restore}]
set_false_path -from [get_ports {stored[*] restore}]

# TRIM, CAL and D have the rest of the cycle
set_output_delay -clock clock -max 0.0 [all_outputs]
set_output_delay -clock clock -min 0.0 [all_outputs]
}]

# FLOW SETTINGS
# Tracks on the cells' own grid, 0.48 in x and 0.42 in y, since the platform's miss it.
set tracks {}
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    append tracks "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
}
append tracks "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
append tracks "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
write_file make_tracks.tcl $tracks

write_file fastroute.tcl {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}

set sources [lmap name {calibration encoder converter_logic} {file join $root rtl $name.sv}]
write_file config.mk "export DESIGN_NAME = $design
export DESIGN_NICKNAME = $design
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = [join $sources]
export SDC_FILE = [file join $directory constraint.sdc]
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = [file join $directory make_tracks.tcl]
export FASTROUTE_TCL = [file join $directory fastroute.tcl]
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export DONT_USE_CELLS = sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1
"

# ROUTED TIMING
# The routed block is extracted once with the platform's rules, and each corner is timed on it
# with the derate of the SDC.
write_file timing.tcl [string map [list @RESULTS@ $results @PLATFORM@ $platform @DIRECTORY@ $directory] {
define_corners slow fast
read_liberty -corner slow @PLATFORM@/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast @PLATFORM@/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db @RESULTS@/5_route.odb
read_sdc @RESULTS@/5_route.sdc
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file @PLATFORM@/rcx_patterns.rules
write_spef @DIRECTORY@/routed.spef
read_spef @DIRECTORY@/routed.spef

write_sdc @DIRECTORY@/timed.sdc
set report @DIRECTORY@/timing.rpt
file delete $report
check_setup -verbose >> $report
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "==== $check $corner"
        close $channel
        report_checks -path_delay $delay -corner $corner -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
    }
}
}]

# RUNS
timed flow [list make -C $flow_home DESIGN_CONFIG=[file join $directory config.mk] WORK_HOME=$directory NUM_CORES=1 route]
timed timing [list openroad -no_init -threads 1 -exit [file join $directory timing.tcl]]

# FIGURES
if {[catch {
    set violations [flow::route_violations [read_file [file join $logs 5_2_route.json]]]
    flow::derated [read_file [file join $directory timed.sdc]]
    set report [read_file [file join $directory timing.rpt]]
    flow::constrained $report
    set setup [flow::worst $report setup]
    set hold [flow::worst $report hold]
    set figures {}
    foreach corner $flow::corners {
        lappend figures [flow::slack $report setup $corner] [flow::slack $report hold $corner]
    }
} message]} {
    puts stderr $message
    exit 1
}
puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" [lindex $setup 0]]
puts [format "hold_slack_ns = %.4f" [lindex $hold 0]]
foreach corner $flow::corners {setup_corner hold_corner} $figures {
    puts [format "setup_slack_%s_ns = %.4f" $corner $setup_corner]
    puts [format "hold_slack_%s_ns = %.4f" $corner $hold_corner]
}
puts [format "cpu_s = %.1f" $cpu]
