keeper: each path of omdcvs_fa_1 and omdcvs_hs_1 alone against its keeper, fully on
* written by tclsh benches/decks.tcl

* Each window precharges, then closes one path with EN high and reads
* its node after the node has settled.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Xhs i i_n en 0 ao vpwr 0 vpwr 0 omdcvs_hs_1
Vsum sum 0 0
.meas tran p0_node find v(xfa.ns) at=3.9n
.meas tran p0_node_fraction param='p0_node / vdd'
.meas tran p1_node find v(xfa.ns) at=8.9n
.meas tran p1_node_fraction param='p1_node / vdd'
.meas tran p2_node find v(xfa.ns) at=13.9n
.meas tran p2_node_fraction param='p2_node / vdd'
.meas tran p3_node find v(xfa.ns) at=18.9n
.meas tran p3_node_fraction param='p3_node / vdd'
Vsum_n sum_n 0 0
.meas tran p4_node find v(xfa.nsn) at=23.9n
.meas tran p4_node_fraction param='p4_node / vdd'
.meas tran p5_node find v(xfa.nsn) at=28.9n
.meas tran p5_node_fraction param='p5_node / vdd'
.meas tran p6_node find v(xfa.nsn) at=33.9n
.meas tran p6_node_fraction param='p6_node / vdd'
.meas tran p7_node find v(xfa.nsn) at=38.9n
.meas tran p7_node_fraction param='p7_node / vdd'
Vcout cout 0 0
.meas tran p8_node find v(xfa.nc) at=43.9n
.meas tran p8_node_fraction param='p8_node / vdd'
.meas tran p9_node find v(xfa.nc) at=48.9n
.meas tran p9_node_fraction param='p9_node / vdd'
.meas tran p10_node find v(xfa.nc) at=53.9n
.meas tran p10_node_fraction param='p10_node / vdd'
Vcout_n cout_n 0 0
.meas tran p11_node find v(xfa.ncn) at=58.9n
.meas tran p11_node_fraction param='p11_node / vdd'
.meas tran p12_node find v(xfa.ncn) at=63.9n
.meas tran p12_node_fraction param='p12_node / vdd'
.meas tran p13_node find v(xfa.ncn) at=68.9n
.meas tran p13_node_fraction param='p13_node / vdd'
Vxhs_hb xhs.hb 0 0
.meas tran p14_node find v(xhs.nh) at=73.9n
.meas tran p14_node_fraction param='p14_node / vdd'
.meas tran p15_node find v(xhs.nh) at=78.9n
.meas tran p15_node_fraction param='p15_node / vdd'
VA a 0 PWL(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 26.5n 0 26.6n {vdd} 29n {vdd} 29.1n 0 31.5n 0 31.6n {vdd} 34n {vdd} 34.1n 0 41.5n 0 41.6n {vdd} 44n {vdd} 44.1n 0 46.5n 0 46.6n {vdd} 49n {vdd} 49.1n 0)
VA_N a_n 0 PWL(0 0 6.5n 0 6.6n {vdd} 9n {vdd} 9.1n 0 11.5n 0 11.6n {vdd} 14n {vdd} 14.1n 0 21.5n 0 21.6n {vdd} 24n {vdd} 24.1n 0 36.5n 0 36.6n {vdd} 39n {vdd} 39.1n 0 56.5n 0 56.6n {vdd} 59n {vdd} 59.1n 0 61.5n 0 61.6n {vdd} 64n {vdd} 64.1n 0)
VB b 0 PWL(0 0 6.5n 0 6.6n {vdd} 9n {vdd} 9.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 26.5n 0 26.6n {vdd} 29n {vdd} 29.1n 0 36.5n 0 36.6n {vdd} 39n {vdd} 39.1n 0 41.5n 0 41.6n {vdd} 44n {vdd} 44.1n 0 51.5n 0 51.6n {vdd} 54n {vdd} 54.1n 0)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0 11.5n 0 11.6n {vdd} 14n {vdd} 14.1n 0 21.5n 0 21.6n {vdd} 24n {vdd} 24.1n 0 31.5n 0 31.6n {vdd} 34n {vdd} 34.1n 0 56.5n 0 56.6n {vdd} 59n {vdd} 59.1n 0 66.5n 0 66.6n {vdd} 69n {vdd} 69.1n 0)
VCIN cin 0 PWL(0 0 11.5n 0 11.6n {vdd} 14n {vdd} 14.1n 0 16.5n 0 16.6n {vdd} 19n {vdd} 19.1n 0 31.5n 0 31.6n {vdd} 34n {vdd} 34.1n 0 36.5n 0 36.6n {vdd} 39n {vdd} 39.1n 0 46.5n 0 46.6n {vdd} 49n {vdd} 49.1n 0 51.5n 0 51.6n {vdd} 54n {vdd} 54.1n 0)
VCIN_N cin_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 4n {vdd} 4.1n 0 6.5n 0 6.6n {vdd} 9n {vdd} 9.1n 0 21.5n 0 21.6n {vdd} 24n {vdd} 24.1n 0 26.5n 0 26.6n {vdd} 29n {vdd} 29.1n 0 61.5n 0 61.6n {vdd} 64n {vdd} 64.1n 0 66.5n 0 66.6n {vdd} 69n {vdd} 69.1n 0)
VI i 0 PWL(0 0 71.5n 0 71.6n {vdd} 74n {vdd} 74.1n 0)
VI_N i_n 0 PWL(0 0 76.5n 0 76.6n {vdd} 79n {vdd} 79.1n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 4.5n {vdd} 4.6n 0 6n 0 6.1n {vdd} 9.5n {vdd} 9.6n 0 11n 0 11.1n {vdd} 14.5n {vdd} 14.6n 0 16n 0 16.1n {vdd} 19.5n {vdd} 19.6n 0 21n 0 21.1n {vdd} 24.5n {vdd} 24.6n 0 26n 0 26.1n {vdd} 29.5n {vdd} 29.6n 0 31n 0 31.1n {vdd} 34.5n {vdd} 34.6n 0 36n 0 36.1n {vdd} 39.5n {vdd} 39.6n 0 41n 0 41.1n {vdd} 44.5n {vdd} 44.6n 0 46n 0 46.1n {vdd} 49.5n {vdd} 49.6n 0 51n 0 51.1n {vdd} 54.5n {vdd} 54.6n 0 56n 0 56.1n {vdd} 59.5n {vdd} 59.6n 0 61n 0 61.1n {vdd} 64.5n {vdd} 64.6n 0 66n 0 66.1n {vdd} 69.5n {vdd} 69.6n 0 71n 0 71.1n {vdd} 74.5n {vdd} 74.6n 0 76n 0 76.1n {vdd} 79.5n {vdd} 79.6n 0)
.tran 10p 80n
.end
