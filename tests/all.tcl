set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0]

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files in $here"
    dict set totals failed 1
}

# Each file runs in its own interpreter so that its globals and procs stay
# apart, and tcltest keeps its counts there until they are read back.
proc refuse_exit {args} {
    error "a test file called exit"
}

foreach file $files {
    puts [file tail $file]
    flush stdout
    set child [interp create]
    $child alias exit refuse_exit
    $child eval [list set ::argv $::argv]
    $child eval [list set ::argv0 $file]
    set code [catch {
        $child eval {
            package require tcltest
            tcltest::configure {*}$::argv
            set ::tcltest::testSingleFile false
        }
        $child eval [list source -encoding utf-8 $file]
    } message]

    if {[catch {$child eval {array get ::tcltest::numTests}} counts]} {
        set counts {}
    }
    foreach {key name} {Passed passed Failed failed Skipped skipped} {
        if {[dict exists $counts $key]} {
            dict incr totals $name [dict get $counts $key]
        }
    }
    if {$code} {
        puts "[file tail $file]: stopped: $message"
        dict incr totals failed
    }
    interp delete $child
}

set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped] > 0} {
    append summary ", [dict get $totals skipped] skipped"
}
puts $summary
exit [expr {[dict get $totals failed] > 0 || [llength $files] == 0}]
