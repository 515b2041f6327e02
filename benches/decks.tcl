package require omdcvs

namespace eval decks {
    # input and enable ramps, 0 % to 100 %
    variable ramp 0.1

    # height of the noise pulse in volts
    variable pulse 0.75
}

proc decks::number {value} {
    return [format %.10g $value]
}

# A source of piecewise-linear levels: each event {time level} in ns and
# fractions of VDD, reached over the ramp.
proc decks::source {name node events} {
    variable ramp
    set points [list 0 0]
    set level 0
    foreach event [lsort -real -index 0 $events] {
        lassign $event time next
        if {$next eq $level} {
            continue
        }
        lappend points [number $time]n [level $level] [number [expr {$time + $ramp}]]n [level $next]
        set level $next
    }
    return "V$name $node 0 PWL([join $points])"
}

# a source for each input, from its events where it has any
proc decks::sources {inputs events} {
    return [lmap input $inputs {
        source $input [string tolower $input] [expr {[dict exists $events $input] ? [dict get $events $input] : {}}]
    }]
}

# the reference load of 6 fF on each net
proc decks::loads {nets} {
    return [lmap net $nets {string cat "C$net $net 0 6f"}]
}

# a level as a fraction of VDD, or in volts where it ends in V
proc decks::level {value} {
    if {[string index $value 0] eq "\{"} {
        return $value
    }
    if {[string match *V $value]} {
        return [string range $value 0 end-1]
    }
    if {$value == 0} {
        return 0
    }
    if {$value == 1} {
        return "{vdd}"
    }
    return "{[number $value]*vdd}"
}

# the level of every rail of fa's inputs under a code, A its top bit
proc decks::code_state {code} {
    set state [dict create]
    foreach input {A B CIN} shift {2 1 0} {
        set value [expr {($code >> $shift) & 1}]
        dict set state $input $value
        dict set state ${input}_N [expr {!$value}]
    }
    return $state
}

# the product terms of a rail's function, each a list of inputs
proc decks::terms {function} {
    return [lmap term [split [string map {( "" ) ""} $function] |] {
        lmap literal [split $term &] {string trim $literal}
    }]
}

# The rail, dynamic node and footer net of each rail of a cell, and its
# evaluate devices, from the topology.
proc decks::rails {name} {
    set topology [omdcvs::topology::cell $name]
    set result {}
    foreach rail [dict keys [dict get $topology rails]] node [dict get $topology dynamic] {
        dict set result $rail [dict create node $node function [dict get $topology rails $rail]]
    }
    return $result
}

# The inputs of a path from the node down: the term's inputs ordered by
# the evaluate devices that the path passes through.
proc decks::path_order {name node term} {
    set topology [omdcvs::topology::cell $name]
    set devices [dict filter [dict get $topology devices] script {device nets} {
        expr {[dict get $nets role] eq "evaluate"}
    }]
    set order {}
    set net $node
    while {[llength $order] < [llength $term]} {
        set next ""
        dict for {device nets} $devices {
            if {[dict get $nets d] eq $net && ([dict get $nets g] in $term || [dict get $nets g] eq "VPWR")} {
                if {[dict get $nets g] ne "VPWR"} {
                    lappend order [dict get $nets g]
                }
                set next [dict get $nets s]
                break
            }
        }
        if {$next eq ""} {
            error "$name: no evaluate device continues the path [join $term { & }] from $net"
        }
        set net $next
    }
    return $order
}

proc decks::instance {name ports {label ""}} {
    set cellname [omdcvs::topology::cell_name $name 1]
    set nets [lmap port [omdcvs::topology::ports $name] {
        switch -- $port {
            VPWR - VPB {set port vpwr}
            VGND - VNB {set port 0}
            default {expr {[dict exists $ports $port] ? [dict get $ports $port] : [string tolower $port]}}
        }
    }]
    return "X[expr {$label eq "" ? $name : $label}] [join $nets] $cellname"
}

proc decks::header {title lines} {
    return [concat [list $title ""] [lmap line $lines {string cat "* " $line}] [list "Vpwr vpwr 0 {vdd}"]]
}

