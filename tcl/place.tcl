namespace eval omdcvs::place {
    # routing grid: columns 0.23 um apart, the template's tracks
    variable column_pitch 0.23

    # nfet row: bottom of the diffusion and the tracks of the contacts' li1
    variable n_bottom 0.87
    variable n_contact_tracks {2 3 4}

    # pfet row
    variable p_bottom 3.09
    variable p_contact_tracks {8 9 10}

    variable poly_spacing 0.21
    variable diff_spacing 0.27

    # columns from the last contact of a diffusion to the first of the
    # next: two contact enclosures and the diffusion spacing, rounded up
    variable break_columns 3

    # li1 steps that a pin may stand from its routed net
    variable stub_reach 4

    # Router settings tried in turn until one routes the cell: passes,
    # whether every net is routed again in each pass, the start and growth
    # of the crowding cost, and the step of the history cost.
    variable schedules {
        {80 1 0.3 1.2 2}
        {40 1 0.5 1.6 2}
        {60 1 0.5 1.3 3}
        {100 1 0.3 1.15 2}
    }
    variable contact_pad_width 0.33
    variable contact_enclosure 0.145
}

# Devices of one group joined into strips of shared diffusion: the fewest
# trails that cover the group's devices, each device an edge between its
# drain and source nets. A strip is a list of {device left right}.
proc omdcvs::place::strips {devices names} {
    set edges {}
    foreach name $names {
        if {![dict exists $devices $name]} {
            error "placement names device $name, which the topology does not define"
        }
        lappend edges [list $name [dict get $devices $name d] [dict get $devices $name s]]
    }

    # pair the odd nets through dummy edges so that one circuit covers all
    set degree [dict create]
    foreach edge $edges {
        lassign $edge - a b
        dict incr degree $a
        dict incr degree $b
    }
    set odd [lsort [dict keys [dict filter $degree script {net count} {expr {$count % 2}}]]]
    set dummies {}
    foreach {a b} $odd {
        lappend dummies [list "" $a $b]
    }

    set result {}
    set remaining [concat $edges $dummies]
    while {[llength $remaining] > 0} {
        set start [lindex $odd 0]
        if {$start eq "" || ![uses $remaining $start]} {
            set start [lindex $remaining 0 1]
        }
        set circuit [circuit $remaining $start]
        set used [lmap step $circuit {lindex $step 0}]
        set remaining [lmap edge $remaining {
            if {[lsearch -exact $used [edge_key $edge]] >= 0} continue
            set edge
        }]
        lappend result {*}[split_at_dummies $circuit]
    }
    return [lmap strip $result {expr {[llength $strip] ? $strip : [continue]}}]
}

proc omdcvs::place::uses {edges net} {
    foreach edge $edges {
        if {[lindex $edge 1] eq $net || [lindex $edge 2] eq $net} {
            return 1
        }
    }
    return 0
}

proc omdcvs::place::edge_key {edge} {
    lassign $edge name a b
    return [expr {$name eq "" ? "dummy:$a:$b" : $name}]
}

# Hierholzer's walk over the edges that reach start, as a list of
# {key left right} in walking order.
proc omdcvs::place::circuit {edges start} {
    set adjacent [dict create]
    foreach edge $edges {
        lassign $edge name a b
        set key [edge_key $edge]
        dict lappend adjacent $a [list $key $b]
        dict lappend adjacent $b [list $key $a]
    }
    set used [dict create]
    set stack [list [list $start {}]]
    set walk {}
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] net via
        set next {}
        if {[dict exists $adjacent $net]} {
            foreach item [dict get $adjacent $net] {
                if {![dict exists $used [lindex $item 0]]} {
                    set next $item
                    break
                }
            }
        }
        if {$next ne ""} {
            lassign $next key other
            dict set used $key 1
            lappend stack [list $other [list $key $net $other]]
        } else {
            set stack [lrange $stack 0 end-1]
            if {$via ne ""} {
                lappend walk $via
            }
        }
    }
    return [lmap step [lreverse $walk] {lassign $step key a b; list $key $a $b}]
}

