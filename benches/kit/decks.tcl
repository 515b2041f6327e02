namespace eval kit {
    variable vdd 1.8

    # input slew from 20 % to 80 % (ns), and the load on every output (fF)
    variable slew 0.1
    variable load 6

    variable library /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice

    # The options of the characteriser, so that the delays compare with its
    # Liberty tables: steps shorten along each edge and are at most 10 ps.
    variable options ".option reltol=1e-4 chgtol=1e-16 trtol=1"
    variable step 10p

    # the windows of each deck (ns)
    variable input_period 8.0
    variable enable_period 6.0
    variable cycle_period 6.0
    variable kit_delay_period 4.0
    variable kit_energy_period 3.0

    # the last code of the cycles runs first, so that every measured
    # cycle follows another cycle
    variable cycle_codes {7 0 1 2 3 4 5 6 7}

    variable omdcvs_drivers {a a_n b b_n cin cin_n en}
    variable kit_drivers {a b cin}
}

proc kit::number {value} {
    return [format %.10g $value]
}

# full ramp of the edges, 0 % to 100 %
proc kit::ramp {} {
    variable slew
    return [expr {$slew / 0.6}]
}

# A piecewise-linear source from its level at 0 and its events
# {time level}, level 0 or 1, each reached over the ramp.
proc kit::source {node initial events} {
    variable vdd
    set ramp [ramp]
    set level $initial
    set points [list 0 [expr {$level ? $vdd : 0}]]
    foreach event [lsort -real -index 0 $events] {
        lassign $event time next
        if {$next == $level} {
            continue
        }
        lappend points [number $time]n [expr {$level ? $vdd : 0}] \
            [number [expr {$time + $ramp}]]n [expr {$next ? $vdd : 0}]
        set level $next
    }
    return "V$node $node 0 PWL([join $points])"
}

proc kit::bits {code} {
    return [dict create a [expr {($code >> 2) & 1}] b [expr {($code >> 1) & 1}] cin [expr {$code & 1}]]
}

proc kit::sum {code} {
    set bits [bits $code]
    return [expr {[dict get $bits a] ^ [dict get $bits b] ^ [dict get $bits cin]}]
}

proc kit::cout {code} {
    set bits [bits $code]
    return [expr {[dict get $bits a] + [dict get $bits b] + [dict get $bits cin] >= 2}]
}

# the rail of each pair that a code raises
proc kit::code_rails {code} {
    return [dict map {input value} [bits $code] {expr {$value ? $input : "${input}_n"}}]
}

# the two rails of omdcvs_fa_1 that rise under a code
proc kit::rising_outputs {code} {
    return [list [expr {[sum $code] ? "sum" : "sum_n"}] [expr {[cout $code] ? "cout" : "cout_n"}]]
}

proc kit::half {} {
    variable vdd
    return [number [expr {$vdd / 2.0}]]
}

proc kit::header {title lines} {
    variable library
    variable options
    variable vdd
    return [concat [list $title "* written by tclsh benches/kit/decks.tcl"] \
        [lmap line $lines {string cat "* " $line}] \
        [list "* benches/kit/kit.tcl adds the netlist and the cell's instance." \
            ".lib $library tt" ".temp 27" $options "Vvpwr vpwr 0 $vdd"]]
}

proc kit::loads {outputs} {
    variable load
    return [lmap output $outputs {string cat "C$output $output 0 ${load}f"}]
}

proc kit::delay_measure {name input edge from output direction to} {
    set half [half]
    return ".meas tran $name trig v($input) val=$half $edge=1 td=[number $from]n\
        targ v($output) val=$half $direction=1 td=[number $to]n"
}

# The power drawn from VPWR, the current of each driver times VDD, and
# the power of all the sources, each as the voltage of a node of its own.
# ngspice stops a deck after 99 par() expressions, so the measures read
# these nodes instead. While a source is flat, its V*I is what its driver
# draws, VDD times its current when high and nothing when low.
proc kit::power_sources {drivers} {
    variable vdd
    set lines [list "Bpower_vpwr power_vpwr 0 V=-v(vpwr)*i(vvpwr)"]
    set terms [list v(power_vpwr)]
    foreach driver $drivers {
        lappend lines "Bdrive_$driver drive_$driver 0 V=-$vdd*i(v$driver)"
        lappend terms "-v($driver)*i(v$driver)"
    }
    lappend lines "Bpower power 0 V=[join $terms {}]"
    return $lines
}

