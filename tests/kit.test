package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches kit kit.tcl]
set cases [file join $root tests cases kit]

proc case_text {name} {
    global cases
    return [kit::read_text [file join $cases $name] "case $name"]
}

proc close_to {value expected} {
    expr {abs($value - $expected) < 1e-9 * max(1.0, abs($expected))}
}

set enable_names {enable_c0_sum_n enable_c0_cout_n enable_c1_sum}

test kit-1.1 {the worst is the greatest figure, in either order} -body {
    list [kit::worst {input_c0_a_sum 3.1e-10 input_c4_cin_sum 3.3e-10}] \
        [kit::worst {input_c4_cin_sum 3.3e-10 input_c0_a_sum 3.1e-10}] \
        [kit::worst {input_c0_a_cout_n -7.3e-10 input_c0_a_sum_n -1.0e-10}]
} -result {{input_c4_cin_sum 3.3e-10} {input_c4_cin_sum 3.3e-10} {input_c0_a_sum_n -1.0e-10}}

test kit-1.2 {the worst of no figure fails} -body {
    kit::worst {}
} -returnCodes error -result {no figure to take the worst of}

test kit-1.3 {the mean, and the mean of nothing fails} -body {
    list [kit::mean {1.0 2.0 6.0}] [catch {kit::mean {}} message] $message
} -result {3.0 1 {no value to average}}

test kit-2.1 {figures are read by name from ngspice's output} -body {
    kit::read_figures [case_text good.log] $enable_names good.log
} -result {enable_c0_sum_n 3.396473e-10 enable_c0_cout_n 2.521592e-10 enable_c1_sum 3.438066e-10}

test kit-2.2 {a measure that ngspice failed fails with its name} -body {
    kit::read_figures [case_text failed.log] $enable_names failed.log
} -returnCodes error -result {failed.log line 5: ngspice failed to measure enable_c0_cout_n}

test kit-2.3 {a value printed as failed fails} -body {
    kit::read_figures [case_text failed_value.log] $enable_names failed_value.log
} -returnCodes error -result {failed_value.log line 5: enable_c0_cout_n is "failed", not a number}

test kit-2.4 {an absent measure fails with its name} -body {
    kit::read_figures [case_text absent.log] $enable_names absent.log
} -returnCodes error -result {absent.log: no value for enable_c0_cout_n}

test kit-2.5 {a garbled line fails with its number} -body {
    kit::read_figures [case_text garbled.log] $enable_names garbled.log
} -returnCodes error -result {garbled.log line 5: "enable_c0_cout_n       2.521592e-10 targ=  2.335493e-09 trig=  2.083333e-09" gives no value for enable_c0_cout_n}

test kit-2.6 {a measure printed twice fails} -body {
    kit::read_figures [case_text twice.log] $enable_names twice.log
} -returnCodes error -result {twice.log line 7: enable_c0_cout_n is printed twice}

test kit-2.7 {each window's energy is VPWR's and that of the drivers rising in it, with its quiescent part apart} -body {
    set windows {{label p0 from 2.9 to 5.9 drives {}} {label p1 from 5.9 to 8.9 drives {a {6.0 12.0} cin {6.0 9.0}}}}
    set result [kit::window_energies [case_text energy.log] energy.log $windows]
    list {*}[lmap window $result total {20.0 60.0} quiet {3.0 0.0} {
        list [close_to [dict get $window total] $total] [close_to [dict get $window quiet] $quiet]
    }] [close_to [kit::mean_energy $result {a cin}] 10.0] [close_to [kit::mean_energy $result cin] 2.5]
} -result {{1 1} {1 1} 1 1}

