namespace eval omdcvs::topology {
    variable cells [dict create]
}

# Each cell lists its drives (empty for cells with one size), its ports in
# netlist order with their directions, and its devices with their role and
# drain, gate, source and bulk nets. Cells with no devices may tie ports
# together through the wells, which the layout draws as taps. A dynamic
# cell lists its rails: each rises while EN is high once its expression is
# true and holds until EN falls. logic gives the other outputs from the
# inputs and rails.
proc omdcvs::topology::define {name body} {
    variable cells
    dict set cells $name $body
}

proc omdcvs::topology::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell \"$name\": known cells are [lsort [dict keys $cells]]"
    }
    return [dict get $cells $name]
}

# the rails or logic of a topology, empty where it has none
proc omdcvs::topology::functions {topology kind} {
    return [expr {[dict exists $topology $kind] ? [dict get $topology $kind] : {}}]
}

proc omdcvs::topology::names {} {
    variable cells
    return [lsort [dict keys $cells]]
}

proc omdcvs::topology::cell_name {name drive} {
    if {$drive eq ""} {
        return omdcvs_$name
    }
    return omdcvs_${name}_$drive
}

proc omdcvs::topology::ports {name} {
    return [dict keys [dict get [cell $name] ports]]
}

proc omdcvs::topology::signal_ports {name} {
    set signals {}
    dict for {port direction} [dict get [cell $name] ports] {
        if {$direction in {input output}} {
            lappend signals $port
        }
    }
    return $signals
}

omdcvs::topology::define inv {
    drives {1}
    ports {A input Y output VPWR power VGND ground VPB power VNB ground}
    logic {Y {!A}}
    devices {
        MN {role pulldown d Y g A s VGND b VNB}
        MP {role pullup d Y g A s VPWR b VPB}
    }
}

omdcvs::topology::define tap {
    drives {}
    ports {VPWR power VGND ground VPB power VNB ground}
    devices {}
    ties {VPB VPWR VNB VGND}
}

omdcvs::topology::define fill {
    drives {}
    ports {VPWR power VGND ground VPB power VNB ground}
    devices {}
}

# One DCVSL gate: each dynamic node with its precharge pfet, keeper, hold
# nfet and output inverter, and the gate's footer under both trees, drawn
# as one finger under each precharge pfet. The keeper and the hold nfet
# take the node's own output as their gate, and the hold nfet returns the
# node to the top of the footer. The inverter's pull-up has a second
# finger, VPnB, because the pfet row holds no wider diffusion.
proc omdcvs::topology::dcvsl_gate {prefix footer nodes tree} {
    set devices [dict create]
    set index 0
    foreach {node output} $nodes {
        incr index
        dict set devices ${prefix}F$index [list role footer d $footer g EN s VGND b VNB]
        dict set devices ${prefix}P$index [list role precharge d $node g EN s VPWR b VPB]
        dict set devices ${prefix}K$index [list role keeper d $node g $output s VPWR b VPB]
        dict set devices ${prefix}H$index [list role hold d $node g $output s $footer b VNB]
        dict set devices ${prefix}VN$index [list role pulldown d $output g $node s VGND b VNB]
        dict set devices ${prefix}VP$index [list role pullup d $output g $node s VPWR b VPB]
        dict set devices ${prefix}VP${index}B [list role pullup d $output g $node s VPWR b VPB]
    }
    dict for {name nets} $tree {
        lassign $nets drain gate source
        dict set devices $prefix$name [list role evaluate d $drain g $gate s $source b VNB]
    }
    return $devices
}

# The gate's columns: each node's inverter, footer finger under its
# precharge pfet and hold under its keeper, mirrored about the middle. The
# second pull-up finger stands outside its inverter on a column of its
# own, sharing the output's contact. The hvt keepers stand together, and
# each diffusion changes net once.
proc omdcvs::topology::dcvsl_columns {prefix} {
    return [list [list - ${prefix}VP1B] [list ${prefix}VN1 ${prefix}VP1] [list ${prefix}F1 ${prefix}P1] \
        [list ${prefix}H1 ${prefix}K1] [list ${prefix}H2 ${prefix}K2] [list ${prefix}F2 ${prefix}P2] \
        [list ${prefix}VN2 ${prefix}VP2] [list - ${prefix}VP2B]]
}

