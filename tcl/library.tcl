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
        lassign $inputs cellname result
        lassign [omdcvs::topology::parse_name $cellname] name drive
        set specify {}
        if {$result ne ""} {
            set specify [omdcvs::characterise::specify [omdcvs::read_file $result]]
        }
        omdcvs::write_atomic $out [omdcvs::verilog::model $name $drive $specify]
    }
    characterise {
        lassign $inputs cellname corner
        lassign [omdcvs::topology::parse_name $cellname] name drive
        set corners [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]
        if {![dict exists $corners $corner]} {
            error "unknown corner \"$corner\": the limits file has [join [dict keys $corners] {, }]"
        }
        set folder [file join build char $cellname]
        file mkdir $folder
        set netlist [file normalize [file join build extracted $cellname.spice]]
        if {![file isfile $netlist]} {
            error "no extracted netlist $netlist"
        }
        set result [omdcvs::characterise::cell $name $drive $netlist [dict get $corners $corner] $folder]
        omdcvs::write_atomic $out $result\n
    }
    datasheet {
        set cellname [lindex $inputs 0]
        lassign [omdcvs::topology::parse_name $cellname] name drive
        set results [dict create]
        foreach corner [dict keys [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]] {
            dict set results $corner [omdcvs::read_file build/char/$cellname.$corner.result]
        }
        omdcvs::write_atomic $out [omdcvs::datasheet::cell $name $drive [omdcvs::lef::area build/cells/$cellname.lef] $results \
            "the characterisation that make views runs"]\n
    }
    liberty {
        set corner [lindex $inputs 0]
        set corners [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]
        set groups {}
        foreach cellname [lrange $inputs 1 end] {
            lassign [omdcvs::topology::parse_name $cellname] name drive
            set result [omdcvs::characterise::no_arcs]
            if {[omdcvs::characterise::has_logic $name]} {
                set result [omdcvs::read_file build/char/$cellname.$corner.result]
            }
            lappend groups [omdcvs::characterise::liberty_cell $name $drive [omdcvs::lef::area build/cells/$cellname.lef] $result]
        }
        omdcvs::write_atomic $out [omdcvs::characterise::liberty [dict get $corners $corner] $groups]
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
        puts stderr "unknown view \"$view\": expected lef, site, tracks, cdl, verilog, models, characterise or liberty"
        exit 1
    }
}
