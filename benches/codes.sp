codes: every code of omdcvs_fa_1 through precharge and evaluate
* written by tclsh benches/decks.tcl

* The right rail of each pair is read before the inputs return to the
* spacer, the wrong rail at its highest over the whole cycle.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran c0_wrong_sum max v(sum) from=1n to=5n
.meas tran c0_right_sum_n find v(sum_n) at=4.3n
.meas tran c0_wrong_cout max v(cout) from=1n to=5n
.meas tran c0_right_cout_n find v(cout_n) at=4.3n
.meas tran c1_right_sum find v(sum) at=10.3n
.meas tran c1_wrong_sum_n max v(sum_n) from=7n to=11n
.meas tran c1_wrong_cout max v(cout) from=7n to=11n
.meas tran c1_right_cout_n find v(cout_n) at=10.3n
.meas tran c2_right_sum find v(sum) at=16.3n
.meas tran c2_wrong_sum_n max v(sum_n) from=13n to=17n
.meas tran c2_wrong_cout max v(cout) from=13n to=17n
.meas tran c2_right_cout_n find v(cout_n) at=16.3n
.meas tran c3_wrong_sum max v(sum) from=19n to=23n
.meas tran c3_right_sum_n find v(sum_n) at=22.3n
.meas tran c3_right_cout find v(cout) at=22.3n
.meas tran c3_wrong_cout_n max v(cout_n) from=19n to=23n
.meas tran c4_right_sum find v(sum) at=28.3n
.meas tran c4_wrong_sum_n max v(sum_n) from=25n to=29n
.meas tran c4_wrong_cout max v(cout) from=25n to=29n
.meas tran c4_right_cout_n find v(cout_n) at=28.3n
.meas tran c5_wrong_sum max v(sum) from=31n to=35n
.meas tran c5_right_sum_n find v(sum_n) at=34.3n
.meas tran c5_right_cout find v(cout) at=34.3n
.meas tran c5_wrong_cout_n max v(cout_n) from=31n to=35n
.meas tran c6_wrong_sum max v(sum) from=37n to=41n
.meas tran c6_right_sum_n find v(sum_n) at=40.3n
.meas tran c6_right_cout find v(cout) at=40.3n
.meas tran c6_wrong_cout_n max v(cout_n) from=37n to=41n
.meas tran c7_right_sum find v(sum) at=46.3n
.meas tran c7_wrong_sum_n max v(sum_n) from=43n to=47n
.meas tran c7_right_cout find v(cout) at=46.3n
.meas tran c7_wrong_cout_n max v(cout_n) from=43n to=47n
VA a 0 PWL(0 0 25.5n 0 25.6n {vdd} 28.5n {vdd} 28.6n 0 31.5n 0 31.6n {vdd} 34.5n {vdd} 34.6n 0 37.5n 0 37.6n {vdd} 40.5n {vdd} 40.6n 0 43.5n 0 43.6n {vdd} 46.5n {vdd} 46.6n 0)
VA_N a_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 7.5n 0 7.6n {vdd} 10.5n {vdd} 10.6n 0 13.5n 0 13.6n {vdd} 16.5n {vdd} 16.6n 0 19.5n 0 19.6n {vdd} 22.5n {vdd} 22.6n 0)
VB b 0 PWL(0 0 14n 0 14.1n {vdd} 16.5n {vdd} 16.6n 0 20n 0 20.1n {vdd} 22.5n {vdd} 22.6n 0 38n 0 38.1n {vdd} 40.5n {vdd} 40.6n 0 44n 0 44.1n {vdd} 46.5n {vdd} 46.6n 0)
VB_N b_n 0 PWL(0 0 2n 0 2.1n {vdd} 4.5n {vdd} 4.6n 0 8n 0 8.1n {vdd} 10.5n {vdd} 10.6n 0 26n 0 26.1n {vdd} 28.5n {vdd} 28.6n 0 32n 0 32.1n {vdd} 34.5n {vdd} 34.6n 0)
VCIN cin 0 PWL(0 0 8.5n 0 8.6n {vdd} 10.5n {vdd} 10.6n 0 20.5n 0 20.6n {vdd} 22.5n {vdd} 22.6n 0 32.5n 0 32.6n {vdd} 34.5n {vdd} 34.6n 0 44.5n 0 44.6n {vdd} 46.5n {vdd} 46.6n 0)
VCIN_N cin_n 0 PWL(0 0 2.5n 0 2.6n {vdd} 4.5n {vdd} 4.6n 0 14.5n 0 14.6n {vdd} 16.5n {vdd} 16.6n 0 26.5n 0 26.6n {vdd} 28.5n {vdd} 28.6n 0 38.5n 0 38.6n {vdd} 40.5n {vdd} 40.6n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0 13n 0 13.1n {vdd} 17n {vdd} 17.1n 0 19n 0 19.1n {vdd} 23n {vdd} 23.1n 0 25n 0 25.1n {vdd} 29n {vdd} 29.1n 0 31n 0 31.1n {vdd} 35n {vdd} 35.1n 0 37n 0 37.1n {vdd} 41n {vdd} 41.1n 0 43n 0 43.1n {vdd} 47n {vdd} 47.1n 0)
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
.meas tran c0_wrong_fraction_sum param='c0_wrong_sum / vdd'
.meas tran c0_right_fraction_sum_n param='c0_right_sum_n / vdd'
.meas tran c0_wrong_fraction_cout param='c0_wrong_cout / vdd'
.meas tran c0_right_fraction_cout_n param='c0_right_cout_n / vdd'
.meas tran c1_right_fraction_sum param='c1_right_sum / vdd'
.meas tran c1_wrong_fraction_sum_n param='c1_wrong_sum_n / vdd'
.meas tran c1_wrong_fraction_cout param='c1_wrong_cout / vdd'
.meas tran c1_right_fraction_cout_n param='c1_right_cout_n / vdd'
.meas tran c2_right_fraction_sum param='c2_right_sum / vdd'
.meas tran c2_wrong_fraction_sum_n param='c2_wrong_sum_n / vdd'
.meas tran c2_wrong_fraction_cout param='c2_wrong_cout / vdd'
.meas tran c2_right_fraction_cout_n param='c2_right_cout_n / vdd'
.meas tran c3_wrong_fraction_sum param='c3_wrong_sum / vdd'
.meas tran c3_right_fraction_sum_n param='c3_right_sum_n / vdd'
.meas tran c3_right_fraction_cout param='c3_right_cout / vdd'
.meas tran c3_wrong_fraction_cout_n param='c3_wrong_cout_n / vdd'
.meas tran c4_right_fraction_sum param='c4_right_sum / vdd'
.meas tran c4_wrong_fraction_sum_n param='c4_wrong_sum_n / vdd'
.meas tran c4_wrong_fraction_cout param='c4_wrong_cout / vdd'
.meas tran c4_right_fraction_cout_n param='c4_right_cout_n / vdd'
.meas tran c5_wrong_fraction_sum param='c5_wrong_sum / vdd'
.meas tran c5_right_fraction_sum_n param='c5_right_sum_n / vdd'
.meas tran c5_right_fraction_cout param='c5_right_cout / vdd'
.meas tran c5_wrong_fraction_cout_n param='c5_wrong_cout_n / vdd'
.meas tran c6_wrong_fraction_sum param='c6_wrong_sum / vdd'
.meas tran c6_right_fraction_sum_n param='c6_right_sum_n / vdd'
.meas tran c6_right_fraction_cout param='c6_right_cout / vdd'
.meas tran c6_wrong_fraction_cout_n param='c6_wrong_cout_n / vdd'
.meas tran c7_right_fraction_sum param='c7_right_sum / vdd'
.meas tran c7_wrong_fraction_sum_n param='c7_wrong_sum_n / vdd'
.meas tran c7_right_fraction_cout param='c7_right_cout / vdd'
.meas tran c7_wrong_fraction_cout_n param='c7_wrong_cout_n / vdd'
.tran 10p 48n
.end
