namespace eval omdcvs::topology {
    variable cells [dict create]
}

# Each cell lists its drives (empty for cells with one size), its ports in
# netlist order with their directions, and its devices with their role and
# drain, gate, source and bulk nets. Cells with no devices may tie ports
# together through the wells, which the layout draws as taps.
proc omdcvs::topology::define {name body} {
    variable cells
    dict set cells $name $body
}

proc omdcvs::topology::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "unknown cell \"$name\": known cells are [lsort [dict keys $cells]]"
    }
    return [dict get $cells $name]
}

proc omdcvs::topology::names {} {
    variable cells
    return [lsort [dict keys $cells]]
}

proc omdcvs::topology::cell_name {name drive} {
    if {$drive eq ""} {
        return omdcvs_$name
    }
    return omdcvs_${name}_$drive
}

proc omdcvs::topology::ports {name} {
    return [dict keys [dict get [cell $name] ports]]
}

proc omdcvs::topology::signal_ports {name} {
    set signals {}
    dict for {port direction} [dict get [cell $name] ports] {
        if {$direction in {input output}} {
            lappend signals $port
        }
    }
    return $signals
}

omdcvs::topology::define inv {
    drives {1}
    ports {A input Y output VPWR power VGND ground VPB power VNB ground}
    devices {
        MN {role pulldown d Y g A s VGND b VNB}
        MP {role pullup d Y g A s VPWR b VPB}
    }
}

omdcvs::topology::define tap {
    drives {}
    ports {VPWR power VGND ground VPB power VNB ground}
    devices {}
    ties {VPB VPWR VNB VGND}
}

omdcvs::topology::define fill {
    drives {}
    ports {VPWR power VGND ground VPB power VNB ground}
    devices {}
}

# omdcvs_inv_1 -> inv 1, omdcvs_tap -> tap {}
proc omdcvs::topology::parse_name {cellname} {
    if {![regexp {^omdcvs_([a-z0-9]+?)(?:_([0-9]+))?$} $cellname -> name drive]} {
        error "\"$cellname\" is not an omdcvs cell name"
    }
    cell $name
    return [list $name $drive]
}
