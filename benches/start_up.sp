start-up: a stage of omdcvs_fa_1 and omdcvs_hs_1 released from RESET
* written by tclsh benches/decks.tcl

* The outputs must be the spacer and AO high once RESET has fallen.
Vpwr vpwr 0 {vdd}
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Xhs cin cin_n en reset ao vpwr 0 vpwr 0 omdcvs_hs_1
Cao ao 0 6f
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
Va a 0 0
Va_n a_n 0 0
Vb b 0 0
Vb_n b_n 0 0
Vcin cin 0 0
Vcin_n cin_n 0 0
Ven en 0 0
VRESET reset 0 PWL(0 0 0n 0 0.1n {vdd} 2n {vdd} 2.1n 0)
.ic v(xfa.ns)=0 v(xfa.nsn)=0 v(xfa.nc)=0 v(xfa.ncn)=0 v(xhs.nh)=0
.meas tran s_sum find v(sum) at=5n
.meas tran s_sum_fraction param='s_sum / vdd'
.meas tran s_sum_n find v(sum_n) at=5n
.meas tran s_sum_n_fraction param='s_sum_n / vdd'
.meas tran s_cout find v(cout) at=5n
.meas tran s_cout_fraction param='s_cout / vdd'
.meas tran s_cout_n find v(cout_n) at=5n
.meas tran s_cout_n_fraction param='s_cout_n / vdd'
.meas tran s_ao find v(ao) at=5n
.meas tran ao param='s_ao / vdd'
.tran 10p 5n
.end
