package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
set cases [file join $root tests cases corners]

test characterise-1.1 {the corners of a limits file are read with their process, vdd and temperature} -body {
    set corners [omdcvs::characterise::corners [file join $cases good.toml]]
    list [dict keys $corners] [dict get $corners ss_125C process] [dict get $corners ss_125C vdd] [dict get $corners tt_027C temp]
} -result {{tt_027C ss_125C} ss 1.60 27}

test characterise-1.2 {a corner without its temperature stops the read} -body {
    omdcvs::characterise::corners [file join $cases no_temp.toml]
} -returnCodes error -match glob -result {*no_temp.toml: a corner has no temp}

test characterise-1.3 {a vdd that is no number stops the read} -body {
    omdcvs::characterise::corners [file join $cases bad_vdd.toml]
} -returnCodes error -match glob -result {*bad_vdd.toml: corner ss_125C has a vdd or temp that is no number}

test characterise-1.4 {a garbled line stops the read with its number} -body {
    omdcvs::characterise::corners [file join $cases garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml line 12: "process "ss"" is no key = value}

test characterise-1.5 {a file without corners stops the read} -body {
    omdcvs::characterise::corners [file join $cases none.toml]
} -returnCodes error -match glob -result {*none.toml holds no corner}

test characterise-1.6 {a missing file stops the read} -body {
    omdcvs::characterise::corners [file join $cases missing.toml]
} -returnCodes error -match glob -result {couldn't open*}

test characterise-1.7 {the corners of an included file come first, and blocks of one name add up} -body {
    set corners [omdcvs::characterise::corners [file join $cases include.toml]]
    list [dict keys $corners] [dict get $corners tt_027C vdd] [dict exists $corners tt_027C lib] [dict get $corners ff_125C process]
} -result {{tt_027C ss_125C ff_125C} 1.80 1 ff}

test characterise-1.8 {two values of one key of a corner stop the read} -body {
    omdcvs::characterise::corners [file join $cases conflict.toml]
} -returnCodes error -match glob -result {*conflict.toml: corner tt_027C has two values of vdd, 1.80 and 1.70}

test characterise-1.9 {a file that includes itself stops the read} -body {
    omdcvs::characterise::corners [file join $cases loop.toml]
} -returnCodes error -match glob -result {*loop.toml includes itself}

test characterise-1.10 {a missing included file stops the read} -body {
    omdcvs::characterise::corners [file join $cases absent_include.toml]
} -returnCodes error -match glob -result {couldn't open*absent.toml*}

test characterise-1.11 {a corner without its name stops the read} -body {
    omdcvs::characterise::corners [file join $cases nameless.toml]
} -returnCodes error -match glob -result {*nameless.toml: a corner has no name}

test characterise-1.12 {a command takes the limits file unless -config names another, which must be a file} -body {
    list [expr {[omdcvs::configuration omdcvs::library {}] eq [omdcvs::characterise::limits_file]}] \
        [expr {[omdcvs::configuration omdcvs::library [list config [file join $cases include.toml]]] eq [file join $cases include.toml]}] \
        [catch {omdcvs::configuration omdcvs::library [list config [file join $cases absent.toml]]} message] $message
} -match glob -result {1 1 1 {omdcvs::library: -config "*absent.toml" is no file}}

test characterise-2.1 {figures are read by name, whatever the case ngspice prints} -body {
    omdcvs::characterise::read_figures "t1_d_y = 1.5e-10\nother = 3\nt1_q = -2e-14\n" {t1_d_Y t1_q} deck
} -result {t1_d_Y 1.5e-10 t1_q -2e-14}

test characterise-2.2 {a missing figure stops the run with its name} -body {
    omdcvs::characterise::read_figures "t1_d_y = 1.5e-10\n" {t1_d_Y t1_q} deck
} -returnCodes error -result {deck: t1_q is missing}

test characterise-2.3 {a figure printed twice stops the run} -body {
    omdcvs::characterise::read_figures "t1_q = 1\nt1_q = 2\n" {t1_q} deck
} -returnCodes error -result {deck: t1_q is printed twice}

test characterise-2.4 {a figure that is no number stops the run} -body {
    omdcvs::characterise::read_figures "t1_q = 1.2.3\n" {t1_q} deck
} -returnCodes error -result {deck: t1_q is "1.2.3", not a number}

test characterise-3.1 {the inverter moves its input both ways} -body {
    omdcvs::characterise::transients inv
} -result {{A rise {} {Y fall}} {A fall {} {Y rise}}}

test characterise-3.2 {data inputs of fa rise only, and EN rises and falls} -body {
    set edges [dict create]
    foreach transient [omdcvs::characterise::transients fa] {
        lassign $transient pin edge
        dict set edges $pin $edge 1
    }
    dict map {pin set} $edges {lsort [dict keys $set]}
} -result {A rise A_N rise B rise B_N rise CIN rise CIN_N rise EN {fall rise}}

test characterise-3.3 {A rising after B and CIN_N switches SUM_N and COUT} -body {
    foreach transient [omdcvs::characterise::transients fa] {
        lassign $transient pin edge held switched
        if {$pin eq "A" && [dict get $held B] && [dict get $held CIN_N]} {
            return $switched
        }
    }
} -result {SUM_N rise COUT rise}

test characterise-3.4 {RESET of hs switches AO only while the node is precharged} -body {
    lmap transient [omdcvs::characterise::transients hs] {
        lassign $transient pin edge held switched
        expr {$pin eq "RESET" && $edge eq "rise" ? $held : [continue]}
    }
} -result {{I 0 I_N 0 EN 0} {I 0 I_N 0 EN 1} {I 0 I_N 1 EN 0} {I 1 I_N 0 EN 0}}

set pair {{A rise {B 0} {Y fall}} {A rise {B 1} {Y fall}}}

test characterise-4.1 {the slowest side state is kept, in either order} -body {
    list [dict get [omdcvs::characterise::slowest $pair {t1_d_Y 2e-10 t2_d_Y 3e-10}] {A rise Y fall} transient] \
        [dict get [omdcvs::characterise::slowest $pair {t1_d_Y 3e-10 t2_d_Y 2e-10}] {A rise Y fall} transient]
} -result {{A rise {B 1} {Y fall}} {A rise {B 0} {Y fall}}}

# One output rising into 10 fF from 1.8 V takes 32.4 fJ to charge the
# load; the 0.5 fJ left over, less leakage, is the cell's own.
test characterise-5.1 {the energy of a rising output leaves out its load's charge and the leakage} -body {
    set span [expr {(0.05 + 0.1 / 0.6 + $omdcvs::characterise::window) * 1e-9}]
    set leak -1e-9
    set charge [expr {-(32.9e-15 / 1.8) + $leak * $span}]
    format %.4f [omdcvs::characterise::internal_energy [dict create t1_q $charge t1_b $leak] 1 {Y rise} 1.8 0.1 0.01]
} -result 0.0005

test characterise-6.1 {specify takes both edges where the arc has both, one where it has one} -body {
    set grid {{0 0 0} {0 0.1 0} {0 0 0}}
    omdcvs::characterise::specify [dict create arcs [list \
        [dict create pin A output Y direction rise delay [lmap row $grid {lmap v $row {expr {$v * 2}}}]] \
        [dict create pin A output Y direction fall delay $grid] \
        [dict create pin EN output SUM direction rise delay $grid]]]
} -result {{        (A => Y) = (0.200, 0.100);} {        (EN => SUM) = 0.100;}}

test characterise-7.1 {the Liberty function of a rail has EN, and hs's AO reads its latch HB} -body {
    list [omdcvs::characterise::function [omdcvs::topology::cell fa] COUT] \
        [omdcvs::characterise::function [omdcvs::topology::cell hs] AO]
} -result {{EN & ((A & B) | (A & CIN) | (B & CIN))} {!(HB | RESET)}}

test characterise-7.2 {a rail inside the cell is a latch cleared by !EN, a rail that is an output is none} -body {
    list [omdcvs::characterise::latches [omdcvs::topology::cell fa]] \
        [join [omdcvs::characterise::latches [omdcvs::topology::cell hs]] \n]
} -result [list {} "        latch (\"HB\", \"HB_N\") \{\n            clear : \"!EN\";\n            preset : \"EN & (I | I_N)\";\n        \}"]

set grid {{0.1 0.1 0.1} {0.1 0.1 0.1} {0.1 0.1 0.1}}
proc arc {pin edge output direction} {
    global grid
    dict create pin $pin edge $edge output $output direction $direction held {} delay $grid transition $grid energy $grid
}

test characterise-8.1 {an output that rises and falls with its input is written positive unate} -body {
    set text [omdcvs::characterise::liberty_cell inv 1 5.63 tt_027C [dict create \
        arcs [list [arc A rise Y rise] [arc A fall Y fall]] leakage {{{A 0} 0.1}} capacitance {A 0.002}]]
    regexp -inline {timing_sense : "[a-z_]+"} $text
} -result {{timing_sense : "positive_unate"}}

test characterise-8.2 {an output that moves both ways on one input edge stops the library} -body {
    omdcvs::characterise::liberty_cell inv 1 5.63 tt_027C [dict create \
        arcs [list [arc A rise Y rise] [arc A rise Y fall]] leakage {} capacitance {A 0.002}]
} -returnCodes error -result {omdcvs_inv_1: A to Y is neither positive nor negative unate}

test characterise-8.3 {the library states the thresholds of the PDK's libraries} -body {
    set text [omdcvs::characterise::liberty omdcvs {name tt_027C vdd 1.80 temp 27} {}]
    regexp -all -inline {(?:input|output|slew_lower|slew_upper)_threshold_pct_rise : [0-9]+} $text
} -result {{input_threshold_pct_rise : 50} {output_threshold_pct_rise : 50} {slew_lower_threshold_pct_rise : 20} {slew_upper_threshold_pct_rise : 80}}

test characterise-9.1 {the area of a cell comes from the SIZE of its abstract} -body {
    omdcvs::lef::area [file join $root tests cases lef size.lef]
} -result 5.6304

test characterise-9.2 {an abstract with a garbled SIZE stops with its path} -body {
    omdcvs::lef::area [file join $root tests cases lef garbled_size.lef]
} -returnCodes error -match glob -result {*garbled_size.lef gives no SIZE of its macro}

test characterise-9.3 {only cells with rails or logic are characterised} -body {
    lmap name {fa hs inv tap fill} {omdcvs::characterise::has_logic $name}
} -result {1 1 1 0 0}

test characterise-10.1 {no jobs give no results} -body {
    omdcvs::characterise::cells {}
} -result {}

test characterise-10.2 {a job whose deck fails stops every job and leaves none behind} -body {
    set corner [dict get [omdcvs::characterise::corners [omdcvs::characterise::limits_file]] tt_027C]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-characterise-test-[pid]]
    set missing [file join $folder nokit.spice]
    set code [catch {omdcvs::characterise::cells [list [list inv 1 $missing $corner [file join $folder inv]] \
        [list hs 1 $missing $corner [file join $folder hs]]]} message]
    file delete -force $folder
    list $code [string match "couldn't open \"*/nokit.spice\": *" $message] \
        [info commands ::omdcvs::characterise::job*]
} -result {1 1 {}}

# a deck that waits in ngspice's shell and marks its one transient done
proc sleeping {seconds} {
    return "sleeping deck\nV1 a 0 1\nR1 a 0 1\n.control\nop\nshell sleep $seconds\necho done >> progress\n.endc\n.end\n"
}

test characterise-10.3 {the pool starts a waiting deck as soon as any run ends, not the first started} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-pool-test-[pid]]
    set channel [file tempfile path]
    set omdcvs::characterise::report $channel
    set omdcvs::characterise::parallel 2
    try {
        omdcvs::characterise::simulate $folder [list [list long [sleeping 3]] [list short [sleeping 0.3]] [list next [sleeping 0.3]]]
    } finally {
        set omdcvs::characterise::report stdout
        set omdcvs::characterise::parallel {}
        close $channel
        file delete -force $folder
    }
    set lines [lmap line [split [string trim [omdcvs::read_file $path]] \n] {regsub { in [0-9]+ s$} $line {}}]
    file delete $path
    set lines
} -result {{omdcvs::characterise: omdcvs-pool-test-* long: deck 1 of 3, 1 transients} {omdcvs::characterise: omdcvs-pool-test-* short: deck 2 of 3, 1 transients} {omdcvs::characterise: omdcvs-pool-test-* short: 1 of 1 transients} {omdcvs::characterise: omdcvs-pool-test-* next: deck 3 of 3, 1 transients} {omdcvs::characterise: omdcvs-pool-test-* next: 1 of 1 transients} {omdcvs::characterise: omdcvs-pool-test-* long: 1 of 1 transients}} -match glob

