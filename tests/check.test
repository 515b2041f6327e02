package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs

set cases [file join $root tests cases]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] omdcvs-check-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set serial 0

proc write_case {name text} {
    global scratch serial
    set path [file join $scratch [incr serial]-$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Each edit must match exactly once, so that a case whose text moved on
# stops instead of quietly testing the good input.
proc edited {case args} {
    global cases
    set text [omdcvs::read_file [file join $cases $case]]
    foreach {old new} $args {
        set count [llength [regexp -all -inline -- "***=$old" $text]]
        if {$count != 1} {
            error "edit of $case: \"$old\" occurs $count times"
        }
        set text [string map [list $old $new] $text]
    }
    return [write_case $case $text]
}

proc dump {case args} {
    return [omdcvs::check::read_layers [edited $case {*}$args]]
}

proc template_of {case args} {
    return [omdcvs::check::template [file rootname $case] [dump $case {*}$args]]
}

proc pins_of {case args} {
    return [omdcvs::check::pins [file rootname $case] [dump $case {*}$args]]
}

# the fill cell stretched to another width
proc fill_at {width} {
    global cases
    set text [omdcvs::read_file [file join $cases omdcvs_fill.layers]]
    set nwell [format %.3f [expr {$width + $::omdcvs::template::nwell_overhang}]]
    set text [string map [list 0.460 [format %.3f $width] 0.650 $nwell] $text]
    return [omdcvs::check::template omdcvs_fill [omdcvs::check::read_layers [write_case omdcvs_fill.layers $text]]]
}

proc table_with {args} {
    set table $::omdcvs::sizing::table
    foreach {path value} $args {
        dict set table {*}$path $value
    }
    return $table
}

proc table_without {path} {
    set table $::omdcvs::sizing::table
    dict unset table {*}$path
    return $table
}

proc magic_copy {args} {
    global cases scratch serial
    set folder [file join $scratch mag[incr serial]]
    file mkdir $folder
    foreach file [glob -directory [file join $cases mag] *.mag] {
        if {[file tail $file] ni $args} {
            file copy $file $folder
        }
    }
    return $folder
}

proc product_cells {} {
    set cells {}
    foreach name [omdcvs::topology::names] {
        set drives [dict get [omdcvs::topology::cell $name] drives]
        if {[llength $drives] == 0} {
            set drives [list {}]
        }
        foreach drive $drives {
            lappend cells [omdcvs::topology::cell_name $name $drive]
        }
    }
    return $cells
}

# exit code and messages of layers.py
proc klayout_dump {gds out} {
    global root
    set code [catch {exec klayout -b -zz -r [file join $root tcl layers.py] -rd gds=$gds -rd out=$out 2>@1} output]
    return [list $code [lsearch -all -inline [split $output \n] "layers.py: *"]]
}

# exit code and last line of the command-line check
proc check_command {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root tcl check.tcl] {*}$args 2>@1} output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set code [lindex $status 2]
        set output [string trimright [string range $output 0 [string last \n $output]] \n]
    }
    return [list $code [lindex [split $output \n] end]]
}

# the dump make wrote, or a fresh one from the built GDS
proc built_dump {cellname} {
    global root scratch
    set gds [file join $root build release lib gds $cellname.gds]
    set made [file join $root build checks $cellname.layers]
    if {[file isfile $made] && (![file exists $gds] || [file mtime $made] >= [file mtime $gds])} {
        return $made
    }
    if {![file isfile $gds]} {
        error "no $gds and no $made: build the cells with make views first"
    }
    set out [file join $scratch $cellname.layers]
    lassign [klayout_dump $gds $out] code messages
    if {$code} {
        error "layers.py failed on $gds: [join $messages {; }]"
    }
    return $out
}


# the reader

test reader-good {the inv_1 dump reads into its outline, shapes and labels} -body {
    set layers [omdcvs::check::read_layers [file join $cases omdcvs_inv_1.layers]]
    list [dict get $layers cell] [dict get $layers width] [dict get $layers height] \
        [llength [omdcvs::check::shapes $layers li1pin]] [llength [dict get $layers labels]]
} -result {omdcvs_inv_1 1.38 4.08 2 6}

