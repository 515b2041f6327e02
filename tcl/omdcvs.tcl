namespace eval omdcvs {
    variable home [file dirname [file normalize [info script]]]
    namespace export cell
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