# The spans over which each driver's pull-up conducts, from the start of
# each rising edge to the start of the next falling edge, each given to
# the window in which its edge rises. Spans that begin before the first
# window are dropped with the cycle they belong to.
proc kit::drive_windows {windows drivers initial events} {
    set spans {}
    foreach driver $drivers {
        set level [dict get $initial $driver]
        set rise ""
        foreach event [lsort -real -index 0 [dict get $events $driver]] {
            lassign $event time next
            if {$next == $level} {
                continue
            }
            if {$next} {
                set rise $time
            } else {
                if {$rise ne ""} {
                    lappend spans [list $driver $rise $time]
                }
                set rise ""
            }
            set level $next
        }
        if {$rise ne ""} {
            error "[string toupper $driver] rises at [number $rise] ns and does not fall again"
        }
    }
    set result {}
    foreach window $windows {
        set drives [dict create]
        foreach span $spans {
            lassign $span driver from to
            if {$from < [dict get $window from] || $from >= [dict get $window to]} {
                continue
            }
            if {[dict exists $drives $driver]} {
                error "[string toupper $driver] rises twice in the window from [number [dict get $window from]] ns"
            }
            dict set drives $driver [list $from $to]
        }
        lappend result [dict set window drives $drives]
    }
    return $result
}

# The current of a driver is integrated with its sign. The trapezoidal
# rule leaves a ringing of about 1 uA on a source for nanoseconds after
# an edge, which a rectified current would count as energy.
proc kit::energy_measures {label window quiet} {
    set from [dict get $window from]
    set to [dict get $window to]
    set lines [list ".meas tran energy_${label}_vpwr integ v(power_vpwr) from=[number $from]n to=[number $to]n"]
    dict for {driver span} [dict get $window drives] {
        lassign $span start end
        lappend lines ".meas tran drive_${label}_$driver integ v(drive_$driver) from=[number $start]n to=[number $end]n"
    }
    lappend lines ".meas tran quiet_$label avg v(power) from=[number [expr {$to - $quiet}]]n to=[number $to]n"
    return $lines
}

# The cases of omdcvs_fa_1 from the input edge: every code, with each
# pair in turn arriving last. EN is high and the other pairs present.
proc kit::input_cases {} {
    set cases {}
    for {set code 0} {$code < 8} {incr code} {
        foreach last {a b cin} {
            lappend cases [dict create code $code last $last outputs [rising_outputs $code]]
        }
    }
    return $cases
}

proc kit::omdcvs_input {} {
    variable input_period
    set lines [header "omdcvs_fa_1 from the edge of the last input pair, every code" {
        "EN rises, the two other pairs arrive from the top of the tree down,"
        "and the last pair 1 ns later. Delays at 50 % of VDD to each rail"
        "that rises. A carry rail may rise before the last pair arrives,"
        "which gives a negative delay."
    }]
    lappend lines {*}[loads {sum sum_n cout cout_n}]
    set events [dict create]
    set index 0
    foreach case [input_cases] {
        set code [dict get $case code]
        set last [dict get $case last]
        set start [expr {$index * $input_period}]
        set rails [code_rails $code]
        dict lappend events en [list [expr {$start + 1.0}] 1] [list [expr {$start + 7.0}] 0]
        set at 1.5
        foreach input {a b cin} {
            set time [expr {$input eq $last ? 3.0 : $at}]
            if {$input ne $last} {
                set at [expr {$at + 0.5}]
            }
            dict lappend events [dict get $rails $input] [list [expr {$start + $time}] 1] [list [expr {$start + 6.5}] 0]
        }
        foreach output [dict get $case outputs] {
            lappend lines [delay_measure input_c${code}_${last}_$output [dict get $rails $last] rise \
                [expr {$start + 2.5}] $output rise [expr {$start + 1.0}]]
        }
        incr index
    }
    foreach node {a a_n b b_n cin cin_n en} {
        lappend lines [source $node 0 [expr {[dict exists $events $node] ? [dict get $events $node] : {}}]]
    }
    lappend lines ".tran $::kit::step [number [expr {$index * $input_period}]]n" ".end"
    return [join $lines \n]\n
}