test characterise-10.4 {a deck on which ngspice stops fails the run with its exit status} -body {
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-stop-test-[pid]]
    set omdcvs::characterise::report ""
    try {
        omdcvs::characterise::simulate $folder [list [list garbled "garbled deck\n.include nokit.spice\n.end\n"]]
    } finally {
        set omdcvs::characterise::report stdout
        file delete -force $folder
    }
} -returnCodes error -match glob -result {ngspice stopped on */garbled/deck.sp: exit 1}

set netlists [file join $root tests cases netlists]

test characterise-11.1 {the ports come in the order of the .subckt line, over its continuation} -body {
    omdcvs::characterise::subcircuit_ports [file join $netlists nand2.spice] omdcvs_nand2_1 {A B Y VPWR VGND VPB VNB}
} -result {Y B VGND VNB A VPWR VPB}

test characterise-11.2 {a port that the netlist lacks stops the run with its name} -body {
    omdcvs::characterise::subcircuit_ports [file join $netlists missing_port.spice] omdcvs_nand2_1 {A B Y VPWR VGND VPB VNB}
} -returnCodes error -match glob -result {*missing_port.spice: .subckt omdcvs_nand2_1 lacks the port VNB}

test characterise-11.3 {a port that the cell does not have stops the run with its name} -body {
    omdcvs::characterise::subcircuit_ports [file join $netlists extra_port.spice] omdcvs_nand2_1 {A B Y VPWR VGND VPB VNB}
} -returnCodes error -match glob -result {*extra_port.spice: .subckt omdcvs_nand2_1 has the port TEST, which the cell does not}

