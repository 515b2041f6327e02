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

test block-1.1 {the committed netlist of the block is the one that block/generate.tcl writes from the committed Liberty files} -body {
    exec env TCLLIBPATH=[file join $root tcl] tclsh [file join $root block generate.tcl] [file join $scratch adder4.v] 4 \
        {*}[lmap path {omdcvs__tt_027C.lib omdcvs__ss_125C.lib corners/omdcvs__ff_125C.lib corners/omdcvs__ff_n40C.lib corners/omdcvs__ss_n40C.lib} {
            file join $root lib $path
        }]
    expr {[read_text [file join $scratch adder4.v]] eq [read_text [file join $root block omdcvs_adder4.v]]}
} -result 1

test block-1.2 {each stage adds with one fa_1 under one hs_1, fa_1 buffers carry the other bits, and inv_1 drive EN and the reset chain} -body {
    set text [read_text [file join $root block omdcvs_adder4.v]]
    list [regexp -all {omdcvs_fa_1 adder} $text] [regexp -all {omdcvs_fa_1 buffer} $text] [regexp -all {omdcvs_hs_1 } $text] \
        [regexp -all {omdcvs_inv_1 ao_inv} $text] [regexp -all {omdcvs_inv_1 en_inv} $text] [regexp -all {omdcvs_inv_1 reset_(inv|buf)} $text]
} -result {4 18 4 3 18 8}

