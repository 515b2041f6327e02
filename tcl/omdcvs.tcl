namespace eval omdcvs {
    variable home [file dirname [file normalize [info script]]]
    namespace export cell views
}

proc omdcvs::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc omdcvs::write_atomic {path text} {
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

foreach part {template sizing topology cdl lef check route place verilog characterise datasheet} {
    source [file join $omdcvs::home $part.tcl]
}
unset part
if {[info commands ::magic::gencell] ne ""} {
    source [file join $omdcvs::home session.tcl]
    source [file join $omdcvs::home layout.tcl]
}

proc omdcvs::parse_options {command arguments allowed} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs, got \"$arguments\""
    }
    set options [dict create]
    foreach {key value} $arguments {
        if {[string index $key 0] ne "-" || [string range $key 1 end] ni $allowed} {
            error "$command: unknown option \"$key\", expected one of -[join $allowed {, -}]"
        }
        dict set options [string range $key 1 end] $value
    }
    return $options
}

proc omdcvs::output_folder {command path} {
    set path [file normalize $path]
    if {[file exists $path] && ![file isdirectory $path]} {
        error "$command: -out \"$path\" is a file, not a folder"
    }
    if {[catch {file mkdir $path} message]} {
        error "$command: cannot create the -out folder \"$path\": $message"
    }
    set probe [file join $path .omdcvs_probe.[pid]]
    if {[catch {close [open $probe w]} message]} {
        error "$command: cannot write into the -out folder \"$path\": $message"
    }
    file delete $probe
    return $path
}

proc omdcvs::cell {name args} {
    set options [parse_options omdcvs::cell $args {drive out}]
    set topology [omdcvs::topology::cell $name]
    set drives [dict get $topology drives]
    set drive [expr {[dict exists $options drive] ? [dict get $options drive] : ""}]
    if {[llength $drives] == 0} {
        if {$drive ne ""} {
            error "omdcvs::cell: cell \"$name\" has one size and takes no -drive, got \"$drive\""
        }
    } elseif {$drive ni $drives} {
        error "omdcvs::cell: unknown drive \"$drive\" for cell \"$name\", expected one of [join $drives {, }]"
    }
    set outdir [output_folder omdcvs::cell [expr {[dict exists $options out] ? [dict get $options out] : [pwd]}]]

    set cellname [omdcvs::topology::cell_name $name $drive]
    set netlist [omdcvs::cdl::subcircuit $name $drive]
    if {[info commands ::omdcvs::layout::draw] eq ""} {
        error "omdcvs::cell: layouts are drawn inside Magic, started with the sky130A magicrc"
    }
    omdcvs::session::keep {
        omdcvs::layout::draw $name $drive $outdir
    }
    write_atomic [file join $outdir $cellname.cdl] $netlist
    return $cellname
}

# The cell is extracted by signoff from a configuration in a run folder so
# that the netlist is the one that signoff simulates again.
proc omdcvs::views {cellname args} {
    set options [parse_options omdcvs::views $args {corners out}]
    lassign [omdcvs::topology::parse_name $cellname] name drive
    set logic [omdcvs::characterise::has_logic $name]
    set outdir [output_folder omdcvs::views [expr {[dict exists $options out] ? [dict get $options out] : [pwd]}]]
    foreach suffix {mag cdl} {
        if {![file isfile [file join $outdir $cellname.$suffix]]} {
            error "omdcvs::views: no $cellname.$suffix in $outdir: draw the cell with omdcvs::cell first"
        }
    }
    set known [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]
    set asked [expr {[dict exists $options corners] ? [dict get $options corners] : [dict keys $known]}]
    foreach corner $asked {
        if {![dict exists $known $corner]} {
            error "omdcvs::views: unknown corner \"$corner\", expected one of [join [dict keys $known] {, }]"
        }
    }

    # The model's specify delays come from the first corner in the limits
    # file's order, as in make, whatever order the user gives.
    set corners [lmap corner [dict keys $known] {expr {$corner in $asked ? $corner : [continue]}}]

    set run [file join $outdir .$cellname.views.[pid]]
    file delete -force $run
    file mkdir $run
    try {
        # abstract
        session::keep {
            omdcvs::lef::write_cell $cellname $outdir
        }
        file rename -force [file join $outdir $cellname.lef] [file join $run $cellname.lef]
        set area [omdcvs::lef::area [file join $run $cellname.lef]]

        # extraction
        set lines [list "kind = \"cells\"" "kit = \"sky130\"" "\[library\]" "cells = \[\"$cellname\"\]" \
            "layout = \"[file join $outdir {{cell}.mag}]\"" "mag_path = \[\"$outdir\"\]" \
            "schematic = \"[file join $outdir {{cell}.cdl}]\""]
        write_atomic [file join $run extract.toml] [join $lines \n]\n
        if {[catch {exec sh -c {cd "$1" && exec signoff extract extract.toml "$2"} sh $run $cellname 2>@1} message]} {
            error "omdcvs::views: signoff extract of $cellname failed: $message"
        }
        set netlist [file join $run build extracted $cellname.spice]
        if {![file isfile $netlist]} {
            error "omdcvs::views: signoff extract wrote no $netlist"
        }

        # characterisation, Liberty, model and datasheet
        set results [dict create]
        foreach corner $corners {
            set result [omdcvs::characterise::no_arcs]
            if {$logic} {
                set result [omdcvs::characterise::cell $name $drive $netlist [dict get $known $corner] [file join $run char]]
            }
            dict set results $corner $result
            write_atomic [file join $run ${cellname}__$corner.lib] [omdcvs::characterise::liberty [dict get $known $corner] \
                [list [omdcvs::characterise::liberty_cell $name $drive $area $result]]]
        }
        set specify {}
        if {$logic} {
            set specify [omdcvs::characterise::specify [dict get $results [lindex $corners 0]]]
            write_atomic [file join $run $cellname.rst] \
                [omdcvs::datasheet::cell $name $drive $area $results "omdcvs::views $cellname"]\n
        }
        write_atomic [file join $run $cellname.v] [omdcvs::verilog::model $name $drive $specify]

        # into place only once every view is written
        set written {}
        foreach path [glob -directory $run -types f $cellname.* ${cellname}__*] {
            file rename -force $path [file join $outdir [file tail $path]]
            lappend written [file tail $path]
        }
    } finally {
        file delete -force $run
    }
    return [lsort $written]
}

# entry points for make, each run in its own Magic or tclsh process
proc omdcvs::build_cell {cellname outdir} {
    lassign [omdcvs::topology::parse_name $cellname] name drive
    if {$drive eq ""} {
        cell $name -out $outdir
    } else {
        cell $name -drive $drive -out $outdir
    }
}

# Magic splits paths at spaces, so it is handed bare names from inside the
# cell folder, and the GDS is moved to its folder afterwards.
proc omdcvs::build_abstract {cellname celldir gdsdir} {
    set celldir [file normalize $celldir]
    set gdsdir [file normalize $gdsdir]
    file mkdir $gdsdir
    session::keep {
        omdcvs::lef::write_cell $cellname $celldir
        set staging .$cellname.gds.[pid]
        cd $celldir
        file delete -force $staging
        file mkdir $staging
        try {
            gds write [file join $staging $cellname.gds]
            file rename -force [file join $staging $cellname.gds] [file join $gdsdir $cellname.gds]
        } finally {
            file delete -force $staging
        }
    }
}

package provide omdcvs 0.1
