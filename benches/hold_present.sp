hold with the operands present: a path of omdcvs_fa_1 one device short beside an evaluated rail, held 1 ms
* written by tclsh benches/decks.tcl

* The code rises 0.5 ns after EN and stays. Over the hold the node that
* did not evaluate sees one path of its tree short of the one input that
* the code lacks, whose gate sits at 0.4 V. The node's lowest level is
* read over the hold. omdcvs_hs_1 has a single dynamic node and no
* complementary node, so it has no such case.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
* q0: NS, code A_N B_N CIN_N, path A & B_N & CIN_N short of A
.meas tran q0_node min v(xfa.ns) from=4n to=1000004n
.meas tran q0_node_fraction param='q0_node / vdd'
* q1: NS, code A_N B_N CIN_N, path A_N & B & CIN_N short of B
.meas tran q1_node min v(xfa.ns) from=1001004n to=2001004n
.meas tran q1_node_fraction param='q1_node / vdd'
* q2: NS, code A_N B_N CIN_N, path A_N & B_N & CIN short of CIN
.meas tran q2_node min v(xfa.ns) from=2002004n to=3002004n
.meas tran q2_node_fraction param='q2_node / vdd'
* q3: NSN, code A_N B_N CIN, path A_N & B_N & CIN_N short of CIN_N
.meas tran q3_node min v(xfa.nsn) from=3003004n to=4003004n
.meas tran q3_node_fraction param='q3_node / vdd'
* q4: NSN, code A_N B_N CIN, path A & B_N & CIN short of A
.meas tran q4_node min v(xfa.nsn) from=4004004n to=5004004n
.meas tran q4_node_fraction param='q4_node / vdd'
* q5: NSN, code A_N B_N CIN, path A_N & B & CIN short of B
.meas tran q5_node min v(xfa.nsn) from=5005004n to=6005004n
.meas tran q5_node_fraction param='q5_node / vdd'
* q6: NC, code A_N B_N CIN, path A & CIN short of A
.meas tran q6_node min v(xfa.nc) from=6006004n to=7006004n
.meas tran q6_node_fraction param='q6_node / vdd'
* q7: NC, code A_N B_N CIN, path B & CIN short of B
.meas tran q7_node min v(xfa.nc) from=7007004n to=8007004n
.meas tran q7_node_fraction param='q7_node / vdd'
* q8: NSN, code A_N B CIN_N, path A_N & B_N & CIN_N short of B_N
.meas tran q8_node min v(xfa.nsn) from=8008004n to=9008004n
.meas tran q8_node_fraction param='q8_node / vdd'
* q9: NSN, code A_N B CIN_N, path A & B & CIN_N short of A
.meas tran q9_node min v(xfa.nsn) from=9009004n to=10009004n
.meas tran q9_node_fraction param='q9_node / vdd'
* q10: NSN, code A_N B CIN_N, path A_N & B & CIN short of CIN
.meas tran q10_node min v(xfa.nsn) from=10010004n to=11010004n
.meas tran q10_node_fraction param='q10_node / vdd'
* q11: NC, code A_N B CIN_N, path A & B short of A
.meas tran q11_node min v(xfa.nc) from=11011004n to=12011004n
.meas tran q11_node_fraction param='q11_node / vdd'
* q12: NC, code A_N B CIN_N, path B & CIN short of CIN
.meas tran q12_node min v(xfa.nc) from=12012004n to=13012004n
.meas tran q12_node_fraction param='q12_node / vdd'
* q13: NS, code A_N B CIN, path A_N & B & CIN_N short of CIN_N
.meas tran q13_node min v(xfa.ns) from=13013004n to=14013004n
.meas tran q13_node_fraction param='q13_node / vdd'
* q14: NS, code A_N B CIN, path A_N & B_N & CIN short of B_N
.meas tran q14_node min v(xfa.ns) from=14014004n to=15014004n
.meas tran q14_node_fraction param='q14_node / vdd'
* q15: NS, code A_N B CIN, path A & B & CIN short of A
.meas tran q15_node min v(xfa.ns) from=15015004n to=16015004n
.meas tran q15_node_fraction param='q15_node / vdd'
* q16: NCN, code A_N B CIN, path A_N & B_N short of B_N
.meas tran q16_node min v(xfa.ncn) from=16016004n to=17016004n
.meas tran q16_node_fraction param='q16_node / vdd'
* q17: NCN, code A_N B CIN, path A_N & CIN_N short of CIN_N
.meas tran q17_node min v(xfa.ncn) from=17017004n to=18017004n
.meas tran q17_node_fraction param='q17_node / vdd'
* q18: NSN, code A B_N CIN_N, path A_N & B_N & CIN_N short of A_N
.meas tran q18_node min v(xfa.nsn) from=18018004n to=19018004n
.meas tran q18_node_fraction param='q18_node / vdd'
* q19: NSN, code A B_N CIN_N, path A & B & CIN_N short of B
.meas tran q19_node min v(xfa.nsn) from=19019004n to=20019004n
.meas tran q19_node_fraction param='q19_node / vdd'
* q20: NSN, code A B_N CIN_N, path A & B_N & CIN short of CIN
.meas tran q20_node min v(xfa.nsn) from=20020004n to=21020004n
.meas tran q20_node_fraction param='q20_node / vdd'
* q21: NC, code A B_N CIN_N, path A & B short of B
.meas tran q21_node min v(xfa.nc) from=21021004n to=22021004n
.meas tran q21_node_fraction param='q21_node / vdd'
* q22: NC, code A B_N CIN_N, path A & CIN short of CIN
.meas tran q22_node min v(xfa.nc) from=22022004n to=23022004n
.meas tran q22_node_fraction param='q22_node / vdd'
* q23: NS, code A B_N CIN, path A & B_N & CIN_N short of CIN_N
.meas tran q23_node min v(xfa.ns) from=23023004n to=24023004n
.meas tran q23_node_fraction param='q23_node / vdd'
* q24: NS, code A B_N CIN, path A_N & B_N & CIN short of A_N
.meas tran q24_node min v(xfa.ns) from=24024004n to=25024004n
.meas tran q24_node_fraction param='q24_node / vdd'
* q25: NS, code A B_N CIN, path A & B & CIN short of B
.meas tran q25_node min v(xfa.ns) from=25025004n to=26025004n
.meas tran q25_node_fraction param='q25_node / vdd'
* q26: NCN, code A B_N CIN, path A_N & B_N short of A_N
.meas tran q26_node min v(xfa.ncn) from=26026004n to=27026004n
.meas tran q26_node_fraction param='q26_node / vdd'
* q27: NCN, code A B_N CIN, path B_N & CIN_N short of CIN_N
.meas tran q27_node min v(xfa.ncn) from=27027004n to=28027004n
.meas tran q27_node_fraction param='q27_node / vdd'
* q28: NS, code A B CIN_N, path A & B_N & CIN_N short of B_N
.meas tran q28_node min v(xfa.ns) from=28028004n to=29028004n
.meas tran q28_node_fraction param='q28_node / vdd'
* q29: NS, code A B CIN_N, path A_N & B & CIN_N short of A_N
.meas tran q29_node min v(xfa.ns) from=29029004n to=30029004n
.meas tran q29_node_fraction param='q29_node / vdd'
* q30: NS, code A B CIN_N, path A & B & CIN short of CIN
.meas tran q30_node min v(xfa.ns) from=30030004n to=31030004n
.meas tran q30_node_fraction param='q30_node / vdd'
* q31: NCN, code A B CIN_N, path A_N & CIN_N short of A_N
.meas tran q31_node min v(xfa.ncn) from=31031004n to=32031004n
.meas tran q31_node_fraction param='q31_node / vdd'
* q32: NCN, code A B CIN_N, path B_N & CIN_N short of B_N
.meas tran q32_node min v(xfa.ncn) from=32032004n to=33032004n
.meas tran q32_node_fraction param='q32_node / vdd'
* q33: NSN, code A B CIN, path A & B & CIN_N short of CIN_N
.meas tran q33_node min v(xfa.nsn) from=33033004n to=34033004n
.meas tran q33_node_fraction param='q33_node / vdd'
* q34: NSN, code A B CIN, path A & B_N & CIN short of B_N
.meas tran q34_node min v(xfa.nsn) from=34034004n to=35034004n
.meas tran q34_node_fraction param='q34_node / vdd'
* q35: NSN, code A B CIN, path A_N & B & CIN short of A_N
.meas tran q35_node min v(xfa.nsn) from=35035004n to=36035004n
.meas tran q35_node_fraction param='q35_node / vdd'
VA a 0 PWL(0 0 4n 0 4.1n 0.4 1000004n 0.4 1000004.1n 0 4004004n 0 4004004.1n 0.4 5004004n 0.4 5004004.1n 0 6006004n 0 6006004.1n 0.4 7006004n 0.4 7006004.1n 0 9009004n 0 9009004.1n 0.4 10009004n 0.4 10009004.1n 0 11011004n 0 11011004.1n 0.4 12011004n 0.4 12011004.1n 0 15015004n 0 15015004.1n 0.4 16015004n 0.4 16015004.1n 0 18018001.5n 0 18018001.6n {vdd} 19018004.5n {vdd} 19018004.6n 0 19019001.5n 0 19019001.6n {vdd} 20019004.5n {vdd} 20019004.6n 0 20020001.5n 0 20020001.6n {vdd} 21020004.5n {vdd} 21020004.6n 0 21021001.5n 0 21021001.6n {vdd} 22021004.5n {vdd} 22021004.6n 0 22022001.5n 0 22022001.6n {vdd} 23022004.5n {vdd} 23022004.6n 0 23023001.5n 0 23023001.6n {vdd} 24023004.5n {vdd} 24023004.6n 0 24024001.5n 0 24024001.6n {vdd} 25024004.5n {vdd} 25024004.6n 0 25025001.5n 0 25025001.6n {vdd} 26025004.5n {vdd} 26025004.6n 0 26026001.5n 0 26026001.6n {vdd} 27026004.5n {vdd} 27026004.6n 0 27027001.5n 0 27027001.6n {vdd} 28027004.5n {vdd} 28027004.6n 0 28028001.5n 0 28028001.6n {vdd} 29028004.5n {vdd} 29028004.6n 0 29029001.5n 0 29029001.6n {vdd} 30029004.5n {vdd} 30029004.6n 0 30030001.5n 0 30030001.6n {vdd} 31030004.5n {vdd} 31030004.6n 0 31031001.5n 0 31031001.6n {vdd} 32031004.5n {vdd} 32031004.6n 0 32032001.5n 0 32032001.6n {vdd} 33032004.5n {vdd} 33032004.6n 0 33033001.5n 0 33033001.6n {vdd} 34033004.5n {vdd} 34033004.6n 0 34034001.5n 0 34034001.6n {vdd} 35034004.5n {vdd} 35034004.6n 0 35035001.5n 0 35035001.6n {vdd} 36035004.5n {vdd} 36035004.6n 0)
VA_N a_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 1000004.5n {vdd} 1000004.6n 0 1001001.5n 0 1001001.6n {vdd} 2001004.5n {vdd} 2001004.6n 0 2002001.5n 0 2002001.6n {vdd} 3002004.5n {vdd} 3002004.6n 0 3003001.5n 0 3003001.6n {vdd} 4003004.5n {vdd} 4003004.6n 0 4004001.5n 0 4004001.6n {vdd} 5004004.5n {vdd} 5004004.6n 0 5005001.5n 0 5005001.6n {vdd} 6005004.5n {vdd} 6005004.6n 0 6006001.5n 0 6006001.6n {vdd} 7006004.5n {vdd} 7006004.6n 0 7007001.5n 0 7007001.6n {vdd} 8007004.5n {vdd} 8007004.6n 0 8008001.5n 0 8008001.6n {vdd} 9008004.5n {vdd} 9008004.6n 0 9009001.5n 0 9009001.6n {vdd} 10009004.5n {vdd} 10009004.6n 0 10010001.5n 0 10010001.6n {vdd} 11010004.5n {vdd} 11010004.6n 0 11011001.5n 0 11011001.6n {vdd} 12011004.5n {vdd} 12011004.6n 0 12012001.5n 0 12012001.6n {vdd} 13012004.5n {vdd} 13012004.6n 0 13013001.5n 0 13013001.6n {vdd} 14013004.5n {vdd} 14013004.6n 0 14014001.5n 0 14014001.6n {vdd} 15014004.5n {vdd} 15014004.6n 0 15015001.5n 0 15015001.6n {vdd} 16015004.5n {vdd} 16015004.6n 0 16016001.5n 0 16016001.6n {vdd} 17016004.5n {vdd} 17016004.6n 0 17017001.5n 0 17017001.6n {vdd} 18017004.5n {vdd} 18017004.6n 0 18018004n 0 18018004.1n 0.4 19018004n 0.4 19018004.1n 0 24024004n 0 24024004.1n 0.4 25024004n 0.4 25024004.1n 0 26026004n 0 26026004.1n 0.4 27026004n 0.4 27026004.1n 0 29029004n 0 29029004.1n 0.4 30029004n 0.4 30029004.1n 0 31031004n 0 31031004.1n 0.4 32031004n 0.4 32031004.1n 0 35035004n 0 35035004.1n 0.4 36035004n 0.4 36035004.1n 0)
VB b 0 PWL(0 0 1001004n 0 1001004.1n 0.4 2001004n 0.4 2001004.1n 0 5005004n 0 5005004.1n 0.4 6005004n 0.4 6005004.1n 0 7007004n 0 7007004.1n 0.4 8007004n 0.4 8007004.1n 0 8008001.5n 0 8008001.6n {vdd} 9008004.5n {vdd} 9008004.6n 0 9009001.5n 0 9009001.6n {vdd} 10009004.5n {vdd} 10009004.6n 0 10010001.5n 0 10010001.6n {vdd} 11010004.5n {vdd} 11010004.6n 0 11011001.5n 0 11011001.6n {vdd} 12011004.5n {vdd} 12011004.6n 0 12012001.5n 0 12012001.6n {vdd} 13012004.5n {vdd} 13012004.6n 0 13013001.5n 0 13013001.6n {vdd} 14013004.5n {vdd} 14013004.6n 0 14014001.5n 0 14014001.6n {vdd} 15014004.5n {vdd} 15014004.6n 0 15015001.5n 0 15015001.6n {vdd} 16015004.5n {vdd} 16015004.6n 0 16016001.5n 0 16016001.6n {vdd} 17016004.5n {vdd} 17016004.6n 0 17017001.5n 0 17017001.6n {vdd} 18017004.5n {vdd} 18017004.6n 0 19019004n 0 19019004.1n 0.4 20019004n 0.4 20019004.1n 0 21021004n 0 21021004.1n 0.4 22021004n 0.4 22021004.1n 0 25025004n 0 25025004.1n 0.4 26025004n 0.4 26025004.1n 0 28028001.5n 0 28028001.6n {vdd} 29028004.5n {vdd} 29028004.6n 0 29029001.5n 0 29029001.6n {vdd} 30029004.5n {vdd} 30029004.6n 0 30030001.5n 0 30030001.6n {vdd} 31030004.5n {vdd} 31030004.6n 0 31031001.5n 0 31031001.6n {vdd} 32031004.5n {vdd} 32031004.6n 0 32032001.5n 0 32032001.6n {vdd} 33032004.5n {vdd} 33032004.6n 0 33033001.5n 0 33033001.6n {vdd} 34033004.5n {vdd} 34033004.6n 0 34034001.5n 0 34034001.6n {vdd} 35034004.5n {vdd} 35034004.6n 0 35035001.5n 0 35035001.6n {vdd} 36035004.5n {vdd} 36035004.6n 0)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 1000004.5n {vdd} 1000004.6n 0 1001001.5n 0 1001001.6n {vdd} 2001004.5n {vdd} 2001004.6n 0 2002001.5n 0 2002001.6n {vdd} 3002004.5n {vdd} 3002004.6n 0 3003001.5n 0 3003001.6n {vdd} 4003004.5n {vdd} 4003004.6n 0 4004001.5n 0 4004001.6n {vdd} 5004004.5n {vdd} 5004004.6n 0 5005001.5n 0 5005001.6n {vdd} 6005004.5n {vdd} 6005004.6n 0 6006001.5n 0 6006001.6n {vdd} 7006004.5n {vdd} 7006004.6n 0 7007001.5n 0 7007001.6n {vdd} 8007004.5n {vdd} 8007004.6n 0 8008004n 0 8008004.1n 0.4 9008004n 0.4 9008004.1n 0 14014004n 0 14014004.1n 0.4 15014004n 0.4 15014004.1n 0 16016004n 0 16016004.1n 0.4 17016004n 0.4 17016004.1n 0 18018001.5n 0 18018001.6n {vdd} 19018004.5n {vdd} 19018004.6n 0 19019001.5n 0 19019001.6n {vdd} 20019004.5n {vdd} 20019004.6n 0 20020001.5n 0 20020001.6n {vdd} 21020004.5n {vdd} 21020004.6n 0 21021001.5n 0 21021001.6n {vdd} 22021004.5n {vdd} 22021004.6n 0 22022001.5n 0 22022001.6n {vdd} 23022004.5n {vdd} 23022004.6n 0 23023001.5n 0 23023001.6n {vdd} 24023004.5n {vdd} 24023004.6n 0 24024001.5n 0 24024001.6n {vdd} 25024004.5n {vdd} 25024004.6n 0 25025001.5n 0 25025001.6n {vdd} 26025004.5n {vdd} 26025004.6n 0 26026001.5n 0 26026001.6n {vdd} 27026004.5n {vdd} 27026004.6n 0 27027001.5n 0 27027001.6n {vdd} 28027004.5n {vdd} 28027004.6n 0 28028004n 0 28028004.1n 0.4 29028004n 0.4 29028004.1n 0 32032004n 0 32032004.1n 0.4 33032004n 0.4 33032004.1n 0 34034004n 0 34034004.1n 0.4 35034004n 0.4 35034004.1n 0)
VCIN cin 0 PWL(0 0 2002004n 0 2002004.1n 0.4 3002004n 0.4 3002004.1n 0 3003001.5n 0 3003001.6n {vdd} 4003004.5n {vdd} 4003004.6n 0 4004001.5n 0 4004001.6n {vdd} 5004004.5n {vdd} 5004004.6n 0 5005001.5n 0 5005001.6n {vdd} 6005004.5n {vdd} 6005004.6n 0 6006001.5n 0 6006001.6n {vdd} 7006004.5n {vdd} 7006004.6n 0 7007001.5n 0 7007001.6n {vdd} 8007004.5n {vdd} 8007004.6n 0 10010004n 0 10010004.1n 0.4 11010004n 0.4 11010004.1n 0 12012004n 0 12012004.1n 0.4 13012004n 0.4 13012004.1n 0 13013001.5n 0 13013001.6n {vdd} 14013004.5n {vdd} 14013004.6n 0 14014001.5n 0 14014001.6n {vdd} 15014004.5n {vdd} 15014004.6n 0 15015001.5n 0 15015001.6n {vdd} 16015004.5n {vdd} 16015004.6n 0 16016001.5n 0 16016001.6n {vdd} 17016004.5n {vdd} 17016004.6n 0 17017001.5n 0 17017001.6n {vdd} 18017004.5n {vdd} 18017004.6n 0 20020004n 0 20020004.1n 0.4 21020004n 0.4 21020004.1n 0 22022004n 0 22022004.1n 0.4 23022004n 0.4 23022004.1n 0 23023001.5n 0 23023001.6n {vdd} 24023004.5n {vdd} 24023004.6n 0 24024001.5n 0 24024001.6n {vdd} 25024004.5n {vdd} 25024004.6n 0 25025001.5n 0 25025001.6n {vdd} 26025004.5n {vdd} 26025004.6n 0 26026001.5n 0 26026001.6n {vdd} 27026004.5n {vdd} 27026004.6n 0 27027001.5n 0 27027001.6n {vdd} 28027004.5n {vdd} 28027004.6n 0 30030004n 0 30030004.1n 0.4 31030004n 0.4 31030004.1n 0 33033001.5n 0 33033001.6n {vdd} 34033004.5n {vdd} 34033004.6n 0 34034001.5n 0 34034001.6n {vdd} 35034004.5n {vdd} 35034004.6n 0 35035001.5n 0 35035001.6n {vdd} 36035004.5n {vdd} 36035004.6n 0)
VCIN_N cin_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 1000004.5n {vdd} 1000004.6n 0 1001001.5n 0 1001001.6n {vdd} 2001004.5n {vdd} 2001004.6n 0 2002001.5n 0 2002001.6n {vdd} 3002004.5n {vdd} 3002004.6n 0 3003004n 0 3003004.1n 0.4 4003004n 0.4 4003004.1n 0 8008001.5n 0 8008001.6n {vdd} 9008004.5n {vdd} 9008004.6n 0 9009001.5n 0 9009001.6n {vdd} 10009004.5n {vdd} 10009004.6n 0 10010001.5n 0 10010001.6n {vdd} 11010004.5n {vdd} 11010004.6n 0 11011001.5n 0 11011001.6n {vdd} 12011004.5n {vdd} 12011004.6n 0 12012001.5n 0 12012001.6n {vdd} 13012004.5n {vdd} 13012004.6n 0 13013004n 0 13013004.1n 0.4 14013004n 0.4 14013004.1n 0 17017004n 0 17017004.1n 0.4 18017004n 0.4 18017004.1n 0 18018001.5n 0 18018001.6n {vdd} 19018004.5n {vdd} 19018004.6n 0 19019001.5n 0 19019001.6n {vdd} 20019004.5n {vdd} 20019004.6n 0 20020001.5n 0 20020001.6n {vdd} 21020004.5n {vdd} 21020004.6n 0 21021001.5n 0 21021001.6n {vdd} 22021004.5n {vdd} 22021004.6n 0 22022001.5n 0 22022001.6n {vdd} 23022004.5n {vdd} 23022004.6n 0 23023004n 0 23023004.1n 0.4 24023004n 0.4 24023004.1n 0 27027004n 0 27027004.1n 0.4 28027004n 0.4 28027004.1n 0 28028001.5n 0 28028001.6n {vdd} 29028004.5n {vdd} 29028004.6n 0 29029001.5n 0 29029001.6n {vdd} 30029004.5n {vdd} 30029004.6n 0 30030001.5n 0 30030001.6n {vdd} 31030004.5n {vdd} 31030004.6n 0 31031001.5n 0 31031001.6n {vdd} 32031004.5n {vdd} 32031004.6n 0 32032001.5n 0 32032001.6n {vdd} 33032004.5n {vdd} 33032004.6n 0 33033004n 0 33033004.1n 0.4 34033004n 0.4 34033004.1n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 1000005n {vdd} 1000005.1n 0 1001001n 0 1001001.1n {vdd} 2001005n {vdd} 2001005.1n 0 2002001n 0 2002001.1n {vdd} 3002005n {vdd} 3002005.1n 0 3003001n 0 3003001.1n {vdd} 4003005n {vdd} 4003005.1n 0 4004001n 0 4004001.1n {vdd} 5004005n {vdd} 5004005.1n 0 5005001n 0 5005001.1n {vdd} 6005005n {vdd} 6005005.1n 0 6006001n 0 6006001.1n {vdd} 7006005n {vdd} 7006005.1n 0 7007001n 0 7007001.1n {vdd} 8007005n {vdd} 8007005.1n 0 8008001n 0 8008001.1n {vdd} 9008005n {vdd} 9008005.1n 0 9009001n 0 9009001.1n {vdd} 10009005n {vdd} 10009005.1n 0 10010001n 0 10010001.1n {vdd} 11010005n {vdd} 11010005.1n 0 11011001n 0 11011001.1n {vdd} 12011005n {vdd} 12011005.1n 0 12012001n 0 12012001.1n {vdd} 13012005n {vdd} 13012005.1n 0 13013001n 0 13013001.1n {vdd} 14013005n {vdd} 14013005.1n 0 14014001n 0 14014001.1n {vdd} 15014005n {vdd} 15014005.1n 0 15015001n 0 15015001.1n {vdd} 16015005n {vdd} 16015005.1n 0 16016001n 0 16016001.1n {vdd} 17016005n {vdd} 17016005.1n 0 17017001n 0 17017001.1n {vdd} 18017005n {vdd} 18017005.1n 0 18018001n 0 18018001.1n {vdd} 19018005n {vdd} 19018005.1n 0 19019001n 0 19019001.1n {vdd} 20019005n {vdd} 20019005.1n 0 20020001n 0 20020001.1n {vdd} 21020005n {vdd} 21020005.1n 0 21021001n 0 21021001.1n {vdd} 22021005n {vdd} 22021005.1n 0 22022001n 0 22022001.1n {vdd} 23022005n {vdd} 23022005.1n 0 23023001n 0 23023001.1n {vdd} 24023005n {vdd} 24023005.1n 0 24024001n 0 24024001.1n {vdd} 25024005n {vdd} 25024005.1n 0 25025001n 0 25025001.1n {vdd} 26025005n {vdd} 26025005.1n 0 26026001n 0 26026001.1n {vdd} 27026005n {vdd} 27026005.1n 0 27027001n 0 27027001.1n {vdd} 28027005n {vdd} 28027005.1n 0 28028001n 0 28028001.1n {vdd} 29028005n {vdd} 29028005.1n 0 29029001n 0 29029001.1n {vdd} 30029005n {vdd} 30029005.1n 0 30030001n 0 30030001.1n {vdd} 31030005n {vdd} 31030005.1n 0 31031001n 0 31031001.1n {vdd} 32031005n {vdd} 32031005.1n 0 32032001n 0 32032001.1n {vdd} 33032005n {vdd} 33032005.1n 0 33033001n 0 33033001.1n {vdd} 34033005n {vdd} 34033005.1n 0 34034001n 0 34034001.1n {vdd} 35034005n {vdd} 35034005.1n 0 35035001n 0 35035001.1n {vdd} 36035005n {vdd} 36035005.1n 0)
.tran 1n 36036000n 0 1u
.end