test block-1.4 {a buffer's three inputs are one pair, and its COUT is left open} -body {
    set text [read_text [file join $root block omdcvs_adder4.v]]
    set wrong {}
    foreach {line x x_n} [regexp -all -inline {omdcvs_fa_1 buffer\S+ \(\.A\((\w+)\), \.A_N\((\w+)\)[^;]*;} $text] {
        if {![string match "*.B($x), .B_N($x_n), .CIN($x), .CIN_N($x_n),*" $line] || ![string match {*.COUT(), .COUT_N()*} $line]} {
            lappend wrong $line
        }
    }
    list [regexp -all {omdcvs_fa_1 buffer} $text] $wrong
} -result {18 {}}

test block-1.5 {every later hs_1 watches sum 0 as it enters its stage, which ties with the slowest pairs from EN, and hs 0 watches CIN} -body {
    set text [read_text [file join $root block omdcvs_adder4.v]]
    regexp -all -inline {omdcvs_hs_1 hs\d \(\.I\(\w+\)} $text
} -result {{omdcvs_hs_1 hs0 (.I(CIN)} {omdcvs_hs_1 hs1 (.I(stage1_sum0)} {omdcvs_hs_1 hs2 (.I(stage2_sum0)} {omdcvs_hs_1 hs3 (.I(stage3_sum0)}}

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

test block-1.6 {the committed port table is the one that block/ports.tcl writes from the committed Liberty files} -body {
    exec env TCLLIBPATH=[file join $root tcl] tclsh [file join $root block ports.tcl] [file join $scratch ports.txt] 4 \
        [file join $root lib omdcvs__tt_027C.lib] [file join $root lib omdcvs__ss_125C.lib] \
        {*}[lmap corner {ff_125C ff_n40C ss_n40C} {file join $root lib corners omdcvs__$corner.lib}]
    expr {[read_text [file join $scratch ports.txt]] eq [read_text [file join $root doc results ports.txt]]}
} -result 1

source [file join $root block models.tcl]

# Each figure of the port table at its binding corner, and that corner.
proc port_figures {} {
    global root
    set figures [dict create]
    set corners {}
    foreach line [split [read_text [file join $root doc results ports.txt]] \n] {
        if {[regexp {^figure +unit +(.*) +binding +meaning$} $line -> names]} {
            set corners $names
        } elseif {[regexp {^(withdraw|ack_delay|ack_low|reset) +ns +(.*)$} $line -> name rest]} {
            set fields [lrange $rest 0 [llength $corners]]
            set binding [lindex $fields end]
            set column [lsearch -exact $corners $binding]
            if {$column < 0} {
                error "doc/results/ports.txt binds $name to $binding, which is no column"
            }
            dict set figures $name [lindex $fields $column]
            dict set figures ${name}_corner $binding
        }
    }
    if {[dict size $figures] != 8} {
        error "doc/results/ports.txt gives [expr {[dict size $figures] / 2}] of the four figures"
    }
    return $figures
}

proc liberty_of {corner} {
    global root
    foreach folder {lib lib/corners} {
        set path [file join $root $folder omdcvs__$corner.lib]
        if {[file exists $path]} {
            return $path
        }
    }
    error "no Liberty file of $corner"
}

# The testbench on the cells' Verilog models with the specify delays of
# one corner's tables, at the port table's figures with some of them
# moved.
proc simulate {corner args} {
    global root scratch
    set figures [dict merge [port_figures] $args]
    set models [file join $scratch models_$corner.v]
    exec env TCLLIBPATH=[file join $root tcl] tclsh [file join $root block models.tcl] $models \
        [file join $root lib verilog omdcvs.v] [liberty_of $corner]
    set options [list -P tb_adder4.WITHDRAW=[dict get $figures withdraw] -P tb_adder4.ACK_DELAY=[dict get $figures ack_delay] \
        -P tb_adder4.ACK_LOW=[dict get $figures ack_low] -P tb_adder4.RESET_TIME=[dict get $figures reset]]
    exec iverilog -g2012 -gspecify {*}$options -o [file join $scratch tb.vvp] [file join $root block tb_adder4.v] \
        $models [file join $root block omdcvs_adder4.v]
    return [lindex [split [exec vvp -n [file join $scratch tb.vvp]] \n] 0]
}

test block-2.1 {32 operand sets pass through the block from reset at the port table's limits, with the delays of each figure's binding corner} -body {
    set figures [port_figures]
    lsort -unique [lmap corner [lsort -unique [lmap name {withdraw ack_delay ack_low} {dict get $figures ${name}_corner}]] {
        simulate $corner
    }]
} -result {{PASS 32 sets}}

test block-2.2 {a producer that withdraws 10 ps later than the table allows fails the simulation at the binding corner} -constraints listedMiss -body {
    set figures [port_figures]
    string range [simulate [dict get $figures withdraw_corner] withdraw [expr {[dict get $figures withdraw] + 0.01}]] 0 3
} -result FAIL

test block-2.3 {a consumer that drops ACK 10 ps sooner than the table allows fails the simulation at the binding corner} -constraints listedMiss -body {
    set figures [port_figures]
    string range [simulate [dict get $figures ack_delay_corner] ack_delay [expr {[dict get $figures ack_delay] - 0.01}]] 0 3
} -result FAIL

test block-2.7 {a producer that withdraws 20 ps later than the table allows fails the simulation at the binding corner} -body {
    set figures [port_figures]
    string range [simulate [dict get $figures withdraw_corner] withdraw [expr {[dict get $figures withdraw] + 0.02}]] 0 3
} -result FAIL

test block-2.8 {a consumer that drops ACK 20 ps sooner than the table allows fails the simulation at the binding corner} -body {
    set figures [port_figures]
    string range [simulate [dict get $figures ack_delay_corner] ack_delay [expr {[dict get $figures ack_delay] - 0.02}]] 0 3
} -result FAIL

test block-2.5 {the models at tt_027C are the release's models, and another corner's take its tables} -body {
    set text [omdcvs::read_file [file join $root lib verilog omdcvs.v]]
    set tt [models::at_corner $text [ports::read_liberty [liberty_of tt_027C]] tt_027C]
    set ss [models::at_corner $text [ports::read_liberty [liberty_of ss_125C]] ss_125C]
    regexp {\(CIN => SUM\) = ([0-9.]+);} $ss -> slow
    set library [ports::read_liberty [liberty_of ss_125C]]
    list [expr {$tt eq $text}] [expr {$slow == [format %.3f [dict get $library delays {omdcvs_fa_1 CIN SUM rise}]]}] \
        [regexp {// delays of the ss_125C tables} $ss]
} -result {1 1 1}

test block-2.6 {an arc that the Liberty file lacks and a line of specify that is no arc stop the models} -body {
    set library [ports::read_liberty [liberty_of tt_027C]]
    set text "module omdcvs_inv_1 (A, Y);\n    specify\n        (A => Z) = 0.1;\n    endspecify\nendmodule"
    set garbled "module omdcvs_inv_1 (A, Y);\n    specify\n        A => Y = 0.1;\n    endspecify\nendmodule"
    list [catch {models::at_corner $text $library tt_027C} one] $one [catch {models::at_corner $garbled $library tt_027C} two] $two
} -result {1 {line 3 of the models: the Liberty file gives 0 edges from A to Z of omdcvs_inv_1, where the model has one} 1 {line 3 of the models: "A => Y = 0.1;" is no arc}}

test block-2.4 {the testbench given no port figures fails} -body {
    exec iverilog -g2012 -gspecify -o [file join $scratch bare.vvp] [file join $root block tb_adder4.v] \
        [file join $root lib verilog omdcvs.v] [file join $root block omdcvs_adder4.v]
    lindex [split [exec vvp -n [file join $scratch bare.vvp]] \n] 0
} -result {FAIL the port figures were not given}

source [file join $root block gds.tcl]

proc routes {lines} {
    return "VERSION 5.8 ;\nNETS 1 ;\n[join $lines \n]\nEND NETS\nEND DESIGN\n"
}

test block-3.1 {an extension of 0 where a route turns is dropped, so that Magic leaves no notch at the corner} -body {
    corner_extensions [routes {{- x ( u A ) + ROUTED met1 ( 10 20 ) M1M2_PR ( * 50 0 ) ( 80 * ) ;}}]
} -result [routes {{- x ( u A ) + ROUTED met1 ( 10 20 ) M1M2_PR ( * 50 ) ( 80 * ) ;}}]

test block-3.2 {extensions of 0 at a route's ends, on a route that runs straight on or turns back, and on a point of no length stay} -body {
    set lines {
        {- a ( u A ) + ROUTED met1 ( 10 20 0 ) ( 80 * ) ( * 60 0 ) ;}
        {- b ( u A ) + ROUTED met2 ( 10 20 ) ( * 50 0 ) ( * 90 ) ;}
        {- c ( u A ) + ROUTED met2 ( 10 20 ) ( * 50 0 ) ( * 30 ) ;}
        {- d ( u A ) + ROUTED met2 ( 10 20 ) M1M2_PR ( * * 0 ) ( 40 * 0 ) ;}
        {  NEW met1 ( 10 20 0 ) ( 40 * ) ;}
    }
    expr {[corner_extensions [routes $lines]] eq [routes $lines]}
} -result 1

test block-3.3 {a DEF without its NETS section and a point that cannot be read stop the GDS} -body {
    list [catch {corner_extensions "VERSION 5.8 ;\nEND DESIGN\n"} one] $one \
        [catch {corner_extensions [routes {{- x ( u A ) + ROUTED met1 ( * 20 ) ( 30 * ) ;}}]} two] $two \
        [catch {corner_extensions [routes {{- x ( u A ) + ROUTED met1 ( 10 20 0 5 ) ( 30 * ) ;}}]} three] $three
} -result {1 {the DEF has no NETS section} 1 {the DEF's point "( * 20 )" has no coordinate to repeat} 1 {the DEF's point "( 10 20 0 5 )" is no x y or x y extension}}

file delete -force $scratch
cleanupTests
