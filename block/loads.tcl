package require omdcvs
source [file join [file dirname [file normalize [info script]]] ports.tcl]

namespace eval loads {
    variable key library:block:load
}

proc loads::corner {path} {
    if {![regexp {__([A-Za-z0-9_]+)\.lib$} [file tail $path] -> corner]} {
        error "$path does not name its corner as the release's Liberty files do"
    }
    return $corner
}

# Each pin's limit by kind, cell and pin, and the load of a consumer at an
# output port, the largest data input of the library. A pin without its
# limit fails.
proc loads::limits {path} {
    set library [ports::read_liberty $path]
    set limits [dict create max_capacitance {} max_transition {}]
    set missing [dict create max_capacitance {} max_transition {}]
    dict for {key attributes} [dict get $library pins] {
        lassign $key cell pin
        if {![dict exists $attributes direction]} {
            error "$path gives no direction for $pin of $cell"
        }
        set limit [expr {[dict get $attributes direction] eq "input" ? "max_transition" : "max_capacitance"}]
        if {![dict exists $attributes $limit]} {
            dict lappend missing $limit $cell/$pin
        } else {
            dict set limits $limit $cell $pin [dict get $attributes $limit]
        }
    }
    set gaps {}
    dict for {limit pins} $missing {
        if {[llength $pins]} {
            lappend gaps "no $limit on [count [llength $pins] pin] ([join $pins {, }])"
        }
    }
    if {[llength $gaps]} {
        error "$path gives [join $gaps { and }], and the tool checks no limit that it is not given"
    }
    return [dict merge $limits [dict create consumer [ports::consumer $library]]]
}

