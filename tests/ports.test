package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-ports-test-[pid]]
file mkdir $scratch
source [file join $root block ports.tcl]

# Delays at the reference point, in the characteriser's layout, with every
# other entry of a table at 9, so that a reader taking the wrong entry
# gives a figure far off.
set arcs [dict create]
foreach pin {A A_N B B_N CIN CIN_N} {
    foreach output {SUM SUM_N} {
        dict set arcs [list fa_1 $pin $output rise] 0.30
    }
}
foreach output {SUM SUM_N COUT COUT_N} {
    dict set arcs [list fa_1 EN $output fall] 0.50
}
dict set arcs {hs_1 I AO fall} 0.45
dict set arcs {hs_1 I_N AO fall} 0.47
dict set arcs {hs_1 EN AO rise} 0.52
dict set arcs {hs_1 RESET AO fall} 0.10
dict set arcs {inv_1 A Y rise} 0.11
dict set arcs {inv_1 A Y fall} 0.08
set capacitances {fa_1 0.012 hs_1 0.002}

proc liberty {arcs capacitances {index_1 {0.02, 0.1, 0.4}}} {
    set lines [list "library (\"case\") \{"]
    foreach cell {fa_1 hs_1 inv_1} {
        lappend lines "    cell (\"omdcvs_$cell\") \{"
        if {[dict exists $capacitances $cell]} {
            lappend lines "        pin (\"EN\") \{" "            capacitance : [dict get $capacitances $cell];" "        \}"
        }
        set outputs [lsort -unique [lmap key [dict keys $arcs] {expr {[lindex $key 0] eq $cell ? [lindex $key 2] : [continue]}}]]
        foreach output $outputs {
            lappend lines "        pin (\"$output\") \{"
            dict for {key value} $arcs {
                lassign $key arc_cell related arc_output edge
                if {$arc_cell ne $cell || $arc_output ne $output} {
                    continue
                }
                lappend lines "            timing () \{" "                related_pin : \"$related\";" \
                    "                cell_$edge (\"omdcvs_grid\") \{" "                    index_1(\"$index_1\");" \
                    "                    index_2(\"0.002, 0.006, 0.018\");" \
                    "                    values(\"9, 9, 9\", \\" "                        \"9, $value, 9\", \\" \
                    "                        \"9, 9, 9\");" "                \}" "            \}"
            }
            lappend lines "        \}"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc write_case {name text} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc case_figures {arcs} {
    global capacitances
    ports::figures [ports::read_liberty [write_case case.lib [liberty $arcs $capacitances]]] 4
}

# withdraw 0.30 + 0.30 + 0.45 - 0.47 + 2 (0.11 + 0.08) + 0.52, ack_delay
# 0.47 - 0.30, ack_low 0.19 + 0.50, reset 4 (0.19) + 0.10 + 0.19 + 0.52
test ports-1.1 {the figures of a case, as the sums above give them} -body {
    case_figures $arcs
} -result {withdraw 1.48 ack_delay 0.17 ack_low 0.69 reset 1.57 ack_load 50.0}

test ports-1.2 {the slower of I and I_N in either order gives the same figures} -body {
    set swapped [dict merge $arcs {{hs_1 I AO fall} 0.47 {hs_1 I_N AO fall} 0.45}]
    expr {[case_figures $swapped] eq [case_figures $arcs]}
} -result 1

test ports-1.3 {the fastest sum sets the withdrawal time, from an operand or from the carry} -body {
    list [dict get [case_figures [dict merge $arcs {{fa_1 B SUM_N rise} 0.25}]] withdraw] \
        [dict get [case_figures [dict merge $arcs {{fa_1 CIN_N SUM rise} 0.26}]] withdraw]
} -result {1.43 1.44}

test ports-1.4 {a faster buffer shortens the withdrawal time and lengthens the wait for ACK} -body {
    set figures [case_figures [dict merge $arcs {{fa_1 CIN SUM rise} 0.25}]]
    list [dict get $figures withdraw] [dict get $figures ack_delay]
} -result {1.38 0.22}

test ports-1.5 {a slow hs release sets the least ACK low time} -body {
    dict get [case_figures [dict merge $arcs {{hs_1 EN AO rise} 0.75}]] ack_low
} -result 0.75

test ports-1.6 {the binding corner is the one with the least withdrawal time and the greatest wait, in either order} -body {
    set slow [write_case omdcvs__slow.lib [liberty [dict merge $arcs {{hs_1 I AO fall} 0.55 {hs_1 I_N AO fall} 0.57 {inv_1 A Y rise} 0.20}] $capacitances]]
    set fast [write_case omdcvs__fast.lib [liberty $arcs $capacitances]]
    set bindings {}
    foreach corners [list [list slow $slow fast $fast] [list fast $fast slow $slow]] {
        foreach line [lrange [split [ports::table $corners 4] \n] 1 2] {
            lappend bindings [lindex $line 0] [lindex $line 4]
        }
    }
    set bindings
} -result {withdraw fast ack_delay slow withdraw fast ack_delay slow}

test ports-2.1 {a missing Liberty file fails} -body {
    ports::read_liberty [file join $scratch nothing.lib]
} -returnCodes error -match glob -result {couldn't open*}

test ports-2.2 {a missing arc fails with its name} -body {
    case_figures [dict remove $arcs {hs_1 I_N AO fall}]
} -returnCodes error -result {no fall delay from I_N to AO of omdcvs_hs_1}

test ports-2.3 {a garbled number fails with its line} -body {
    ports::read_liberty [write_case garbled.lib [string map {"9, 0.45, 9" "9, 0.4x5, 9"} [liberty $arcs $capacitances]]]
} -returnCodes error -match glob -result {*garbled.lib line * "0.4x5" is not a number}

test ports-2.4 {a table without the reference slew fails} -body {
    ports::read_liberty [write_case moved.lib [liberty $arcs $capacitances {0.02, 0.2, 0.4}]]
} -returnCodes error -match glob -result {*has no point at 0.1}

test ports-2.5 {a second table of one arc fails} -body {
    set text [liberty $arcs $capacitances]
    set first [string first "            timing () \{" $text]
    set last [expr {[string first "            \}\n" $text $first] + 13}]
    set timing [string range $text $first $last]
    ports::read_liberty [write_case twice.lib [string replace $text $first $last "$timing\n$timing"]]
} -returnCodes error -match glob -result {*a second fall table of EN to COUT in omdcvs_fa_1}

test ports-2.6 {a file that ends inside a table fails} -body {
    set text [liberty $arcs $capacitances]
    ports::read_liberty [write_case cut.lib [string range $text 0 [string first {"9, 0.30, 9"} $text]]]
} -returnCodes error -match glob -result {*ends inside a table}

test ports-2.7 {a file with no delay tables fails} -body {
    ports::read_liberty [write_case empty.lib "library (\"case\") \{\n\}\n"]
} -returnCodes error -match glob -result {*no delay tables}

test ports-2.8 {fewer than three stages fail} -body {
    ports::figures {} 2
} -returnCodes error -result {the port figures need at least three stages, not 2}

test ports-2.9 {a Liberty file that does not name its corner fails} -body {
    exec env TCLLIBPATH=[file join $root tcl] tclsh [file join $root block ports.tcl] [file join $scratch out.txt] 4 [write_case plain.lib [liberty $arcs $capacitances]]
} -returnCodes error -match glob -result {*does not name its corner*}

test ports-2.10 {a table without its slew index fails} -body {
    ports::read_liberty [write_case bare.lib [regsub -all {\n *index_1\([^\n]*} [liberty $arcs $capacitances] {}]]
} -returnCodes error -match glob -result {*a table without both of its indices}

test ports-2.11 {an attribute that the reader reads, in another form, fails with its line} -body {
    ports::read_liberty [write_case unparsed.lib [string map {"capacitance : 0.012;" "capacitance 0.012;"} [liberty $arcs $capacitances]]]
} -returnCodes error -match glob -result {*unparsed.lib line * an unparsed capacitance line}

test ports-2.12 {a garbled limit fails with its line} -body {
    ports::read_liberty [write_case limit.lib [string map {"capacitance : 0.012;" "capacitance : 0.012;\n            max_transition : 0.3.5;"} \
        [liberty $arcs $capacitances]]]
} -returnCodes error -match glob -result {*limit.lib line * "0.3.5" is not a number}

test ports-2.13 {a second limit of one pin fails} -body {
    ports::read_liberty [write_case twice_limit.lib [string map {"capacitance : 0.012;" "max_transition : 0.3;\n            max_transition : 0.3;"} \
        [liberty $arcs $capacitances]]]
} -returnCodes error -match glob -result {*twice_limit.lib line * a second max_transition of EN in omdcvs_fa_1}

test ports-3.1 {the reader keeps each pin's limits and each table's row at the reference slew} -body {
    set library [ports::read_liberty [write_case limits.lib [string map {"capacitance : 0.012;" "capacitance : 0.012;\n            max_transition : 0.4;"} \
        [liberty $arcs $capacitances]]]]
    list [dict get $library pins {omdcvs_fa_1 EN}] [dict get $library rows {omdcvs_hs_1 I AO fall}]
} -result {{capacitance 0.012 max_transition 0.4} {{0.002 0.006 0.018} {9 0.45 9}}}

file delete -force $scratch
cleanupTests
