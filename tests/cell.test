package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-cell-test-[pid]]
source [file join $root tests magic.tcl]

test cell-1.1 {an unknown cell stops with its name} -body {
    magic_run {omdcvs::cell nand -drive 1 -out build/unused}
} -result {1 {ERROR: omdcvs::cell: unknown cell "nand", expected one of fa, fill, hs, inv, tap}}

test cell-1.2 {an unknown drive stops with its value} -body {
    magic_run {omdcvs::cell inv -drive 3 -out build/unused}
} -match glob -result {1 {ERROR: omdcvs::cell: unknown drive "3" for cell "inv"*}}

test cell-1.3 {a one-size cell takes no drive} -body {
    magic_run {omdcvs::cell tap -drive 1 -out build/unused}
} -match glob -result {1 {ERROR: omdcvs::cell: cell "tap" has one size*}}

test cell-1.4 {an -out that is a file stops with its path} -body {
    set folder [fresh out-file]
    close [open [file join $folder taken] w]
    magic_run "omdcvs::cell inv -drive 1 -out [file join $folder taken]"
} -match glob -result {1 {ERROR: omdcvs::cell: -out "*/taken" is a file, not a folder}}

test cell-1.5 {an -out that cannot be created stops with its path} -body {
    set folder [fresh out-under-file]
    close [open [file join $folder taken] w]
    magic_run "omdcvs::cell inv -drive 1 -out [file join $folder taken inside]"
} -match glob -result {1 {ERROR: omdcvs::cell: cannot create the -out folder "*/taken/inside"*}}

test cell-1.6 {an unknown option stops with its name} -body {
    magic_run {omdcvs::cell inv -drive 1 -folder build/unused}
} -match glob -result {1 {ERROR: omdcvs::cell: unknown option "-folder"*}}

test cell-2.1 {the user's call writes layout and CDL into the current folder} -body {
    set folder [fresh user]
    set result [magic_run {omdcvs::cell inv -drive 1; omdcvs::cell tap; omdcvs::cell fill} $folder]
    list $result [lsort [lmap path [glob -directory $folder omdcvs_*] {file tail $path}]] \
        [llength [glob -nocomplain -directory $folder sky130_fd_pr__*.mag]]
} -result {{0 {}} {omdcvs_fill.cdl omdcvs_fill.mag omdcvs_inv_1.cdl omdcvs_inv_1.mag omdcvs_tap.cdl omdcvs_tap.mag} 2}

test cell-2.2 {a W that gencell raises stops with the device and keeps the good files} -body {
    set folder [fresh readback]
    magic_run "omdcvs::cell inv -drive 1 -out $folder"
    set layout [omdcvs::read_file [file join $folder omdcvs_inv_1.mag]]
    set netlist [omdcvs::read_file [file join $folder omdcvs_inv_1.cdl]]
    set result [magic_run "dict set omdcvs::sizing::table inv 1 MN w 0.30; omdcvs::cell inv -drive 1 -out $folder"]
    list $result [expr {[omdcvs::read_file [file join $folder omdcvs_inv_1.mag]] eq $layout}] \
        [expr {[omdcvs::read_file [file join $folder omdcvs_inv_1.cdl]] eq $netlist}] \
        [lmap path [glob -nocomplain -directory $folder -types hidden *] {
            if {[file tail $path] in {. ..}} continue
            set path
        }]
} -result {{1 {ERROR: device MN of omdcvs_inv_1: gencell gave w 0.42 where the sizing table has 0.30}} 1 1 {}}

test cell-2.3 {the CDL comes from the sizing table, not the layout} -body {
    omdcvs::cdl::subcircuit inv 1
} -result {.SUBCKT omdcvs_inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
.ENDS omdcvs_inv_1
}

test cell-2.4 {cell names parse back to cell and drive} -body {
    list [omdcvs::topology::parse_name omdcvs_inv_1] [omdcvs::topology::parse_name omdcvs_tap] \
        [catch {omdcvs::topology::parse_name omdcvs_nand_2} message] $message
} -match glob -result {{inv 1} {tap {}} 1 {unknown cell "nand"*}}

proc without_timestamps {path} {
    return [lsearch -all -inline -not [split [omdcvs::read_file $path] \n] timestamp*]
}

