source [file join [file dirname [file normalize [info script]]] decks.tcl]

namespace eval kit {
    variable folder [file dirname [file normalize [info script]]]
    variable spice_init "set num_threads=1\nset ngbehavior=hsa\n"

    variable omdcvs_cell omdcvs_fa_1
    variable kit_cell sky130_fd_sc_hd__fa_1
    variable omdcvs_ports {A A_N B B_N CIN CIN_N EN SUM SUM_N COUT COUT_N VPWR VGND VPB VNB}
    variable kit_ports {A B CIN COUT SUM VPWR VGND VPB VNB}

    # Per-unit capacitances of the tt model cards in
    # libs.tech/combined/continuous/models_fet.spice, at zero bias:
    # gate oxide from toxe (fF/um2), overlap on each side of the gate
    # (fF/um), junction area (fF/um2), sidewall and gate-edge sidewall
    # (fF/um).
    variable devices {
        sky130_fd_pr__nfet_01v8     {oxide 8.325 overlap 0.2449 area 1.35 side 0.0367 gate_side 0.2382}
        sky130_fd_pr__pfet_01v8     {oxide 8.163 overlap 0.0525 area 0.7408 side 0.0993 gate_side 0.2401}
        sky130_fd_pr__pfet_01v8_hvt {oxide 8.163 overlap 0.0593 area 0.7461 side 0.0928 gate_side 0.2479}
    }

    # agreement that the checks demand, as a fraction
    variable hand_limit 0.30
    variable liberty_limit 0.10
}

proc kit::read_text {path what} {
    if {![file isfile $path]} {
        error "no $what at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The ports of a subcircuit, in the order of its .subckt line, and its
# element lines, with continuation lines joined.
proc kit::read_netlist {path cellname} {
    set text [string map {"\n+" " "} [read_text $path "netlist of $cellname"]]
    set ports {}
    set elements {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cellname} {
                set ports [lmap word [lrange $words 2 end] {expr {[string match *=* $word] ? [break] : $word}}]
                set inside 1
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create path $path cell $cellname ports $ports elements $elements]
        }
        if {[llength $words] > 0 && ![string match {\**} $first]} {
            lappend elements $words
        }
    }
    if {!$inside} {
        error "$path holds no .subckt $cellname"
    }
    error "$path: .subckt $cellname has no .ends"
}

proc kit::check_ports {netlist expected} {
    set found [dict get $netlist ports]
    set where "[dict get $netlist path]: .subckt [dict get $netlist cell]"
    set missing [lmap port $expected {expr {$port in $found ? [continue] : $port}}]
    set extra [lmap port $found {expr {$port in $expected ? [continue] : $port}}]
    if {[llength $missing] > 0} {
        error "$where lacks [join $missing {, }]"
    }
    if {[llength $extra] > 0} {
        error "$where has [join $extra {, }], which the bench does not drive"
    }
    if {[llength [lsort -unique $found]] != [llength $found]} {
        error "$where names a port twice"
    }
}

# the instance of a cell, its nets taken by port name
proc kit::instance {netlist label} {
    set nets [lmap port [dict get $netlist ports] {
        switch -- $port {
            VPWR - VPB {string cat vpwr}
            VGND - VNB {string cat 0}
            default {string tolower $port}
        }
    }]
    return "X$label [join $nets] [dict get $netlist cell]"
}

# a committed deck with the netlist and the instance after its title
proc kit::deck {name netlist label} {
    variable folder
    set lines [split [read_text [file join $folder $name.sp] "deck $name"] \n]
    set include ".include \"[file normalize [dict get $netlist path]]\""
    return [join [linsert $lines 1 $include [instance $netlist $label]] \n]
}

# Run each deck in a folder of its own, all at once, each ngspice with
# one thread, and give each deck's log.
proc kit::simulate {folder decks} {
    variable spice_init
    file delete -force $folder
    set channels {}
    foreach {name text} $decks {
        set run [file join $folder $name]
        file mkdir $run
        foreach {file content} [list .spiceinit $spice_init deck.sp $text] {
            set channel [open [file join $run $file] w]
            puts -nonewline $channel $content
            close $channel
        }
        lappend channels $name [open [list |sh -c {cd "$1" && OMP_NUM_THREADS=1 ngspice -b deck.sp >deck.log 2>&1} sh $run] r]
    }
    set failed {}
    foreach {name channel} $channels {
        read $channel
        if {[catch {close $channel}]} {
            lappend failed [file join $folder $name deck.log]
        }
    }
    if {[llength $failed] > 0} {
        error "ngspice stopped with an error, see [join $failed {, }]"
    }
    set logs [dict create]
    foreach {name text} $decks {
        dict set logs $name [read_text [file join $folder $name deck.log] "log of $name"]
    }
    return $logs
}