test reader-garbled-number {a garbled number names its line} -body {
    dump omdcvs_inv_1.layers {0.000 2.910 1.380 2.910 1.380 -0.190} {0.000 2.9x0 1.380 2.910 1.380 -0.190}
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:3: "2.9x0" is not a number}

test reader-unknown-record {an unknown record names its line} -body {
    dump omdcvs_inv_1.layers {label li1label A} {text li1label A}
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:17: unknown record "text"}

test reader-field-count {a cell record with a field missing names its line} -body {
    dump omdcvs_inv_1.layers {cell omdcvs_inv_1 1.380 4.080} {cell omdcvs_inv_1 1.380}
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:1: a cell record has 4 fields, got 3}

test reader-odd-points {a shape with half a point names its line} -body {
    dump omdcvs_inv_1.layers {1.235 1.955 1.235 1.785} {1.235 1.955 1.235}
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:14: a shape record has*}

test reader-unknown-layer {a shape on an unknown layer names its line} -body {
    dump omdcvs_inv_1.layers {shape met1pin 0.000 -0.240} {shape met2 0.000 -0.240}
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:15: unknown shape layer "met2"}

test reader-blank-line {an empty line names its line} -body {
    dump omdcvs_inv_1.layers "\nlabel li1label A" "\n\nlabel li1label A"
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:17: empty line}

test reader-missing-end {a dump cut short fails} -body {
    dump omdcvs_inv_1.layers "\nend\n" "\n"
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:22: the file stops without an end line}

test reader-after-end {a record after the end line fails} -body {
    dump omdcvs_inv_1.layers "\nend\n" "\nend\nend\n"
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers:24: a record after the end line}

test reader-missing-cell {a dump without its cell record fails} -body {
    dump omdcvs_inv_1.layers "cell omdcvs_inv_1 1.380 4.080\n" ""
} -returnCodes error -match glob -result {*omdcvs_inv_1.layers: no cell record}

test reader-empty {an empty file fails} -body {
    omdcvs::check::read_layers [write_case empty.layers ""]
} -returnCodes error -match glob -result {*empty.layers: empty file}

test reader-missing-file {a missing file fails} -body {
    omdcvs::check::read_layers [file join $scratch none.layers]
} -returnCodes error -match glob -result {*none.layers: no such file}


# the template

test template-inv {the inv_1 case fits the template} -body {
    template_of omdcvs_inv_1.layers
} -result {}

test template-tap {the tap case fits the template with its implants inverted} -body {
    template_of omdcvs_tap.layers
} -result {}

test template-fill {the fill case fits the template} -body {
    template_of omdcvs_fill.layers
} -result {}

test template-nwell-edge-off {an nwell edge 0.005 um high fails} -body {
    template_of omdcvs_inv_1.layers {nwell -0.190 2.910 -0.190 4.270 1.570 4.270 1.570 2.910} \
        {nwell -0.190 2.915 -0.190 4.270 1.570 4.270 1.570 2.915}
} -match glob -result {{nwell runs from y 2.915 to 4.270 um, the template from 2.910 to 4.270 um} *}

test template-nwell-edge-within-tolerance {an nwell edge 0.002 um high is within half the grid} -body {
    template_of omdcvs_inv_1.layers {nwell -0.190 2.910 -0.190 4.270 1.570 4.270 1.570 2.910} \
        {nwell -0.190 2.912 -0.190 4.270 1.570 4.270 1.570 2.912}
} -result {}

test template-nsdm-edge-off {an nsdm edge 0.005 um low fails} -body {
    template_of omdcvs_inv_1.layers {0.000 2.910 1.380 2.910 1.380 -0.190} {0.000 2.905 1.380 2.905 1.380 -0.190}
} -result {{nsdm runs from y -0.190 to 2.905 um, the template from -0.190 to 2.910 um}}

test template-tap-psdm-off {the tap's inner psdm 0.005 um too close to the nwell edge fails} -body {
    template_of omdcvs_tap.layers {psdm 0.000 0.190 0.000 2.530 0.920 2.530} {psdm 0.000 0.190 0.000 2.535 0.920 2.535}
} -result [list "psdm of the tap runs over y 0.190 to 2.535, 3.890 to 4.270 um,\
    the template over 0.190 to 2.530, 3.890 to 4.270 um"]