proc kit::omdcvs_enable {} {
    variable enable_period
    set lines [header "omdcvs_fa_1 from the rising edge of EN, every code" {
        "The code arrives while EN is low and EN rises 1.5 ns later."
        "Delays at 50 % of VDD to each rail that rises."
    }]
    lappend lines {*}[loads {sum sum_n cout cout_n}]
    set events [dict create]
    for {set code 0} {$code < 8} {incr code} {
        set start [expr {$code * $enable_period}]
        dict for {input rail} [code_rails $code] {
            dict lappend events $rail [list [expr {$start + 0.5}] 1] [list [expr {$start + 4.5}] 0]
        }
        dict lappend events en [list [expr {$start + 2.0}] 1] [list [expr {$start + 5.0}] 0]
        foreach output [rising_outputs $code] {
            lappend lines [delay_measure enable_c${code}_$output en rise [expr {$start + 1.5}] \
                $output rise [expr {$start + 1.5}]]
        }
    }
    foreach node {a a_n b b_n cin cin_n en} {
        lappend lines [source $node 0 [expr {[dict exists $events $node] ? [dict get $events $node] : {}}]]
    }
    lappend lines ".tran $::kit::step [number [expr {8 * $enable_period}]]n" ".end"
    return [join $lines \n]\n
}

# The window of each measured cycle runs from just before EN rises to
# just before the next cycle's EN rises.
proc kit::cycle_windows {} {
    variable cycle_codes
    variable cycle_period
    variable omdcvs_drivers
    set windows {}
    set index 0
    foreach code $cycle_codes {
        if {$index > 0} {
            set start [expr {$index * $cycle_period}]
            lappend windows [dict create label c$code code $code from [expr {$start + 0.9}] to [expr {$start + $cycle_period + 0.9}]]
        }
        incr index
    }
    set initial [dict create]
    foreach driver $omdcvs_drivers {
        dict set initial $driver 0
    }
    return [drive_windows $windows $omdcvs_drivers $initial [cycle_events]]
}

proc kit::cycle_events {} {
    variable cycle_codes
    variable cycle_period
    set events [dict create]
    set index 0
    foreach code $cycle_codes {
        set start [expr {$index * $cycle_period}]
        dict lappend events en [list [expr {$start + 1.0}] 1] [list [expr {$start + 5.0}] 0]
        dict for {input rail} [code_rails $code] {
            dict lappend events $rail [list [expr {$start + 1.5}] 1] [list [expr {$start + 4.5}] 0]
        }
        incr index
    }
    return $events
}

proc kit::omdcvs_energy {} {
    variable omdcvs_drivers
    set lines [header "omdcvs_fa_1 energy of a precharge and evaluate cycle, every code" {
        "EN rises, the code arrives 0.5 ns later, the inputs return to the"
        "spacer 3 ns after that and EN falls 0.5 ns later. The energy from"
        "VPWR is integrated over one cycle, each driver's current from each"
        "rising edge to the next falling edge, and the power of all the"
        "sources is averaged over the last 0.5 ns of the cycle."
    }]
    lappend lines {*}[loads {sum sum_n cout cout_n}] {*}[power_sources $omdcvs_drivers]
    set windows [cycle_windows]
    foreach window $windows {
        lappend lines {*}[energy_measures [dict get $window label] $window 0.5]
    }
    set events [cycle_events]
    foreach node $omdcvs_drivers {
        lappend lines [source $node 0 [dict get $events $node]]
    }
    lappend lines ".tran $::kit::step [number [expr {[dict get [lindex $windows end] to] + 0.1}]]n" ".end"
    return [join $lines \n]\n
}

# Every single-input transition of the kit's full adder: each input, each
# level of the two others and each edge. Each changes SUM, and COUT where
# the two others differ.
proc kit::kit_transitions {} {
    set transitions {}
    foreach input {a b cin} shift {2 1 0} {
        for {set code 0} {$code < 8} {incr code} {
            if {($code >> $shift) & 1} {
                continue
            }
            set high [expr {$code | (1 << $shift)}]
            foreach edge {rise fall} {
                lassign [expr {$edge eq "rise" ? [list $code $high] : [list $high $code]}] before after
                set outputs [dict create]
                foreach output {sum cout} {
                    if {[$output $before] != [$output $after]} {
                        dict set outputs $output [expr {[$output $after] ? "rise" : "fall"}]
                    }
                }
                lappend transitions [dict create input $input edge $edge before $before after $after outputs $outputs]
            }
        }
    }
    return $transitions
}