# Every figure named, read from ngspice's output. A line that begins with
# one of the names must be NAME = NUMBER, and every name must appear
# exactly once. ngspice prints every name in lower case, and for a
# measure that failed it prints the .meas line ending in "failed!"
# instead of a value.
proc kit::read_figures {text names where} {
    set wanted [dict create]
    foreach name $names {
        dict set wanted [string tolower $name] $name
    }
    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*\.meas\S*\s+\S+\s+(\S+)\s.*failed!?\s*$} $line -> first]} {
            if {[dict exists $wanted [string tolower $first]]} {
                error "$where line $number: ngspice failed to measure [dict get $wanted [string tolower $first]]"
            }
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)} $line -> first]} {
            continue
        }
        if {![dict exists $wanted [string tolower $first]]} {
            continue
        }
        set name [dict get $wanted [string tolower $first]]
        if {![regexp {^\s*\S+\s*=\s*(\S+)} $line -> value]} {
            error "$where line $number: \"[string trim $line]\" gives no value for $name"
        }
        if {![string is double -strict $value]} {
            error "$where line $number: $name is \"$value\", not a number"
        }
        if {[dict exists $found $name]} {
            error "$where line $number: $name is printed twice"
        }
        dict set found $name $value
    }
    set missing [lmap name $names {expr {[dict exists $found $name] ? [continue] : $name}}]
    if {[llength $missing] > 0} {
        error "$where: no value for [join $missing {, }]"
    }
    return $found
}

# the greatest of the figures and its name
proc kit::worst {figures} {
    if {[dict size $figures] == 0} {
        error "no figure to take the worst of"
    }
    set best ""
    dict for {name value} $figures {
        if {$best eq "" || $value > [dict get $figures $best]} {
            set best $name
        }
    }
    return [list $best [dict get $figures $best]]
}

proc kit::mean {values} {
    if {[llength $values] == 0} {
        error "no value to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# the width and height of a macro in a LEF file (um)
proc kit::lef_size {path macro} {
    set text [read_text $path "LEF of $macro"]
    set start [string first "MACRO $macro\n" $text]
    if {$start < 0} {
        error "$path has no MACRO $macro"
    }
    set end [string first "END $macro" $text $start]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] -> width height]} {
        error "$path: MACRO $macro has no SIZE"
    }
    return [list $width $height]
}

# The bodies of the groups KEYWORD (ARGUMENT) { ... } at the top level of
# a Liberty text, each as {argument body}.
proc kit::liberty_groups {text keyword} {
    set groups {}
    set depth 0
    set length [string length $text]
    for {set index 0} {$index < $length} {incr index} {
        set character [string index $text $index]
        if {$character eq "\{"} {
            if {$depth == 0} {
                set head [string range $text [expr {$index - 200}] $index]
                set pattern [string map [list KEYWORD $keyword] {(?:^|[^A-Za-z0-9_])KEYWORD\s*\(\s*"?([^")]*)"?\s*\)\s*\{$}]
                if {[regexp $pattern $head -> argument]} {
                    set start $index
                    set current $argument
                } else {
                    set start ""
                }
            }
            incr depth
        } elseif {$character eq "\}"} {
            incr depth -1
            if {$depth == 0 && $start ne ""} {
                lappend groups [list $current [string range $text [expr {$start + 1}] [expr {$index - 1}]]]
            }
        }
    }
    return $groups
}

proc kit::liberty_group {text keyword argument where} {
    foreach group [liberty_groups $text $keyword] {
        if {[lindex $group 0] eq $argument} {
            return [lindex $group 1]
        }
    }
    error "$where has no $keyword (\"$argument\")"
}

