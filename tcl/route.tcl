namespace eval omdcvs::route {
    variable columns 0
    variable rows 0
    variable layers {li1 met1}
    variable strict 0

    # step costs on li1 and met1 along x and y, and of a via: li1 runs
    # along the tracks and met1 across them where it can
    variable step_cost {li1 {2 6} met1 {4 2}}
    variable via_cost 6
    variable present_start 0.5
    variable present_growth 1.6
    variable history_step 2
}

# The routing grid has a node at every column (0.23 um apart) and track
# (0.34 um apart) on li1 and on met1, and an mcon may join the two at any
# node. Wires are drawn node to node, so two nets keep their spacing if
# no net takes a node beside another net's node on the same layer and
# track, and no two mcons lie within one node of each other.
proc omdcvs::route::reset {column_count row_count} {
    variable columns $column_count
    variable rows $row_count
    variable fixed
    variable allowed
    variable novia
    variable terminals
    variable history
    variable via_history
    variable routes
    foreach name {fixed allowed novia terminals history via_history routes} {
        array unset $name
        array set $name {}
    }
    for {set j 0} {$j < $rows} {incr j} {
        foreach layer {0 1} {
            foreach i [list 0 [expr {$columns - 1}]] {
                block $layer $i $j
            }
        }
    }
}

proc omdcvs::route::node {layer i j} {
    variable columns
    variable rows
    return [expr {($layer * $rows + $j) * $columns + $i}]
}

proc omdcvs::route::coordinates {n} {
    variable columns
    variable rows
    set i [expr {$n % $columns}]
    set rest [expr {$n / $columns}]
    return [list [expr {$rest / $rows}] $i [expr {$rest % $rows}]]
}

proc omdcvs::route::layer_index {layer} {
    variable layers
    if {$layer in {0 1}} {
        return $layer
    }
    set index [lsearch -exact $layers $layer]
    if {$index < 0} {
        error "unknown routing layer \"$layer\""
    }
    return $index
}

proc omdcvs::route::inside {i j} {
    variable columns
    variable rows
    return [expr {$i >= 0 && $i < $columns && $j >= 0 && $j < $rows}]
}

# geometry of a net that is already drawn: no other net may take the node
# or its neighbours on the same track
proc omdcvs::route::own {layer i j net} {
    variable fixed
    set layer [layer_index $layer]
    if {![inside $i $j]} {
        error "node $i $j lies outside the routing grid"
    }
    set n [node $layer $i $j]
    if {[info exists fixed($n)] && $fixed($n) ne $net} {
        error "node [lindex $omdcvs::route::layers $layer] $i $j belongs to $fixed($n) and to $net"
    }
    set fixed($n) $net
}

proc omdcvs::route::block {layer i j} {
    variable fixed
    set layer [layer_index $layer]
    if {[inside $i $j]} {
        set fixed([node $layer $i $j]) *
    }
}

proc omdcvs::route::forbid_via {i j} {
    variable novia
    set novia($i,$j) 1
}

# A terminal is a list of nodes {layer i j} of which any one connects.
proc omdcvs::route::terminal {net nodes} {
    variable terminals
    set group {}
    foreach item $nodes {
        lassign $item layer i j
        if {![inside $i $j]} {
            error "terminal of $net at $i $j lies outside the routing grid"
        }
        lappend group [node [layer_index $layer] $i $j]
    }
    if {[llength $group] == 0} {
        error "terminal of $net has no node"
    }
    lappend terminals($net) $group
}

proc omdcvs::route::nets {} {
    variable terminals
    return [lsort [array names terminals]]
}

# the node and its neighbours on its track, each with its column offset
proc omdcvs::route::around {n} {
    variable columns
    set i [expr {$n % $columns}]
    set nodes [list $n 0]
    if {$i > 0} {
        lappend nodes [expr {$n - 1}] -1
    }
    if {$i + 1 < $columns} {
        lappend nodes [expr {$n + 1}] 1
    }
    return $nodes
}

# which net may use a node: any, one, or none
proc omdcvs::route::allowed_net {n} {
    variable allowed
    variable fixed
    variable columns
    if {[info exists allowed($n)]} {
        return $allowed($n)
    }
    set owners {}
    foreach {m di} [around $n] {
        if {[info exists fixed($m)]} {
            if {$fixed($m) eq "*" && $di == 0} {
                lappend owners *
            } elseif {$fixed($m) ne "*"} {
                lappend owners $fixed($m)
            }
        }
    }
    set owners [lsort -unique $owners]
    if {[llength $owners] == 0} {
        set allowed($n) ""
    } elseif {[llength $owners] == 1 && $owners ne "*"} {
        set allowed($n) $owners
    } else {
        set allowed($n) -
    }
    return $allowed($n)
}

