namespace eval omdcvs::check {
    variable shape_layers {nwell nsdm psdm diff tap li1 met1 li1pin met1pin}
    variable label_layers {li1label met1label nwelllabel pwelllabel li1pin met1pin nwellpin pwellpin}
    variable li1_label_layers {li1label li1pin}
}

proc omdcvs::check::tolerance {} {
    return [expr {$::omdcvs::template::grid / 2.0}]
}

proc omdcvs::check::is_number {text} {
    return [regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)$} $text]
}

# Read numbers with scan, because expr takes a leading zero as octal.
proc omdcvs::check::number {text where} {
    if {![is_number $text]} {
        error "$where: \"$text\" is not a number"
    }
    scan $text %f value
    return $value
}

proc omdcvs::check::read_layers {path} {
    variable shape_layers
    variable label_layers
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set text [omdcvs::read_file $path]
    if {$text eq ""} {
        error "$path: empty file"
    }
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }

    set layers [dict create cell {} width {} height {} shapes {} labels {}]
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        if {$ended} {
            error "$where: a record after the end line"
        }
        set fields [regexp -all -inline {\S+} $line]
        set count [llength $fields]
        switch -exact -- [lindex $fields 0] {
            cell {
                if {$count != 4} {
                    error "$where: a cell record has 4 fields, got $count"
                }
                if {[dict get $layers cell] ne ""} {
                    error "$where: a second cell record"
                }
                dict set layers cell [lindex $fields 1]
                dict set layers width [number [lindex $fields 2] $where]
                dict set layers height [number [lindex $fields 3] $where]
            }
            shape {
                if {$count < 8 || $count % 2} {
                    error "$where: a shape record has a layer and three or more x y points, got $count fields"
                }
                set layer [lindex $fields 1]
                if {$layer ni $shape_layers} {
                    error "$where: unknown shape layer \"$layer\""
                }
                set points {}
                foreach value [lrange $fields 2 end] {
                    lappend points [number $value $where]
                }
                set polygons [shapes $layers $layer]
                lappend polygons $points
                dict set layers shapes $layer $polygons
            }
            label {
                if {$count != 5} {
                    error "$where: a label record has 5 fields, got $count"
                }
                lassign $fields - layer name x y
                if {$layer ni $label_layers} {
                    error "$where: unknown label layer \"$layer\""
                }
                dict lappend layers labels [list $layer $name [number $x $where] [number $y $where]]
            }
            end {
                if {$count != 1} {
                    error "$where: an end record has 1 field, got $count"
                }
                set ended 1
            }
            "" {
                error "$where: empty line"
            }
            default {
                error "$where: unknown record \"[lindex $fields 0]\""
            }
        }
    }
    if {!$ended} {
        error "$path:$number: the file stops without an end line"
    }
    if {[dict get $layers cell] eq ""} {
        error "$path: no cell record"
    }
    return $layers
}

proc omdcvs::check::shapes {layers layer} {
    if {[dict exists $layers shapes $layer]} {
        return [dict get $layers shapes $layer]
    }
    return {}
}

proc omdcvs::check::bbox {points} {
    set xs {}
    set ys {}
    foreach {x y} $points {
        lappend xs $x
        lappend ys $y
    }
    set xs [lsort -real $xs]
    set ys [lsort -real $ys]
    return [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
}

proc omdcvs::check::extent {polygons} {
    set boxes [lmap polygon $polygons {bbox $polygon}]
    set x1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap box $boxes {lindex $box 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap box $boxes {lindex $box 3}]]
    return [list $x1 $y1 $x2 $y2]
}

