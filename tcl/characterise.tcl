namespace eval omdcvs::characterise {
    # grid of input slews (ns, 20 % to 80 %) and output loads (pF)
    variable slews {0.02 0.1 0.4}
    variable loads {0.002 0.006 0.018}

    # the grid point of the side-state search, the datasheet and the models
    variable reference {1 1}

    # Every input that takes a rail is rated at each corner for the slowest
    # transition of either edge, in ns, that a rail of drive 1 gives at its
    # rated load there, so that a rail within its load is within the
    # input's limit. The falling edge, at precharge, is the slower. Each is
    # rounded up to 10 ps with at least 5 % to spare, because a redraw
    # moves the rails by a few per cent. Other inputs are rated for the top
    # of the slew grid.
    variable rail_transition {tt_027C 0.15 ss_125C 0.25 ff_125C 0.14 ff_n40C 0.11 ss_n40C 0.20}

    # largest time step from just before the measured edge to the end
    variable max_step 1e-11

    # truncation control of every deck
    variable chgtol 1e-16
    variable trtol 1

    # length of a transient that reaches a leakage state, ns
    variable leakage_stop 200000

    # ngspice runs at once, or as many as the processors when empty
    variable parallel {}

    # .spiceinit of every run
    variable spice_init "set num_threads=1\nset ngbehavior=hsa\n"

    # the channel of the progress lines, and their interval in ms
    variable report stdout
    variable report_every 30000

    # Timeline of every transient (ns): precharge, side inputs, measured
    # edge. hs_1 at ss_125C takes about a nanosecond from its input to AO,
    # so the measured edge waits two after the side inputs.
    variable enable_at 1.0
    variable side_at 1.4
    variable edge_at 3.5
    variable window 3.5
}

proc omdcvs::characterise::limits_file {} {
    return [file normalize [file join $omdcvs::home .. signoff omdcvs.limits.toml]]
}

# A cell without logic is not simulated, and its Liberty group holds its
# pins and area only.
proc omdcvs::characterise::has_logic {name} {
    set topology [omdcvs::topology::cell $name]
    return [expr {[dict exists $topology rails] || [dict exists $topology logic]}]
}

proc omdcvs::characterise::no_arcs {} {
    return [dict create arcs {} leakage {} capacitance {}]
}

# The corners of a configuration: name, process, vdd and temperature of
# each [[corner]], with the corners of the files that it includes first.
# Included paths are relative to the project's root, the folder above the
# configuration's own. Blocks of one name add up, and may not disagree.
proc omdcvs::characterise::corners {path} {
    set result [dict create]
    foreach corner [corner_blocks [file normalize $path] {}] {
        set name [dict get $corner name]
        if {[dict exists $result $name]} {
            dict for {key value} $corner {
                if {[dict exists $result $name $key] && [dict get $result $name $key] ne $value} {
                    error "$path: corner $name has two values of $key, [dict get $result $name $key] and $value"
                }
                dict set result $name $key $value
            }
        } else {
            dict set result $name $corner
        }
    }
    dict for {name corner} $result {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {![string is double -strict [dict get $corner vdd]] || ![string is double -strict [dict get $corner temp]]} {
            error "$path: corner $name has a vdd or temp that is no number"
        }
    }
    if {[dict size $result] == 0} {
        error "$path holds no corner"
    }
    return $result
}