test characterise-11.4 {a netlist without the cell stops the run} -body {
    omdcvs::characterise::subcircuit_ports [file join $netlists other_cell.spice] omdcvs_nand2_1 {A B Y VPWR VGND VPB VNB}
} -returnCodes error -match glob -result {*other_cell.spice holds no .subckt omdcvs_nand2_1}

test characterise-11.5 {a missing netlist stops the run} -body {
    omdcvs::characterise::subcircuit_ports [file join $netlists nokit.spice] omdcvs_nand2_1 {A}
} -returnCodes error -match glob -result {couldn't open*nokit.spice*}

set transients {{A rise {B 1} {Y fall}} {B rise {A 1} {Y fall}} {A fall {B 1} {Y rise}}}
set topology {ports {A input B input Y output}}

# 3.6 fC from 1.8 V is 2 fF
test characterise-12.1 {an input's capacitance is the greatest charge of its own edges, in either order} -body {
    list [omdcvs::characterise::capacitance $topology $transients {t1_c -3.6e-15 t2_c -1e-15 t3_c 2.7e-15} 1.8] \
        [omdcvs::characterise::capacitance $topology $transients {t1_c -2.7e-15 t2_c -1e-15 t3_c 3.6e-15} 1.8]
} -result {{A 0.002 B 0.0005555555555555556} {A 0.002 B 0.0005555555555555556}}

test characterise-12.2 {an input whose edges switch nothing stops the run} -body {
    omdcvs::characterise::capacitance {ports {A input B input C input Y output}} $transients {t1_c 1e-15 t2_c 1e-15 t3_c 1e-15} 1.8
} -returnCodes error -result {no edge of the input C switches an output, so its capacitance cannot be taken}

test characterise-12.3 {a charge missing from the figures stops the run} -body {
    omdcvs::characterise::capacitance $topology $transients {t1_c 1e-15 t3_c 1e-15} 1.8
} -returnCodes error -match glob -result {*t2_c*}

# A two-input NAND whose netlist lists its ports in another order. A
# rising with B low turns its nfet on without switching Y, so the Miller
# charge of the output is missing and the figure reads low.
omdcvs::topology::define nand2 {
    drives {1}
    ports {A input B input Y output VPWR power VGND ground VPB power VNB ground}
    logic {Y {!(A & B)}}
    devices {}
}

test characterise-13.1 {A of a NAND takes the greater charge of its two edges with B high, where A switches Y} -body {
    set omdcvs::characterise::report ""
    set corner [dict get [omdcvs::characterise::corners [omdcvs::characterise::limits_file]] tt_027C]
    set folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-capacitance-test-[pid]]
    set netlist [file join $netlists nand2.spice]
    set nand [omdcvs::topology::cell nand2]
    try {
        set result [omdcvs::characterise::cell nand2 1 $netlist $corner $folder]
        set runs [list [omdcvs::characterise::run 1 $nand $corner {A rise {B 1} {Y fall}} 0.1 0.006] \
            [omdcvs::characterise::run 2 $nand $corner {A rise {B 0} {}} 0.1 0.006] \
            [omdcvs::characterise::run 3 $nand $corner {A fall {B 1} {Y rise}} 0.1 0.006]]
        set apart [omdcvs::characterise::figures $folder omdcvs_nand2_1 $netlist apart $nand $corner $runs]
    } finally {
        file delete -force $folder
        set omdcvs::characterise::report stdout
    }
    set switching [expr {max(abs([dict get $apart t1_c]), abs([dict get $apart t3_c])) / 1.8 * 1e12}]
    set quiet [expr {abs([dict get $apart t2_c]) / 1.8 * 1e12}]
    list [expr {abs([dict get $result capacitance A] / $switching - 1) < 0.001}] [expr {$switching > 1.2 * $quiet}]
} -result {1 1}

