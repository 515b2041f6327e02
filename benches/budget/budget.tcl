namespace eval budget {
    # CI's bound for make test on two cores, with a quarter of the hour kept as slack
    variable limit [expr {45 * 60}]
    variable cores 2

    # the grids and deck splits that the projection compares
    variable grids {4 3}
    variable splits {per_40_transients per_input_pin per_cell_and_corner}

    # Cells of the first release: the device count of each, and the cell
    # whose measured time per transient it scales from. The counts of the
    # cells not drawn yet come from the topologies of the plan.
    variable cells {
        omdcvs_fa_1 {name fa devices 44 measured omdcvs_fa_1}
        omdcvs_fa_2 {name fa devices 44 measured omdcvs_fa_1}
        omdcvs_fa_4 {name fa devices 44 measured omdcvs_fa_1}
        omdcvs_ha_1 {name ha devices 34 measured omdcvs_fa_1}
        omdcvs_cmp42_1 {name cmp42 devices 88 measured omdcvs_fa_1}
        omdcvs_dbuf_1 {name dbuf devices 14 measured omdcvs_fa_1}
        omdcvs_gbuf_1 {name gbuf devices 18 measured omdcvs_fa_1}
        omdcvs_hs_1 {name hs devices 14 measured omdcvs_hs_1}
        omdcvs_inv_1 {name inv devices 2 measured omdcvs_inv_1}
        omdcvs_inv_4 {name inv devices 2 measured omdcvs_inv_1}
        omdcvs_buf_2 {name buf devices 4 measured omdcvs_inv_1}
        omdcvs_tiehl {name tiehl devices 2 measured {}}
        omdcvs_tap {name tap devices 0 measured {}}
        omdcvs_fill {name fill devices 0 measured {}}
    }
    variable first_group {omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap omdcvs_fill}

    # faults of the plan, against the three that the first group plants
    variable faults 7
    variable first_faults 3
}

# dual-rail rails of a full adder of three pairs
proc budget::xor3 {a b c} {
    return [list "($a & ${b}_N & ${c}_N) | (${a}_N & $b & ${c}_N) | (${a}_N & ${b}_N & $c) | ($a & $b & $c)" \
        "(${a}_N & ${b}_N & ${c}_N) | ($a & $b & ${c}_N) | ($a & ${b}_N & $c) | (${a}_N & $b & $c)"]
}

proc budget::majority {a b c} {
    return [list "($a & $b) | ($a & $c) | ($b & $c)" "(${a}_N & ${b}_N) | (${a}_N & ${c}_N) | (${b}_N & ${c}_N)"]
}

# The ports and functions of the plan's cells that have no topology yet,
# enough to count their transients. cmp42's second level takes the first
# level's sum in place of a pair of inputs.
proc budget::define_planned {} {
    if {"ha" ni [omdcvs::topology::names]} {
        omdcvs::topology::define ha {
            drives {1}
            ports {A input A_N input B input B_N input EN input SUM output SUM_N output COUT output COUT_N output}
            pairs {{A A_N} {B B_N}}
            rails {
                SUM {(A & B_N) | (A_N & B)} SUM_N {(A & B) | (A_N & B_N)}
                COUT {A & B} COUT_N {A_N | B_N}
            }
        }
    }
    if {"cmp42" ni [omdcvs::topology::names]} {
        lassign [xor3 X1 X2 X3] s s_n
        set level [dict create S1 $s S1_N $s_n]
        lassign [xor3 S1 X4 CIN] sum sum_n
        lassign [majority S1 X4 CIN] carry carry_n
        lassign [majority X1 X2 X3] cout cout_n
        foreach name {sum sum_n carry carry_n} {
            set $name [string map [list S1_N "([dict get $level S1_N])" S1 "([dict get $level S1])"] [set $name]]
        }
        omdcvs::topology::define cmp42 [list drives {1} \
            ports {X1 input X1_N input X2 input X2_N input X3 input X3_N input X4 input X4_N input CIN input CIN_N input
                EN input SUM output SUM_N output CARRY output CARRY_N output COUT output COUT_N output} \
            pairs {{X1 X1_N} {X2 X2_N} {X3 X3_N} {X4 X4_N} {CIN CIN_N}} \
            rails [list SUM $sum SUM_N $sum_n CARRY $carry CARRY_N $carry_n COUT $cout COUT_N $cout_n]]
    }
    foreach name {dbuf gbuf} {
        if {$name ni [omdcvs::topology::names]} {
            omdcvs::topology::define $name {
                drives {1}
                ports {A input A_N input EN input X output X_N output}
                pairs {{A A_N}}
                rails {X {A} X_N {A_N}}
            }
        }
    }
    if {"buf" ni [omdcvs::topology::names]} {
        omdcvs::topology::define buf {drives {2} ports {A input X output} logic {X {A}}}
    }
    if {"tiehl" ni [omdcvs::topology::names]} {
        omdcvs::topology::define tiehl {drives {} ports {HI output LO output}}
    }
}

