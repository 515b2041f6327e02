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
        file rename -force [file join $staging $cellname.lef] $target
    } finally {
        file delete -force $staging
        cd $here
    }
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