# x intervals where the line at y runs inside any of the polygons
proc omdcvs::check::intervals {polygons y} {
    set spans {}
    foreach polygon $polygons {
        set crossings {}
        set count [expr {[llength $polygon] / 2}]
        for {set i 0} {$i < $count} {incr i} {
            lassign [lrange $polygon [expr {2 * $i}] [expr {2 * $i + 1}]] xa ya
            set j [expr {($i + 1) % $count}]
            lassign [lrange $polygon [expr {2 * $j}] [expr {2 * $j + 1}]] xb yb
            if {($ya > $y) != ($yb > $y)} {
                lappend crossings [expr {$xa + ($y - $ya) * ($xb - $xa) / double($yb - $ya)}]
            }
        }
        foreach {left right} [lsort -real $crossings] {
            lappend spans [list $left $right]
        }
    }

    set merged {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right
        if {[llength $merged] && $left <= [lindex $merged end 1] + 1e-9} {
            if {$right > [lindex $merged end 1]} {
                lset merged end 1 $right
            }
        } else {
            lappend merged $span
        }
    }
    return $merged
}

# Scan the rectangle once between each pair of vertex heights, which is
# exact for rectilinear polygons.
proc omdcvs::check::covers {polygons x1 y1 x2 y2} {
    set heights [list $y1 $y2]
    foreach polygon $polygons {
        foreach {x y} $polygon {
            if {$y > $y1 && $y < $y2} {
                lappend heights $y
            }
        }
    }
    set heights [lsort -real -unique $heights]
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        set covered 0
        foreach span [intervals $polygons [expr {($low + $high) / 2.0}]] {
            lassign $span left right
            if {$left <= $x1 + 1e-9 && $right >= $x2 - 1e-9} {
                set covered 1
                break
            }
        }
        if {!$covered} {
            return 0
        }
    }
    return 1
}

# Shrink the band by the tolerance first, so that an edge half a grid short
# still counts as covering.
proc omdcvs::check::spans_width {polygons width low high} {
    set tolerance [tolerance]
    set x2 [expr {$width - $tolerance}]
    return [covers $polygons $tolerance [expr {$low + $tolerance}] $x2 [expr {$high - $tolerance}]]
}

proc omdcvs::check::y_spans {polygons} {
    set spans {}
    foreach polygon $polygons {
        lassign [bbox $polygon] - low - high
        lappend spans [list $low $high]
    }
    return [lsort -real -index 0 $spans]
}

proc omdcvs::check::near {a b} {
    return [expr {abs($a - $b) <= [tolerance]}]
}

proc omdcvs::check::um {value} {
    return [format %.3f $value]
}

proc omdcvs::check::box_text {box} {
    return "([um [lindex $box 0]], [um [lindex $box 1]]) to ([um [lindex $box 2]], [um [lindex $box 3]])"
}

proc omdcvs::check::span_text {low high} {
    return "[um $low] to [um $high]"
}

proc omdcvs::check::cell_topology {cellname} {
    lassign [omdcvs::topology::parse_name $cellname] name drive
    return [omdcvs::topology::cell $name]
}

