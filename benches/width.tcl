set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs

if {[llength $::argv] != 0} {
    puts stderr "usage: tclsh benches/width.tcl"
    exit 1
}

set commit [exec git -C $root rev-parse --short HEAD]
set text "# written by tclsh benches/width.tcl on $commit\n"
foreach {name drive} {fa 1 hs 1} {
    append text \n [omdcvs::width::table [omdcvs::topology::cell_name $name $drive] [omdcvs::place::plan $name $drive]]
}
file mkdir [file join $root doc results]
omdcvs::write_atomic [file join $root doc results width.txt] $text
