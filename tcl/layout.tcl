namespace eval omdcvs::layout {
    variable scale 200
    variable timestamp 1700000000
    variable placed {}
    variable cell {}
    variable cellname {}
}

proc omdcvs::layout::iu {um} {
    variable scale
    return [expr {int(round($um * $scale))}]
}

proc omdcvs::layout::rect {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

proc omdcvs::layout::begin {cellname} {
    variable placed
    set placed {}
    if {[cellname list exists $cellname] ne "0"} {
        cellname delete $cellname
    }
    cellname create $cellname
    load $cellname -silent
    box values 0 0 0 0
}

# frame: rails, wells, implants and the cell's outline
proc omdcvs::layout::frame {width {inverted 0}} {
    namespace upvar ::omdcvs::template height height rail_width rail_width \
        rail_li_width rail_li_width nwell_edge edge nwell_overhang overhang \
        site_width site_width

    set half [expr {$rail_width / 2.0}]
    set li_half [expr {$rail_li_width / 2.0}]
    foreach y [list 0.0 $height] {
        rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        rect locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        set sites [expr {int(round($width / $site_width))}]
        for {set i 0} {$i < $sites} {incr i} {
            set x [omdcvs::template::column_x $i]
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    rect nwell [expr {-$overhang}] $edge [expr {$width + $overhang}] [omdcvs::template::nwell_top]
    rect pwell 0 0 $width $edge

    set band $::omdcvs::template::implant_overhang
    set gap $::omdcvs::template::tap_implant_gap
    set bottom [expr {-$band}]
    set top [expr {$height + $band}]
    if {$inverted} {
        hints NSDM [implant_boxes $width $bottom $band [expr {$edge + $gap}] [expr {$height - $band}]]
        hints PSDM [implant_boxes $width $band [expr {$edge - $gap}] [expr {$height - $band}] $top]
    } else {
        hints NSDM [implant_boxes $width $bottom $edge]
        hints PSDM [implant_boxes $width $edge $top]
    }

    property FIXED_BBOX [list 0 0 [iu $width] [iu $height]]
    property LEFsite $::omdcvs::template::site_name
    property LEFsymmetry "X Y"
}

proc omdcvs::layout::implant_boxes {width args} {
    set boxes {}
    foreach {y1 y2} $args {
        lappend boxes 0 [iu $y1] [iu $width] [iu $y2]
    }
    return $boxes
}

# Magic takes a mask hint's coordinates as separate arguments in the
# current units, and keeps none from a single list.
proc omdcvs::layout::hints {layer boxes} {
    property MASKHINTS_$layer {*}$boxes
}

proc omdcvs::layout::port_label {name layer x1 y1 x2 y2 index class use} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

proc omdcvs::layout::port_index {name} {
    variable cell
    return [expr {[lsearch -exact [omdcvs::topology::ports $cell] $name] + 1}]
}

proc omdcvs::layout::supply_labels {width} {
    set height $::omdcvs::template::height
    set x [omdcvs::template::column_x 0]
    port_label VPWR metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] [port_index VPWR] bidirectional power
    port_label VGND metal1 0 -0.24 $width 0.24 [port_index VGND] bidirectional ground
    port_label VPB nwell [expr {$x - 0.085}] [expr {$height - 0.085}] [expr {$x + 0.085}] [expr {$height + 0.085}] \
        [port_index VPB] bidirectional power
    port_label VNB pwell [expr {$x - 0.085}] 0.0 [expr {$x + 0.085}] 0.085 [port_index VNB] bidirectional ground
}

proc omdcvs::layout::signal_pin {name column track} {
    variable cell
    set direction [dict get [omdcvs::topology::cell $cell] ports $name]
    set x [omdcvs::template::column_x $column]
    set y [omdcvs::template::track_y $track]
    port_label $name locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] \
        [port_index $name] $direction signal
}

# Place one gencell device so that its channel is centred on x and its
# diffusion starts at y, then read its parameters back: gencell raises a W
# under the device's minimum with only a message, so any difference stops
# here. The template draws the wells, so the device draws none.
proc omdcvs::layout::device {name size x y args} {
    variable placed
    variable cellname
    set model [omdcvs::sizing::model [dict get $size model]]
    set requested [list w [dict get $size w] l [dict get $size l] nf [dict get $size nf]]

    load $cellname
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$requested guard 0 full_metal 0 \
        viasrc 0 viadrn 0 viagate 0 dev_sub_type {} {*}$args
    set def [instance list celldef $name]
    if {$def eq ""} {
        error "device $name of $cellname: gencell placed no instance of $model"
    }

    set parameters [cellname list property $def parameters]
    foreach {key value} $requested {
        if {![dict exists $parameters $key]} {
            error "device $name of $cellname: gencell gave no $key where the sizing table has $value"
        }
        if {abs([dict get $parameters $key] - $value) > 1e-6} {
            error "device $name of $cellname: gencell gave $key [dict get $parameters $key] where the sizing table has $value"
        }
    }

    lassign [extent $def nmos,pmos,pmoshvt] x1 y1 x2 y2
    lassign [extent $def *] left bottom
    load $cellname
    select cell $name
    shift [expr {[iu $x] - ($x1 + $x2) / 2 + $left}] [expr {[iu $y] - $y1 + $bottom}]
    select clear
    lappend placed $name $def
    return $def
}

proc omdcvs::layout::shift {dx dy} {
    foreach {distance positive negative} [list $dx e w $dy n s] {
        if {$distance > 0} {
            move $positive $distance
        } elseif {$distance < 0} {
            move $negative [expr {-$distance}]
        }
    }
}

proc omdcvs::layout::extent {def layers} {
    load $def
    if {$layers eq "*"} {
        select top cell
        set extent [box values]
    } else {
        box values -100000 -100000 100000 100000
        select clear
        select area $layers
        set extent [select bbox]
    }
    select clear
    return $extent
}

# Magic splits a file path at a space when it saves, so the cells are
# written from inside the output folder into a staging folder of a bare
# name.
proc omdcvs::layout::finish {outdir} {
    variable placed
    variable cellname
    load $cellname
    select top cell
    select clear

    set defs [concat [lsort -unique [dict values $placed]] [list $cellname]]
    set staging .$cellname.[pid]
    set here [pwd]
    cd $outdir
    file delete -force $staging
    file mkdir $staging
    try {
        foreach def $defs {
            cellname filepath $def $staging
            writeall force $def
        }

        # Cells that share a device write the same gencell file, so every
        # timestamp is made one constant: otherwise the last writer's time
        # differs from the one its other parents recorded, and Magic
        # reports a mismatch on every load.
        foreach def $defs {
            set path [file join $staging $def.mag]
            regsub -all -line {^timestamp [0-9]+$} [omdcvs::read_file $path] "timestamp $omdcvs::layout::timestamp" text
            omdcvs::write_atomic $path $text
            file rename -force $path $def.mag
        }
        foreach def $defs {
            cellname filepath $def $outdir
        }
    } finally {
        file delete -force $staging
        cd $here
    }
}

proc omdcvs::layout::draw {name drive outdir} {
    variable cell
    variable cellname
    set cell $name
    set cellname [omdcvs::topology::cell_name $name $drive]
    begin $cellname
    if {[dict exists [omdcvs::topology::cell $name] placement]} {
        draw_placed $name $drive
    } else {
        draw_$name $drive
    }
    finish $outdir
}

# A cell drawn from its placement: the devices, the li1 that carries each
# contact onto the routing tracks, the diffusion between contacts of one
# net, the shared gate columns and the routed wires.
proc omdcvs::layout::draw_placed {name drive} {
    set plan [omdcvs::place::plan $name $drive]
    set topology [omdcvs::topology::cell $name]
    set sizes [omdcvs::sizing::devices $name $drive]
    set width [dict get $plan width]
    set signals [omdcvs::topology::signal_ports $name]
    set routed [omdcvs::place::route $plan $signals]

    frame $width
    dict for {device shape} [dict get $plan shapes] {
        device $device [dict get $sizes $device] [dict get $shape x] [dict get $shape y] {*}[dict get $shape args]
    }

    # contacts onto their tracks
    dict for {key contact} [dict get $plan contacts] {
        set x [omdcvs::place::x [dict get $contact column]]
        set tracks [dict get $contact tracks]
        rect locali [expr {$x - 0.085}] [expr {[omdcvs::template::track_y [lindex $tracks 0]] - 0.085}] \
            [expr {$x + 0.085}] [expr {[omdcvs::template::track_y [lindex $tracks end]] + 0.085}]
    }

    # diffusion between contacts of one net
    foreach bridge [dict get $plan bridges] {
        lassign $bridge x1 x2 row bottom w
        rect [expr {$row eq "p" ? "pdiff" : "ndiff"}] $x1 $bottom $x2 [expr {$bottom + $w}]
    }

    # shared gate columns
    foreach column [dict get $plan poly] {
        lassign $column x track low high
        set y [omdcvs::template::track_y $track]
        set bottom [expr {$low eq "" ? $y : $low}]
        set top [expr {$high eq "" ? $y : $high}]

        # The column is as narrow as the shortest gate, whatever the L of
        # its devices: as wide as a keeper's gate it would reach the gate
        # contacts of the columns beside it.
        set half [expr {$omdcvs::sizing::l_min / 2.0}]
        rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
        rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    dict for {net route} [dict get $routed routes] {
        wires $route
    }
    dict for {net trunk} [dict get $plan trunks] {
        lassign $trunk layer track
        lassign [dict get $routed trunks $net] first last
        set y [omdcvs::template::track_y $track]
        set half [expr {$layer eq "met1" ? 0.07 : 0.085}]
        rect [dict get {li1 locali met1 metal1} $layer] [expr {[omdcvs::place::x $first] - $half}] [expr {$y - $half}] \
            [expr {[omdcvs::place::x $last] + $half}] [expr {$y + $half}]
    }

    supply_labels $width
    dict for {net place} [dict get $routed pins] {
        lassign $place i j
        set direction [dict get $topology ports $net]
        set x [omdcvs::place::x $i]
        set y [omdcvs::template::track_y $j]

        # A pin on a gate contact lies on the device's own li1, so li1 is
        # drawn under the label in the top cell too, where Magic looks for it.
        rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        port_label $net locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}] \
            [port_index $net] $direction signal
    }

    # dynamic nodes are labelled, because a bench under a layout fault can
    # probe only labelled nets
    if {[dict exists $topology dynamic]} {
        foreach net [dict get $topology dynamic] {
            set vias [expr {[dict exists $routed routes $net] ? [dict get $routed routes $net vias] : {}}]
            set spot {}
            dict for {key contact} [dict get $plan contacts] {
                if {[dict get $contact net] ne $net || [dict get $contact row] ne "n"} {
                    continue
                }
                set column [dict get $contact column]
                foreach track [dict get $contact tracks] {
                    if {[list $column $track] ni $vias} {
                        set spot [list [omdcvs::place::x $column] [omdcvs::template::track_y $track]]
                        break
                    }
                }
                if {$spot ne ""} {
                    break
                }
            }
            if {$spot eq ""} {
                error "dynamic node $net of $name has no nfet contact free of mcons to label"
            }
            lassign $spot x y
            box values [iu [expr {$x - 0.085}]] [iu [expr {$y - 0.085}]] [iu [expr {$x + 0.085}]] [iu [expr {$y + 0.085}]]
            label $net c locali
        }
    }
    property LEFclass CORE
}