# The cell_rise table of an arc of a cell at the slew and load given (ns
# and pF), by linear interpolation over both indices.
proc kit::liberty_delay {path cellname output related slew load} {
    set text [read_text $path "Liberty file"]
    set library [lindex [liberty_groups $text library] 0 1]
    set cell [liberty_group $library cell $cellname $path]
    set pin [liberty_group $cell pin $output "$path cell $cellname"]
    set where "$path cell $cellname pin $output"
    foreach timing [liberty_groups $pin timing] {
        set body [lindex $timing 1]
        if {![regexp {related_pin\s*:\s*"([^"]+)"} $body -> pin_name] || $pin_name ne $related} {
            continue
        }
        set table [lindex [lindex [liberty_groups $body cell_rise] 0] 1]
        if {$table eq ""} {
            error "$where: the arc from $related has no cell_rise"
        }
        foreach key {index_1 index_2 values} {
            if {![regexp "$key\\s*\\((\[^)\]*)\\)" $table -> list]} {
                error "$where: the cell_rise from $related has no $key"
            }
            set $key [regexp -all -inline {[-0-9.eE+]+} [string map {\\ " "} $list]]
        }
        if {[llength $values] != [llength $index_1] * [llength $index_2]} {
            error "$where: the cell_rise from $related has [llength $values] values for a grid of [llength $index_1] by [llength $index_2]"
        }
        return [interpolate $index_1 $index_2 $values $slew $load]
    }
    error "$where has no arc from $related"
}

proc kit::interpolate {index_1 index_2 values x y} {
    lassign [bracket $index_1 $x] i fx
    lassign [bracket $index_2 $y] j fy
    set columns [llength $index_2]
    set v00 [lindex $values [expr {$i * $columns + $j}]]
    set v01 [lindex $values [expr {$i * $columns + $j + 1}]]
    set v10 [lindex $values [expr {($i + 1) * $columns + $j}]]
    set v11 [lindex $values [expr {($i + 1) * $columns + $j + 1}]]
    return [expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}]
}

# the interval of an index that holds a value, and the fraction along it
proc kit::bracket {index value} {
    for {set i 0} {$i < [llength $index] - 1} {incr i} {
        set low [lindex $index $i]
        set high [lindex $index $i+1]
        if {$value >= $low && $value <= $high} {
            return [list $i [expr {($value - $low) / double($high - $low)}]]
        }
    }
    error "$value lies outside the table's index [join $index {, }]"
}

# A value of a netlist, plain or with a SPICE scale suffix.
proc kit::spice_number {text where} {
    if {[string is double -strict $text]} {
        return $text
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp {^([-+0-9.eE]+)([fpnum])$} $text -> mantissa suffix] && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    error "$where: \"$text\" is not a number"
}