# In strict mode the nodes of other nets, and those beside them, are
# forbidden too, so that a net routed last cannot crowd the others.
proc omdcvs::route::legal {net n} {
    variable strict
    set owner [allowed_net $n]
    if {$owner ne "" && $owner ne $net} {
        return 0
    }
    return [expr {!$strict || [crowding $net $n] == 0}]
}

proc omdcvs::route::via_legal {net i j} {
    variable novia
    variable strict
    variable via_occupant
    if {[info exists novia($i,$j)]} {
        return 0
    }
    if {$strict} {
        foreach dj {-1 0 1} {
            foreach di {-1 0 1} {
                set key [expr {$i + $di}],[expr {$j + $dj}]
                if {[info exists via_occupant($key)] && [llength $via_occupant($key)] > 0} {
                    return 0
                }
            }
        }
    }
    return [expr {[legal $net [node 0 $i $j]] && [legal $net [node 1 $i $j]]}]
}

# other nets on the node or beside it on its track
proc omdcvs::route::crowding {net n} {
    variable occupant
    variable columns
    set count 0
    foreach {m di} [around $n] {
        if {[info exists occupant($m)]} {
            foreach other $occupant($m) {
                if {$other ne $net} {
                    incr count
                }
            }
        }
    }
    return $count
}

proc omdcvs::route::via_crowding {net i j own_vias} {
    variable via_occupant
    set count 0
    foreach dj {-1 0 1} {
        foreach di {-1 0 1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[info exists via_occupant($key)]} {
                foreach other $via_occupant($key) {
                    if {$other ne $net} {
                        incr count
                    }
                }
            }
            if {($di != 0 || $dj != 0) && [dict exists $own_vias $key]} {
                incr count
            }
        }
    }
    return $count
}

proc omdcvs::route::node_cost {net n move} {
    variable step_cost
    variable history
    variable present
    lassign [coordinates $n] layer
    set cost [lindex [dict get $step_cost [lindex {li1 met1} $layer]] $move]
    if {[info exists history($n)]} {
        incr cost $history($n)
    }
    return [expr {int($cost * (1 + $present * [crowding $net $n]))}]
}

proc omdcvs::route::via_step_cost {net i j own_vias} {
    variable via_cost
    variable via_history
    variable present
    set cost $via_cost
    if {[info exists via_history($i,$j)]} {
        incr cost $via_history($i,$j)
    }
    return [expr {int($cost * (1 + $present * [via_crowding $net $i $j $own_vias]))}]
}

# binary heap of {cost node}
proc omdcvs::route::heap_push {heapName cost n} {
    upvar 1 $heapName heap
    lappend heap [list $cost $n]
    set child [expr {[llength $heap] - 1}]
    while {$child > 0} {
        set parent [expr {($child - 1) / 2}]
        if {[lindex $heap $parent 0] <= $cost} {
            break
        }
        lset heap $child [lindex $heap $parent]
        lset heap $parent [list $cost $n]
        set child $parent
    }
}

proc omdcvs::route::heap_pop {heapName} {
    upvar 1 $heapName heap
    set top [lindex $heap 0]
    set last [lindex $heap end]
    set heap [lrange $heap 0 end-1]
    set size [llength $heap]
    if {$size == 0} {
        return $top
    }
    lset heap 0 $last
    set parent 0
    while 1 {
        set left [expr {2 * $parent + 1}]
        if {$left >= $size} {
            break
        }
        set smallest $left
        set right [expr {$left + 1}]
        if {$right < $size && [lindex $heap $right 0] < [lindex $heap $left 0]} {
            set smallest $right
        }
        if {[lindex $heap $smallest 0] >= [lindex $heap $parent 0]} {
            break
        }
        set item [lindex $heap $smallest]
        lset heap $smallest [lindex $heap $parent]
        lset heap $parent $item
        set parent $smallest
    }
    return $top
}

