omdcvs_fa_1 from the edge of the last input pair, every code
* written by tclsh benches/kit/decks.tcl
* EN rises, the two other pairs arrive from the top of the tree down,
* and the last pair 1 ns later. Delays at 50 % of VDD to each rail
* that rises. A carry rail may rise before the last pair arrives,
* which gives a negative delay.
* benches/kit/kit.tcl adds the netlist and the cell's instance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-4 chgtol=1e-16 trtol=1
Vvpwr vpwr 0 1.8
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
.meas tran input_c0_a_sum_n trig v(a_n) val=0.9 rise=1 td=2.5n targ v(sum_n) val=0.9 rise=1 td=1n
.meas tran input_c0_a_cout_n trig v(a_n) val=0.9 rise=1 td=2.5n targ v(cout_n) val=0.9 rise=1 td=1n
.meas tran input_c0_b_sum_n trig v(b_n) val=0.9 rise=1 td=10.5n targ v(sum_n) val=0.9 rise=1 td=9n
.meas tran input_c0_b_cout_n trig v(b_n) val=0.9 rise=1 td=10.5n targ v(cout_n) val=0.9 rise=1 td=9n
.meas tran input_c0_cin_sum_n trig v(cin_n) val=0.9 rise=1 td=18.5n targ v(sum_n) val=0.9 rise=1 td=17n
.meas tran input_c0_cin_cout_n trig v(cin_n) val=0.9 rise=1 td=18.5n targ v(cout_n) val=0.9 rise=1 td=17n
.meas tran input_c1_a_sum trig v(a_n) val=0.9 rise=1 td=26.5n targ v(sum) val=0.9 rise=1 td=25n
.meas tran input_c1_a_cout_n trig v(a_n) val=0.9 rise=1 td=26.5n targ v(cout_n) val=0.9 rise=1 td=25n
.meas tran input_c1_b_sum trig v(b_n) val=0.9 rise=1 td=34.5n targ v(sum) val=0.9 rise=1 td=33n
.meas tran input_c1_b_cout_n trig v(b_n) val=0.9 rise=1 td=34.5n targ v(cout_n) val=0.9 rise=1 td=33n
.meas tran input_c1_cin_sum trig v(cin) val=0.9 rise=1 td=42.5n targ v(sum) val=0.9 rise=1 td=41n
.meas tran input_c1_cin_cout_n trig v(cin) val=0.9 rise=1 td=42.5n targ v(cout_n) val=0.9 rise=1 td=41n
.meas tran input_c2_a_sum trig v(a_n) val=0.9 rise=1 td=50.5n targ v(sum) val=0.9 rise=1 td=49n
.meas tran input_c2_a_cout_n trig v(a_n) val=0.9 rise=1 td=50.5n targ v(cout_n) val=0.9 rise=1 td=49n
.meas tran input_c2_b_sum trig v(b) val=0.9 rise=1 td=58.5n targ v(sum) val=0.9 rise=1 td=57n
.meas tran input_c2_b_cout_n trig v(b) val=0.9 rise=1 td=58.5n targ v(cout_n) val=0.9 rise=1 td=57n
.meas tran input_c2_cin_sum trig v(cin_n) val=0.9 rise=1 td=66.5n targ v(sum) val=0.9 rise=1 td=65n
.meas tran input_c2_cin_cout_n trig v(cin_n) val=0.9 rise=1 td=66.5n targ v(cout_n) val=0.9 rise=1 td=65n
.meas tran input_c3_a_sum_n trig v(a_n) val=0.9 rise=1 td=74.5n targ v(sum_n) val=0.9 rise=1 td=73n
.meas tran input_c3_a_cout trig v(a_n) val=0.9 rise=1 td=74.5n targ v(cout) val=0.9 rise=1 td=73n
.meas tran input_c3_b_sum_n trig v(b) val=0.9 rise=1 td=82.5n targ v(sum_n) val=0.9 rise=1 td=81n
.meas tran input_c3_b_cout trig v(b) val=0.9 rise=1 td=82.5n targ v(cout) val=0.9 rise=1 td=81n
.meas tran input_c3_cin_sum_n trig v(cin) val=0.9 rise=1 td=90.5n targ v(sum_n) val=0.9 rise=1 td=89n
.meas tran input_c3_cin_cout trig v(cin) val=0.9 rise=1 td=90.5n targ v(cout) val=0.9 rise=1 td=89n
.meas tran input_c4_a_sum trig v(a) val=0.9 rise=1 td=98.5n targ v(sum) val=0.9 rise=1 td=97n
.meas tran input_c4_a_cout_n trig v(a) val=0.9 rise=1 td=98.5n targ v(cout_n) val=0.9 rise=1 td=97n
.meas tran input_c4_b_sum trig v(b_n) val=0.9 rise=1 td=106.5n targ v(sum) val=0.9 rise=1 td=105n
.meas tran input_c4_b_cout_n trig v(b_n) val=0.9 rise=1 td=106.5n targ v(cout_n) val=0.9 rise=1 td=105n
.meas tran input_c4_cin_sum trig v(cin_n) val=0.9 rise=1 td=114.5n targ v(sum) val=0.9 rise=1 td=113n
.meas tran input_c4_cin_cout_n trig v(cin_n) val=0.9 rise=1 td=114.5n targ v(cout_n) val=0.9 rise=1 td=113n
.meas tran input_c5_a_sum_n trig v(a) val=0.9 rise=1 td=122.5n targ v(sum_n) val=0.9 rise=1 td=121n
.meas tran input_c5_a_cout trig v(a) val=0.9 rise=1 td=122.5n targ v(cout) val=0.9 rise=1 td=121n
.meas tran input_c5_b_sum_n trig v(b_n) val=0.9 rise=1 td=130.5n targ v(sum_n) val=0.9 rise=1 td=129n
.meas tran input_c5_b_cout trig v(b_n) val=0.9 rise=1 td=130.5n targ v(cout) val=0.9 rise=1 td=129n
.meas tran input_c5_cin_sum_n trig v(cin) val=0.9 rise=1 td=138.5n targ v(sum_n) val=0.9 rise=1 td=137n
.meas tran input_c5_cin_cout trig v(cin) val=0.9 rise=1 td=138.5n targ v(cout) val=0.9 rise=1 td=137n
.meas tran input_c6_a_sum_n trig v(a) val=0.9 rise=1 td=146.5n targ v(sum_n) val=0.9 rise=1 td=145n
.meas tran input_c6_a_cout trig v(a) val=0.9 rise=1 td=146.5n targ v(cout) val=0.9 rise=1 td=145n
.meas tran input_c6_b_sum_n trig v(b) val=0.9 rise=1 td=154.5n targ v(sum_n) val=0.9 rise=1 td=153n
.meas tran input_c6_b_cout trig v(b) val=0.9 rise=1 td=154.5n targ v(cout) val=0.9 rise=1 td=153n
.meas tran input_c6_cin_sum_n trig v(cin_n) val=0.9 rise=1 td=162.5n targ v(sum_n) val=0.9 rise=1 td=161n
.meas tran input_c6_cin_cout trig v(cin_n) val=0.9 rise=1 td=162.5n targ v(cout) val=0.9 rise=1 td=161n
.meas tran input_c7_a_sum trig v(a) val=0.9 rise=1 td=170.5n targ v(sum) val=0.9 rise=1 td=169n
.meas tran input_c7_a_cout trig v(a) val=0.9 rise=1 td=170.5n targ v(cout) val=0.9 rise=1 td=169n
.meas tran input_c7_b_sum trig v(b) val=0.9 rise=1 td=178.5n targ v(sum) val=0.9 rise=1 td=177n
.meas tran input_c7_b_cout trig v(b) val=0.9 rise=1 td=178.5n targ v(cout) val=0.9 rise=1 td=177n
.meas tran input_c7_cin_sum trig v(cin) val=0.9 rise=1 td=186.5n targ v(sum) val=0.9 rise=1 td=185n
.meas tran input_c7_cin_cout trig v(cin) val=0.9 rise=1 td=186.5n targ v(cout) val=0.9 rise=1 td=185n
Va a 0 PWL(0 0 99n 0 99.16666667n 1.8 102.5n 1.8 102.6666667n 0 105.5n 0 105.6666667n 1.8 110.5n 1.8 110.6666667n 0 113.5n 0 113.6666667n 1.8 118.5n 1.8 118.6666667n 0 123n 0 123.1666667n 1.8 126.5n 1.8 126.6666667n 0 129.5n 0 129.6666667n 1.8 134.5n 1.8 134.6666667n 0 137.5n 0 137.6666667n 1.8 142.5n 1.8 142.6666667n 0 147n 0 147.1666667n 1.8 150.5n 1.8 150.6666667n 0 153.5n 0 153.6666667n 1.8 158.5n 1.8 158.6666667n 0 161.5n 0 161.6666667n 1.8 166.5n 1.8 166.6666667n 0 171n 0 171.1666667n 1.8 174.5n 1.8 174.6666667n 0 177.5n 0 177.6666667n 1.8 182.5n 1.8 182.6666667n 0 185.5n 0 185.6666667n 1.8 190.5n 1.8 190.6666667n 0)
Va_n a_n 0 PWL(0 0 3n 0 3.166666667n 1.8 6.5n 1.8 6.666666667n 0 9.5n 0 9.666666667n 1.8 14.5n 1.8 14.66666667n 0 17.5n 0 17.66666667n 1.8 22.5n 1.8 22.66666667n 0 27n 0 27.16666667n 1.8 30.5n 1.8 30.66666667n 0 33.5n 0 33.66666667n 1.8 38.5n 1.8 38.66666667n 0 41.5n 0 41.66666667n 1.8 46.5n 1.8 46.66666667n 0 51n 0 51.16666667n 1.8 54.5n 1.8 54.66666667n 0 57.5n 0 57.66666667n 1.8 62.5n 1.8 62.66666667n 0 65.5n 0 65.66666667n 1.8 70.5n 1.8 70.66666667n 0 75n 0 75.16666667n 1.8 78.5n 1.8 78.66666667n 0 81.5n 0 81.66666667n 1.8 86.5n 1.8 86.66666667n 0 89.5n 0 89.66666667n 1.8 94.5n 1.8 94.66666667n 0)
Vb b 0 PWL(0 0 49.5n 0 49.66666667n 1.8 54.5n 1.8 54.66666667n 0 59n 0 59.16666667n 1.8 62.5n 1.8 62.66666667n 0 66n 0 66.16666667n 1.8 70.5n 1.8 70.66666667n 0 73.5n 0 73.66666667n 1.8 78.5n 1.8 78.66666667n 0 83n 0 83.16666667n 1.8 86.5n 1.8 86.66666667n 0 90n 0 90.16666667n 1.8 94.5n 1.8 94.66666667n 0 145.5n 0 145.6666667n 1.8 150.5n 1.8 150.6666667n 0 155n 0 155.1666667n 1.8 158.5n 1.8 158.6666667n 0 162n 0 162.1666667n 1.8 166.5n 1.8 166.6666667n 0 169.5n 0 169.6666667n 1.8 174.5n 1.8 174.6666667n 0 179n 0 179.1666667n 1.8 182.5n 1.8 182.6666667n 0 186n 0 186.1666667n 1.8 190.5n 1.8 190.6666667n 0)
Vb_n b_n 0 PWL(0 0 1.5n 0 1.666666667n 1.8 6.5n 1.8 6.666666667n 0 11n 0 11.16666667n 1.8 14.5n 1.8 14.66666667n 0 18n 0 18.16666667n 1.8 22.5n 1.8 22.66666667n 0 25.5n 0 25.66666667n 1.8 30.5n 1.8 30.66666667n 0 35n 0 35.16666667n 1.8 38.5n 1.8 38.66666667n 0 42n 0 42.16666667n 1.8 46.5n 1.8 46.66666667n 0 97.5n 0 97.66666667n 1.8 102.5n 1.8 102.6666667n 0 107n 0 107.1666667n 1.8 110.5n 1.8 110.6666667n 0 114n 0 114.1666667n 1.8 118.5n 1.8 118.6666667n 0 121.5n 0 121.6666667n 1.8 126.5n 1.8 126.6666667n 0 131n 0 131.1666667n 1.8 134.5n 1.8 134.6666667n 0 138n 0 138.1666667n 1.8 142.5n 1.8 142.6666667n 0)
Vcin cin 0 PWL(0 0 26n 0 26.16666667n 1.8 30.5n 1.8 30.66666667n 0 34n 0 34.16666667n 1.8 38.5n 1.8 38.66666667n 0 43n 0 43.16666667n 1.8 46.5n 1.8 46.66666667n 0 74n 0 74.16666667n 1.8 78.5n 1.8 78.66666667n 0 82n 0 82.16666667n 1.8 86.5n 1.8 86.66666667n 0 91n 0 91.16666667n 1.8 94.5n 1.8 94.66666667n 0 122n 0 122.1666667n 1.8 126.5n 1.8 126.6666667n 0 130n 0 130.1666667n 1.8 134.5n 1.8 134.6666667n 0 139n 0 139.1666667n 1.8 142.5n 1.8 142.6666667n 0 170n 0 170.1666667n 1.8 174.5n 1.8 174.6666667n 0 178n 0 178.1666667n 1.8 182.5n 1.8 182.6666667n 0 187n 0 187.1666667n 1.8 190.5n 1.8 190.6666667n 0)
Vcin_n cin_n 0 PWL(0 0 2n 0 2.166666667n 1.8 6.5n 1.8 6.666666667n 0 10n 0 10.16666667n 1.8 14.5n 1.8 14.66666667n 0 19n 0 19.16666667n 1.8 22.5n 1.8 22.66666667n 0 50n 0 50.16666667n 1.8 54.5n 1.8 54.66666667n 0 58n 0 58.16666667n 1.8 62.5n 1.8 62.66666667n 0 67n 0 67.16666667n 1.8 70.5n 1.8 70.66666667n 0 98n 0 98.16666667n 1.8 102.5n 1.8 102.6666667n 0 106n 0 106.1666667n 1.8 110.5n 1.8 110.6666667n 0 115n 0 115.1666667n 1.8 118.5n 1.8 118.6666667n 0 146n 0 146.1666667n 1.8 150.5n 1.8 150.6666667n 0 154n 0 154.1666667n 1.8 158.5n 1.8 158.6666667n 0 163n 0 163.1666667n 1.8 166.5n 1.8 166.6666667n 0)
Ven en 0 PWL(0 0 1n 0 1.166666667n 1.8 7n 1.8 7.166666667n 0 9n 0 9.166666667n 1.8 15n 1.8 15.16666667n 0 17n 0 17.16666667n 1.8 23n 1.8 23.16666667n 0 25n 0 25.16666667n 1.8 31n 1.8 31.16666667n 0 33n 0 33.16666667n 1.8 39n 1.8 39.16666667n 0 41n 0 41.16666667n 1.8 47n 1.8 47.16666667n 0 49n 0 49.16666667n 1.8 55n 1.8 55.16666667n 0 57n 0 57.16666667n 1.8 63n 1.8 63.16666667n 0 65n 0 65.16666667n 1.8 71n 1.8 71.16666667n 0 73n 0 73.16666667n 1.8 79n 1.8 79.16666667n 0 81n 0 81.16666667n 1.8 87n 1.8 87.16666667n 0 89n 0 89.16666667n 1.8 95n 1.8 95.16666667n 0 97n 0 97.16666667n 1.8 103n 1.8 103.1666667n 0 105n 0 105.1666667n 1.8 111n 1.8 111.1666667n 0 113n 0 113.1666667n 1.8 119n 1.8 119.1666667n 0 121n 0 121.1666667n 1.8 127n 1.8 127.1666667n 0 129n 0 129.1666667n 1.8 135n 1.8 135.1666667n 0 137n 0 137.1666667n 1.8 143n 1.8 143.1666667n 0 145n 0 145.1666667n 1.8 151n 1.8 151.1666667n 0 153n 0 153.1666667n 1.8 159n 1.8 159.1666667n 0 161n 0 161.1666667n 1.8 167n 1.8 167.1666667n 0 169n 0 169.1666667n 1.8 175n 1.8 175.1666667n 0 177n 0 177.1666667n 1.8 183n 1.8 183.1666667n 0 185n 0 185.1666667n 1.8 191n 1.8 191.1666667n 0)
.tran 10p 192n
.end
