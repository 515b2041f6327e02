sky130_fd_sc_hd__fa_1 from each single-input transition
* written by tclsh benches/kit/decks.tcl
* Each window sets the code before the transition 1.5 ns ahead of the
* edge. Delays at 50 % of VDD to each output that changes.
* benches/kit/kit.tcl adds the netlist and the cell's instance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-4 chgtol=1e-16 trtol=1
Vvpwr vpwr 0 1.8
Csum sum 0 6f
Ccout cout 0 6f
* t0: A rises from 000
.meas tran delay_t0_sum trig v(a) val=0.9 rise=1 td=1.5n targ v(sum) val=0.9 rise=1 td=1.5n
* t1: A falls from 100
.meas tran delay_t1_sum trig v(a) val=0.9 fall=1 td=5.5n targ v(sum) val=0.9 fall=1 td=5.5n
* t2: A rises from 001
.meas tran delay_t2_sum trig v(a) val=0.9 rise=1 td=9.5n targ v(sum) val=0.9 fall=1 td=9.5n
.meas tran delay_t2_cout trig v(a) val=0.9 rise=1 td=9.5n targ v(cout) val=0.9 rise=1 td=9.5n
* t3: A falls from 101
.meas tran delay_t3_sum trig v(a) val=0.9 fall=1 td=13.5n targ v(sum) val=0.9 rise=1 td=13.5n
.meas tran delay_t3_cout trig v(a) val=0.9 fall=1 td=13.5n targ v(cout) val=0.9 fall=1 td=13.5n
* t4: A rises from 010
.meas tran delay_t4_sum trig v(a) val=0.9 rise=1 td=17.5n targ v(sum) val=0.9 fall=1 td=17.5n
.meas tran delay_t4_cout trig v(a) val=0.9 rise=1 td=17.5n targ v(cout) val=0.9 rise=1 td=17.5n
* t5: A falls from 110
.meas tran delay_t5_sum trig v(a) val=0.9 fall=1 td=21.5n targ v(sum) val=0.9 rise=1 td=21.5n
.meas tran delay_t5_cout trig v(a) val=0.9 fall=1 td=21.5n targ v(cout) val=0.9 fall=1 td=21.5n
* t6: A rises from 011
.meas tran delay_t6_sum trig v(a) val=0.9 rise=1 td=25.5n targ v(sum) val=0.9 rise=1 td=25.5n
* t7: A falls from 111
.meas tran delay_t7_sum trig v(a) val=0.9 fall=1 td=29.5n targ v(sum) val=0.9 fall=1 td=29.5n
* t8: B rises from 000
.meas tran delay_t8_sum trig v(b) val=0.9 rise=1 td=33.5n targ v(sum) val=0.9 rise=1 td=33.5n
* t9: B falls from 010
.meas tran delay_t9_sum trig v(b) val=0.9 fall=1 td=37.5n targ v(sum) val=0.9 fall=1 td=37.5n
* t10: B rises from 001
.meas tran delay_t10_sum trig v(b) val=0.9 rise=1 td=41.5n targ v(sum) val=0.9 fall=1 td=41.5n
.meas tran delay_t10_cout trig v(b) val=0.9 rise=1 td=41.5n targ v(cout) val=0.9 rise=1 td=41.5n
* t11: B falls from 011
.meas tran delay_t11_sum trig v(b) val=0.9 fall=1 td=45.5n targ v(sum) val=0.9 rise=1 td=45.5n
.meas tran delay_t11_cout trig v(b) val=0.9 fall=1 td=45.5n targ v(cout) val=0.9 fall=1 td=45.5n
* t12: B rises from 100
.meas tran delay_t12_sum trig v(b) val=0.9 rise=1 td=49.5n targ v(sum) val=0.9 fall=1 td=49.5n
.meas tran delay_t12_cout trig v(b) val=0.9 rise=1 td=49.5n targ v(cout) val=0.9 rise=1 td=49.5n
* t13: B falls from 110
.meas tran delay_t13_sum trig v(b) val=0.9 fall=1 td=53.5n targ v(sum) val=0.9 rise=1 td=53.5n
.meas tran delay_t13_cout trig v(b) val=0.9 fall=1 td=53.5n targ v(cout) val=0.9 fall=1 td=53.5n
* t14: B rises from 101
.meas tran delay_t14_sum trig v(b) val=0.9 rise=1 td=57.5n targ v(sum) val=0.9 rise=1 td=57.5n
* t15: B falls from 111
.meas tran delay_t15_sum trig v(b) val=0.9 fall=1 td=61.5n targ v(sum) val=0.9 fall=1 td=61.5n
* t16: CIN rises from 000
.meas tran delay_t16_sum trig v(cin) val=0.9 rise=1 td=65.5n targ v(sum) val=0.9 rise=1 td=65.5n
* t17: CIN falls from 001
.meas tran delay_t17_sum trig v(cin) val=0.9 fall=1 td=69.5n targ v(sum) val=0.9 fall=1 td=69.5n
* t18: CIN rises from 010
.meas tran delay_t18_sum trig v(cin) val=0.9 rise=1 td=73.5n targ v(sum) val=0.9 fall=1 td=73.5n
.meas tran delay_t18_cout trig v(cin) val=0.9 rise=1 td=73.5n targ v(cout) val=0.9 rise=1 td=73.5n
* t19: CIN falls from 011
.meas tran delay_t19_sum trig v(cin) val=0.9 fall=1 td=77.5n targ v(sum) val=0.9 rise=1 td=77.5n
.meas tran delay_t19_cout trig v(cin) val=0.9 fall=1 td=77.5n targ v(cout) val=0.9 fall=1 td=77.5n
* t20: CIN rises from 100
.meas tran delay_t20_sum trig v(cin) val=0.9 rise=1 td=81.5n targ v(sum) val=0.9 fall=1 td=81.5n
.meas tran delay_t20_cout trig v(cin) val=0.9 rise=1 td=81.5n targ v(cout) val=0.9 rise=1 td=81.5n
* t21: CIN falls from 101
.meas tran delay_t21_sum trig v(cin) val=0.9 fall=1 td=85.5n targ v(sum) val=0.9 rise=1 td=85.5n
.meas tran delay_t21_cout trig v(cin) val=0.9 fall=1 td=85.5n targ v(cout) val=0.9 fall=1 td=85.5n
* t22: CIN rises from 110
.meas tran delay_t22_sum trig v(cin) val=0.9 rise=1 td=89.5n targ v(sum) val=0.9 rise=1 td=89.5n
* t23: CIN falls from 111
.meas tran delay_t23_sum trig v(cin) val=0.9 fall=1 td=93.5n targ v(sum) val=0.9 fall=1 td=93.5n
Va a 0 PWL(0 0 2n 0 2.166666667n 1.8 6n 1.8 6.166666667n 0 10n 0 10.16666667n 1.8 14n 1.8 14.16666667n 0 18n 0 18.16666667n 1.8 22n 1.8 22.16666667n 0 26n 0 26.16666667n 1.8 30n 1.8 30.16666667n 0 48.5n 0 48.66666667n 1.8 64.5n 1.8 64.66666667n 0 80.5n 0 80.66666667n 1.8)
Vb b 0 PWL(0 0 16.5n 0 16.66666667n 1.8 32.5n 1.8 32.66666667n 0 34n 0 34.16666667n 1.8 38n 1.8 38.16666667n 0 42n 0 42.16666667n 1.8 46n 1.8 46.16666667n 0 50n 0 50.16666667n 1.8 54n 1.8 54.16666667n 0 58n 0 58.16666667n 1.8 62n 1.8 62.16666667n 0 72.5n 0 72.66666667n 1.8 80.5n 1.8 80.66666667n 0 88.5n 0 88.66666667n 1.8)
Vcin cin 0 PWL(0 0 8.5n 0 8.666666667n 1.8 16.5n 1.8 16.66666667n 0 24.5n 0 24.66666667n 1.8 32.5n 1.8 32.66666667n 0 40.5n 0 40.66666667n 1.8 48.5n 1.8 48.66666667n 0 56.5n 0 56.66666667n 1.8 64.5n 1.8 64.66666667n 0 66n 0 66.16666667n 1.8 70n 1.8 70.16666667n 0 74n 0 74.16666667n 1.8 78n 1.8 78.16666667n 0 82n 0 82.16666667n 1.8 86n 1.8 86.16666667n 0 90n 0 90.16666667n 1.8 94n 1.8 94.16666667n 0)
.tran 10p 96n
.end
