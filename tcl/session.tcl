namespace eval omdcvs::session {}

# Run body in internal units and snap, then put the user's session back as
# it was: folder, units, snap, loaded and edit cell, view, box and
# selection. The units change before the snap, because Magic prints a
# deprecation warning when snap changes the default units.
proc omdcvs::session::keep {body} {
    set state [capture]
    units internal
    snap internal
    set code [catch {uplevel 1 $body} result options]
    if {[catch {restore $state} message restore_options] && !$code} {
        return -options $restore_options $message
    }
    return -options $options $result
}

proc omdcvs::session::capture {} {
    set state [dict create directory [pwd] units [units] snap [snap] root [cellname list window]]
    units internal
    try {
        dict set state box {}
        if {[box exists]} {
            dict set state box [box values]
        }
        dict set state view [view get]

        # the caption is the one place where Magic names the edit cell
        set caption [windowcaption]
        dict set state edit {}
        if {[lindex $caption 1] eq "EDITING" && [lindex $caption 2] ne [dict get $state root]} {
            dict set state edit [lindex $caption 2]
            if {[box exists]} {
                dict set state edit_box [box values -edit]
            }
        }

        dict set state selection {}
        if {[join [what -list] ""] ne ""} {
            dict set state selection [saved_selection]
        }
    } finally {
        units {*}[dict get $state units]
    }
    return $state
}

# Magic's select save takes a file name that must not hold a space, so it
# writes into a private folder under a bare name.
proc omdcvs::session::saved_selection {} {
    set base [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set folder [file join $base omdcvs-selection-[pid]]
    set here [pwd]
    file mkdir $folder
    try {
        cd $folder
        select save selection
        return [omdcvs::read_file [file join $folder selection.mag]]
    } finally {
        cd $here
        file delete -force $folder
    }
}

proc omdcvs::session::restore {state} {
    units internal
    load [dict get $state root]
    if {[dict get $state edit] ne ""} {
        edit_cell [dict get $state edit] [expr {[dict exists $state edit_box] ? [dict get $state edit_box] : {}}]
    }
    if {[llength [dict get $state view]] == 4} {
        view {*}[dict get $state view]
    }

    select clear
    if {[dict get $state selection] ne ""} {
        reselect [dict get $state selection]
    }

    if {[dict get $state box] eq ""} {
        box remove
    } else {
        box values {*}[dict get $state box]
    }
    snap [dict get $state snap]
    units {*}[dict get $state units]
    cd [dict get $state directory]
}

# Magic names only the edit cell's definition, so every instance of it
# below the root is tried until the box reads as it did in edit
# coordinates.
proc omdcvs::session::edit_cell {def edit_box} {
    set paths [instance_paths [cellname list window] "" $def]
    foreach path $paths {
        select cell $path
        edit
        select clear
        if {$edit_box eq "" || [box values -edit] eq $edit_box} {
            return
        }
    }
    if {[llength $paths] > 0} {
        select cell [lindex $paths 0]
        edit
        select clear
    }
}

proc omdcvs::session::instance_paths {parent prefix def} {
    set paths {}
    foreach child [cellname list children $parent] {
        foreach id [cellname list instances $child] {
            set path [expr {$prefix eq "" ? $id : "$prefix/$id"}]
            if {[instance list celldef $path] ne $child} {
                continue
            }
            if {$child eq $def} {
                lappend paths $path
            }
            lappend paths {*}[instance_paths $child $path $def]
        }
    }
    return $paths
}

# Select again what a select save wrote: paint and labels by area on their
# layer, and the root's own instances by name.
proc omdcvs::session::reselect {text} {
    lassign [tech lambda] lambda_numerator lambda_denominator
    set scale [expr {double($lambda_denominator) / $lambda_numerator}]
    set layer {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -glob -- $line {
            "magscale *" {
                lassign [lrange $fields 1 2] numerator denominator
                set scale [expr {double($lambda_denominator * $numerator) / ($lambda_numerator * $denominator)}]
            }
            "<< * >>" {
                set layer [lindex $fields 1]
            }
            "rect *" {
                if {$layer ni {checkpaint end}} {
                    select_area $layer [lrange $fields 1 4] $scale
                }
            }
            "rlabel *" {
                set first [expr {[lindex $fields 2] eq "s" ? 3 : 2}]
                select_area [lindex $fields 1] [lrange $fields $first [expr {$first + 3}]] $scale
            }
            "use *" {
                set id [lindex $fields 2]
                if {$id ne "" && [instance list celldef $id] ne ""} {
                    select more cell $id
                }
            }
        }
    }
}

proc omdcvs::session::select_area {layer coordinates scale} {
    box values {*}[lmap value $coordinates {expr {int(round($value * $scale))}}]
    select more area $layer
}
