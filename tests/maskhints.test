package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
source [file join $root tests magic.tcl]

# a hint's boxes in order, so that Magic's order of reading does not count
proc boxes {values} {
    set boxes {}
    foreach {x1 y1 x2 y2} $values {
        lappend boxes [list $x1 $y1 $x2 $y2]
    }
    return [lsort $boxes]
}

# Load each cell in a fresh Magic from its own folder, and give the lines
# that Magic printed while loading it with the hints that it read back.
proc load_report {folder cells layers} {
    set script {}
    foreach cell $cells {
        lappend script "puts \"LOAD $cell\"; flush stdout" "load $cell" \
            "puts \"HINTS \[lmap layer [list $layers] {property MASKHINTS_\$layer}\]\"; flush stdout"
    }
    lassign [magic_output [join $script \n] $folder] code output
    if {$code} {
        error "Magic stopped:\n$output"
    }
    set report {}
    set cell {}
    foreach line [split $output \n] {
        if {[regexp {^LOAD (.*)$} $line -> cell]} {
            dict set report $cell messages {}
        } elseif {$cell ne "" && [regexp {^HINTS (.*)$} $line -> hints]} {
            dict set report $cell hints [lmap hint $hints {boxes $hint}]
        } elseif {$cell ne "" && ![string match "Cell * read from *" $line]} {
            dict set report $cell messages [linsert [dict get $report $cell messages] end $line]
        }
    }
    return $report
}

test maskhints-1.1 {every built cell loads without a message and keeps both hints} -constraints listedMiss -body {
    set folder [file join $root build release]
    set cells [lsort [lmap path [glob -nocomplain -directory $folder omdcvs_*.mag] {file rootname [file tail $path]}]]
    if {[llength $cells] == 0} {
        error "no built cells in $folder: run make views first"
    }
    set faults {}
    dict for {cell report} [load_report $folder $cells {NSDM PSDM}] {
        if {[dict get $report messages] ne ""} {
            lappend faults "$cell: [join [dict get $report messages] {; }]"
        }
        foreach hint [dict get $report hints] layer {NSDM PSDM} {
            if {[llength $hint] == 0 || [llength [lindex $hint end]] != 4} {
                lappend faults "$cell: MASKHINTS_$layer reads back as \"$hint\""
            }
        }
    }
    set faults
} -result {}

# Magic 8.3.629 writes mask hints as string properties, and its own reader
# warns once for each box of such a property while it still reads every
# value. It reads the dimension form without a message, but then crashes
# when it writes the cell to GDS, so the cells keep the string form.
test maskhints-2.1 {Magic warns on each box of its own string form of a hint} -body {
    dict get [load_report [file join $root tests cases maskhints] string_form NSDM] string_form
} -result {messages {{Mask-hint property number of values is not divisible by four.  Truncated.} {Mask-hint property number of values is not divisible by four.  Truncated.}} hints {{{0 -38 92 38} {0 658 92 778}}}}

test maskhints-2.2 {Magic reads the dimension form of a hint without a message} -body {
    dict get [load_report [file join $root tests cases maskhints] dimension_form NSDM] dimension_form
} -result {messages {} hints {{{0 -38 92 38} {0 658 92 778}}}}

test maskhints-2.3 {Magic crashes when it writes the dimension form to GDS} -body {
    set folder [file join $root tests cases maskhints]
    set gds [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-maskhints-[pid].gds]
    set outcome {}
    foreach form {string_form dimension_form} {
        lassign [magic_output "load $form; gds write [list $gds]; puts WRITTEN" $folder] code output
        lappend outcome $form [expr {[string match "*WRITTEN*" $output] ? "written" : "crashed"}]
    }
    file delete $gds
    set outcome
} -result {string_form written dimension_form crashed}

cleanupTests
