fa_1 noise pulse on one path, on the schematic, at tt_027C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cdl/omdcvs.cdl
.temp 27

* the path A & B_N & CIN_N of NS with A and B_N high and a pulse of
* 0.75 V, flat for 500 ps, on CIN_N; the schematic has no wiring
* capacitance, so NS is lighter than in the extracted netlist
VPWR vpwr 0 1.8
VEN en 0 PWL(0 0 1n 0 1.1n 1.8)
VA a 0 PWL(0 0 1.5n 0 1.6n 1.8)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n 1.8)
VCIN_N cin_n 0 PWL(0 0 2n 0 2.1n 0.75 2.6n 0.75 2.7n 0)
VA_N a_n 0 0
VB b 0 0
VCIN cin 0 0
CSUM sum 0 6f
CSUM_N sum_n 0 6f
CCOUT cout 0 6f
CCOUT_N cout_n 0 6f
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1

.control
tran 10p 5n
meas tran node min v(xfa.ns) from=2n to=4.7n
let node_fraction = node / 1.8
print node_fraction
.endc
.end
