package require omdcvs
source [file join [file dirname [file normalize [info script]]] ports.tcl]

namespace eval models {}

proc models::delay {library cell related output edge where} {
    set key [list $cell $related $output $edge]
    if {![dict exists $library delays $key]} {
        error "$where: the Liberty file has no $edge delay from $related to $output of $cell"
    }
    return [format %.3f [dict get $library delays $key]]
}

# The Verilog models with the specify delays of another corner's tables,
# at the reference point that the release's models take theirs from. An
# arc with both edges gets both, an arc with one edge the one that the
# corner's file gives, and a line inside specify that is no arc fails.
proc models::at_corner {text library corner} {
    set lines {}
    set cell {}
    set inside 0
    set number 0
    set arcs 0
    foreach line [split $text \n] {
        incr number
        set where "line $number of the models"
        if {[regexp {^module (\w+) } $line -> cell]} {
        } elseif {[regexp {^(\s*)// delays of the \S+ tables$} $line -> indent]} {
            set line "$indent// delays of the $corner tables"
        } elseif {[regexp {^\s*specify$} $line]} {
            set inside 1
        } elseif {[regexp {^\s*endspecify$} $line]} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^(\s*)\((\w+) => (\w+)\) = (.*);$} $line -> indent related output value]} {
                error "$where: \"[string trim $line]\" is no arc"
            }
            if {[regexp {^\([0-9.]+, [0-9.]+\)$} $value]} {
                set value "([delay $library $cell $related $output rise $where], [delay $library $cell $related $output fall $where])"
            } elseif {[string is double -strict $value]} {
                set edges [lmap edge {rise fall} {
                    expr {[dict exists $library delays [list $cell $related $output $edge]] ? $edge : [continue]}
                }]
                if {[llength $edges] != 1} {
                    error "$where: the Liberty file gives [llength $edges] edges from $related to $output of $cell, where the model has one"
                }
                set value [delay $library $cell $related $output [lindex $edges 0] $where]
            } else {
                error "$where: \"$value\" is no delay"
            }
            set line "$indent\($related => $output\) = $value;"
            incr arcs
        }
        lappend lines $line
    }
    if {$arcs == 0} {
        error "the models have no specify arc"
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv out models liberty
    if {![regexp {__([A-Za-z0-9_]+)\.lib$} [file tail $liberty] -> corner]} {
        error "$liberty does not name its corner as the release's Liberty files do"
    }
    omdcvs::write_atomic $out [models::at_corner [omdcvs::read_file $models] [ports::read_liberty $liberty] $corner]
}
