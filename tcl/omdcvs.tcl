namespace eval omdcvs {
    variable home [file dirname [file normalize [info script]]]
    namespace export cell views library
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

proc omdcvs::views {cellname args} {
    set options [parse_options omdcvs::views $args {corners out}]
    omdcvs::topology::parse_name $cellname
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
    # file's order, whatever order the user gives.
    set corners [lmap corner [dict keys $known] {expr {$corner in $asked ? $corner : [continue]}}]
    return [write_views omdcvs::views [list $cellname] [lmap corner $corners {dict get $known $corner}] $outdir]
}

# The views of several drawn cells, characterised in one pool. The cells
# are extracted by signoff from a configuration in a run folder, so that
# the netlist is the one that signoff simulates again. No view is moved
# into place before every view of every cell is written.
proc omdcvs::write_views {command cellnames corners outdir} {
    set run [file join $outdir .views.[pid]]
    file delete -force $run
    file mkdir $run
    try {
        # abstracts
        set areas [dict create]
        set logic {}
        foreach cellname $cellnames {
            session::keep {
                omdcvs::lef::write_cell $cellname $outdir
            }
            file rename -force [file join $outdir $cellname.lef] [file join $run $cellname.lef]
            dict set areas $cellname [omdcvs::lef::area [file join $run $cellname.lef]]
            if {[omdcvs::characterise::has_logic [lindex [omdcvs::topology::parse_name $cellname] 0]]} {
                lappend logic $cellname
            }
        }

        # extraction
        if {[llength $logic] > 0} {
            set lines [list "kind = \"cells\"" "kit = \"sky130\"" "\[library\]" \
                "cells = \[[join [lmap cellname $logic {string cat \" $cellname \"}] {, }]\]" \
                "layout = \"[file join $outdir {{cell}.mag}]\"" "mag_path = \[\"$outdir\"\]" \
                "schematic = \"[file join $outdir {{cell}.cdl}]\""]
            write_atomic [file join $run extract.toml] [join $lines \n]\n
            if {[catch {exec sh -c {cd "$1" && shift && exec signoff extract extract.toml "$@"} sh $run {*}$logic 2>@1} message]} {
                error "$command: signoff extract of [join $logic {, }] failed: $message"
            }
        }

        # characterisation, every cell and corner in one pool
        set jobs {}
        foreach cellname $logic {
            set netlist [file join $run build extracted $cellname.spice]
            if {![file isfile $netlist]} {
                error "$command: signoff extract wrote no $netlist"
            }
            lassign [omdcvs::topology::parse_name $cellname] name drive
            foreach corner $corners {
                lappend jobs [list $name $drive $netlist $corner [file join $run char $cellname]]
            }
        }
        set results [dict create]
        foreach job $jobs result [omdcvs::characterise::cells $jobs] {
            lassign $job name drive netlist corner
            dict set results [omdcvs::topology::cell_name $name $drive] [dict get $corner name] $result
        }

        # Liberty, model and datasheet
        foreach cellname $cellnames {
            lassign [omdcvs::topology::parse_name $cellname] name drive
            set area [dict get $areas $cellname]
            set specify {}
            foreach corner $corners {
                set result [omdcvs::characterise::no_arcs]
                if {$cellname in $logic} {
                    set result [dict get $results $cellname [dict get $corner name]]
                }
                write_atomic [file join $run ${cellname}__[dict get $corner name].lib] \
                    [omdcvs::characterise::liberty $corner [list [omdcvs::characterise::liberty_cell $name $drive $area $result]]]
            }
            if {$cellname in $logic} {
                set specify [omdcvs::characterise::specify [dict get $results $cellname [dict get [lindex $corners 0] name]]]
                write_atomic [file join $run $cellname.rst] \
                    [omdcvs::datasheet::cell $name $drive $area [dict get $results $cellname] "omdcvs::views $cellname"]\n
            }
            write_atomic [file join $run $cellname.v] [omdcvs::verilog::model $name $drive $specify]
        }

        # into place only once every view is written
        set written {}
        foreach cellname $cellnames {
            foreach path [glob -directory $run -types f $cellname.* ${cellname}__*] {
                file rename -force $path [file join $outdir [file tail $path]]
                lappend written [file tail $path]
            }
        }
    } finally {
        file delete -force $run
    }
    return [lsort $written]
}

# every cell of the release, by name and drive
proc omdcvs::release_cells {} {
    set cellnames {}
    foreach name [omdcvs::topology::names] {
        set drives [dict get [omdcvs::topology::cell $name] drives]
        foreach drive [expr {[llength $drives] ? $drives : {{}}}] {
            lappend cellnames [omdcvs::topology::cell_name $name $drive]
        }
    }
    return $cellnames
}

# The view files of a cell at the corners given.
proc omdcvs::view_files {cellname corners} {
    set files [list $cellname.lef $cellname.v]
    foreach corner $corners {
        lappend files ${cellname}__$corner.lib
    }
    if {[omdcvs::characterise::has_logic [lindex [omdcvs::topology::parse_name $cellname] 0]]} {
        lappend files $cellname.rst
    }
    return $files
}

# The cells whose views are missing in the folder, or older than their
# layout, or whose Liberty this package would not write as it stands.
proc omdcvs::stale_views {folder cellnames corners} {
    set stale {}
    foreach cellname $cellnames {
        set layout [file mtime [file join $folder $cellname.mag]]
        foreach file [view_files $cellname [dict keys $corners]] {
            set path [file join $folder $file]
            if {![file isfile $path] || [file mtime $path] < $layout} {
                lappend stale $cellname
                break
            }
        }
        if {$cellname in $stale} {
            continue
        }
        dict for {corner values} $corners {
            set text [read_file [file join $folder ${cellname}__$corner.lib]]
            set group [omdcvs::characterise::cell_group $text $cellname]
            if {$group eq "" || [omdcvs::characterise::liberty $values [list $group]] ne $text} {
                lappend stale $cellname
                break
            }
        }
    }
    return $stale
}

# The release folder: merged LEF, site LEF and tracks file, CDL, Verilog,
# one Liberty file per corner, datasheets and GDS, from the cells and
# views in the -from folder. Cells and views that are missing there, or
# stale, are made first, in that folder.
proc omdcvs::library {args} {
    set options [parse_options omdcvs::library $args {out from}]
    if {![dict exists $options out]} {
        error "omdcvs::library: give the release folder with -out DIR"
    }
    set from [output_folder omdcvs::library [expr {[dict exists $options from] ? [dict get $options from] : [pwd]}]]
    set out [output_folder omdcvs::library [dict get $options out]]
    set corners [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]
    set cellnames [release_cells]

    # cells not drawn yet
    foreach cellname $cellnames {
        if {![file isfile [file join $from $cellname.mag]] || ![file isfile [file join $from $cellname.cdl]]} {
            build_cell $cellname $from
        }
    }

    # views missing or stale
    set stale [stale_views $from $cellnames $corners]
    if {[llength $stale] > 0} {
        write_views omdcvs::library $stale [dict values $corners] $from
    }

    # every file's text first, so that a failure replaces nothing
    set texts [dict create]
    dict set texts lef/omdcvs.lef [omdcvs::lef::merge [lmap cellname $cellnames {file join $from $cellname.lef}]]
    dict set texts lef/omdcvs_site.lef [omdcvs::lef::site]
    dict set texts omdcvs.tracks [omdcvs::lef::tracks]
    set text "* omdcvs schematics, written by omdcvs::cdl from the sizing table and topology\n"
    foreach cellname $cellnames {
        append text \n [read_file [file join $from $cellname.cdl]]
    }
    dict set texts cdl/omdcvs.cdl $text
    set text "// omdcvs behavioural models, written by omdcvs::verilog from the topology\n"
    foreach cellname $cellnames {
        append text \n [read_file [file join $from $cellname.v]]
    }
    dict set texts verilog/omdcvs.v $text
    dict for {corner values} $corners {
        set groups [lmap cellname $cellnames {
            set group [omdcvs::characterise::cell_group [read_file [file join $from ${cellname}__$corner.lib]] $cellname]
            if {$group eq ""} {
                error "omdcvs::library: ${cellname}__$corner.lib in $from holds no group of $cellname"
            }
            set group
        }]
        dict set texts omdcvs__$corner.lib [omdcvs::characterise::liberty $values $groups]
    }
    foreach cellname $cellnames {
        if {[file isfile [file join $from $cellname.rst]]} {
            dict set texts datasheets/$cellname.rst [read_file [file join $from $cellname.rst]]
        }
    }

    dict for {file text} $texts {
        file mkdir [file dirname [file join $out $file]]
        write_atomic [file join $out $file] $text
    }
    foreach cellname $cellnames {
        write_gds $cellname $from [file join $out gds]
        dict set texts gds/$cellname.gds {}
    }
    return [lsort [dict keys $texts]]
}

# a cell drawn by its full name, for make and omdcvs::library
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
proc omdcvs::write_gds {cellname celldir gdsdir} {
    set celldir [file normalize $celldir]
    set gdsdir [file normalize $gdsdir]
    file mkdir $gdsdir
    session::keep {
        set staging .$cellname.gds.[pid]
        cd $celldir
        file delete -force $staging
        file mkdir $staging
        try {
            load $cellname
            gds write [file join $staging $cellname.gds]
            file rename -force [file join $staging $cellname.gds] [file join $gdsdir $cellname.gds]
        } finally {
            file delete -force $staging
        }
    }
}

package provide omdcvs 0.1