# Shortest path from any node of the tree to any node of the targets,
# on legal nodes only. Gives the path as a list of nodes, or nothing.
proc omdcvs::route::search {net tree targets own_vias} {
    variable columns
    variable rows
    variable step_cost
    set plane [expr {$columns * $rows}]
    array set target {}
    set imin $columns
    set imax -1
    set jmin $rows
    set jmax -1
    foreach n $targets {
        set target($n) 1
        lassign [coordinates $n] - i j
        set imin [expr {min($imin, $i)}]
        set imax [expr {max($imax, $i)}]
        set jmin [expr {min($jmin, $j)}]
        set jmax [expr {max($jmax, $j)}]
    }

    # A* towards the box around the targets, at the cheapest step costs
    set xcost [expr {min([lindex [dict get $step_cost li1] 0], [lindex [dict get $step_cost met1] 0])}]
    set ycost [expr {min([lindex [dict get $step_cost li1] 1], [lindex [dict get $step_cost met1] 1])}]
    array set best {}
    array set from {}
    set heap {}
    foreach n $tree {
        set best($n) 0
        lassign [coordinates $n] - i j
        heap_push heap [expr {$xcost * max(0, $imin - $i, $i - $imax) + $ycost * max(0, $jmin - $j, $j - $jmax)}] $n
    }
    while {[llength $heap] > 0} {
        lassign [heap_pop heap] estimate n
        set cost $best($n)
        lassign [coordinates $n] layer i j
        if {$estimate > $cost + $xcost * max(0, $imin - $i, $i - $imax) + $ycost * max(0, $jmin - $j, $j - $jmax)} {
            continue
        }
        if {[info exists target($n)]} {
            set path [list $n]
            while {[info exists from($n)]} {
                set n $from($n)
                lappend path $n
            }
            return [lreverse $path]
        }
        set steps {}
        foreach {di dj move} {1 0 0 -1 0 0 0 1 1 0 -1 1} {
            set k [expr {$i + $di}]
            set l [expr {$j + $dj}]
            if {$k < 0 || $k >= $columns || $l < 0 || $l >= $rows} {
                continue
            }
            set m [expr {$n + $di + $dj * $columns}]
            if {![legal $net $m]} {
                continue
            }
            lappend steps $m [node_cost $net $m $move]
        }
        set m [expr {$layer ? $n - $plane : $n + $plane}]
        if {[via_legal $net $i $j]} {
            lappend steps $m [via_step_cost $net $i $j $own_vias]
        }
        foreach {m step} $steps {
            set next [expr {$cost + $step}]
            if {![info exists best($m)] || $next < $best($m)} {
                set best($m) $next
                set from($m) $n
                set k [expr {$m % $columns}]
                set l [expr {($m / $columns) % $rows}]
                heap_push heap [expr {$next + $xcost * max(0, $imin - $k, $k - $imax) + $ycost * max(0, $jmin - $l, $l - $jmax)}] $m
            }
        }
    }
    return {}
}

# Connect every terminal of one net, each time from all that is already
# connected to the nearest terminal left.
proc omdcvs::route::route_net {net} {
    variable terminals
    variable columns
    variable rows
    set plane [expr {$columns * $rows}]
    set groups $terminals($net)
    set tree [lindex $groups 0]
    set left [lrange $groups 1 end]
    set nodes [dict create]
    foreach n $tree {
        dict set nodes $n 1
    }
    set edges {}
    set vias [dict create]
    while {[llength $left] > 0} {
        set targets [concat {*}$left]
        set path [search $net [dict keys $nodes] $targets $vias]
        if {[llength $path] == 0} {
            error "net $net cannot be routed: no legal path reaches its terminals at [describe $targets]"
        }
        set end [lindex $path end]
        foreach a [lrange $path 0 end-1] b [lrange $path 1 end] {
            if {abs($a - $b) == $plane} {
                lassign [coordinates $a] - i j
                dict set vias $i,$j 1
            } else {
                lappend edges [list $a $b]
            }
        }
        foreach n $path {
            dict set nodes $n 1
        }
        set still {}
        foreach group $left {
            if {$end in $group} {
                foreach n $group {
                    dict set nodes $n 1
                }
            } else {
                lappend still $group
            }
        }
        set left $still
    }
    return [list nodes [dict keys $nodes] edges $edges vias [dict keys $vias]]
}

proc omdcvs::route::describe {nodes} {
    set text {}
    foreach n [lrange $nodes 0 3] {
        lassign [coordinates $n] layer i j
        lappend text "[lindex {li1 met1} $layer] $i $j"
    }
    if {[llength $nodes] > 4} {
        lappend text "[expr {[llength $nodes] - 4}] more"
    }
    return [join $text {, }]
}

