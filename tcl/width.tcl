namespace eval omdcvs::width {
    # Causes in their order of precedence. A column that two of them
    # explain is given to the earlier one, except that of two breaks the
    # one of the shorter gap is given the column.
    variable causes {{contacted pitch} {long gates} bridges {breaks inside a block} {breaks between blocks} edges}
}

proc omdcvs::width::field {dictionary key what} {
    if {![dict exists $dictionary $key]} {
        error "$what has no $key"
    }
    return [dict get $dictionary $key]
}

proc omdcvs::width::number {value what} {
    if {![string is double -strict $value]} {
        error "$what \"$value\" is not a number"
    }
    return $value
}

proc omdcvs::width::whole {value what} {
    if {![string is integer -strict $value]} {
        error "$what \"$value\" is not a whole number"
    }
    return $value
}

proc omdcvs::width::on_grid {length what} {
    set pitch $omdcvs::place::column_pitch
    set count [expr {int(round($length / $pitch))}]
    if {abs($length - $count * $pitch) > 1e-6} {
        error "$what of $length um is not on the $pitch um column grid"
    }
    return $count
}

proc omdcvs::width::is_dict {value} {
    return [expr {![catch {dict size $value}]}]
}

# each device's row, block, gate and contact columns
proc omdcvs::width::devices {plan} {
    set shapes [field $plan shapes "the plan"]
    if {![is_dict $shapes]} {
        error "the plan's shapes are not a dictionary"
    }
    set result [dict create]
    dict for {device shape} $shapes {
        if {![is_dict $shape]} {
            error "device $device is not a dictionary"
        }
        set row [field $shape row "device $device"]
        if {$row ni {n p}} {
            error "device $device has row \"$row\", not n or p"
        }
        set block [whole [field $shape block "device $device"] "block of device $device"]
        set gate [on_grid [number [field $shape x "device $device"] "x of device $device"] "device $device at x"]
        set l [number [field $shape l "device $device"] "l of device $device"]
        if {$l <= 0} {
            error "device $device has l $l, not above zero"
        }
        set offset [omdcvs::place::contact_columns $l]
        dict set result $device [dict create row $row block $block gate $gate offset $offset \
            left [expr {$gate - $offset}] right [expr {$gate + $offset}]]
    }
    if {[dict size $result] == 0} {
        error "the plan places no device"
    }
    return $result
}

# the contacts as a dictionary of row and column to net
proc omdcvs::width::contacts {plan total} {
    set contacts [field $plan contacts "the plan"]
    if {![is_dict $contacts]} {
        error "the plan's contacts are not a dictionary"
    }
    set result [dict create]
    dict for {key contact} $contacts {
        if {![is_dict $contact]} {
            error "contact $key is not a dictionary"
        }
        set column [whole [field $contact column "contact $key"] "column of contact $key"]
        set row [field $contact row "contact $key"]
        set net [field $contact net "contact $key"]
        if {$key ne "$column,$row"} {
            error "contact $key holds column $column of row $row"
        }
        if {$column < 0 || $column > $total} {
            error "contact $key lies outside the width of $total columns"
        }
        dict set result $row $column $net
    }
    return $result
}

# the bridges as lists of row, left column and right column
proc omdcvs::width::bridges {plan contacts} {
    set result {}
    foreach bridge [field $plan bridges "the plan"] {
        if {[llength $bridge] < 7} {
            error "bridge \"$bridge\" has [llength $bridge] fields, not 7"
        }
        set row [lindex $bridge 2]
        set left [whole [lindex $bridge 5] "left column of bridge \"$bridge\""]
        set right [whole [lindex $bridge 6] "right column of bridge \"$bridge\""]
        set where "bridge from column $left to $right of row $row"
        if {$right <= $left} {
            error "$where does not run to the right"
        }
        foreach column [list $left $right] {
            if {![dict exists $contacts $row $column]} {
                error "$where has no contact at column $column"
            }
        }
        if {[dict get $contacts $row $left] ne [dict get $contacts $row $right]} {
            error "$where joins nets [dict get $contacts $row $left] and [dict get $contacts $row $right]"
        }
        lappend result [list $row $left $right]
    }
    return $result
}