# A closed walk split where it crosses the dummy edges, turned first so
# that it starts just after one of them.
proc omdcvs::place::split_at_dummies {walk} {
    set first [lsearch -glob -index 0 $walk dummy:*]
    if {$first >= 0} {
        set walk [concat [lrange $walk [expr {$first + 1}] end] [lrange $walk 0 $first]]
    }
    set strips {}
    set strip {}
    foreach step $walk {
        if {[string match dummy:* [lindex $step 0]]} {
            lappend strips $strip
            set strip {}
        } else {
            lappend strip $step
        }
    }
    lappend strips $strip
    return $strips
}

proc omdcvs::place::grid {x} {
    variable column_pitch
    return [expr {int(round($x / $column_pitch))}]
}

proc omdcvs::place::snap_up {x} {
    variable column_pitch
    return [expr {int(ceil($x / $column_pitch - 1e-6))}]
}

# Columns from a gate's centre to its contacts' centres. The device
# generator puts a contact at least 0.145 um from the gate's edge, and is
# told the larger distance that brings the contact onto a column.
proc omdcvs::place::contact_columns {l} {
    return [snap_up [expr {$l / 2.0 + 0.145}]]
}

proc omdcvs::place::gate_to_diffcont {l} {
    return [format %.3f [expr {[x [contact_columns $l]] - $l / 2.0}]]
}

proc omdcvs::place::pad_width {l} {
    variable contact_pad_width
    return [expr {max($contact_pad_width, $l)}]
}

# Which side of each device a row sequence puts each net on: every
# device is turned so that it meets its left neighbour on a common net
# where it can. Where the first device could face either way, the way
# that joins more neighbours on a common net wins.
proc omdcvs::place::orient {devices sequence} {
    set best {}
    set best_joins -1
    foreach first {drain source} {
        lassign [orient_from $devices $sequence $first] result joins
        if {$joins > $best_joins} {
            set best $result
            set best_joins $joins
        }
    }
    return $best
}

proc omdcvs::place::orient_from {devices sequence first} {
    set result {}
    set previous {}
    set joins 0
    set indices [lsort -integer [dict keys $sequence]]
    foreach index $indices {
        set device [dict get $sequence $index]
        set d [dict get $devices $device d]
        set s [dict get $devices $device s]
        if {$previous ne "" && $d eq $previous} {
            lassign [list $d $s] left right
            incr joins
        } elseif {$previous ne "" && $s eq $previous} {
            lassign [list $s $d] left right
            incr joins
        } else {
            set next [expr {[dict exists $sequence [expr {$index + 1}]] ? [dict get $sequence [expr {$index + 1}]] : ""}]
            set next_nets [expr {$next eq "" ? {} : [list [dict get $devices $next d] [dict get $devices $next s]]}]
            if {$d in $next_nets && $s ni $next_nets} {
                lassign [list $s $d] left right
            } elseif {$s in $next_nets && $d ni $next_nets} {
                lassign [list $d $s] left right
            } elseif {$index == [lindex $indices 0] && $first eq "source"} {
                lassign [list $s $d] left right
            } else {
                lassign [list $d $s] left right
            }
        }
        dict set result $index [list $device $left $right]
        set previous $right
    }
    return [list $result $joins]
}