proc omdcvs::route::commit {net route} {
    variable occupant
    variable via_occupant
    variable fixed
    foreach n [dict get $route nodes] {
        if {[info exists fixed($n)]} {
            continue
        }
        lappend occupant($n) $net
    }
    foreach key [dict get $route vias] {
        lappend via_occupant($key) $net
    }
}

proc omdcvs::route::withdraw {net route} {
    variable occupant
    variable via_occupant
    foreach n [dict get $route nodes] {
        if {[info exists occupant($n)]} {
            set occupant($n) [lsearch -all -inline -not -exact $occupant($n) $net]
        }
    }
    foreach key [dict get $route vias] {
        set via_occupant($key) [lsearch -all -inline -not -exact $via_occupant($key) $net]
    }
}

# nets with a node or an mcon within reach columns of the places given
proc omdcvs::route::nets_near {places reach} {
    variable occupant
    variable via_occupant
    variable columns
    set spots {}
    foreach place $places {
        if {[string match *,* $place]} {
            lappend spots [lindex [split $place ,] 0]
        } else {
            lappend spots [expr {$place % $columns}]
        }
    }
    set found {}
    foreach n [array names occupant] {
        set i [expr {$n % $columns}]
        foreach spot $spots {
            if {abs($i - $spot) <= $reach} {
                lappend found {*}$occupant($n)
            }
        }
    }
    foreach key [array names via_occupant] {
        set i [lindex [split $key ,] 0]
        foreach spot $spots {
            if {abs($i - $spot) <= $reach} {
                lappend found {*}$via_occupant($key)
            }
        }
    }
    return [lsort -unique $found]
}

# a fixed-seed shuffle, so that every run tries the same orders
proc omdcvs::route::shuffle {items seedName} {
    upvar 1 $seedName seed
    set result $items
    for {set k [expr {[llength $result] - 1}]} {$k > 0} {incr k -1} {
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        set m [expr {$seed % ($k + 1)}]
        set item [lindex $result $k]
        lset result $k [lindex $result $m]
        lset result $m $item
    }
    return $result
}

# Places where two nets, or two mcons, come too close, as a list of
# {kind net other places}: nodes, or for mcons their columns and tracks.
proc omdcvs::route::conflicts {} {
    variable occupant
    variable via_occupant
    variable fixed
    variable columns
    set found {}
    foreach n [array names occupant] {
        set here [lsort -unique $occupant($n)]
        if {[info exists fixed($n)]} {
            lappend here $fixed($n)
        }
        set here [lsort -unique $here]
        if {[llength $here] > 1} {
            lappend found [list node [lindex $here 0] [lindex $here 1] [list $n]]
        }
        set i [expr {$n % $columns}]
        if {$i + 1 < $columns} {
            set m [expr {$n + 1}]
            set there {}
            if {[info exists occupant($m)]} {
                set there $occupant($m)
            }
            if {[info exists fixed($m)] && $fixed($m) ne "*"} {
                lappend there $fixed($m)
            }
            foreach a $here {
                foreach b [lsort -unique $there] {
                    if {$a ne $b && $a ne "*"} {
                        lappend found [list beside $a $b [list $n $m]]
                    }
                }
            }
        }
    }
    foreach key [array names via_occupant] {
        lassign [split $key ,] i j
        foreach net $via_occupant($key) {
            foreach dj {0 1} {
                foreach di {-1 0 1} {
                    if {$dj == 0 && $di <= 0} {
                        continue
                    }
                    set other [expr {$i + $di}],[expr {$j + $dj}]
                    if {[info exists via_occupant($other)]} {
                        foreach net2 $via_occupant($other) {
                            lappend found [list via $net $net2 [list $key $other]]
                        }
                    }
                }
            }
        }
    }
    return $found
}