proc omdcvs::width::note {found column cause} {
    upvar 1 $found explained
    if {$cause ni [dict get $explained $column]} {
        dict lappend explained $column $cause
    }
}

# Each gap between two diffusions of one row, as its row, left and right
# contact columns, and the devices that end and start there.
proc omdcvs::width::gaps {devices contacts covered} {
    set ends [dict create]
    set starts [dict create]
    dict for {device where} $devices {
        dict set ends [dict get $where row] [dict get $where right] $device
        dict set starts [dict get $where row] [dict get $where left] $device
    }
    set result {}
    foreach row {n p} {
        if {![dict exists $contacts $row]} {
            continue
        }
        set columns [lsort -integer [dict keys [dict get $contacts $row]]]
        foreach left [lrange $columns 0 end-1] right [lrange $columns 1 end] {
            if {[dict exists $covered $row,$left]} {
                continue
            }
            lappend result [list $row $left $right [dict get $ends $row $left] [dict get $starts $row $right]]
        }
    }
    return $result
}

# Columns are the 0.23 um steps of the cell, numbered from the left edge,
# each explained by every cause that holds there and given to one of them.
proc omdcvs::width::measure {plan} {
    variable causes
    if {![is_dict $plan]} {
        error "the plan is not a dictionary"
    }
    if {[dict size $plan] == 0} {
        error "the plan is empty"
    }
    set pitch $omdcvs::place::column_pitch
    set width [number [field $plan width "the plan"] "the plan's width"]
    set total [on_grid $width "the plan's width"]
    if {$total <= 0} {
        error "the plan's width of $width um is not above zero"
    }
    set devices [devices $plan]
    set contacts [contacts $plan $total]
    set bridges [bridges $plan $contacts]

    # devices against their contacts and each other
    set covered [dict create]
    set owned [dict create]
    dict for {device where} $devices {
        set row [dict get $where row]
        foreach side {left right} {
            set column [dict get $where $side]
            if {![dict exists $contacts $row $column]} {
                error "device $device has no contact at column $column of row $row"
            }
            dict set owned $row,$column 1
        }
        for {set column [dict get $where left]} {$column < [dict get $where right]} {incr column} {
            if {[dict exists $covered $row,$column]} {
                error "devices [dict get $covered $row,$column] and $device overlap at column $column of row $row"
            }
            dict set covered $row,$column $device
        }
    }
    dict for {row columns} $contacts {
        foreach column [dict keys $columns] {
            if {![dict exists $owned $row,$column]} {
                error "contact $column,$row belongs to no device"
            }
        }
    }
    set diffusion $covered
    foreach bridge $bridges {
        lassign $bridge row left right
        for {set column $left} {$column < $right} {incr column} {
            dict set diffusion $row,$column bridge
        }
    }

    set found [dict create]
    for {set column 0} {$column < $total} {incr column} {
        dict set found $column {}
    }

    # contacted pitch
    set gates [lsort -integer -unique [lmap {device where} $devices {dict get $where gate}]]
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
        if {$b - $a < 2} {
            error "gates at columns $a and $b stand closer than the contacted pitch of two columns"
        }
    }
    foreach gate $gates {
        note found [expr {$gate - 1}] {contacted pitch}
        note found $gate {contacted pitch}
    }

    # long gates
    dict for {device where} $devices {
        set gate [dict get $where gate]
        for {set column [dict get $where left]} {$column < [dict get $where right]} {incr column} {
            if {$column < $gate - 1 || $column > $gate} {
                note found $column {long gates}
            }
        }
    }

    # bridges
    foreach bridge $bridges {
        lassign $bridge row left right
        for {set column $left} {$column < $right} {incr column} {
            note found $column bridges
        }
    }

    # breaks, the shorter gap first
    set all [lsort -integer [concat {*}[lmap row [dict keys $contacts] {dict keys [dict get $contacts $row]}]]]
    set first [lindex $all 0]
    set last [lindex $all end]
    set gaps [gaps $devices $contacts $diffusion]
    for {set column $first} {$column < $last} {incr column} {
        set candidates {}
        foreach gap $gaps {
            lassign $gap row left right before after
            if {$left <= $column && $column < $right} {
                lappend candidates [list [expr {$right - $left}] $before $after]
            }
        }

        # rows that do not overlap: from the last contact of one to the
        # first of the other
        if {[llength $candidates] == 0 && [llength [dict get $found $column]] == 0} {
            set before {}
            set after {}
            dict for {device where} $devices {
                set right [dict get $where right]
                set left [dict get $where left]
                if {$right <= $column && ($before eq "" || $right > [lindex $before 0])} {
                    set before [list $right $device]
                }
                if {$left > $column && ($after eq "" || $left < [lindex $after 0])} {
                    set after [list $left $device]
                }
            }
            lappend candidates [list [expr {[lindex $after 0] - [lindex $before 0]}] [lindex $before 1] [lindex $after 1]]
        }

        set ranked {}
        foreach candidate $candidates {
            lassign $candidate length before after
            set inside [expr {[dict get $devices $before block] == [dict get $devices $after block]}]
            lappend ranked [list $length [expr {!$inside}] [expr {$inside ? {breaks inside a block} : {breaks between blocks}}]]
        }
        foreach candidate [lsort -integer -index 0 [lsort -integer -index 1 $ranked]] {
            note found $column [lindex $candidate 2]
        }
    }

    # edges
    for {set column 0} {$column < $total} {incr column} {
        if {$column < $first || $column >= $last} {
            note found $column edges
        }
    }

    # one cause for each column
    set counts [dict create]
    foreach cause $causes {
        dict set counts $cause 0
    }
    set shared [dict create]
    set given {}
    dict for {column explained} $found {
        if {[llength $explained] == 0} {
            error "column $column has no cause"
        }
        set ordered [lsort -command [list omdcvs::width::precede $explained] $explained]
        set cause [lindex $ordered 0]
        dict incr counts $cause
        lappend given $cause
        foreach other [lrange $ordered 1 end] {
            dict incr shared [list $cause $other]
        }
    }

    set sum 0
    set length 0.0
    dict for {cause count} $counts {
        incr sum $count
        set length [expr {$length + $count * $pitch}]
    }
    if {$sum != $total || abs($length - $width) > 1e-6} {
        error "the causes add up to $sum columns, $length um, against the plan's width of $total columns, $width um"
    }
    return [dict create width $width columns $total pitch $pitch counts $counts shared $shared given $given]
}

