# tclsh benches/hand/time_step.tcl CELL CORNER ?STEP? from the project's root, after make hand
package require omdcvs

lassign $argv cellname corner_name step
lassign [omdcvs::topology::parse_name $cellname] name drive
set corner [dict get [omdcvs::characterise::corners [omdcvs::characterise::limits_file]] $corner_name]
set topology [omdcvs::topology::cell $name]
set netlist [file normalize build/extracted/$cellname.spice]
if {$step eq ""} {
    set step $omdcvs::characterise::max_step
}

# every side state at the grid's reference point, at the step and at half of it
lassign $omdcvs::characterise::reference si li
set slew [lindex $omdcvs::characterise::slews $si]
set load [lindex $omdcvs::characterise::loads $li]
set delays {}
foreach trial [list $step [expr {$step / 2.0}]] {
    set omdcvs::characterise::max_step $trial
    set runs {}
    set index 0
    foreach transient [omdcvs::characterise::transients $name] {
        lappend runs [omdcvs::characterise::run [incr index] $topology $corner $transient $slew $load]
    }
    set folder [file normalize build/time_step/$cellname.$trial]
    file mkdir $folder
    lappend delays [omdcvs::characterise::figures $folder $cellname $netlist search $topology $corner $runs]
}

lassign $delays coarse fine
foreach {kind pattern} {delays *_d_* transitions *_s_*} {
    set largest 0
    set count 0
    dict for {key value} $coarse {
        if {[string match $pattern $key]} {
            incr count
            set largest [expr {max($largest, abs($value - [dict get $fine $key]))}]
        }
    }
    puts [format "%s at %s: %d %s, halving the step from %g s moves none by more than %.3f ps" \
        $cellname $corner_name $count $kind $step [expr {$largest * 1e12}]]
}
