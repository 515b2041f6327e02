# ngspice prints every name in lower case
proc read_log {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            continue
        }
        set name [string tolower $name]
        if {[dict exists $figures $name]} {
            error "$path: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# Exactly COUNT figures must match, so that a case that printed nothing or
# twice is never passed over.
proc pick {figures rule} {
    if {![regexp {^([a-z0-9_]+)=(max|min):([0-9]+):(\S+)$} $rule -> name which count pattern]} {
        error "\"$rule\" is no NAME=max|min:COUNT:PATTERN"
    }
    set values {}
    dict for {figure value} $figures {
        if {![string match [string tolower $pattern] $figure]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "$figure is \"$value\", not a number"
        }
        lappend values $value
    }
    if {[llength $values] != $count} {
        error "$name: [llength $values] figures match $pattern, where $count are expected"
    }
    return [list $name [tcl::mathfunc::$which {*}$values]]
}

if {![info exists ::env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set"
}
set figures [read_log [file join $::env(SIGNOFF_DIR) run.log]]
if {[llength $argv] == 0} {
    error "no rule given"
}
foreach rule $argv {
    lassign [pick $figures $rule] name value
    puts "$name = $value"
}