proc omdcvs::check::template {cellname layers} {
    namespace upvar ::omdcvs::template site_width site_width width_max width_max \
        height template_height nwell_edge edge rail_width rail_width rail_li_width rail_li_width \
        implant_overhang band tap_implant_gap gap diff_inset inset
    set failures {}
    set tolerance [tolerance]
    set topology [cell_topology $cellname]

    # outline
    if {[dict get $layers cell] ne $cellname} {
        lappend failures "the dump is of cell [dict get $layers cell], not $cellname"
    }
    set width [dict get $layers width]
    set height [dict get $layers height]
    set sites [expr {round($width / $site_width)}]
    if {$sites < 1 || !([near $width [expr {$sites * $site_width}]])} {
        lappend failures "width [um $width] um is not a whole number of [um $site_width] um sites"
    }
    if {$width > $width_max + $tolerance} {
        lappend failures "width [um $width] um is over the [um $width_max] um limit"
    }
    if {![near $height $template_height]} {
        lappend failures "height [um $height] um is not the template's [um $template_height] um"
    }

    # nwell
    set nwell [shapes $layers nwell]
    set top [omdcvs::template::nwell_top]
    if {[llength $nwell] == 0} {
        lappend failures "no nwell"
    } else {
        lassign [extent $nwell] - low - high
        if {![near $low $edge] || ![near $high $top]} {
            lappend failures "nwell runs from y [span_text $low $high] um, the template from [span_text $edge $top] um"
        }
        if {![spans_width $nwell $width $edge [expr {$edge + 4 * $tolerance}]]} {
            lappend failures "nwell does not cover the cell's width at y [um $edge] um"
        }
    }

    # implants
    if {[dict exists $topology ties]} {
        set inner [expr {$template_height - $band}]
        set bands [dict create \
            nsdm [list [expr {-$band}] $band [expr {$edge + $gap}] $inner] \
            psdm [list $band [expr {$edge - $gap}] $inner [expr {$template_height + $band}]]]
        dict for {layer expected} $bands {
            set found [y_spans [shapes $layers $layer]]
            set matched [expr {[llength $found] == [llength $expected] / 2}]
            foreach {low high} $expected span $found {
                if {!$matched} {
                    break
                }
                lassign $span found_low found_high
                if {![near $low $found_low] || ![near $high $found_high]} {
                    set matched 0
                }
            }
            if {!$matched} {
                set text [join [lmap span $found {span_text {*}$span}] ", "]
                set want [join [lmap {low high} $expected {span_text $low $high}] ", "]
                set text [expr {$text eq "" ? "nothing" : "$text um"}]
                lappend failures "$layer of the tap runs over y $text, the template over $want um"
                continue
            }
            foreach {low high} $expected {
                if {![spans_width [shapes $layers $layer] $width $low $high]} {
                    lappend failures "$layer does not cover the cell's width from y [um $low] to [um $high] um"
                }
            }
        }
    } else {
        set bands [dict create \
            nsdm [list [expr {-$band}] $edge] \
            psdm [list $edge [expr {$template_height + $band}]]]
        dict for {layer expected} $bands {
            lassign $expected low high
            set polygons [shapes $layers $layer]
            if {[llength $polygons] == 0} {
                lappend failures "no $layer"
                continue
            }
            lassign [extent $polygons] - found_low - found_high
            if {![near $found_low $low] || ![near $found_high $high]} {
                lappend failures "$layer runs from y [span_text $found_low $found_high] um,\
                    the template from [span_text $low $high] um"
            } elseif {![spans_width $polygons $width $low $high]} {
                lappend failures "$layer does not cover the cell's width from y [um $low] to [um $high] um"
            }
        }
    }

    # rails
    foreach {rail y} [list VGND 0.0 VPWR $template_height] {
        foreach {layer rail_layer_width} [list met1 $rail_width li1 $rail_li_width] {
            set low [expr {$y - $rail_layer_width / 2.0}]
            set high [expr {$y + $rail_layer_width / 2.0}]
            if {![spans_width [shapes $layers $layer] $width $low $high]} {
                lappend failures "$layer does not cover the $rail rail from y [um $low] to [um $high] um across the cell"
            }
        }
    }

    # diffusion keep-out
    foreach layer {diff tap} {
        foreach polygon [shapes $layers $layer] {
            lassign [bbox $polygon] x1 y1 x2 y2
            if {$x1 < $inset - $tolerance || $y1 < $inset - $tolerance
                    || $x2 > $width - $inset + $tolerance || $y2 > $template_height - $inset + $tolerance} {
                set box [box_text [list $x1 $y1 $x2 $y2]]
                lappend failures "$layer $box comes within [um $inset] um of the cell's edge"
            }
        }
    }
    return $failures
}

proc omdcvs::check::grid_index {value first pitch} {
    set index [expr {round(($value - $first) / $pitch)}]
    return [list $index [expr {$first + $index * $pitch}]]
}

