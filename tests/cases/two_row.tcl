# fa_1 in two nfet rows, as a floorplan for the package's own router
namespace eval two_row {
    # contact tracks of each row, and the track of its gate contacts
    variable tracks {low {2 3 4} high {5 6 7} p {9 10}}
    variable pad_tracks {low 1 high 8}
}

# A strip on one track of gate contacts needs three columns a gate, since
# pads 0.46 um apart break poly.2. Neighbours share one contact, so their
# contacts stand one and two columns from the gate in turn.
proc two_row::strip {strip cursor} {
    set placed {}
    set contact $cursor
    set offset 1
    foreach step $strip {
        lassign $step device left right
        set gate [expr {$contact + $offset}]
        dict set placed $device [list gate $gate left $contact right [expr {$gate + $offset}] \
            left_net $left right_net $right]
        set contact [expr {$gate + $offset}]
        set offset [expr {3 - $offset}]
    }
    return [list $placed $contact]
}

# An nfet under a pfet on one gate, three columns a gate at least, with the
# placer's own contact distances, breaks and hvt clearance.
proc two_row::columns {devices sizes pairs cursor} {
    set lower {}
    set upper {}
    set count 0
    foreach pair $pairs {
        lassign $pair n p
        if {$n ne "-"} {
            dict set lower $count $n
        }
        if {$p ne "-"} {
            dict set upper $count $p
        }
        incr count
    }
    set oriented [dict create high [omdcvs::place::orient $devices $lower] p [omdcvs::place::orient $devices $upper]]
    set last {high {} p {}}
    set placed {}
    set previous {}
    for {set k 0} {$k < $count} {incr k} {
        set gate [expr {$previous eq "" ? $cursor + 1 : $previous + 3}]
        foreach row {high p} {
            if {![dict exists $oriented $row $k]} {
                continue
            }
            lassign [dict get $oriented $row $k] device left
            set offset [omdcvs::place::offset_of $sizes $device]
            set gate [expr {max($gate, $cursor + $offset)}]
            if {[dict get $last $row] ne ""} {
                lassign [dict get $last $row] before_right before_net before_device
                set before_gate [expr {$before_right - [omdcvs::place::offset_of $sizes $before_device]}]
                if {$before_net ne $left || ![omdcvs::place::can_share $sizes $before_device $device]} {
                    set gate [expr {max($gate, $before_right + $omdcvs::place::break_columns + $offset)}]
                } else {
                    set gate [expr {max($gate, $before_right + $offset)}]
                }
                set gate [expr {max($gate, $before_gate + [omdcvs::place::threshold_clearance $sizes $before_device $device])}]
            }
        }
        foreach row {high p} {
            if {![dict exists $oriented $row $k]} {
                continue
            }
            lassign [dict get $oriented $row $k] device left right
            set offset [omdcvs::place::offset_of $sizes $device]
            set left_column [expr {$gate - $offset}]
            if {[dict get $last $row] ne ""} {
                lassign [dict get $last $row] before_right before_net
                if {$before_net eq $left && $before_right > $left_column - $omdcvs::place::break_columns} {
                    set left_column $before_right
                }
            }
            dict set placed $device [list row $row gate $gate left $left_column right [expr {$gate + $offset}] \
                left_net $left right_net $right]
            dict set last $row [list [expr {$gate + $offset}] $right $device]
        }
        set previous $gate
    }
    return $placed
}

# the contacts of placed devices, one net to a contact
proc two_row::contacts {placed tracks} {
    set contacts {}
    dict for {device where} $placed {
        set row [dict get $where row]
        foreach side {left right} {
            set column [dict get $where $side]
            set net [dict get $where ${side}_net]
            if {[dict exists $contacts $column,$row] && [dict get $contacts $column,$row net] ne $net} {
                error "contact at column $column of row $row holds [dict get $contacts $column,$row net] and $net"
            }
            dict set contacts $column,$row [list column $column net $net row $row tracks [dict get $tracks $row]]
        }
    }
    return $contacts
}

# the width in whole sites past the last contact column
proc two_row::width {end} {
    set sites [expr {int(ceil(([omdcvs::place::x $end] + $omdcvs::place::contact_enclosure + $::omdcvs::template::diff_inset)
        / $::omdcvs::template::site_width - 1e-6))}]
    return [format %.2f [expr {$sites * $::omdcvs::template::site_width}]]
}