test cell-2.5 {a second call, in the same session or a new one, draws the same layout} -body {
    set folder [fresh rerun]
    set first [file join $folder first]
    set result [magic_run "omdcvs::cell inv -drive 1; file mkdir $first; file copy omdcvs_inv_1.mag $first; omdcvs::cell inv -drive 1 -out again" $folder]
    lappend result [magic_run "omdcvs::cell inv -drive 1" $folder]
    set reference [without_timestamps [file join $first omdcvs_inv_1.mag]]
    list $result [expr {[without_timestamps [file join $folder omdcvs_inv_1.mag]] eq $reference}] \
        [expr {[without_timestamps [file join $folder again omdcvs_inv_1.mag]] eq $reference}]
} -result {{0 {} {0 {}}} 1 1}

test cell-2.6 {an -out folder with a space, named from the current folder} -body {
    set folder [fresh space-relative]
    list [magic_run {omdcvs::cell inv -drive 1 -out "with space"} $folder] [files_below $folder]
} -result {{0 {}} {{with space} {with space/omdcvs_inv_1.cdl} {with space/omdcvs_inv_1.mag} {with space/sky130_fd_pr__nfet_01v8_KFA2UZ.mag} {with space/sky130_fd_pr__pfet_01v8_W5MEK3.mag}}}

test cell-2.7 {an -out folder with a space, named by its absolute path} -body {
    set caller [fresh space-caller]
    set target [file join [fresh space-absolute] "with space"]
    list [magic_run "omdcvs::cell inv -drive 1 -out [list $target]" $caller] [files_below $caller] [files_below $target]
} -result {{0 {}} {} {omdcvs_inv_1.cdl omdcvs_inv_1.mag sky130_fd_pr__nfet_01v8_KFA2UZ.mag sky130_fd_pr__pfet_01v8_W5MEK3.mag}}

test cell-2.8 {a call that fails into a folder with a space leaves no file behind} -body {
    set folder [fresh space-failing]
    list [magic_run {dict set omdcvs::sizing::table inv 1 MN w 0.30; omdcvs::cell inv -drive 1 -out "with space"} $folder] \
        [files_below $folder]
} -result {{1 {ERROR: device MN of omdcvs_inv_1: gencell gave w 0.42 where the sizing table has 0.30}} {{with space}}}

test cell-2.9 {the LEF and GDS of a cell in a folder with a space} -body {
    set folder [fresh space-abstract]
    set result [magic_run {omdcvs::cell inv -drive 1 -out "cells here"; omdcvs::lef::write_cell omdcvs_inv_1 "cells here" "cells here/omdcvs_inv_1.lef"; omdcvs::write_gds omdcvs_inv_1 "cells here" "gds here"} $folder]
    list $result [files_below $folder]
} -result {{0 {}} {{cells here} {cells here/omdcvs_inv_1.cdl} {cells here/omdcvs_inv_1.lef} {cells here/omdcvs_inv_1.mag} {cells here/sky130_fd_pr__nfet_01v8_KFA2UZ.mag} {cells here/sky130_fd_pr__pfet_01v8_W5MEK3.mag} {gds here} {gds here/omdcvs_inv_1.gds}}}

test cell-2.10 {fa_1 and hs_1 are drawn from a folder outside the project, with their dynamic nodes labelled} -body {
    set folder [fresh central]
    set result [magic_run {omdcvs::cell fa -drive 1; omdcvs::cell hs -drive 1} $folder]
    set labels {}
    foreach cell {omdcvs_fa_1 omdcvs_hs_1} {
        set text [omdcvs::read_file [file join $folder $cell.mag]]
        foreach net [dict get [omdcvs::topology::cell [lindex [omdcvs::topology::parse_name $cell] 0]] dynamic] {
            if {[regexp -line "^rlabel locali .* $net\$" $text]} {
                lappend labels $net
            }
        }
    }
    list $result [lsort [lmap path [glob -directory $folder omdcvs_*] {file tail $path}]] $labels
} -result {{0 {}} {omdcvs_fa_1.cdl omdcvs_fa_1.mag omdcvs_hs_1.cdl omdcvs_hs_1.mag} {NS NSN NC NCN NH}}

test cell-3.1 {make install puts the package on a folder that Magic searches} -body {
    set folder [fresh install]
    exec make -s -C $root install INSTALL_DIR=$folder 2>@1
    set commands "lappend auto_path $folder\nif {\[catch {package require omdcvs} version\]} {puts stderr \"ERROR: \$version\"; exit 1}\nputs \"VERSION \$version \[info commands omdcvs::cell\]\"\nquit -noprompt\n"
    set output [exec env -u TCLLIBPATH magic -dnull -noconsole -rcfile $magicrc << $commands 2>@1]
    list [file type [file join $folder omdcvs]] [lsearch -inline [split $output \n] "VERSION *"]
} -result {link {VERSION 0.1 ::omdcvs::cell}}

file delete -force $scratch
cleanupTests