test characterise-14.1 {a node is held by its keeper alone while EN is high and its rail's function is false} -body {
    set fa [omdcvs::topology::cell fa]
    set hs [omdcvs::topology::cell hs]
    set first {A 1 A_N 0 B 1 B_N 0 CIN 1 CIN_N 0 EN 1}
    list [omdcvs::characterise::held_dynamic $fa $first] \
        [omdcvs::characterise::held_dynamic $fa [dict replace $first EN 0]] \
        [omdcvs::characterise::held_dynamic $hs {I 1 I_N 0 EN 1 RESET 0}] \
        [omdcvs::characterise::held_dynamic $hs {I 0 I_N 0 EN 1 RESET 0}]
} -result {1 0 0 1}

test characterise-14.2 {a state held by a keeper is reached by a transient and read over its second half} -body {
    set corner {name tt_027C process tt vdd 1.80 temp 27}
    set run [omdcvs::characterise::quiet_run 7 [omdcvs::topology::cell fa] $corner {A 1 A_N 0 B 1 B_N 0 CIN 1 CIN_N 0 EN 1}]
    list [lsearch -inline [split [dict get $run analysis] \n] tran*] [lindex [dict get $run measures] 0] \
        [lindex [split [dict get $run analysis] \n] end]
} -result {{tran 1n 200000n} {meas tran t7_leak_VPWR avg i(VPWR) from=100000n to=200000n} {option chgtol=1e-16 trtol=1}}