# Columns of each device of a block. A stack block lays its devices in
# strips of shared diffusion with their gate pads high above the
# diffusion, alternating between two tracks, so that every contact of the
# strip can leave it on li1 below them. A column block puts an nfet under a
# pfet on one gate, with one pad between them.
proc omdcvs::place::block {kind content devices sizes start} {
    variable break_columns
    set placed [dict create]
    set columns {}
    set pads {}
    set cursor $start
    if {$kind eq "stack"} {
        foreach strip [strips $devices $content] {
            set track 0
            set previous {}
            set widths [lsort -unique -real [lmap step $strip {dict get $sizes [lindex $step 0] w}]]
            if {[llength $widths] > 1} {
                error "strip [join [lmap step $strip {lindex $step 0}] { }] mixes widths [join $widths {, }]"
            }
            foreach step $strip {
                lassign $step device left right
                set offset [offset_of $sizes $device]
                if {$previous eq ""} {
                    set gate [expr {$cursor + $offset}]
                } else {
                    set gate [expr {$previous + $offset}]
                }
                set pad [expr {$track % 2 ? 9 : 7}]
                incr track
                dict set placed $device [list row n gate $gate left [expr {$gate - $offset}] \
                    right [expr {$gate + $offset}] left_net $left right_net $right pad $pad own_pad 1]
                set previous [expr {$gate + $offset}]
            }
            set cursor [expr {$previous + $break_columns}]
        }
        return [list $placed $columns $cursor]
    }

    set lower {}
    set upper {}
    set index 0
    foreach pair $content {
        lassign $pair n p
        if {$n ne "-"} {
            dict set lower $index $n
        }
        if {$p ne "-"} {
            dict set upper $index $p
        }
        incr index
    }
    set oriented [dict create n [orient $devices $lower] p [orient $devices $upper]]
    set last {n {} p {}}
    set track 0
    for {set k 0} {$k < $index} {incr k} {
        set gate {}
        foreach row {n p} {
            if {![dict exists $oriented $row $k]} {
                continue
            }
            lassign [dict get $oriented $row $k] device left right
            set offset [offset_of $sizes $device]
            set candidate [expr {$cursor + $offset}]
            if {[dict get $last $row] ne ""} {
                lassign [dict get $last $row] before_right before_net before_device
                if {$before_net ne $left} {
                    set candidate [expr {max($candidate, $before_right + $break_columns + $offset)}]
                } elseif {[can_share $sizes $before_device $device]} {
                    set candidate [expr {max($candidate, $before_right + $offset)}]
                } else {
                    set candidate [expr {max($candidate, $before_right + 2 + $offset)}]
                }
                set before_gate [expr {$before_right - [offset_of $sizes $before_device]}]
                set candidate [expr {max($candidate, $before_gate + [threshold_clearance $sizes $before_device $device])}]
            }
            set gate [expr {$gate eq "" ? $candidate : max($gate, $candidate)}]
        }

        # contacts of one net either coincide or stand two columns apart
        while 1 {
            set bump 0
            foreach row {n p} {
                if {![dict exists $oriented $row $k] || [dict get $last $row] eq ""} {
                    continue
                }
                lassign [dict get $oriented $row $k] device left
                lassign [dict get $last $row] before_right before_net before_device
                set gap [expr {$gate - [offset_of $sizes $device] - $before_right}]
                if {$before_net eq $left && ($gap == 1 || ($gap == 0 && ![can_share $sizes $before_device $device]))} {
                    set bump 1
                }
            }
            if {!$bump} {
                break
            }
            incr gate
        }

        set pad [expr {$track % 2 ? 7 : 5}]
        incr track
        set nets {}
        foreach row {n p} {
            if {![dict exists $oriented $row $k]} {
                continue
            }
            lassign [dict get $oriented $row $k] device left right
            set offset [offset_of $sizes $device]
            dict set placed $device [list row $row gate $gate left [expr {$gate - $offset}] \
                right [expr {$gate + $offset}] left_net $left right_net $right pad $pad own_pad 0]
            dict set last $row [list [expr {$gate + $offset}] $right $device]
            lappend nets [dict get $devices $device g]
        }
        if {[llength [lsort -unique $nets]] != 1} {
            error "column of [join [lmap row {n p} {expr {[dict exists $oriented $row $k] ? [lindex [dict get $oriented $row $k] 0] : [continue]}}] { and }] joins gates of different nets"
        }
        lappend columns [list $gate $pad [lindex $nets 0]]
        set cursor [expr {$gate + 1}]
    }
    set end 0
    foreach row {n p} {
        if {[dict get $last $row] ne ""} {
            set end [expr {max($end, [lindex [dict get $last $row] 0])}]
        }
    }
    return [list $placed $columns [expr {$end + $break_columns}]]
}

# Neighbours share a contact only where their diffusions are as wide and
# of one threshold, because the device generator's contacts may not
# overlap in part and an hvt marker keeps its distance from other pfets.
proc omdcvs::place::can_share {sizes a b} {
    return [expr {abs([dict get $sizes $a w] - [dict get $sizes $b w]) < 1e-6
        && [is_hvt $sizes $a] == [is_hvt $sizes $b]}]
}

proc omdcvs::place::is_hvt {sizes device} {
    return [expr {[dict get $sizes $device model] eq "pfet_hvt"}]
}

# Columns between the gates of an hvt pfet and another pfet: the hvt
# marker reaches 0.18 um past the gate and keeps 0.36 um from the other
# gate.
proc omdcvs::place::threshold_clearance {sizes a b} {
    if {[is_hvt $sizes $a] == [is_hvt $sizes $b]} {
        return 0
    }
    set distance [expr {[dict get $sizes $a l] / 2.0 + [dict get $sizes $b l] / 2.0 + 0.18 + 0.36}]
    return [snap_up $distance]
}

