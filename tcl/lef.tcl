namespace eval omdcvs::lef {}

proc omdcvs::lef::site {} {
    namespace upvar ::omdcvs::template site_name name site_width width height height
    return [join [list \
        "VERSION 5.7 ;" \
        "BUSBITCHARS \"\[\]\" ;" \
        "DIVIDERCHAR \"/\" ;" \
        "" \
        "SITE $name" \
        "  SYMMETRY Y ;" \
        "  CLASS CORE ;" \
        [format "  SIZE %.3f BY %.3f ;" $width $height] \
        "END $name" \
        "" \
        "END LIBRARY"] \n]\n
}

proc omdcvs::lef::tracks {} {
    namespace upvar ::omdcvs::template column_first column_first column_pitch column_pitch \
        track_first track_first track_pitch track_pitch routing_tracks routing_tracks
    set lines [list [format "make_tracks li1 -x_offset %.2f -x_pitch %.2f -y_offset %.2f -y_pitch %.2f" \
        $column_first $column_pitch $track_first $track_pitch]]
    dict for {layer grid} $routing_tracks {
        lappend lines [format "make_tracks %s -x_offset %.2f -x_pitch %.2f -y_offset %.2f -y_pitch %.2f" \
            $layer {*}$grid]
    }
    return [join $lines \n]\n
}

# Magic writes every li1 shape of a port's net as its pin and the other
# shapes as they are under OBS, so the block's router reaches a pin wherever
# the cell's met1 leaves room. The cell is loaded and written from inside
# its folder under bare names, because Magic splits paths at spaces, and
# the abstract goes to the target path, never over the folder's own.
proc omdcvs::lef::write_cell {cellname celldir target} {
    set celldir [file normalize $celldir]
    set target [file normalize $target]
    set staging .$cellname.lef.[pid]
    set here [pwd]
    cd $celldir
    file delete -force $staging
    file mkdir $staging
    try {
        load $cellname
        lef write [file join $staging $cellname.lef]
        set path [file join $staging $cellname.lef]
        omdcvs::write_atomic $path [contact_obstructions [omdcvs::read_file $path] $cellname \
            [omdcvs::read_file $cellname.mag]]
        file rename -force $path $target
    } finally {
        file delete -force $staging
        cd $here
    }
}

# Magic writes no cut layer into an abstract, so the block's router could
# drop its own mcon on a pin's li1 beside one of the cell's and break
# mcon.2. Every mcon of the cell away from the rails goes under OBS.
proc omdcvs::lef::contact_obstructions {lef cellname mag} {
    if {![regexp {\nmagscale 1 2\n} $mag]} {
        error "layout of $cellname is not at magscale 1 2"
    }
    set rects {}
    set inside 0
    foreach line [split $mag \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set inside [expr {$layer eq "viali"}]
        } elseif {$inside && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            set y [expr {($y1 + $y2) / 400.0}]
            if {$y > $::omdcvs::template::rail_li_width && $y < $::omdcvs::template::height - $::omdcvs::template::rail_li_width} {
                lappend rects [format "        RECT %.3f %.3f %.3f %.3f ;" \
                    [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
            }
        }
    }
    if {[llength $rects] == 0} {
        return $lef
    }
    set block [join [concat [list "      LAYER mcon ;"] $rects] \n]
    if {[regexp {\n  OBS\n} $lef]} {
        set count [regsub {\n  OBS\n} $lef "\n  OBS\n[string map {\\ \\\\ & \\&} $block]\n" lef]
    } else {
        set count [regsub "\nEND $cellname\n" $lef "\n  OBS\n[string map {\\ \\\\ & \\&} $block]\n  END\nEND $cellname\n" lef]
    }
    if {$count != 1} {
        error "abstract of $cellname has no place for its mcon obstructions"
    }
    return $lef
}

proc omdcvs::lef::area {path} {
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+) ;} [omdcvs::read_file $path] -> width height]} {
        error "$path gives no SIZE of its macro"
    }
    return [expr {$width * $height}]
}

# merge cell abstracts into one library file, dropping each one's header
proc omdcvs::lef::merge {paths} {
    set body {}
    foreach path $paths {
        set text [omdcvs::read_file $path]
        set start [string first "MACRO " $text]
        set end [string last "END LIBRARY" $text]
        if {$start < 0 || $end < $start} {
            error "$path holds no MACRO before END LIBRARY"
        }
        append body [string trimright [string range $text $start [expr {$end - 1}]]] \n\n
    }
    return "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;\n\n${body}END LIBRARY\n"
}