# An arc whose transition rises linearly with load, by step ns a grid point.
proc ramp_arc {output first step} {
    set row [list $first [expr {$first + $step}] [expr {$first + 2 * $step}]]
    return [dict create pin A edge rise output $output direction rise transition [list $row $row $row]]
}

test characterise-15.1 {a transition between grid points is read on the line between them} -body {
    format %.4f [omdcvs::characterise::transition_at [list [ramp_arc SUM 0.1 0.1]] SUM 0.010]
} -result 0.2333

test characterise-15.2 {the greatest transition of the arcs is taken, in either order} -body {
    set slow [ramp_arc SUM 0.2 0.1]
    set fast [ramp_arc SUM 0.1 0.1]
    list [format %.3f [omdcvs::characterise::transition_at [list $slow $fast] SUM 0.006]] \
        [format %.3f [omdcvs::characterise::transition_at [list $fast $slow] SUM 0.006]]
} -result {0.300 0.300}

test characterise-15.12 {a falling edge counts as well as a rising one} -body {
    set fall [dict merge [ramp_arc SUM 0.2 0.1] {direction fall}]
    format %.3f [omdcvs::characterise::transition_at [list [ramp_arc SUM 0.1 0.1] $fall] SUM 0.006]
} -result 0.300

test characterise-15.3 {a load past the grid stops the read} -body {
    omdcvs::characterise::transition_at [list [ramp_arc SUM 0.1 0.1]] SUM 0.020
} -returnCodes error -result {0.020 lies outside the grid 0.002, 0.006, 0.018}

