set root [pwd]
source [file join $root scripts bench.tcl]
source [file join $root scripts conversions.tcl]
source [file join $root scripts search.tcl]
source [file join $root scripts model_parameters.tcl]
source [file join $root scripts spectrum.tcl]
source [file join $root scripts model.tcl]

set samples 256
set bin 127

if {[catch {
    set directory [bench::environment DIR]
    set seed [bench::environment SEED]

    # BLOCK SIMULATIONS
    set parameters [model_parameters::run $directory $root [bench::environment HEADER] \
        [bench::environment NETLIST] [bench::environment VDD] [bench::environment VDDCLK] $seed]
    set path [file join $directory model.parameters]
    model_parameters::write $path $parameters
    foreach name {instant_ps instant_slope_ps_per_v instant_curve_ps_per_v2 follower_shift_v
                  follower_gain follower_cubic_per_v2 strobe_ps} {
        puts [format "%s = %.6g" $name [dict get $parameters $name]]
    }
    puts [format "noise_estimate_mv = %.4f" [expr {1000 * [dict get $parameters noise_v]}]]
    set offsets [lmap k [bench::range 1 15] {expr {1000 * abs([dict get $parameters offset_$k])}}]
    puts [format "offset_largest_mv = %.3f" [tcl::mathfunc::max {*}$offsets]]

    # TONE
    set codes [file join $directory codes.txt]
    puts [model::run $root $directory $path $seed $codes]

    # FIGURES
    set values [spectrum::read_samples $codes]
    if {[llength $values] != $samples} {
        error "model: $codes holds [llength $values] codes, not $samples"
    }
    set sndr [spectrum::sndr $values $bin]
    puts [format "enob = %.4f" [spectrum::enob $sndr]]
    puts [format "sndr_db = %.3f" $sndr]
    puts [format "sfdr_db = %.3f" [spectrum::sfdr $values $bin]]
    puts "cpu_s = [bench::cpu_seconds]"
} message]} {
    puts stderr "model: $message"
    exit 1
}
