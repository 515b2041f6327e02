package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-library-test-[pid]]
source [file join $root tests magic.tcl]
set release [file join $root build release]
set cases [file join $root tests cases calls]

# the calls that make views ran in build/release, one list each
proc calls {} {
    global release
    set path [file join $release calls.log]
    if {![file isfile $path]} {
        error "no $path: run make views first"
    }
    return [lmap line [split [string trim [omdcvs::read_file $path]] \n] {
        if {[catch {llength $line} count] || $count != 3 || [lindex $line 0] ni {ok error}} {
            error "$path: garbled line \"$line\""
        }
        set line
    }]
}

proc run_sequence {sequence} {
    set folder [fresh [file rootname [file tail $sequence]]]
    set here [pwd]
    cd $folder
    try {
        omdcvs::write_atomic run.tcl "set auto_path \[linsert \$auto_path 0 [list [file join $::root tcl]]\]\nset sequence [list $sequence]\nsource [list [file join $::root tcl calls.tcl]]\n"
        set code [catch {exec tclsh run.tcl 2>@1} output]
    } finally {
        cd $here
    }
    return [list $code [lindex [split $output \n] 0] [omdcvs::read_file [file join $folder calls.log]]]
}

proc liberty_cells {path} {
    return [regexp -all -inline -line {^    cell \("([a-z0-9_]+)"\) \{$} [omdcvs::read_file $path]]
}

test library-1.1 {every call of the user's sequence in the release folder succeeds} -constraints listedMiss -body {
    lmap call [calls] {
        expr {[lindex $call 0] eq "ok" ? [continue] : "[lindex $call 1]: [lindex $call 2]"}
    }
} -result {}

test library-1.2 {the sequence's calls were run in its order, and the cells not drawn yet fail with their names} -body {
    lmap call [calls] {list [lindex $call 0] [lindex $call 1] [expr {[lindex $call 0] eq "error" ? [lindex $call 2] : ""}]}
} -result [list {error {omdcvs::cell fa -drive 2} {omdcvs::cell: unknown drive "2" for cell "fa", expected one of 1}} \
    {error {omdcvs::cell cmp42 -drive 1} {omdcvs::cell: unknown cell "cmp42", expected one of fa, fill, hs, inv, tap}} \
    {error {omdcvs::views omdcvs_fa_2 -corners {tt_027C ss_125C}} {omdcvs::views: unknown cell "omdcvs_fa_2", expected one of omdcvs_fa_1, omdcvs_fill, omdcvs_hs_1, omdcvs_inv_1, omdcvs_tap}} \
    {ok {omdcvs::library -out lib/} {}}]

test library-1.3 {omdcvs::library wrote the whole release of the cells that exist, and said so} -body {
    set written [lindex [lindex [calls] end] 2]
    set found [lmap path [files_below [file join $release lib]] {
        expr {[file isfile [file join $release lib $path]] ? $path : [continue]}
    }]
    list [expr {[lsort $written] eq $found}] $found
} -result {1 {cdl/omdcvs.cdl datasheets/omdcvs_fa_1.rst datasheets/omdcvs_hs_1.rst datasheets/omdcvs_inv_1.rst gds/omdcvs_fa_1.gds gds/omdcvs_fill.gds gds/omdcvs_hs_1.gds gds/omdcvs_inv_1.gds gds/omdcvs_tap.gds lef/omdcvs.lef lef/omdcvs_site.lef omdcvs.tracks omdcvs__ss_125C.lib omdcvs__tt_027C.lib verilog/omdcvs.v}}

test library-1.4 {the merged LEF and each corner's Liberty hold every cell of the release} -body {
    set lef [regexp -all -inline -line {^MACRO (\S+)$} [omdcvs::read_file [file join $release lib lef omdcvs.lef]]]
    list [lmap {line cell} $lef {set cell}] \
        [lmap {line cell} [liberty_cells [file join $release lib omdcvs__tt_027C.lib]] {set cell}] \
        [lmap {line cell} [liberty_cells [file join $release lib omdcvs__ss_125C.lib]] {set cell}]
} -result {{omdcvs_fa_1 omdcvs_fill omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap} {omdcvs_fa_1 omdcvs_fill omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap} {omdcvs_fa_1 omdcvs_fill omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap}}

test library-2.1 {omdcvs::library without -out stops and says so} -body {
    magic_run {omdcvs::library} [fresh no_out]
} -result {1 {ERROR: omdcvs::library: give the release folder with -out DIR}}

test library-2.2 {an unknown option stops with its name} -body {
    magic_run {omdcvs::library -out lib -cells tap} [fresh option]
} -match glob -result {1 {ERROR: omdcvs::library: unknown option "-cells"*}}

test library-2.3 {an -out that is a file stops and names it} -body {
    set folder [fresh out_file]
    close [open [file join $folder lib] w]
    magic_run {omdcvs::library -out lib} $folder
} -match glob -result {1 {ERROR: omdcvs::library: -out "*/out_file/lib" is a file, not a folder}}

test library-1.5 {make's build printed each cell and step of the library, and each deck's transients} -body {
    set log [omdcvs::read_file [file join $root build logs release.log]]
    list [regexp -all -line {^omdcvs::library: omdcvs_[a-z0-9_]+: cell [1-5] of 5, GDS$} $log] \
        [regexp -all -line {^omdcvs::library: omdcvs_[a-z0-9_]+: cell [1-5] of 5, abstract$} $log] \
        [regexp -all -line {^omdcvs::characterise: omdcvs_fa_1 (?:tt_027C|ss_125C) sweep: [0-9]+ of [0-9]+ transients in [0-9]+ s$} $log]
} -result {5 5 2}

test library-2.4 {a -from folder that does not exist stops, and is not made} -body {
    set folder [fresh from_missing]
    list [magic_run {omdcvs::library -out lib -from nokit} $folder] [files_below $folder]
} -match glob -result {{1 {ERROR: omdcvs::library: the -from folder "*/from_missing/nokit" does not exist}} {}}

test library-2.5 {a -from that is a file stops and names it} -body {
    set folder [fresh from_file]
    close [open [file join $folder cells] w]
    magic_run {omdcvs::library -out lib -from cells} $folder
} -match glob -result {1 {ERROR: omdcvs::library: -from "*/from_file/cells" is a file, not a folder}}

# A folder that not even root can write: the immutable attribute of ext4.
proc immutable {folder on} {
    exec chattr [expr {$on ? "+i" : "-i"}] $folder
}

test library-2.6 {a -from folder that lacks cells and cannot be written stops and names them} -body {
    set folder [fresh from_empty]
    file mkdir [file join $folder cells]
    immutable [file join $folder cells] 1
    try {
        magic_run {omdcvs::library -out lib -from cells} $folder
    } finally {
        immutable [file join $folder cells] 0
    }
} -match glob -result {1 {ERROR: omdcvs::library: the -from folder "*/from_empty/cells" lacks omdcvs_fa_1, omdcvs_fill, omdcvs_hs_1, omdcvs_inv_1, omdcvs_tap and cannot be written}}

test library-2.7 {a complete -from folder that cannot be written gives the release, and is left as it was} -body {
    set folder [fresh from_complete]
    set cells [file join $folder cells]
    file mkdir $cells
    exec cp -a {*}[glob -directory $release *.mag *.cdl *.lef *.lib *.v *.rst] $cells
    set before [files_below $cells]
    immutable $cells 1
    try {
        set result [magic_run {omdcvs::library -out lib -from cells} $folder]
    } finally {
        immutable $cells 0
    }
    list $result [expr {[files_below $cells] eq $before}] [files_below [file join $folder lib]]
} -result {{0 {}} 1 {cdl cdl/omdcvs.cdl datasheets datasheets/omdcvs_fa_1.rst datasheets/omdcvs_hs_1.rst datasheets/omdcvs_inv_1.rst gds gds/omdcvs_fa_1.gds gds/omdcvs_fill.gds gds/omdcvs_hs_1.gds gds/omdcvs_inv_1.gds gds/omdcvs_tap.gds lef lef/omdcvs.lef lef/omdcvs_site.lef omdcvs.tracks omdcvs__ss_125C.lib omdcvs__tt_027C.lib verilog verilog/omdcvs.v}}

test library-3.1 {a failed call is logged and the sequence goes on} -body {
    run_sequence [file join $cases failing_call.tcl]
} -result [list 0 {} "[list error {omdcvs::topology::cell nokit} {unknown cell "nokit": known cells are fa fill hs inv tap}]\n[list ok {set reached 1} 1]\n"]

test library-3.2 {a failed omdcvs::library fails the sequence} -body {
    run_sequence [file join $cases failing_library.tcl]
} -match glob -result [list 1 {omdcvs::library -nokit 1 failed, see calls.log} \
    "ok {omdcvs::topology::cell inv} *\nerror {omdcvs::library -nokit 1} {omdcvs::library: unknown option \"-nokit\"*}\n"]

test library-3.3 {a sequence that ends inside a command fails and names it} -body {
    lassign [run_sequence [file join $cases unclosed.tcl]] code message log
    list $code [string match "*unclosed.tcl ends inside a command: foreach cell {inv tap} \{" $message] $log
} -result [list 1 1 "ok {set reached 1} 1\n"]

# views of one cell in a scratch folder, written as this package writes them
proc views_folder {name corners} {
    set folder [fresh $name]
    foreach file {omdcvs_tap.mag omdcvs_tap.cdl omdcvs_tap.lef omdcvs_tap.v} {
        omdcvs::write_atomic [file join $folder $file] "$file\n"
    }
    dict for {corner values} $corners {
        omdcvs::write_atomic [file join $folder omdcvs_tap__$corner.lib] \
            [omdcvs::characterise::liberty omdcvs_tap $values [list "    cell (\"omdcvs_tap\") \{\n        area : 1.0000;\n    \}"]]
    }
    return $folder
}

set corners [omdcvs::characterise::corners [omdcvs::characterise::limits_file]]

test library-4.1 {views that are whole and newer than the layout are kept} -body {
    set folder [views_folder kept $corners]
    file mtime [file join $folder omdcvs_tap.mag] [expr {[clock seconds] - 10}]
    omdcvs::stale_views $folder {omdcvs_tap} $corners
} -result {}

test library-4.2 {a view older than the layout is made again} -body {
    set folder [views_folder older $corners]
    file mtime [file join $folder omdcvs_tap.v] [expr {[clock seconds] - 10}]
    omdcvs::stale_views $folder {omdcvs_tap} $corners
} -result {omdcvs_tap}

test library-4.3 {a corner missing from the views is made again} -body {
    set folder [views_folder missing $corners]
    file mtime [file join $folder omdcvs_tap.mag] [expr {[clock seconds] - 10}]
    file delete [file join $folder omdcvs_tap__ss_125C.lib]
    omdcvs::stale_views $folder {omdcvs_tap} $corners
} -result {omdcvs_tap}

test library-4.4 {a Liberty view with another header is made again} -body {
    set folder [views_folder header $corners]
    file mtime [file join $folder omdcvs_tap.mag] [expr {[clock seconds] - 10}]
    set path [file join $folder omdcvs_tap__tt_027C.lib]
    set text [string map {"nom_voltage : 1.80;" "nom_voltage : 1.70;"} [omdcvs::read_file $path]]
    omdcvs::write_atomic $path $text
    list [string match "*1.70*" $text] [omdcvs::stale_views $folder {omdcvs_tap} $corners]
} -result {1 omdcvs_tap}

test library-4.5 {a Liberty view without the cell's group is made again} -body {
    set folder [views_folder group $corners]
    set path [file join $folder omdcvs_tap__tt_027C.lib]
    omdcvs::write_atomic $path [string map {omdcvs_tap omdcvs_fill} [omdcvs::read_file $path]]
    file mtime [file join $folder omdcvs_tap.mag] [expr {[clock seconds] - 10}]
    omdcvs::stale_views $folder {omdcvs_tap} $corners
} -result {omdcvs_tap}

test library-4.6 {a cell with logic needs its datasheet} -body {
    set folder [fresh logic]
    foreach file {omdcvs_inv_1.lef omdcvs_inv_1.v omdcvs_inv_1__tt_027C.lib omdcvs_inv_1__ss_125C.lib} {
        omdcvs::write_atomic [file join $folder $file] "$file\n"
    }
    omdcvs::write_atomic [file join $folder omdcvs_inv_1.mag] "layout\n"
    file mtime [file join $folder omdcvs_inv_1.mag] [expr {[clock seconds] - 10}]
    list [omdcvs::view_files omdcvs_inv_1 {tt_027C}] [omdcvs::stale_views $folder {omdcvs_inv_1} $corners]
} -result {{omdcvs_inv_1.lef omdcvs_inv_1.v omdcvs_inv_1__tt_027C.lib omdcvs_inv_1.rst} omdcvs_inv_1}

# A logic cell's views whose Liberty is whole at every corner, with a
# model whose delays come from the corner given and a datasheet with a
# section for each corner given.
proc logic_views {name corners model sections} {
    set folder [fresh $name]
    omdcvs::write_atomic [file join $folder omdcvs_inv_1.mag] "layout\n"
    file mtime [file join $folder omdcvs_inv_1.mag] [expr {[clock seconds] - 10}]
    omdcvs::write_atomic [file join $folder omdcvs_inv_1.lef] "abstract\n"
    omdcvs::write_atomic [file join $folder omdcvs_inv_1.v] "module omdcvs_inv_1 (A, Y);\n\n    // delays of the $model tables\n    specify\n"
    omdcvs::write_atomic [file join $folder omdcvs_inv_1.rst] [join [lmap corner $sections {string cat "\n$corner\n-------\n"}] ""]
    dict for {corner values} $corners {
        omdcvs::write_atomic [file join $folder omdcvs_inv_1__$corner.lib] \
            [omdcvs::characterise::liberty omdcvs_inv_1 $values [list "    cell (\"omdcvs_inv_1\") \{\n        area : 5.6304;\n    \}"]]
    }
    return $folder
}

test library-4.7 {a logic cell's views from every corner of the library are kept} -body {
    omdcvs::stale_views [logic_views whole $corners tt_027C {tt_027C ss_125C}] {omdcvs_inv_1} $corners
} -result {}

test library-4.8 {a model whose delays come from another corner than the library's first is made again} -body {
    omdcvs::stale_views [logic_views model $corners ss_125C {tt_027C ss_125C}] {omdcvs_inv_1} $corners
} -result {omdcvs_inv_1}

test library-4.9 {a datasheet that lacks a corner of the library is made again} -body {
    omdcvs::stale_views [logic_views sheet $corners tt_027C {ss_125C}] {omdcvs_inv_1} $corners
} -result {omdcvs_inv_1}

file delete -force $scratch
cleanupTests
