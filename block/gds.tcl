set release $::env(RELEASE)
set out $::env(OUT)
set pdk $::env(PDK_ROOT)

# The cells are loaded from their layouts before the DEF names them, and
# the PDK's technology LEF gives the vias that the router used.
drc off
addpath $release
foreach cell {omdcvs_fa_1 omdcvs_hs_1 omdcvs_inv_1 omdcvs_tap omdcvs_fill} {
    load $cell
}
lef read $pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
def read $out/omdcvs_adder4.def
load omdcvs_adder4
gds write $out/omdcvs_adder4.gds