# Every code of fa_1 through a precharge and evaluate cycle. The inputs
# arrive from the top of each tree down, A, B then CIN, so that the node
# shares its charge with the tree before the path closes.
proc decks::codes {} {
    set period 6.0
    set rails [rails fa]
    set lines [header "codes: every code of omdcvs_fa_1 through precharge and evaluate" {
        "The right rail of each pair is read before the inputs return to the"
        "spacer, the wrong rail at its highest over the whole cycle."
    }]
    lappend lines [instance fa {}]
    set events [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set start [expr {$code * $period}]
        dict lappend events EN [list [expr {$start + 1.0}] 1] [list [expr {$start + 5.0}] 0]
        set values [dict create A [expr {($code >> 2) & 1}] B [expr {($code >> 1) & 1}] CIN [expr {$code & 1}]]
        foreach input {A B CIN} at {1.5 2.0 2.5} {
            set rail [expr {[dict get $values $input] ? $input : "${input}_N"}]
            dict lappend events $rail [list [expr {$start + $at}] 1] [list [expr {$start + 4.5}] 0]
        }
        set state [code_state $code]
        dict for {rail item} $rails {
            set on [omdcvs::characterise::evaluate [dict get $item function] $state]
            set node [string tolower $rail]
            if {$on} {
                lappend lines ".meas tran c${code}_right_$node find v($node) at=[number [expr {$start + 4.3}]]n"
            } else {
                lappend lines ".meas tran c${code}_wrong_$node max v($node) from=[number [expr {$start + 1.0}]]n to=[number [expr {$start + 5.0}]]n"
            }
        }
    }
    lappend lines {*}[sources {A A_N B B_N CIN CIN_N EN} $events]
    foreach rail [dict keys $rails] {
        lappend lines "C[string tolower $rail] [string tolower $rail] 0 6f"
    }
    set fractions {}
    foreach line $lines {
        if {[regexp {^\.meas tran (c\d+_(?:right|wrong)_\S+) } $line -> name]} {
            lappend fractions ".meas tran [string map {_right_ _right_fraction_ _wrong_ _wrong_fraction_} $name] param='$name / vdd'"
        }
    }
    lappend lines {*}$fractions ".tran 10p [number [expr {8 * $period}]]n" ".end"
    return [join $lines \n]\n
}

# Every path of every tree of fa_1 and hs_1 alone against its keeper. The
# rails are held at 0 V, so that each keeper stays fully on and each hold
# nfet off, and the node settles where the path and the keeper balance.
# hs_1's rail HB lies inside the cell, so its source stands on the name
# that ngspice gives the cell's own net, which joins the two.
proc decks::keeper {} {
    set period 5.0
    set lines [header "keeper: each path of omdcvs_fa_1 and omdcvs_hs_1 alone against its keeper, fully on" {
        "Each window precharges, then closes one path with EN high and reads"
        "its node after the node has settled."
    }]
    lappend lines [instance fa {}] [instance hs {RESET 0 AO ao}]
    set topologies [dict create fa [omdcvs::topology::cell fa] hs [omdcvs::topology::cell hs]]
    set events [dict create]
    set index 0
    foreach name {fa hs} {
        dict for {rail item} [rails $name] {
            set held [expr {[dict exists [dict get $topologies $name] ports $rail] ? [string tolower $rail] : "x$name.[string tolower $rail]"}]
            lappend lines "V[string map {. _} $held] $held 0 0"
            foreach term [terms [dict get $item function]] {
                set start [expr {$index * $period}]
                dict lappend events EN [list [expr {$start + 1.0}] 1] [list [expr {$start + 4.5}] 0]
                foreach input $term {
                    dict lappend events $input [list [expr {$start + 1.5}] 1] [list [expr {$start + 4.0}] 0]
                }
                set node [string tolower [dict get $item node]]
                lappend lines ".meas tran p${index}_node find v(x$name.$node) at=[number [expr {$start + 3.9}]]n" \
                    ".meas tran p${index}_node_fraction param='p${index}_node / vdd'"
                incr index
            }
        }
    }
    lappend lines {*}[sources {A A_N B B_N CIN CIN_N I I_N EN} $events]
    lappend lines ".tran 10p [number [expr {$index * $period}]]n" ".end"
    return [join $lines \n]\n
}

