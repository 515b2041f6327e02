hold: each evaluated rail of omdcvs_fa_1 and omdcvs_hs_1 held 1 ms at the spacer
* written by tclsh benches/decks.tcl

* The inputs return to the spacer 1 ns after they rise, and each rail's
* lowest level over the hold is read.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Xhs cin cin_n en 0 ao vpwr 0 vpwr 0 omdcvs_hs_1
Cao ao 0 6f
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
.meas tran h0_sum min v(sum) from=3n to=1001000n
.meas tran h0_sum_fraction param='h0_sum / vdd'
.meas tran h0_cout min v(cout) from=3n to=1001000n
.meas tran h0_cout_fraction param='h0_cout / vdd'
.meas tran h0_xhs_hb min v(xhs.hb) from=3n to=1001000n
.meas tran h0_xhs_hb_fraction param='h0_xhs_hb / vdd'
.meas tran h1_sum_n min v(sum_n) from=1002003n to=2003000n
.meas tran h1_sum_n_fraction param='h1_sum_n / vdd'
.meas tran h1_cout_n min v(cout_n) from=1002003n to=2003000n
.meas tran h1_cout_n_fraction param='h1_cout_n / vdd'
.meas tran h1_xhs_hb min v(xhs.hb) from=1002003n to=2003000n
.meas tran h1_xhs_hb_fraction param='h1_xhs_hb / vdd'
VA a 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0)
VA_N a_n 0 PWL(0 0 1002001.5n 0 1002001.6n {vdd} 1002002.5n {vdd} 1002002.6n 0)
VB b 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0)
VB_N b_n 0 PWL(0 0 1002001.5n 0 1002001.6n {vdd} 1002002.5n {vdd} 1002002.6n 0)
VCIN cin 0 PWL(0 0 1.5n 0 1.6n {vdd} 2.5n {vdd} 2.6n 0)
VCIN_N cin_n 0 PWL(0 0 1002001.5n 0 1002001.6n {vdd} 1002002.5n {vdd} 1002002.6n 0)
VEN en 0 PWL(0 0 1n 0 1.1n {vdd} 1001500n {vdd} 1001500.1n 0 1002001n 0 1002001.1n {vdd} 2003500n {vdd} 2003500.1n 0)
.tran 1n 2004000n 0 1u
.end
