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

foreach part {template sizing topology cdl lef check route place width verilog characterise datasheet} {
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
        if {[dict exists $options [string range $key 1 end]]} {
            error "$command: $key is given twice"
        }
        dict set options [string range $key 1 end] $value
    }
    return $options
}

# A cell of the release by its full name, as name and drive.
proc omdcvs::release_cell {command cellname} {
    set cellnames [release_cells]
    if {$cellname ni $cellnames} {
        error "$command: unknown cell \"$cellname\", expected one of [join $cellnames {, }]"
    }
    return [omdcvs::topology::parse_name $cellname]
}

# A folder that is read and, where something is missing, written.
proc omdcvs::input_folder {command option path} {
    set path [file normalize $path]
    if {![file exists $path]} {
        error "$command: the $option folder \"$path\" does not exist"
    }
    if {![file isdirectory $path]} {
        error "$command: $option \"$path\" is a file, not a folder"
    }
    if {![file readable $path] || ![file executable $path]} {
        error "$command: cannot read the $option folder \"$path\""
    }
    return $path
}

proc omdcvs::say {command line} {
    omdcvs::characterise::say "$command: $line"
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
    if {$name ni [omdcvs::topology::names]} {
        error "omdcvs::cell: unknown cell \"$name\", expected one of [join [omdcvs::topology::names] {, }]"
    }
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
    set options [parse_options omdcvs::views $args {corners out config}]
    release_cell omdcvs::views $cellname
    set outdir [output_folder omdcvs::views [expr {[dict exists $options out] ? [dict get $options out] : [pwd]}]]
    foreach suffix {mag cdl} {
        if {![file isfile [file join $outdir $cellname.$suffix]]} {
            error "omdcvs::views: no $cellname.$suffix in $outdir: draw the cell with omdcvs::cell first"
        }
    }
    set known [omdcvs::characterise::corners [configuration omdcvs::views $options]]
    set asked [expr {[dict exists $options corners] ? [dict get $options corners] : [dict keys $known]}]
    if {[llength $asked] == 0} {
        error "omdcvs::views: -corners names no corner, expected some of [join [dict keys $known] {, }]"
    }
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
        set count [llength $cellnames]
        set number 0
        foreach cellname $cellnames {
            say $command "$cellname: cell [incr number] of $count, abstract"
            session::keep {
                omdcvs::lef::write_cell $cellname $outdir [file join $run $cellname.lef]
            }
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
            say $command "[join $logic {, }]: extraction"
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
        if {[llength $jobs] > 0} {
            say $command "characterisation of [llength $logic] cells at [llength $corners] corners"
        }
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
                    [omdcvs::characterise::liberty $cellname $corner [list [omdcvs::characterise::liberty_cell $name $drive $area [dict get $corner name] $result]]]
            }
            set first ""
            if {$cellname in $logic} {
                set first [dict get [lindex $corners 0] name]
                set specify [omdcvs::characterise::specify [dict get $results $cellname $first]]
                write_atomic [file join $run $cellname.rst] \
                    [omdcvs::datasheet::cell $name $drive $area [dict get $results $cellname] "omdcvs::views $cellname"]\n
            }
            write_atomic [file join $run $cellname.v] [omdcvs::verilog::model $name $drive $specify $first]
        }
        say $command "[join $cellnames {, }]: views written"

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
# layout, or whose Liberty this package would not write as it stands, or
# whose model and datasheet come from other corners than the library's:
# the model takes its delays from the first corner, and the datasheet has
# a section for each.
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
        if {[omdcvs::characterise::has_logic [lindex [omdcvs::topology::parse_name $cellname] 0]]} {
            set model [read_file [file join $folder $cellname.v]]
            set sheet [read_file [file join $folder $cellname.rst]]
            set first [lindex [dict keys $corners] 0]
            set whole [string match "*\n    // delays of the $first tables\n*" $model]
            foreach corner [dict keys $corners] {
                if {![regexp "\n$corner\n-+\n" $sheet]} {
                    set whole 0
                }
            }
            if {!$whole} {
                lappend stale $cellname
                continue
            }
        }
        dict for {corner values} $corners {
            set text [read_file [file join $folder ${cellname}__$corner.lib]]
            set group [omdcvs::characterise::cell_group $text $cellname]
            if {$group eq "" || [omdcvs::characterise::liberty $cellname $values [list $group]] ne $text} {
                lappend stale $cellname
                break
            }
        }
    }
    return $stale
}

