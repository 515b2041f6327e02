package require omdcvs

# Until dbuf_1 is drawn, an fa_1 with its three inputs on one pair (its SUM
# is X ^ X ^ X) is the buffer that carries each later operand bit and each
# finished sum bit one stage on. Every operand then enters at stage 0, and
# the producer and the consumer each see a single acknowledge.
namespace eval adder {}

# the two rails of a signal entering a stage; stage 0 reads the operand
# ports and the stage after the last drives the result ports
proc adder::rails {bits stage signal} {
    if {$stage == 0} {
        if {$signal eq "carry"} {
            return {CIN CIN_N}
        }
        set port [string toupper $signal]
        return [list $port ${port}_N]
    }
    if {$stage == $bits} {
        set port [expr {$signal eq "carry" ? "COUT" : [string map {sum S} $signal]}]
        return [list $port ${port}_N]
    }
    return [list stage${stage}_$signal stage${stage}_${signal}_n]
}

# the later operand bits and the finished sums that stage k passes on
proc adder::carried {bits stage} {
    set signals {}
    for {set j 0} {$j < $stage} {incr j} {
        lappend signals sum$j
    }
    for {set j [expr {$stage + 1}]} {$j < $bits} {incr j} {
        lappend signals a$j b$j
    }
    return $signals
}

proc adder::pins {pairs} {
    set connections {}
    foreach {pin net} $pairs {
        lappend connections ".$pin\($net\)"
    }
    return [join $connections {, }]
}

proc adder::netlist {bits} {
    set inputs [list CIN CIN_N ACK RESET]
    set outputs [list AO COUT COUT_N]
    for {set k 0} {$k < $bits} {incr k} {
        lappend inputs A$k A${k}_N B$k B${k}_N
        lappend outputs S$k S${k}_N
    }
    set body {}
    set wires [dict create]

    for {set k 0} {$k < $bits} {incr k} {
        set last [expr {$k == $bits - 1}]
        set next [expr {$k + 1}]
        lappend body "    // stage $k"

        # Stage 0's hs_1 watches CIN, which the producer presents last.
        # Every later hs_1 watches sum 0, which waits for CIN at stage 0 and
        # passes one fa_1 at every stage after it. A carry can rise on two
        # of its three inputs and run ahead, so it is never watched.
        lassign [rails $bits $k [expr {$k == 0 ? "carry" : "sum0"}]] watched watched_n
        set enable [expr {$last ? "ACK" : "en$k"}]
        set ao [expr {$k == 0 ? "AO" : "ao$k"}]
        lassign [rails $bits $k a$k] a a_n
        lassign [rails $bits $k b$k] b b_n
        lassign [rails $bits $k carry] carry carry_n
        lassign [rails $bits $next sum$k] sum sum_n
        lassign [rails $bits $next carry] cout cout_n
        lappend body "    omdcvs_fa_1 adder$k ([pins [list A $a A_N $a_n B $b B_N $b_n CIN $carry CIN_N $carry_n EN $enable]]," \
            "        [pins [list SUM $sum SUM_N $sum_n COUT $cout COUT_N $cout_n]]);" \
            "    omdcvs_hs_1 hs$k ([pins [list I $watched I_N $watched_n EN $enable RESET reset$k AO $ao]]);"
        foreach net [list $sum $sum_n $cout $cout_n $enable $ao reset$k reset_n$k] {
            dict set wires $net {}
        }

        # Every fa_1 has an inv_1 of its own on EN, because one fa_1's EN
        # alone is near the top of the load grid.
        set buffers {}
        foreach signal [carried $bits $k] {
            lassign [rails $bits $k $signal] x x_n
            lassign [rails $bits $next $signal] y y_n
            set buffer_enable [expr {$last ? "ACK" : "en${k}_$signal"}]
            lappend body "    omdcvs_fa_1 buffer${k}_$signal ([pins [list A $x A_N $x_n B $x B_N $x_n CIN $x CIN_N $x_n EN $buffer_enable]]," \
                "        [pins [list SUM $y SUM_N $y_n COUT {} COUT_N {}]]);"
            lappend buffers $buffer_enable
            foreach net [list $y $y_n $buffer_enable] {
                dict set wires $net {}
            }
        }
        if {!$last} {
            lappend body "    omdcvs_inv_1 ao_inv$next ([pins [list A ao$next Y ao_n$next]]);"
            dict set wires ao_n$next {}
            foreach net [concat $enable $buffers] {
                lappend body "    omdcvs_inv_1 [string map {en en_inv} $net] ([pins [list A ao_n$next Y $net]]);"
            }
        }

        # The reset chain releases stage 0 first and each later stage one
        # pair of inverters after the stage before it.
        set from [expr {$k == 0 ? "RESET" : "reset[expr {$k - 1}]"}]
        lappend body "    omdcvs_inv_1 reset_inv$k ([pins [list A $from Y reset_n$k]]);" \
            "    omdcvs_inv_1 reset_buf$k ([pins [list A reset_n$k Y reset$k]]);" ""
    }

    set ports [concat $inputs $outputs]
    set lines [list "module omdcvs_adder$bits ([join [concat $ports {VPWR VGND}] {, }]);"]
    foreach port $inputs {
        lappend lines "    input $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    lappend lines "    inout VPWR;" "    inout VGND;"
    foreach net [dict keys $wires] {
        if {$net ni $ports} {
            lappend lines "    wire $net;"
        }
    }
    lappend lines "" {*}$body "endmodule"
    return [join $lines \n]\n
}

set bits [expr {[llength $argv] > 1 ? [lindex $argv 1] : 4}]
omdcvs::write_atomic [lindex $argv 0] "// written by tclsh block/generate.tcl\n[adder::netlist $bits]"
