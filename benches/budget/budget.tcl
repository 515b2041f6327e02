namespace eval budget {
    # CI's bound for make test on two cores, with a quarter of the hour kept as slack
    variable limit [expr {45 * 60}]
    variable cores 2

    # the grids and deck splits that the projection compares
    variable grids {4 3}
    variable splits {per_40_transients per_input_pin per_cell_and_corner}

    # the cut of the transient count tried where no grid fits: cmp42_1's
    # side states only where every other pair holds a valid code
    variable cuts {none cmp42_complete_codes}

    # the plan's estimate of the block flow on two cores, with nothing measured yet
    variable block 300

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
proc budget::counts {name n {complete 0}} {
    set topology [omdcvs::topology::cell $name]
    if {![omdcvs::characterise::has_logic $name]} {
        return [dict create search {} sweep {}]
    }
    set search [dict create]
    set arcs [dict create]
    foreach transient [omdcvs::characterise::transients $name] {
        lassign $transient pin edge held switched
        if {$complete && ![complete_code $topology $pin $held]} {
            continue
        }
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

# whether every pair but the moving pin's holds a valid code
proc budget::complete_code {topology pin held} {
    foreach pair [omdcvs::topology::functions $topology pairs] {
        if {$pin in $pair} {
            continue
        }
        lassign $pair rail other
        if {[dict get $held $rail] == [dict get $held $other]} {
            return 0
        }
    }
    return 1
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
proc budget::characterisation {cellnames n split times cores {cut none}} {
    variable cells
    set total 0.0
    foreach stage {search sweep} {
        set jobs {}
        foreach cellname $cellnames {
            set cell [dict get $cells $cellname]
            set complete [expr {$cut eq "cmp42_complete_codes" && [dict get $cell name] eq "cmp42"}]
            set counts [counts [dict get $cell name] $n $complete]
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
# signoff runs its checks side by side, so its measured time scales by
# the sum of its checks' times.
proc budget::project {n split cut times measured} {
    variable cells
    variable cores
    variable first_group
    variable faults
    variable first_faults
    variable block
    set release [dict keys $cells]
    set devices [expr {double([devices $release]) / [devices $first_group]}]
    set first_characterisation [characterisation $first_group 3 per_40_transients $times $cores]
    set characterisation [characterisation $release $n $split $times $cores $cut]
    set ratio [expr {$characterisation / $first_characterisation}]
    set pairs [expr {pow(double([llength $release]) / [llength $first_group], 2)}]

    set scales [dict create drc $devices lvs $devices pex $devices lef $devices original $devices \
        abutment $pairs logic $ratio arcs $ratio faults [expr {double($faults) / $first_faults}]]
    set before 0.0
    set after 0.0
    dict for {key seconds} $measured {
        if {![string match signoff.* $key]} {
            continue
        }
        set check [string range $key 8 end]
        set scale [expr {[dict exists $scales $check] ? [dict get $scales $check] : 1.0}]
        set before [expr {$before + $seconds}]
        set after [expr {$after + $seconds * $scale}]
    }

    set steps [dict create]
    dict set steps characterisation $characterisation
    dict set steps "drawing, extraction and views" [expr {max(0.0, [dict get $measured views] - $first_characterisation) * $devices}]
    dict set steps "project checks" [expr {[dict get $measured check] * double([llength $release]) / [llength $first_group]}]
    dict set steps "tcltest cases" [dict get $measured unit]
    dict set steps "signoff run" [expr {[dict get $measured signoff] * $after / $before}]
    dict set steps "block flow, estimated" $block
    set total 0.0
    dict for {step seconds} $steps {
        set total [expr {$total + $seconds}]
    }
    dict set steps total $total
    return $steps
}

# The projection to commit, of those within the limit: the grid with the
# most points, then no cut before a cut, then the quickest. Each key is
# {grid split cut}. Nothing where none is within the limit.
proc budget::choose {projections limit} {
    set best {}
    dict for {key total} $projections {
        lassign $key n split cut
        if {$total > $limit} {
            continue
        }
        set rank [list [expr {-$n}] [expr {$cut ne "none"}] $total]
        if {$best eq "" || [better $rank [lindex $best 0]]} {
            set best [list $rank [list $n $split $cut $total]]
        }
    }
    return [lindex $best 1]
}

proc budget::better {rank other} {
    foreach value $rank against $other {
        if {$value < $against} {
            return 1
        }
        if {$value > $against} {
            return 0
        }
    }
    return 0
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
    foreach step {views check unit signoff signoff.lock signoff.drc signoff.abutment signoff.lvs signoff.pex signoff.lef
        signoff.original signoff.logic signoff.liberty signoff.arcs signoff.spec signoff.rebuilt signoff.faults} {
        if {![dict exists $measured $step]} {
            error "$path gives no time for $step"
        }
    }
    return $measured
}

# Load time and time per transient of each cell and corner, from a deck
# that only loads the models and the netlist and a deck of the side-state
# search repeated up to the cell's count of runs, each with one thread.
# The decks of every cell and corner run side by side, one process a
# core, and each figure is the median of three trials.
proc budget::measure {netlists corners folder counts {trials 3}} {
    lassign $omdcvs::characterise::reference si li
    set slew [lindex $omdcvs::characterise::slews $si]
    set load [lindex $omdcvs::characterise::loads $li]
    set decks [dict create]
    dict for {cellname netlist} $netlists {
        lassign [omdcvs::topology::parse_name $cellname] name drive
        set topology [omdcvs::topology::cell $name]
        set transients [omdcvs::characterise::transients $name]
        set count [dict get $counts $cellname]
        dict for {corner values} $corners {
            set runs {}
            for {set index 1} {$index <= $count} {incr index} {
                set transient [lindex $transients [expr {($index - 1) % [llength $transients]}]]
                lappend runs [omdcvs::characterise::run $index $topology $values $transient $slew $load]
            }
            set text [omdcvs::characterise::deck $cellname $topology $netlist $values {}]
            # ngspice fails a batch deck that runs no analysis, so the
            # loading deck solves one operating point
            dict set decks [list $cellname $corner load] [list [string map [list ".control\n" ".control\nop\n"] $text] {}]
            dict set decks [list $cellname $corner runs] [list [omdcvs::characterise::deck $cellname $topology $netlist $values $runs] \
                [concat {*}[lmap item $runs {dict get $item names}]]]
        }
    }

    set seconds [dict create]
    for {set trial 1} {$trial <= $trials} {incr trial} {
        foreach part {load runs} {
            set running [dict create]
            dict for {key deck} $decks {
                if {[lindex $key 2] ne $part} {
                    continue
                }
                set run [file join $folder [join $key .].$trial]
                file mkdir $run
                omdcvs::write_atomic [file join $run .spiceinit] $omdcvs::characterise::spice_init
                omdcvs::write_atomic [file join $run deck.sp] [lindex $deck 0]
                dict set running $key [open [list |sh -c {cd "$1" && start=$(date +%s%N) && ngspice -b deck.sp >deck.log 2>&1 &&
                    echo $(( ($(date +%s%N) - start) / 1000000 ))} sh $run] r]
            }
            dict for {key channel} $running {
                set output [string trim [read $channel]]
                if {[catch {close $channel} message] || ![string is integer -strict $output]} {
                    error "ngspice failed on [join $key .] in trial $trial: $message $output"
                }
                set names [lindex [dict get $decks $key] 1]
                if {[llength $names] > 0} {
                    set log [file join $folder [join $key .].$trial deck.log]
                    omdcvs::characterise::read_figures [omdcvs::read_file $log] $names $log
                }
                dict lappend seconds $key [expr {$output / 1000.0}]
            }
        }
    }

    set times [dict create]
    dict for {cellname netlist} $netlists {
        dict for {corner values} $corners {
            set empty [median [dict get $seconds [list $cellname $corner load]]]
            set full [median [dict get $seconds [list $cellname $corner runs]]]
            set transient [expr {($full - $empty) / [dict get $counts $cellname]}]
            if {$transient <= 0} {
                error "$cellname at $corner: the runs took no longer than loading ([format %.2f $full] s against [format %.2f $empty] s)"
            }
            dict set times $cellname $corner [dict create load $empty transient $transient]
        }
    }
    return $times
}

proc budget::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}]
}

# the report: measured times, counts, the projection of every grid,
# split and cut, and the steps of the one chosen
proc budget::report {times measured} {
    variable grids
    variable splits
    variable cuts
    variable limit
    variable cells
    variable cores
    variable first_group
    set lines {}
    lappend lines "measured, one ngspice process with one thread, median of three trials" \
        [format "%-14s %-8s %8s %14s" cell corner "load (s)" "transient (s)"]
    dict for {cellname corners} $times {
        dict for {corner time} $corners {
            lappend lines [format "%-14s %-8s %8.2f %14.3f" $cellname $corner [dict get $time load] [dict get $time transient]]
        }
    }
    lappend lines "" [format "model against the two-core run: the first group's characterisation projects to %.0f s, and the views step that also draws and extracts took %.0f s" \
        [characterisation $first_group 3 per_40_transients $times $cores] [dict get $measured views]]

    lappend lines "" "transients per corner (search, sweep) by grid; cmp42_1 also with complete codes only" \
        [format "%-14s %12s %12s %12s" cell 4x4 3x3 "3x3, cut"]
    foreach cellname [dict keys $cells] {
        set name [dict get $cells $cellname name]
        set row [format "%-14s" $cellname]
        foreach {n complete} {4 0 3 0 3 1} {
            set counts [counts $name $n [expr {$complete && $name eq "cmp42"}]]
            set search 0
            set sweep 0
            dict for {pin count} [dict get $counts search] {incr search $count}
            dict for {pin count} [dict get $counts sweep] {incr sweep $count}
            append row [format " %5d %5d " $search $sweep]
        }
        lappend lines $row
    }

    set projections [dict create]
    set details [dict create]
    lappend lines "" "projected make test of the first release on two cores (s)" \
        [format "%-5s %-20s %-21s %16s %7s" grid decks cut characterisation total]
    foreach n $grids {
        foreach split $splits {
            foreach cut $cuts {
                set steps [project $n $split $cut $times $measured]
                dict set projections [list $n $split $cut] [dict get $steps total]
                dict set details [list $n $split $cut] $steps
                lappend lines [format "%-5s %-20s %-21s %16.0f %7.0f" ${n}x$n $split $cut \
                    [dict get $steps characterisation] [dict get $steps total]]
            }
        }
    }
    set chosen [choose $projections $limit]
    lappend lines ""
    if {$chosen eq ""} {
        lappend lines "no grid, split and cut stays within $limit s"
    } else {
        lassign $chosen n split cut total
        lappend lines [format "chosen: %dx%d grid, decks %s, cut %s, %.0f s of the %d s limit" $n $n $split $cut $total $limit]
        dict for {step seconds} [dict get $details [list $n $split $cut]] {
            lappend lines [format "  %-32s %7.0f" $step $seconds]
        }
    }
    return [join $lines \n]
}