# The signoff configuration whose corners a command serves, the
# specification's limits file unless -config names another.
proc omdcvs::configuration {command options} {
    if {![dict exists $options config]} {
        return [omdcvs::characterise::limits_file]
    }
    set path [file normalize [dict get $options config]]
    if {![file isfile $path]} {
        error "$command: -config \"[dict get $options config]\" is no file"
    }
    return $path
}

# The release folder: merged LEF, site LEF and tracks file, CDL, Verilog,
# one Liberty file per corner, datasheets and GDS, from the cells and
# views in the -from folder. Cells and views that are missing there, or
# stale, are made first, in that folder.
proc omdcvs::library {args} {
    set options [parse_options omdcvs::library $args {out from config}]
    if {![dict exists $options out]} {
        error "omdcvs::library: give the release folder with -out DIR"
    }
    set from [input_folder omdcvs::library -from [expr {[dict exists $options from] ? [dict get $options from] : [pwd]}]]
    set out [output_folder omdcvs::library [dict get $options out]]
    set corners [omdcvs::characterise::corners [configuration omdcvs::library $options]]
    set cellnames [release_cells]

    # cells not drawn yet
    set missing [lmap cellname $cellnames {
        expr {[file isfile [file join $from $cellname.mag]] && [file isfile [file join $from $cellname.cdl]] ? [continue] : $cellname}
    }]
    if {[llength $missing] > 0 && ![file writable $from]} {
        error "omdcvs::library: the -from folder \"$from\" lacks [join $missing {, }] and cannot be written"
    }
    set number 0
    foreach cellname $missing {
        say omdcvs::library "$cellname: cell [incr number] of [llength $missing] not drawn yet, drawing"
        build_cell $cellname $from
    }

    # views missing or stale
    set stale [stale_views $from $cellnames $corners]
    if {[llength $stale] > 0 && ![file writable $from]} {
        error "omdcvs::library: the views of [join $stale {, }] in the -from folder \"$from\" are missing or stale, and it cannot be written"
    }
    if {[llength $stale] > 0} {
        say omdcvs::library "views of [join $stale {, }] missing or stale, writing"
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
        dict set texts omdcvs__$corner.lib [omdcvs::characterise::liberty omdcvs $values $groups]
    }
    foreach cellname $cellnames {
        if {[file isfile [file join $from $cellname.rst]]} {
            dict set texts datasheets/$cellname.rst [read_file [file join $from $cellname.rst]]
        }
    }

    # the GDS into a staging folder, then every file into place
    set staging [file join $out .gds.[pid]]
    file delete -force $staging
    try {
        set number 0
        foreach cellname $cellnames {
            say omdcvs::library "$cellname: cell [incr number] of [llength $cellnames], GDS"
            write_gds $cellname $from $staging
        }
        dict for {file text} $texts {
            file mkdir [file dirname [file join $out $file]]
            write_atomic [file join $out $file] $text
        }
        file mkdir [file join $out gds]
        foreach cellname $cellnames {
            file rename -force [file join $staging $cellname.gds] [file join $out gds $cellname.gds]
            dict set texts gds/$cellname.gds {}
        }
    } finally {
        file delete -force $staging
    }
    say omdcvs::library "[dict size $texts] files written into $out"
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

# The cell is loaded from inside its folder under its bare name, because
# Magic's load splits a path at spaces, and the GDS is written under a
# temporary name in its own folder, so that the cell folder is only read.
proc omdcvs::write_gds {cellname celldir gdsdir} {
    set celldir [file normalize $celldir]
    set gdsdir [file normalize $gdsdir]
    file mkdir $gdsdir
    set staging [file join $gdsdir .$cellname.[pid].gds]
    session::keep {
        cd $celldir
        try {
            load $cellname
            gds write $staging
            file rename -force $staging [file join $gdsdir $cellname.gds]
        } finally {
            file delete -force $staging
        }
    }
}

package provide omdcvs 0.1
