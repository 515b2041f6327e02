# cmp42_1 as two fa_1 levels side by side, every device and net of a level
# renamed apart, drawn by fa_1's sizing and placement
proc cmp42_estimate {} {
    set fa [omdcvs::topology::cell fa]
    set sizes [omdcvs::sizing::devices fa 1]
    set shared {VPWR VGND VPB VNB EN}
    set devices {}
    set table {}
    set placement {}
    foreach level {1 2} {
        dict for {name device} [dict get $fa devices] {
            foreach key {d g s} {
                set net [dict get $device $key]
                if {$net ni $shared} {
                    dict set device $key L${level}_$net
                }
            }
            dict set devices L${level}$name $device
            dict set table L${level}$name [dict get $sizes $name]
        }
        foreach {kind content} [dict get $fa placement] {
            if {$kind eq "stack"} {
                lappend placement stack [lmap name $content {string cat L$level $name}]
            } else {
                lappend placement columns [lmap pair $content {lmap name $pair {expr {$name eq "-" ? "-" : "L$level$name"}}}]
            }
        }
    }
    omdcvs::topology::define cmp42_estimate [list drives {1} devices $devices placement $placement]
    dict set omdcvs::sizing::table cmp42_estimate 1 $table
    try {
        return [dict get [omdcvs::place::plan cmp42_estimate 1] width]
    } finally {
        dict unset omdcvs::topology::cells cmp42_estimate
        dict unset omdcvs::sizing::table cmp42_estimate
    }
}