# Order of two causes of one column. The breaks keep the order in which
# they were found, shorter gap first.
proc omdcvs::width::precede {found a b} {
    variable causes
    if {[string match breaks* $a] && [string match breaks* $b]} {
        return [expr {[lsearch -exact $found $a] - [lsearch -exact $found $b]}]
    }
    return [expr {[lsearch -exact $causes $a] - [lsearch -exact $causes $b]}]
}

proc omdcvs::width::table {cellname plan} {
    variable causes
    set measure [measure $plan]
    set pitch [dict get $measure pitch]
    set lines {}
    lappend lines "$cellname, [format %.2f [dict get $measure width]] um wide, [dict get $measure columns] columns of $pitch um"
    lappend lines ""
    lappend lines [format "%-26s %8s %9s" cause columns um]
    foreach cause $causes {
        set count [dict get $measure counts $cause]
        lappend lines [format "%-26s %8d %9.2f" $cause $count [expr {$count * $pitch}]]
    }
    set sum [tcl::mathop::+ {*}[dict values [dict get $measure counts]]]
    lappend lines [format "%-26s %8d %9.2f" total $sum [expr {$sum * $pitch}]]
    lappend lines [format "%-26s %8d %9.2f" "width of the plan" [dict get $measure columns] [dict get $measure width]]
    if {[dict size [dict get $measure shared]] > 0} {
        lappend lines ""
        lappend lines [format "%-52s %8s" "columns with a second cause, given to the first" columns]
        dict for {pair count} [dict get $measure shared] {
            lassign $pair cause other
            lappend lines [format "%-52s %8d" "$cause over $other" $count]
        }
    }
    return [join $lines \n]\n
}