test kit-2.8 {a driver's measure that is absent, garbled or negative fails with its name} -body {
    set windows {{label p0 from 2.9 to 5.9 drives {}} {label p1 from 5.9 to 8.9 drives {a {6.0 12.0} cin {6.0 9.0}}}}
    lmap name {energy_absent.log energy_garbled.log energy_negative.log} {
        list [catch {kit::window_energies [case_text $name] $name $windows} message] $message
    }
} -result {{1 {energy_absent.log: no value for drive_p1_cin}} {1 {energy_garbled.log line 8: "drive_p1_cin           5.000000e-15 from=  6.000000e-09 to=  9.000000e-09" gives no value for drive_p1_cin}} {1 {energy_negative.log: drive_p1_cin is -0.02 fJ, where a rising edge must draw charge}}}

test kit-3.1 {a missing netlist fails with its path} -body {
    kit::read_netlist [file join $cases nonexistent.spice] omdcvs_fa_1
} -returnCodes error -match glob -result {no netlist of omdcvs_fa_1 at */tests/cases/kit/nonexistent.spice}

test kit-3.2 {the instance takes its nets by port name, over continuation lines} -body {
    set netlist [kit::read_netlist [file join $cases reordered.spice] sky130_fd_sc_hd__fa_1]
    kit::check_ports $netlist $kit::kit_ports
    kit::instance $netlist kit
} -result {Xkit vpwr sum a 0 b 0 cin cout vpwr sky130_fd_sc_hd__fa_1}

test kit-3.3 {a netlist that lacks a port fails} -body {
    kit::check_ports [kit::read_netlist [file join $cases lacking.spice] sky130_fd_sc_hd__fa_1] $kit::kit_ports
} -returnCodes error -match glob -result {*lacking.spice: .subckt sky130_fd_sc_hd__fa_1 lacks CIN}

test kit-3.4 {a netlist without the cell fails} -body {
    kit::read_netlist [file join $cases lacking.spice] omdcvs_fa_1
} -returnCodes error -match glob -result {*lacking.spice holds no .subckt omdcvs_fa_1}