proc loads::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc loads::script {liberty netlist spef limits} {
    if {![regexp -line {^\s*module\s+(\w+)} [omdcvs::read_file $netlist] -> top]} {
        error "$netlist has no module"
    }
    set consumer [dict get $limits consumer]
    return [string map [list @liberty [list $liberty] @netlist [list $netlist] @top [list $top] @spef [list $spef] \
        @consumer $consumer] {
        if {[catch {
            set_cmd_units -time ns -capacitance pF
            read_liberty @liberty
            read_verilog @netlist
            link_design @top
            read_spef @spef

            # An input port is driven ideally, because the net behind it is
            # the producer's, whose load the port table gives.
            foreach port [get_ports *] {
                set name [get_full_name $port]
                set direction [get_property $port direction]
                puts "loads: port $name $direction"
                if {$direction eq "input"} {
                    set_input_transition 0 $port
                    puts "loads: transition $name 0"
                } elseif {$direction eq "output"} {
                    set_load @consumer $port
                    puts "loads: load $name @consumer"
                }
            }

            report_parasitic_annotation -report_unannotated
            puts "loads: counts [sta::max_capacitance_violation_count] [sta::max_slew_violation_count]"
            report_check_types -max_capacitance -max_slew -violators -digits 5
            foreach pin [get_pins */*] {
                set net [$pin net]
                set name [get_full_name $pin]
                puts "loads: net $name [expr {$net eq "NULL" ? "-" : [get_full_name $net]}]"
                if {$net ne "NULL" && [get_property $pin direction] eq "output"} {
                    set cell [get_property [get_cells -of_objects $pin] ref_name]
                    puts "loads: capacitance $name $cell [get_property $pin lib_pin_name] [expr {[$net capacitance [sta::cmd_scene] max] * 1e12}]"
                }
            }
            puts "loads: end"
        } message]} {
            puts "loads: error $message"
            exit 1
        }
    }]
}

proc loads::run {script corner} {
    if {[catch {exec sta -no_init -no_splash -exit /dev/stdin << $script 2>@1} output options]} {
        set lines [split [string trim $output] \n]
        error "sta at $corner failed: [join [lrange $lines end-4 end] \n]"
    }
    return $output
}

# Every line of the tool's output must be one of the forms below, and the
# rows of each section must add up to the tool's own count.
proc loads::parse {text corner limits} {
    set violations {}
    set loads {}
    set nets [dict create]
    set ports [dict create]
    set unannotated {}
    set counts {}
    set section {}
    set listing {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "line $number of the sta report at $corner"
        if {$ended} {
            if {[string trim $line] ne ""} {
                error "$where: \"$line\" after the end"
            }
        } elseif {[string trim $line] eq ""} {
        } elseif {[regexp {^loads: port (\S+) (input|output|bidirect|inout)$} $line -> name direction]} {
            dict set ports $name $direction
            dict set nets $name $name
        } elseif {[regexp {^loads: (transition|load) \S+ \S+$} $line]} {
        } elseif {[regexp {^loads: net (\S+) (\S+)$} $line -> pin net]} {
            dict set nets $pin $net
        } elseif {[regexp {^loads: capacitance (\S+) (\S+) (\S+) (\S+)$} $line -> pin cell port value]} {
            lappend loads [list $pin $cell $port [ports::number $value $where]]
        } elseif {[regexp {^loads: counts (\d+) (\d+)$} $line -> capacitance slew]} {
            set counts [dict create max_capacitance $capacitance max_transition $slew]
        } elseif {$line eq "loads: end"} {
            set ended 1
        } elseif {[regexp {^loads: error (.*)$} $line -> message]} {
            error "sta at $corner: $message"
        } elseif {[regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
            set listing [list $kind $count]
        } elseif {[llength $listing] && [lindex $listing 1] > 0 && [regexp {^ (\S+)$} $line -> name]} {
            if {[lindex $listing 0] eq "partially unannotated"} {
                error "$where: $name is partially annotated in the SPEF"
            }
            lappend unannotated $name
            lset listing 1 [expr {[lindex $listing 1] - 1}]
        } elseif {$line eq "max slew"} {
            set section max_transition
        } elseif {$line eq "max capacitance"} {
            set section max_capacitance
        } elseif {$section ne "" && [regexp {^Pin +Limit +(Slew|Cap) +Slack$} $line]} {
        } elseif {$section ne "" && [regexp {^-+$} $line]} {
        } elseif {$section ne "" && [regexp {^(\S+) +(-?[0-9.]+) +(-?[0-9.]+) +(-?[0-9.]+) \(VIOLATED\)$} $line -> pin limit value slack]} {
            foreach figure [list $limit $value $slack] {
                ports::number $figure $where
            }
            lappend violations [list $section $pin $limit $value]
        } else {
            error "$where: unparsed \"$line\""
        }
    }
    if {!$ended} {
        error "the sta report at $corner ends before its last line"
    }
    if {$counts eq ""} {
        error "the sta report at $corner has no violation counts"
    }
    set rows [llength [lsearch -all -index 0 $violations max_transition]]
    if {$rows != [dict get $counts max_transition]} {
        error "the sta report at $corner lists $rows max_transition violations where sta counts [dict get $counts max_transition]"
    }

    # sta takes a load within 1 fF of its limit for equal, because it
    # compares capacitance in farads to an absolute tolerance of 1e-15, so
    # the check compares every driver's load itself. Every violation that
    # sta lists must be among them.
    set listed [lsearch -all -inline -index 0 $violations max_capacitance]
    if {[llength $listed] != [dict get $counts max_capacitance]} {
        error "the sta report at $corner lists [llength $listed] max_capacitance violations where sta counts [dict get $counts max_capacitance]"
    }
    set violations [lsearch -all -inline -index 0 $violations max_transition]
    set found [dict create]
    foreach load $loads {
        lassign $load pin cell port value
        if {![dict exists $limits max_capacitance $cell $port]} {
            error "the sta report at $corner names $port of $cell, which has no max_capacitance"
        }
        set limit [dict get $limits max_capacitance $cell $port]
        if {$value > $limit} {
            lappend violations [list max_capacitance $pin $limit $value]
            dict set found $pin $value
        }
    }
    foreach violation $listed {
        lassign $violation check pin limit value
        if {![dict exists $found $pin] || abs([dict get $found $pin] - $value) > 1e-5} {
            error "sta at $corner lists $pin over its max_capacitance at $value pF, which the check does not find"
        }
    }

    # The supplies and the outputs that nothing reads have no parasitics.
    foreach name $unannotated {
        set supply [expr {[dict exists $ports $name] && [dict get $ports $name] in {bidirect inout}}]
        set open [expr {[dict exists $nets $name] && [dict get $nets $name] eq "-"}]
        if {!$supply && !$open} {
            error "the SPEF has no parasitics of the net of $name (sta at $corner)"
        }
    }
    return [lmap violation $violations {
        lassign $violation check pin
        if {![dict exists $nets $pin]} {
            error "the sta report at $corner names $pin, which is on no net"
        }
        linsert $violation 1 [dict get $nets $pin]
    }]
}

proc loads::pending {path} {
    variable key
    set rows [dict create]
    foreach line [split [omdcvs::read_file $path] \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {![string match $key:* $line]} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            error "$path: the row \"$line\" has no reason"
        }
        set net [string range $name [string length $key:] end]
        if {[dict exists $rows $net]} {
            error "$path: a second row of $name"
        }
        dict set rows $net $reason
    }
    return $rows
}

proc loads::figure {check value} {
    return [expr {$check eq "max_capacitance" ? [format "%.2f fF" [expr {$value * 1000}]] : [format "%.4f ns" $value]}]
}

# One line for each corner, check and net, with its worst pin, then the
# largest load of every net over its capacitance limit at any corner.
proc loads::judge {results rows} {
    variable key
    set lines {}
    set failed 0
    set open 0
    set worst [dict create]
    set found [dict create]
    dict for {corner violations} $results {
        set groups [dict create]
        foreach violation $violations {
            lassign $violation check net pin limit value
            dict lappend groups [list $check $net] [list $pin $limit $value]
        }
        foreach group [lsort -index 1 [lsort -index 0 [dict keys $groups]]] {
            lassign $group check net
            set pins [lsort -real -decreasing -index 2 [lsort -index 0 [dict get $groups $group]]]
            lassign [lindex $pins 0] pin limit value
            set verdict [expr {[dict exists $rows $net] ? "open" : "fail"}]
            incr [expr {$verdict eq "open" ? "open" : "failed"}]
            dict set found $net 1
            set text "$verdict $corner $check $net [figure $check $value] against [figure $check $limit] at $pin"
            if {[llength $pins] > 1} {
                append text " and [expr {[llength $pins] - 1}] more ([join [lmap entry [lrange $pins 1 end] {lindex $entry 0}] {, }])"
            }
            lappend lines $text
            if {$check eq "max_capacitance" && (![dict exists $worst $net] || $value > [lindex [dict get $worst $net] 0])} {
                dict set worst $net [list $value $limit $corner]
            }
        }
    }
    foreach net [lsort [dict keys $worst]] {
        lassign [dict get $worst $net] value limit corner
        lappend lines "worst $net [figure max_capacitance $value] at $corner against [figure max_capacitance $limit]"
    }
    set stale 0
    foreach net [lsort [dict keys $rows]] {
        if {![dict exists $found $net]} {
            lappend lines "stale $key:$net has no violation at any corner"
            incr stale
        }
    }
    set corners [dict size $results]
    if {$failed || $stale} {
        lappend lines "LOADS FAIL: [count $failed violation] without a row and [count $stale {stale row}] in the pending list, at [count $corners corner]"
    } elseif {$open} {
        lappend lines "LOADS OPEN: [count $open violation] at [count [dict size $found] net], each with its row in the pending list, at [count $corners corner]"
    } else {
        lappend lines "LOADS PASS: no violation at [count $corners corner]"
    }
    return [dict create lines $lines pass [expr {!$failed && !$stale}]]
}

proc loads::check {netlist spef pending liberty} {
    foreach path [concat [list $netlist $spef $pending] $liberty] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    if {[llength $liberty] == 0} {
        error "no Liberty files given"
    }
    set rows [pending $pending]
    set results [dict create]
    foreach path $liberty {
        set corner [corner $path]
        if {[dict exists $results $corner]} {
            error "two Liberty files of $corner"
        }
        set limits [limits $path]
        dict set results $corner [parse [run [script [file normalize $path] [file normalize $netlist] [file normalize $spef] $limits] $corner] $corner $limits]
    }
    return [judge $results $rows]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 4} {
        puts stderr "usage: tclsh block/loads.tcl NETLIST SPEF PENDING LIBERTY..."
        exit 2
    }
    if {[catch {loads::check {*}[lrange $::argv 0 2] [lrange $::argv 3 end]} outcome]} {
        puts "LOADS FAIL: $outcome"
        exit 1
    }
    puts [join [dict get $outcome lines] \n]
    exit [expr {[dict get $outcome pass] ? 0 : 1}]
}
