fa_1 retention of one path one device short, on the schematic, at ss_125C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include lib/cdl/omdcvs.cdl
.temp 125

* the path A & B_N & CIN_N of NS evaluates once, precharges, and then A
* and B_N rise with CIN_N at 0.4 V; the bench's hold of 1 ms is cut to
* 20 us, well past the lowest point. The schematic has no wiring, so the
* extracted netlist's capacitors on NS, SX0 and SC0 are added here, each
* summed to ground.
VPWR vpwr 0 1.6
VEN en 0 PWL(0 0 1n 0 1.1n 1.6 3n 1.6 3.1n 0 4n 0 4.1n 1.6)
VA a 0 PWL(0 0 1.5n 0 1.6n 1.6 2.5n 1.6 2.6n 0 4.5n 0 4.6n 1.6)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n 1.6 2.5n 1.6 2.6n 0 5n 0 5.1n 1.6)
VCIN_N cin_n 0 PWL(0 0 1.5n 0 1.6n 1.6 2.5n 1.6 2.6n 0 5.5n 0 5.6n 0.4)
VA_N a_n 0 0
VB b 0 0
VCIN cin 0 0
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
CNS xfa.ns 0 2.64f
CSX0 xfa.sx0 0 0.81f
CSC0 xfa.sc0 0 1.19f

.control
tran 1n 20u 0 100n
meas tran node min v(xfa.ns) from=4.5n to=20u
let node_fraction = node / 1.6
print node_fraction
.endc
.end