proc omdcvs::place::offset_of {sizes device} {
    return [contact_columns [dict get $sizes $device l]]
}

proc omdcvs::place::x {column} {
    variable column_pitch
    return [expr {$column * $column_pitch}]
}

# The whole floorplan of a cell: the blocks in order, the cell's width,
# each device's place, pad and placement block (its index in the
# placement), the contacts, the diffusion joining contacts of one net, and
# the shared gate columns.
proc omdcvs::place::plan {name drive} {
    variable n_bottom
    variable p_bottom
    variable n_contact_tracks
    variable p_contact_tracks
    variable contact_enclosure
    set topology [omdcvs::topology::cell $name]
    set devices [dict get $topology devices]
    set sizes [omdcvs::sizing::devices $name $drive]
    if {![dict exists $topology placement]} {
        error "cell $name has no placement"
    }

    set placed [dict create]
    set columns {}
    set cursor 2
    set index 0
    foreach {kind content} [dict get $topology placement] {
        if {$kind ni {stack columns}} {
            error "placement of $name has a block \"$kind\", not stack or columns"
        }
        lassign [block $kind $content $devices $sizes $cursor] block_placed block_columns cursor
        foreach device [dict keys $block_placed] {
            if {[dict exists $placed $device]} {
                error "placement of $name places $device twice"
            }
            dict set block_placed $device block $index
        }
        incr index
        set placed [dict merge $placed $block_placed]
        lappend columns {*}$block_columns
    }
    foreach device [dict keys $devices] {
        if {![dict exists $placed $device]} {
            error "placement of $name leaves out $device"
        }
    }

    set last 0
    dict for {device where} $placed {
        set last [expr {max($last, [dict get $where right])}]
    }
    set sites [expr {int(ceil(([x $last] + $contact_enclosure + $::omdcvs::template::diff_inset) / $::omdcvs::template::site_width - 1e-6))}]
    set width [expr {$sites * $::omdcvs::template::site_width}]

    set shapes [dict create]
    set contacts [dict create]
    set pads {}
    dict for {device where} $placed {
        set size [dict get $sizes $device]
        set w [dict get $size w]
        set row [dict get $where row]
        set bottom [expr {$row eq "p" ? $p_bottom : $n_bottom}]
        if {[dict get $where own_pad]} {
            set pad_y [omdcvs::template::track_y [dict get $where pad]]
            set pad_args [list topc 1 botc 0 gate_to_polycont [format %.3f [expr {$pad_y - $bottom - $w}]]]
            lappend pads [list [dict get $where gate] [dict get $where pad] [dict get $devices $device g] [pad_width [dict get $size l]]]
        } else {
            set pad_args {topc 0 botc 0}
        }
        lappend pad_args gate_to_diffcont [gate_to_diffcont [dict get $size l]]
        dict set shapes $device [list x [x [dict get $where gate]] y $bottom w $w l [dict get $size l] \
            args $pad_args row $row block [dict get $where block]]
        foreach side {left right} {
            set column [dict get $where $side]
            set net [dict get $where ${side}_net]
            set key $column,$row
            set top [expr {$bottom + $w}]
            if {[dict exists $contacts $key]} {
                if {[dict get $contacts $key net] ne $net} {
                    error "contact at column $column holds [dict get $contacts $key net] and $net"
                }
                set top [expr {max($top, [dict get $contacts $key top])}]
            }
            dict set contacts $key [list column $column net $net row $row bottom $bottom top $top \
                tracks [expr {$row eq "p" ? $p_contact_tracks : $n_contact_tracks}]]
        }
    }
    foreach column $columns {
        lassign $column gate track net
        lappend pads [list $gate $track $net [pad_width 0]]
    }

    # contacts of one net two columns apart share one diffusion
    set bridges {}
    foreach row {n p} {
        set ordered [lsort -integer -index 1 [lmap {device where} $placed {
            if {[dict get $where row] ne $row} continue
            list $device [dict get $where left]
        }]]
        foreach a [lrange $ordered 0 end-1] b [lrange $ordered 1 end] {
            set first [dict get $placed [lindex $a 0]]
            set second [dict get $placed [lindex $b 0]]
            if {[dict get $second left] - [dict get $first right] >= 2
                    && [dict get $second left] - [dict get $first right] <= 6
                    && [dict get $first right_net] eq [dict get $second left_net]} {
                set w [expr {min([dict get $sizes [lindex $a 0] w], [dict get $sizes [lindex $b 0] w])}]
                lappend bridges [list [expr {[x [dict get $first right]] + $contact_enclosure}] \
                    [expr {[x [dict get $second left]] - $contact_enclosure}] $row \
                    [expr {$row eq "p" ? $p_bottom : $n_bottom}] $w [dict get $first right] [dict get $second left]]
            }
        }
    }

    # shared gate columns: poly from the nfet to the pfet through the pad
    set poly {}
    foreach column $columns {
        lassign $column gate track net
        set low {}
        set high {}
        dict for {device where} $placed {
            if {[dict get $where gate] != $gate || [dict get $where own_pad]} {
                continue
            }
            set shape [dict get $shapes $device]
            if {[dict get $shape row] eq "n"} {
                set low [expr {[dict get $shape y] + [dict get $shape w]}]
            } else {
                set high [dict get $shape y]
            }
        }
        lappend poly [list [x $gate] $track $low $high]
    }

    set trunks [expr {[dict exists $topology trunks] ? [dict get $topology trunks] : {}}]
    return [dict create width $width columns [expr {[grid $width] + 1}] rows $::omdcvs::template::track_count \
        shapes $shapes contacts $contacts pads $pads bridges $bridges poly $poly trunks $trunks]
}