# Each path of fa_1 and hs_1 one device short. The path first evaluates
# once, which leaves the nets inside the tree at 0 V, and precharges.
# Its inputs then rise from the top down but the last, whose gate stays
# at 0.4 V for a millisecond, while the node shares its charge with the
# discharged nets and the device at 0.4 V leaks.
proc decks::retention {} {
    set period 1001000.0
    set lines [header "retention: each path of omdcvs_fa_1 and omdcvs_hs_1 one device short, held 1 ms" {
        "The last device's gate sits at 0.4 V over the hold. The node's lowest"
        "level is read over the hold, from 0.5 ns after the last input, and"
        "over the whole disturbance, from the first input of the path."
    }]
    lappend lines [instance fa {}] [instance hs {RESET 0 AO ao}]
    set inputs {A A_N B B_N CIN CIN_N I I_N EN}
    set events [dict create]
    set index 0
    foreach {name instance} {fa xfa hs xhs} {
        dict for {rail item} [rails $name] {
            foreach term [terms [dict get $item function]] {
                set start [expr {$index * $period}]
                set order [path_order $name [dict get $item node] $term]
                dict lappend events EN [list [expr {$start + 1.0}] 1] [list [expr {$start + 3.0}] 0] \
                    [list [expr {$start + 4.0}] 1] [list [expr {$start + 1000600.0}] 0]
                foreach input $order {
                    dict lappend events $input [list [expr {$start + 1.5}] 1] [list [expr {$start + 2.5}] 0]
                }
                set at 4.5
                foreach input [lrange $order 0 end-1] {
                    dict lappend events $input [list [expr {$start + $at}] 1] [list [expr {$start + 1000500.0}] 0]
                    set at [expr {$at + 0.5}]
                }
                set last [lindex $order end]
                dict lappend events $last [list [expr {$start + $at}] 0.4V] [list [expr {$start + 1000500.0}] 0]
                set node [string tolower [dict get $item node]]
                set end [number [expr {$start + $at + 1000000.0}]]n
                lappend lines ".meas tran p${index}_sharing min v($instance.$node) from=[number [expr {$start + 4.5}]]n to=$end" \
                    ".meas tran p${index}_sharing_fraction param='p${index}_sharing / vdd'" \
                    ".meas tran p${index}_node min v($instance.$node) from=[number [expr {$start + $at + 0.5}]]n to=$end" \
                    ".meas tran p${index}_node_fraction param='p${index}_node / vdd'"
                incr index
            }
        }
    }
    lappend lines {*}[sources $inputs $events]
    # a step of at most 1 us over the millisecond holds, with the edges
    # resolved by ngspice's own control at the breakpoints of the sources
    lappend lines ".tran 1n [number [expr {$index * $period}]]n 0 1u" ".end"
    return [join $lines \n]\n
}

# Each rail of fa_1 and hs_1 evaluated and then held for a millisecond
# with its inputs back at the spacer. hs_1 watches the CIN pair of fa_1,
# and HB, its node's inverted output, is read as its output.
proc decks::hold {} {
    set period 1002000.0
    set lines [header "hold: each evaluated rail of omdcvs_fa_1 and omdcvs_hs_1 held 1 ms at the spacer" {
        "The inputs return to the spacer 1 ns after they rise, and each rail's"
        "lowest level over the hold is read."
    }]
    lappend lines [instance fa {}] [instance hs {I cin I_N cin_n RESET 0 AO ao}] "Cao ao 0 6f"
    lappend lines {*}[loads {sum sum_n cout cout_n}]
    set events [dict create]
    set index 0
    foreach code {{A B CIN} {A_N B_N CIN_N}} rails {{sum cout} {sum_n cout_n}} {
        set start [expr {$index * $period}]
        dict lappend events EN [list [expr {$start + 1.0}] 1] [list [expr {$start + 1001500.0}] 0]
        foreach input $code {
            dict lappend events $input [list [expr {$start + 1.5}] 1] [list [expr {$start + 2.5}] 0]
        }
        foreach node [concat $rails xhs.hb] {
            set name [string map {. _} $node]
            lappend lines ".meas tran h${index}_$name min v($node) from=[number [expr {$start + 3.0}]]n to=[number [expr {$start + 1001000.0}]]n" \
                ".meas tran h${index}_${name}_fraction param='h${index}_$name / vdd'"
        }
        incr index
    }
    lappend lines {*}[sources {A A_N B B_N CIN CIN_N EN} $events]
    lappend lines ".tran 1n [number [expr {$index * $period}]]n 0 1u" ".end"
    return [join $lines \n]\n
}