# The capacitance of each net of an extracted netlist (fF): its wiring,
# each coupling capacitance counted in full on both of its nets, and the
# gates and junctions of the devices on it. Devices are W and L in um.
proc kit::net_capacitance {netlist} {
    variable devices
    set where "[dict get $netlist path]"
    set result [dict create]
    foreach words [dict get $netlist elements] {
        set kind [string toupper [string index [lindex $words 0] 0]]
        if {$kind eq "C"} {
            lassign $words name a b value
            set farads [spice_number $value "$where: $name"]
            foreach net [list $a $b] {
                dict set result $net wiring [expr {[net_value $result $net wiring] + $farads * 1e15}]
            }
        } elseif {$kind eq "X"} {
            lassign $words name drain gate source bulk model
            if {![dict exists $devices $model]} {
                error "$where: $name is a $model, which the hand check has no capacitances for"
            }
            set unit [dict get $devices $model]
            set parameters [dict create]
            foreach word [lrange $words 6 end] {
                if {[regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                    dict set parameters $key [spice_number $value "$where: $name $key"]
                }
            }
            foreach key {w l ad pd as ps} {
                if {![dict exists $parameters $key]} {
                    error "$where: $name has no $key"
                }
            }
            dict with parameters {
                set gate_capacitance [expr {[dict get $unit oxide] * $w * $l + 2 * [dict get $unit overlap] * $w}]
                set drain_capacitance [junction $unit $ad $pd $w]
                set source_capacitance [junction $unit $as $ps $w]
            }
            foreach {net value} [list $gate $gate_capacitance $drain $drain_capacitance $source $source_capacitance] {
                dict set result $net devices [expr {[net_value $result $net devices] + $value}]
            }
        } else {
            error "$where: the hand check does not know the element [lindex $words 0]"
        }
    }
    return $result
}

proc kit::net_value {result net key} {
    if {[dict exists $result $net $key]} {
        return [dict get $result $net $key]
    }
    return 0.0
}

proc kit::junction {unit area perimeter width} {
    set side [expr {max(0.0, $perimeter - $width)}]
    return [expr {[dict get $unit area] * $area + [dict get $unit side] * $side + [dict get $unit gate_side] * $width}]
}

proc kit::net_total {capacitances net} {
    return [expr {[net_value $capacitances $net wiring] + [net_value $capacitances $net devices]}]
}

# The dynamic nodes of omdcvs_fa_1, each the net that a pfet gated by EN
# precharges from VPWR, and the rail whose inverter it drives.
proc kit::dynamic_nodes {netlist} {
    set nodes [dict create]
    set devices [lmap words [dict get $netlist elements] {expr {[string match {[Xx]*} [lindex $words 0]] ? $words : [continue]}}]
    foreach words $devices {
        lassign $words name drain gate source bulk model
        if {$gate ne "EN" || ![string match *pfet* $model]} {
            continue
        }
        set node [expr {$drain eq "VPWR" ? $source : $drain}]
        foreach other $devices {
            lassign $other - other_drain other_gate other_source
            if {$other_gate ne $node} {
                continue
            }
            foreach net [list $other_drain $other_source] {
                if {$net in {SUM SUM_N COUT COUT_N}} {
                    dict set nodes $node $net
                }
            }
        }
        if {![dict exists $nodes $node]} {
            error "[dict get $netlist path]: the node $node that EN precharges drives no rail"
        }
    }
    if {[dict size $nodes] != 4} {
        error "[dict get $netlist path]: EN precharges [dict size $nodes] nodes that drive a rail, where the bench expects 4"
    }
    return $nodes
}

# The nets of omdcvs_fa_1 that VPWR charges in each cycle of the energy
# deck, by switches: in evaluation every nfet whose gate is high conducts,
# the nets that reach VGND fall, and the inner nets that reach a node
# that stays high rise from it. Precharge raises the nodes that fell and
# lowers the rails, and leaves the inner nets as they were. The inner
# nets start low, and the first cycle, as in the deck, is not counted.
# Each cycle gives the list of nets that rose in it.
proc kit::charged_nets {netlist} {
    variable cycle_codes
    set nodes [dynamic_nodes $netlist]
    set rails [dict create]
    dict for {node rail} $nodes {
        dict set rails $rail $node
    }
    set nfets {}
    set inner {}
    foreach words [dict get $netlist elements] {
        if {![string match {[Xx]*} [lindex $words 0]]} {
            continue
        }
        lassign $words name drain gate source bulk model
        if {[string match *nfet* $model]} {
            lappend nfets [list $drain $gate $source]
        }
        foreach net [list $drain $source] {
            if {$net ni [dict get $netlist ports] && ![dict exists $nodes $net] && $net ni $inner} {
                lappend inner $net
            }
        }
    }
    set state [dict create]
    foreach net $inner {
        dict set state $net 0
    }
    set cycles {}
    foreach code $cycle_codes {
        set high [list EN {*}[lmap rail [dict values [code_rails $code]] {string toupper $rail}] \
            {*}[lmap rail [rising_outputs $code] {string toupper $rail}]]
        set groups [connected $nfets $high]
        set charged {}
        foreach rail [rising_outputs $code] {
            set rail [string toupper $rail]
            if {[group_of $groups [dict get $rails $rail]] ne [group_of $groups VGND]} {
                error "[dict get $netlist path]: code [format %03b $code] raises $rail, but its node [dict get $rails $rail] does not reach VGND"
            }
            lappend charged [dict get $rails $rail] $rail
        }
        foreach net $inner {
            set group [group_of $groups $net]
            if {$group eq [group_of $groups VGND]} {
                dict set state $net 0
                continue
            }
            foreach node [dict keys $nodes] {
                if {$group eq [group_of $groups $node] && ![dict get $state $net]} {
                    dict set state $net 1
                    lappend charged $net
                    break
                }
            }
        }
        lappend cycles $code $charged
    }
    return [lrange $cycles 2 end]
}

# a group number for each net, nets joined by the nfets whose gates are high
proc kit::connected {nfets high} {
    set groups [dict create]
    foreach device $nfets {
        lassign $device drain gate source
        foreach net [list $drain $source] {
            if {![dict exists $groups $net]} {
                dict set groups $net $net
            }
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        foreach device $nfets {
            lassign $device drain gate source
            if {$gate ni $high} {
                continue
            }
            set a [dict get $groups $drain]
            set b [dict get $groups $source]
            if {$a ne $b} {
                set keep [lindex [lsort [list $a $b]] 0]
                dict for {net group} $groups {
                    if {$group eq $a || $group eq $b} {
                        dict set groups $net $keep
                    }
                }
                set changed 1
            }
        }
    }
    return $groups
}

proc kit::group_of {groups net} {
    if {[dict exists $groups $net]} {
        return [dict get $groups $net]
    }
    return $net
}

# The energy of each window (fJ): that from VPWR, that of each driver
# whose edge rises in it, their sum, and the quiescent part, the power of
# the window's last 0.5 ns over its length. A driver whose span draws no
# net charge fails, since each span holds a rising edge.
proc kit::window_energies {log where windows} {
    set names {}
    foreach window $windows {
        set label [dict get $window label]
        lappend names energy_${label}_vpwr
        foreach driver [dict keys [dict get $window drives]] {
            lappend names drive_${label}_$driver
        }
        lappend names quiet_$label
    }
    set figures [read_figures $log $names $where]
    set result {}
    foreach window $windows {
        set label [dict get $window label]
        set energy [dict create vpwr [expr {[dict get $figures energy_${label}_vpwr] * 1e15}]]
        foreach driver [dict keys [dict get $window drives]] {
            set value [expr {[dict get $figures drive_${label}_$driver] * 1e15}]
            if {$value <= 0} {
                error "$where: drive_${label}_$driver is [format %.3g $value] fJ, where a rising edge must draw charge"
            }
            dict set energy $driver $value
        }
        set total [tcl::mathop::+ {*}[dict values $energy]]
        set quiet [expr {[dict get $figures quiet_$label] * ([dict get $window to] - [dict get $window from]) * 1e-9 * 1e15}]
        lappend result [dict create sources $energy total $total quiet $quiet]
    }
    return $result
}

# the mean over windows of the energy of the sources named, a driver
# whose edge does not rise in a window counting nothing there
proc kit::mean_energy {windows sources} {
    return [mean [lmap window $windows {
        set sum 0.0
        foreach source $sources {
            if {[dict exists $window sources $source]} {
                set sum [expr {$sum + [dict get $window sources $source]}]
            }
        }
        set sum
    }]]
}

proc kit::figures {logs} {
    set result [dict create]

    # omdcvs_fa_1 from the last input pair
    set names {}
    foreach case [input_cases] {
        foreach output [dict get $case outputs] {
            lappend names input_c[dict get $case code]_[dict get $case last]_$output
        }
    }
    dict set result input [worst [read_figures [dict get $logs omdcvs_input] $names omdcvs_input]]

    # omdcvs_fa_1 from EN
    set names {}
    for {set code 0} {$code < 8} {incr code} {
        foreach output [rising_outputs $code] {
            lappend names enable_c${code}_$output
        }
    }
    dict set result enable [worst [read_figures [dict get $logs omdcvs_enable] $names omdcvs_enable]]

    # the kit's cell from each input edge
    set names {}
    set index 0
    foreach transition [kit_transitions] {
        foreach output [dict keys [dict get $transition outputs]] {
            lappend names delay_t${index}_$output
        }
        incr index
    }
    dict set result kit_delay [worst [read_figures [dict get $logs kit_delay] $names kit_delay]]

    # energies
    dict set result cycles [window_energies [dict get $logs omdcvs_energy] omdcvs_energy [cycle_windows]]
    dict set result steps [window_energies [dict get $logs kit_energy] kit_energy [kit_windows]]
    return $result
}

proc kit::code_text {code} {
    return [format %03b $code]
}

# the case of a worst delay in words
proc kit::input_case {name} {
    if {![regexp {^input_c(\d)_([a-z]+)_([a-z_]+)$} $name -> code last output]} {
        error "\"$name\" names no case from the input edge"
    }
    set rail [dict get [code_rails $code] $last]
    return "code [code_text $code] with the [string toupper $last] pair last, [string toupper $rail] to [string toupper $output]"
}

proc kit::enable_case {name} {
    if {![regexp {^enable_c(\d)_([a-z_]+)$} $name -> code output]} {
        error "\"$name\" names no case from EN"
    }
    return "code [code_text $code], EN to [string toupper $output]"
}

proc kit::transition_case {name} {
    if {![regexp {^delay_t(\d+)_([a-z]+)$} $name -> index output]} {
        error "\"$name\" names no transition"
    }
    set transition [lindex [kit_transitions] $index]
    return "[string toupper [dict get $transition input]] [string map {rise rises fall falls} [dict get $transition edge]]\
        from code [code_text [dict get $transition before]], to [string toupper $output]\
        [string map {rise rising fall falling} [dict get $transition outputs $output]]"
}

# The hand count of omdcvs_fa_1's energy from VPWR and from the drivers,
# averaged over the cycles. The drivers charge EN and the input rails that
# rise in each cycle.
proc kit::hand_count {netlist} {
    variable vdd
    variable load
    set capacitances [net_capacitance $netlist]
    set nodes [dynamic_nodes $netlist]
    set parts [dict create nodes {} rails {} inner {} gates {}]
    foreach {code nets} [charged_nets $netlist] {
        set sums [dict create nodes 0.0 rails 0.0 inner 0.0 gates 0.0]
        foreach net $nets {
            if {$net in {SUM SUM_N COUT COUT_N}} {
                dict set sums rails [expr {[dict get $sums rails] + [net_total $capacitances $net] + $load}]
            } elseif {[dict exists $nodes $net]} {
                dict set sums nodes [expr {[dict get $sums nodes] + [net_total $capacitances $net]}]
            } else {
                dict set sums inner [expr {[dict get $sums inner] + [net_total $capacitances $net]}]
            }
        }
        foreach net [list EN {*}[lmap rail [dict values [code_rails $code]] {string toupper $rail}]] {
            dict set sums gates [expr {[dict get $sums gates] + [net_total $capacitances $net]}]
        }
        dict for {part value} $sums {
            dict lappend parts $part $value
        }
    }
    set result [dict map {part values} $parts {mean $values}]
    dict set result capacitance [tcl::mathop::+ {*}[dict values $result]]
    dict set result energy [expr {[dict get $result capacitance] * $vdd * $vdd}]
    return $result
}

proc kit::line {columns widths} {
    set text ""
    foreach column $columns width $widths {
        append text [format "%-${width}s" $column]
    }
    return [string trimright $text]
}

proc kit::report {inputs figures hand liberty} {
    variable slew
    variable load
    variable vdd
    variable omdcvs_cell
    variable kit_cell
    variable hand_limit
    variable liberty_limit
    dict with inputs {}
    lassign $omdcvs_size width height
    lassign $kit_size kit_width kit_height
    set cycles [dict get $figures cycles]
    set steps [dict get $figures steps]
    set cycle_total [mean [lmap window $cycles {expr {[dict get $window total] - [dict get $window quiet]}}]]
    set step_total [mean [lmap window $steps {expr {[dict get $window total] - [dict get $window quiet]}}]]
    set cycle_quiet [mean [lmap window $cycles {dict get $window quiet}]]
    set step_quiet [mean [lmap window $steps {dict get $window quiet}]]
    lassign [dict get $figures input] input_name input_delay
    lassign [dict get $figures enable] enable_name enable_delay
    lassign [dict get $figures kit_delay] kit_name kit_delay

    set lines [list "$omdcvs_cell against $kit_cell at tt_027C" ""]
    lappend lines "Both cells were simulated in ngspice at VDD $vdd V and 27 C with the tt section of sky130.lib.spice,\
        each deck in one ngspice process with one thread. Every input edge is a ramp of $slew ns from 20 % to 80 %\
        ([format %.4f [ramp]] ns end to end) from an ideal source, every output carries $load fF, and delays run from\
        50 % to 50 % of VDD." ""
    lappend lines "$omdcvs_cell netlist: $omdcvs_netlist" "$kit_cell netlist: $kit_netlist" ""
    set widths {36 22 22}
    lappend lines [line [list figure $omdcvs_cell $kit_cell] $widths]
    lappend lines [line [list "width by height (um)" "$width x $height" "$kit_width x $kit_height"] $widths]
    lappend lines [line [list "area (um2)" [format %.2f [expr {$width * $height}]] [format %.2f [expr {$kit_width * $kit_height}]]] $widths]
    lappend lines [line [list "worst delay from an input edge (ns)" [format %.3f [expr {$input_delay * 1e9}]] [format %.3f [expr {$kit_delay * 1e9}]]] $widths]
    lappend lines [line [list "worst delay from EN rising (ns)" [format %.3f [expr {$enable_delay * 1e9}]] none] $widths]
    lappend lines [line [list "energy per operation (fJ)" [format %.1f $cycle_total] [format %.1f $step_total]] $widths]
    lappend lines [line [list "  drawn from VPWR (fJ)" [format %.1f [mean_energy $cycles vpwr]] [format %.1f [mean_energy $steps vpwr]]] $widths]
    lappend lines [line [list "  drivers of the inputs (fJ)" [format %.1f [mean_energy $cycles {a a_n b b_n cin cin_n}]] [format %.1f [mean_energy $steps {a b cin}]]] $widths]
    lappend lines [line [list "  driver of EN (fJ)" [format %.1f [mean_energy $cycles en]] none] $widths]
    lappend lines [line [list "quiescent part, subtracted (fJ)" [format %.4f $cycle_quiet] [format %.4f $step_quiet]] $widths]
    lappend lines ""
    lappend lines "The areas are the SIZE of each cell's LEF, $omdcvs_lef and $kit_lef."
    lappend lines ""
    lappend lines "The delay of $omdcvs_cell from an input edge is the worst over the 8 codes and over which of the three pairs arrives last,\
        with EN high and the other two pairs present, from the rising edge of the last pair's rail to each rail that rises.\
        The worst is [input_case $input_name]. The delay from EN is the worst over the 8 codes with the code present\
        while EN is low, from EN's rising edge to each rail that rises, here [enable_case $enable_name].\
        The delay of $kit_cell is the worst over all 24 single-input transitions, both edges, to SUM and to COUT where it changes,\
        here [transition_case $kit_name]."
    lappend lines ""
    lappend lines "The energy of $omdcvs_cell is that of one precharge and evaluate cycle, averaged over the 8 codes. EN rises,\
        the code arrives 0.5 ns later, the inputs return to the spacer 3 ns after that, and EN falls 0.5 ns later, so that\
        the inputs are at the spacer over the whole precharge.\
        The cycles run in the order 7, 0, 1 to 7, and the first is not counted. The energy of $kit_cell is that of applying\
        a new code, averaged over all 64 ordered pairs of codes, the expectation for uniformly random operands, with the\
        inputs that differ changing together. A cycle's window is [number $::kit::cycle_period] ns and a step's\
        [number $::kit::kit_energy_period] ns."
    lappend lines ""
    lappend lines "Each figure is the sum of the energy drawn from VPWR, the integral of V*I of its source over the window,\
        and the energy that the drivers of the inputs and of EN would draw from their own supplies. An ideal source takes back at\
        its falling edge most of the charge that it gave the cell at its rising edge, which a CMOS driver does not, since\
        its pull-down returns that charge to ground. Each input and EN is therefore charged VDD times the net charge that\
        its source sends into the cell from the start of each rising edge to the start of the next falling edge, which is\
        what the driver's pull-up would draw from its supply, and this energy is given to the cycle or step in which the\
        edge rises. Both cells are counted alike. The quiescent part, the average power of VPWR and of the drivers whose\
        sources are high over the window's last 0.5 ns, times the window's length, is subtracted from the sum."
    lappend lines ""

    set error [expr {[dict get $hand energy] / $cycle_total - 1}]
    set hand_vpwr [expr {([dict get $hand nodes] + [dict get $hand rails] + [dict get $hand inner]) * $vdd * $vdd}]
    set hand_drivers [expr {[dict get $hand gates] * $vdd * $vdd}]
    lappend lines "Hand check of the energy of $omdcvs_cell"
    lappend lines ""
    lappend lines "The nets charged in a cycle were counted by switches over the same sequence of codes. VPWR charges the\
        two dynamic nodes that fall and are recharged, the two rails that rise, and the inner tree nets that the evaluation\
        joins to a node that stays high while they are low. The drivers charge EN and the three input rails that rise.\
        Each net's capacitance is its wiring in the extracted netlist, with each coupling capacitance counted in full, and\
        the gates and junctions of its devices from the tt model cards at zero bias."
    lappend lines ""
    set widths {52 12}
    lappend lines [line [list "dynamic nodes, mean over the codes (fF)" [format %.1f [dict get $hand nodes]]] $widths]
    lappend lines [line [list "rails with their loads (fF)" [format %.1f [dict get $hand rails]]] $widths]
    lappend lines [line [list "inner tree nets (fF)" [format %.1f [dict get $hand inner]]] $widths]
    lappend lines [line [list "EN and the rising input rails (fF)" [format %.1f [dict get $hand gates]]] $widths]
    lappend lines [line [list "sum times VDD squared (fJ)" [format %.1f [dict get $hand energy]]] $widths]
    lappend lines [line [list "simulated energy per operation (fJ)" [format %.1f $cycle_total]] $widths]
    lappend lines [line [list "hand count against simulation" [format "%+.1f %%" [expr {$error * 100}]]] $widths]
    lappend lines ""
    lappend lines "The check demands agreement within [format %.0f [expr {$hand_limit * 100}]] %, and the hand count\
        [expr {abs($error) <= $hand_limit ? "meets it" : "fails it"}]. Taken apart, the nets that VPWR charges count\
        [format %.1f $hand_vpwr] fJ against [format %.1f [mean_energy $cycles vpwr]] fJ simulated, and EN with the\
        input rails [format %.1f $hand_drivers] fJ against [format %.1f [mean_energy $cycles {a a_n b b_n cin cin_n en}]] fJ\
        drawn by the drivers. The count leaves out the current that flows through the rail inverters and between each\
        keeper and its tree while the edges pass, and the lower swing of inner nets charged through an nfet."
    lappend lines ""

    lappend lines "Delay cross-check against the Liberty file"
    lappend lines ""
    lappend lines "The committed $liberty_path holds each arc's cell_rise as the worst over its side states. Interpolated\
        at $slew ns and [format %.3f [expr {$load / 1000.0}]] pF, it gives for the arcs of the two worst cases:"
    lappend lines ""
    set widths {22 16 16 14}
    lappend lines [line {arc simulated Liberty difference} $widths]
    set failed {}
    foreach item $liberty {
        dict with item {
            set difference [expr {$simulated / $table - 1}]
            lappend lines [line [list "$related to $output" [format "%.3f ns" $simulated] [format "%.3f ns" $table] [format "%+.1f %%" [expr {$difference * 100}]]] $widths]
            if {abs($difference) > $liberty_limit} {
                lappend failed "$related to $output"
            }
        }
    }
    lappend lines ""
    if {[llength $failed] == 0} {
        lappend lines "Both agree within the [format %.0f [expr {$liberty_limit * 100}]] % that the check demands."
    } else {
        lappend lines "[join $failed { and }] [expr {[llength $failed] > 1 ? "differ" : "differs"}] by more than the\
            [format %.0f [expr {$liberty_limit * 100}]] % that the check demands."
    }
    set verdict [expr {abs($error) <= $hand_limit && [llength $failed] == 0}]
    return [list [join $lines \n]\n $verdict]
}

proc kit::options {arguments} {
    set keys {-netlist -kit-netlist -lef -kit-lef -liberty -folder}
    if {[llength $arguments] % 2} {
        error "options come in pairs: [join $keys { VALUE }] VALUE"
    }
    set options [dict create]
    foreach {key value} $arguments {
        if {$key ni $keys} {
            error "unknown option $key, not one of [join $keys {, }]"
        }
        dict set options $key $value
    }
    foreach key $keys {
        if {![dict exists $options $key]} {
            error "no $key given"
        }
    }
    return $options
}

proc kit::main {arguments} {
    variable omdcvs_cell
    variable kit_cell
    variable omdcvs_ports
    variable kit_ports
    variable slew
    variable load
    set options [options $arguments]
    set netlist [read_netlist [dict get $options -netlist] $omdcvs_cell]
    check_ports $netlist $omdcvs_ports
    set kit_netlist [read_netlist [dict get $options -kit-netlist] $kit_cell]
    check_ports $kit_netlist $kit_ports
    set omdcvs_size [lef_size [dict get $options -lef] $omdcvs_cell]
    set kit_size [lef_size [dict get $options -kit-lef] $kit_cell]
    set hand [hand_count $netlist]

    set decks {}
    foreach name [deck_names] {
        lappend decks $name [expr {[string match kit_* $name] ? [deck $name $kit_netlist kit] : [deck $name $netlist fa]}]
    }
    set figures [figures [simulate [dict get $options -folder] $decks]]

    # the Liberty's arcs of the two worst cases of omdcvs_fa_1
    set liberty {}
    lassign [dict get $figures input] name delay
    regexp {^input_c(\d)_([a-z]+)_([a-z_]+)$} $name -> code last output
    set related [string toupper [dict get [code_rails $code] $last]]
    lappend liberty [dict create related $related output [string toupper $output] simulated [expr {$delay * 1e9}] \
        table [liberty_delay [dict get $options -liberty] $omdcvs_cell [string toupper $output] $related $slew [expr {$load / 1000.0}]]]
    lassign [dict get $figures enable] name delay
    regexp {^enable_c(\d)_([a-z_]+)$} $name -> code output
    lappend liberty [dict create related EN output [string toupper $output] simulated [expr {$delay * 1e9}] \
        table [liberty_delay [dict get $options -liberty] $omdcvs_cell [string toupper $output] EN $slew [expr {$load / 1000.0}]]]

    set inputs [dict create omdcvs_netlist [dict get $options -netlist] kit_netlist [dict get $options -kit-netlist] \
        omdcvs_lef [dict get $options -lef] kit_lef [dict get $options -kit-lef] liberty_path [dict get $options -liberty] \
        omdcvs_size $omdcvs_size kit_size $kit_size]
    return [report $inputs $figures $hand $liberty]
}

if {[info exists argv0] && [file tail $argv0] eq "kit.tcl"} {
    if {[catch {kit::main $argv} result]} {
        puts stderr "kit.tcl: $result"
        exit 1
    }
    lassign $result text verdict
    puts -nonewline $text
    if {!$verdict} {
        puts stderr "kit.tcl: a cross-check fails, see the report"
        exit 1
    }
}
