package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-views-test-[pid]]
source [file join $root tests magic.tcl]

proc cell_group {path cellname} {
    set inside 0
    set lines {}
    foreach line [split [omdcvs::read_file $path] \n] {
        if {[string match "    cell (\"$cellname\") \{" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {$line eq "    \}"} {
                break
            }
        }
    }
    return [join $lines \n]
}

test views-1.1 {an unknown corner stops with its name and the known ones} -body {
    set folder [fresh corner]
    magic_run {omdcvs::cell inv -drive 1; omdcvs::views omdcvs_inv_1 -corners nokit_027C} $folder
} -result {1 {ERROR: omdcvs::views: unknown corner "nokit_027C", expected one of tt_027C, ss_125C}}

test views-1.2 {a cell not yet drawn stops with the missing file} -body {
    set folder [fresh missing]
    magic_run {omdcvs::views omdcvs_inv_1} $folder
} -match glob -result {1 {ERROR: omdcvs::views: no omdcvs_inv_1.mag in */missing: draw the cell with omdcvs::cell first}}

test views-1.3 {an unknown option stops with its name} -body {
    set folder [fresh option]
    magic_run {omdcvs::cell inv -drive 1; omdcvs::views omdcvs_inv_1 -corner tt_027C} $folder
} -match glob -result {1 {ERROR: omdcvs::views: unknown option "-corner"*}}

test views-2.1 {the user's calls write every view beside the layout} -body {
    set folder [fresh user]
    set result [magic_run {omdcvs::cell inv -drive 1; omdcvs::cell tap; omdcvs::views omdcvs_inv_1 -corners tt_027C; omdcvs::views omdcvs_tap -corners tt_027C} $folder]
    list $result [lsort [lmap path [glob -directory $folder omdcvs_*] {file tail $path}]] \
        [lmap path [glob -nocomplain -directory $folder -types hidden *] {
            if {[file tail $path] in {. ..}} continue
            set path
        }]
} -result {{0 {}} {omdcvs_inv_1.cdl omdcvs_inv_1.lef omdcvs_inv_1.mag omdcvs_inv_1.rst omdcvs_inv_1.v omdcvs_inv_1__tt_027C.lib omdcvs_tap.cdl omdcvs_tap.lef omdcvs_tap.mag omdcvs_tap.v omdcvs_tap__tt_027C.lib} {}}

test views-2.2 {the user's Liberty cell is the release's} -body {
    set folder [file join $scratch user]
    expr {[cell_group [file join $folder omdcvs_inv_1__tt_027C.lib] omdcvs_inv_1] eq [cell_group [file join $root lib omdcvs__tt_027C.lib] omdcvs_inv_1]
        && [cell_group [file join $folder omdcvs_inv_1__tt_027C.lib] omdcvs_inv_1] ne ""}
} -result 1

test views-2.3 {the user's LEF is the release's} -body {
    set folder [file join $scratch user]
    set user [omdcvs::read_file [file join $folder omdcvs_inv_1.lef]]
    regexp {MACRO omdcvs_inv_1\n.*?END omdcvs_inv_1\n} $user user
    regexp {MACRO omdcvs_inv_1\n.*?END omdcvs_inv_1\n} [omdcvs::read_file [file join $root lib lef omdcvs.lef]] release
    expr {$user eq $release}
} -result 1

file delete -force $scratch
cleanupTests