# The transients of one cell and corner on an n by n grid: the side
# states at the reference point, then every arc over the grid with
# leakage and pin capacitance. Each arc counts as a transient of its own,
# which bounds the sweep from above where one transient serves two arcs.
proc budget::counts {name n} {
    set topology [omdcvs::topology::cell $name]
    if {![omdcvs::characterise::has_logic $name]} {
        return [dict create search {} sweep {}]
    }
    set search [dict create]
    set arcs [dict create]
    foreach transient [omdcvs::characterise::transients $name] {
        lassign $transient pin edge held switched
        dict incr search $pin
        dict for {output direction} $switched {
            dict set arcs [list $pin $edge $output $direction] $pin
        }
    }
    set sweep [dict create]
    dict for {arc pin} $arcs {
        dict incr sweep $pin [expr {$n * $n}]
    }
    set inputs [lmap pin [dict keys [dict get $topology ports]] {
        expr {[dict get $topology ports $pin] eq "input" ? $pin : [continue]}
    }]
    foreach pin $inputs {
        dict incr sweep $pin
    }
    dict incr sweep [lindex $inputs 0] [llength [omdcvs::characterise::leakage_states $topology]]
    return [dict create search $search sweep $sweep]
}

# The decks of one stage, each its number of transients, by the split.
proc budget::decks {by_pin split} {
    set total 0
    dict for {pin count} $by_pin {
        incr total $count
    }
    if {$total == 0} {
        return {}
    }
    switch -- $split {
        per_40_transients {
            set decks {}
            for {set left $total} {$left > 0} {incr left -40} {
                lappend decks [expr {min(40, $left)}]
            }
            return $decks
        }
        per_input_pin {
            return [lmap {pin count} $by_pin {expr {$count > 0 ? $count : [continue]}}]
        }
        per_cell_and_corner {
            return [list $total]
        }
    }
    error "unknown deck split \"$split\""
}

# The time of the longest core when the jobs go, longest first, each to
# the core that is free soonest.
proc budget::makespan {jobs cores} {
    set loads [lrepeat $cores 0.0]
    foreach job [lsort -real -decreasing $jobs] {
        set least 0
        for {set core 1} {$core < $cores} {incr core} {
            if {[lindex $loads $core] < [lindex $loads $least]} {
                set least $core
            }
        }
        lset loads $least [expr {[lindex $loads $least] + $job}]
    }
    return [tcl::mathfunc::max {*}$loads]
}

# Seconds of characterisation on the cores given for a set of cells, both
# stages of every cell and corner sharing one pool as omdcvs::library runs
# them. times holds per measured cell and corner: load and transient.
proc budget::characterisation {cellnames n split times cores} {
    variable cells
    set total 0.0
    foreach stage {search sweep} {
        set jobs {}
        foreach cellname $cellnames {
            set cell [dict get $cells $cellname]
            set counts [counts [dict get $cell name] $n]
            set measured [dict get $cell measured]
            if {$measured eq ""} {
                continue
            }
            set scale [expr {double([dict get $cell devices]) / [dict get $cells $measured devices]}]
            dict for {corner time} [dict get $times $measured] {
                foreach size [decks [dict get $counts $stage] $split] {
                    lappend jobs [expr {[dict get $time load] + $size * [dict get $time transient] * $scale}]
                }
            }
        }
        if {[llength $jobs] > 0} {
            set total [expr {$total + [makespan $jobs $cores]}]
        }
    }
    return $total
}

