package require omdcvs

# A table of a pin's timing group, as rows of numbers over the grid.
proc table {group pin related name} {
    set start [string first "\n        pin (\"$pin\") \{" $group]
    if {$start < 0} {
        error "no pin $pin"
    }
    set end [string first "\n        \}" $group $start]
    set text [string range $group $start $end]
    set pattern "related_pin : \"$related\";.*?$name \[(\]\"omdcvs_grid\"\[)\] \[\{\].*?values\[(\](.*?)\[)\];"
    if {![regexp $pattern $text -> values]} {
        error "no $name of $related to $pin"
    }
    return [lmap row [regexp -all -inline {"[^"]*"} $values] {split [string trim $row \"] ,}]
}

# bilinear in slew and load
proc at {rows slew load} {
    set column [lmap row $rows {omdcvs::characterise::interpolate $omdcvs::characterise::loads $row $load}]
    return [omdcvs::characterise::interpolate $omdcvs::characterise::slews $column $slew]
}

# The ratio is the fastest guard over the slowest logic, from the tables
# at the bench's loads and slews. The watched rail's slew is read at the
# grid's lightest load, 2 fF, above the bench's 1.5 fF, so the guard here
# is a little slower than the bench's.
lassign $argv path
set text [omdcvs::read_file $path]
set fa [omdcvs::characterise::cell_group $text omdcvs_fa_1]
set hs [omdcvs::characterise::cell_group $text omdcvs_hs_1]
set inv [omdcvs::characterise::cell_group $text omdcvs_inv_1]
if {$fa eq "" || $hs eq "" || $inv eq ""} {
    error "$path lacks fa_1, hs_1 or inv_1"
}
set rated [omdcvs::sizing::rated_load fa 1]
set wire $omdcvs::sizing::pin_wire
set lightest [lindex $omdcvs::characterise::loads 0]

# the slowest rail at the rated load drives the last pair
set last_slew [at [table $fa SUM_N EN rise_transition] 0.1 $rated]
set logic 0
foreach related {CIN CIN_N} {
    foreach rail {SUM SUM_N} {
        set logic [expr {max($logic, [at [table $fa $rail $related cell_rise] $last_slew $rated])}]
    }
}

# the watched rail at the lightest load of the grid, AO into an inv_1
set watched_slew [at [table $fa COUT_N EN rise_transition] 0.1 $lightest]
regexp {pin \("A"\) \{[^\}]*capacitance : ([0-9.]+);} $inv -> inverter
set ao_load [expr {max($lightest, $inverter + $wire)}]
set guard {}
foreach related {I I_N} {
    lappend guard [at [table $hs AO $related cell_fall] $watched_slew $ao_load]
}
set guard [tcl::mathfunc::min {*}$guard]
puts [format "last pair slew %.1f ps, logic %.1f ps, watched slew %.1f ps, AO load %.2f fF, guard %.1f ps, ratio %.3f" \
    [expr {$last_slew * 1e3}] [expr {$logic * 1e3}] [expr {$watched_slew * 1e3}] [expr {$ao_load * 1e3}] \
    [expr {$guard * 1e3}] [expr {$guard / $logic}]]