# Boxes that fill every gap narrower than spacing between two boxes, found
# again over the fills until none is left.
proc omdcvs::place::close_gaps {boxes spacing} {
    set fills {}
    set all $boxes
    for {set round 0} {$round < 4} {incr round} {
        set added {}
        set count [llength $all]
        for {set a 0} {$a < $count} {incr a} {
            lassign [lindex $all $a] ax1 ay1 ax2 ay2
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                lassign [lindex $all $b] bx1 by1 bx2 by2
                set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$dx >= $spacing - 1e-9 || $dy >= $spacing - 1e-9 || ($dx <= 1e-9 && $dy <= 1e-9)} {
                    continue
                }
                set fill [list [expr {min(max($ax1, $bx1), min($ax2, $bx2))}] [expr {min(max($ay1, $by1), min($ay2, $by2))}] \
                    [expr {max(min($ax2, $bx2), max($ax1, $bx1))}] [expr {max(min($ay2, $by2), max($ay1, $by1))}]]
                lassign $fill fx1 fy1 fx2 fy2
                if {$fx2 - $fx1 < 1e-9 || $fy2 - $fy1 < 1e-9} {
                    continue
                }
                if {[lsearch -exact $all $fill] < 0 && [lsearch -exact $added $fill] < 0} {
                    lappend added $fill
                }
            }
        }
        if {[llength $added] == 0} {
            break
        }
        lappend fills {*}$added
        lappend all {*}$added
    }
    return $fills
}

proc omdcvs::place::route {plan signals} {
    set groups [setup $plan]
    foreach net $signals {
        if {![dict exists $groups $net]} {
            error "port $net reaches no device"
        }
    }

    # a net inside one diffusion needs no wire
    dict for {net list} $groups {
        if {[llength $list] == 1 && $net ni {VGND VPWR}} {
            continue
        }
        foreach group $list {
            omdcvs::route::terminal $net $group
        }
    }
    set routes [run_schedules]

    set pins [dict create]
    foreach net $signals {
        set place [find_pin $net [dict values $pins]]
        if {$place eq ""} {
            set place [label_place $net [dict values $pins]]
        }
        lassign $place i j stub
        dict set pins $net [list $i $j]
        if {[llength $stub] > 0 && ![dict exists $routes $net]} {
            dict set routes $net {points {} wires {} vias {}}
        }
        foreach step $stub {
            lassign $step - - k l
            dict with routes $net {
                lappend points [list li1 $k $l]
                lappend wires [list li1 {*}$step]
            }
            lappend omdcvs::route::occupant([omdcvs::route::node 0 $k $l]) $net
        }
    }
    return [list pins $pins routes $routes trunks $omdcvs::place::trunk_extents]
}

