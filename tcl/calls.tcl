package require omdcvs

# Each call of the sequence runs on its own, as a user types it into
# Magic, and the sequence goes on after a call that fails. calls.log gets
# one list per call: ok or error, the call, and its result or message.
set log [open calls.log w]
set failed {}
set command ""
foreach line [split [omdcvs::read_file $sequence] \n] {
    append command $line \n
    if {![info complete $command]} {
        continue
    }
    set command [string trim $command]
    if {$command ne "" && [string index $command 0] ne "#"} {
        if {[catch {uplevel #0 $command} message]} {
            puts $log [list error $command $message]
            lappend failed $command
        } else {
            puts $log [list ok $command $message]
        }
        flush $log
    }
    set command ""
}
close $log
if {[string trim $command] ne ""} {
    error "$sequence ends inside a command: [string trim $command]"
}

# The build needs the library, whatever became of the calls before it.
foreach command $failed {
    if {[lindex $command 0] eq "omdcvs::library"} {
        error "$command failed, see calls.log"
    }
}
