package ifneeded omdcvs 0.1 [list source [file join $dir omdcvs.tcl]]
