set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts bench.tcl]
source [file join $root scripts spectrum.tcl]

namespace eval plots {}

proc plots::read_file {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plots::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plots::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "plots: the converter log gives no $name"
    }
    return [dict get $figures $name]
}

# TRANSITIONS
# Rows of transition, transistor INL and DNL and the model's INL against the same endpoint fit.
proc plots::transition_rows {figures} {
    set first [figure $figures transition_1_mv]
    set last [figure $figures transition_15_mv]
    set lsb [expr {($last - $first) / 14.0}]
    set rows {}
    foreach k [bench::range 1 15] {
        set ideal [expr {$first + ($k - 1) * $lsb}]
        set model [expr {([figure $figures model_transition_${k}_mv] - $ideal) / $lsb}]
        set dnl NaN
        if {$k < 15} {
            set dnl [figure $figures dnl_${k}_lsb]
        }
        lappend rows [list $k [figure $figures inl_${k}_lsb] $dnl [format %.4f $model]]
    }
    return $rows
}

# SPECTRUM
# Bins 1 to N/2 in dB against the tone.
proc plots::spectrum_rows {codes bin rate} {
    set amplitudes [spectrum::amplitudes $codes $bin]
    set tone [lindex $amplitudes [expr {$bin - 1}]]
    set count [llength $codes]
    set rows {}
    set k 0
    foreach amplitude $amplitudes {
        incr k
        set level [expr {$amplitude > 0 ? 20.0 * log10($amplitude / $tone) : -120.0}]
        lappend rows [list [format %.3f [expr {$k * $rate / $count / 1e6}]] [format %.2f [expr {max($level, -120.0)}]]]
    }
    return $rows
}

proc plots::gnuplot {directory script} {
    write_file [file join $directory plot.gp] $script
    exec gnuplot [file join $directory plot.gp] 2>@1
}

proc plots::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: tclsh scripts/plots.tcl CONVERTER_LOG MODEL_CODES TITLE OUTPUT_FOLDER"
    }
    lassign $arguments converter_log codes_path title output
    file mkdir $output
    set scratch [file join $output scratch]
    file mkdir $scratch

    set figures [bench::figures [read_file $converter_log]]
    write_file [file join $scratch transitions.dat] [join [lmap row [transition_rows $figures] {join $row " "}] "\n"]
    gnuplot $scratch [string map [list @DATA@ [file join $scratch transitions.dat] @OUT@ [file join $output transitions.png] @TITLE@ $title] {
set terminal pngcairo size 640,400 font "Sans,10"
set output "@OUT@"
set title "Transitions after trim, @TITLE@"
set xlabel "Transition"
set ylabel "Error (LSB)"
set xrange [0.5:15.5]
set yrange [-0.4:0.4]
set xtics 1
set grid ytics
set key bottom right
plot "@DATA@" using 1:2 with linespoints title "INL, transistors", \
     "@DATA@" using ($1+0.5):3 with linespoints title "DNL, transistors", \
     "@DATA@" using 1:4 with linespoints title "Model, against the same fit", \
     0.35 with lines dashtype 2 lc rgb "gray" notitle, -0.35 with lines dashtype 2 lc rgb "gray" notitle
}]

    set codes [spectrum::read_samples $codes_path]
    write_file [file join $scratch spectrum.dat] [join [lmap row [spectrum_rows $codes 127 500e6] {join $row " "}] "\n"]
    gnuplot $scratch [string map [list @DATA@ [file join $scratch spectrum.dat] @OUT@ [file join $output spectrum.png] @TITLE@ $title] {
set terminal pngcairo size 640,400 font "Sans,10"
set output "@OUT@"
set title "Model, 248 MHz tone, 256 codes, @TITLE@"
set xlabel "Frequency (MHz)"
set ylabel "Level against the tone (dB)"
set yrange [-80:5]
set grid ytics
plot "@DATA@" using 1:(-80):(0):($2+80) with vectors nohead lw 2 notitle
}]
    file delete -force $scratch
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