proc budget::devices {cellnames} {
    variable cells
    set sum 0
    foreach cellname $cellnames {
        incr sum [dict get $cells $cellname devices]
    }
    return $sum
}

# The whole make test of the first release on two cores, step by step,
# from the steps measured for the first group. Each step other than the
# characterisation scales with what it works on: drawing, extraction and
# the drawn checks with the devices, abutment with the pairs of cells,
# logic and arcs with the characterisation, faults with their number.
proc budget::project {n split times measured} {
    variable cells
    variable cores
    variable first_group
    variable faults
    variable first_faults
    set release [dict keys $cells]
    set devices [expr {double([devices $release]) / [devices $first_group]}]
    set first_characterisation [characterisation $first_group 3 per_40_transients $times $cores]
    set characterisation [characterisation $release $n $split $times $cores]
    set ratio [expr {$characterisation / $first_characterisation}]
    set pairs [expr {pow(double([llength $release]) / [llength $first_group], 2)}]

    set steps [dict create]
    dict set steps characterisation $characterisation
    dict set steps "drawing, extraction and views" [expr {max(0.0, [dict get $measured views] - $first_characterisation) * $devices}]
    dict set steps "project checks" [expr {[dict get $measured check] * double([llength $release]) / [llength $first_group]}]
    dict set steps "tcltest cases" [dict get $measured unit]
    set drawn 0.0
    foreach check {drc lvs pex lef original} {
        set drawn [expr {$drawn + [dict get $measured signoff.$check]}]
    }
    dict set steps "signoff drawn checks" [expr {$drawn * $devices}]
    dict set steps "signoff abutment" [expr {[dict get $measured signoff.abutment] * $pairs}]
    dict set steps "signoff logic and arcs" [expr {([dict get $measured signoff.logic] + [dict get $measured signoff.arcs]) * $ratio}]
    dict set steps "signoff faults" [expr {[dict get $measured signoff.faults] * double($faults) / $first_faults}]
    set other 0.0
    foreach check {lock liberty spec rebuilt} {
        set other [expr {$other + [dict get $measured signoff.$check]}]
    }
    dict set steps "signoff, other checks" $other
    set total 0.0
    dict for {step seconds} $steps {
        set total [expr {$total + $seconds}]
    }
    dict set steps total $total
    return $steps
}

# The grid with the most points whose best split stays within the limit,
# with that split, or nothing where none does.
proc budget::choose {projections limit} {
    set best {}
    dict for {key total} $projections {
        lassign $key n split
        if {$total > $limit} {
            continue
        }
        if {$best eq ""} {
            set best [list $n $split $total]
            continue
        }
        lassign $best best_n best_split best_total
        if {$n > $best_n || ($n == $best_n && $total < $best_total)} {
            set best [list $n $split $total]
        }
    }
    return $best
}

# times of the check groups of a report.json of signoff run, by name
proc budget::check_seconds {path} {
    package require json
    set report [json::json2dict [omdcvs::read_file $path]]
    if {![dict exists $report checks]} {
        error "$path has no checks"
    }
    set seconds [dict create]
    dict for {check item} [dict get $report checks] {
        if {![dict exists $item seconds] || ![string is double -strict [dict get $item seconds]]} {
            error "$path: check $check has no time"
        }
        dict set seconds signoff.$check [dict get $item seconds]
    }
    return $seconds
}

# The measured steps, one "step seconds" a line, # for comments.
proc budget::read_measured {path} {
    set measured [dict create]
    set number 0
    foreach line [split [omdcvs::read_file $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path line $number: \"$line\" is no step and seconds"
        }
        if {[dict exists $measured [lindex $line 0]]} {
            error "$path line $number: [lindex $line 0] is given twice"
        }
        dict set measured {*}$line
    }
    foreach step {views check unit signoff.lock signoff.drc signoff.abutment signoff.lvs signoff.pex signoff.lef
        signoff.original signoff.logic signoff.liberty signoff.arcs signoff.spec signoff.rebuilt signoff.faults} {
        if {![dict exists $measured $step]} {
            error "$path gives no time for $step"
        }
    }
    return $measured
}

