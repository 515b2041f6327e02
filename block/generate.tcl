package require omdcvs
source [file join [file dirname [file normalize [info script]]] ports.tcl]

# Until dbuf_1 is drawn, an fa_1 with its three inputs on one pair (its SUM
# is X ^ X ^ X) is the buffer that carries each later operand bit and each
# finished sum bit one stage on. Every operand then enters at stage 0, and
# the producer and the consumer each see a single acknowledge.
namespace eval adder {
    # Every driven pin adds the library's shortest wire to its net. The
    # routed block's wire is longer, and make loads reads it from the SPEF.
    variable wire $omdcvs::sizing::pin_wire
}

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

# every pair that enters stage k from the cells of stage k - 1, in the
# order that breaks a tie between equally slow pairs
proc adder::entering {bits stage} {
    set signals {}
    for {set j 0} {$j < $stage} {incr j} {
        lappend signals sum$j
    }
    for {set j $stage} {$j < $bits} {incr j} {
        lappend signals a$j b$j
    }
    lappend signals carry
    return $signals
}

# The block as ports, wires and a body of instances, comments and blank
# lines. An instance is its cell, its name and its pins as pin and net
# pairs, one list for each line of the netlist. watched gives the signal
# that the hs_1 of each stage after the first watches, and an hs_1 of a
# stage that it does not name is left unconnected on I and I_N.
proc adder::design {bits watched} {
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
        lappend body [list comment "stage $k"]

        set watched_p {}
        set watched_n {}
        if {$k == 0} {
            lassign [rails $bits $k carry] watched_p watched_n
        } elseif {[dict exists $watched $k]} {
            lassign [rails $bits $k [dict get $watched $k]] watched_p watched_n
        }
        set enable [expr {$last ? "ACK" : "en$k"}]
        set ao [expr {$k == 0 ? "AO" : "ao$k"}]
        lassign [rails $bits $k a$k] a a_n
        lassign [rails $bits $k b$k] b b_n
        lassign [rails $bits $k carry] carry carry_n
        lassign [rails $bits $next sum$k] sum sum_n
        lassign [rails $bits $next carry] cout cout_n
        lappend body [list instance omdcvs_fa_1 adder$k [list \
                [list A $a A_N $a_n B $b B_N $b_n CIN $carry CIN_N $carry_n EN $enable] \
                [list SUM $sum SUM_N $sum_n COUT $cout COUT_N $cout_n]]] \
            [list instance omdcvs_hs_1 hs$k [list [list I $watched_p I_N $watched_n EN $enable RESET reset$k AO $ao]]]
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
            lappend body [list instance omdcvs_fa_1 buffer${k}_$signal [list \
                [list A $x A_N $x_n B $x B_N $x_n CIN $x CIN_N $x_n EN $buffer_enable] \
                [list SUM $y SUM_N $y_n COUT {} COUT_N {}]]]
            lappend buffers $buffer_enable
            foreach net [list $y $y_n $buffer_enable] {
                dict set wires $net {}
            }
        }
        if {!$last} {
            lappend body [list instance omdcvs_inv_1 ao_inv$next [list [list A ao$next Y ao_n$next]]]
            dict set wires ao_n$next {}
            foreach net [concat $enable $buffers] {
                lappend body [list instance omdcvs_inv_1 [string map {en en_inv} $net] [list [list A ao_n$next Y $net]]]
            }
        }

        # The reset chain releases stage 0 first and each later stage one
        # pair of inverters after the stage before it.
        set from [expr {$k == 0 ? "RESET" : "reset[expr {$k - 1}]"}]
        lappend body [list instance omdcvs_inv_1 reset_inv$k [list [list A $from Y reset_n$k]]] \
            [list instance omdcvs_inv_1 reset_buf$k [list [list A reset_n$k Y reset$k]]] [list blank]
    }
    set ports [concat $inputs $outputs]
    set wires [lmap net [dict keys $wires] {expr {$net in $ports ? [continue] : $net}}]
    return [dict create inputs $inputs outputs $outputs wires $wires body $body]
}