proc omdcvs::characterise::corner_blocks {path reading} {
    if {$path in $reading} {
        error "$path includes itself"
    }
    lappend reading $path
    set root [file dirname [file dirname $path]]
    set blocks {}
    set own {}
    set inside 0
    set top 1
    set number 0
    foreach line [split [omdcvs::read_file $path] \n] {
        incr number
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {$line eq {[[corner]]}} {
            lappend own [dict create]
            set inside 1
            set top 0
            continue
        }
        if {[string match {\[*} $line]} {
            set inside 0
            set top 0
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: \"$line\" is no key = value"
        }
        if {$key eq "include" && $top} {
            foreach included [regexp -all -inline {"[^"]*"} $value] {
                lappend blocks {*}[corner_blocks [file join $root [string trim $included \"]] $reading]
            }
        } elseif {$inside} {
            set block [lindex $own end]
            dict set block $key [string trim $value \"]
            lset own end $block
        }
    }
    foreach block $own {
        if {![dict exists $block name]} {
            error "$path: a corner has no name"
        }
    }
    return [concat $blocks $own]
}

# the value of a function of the cell's signals
proc omdcvs::characterise::evaluate {expression values} {
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {[dict get $values &]}]
    return [expr [subst $text]]
}

# The cell's outputs, and its rails, after the inputs took the values
# given, from the rails that were: a rail rises while EN is high once its
# function is true and falls while EN is low.
proc omdcvs::characterise::settle {topology values rails} {
    set next [dict create]
    dict for {rail function} [omdcvs::topology::functions $topology rails] {
        if {[dict exists $values EN] && ![dict get $values EN]} {
            dict set next $rail 0
        } else {
            dict set next $rail [expr {[dict get $rails $rail] || [evaluate $function $values]}]
        }
    }
    set outputs [dict create]
    set all [dict merge $values $next]
    dict for {output function} [omdcvs::topology::functions $topology logic] {
        dict set outputs $output [evaluate $function $all]
    }
    dict for {rail value} $next {
        if {[dict exists $topology ports $rail] && [dict get $topology ports $rail] eq "output"} {
            dict set outputs $rail $value
        }
    }
    return [list $outputs $next]
}

proc omdcvs::characterise::legal {topology values} {
    if {[dict exists $topology pairs]} {
        foreach pair [dict get $topology pairs] {
            lassign $pair a b
            if {[dict get $values $a] && [dict get $values $b]} {
                return 0
            }
        }
    }
    return 1
}

# every assignment of the pins given
proc omdcvs::characterise::assignments {pins} {
    set result [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach partial $result {
            lappend next [dict merge $partial [dict create $pin 0]] [dict merge $partial [dict create $pin 1]]
        }
        set result $next
    }
    return $result
}

# Every transient that moves one input with the others held, and the
# outputs that it switches. A dynamic cell precharges first with all its
# inputs low; EN then rises, the held data inputs rise, and the moving
# input makes its edge last. Data inputs rise only, and EN rises to
# evaluate or falls to precharge. Each transient is {pin edge held
# switched}, switched a dict of output and its edge.
proc omdcvs::characterise::transients {name} {
    set topology [omdcvs::topology::cell $name]
    set inputs [omdcvs::topology::signal_ports $name]
    set inputs [lmap pin $inputs {expr {[dict get $topology ports $pin] eq "input" ? $pin : [continue]}}]
    set rails [omdcvs::topology::functions $topology rails]
    set data {}
    dict for {rail function} $rails {
        foreach pin $inputs {
            if {[regexp "\\m$pin\\M" $function] && $pin ni $data} {
                lappend data $pin
            }
        }
    }
    set dynamic [expr {[dict size $rails] > 0}]
    set empty [dict map {rail function} $rails {expr 0}]

    set result {}
    foreach pin $inputs {
        if {$dynamic && $pin eq "EN"} {
            set edges {rise fall}
        } elseif {$pin in $data} {
            set edges {rise}
        } else {
            set edges {rise fall}
        }
        set others [lmap other $inputs {expr {$other eq $pin ? [continue] : $other}}]
        foreach edge $edges {
            foreach held [assignments $others] {
                if {$dynamic && $pin ni {EN} && $pin ni $data && ![dict exists $held EN]} {
                    continue
                }
                set before [dict merge $held [dict create $pin [expr {$edge eq "fall"}]]]
                set after [dict merge $held [dict create $pin [expr {$edge eq "rise"}]]]
                if {![legal $topology $before] || ![legal $topology $after]} {
                    continue
                }
                if {$dynamic && $pin eq "EN"} {
                    # EN rises into evaluation, or falls from it
                    lassign [settle $topology [dict merge $held {EN 0}] $empty] start state
                    if {$edge eq "fall"} {
                        lassign [settle $topology [dict merge $held {EN 1}] $state] start state
                    }
                } elseif {$dynamic} {
                    lassign [settle $topology [dict merge [dict map {p v} $before {expr 0}] [dict create EN 0]] $empty] - state
                    lassign [settle $topology $before $state] start state
                } else {
                    lassign [settle $topology $before $empty] start state
                }
                lassign [settle $topology $after $state] finish
                set switched [dict create]
                dict for {output value} $finish {
                    if {$value != [dict get $start $output]} {
                        dict set switched $output [expr {$value ? "rise" : "fall"}]
                    }
                }
                if {[dict size $switched] > 0} {
                    lappend result [list $pin $edge $held $switched]
                }
            }
        }
    }
    return $result
}

# One ngspice deck: the cell's extracted netlist under sources whose
# edges are parameters, and a control block that runs each transient in
# turn and prints every figure by name.
proc omdcvs::characterise::deck {cellname topology netlist corner runs} {
    variable max_step
    variable edge_at
    variable chgtol
    variable trtol
    set vdd [dict get $corner vdd]
    set library [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    set inputs [lmap pin [dict keys [dict get $topology ports]] {
        expr {[dict get $topology ports $pin] eq "input" ? $pin : [continue]}
    }]
    set outputs [lmap pin [dict keys [dict get $topology ports]] {
        expr {[dict get $topology ports $pin] eq "output" ? $pin : [continue]}
    }]
    set ports [subcircuit_ports $netlist $cellname [dict keys [dict get $topology ports]]]

    # The default chgtol of 1e-14 C is larger than any charge in these cells,
    # so the truncation error never shortens a step and every edge is
    # sampled at the largest step. With 1e-16 C and trtol 1 the steps
    # shorten along each edge.
    set lines [list "$cellname characterisation at [dict get $corner name]" \
        ".lib $library [dict get $corner process]" ".include \"$netlist\"" ".temp [dict get $corner temp]" \
        ".option reltol=1e-4 chgtol=$chgtol trtol=$trtol"]
    lappend lines "VPWR VPWR 0 $vdd" "VGND VGND 0 0" "VPB VPB 0 $vdd" "VNB VNB 0 0"
    foreach pin $inputs {
        set p p_$pin
        lappend lines ".param ${p}_v0=0 ${p}_t1=50n ${p}_r1=10p ${p}_v1=0 ${p}_t2=60n ${p}_r2=10p ${p}_v2=0"
        lappend lines "V$pin $pin 0 PWL(0 {${p}_v0} {${p}_t1} {${p}_v0} {${p}_t1+${p}_r1} {${p}_v1}\
            {${p}_t2} {${p}_v1} {${p}_t2+${p}_r2} {${p}_v2})"
    }
    foreach pin $outputs {
        lappend lines ".param p_${pin}_c=1f" "C$pin $pin 0 {p_${pin}_c}"
    }
    lappend lines "X1 [join $ports] $cellname" ".control"

    # Up to 0.4 ns before the measured edge, ahead of the baseline window, a
    # step may grow to a fiftieth of the run, and from there on max_step
    # bounds it. ngspice reads nostepsizelimit again on resume, and delete
    # all clears the stop for the next run.
    set settled [number [expr {$edge_at - 0.4}]]
    foreach run $runs {
        dict with run {
            foreach {key value} $parameters {
                lappend lines "alterparam $key=$value"
            }
            lappend lines reset
            if {[info exists analysis]} {
                lappend lines $analysis
                unset analysis
            } else {
                lappend lines "set nostepsizelimit" "stop when time = ${settled}n" \
                    "tran [format %g $max_step] ${stop}n" "unset nostepsizelimit" resume "delete all"
            }
            foreach line $measures {
                lappend lines $line
            }
            # ngspice keeps every run's vectors, and a deck of a few hundred
            # runs slows down by a sixth unless each is dropped once printed
            lappend lines "print [join $names]" "destroy all" "echo done >> progress"
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The ports of a subcircuit in the order of its .subckt line, which may
# run on over continuation lines. A port that the cell lacks or one that
# it does not have stops the run with its name.
proc omdcvs::characterise::subcircuit_ports {netlist cellname expected} {
    set text [string map {"\n+" " "} [omdcvs::read_file $netlist]]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt] && [lindex $words 1] eq $cellname} {
            set found [lmap word [lrange $words 2 end] {expr {[string match *=* $word] ? [break] : $word}}]
            break
        }
    }
    if {[llength $found] == 0} {
        error "$netlist holds no .subckt $cellname"
    }
    set missing [lmap port $expected {expr {$port in $found ? [continue] : $port}}]
    set extra [lmap port $found {expr {$port in $expected ? [continue] : $port}}]
    if {[llength $missing] > 0} {
        error "$netlist: .subckt $cellname lacks the port[expr {[llength $missing] > 1 ? "s" : ""}] [join $missing {, }]"
    }
    if {[llength $extra] > 0} {
        error "$netlist: .subckt $cellname has the port[expr {[llength $extra] > 1 ? "s" : ""}] [join $extra {, }], which the cell does not"
    }
    if {[llength [lsort -unique $found]] != [llength $found]} {
        error "$netlist: .subckt $cellname names a port twice"
    }
    return $found
}

proc omdcvs::characterise::pdk_root {} {
    return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
}

# The parameters and measures of one transient: every input's edges, the
# loads, and for each switched output its delay, slew and the energy drawn.
proc omdcvs::characterise::number {value} {
    return [format %.6g $value]
}

proc omdcvs::characterise::run {index topology corner transient slew load} {
    variable enable_at
    variable side_at
    variable edge_at
    variable window
    lassign $transient pin edge held switched
    set vdd [dict get $corner vdd]
    set full [expr {$slew / 0.6}]
    set fast [expr {0.05 / 0.6}]
    set dynamic [dict exists $topology rails]
    set parameters {}

    set levels $held
    if {$pin ne ""} {
        dict set levels $pin [expr {$edge eq "fall"}]
    }
    foreach {input value} $levels {
        set p p_$input
        if {$input eq $pin} {
            set start [expr {$edge eq "fall" && !($dynamic && $input eq "EN") ? $vdd : 0}]
            set end [expr {$edge eq "rise" ? $vdd : 0}]
            if {$dynamic && $input eq "EN" && $edge eq "fall"} {
                lappend parameters ${p}_t1 ${enable_at}n ${p}_r1 ${fast}n ${p}_v1 $vdd \
                    ${p}_t2 ${edge_at}n ${p}_r2 ${full}n ${p}_v2 0
            } else {
                lappend parameters ${p}_v0 $start ${p}_t1 ${edge_at}n ${p}_r1 ${full}n ${p}_v1 $end \
                    ${p}_t2 [expr {$edge_at + 40}]n ${p}_v2 $end
            }
            continue
        }
        if {$dynamic && $input eq "EN"} {
            set level [expr {$value ? $vdd : 0}]
            lappend parameters ${p}_v0 0 ${p}_t1 ${enable_at}n ${p}_r1 ${fast}n ${p}_v1 $level \
                ${p}_t2 [expr {$edge_at + 40}]n ${p}_v2 $level
        } elseif {$dynamic && [is_data $topology $input]} {
            set level [expr {$value ? $vdd : 0}]
            lappend parameters ${p}_v0 0 ${p}_t1 ${side_at}n ${p}_r1 ${fast}n ${p}_v1 $level \
                ${p}_t2 [expr {$edge_at + 40}]n ${p}_v2 $level
        } else {
            set level [expr {$value ? $vdd : 0}]
            lappend parameters ${p}_v0 $level ${p}_t1 [expr {$edge_at + 30}]n ${p}_v1 $level \
                ${p}_t2 [expr {$edge_at + 40}]n ${p}_v2 $level
        }
    }
    dict for {port direction} [dict get $topology ports] {
        if {$direction eq "output"} {
            lappend parameters p_${port}_c ${load}p
        }
    }
    set parameters [lmap item $parameters {
        if {[regexp {^([-0-9.e]+)([np]?)$} $item -> value unit]} {
            set item [number $value]$unit
        }
        set item
    }]

    set from [number [expr {$edge_at - 0.05}]]
    set stop [number [expr {$edge_at + $full + $window}]]
    set half [number [expr {$vdd / 2.0}]]
    set low [number [expr {0.2 * $vdd}]]
    set high [number [expr {0.8 * $vdd}]]
    set measures {}
    set names {}
    dict for {output direction} $switched {
        set name t${index}_d_$output
        lappend measures "meas tran $name trig v($pin) val=$half $edge=1 td=${from}n targ v($output) val=$half $direction=1 td=${from}n"
        lappend names $name
        set name t${index}_s_$output
        if {$direction eq "rise"} {
            lappend measures "meas tran $name trig v($output) val=$low rise=1 td=${from}n targ v($output) val=$high rise=1 td=${from}n"
        } else {
            lappend measures "meas tran $name trig v($output) val=$high fall=1 td=${from}n targ v($output) val=$low fall=1 td=${from}n"
        }
        lappend names $name
    }
    lappend measures "meas tran t${index}_q integ i(VPWR) from=${from}n to=${stop}n" \
        "meas tran t${index}_b avg i(VPWR) from=[number [expr {$edge_at - 0.3}]]n to=[number [expr {$edge_at - 0.1}]]n"
    lappend names t${index}_q t${index}_b
    if {$pin ne ""} {
        lappend measures "meas tran t${index}_c integ i(V$pin) from=${from}n to=${stop}n"
        lappend names t${index}_c
    }
    return [dict create parameters $parameters measures $measures names $names stop $stop]
}

proc omdcvs::characterise::is_data {topology pin} {
    dict for {rail function} [dict get $topology rails] {
        if {[regexp "\\m$pin\\M" $function]} {
            return 1
        }
    }
    return 0
}

# Every figure of a log, read by name: a figure printed twice, one that
# is missing or a value that is no number stops the run with its name.
# ngspice prints every name in lower case.
proc omdcvs::characterise::read_figures {text names where} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> printed value]} {
            continue
        }
        if {![dict exists $wanted [string tolower $printed]]} {
            continue
        }
        set name [dict get $wanted [string tolower $printed]]
        if {[dict exists $found $name]} {
            error "$where: $name is printed twice"
        }
        if {![string is double -strict $value]} {
            error "$where: $name is \"$value\", not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$where: $name is missing"
        }
    }
    return $found
}

# Run the decks of several requests in one pool of at most parallel ngspice
# processes, each in a folder of its own with one thread, and give each
# request's logs. A request is a folder and its decks of name and text.
# ngspice writes its log to a file, so that a run never waits on a full
# pipe, and the shell around it holds the pipe open until it ends and
# then prints its exit status, so that the pool refills as soon as any
# run ends.
proc omdcvs::characterise::simulate_all {requests} {
    variable parallel
    variable spice_init
    variable report_every
    variable ended {}
    variable running [dict create]
    variable printed [dict create]
    set size [expr {$parallel eq "" ? [processors] : $parallel}]
    set waiting {}
    set index 0
    foreach request $requests {
        lassign $request folder decks
        foreach deck $decks {
            lappend waiting [list $index $folder {*}$deck]
        }
        incr index
    }
    set logs [lrepeat [llength $requests] [dict create]]
    set count [llength $waiting]
    set started 0
    set timer [after $report_every [namespace current]::report_running]
    try {
        while {[llength $waiting] > 0 || [dict size $running] > 0} {
            while {[llength $waiting] > 0 && [dict size $running] < $size} {
                lassign [lindex $waiting 0] index folder name text
                set waiting [lrange $waiting 1 end]
                set run [file join $folder $name]
                file mkdir $run
                file delete [file join $run progress]
                omdcvs::write_atomic [file join $run .spiceinit] $spice_init
                omdcvs::write_atomic [file join $run deck.sp] $text
                set channel [open [list |sh -c {cd "$1" && ngspice -b deck.sp >deck.log 2>&1; echo "exit $?"} sh $run] r]
                fconfigure $channel -blocking 0
                dict set printed $channel ""
                fileevent $channel readable [list [namespace current]::ended $channel]
                set total [regexp -all -line {^echo done >> progress$} $text]
                dict set running $channel [list $index $folder $name $total [::tcl::clock::seconds]]
                say "[label $folder $name]: deck [incr started] of $count, $total transients"
            }
            if {[llength $ended] == 0} {
                vwait [namespace current]::ended
            }
            set channel [lindex $ended 0]
            set ended [lrange $ended 1 end]
            lassign [dict get $running $channel] index folder name total begun
            dict unset running $channel
            set status [string trim [dict get $printed $channel]]
            fconfigure $channel -blocking 1
            if {[catch {close $channel} message] || $status ne "exit 0"} {
                error "ngspice stopped on [file join $folder $name deck.sp]: [expr {$status eq "" ? $message : $status}]"
            }
            say "[label $folder $name]: [done $folder $name] of $total transients in [expr {[::tcl::clock::seconds] - $begun}] s"
            set found [lindex $logs $index]
            dict set found $name [omdcvs::read_file [file join $folder $name deck.log]]
            lset logs $index $found
        }
    } finally {
        after cancel $timer
        after cancel [namespace current]::report_running
        dict for {channel item} $running {
            foreach process [pid $channel] {
                catch {exec pkill -P $process}
                catch {exec kill $process}
            }
            catch {close $channel}
        }
        set running [dict create]
        set printed [dict create]
    }
    return $logs
}

proc omdcvs::characterise::say {line} {
    variable report
    if {$report ne ""} {
        puts $report $line
        flush $report
    }
}

# cell, corner and stage of a deck
proc omdcvs::characterise::label {folder name} {
    return "omdcvs::characterise: [file tail $folder] [string map {. " "} $name]"
}

# the transients that a running deck has finished
proc omdcvs::characterise::done {folder name} {
    set path [file join $folder $name progress]
    if {![file isfile $path]} {
        return 0
    }
    return [regexp -all -line {^done$} [omdcvs::read_file $path]]
}

proc omdcvs::characterise::report_running {} {
    variable running
    variable report_every
    dict for {channel item} $running {
        lassign $item index folder name total
        say "[label $folder $name]: [done $folder $name] of $total transients"
    }
    after $report_every [namespace current]::report_running
}

proc omdcvs::characterise::ended {channel} {
    variable ended
    variable printed
    dict append printed $channel [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        lappend ended $channel
    }
}

proc omdcvs::characterise::simulate {folder decks} {
    return [lindex [simulate_all [list [list $folder $decks]]] 0]
}

# The processors this process may run on, for the pool's size.
proc omdcvs::characterise::processors {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc gave no processor count: $count"
    }
    return $count
}

