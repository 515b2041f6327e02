fa_1 hold with the operands present, one path of NS one device short, on the schematic, at ss_125C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include lib/cdl/omdcvs.cdl
.temp 125

* the code A, B_N, CIN evaluates SUM_N and stays; CIN_N then rises to
* 0.4 V, which leaves the path A & B_N & CIN_N of NS one device short with
* NS held by its keeper alone. The bench's hold of 1 ms is cut to 20 us,
* past the point where NS settles. The schematic has no wiring, so the
* extracted netlist's capacitors on NS, SX0 and SC0 are added here, each
* summed to ground.
VPWR vpwr 0 1.6
VEN en 0 PWL(0 0 1n 0 1.1n 1.6)
VA a 0 PWL(0 0 1.5n 0 1.6n 1.6)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n 1.6)
VCIN cin 0 PWL(0 0 1.5n 0 1.6n 1.6)
VCIN_N cin_n 0 PWL(0 0 4n 0 4.1n 0.4)
VA_N a_n 0 0
VB b 0 0
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
CNS xfa.ns 0 2.64f
CSX0 xfa.sx0 0 0.81f
CSC0 xfa.sc0 0 1.19f

.control
tran 1n 20u 0 100n
meas tran node min v(xfa.ns) from=4n to=20u
meas tran sum_high max v(sum) from=4n to=20u
let node_fraction = node / 1.6
print node_fraction sum_high
.endc
.end