# One net's routed nodes, wires and mcons. Shapes of one net that stand
# closer than the spacing rule are joined, because the rule holds inside a
# net too.
proc omdcvs::layout::wires {route} {
    set widths {li1 0.17 met1 0.14}
    set spacings {li1 0.17 met1 0.14}
    set shapes {li1 {} met1 {}}
    foreach point [dict get $route points] {
        lassign $point layer i j
        set half [expr {[dict get $widths $layer] / 2.0}]
        set x [omdcvs::place::x $i]
        set y [omdcvs::template::track_y $j]
        dict lappend shapes $layer [list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    foreach wire [dict get $route wires] {
        lassign $wire layer i1 j1 i2 j2
        set half [expr {[dict get $widths $layer] / 2.0}]
        set x1 [omdcvs::place::x [expr {min($i1, $i2)}]]
        set x2 [omdcvs::place::x [expr {max($i1, $i2)}]]
        set y1 [omdcvs::template::track_y [expr {min($j1, $j2)}]]
        set y2 [omdcvs::template::track_y [expr {max($j1, $j2)}]]
        dict lappend shapes $layer [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]]
    }

    # mcon with its met1 landing, longer along x
    set cuts {}
    foreach via [dict get $route vias] {
        lassign $via i j
        set x [omdcvs::place::x $i]
        set y [omdcvs::template::track_y $j]
        dict lappend shapes li1 [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
        dict lappend shapes met1 [list [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]]
        lappend cuts [list [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]]
    }

    foreach {layer type} {li1 locali met1 metal1} {
        set boxes [dict get $shapes $layer]
        foreach box [concat $boxes [omdcvs::place::close_gaps $boxes [dict get $spacings $layer]]] {
            rect $type {*}$box
        }
    }
    foreach cut $cuts {
        rect viali {*}$cut
    }
}

proc omdcvs::layout::draw_inv {drive} {
    set sizes [omdcvs::sizing::devices inv $drive]
    set n [dict get $sizes MN]
    set p [dict get $sizes MP]
    set width 1.38
    set gate 0.69
    set source 0.47
    set drain 0.91
    set n_bottom 0.52
    set p_bottom [expr {$::omdcvs::template::nwell_edge + 0.18}]
    set n_top [expr {$n_bottom + [dict get $n w]}]
    set p_top [expr {$p_bottom + [dict get $p w]}]

    frame $width
    device MN $n $gate $n_bottom topc 1 botc 0
    device MP $p $gate $p_bottom topc 0 botc 1

    # gate
    rect locali [expr {$gate - 0.085}] [expr {$n_top + 0.19}] [expr {$gate + 0.085}] [expr {$p_bottom - 0.235}]

    # sources to the rails
    rect locali [expr {$source - 0.085}] 0 [expr {$source + 0.085}] [expr {$n_bottom + 0.1}]
    rect locali [expr {$source - 0.085}] [expr {$p_top - 0.1}] [expr {$source + 0.085}] $::omdcvs::template::height

    # output, jogged right of the gate contacts onto a pin column
    set column [omdcvs::template::column_x 2]
    rect locali [expr {$drain - 0.085}] [expr {$n_bottom - 0.02}] [expr {$column + 0.085}] [expr {$n_top + 0.02}]
    rect locali [expr {$drain - 0.085}] [expr {$p_bottom - 0.02}] [expr {$column + 0.085}] [expr {$p_top + 0.02}]
    rect locali [expr {$column - 0.085}] [expr {$n_bottom - 0.02}] [expr {$column + 0.085}] [expr {$p_top + 0.02}]

    supply_labels $width
    signal_pin A 1 5
    signal_pin Y 2 5
    property LEFclass CORE
}

proc omdcvs::layout::tie {diffusion contact x1 y1 x2 y2 li_y1 li_y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.165}] [expr {min($li_y1, $y - 0.165)}] [expr {$x + 0.165}] [expr {max($li_y2, $y + 0.165)}]
}

# Each tie sits inside its inverted implant with the implant's 0.125 um
# enclosure, and is 0.41 um wide for the tap's 0.12 um enclosure of its contact.
proc omdcvs::layout::draw_tap {drive} {
    namespace upvar ::omdcvs::template height height nwell_edge edge \
        implant_overhang band tap_implant_gap gap
    set width 0.92
    set enclosure 0.125
    frame $width 1
    set p_bottom [expr {$band + $enclosure}]
    tie psubdiff psubdiffcont 0.255 $p_bottom 0.665 [expr {$p_bottom + 0.47}] 0 0
    tie nsubdiff nsubdiffcont 0.255 [expr {$edge + $gap + $enclosure}] 0.665 [expr {$height - $band - $enclosure}] \
        $height $height
    supply_labels $width
    property LEFclass "CORE WELLTAP"
}

proc omdcvs::layout::draw_fill {drive} {
    set width 0.46
    frame $width
    supply_labels $width
    property LEFclass "CORE SPACER"
}
