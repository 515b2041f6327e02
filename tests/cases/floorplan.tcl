# slice of a dcvsl gate
proc floorplan_probe {name edge} {
    units internal
    snap internal
    set omdcvs::template::nwell_edge $edge
    set nfet {model nfet w 0.42 l 0.15 nf 1}
    set pfet {model pfet w 0.63 l 0.15 nf 1}
    set omdcvs::layout::cell probe
    set omdcvs::layout::cellname $name
    omdcvs::layout::begin $name
    omdcvs::layout::frame 4.60

    # evaluate stack
    # Contacts 0.36 um from the gate keep each 0.33 um pad 0.21 um from the
    # end cap of its neighbour at 0.44 um.
    set stack 0.79
    for {set i 0} {$i < 4} {incr i} {
        set x [expr {0.69 + 0.44 * $i}]
        set sides [expr {$i % 2 ? {topc 1 botc 0} : {topc 0 botc 1}}]
        omdcvs::layout::device E$i $nfet $x $stack {*}$sides gate_to_polycont 0.36
    }

    # nfet and pfet pairs on shared gates
    set lower [expr {$stack + 0.42 + 0.525 + 0.21 + 0.13}]
    set upper [expr {$edge + 0.18}]
    foreach i {0 1 2} {
        set x [expr {0.69 + 1.0 * $i}]
        omdcvs::layout::device N$i $nfet $x $lower topc 0 botc 0
        omdcvs::layout::device P$i $pfet $x $upper topc 0 botc 1
        load $name
        omdcvs::layout::rect poly [expr {$x - 0.075}] [expr {$lower + 0.42}] [expr {$x + 0.075}] [expr {$upper - 0.3}]
    }

    load $name
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {rule boxes} [drc listall why] {
        incr errors [llength $boxes]
    }
    return $errors
}
