package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
source [file join $root benches decks.tcl]
set cases [file join $root tests cases worst]

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-benches-test-[pid]]

# A run folder as signoff leaves it, with the case as its run.log.
proc run_folder {case} {
    global cases scratch
    set folder [file join $scratch $case]
    file delete -force $folder
    file mkdir $folder
    if {[file exists [file join $cases $case.txt]]} {
        file copy [file join $cases $case.txt] [file join $folder run.log]
    }
    return $folder
}

proc worst {case args} {
    global root
    set code [catch {exec env SIGNOFF_DIR=[run_folder $case] tclsh [file join $root benches worst.tcl] {*}$args 2>@1} output]
    return [list $code [lindex [split $output \n] 0]]
}

test worst-1.1 {the greatest and least figures are picked, in either order} -body {
    list [worst good wrong=max:2:c*_wrong_* right=min:2:c*_right_*] \
        [worst reversed wrong=max:2:c*_wrong_* right=min:2:c*_right_*]
} -result {{0 {wrong = 4.500000e-02}} {0 {wrong = 4.500000e-02}}}

test worst-1.2 {the least is printed after the greatest} -body {
    exec env SIGNOFF_DIR=[run_folder reversed] tclsh [file join $root benches worst.tcl] wrong=max:2:c*_wrong_* right=min:2:c*_right_*
} -result "wrong = 4.500000e-02\nright = 9.700000e-01"

test worst-1.10 {a worst just past a limit of 0.1 is printed as read, not rounded} -body {
    worst limit wrong=max:2:c*_wrong_*
} -result {0 {wrong = 1.001e-01}}

test worst-1.3 {a figure that is no number fails} -body {
    worst garbled wrong=max:2:c*_wrong_*
} -result {1 {c1_wrong_sum is "failed", not a number}}

test worst-1.4 {a figure printed twice fails} -body {
    worst twice right=min:2:c*_right_*
} -match glob -result {1 {*twice/run.log: c0_right_sum is printed twice}}

test worst-1.5 {fewer figures than expected fail} -body {
    worst short right=min:2:c*_right_*
} -result {1 {right: 1 figures match c*_right_*, where 2 are expected}}

test worst-1.6 {more figures than expected fail} -body {
    worst good right=min:1:c*_right_*
} -result {1 {right: 2 figures match c*_right_*, where 1 are expected}}

test worst-1.7 {a garbled rule fails} -body {
    worst good wrong=largest:2:c*_wrong_*
} -result {1 {"wrong=largest:2:c*_wrong_*" is no NAME=max|min:COUNT:PATTERN}}

test worst-1.8 {a run without its log fails} -body {
    worst nokit wrong=max:2:c*_wrong_*
} -match glob -result {1 {couldn't open "*nokit/run.log": no such file or directory}}

test worst-1.9 {no rule fails} -body {
    worst good
} -result {1 {no rule given}}

test decks-1.1 {every committed bench deck is the one that benches/decks.tcl writes} -body {
    lmap bench {codes keeper retention hold hold_present margin_input margin_enable start_up noise} {
        set lines [split [decks::$bench] \n]
        set expected [join [linsert $lines 1 "* written by tclsh benches/decks.tcl"] \n]
        expr {[omdcvs::read_file [file join $root benches $bench.sp]] eq $expected ? [continue] : $bench}
    }
} -result {}

test decks-2.1 {a path's inputs run from the node down, past always-on devices} -body {
    list [decks::path_order fa NS {A B CIN}] [decks::path_order fa NC {B CIN}] [decks::path_order fa NCN {A_N CIN_N}] \
        [decks::path_order hs NH {I_N}]
} -result {{A B CIN} {B CIN} {A_N CIN_N} I_N}

test decks-2.2 {a term that no path of the tree carries stops} -body {
    decks::path_order fa NS {A_N B_N CIN_N}
} -returnCodes error -result {fa: no evaluate device continues the path A_N & B_N & CIN_N from SC1}

test decks-2.3 {the terms of a rail's function} -body {
    decks::terms {(A & B) | (A & CIN) | (B & CIN)}
} -result {{A B} {A CIN} {B CIN}}

test decks-3.1 {hold with the operands present: three windows a code on the sum pair, two on the carry pair but for 000 and 111} -body {
    set counts [dict create]
    foreach window [decks::hold_present_windows] {
        dict incr counts [dict get $window node]
        dict incr counts [join [dict get $window code]]
    }
    list [llength [decks::hold_present_windows]] [dict get $counts NS] [dict get $counts NSN] [dict get $counts NC] \
        [dict get $counts NCN] [dict get $counts {A_N B_N CIN_N}] [dict get $counts {A_N B_N CIN}] [dict get $counts {A B CIN}]
} -result {36 12 12 6 6 3 5 3}

test decks-3.2 {each window's input at 0.4 V is the one literal of its path that the code lacks, on a node that the code leaves high} -body {
    set rails [decks::rails fa]
    lmap window [decks::hold_present_windows] {
        set code [dict get $window code]
        set state [dict create]
        foreach literal {A A_N B B_N CIN CIN_N} {
            dict set state $literal [expr {$literal in $code}]
        }
        set lacking [lmap literal [dict get $window path] {expr {$literal in $code ? [continue] : $literal}}]
        set evaluated [omdcvs::characterise::evaluate [dict get $rails [dict get $window rail] function] $state]
        expr {$lacking eq [list [dict get $window missing]] && !$evaluated ? [continue] : $window}
    }
} -result {}

test decks-3.3 {the input at 0.4 V rises after the code and falls before it, and the node is read over the hold between} -body {
    set deck [decks::hold_present]
    list [regexp {\nVA a 0 PWL\(0 0 4n 0 4\.1n 0\.4 1000004n 0\.4 1000004\.1n 0 } $deck] \
        [regexp {\nVA_N a_n 0 PWL\(0 0 1\.5n 0 1\.6n \{vdd\} 1000004\.5n \{vdd\} } $deck] \
        [regexp {\n\.meas tran q0_node min v\(xfa\.ns\) from=4n to=1000004n\n} $deck]
} -result {1 1 1}

file delete -force $scratch
cleanupTests
