namespace eval netlist {}

# IDEAL ELEMENTS
# Sources, controlled sources, behavioural sources, switches and XSPICE models have no device in the kit,
# so none may sit inside a shipped subcircuit. A bench may use them at its top level.
proc netlist::ideal_elements {text} {
    set found {}
    set stack {}
    set subcircuits 0
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* +}} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[llength $words] < 2} {
                error "netlist: line $number opens a subcircuit without a name"
            }
            lappend stack [lindex $words 1]
            incr subcircuits
        } elseif {$first eq ".ends"} {
            if {![llength $stack]} {
                error "netlist: line $number closes a subcircuit that was never opened"
            }
            set stack [lrange $stack 0 end-1]
        } elseif {[llength $stack] && [string index $first 0] in {v i e f g h b s w a}} {
            lappend found [list [lindex $stack end] $first]
        }
    }
    if {[llength $stack]} {
        error "netlist: subcircuit [lindex $stack end] is never closed"
    }
    if {!$subcircuits} {
        error "netlist: no subcircuit"
    }
    return $found
}

proc netlist::file_ideal_elements {path} {
    if {![file readable $path]} {
        error "netlist: cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [ideal_elements $text]
}
