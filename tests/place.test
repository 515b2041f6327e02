package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs

# every device once, and each strip a chain of shared nets
proc strip_faults {devices names strips} {
    set faults {}
    set seen {}
    foreach strip $strips {
        set previous {}
        foreach step $strip {
            lassign $step device left right
            lappend seen $device
            set nets [list [dict get $devices $device d] [dict get $devices $device s]]
            if {[lsort $nets] ne [lsort [list $left $right]]} {
                lappend faults "$device turned onto $left $right"
            }
            if {$previous ne "" && $previous ne $left} {
                lappend faults "$device does not meet $previous"
            }
            set previous $right
        }
    }
    if {[lsort $seen] ne [lsort $names]} {
        lappend faults "strips hold [lsort $seen]"
    }
    return $faults
}

set fa [dict get [omdcvs::topology::cell fa] devices]
set xor {MSA1 MSA2 MSA3 MSA4 MSB1 MSB2 MSB3 MSB4 MSC1 MSC2}

test place-1.1 {the XOR3 tree of fa is one strip} -body {
    set strips [omdcvs::place::strips $fa $xor]
    list [llength $strips] [strip_faults $fa $xor $strips]
} -result {1 {}}

test place-1.2 {a group with four nets of odd degree takes two strips} -body {
    set names {MSVN1 MSF1 MSH1 MSH2}
    set strips [omdcvs::place::strips $fa $names]
    list [llength $strips] [strip_faults $fa $names $strips]
} -result {2 {}}

test place-1.3 {a group naming an unknown device stops with its name} -body {
    omdcvs::place::strips $fa {MSA1 MXX9}
} -returnCodes error -result {placement names device MXX9, which the topology does not define}

set sizes {
    n42 {model nfet w 0.42 l 0.17 nf 1}
    n64 {model nfet w 0.64 l 0.17 nf 1}
    p42 {model pfet w 0.42 l 0.17 nf 1}
    k42 {model pfet_hvt w 0.42 l 1.09 nf 1}
    k42b {model pfet_hvt w 0.42 l 1.09 nf 1}
    short {model nfet w 0.42 l 0.15 nf 1}
}

test place-2.1 {neighbours share a contact only at equal width and threshold, in either order} -body {
    list [omdcvs::place::can_share $sizes n64 n64] \
        [omdcvs::place::can_share $sizes n42 n64] [omdcvs::place::can_share $sizes n64 n42] \
        [omdcvs::place::can_share $sizes p42 k42] [omdcvs::place::can_share $sizes k42 p42] \
        [omdcvs::place::can_share $sizes k42 k42b]
} -result {1 0 0 0 0 1}

# The hvt marker reaches 0.18 um past the keeper's gate and keeps 0.36 um
# from the other gate: 0.545 + 0.18 + 0.36 + 0.085 = 1.17 um, six columns.
test place-2.2 {an hvt keeper keeps six columns from another pfet, in either order} -body {
    list [omdcvs::place::threshold_clearance $sizes k42 p42] [omdcvs::place::threshold_clearance $sizes p42 k42] \
        [omdcvs::place::threshold_clearance $sizes k42 k42b] [omdcvs::place::threshold_clearance $sizes n42 p42]
} -result {6 6 0 0}

test place-2.3 {contacts lie one column from a gate of L 0.15 or 0.17 um and three from one of L 1.09 um} -body {
    list [omdcvs::place::offset_of $sizes short] [omdcvs::place::offset_of $sizes n42] [omdcvs::place::offset_of $sizes k42]
} -result {1 1 3}

# L 0.15 um needs 0.155 um to its contacts and L 0.65 um 0.365 um, where the
# device generator's least distance, 0.145 um, would put them off the grid.
test place-2.4 {the generator is told the distance that puts each contact on a column} -body {
    lmap l {0.15 0.17 0.65 1.09} {omdcvs::place::gate_to_diffcont $l}
} -result {0.155 0.145 0.365 0.145}

proc plan_with {placement} {
    set saved [dict get $omdcvs::topology::cells hs]
    dict set omdcvs::topology::cells hs placement $placement
    try {
        return [omdcvs::place::plan hs 1]
    } finally {
        dict set omdcvs::topology::cells hs $saved
    }
}

test place-3.1 {a placement that leaves out a device stops with its name} -body {
    plan_with {columns {{MVN MVP} {MF MP} {MH MK}} stack {MA1 MA2 MI MIN} columns {{MRN1 MRP2}}}
} -returnCodes error -result {placement of hs leaves out MRN2}

test place-3.2 {a placement that places a device twice stops with its name} -body {
    plan_with {columns {{MVN MVP} {MF MP} {MH MK}} stack {MA1 MA2 MI MIN MVN} columns {{MRN1 MRP2} {MRN2 MRP1}}}
} -returnCodes error -result {placement of hs places MVN twice}

