set folder [file normalize [lindex $argv 0]]
set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set channel [open benches/noise.sp r]
set body [lrange [split [read $channel] \n] 1 end]
close $channel
set body [lsearch -all -inline -not -exact $body .end]

# the further corners of the plan, which signoff's configuration does not hold
foreach {corner process vdd temp} {ff_125C ff 1.95 125 ff_n40C ff 1.95 -40 ss_n40C ss 1.60 -40} {
    set run [file join [pwd] build noise_corners [file tail $folder].$corner]
    file mkdir $run
    set lines [list "noise at $corner" ".param vdd=$vdd" ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process" \
        ".temp $temp" ".include $folder/omdcvs_fa_1.spice" ".include $folder/omdcvs_hs_1.spice" {*}$body ".end"]
    set deck [open [file join $run deck.sp] w]
    puts $deck [join $lines \n]
    close $deck
    exec sh -c {cd "$1" && printf 'set num_threads=1\nset ngbehavior=hsa\n' >.spiceinit && ngspice -b deck.sp >run.log 2>&1} sh $run
    set result [exec env SIGNOFF_DIR=$run tclsh benches/worst.tcl node=min:16:n*_node_fraction output=max:16:n*_output_fraction]
    puts "$corner: [join [split $result \n] {, }]"
}