# the largest of one attribute of a pin over the Liberty files, or the
# least where least is given; empty where no file gives it
proc adder::attribute {libraries cell pin name {pick max}} {
    set values {}
    foreach library $libraries {
        if {[dict exists $library pins [list $cell $pin] $name]} {
            lappend values [dict get $library pins [list $cell $pin] $name]
        }
    }
    return [expr {[llength $values] ? [tcl::mathfunc::$pick {*}$values] : ""}]
}

# Each driven net's load in pF, its driver and the driver's least
# max_capacitance. An output port stands for one data input of a consumer
# made of the same cells, the largest of the library, with its wire.
proc adder::loads {design libraries} {
    variable wire
    set consumer [tcl::mathfunc::max {*}[lmap library $libraries {ports::consumer $library}]]
    set drivers [dict create]
    set loads [dict create]
    foreach item [dict get $design body] {
        lassign $item kind cell name groups
        if {$kind ne "instance"} {
            continue
        }
        foreach {pin net} [concat {*}$groups] {
            set directions [lsort -unique [lmap library $libraries {
                expr {[dict exists $library pins [list $cell $pin] direction] ? [dict get $library pins [list $cell $pin] direction] : [continue]}
            }]]
            if {[llength $directions] != 1} {
                error "the Liberty files give [expr {[llength $directions] ? "two directions" : "no direction"}] of $pin of $cell"
            }
            set direction [lindex $directions 0]
            if {$net eq ""} {
                continue
            }
            if {$direction eq "output"} {
                if {[dict exists $drivers $net]} {
                    error "$net has two drivers"
                }
                dict set drivers $net [list $name $cell $pin]
            } else {
                set capacitance [attribute $libraries $cell $pin capacitance]
                if {$capacitance eq ""} {
                    error "no Liberty file gives the capacitance of $pin of $cell"
                }
                dict set loads $net [expr {([dict exists $loads $net] ? [dict get $loads $net] : 0) + $capacitance + $wire}]
            }
        }
    }
    foreach port [dict get $design outputs] {
        dict set loads $port [expr {([dict exists $loads $port] ? [dict get $loads $port] : 0) + $consumer + $wire}]
    }
    set result [dict create]
    dict for {net driver} $drivers {
        lassign $driver name cell pin
        dict set result $net [dict create load [expr {[dict exists $loads $net] ? [dict get $loads $net] : 0}] \
            driver $name cell $cell pin $pin \
            limit [attribute $libraries $cell $pin max_capacitance min]]
    }
    return $result
}

# Linear in load along the row at the reference slew. Beyond the grid the
# end segment is extended, as an STA tool does, because a rail that feeds
# a buffer carries more than the grid's 18 fF.
proc adder::interpolate {row load} {
    lassign $row index values
    set last [expr {[llength $index] - 1}]
    set segment 0
    while {$segment < $last - 1 && $load > [lindex $index [expr {$segment + 1}]]} {
        incr segment
    }
    set x0 [lindex $index $segment]
    set x1 [lindex $index [expr {$segment + 1}]]
    set y0 [lindex $values $segment]
    set y1 [lindex $values [expr {$segment + 1}]]
    return [expr {$y0 + ($y1 - $y0) * ($load - $x0) / ($x1 - $x0)}]
}

# the delay of a rail from EN rising, the worst over the Liberty files
proc adder::delay {libraries cell pin load} {
    set delays {}
    foreach library $libraries {
        set key [list $cell EN $pin rise]
        if {![dict exists $library rows $key]} {
            error "no cell_rise table from EN to $pin of $cell"
        }
        lappend delays [interpolate [dict get $library rows $key] $load]
    }
    return [tcl::mathfunc::max {*}$delays]
}