test template-tap-plain-implants {a tap drawn with the implants of other cells fails} -body {
    set failures [omdcvs::check::template omdcvs_tap [dump omdcvs_fill.layers omdcvs_fill omdcvs_tap]]
    lmap failure $failures {string range $failure 0 [string first , $failure]-1}
} -result {{nsdm of the tap runs over y -0.190 to 2.910 um} {psdm of the tap runs over y 2.910 to 4.270 um}}

test template-width-over-limit {a width of 29.44 um, 64 sites, is past the limit} -body {
    fill_at 29.44
} -result {{width 29.440 um is over the 29.000 um limit}}

test template-width-under-limit {a width of 28.98 um, 63 sites, fits} -body {
    fill_at 28.98
} -result {}

test template-width-not-sites {a width of 0.70 um is no whole number of sites} -body {
    fill_at 0.70
} -result {{width 0.700 um is not a whole number of 0.460 um sites}}

test template-height {a height 0.005 um over fails} -body {
    template_of omdcvs_fill.layers {cell omdcvs_fill 0.460 4.080} {cell omdcvs_fill 0.460 4.085}
} -result {{height 4.085 um is not the template's 4.080 um}}

test template-rail-narrow {a VGND rail 0.005 um narrow fails} -body {
    template_of omdcvs_inv_1.layers {met1 0.000 -0.240 0.000 0.240 1.380 0.240 1.380 -0.240} \
        {met1 0.000 -0.235 0.000 0.240 1.380 0.240 1.380 -0.235}
} -result {{met1 does not cover the VGND rail from y -0.240 to 0.240 um across the cell}}

test template-li1-rail-narrow {a VPWR li1 rail 0.005 um narrow fails} -body {
    template_of omdcvs_inv_1.layers {0.000 3.910 0.000 4.250 1.380 4.250 1.380 3.910} \
        {0.000 3.910 0.000 4.245 1.380 4.245 1.380 3.910}
} -result {{li1 does not cover the VPWR rail from y 3.910 to 4.250 um across the cell}}

test template-diff-inset {diff 0.13 um from the left side fails} -body {
    template_of omdcvs_inv_1.layers {diff 0.325 0.520 0.325 0.940} {diff 0.130 0.520 0.130 0.940}
} -result {{diff (0.130, 0.520) to (1.055, 0.940) comes within 0.135 um of the cell's edge}}

test template-wrong-cell {a dump of another cell fails} -body {
    omdcvs::check::template omdcvs_inv_1 [dump omdcvs_fill.layers]
} -result {{the dump is of cell omdcvs_fill, not omdcvs_inv_1}}


# the pin grid

test pins-inv {the inv_1 case has its pins on the track grid} -body {
    pins_of omdcvs_inv_1.layers
} -result {}

test pins-off-grid {a pin 0.005 um off its column fails} -body {
    pins_of omdcvs_inv_1.layers {li1pin 0.605 1.785 0.605 1.955 0.775 1.955 0.775 1.785} \
        {li1pin 0.610 1.785 0.610 1.955 0.780 1.955 0.780 1.785}
} -result {{pin A centre (0.695, 1.870) is off the track grid, nearest crossing (0.690, 1.870)}}

test pins-on-met1 {a signal pin on met1 fails} -body {
    pins_of omdcvs_inv_1.layers {shape li1pin 0.605} {shape met1pin 0.605} {label li1label A} {label met1label A}
} -result {{signal A is labelled on met1label at (0.690, 1.870); signal pins are on li1 only} {port A has no li1 pin}}

test pins-missing {a missing pin fails} -body {
    pins_of omdcvs_inv_1.layers "shape li1pin 1.065 1.785 1.065 1.955 1.235 1.955 1.235 1.785\n" ""
} -result {{label Y on li1label at (1.150, 1.870) lies on no li1 pin} {port Y has no li1 pin}}

test pins-no-port {a pin whose name is no port fails} -body {
    pins_of omdcvs_inv_1.layers {label li1label Y} {label li1label Z}
} -result {{label Z on li1label at (1.150, 1.870) names no port of omdcvs_inv_1} {port Y has no li1 pin}}

test pins-dynamic-node {the label of a dynamic node on li1 is no pin and passes} -body {
    pins_of omdcvs_hs_1.layers
} -result {}

test pins-dynamic-node-on-met1 {the label of a dynamic node on met1 fails} -body {
    pins_of omdcvs_hs_1.layers {label li1label NH} {label met1label NH}
} -result {{label NH on met1label at (3.220, 0.850) names no port of omdcvs_hs_1}}

test pins-unlabelled {a pin without a label fails} -body {
    pins_of omdcvs_inv_1.layers "label li1label Y 1.150 1.870\n" ""
} -result {{li1 pin (1.065, 1.785) to (1.235, 1.955) has no label} {port Y has no li1 pin}}


# the sizing table

test table-product {the product's sizing table agrees with the topology} -body {
    omdcvs::check::sizing_table
} -result {}

test table-w-under {W 0.415 um is under the minimum} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MN w} 0.415]
} -result {{omdcvs_inv_1 device MN has W 0.415 um under the minimum 0.42 um}}

test table-w-minimum {W 0.42 um is the minimum} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MN w} 0.42]
} -result {}

