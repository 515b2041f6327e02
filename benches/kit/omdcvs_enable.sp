omdcvs_fa_1 from the rising edge of EN, every code
* written by tclsh benches/kit/decks.tcl
* The code arrives while EN is low and EN rises 1.5 ns later.
* Delays at 50 % of VDD to each rail that rises.
* benches/kit/kit.tcl adds the netlist and the cell's instance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-4 chgtol=1e-16 trtol=1
Vvpwr vpwr 0 1.8
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
.meas tran enable_c0_sum_n trig v(en) val=0.9 rise=1 td=1.5n targ v(sum_n) val=0.9 rise=1 td=1.5n
.meas tran enable_c0_cout_n trig v(en) val=0.9 rise=1 td=1.5n targ v(cout_n) val=0.9 rise=1 td=1.5n
.meas tran enable_c1_sum trig v(en) val=0.9 rise=1 td=7.5n targ v(sum) val=0.9 rise=1 td=7.5n
.meas tran enable_c1_cout_n trig v(en) val=0.9 rise=1 td=7.5n targ v(cout_n) val=0.9 rise=1 td=7.5n
.meas tran enable_c2_sum trig v(en) val=0.9 rise=1 td=13.5n targ v(sum) val=0.9 rise=1 td=13.5n
.meas tran enable_c2_cout_n trig v(en) val=0.9 rise=1 td=13.5n targ v(cout_n) val=0.9 rise=1 td=13.5n
.meas tran enable_c3_sum_n trig v(en) val=0.9 rise=1 td=19.5n targ v(sum_n) val=0.9 rise=1 td=19.5n
.meas tran enable_c3_cout trig v(en) val=0.9 rise=1 td=19.5n targ v(cout) val=0.9 rise=1 td=19.5n
.meas tran enable_c4_sum trig v(en) val=0.9 rise=1 td=25.5n targ v(sum) val=0.9 rise=1 td=25.5n
.meas tran enable_c4_cout_n trig v(en) val=0.9 rise=1 td=25.5n targ v(cout_n) val=0.9 rise=1 td=25.5n
.meas tran enable_c5_sum_n trig v(en) val=0.9 rise=1 td=31.5n targ v(sum_n) val=0.9 rise=1 td=31.5n
.meas tran enable_c5_cout trig v(en) val=0.9 rise=1 td=31.5n targ v(cout) val=0.9 rise=1 td=31.5n
.meas tran enable_c6_sum_n trig v(en) val=0.9 rise=1 td=37.5n targ v(sum_n) val=0.9 rise=1 td=37.5n
.meas tran enable_c6_cout trig v(en) val=0.9 rise=1 td=37.5n targ v(cout) val=0.9 rise=1 td=37.5n
.meas tran enable_c7_sum trig v(en) val=0.9 rise=1 td=43.5n targ v(sum) val=0.9 rise=1 td=43.5n
.meas tran enable_c7_cout trig v(en) val=0.9 rise=1 td=43.5n targ v(cout) val=0.9 rise=1 td=43.5n
Va a 0 PWL(0 0 24.5n 0 24.66666667n 1.8 28.5n 1.8 28.66666667n 0 30.5n 0 30.66666667n 1.8 34.5n 1.8 34.66666667n 0 36.5n 0 36.66666667n 1.8 40.5n 1.8 40.66666667n 0 42.5n 0 42.66666667n 1.8 46.5n 1.8 46.66666667n 0)
Va_n a_n 0 PWL(0 0 0.5n 0 0.6666666667n 1.8 4.5n 1.8 4.666666667n 0 6.5n 0 6.666666667n 1.8 10.5n 1.8 10.66666667n 0 12.5n 0 12.66666667n 1.8 16.5n 1.8 16.66666667n 0 18.5n 0 18.66666667n 1.8 22.5n 1.8 22.66666667n 0)
Vb b 0 PWL(0 0 12.5n 0 12.66666667n 1.8 16.5n 1.8 16.66666667n 0 18.5n 0 18.66666667n 1.8 22.5n 1.8 22.66666667n 0 36.5n 0 36.66666667n 1.8 40.5n 1.8 40.66666667n 0 42.5n 0 42.66666667n 1.8 46.5n 1.8 46.66666667n 0)
Vb_n b_n 0 PWL(0 0 0.5n 0 0.6666666667n 1.8 4.5n 1.8 4.666666667n 0 6.5n 0 6.666666667n 1.8 10.5n 1.8 10.66666667n 0 24.5n 0 24.66666667n 1.8 28.5n 1.8 28.66666667n 0 30.5n 0 30.66666667n 1.8 34.5n 1.8 34.66666667n 0)
Vcin cin 0 PWL(0 0 6.5n 0 6.666666667n 1.8 10.5n 1.8 10.66666667n 0 18.5n 0 18.66666667n 1.8 22.5n 1.8 22.66666667n 0 30.5n 0 30.66666667n 1.8 34.5n 1.8 34.66666667n 0 42.5n 0 42.66666667n 1.8 46.5n 1.8 46.66666667n 0)
Vcin_n cin_n 0 PWL(0 0 0.5n 0 0.6666666667n 1.8 4.5n 1.8 4.666666667n 0 12.5n 0 12.66666667n 1.8 16.5n 1.8 16.66666667n 0 24.5n 0 24.66666667n 1.8 28.5n 1.8 28.66666667n 0 36.5n 0 36.66666667n 1.8 40.5n 1.8 40.66666667n 0)
Ven en 0 PWL(0 0 2n 0 2.166666667n 1.8 5n 1.8 5.166666667n 0 8n 0 8.166666667n 1.8 11n 1.8 11.16666667n 0 14n 0 14.16666667n 1.8 17n 1.8 17.16666667n 0 20n 0 20.16666667n 1.8 23n 1.8 23.16666667n 0 26n 0 26.16666667n 1.8 29n 1.8 29.16666667n 0 32n 0 32.16666667n 1.8 35n 1.8 35.16666667n 0 38n 0 38.16666667n 1.8 41n 1.8 41.16666667n 0 44n 0 44.16666667n 1.8 47n 1.8 47.16666667n 0)
.tran 10p 48n
.end