# The paths of fa_1 that a valid code leaves one device short on the
# node that does not evaluate: for every code, each rail that the code
# leaves low and each of its terms that lacks exactly one literal of the
# code. A term that lacks two literals keeps a device at 0 V in series
# with the one at 0.4 V.
proc decks::hold_present_windows {} {
    set windows {}
    for {set code 0} {$code < 8} {incr code} {
        set state [code_state $code]
        set held [lmap input {A B CIN} {expr {[dict get $state $input] ? $input : "${input}_N"}}]
        dict for {rail item} [rails fa] {
            if {[omdcvs::characterise::evaluate [dict get $item function] $state]} {
                continue
            }
            foreach term [terms [dict get $item function]] {
                set missing [lmap literal $term {expr {[dict get $state $literal] ? [continue] : $literal}}]
                if {[llength $missing] != 1} {
                    continue
                }
                lappend windows [dict create code $held rail $rail node [dict get $item node] \
                    path [path_order fa [dict get $item node] $term] missing [lindex $missing 0]]
            }
        }
    }
    return $windows
}

# Each window of hold_present_windows: fa_1 evaluates with the code held
# and EN high, and 2.5 ns later the input that the path lacks rises to
# 0.4 V for a millisecond while its complementary rail stays high. The
# node that did not evaluate has only its keeper, gated by its own
# output, to hold it.
proc decks::hold_present {} {
    set period 1001000.0
    set hold 1000000.0
    set lines [header "hold with the operands present: a path of omdcvs_fa_1 one device short beside an evaluated rail, held 1 ms" {
        "The code rises 0.5 ns after EN and stays. Over the hold the node that"
        "did not evaluate sees one path of its tree short of the one input that"
        "the code lacks, whose gate sits at 0.4 V. The node's lowest level is"
        "read over the hold. omdcvs_hs_1 has a single dynamic node and no"
        "complementary node, so it has no such case."
    }]
    lappend lines [instance fa {}]
    lappend lines {*}[loads {sum sum_n cout cout_n}]
    set events [dict create]
    set index 0
    foreach window [hold_present_windows] {
        set start [expr {$index * $period}]
        set begin [expr {$start + 4.0}]
        set end [expr {$begin + $hold}]
        dict lappend events EN [list [expr {$start + 1.0}] 1] [list [expr {$end + 1.0}] 0]
        foreach input [dict get $window code] {
            dict lappend events $input [list [expr {$start + 1.5}] 1] [list [expr {$end + 0.5}] 0]
        }
        dict lappend events [dict get $window missing] [list $begin 0.4V] [list $end 0]
        set node [string tolower [dict get $window node]]
        lappend lines "* q$index: [dict get $window node], code [join [dict get $window code]],\
                path [join [dict get $window path] { & }] short of [dict get $window missing]" \
            ".meas tran q${index}_node min v(xfa.$node) from=[number $begin]n to=[number $end]n" \
            ".meas tran q${index}_node_fraction param='q${index}_node / vdd'"
        incr index
    }
    lappend lines {*}[sources {A A_N B B_N CIN CIN_N EN} $events]
    lappend lines ".tran 1n [number [expr {$index * $period}]]n 0 1u" ".end"
    return [join $lines \n]\n
}

# A driving fa_1 that evaluates the code 000 on the edge of drive, with
# the given load on each rail. Its inputs are tied, because only its
# rails' edges are wanted.
proc decks::driver {label loads} {
    set ports [dict create EN drive]
    foreach input {A B CIN} {
        dict set ports $input 0
        dict set ports ${input}_N vpwr
    }
    foreach rail {SUM SUM_N COUT COUT_N} {
        dict set ports $rail ${label}_[string tolower $rail]
    }
    set lines [list [instance fa $ports $label]]
    dict for {rail load} $loads {
        set net ${label}_[string tolower $rail]
        lappend lines "C$net $net 0 [number $load]f"
    }
    return $lines
}

