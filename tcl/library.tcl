package require omdcvs

lassign $argv view out
set inputs [lrange $argv 2 end]
switch -- $view {
    lef {
        omdcvs::write_atomic $out [omdcvs::lef::merge $inputs]
    }
    site {
        omdcvs::write_atomic $out [omdcvs::lef::site]
    }
    tracks {
        omdcvs::write_atomic $out [omdcvs::lef::tracks]
    }
    cdl {
        set text "* omdcvs schematics, written by omdcvs::cdl from the sizing table and topology\n"
        foreach path $inputs {
            append text \n [omdcvs::read_file $path]
        }
        omdcvs::write_atomic $out $text
    }
    default {
        puts stderr "unknown view \"$view\": expected lef, site, tracks or cdl"
        exit 1
    }
}
