package require omdcvs
source [file join [file dirname [info script]] budget.tcl]

lassign $argv measured_path folder
set measured [budget::read_measured $measured_path]
set corners [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]
budget::define_planned
set netlists [dict create]
foreach cellname {omdcvs_inv_1 omdcvs_hs_1 omdcvs_fa_1} {
    set path [file normalize [file join build extracted $cellname.spice]]
    if {![file isfile $path]} {
        error "no $path: run make hand first"
    }
    dict set netlists $cellname $path
}
file delete -force $folder
file mkdir $folder
puts [budget::report [budget::measure $netlists $corners $folder {omdcvs_inv_1 400 omdcvs_hs_1 100 omdcvs_fa_1 40}] $measured]