# A run that moves nothing, for leakage: solved at DC with every input at
# its level where the state is unique, and otherwise reached by a
# transient from precharge.
proc omdcvs::characterise::quiet_run {index topology corner held} {
    variable leakage_stop
    variable chgtol
    variable trtol
    set run [run $index $topology $corner [list "" rise $held {}] 0.1 0.002]
    set names {}
    set measures {}
    if {![held_dynamic $topology $held]} {
        # every input held at its level from the start, solved at DC
        set vdd [dict get $corner vdd]
        set parameters {}
        foreach {input value} $held {
            set level [expr {$value ? $vdd : 0}]
            lappend parameters p_${input}_v0 $level p_${input}_v1 $level p_${input}_v2 $level
        }
        dict set run parameters $parameters
        dict set run analysis op
        foreach supply {VPWR VPB} {
            lappend measures "let t${index}_leak_$supply = i($supply)"
            lappend names t${index}_leak_$supply
        }
    } else {
        # At -40 C a keeper restores a node that shared its charge with the
        # tree over tens of microseconds, against a leakage of tens of pA, so
        # the current is averaged over the second half of a long transient.
        # Its steps are left to ngspice's default truncation control, and the
        # deck's own is set again for the runs after it.
        dict set run analysis [join [list "option chgtol=1e-14 trtol=7" "set nostepsizelimit" \
            "tran 1n [number $leakage_stop]n" "unset nostepsizelimit" "option chgtol=$chgtol trtol=$trtol"] \n]
        foreach supply {VPWR VPB} {
            lappend measures "meas tran t${index}_leak_$supply avg i($supply) from=[number [expr {$leakage_stop / 2.0}]]n to=[number $leakage_stop]n"
            lappend names t${index}_leak_$supply
        }
    }
    dict set run measures $measures
    dict set run names $names
    return $run
}

