namespace eval omdcvs::cdl {}

proc omdcvs::cdl::format_number {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

proc omdcvs::cdl::subcircuit {name drive} {
    set topology [omdcvs::topology::cell $name]
    set cellname [omdcvs::topology::cell_name $name $drive]
    set ports [omdcvs::topology::ports $name]

    set pininfo {}
    dict for {port direction} [dict get $topology ports] {
        lappend pininfo $port:[dict get {input I output O power B ground B} $direction]
    }

    set lines [list ".SUBCKT $cellname [join $ports]" "*.PININFO [join $pininfo]"]
    set devices [dict get $topology devices]
    if {[dict size $devices] > 0} {
        set sizes [omdcvs::sizing::devices $name $drive]
        dict for {device nets} $devices {
            if {![dict exists $sizes $device]} {
                error "cell \"$cellname\": device $device has no sizing entry"
            }
            set size [dict get $sizes $device]
            set model [omdcvs::sizing::model [dict get $size model]]
            set terminals {}
            foreach terminal {d g s b} {
                lappend terminals [dict get $nets $terminal]
            }
            lappend lines [format "X%s %s %s w=%s l=%s nf=%d m=1" $device [join $terminals] $model \
                [format_number [expr {[dict get $size w] * [dict get $size nf]}]] \
                [format_number [dict get $size l]] [dict get $size nf]]
        }
    }
    lappend lines ".ENDS $cellname"
    return [join $lines \n]\n
}
