namespace eval omdcvs::verilog {}

# A behavioural model that keeps state as the circuit does: a rail that
# has risen stays high until EN falls, even when its inputs return to the
# spacer. Its specify lines come from the Liberty tables.
proc omdcvs::verilog::model {name drive {specify {}} {corner {}}} {
    set topology [omdcvs::topology::cell $name]
    set cellname [omdcvs::topology::cell_name $name $drive]
    set inputs {}
    set outputs {}
    dict for {port direction} [dict get $topology ports] {
        switch -- $direction {
            input {lappend inputs $port}
            output {lappend outputs $port}
        }
    }
    set rails [omdcvs::topology::functions $topology rails]
    set logic [omdcvs::topology::functions $topology logic]
    foreach output $outputs {
        if {![dict exists $rails $output] && ![dict exists $logic $output]} {
            error "cell $name gives no function for its output $output"
        }
    }

    set lines [list "`timescale 1ns / 1ps" "module $cellname ([join [concat $inputs $outputs] {, }]);"]
    foreach port $inputs {
        lappend lines "    input $port;"
    }
    foreach port $outputs {
        lappend lines "    output $port;"
    }
    lappend lines "    supply1 VPWR;" "    supply0 VGND;" "    supply1 VPB;" "    supply0 VNB;" ""
    dict for {rail expression} $rails {
        lappend lines "    reg $rail;" \
            "    always @* begin" \
            "        if (!EN)" \
            "            $rail = 1'b0;" \
            "        else if ([verilog_expression $expression])" \
            "            $rail = 1'b1;" \
            "    end" ""
    }
    dict for {output expression} $logic {
        lappend lines "    assign $output = [verilog_expression $expression];"
    }
    if {[llength $specify] > 0} {
        lappend lines ""
        if {$corner ne ""} {
            lappend lines "    // delays of the $corner tables"
        }
        lappend lines "    specify" {*}$specify "    endspecify"
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# Liberty's operators on single bits read the same in Verilog but for the
# negation, which is written as Verilog's bitwise one.
proc omdcvs::verilog::verilog_expression {expression} {
    if {![regexp {^[A-Za-z0-9_ ()!&|^]+$} $expression]} {
        error "expression \"$expression\" holds a character that the models do not take"
    }
    return [string map {! ~} $expression]
}