# Characterise one cell at one corner from its extracted netlist. Each
# transient is run once at the reference point of the grid; for each arc
# the side state with the slowest delay is swept over the whole grid.
proc omdcvs::characterise::cell {name drive netlist corner folder} {
    variable slews
    variable loads
    variable reference
    set topology [omdcvs::topology::cell $name]
    set cellname [omdcvs::topology::cell_name $name $drive]
    set vdd [dict get $corner vdd]
    lassign $reference si li
    set transients [transients $name]

    # the side states at the reference point
    set runs {}
    set index 0
    foreach transient $transients {
        lappend runs [run [incr index] $topology $corner $transient [lindex $slews $si] [lindex $loads $li]]
    }
    set search [figures $folder $cellname $netlist search $topology $corner $runs]

    set arcs [slowest $transients $search]

    # the grid, once for each transient that some arc takes
    set chosen [lsort -unique [lmap {key arc} $arcs {dict get $arc transient}]]
    set runs {}
    set index 0
    set places [dict create]
    foreach transient $chosen {
        foreach slew $slews {
            foreach load $loads {
                lappend runs [run [incr index] $topology $corner $transient $slew $load]
                dict set places [list $transient $slew $load] $index
            }
        }
    }

    # leakage in three states
    set states [leakage_states $topology]
    foreach state $states {
        lappend runs [quiet_run [incr index] $topology $corner $state]
        dict set places [list leak $state] $index
    }
    set sweep [figures $folder $cellname $netlist sweep $topology $corner $runs]

    # tables
    set result [no_arcs]
    dict set result capacitance [capacitance $topology $transients $search $vdd]
    dict for {key arc} $arcs {
        lassign $key pin edge output direction
        set transient [dict get $arc transient]
        set switched [lindex $transient 3]
        set delay {}
        set transition {}
        set energy {}
        foreach slew $slews {
            set delay_row {}
            set slew_row {}
            set energy_row {}
            foreach load $loads {
                set k [dict get $places [list $transient $slew $load]]
                lappend delay_row [expr {[dict get $sweep t${k}_d_$output] * 1e9}]
                lappend slew_row [expr {[dict get $sweep t${k}_s_$output] * 1e9}]
                lappend energy_row [internal_energy $sweep $k $switched $vdd $slew $load]
            }
            lappend delay $delay_row
            lappend transition $slew_row
            lappend energy $energy_row
        }
        dict lappend result arcs [dict create pin $pin edge $edge output $output direction $direction \
            held [lindex $transient 2] delay $delay transition $transition energy $energy]
    }
    foreach state $states {
        set k [dict get $places [list leak $state]]
        set current [expr {[dict get $sweep t${k}_leak_VPWR] + [dict get $sweep t${k}_leak_VPB]}]
        dict lappend result leakage [list $state [expr {-$current * $vdd * 1e9}]]
    }
    return $result
}