# The sum pair shares one XOR3 tree. Each carry rail is a majority of
# its own rails, A over B or CIN and B over CIN, so that it rises as soon
# as two of its inputs are, whatever the third. NS falls when SUM is
# asserted, NSN when SUM_N is, and so on.
omdcvs::topology::define fa [list \
    drives {1} \
    ports {A input A_N input B input B_N input CIN input CIN_N input EN input
        SUM output SUM_N output COUT output COUT_N output
        VPWR power VGND ground VPB power VNB ground} \
    dynamic {NS NSN NC NCN} \
    pairs {{A A_N} {B B_N} {CIN CIN_N}} \
    rails {
        SUM {(A & B_N & CIN_N) | (A_N & B & CIN_N) | (A_N & B_N & CIN) | (A & B & CIN)}
        SUM_N {(A_N & B_N & CIN_N) | (A & B & CIN_N) | (A & B_N & CIN) | (A_N & B & CIN)}
        COUT {(A & B) | (A & CIN) | (B & CIN)}
        COUT_N {(A_N & B_N) | (A_N & CIN_N) | (B_N & CIN_N)}
    } \
    devices [dict merge \
        [omdcvs::topology::dcvsl_gate MS FS {NS SUM NSN SUM_N} {
            A1 {NS A SX0}     A2 {NS A_N SX1}   A3 {NSN A SX1}    A4 {NSN A_N SX0}
            B1 {SX1 B SC0}    B2 {SX1 B_N SC1}  B3 {SX0 B SC1}    B4 {SX0 B_N SC0}
            C1 {SC1 CIN FS}   C2 {SC0 CIN_N FS}
        }] \
        [omdcvs::topology::dcvsl_gate MC FC {NC COUT NCN COUT_N} {
            A1 {NC A CA}      B1 {CA B FC}      C1 {CA CIN FC}
            B2 {NC B CB}      C2 {CB CIN FC}
            A2 {NCN A_N CAN}  B3 {CAN B_N FC}   C3 {CAN CIN_N FC}
            B4 {NCN B_N CBN}  C4 {CBN CIN_N FC}
        }]] \
    placement [list \
        columns [omdcvs::topology::dcvsl_columns MS] \
        stack {MSA1 MSA2 MSA3 MSA4 MSB1 MSB2 MSB3 MSB4 MSC1 MSC2} \
        stack {MCA1 MCA2 MCB1 MCB2 MCB3 MCB4 MCC1 MCC2 MCC3 MCC4} \
        columns [omdcvs::topology::dcvsl_columns MC]] \
    trunks {EN {met1 10}}]

# The completion tree is I and I_N in parallel under two always-on nfets,
# whose gates are tied to VPWR, and over the footer, as deep as the
# deepest tree of fa. AO is the NOR of the node's inverted output and
# RESET.
omdcvs::topology::define hs {
    drives {1}
    ports {I input I_N input EN input RESET input AO output
        VPWR power VGND ground VPB power VNB ground}
    dynamic {NH}
    pairs {{I I_N}}
    rails {HB {I | I_N}}
    logic {AO {!(HB | RESET)}}
    devices {
        MA1 {role evaluate d NH g VPWR s HX b VNB}
        MA2 {role evaluate d HX g VPWR s HY b VNB}
        MI {role evaluate d HY g I s HF b VNB}
        MIN {role evaluate d HY g I_N s HF b VNB}
        MF {role footer d HF g EN s VGND b VNB}
        MP {role precharge d NH g EN s VPWR b VPB}
        MK {role keeper d NH g HB s VPWR b VPB}
        MH {role hold d NH g HB s HF b VNB}
        MVN {role pulldown d HB g NH s VGND b VNB}
        MVP {role pullup d HB g NH s VPWR b VPB}
        MRN1 {role pulldown d AO g HB s VGND b VNB}
        MRN2 {role pulldown d AO g RESET s VGND b VNB}
        MRP1 {role pullup d HR g RESET s VPWR b VPB}
        MRP2 {role pullup d AO g HB s HR b VPB}
    }
    placement {
        columns {{MVN MVP} {MF MP} {MH MK}}
        stack {MA1 MA2 MI MIN}
        columns {{MRN1 MRP2} {MRN2 MRP1}}
    }
}

# omdcvs_inv_1 -> inv 1, omdcvs_tap -> tap {}
proc omdcvs::topology::parse_name {cellname} {
    if {![regexp {^omdcvs_([a-z0-9]+?)(?:_([0-9]+))?$} $cellname -> name drive]} {
        error "\"$cellname\" is not an omdcvs cell name"
    }
    cell $name
    return [list $name $drive]
}