# Blocks are {row kind content start}: strips of a tree in one nfet row,
# or gate columns of the upper nfet row under the pfets.
proc two_row::plan {name blocks} {
    variable tracks
    variable pad_tracks
    set topology [omdcvs::topology::cell $name]
    set devices [dict get $topology devices]
    set sizes [omdcvs::sizing::devices $name 1]
    set placed {}
    set ends {low -1 high -1}
    foreach {row kind content start} $blocks {
        set cursor [expr {max($start, [dict get $ends $row] + $omdcvs::place::break_columns)}]
        if {$kind eq "strips"} {
            foreach strip [omdcvs::place::strips $devices $content] {
                lassign [strip $strip $cursor] strip_placed last
                dict for {device where} $strip_placed {
                    dict set placed $device [dict merge $where [list row $row]]
                }
                set cursor [expr {$last + $omdcvs::place::break_columns}]
                dict set ends $row $last
            }
        } else {
            set block [columns $devices $sizes $content $cursor]
            dict for {device where} $block {
                dict set ends $row [expr {max([dict get $ends $row], [dict get $where right])}]
            }
            set placed [dict merge $placed $block]
        }
    }
    foreach device [dict keys $devices] {
        if {![dict exists $placed $device]} {
            error "the floorplan leaves out $device"
        }
    }

    set contacts [contacts $placed $tracks]
    set end 0
    set pads {}
    set shared {}
    dict for {device where} $placed {
        set row [dict get $where row]
        set end [expr {max($end, [dict get $where right])}]
        set gate [dict get $where gate]
        set net [dict get $devices $device g]
        if {$row eq "low"} {
            lappend pads [list $gate [dict get $pad_tracks low] $net 0.33]
        } elseif {![dict exists $shared $gate]} {
            dict set shared $gate $net
            lappend pads [list $gate [dict get $pad_tracks high] $net 0.33]
        } elseif {[dict get $shared $gate] ne $net} {
            error "gate column $gate joins [dict get $shared $gate] and $net"
        }
    }
    return [dict create width [width $end] columns [expr {$end + 3}] rows $::omdcvs::template::track_count contacts $contacts \
        pads $pads bridges {} trunks [dict get $topology trunks] placed $placed]
}

# the most nets that a cut between two columns must cross
proc two_row::cut_density {plan} {
    set spans {}
    dict for {key contact} [dict get $plan contacts] {
        dict lappend spans [dict get $contact net] [dict get $contact column]
    }
    foreach pad [dict get $plan pads] {
        lassign $pad gate track net
        dict lappend spans $net $gate
    }
    set most 0
    for {set cut 0} {$cut < [dict get $plan columns]} {incr cut} {
        set count 0
        dict for {net columns} $spans {
            if {$net ni {VGND VPWR} && [tcl::mathfunc::min {*}$columns] <= $cut && [tcl::mathfunc::max {*}$columns] > $cut} {
                incr count
            }
        }
        set most [expr {max($most, $count)}]
    }
    return $most
}

proc two_row::fa_blocks {} {
    return [list \
        low strips {MSA1 MSA2 MSA3 MSA4 MSB1 MSB2 MSB3 MSB4 MSC1 MSC2} 2 \
        low strips {MCA1 MCA2 MCB1 MCB2 MCB3 MCB4 MCC1 MCC2 MCC3 MCC4} 2 \
        high columns [omdcvs::topology::dcvsl_columns MS] 2 \
        high columns [omdcvs::topology::dcvsl_columns MC] 2]
}

# Each tree in two rows of its own, the first half of each strip low and
# the rest above it, beside column blocks of one nfet row as the placer
# draws them: contacts of those on tracks 2 to 4 and 8 to 10.
proc two_row::beside_plan {name} {
    set topology [omdcvs::topology::cell $name]
    set devices [dict get $topology devices]
    set sizes [omdcvs::sizing::devices $name 1]
    set row_tracks {low {2 3 4} high {5 6 7} n {2 3 4} p {8 9 10}}
    set placed {}
    set shared {}
    set cursor 2
    foreach {kind content} [list \
            columns [omdcvs::topology::dcvsl_columns MS] \
            tree {MSA1 MSA2 MSA3 MSA4 MSB1 MSB2 MSB3 MSB4 MSC1 MSC2} \
            tree {MCA1 MCA2 MCB1 MCB2 MCB3 MCB4 MCC1 MCC2 MCC3 MCC4} \
            columns [omdcvs::topology::dcvsl_columns MC]] {
        if {$kind eq "columns"} {
            lassign [omdcvs::place::block columns $content $devices $sizes $cursor] block columns cursor
            set placed [dict merge $placed $block]
            lappend shared {*}$columns
            continue
        }
        foreach whole [omdcvs::place::strips $devices $content] {
            set half [expr {([llength $whole] + 1) / 2}]
            lassign [strip [lrange $whole 0 [expr {$half - 1}]] $cursor] low low_end
            lassign [strip [lrange $whole $half end] $cursor] high high_end
            dict for {device where} $low {
                dict set placed $device [dict merge $where {row low own_pad 1 pad 1}]
            }
            dict for {device where} $high {
                dict set placed $device [dict merge $where {row high own_pad 1 pad 8}]
            }
            set cursor [expr {max($low_end, $high_end) + $omdcvs::place::break_columns}]
        }
    }

    set contacts [contacts $placed $row_tracks]
    set end 0
    set pads {}
    dict for {device where} $placed {
        set end [expr {max($end, [dict get $where right])}]
        if {[dict get $where own_pad]} {
            lappend pads [list [dict get $where gate] [dict get $where pad] [dict get $devices $device g] 0.33]
        }
    }
    foreach column $shared {
        lassign $column gate track net
        lappend pads [list $gate $track $net 0.33]
    }
    return [dict create width [width $end] columns [expr {$end + 3}] \
        rows $::omdcvs::template::track_count contacts $contacts pads $pads bridges {} trunks [dict get $topology trunks] \
        placed $placed]
}
