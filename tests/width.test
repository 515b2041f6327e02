package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs

# A plan in a cell of the given number of columns, each device given as
# name, row, gate column, L, block and the nets of its left and right
# contacts, and each bridge as row and the columns of its two contacts.
proc sketch {columns devices {bridges {}}} {
    set pitch $omdcvs::place::column_pitch
    set shapes [dict create]
    set contacts [dict create]
    foreach device $devices {
        lassign $device name row gate l block left_net right_net
        set offset [omdcvs::place::contact_columns $l]
        dict set shapes $name [dict create x [expr {$gate * $pitch}] y 0.87 w 0.42 l $l args {} row $row block $block]
        foreach column [list [expr {$gate - $offset}] [expr {$gate + $offset}]] net [list $left_net $right_net] {
            dict set contacts $column,$row [dict create column $column net $net row $row]
        }
    }
    set drawn [lmap bridge $bridges {
        lassign $bridge row left right
        list [expr {$left * $pitch + 0.145}] [expr {$right * $pitch - 0.145}] $row 0.87 0.42 $left $right
    }]
    return [dict create width [expr {$columns * $pitch}] columns [expr {$columns + 1}] \
        shapes $shapes contacts $contacts bridges $drawn]
}

# columns of each cause, in the order of the causes
proc counts {plan} {
    dict values [dict get [omdcvs::width::measure $plan] counts]
}

proc shared {plan} {
    dict get [omdcvs::width::measure $plan] shared
}

proc swap_rows {devices} {
    lmap device $devices {lreplace $device 1 1 [expr {[lindex $device 1] eq "n" ? "p" : "n"}]}
}

test width-1.1 {the causes are listed in their order of precedence} -body {
    set omdcvs::width::causes
} -result {{contacted pitch} {long gates} bridges {breaks inside a block} {breaks between blocks} edges}

test width-1.2 {one device takes two columns of contacted pitch between two edges} -body {
    counts [sketch 6 {{A n 3 0.15 0 X Y}}]
} -result {2 0 0 0 0 4}

test width-1.3 {an nfet and a pfet on one gate take one contacted pitch} -body {
    counts [sketch 6 {{A n 3 0.15 0 X Y} {B p 3 0.15 0 U V}}]
} -result {2 0 0 0 0 4}

test width-1.4 {three devices sharing their contacts take three contacted pitches} -body {
    counts [sketch 10 {{A n 3 0.15 0 X Y} {B n 5 0.15 0 Y Z} {C n 7 0.15 0 Z W}}]
} -result {6 0 0 0 0 4}

set keeper {{K p 6 1.09 0 NH VPWR} {H n 6 0.15 0 NH HF}}
set covered {{K p 6 1.09 0 NH VPWR} {H n 6 0.15 0 NH HF} {F n 4 0.15 0 HF NH}}

test width-2.1 {a keeper takes two long-gate columns each side of its contacted pitch} -body {
    counts [sketch 12 $keeper]
} -result {2 4 0 0 0 6}

test width-2.2 {a keeper column under an offset-1 device of the other row is contacted pitch} -body {
    counts [sketch 12 $covered]
} -result {4 2 0 0 0 6}

test width-2.3 {the keeper's columns are the same in either row and in either order} -body {
    list [counts [sketch 12 [swap_rows $keeper]]] [counts [sketch 12 [lreverse $keeper]]] \
        [counts [sketch 12 [swap_rows $covered]]] [counts [sketch 12 [lreverse $covered]]]
} -result {{2 4 0 0 0 6} {2 4 0 0 0 6} {4 2 0 0 0 6} {4 2 0 0 0 6}}

test width-3.1 {a bridge takes the columns between its two contacts} -body {
    counts [sketch 10 {{A n 3 0.15 0 P X} {B n 7 0.15 0 X Q}} {{n 4 6}}]
} -result {4 0 2 0 0 4}

test width-3.2 {a bridge under a keeper's long gate gives those columns to the long gate} -body {
    set plan [sketch 16 {{A n 3 0.15 0 P X} {B n 9 0.15 0 X Y} {K p 9 1.09 0 Y VPWR}} {{n 4 8}}]
    list [counts $plan] [shared $plan]
} -result {{4 4 2 0 0 6} {{{long gates} bridges} 2}}

