set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdk sky130A libs.tech magic sky130A.magicrc]

# Magic ignores errors in a script, so each run reports the first error on
# standard error and leaves with exit code 1.
proc magic_output {script {workdir ""}} {
    global root magicrc
    if {$workdir eq ""} {
        set workdir $root
    }
    set commands "if {\[catch {package require omdcvs; $script} message\]} {puts stderr \"ERROR: \$message\"; exit 1}\nquit -noprompt\n"
    set here [pwd]
    cd $workdir
    try {
        set code [catch {exec env TCLLIBPATH=[file join $root tcl] magic -dnull -noconsole -rcfile $magicrc << $commands 2>@1} output]
    } finally {
        cd $here
    }
    return [list $code $output]
}

proc magic_run {script {workdir ""}} {
    lassign [magic_output $script $workdir] code output
    set errors [lsearch -all -inline [split $output \n] "ERROR: *"]
    return [list $code [join $errors \n]]
}

proc fresh {name} {
    global scratch
    set path [file join $scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# every file below a folder, relative to it
proc files_below {folder} {
    set found {}
    set paths [concat [glob -nocomplain -directory $folder *] [glob -nocomplain -directory $folder -types hidden *]]
    foreach path $paths {
        set name [file tail $path]
        if {$name in {. ..}} {
            continue
        }
        lappend found $name
        if {[file isdirectory $path]} {
            foreach inner [files_below $path] {
                lappend found [file join $name $inner]
            }
        }
    }
    return [lsort $found]
}
