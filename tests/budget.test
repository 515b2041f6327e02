package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
source [file join $root benches budget budget.tcl]
set cases [file join $root tests cases budget]

test budget-1.1 {the grid with more points is chosen where both fit, in either order} -body {
    list [budget::choose {{3 per_40_transients none} 1000 {4 per_40_transients none} 2000} 2700] \
        [budget::choose {{4 per_40_transients none} 2000 {3 per_40_transients none} 1000} 2700]
} -result {{4 per_40_transients none 2000} {4 per_40_transients none 2000}}

test budget-1.2 {a projection just past the limit is not chosen} -body {
    budget::choose {{4 per_40_transients none} 2700.5 {3 per_40_transients none} 2699.5} 2700
} -result {3 per_40_transients none 2699.5}

test budget-1.3 {of two splits of one grid the quicker is chosen, in either order} -body {
    list [budget::choose {{3 per_input_pin none} 1500 {3 per_cell_and_corner none} 1200} 2700] \
        [budget::choose {{3 per_cell_and_corner none} 1200 {3 per_input_pin none} 1500} 2700]
} -result {{3 per_cell_and_corner none 1200} {3 per_cell_and_corner none 1200}}

test budget-1.4 {no cut is chosen before a quicker cut, in either order} -body {
    list [budget::choose {{3 per_40_transients cmp42_complete_codes} 1000 {3 per_40_transients none} 2000} 2700] \
        [budget::choose {{3 per_40_transients none} 2000 {3 per_40_transients cmp42_complete_codes} 1000} 2700]
} -result {{3 per_40_transients none 2000} {3 per_40_transients none 2000}}

test budget-1.5 {where nothing fits nothing is chosen} -body {
    budget::choose {{4 per_40_transients none} 5000 {3 per_40_transients cmp42_complete_codes} 2701} 2700
} -result {}

test budget-2.1 {the longest job is placed first, whatever the order given} -body {
    list [budget::makespan {1 1 1 3} 2] [budget::makespan {3 1 1 1} 2] [budget::makespan {5 4 3} 1]
} -result {3.0 3.0 12.0}

test budget-2.2 {decks of 40 transients, of each input pin, and of the cell and corner} -body {
    set by_pin {A 50 B 30 EN 5}
    list [budget::decks $by_pin per_40_transients] [budget::decks $by_pin per_input_pin] [budget::decks $by_pin per_cell_and_corner] \
        [budget::decks {} per_40_transients]
} -result {{40 40 5} {50 30 5} 85 {}}

test budget-2.4 {the median of three or four trials, whatever their order} -body {
    list [budget::median {7.0 5.0 6.0}] [budget::median {5.0 6.0 7.0}] [budget::median {8 5 7 6}]
} -result {6.0 6.0 6.5}

test budget-2.3 {an unknown split stops} -body {
    budget::decks {A 1} per_nokit
} -returnCodes error -result {unknown deck split "per_nokit"}

test budget-3.2 {with complete codes only, a side state with a pair at the spacer is left out} -body {
    set topology [omdcvs::topology::cell fa]
    list [budget::complete_code $topology A {A_N 0 B 1 B_N 0 CIN 0 CIN_N 1 EN 1}] \
        [budget::complete_code $topology A {A_N 0 B 0 B_N 0 CIN 0 CIN_N 1 EN 1}] \
        [budget::complete_code $topology EN {A 1 A_N 0 B 0 B_N 1 CIN 1 CIN_N 0}]
} -result {1 0 1}

test budget-3.1 {fa is counted as the characteriser runs it: 64 side states, and 26 arcs on the grid} -body {
    list [budget::counts fa 3] [budget::counts fa 4]
} -result {{search {A 6 A_N 6 B 6 B_N 6 CIN 6 CIN_N 6 EN 28} sweep {A 31 A_N 28 B 28 B_N 28 CIN 28 CIN_N 28 EN 73}} {search {A 6 A_N 6 B 6 B_N 6 CIN 6 CIN_N 6 EN 28} sweep {A 52 A_N 49 B 49 B_N 49 CIN 49 CIN_N 49 EN 129}}}

test budget-4.1 {the measured steps are read by name} -body {
    set measured [budget::read_measured [file join $cases measured.txt]]
    list [dict size $measured] [dict get $measured views] [dict get $measured signoff.faults]
} -result {17 600 45}

test budget-4.2 {a missing step stops the read with its name} -body {
    budget::read_measured [file join $cases no_arcs.txt]
} -returnCodes error -match glob -result {*no_arcs.txt gives no time for signoff.arcs}

test budget-4.3 {a garbled line stops the read with its number} -body {
    budget::read_measured [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt line 4: "unit sixty" is no step and seconds}

test budget-4.4 {a step given twice stops the read} -body {
    budget::read_measured [file join $cases twice.txt]
} -returnCodes error -match glob -result {*twice.txt line 19: check is given twice}

test budget-4.5 {a missing file stops the read} -body {
    budget::read_measured [file join $cases nokit.txt]
} -returnCodes error -match glob -result {couldn't open*}

test budget-5.1 {the time of each check is read from signoff's report} -body {
    budget::check_seconds [file join $cases report.json]
} -result {signoff.drc 7.3 signoff.lvs 2.5}

test budget-5.2 {a check without its time stops the read} -body {
    budget::check_seconds [file join $cases report_no_time.json]
} -returnCodes error -match glob -result {*report_no_time.json: check lvs has no time}

test budget-6.1 {the release with the first group's own times projects the first group's characterisation once more per cell} -body {
    set times {omdcvs_fa_1 {tt_027C {load 5.0 transient 1.0}} omdcvs_hs_1 {tt_027C {load 5.0 transient 0.5}} omdcvs_inv_1 {tt_027C {load 5.0 transient 0.1}}}
    set first [budget::characterisation {omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1} 3 per_cell_and_corner $times 1]
    expr {$first == 5.0 * 6 + 64 * 1.0 + 244 * 1.0 + 14 * 0.5 + 61 * 0.5 + 2 * 0.1 + 21 * 0.1}
} -result 1

cleanupTests