proc kit::kit_delay {} {
    variable kit_delay_period
    set lines [header "sky130_fd_sc_hd__fa_1 from each single-input transition" {
        "Each window sets the code before the transition 1.5 ns ahead of the"
        "edge. Delays at 50 % of VDD to each output that changes."
    }]
    lappend lines {*}[loads {sum cout}]
    set transitions [kit_transitions]
    set initial [bits [dict get [lindex $transitions 0] before]]
    set events [dict create]
    set index 0
    foreach transition $transitions {
        set start [expr {$index * $kit_delay_period}]
        dict with transition {
            dict for {name value} [bits $before] {
                dict lappend events $name [list [expr {$start + 0.5}] $value]
            }
            dict lappend events $input [list [expr {$start + 2.0}] [expr {$edge eq "rise"}]]
            lappend lines "* t$index: [string toupper $input] [string map {rise rises fall falls} $edge] from [format %03b $before]"
            dict for {output direction} $outputs {
                lappend lines [delay_measure delay_t${index}_$output $input $edge [expr {$start + 1.5}] \
                    $output $direction [expr {$start + 1.5}]]
            }
        }
        incr index
    }
    foreach node {a b cin} {
        lappend lines [source $node [dict get $initial $node] [dict get $events $node]]
    }
    lappend lines ".tran $::kit::step [number [expr {$index * $kit_delay_period}]]n" ".end"
    return [join $lines \n]\n
}

# A de Bruijn sequence of the eight codes, closed on its first code: 65
# codes whose 64 steps take every ordered pair of codes once.
proc kit::code_sequence {} {
    set sequence {}
    set word [lrepeat 3 0]
    kit::de_bruijn 1 1 word sequence
    lappend sequence [lindex $sequence 0]
    return $sequence
}

proc kit::de_bruijn {t p wordName sequenceName} {
    upvar 1 $wordName word $sequenceName sequence
    if {$t > 2} {
        if {2 % $p == 0} {
            lappend sequence {*}[lrange $word 1 $p]
        }
        return
    }
    lset word $t [lindex $word [expr {$t - $p}]]
    de_bruijn [expr {$t + 1}] $p word sequence
    for {set symbol [expr {[lindex $word [expr {$t - $p}]] + 1}]} {$symbol < 8} {incr symbol} {
        lset word $t $symbol
        de_bruijn [expr {$t + 1}] $t word sequence
    }
}

proc kit::kit_windows {} {
    variable kit_energy_period
    variable kit_drivers
    set sequence [code_sequence]
    set windows {}
    for {set index 1} {$index < [llength $sequence]} {incr index} {
        set edge [expr {$index * $kit_energy_period}]
        lappend windows [dict create label p[expr {$index - 1}] before [lindex $sequence $index-1] \
            after [lindex $sequence $index] edge $edge from [expr {$edge - 0.1}] to [expr {$edge + $kit_energy_period - 0.1}]]
    }
    set initial [bits [dict get [lindex $windows 0] before]]
    return [drive_windows $windows $kit_drivers $initial [step_events $windows]]
}

proc kit::step_events {windows} {
    set events [dict create]
    foreach window $windows {
        dict for {name value} [bits [dict get $window after]] {
            dict lappend events $name [list [dict get $window edge] $value]
        }
    }
    return $events
}

proc kit::kit_energy {} {
    variable kit_drivers
    set lines [header "sky130_fd_sc_hd__fa_1 energy of every ordered pair of codes" {
        "The codes follow a de Bruijn sequence, so that its 64 steps take"
        "every ordered pair once. The inputs that differ change together."
        "The energy from VPWR is integrated over one step, each driver's"
        "current from each rising edge to the next falling edge, and the"
        "power of all the sources is averaged over the last 0.5 ns of the step."
    }]
    lappend lines {*}[loads {sum cout}] {*}[power_sources $kit_drivers]
    set windows [kit_windows]
    foreach window $windows {
        set label [dict get $window label]
        lappend lines "* $label: [format %03b [dict get $window before]] to [format %03b [dict get $window after]]"
        lappend lines {*}[energy_measures $label $window 0.5]
    }
    set initial [bits [dict get [lindex $windows 0] before]]
    set events [step_events $windows]
    foreach node $kit_drivers {
        lappend lines [source $node [dict get $initial $node] [dict get $events $node]]
    }
    lappend lines ".tran $::kit::step [number [expr {[dict get [lindex $windows end] to] + 0.1}]]n" ".end"
    return [join $lines \n]\n
}

proc kit::deck_names {} {
    return {omdcvs_input omdcvs_enable omdcvs_energy kit_delay kit_energy}
}

if {[info exists argv0] && [file tail $argv0] eq "decks.tcl"} {
    set folder [file dirname [info script]]
    foreach deck [kit::deck_names] {
        set channel [open [file join $folder $deck.sp] w]
        puts -nonewline $channel [kit::$deck]
        close $channel
    }
}