proc omdcvs::check::pins {cellname layers} {
    variable li1_label_layers
    namespace upvar ::omdcvs::template column_first column_first column_pitch column_pitch \
        track_first track_first track_pitch track_pitch track_count track_count
    set failures {}
    set tolerance [tolerance]
    set ports [dict get [cell_topology $cellname] ports]
    lassign [omdcvs::topology::parse_name $cellname] name
    set signals [omdcvs::topology::signal_ports $name]
    set width [dict get $layers width]
    set labels [dict get $layers labels]

    # labels naming no port; a dynamic node is labelled on li1, not as a pin
    set topology [omdcvs::topology::cell $name]
    set dynamic [expr {[dict exists $topology dynamic] ? [dict get $topology dynamic] : {}}]
    foreach label $labels {
        lassign $label layer text x y
        if {$text in $dynamic && $layer eq "li1label"} {
            continue
        }
        if {![dict exists $ports $text]} {
            lappend failures "label $text on $layer at ([um $x], [um $y]) names no port of $cellname"
        } elseif {$text in $signals && $layer ni $li1_label_layers} {
            lappend failures "signal $text is labelled on $layer at ([um $x], [um $y]); signal pins are on li1 only"
        }
    }

    # li1 pins
    set pinned [dict create]
    set pin_boxes {}
    foreach pin [shapes $layers li1pin] {
        set box [bbox $pin]
        lappend pin_boxes $box
        lassign $box x1 y1 x2 y2
        set names {}
        foreach label $labels {
            lassign $label layer text x y
            if {$layer in $li1_label_layers && $x >= $x1 - $tolerance && $x <= $x2 + $tolerance
                    && $y >= $y1 - $tolerance && $y <= $y2 + $tolerance} {
                lappend names $text
            }
        }
        set names [lsort -unique $names]
        if {[llength $names] != 1} {
            set text [expr {[llength $names] ? "labels [join $names {, }]" : "no label"}]
            lappend failures "li1 pin [box_text $box] has $text"
            continue
        }
        set port [lindex $names 0]
        if {$port ni $signals} {
            continue
        }
        dict incr pinned $port

        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lassign [grid_index $x $column_first $column_pitch] column column_x
        lassign [grid_index $y $track_first $track_pitch] track track_y
        if {$column < 0 || $column_x > $width || $track < 0 || $track >= $track_count} {
            lappend failures "pin $port centre ([um $x], [um $y]) lies outside the cell's track grid"
        } elseif {![near $x $column_x] || ![near $y $track_y]} {
            lappend failures "pin $port centre ([um $x], [um $y]) is off the track grid,\
                nearest crossing ([um $column_x], [um $track_y])"
        }
    }

    # signal labels off any pin
    foreach label $labels {
        lassign $label layer text x y
        if {$text ni $signals || $layer ni $li1_label_layers} {
            continue
        }
        set on_pin 0
        foreach box $pin_boxes {
            lassign $box x1 y1 x2 y2
            if {$x >= $x1 - $tolerance && $x <= $x2 + $tolerance && $y >= $y1 - $tolerance && $y <= $y2 + $tolerance} {
                set on_pin 1
            }
        }
        if {!$on_pin} {
            lappend failures "label $text on $layer at ([um $x], [um $y]) lies on no li1 pin"
        }
    }

    # one pin a signal port
    foreach port $signals {
        set count [expr {[dict exists $pinned $port] ? [dict get $pinned $port] : 0}]
        if {$count == 0} {
            lappend failures "port $port has no li1 pin"
        } elseif {$count > 1} {
            lappend failures "port $port has $count li1 pins"
        }
    }
    return $failures
}

proc omdcvs::check::below {value limit} {
    return [expr {$value < $limit * (1.0 - 1e-6)}]
}

