package require omdcvs

namespace eval ports {
    # the point of the tables that the Verilog models' specify delays use
    variable slew 0.1
    variable load 0.006
}

proc ports::number {text where} {
    set text [string trim $text]
    if {![string is double -strict $text]} {
        error "$where: \"$text\" is not a number"
    }
    return $text
}

proc ports::position {index value where} {
    set found [lsearch -exact -real $index $value]
    if {$found < 0} {
        error "$where: the index [list $index] has no point at $value"
    }
    return $found
}

# Each cell's delays at the reference point, keyed by cell, related pin,
# output and edge, each table's row at the reference slew over its loads,
# and each pin's direction, capacitance and limits. The reader knows only
# the groups that the characteriser writes, and a line that names one of
# the attributes it reads in any other form fails.
proc ports::read_liberty {path} {
    variable slew
    variable load
    set delays [dict create]
    set rows [dict create]
    set pins [dict create]
    set cell {}
    set pin {}
    set related {}
    set table {}
    set collecting 0
    set number 0
    foreach line [split [omdcvs::read_file $path] \n] {
        incr number
        set where "$path line $number"
        if {$collecting} {
            append values $line
            if {[string match {*);*} $line]} {
                set collecting 0
                set table_rows {}
                foreach row [regexp -all -inline {"[^"]*"} [string range $values 0 [string first ")" $values]]] {
                    lappend table_rows [lmap value [split [string trim $row \"] ,] {number $value $where}]
                }
                set row [lindex $table_rows [position $index_1 $slew $where]]
                if {[llength $table_rows] != [llength $index_1] || [llength $row] != [llength $index_2]} {
                    error "$where: a table of [llength $table_rows] rows does not match its index"
                }
                set key [list $cell $related $pin $table]
                if {[dict exists $delays $key]} {
                    error "$where: a second $table table of $related to $pin in $cell"
                }
                dict set delays $key [lindex $row [position $index_2 $load $where]]
                dict set rows $key [list $index_2 $row]
                set table {}
            }
            continue
        }
        if {[regexp {^\s*(cell|pin|capacitance|max_capacitance|max_transition|direction|related_pin)\M} $line -> name]} {
            if {[regexp {^\s*cell \("([^"]+)"\) \{$} $line -> cell]} {
                set pin {}
            } elseif {[regexp {^\s*pin \("([^"]+)"\) \{$} $line -> pin]} {
                set related {}
            } elseif {[regexp {^\s*(capacitance|max_capacitance|max_transition) : ([^;]*);$} $line -> name value]} {
                attribute pins $cell $pin $name [number $value $where] $where
            } elseif {[regexp {^\s*direction : "(input|output)";$} $line -> value]} {
                attribute pins $cell $pin direction $value $where
            } elseif {![regexp {^\s*related_pin : "([^"]+)";$} $line -> related]} {
                error "$where: an unparsed $name line"
            }
        } elseif {[regexp {^\s*(cell_rise|cell_fall) \(} $line -> kind]} {
            set table [expr {$kind eq "cell_rise" ? "rise" : "fall"}]
            set index_1 {}
            set index_2 {}
        } elseif {$table ne "" && [regexp {^\s*index_1\("([^"]*)"\);} $line -> text]} {
            set index_1 [lmap value [split $text ,] {number $value $where}]
        } elseif {$table ne "" && [regexp {^\s*index_2\("([^"]*)"\);} $line -> text]} {
            set index_2 [lmap value [split $text ,] {number $value $where}]
        } elseif {$table ne "" && [regexp {^\s*values\((.*)$} $line -> values]} {
            set collecting 1
            if {[llength $index_1] == 0 || [llength $index_2] == 0} {
                error "$where: a table without both of its indices"
            }
            if {[string match {*);*} $line]} {
                error "$where: a table on one line, which the characteriser does not write"
            }
        }
    }
    if {$collecting} {
        error "$path: the file ends inside a table"
    }
    if {[dict size $delays] == 0} {
        error "$path: no delay tables"
    }
    set capacitances [dict create]
    dict for {key attributes} $pins {
        if {[dict exists $attributes capacitance]} {
            dict set capacitances $key [dict get $attributes capacitance]
        }
    }
    return [dict create delays $delays rows $rows pins $pins capacitances $capacitances]
}

proc ports::attribute {pinsName cell pin name value where} {
    upvar 1 $pinsName pins
    if {$cell eq "" || $pin eq ""} {
        error "$where: $name outside a pin"
    }
    if {[dict exists $pins [list $cell $pin] $name]} {
        error "$where: a second $name of $pin in $cell"
    }
    dict set pins [list $cell $pin] $name $value
}

# The data inputs are the inputs of a cell with EN other than EN and
# RESET, and a consumer outside the block stands for the largest of them.
proc ports::data_inputs {library} {
    set cells [lsort -unique [lmap key [dict keys [dict get $library pins]] {
        expr {[lindex $key 1] eq "EN" ? [lindex $key 0] : [continue]}
    }]]
    set inputs {}
    dict for {key attributes} [dict get $library pins] {
        lassign $key cell pin
        if {$cell in $cells && $pin ni {EN RESET} && [dict exists $attributes direction]
                && [dict get $attributes direction] eq "input"} {
            lappend inputs $key
        }
    }
    return $inputs
}

proc ports::consumer {library} {
    set inputs [data_inputs $library]
    if {[llength $inputs] == 0} {
        error "no data inputs in the Liberty file"
    }
    return [tcl::mathfunc::max {*}[lmap key $inputs {
        if {![dict exists $library pins $key capacitance]} {
            error "no capacitance of [lindex $key 1] of [lindex $key 0]"
        }
        dict get $library pins $key capacitance
    }]]
}

proc ports::delay {library cell related output edge} {
    set key [list omdcvs_$cell $related $output $edge]
    if {![dict exists $library delays $key]} {
        error "no $edge delay from $related to $output of omdcvs_$cell"
    }
    return [dict get $library delays $key]
}

proc ports::capacitance {library cell pin} {
    set key [list omdcvs_$cell $pin]
    if {![dict exists $library capacitances $key]} {
        error "no capacitance of $pin of omdcvs_$cell"
    }
    return [dict get $library capacitances $key]
}

proc ports::least {library arcs} {
    return [tcl::mathfunc::min {*}[lmap arc $arcs {delay $library {*}$arc}]]
}

proc ports::greatest {library arcs} {
    return [tcl::mathfunc::max {*}[lmap arc $arcs {delay $library {*}$arc}]]
}

# Figures in ns, rounded to 10 ps on the safe side: a limit on the
# producer down, a wait of the consumer or of RESET up.
proc ports::figures {library bits} {
    if {$bits < 3} {
        error "the port figures need at least three stages, not $bits"
    }

    # A sum from whichever input comes last, because an operand may arrive
    # with CIN, and a buffer's sum from its three inputs at once.
    set sums {}
    foreach pin {A A_N B B_N CIN CIN_N} {
        lappend sums [list fa_1 $pin SUM rise] [list fa_1 $pin SUM_N rise]
    }
    set adder [least $library $sums]
    set buffer [least $library {{fa_1 A SUM rise} {fa_1 B SUM rise} {fa_1 CIN SUM rise}
        {fa_1 A_N SUM_N rise} {fa_1 B_N SUM_N rise} {fa_1 CIN_N SUM_N rise}}]
    set fire {{hs_1 I AO fall} {hs_1 I_N AO fall}}
    set inverters [expr {[delay $library inv_1 A Y rise] + [delay $library inv_1 A Y fall]}]
    set release [delay $library hs_1 EN AO rise]
    set precharge [greatest $library {{fa_1 EN SUM fall} {fa_1 EN SUM_N fall} {fa_1 EN COUT fall} {fa_1 EN COUT_N fall}}]

    # AO of stage 0 falls when CIN arrives. EN of stage 0 rises again once
    # sum 0 has reached hs 2, AO of stage 2 has fallen, stage 1's EN has
    # fallen through two inverters, AO of stage 1 has risen and stage 0's
    # EN has risen through two more.
    set withdraw [expr {$adder + $buffer + [least $library $fire] - [greatest $library $fire] + 2 * $inverters + $release}]

    # The last hs_1 fires from the sum 0 that reaches it, and the result
    # rail of that sum follows one buffer later.
    set ack_delay [expr {max(0.0, [greatest $library $fire] - $buffer)}]

    # ACK may rise again once the last stage has precharged, its hs_1 has
    # released, and its inputs are back at the spacer, which takes two
    # inverters and a precharge after its hs_1 fires.
    set ack_low [expr {max($release, $inverters + $precharge)}]

    # RESET passes a pair of inverters at every stage, forces AO low, and
    # the stage before precharges through two inverters.
    set reset [expr {$bits * $inverters + [delay $library hs_1 RESET AO fall] + $inverters + max($release, $precharge)}]

    set ack_load [expr {1000 * ($bits * [capacitance $library fa_1 EN] + [capacitance $library hs_1 EN])}]
    return [dict create \
        withdraw [format %.2f [expr {floor($withdraw * 100 + 1e-6) / 100}]] \
        ack_delay [format %.2f [expr {ceil($ack_delay * 100 - 1e-6) / 100}]] \
        ack_low [format %.2f [expr {ceil($ack_low * 100 - 1e-6) / 100}]] \
        reset [format %.2f [expr {ceil($reset * 100 - 1e-6) / 100}]] \
        ack_load [format %.1f $ack_load]]
}

# The binding corner gives the least withdrawal time and the greatest of
# every other figure.
proc ports::table {corners bits} {
    set names [dict keys $corners]
    set results [dict create]
    dict for {corner path} $corners {
        dict set results $corner [figures [read_liberty $path] $bits]
    }
    set rows {
        withdraw {least ns} {time from AO falling to every operand at the spacer, at most}
        ack_delay {greatest ns} {time from the last result rail valid to ACK falling, at least}
        ack_low {greatest ns} {time that ACK stays low, at least}
        reset {greatest ns} {time that RESET stays high after power-up, at least}
        ack_load {greatest fF} {capacitance of ACK}
    }
    set lines [list [format "%-10s %-4s %s  %-8s  %s" figure unit [join [lmap name $names {format %-8s $name}] "  "] binding meaning]]
    foreach {figure rule meaning} $rows {
        lassign $rule pick unit
        set values [lmap name $names {dict get $results $name $figure}]
        set bound [expr {$pick eq "least" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
        set binding [lindex $names [lsearch -exact -real $values $bound]]
        lappend lines [format "%-10s %-4s %s  %-8s  %s" $figure $unit [join [lmap value $values {format %-8s $value}] "  "] \
            $binding $meaning]
    }
    return [join $lines \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv out bits
    set corners [dict create]
    foreach path [lrange $::argv 2 end] {
        if {![regexp {__([A-Za-z0-9_]+)\.lib$} [file tail $path] -> corner]} {
            error "$path does not name its corner as the release's Liberty files do"
        }
        dict set corners $corner $path
    }
    set text "# written by tclsh block/ports.tcl from [join [lmap path [dict values $corners] {file tail $path}] {, }]\n"
    append text [ports::table $corners $bits]
    omdcvs::write_atomic $out $text
}