# hs k watches the pair entering stage k whose rail rises last from EN, at
# the reference slew and at the pair's load with hs k's own pin on it.
# Pairs that tie, as every pair that feeds a buffer does, go to the first
# in the order of entering, so that sum 0, which waits for CIN at stage 0,
# keeps the watch where no pair is slower. A carry can rise on two of its
# three inputs and run ahead of the sums from an input edge, so a carry
# that comes out slowest leaves no pair to watch and stops the generator.
proc adder::watched {bits libraries} {
    set watched [dict create]
    set delays [dict create]
    for {set k 1} {$k < $bits} {incr k} {
        set slowest {}
        foreach signal [entering $bits $k] {
            dict set watched $k $signal
            set loads [loads [design $bits $watched] $libraries]
            set delay [tcl::mathfunc::max {*}[lmap net [rails $bits $k $signal] {
                set rail [dict get $loads $net]
                delay $libraries [dict get $rail cell] [dict get $rail pin] [dict get $rail load]
            }]]
            if {$slowest eq "" || $delay > [lindex $slowest 1] + 1e-9} {
                set slowest [list $signal $delay]
            }
        }
        lassign $slowest signal delay
        if {$signal eq "carry"} {
            error "the carry entering stage $k is the slowest pair from EN ([format %.4f $delay] ns), and a carry may arrive first from an input edge"
        }
        dict set watched $k $signal
        dict set delays $k [format %.4f $delay]
    }
    return [dict create watched $watched delays $delays]
}

proc adder::pins {pairs} {
    set connections {}
    foreach {pin net} $pairs {
        lappend connections ".$pin\($net\)"
    }
    return [join $connections {, }]
}

proc adder::netlist {bits libraries} {
    set choice [watched $bits $libraries]
    set design [design $bits [dict get $choice watched]]
    set loads [loads $design $libraries]

    variable wire
    set lines [list "// load of every driven net in fF, each pin that it drives at its largest capacitance" \
        "// in the Liberty files with [format %.2f [expr {$wire * 1000}]] fF of wire, and its driver's least max_capacitance" \
        [format "// %-16s %6s %6s  %s" net load limit driver]]
    foreach net [lsort [dict keys $loads]] {
        set rail [dict get $loads $net]
        set limit [dict get $rail limit]
        if {$limit ne ""} {
            set limit [format %.2f [expr {$limit * 1000}]]
        } else {
            set limit none
        }
        lappend lines [format "// %-16s %6.2f %6s  %s/%s" $net [expr {[dict get $rail load] * 1000}] $limit \
            [dict get $rail driver] [dict get $rail pin]]
    }
    dict for {k delay} [dict get $choice delays] {
        lappend lines "// hs$k watches [dict get $choice watched $k], $delay ns from EN"
    }

    set ports [concat [dict get $design inputs] [dict get $design outputs]]
    lappend lines "module omdcvs_adder$bits ([join [concat $ports {VPWR VGND}] {, }]);"
    foreach port [dict get $design inputs] {
        lappend lines "    input $port;"
    }
    foreach port [dict get $design outputs] {
        lappend lines "    output $port;"
    }
    lappend lines "    inout VPWR;" "    inout VGND;"
    foreach net [dict get $design wires] {
        lappend lines "    wire $net;"
    }
    lappend lines ""
    foreach item [dict get $design body] {
        lassign $item kind cell name groups
        switch $kind {
            comment {
                lappend lines "    // $cell"
            }
            blank {
                lappend lines ""
            }
            instance {
                set text "    $cell $name ([pins [lindex $groups 0]]"
                foreach group [lrange $groups 1 end] {
                    lappend lines "$text,"
                    set text "        [pins $group]"
                }
                lappend lines "$text);"
            }
        }
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    lassign $::argv out bits
    set paths [lrange $::argv 2 end]
    if {$out eq "" || ![string is integer -strict $bits] || [llength $paths] == 0} {
        puts stderr "usage: tclsh block/generate.tcl OUT BITS LIBERTY..."
        exit 2
    }
    set libraries [lmap path $paths {ports::read_liberty $path}]
    set text "// written by tclsh block/generate.tcl from [join [lmap path $paths {file tail $path}] {, }]\n"
    omdcvs::write_atomic $out $text[adder::netlist $bits $libraries]
}
