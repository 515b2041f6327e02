package require omdcvs

proc write_view {path text} {
    omdcvs::write_atomic $path $text
}

proc read_view {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

lassign $argv view out
set inputs [lrange $argv 2 end]
switch -- $view {
    lef {
        write_view $out [omdcvs::lef::merge $inputs]
    }
    site {
        write_view $out [omdcvs::lef::site]
    }
    tracks {
        write_view $out [omdcvs::lef::tracks]
    }
    cdl {
        set text "* omdcvs schematics, written by omdcvs::cdl from the sizing table and topology\n"
        foreach path $inputs {
            append text \n [read_view $path]
        }
        write_view $out $text
    }
    default {
        puts stderr "unknown view \"$view\": expected lef, site, tracks or cdl"
        exit 1
    }
}
