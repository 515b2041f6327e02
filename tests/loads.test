package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loads]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-loads-test-[pid]]
file mkdir $scratch
source [file join $root block loads.tcl]
source [file join $root block generate.tcl]

set tt [file join $cases omdcvs__tt_027C.lib]
set ss [file join $cases omdcvs__ss_125C.lib]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    global scratch
    file mkdir [file dirname [file join $scratch $name]]
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The rows of one delay table of a fixture replaced, each row a list of
# three delays over the loads of the grid.
proc retable {text output related kind rows} {
    set lines {}
    set pin {}
    set from {}
    set state 0
    foreach line [split $text \n] {
        if {$state == 2} {
            if {[string match {*);*} $line]} {
                set state 0
            }
            continue
        }
        regexp {^\s*pin \("([^"]+)"\)} $line -> pin
        regexp {^\s*related_pin : "([^"]+)";} $line -> from
        if {$pin eq $output && $from eq $related && [regexp "^\\s*$kind \\(" $line]} {
            set state 1
        }
        if {$state == 1 && [regexp {^(\s*)values\(} $line -> indent]} {
            set quoted [lmap row $rows {format {"%s"} [join $row {, }]}]
            lappend lines "${indent}values([join $quoted ", \\\n$indent    "]);"
            set state [expr {[string match {*);*} $line] ? 0 : 2}]
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# one pin's capacitance in a fixture replaced
proc recapacitance {text cell pin value} {
    set at [string first "cell (\"$cell\")" $text]
    set at [string first "pin (\"$pin\")" $text $at]
    regexp -start $at -indices {capacitance : [0-9.]+;} $text range
    return [string replace $text {*}$range "capacitance : $value;"]
}

proc generate {name args} {
    global root scratch
    set out [file join $scratch $name.v]
    exec env TCLLIBPATH=[file join $root tcl] [info nameofexecutable] [file join $root block generate.tcl] $out 4 {*}$args
    return [read_text $out]
}

proc load_line {text net} {
    regexp -line "^// $net +(\\S+) +(\\S+) +(\\S+)$" $text line
    return [lrange $line 2 end]
}

proc watched {text} {
    lmap {match pair} [regexp -all -inline {omdcvs_hs_1 hs\d \(\.I\((\w+)\)} $text] {set pair}
}

# stage1_sum0_n drives A_N, B_N and CIN_N of buffer1_sum0 and I_N of hs1,
# in the tt_027C fixture 5.465, 6.786, 5.193 and 1.150 fF, with 0.35 fF of
# wire for each pin: 19.994 fF
test loads-1.1 {the load of a rail is its pins' capacitance with 0.35 fF of wire for each pin} -body {
    load_line [generate base $tt $ss] stage1_sum0_n
} -result {19.99 10.00 adder0/SUM_N}

# the ss_125C fixture with A_N at 7.401 fF, over tt_027C's 5.465 fF, while
# B_N, CIN_N and I_N stay larger at tt_027C: 21.930 fF
test loads-1.2 {each pin counts at its largest over the Liberty files, in either order} -body {
    set heavy [write_case heavy/omdcvs__ss_125C.lib [recapacitance [read_text $ss] omdcvs_fa_1 A_N 0.007401]]
    list [load_line [generate first $tt $heavy] stage1_sum0_n] [load_line [generate second $heavy $tt] stage1_sum0_n]
} -result {{21.93 10.00 adder0/SUM_N} {21.93 10.00 adder0/SUM_N}}

test loads-1.3 {an output port counts as the library's largest data input, B_N, with its wire} -body {
    load_line [generate ports $tt $ss] S0
} -result {7.14 10.00 buffer3_sum0/SUM}

test loads-1.4 {a net without a max_capacitance in any file says so} -body {
    set bare [write_case bare/omdcvs__tt_027C.lib [regsub -all -line {^\s*max_capacitance : .*\n} [read_text $tt] {}]]
    load_line [generate bare $bare] stage1_sum0_n
} -result {19.99 none adder0/SUM_N}

test loads-2.1 {where every pair that feeds a buffer is equally slow, every later hs_1 watches sum 0} -body {
    watched [generate watched $tt $ss]
} -result {CIN stage1_sum0 stage2_sum0 stage3_sum0}

# SUM and SUM_N that rise sooner under a heavier load make the lightest
# pair entering each stage, the operand that drives only the adder's A
# pins, the slowest.
test loads-2.2 {the watched pair follows the slowest rail at its load, in either order of the slopes} -body {
    set text [read_text $tt]
    foreach rail {SUM SUM_N} {
        set text [retable $text $rail EN cell_rise {{0.9 0.8 0.7} {0.9 0.8 0.7} {0.9 0.8 0.7}}]
    }
    set falling [write_case falling/omdcvs__tt_027C.lib $text]
    list [watched [generate rising $tt]] [watched [generate falling $falling]]
} -result {{CIN stage1_sum0 stage2_sum0 stage3_sum0} {CIN stage1_a1 stage2_a2 stage3_a3}}

test loads-2.3 {a carry slower from EN than every other pair stops the generator} -body {
    set text [read_text $ss]
    foreach rail {COUT COUT_N} {
        set text [retable $text $rail EN cell_rise {{2.0 2.1 2.2} {2.0 2.1 2.2} {2.0 2.1 2.2}}]
    }
    generate carry $tt [write_case carry/omdcvs__ss_125C.lib $text]
} -returnCodes error -match glob -result {*the carry entering stage 1 is the slowest pair from EN (2.1*}

test loads-2.4 {the delay is interpolated in load at the reference slew and extended past the grid} -body {
    list [adder::interpolate {{0.002 0.006 0.018} {0.2 0.3 0.6}} 0.004] [adder::interpolate {{0.002 0.006 0.018} {0.2 0.3 0.6}} 0.024]
} -result {0.25 0.75}

# the check, run as make runs it, with its exit code and output
proc check {netlist spef pending args} {
    global root
    set code 0
    if {[catch {exec env TCLLIBPATH=[file join $root tcl] [info nameofexecutable] [file join $root block loads.tcl] \
            $netlist $spef $pending {*}$args} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        if {$kind ne "CHILDSTATUS"} {
            return -code error $output
        }
        set output [string trimright [string map {"child process exited abnormally" ""} $output]]
    }
    return [list $code $output]
}

proc last {result} {
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
}

set none [write_case none.pending "# no rows\n"]
set covered [write_case covered.pending "# rails\nlibrary:block:load:x          carries three pins of a buffer\nlibrary:test:other           not a row of the check\n"]
set over [file join $cases over.v]
set within [file join $cases within.v]

# The parasitics of a case, written here because the project commits no
# SPEF. Each net is one node with its wire capacitance in pF and a branch
# of its resistance to every pin, and a name without a colon is a port.
proc spef {name nets} {
    set lines [list {*SPEF "ieee 1481-1999"} {*DESIGN "loads_case"} {*DATE ""} {*VENDOR "omdcvs"} {*PROGRAM "tests/loads.test"} \
        {*VERSION "1"} {*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"} {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER []} \
        {*T_UNIT 1 NS} {*C_UNIT 1 PF} {*R_UNIT 1 OHM} {*L_UNIT 1 HENRY} {} {*PORTS}]
    foreach port {A A_N B B_N CIN CIN_N EN} {
        lappend lines "$port I"
    }
    foreach port {S S_N C C_N} {
        lappend lines "$port O"
    }
    foreach {net capacitance resistance driver loads} $nets {
        lappend lines {} "*D_NET $net $capacitance" *CONN
        lappend lines [expr {[string match *:* $driver] ? "*I $driver O" : "*P $driver I"}]
        foreach load $loads {
            lappend lines [expr {[string match *:* $load] ? "*I $load I" : "*P $load O"}]
        }
        lappend lines *CAP "1 $net:1 $capacitance" *RES "1 $driver $net:1 $resistance"
        set branch 1
        foreach load $loads {
            lappend lines "[incr branch] $net:1 $load $resistance"
        }
        lappend lines *END
    }
    return [write_case $name [join $lines \n]\n]
}

# The input nets carry no wire, because any wire takes a producer that
# stands at its pins' limit over it (loads-3.6).
proc nets {case {en_capacitance 0} {en_resistance 0}} {
    set over [expr {$case eq "over"}]
    list A 0 0 A driver:A  A_N 0 0 A_N driver:A_N \
        B 0 0 B [expr {$over ? "driver:B" : "driver:B buffer:B"}]  B_N 0 0 B_N {driver:B_N buffer:B_N} \
        CIN 0 0 CIN [expr {$over ? "driver:CIN" : "driver:CIN buffer:CIN"}]  CIN_N 0 0 CIN_N {driver:CIN_N buffer:CIN_N} \
        EN $en_capacitance $en_resistance EN {driver:EN buffer:EN} \
        x 0.001 1 driver:SUM [expr {$over ? "buffer:A buffer:B buffer:CIN" : "buffer:A"}]  x_n 0.0005 1 driver:SUM_N buffer:A_N \
        S 0.0005 1 buffer:SUM S  S_N 0.0005 1 buffer:SUM_N S_N  C 0.0005 1 driver:COUT C  C_N 0.0005 1 driver:COUT_N C_N
}

set over_spef [spef over.spef [nets over]]
set within_spef [spef within.spef [nets within]]

test loads-3.1 {a rail over its max_capacitance fails the check at every corner} -body {
    set result [check $over $over_spef $none $tt $ss]
    list [last $result] [lsearch -all -inline [split [lindex $result 1] \n] {fail * max_capacitance *}]
} -result {{1 {LOADS FAIL: 4 violations without a row and 0 stale rows in the pending list, at 2 corners}} {{fail tt_027C max_capacitance x 16.41 fF against 10.00 fF at driver/SUM} {fail ss_125C max_capacitance x 16.13 fF against 10.00 fF at driver/SUM}}}

test loads-3.2 {the same rail within its limit passes} -body {
    check $within $within_spef $none $tt $ss
} -result {0 {LOADS PASS: no violation at 2 corners}}

test loads-3.3 {a violation on a net with its row in the pending list is open and passes} -body {
    set result [check $over $over_spef $covered $tt $ss]
    list [last $result] [lsearch -all -inline [split [lindex $result 1] \n] {open * max_transition *}]
} -result {{0 {LOADS OPEN: 4 violations at 1 net, each with its row in the pending list, at 2 corners}} {{open tt_027C max_transition x 0.2792 ns against 0.2100 ns at buffer/A and 2 more (buffer/B, buffer/CIN)} {open ss_125C max_transition x 0.3673 ns against 0.2800 ns at buffer/A and 2 more (buffer/B, buffer/CIN)}}}

test loads-3.4 {a row whose net has no violation fails} -body {
    check $within $within_spef $covered $tt $ss
} -result {1 {stale library:block:load:x has no violation at any corner
LOADS FAIL: 0 violations without a row and 1 stale row in the pending list, at 2 corners}}

test loads-3.5 {the worst load over the corners is the larger, in either order of the files and of the values} -body {
    set heavy [write_case heavy/omdcvs__ss_125C.lib [recapacitance [read_text $ss] omdcvs_fa_1 B 0.009002]]
    lmap corners [list [list $tt $ss] [list $ss $tt] [list $tt $heavy] [list $heavy $tt]] {
        lsearch -inline [split [lindex [check $over $over_spef $covered {*}$corners] 1] \n] {worst *}
    }
} -result {{worst x 16.41 fF at tt_027C against 10.00 fF} {worst x 16.41 fF at tt_027C against 10.00 fF} {worst x 18.90 fF at ss_125C against 10.00 fF} {worst x 18.90 fF at ss_125C against 10.00 fF}}

test loads-3.6 {an input port is driven ideally, so the wire of its net alone leaves its pins within their limit} -body {
    set result [check $within [spef wired.spef [nets within 0.0005 1]] $none $tt]
    list [lindex $result 0] [lsearch -inline [split [lindex $result 1] \n] {* EN *}]
} -result {0 {}}

# x carries fa_1's A, 4.278 fF, and 1 fF of wire in the SPEF: 5.278 fF
test loads-3.7 {a load less than 1 fF over its limit fails, which sta alone takes for equal} -body {
    set tight [write_case tight/omdcvs__tt_027C.lib [string map {"max_capacitance : 0.010000;" "max_capacitance : 0.005000;"} [read_text $tt]]]
    lsearch -inline [split [lindex [check $within $within_spef $none $tight] 1] \n] {fail tt_027C max_capacitance x *}
} -result {fail tt_027C max_capacitance x 5.28 fF against 5.00 fF at driver/SUM}

test loads-4.1 {a missing SPEF fails} -body {
    check $over [file join $scratch nothing.spef] $none $tt
} -match glob -result {1 {LOADS FAIL: no file */nothing.spef}}

test loads-4.2 {a missing Liberty file fails} -body {
    check $over $over_spef $none $tt [file join $scratch omdcvs__ff_125C.lib]
} -match glob -result {1 {LOADS FAIL: no file */omdcvs__ff_125C.lib}}

test loads-4.3 {no Liberty file fails} -body {
    check $over $over_spef $none
} -match glob -result {2 {usage: *}}

test loads-4.4 {a Liberty file without max_capacitance fails and says so} -body {
    set bare [write_case bare/omdcvs__tt_027C.lib [regsub -all -line {^\s*max_capacitance : .*\n} [read_text $tt] {}]]
    check $over $over_spef $none $bare
} -match glob -result {1 {LOADS FAIL: */omdcvs__tt_027C.lib gives no max_capacitance on 6 pins (omdcvs_fa_1/SUM, *), and the tool checks no limit that it is not given}}

test loads-4.5 {a garbled max_capacitance in a Liberty file fails with its line} -body {
    set garbled [write_case garbled/omdcvs__tt_027C.lib [string map {"max_capacitance : 0.010000;" "max_capacitance : 0.01o;"} [read_text $tt]]]
    check $over $over_spef $none $garbled
} -match glob -result {1 {LOADS FAIL: */omdcvs__tt_027C.lib line * "0.01o" is not a number}}

test loads-4.6 {a SPEF without a net of a cell output fails} -body {
    set spef [regsub {\*D_NET x_n .*?\*END\n} [read_text $within_spef] {}]
    check $within [write_case short.spef $spef] $none $tt
} -result {1 {LOADS FAIL: the SPEF has no parasitics of the net of driver/SUM_N (sta at tt_027C)}}

test loads-4.7 {a missing sta fails} -body {
    set result [exec env PATH=[file join $scratch nowhere] TCLLIBPATH=[file join $root tcl] [info nameofexecutable] \
        [file join $root block loads.tcl] $over $over_spef $none $tt]
} -returnCodes error -match glob -result {LOADS FAIL: sta at tt_027C failed: couldn't execute "sta"*}

test loads-4.8 {a second Liberty file of one corner fails} -body {
    check $over $over_spef $none $tt [write_case again/omdcvs__tt_027C.lib [read_text $tt]]
} -result {1 {LOADS FAIL: two Liberty files of tt_027C}}

test loads-4.9 {a pending row without a reason fails} -body {
    check $over $over_spef [write_case bare.pending "library:block:load:x\n"] $tt
} -match glob -result {1 {LOADS FAIL: *bare.pending: the row "library:block:load:x" has no reason}}

# the tool's own report of the over case at tt_027C, changed after sta
proc report {} {
    global over over_spef tt
    loads::run [loads::script $tt $over $over_spef [loads::limits $tt]] tt_027C
}

proc parse {text} {
    global tt
    loads::parse $text tt_027C [loads::limits $tt]
}

test loads-5.1 {the tool's report parses into the violations of the case} -body {
    lmap violation [parse [report]] {lrange $violation 0 2}
} -result {{max_transition x buffer/A} {max_transition x buffer/B} {max_transition x buffer/CIN} {max_capacitance x driver/SUM}}

test loads-5.2 {an unparsed line of the tool's report fails} -body {
    parse [string map {"(VIOLATED)" "(VIOLATED?)"} [report]]
} -returnCodes error -match glob -result {line * of the sta report at tt_027C: unparsed "buffer/A *(VIOLATED?)"}

test loads-5.3 {a garbled figure in the tool's report fails} -body {
    set text [report]
    regsub {(driver/SUM +)0\.01000} $text {\10.0I000} text
    parse $text
} -returnCodes error -match glob -result {line * of the sta report at tt_027C: unparsed *}

test loads-5.4 {a report without its capacitance section fails} -body {
    set text [report]
    parse [string range $text 0 [string first "max capacitance" $text]-1][string range $text [string first "loads: net" $text] end]
} -returnCodes error -result {the sta report at tt_027C lists 0 max_capacitance violations where sta counts 1}

test loads-5.5 {a report cut short, as by a crash, fails} -body {
    set text [report]
    parse [string range $text 0 [string first "loads: end" $text]-1]
} -returnCodes error -result {the sta report at tt_027C ends before its last line}

test loads-5.6 {a violation that sta lists and the check's own load does not find fails} -body {
    parse [regsub -line {^(loads: capacitance driver/SUM omdcvs_fa_1 SUM) .*$} [report] {\1 0.009}]
} -returnCodes error -match glob -result {sta at tt_027C lists driver/SUM over its max_capacitance at 0.01* pF, which the check does not find}

test loads-5.7 {an error inside sta fails with its message} -body {
    loads::run [loads::script $tt $over [file join $scratch nothing.spef] [loads::limits $tt]] tt_027C
} -returnCodes error -match glob -result {sta at tt_027C failed: *nothing.spef*}

file delete -force $scratch
cleanupTests