# The capacitance of each input in pF: the greatest charge that its own
# edge draws over the transients at the reference point, each of which
# switches an output. A side state in which the pin switches nothing
# leaves out the Miller charge of the devices that it turns, and reads low.
proc omdcvs::characterise::capacitance {topology transients search vdd} {
    set result [dict create]
    dict for {pin direction} [dict get $topology ports] {
        if {$direction ne "input"} {
            continue
        }
        set greatest ""
        set index 0
        foreach transient $transients {
            incr index
            if {[lindex $transient 0] ne $pin} {
                continue
            }
            set value [expr {abs([dict get $search t${index}_c]) / $vdd * 1e12}]
            if {$greatest eq "" || $value > $greatest} {
                set greatest $value
            }
        }
        if {$greatest eq ""} {
            error "no edge of the input $pin switches an output, so its capacitance cannot be taken"
        }
        dict set result $pin $greatest
    }
    return $result
}

# Several cells or corners at once, each job a list of the arguments of
# cell. Each job runs as a coroutine that yields its decks, so that the
# decks of every job share one pool, stage by stage.
proc omdcvs::characterise::cells {jobs} {
    set results [lrepeat [llength $jobs] {}]
    set waiting [dict create]
    try {
        set index 0
        foreach job $jobs {
            set name [namespace current]::job$index
            set answer [coroutine $name apply [list {job} {
                return [list done [cell {*}$job]]
            } [namespace current]] $job]
            dict set waiting $index [list $name $answer]
            incr index
        }
        while {[dict size $waiting] > 0} {
            dict for {index item} $waiting {
                lassign $item name answer
                if {[lindex $answer 0] eq "done"} {
                    lset results $index [lindex $answer 1]
                    dict unset waiting $index
                }
            }
            set indices [dict keys $waiting]
            set logs [simulate_all [lmap index $indices {lrange [lindex [dict get $waiting $index] 1] 1 end}]]
            foreach index $indices log $logs {
                set name [lindex [dict get $waiting $index] 0]
                dict set waiting $index [list $name [$name $log]]
            }
        }
    } finally {
        dict for {index item} $waiting {
            catch {rename [lindex $item 0] {}}
        }
    }
    return $results
}

