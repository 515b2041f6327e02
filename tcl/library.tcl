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
    verilog {
        lassign [omdcvs::topology::parse_name [lindex $inputs 0]] name drive
        omdcvs::write_atomic $out [omdcvs::verilog::model $name $drive]
    }
    models {
        set text "// omdcvs behavioural models, written by omdcvs::verilog from the topology\n"
        foreach path [lrange $inputs 0 end] {
            append text \n [omdcvs::read_file $path]
        }
        omdcvs::write_atomic $out $text
    }
    cdl {
        set text "* omdcvs schematics, written by omdcvs::cdl from the sizing table and topology\n"
        foreach path $inputs {
            append text \n [omdcvs::read_file $path]
        }
        omdcvs::write_atomic $out $text
    }
    default {
        puts stderr "unknown view \"$view\": expected lef, site, tracks, cdl, verilog or models"
        exit 1
    }
}