# Every code of fa_1 against hs_1 at the rated load. Each guarded fa_1
# carries the rated load on its rails. From the input edge, its last pair
# copies through a voltage source the slowest rail of a driving fa_1 at
# the rated load (SUM_N of the code 000), whose transition the Liberty
# files round up into the max_transition of a rail input at each corner.
# The earlier pairs are valid before it, and EN is high. The hs_1
# watching that pair takes it from a driving fa_1 at the lightest load
# that the block gives a rail, hs_1's own input and the shortest wire,
# on its fastest rail, COUT_N. One hs_1 watches a pair that is true and
# one a pair that is false, and each AO drives an inv_1 over the shortest
# wire. From the enable edge, every pair is valid during precharge and EN
# rises over the slowest transition that EN is rated for. The logic delay
# runs from the 50 % point of the last pair or EN to the later of fa_1's
# two rising rails, the guarding delay from the 50 % point of the watched
# rail or EN to AO falling, and each case prints their ratio.
proc decks::margin {edge} {
    set rated [expr {[omdcvs::sizing::rated_load fa 1] * 1e3}]
    set wire [expr {$omdcvs::sizing::pin_wire * 1e3}]
    set enable_ramp [expr {[lindex $omdcvs::characterise::slews end] / 0.6}]
    set lines [header "margin from the $edge edge: omdcvs_fa_1 at its rated load against omdcvs_hs_1 for every code" {
        "Delays at 50 % of VDD."
    }]

    # drivers
    lappend lines {*}[driver heavy [dict create SUM $rated SUM_N $rated COUT $rated COUT_N $rated]]
    set light_loads [dict create SUM $rated SUM_N $rated COUT $wire COUT_N $wire]
    foreach watch {i i_n} {
        lappend lines {*}[driver light_$watch $light_loads]
        set ports [dict create I light_${watch}_cout I_N light_${watch}_cout_n EN en RESET 0 AO ao_$watch]
        if {$watch eq "i"} {
            dict set ports I light_${watch}_cout_n
            dict set ports I_N light_${watch}_cout
        }
        lappend lines [instance hs $ports hs_$watch] [instance inv [dict create A ao_$watch Y ao_load_$watch] inv_$watch] \
            "Cao_$watch ao_$watch 0 [number $wire]f"
    }

    set events [dict create]
    if {$edge eq "input"} {
        dict set events EN [list {1.0 1}]
        dict set events EARLY [list {1.5 1}]
        dict set events DRIVE [list {3.0 1}]
    } else {
        dict set events EARLY [list {0.5 1}]
        dict set events DRIVE [list {1.0 1}]
    }
    set from 2.5

    # guarded cells
    set index 0
    foreach last {A B CIN} {
        for {set code 0} {$code < 8} {incr code} {
            # From the enable edge every pair is valid before EN, so the
            # cases of one code share one guarded cell.
            set state [code_state $code]
            set label [expr {$edge eq "input" ? "fa_[string tolower $last]_$code" : "fa_$code"}]
            set shared [expr {$edge eq "enable" && $last ne "A"}]
            set ports [dict create]
            dict for {input value} $state {
                set pair [string map {_N ""} $input]
                if {$pair eq $last} {
                    set net ${label}_[string tolower $input]
                    if {!$shared} {
                        lappend lines "E$net $net 0 heavy_[expr {$value ? "sum_n" : "sum"}] 0 1"
                    }
                    dict set ports $input $net
                } else {
                    dict set ports $input [expr {$value ? "early" : 0}]
                }
            }
            set rising {}
            dict for {rail item} [rails fa] {
                set net ${label}_[string tolower $rail]
                dict set ports $rail $net
                if {!$shared} {
                    lappend lines "C$net $net 0 [number $rated]f"
                }
                if {[omdcvs::characterise::evaluate [dict get $item function] $state]} {
                    lappend rising $net
                }
            }
            if {!$shared} {
                lappend lines [instance fa $ports $label]
            }

            set watch [expr {[dict get $state $last] ? "i" : "i_n"}]
            if {$edge eq "input"} {
                set input [dict get $ports [expr {[dict get $state $last] ? $last : "${last}_N"}]]
                set trigger "v($input) val='vdd/2' rise=1"
                set guard_trigger "v(light_${watch}_cout_n) val='vdd/2' rise=1"
            } else {
                set trigger "v(en) val='vdd/2' rise=1"
                set guard_trigger $trigger
            }

            # A carry rail may rise before the last pair arrives, which
            # gives it a negative delay, so its crossing is sought from EN.
            set names {}
            foreach output $rising {
                set name m${index}_[string range $output [string length $label]+1 end]
                lappend lines ".meas tran $name trig $trigger td=${from}n targ v($output) val='vdd/2' rise=1 td=0.5n"
                lappend names $name
            }
            lappend lines ".meas tran m${index}_guard trig $guard_trigger td=${from}n targ v(ao_$watch) val='vdd/2' fall=1 td=${from}n" \
                ".meas tran m${index}_logic param='max([join $names ,])'" \
                ".meas tran m${index}_ratio param='m${index}_guard / m${index}_logic'"
            incr index
        }
    }

    # sources
    foreach {name node} {EARLY early DRIVE drive} {
        lappend lines [source $name $node [dict get $events $name]]
    }
    if {$edge eq "input"} {
        lappend lines [source EN en [dict get $events EN]]
    } else {
        lappend lines "VEN en 0 PWL(0 0 3n 0 [number [expr {3.0 + $enable_ramp}]]n {vdd})"
    }
    lappend lines ".tran 10p 7n" ".end"
    return [join $lines \n]\n
}

