package require omdcvs

# A pipelined dual-rail ripple adder of the first group of cells. Stage k
# adds bit k of A and B to the carry of stage k-1 (CIN for stage 0) with
# one fa_1. Its hs_1 watches the sum of stage k-1, which arrives last
# (CIN for stage 0). A carry can rise on two of its three inputs, before
# the stage's own sum, so a hs_1 that watched it would precharge the stage
# before its sum was valid. AO of
# stage k+1, through two inv_1, is EN of stage k, and ACK is EN of the
# last stage. The reset tree is a chain of inv_1 pairs, so RESET falls at
# stage 0 first and one pair later at each stage after it.
proc adder {bits} {
    set ports [list CIN CIN_N ACK RESET AO COUT COUT_N]
    set inputs [list CIN CIN_N ACK RESET]
    set outputs [list AO COUT COUT_N]
    for {set k 0} {$k < $bits} {incr k} {
        lappend inputs A$k A${k}_N B$k B${k}_N
        lappend outputs S$k S${k}_N
    }
    set lines [list "module omdcvs_adder$bits ([join [concat $inputs $outputs {VPWR VGND}] {, }]);"]
    foreach port $inputs {
        lappend lines "    input $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    lappend lines "    inout VPWR;" "    inout VGND;"
    # the last stage's EN is ACK, and stage 0's AO is the port AO
    set en [dict create [expr {$bits - 1}] ACK]
    set ao [dict create 0 AO]
    for {set k 0} {$k < $bits} {incr k} {
        set wires [list reset$k reset_n$k]
        if {$k < $bits - 1} {
            dict set en $k en$k
            lappend wires en$k
        }
        if {$k > 0} {
            dict set ao $k ao$k
            lappend wires ao$k ao_n$k carry$k carry_n$k
        }
        lappend lines "    wire [join $wires {, }];"
    }
    lappend lines ""

    for {set k 0} {$k < $bits} {incr k} {
        set carry [expr {$k == 0 ? "CIN" : "carry$k"}]
        set carry_n [expr {$k == 0 ? "CIN_N" : "carry_n$k"}]
        set cout [expr {$k == $bits - 1 ? "COUT" : "carry[expr {$k + 1}]"}]
        set cout_n [expr {$k == $bits - 1 ? "COUT_N" : "carry_n[expr {$k + 1}]"}]
        set enable [dict get $en $k]
        set watch [expr {$k == 0 ? "CIN" : "S[expr {$k - 1}]"}]
        set watch_n [expr {$k == 0 ? "CIN_N" : "S[expr {$k - 1}]_N"}]
        lappend lines "    // stage $k" \
            "    omdcvs_fa_1 fa$k (.A(A$k), .A_N(A${k}_N), .B(B$k), .B_N(B${k}_N), .CIN($carry), .CIN_N($carry_n), .EN($enable)," \
            "        .SUM(S$k), .SUM_N(S${k}_N), .COUT($cout), .COUT_N($cout_n));" \
            "    omdcvs_hs_1 hs$k (.I($watch), .I_N($watch_n), .EN($enable), .RESET(reset$k), .AO([dict get $ao $k]));"
        if {$k < $bits - 1} {
            set next [expr {$k + 1}]
            lappend lines "    omdcvs_inv_1 ao_inv$next (.A(ao$next), .Y(ao_n$next));" \
                "    omdcvs_inv_1 en_inv$k (.A(ao_n$next), .Y($enable));"
        }
        set from [expr {$k == 0 ? "RESET" : "reset[expr {$k - 1}]"}]
        lappend lines "    omdcvs_inv_1 reset_inv$k (.A($from), .Y(reset_n$k));" \
            "    omdcvs_inv_1 reset_buf$k (.A(reset_n$k), .Y(reset$k));" ""
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

set bits [expr {[llength $argv] > 1 ? [lindex $argv 1] : 4}]
omdcvs::write_atomic [lindex $argv 0] "// written by tclsh block/generate.tcl\n[adder $bits]"
