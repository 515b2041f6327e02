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

    variable w_min 0.42
    variable l_min 0.15

    # The pfet width of inv_1 is the widest that keeps its drain li1 0.17 um
    # clear of the VPWR rail's li1 above the nwell's 0.18 um enclosure.
    variable table {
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
