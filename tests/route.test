package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs

# Places in a routing result that break the grid's rules, found here from
# the drawn nodes alone: two nets on one node or on neighbouring columns of
# one track and layer, and two mcons within one node of each other.
proc audit {result} {
    set owner [dict create]
    set cuts {}
    dict for {net route} $result {
        set nodes {}
        foreach point [dict get $route points] {
            lappend nodes $point
        }
        foreach wire [dict get $route wires] {
            lassign $wire layer i1 j1 i2 j2
            lappend nodes [list $layer $i1 $j1] [list $layer $i2 $j2]
        }
        foreach node [lsort -unique $nodes] {
            dict lappend owner $node $net
        }
        foreach via [dict get $route vias] {
            lappend cuts [list {*}$via $net]
        }
    }
    set faults {}
    dict for {node nets} $owner {
        lassign $node layer i j
        if {[llength [lsort -unique $nets]] > 1} {
            lappend faults "$node shared"
        }
        set beside [list $layer [expr {$i + 1}] $j]
        if {[dict exists $owner $beside] && [lsort -unique [dict get $owner $beside]] ne [lsort -unique $nets]} {
            lappend faults "$node beside $beside"
        }
    }
    foreach a $cuts {
        foreach b $cuts {
            lassign $a i j
            lassign $b k l
            if {$a ne $b && abs($i - $k) <= 1 && abs($j - $l) <= 1} {
                lappend faults "mcons $i $j and $k $l"
            }
        }
    }
    return [lsort -unique $faults]
}

proc routed_nodes {result net} {
    set nodes [dict get $result $net points]
    foreach wire [dict get $result $net wires] {
        lassign $wire layer i1 j1 i2 j2
        lappend nodes [list $layer $i1 $j1] [list $layer $i2 $j2]
    }
    return [lsort -unique $nodes]
}

test route-1.1 {two nets that cross are routed apart} -body {
    omdcvs::route::reset 12 6
    omdcvs::route::terminal A {{li1 2 1}}
    omdcvs::route::terminal A {{li1 9 4}}
    omdcvs::route::terminal B {{li1 2 4}}
    omdcvs::route::terminal B {{li1 9 1}}
    set result [omdcvs::route::run]
    list [dict keys $result] [audit $result]
} -result {{A B} {}}

test route-1.2 {a net keeps a column away from drawn geometry of another net} -body {
    omdcvs::route::reset 14 7
    foreach j {1 2 3 4} {
        omdcvs::route::own li1 6 $j A
    }
    omdcvs::route::terminal B {{li1 3 2}}
    omdcvs::route::terminal B {{li1 10 2}}
    set near {}
    foreach node [routed_nodes [omdcvs::route::run] B] {
        lassign $node layer i j
        if {$layer eq "li1" && $i >= 5 && $i <= 7 && $j >= 1 && $j <= 4} {
            lappend near $node
        }
    }
    set near
} -result {}

test route-1.3 {a terminal shut in by another net's geometry stops the net with its name} -body {
    omdcvs::route::reset 10 5
    foreach {i j} {3 2 5 2 4 1 4 3} {
        omdcvs::route::own li1 $i $j A
        omdcvs::route::own met1 $i $j A
    }
    omdcvs::route::block met1 4 2
    omdcvs::route::terminal B {{li1 4 2}}
    omdcvs::route::terminal B {{li1 8 2}}
    omdcvs::route::run
} -returnCodes error -match glob -result {net B cannot be routed: no legal path reaches its terminals at li1 8 2}

test route-1.4 {nets that cannot get apart stop the run with the crowded places} -body {
    omdcvs::route::reset 7 3
    foreach layer {li1 met1} {
        foreach j {0 2} {
            for {set i 0} {$i < 7} {incr i} {
                omdcvs::route::block $layer $i $j
            }
        }
    }
    omdcvs::route::terminal A {{li1 1 1}}
    omdcvs::route::terminal A {{li1 5 1}}
    omdcvs::route::terminal B {{li1 3 1}}
    omdcvs::route::terminal B {{met1 3 1}}
    omdcvs::route::run 5
} -returnCodes error -match glob -result {routing left * crowded places after 5 passes*}

proc conflicts_of {a_nodes a_vias b_nodes b_vias} {
    omdcvs::route::reset 8 6
    array unset omdcvs::route::occupant
    array unset omdcvs::route::via_occupant
    array set omdcvs::route::occupant {}
    array set omdcvs::route::via_occupant {}
    foreach {net nodes vias} [list A $a_nodes $a_vias B $b_nodes $b_vias] {
        set route [list nodes [lmap node $nodes {omdcvs::route::node {*}$node}] edges {} \
            vias [lmap via $vias {join $via ,}]]
        omdcvs::route::commit $net $route
    }
    return [lmap item [omdcvs::route::conflicts] {lrange $item 0 2}]
}

test route-2.1 {nets on neighbouring columns of one track crowd each other, in either order} -body {
    list [conflicts_of {{0 3 2}} {} {{0 4 2}} {}] [conflicts_of {{0 4 2}} {} {{0 3 2}} {}]
} -result {{{beside A B}} {{beside B A}}}

test route-2.2 {nets two columns apart on one track, or on neighbouring tracks, do not crowd} -body {
    list [conflicts_of {{0 3 2}} {} {{0 5 2}} {}] [conflicts_of {{1 3 2}} {} {{1 3 3}} {}] \
        [conflicts_of {{0 3 2}} {} {{1 4 2}} {}]
} -result {{} {} {}}

test route-2.3 {mcons within one node of each other crowd, two nodes apart they do not} -body {
    list [conflicts_of {} {{3 2}} {} {{4 3}}] [conflicts_of {} {{4 3}} {} {{3 2}}] [conflicts_of {} {{3 2}} {} {{5 2}}]
} -result {{{via A B}} {{via B A}} {}}

test route-3.1 {the fixed-seed shuffle gives the same order every time} -body {
    set seed 1
    set first [omdcvs::route::shuffle {a b c d e f} seed]
    set seed 1
    list [expr {$first eq [omdcvs::route::shuffle {a b c d e f} seed]}] [lsort $first]
} -result {1 {a b c d e f}}

test route-3.2 {an unknown layer and a node off the grid are refused} -body {
    omdcvs::route::reset 4 4
    list [catch {omdcvs::route::own met2 1 1 A} message] $message \
        [catch {omdcvs::route::terminal A {{li1 9 1}}} message] $message
} -result {1 {unknown routing layer "met2"} 1 {terminal of A at 9 1 lies outside the routing grid}}

test route-3.3 {a node drawn for two nets is refused} -body {
    omdcvs::route::reset 4 4
    omdcvs::route::own li1 1 1 A
    omdcvs::route::own li1 1 1 B
} -returnCodes error -result {node li1 1 1 belongs to A and to B}

cleanupTests