# The slowest side state of each arc, from the delays of the transients
# in order (t1, t2 and so on).
proc omdcvs::characterise::slowest {transients search} {
    set arcs [dict create]
    set index 0
    foreach transient $transients {
        incr index
        lassign $transient pin edge held switched
        dict for {output direction} $switched {
            set delay [dict get $search t${index}_d_$output]
            set key [list $pin $edge $output $direction]
            if {![dict exists $arcs $key] || $delay > [dict get $arcs $key delay]} {
                dict set arcs $key [dict create transient $transient delay $delay]
            }
        }
    }
    return $arcs
}

# Energy of one transient in pJ, shared among the outputs that it
# switches: what the supply gave over the window, less the leakage and
# the charge of the loads that rose.
proc omdcvs::characterise::internal_energy {figures index switched vdd slew load} {
    variable window
    set span [expr {(0.05 + $slew / 0.6 + $window) * 1e-9}]
    set supplied [expr {-([dict get $figures t${index}_q] - [dict get $figures t${index}_b] * $span) * $vdd}]
    set rising 0
    dict for {output direction} $switched {
        if {$direction eq "rise"} {
            incr rising
        }
    }
    set internal [expr {$supplied - $rising * $load * 1e-12 * $vdd * $vdd}]
    return [expr {$internal / [dict size $switched] * 1e12}]
}

# A state with EN high in which a rail's function is false leaves that
# rail's node held by its keeper alone. Solved at DC, such a node may settle
# either way, so the state is reached by a transient from precharge.
proc omdcvs::characterise::held_dynamic {topology state} {
    if {![dict exists $topology rails] || ![dict exists $state EN] || ![dict get $state EN]} {
        return 0
    }
    dict for {rail function} [dict get $topology rails] {
        if {![evaluate $function $state]} {
            return 1
        }
    }
    return 0
}

# Three states for leakage: all inputs low, every input low but EN, and
# the first pair of each dual-rail input high with EN; a cell without EN
# takes its inputs all low, all high, and the first high alone.
proc omdcvs::characterise::leakage_states {topology} {
    set inputs [lmap pin [dict keys [dict get $topology ports]] {
        expr {[dict get $topology ports $pin] eq "input" ? $pin : [continue]}
    }]
    set low [dict create]
    foreach pin $inputs {
        dict set low $pin 0
    }
    if {"EN" in $inputs} {
        set enabled [dict merge $low {EN 1}]
        set evaluated $enabled
        if {[dict exists $topology pairs]} {
            foreach pair [dict get $topology pairs] {
                dict set evaluated [lindex $pair 0] 1
            }
        }
        return [list $low $enabled $evaluated]
    }
    set high [dict map {pin value} $low {expr 1}]
    set first [dict merge $low [dict create [lindex $inputs 0] 1]]
    return [lsort -unique [list $low $high $first]]
}

# Run a list of transients as one deck, and read every figure it prints.
# One deck for each stage of a cell and corner loads the models least
# often, which the projection of the two-core build time chose.
proc omdcvs::characterise::figures {folder cellname netlist stage topology corner runs} {
    set name [dict get $corner name].$stage
    set decks [list [list $name [deck $cellname $topology $netlist $corner $runs]]]
    set names [dict create $name [concat {*}[lmap run $runs {dict get $run names}]]]
    if {[info coroutine] ne ""} {
        set logs [yield [list simulate $folder $decks]]
    } else {
        set logs [simulate $folder $decks]
    }
    set found [dict create]
    dict for {name log} $logs {
        set found [dict merge $found [read_figures $log [dict get $names $name] [file join $folder $name deck.log]]]
    }
    return $found
}

proc omdcvs::characterise::table_text {name values indent} {
    variable slews
    variable loads
    set pad [string repeat " " $indent]
    set rows [lmap row $values {join [lmap value $row {format %.6f $value}] {, }}]
    set lines [list "$pad$name (\"omdcvs_grid\") \{" \
        "$pad    index_1(\"[join [lmap v $slews {format %.6f $v}] {, }]\");" \
        "$pad    index_2(\"[join [lmap v $loads {format %.6f $v}] {, }]\");" \
        "$pad    values(\"[join $rows "\", \\\n$pad        \""]\");" \
        "$pad\}"]
    return [join $lines \n]
}

