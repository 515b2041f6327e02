retention: each path of omdcvs_fa_1 and omdcvs_hs_1 one device short, held 1 ms
* written by tclsh benches/decks.tcl

* The last device's gate sits at 0.4 V over the hold. The node's lowest
* level is read over the hold, from 0.5 ns after the last input, and
* over the whole disturbance, from the first input of the path.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Xhs i i_n en 0 ao vpwr 0 vpwr 0 omdcvs_hs_1
.meas tran p0_sharing min v(xfa.ns) from=4.5n to=1000005.5n
.meas tran p0_sharing_fraction param='p0_sharing / vdd'
.meas tran p0_node min v(xfa.ns) from=6n to=1000005.5n
.meas tran p0_node_fraction param='p0_node / vdd'
.meas tran p1_sharing min v(xfa.ns) from=1001004.5n to=2001005.5n
.meas tran p1_sharing_fraction param='p1_sharing / vdd'
.meas tran p1_node min v(xfa.ns) from=1001006n to=2001005.5n
.meas tran p1_node_fraction param='p1_node / vdd'
.meas tran p2_sharing min v(xfa.ns) from=2002004.5n to=3002005.5n
.meas tran p2_sharing_fraction param='p2_sharing / vdd'
.meas tran p2_node min v(xfa.ns) from=2002006n to=3002005.5n
.meas tran p2_node_fraction param='p2_node / vdd'
.meas tran p3_sharing min v(xfa.ns) from=3003004.5n to=4003005.5n
.meas tran p3_sharing_fraction param='p3_sharing / vdd'
.meas tran p3_node min v(xfa.ns) from=3003006n to=4003005.5n
.meas tran p3_node_fraction param='p3_node / vdd'
.meas tran p4_sharing min v(xfa.nsn) from=4004004.5n to=5004005.5n
.meas tran p4_sharing_fraction param='p4_sharing / vdd'
.meas tran p4_node min v(xfa.nsn) from=4004006n to=5004005.5n
.meas tran p4_node_fraction param='p4_node / vdd'
.meas tran p5_sharing min v(xfa.nsn) from=5005004.5n to=6005005.5n
.meas tran p5_sharing_fraction param='p5_sharing / vdd'
.meas tran p5_node min v(xfa.nsn) from=5005006n to=6005005.5n
.meas tran p5_node_fraction param='p5_node / vdd'
.meas tran p6_sharing min v(xfa.nsn) from=6006004.5n to=7006005.5n
.meas tran p6_sharing_fraction param='p6_sharing / vdd'
.meas tran p6_node min v(xfa.nsn) from=6006006n to=7006005.5n
.meas tran p6_node_fraction param='p6_node / vdd'
.meas tran p7_sharing min v(xfa.nsn) from=7007004.5n to=8007005.5n
.meas tran p7_sharing_fraction param='p7_sharing / vdd'
.meas tran p7_node min v(xfa.nsn) from=7007006n to=8007005.5n
.meas tran p7_node_fraction param='p7_node / vdd'
.meas tran p8_sharing min v(xfa.nc) from=8008004.5n to=9008005n
.meas tran p8_sharing_fraction param='p8_sharing / vdd'
.meas tran p8_node min v(xfa.nc) from=8008005.5n to=9008005n
.meas tran p8_node_fraction param='p8_node / vdd'
.meas tran p9_sharing min v(xfa.nc) from=9009004.5n to=10009005n
.meas tran p9_sharing_fraction param='p9_sharing / vdd'
.meas tran p9_node min v(xfa.nc) from=9009005.5n to=10009005n
.meas tran p9_node_fraction param='p9_node / vdd'
.meas tran p10_sharing min v(xfa.nc) from=10010004.5n to=11010005n
.meas tran p10_sharing_fraction param='p10_sharing / vdd'
.meas tran p10_node min v(xfa.nc) from=10010005.5n to=11010005n
.meas tran p10_node_fraction param='p10_node / vdd'
.meas tran p11_sharing min v(xfa.ncn) from=11011004.5n to=12011005n
.meas tran p11_sharing_fraction param='p11_sharing / vdd'
.meas tran p11_node min v(xfa.ncn) from=11011005.5n to=12011005n
.meas tran p11_node_fraction param='p11_node / vdd'
.meas tran p12_sharing min v(xfa.ncn) from=12012004.5n to=13012005n
.meas tran p12_sharing_fraction param='p12_sharing / vdd'
.meas tran p12_node min v(xfa.ncn) from=12012005.5n to=13012005n
.meas tran p12_node_fraction param='p12_node / vdd'
.meas tran p13_sharing min v(xfa.ncn) from=13013004.5n to=14013005n
.meas tran p13_sharing_fraction param='p13_sharing / vdd'
.meas tran p13_node min v(xfa.ncn) from=13013005.5n to=14013005n
.meas tran p13_node_fraction param='p13_node / vdd'
.meas tran p14_sharing min v(xhs.nh) from=14014004.5n to=15014004.5n
.meas tran p14_sharing_fraction param='p14_sharing / vdd'
.meas tran p14_node min v(xhs.nh) from=14014005n to=15014004.5n
.meas tran p14_node_fraction param='p14_node / vdd'
.meas tran p15_sharing min v(xhs.nh) from=15015004.5n to=16015004.5n
.meas tran p15_sharing_fraction param='p15_sharing / vdd'
.meas tran p15_node min v(xhs.nh) from=15015005n to=16015004.5n
.meas tran p15_node_fraction param='p15_node / vdd'
VA a 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0 4.5n 0 4.6n {vdd} 1000500n {vdd} 1000500.1n 0 3003001.5n 0 3003001.6n {vdd} 3003002.5n {vdd} 3003002.6n 0 3003004.5n 0 3003004.6n {vdd} 4003500n {vdd} 4003500.1n 0 5005001.5n 0 5005001.6n {vdd} 5005002.5n {vdd} 5005002.6n 0 5005004.5n 0 5005004.6n {vdd} 6005500n {vdd} 6005500.1n 0 6006001.5n 0 6006001.6n {vdd} 6006002.5n {vdd} 6006002.6n 0 6006004.5n 0 6006004.6n {vdd} 7006500n {vdd} 7006500.1n 0 8008001.5n 0 8008001.6n {vdd} 8008002.5n {vdd} 8008002.6n 0 8008004.5n 0 8008004.6n {vdd} 9008500n {vdd} 9008500.1n 0 9009001.5n 0 9009001.6n {vdd} 9009002.5n {vdd} 9009002.6n 0 9009004.5n 0 9009004.6n {vdd} 10009500n {vdd} 10009500.1n 0)
VA_N a_n 0 PWL(0 0 1001001.5n 0 1001001.6n {vdd} 1001002.5n {vdd} 1001002.6n 0 1001004.5n 0 1001004.6n {vdd} 2001500n {vdd} 2001500.1n 0 2002001.5n 0 2002001.6n {vdd} 2002002.5n {vdd} 2002002.6n 0 2002004.5n 0 2002004.6n {vdd} 3002500n {vdd} 3002500.1n 0 4004001.5n 0 4004001.6n {vdd} 4004002.5n {vdd} 4004002.6n 0 4004004.5n 0 4004004.6n {vdd} 5004500n {vdd} 5004500.1n 0 7007001.5n 0 7007001.6n {vdd} 7007002.5n {vdd} 7007002.6n 0 7007004.5n 0 7007004.6n {vdd} 8007500n {vdd} 8007500.1n 0 11011001.5n 0 11011001.6n {vdd} 11011002.5n {vdd} 11011002.6n 0 11011004.5n 0 11011004.6n {vdd} 12011500n {vdd} 12011500.1n 0 12012001.5n 0 12012001.6n {vdd} 12012002.5n {vdd} 12012002.6n 0 12012004.5n 0 12012004.6n {vdd} 13012500n {vdd} 13012500.1n 0)
VB b 0 PWL(0 0 1001001.5n 0 1001001.6n {vdd} 1001002.5n {vdd} 1001002.6n 0 1001005n 0 1001005.1n {vdd} 2001500n {vdd} 2001500.1n 0 3003001.5n 0 3003001.6n {vdd} 3003002.5n {vdd} 3003002.6n 0 3003005n 0 3003005.1n {vdd} 4003500n {vdd} 4003500.1n 0 5005001.5n 0 5005001.6n {vdd} 5005002.5n {vdd} 5005002.6n 0 5005005n 0 5005005.1n {vdd} 6005500n {vdd} 6005500.1n 0 7007001.5n 0 7007001.6n {vdd} 7007002.5n {vdd} 7007002.6n 0 7007005n 0 7007005.1n {vdd} 8007500n {vdd} 8007500.1n 0 8008001.5n 0 8008001.6n {vdd} 8008002.5n {vdd} 8008002.6n 0 8008005n 0 8008005.1n 0.4 9008500n 0.4 9008500.1n 0 10010001.5n 0 10010001.6n {vdd} 10010002.5n {vdd} 10010002.6n 0 10010004.5n 0 10010004.6n {vdd} 11010500n {vdd} 11010500.1n 0)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0 5n 0 5.1n {vdd} 1000500n {vdd} 1000500.1n 0 2002001.5n 0 2002001.6n {vdd} 2002002.5n {vdd} 2002002.6n 0 2002005n 0 2002005.1n {vdd} 3002500n {vdd} 3002500.1n 0 4004001.5n 0 4004001.6n {vdd} 4004002.5n {vdd} 4004002.6n 0 4004005n 0 4004005.1n {vdd} 5004500n {vdd} 5004500.1n 0 6006001.5n 0 6006001.6n {vdd} 6006002.5n {vdd} 6006002.6n 0 6006005n 0 6006005.1n {vdd} 7006500n {vdd} 7006500.1n 0 11011001.5n 0 11011001.6n {vdd} 11011002.5n {vdd} 11011002.6n 0 11011005n 0 11011005.1n 0.4 12011500n 0.4 12011500.1n 0 13013001.5n 0 13013001.6n {vdd} 13013002.5n {vdd} 13013002.6n 0 13013004.5n 0 13013004.6n {vdd} 14013500n {vdd} 14013500.1n 0)
VCIN cin 0 PWL(0 0 2002001.5n 0 2002001.6n {vdd} 2002002.5n {vdd} 2002002.6n 0 2002005.5n 0 2002005.6n 0.4 3002500n 0.4 3002500.1n 0 3003001.5n 0 3003001.6n {vdd} 3003002.5n {vdd} 3003002.6n 0 3003005.5n 0 3003005.6n 0.4 4003500n 0.4 4003500.1n 0 6006001.5n 0 6006001.6n {vdd} 6006002.5n {vdd} 6006002.6n 0 6006005.5n 0 6006005.6n 0.4 7006500n 0.4 7006500.1n 0 7007001.5n 0 7007001.6n {vdd} 7007002.5n {vdd} 7007002.6n 0 7007005.5n 0 7007005.6n 0.4 8007500n 0.4 8007500.1n 0 9009001.5n 0 9009001.6n {vdd} 9009002.5n {vdd} 9009002.6n 0 9009005n 0 9009005.1n 0.4 10009500n 0.4 10009500.1n 0 10010001.5n 0 10010001.6n {vdd} 10010002.5n {vdd} 10010002.6n 0 10010005n 0 10010005.1n 0.4 11010500n 0.4 11010500.1n 0)
VCIN_N cin_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0 5.5n 0 5.6n 0.4 1000500n 0.4 1000500.1n 0 1001001.5n 0 1001001.6n {vdd} 1001002.5n {vdd} 1001002.6n 0 1001005.5n 0 1001005.6n 0.4 2001500n 0.4 2001500.1n 0 4004001.5n 0 4004001.6n {vdd} 4004002.5n {vdd} 4004002.6n 0 4004005.5n 0 4004005.6n 0.4 5004500n 0.4 5004500.1n 0 5005001.5n 0 5005001.6n {vdd} 5005002.5n {vdd} 5005002.6n 0 5005005.5n 0 5005005.6n 0.4 6005500n 0.4 6005500.1n 0 12012001.5n 0 12012001.6n {vdd} 12012002.5n {vdd} 12012002.6n 0 12012005n 0 12012005.1n 0.4 13012500n 0.4 13012500.1n 0 13013001.5n 0 13013001.6n {vdd} 13013002.5n {vdd} 13013002.6n 0 13013005n 0 13013005.1n 0.4 14013500n 0.4 14013500.1n 0)
VI i 0 PWL(0 0 14014001.5n 0 14014001.6n {vdd} 14014002.5n {vdd} 14014002.6n 0 14014004.5n 0 14014004.6n 0.4 15014500n 0.4 15014500.1n 0)
VI_N i_n 0 PWL(0 0 15015001.5n 0 15015001.6n {vdd} 15015002.5n {vdd} 15015002.6n 0 15015004.5n 0 15015004.6n 0.4 16015500n 0.4 16015500.1n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 4n 0 4.1n {vdd} 1000600n {vdd} 1000600.1n 0 1001001n 0 1001001.1n {vdd} 1001003n {vdd} 1001003.1n 0 1001004n 0 1001004.1n {vdd} 2001600n {vdd} 2001600.1n 0 2002001n 0 2002001.1n {vdd} 2002003n {vdd} 2002003.1n 0 2002004n 0 2002004.1n {vdd} 3002600n {vdd} 3002600.1n 0 3003001n 0 3003001.1n {vdd} 3003003n {vdd} 3003003.1n 0 3003004n 0 3003004.1n {vdd} 4003600n {vdd} 4003600.1n 0 4004001n 0 4004001.1n {vdd} 4004003n {vdd} 4004003.1n 0 4004004n 0 4004004.1n {vdd} 5004600n {vdd} 5004600.1n 0 5005001n 0 5005001.1n {vdd} 5005003n {vdd} 5005003.1n 0 5005004n 0 5005004.1n {vdd} 6005600n {vdd} 6005600.1n 0 6006001n 0 6006001.1n {vdd} 6006003n {vdd} 6006003.1n 0 6006004n 0 6006004.1n {vdd} 7006600n {vdd} 7006600.1n 0 7007001n 0 7007001.1n {vdd} 7007003n {vdd} 7007003.1n 0 7007004n 0 7007004.1n {vdd} 8007600n {vdd} 8007600.1n 0 8008001n 0 8008001.1n {vdd} 8008003n {vdd} 8008003.1n 0 8008004n 0 8008004.1n {vdd} 9008600n {vdd} 9008600.1n 0 9009001n 0 9009001.1n {vdd} 9009003n {vdd} 9009003.1n 0 9009004n 0 9009004.1n {vdd} 10009600n {vdd} 10009600.1n 0 10010001n 0 10010001.1n {vdd} 10010003n {vdd} 10010003.1n 0 10010004n 0 10010004.1n {vdd} 11010600n {vdd} 11010600.1n 0 11011001n 0 11011001.1n {vdd} 11011003n {vdd} 11011003.1n 0 11011004n 0 11011004.1n {vdd} 12011600n {vdd} 12011600.1n 0 12012001n 0 12012001.1n {vdd} 12012003n {vdd} 12012003.1n 0 12012004n 0 12012004.1n {vdd} 13012600n {vdd} 13012600.1n 0 13013001n 0 13013001.1n {vdd} 13013003n {vdd} 13013003.1n 0 13013004n 0 13013004.1n {vdd} 14013600n {vdd} 14013600.1n 0 14014001n 0 14014001.1n {vdd} 14014003n {vdd} 14014003.1n 0 14014004n 0 14014004.1n {vdd} 15014600n {vdd} 15014600.1n 0 15015001n 0 15015001.1n {vdd} 15015003n {vdd} 15015003.1n 0 15015004n 0 15015004.1n {vdd} 16015600n {vdd} 16015600.1n 0)
.tran 1n 16016000n 0 1u
.end
