set here [file dirname [file normalize [info script]]]
set totals [dict create passed 0 failed 0 skipped 0 missed 0]

set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts stderr "all.tcl: no test files in $here"
    dict set totals failed 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc refuse_exit {args} {
    error "a test file called exit"
}

# Each file runs in its own interpreter so that its globals and procs stay
# apart, and tcltest keeps its counts there until they are read back.
proc run_file {file options} {
    set child [interp create]
    $child alias exit refuse_exit
    $child eval [list set ::argv $options]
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
    interp delete $child
    set result [dict create passed 0 failed 0 skipped 0]
    foreach {key name} {Passed passed Failed failed Skipped skipped} {
        if {[dict exists $counts $key]} {
            dict set result $name [dict get $counts $key]
        }
    }
    if {$code} {
        puts "[file tail $file]: stopped: $message"
        dict incr result failed
    }
    return $result
}

foreach file $files {
    puts [file tail $file]
    flush stdout
    set counts [run_file $file $argv]
    foreach key {passed failed skipped} {
        dict incr totals $key [dict get $counts $key]
    }
}

# A case that fails for a known reason carries the constraint listedMiss and
# is skipped above. It runs here on its own, its failure is counted apart,
# and a listed miss that passes fails the run so that the list stays true.
foreach file $files {
    if {[string first listedMiss [read_text $file]] < 0} {
        continue
    }
    puts "[file tail $file]: listed misses"
    flush stdout
    set counts [run_file $file [concat $argv {-constraints listedMiss -limitconstraints 1}]]
    dict incr totals skipped -[expr {[dict get $counts passed] + [dict get $counts failed]}]
    dict incr totals missed [dict get $counts failed]
    if {[dict get $counts passed] > 0} {
        puts "[file tail $file]: [dict get $counts passed] listed miss(es) now pass; take them off the list"
        dict incr totals failed [dict get $counts passed]
    }
}

set summary "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals skipped] > 0} {
    append summary ", [dict get $totals skipped] skipped"
}
if {[dict get $totals missed] > 0} {
    puts "[dict get $totals missed] listed miss(es) failed as listed in signoff/pending"
}
puts $summary
exit [expr {[dict get $totals failed] > 0 || [llength $files] == 0}]