# The Liberty function of an output: a rail that is an output is EN and
# its function, because its inputs only rise while EN is high. A rail
# inside the cell is a latch set by EN and its function and cleared while
# EN is low, because an output of logic holds after the inputs return to
# the spacer.
proc omdcvs::characterise::function {topology output} {
    set rails [omdcvs::topology::functions $topology rails]
    if {[dict exists $rails $output]} {
        return "EN & ([dict get $rails $output])"
    }
    return [dict get $topology logic $output]
}

proc omdcvs::characterise::latches {topology} {
    set lines {}
    dict for {rail function} [omdcvs::topology::functions $topology rails] {
        if {[dict exists $topology ports $rail]} {
            continue
        }
        lappend lines "        latch (\"$rail\", \"${rail}_N\") \{" "            clear : \"!EN\";" \
            "            preset : \"EN & ($function)\";" "        \}"
    }
    return $lines
}

proc omdcvs::characterise::when {state} {
    return [join [lmap {pin value} $state {expr {$value ? $pin : "!$pin"}}] " & "]
}

# The greatest transition of an output's arcs at a load, in ns, over
# every input slew, by linear interpolation in load.
proc omdcvs::characterise::transition_at {arcs output load} {
    variable loads
    set found {}
    foreach arc $arcs {
        if {[dict get $arc output] ne $output} {
            continue
        }
        foreach row [dict get $arc transition] {
            if {[llength $row] != [llength $loads]} {
                error "a transition table of $output has [llength $row] loads, not [llength $loads]"
            }
            lappend found [interpolate $loads $row $load]
        }
    }
    if {$found eq ""} {
        error "$output has no transition table"
    }
    return [tcl::mathfunc::max {*}$found]
}

proc omdcvs::characterise::interpolate {points values at} {
    if {$at < [lindex $points 0] - 1e-12 || $at > [lindex $points end] + 1e-12} {
        error "$at lies outside the grid [join $points {, }]"
    }
    for {set i 1} {$i < [llength $points]} {incr i} {
        set high [lindex $points $i]
        if {$at <= $high + 1e-12} {
            set low [lindex $points [expr {$i - 1}]]
            set fraction [expr {($at - $low) / ($high - $low)}]
            return [expr {[lindex $values [expr {$i - 1}]] + $fraction * ([lindex $values $i] - [lindex $values [expr {$i - 1}]])}]
        }
    }
}

# The greatest load, up to the top of the grid, at which an output's
# transition stays within a limit.
proc omdcvs::characterise::load_within {arcs output limit} {
    variable loads
    set top [lindex $loads end]
    if {[transition_at $arcs $output $top] <= $limit} {
        return $top
    }
    if {[transition_at $arcs $output [lindex $loads 0]] > $limit} {
        error "$output is slower than $limit ns at the lightest load of the grid"
    }
    set low [lindex $loads 0]
    set high $top
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[transition_at $arcs $output $middle] <= $limit} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {floor(($low + 1e-9) * 1e4) / 1e4}]
}

proc omdcvs::characterise::rail_transition {corner} {
    variable rail_transition
    if {![dict exists $rail_transition $corner]} {
        error "no rail transition is rated for corner \"$corner\""
    }
    return [dict get $rail_transition $corner]
}

# Each pin's limit at a corner: max_transition of an input,
# max_capacitance of an output. A rail is rated at its cell's rated load
# and must stay within the corner's rail transition there.
proc omdcvs::characterise::pin_limits {name drive corner result} {
    variable slews
    set rail_transition [rail_transition $corner]
    set topology [omdcvs::topology::cell $name]
    set cellname [omdcvs::topology::cell_name $name $drive]
    set rail_inputs [concat {*}[omdcvs::topology::functions $topology pairs]]
    set rated [omdcvs::sizing::rated_load $name [expr {$drive eq "" ? 1 : $drive}]]
    set limits [dict create]
    dict for {pin direction} [dict get $topology ports] {
        if {$direction eq "input"} {
            dict set limits $pin [expr {$pin in $rail_inputs ? $rail_transition : [lindex $slews end]}]
        } elseif {$direction eq "output"} {
            set arcs [dict get $result arcs]
            if {$rated ne "" && [dict exists [omdcvs::topology::functions $topology rails] $pin]} {
                set transition [transition_at $arcs $pin $rated]
                if {$transition > $rail_transition} {
                    error "$cellname: $pin switches in [format %.3f $transition] ns at its rated load of $rated pF at $corner, over the $rail_transition ns that a rail input is rated for"
                }
                dict set limits $pin $rated
            } else {
                dict set limits $pin [load_within $arcs $pin [lindex $slews end]]
            }
        }
    }
    return $limits
}

