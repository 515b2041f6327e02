margin from the input edge: omdcvs_fa_1 against omdcvs_hs_1 for every code
* written by tclsh benches/decks.tcl

* Delays at 50 % of VDD.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Xhs_a a a_n en 0 ao_a vpwr 0 vpwr 0 omdcvs_hs_1
Cao_a ao_a 0 6f
Xhs_b b b_n en 0 ao_b vpwr 0 vpwr 0 omdcvs_hs_1
Cao_b ao_b 0 6f
Xhs_cin cin cin_n en 0 ao_cin vpwr 0 vpwr 0 omdcvs_hs_1
Cao_cin ao_cin 0 6f
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
.meas tran m0_sum_n trig v(a_n) val='vdd/2' rise=1 td=2.5n targ v(sum_n) val='vdd/2' rise=1 td=1n
.meas tran m0_cout_n trig v(a_n) val='vdd/2' rise=1 td=2.5n targ v(cout_n) val='vdd/2' rise=1 td=1n
.meas tran m0_guard trig v(a_n) val='vdd/2' rise=1 td=2.5n targ v(ao_a) val='vdd/2' fall=1 td=2.5n
.meas tran m0_logic param='max(m0_sum_n,m0_cout_n)'
.meas tran m0_ratio param='m0_guard / m0_logic'
.meas tran m1_sum_n trig v(b_n) val='vdd/2' rise=1 td=10.5n targ v(sum_n) val='vdd/2' rise=1 td=9n
.meas tran m1_cout_n trig v(b_n) val='vdd/2' rise=1 td=10.5n targ v(cout_n) val='vdd/2' rise=1 td=9n
.meas tran m1_guard trig v(b_n) val='vdd/2' rise=1 td=10.5n targ v(ao_b) val='vdd/2' fall=1 td=10.5n
.meas tran m1_logic param='max(m1_sum_n,m1_cout_n)'
.meas tran m1_ratio param='m1_guard / m1_logic'
.meas tran m2_sum_n trig v(cin_n) val='vdd/2' rise=1 td=18.5n targ v(sum_n) val='vdd/2' rise=1 td=17n
.meas tran m2_cout_n trig v(cin_n) val='vdd/2' rise=1 td=18.5n targ v(cout_n) val='vdd/2' rise=1 td=17n
.meas tran m2_guard trig v(cin_n) val='vdd/2' rise=1 td=18.5n targ v(ao_cin) val='vdd/2' fall=1 td=18.5n
.meas tran m2_logic param='max(m2_sum_n,m2_cout_n)'
.meas tran m2_ratio param='m2_guard / m2_logic'
.meas tran m3_sum trig v(a_n) val='vdd/2' rise=1 td=26.5n targ v(sum) val='vdd/2' rise=1 td=25n
.meas tran m3_cout_n trig v(a_n) val='vdd/2' rise=1 td=26.5n targ v(cout_n) val='vdd/2' rise=1 td=25n
.meas tran m3_guard trig v(a_n) val='vdd/2' rise=1 td=26.5n targ v(ao_a) val='vdd/2' fall=1 td=26.5n
.meas tran m3_logic param='max(m3_sum,m3_cout_n)'
.meas tran m3_ratio param='m3_guard / m3_logic'
.meas tran m4_sum trig v(b_n) val='vdd/2' rise=1 td=34.5n targ v(sum) val='vdd/2' rise=1 td=33n
.meas tran m4_cout_n trig v(b_n) val='vdd/2' rise=1 td=34.5n targ v(cout_n) val='vdd/2' rise=1 td=33n
.meas tran m4_guard trig v(b_n) val='vdd/2' rise=1 td=34.5n targ v(ao_b) val='vdd/2' fall=1 td=34.5n
.meas tran m4_logic param='max(m4_sum,m4_cout_n)'
.meas tran m4_ratio param='m4_guard / m4_logic'
.meas tran m5_sum trig v(cin) val='vdd/2' rise=1 td=42.5n targ v(sum) val='vdd/2' rise=1 td=41n
.meas tran m5_cout_n trig v(cin) val='vdd/2' rise=1 td=42.5n targ v(cout_n) val='vdd/2' rise=1 td=41n
.meas tran m5_guard trig v(cin) val='vdd/2' rise=1 td=42.5n targ v(ao_cin) val='vdd/2' fall=1 td=42.5n
.meas tran m5_logic param='max(m5_sum,m5_cout_n)'
.meas tran m5_ratio param='m5_guard / m5_logic'
.meas tran m6_sum trig v(a_n) val='vdd/2' rise=1 td=50.5n targ v(sum) val='vdd/2' rise=1 td=49n
.meas tran m6_cout_n trig v(a_n) val='vdd/2' rise=1 td=50.5n targ v(cout_n) val='vdd/2' rise=1 td=49n
.meas tran m6_guard trig v(a_n) val='vdd/2' rise=1 td=50.5n targ v(ao_a) val='vdd/2' fall=1 td=50.5n
.meas tran m6_logic param='max(m6_sum,m6_cout_n)'
.meas tran m6_ratio param='m6_guard / m6_logic'
.meas tran m7_sum trig v(b) val='vdd/2' rise=1 td=58.5n targ v(sum) val='vdd/2' rise=1 td=57n
.meas tran m7_cout_n trig v(b) val='vdd/2' rise=1 td=58.5n targ v(cout_n) val='vdd/2' rise=1 td=57n
.meas tran m7_guard trig v(b) val='vdd/2' rise=1 td=58.5n targ v(ao_b) val='vdd/2' fall=1 td=58.5n
.meas tran m7_logic param='max(m7_sum,m7_cout_n)'
.meas tran m7_ratio param='m7_guard / m7_logic'
.meas tran m8_sum trig v(cin_n) val='vdd/2' rise=1 td=66.5n targ v(sum) val='vdd/2' rise=1 td=65n
.meas tran m8_cout_n trig v(cin_n) val='vdd/2' rise=1 td=66.5n targ v(cout_n) val='vdd/2' rise=1 td=65n
.meas tran m8_guard trig v(cin_n) val='vdd/2' rise=1 td=66.5n targ v(ao_cin) val='vdd/2' fall=1 td=66.5n
.meas tran m8_logic param='max(m8_sum,m8_cout_n)'
.meas tran m8_ratio param='m8_guard / m8_logic'
.meas tran m9_sum_n trig v(a_n) val='vdd/2' rise=1 td=74.5n targ v(sum_n) val='vdd/2' rise=1 td=73n
.meas tran m9_cout trig v(a_n) val='vdd/2' rise=1 td=74.5n targ v(cout) val='vdd/2' rise=1 td=73n
.meas tran m9_guard trig v(a_n) val='vdd/2' rise=1 td=74.5n targ v(ao_a) val='vdd/2' fall=1 td=74.5n
.meas tran m9_logic param='max(m9_sum_n,m9_cout)'
.meas tran m9_ratio param='m9_guard / m9_logic'
.meas tran m10_sum_n trig v(b) val='vdd/2' rise=1 td=82.5n targ v(sum_n) val='vdd/2' rise=1 td=81n
.meas tran m10_cout trig v(b) val='vdd/2' rise=1 td=82.5n targ v(cout) val='vdd/2' rise=1 td=81n
.meas tran m10_guard trig v(b) val='vdd/2' rise=1 td=82.5n targ v(ao_b) val='vdd/2' fall=1 td=82.5n
.meas tran m10_logic param='max(m10_sum_n,m10_cout)'
.meas tran m10_ratio param='m10_guard / m10_logic'
.meas tran m11_sum_n trig v(cin) val='vdd/2' rise=1 td=90.5n targ v(sum_n) val='vdd/2' rise=1 td=89n
.meas tran m11_cout trig v(cin) val='vdd/2' rise=1 td=90.5n targ v(cout) val='vdd/2' rise=1 td=89n
.meas tran m11_guard trig v(cin) val='vdd/2' rise=1 td=90.5n targ v(ao_cin) val='vdd/2' fall=1 td=90.5n
.meas tran m11_logic param='max(m11_sum_n,m11_cout)'
.meas tran m11_ratio param='m11_guard / m11_logic'
.meas tran m12_sum trig v(a) val='vdd/2' rise=1 td=98.5n targ v(sum) val='vdd/2' rise=1 td=97n
.meas tran m12_cout_n trig v(a) val='vdd/2' rise=1 td=98.5n targ v(cout_n) val='vdd/2' rise=1 td=97n
.meas tran m12_guard trig v(a) val='vdd/2' rise=1 td=98.5n targ v(ao_a) val='vdd/2' fall=1 td=98.5n
.meas tran m12_logic param='max(m12_sum,m12_cout_n)'
.meas tran m12_ratio param='m12_guard / m12_logic'
.meas tran m13_sum trig v(b_n) val='vdd/2' rise=1 td=106.5n targ v(sum) val='vdd/2' rise=1 td=105n
.meas tran m13_cout_n trig v(b_n) val='vdd/2' rise=1 td=106.5n targ v(cout_n) val='vdd/2' rise=1 td=105n
.meas tran m13_guard trig v(b_n) val='vdd/2' rise=1 td=106.5n targ v(ao_b) val='vdd/2' fall=1 td=106.5n
.meas tran m13_logic param='max(m13_sum,m13_cout_n)'
.meas tran m13_ratio param='m13_guard / m13_logic'
.meas tran m14_sum trig v(cin_n) val='vdd/2' rise=1 td=114.5n targ v(sum) val='vdd/2' rise=1 td=113n
.meas tran m14_cout_n trig v(cin_n) val='vdd/2' rise=1 td=114.5n targ v(cout_n) val='vdd/2' rise=1 td=113n
.meas tran m14_guard trig v(cin_n) val='vdd/2' rise=1 td=114.5n targ v(ao_cin) val='vdd/2' fall=1 td=114.5n
.meas tran m14_logic param='max(m14_sum,m14_cout_n)'
.meas tran m14_ratio param='m14_guard / m14_logic'
.meas tran m15_sum_n trig v(a) val='vdd/2' rise=1 td=122.5n targ v(sum_n) val='vdd/2' rise=1 td=121n
.meas tran m15_cout trig v(a) val='vdd/2' rise=1 td=122.5n targ v(cout) val='vdd/2' rise=1 td=121n
.meas tran m15_guard trig v(a) val='vdd/2' rise=1 td=122.5n targ v(ao_a) val='vdd/2' fall=1 td=122.5n
.meas tran m15_logic param='max(m15_sum_n,m15_cout)'
.meas tran m15_ratio param='m15_guard / m15_logic'
.meas tran m16_sum_n trig v(b_n) val='vdd/2' rise=1 td=130.5n targ v(sum_n) val='vdd/2' rise=1 td=129n
.meas tran m16_cout trig v(b_n) val='vdd/2' rise=1 td=130.5n targ v(cout) val='vdd/2' rise=1 td=129n
.meas tran m16_guard trig v(b_n) val='vdd/2' rise=1 td=130.5n targ v(ao_b) val='vdd/2' fall=1 td=130.5n
.meas tran m16_logic param='max(m16_sum_n,m16_cout)'
.meas tran m16_ratio param='m16_guard / m16_logic'
.meas tran m17_sum_n trig v(cin) val='vdd/2' rise=1 td=138.5n targ v(sum_n) val='vdd/2' rise=1 td=137n
.meas tran m17_cout trig v(cin) val='vdd/2' rise=1 td=138.5n targ v(cout) val='vdd/2' rise=1 td=137n
.meas tran m17_guard trig v(cin) val='vdd/2' rise=1 td=138.5n targ v(ao_cin) val='vdd/2' fall=1 td=138.5n
.meas tran m17_logic param='max(m17_sum_n,m17_cout)'
.meas tran m17_ratio param='m17_guard / m17_logic'
.meas tran m18_sum_n trig v(a) val='vdd/2' rise=1 td=146.5n targ v(sum_n) val='vdd/2' rise=1 td=145n
.meas tran m18_cout trig v(a) val='vdd/2' rise=1 td=146.5n targ v(cout) val='vdd/2' rise=1 td=145n
.meas tran m18_guard trig v(a) val='vdd/2' rise=1 td=146.5n targ v(ao_a) val='vdd/2' fall=1 td=146.5n
.meas tran m18_logic param='max(m18_sum_n,m18_cout)'
.meas tran m18_ratio param='m18_guard / m18_logic'
.meas tran m19_sum_n trig v(b) val='vdd/2' rise=1 td=154.5n targ v(sum_n) val='vdd/2' rise=1 td=153n
.meas tran m19_cout trig v(b) val='vdd/2' rise=1 td=154.5n targ v(cout) val='vdd/2' rise=1 td=153n
.meas tran m19_guard trig v(b) val='vdd/2' rise=1 td=154.5n targ v(ao_b) val='vdd/2' fall=1 td=154.5n
.meas tran m19_logic param='max(m19_sum_n,m19_cout)'
.meas tran m19_ratio param='m19_guard / m19_logic'
.meas tran m20_sum_n trig v(cin_n) val='vdd/2' rise=1 td=162.5n targ v(sum_n) val='vdd/2' rise=1 td=161n
.meas tran m20_cout trig v(cin_n) val='vdd/2' rise=1 td=162.5n targ v(cout) val='vdd/2' rise=1 td=161n
.meas tran m20_guard trig v(cin_n) val='vdd/2' rise=1 td=162.5n targ v(ao_cin) val='vdd/2' fall=1 td=162.5n
.meas tran m20_logic param='max(m20_sum_n,m20_cout)'
.meas tran m20_ratio param='m20_guard / m20_logic'
.meas tran m21_sum trig v(a) val='vdd/2' rise=1 td=170.5n targ v(sum) val='vdd/2' rise=1 td=169n
.meas tran m21_cout trig v(a) val='vdd/2' rise=1 td=170.5n targ v(cout) val='vdd/2' rise=1 td=169n
.meas tran m21_guard trig v(a) val='vdd/2' rise=1 td=170.5n targ v(ao_a) val='vdd/2' fall=1 td=170.5n
.meas tran m21_logic param='max(m21_sum,m21_cout)'
.meas tran m21_ratio param='m21_guard / m21_logic'
.meas tran m22_sum trig v(b) val='vdd/2' rise=1 td=178.5n targ v(sum) val='vdd/2' rise=1 td=177n
.meas tran m22_cout trig v(b) val='vdd/2' rise=1 td=178.5n targ v(cout) val='vdd/2' rise=1 td=177n
.meas tran m22_guard trig v(b) val='vdd/2' rise=1 td=178.5n targ v(ao_b) val='vdd/2' fall=1 td=178.5n
.meas tran m22_logic param='max(m22_sum,m22_cout)'
.meas tran m22_ratio param='m22_guard / m22_logic'
.meas tran m23_sum trig v(cin) val='vdd/2' rise=1 td=186.5n targ v(sum) val='vdd/2' rise=1 td=185n
.meas tran m23_cout trig v(cin) val='vdd/2' rise=1 td=186.5n targ v(cout) val='vdd/2' rise=1 td=185n
.meas tran m23_guard trig v(cin) val='vdd/2' rise=1 td=186.5n targ v(ao_cin) val='vdd/2' fall=1 td=186.5n
.meas tran m23_logic param='max(m23_sum,m23_cout)'
.meas tran m23_ratio param='m23_guard / m23_logic'
VA a 0 PWL(0 0 99n 0 99.1n {vdd} 102.5n {vdd} 102.6n 0 105.5n 0 105.6n {vdd} 110.5n {vdd} 110.6n 0 113.5n 0 113.6n {vdd} 118.5n {vdd} 118.6n 0 123n 0 123.1n {vdd} 126.5n {vdd} 126.6n 0 129.5n 0 129.6n {vdd} 134.5n {vdd} 134.6n 0 137.5n 0 137.6n {vdd} 142.5n {vdd} 142.6n 0 147n 0 147.1n {vdd} 150.5n {vdd} 150.6n 0 153.5n 0 153.6n {vdd} 158.5n {vdd} 158.6n 0 161.5n 0 161.6n {vdd} 166.5n {vdd} 166.6n 0 171n 0 171.1n {vdd} 174.5n {vdd} 174.6n 0 177.5n 0 177.6n {vdd} 182.5n {vdd} 182.6n 0 185.5n 0 185.6n {vdd} 190.5n {vdd} 190.6n 0)
VA_N a_n 0 PWL(0 0 3n 0 3.1n {vdd} 6.5n {vdd} 6.6n 0 9.5n 0 9.6n {vdd} 14.5n {vdd} 14.6n 0 17.5n 0 17.6n {vdd} 22.5n {vdd} 22.6n 0 27n 0 27.1n {vdd} 30.5n {vdd} 30.6n 0 33.5n 0 33.6n {vdd} 38.5n {vdd} 38.6n 0 41.5n 0 41.6n {vdd} 46.5n {vdd} 46.6n 0 51n 0 51.1n {vdd} 54.5n {vdd} 54.6n 0 57.5n 0 57.6n {vdd} 62.5n {vdd} 62.6n 0 65.5n 0 65.6n {vdd} 70.5n {vdd} 70.6n 0 75n 0 75.1n {vdd} 78.5n {vdd} 78.6n 0 81.5n 0 81.6n {vdd} 86.5n {vdd} 86.6n 0 89.5n 0 89.6n {vdd} 94.5n {vdd} 94.6n 0)
VB b 0 PWL(0 0 49.5n 0 49.6n {vdd} 54.5n {vdd} 54.6n 0 59n 0 59.1n {vdd} 62.5n {vdd} 62.6n 0 66n 0 66.1n {vdd} 70.5n {vdd} 70.6n 0 73.5n 0 73.6n {vdd} 78.5n {vdd} 78.6n 0 83n 0 83.1n {vdd} 86.5n {vdd} 86.6n 0 90n 0 90.1n {vdd} 94.5n {vdd} 94.6n 0 145.5n 0 145.6n {vdd} 150.5n {vdd} 150.6n 0 155n 0 155.1n {vdd} 158.5n {vdd} 158.6n 0 162n 0 162.1n {vdd} 166.5n {vdd} 166.6n 0 169.5n 0 169.6n {vdd} 174.5n {vdd} 174.6n 0 179n 0 179.1n {vdd} 182.5n {vdd} 182.6n 0 186n 0 186.1n {vdd} 190.5n {vdd} 190.6n 0)
VB_N b_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 6.5n {vdd} 6.6n 0 11n 0 11.1n {vdd} 14.5n {vdd} 14.6n 0 18n 0 18.1n {vdd} 22.5n {vdd} 22.6n 0 25.5n 0 25.6n {vdd} 30.5n {vdd} 30.6n 0 35n 0 35.1n {vdd} 38.5n {vdd} 38.6n 0 42n 0 42.1n {vdd} 46.5n {vdd} 46.6n 0 97.5n 0 97.6n {vdd} 102.5n {vdd} 102.6n 0 107n 0 107.1n {vdd} 110.5n {vdd} 110.6n 0 114n 0 114.1n {vdd} 118.5n {vdd} 118.6n 0 121.5n 0 121.6n {vdd} 126.5n {vdd} 126.6n 0 131n 0 131.1n {vdd} 134.5n {vdd} 134.6n 0 138n 0 138.1n {vdd} 142.5n {vdd} 142.6n 0)
VCIN cin 0 PWL(0 0 26n 0 26.1n {vdd} 30.5n {vdd} 30.6n 0 34n 0 34.1n {vdd} 38.5n {vdd} 38.6n 0 43n 0 43.1n {vdd} 46.5n {vdd} 46.6n 0 74n 0 74.1n {vdd} 78.5n {vdd} 78.6n 0 82n 0 82.1n {vdd} 86.5n {vdd} 86.6n 0 91n 0 91.1n {vdd} 94.5n {vdd} 94.6n 0 122n 0 122.1n {vdd} 126.5n {vdd} 126.6n 0 130n 0 130.1n {vdd} 134.5n {vdd} 134.6n 0 139n 0 139.1n {vdd} 142.5n {vdd} 142.6n 0 170n 0 170.1n {vdd} 174.5n {vdd} 174.6n 0 178n 0 178.1n {vdd} 182.5n {vdd} 182.6n 0 187n 0 187.1n {vdd} 190.5n {vdd} 190.6n 0)
VCIN_N cin_n 0 PWL(0 0 2n 0 2.1n {vdd} 6.5n {vdd} 6.6n 0 10n 0 10.1n {vdd} 14.5n {vdd} 14.6n 0 19n 0 19.1n {vdd} 22.5n {vdd} 22.6n 0 50n 0 50.1n {vdd} 54.5n {vdd} 54.6n 0 58n 0 58.1n {vdd} 62.5n {vdd} 62.6n 0 67n 0 67.1n {vdd} 70.5n {vdd} 70.6n 0 98n 0 98.1n {vdd} 102.5n {vdd} 102.6n 0 106n 0 106.1n {vdd} 110.5n {vdd} 110.6n 0 115n 0 115.1n {vdd} 118.5n {vdd} 118.6n 0 146n 0 146.1n {vdd} 150.5n {vdd} 150.6n 0 154n 0 154.1n {vdd} 158.5n {vdd} 158.6n 0 163n 0 163.1n {vdd} 166.5n {vdd} 166.6n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 7n {vdd} 7.1n 0 9n 0 9.1n {vdd} 15n {vdd} 15.1n 0 17n 0 17.1n {vdd} 23n {vdd} 23.1n 0 25n 0 25.1n {vdd} 31n {vdd} 31.1n 0 33n 0 33.1n {vdd} 39n {vdd} 39.1n 0 41n 0 41.1n {vdd} 47n {vdd} 47.1n 0 49n 0 49.1n {vdd} 55n {vdd} 55.1n 0 57n 0 57.1n {vdd} 63n {vdd} 63.1n 0 65n 0 65.1n {vdd} 71n {vdd} 71.1n 0 73n 0 73.1n {vdd} 79n {vdd} 79.1n 0 81n 0 81.1n {vdd} 87n {vdd} 87.1n 0 89n 0 89.1n {vdd} 95n {vdd} 95.1n 0 97n 0 97.1n {vdd} 103n {vdd} 103.1n 0 105n 0 105.1n {vdd} 111n {vdd} 111.1n 0 113n 0 113.1n {vdd} 119n {vdd} 119.1n 0 121n 0 121.1n {vdd} 127n {vdd} 127.1n 0 129n 0 129.1n {vdd} 135n {vdd} 135.1n 0 137n 0 137.1n {vdd} 143n {vdd} 143.1n 0 145n 0 145.1n {vdd} 151n {vdd} 151.1n 0 153n 0 153.1n {vdd} 159n {vdd} 159.1n 0 161n 0 161.1n {vdd} 167n {vdd} 167.1n 0 169n 0 169.1n {vdd} 175n {vdd} 175.1n 0 177n 0 177.1n {vdd} 183n {vdd} 183.1n 0 185n 0 185.1n {vdd} 191n {vdd} 191.1n 0)
.tran 10p 192n
.end
