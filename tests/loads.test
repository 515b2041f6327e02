package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loads]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-loads-test-[pid]]
file mkdir $scratch
source [file join $root block generate.tcl]

set tt [file join $cases omdcvs__tt_027C.lib]
set ss [file join $cases omdcvs__ss_125C.lib]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_case {name text} {
    global scratch
    file mkdir [file dirname [file join $scratch $name]]
    set path [file join $scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# The rows of one delay table of a fixture replaced, each row a list of
# three delays over the loads of the grid.
proc retable {text output related kind rows} {
    set lines {}
    set pin {}
    set from {}
    set state 0
    foreach line [split $text \n] {
        if {$state == 2} {
            if {[string match {*);*} $line]} {
                set state 0
            }
            continue
        }
        regexp {^\s*pin \("([^"]+)"\)} $line -> pin
        regexp {^\s*related_pin : "([^"]+)";} $line -> from
        if {$pin eq $output && $from eq $related && [regexp "^\\s*$kind \\(" $line]} {
            set state 1
        }
        if {$state == 1 && [regexp {^(\s*)values\(} $line -> indent]} {
            set quoted [lmap row $rows {format {"%s"} [join $row {, }]}]
            lappend lines "${indent}values([join $quoted ", \\\n$indent    "]);"
            set state [expr {[string match {*);*} $line] ? 0 : 2}]
            continue
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# one pin's capacitance in a fixture replaced
proc recapacitance {text cell pin value} {
    set at [string first "cell (\"$cell\")" $text]
    set at [string first "pin (\"$pin\")" $text $at]
    regexp -start $at -indices {capacitance : [0-9.]+;} $text range
    return [string replace $text {*}$range "capacitance : $value;"]
}

proc generate {name args} {
    global root scratch
    set out [file join $scratch $name.v]
    exec env TCLLIBPATH=[file join $root tcl] [info nameofexecutable] [file join $root block generate.tcl] $out 4 {*}$args
    return [read_text $out]
}

proc load_line {text net} {
    regexp -line "^// $net +(\\S+) +(\\S+) +(\\S+)$" $text line
    return [lrange $line 2 end]
}

proc watched {text} {
    lmap {match pair} [regexp -all -inline {omdcvs_hs_1 hs\d \(\.I\((\w+)\)} $text] {set pair}
}

# stage1_sum0_n drives A_N, B_N and CIN_N of buffer1_sum0 and I_N of hs1,
# in the tt_027C fixture 5.465, 6.786, 5.193 and 1.150 fF, with 0.35 fF of
# wire for each pin: 19.994 fF
test loads-1.1 {the load of a rail is its pins' capacitance with 0.35 fF of wire for each pin} -body {
    load_line [generate base $tt $ss] stage1_sum0_n
} -result {19.99 10.00 adder0/SUM_N}

# the ss_125C fixture with A_N at 7.401 fF, over tt_027C's 5.465 fF, while
# B_N, CIN_N and I_N stay larger at tt_027C: 21.930 fF
test loads-1.2 {each pin counts at its largest over the Liberty files, in either order} -body {
    set heavy [write_case heavy/omdcvs__ss_125C.lib [recapacitance [read_text $ss] omdcvs_fa_1 A_N 0.007401]]
    list [load_line [generate first $tt $heavy] stage1_sum0_n] [load_line [generate second $heavy $tt] stage1_sum0_n]
} -result {{21.93 10.00 adder0/SUM_N} {21.93 10.00 adder0/SUM_N}}

test loads-1.3 {an output port counts as the library's largest data input, B_N, with its wire} -body {
    load_line [generate ports $tt $ss] S0
} -result {7.14 10.00 buffer3_sum0/SUM}

test loads-1.4 {a net without a max_capacitance in any file says so} -body {
    set bare [write_case bare/omdcvs__tt_027C.lib [regsub -all -line {^\s*max_capacitance : .*\n} [read_text $tt] {}]]
    load_line [generate bare $bare] stage1_sum0_n
} -result {19.99 none adder0/SUM_N}

test loads-2.1 {where every pair that feeds a buffer is equally slow, every later hs_1 watches sum 0} -body {
    watched [generate watched $tt $ss]
} -result {CIN stage1_sum0 stage2_sum0 stage3_sum0}

# SUM and SUM_N that rise sooner under a heavier load make the lightest
# pair entering each stage, the operand that drives only the adder's A
# pins, the slowest.
test loads-2.2 {the watched pair follows the slowest rail at its load, in either order of the slopes} -body {
    set text [read_text $tt]
    foreach rail {SUM SUM_N} {
        set text [retable $text $rail EN cell_rise {{0.9 0.8 0.7} {0.9 0.8 0.7} {0.9 0.8 0.7}}]
    }
    set falling [write_case falling/omdcvs__tt_027C.lib $text]
    list [watched [generate rising $tt]] [watched [generate falling $falling]]
} -result {{CIN stage1_sum0 stage2_sum0 stage3_sum0} {CIN stage1_a1 stage2_a2 stage3_a3}}

test loads-2.3 {a carry slower from EN than every other pair stops the generator} -body {
    set text [read_text $ss]
    foreach rail {COUT COUT_N} {
        set text [retable $text $rail EN cell_rise {{2.0 2.1 2.2} {2.0 2.1 2.2} {2.0 2.1 2.2}}]
    }
    generate carry $tt [write_case carry/omdcvs__ss_125C.lib $text]
} -returnCodes error -match glob -result {*the carry entering stage 1 is the slowest pair from EN (2.1*}

test loads-2.4 {the delay is interpolated in load at the reference slew and extended past the grid} -body {
    list [adder::interpolate {{0.002 0.006 0.018} {0.2 0.3 0.6}} 0.004] [adder::interpolate {{0.002 0.006 0.018} {0.2 0.3 0.6}} 0.024]
} -result {0.25 0.75}

file delete -force $scratch
cleanupTests