proc decks::margin_input {} {
    return [margin input]
}

proc decks::margin_enable {} {
    return [margin enable]
}

# A stage of fa_1 with its hs_1 from power-up: every dynamic node at 0 V,
# RESET high, EN (the consumer's acknowledge) low and the inputs at the
# spacer, then RESET falls.
proc decks::start_up {} {
    set lines [header "start-up: a stage of omdcvs_fa_1 and omdcvs_hs_1 released from RESET" {
        "The outputs must be the spacer and AO high once RESET has fallen."
    }]
    lappend lines [instance fa {}] [instance hs {I cin I_N cin_n RESET reset AO ao}] "Cao ao 0 6f"
    lappend lines {*}[loads {sum sum_n cout cout_n}]
    foreach input {a a_n b b_n cin cin_n en} {
        lappend lines "V$input $input 0 0"
    }
    lappend lines [source RESET reset {{0 1} {2.0 0}}]
    set nodes {}
    dict for {rail item} [rails fa] {
        lappend nodes "v(xfa.[string tolower [dict get $item node]])=0"
    }
    lappend nodes "v(xhs.nh)=0"
    lappend lines ".ic [join $nodes]"
    foreach output {sum sum_n cout cout_n} {
        lappend lines ".meas tran s_$output find v($output) at=5n" ".meas tran s_${output}_fraction param='s_$output / vdd'"
    }
    lappend lines ".meas tran s_ao find v(ao) at=5n" ".meas tran ao param='s_ao / vdd'" ".tran 10p 5n" ".end"
    return [join $lines \n]\n
}

# Each path of fa_1 and hs_1 with its other inputs high and EN high, and
# a pulse of 500 ps on its last input, whose height is the parameter
# pulse. The node's lowest level and the rail's highest over the pulse
# and the 2 ns after it are read.
proc decks::noise {} {
    variable pulse
    set period 6.0
    set lines [header "noise: a 500 ps pulse on the last input of each path of omdcvs_fa_1 and omdcvs_hs_1" {
        "The pulse rises and falls over the ramp, and is flat at its height for"
        "500 ps in between."
    }]
    lappend lines ".param pulse=$pulse" [instance fa {}] [instance hs {RESET 0 AO ao}] "Cao ao 0 6f"
    lappend lines {*}[loads {sum sum_n cout cout_n}]
    set inputs {A A_N B B_N CIN CIN_N I I_N EN}
    set events [dict create]
    set index 0
    foreach {name instance} {fa xfa hs xhs} {
        dict for {rail item} [rails $name] {
            foreach term [terms [dict get $item function]] {
                set start [expr {$index * $period}]
                set order [path_order $name [dict get $item node] $term]
                dict lappend events EN [list [expr {$start + 1.0}] 1] [list [expr {$start + 5.5}] 0]
                foreach input [lrange $order 0 end-1] {
                    dict lappend events $input [list [expr {$start + 1.5}] 1] [list [expr {$start + 5.0}] 0]
                }
                dict lappend events [lindex $order end] [list [expr {$start + 2.0}] "{pulse}"] [list [expr {$start + 2.6}] 0]
                set node [string tolower [dict get $item node]]
                set output [expr {$name eq "fa" ? [string tolower $rail] : "$instance.hb"}]
                set name_output [string map {. _} $output]
                set from [number [expr {$start + 2.0}]]n
                set to [number [expr {$start + 4.7}]]n
                lappend lines ".meas tran n${index}_node min v($instance.$node) from=$from to=$to" \
                    ".meas tran n${index}_node_fraction param='n${index}_node / vdd'" \
                    ".meas tran n${index}_output max v($output) from=$from to=$to" \
                    ".meas tran n${index}_output_fraction param='n${index}_output / vdd'"
                incr index
            }
        }
    }
    lappend lines {*}[sources $inputs $events]
    lappend lines ".tran 10p [number [expr {$index * $period}]]n" ".end"
    return [join $lines \n]\n
}

# the deck with its title line first, as SPICE reads it
proc decks::write {path text} {
    set lines [split $text \n]
    omdcvs::write_atomic $path [join [linsert $lines 1 "* written by tclsh benches/decks.tcl"] \n]
}

if {[info exists argv0] && [file tail $argv0] eq "decks.tcl"} {
    set folder [file dirname [info script]]
    foreach bench {codes keeper retention hold hold_present margin_input margin_enable start_up noise} {
        decks::write [file join $folder $bench.sp] [decks::$bench]
    }
}