# Where no place has free met1 around it, the label goes on any li1 node
# of the net at a crossing of the track grid but one under an mcon, where
# Magic would put the label on the contact and so on met1. The cell's
# abstract gives all of the net's li1 as the pin, so the block's router can
# still reach it where the met1 is free.
proc omdcvs::place::label_place {net taken} {
    set best {}
    set best_score {}
    foreach n [net_nodes $net] {
        lassign [omdcvs::route::coordinates $n] layer i j
        if {$layer != 0 || $i % 2 == 0 || $j < 1 || $j > 10} {
            continue
        }
        if {[info exists omdcvs::route::via_occupant($i,$j)] && [llength $omdcvs::route::via_occupant($i,$j)] > 0} {
            continue
        }
        set clear 1
        foreach place $taken {
            lassign $place k l
            if {abs($k - $i) < 2 && abs($l - $j) < 2 || ($l == $j && abs($k - $i) < 3)} {
                set clear 0
            }
        }
        set score [expr {abs($j - 6) * 100 + $i}]
        if {$clear && ($best_score eq "" || $score < $best_score)} {
            set best [list $i $j {}]
            set best_score $score
        }
    }
    if {$best eq ""} {
        error "net $net has no li1 at a crossing of the track grid for its pin"
    }
    return $best
}

proc omdcvs::place::run_schedules {} {
    variable schedules
    set messages {}
    foreach schedule $schedules {
        lassign $schedule passes all start growth step
        set omdcvs::route::present_start $start
        set omdcvs::route::present_growth $growth
        set omdcvs::route::history_step $step
        if {![catch {omdcvs::route::run $passes $all} routes]} {
            return $routes
        }
        lappend messages $routes
    }
    error [lindex $messages end]
}

# A pin on the routed net: a li1 node of the net at a crossing of the track
# grid, with no met1 over it or beside it and no mcon near it, so that the
# block's router can drop its own mcon there. Pins keep clear of each other.
proc omdcvs::place::find_pin {net taken} {
    variable stub_reach

    # breadth first from the net's li1 over free li1 nodes, so that the
    # nearest place is found with the shortest stub
    set from [dict create]
    set frontier {}
    foreach n [net_nodes $net] {
        lassign [omdcvs::route::coordinates $n] layer
        if {$layer == 0} {
            dict set from $n {}
            lappend frontier $n
        }
    }
    for {set depth 0} {$depth <= $stub_reach} {incr depth} {
        set best {}
        set best_score {}
        foreach n $frontier {
            lassign [omdcvs::route::coordinates $n] - i j
            if {$i % 2 == 0 || $j < 2 || $j > 9 || ![access_free $i $j $taken]} {
                continue
            }
            set score [expr {abs($j - 6) * 100 + $i}]
            if {$best_score eq "" || $score < $best_score} {
                set best $n
                set best_score $score
            }
        }
        if {$best ne ""} {
            set stub {}
            for {set n $best} {[dict get $from $n] ne ""} {set n [dict get $from $n]} {
                lappend stub [list {*}[lrange [omdcvs::route::coordinates [dict get $from $n]] 1 2] \
                    {*}[lrange [omdcvs::route::coordinates $n] 1 2]]
            }
            lassign [omdcvs::route::coordinates $best] - i j
            return [list $i $j $stub]
        }
        set next {}
        foreach n $frontier {
            lassign [omdcvs::route::coordinates $n] - i j
            foreach {di dj} {-1 0 1 0 0 -1 0 1} {
                set k [expr {$i + $di}]
                set l [expr {$j + $dj}]
                if {![omdcvs::route::inside $k $l]} {
                    continue
                }
                set m [omdcvs::route::node 0 $k $l]
                if {[dict exists $from $m] || ![stub_free $net $m]} {
                    continue
                }
                dict set from $m $n
                lappend next $m
            }
        }
        set frontier $next
    }
    return {}
}

