namespace eval model {
    variable sources {model/flash_model.sv model/converter_bench.sv rtl/calibration.sv rtl/encoder.sv rtl/converter_logic.sv}
}

# MODEL RUN
# Compiles the model's converter bench with its parameter file and seed, runs it in the run folder
# and returns its log. The bench calibrates and then writes the record to codes.
proc model::run {root directory parameters seed codes {arguments {}}} {
    variable sources
    set paths [lmap name $sources {file join $root $name}]
    foreach path [concat $paths [list $parameters]] {
        if {![file readable $path]} {
            error "model: cannot read $path"
        }
    }
    set image [file join $directory converter_bench.vvp]
    exec iverilog -g2012 -Wall "-DPARAMETERS=\"$parameters\"" -DSEED=$seed -s converter_bench -o $image {*}$paths 2>@1
    set log [exec vvp -n $image +codes=$codes {*}$arguments 2>@1]
    if {![string match "*\$finish called*" $log]} {
        error "model: the converter bench did not finish\n$log"
    }
    return $log
}

# RAMP RECORD
# One conversion a line, its differential input in volts and its code, in the order of the ramp.
proc model::read_ramp {path} {
    if {![file readable $path]} {
        error "model: cannot read ramp file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set pairs {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is integer -strict [lindex $line 1]]} {
            error "model: $path line $line_number is not an input and a code: \"$line\""
        }
        lappend pairs [list [lindex $line 0] [lindex $line 1]]
    }
    if {[llength $pairs] == 0} {
        error "model: $path holds no conversion"
    }
    return $pairs
}

# AGREEMENT
# The largest difference between two lists of transition levels, in LSB.
proc model::agreement {transistors model lsb} {
    if {[llength $transistors] == 0 || [llength $transistors] != [llength $model]} {
        error "model: [llength $transistors] transistor transitions against [llength $model] of the model"
    }
    if {![string is double -strict $lsb] || $lsb <= 0} {
        error "model: LSB \"$lsb\" is not a positive number"
    }
    set largest 0.0
    foreach first $transistors second $model {
        if {![string is double -strict $first] || ![string is double -strict $second]} {
            error "model: transition \"$first\" or \"$second\" is not a number"
        }
        set largest [expr {max($largest, abs($first - $second) / $lsb)}]
    }
    return $largest
}

# BLOCK RUNS IN THE BACKGROUND
# The converter starts the model's block runs beside its own runs and collects their parameter
# file at the end.
proc model::start_parameters {root directory header netlist vdd vddclk seed} {
    set script [file join $root scripts model_parameters.tcl]
    return [open |[list tclsh $script $root $directory $header $netlist $vdd $vddclk $seed 2>@1] r]
}

proc model::finish_parameters {channel directory} {
    set output [read $channel]
    if {[catch {close $channel} message]} {
        error "model: the block runs failed\n$output\n$message"
    }
    set path [file join $directory model.parameters]
    if {![file readable $path]} {
        error "model: the block runs wrote no $path\n$output"
    }
    return $path
}