proc omdcvs::check::sizing_table {args} {
    set options [omdcvs::parse_options omdcvs::check::sizing_table $args {table cells}]
    set table [expr {[dict exists $options table] ? [dict get $options table] : $::omdcvs::sizing::table}]
    set cells [expr {[dict exists $options cells] ? [dict get $options cells] : $::omdcvs::topology::cells}]
    namespace upvar ::omdcvs::sizing models models role_models role_models w_min w_min l_min l_min \
        keeper_l_min keeper_l_min
    set failures {}

    # entries
    dict for {name drives} $table {
        if {![dict exists $cells $name]} {
            lappend failures "the sizing table has cell $name, which the topology does not define"
            continue
        }
        set topology [dict get $cells $name]
        set known_drives [dict get $topology drives]
        if {[llength $known_drives] == 0} {
            set known_drives [list {}]
        }
        set devices [dict get $topology devices]
        dict for {drive entries} $drives {
            set cellname [omdcvs::topology::cell_name $name $drive]
            if {$drive ni $known_drives} {
                lappend failures "the sizing table has drive \"$drive\" of $name, which the topology does not list"
                continue
            }
            dict for {device entry} $entries {
                set where "$cellname device $device"
                if {![dict exists $devices $device]} {
                    lappend failures "$where is in the sizing table but not in the topology"
                    continue
                }
                set keys [lsort [dict keys $entry]]
                if {$keys ne {l model nf w}} {
                    lappend failures "$where has fields [join $keys {, }] where the table needs l, model, nf, w"
                    continue
                }
                dict with entry {}
                if {![is_number $w]} {
                    lappend failures "$where has W \"$w\", not a number"
                } elseif {[below $w $w_min]} {
                    lappend failures "$where has W $w um under the minimum $w_min um"
                }
                if {![is_number $l]} {
                    lappend failures "$where has L \"$l\", not a number"
                } elseif {[below $l $l_min]} {
                    lappend failures "$where has L $l um under the minimum $l_min um"
                }
                if {![string is digit -strict $nf] || [scan $nf %d] < 1} {
                    lappend failures "$where has nf \"$nf\", not a positive integer"
                }
                if {![dict exists $models $model]} {
                    lappend failures "$where has model kind \"$model\", not one of [join [dict keys $models] {, }]"
                }
                set role [dict get $devices $device role]
                if {$role eq "keeper" && [is_number $l] && [below $l $keeper_l_min]} {
                    lappend failures "$where is a keeper of L $l um under the keeper minimum $keeper_l_min um"
                }
                if {![dict exists $role_models $role]} {
                    lappend failures "$where has role \"$role\", which maps to no model kind"
                } elseif {[dict get $role_models $role] ne $model} {
                    lappend failures "$where is a $model, where its role $role takes a [dict get $role_models $role]"
                }
            }
        }
    }

    # topology devices without entries
    dict for {name topology} $cells {
        set devices [dict get $topology devices]
        if {[dict size $devices] == 0} {
            continue
        }
        set drives [dict get $topology drives]
        if {[llength $drives] == 0} {
            set drives [list {}]
        }
        foreach drive $drives {
            set cellname [omdcvs::topology::cell_name $name $drive]
            if {![dict exists $table $name $drive]} {
                lappend failures "$cellname has devices but no sizing table entry"
                continue
            }
            foreach device [dict keys $devices] {
                if {![dict exists $table $name $drive $device]} {
                    lappend failures "$cellname device $device has no sizing table entry"
                }
            }
        }
    }
    return $failures
}

proc omdcvs::check::mag_property {text key} {
    foreach line [split $text \n] {
        if {[string match "string $key *" $line]} {
            return [string range $line [string length "string $key "] end]
        }
    }
    return {}
}

