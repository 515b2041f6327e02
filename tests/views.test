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

test views-1.4 {a -corners that names no corner stops before the cell is extracted} -body {
    set folder [fresh no_corner]
    list [magic_run {omdcvs::cell inv -drive 1; omdcvs::views omdcvs_inv_1 -corners {}} $folder] [files_below $folder]
} -result {{1 {ERROR: omdcvs::views: -corners names no corner, expected some of tt_027C, ss_125C}} {omdcvs_inv_1.cdl omdcvs_inv_1.mag sky130_fd_pr__nfet_01v8_KFA2UZ.mag sky130_fd_pr__pfet_01v8_W5MEK3.mag}}

test views-1.5 {an option given twice stops with its name} -body {
    set folder [fresh twice]
    magic_run {omdcvs::cell inv -drive 1; omdcvs::views omdcvs_inv_1 -corners tt_027C -corners ss_125C} $folder
} -result {1 {ERROR: omdcvs::views: -corners is given twice}}

test views-1.6 {a drive that the release lacks stops with the cells that it has} -body {
    magic_run {omdcvs::views omdcvs_fa_2} [fresh drive]
} -result {1 {ERROR: omdcvs::views: unknown cell "omdcvs_fa_2", expected one of omdcvs_fa_1, omdcvs_fill, omdcvs_hs_1, omdcvs_inv_1, omdcvs_tap}}

test views-1.7 {a name that is no cell stops with the command's name} -body {
    magic_run {omdcvs::views nokit} [fresh name]
} -result {1 {ERROR: omdcvs::views: unknown cell "nokit", expected one of omdcvs_fa_1, omdcvs_fill, omdcvs_hs_1, omdcvs_inv_1, omdcvs_tap}}

# a signoff on PATH that refuses every extraction
proc failing_signoff {} {
    set bin [fresh bin]
    omdcvs::write_atomic [file join $bin signoff] "#!/bin/sh\necho \"extraction refused for the test\" >&2\nexit 1\n"
    file attributes [file join $bin signoff] -permissions 0755
    return $bin
}

test views-1.8 {a call whose extraction fails keeps the folder's abstract and leaves no run folder} -body {
    set folder [fresh "kept abstract"]
    set path $::env(PATH)
    set ::env(PATH) [failing_signoff]:$path
    try {
        magic_run {omdcvs::cell inv -drive 1} $folder
        omdcvs::write_atomic [file join $folder omdcvs_inv_1.lef] "the abstract in place\n"
        set result [magic_run {omdcvs::views omdcvs_inv_1 -corners tt_027C} $folder]
    } finally {
        set ::env(PATH) $path
    }
    list $result [omdcvs::read_file [file join $folder omdcvs_inv_1.lef]] [files_below $folder]
} -result {{1 {ERROR: omdcvs::views: signoff extract of omdcvs_inv_1 failed: extraction refused for the test}} {the abstract in place
} {omdcvs_inv_1.cdl omdcvs_inv_1.lef omdcvs_inv_1.mag sky130_fd_pr__nfet_01v8_KFA2UZ.mag sky130_fd_pr__pfet_01v8_W5MEK3.mag}}

test views-2.1 {the user's calls write every view beside the layout, in a folder with a space} -body {
    set folder [fresh "user calls"]
    lassign [magic_output {omdcvs::cell inv -drive 1; omdcvs::cell tap; omdcvs::views omdcvs_inv_1 -corners tt_027C; omdcvs::views omdcvs_tap -corners tt_027C} $folder] code output
    set user_output $output
    set result [list $code [join [lsearch -all -inline [split $output \n] "ERROR: *"] \n]]
    list $result [lsort [lmap path [glob -directory $folder omdcvs_*] {file tail $path}]] \
        [lmap path [glob -nocomplain -directory $folder -types hidden *] {
            if {[file tail $path] in {. ..}} continue
            set path
        }]
} -result {{0 {}} {omdcvs_inv_1.cdl omdcvs_inv_1.lef omdcvs_inv_1.mag omdcvs_inv_1.rst omdcvs_inv_1.v omdcvs_inv_1__tt_027C.lib omdcvs_tap.cdl omdcvs_tap.lef omdcvs_tap.mag omdcvs_tap.v omdcvs_tap__tt_027C.lib} {}}

test views-2.2 {the user's Liberty cell is the release's} -body {
    set folder [file join $scratch "user calls"]
    expr {[cell_group [file join $folder omdcvs_inv_1__tt_027C.lib] omdcvs_inv_1] eq [cell_group [file join $root lib omdcvs__tt_027C.lib] omdcvs_inv_1]
        && [cell_group [file join $folder omdcvs_inv_1__tt_027C.lib] omdcvs_inv_1] ne ""}
} -result 1

test views-2.3 {the user's LEF is the release's} -body {
    set folder [file join $scratch "user calls"]
    set user [omdcvs::read_file [file join $folder omdcvs_inv_1.lef]]
    regexp {MACRO omdcvs_inv_1\n.*?END omdcvs_inv_1\n} $user user
    regexp {MACRO omdcvs_inv_1\n.*?END omdcvs_inv_1\n} [omdcvs::read_file [file join $root lib lef omdcvs.lef]] release
    expr {$user eq $release}
} -result 1

# A deck that runs past the interval of the progress lines prints its
# count on the way as well, which the case leaves out.
test views-2.4 {the calls print each cell and step, and each deck's transients} -body {
    lmap line [split $user_output \n] {
        expr {[regexp {^omdcvs::} $line] && ![regexp {: [0-9]+ of [0-9]+ transients$} $line] ? $line : [continue]}
    }
} -result {{omdcvs::views: omdcvs_inv_1: cell 1 of 1, abstract} {omdcvs::views: omdcvs_inv_1: extraction} {omdcvs::views: characterisation of 1 cells at 1 corners} {omdcvs::characterise: omdcvs_inv_1 tt_027C search: deck 1 of 1, 2 transients} {omdcvs::characterise: omdcvs_inv_1 tt_027C search: 2 of 2 transients in * s} {omdcvs::characterise: omdcvs_inv_1 tt_027C sweep: deck 1 of 1, 20 transients} {omdcvs::characterise: omdcvs_inv_1 tt_027C sweep: 20 of 20 transients in * s} {omdcvs::views: omdcvs_inv_1: views written} {omdcvs::views: omdcvs_tap: cell 1 of 1, abstract} {omdcvs::views: omdcvs_tap: views written}} -match glob

test views-2.5 {the Liberty files of two cells' views are read together without a warning} -body {
    set folder [file join $scratch "user calls"]
    omdcvs::write_atomic [file join $scratch read.tcl] "read_liberty [list [file join $folder omdcvs_inv_1__tt_027C.lib]]\nread_liberty [list [file join $folder omdcvs_tap__tt_027C.lib]]\n"
    set output [exec openroad -exit -no_init [file join $scratch read.tcl] 2>@1]
    list [regexp -all -inline -line {^\[(?:WARNING|ERROR).*$} $output] [regexp -all -inline {library \("[A-Za-z0-9_]+"\)} [omdcvs::read_file [file join $folder omdcvs_inv_1__tt_027C.lib]]]
} -result {{} {{library ("omdcvs_inv_1__tt_027C")}}}

file delete -force $scratch
cleanupTests