# no met1 over the node or beside it, no mcon near it, no other pin close
proc omdcvs::place::access_free {i j taken} {
    foreach {di dj} {0 0 -1 0 1 0 0 -1 0 1} {
        set m [omdcvs::route::node 1 [expr {$i + $di}] [expr {$j + $dj}]]
        if {[info exists omdcvs::route::fixed($m)] || ([info exists omdcvs::route::occupant($m)]
                && [llength $omdcvs::route::occupant($m)] > 0)} {
            return 0
        }
    }
    foreach dj {-1 0 1} {
        foreach di {-1 0 1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[info exists omdcvs::route::via_occupant($key)] && [llength $omdcvs::route::via_occupant($key)] > 0} {
                return 0
            }
        }
    }
    foreach place $taken {
        lassign $place k l
        if {abs($k - $i) < 2 && abs($l - $j) < 2 || ($l == $j && abs($k - $i) < 3)} {
            return 0
        }
    }
    return 1
}

# a li1 node that a stub may take: no drawn geometry near it and no other
# net on it or beside it
proc omdcvs::place::stub_free {net n} {
    if {[info exists omdcvs::route::fixed($n)] || ![omdcvs::route::legal $net $n]} {
        return 0
    }
    if {[info exists omdcvs::route::occupant($n)] && [llength $omdcvs::route::occupant($n)] > 0} {
        return 0
    }
    return [expr {[omdcvs::route::crowding $net $n] == 0}]
}

# li1 nodes of a net, drawn or routed
proc omdcvs::place::net_nodes {net} {
    set nodes {}
    foreach n [array names omdcvs::route::fixed] {
        if {$omdcvs::route::fixed($n) eq $net} {
            lappend nodes $n
        }
    }
    foreach n [array names omdcvs::route::occupant] {
        if {$net in $omdcvs::route::occupant($n)} {
            lappend nodes $n
        }
    }
    return [lsort -integer -unique $nodes]
}

# fixed geometry and the terminal groups of each net
proc omdcvs::place::setup {plan} {
    variable trunk_extents [dict create]
    set columns [dict get $plan columns]
    set rows [dict get $plan rows]
    omdcvs::route::reset $columns $rows
    set top [expr {$rows - 1}]
    set rails [dict create VGND {} VPWR {}]
    for {set i 1} {$i < $columns - 1} {incr i} {
        foreach layer {li1 met1} {
            omdcvs::route::own $layer $i 0 VGND
            omdcvs::route::own $layer $i $top VPWR
            dict lappend rails VGND [list $layer $i 0]
            dict lappend rails VPWR [list $layer $i $top]
        }
    }
    set groups [dict create VGND [list [dict get $rails VGND]] VPWR [list [dict get $rails VPWR]]]

    dict for {key contact} [dict get $plan contacts] {
        set net [dict get $contact net]
        set column [dict get $contact column]
        set nodes {}
        foreach j [dict get $contact tracks] {
            omdcvs::route::own li1 $column $j $net
            lappend nodes [list li1 $column $j]
        }
        dict lappend groups $net $nodes
    }
    foreach pad [dict get $plan pads] {
        lassign $pad gate track net width
        set reach [expr {int(round(($width / 2.0 - 0.165) / $omdcvs::place::column_pitch))}]
        set nodes {}
        for {set i [expr {$gate - $reach}]} {$i <= $gate + $reach} {incr i} {
            omdcvs::route::own li1 $i $track $net
            lappend nodes [list li1 $i $track]
        }
        dict lappend groups $net $nodes
    }

    # a trunk carries a net that spans the cell on one track, from its
    # first terminal to its last
    dict for {net trunk} [dict get $plan trunks] {
        lassign $trunk layer track
        set ends [lmap group [dict get $groups $net] {lindex $group 0 1}]
        set first [tcl::mathfunc::min {*}$ends]
        set last [tcl::mathfunc::max {*}$ends]
        dict set omdcvs::place::trunk_extents $net [list $first $last]
        set nodes {}
        for {set i $first} {$i <= $last} {incr i} {
            omdcvs::route::own $layer $i $track $net
            lappend nodes [list $layer $i $track]
        }
        dict lappend groups $net $nodes
    }

    # the contacts of one diffusion, which the diffusion already joins
    foreach bridge [dict get $plan bridges] {
        lassign $bridge - - row - - left right
        set net [dict get $plan contacts $left,$row net]
        set tracks [dict get $plan contacts $left,$row tracks]
        set merged {}
        set others {}
        foreach group [dict get $groups $net] {
            if {[lindex $group 0 1] in [list $left $right] && [lindex $group 0 2] in $tracks} {
                lappend merged {*}$group
            } else {
                lappend others $group
            }
        }
        dict set groups $net [linsert $others end $merged]
    }
    return $groups
}
