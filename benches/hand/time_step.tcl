package require omdcvs

lassign $argv cellname corner_name step
lassign [omdcvs::topology::parse_name $cellname] name drive
set corner [dict get [omdcvs::characterise::corners [omdcvs::characterise::limits_file]] $corner_name]
set topology [omdcvs::topology::cell $name]
set netlist [file normalize build/extracted/$cellname.spice]
if {$step eq ""} {
    set step $omdcvs::characterise::max_step
}
set omdcvs::characterise::report ""

# every side state at the fastest point of the grid, at the step and at half of it
set slew [lindex $omdcvs::characterise::slews 0]
set load [lindex $omdcvs::characterise::loads 0]
set figures {}
foreach trial [list $step [expr {$step / 2.0}]] {
    set omdcvs::characterise::max_step $trial
    set runs {}
    set index 0
    foreach transient [omdcvs::characterise::transients $name] {
        lappend runs [omdcvs::characterise::run [incr index] $topology $corner $transient $slew $load]
    }
    set folder [file normalize build/time_step/$cellname.$corner_name.$trial]
    file mkdir $folder
    lappend figures [omdcvs::characterise::figures $folder $cellname $netlist fastest $topology $corner $runs]
}

lassign $figures coarse fine
foreach {kind pattern} {delays *_d_* transitions *_s_*} {
    set largest 0
    set relative 0
    set count 0
    dict for {key value} $coarse {
        if {[string match $pattern $key]} {
            incr count
            set move [expr {abs($value - [dict get $fine $key])}]
            set largest [expr {max($largest, $move)}]
            set relative [expr {max($relative, $move / abs([dict get $fine $key]))}]
        }
    }
    puts [format "%s at %s, %g ns and %g pF: %d %s, halving the step from %g s moves none by more than %.3f ps or %.2f %%" \
        $cellname $corner_name $slew $load $count $kind $step [expr {$largest * 1e12}] [expr {$relative * 100}]]
}
