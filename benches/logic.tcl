set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts logic.tcl]

proc read_text {path} {
    if {![file readable $path]} {
        error "logic: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# OFFSETS
# The spread set puts the balances between codes 3 and 60 at uneven fractions. The ends set puts
# six comparators past either end of the trim range, two just inside it and two a fraction of a
# code beyond it, and never lets two neighbouring thresholds close to less than 25 mV.
set spread {}
for {set k 1} {$k <= 15} {incr k} {
    dict set spread $k [format %.4f [expr {0.0053 * ($k - 8)}]]
}
set ends {1 -0.060 2 0.060 4 -0.042 5 0.042 7 0.0385 8 -0.0385 10 0.050 12 -0.050 13 0.0413 14 -0.0413}
set channels [dict create nominal {} spread $spread ends $ends]

if {[catch {
    set directory [bench::environment DIR]
    set nominal [read_text [file join $root tests cases nominal.parameters]]
    foreach name [dict keys $channels] {
        set text [logic::with_offsets $nominal [dict get $channels $name]]
        write_text [file join $directory $name.parameters] $text
        write_text [file join $directory $name.values] [logic::values [logic::parameters $text]]
    }

    # BUILD
    set sources [lmap name {benches/logic_bench.sv model/flash_model.sv rtl/calibration.sv rtl/encoder.sv rtl/converter_logic.sv} {
        file join $root $name
    }]
    foreach source $sources {
        if {![file readable $source]} {
            error "logic: no $source"
        }
    }
    set image [file join $directory logic_bench.vvp]
    set messages [exec iverilog -g2012 -Wall -s logic_bench -o $image {*}$sources 2>@1]
    if {$messages ne ""} {
        puts $messages
    }

    # RUN
    # The model opens its parameter file by a plain name, so vvp runs in the run folder.
    set log [file join $directory logic.log]
    set status [catch {exec sh -c "cd [list $directory] && exec vvp -n logic_bench.vvp > logic.log 2>&1"} message]
    set output [read_text $log]
    puts $output
    if {$status} {
        error "logic: vvp failed: $message"
    }
    set result [logic::results $output [lmap name [dict keys $channels] {string cat $name.parameters}]]
} message]} {
    puts stderr $message
    exit 1
}

puts "checks = [dict get $result checks]"
puts "failures = [dict get $result failures]"
puts "reset_unknowns = [dict get $result reset_unknowns]"
puts "cpu_s = [bench::cpu_seconds]"