proc omdcvs::check::sizing_layout {cellname celldir args} {
    set options [omdcvs::parse_options omdcvs::check::sizing_layout $args {table}]
    set table [expr {[dict exists $options table] ? [dict get $options table] : $::omdcvs::sizing::table}]
    lassign [omdcvs::topology::parse_name $cellname] name drive
    set expected [expr {[dict exists $table $name $drive] ? [dict get $table $name $drive] : {}}]
    set failures {}

    set path [file join $celldir $cellname.mag]
    if {![file isfile $path]} {
        error "no layout $path"
    }
    set text [omdcvs::read_file $path]
    if {![string match "magic\n*" $text]} {
        error "$path is not a Magic layout"
    }

    # gencell uses
    set used [dict create]
    foreach {- def device} [regexp -all -line -inline {^use\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string match sky130_fd_pr__* $def]} {
            continue
        }
        if {[dict exists $used $device]} {
            lappend failures "$cellname.mag uses device name $device twice"
            continue
        }
        dict set used $device $def
        if {![dict exists $expected $device]} {
            lappend failures "device $device ($def) in $cellname.mag has no sizing table entry"
            continue
        }
        set entry [dict get $expected $device]
        set subcell [file join $celldir $def.mag]
        if {![file isfile $subcell]} {
            lappend failures "device $device: its cell $def.mag is missing from $celldir"
            continue
        }
        set subtext [omdcvs::read_file $subcell]

        set gencell [mag_property $subtext gencell]
        if {[catch {omdcvs::sizing::model [dict get $entry model]} model]} {
            lappend failures "device $device: $model"
        } elseif {$gencell ne $model} {
            if {$gencell eq ""} {
                set gencell "cell without a gencell property"
            }
            lappend failures "device $device is a $gencell where the sizing table has $model"
        }

        set parameters [mag_property $subtext parameters]
        if {[catch {dict size $parameters}] || [dict size $parameters] == 0} {
            lappend failures "device $device: $def.mag has no readable parameters property"
            continue
        }
        foreach key {w l nf} {
            set want [dict get $entry $key]
            if {![dict exists $parameters $key]} {
                lappend failures "device $device: $def.mag has no $key where the sizing table has $want"
                continue
            }
            set have [dict get $parameters $key]
            if {![is_number $have] || ![is_number $want]
                    || abs([scan $have %f] - [scan $want %f]) > 1e-6 * abs([scan $want %f])} {
                lappend failures "device $device: $def.mag has $key $have where the sizing table has $want"
            }
        }
    }

    # table devices without a use
    foreach device [dict keys $expected] {
        if {![dict exists $used $device]} {
            lappend failures "device $device of the sizing table has no use in $cellname.mag"
        }
    }
    return $failures
}

proc omdcvs::check::main {arguments} {
    if {[llength $arguments] != 3} {
        puts stderr "usage: tclsh check.tcl CELL LAYERS CELLDIR"
        return 1
    }
    lassign $arguments cellname path celldir
    set failures {}

    if {[catch {read_layers $path} layers]} {
        lappend failures "layer dump: $layers"
        set layers {}
    }
    set checks [list \
        template {template $cellname $layers} \
        pins {pins $cellname $layers} \
        "sizing table" {sizing_table} \
        "sizing layout" {sizing_layout $cellname $celldir}]
    foreach {check script} $checks {
        if {$layers eq "" && $check in {template pins}} {
            lappend failures "$check check did not run without a layer dump"
            continue
        }
        if {[catch $script found]} {
            lappend failures "$check check stopped: $found"
            continue
        }
        foreach failure $found {
            lappend failures "$check: $failure"
        }
    }

    foreach failure $failures {
        puts "$cellname: $failure"
    }
    set count [llength $failures]
    puts "$cellname: [expr {[llength $checks] / 2}] checks, $count [expr {$count == 1 ? "failure" : "failures"}]"
    return [expr {[llength $failures] > 0}]
}

# The package sources this file again while main loads it, so main starts
# only once.
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]
        && ![info exists ::omdcvs::check::started]} {
    set ::omdcvs::check::started 1
    set ::auto_path [linsert $::auto_path 0 [file dirname [file normalize [info script]]]]
    if {[catch {package require omdcvs} message]} {
        puts stderr "check.tcl: cannot load the omdcvs package: $message"
        exit 1
    }
    exit [omdcvs::check::main $::argv]
}