# Load time and time per transient of each cell and corner, each deck run
# alone with one thread: one deck that only loads the models and the
# netlist, and one with the side-state search, repeated up to count runs.
proc budget::measure {netlists corners folder {count 20}} {
    lassign $omdcvs::characterise::reference si li
    set slew [lindex $omdcvs::characterise::slews $si]
    set load [lindex $omdcvs::characterise::loads $li]
    set times [dict create]
    dict for {cellname netlist} $netlists {
        lassign [omdcvs::topology::parse_name $cellname] name drive
        set topology [omdcvs::topology::cell $name]
        set transients [omdcvs::characterise::transients $name]
        dict for {corner values} $corners {
            set runs {}
            for {set index 1} {$index <= $count} {incr index} {
                set transient [lindex $transients [expr {($index - 1) % [llength $transients]}]]
                lappend runs [omdcvs::characterise::run $index $topology $values $transient $slew $load]
            }
            set seconds {}
            foreach part [list {} $runs] {
                set run [file join $folder $cellname.$corner.[llength $part]]
                file mkdir $run
                omdcvs::write_atomic [file join $run .spiceinit] "set num_threads=1\nset ngbehavior=hsa\n"
                omdcvs::write_atomic [file join $run deck.sp] [omdcvs::characterise::deck $cellname $topology $netlist $values $part]
                set start [clock milliseconds]
                exec sh -c {cd "$1" && exec ngspice -b deck.sp >deck.log 2>&1} sh $run
                lappend seconds [expr {([clock milliseconds] - $start) / 1000.0}]
                if {[llength $part] > 0} {
                    set names [concat {*}[lmap item $part {dict get $item names}]]
                    omdcvs::characterise::read_figures [omdcvs::read_file [file join $run deck.log]] $names [file join $run deck.log]
                }
            }
            lassign $seconds empty full
            dict set times $cellname $corner [dict create load $empty transient [expr {($full - $empty) / $count}]]
        }
    }
    return $times
}

# the report: measured times, then the projection for every grid and split
proc budget::report {times measured} {
    variable grids
    variable splits
    variable limit
    variable cells
    set lines {}
    lappend lines "measured, one ngspice process with one thread" [format "%-14s %-8s %8s %14s" cell corner "load (s)" "transient (s)"]
    dict for {cellname corners} $times {
        dict for {corner time} $corners {
            lappend lines [format "%-14s %-8s %8.2f %14.3f" $cellname $corner [dict get $time load] [dict get $time transient]]
        }
    }
    lappend lines "" "transients per corner, search and sweep, by grid"
    foreach cellname [dict keys $cells] {
        set name [dict get $cells $cellname name]
        set row [format "%-14s" $cellname]
        foreach n $grids {
            set counts [counts $name $n]
            set search 0
            set sweep 0
            dict for {pin count} [dict get $counts search] {incr search $count}
            dict for {pin count} [dict get $counts sweep] {incr sweep $count}
            append row [format " %dx%d %5d %5d" $n $n $search $sweep]
        }
        lappend lines $row
    }
    set projections [dict create]
    foreach n $grids {
        foreach split $splits {
            set steps [project $n $split $times $measured]
            dict set projections [list $n $split] [dict get $steps total]
            lappend lines "" "projected make test of the first release on two cores, ${n}x$n grid, decks $split"
            dict for {step seconds} $steps {
                lappend lines [format "  %-32s %7.0f s" $step $seconds]
            }
        }
    }
    set chosen [choose $projections $limit]
    lappend lines ""
    if {$chosen eq ""} {
        lappend lines "no grid and split stays within [expr {$limit / 60}] minutes"
    } else {
        lassign $chosen n split total
        lappend lines [format "chosen: %dx%d grid, decks %s, %.0f s of the %d s limit" $n $n $split $total $limit]
    }
    return [join $lines \n]
}