test kit-4.1 {the Liberty delay at a grid point, between points, and outside} -body {
    set path [file join $cases small.lib]
    list [kit::liberty_delay $path small_cell Y A 0.1 0.006] \
        [close_to [kit::liberty_delay $path small_cell Y A 0.06 0.004] 0.25] \
        [close_to [kit::liberty_delay $path small_cell Y A 0.25 0.012] 0.75] \
        [catch {kit::liberty_delay $path small_cell Y A 0.5 0.006} message] $message
} -result {0.4 1 1 1 {0.5 lies outside the table's index 0.020000, 0.100000, 0.400000}}

test kit-4.2 {an arc or a cell that the Liberty file lacks fails} -body {
    set path [file join $cases small.lib]
    list [catch {kit::liberty_delay $path small_cell Y B 0.1 0.006} message] [string map [list $path LIB] $message] \
        [catch {kit::liberty_delay $path other_cell Y A 0.1 0.006} message] [string map [list $path LIB] $message]
} -result {1 {LIB cell small_cell pin Y has no arc from B} 1 {LIB has no cell ("other_cell")}}

test kit-5.1 {the size of a macro from a LEF file with several} -body {
    list [kit::lef_size [file join $cases size.lef] large_cell] [kit::lef_size [file join $cases size.lef] small_cell]
} -result {{27.600 4.080} {1.380 2.720}}

test kit-5.2 {a macro that the LEF file lacks fails} -body {
    kit::lef_size [file join $cases size.lef] other_cell
} -returnCodes error -match glob -result {*size.lef has no MACRO other_cell}

test kit-6.1 {the sequence of codes takes each of the 64 ordered pairs once} -body {
    set sequence [kit::code_sequence]
    set pairs {}
    for {set index 1} {$index < [llength $sequence]} {incr index} {
        lappend pairs [lindex $sequence $index-1][lindex $sequence $index]
    }
    list [llength $sequence] [llength [lsort -unique $pairs]] [lsort -unique $sequence]
} -result {65 64 {0 1 2 3 4 5 6 7}}

test kit-6.2 {24 single-input transitions, each changing SUM and half of them COUT} -body {
    set transitions [kit::kit_transitions]
    set sum 0
    set cout 0
    foreach transition $transitions {
        incr sum [dict exists $transition outputs sum]
        incr cout [dict exists $transition outputs cout]
    }
    list [llength $transitions] $sum $cout [lindex $transitions 0]
} -result {24 24 12 {input a edge rise before 0 after 4 outputs {sum rise}}}

test kit-6.3 {the rails that each code raises} -body {
    lmap code {0 3 5 7} {kit::rising_outputs $code}
} -result {{sum_n cout_n} {sum_n cout} {sum_n cout} {sum cout}}

test kit-6.4 {every committed deck is the one that benches/kit/decks.tcl writes} -body {
    lmap name [kit::deck_names] {
        expr {[kit::read_text [file join $root benches kit $name.sp] $name] eq [kit::$name] ? [continue] : $name}
    }
} -result {}

test kit-6.5 {the ramp of a 0.1 ns slew from 20 % to 80 %} -body {
    format %.4f [kit::ramp]
} -result 0.1667

test kit-6.6 {each span from a rising edge to the next falling edge goes to the window it rises in, or none before the first} -body {
    set windows {{label w0 from 0.5 to 3.0} {label w1 from 3.0 to 6.0}}
    set events {a {{1.0 1} {2.0 0} {4.0 1} {5.0 0}} b {{0.5 0} {3.5 1} {5.5 0}} c {{0.2 1} {0.4 0}}}
    lmap window [kit::drive_windows $windows {a b c} {a 0 b 1 c 0} $events] {dict get $window drives}
} -result {{a {1.0 2.0}} {a {4.0 5.0} b {3.5 5.5}}}

test kit-6.7 {a source that rises and does not fall again fails} -body {
    kit::drive_windows {{label w0 from 0.0 to 3.0}} a {a 0} {a {{1.0 1} {2.0 0} {2.5 1}}}
} -returnCodes error -result {A rises at 2.5 ns and does not fall again}

test kit-6.8 {the driven spans of both energy decks} -body {
    set rises [dict create]
    foreach window [kit::kit_windows] {
        foreach driver [dict keys [dict get $window drives]] {
            dict incr rises $driver
        }
    }
    list [lmap window [lrange [kit::cycle_windows] 0 1] {
        list [dict get $window label] [lsort [dict keys [dict get $window drives]]] [dict get $window drives en]
    }] [llength [kit::cycle_windows]] [lsort -stride 2 $rises]
} -result {{{c0 {a_n b_n cin_n en} {7.0 11.0}} {c1 {a_n b_n cin en} {13.0 17.0}}} 8 {a 16 b 16 cin 16}}

test kit-7.1 {a net's capacitance is its wiring and its devices' gates and junctions} -body {
    set capacitances [kit::net_capacitance [kit::read_netlist [file join $cases reordered.spice] sky130_fd_sc_hd__fa_1]]
    list [close_to [kit::net_total $capacitances A] [expr {2.0 + 8.325 * 0.5 * 0.2 + 2 * 0.2449 * 0.5}]] \
        [close_to [kit::net_total $capacitances SUM] [expr {3.0 + 1.35 * 0.1 + 0.0367 * 0.9 + 0.2382 * 0.5}]]
} -result {1 1}

test kit-7.2 {a device without capacitances for the hand check fails} -body {
    kit::net_capacitance [kit::read_netlist [file join $cases unknown_device.spice] sky130_fd_sc_hd__fa_1]
} -returnCodes error -match glob -result {*unknown_device.spice: X0 is a sky130_fd_pr__nfet_01v8_lvt, which the hand check has no capacitances for}

test kit-8.1 {every option must be given, and no other} -body {
    list [catch {kit::options {-netlist a}} message] $message [catch {kit::options {-speed 1}} message] $message
} -result {1 {no -kit-netlist given} 1 {unknown option -speed, not one of -netlist, -kit-netlist, -lef, -kit-lef, -liberty, -folder}}

cleanupTests
