package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set ::auto_path [linsert $::auto_path 0 [file join $root tcl]]
package require omdcvs
set cases [file join $root tests cases lef]

proc obstructed {lef mag} {
    global cases
    omdcvs::lef::contact_obstructions [omdcvs::read_file [file join $cases $lef]] probe \
        [omdcvs::read_file [file join $cases $mag]]
}

test lef-1.1 {an mcon between the rails joins the abstract's obstructions} -body {
    regexp {\n  OBS\n      LAYER mcon ;\n        RECT 0.835 2.125 1.005 2.295 ;\n      LAYER li1 ;} [obstructed with_obs.lef probe.mag]
} -result 1

test lef-1.2 {an abstract without obstructions gains them before the end of its macro} -body {
    regexp {\n  OBS\n      LAYER mcon ;\n        RECT 0.835 2.125 1.005 2.295 ;\n  END\nEND probe\n} [obstructed without_obs.lef probe.mag]
} -result 1

test lef-1.3 {the mcons of the rails are left to the rails' pins} -body {
    string equal [obstructed with_obs.lef rails_only.mag] [omdcvs::read_file [file join $cases with_obs.lef]]
} -result 1

test lef-1.4 {a layout at another scale stops} -body {
    obstructed with_obs.lef wrong_scale.mag
} -returnCodes error -result {layout of probe is not at magscale 1 2}

test lef-1.5 {an abstract with no macro end stops} -body {
    omdcvs::lef::contact_obstructions "MACRO probe\n  SIZE 1 BY 4.08 ;\n" probe [omdcvs::read_file [file join $cases probe.mag]]
} -returnCodes error -result {abstract of probe has no place for its mcon obstructions}

cleanupTests