test table-l-under {L 0.145 um is under the minimum} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MP l} 0.145]
} -result {{omdcvs_inv_1 device MP has L 0.145 um under the minimum 0.15 um}}

test table-l-minimum {L 0.15 um is the minimum} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MP l} 0.15]
} -result {}

test table-nf-zero {nf 0 is no finger count} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MN nf} 0]
} -result {{omdcvs_inv_1 device MN has nf "0", not a positive integer}}

test table-unknown-kind {a model kind the table does not know fails} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MN model} nfet_lvt]
} -result [list {omdcvs_inv_1 device MN has model kind "nfet_lvt", not one of nfet, pfet, pfet_hvt} \
    {omdcvs_inv_1 device MN is a nfet_lvt, where its role pulldown takes a nfet}]

test table-keeper-plain-pfet {a keeper given a plain pfet fails} -body {
    omdcvs::check::sizing_table \
        -cells {latch {drives {1} ports {D input Q output} devices {MK {role keeper d Q g D s VPWR b VPB}}}} \
        -table {latch {1 {MK {model pfet w 0.42 l 1.09 nf 1}}}}
} -result {{omdcvs_latch_1 device MK is a pfet, where its role keeper takes a pfet_hvt}}

test table-keeper-hvt {a keeper given a pfet_hvt passes} -body {
    omdcvs::check::sizing_table \
        -cells {latch {drives {1} ports {D input Q output} devices {MK {role keeper d Q g D s VPWR b VPB}}}} \
        -table {latch {1 {MK {model pfet_hvt w 0.42 l 1.09 nf 1}}}}
} -result {}

test table-keeper-short {a keeper of L 0.645 um is under the keeper minimum} -body {
    omdcvs::check::sizing_table -table [table_with {fa 1 MSK1 l} 0.645]
} -result {{omdcvs_fa_1 device MSK1 is a keeper of L 0.645 um under the keeper minimum 0.65 um}}

test table-keeper-minimum {a keeper of L 0.65 um is at the keeper minimum} -body {
    omdcvs::check::sizing_table -table [table_with {fa 1 MSK1 l} 0.65]
} -result {}

test table-device-missing {a topology device without an entry fails} -body {
    omdcvs::check::sizing_table -table [table_without {inv 1 MP}]
} -result {{omdcvs_inv_1 device MP has no sizing table entry}}

test table-device-extra {an entry without a topology device fails} -body {
    omdcvs::check::sizing_table -table [table_with {inv 1 MX} {model nfet w 0.42 l 0.15 nf 1}]
} -result {{omdcvs_inv_1 device MX is in the sizing table but not in the topology}}


# the sizing of the drawn devices

test layout-case {the inv_1 case's gencells match the table} -body {
    omdcvs::check::sizing_layout omdcvs_inv_1 [file join $cases mag]
} -result {}

test layout-parameters-differ {a gencell W that differs from the table fails} -body {
    set folder [magic_copy sky130_fd_pr__nfet_01v8_KFA2UZ.mag]
    set text [omdcvs::read_file [file join $cases mag sky130_fd_pr__nfet_01v8_KFA2UZ.mag]]
    set channel [open [file join $folder sky130_fd_pr__nfet_01v8_KFA2UZ.mag] w]
    puts -nonewline $channel [string map {"parameters w 0.42 " "parameters w 0.44 "} $text]
    close $channel
    omdcvs::check::sizing_layout omdcvs_inv_1 $folder
} -result {{device MN: sky130_fd_pr__nfet_01v8_KFA2UZ.mag has w 0.44 where the sizing table has 0.42}}