# one cell's group of the Liberty file
proc omdcvs::characterise::liberty_cell {name drive area corner result} {
    set topology [omdcvs::topology::cell $name]
    set cellname [omdcvs::topology::cell_name $name $drive]
    set limits [expr {[dict get $result arcs] eq "" ? {} : [pin_limits $name $drive $corner $result]}]
    set lines [list "    cell (\"$cellname\") \{" "        area : [format %.4f $area];"]
    set total 0
    foreach item [dict get $result leakage] {
        lassign $item state value
        lappend lines "        leakage_power () \{" "            value : [format %.6f $value];" \
            "            when : \"[when $state]\";" "        \}"
        set total [expr {$total + $value}]
    }
    lappend lines "        cell_leakage_power : [format %.6f [expr {$total / max(1, [llength [dict get $result leakage]])}]];"
    foreach {pin type} {VGND primary_ground VPWR primary_power} {
        lappend lines "        pg_pin (\"$pin\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pin\";" "        \}"
    }
    dict for {pin direction} [dict get $topology ports] {
        if {$direction eq "input"} {
            lappend lines "        pin (\"$pin\") \{" "            direction : \"input\";" \
                "            capacitance : [format %.6f [dict get $result capacitance $pin]];" \
                "            max_transition : [format %.6f [dict get $limits $pin]];" \
                "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";" "        \}"
        }
    }
    lappend lines {*}[latches $topology]
    dict for {pin direction} [dict get $topology ports] {
        if {$direction ne "output"} {
            continue
        }
        lappend lines "        pin (\"$pin\") \{" "            direction : \"output\";" \
            "            function : \"[function $topology $pin]\";" \
            "            max_capacitance : [format %.6f [dict get $limits $pin]];" \
            "            related_power_pin : \"VPWR\";" "            related_ground_pin : \"VGND\";"
        set related [lsort -unique [lmap arc [dict get $result arcs] {
            expr {[dict get $arc output] eq $pin ? [dict get $arc pin] : [continue]}
        }]]
        foreach input $related {
            set arcs [lmap arc [dict get $result arcs] {
                expr {[dict get $arc output] eq $pin && [dict get $arc pin] eq $input ? $arc : [continue]}
            }]
            set senses [lsort -unique [lmap arc $arcs {expr {[dict get $arc edge] eq [dict get $arc direction] ? "positive_unate" : "negative_unate"}}]]
            if {[llength $senses] != 1} {
                error "$cellname: $input to $pin is neither positive nor negative unate"
            }
            lappend lines "            timing () \{" "                related_pin : \"$input\";" \
                "                timing_sense : \"[lindex $senses 0]\";"
            foreach arc $arcs {
                set which [dict get $arc direction]
                lappend lines [table_text cell_$which [dict get $arc delay] 16]
                lappend lines [table_text ${which}_transition [dict get $arc transition] 16]
            }
            lappend lines "            \}"
            lappend lines "            internal_power () \{" "                related_pin : \"$input\";"
            foreach arc $arcs {
                lappend lines [table_text [dict get $arc direction]_power [dict get $arc energy] 16]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# One cell's group out of a Liberty file that this package wrote, or
# nothing where the file has no such group.
proc omdcvs::characterise::cell_group {text cellname} {
    set first [string first "\n    cell (\"$cellname\") \{\n" $text]
    if {$first < 0} {
        return ""
    }
    set last [string first "\n    \}\n" $text $first]
    if {$last < 0} {
        return ""
    }
    return [string range $text [expr {$first + 1}] [expr {$last + 5}]]
}

# a whole library of one corner, named prefix__CORNER
proc omdcvs::characterise::liberty {prefix corner cells} {
    variable slews
    variable loads
    set name ${prefix}__[dict get $corner name]
    set lines [list "library (\"$name\") \{" \
        "    technology (\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
        "    leakage_power_unit : \"1nW\";" "    pulling_resistance_unit : \"1kohm\";" \
        "    capacitive_load_unit (1, \"pf\");" \
        "    nom_process : 1.0;" "    nom_voltage : [dict get $corner vdd];" "    nom_temperature : [dict get $corner temp];" \
        "    operating_conditions (\"[dict get $corner name]\") \{" "        process : 1.0;" \
        "        voltage : [dict get $corner vdd];" "        temperature : [dict get $corner temp];" "    \}" \
        "    default_operating_conditions : \"[dict get $corner name]\";" \
        "    voltage_map (\"VPWR\", [dict get $corner vdd]);" "    voltage_map (\"VGND\", 0);" \
        "    input_threshold_pct_rise : 50;" "    input_threshold_pct_fall : 50;" \
        "    output_threshold_pct_rise : 50;" "    output_threshold_pct_fall : 50;" \
        "    slew_lower_threshold_pct_rise : 20;" "    slew_lower_threshold_pct_fall : 20;" \
        "    slew_upper_threshold_pct_rise : 80;" "    slew_upper_threshold_pct_fall : 80;" \
        "    slew_derate_from_library : 1;" \
        "    default_max_transition : 1.5;" \
        "    lu_table_template (\"omdcvs_grid\") \{" \
        "        variable_1 : input_net_transition;" "        variable_2 : total_output_net_capacitance;" \
        "        index_1(\"[join [lmap v $slews {format %.6f $v}] {, }]\");" \
        "        index_2(\"[join [lmap v $loads {format %.6f $v}] {, }]\");" "    \}" \
        "    power_lut_template (\"omdcvs_grid\") \{" \
        "        variable_1 : input_transition_time;" "        variable_2 : total_output_net_capacitance;" \
        "        index_1(\"[join [lmap v $slews {format %.6f $v}] {, }]\");" \
        "        index_2(\"[join [lmap v $loads {format %.6f $v}] {, }]\");" "    \}"]
    foreach cell $cells {
        lappend lines $cell
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Verilog specify lines from the tables at the reference point: both
# edges where the arc has both, the one edge where it has one.
proc omdcvs::characterise::specify {result} {
    variable reference
    lassign $reference si li
    set paths [dict create]
    foreach arc [dict get $result arcs] {
        set key [list [dict get $arc pin] [dict get $arc output]]
        dict set paths $key [dict get $arc direction] [lindex [dict get $arc delay] $si $li]
    }
    set lines {}
    dict for {key edges} $paths {
        lassign $key pin output
        if {[dict exists $edges rise] && [dict exists $edges fall]} {
            set value "([format %.3f [dict get $edges rise]], [format %.3f [dict get $edges fall]])"
        } else {
            set value [format %.3f [lindex [dict values $edges] 0]]
        }
        lappend lines "        ($pin => $output) = $value;"
    }
    return $lines
}
