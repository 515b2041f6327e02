package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-block-test-[pid]]
file mkdir $scratch

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

test block-1.1 {the committed netlist of the block is the one that block/generate.tcl writes} -body {
    exec env TCLLIBPATH=[file join $root tcl] tclsh [file join $root block generate.tcl] [file join $scratch adder4.v]
    expr {[read_text [file join $scratch adder4.v]] eq [read_text [file join $root block omdcvs_adder4.v]]}
} -result 1

test block-1.2 {each stage has one fa_1 and one hs_1, and the inverters buffer AO to EN and form the reset chain} -body {
    set text [read_text [file join $root block omdcvs_adder4.v]]
    list [regexp -all {omdcvs_fa_1 } $text] [regexp -all {omdcvs_hs_1 } $text] [regexp -all {omdcvs_inv_1 (ao|en)_inv} $text] \
        [regexp -all {omdcvs_inv_1 reset_(inv|buf)} $text]
} -result {4 4 6 8}

test block-1.3 {the routed block uses every row cell} -body {
    set def [file join $root build block omdcvs_adder4.def]
    if {![file isfile $def]} {
        error "no $def: run make block first"
    }
    set text [read_text $def]
    lmap cell {omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap omdcvs_fill} {
        expr {[regexp " $cell \\+ (SOURCE DIST \\+ )?(PLACED|FIXED)" $text] ? [continue] : $cell}
    }
} -result {}

# the testbench with its defaults, on the cells' Verilog models with
# their specify delays
proc simulate {} {
    global root scratch
    exec iverilog -g2012 -gspecify -o [file join $scratch tb.vvp] [file join $root block tb_adder4.v] \
        [file join $root lib verilog omdcvs.v] [file join $root block omdcvs_adder4.v]
    return [lindex [split [exec vvp -n [file join $scratch tb.vvp]] \n] 0]
}

test block-2.1 {sixteen operand sets pass through the block from reset, each sum delivered once and right} -constraints listedMiss -body {
    simulate
} -result {PASS 16 sets}

file delete -force $scratch
cleanupTests