test width-4.1 {a gap of three columns inside a block against one of four} -body {
    list [counts [sketch 12 {{A n 3 0.15 0 P X} {B n 8 0.15 0 Y Q}}]] \
        [counts [sketch 12 {{A n 3 0.15 0 P X} {B n 9 0.15 0 Y Q}}]]
} -result {{4 0 0 3 0 5} {4 0 0 4 0 4}}

test width-4.2 {a gap of three columns between blocks against one of four} -body {
    list [counts [sketch 12 {{A n 3 0.15 0 P X} {B n 8 0.15 1 Y Q}}]] \
        [counts [sketch 12 {{A n 3 0.15 0 P X} {B n 9 0.15 1 Y Q}}]]
} -result {{4 0 0 0 3 5} {4 0 0 0 4 4}}

# The nfet gap from column 4 to 7 lies inside the pfet gap from 4 to 9.
set nested {{A n 3 0.15 0 P X} {B n 8 0.15 0 Y Q} {C p 3 0.15 0 R S} {D p 10 0.15 1 T U}}
set nested_between {{A n 3 0.15 0 P X} {B n 8 0.15 1 Y Q} {C p 3 0.15 0 R S} {D p 10 0.15 0 T U}}

test width-4.3 {of two gaps under a column the shorter gives the cause, in either row} -body {
    list [counts [sketch 14 $nested]] [counts [sketch 14 [swap_rows $nested]]] \
        [counts [sketch 14 $nested_between]] [counts [sketch 14 [swap_rows $nested_between]]]
} -result {{6 0 0 3 0 5} {6 0 0 3 0 5} {6 0 0 0 3 5} {6 0 0 0 3 5}}

set level {{A n 3 0.15 0 P X} {B n 8 0.15 0 Y Q} {C p 3 0.15 0 R S} {D p 8 0.15 1 T U}}

test width-4.4 {of two gaps of one length the one inside a block gives the cause, in either row} -body {
    set plan [sketch 12 $level]
    list [counts $plan] [counts [sketch 12 [swap_rows $level]]] [counts [sketch 12 [lreverse $level]]] [shared $plan]
} -result {{4 0 0 3 0 5} {4 0 0 3 0 5} {4 0 0 3 0 5} {{{breaks inside a block} {breaks between blocks}} 3}}

test width-4.5 {rows that do not overlap break from the last contact of one to the first of the other} -body {
    list [counts [sketch 12 {{A p 3 0.15 0 P X} {B n 8 0.15 1 Y Q}}]] \
        [counts [sketch 12 {{A n 3 0.15 0 P X} {B p 8 0.15 1 Y Q}}]] \
        [counts [sketch 12 {{B n 8 0.15 1 Y Q} {A p 3 0.15 0 P X}}]]
} -result {{4 0 0 0 3 5} {4 0 0 0 3 5} {4 0 0 0 3 5}}

test width-5.1 {the edges run to the outermost contacts of either row, in either order} -body {
    set plan [sketch 14 {{A n 3 0.15 0 P X} {K p 9 1.09 1 NH VPWR} {H n 9 0.15 1 NH HF}}]
    set reversed [sketch 14 {{H n 9 0.15 1 NH HF} {K p 9 1.09 1 NH VPWR} {A n 3 0.15 0 P X}}]
    list [counts $plan] [counts $reversed] [lindex [dict get [omdcvs::width::measure $plan] given] end]
} -result {{4 4 0 0 2 4} {4 4 0 0 2 4} edges}

test width-6.1 {a plan without its width fails} -body {
    set plan [sketch 6 {{A n 3 0.15 0 X Y}}]
    dict unset plan width
    omdcvs::width::measure $plan
} -returnCodes error -result {the plan has no width}