test place-3.3 {an unknown block stops with its name} -body {
    plan_with {row {MVN}}
} -returnCodes error -result {placement of hs has a block "row", not stack or columns}

test place-3.4 {a column that joins gates of different nets stops} -body {
    plan_with {columns {{MVN MP} {MF MVP} {MH MK}} stack {MA1 MA2 MI MIN} columns {{MRN1 MRP2} {MRN2 MRP1}}}
} -returnCodes error -result {column of MVN and MP joins gates of different nets}

test place-3.5 {the plan of hs_1 places every device inside its width} -body {
    set plan [omdcvs::place::plan hs 1]
    set outside {}
    dict for {device shape} [dict get $plan shapes] {
        set x [dict get $shape x]
        if {$x < 0.5 || $x > [dict get $plan width] - 0.5} {
            lappend outside $device
        }
    }
    list [lsort [dict keys [dict get $plan shapes]]] $outside
} -result {{MA1 MA2 MF MH MI MIN MK MP MRN1 MRN2 MRP1 MRP2 MVN MVP} {}}

test place-3.6 {each device of hs_1 carries the index of its placement block} -body {
    set plan [omdcvs::place::plan hs 1]
    lmap device {MVN MK MA1 MIN MRN2 MRP1} {dict get $plan shapes $device block}
} -result {0 0 1 1 2 2}

test place-4.1 {a gap narrower than the spacing is filled, in either order} -body {
    list [omdcvs::place::close_gaps {{0 0 1 1} {1.1 0.2 2 0.8}} 0.14] \
        [omdcvs::place::close_gaps {{1.1 0.2 2 0.8} {0 0 1 1}} 0.14]
} -result {{{1 0.2 1.1 0.8}} {{1 0.2 1.1 0.8}}}

test place-4.2 {a gap at the spacing, or boxes that touch, need no fill} -body {
    list [omdcvs::place::close_gaps {{0 0 1 1} {1.14 0 2 1}} 0.14] [omdcvs::place::close_gaps {{0 0 1 1} {1 0 2 1}} 0.14]
} -result {{} {}}

test place-4.3 {a diagonal gap narrower than the spacing is filled at the corner} -body {
    omdcvs::place::close_gaps {{0 0 1 1} {1.1 1.1 2 2}} 0.14
} -result {{1 1 1.1 1.1}}

source [file join $root tests cases two_row.tcl]

test place-5.1 {fa_1 in two nfet rows places every device, one net to a contact, 42 sites wide} -body {
    set plan [two_row::plan fa [two_row::fa_blocks]]
    list [llength [dict keys [dict get $plan placed]]] [dict get $plan width] [two_row::cut_density $plan]
} -result {48 19.32 11}

test place-5.2 {a floorplan whose contacts of two nets meet stops with the column} -body {
    two_row::plan fa [list low strips {MSA1 MSA2 MSA3 MSA4 MSB1 MSB2 MSB3 MSB4 MSC1 MSC2} 2 \
        low strips {MCA1 MCA2 MCB1 MCB2 MCB3 MCB4 MCC1 MCC2 MCC3 MCC4} 2 \
        high columns [omdcvs::topology::dcvsl_columns MS] 2]
} -returnCodes error -result {the floorplan leaves out MCF1}

test place-5.3 {the cut density counts a net once across every cut between its ends} -body {
    set plan {columns 6 contacts {1,low {column 1 net X} 4,low {column 4 net X} 2,low {column 2 net Y} 3,low {column 3 net VGND} 0,low {column 0 net VGND}} pads {{3 1 Y 0.33}}}
    two_row::cut_density $plan
} -result 2

# Three passes of the router and its rip-up attempts take about 40 s. With
# the placer's four schedules, 40 to 100 passes each, no pass left fewer
# than 128 crowded places on this floorplan.
test place-5.4 {the router does not complete fa_1 in two nfet rows on li1 and met1} -body {
    set plan [two_row::plan fa [two_row::fa_blocks]]
    set saved $omdcvs::place::schedules
    set omdcvs::place::schedules {{3 1 0.3 1.2 2}}
    try {
        catch {omdcvs::place::route $plan [omdcvs::topology::signal_ports fa]} message
    } finally {
        set omdcvs::place::schedules $saved
    }
    string match "routing left * crowded places after 3 passes*" $message
} -result 1

source [file join $root tests cases estimate cmp42.tcl]

test place-6.1 {cmp42_1 as two fa_1 levels in the drawn floorplan is 117 sites wide} -body {
    format %.2f [cmp42_estimate]
} -result 53.82

cleanupTests
