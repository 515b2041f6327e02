# Magic reads an extension of 0 at a point between two segments as the end
# of both, which leaves a square notch of half the wire's width at a
# corner, where the router meant only the first segment to stop. The
# extension is dropped at such a corner, because the second segment then
# covers the first one's half width past the point. Points at the ends of
# a path, and points where the path runs straight on or turns back, keep
# theirs.
proc corner_extensions {text} {
    set first [string first "\nNETS " $text]
    set last [string first "\nEND NETS" $text]
    if {$first < 0 || $last < 0} {
        error "the DEF has no NETS section"
    }
    set nets [string range $text $first $last]
    set tokens [regexp -all -inline -indices {\([^()]*\)|[^\s()]+} $nets]
    set drop {}
    set previous {}
    set path 0
    for {set i 0} {$i < [llength $tokens]} {incr i} {
        lassign [lindex $tokens $i] from to
        set token [string range $nets $from $to]
        if {$token in {ROUTED NEW}} {
            set path 1
            set previous {}
            incr i
            continue
        }
        if {[string index $token 0] ne "("} {
            if {$token eq ";" || [string match "-" $token]} {
                set path 0
            }
            continue
        }
        if {!$path} {
            continue
        }
        set fields [string trim $token "() "]
        if {![regexp {^(\S+) (\S+)(?: (\S+))?$} $fields -> x y extension]} {
            error "the DEF's point \"$token\" is no x y or x y extension"
        }
        set point [list [expr {$x eq "*" ? [lindex $previous 0] : $x}] [expr {$y eq "*" ? [lindex $previous 1] : $y}]]
        foreach value $point {
            if {![string is integer -strict $value]} {
                error "the DEF's point \"$token\" has no coordinate to repeat"
            }
        }
        if {$extension eq "0" && $previous ne "" && $point ne $previous && $i + 1 < [llength $tokens]} {
            lassign [lindex $tokens [expr {$i + 1}]] next_from next_to
            set next [string range $nets $next_from $next_to]
            if {[regexp {^\( *(\S+) (\S+)(?: \S+)? *\)$} $next -> next_x next_y]} {
                set next_x [expr {$next_x eq "*" ? [lindex $point 0] : $next_x}]
                set next_y [expr {$next_y eq "*" ? [lindex $point 1] : $next_y}]
                set incoming [expr {[lindex $point 0] == [lindex $previous 0] ? "vertical" : "horizontal"}]
                set outgoing [expr {$next_x == [lindex $point 0] ? "vertical" : "horizontal"}]
                if {$incoming ne $outgoing} {
                    lappend drop [list $from $to "( [lindex $fields 0] [lindex $fields 1] )"]
                }
            }
        }
        set previous $point
    }
    foreach item [lreverse $drop] {
        lassign $item from to replacement
        set nets [string replace $nets $from $to $replacement]
    }
    return [string range $text 0 [expr {$first - 1}]]$nets[string range $text [expr {$last + 1}] end]
}

if {[info exists ::env(OUT)]} {
    set release $::env(RELEASE)
    set out $::env(OUT)
    set pdk $::env(PDK_ROOT)

    # corners of the routes
    set channel [open $out/omdcvs_adder4.def r]
    set text [read $channel]
    close $channel
    set channel [open $out/omdcvs_adder4.magic.def w]
    puts -nonewline $channel [corner_extensions $text]
    close $channel

    # The cells are loaded from their layouts before the DEF names them, and
    # the PDK's technology LEF gives the vias that the router used.
    drc off
    addpath $release
    foreach cell {omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap omdcvs_fill} {
        load $cell
    }
    lef read $pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
    def read $out/omdcvs_adder4.magic.def
    load omdcvs_adder4
    gds write $out/omdcvs_adder4.gds
}