test width-6.2 {a width that is not a number fails} -body {
    omdcvs::width::measure [dict replace [sketch 6 {{A n 3 0.15 0 X Y}}] width wide]
} -returnCodes error -result {the plan's width "wide" is not a number}

test width-6.3 {a width off the column grid fails} -body {
    omdcvs::width::measure [dict replace [sketch 6 {{A n 3 0.15 0 X Y}}] width 1.5]
} -returnCodes error -result {the plan's width of 1.5 um is not on the 0.23 um column grid}

test width-6.4 {a device without its row fails} -body {
    set plan [sketch 6 {{A n 3 0.15 0 X Y}}]
    dict unset plan shapes A row
    omdcvs::width::measure $plan
} -returnCodes error -result {device A has no row}

test width-6.5 {a device in a row other than n or p fails} -body {
    set plan [sketch 6 {{A n 3 0.15 0 X Y}}]
    dict set plan shapes A row q
    omdcvs::width::measure $plan
} -returnCodes error -result {device A has row "q", not n or p}

test width-6.6 {a device without its block fails} -body {
    set plan [sketch 6 {{A n 3 0.15 0 X Y}}]
    dict unset plan shapes A block
    omdcvs::width::measure $plan
} -returnCodes error -result {device A has no block}

test width-6.7 {a garbled or empty plan fails} -body {
    list [catch {omdcvs::width::measure "width 1.38 shapes \{"} message] $message \
        [catch {omdcvs::width::measure {}} message] $message
} -result {1 {the plan is not a dictionary} 1 {the plan is empty}}

test width-6.8 {a plan without devices fails} -body {
    omdcvs::width::measure [dict create width 1.38 shapes {} contacts {} bridges {}]
} -returnCodes error -result {the plan places no device}

test width-6.9 {a device without one of its contacts fails} -body {
    set plan [sketch 6 {{A n 3 0.15 0 X Y}}]
    dict unset plan contacts 4,n
    omdcvs::width::measure $plan
} -returnCodes error -result {device A has no contact at column 4 of row n}

test width-6.10 {a contact of no device fails} -body {
    set plan [sketch 12 {{A n 3 0.15 0 X Y}}]
    dict set plan contacts 10,n {column 10 net Z row n}
    omdcvs::width::measure $plan
} -returnCodes error -result {contact 10,n belongs to no device}

test width-6.11 {devices that overlap in one row fail} -body {
    omdcvs::width::measure [sketch 12 {{A n 3 0.15 0 X Y} {K n 5 1.09 0 U V}}]
} -returnCodes error -result {devices A and K overlap at column 2 of row n}

test width-6.12 {gates one column apart fail} -body {
    omdcvs::width::measure [sketch 12 {{A n 3 0.15 0 X Y} {B p 4 0.15 0 U V}}]
} -returnCodes error -result {gates at columns 3 and 4 stand closer than the contacted pitch of two columns}

test width-6.13 {a bridge between contacts of two nets fails} -body {
    omdcvs::width::measure [sketch 10 {{A n 3 0.15 0 P X} {B n 7 0.15 0 Y Q}} {{n 4 6}}]
} -returnCodes error -result {bridge from column 4 to 6 of row n joins nets X and Y}

test width-6.14 {a contact beyond the width fails} -body {
    omdcvs::width::measure [sketch 3 {{A n 3 0.15 0 X Y}}]
} -returnCodes error -result {contact 4,n lies outside the width of 3 columns}

test width-6.15 {a plan without its shapes fails} -body {
    set plan [sketch 6 {{A n 3 0.15 0 X Y}}]
    dict unset plan shapes
    omdcvs::width::measure $plan
} -returnCodes error -result {the plan has no shapes}

test width-7.1 {the table adds the causes up to the width of the plan} -body {
    omdcvs::width::table omdcvs_sketch [sketch 16 {{A n 3 0.15 0 P X} {B n 9 0.15 0 X Y} {K p 9 1.09 0 Y VPWR}} {{n 4 8}}]
} -result {omdcvs_sketch, 3.68 um wide, 16 columns of 0.23 um

cause                       columns        um
contacted pitch                   4      0.92
long gates                        4      0.92
bridges                           2      0.46
breaks inside a block             0      0.00
breaks between blocks             0      0.00
edges                             6      1.38
total                            16      3.68
width of the plan                16      3.68

columns with a second cause, given to the first       columns
long gates over bridges                                     2
}

test width-8.1 {fa_1 and hs_1 add up to their width with two columns of contacted pitch for each gate column} -body {
    lmap name {fa hs} {
        set plan [omdcvs::place::plan $name 1]
        set measure [omdcvs::width::measure $plan]
        set gates [lsort -unique [lmap {device shape} [dict get $plan shapes] {omdcvs::place::grid [dict get $shape x]}]]
        list [expr {[tcl::mathop::+ {*}[dict values [dict get $measure counts]]] == [omdcvs::place::grid [dict get $plan width]]}] \
            [expr {[dict get $measure counts {contacted pitch}] == 2 * [llength $gates]}]
    }
} -result {{1 1} {1 1}}

cleanupTests
