namespace eval omdcvs::sizing {
    variable models {
        nfet sky130_fd_pr__nfet_01v8
        pfet sky130_fd_pr__pfet_01v8
        pfet_hvt sky130_fd_pr__pfet_01v8_hvt
    }

    variable role_models {
        evaluate nfet
        footer nfet
        hold nfet
        pulldown nfet
        precharge pfet
        pullup pfet
        keeper pfet_hvt
    }

    # The rated load of each output rail at drive 1, in pF, is what a stage
    # of the block puts on it: one input of a logic cell (fa_1's B_N, 6.8
    # fF, is the largest), hs_1's I (1.15 fF) and about 2 fF of wire. A
    # cell of drive N is rated for N times as much.
    variable rated_load {fa 0.010}

    # the shortest wire to one input pin, in pF
    variable pin_wire 0.00035

    variable w_min 0.42
    variable l_min 0.15

    # Keepers are weakened by length. ngspice stops on the ss model's
    # parameter check for a pfet_01v8_hvt of L 0.5 to 0.6 um, and the ss
    # model gives a shorter one more current than tt, so none is shorter.
    variable keeper_l_min 0.65

    # The pfet width of inv_1 is the widest that keeps its drain li1 0.17 um
    # clear of the VPWR rail's li1 above the nwell's 0.18 um enclosure.
    variable table {
        fa {
            1 {
                MSF1 {model nfet w 0.64 l 0.15 nf 1}
                MSF2 {model nfet w 0.64 l 0.15 nf 1}
                MSP1 {model pfet w 0.42 l 0.15 nf 1}
                MSP2 {model pfet w 0.42 l 0.15 nf 1}
                MSK1 {model pfet_hvt w 0.42 l 1.09 nf 1}
                MSK2 {model pfet_hvt w 0.42 l 1.09 nf 1}
                MSH1 {model nfet w 0.42 l 0.15 nf 1}
                MSH2 {model nfet w 0.42 l 0.15 nf 1}
                MSVN1 {model nfet w 0.42 l 0.15 nf 1}
                MSVN2 {model nfet w 0.42 l 0.15 nf 1}
                MSVP1 {model pfet w 0.63 l 0.15 nf 1}
                MSVP1B {model pfet w 0.63 l 0.15 nf 1}
                MSVP2 {model pfet w 0.63 l 0.15 nf 1}
                MSVP2B {model pfet w 0.63 l 0.15 nf 1}
                MSA1 {model nfet w 0.64 l 0.15 nf 1}
                MSA2 {model nfet w 0.64 l 0.15 nf 1}
                MSA3 {model nfet w 0.64 l 0.15 nf 1}
                MSA4 {model nfet w 0.64 l 0.15 nf 1}
                MSB1 {model nfet w 0.64 l 0.15 nf 1}
                MSB2 {model nfet w 0.64 l 0.15 nf 1}
                MSB3 {model nfet w 0.64 l 0.15 nf 1}
                MSB4 {model nfet w 0.64 l 0.15 nf 1}
                MSC1 {model nfet w 0.64 l 0.15 nf 1}
                MSC2 {model nfet w 0.64 l 0.15 nf 1}
                MCF1 {model nfet w 0.64 l 0.15 nf 1}
                MCF2 {model nfet w 0.64 l 0.15 nf 1}
                MCP1 {model pfet w 0.42 l 0.15 nf 1}
                MCP2 {model pfet w 0.42 l 0.15 nf 1}
                MCK1 {model pfet_hvt w 0.42 l 1.09 nf 1}
                MCK2 {model pfet_hvt w 0.42 l 1.09 nf 1}
                MCH1 {model nfet w 0.42 l 0.15 nf 1}
                MCH2 {model nfet w 0.42 l 0.15 nf 1}
                MCVN1 {model nfet w 0.42 l 0.15 nf 1}
                MCVN2 {model nfet w 0.42 l 0.15 nf 1}
                MCVP1 {model pfet w 0.63 l 0.15 nf 1}
                MCVP1B {model pfet w 0.63 l 0.15 nf 1}
                MCVP2 {model pfet w 0.63 l 0.15 nf 1}
                MCVP2B {model pfet w 0.63 l 0.15 nf 1}
                MCA1 {model nfet w 0.64 l 0.15 nf 1}
                MCA2 {model nfet w 0.64 l 0.15 nf 1}
                MCB1 {model nfet w 0.64 l 0.15 nf 1}
                MCB2 {model nfet w 0.64 l 0.15 nf 1}
                MCB3 {model nfet w 0.64 l 0.15 nf 1}
                MCB4 {model nfet w 0.64 l 0.15 nf 1}
                MCC1 {model nfet w 0.64 l 0.15 nf 1}
                MCC2 {model nfet w 0.64 l 0.15 nf 1}
                MCC3 {model nfet w 0.64 l 0.15 nf 1}
                MCC4 {model nfet w 0.64 l 0.15 nf 1}
            }
        }
        hs {
            1 {
                MI {model nfet w 0.42 l 0.15 nf 1}
                MIN {model nfet w 0.42 l 0.15 nf 1}
                MA1 {model nfet w 0.42 l 0.15 nf 1}
                MA2 {model nfet w 0.42 l 0.15 nf 1}
                MF {model nfet w 0.42 l 0.15 nf 1}
                MP {model pfet w 0.42 l 0.15 nf 1}
                MK {model pfet_hvt w 0.42 l 1.09 nf 1}
                MH {model nfet w 0.42 l 0.15 nf 1}
                MVN {model nfet w 0.42 l 0.15 nf 1}
                MVP {model pfet w 0.63 l 0.15 nf 1}
                MRN1 {model nfet w 0.42 l 0.15 nf 1}
                MRN2 {model nfet w 0.42 l 0.15 nf 1}
                MRP1 {model pfet w 0.63 l 0.15 nf 1}
                MRP2 {model pfet w 0.63 l 0.15 nf 1}
            }
        }
        inv {
            1 {
                MN {model nfet w 0.42 l 0.15 nf 1}
                MP {model pfet w 0.63 l 0.15 nf 1}
            }
        }
    }
}

proc omdcvs::sizing::devices {name drive} {
    variable table
    if {![dict exists $table $name $drive]} {
        error "no sizing for cell \"$name\" at drive \"$drive\""
    }
    return [dict get $table $name $drive]
}

proc omdcvs::sizing::model {kind} {
    variable models
    if {![dict exists $models $kind]} {
        error "unknown device kind \"$kind\""
    }
    return [dict get $models $kind]
}

# the rated load of a dynamic cell's output rails in pF, empty for others
proc omdcvs::sizing::rated_load {name drive} {
    variable rated_load
    if {![dict exists $rated_load $name]} {
        return {}
    }
    if {![string is integer -strict $drive] || $drive < 1} {
        error "drive \"$drive\" of cell \"$name\" is no positive whole number"
    }
    return [expr {$drive * [dict get $rated_load $name]}]
}