test characterise-15.4 {an output without a transition table and a table of the wrong width stop the read} -body {
    set short [dict create pin A edge rise output SUM direction rise transition {{0.1 0.2} {0.1 0.2} {0.1 0.2}}]
    list [catch {omdcvs::characterise::transition_at [list [ramp_arc SUM 0.1 0.1]] COUT 0.006} one] $one \
        [catch {omdcvs::characterise::transition_at [list $short] SUM 0.006} two] $two
} -result {1 {COUT has no transition table} 1 {a transition table of SUM has 2 loads, not 3}}

test characterise-15.5 {a static output is rated up to the load where it reaches the top of the slew grid} -body {
    list [omdcvs::characterise::load_within [list [ramp_arc AO 0.1 0.1]] AO 0.4] \
        [omdcvs::characterise::load_within [list [ramp_arc AO 0.2 0.13]] AO 0.4] \
        [catch {omdcvs::characterise::load_within [list [ramp_arc AO 0.5 0.1]] AO 0.4} message] $message
} -result {0.018 0.0124 1 {AO is slower than 0.4 ns at the lightest load of the grid}}

test characterise-15.6 {a rail is rated at its rated load, rail inputs for the rail transition and the others for the top of the grid} -body {
    set arcs [lmap rail {SUM SUM_N COUT COUT_N} {ramp_arc $rail 0.1 0.05}]
    set limits [omdcvs::characterise::pin_limits fa 1 ss_125C [dict create arcs $arcs]]
    list [dict get $limits SUM] [dict get $limits A_N] [dict get $limits EN]
} -result {0.01 0.25 0.4}

test characterise-15.7 {a rail just past the rail transition at its rated load stops the Liberty file} -body {
    set arcs [lmap rail {SUM SUM_N COUT COUT_N} {ramp_arc $rail 0.1 0.05}]
    lappend arcs [ramp_arc COUT_N 0.1844 0.05]
    omdcvs::characterise::pin_limits fa 1 ss_125C [dict create arcs $arcs]
} -returnCodes error -result {omdcvs_fa_1: COUT_N switches in 0.251 ns at its rated load of 0.01 pF at ss_125C, over the 0.25 ns that a rail input is rated for}

test characterise-15.8 {a rail just within the rail transition at its rated load is rated there} -body {
    set arcs [lmap rail {SUM SUM_N COUT COUT_N} {ramp_arc $rail 0.1 0.05}]
    lappend arcs [ramp_arc COUT_N 0.1832 0.05]
    dict get [omdcvs::characterise::pin_limits fa 1 ss_125C [dict create arcs $arcs]] COUT_N
} -result 0.01

test characterise-15.9 {drive 2 is rated for twice the load of drive 1, a static cell for none, and a drive that is no number stops} -body {
    list [omdcvs::sizing::rated_load fa 2] [omdcvs::sizing::rated_load inv 1] [catch {omdcvs::sizing::rated_load fa x} message] $message
} -result {0.02 {} 1 {drive "x" of cell "fa" is no positive whole number}}

test characterise-15.10 {a corner without a rated rail transition stops the Liberty file} -body {
    set arcs [lmap rail {SUM SUM_N COUT COUT_N} {ramp_arc $rail 0.05 0.02}]
    omdcvs::characterise::pin_limits fa 1 nokit_027C [dict create arcs $arcs]
} -returnCodes error -result {no rail transition is rated for corner "nokit_027C"}

test characterise-15.11 {an inv_1 is rated up to the load where it reaches the top of the slew grid, its input for the top of the grid} -body {
    set text [omdcvs::characterise::liberty_cell inv 1 5.63 tt_027C [dict create \
        arcs [list [dict merge [ramp_arc Y 0.2 0.13] [dict create delay $grid energy $grid]]] leakage {} capacitance {A 0.002}]]
    regexp -all -inline {max_(?:capacitance|transition) : [0-9.]+} $text
} -result {{max_transition : 0.400000} {max_capacitance : 0.012400}}

cleanupTests
