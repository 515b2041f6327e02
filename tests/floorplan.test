package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]

# Magic's DRC of the floorplan slice, with the nwell edge where the template
# has it and moved down by offset.
proc probe_errors {offset} {
    global root magicrc
    set probe [file join $root tests cases floorplan.tcl]
    set commands [join [list \
        "if {\[catch {package require omdcvs; source $probe; puts \"ERRORS \[floorplan_probe probe_slice \[expr {\$omdcvs::template::nwell_edge - $offset}\]\]\"} message\]} {puts stderr \"ERROR: \$message\"; exit 1}" \
        "quit -noprompt"] \n]
    set output [exec env TCLLIBPATH=[file join $root tcl] magic -dnull -noconsole -rcfile $magicrc << $commands 2>@1]
    set line [lsearch -inline [split $output \n] "ERRORS *"]
    if {$line eq ""} {
        error "the probe printed no error count"
    }
    return [lindex $line 1]
}

test floorplan-1.1 {the slice is clean with the template's nwell edge} -body {
    probe_errors 0
} -result 0

test floorplan-1.2 {the slice breaks the rules with the nwell edge 0.02 um lower} -body {
    expr {[probe_errors 0.02] > 0}
} -result 1

cleanupTests