# Negotiated routing: every net is routed, the nodes where nets crowd
# each other grow dearer, and the crowded nets are routed again, until no
# place is crowded or the passes run out.
proc omdcvs::route::run {{passes 40} {reroute_all 0}} {
    variable routes
    variable occupant
    variable via_occupant
    variable history
    variable via_history
    variable history_step
    variable present
    variable present_start
    variable present_growth
    set present $present_start
    array unset occupant
    array unset via_occupant
    array set occupant {}
    array set via_occupant {}
    array unset routes
    set nets [nets]
    foreach net $nets {
        set routes($net) [route_net $net]
        commit $net $routes($net)
    }
    for {set pass 1} {$pass <= $passes} {incr pass} {
        set found [conflicts]
        if {[info exists ::route_trace]} {puts "pass $pass: [llength $found]"}
        if {[llength $found] == 0} {
            return [result]
        }
        set crowded {}
        foreach item $found {
            lassign $item kind a b places
            lappend crowded $a $b
            foreach place $places {
                if {$kind eq "via"} {
                    incr via_history($place) $history_step
                } else {
                    incr history($place) $history_step
                }
            }
        }
        set present [expr {$present * $present_growth}]
        if {$reroute_all} {
            set crowded $nets
        }
        foreach net [lsort -unique $crowded] {
            if {$net eq "*" || ![info exists routes($net)]} {
                continue
            }
            withdraw $net $routes($net)
            set routes($net) [route_net $net]
            commit $net $routes($net)
        }
    }
    # the last crowded places: the nets near each one are taken up and
    # routed again one by one around all the others, in turn in several
    # orders drawn from a fixed seed
    set found [conflicts]
    set seed 1
    for {set attempt 0} {[llength $found] > 0 && $attempt < 60} {incr attempt} {
        set near [nets_near [lindex $found 0 3] [expr {2 + $attempt / 10}]]
        set saved {}
        foreach net $near {
            dict set saved $net $routes($net)
            withdraw $net $routes($net)
        }
        set order [shuffle $near seed]
        set strict 1
        set failed 0
        foreach net $order {
            if {[catch {route_net $net} route]} {
                set failed 1
                break
            }
            set routes($net) $route
            commit $net $route
        }
        set strict 0
        set after [conflicts]
        if {$failed || [llength $after] >= [llength $found]} {
            foreach net $order {
                if {[info exists routes($net)] && ![dict exists $saved $net]} {
                    continue
                }
            }
            foreach net $near {
                catch {withdraw $net $routes($net)}
                set routes($net) [dict get $saved $net]
                commit $net $routes($net)
            }
            set found [conflicts]
        } else {
            set found $after
        }
    }
    if {[llength $found] > 0} {
        set lines {}
        foreach item [lrange $found 0 5] {
            lassign $item kind a b places
            if {$kind eq "via"} {
                set where "mcons at [join [lmap place $places {string map {, " "} $place}] { and }]"
            } else {
                set where [describe $places]
            }
            lappend lines "$a and $b ($kind) at $where"
        }
        error "routing left [llength $found] crowded places after $passes passes: [join $lines {; }]"
    }
    return [result]
}

# Each net's nodes, edges and mcons. Nodes of one net that lie side by
# side on a track are joined, because their shapes would otherwise stand
# closer than the spacing rule. Drawn geometry is joined only to routed
# nodes, since it is already whole.
proc omdcvs::route::result {} {
    variable routes
    variable fixed
    variable columns
    variable rows
    set plane [expr {$columns * $rows}]
    set output [dict create]
    foreach net [lsort [array names routes]] {
        set route $routes($net)
        set nodes [lsort -integer -unique [dict get $route nodes]]
        set edges [dict get $route edges]
        set vias [dict get $route vias]
        set routed [dict create]
        foreach n $nodes {
            if {![info exists fixed($n)]} {
                dict set routed $n 1
            }
        }
        set mine $routed
        foreach n [array names fixed] {
            if {$fixed($n) eq $net} {
                dict set mine $n 1
            }
        }
        set wires {}
        foreach edge [lsort -unique [lmap edge $edges {lsort -integer $edge}]] {
            lassign $edge a b
            lassign [coordinates $a] layer i1 j1
            lassign [coordinates $b] - i2 j2
            lappend wires [list [lindex {li1 met1} $layer] $i1 $j1 $i2 $j2]
        }
        foreach n [dict keys $mine] {
            set m [expr {$n + 1}]
            if {$n % $columns + 1 >= $columns || ![dict exists $mine $m]} {
                continue
            }
            if {![dict exists $routed $n] && ![dict exists $routed $m]} {
                continue
            }
            lassign [coordinates $n] layer i j
            lappend wires [list [lindex {li1 met1} $layer] $i $j [expr {$i + 1}] $j]
        }
        set points {}
        foreach n [dict keys $routed] {
            lassign [coordinates $n] layer i j
            lappend points [list [lindex {li1 met1} $layer] $i $j]
        }
        set vias [lmap key $vias {split $key ,}]
        dict set output $net [list points [lsort $points] wires [lsort -unique $wires] vias [lsort $vias]]
    }
    return $output
}
