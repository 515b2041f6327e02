set release $::env(RELEASE)
set out $::env(OUT)
set pdk $::env(PDK_ROOT)

# libraries and netlist
read_lef $pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $release/lef/omdcvs_site.lef
read_lef $release/lef/omdcvs.lef
read_liberty $release/omdcvs__tt_027C.lib
read_verilog $out/omdcvs_adder4.v
link_design omdcvs_adder4

# floorplan and rows
initialize_floorplan -site omdcvs_site -utilization 35 -aspect_ratio 1 -core_space 4.6
source $release/omdcvs.tracks
place_pins -hor_layers met3 -ver_layers met2

# Taps stand 62 sites apart in a row, so that fa_1, 59 sites wide, fits
# between two of them. Every point of a row then lies within 14.3 um of a
# tap in its own row, inside the kit's latch-up distance of 15 um.
tapcell -distance 14.26 -tapcell_master omdcvs_tap

# power grid on the met1 rails, strapped on met4
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power VPWR -ground VGND
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 20.24 -offset 5.0
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# placement
global_placement -density 0.45
detailed_placement
check_placement

# Signals route on met1 to met4 and reach the cells' li1 pins through
# mcon. A route on li1 would cross the rails between rows where the
# fillers, placed after routing, bring li1 rails of their own.
set_routing_layers -signal met1-met4
global_route
detailed_route -output_drc $out/route_drc.rpt
filler_placement omdcvs_fill
check_placement

# parasitics
define_process_corner -ext_model_index 0 nom
extract_parasitics -ext_model_file $pdk/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre
write_spef $out/omdcvs_adder4.spef

report_design_area
report_cell_usage
write_db $out/omdcvs_adder4.odb
write_def $out/omdcvs_adder4.def
write_verilog $out/omdcvs_adder4.routed.v
