namespace eval omdcvs::datasheet {}

proc omdcvs::datasheet::table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

# A cell's datasheet: its pins, functions and area, and at each corner
# the delay, transition and energy of every arc at the reference point of
# the grid, the pin capacitances and limits and the leakage.
proc omdcvs::datasheet::cell {name drive area results source} {
    variable ::omdcvs::characterise::slews
    variable ::omdcvs::characterise::loads
    variable ::omdcvs::characterise::reference
    set topology [omdcvs::topology::cell $name]
    set cellname [omdcvs::topology::cell_name $name $drive]
    lassign $reference si li
    set slew [lindex $slews $si]
    set load [expr {[lindex $loads $li] * 1000}]

    set lines [list ".. written by omdcvs::datasheet from $source" "" $cellname [string repeat = [string length $cellname]] ""]
    lappend lines "Area [format %.2f $area] um². Figures at an input transition of [format %g $slew] ns and a load of [format %g $load] fF on every output, from ngspice runs of the netlist that ``signoff extract`` writes, with the PDK's combined models." ""

    set rows {}
    dict for {pin direction} [dict get $topology ports] {
        if {$direction in {input output}} {
            set function [expr {$direction eq "output" ? "``[omdcvs::characterise::function $topology $pin]``" : ""}]
            lappend rows [list $pin $direction $function]
        }
    }
    lappend lines [table {pin direction function} $rows] ""
    dict for {rail function} [omdcvs::topology::functions $topology rails] {
        if {![dict exists $topology ports $rail]} {
            lappend lines "$rail is the cell's inner rail. It rises while EN is high once ``$function`` is true, holds when the inputs return to the spacer, and falls while EN is low." ""
        }
    }

    dict for {corner result} $results {
        lappend lines $corner [string repeat - [string length $corner]] ""
        set rows {}
        foreach arc [dict get $result arcs] {
            lappend rows [list "[dict get $arc pin] [dict get $arc edge]" "[dict get $arc output] [dict get $arc direction]" \
                [format %.1f [expr {[lindex [dict get $arc delay] $si $li] * 1000}]] \
                [format %.1f [expr {[lindex [dict get $arc transition] $si $li] * 1000}]] \
                [format %.2f [expr {[lindex [dict get $arc energy] $si $li] * 1000}]]]
        }
        lappend lines [table {input output {delay (ps)} {transition (ps)} {energy (fJ)}} $rows] ""
        set rows {}
        set limits [omdcvs::characterise::pin_limits $name $drive $corner $result]
        dict for {pin direction} [dict get $topology ports] {
            if {$direction eq "input"} {
                lappend rows [list $pin [format %.2f [expr {[dict get $result capacitance $pin] * 1000}]] \
                    [format %.0f [expr {[dict get $limits $pin] * 1000}]] ""]
            } elseif {$direction eq "output"} {
                lappend rows [list $pin "" "" [format %.1f [expr {[dict get $limits $pin] * 1000}]]]
            }
        }
        lappend lines [table {pin {capacitance (fF)} {max transition (ps)} {max capacitance (fF)}} $rows] ""
        set rows {}
        foreach item [dict get $result leakage] {
            lassign $item state value
            lappend rows [list "``[omdcvs::characterise::when $state]``" [format %.3f $value]]
        }
        lappend lines [table {state {leakage (nW)}} $rows] ""
    }
    return [join $lines \n]
}
