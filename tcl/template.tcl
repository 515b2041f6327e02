namespace eval omdcvs::template {
    variable site_name omdcvs_site
    variable site_width 0.46
    variable height 4.08

    # horizontal routing tracks and vertical li1 columns
    variable track_count 12
    variable track_pitch 0.34
    variable track_first 0.17
    variable column_pitch 0.46
    variable column_first 0.23

    # rails
    variable rail_width 0.48
    variable rail_li_width 0.34

    # wells and implants
    variable nwell_edge 2.91
    variable nwell_overhang 0.19

    # Implants run 0.19 um past the cell's top and bottom, so flipped rows
    # share them. The tap inverts them only between bands of that depth at its
    # edges, and stands them back from the nwell edge by the implant spacing,
    # because implants that meet the neighbours' at one point break the nsdm
    # and psdm width and spacing rules at the corner.
    variable implant_overhang 0.19
    variable tap_implant_gap 0.38

    # the latch-up reach of a tap outside the cell
    variable width_max 29.0

    # diffusion keep-out from the cell's edges, half the diff/tap spacing
    variable diff_inset 0.135

    variable grid 0.005
}

proc omdcvs::template::track_y {index} {
    variable track_first
    variable track_pitch
    return [expr {$track_first + $index * $track_pitch}]
}

proc omdcvs::template::column_x {index} {
    variable column_first
    variable column_pitch
    return [expr {$column_first + $index * $column_pitch}]
}

proc omdcvs::template::nwell_top {} {
    variable height
    variable nwell_overhang
    return [expr {$height + $nwell_overhang}]
}

# routing grid above li1, as the kit's technology LEF pitches it
namespace eval omdcvs::template {
    variable routing_tracks {
        met1 {0.17 0.34 0.17 0.34}
        met2 {0.23 0.46 0.23 0.46}
        met3 {0.34 0.68 0.34 0.68}
        met4 {0.46 0.92 0.46 0.92}
        met5 {1.70 3.40 1.70 3.40}
    }
}
