noise: a 500 ps pulse on the last input of each path of omdcvs_fa_1 and omdcvs_hs_1
* written by tclsh benches/decks.tcl

* The pulse rises and falls over the ramp, and is flat at its height for
* 500 ps in between.
Vpwr vpwr 0 {vdd}
.param pulse=0.75
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Xhs i i_n en 0 ao vpwr 0 vpwr 0 omdcvs_hs_1
Cao ao 0 6f
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
.meas tran n0_node min v(xfa.ns) from=2n to=4.7n
.meas tran n0_node_fraction param='n0_node / vdd'
.meas tran n0_output max v(sum) from=2n to=4.7n
.meas tran n0_output_fraction param='n0_output / vdd'
.meas tran n1_node min v(xfa.ns) from=8n to=10.7n
.meas tran n1_node_fraction param='n1_node / vdd'
.meas tran n1_output max v(sum) from=8n to=10.7n
.meas tran n1_output_fraction param='n1_output / vdd'
.meas tran n2_node min v(xfa.ns) from=14n to=16.7n
.meas tran n2_node_fraction param='n2_node / vdd'
.meas tran n2_output max v(sum) from=14n to=16.7n
.meas tran n2_output_fraction param='n2_output / vdd'
.meas tran n3_node min v(xfa.ns) from=20n to=22.7n
.meas tran n3_node_fraction param='n3_node / vdd'
.meas tran n3_output max v(sum) from=20n to=22.7n
.meas tran n3_output_fraction param='n3_output / vdd'
.meas tran n4_node min v(xfa.nsn) from=26n to=28.7n
.meas tran n4_node_fraction param='n4_node / vdd'
.meas tran n4_output max v(sum_n) from=26n to=28.7n
.meas tran n4_output_fraction param='n4_output / vdd'
.meas tran n5_node min v(xfa.nsn) from=32n to=34.7n
.meas tran n5_node_fraction param='n5_node / vdd'
.meas tran n5_output max v(sum_n) from=32n to=34.7n
.meas tran n5_output_fraction param='n5_output / vdd'
.meas tran n6_node min v(xfa.nsn) from=38n to=40.7n
.meas tran n6_node_fraction param='n6_node / vdd'
.meas tran n6_output max v(sum_n) from=38n to=40.7n
.meas tran n6_output_fraction param='n6_output / vdd'
.meas tran n7_node min v(xfa.nsn) from=44n to=46.7n
.meas tran n7_node_fraction param='n7_node / vdd'
.meas tran n7_output max v(sum_n) from=44n to=46.7n
.meas tran n7_output_fraction param='n7_output / vdd'
.meas tran n8_node min v(xfa.nc) from=50n to=52.7n
.meas tran n8_node_fraction param='n8_node / vdd'
.meas tran n8_output max v(cout) from=50n to=52.7n
.meas tran n8_output_fraction param='n8_output / vdd'
.meas tran n9_node min v(xfa.nc) from=56n to=58.7n
.meas tran n9_node_fraction param='n9_node / vdd'
.meas tran n9_output max v(cout) from=56n to=58.7n
.meas tran n9_output_fraction param='n9_output / vdd'
.meas tran n10_node min v(xfa.nc) from=62n to=64.7n
.meas tran n10_node_fraction param='n10_node / vdd'
.meas tran n10_output max v(cout) from=62n to=64.7n
.meas tran n10_output_fraction param='n10_output / vdd'
.meas tran n11_node min v(xfa.ncn) from=68n to=70.7n
.meas tran n11_node_fraction param='n11_node / vdd'
.meas tran n11_output max v(cout_n) from=68n to=70.7n
.meas tran n11_output_fraction param='n11_output / vdd'
.meas tran n12_node min v(xfa.ncn) from=74n to=76.7n
.meas tran n12_node_fraction param='n12_node / vdd'
.meas tran n12_output max v(cout_n) from=74n to=76.7n
.meas tran n12_output_fraction param='n12_output / vdd'
.meas tran n13_node min v(xfa.ncn) from=80n to=82.7n
.meas tran n13_node_fraction param='n13_node / vdd'
.meas tran n13_output max v(cout_n) from=80n to=82.7n
.meas tran n13_output_fraction param='n13_output / vdd'
.meas tran n14_node min v(xhs.nh) from=86n to=88.7n
.meas tran n14_node_fraction param='n14_node / vdd'
.meas tran n14_output max v(xhs.hb) from=86n to=88.7n
.meas tran n14_output_fraction param='n14_output / vdd'
.meas tran n15_node min v(xhs.nh) from=92n to=94.7n
.meas tran n15_node_fraction param='n15_node / vdd'
.meas tran n15_output max v(xhs.hb) from=92n to=94.7n
.meas tran n15_output_fraction param='n15_output / vdd'
VA a 0 PWL(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 19.5n 0 19.6n {vdd} 23n {vdd} 23.1n 0 31.5n 0 31.6n {vdd} 35n {vdd} 35.1n 0 37.5n 0 37.6n {vdd} 41n {vdd} 41.1n 0 49.5n 0 49.6n {vdd} 53n {vdd} 53.1n 0 55.5n 0 55.6n {vdd} 59n {vdd} 59.1n 0)
VA_N a_n 0 PWL(0 0 7.5n 0 7.6n {vdd} 11n {vdd} 11.1n 0 13.5n 0 13.6n {vdd} 17n {vdd} 17.1n 0 25.5n 0 25.6n {vdd} 29n {vdd} 29.1n 0 43.5n 0 43.6n {vdd} 47n {vdd} 47.1n 0 67.5n 0 67.6n {vdd} 71n {vdd} 71.1n 0 73.5n 0 73.6n {vdd} 77n {vdd} 77.1n 0)
VB b 0 PWL(0 0 7.5n 0 7.6n {vdd} 11n {vdd} 11.1n 0 19.5n 0 19.6n {vdd} 23n {vdd} 23.1n 0 31.5n 0 31.6n {vdd} 35n {vdd} 35.1n 0 43.5n 0 43.6n {vdd} 47n {vdd} 47.1n 0 50n 0 50.1n {pulse} 50.6n {pulse} 50.7n 0 61.5n 0 61.6n {vdd} 65n {vdd} 65.1n 0)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 5n {vdd} 5.1n 0 13.5n 0 13.6n {vdd} 17n {vdd} 17.1n 0 25.5n 0 25.6n {vdd} 29n {vdd} 29.1n 0 37.5n 0 37.6n {vdd} 41n {vdd} 41.1n 0 68n 0 68.1n {pulse} 68.6n {pulse} 68.7n 0 79.5n 0 79.6n {vdd} 83n {vdd} 83.1n 0)
VCIN cin 0 PWL(0 0 14n 0 14.1n {pulse} 14.6n {pulse} 14.7n 0 20n 0 20.1n {pulse} 20.6n {pulse} 20.7n 0 38n 0 38.1n {pulse} 38.6n {pulse} 38.7n 0 44n 0 44.1n {pulse} 44.6n {pulse} 44.7n 0 56n 0 56.1n {pulse} 56.6n {pulse} 56.7n 0 62n 0 62.1n {pulse} 62.6n {pulse} 62.7n 0)
VCIN_N cin_n 0 PWL(0 0 2n 0 2.1n {pulse} 2.6n {pulse} 2.7n 0 8n 0 8.1n {pulse} 8.6n {pulse} 8.7n 0 26n 0 26.1n {pulse} 26.6n {pulse} 26.7n 0 32n 0 32.1n {pulse} 32.6n {pulse} 32.7n 0 74n 0 74.1n {pulse} 74.6n {pulse} 74.7n 0 80n 0 80.1n {pulse} 80.6n {pulse} 80.7n 0)
VI i 0 PWL(0 0 86n 0 86.1n {pulse} 86.6n {pulse} 86.7n 0)
VI_N i_n 0 PWL(0 0 92n 0 92.1n {pulse} 92.6n {pulse} 92.7n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 5.5n {vdd} 5.6n 0 7n 0 7.1n {vdd} 11.5n {vdd} 11.6n 0 13n 0 13.1n {vdd} 17.5n {vdd} 17.6n 0 19n 0 19.1n {vdd} 23.5n {vdd} 23.6n 0 25n 0 25.1n {vdd} 29.5n {vdd} 29.6n 0 31n 0 31.1n {vdd} 35.5n {vdd} 35.6n 0 37n 0 37.1n {vdd} 41.5n {vdd} 41.6n 0 43n 0 43.1n {vdd} 47.5n {vdd} 47.6n 0 49n 0 49.1n {vdd} 53.5n {vdd} 53.6n 0 55n 0 55.1n {vdd} 59.5n {vdd} 59.6n 0 61n 0 61.1n {vdd} 65.5n {vdd} 65.6n 0 67n 0 67.1n {vdd} 71.5n {vdd} 71.6n 0 73n 0 73.1n {vdd} 77.5n {vdd} 77.6n 0 79n 0 79.1n {vdd} 83.5n {vdd} 83.6n 0 85n 0 85.1n {vdd} 89.5n {vdd} 89.6n 0 91n 0 91.1n {vdd} 95.5n {vdd} 95.6n 0)
.tran 10p 96n
.end