test layout-missing-subcell {a missing gencell file fails} -body {
    set folder [magic_copy sky130_fd_pr__pfet_01v8_W5MEK3.mag]
    string map [list $folder FOLDER] [omdcvs::check::sizing_layout omdcvs_inv_1 $folder]
} -result {{device MP: its cell sky130_fd_pr__pfet_01v8_W5MEK3.mag is missing from FOLDER}}

test layout-wrong-model {a gencell of another model than the table's fails} -body {
    omdcvs::check::sizing_layout omdcvs_inv_1 [file join $cases mag] -table [table_with {inv 1 MP model} pfet_hvt]
} -result {{device MP is a sky130_fd_pr__pfet_01v8 where the sizing table has sky130_fd_pr__pfet_01v8_hvt}}

test layout-use-without-entry {a gencell use without a table entry fails} -body {
    omdcvs::check::sizing_layout omdcvs_inv_1 [file join $cases mag] -table [table_without {inv 1 MP}]
} -result {{device MP (sky130_fd_pr__pfet_01v8_W5MEK3) in omdcvs_inv_1.mag has no sizing table entry}}

test layout-entry-without-use {a table device without a use fails} -body {
    set table [table_with {inv 1 MX} {model nfet w 0.42 l 0.15 nf 1}]
    omdcvs::check::sizing_layout omdcvs_inv_1 [file join $cases mag] -table $table
} -result {{device MX of the sizing table has no use in omdcvs_inv_1.mag}}

test layout-missing-cell {a missing cell layout stops the check} -body {
    omdcvs::check::sizing_layout omdcvs_inv_1 [file join $scratch nowhere]
} -returnCodes error -match glob -result {no layout */nowhere/omdcvs_inv_1.mag}


# the command line

test main-pass {the command line passes the inv_1 case} -body {
    check_command omdcvs_inv_1 [file join $cases omdcvs_inv_1.layers] [file join $cases mag]
} -result {0 {omdcvs_inv_1: 4 checks, 0 failures}}

test main-fail {the command line exits 1 on a failure} -body {
    set path [edited omdcvs_inv_1.layers {0.000 2.910 1.380 2.910 1.380 -0.190} {0.000 2.905 1.380 2.905 1.380 -0.190}]
    check_command omdcvs_inv_1 $path [file join $cases mag]
} -result {1 {omdcvs_inv_1: 4 checks, 1 failure}}

test main-no-dump {the command line exits 1 when the dump is missing} -body {
    check_command omdcvs_inv_1 [file join $scratch none.layers] [file join $cases mag]
} -result {1 {omdcvs_inv_1: 4 checks, 3 failures}}


# layers.py

test layers-missing-gds {layers.py exits non-zero on a missing GDS and leaves no dump} -body {
    set out [write_case stale.layers "cell omdcvs_fill 0.460 4.080\nend\n"]
    lassign [klayout_dump [file join $scratch none.gds] $out] code messages
    list $code $messages [file exists $out]
} -match glob -result {1 {{layers.py: no GDS file */none.gds}} 0}

test layers-no-boundary {layers.py exits non-zero on a GDS without a boundary} -body {
    set gds [file join $scratch unbounded.gds]
    exec klayout -b -zz -r [file join $cases unbounded.py] -rd gds=$gds 2>@1
    set out [file join $scratch unbounded.layers]
    lassign [klayout_dump $gds $out] code messages
    list $code $messages [file exists $out]
} -match glob -result {1 {{layers.py: */unbounded.gds: cell omdcvs_fill has no boundary on 235/4}} 0}


# the built cells

foreach cellname [product_cells] {
    test built-$cellname "the built $cellname passes the template, pin and sizing checks" -body {
        set layers [omdcvs::check::read_layers [built_dump $cellname]]
        concat [omdcvs::check::template $cellname $layers] [omdcvs::check::pins $cellname $layers] \
            [omdcvs::check::sizing_layout $cellname [file join $root build release]]
    } -result {}
}

file delete -force $scratch
cleanupTests
