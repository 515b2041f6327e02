package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-session-test-[pid]]
source [file join $root tests magic.tcl]

# the user's own session: lambda units, a cell of its own with a subcell,
# a selection and a box
set user_session {
    proc session_state {} {
        list snap [snap] units [units] root [cellname list window] box [box values] \
            selection [what -list] selection_box [select bbox]
    }
    units lambda
    cellname create user_child
    load user_child
    box values 0 0 10 10
    paint poly
    cellname create user_top
    load user_top
    box values 0 0 40 20
    paint metal1
    box values 60 0 60 0
    getcell user_child
    box values 4 4 12 8
    select area metal1
    box values 2 3 7 9
}

# Run the user's session and one call in Magic, and give the keys of the
# session's state that the call changed, with every line that Magic printed
# during the call other than the kit's device diagnostics. The subcell sits
# 60 lambda right of the root's origin.
proc across_call {setup call {after ""}} {
    global user_session
    set folder [fresh session]
    set script [join [list $user_session $setup \
        {puts "BEFORE [session_state]"} \
        "set code \[catch {$call} message\]" \
        {puts "CALL $code"} \
        {puts "AFTER [session_state]"} \
        $after] \n]
    lassign [magic_output $script $folder] code output
    set lines [split $output \n]
    set before [lsearch -inline $lines "BEFORE *"]
    set after [lsearch -inline $lines "AFTER *"]
    set call [lsearch -inline $lines "CALL *"]
    if {$code || $before eq "" || $after eq "" || $call eq ""} {
        error "the session did not run:\n$output"
    }

    set changed {}
    foreach {key value} [lrange $before 1 end] {
        if {[dict get [lrange $after 1 end] $key] ne $value} {
            lappend changed $key
        }
    }
    set printed {}
    set inside 0
    foreach line $lines {
        if {[string match "BEFORE *" $line]} {
            set inside 1
        } elseif {[string match "CALL *" $line]} {
            set inside 0
        } elseif {$inside && ![string match "Diagnostic: Device bounding box *" $line]} {
            lappend printed $line
        }
    }
    set extra [lmap line $lines {
        if {![string match "RESULT *" $line]} continue
        string range $line 7 end
    }]
    return [list [lindex $call 1] $changed $printed {*}$extra [files_below $folder]]
}

test session-1.1 {a call that succeeds leaves the user's session as it was} -body {
    across_call {} {omdcvs::cell inv -drive 1 -out cells}
} -result {0 {} {} {cells cells/omdcvs_inv_1.cdl cells/omdcvs_inv_1.mag cells/sky130_fd_pr__nfet_01v8_KFA2UZ.mag cells/sky130_fd_pr__pfet_01v8_W5MEK3.mag}}

test session-1.2 {a call that stops in the layout code leaves the user's session as it was} -body {
    across_call {dict set omdcvs::sizing::table inv 1 MN w 0.30} {omdcvs::cell inv -drive 1 -out cells}
} -result {1 {} {{Mos width must be >= 0.42 um}} cells}

test session-1.3 {a call from a session that edits a subcell leaves that subcell the edit cell} -body {
    across_call {select cell user_child_0; edit; select clear} {omdcvs::cell inv -drive 1 -out cells} {
        box values 61 1 63 3
        paint metal2
        load user_child
        box values 0 0 5 5
        select area metal2
        puts "RESULT [expr {[lindex [what -list] 0] eq {metal2} ? {edit cell kept} : {edit cell lost}}]"
    }
} -result {0 {} {} {edit cell kept} {cells cells/omdcvs_inv_1.cdl cells/omdcvs_inv_1.mag cells/sky130_fd_pr__nfet_01v8_KFA2UZ.mag cells/sky130_fd_pr__pfet_01v8_W5MEK3.mag}}

test session-1.4 {a call from a fresh session returns to the unnamed cell and prints no warning} -body {
    lassign [magic_output {
        set before [list [snap] [units] [cellname list window] [box values]]
        puts CALL
        omdcvs::cell tap
        puts "STATE [expr {[list [snap] [units] [cellname list window] [box values]] eq $before}]"
    } [fresh fresh]] code output
    set lines [split $output \n]
    set during [lrange $lines [lsearch $lines CALL] end]
    list $code [lsearch -inline $lines "STATE *"] [lsearch -all -inline -regexp $during {(?i)warning|deprecated}]
} -result {0 {STATE 1} {}}

# A cell's implants come from its mask hints, so a GDS written in the
# user's session right after the call must hold the same layers as one
# written from the saved cell in a fresh Magic.
test session-2.1 {a cell written in the user's session has the layers of its saved file} -body {
    set folder [fresh layers]
    set result [magic_run {omdcvs::cell tap -out cells; load omdcvs_tap; gds write [file join [pwd] in_session.gds]} $folder]
    lappend result [magic_run {load omdcvs_tap; gds write [file join [pwd] .. from_file.gds]} [file join $folder cells]]
    set dumps {}
    foreach name {in_session from_file} {
        set out [file join $folder $name.layers]
        exec klayout -b -zz -r [file join $root tcl layers.py] -rd gds=[file join $folder $name.gds] -rd out=$out 2>@1
        lappend dumps [lsort [split [string trim [omdcvs::read_file $out]] \n]]
    }
    list $result [llength [lindex $dumps 0]] [expr {[lindex $dumps 0] eq [lindex $dumps 1]}]
} -result {{0 {} {0 {}}} 19 1}

file delete -force $scratch
cleanupTests
