margin from the input edge: omdcvs_fa_1 at its rated load against omdcvs_hs_1 for every code
* written by tclsh benches/decks.tcl

* Delays at 50 % of VDD.
Vpwr vpwr 0 {vdd}
Xheavy 0 vpwr 0 vpwr 0 vpwr drive heavy_sum heavy_sum_n heavy_cout heavy_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Cheavy_sum heavy_sum 0 10f
Cheavy_sum_n heavy_sum_n 0 10f
Cheavy_cout heavy_cout 0 10f
Cheavy_cout_n heavy_cout_n 0 10f
Xlight_i 0 vpwr 0 vpwr 0 vpwr drive light_i_sum light_i_sum_n light_i_cout light_i_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Clight_i_sum light_i_sum 0 10f
Clight_i_sum_n light_i_sum_n 0 10f
Clight_i_cout light_i_cout 0 0.35f
Clight_i_cout_n light_i_cout_n 0 0.35f
Xhs_i light_i_cout_n light_i_cout en 0 ao_i vpwr 0 vpwr 0 omdcvs_hs_1
Xinv_i ao_i ao_load_i vpwr 0 vpwr 0 omdcvs_inv_1
Cao_i ao_i 0 0.35f
Xlight_i_n 0 vpwr 0 vpwr 0 vpwr drive light_i_n_sum light_i_n_sum_n light_i_n_cout light_i_n_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
Clight_i_n_sum light_i_n_sum 0 10f
Clight_i_n_sum_n light_i_n_sum_n 0 10f
Clight_i_n_cout light_i_n_cout 0 0.35f
Clight_i_n_cout_n light_i_n_cout_n 0 0.35f
Xhs_i_n light_i_n_cout light_i_n_cout_n en 0 ao_i_n vpwr 0 vpwr 0 omdcvs_hs_1
Xinv_i_n ao_i_n ao_load_i_n vpwr 0 vpwr 0 omdcvs_inv_1
Cao_i_n ao_i_n 0 0.35f
Efa_a_0_a fa_a_0_a 0 heavy_sum 0 1
Efa_a_0_a_n fa_a_0_a_n 0 heavy_sum_n 0 1
Cfa_a_0_sum fa_a_0_sum 0 10f
Cfa_a_0_sum_n fa_a_0_sum_n 0 10f
Cfa_a_0_cout fa_a_0_cout 0 10f
Cfa_a_0_cout_n fa_a_0_cout_n 0 10f
Xfa_a_0 fa_a_0_a fa_a_0_a_n 0 early 0 early en fa_a_0_sum fa_a_0_sum_n fa_a_0_cout fa_a_0_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m0_sum_n trig v(fa_a_0_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_0_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m0_cout_n trig v(fa_a_0_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_0_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m0_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m0_logic param='max(m0_sum_n,m0_cout_n)'
.meas tran m0_ratio param='m0_guard / m0_logic'
Efa_a_1_a fa_a_1_a 0 heavy_sum 0 1
Efa_a_1_a_n fa_a_1_a_n 0 heavy_sum_n 0 1
Cfa_a_1_sum fa_a_1_sum 0 10f
Cfa_a_1_sum_n fa_a_1_sum_n 0 10f
Cfa_a_1_cout fa_a_1_cout 0 10f
Cfa_a_1_cout_n fa_a_1_cout_n 0 10f
Xfa_a_1 fa_a_1_a fa_a_1_a_n 0 early early 0 en fa_a_1_sum fa_a_1_sum_n fa_a_1_cout fa_a_1_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m1_sum trig v(fa_a_1_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_1_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m1_cout_n trig v(fa_a_1_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_1_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m1_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m1_logic param='max(m1_sum,m1_cout_n)'
.meas tran m1_ratio param='m1_guard / m1_logic'
Efa_a_2_a fa_a_2_a 0 heavy_sum 0 1
Efa_a_2_a_n fa_a_2_a_n 0 heavy_sum_n 0 1
Cfa_a_2_sum fa_a_2_sum 0 10f
Cfa_a_2_sum_n fa_a_2_sum_n 0 10f
Cfa_a_2_cout fa_a_2_cout 0 10f
Cfa_a_2_cout_n fa_a_2_cout_n 0 10f
Xfa_a_2 fa_a_2_a fa_a_2_a_n early 0 0 early en fa_a_2_sum fa_a_2_sum_n fa_a_2_cout fa_a_2_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m2_sum trig v(fa_a_2_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_2_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m2_cout_n trig v(fa_a_2_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_2_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m2_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m2_logic param='max(m2_sum,m2_cout_n)'
.meas tran m2_ratio param='m2_guard / m2_logic'
Efa_a_3_a fa_a_3_a 0 heavy_sum 0 1
Efa_a_3_a_n fa_a_3_a_n 0 heavy_sum_n 0 1
Cfa_a_3_sum fa_a_3_sum 0 10f
Cfa_a_3_sum_n fa_a_3_sum_n 0 10f
Cfa_a_3_cout fa_a_3_cout 0 10f
Cfa_a_3_cout_n fa_a_3_cout_n 0 10f
Xfa_a_3 fa_a_3_a fa_a_3_a_n early 0 early 0 en fa_a_3_sum fa_a_3_sum_n fa_a_3_cout fa_a_3_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m3_sum_n trig v(fa_a_3_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_3_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m3_cout trig v(fa_a_3_a_n) val='vdd/2' rise=1 td=2.5n targ v(fa_a_3_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m3_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m3_logic param='max(m3_sum_n,m3_cout)'
.meas tran m3_ratio param='m3_guard / m3_logic'
Efa_a_4_a fa_a_4_a 0 heavy_sum_n 0 1
Efa_a_4_a_n fa_a_4_a_n 0 heavy_sum 0 1
Cfa_a_4_sum fa_a_4_sum 0 10f
Cfa_a_4_sum_n fa_a_4_sum_n 0 10f
Cfa_a_4_cout fa_a_4_cout 0 10f
Cfa_a_4_cout_n fa_a_4_cout_n 0 10f
Xfa_a_4 fa_a_4_a fa_a_4_a_n 0 early 0 early en fa_a_4_sum fa_a_4_sum_n fa_a_4_cout fa_a_4_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m4_sum trig v(fa_a_4_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_4_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m4_cout_n trig v(fa_a_4_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_4_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m4_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m4_logic param='max(m4_sum,m4_cout_n)'
.meas tran m4_ratio param='m4_guard / m4_logic'
Efa_a_5_a fa_a_5_a 0 heavy_sum_n 0 1
Efa_a_5_a_n fa_a_5_a_n 0 heavy_sum 0 1
Cfa_a_5_sum fa_a_5_sum 0 10f
Cfa_a_5_sum_n fa_a_5_sum_n 0 10f
Cfa_a_5_cout fa_a_5_cout 0 10f
Cfa_a_5_cout_n fa_a_5_cout_n 0 10f
Xfa_a_5 fa_a_5_a fa_a_5_a_n 0 early early 0 en fa_a_5_sum fa_a_5_sum_n fa_a_5_cout fa_a_5_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m5_sum_n trig v(fa_a_5_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_5_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m5_cout trig v(fa_a_5_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_5_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m5_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m5_logic param='max(m5_sum_n,m5_cout)'
.meas tran m5_ratio param='m5_guard / m5_logic'
Efa_a_6_a fa_a_6_a 0 heavy_sum_n 0 1
Efa_a_6_a_n fa_a_6_a_n 0 heavy_sum 0 1
Cfa_a_6_sum fa_a_6_sum 0 10f
Cfa_a_6_sum_n fa_a_6_sum_n 0 10f
Cfa_a_6_cout fa_a_6_cout 0 10f
Cfa_a_6_cout_n fa_a_6_cout_n 0 10f
Xfa_a_6 fa_a_6_a fa_a_6_a_n early 0 0 early en fa_a_6_sum fa_a_6_sum_n fa_a_6_cout fa_a_6_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m6_sum_n trig v(fa_a_6_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_6_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m6_cout trig v(fa_a_6_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_6_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m6_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m6_logic param='max(m6_sum_n,m6_cout)'
.meas tran m6_ratio param='m6_guard / m6_logic'
Efa_a_7_a fa_a_7_a 0 heavy_sum_n 0 1
Efa_a_7_a_n fa_a_7_a_n 0 heavy_sum 0 1
Cfa_a_7_sum fa_a_7_sum 0 10f
Cfa_a_7_sum_n fa_a_7_sum_n 0 10f
Cfa_a_7_cout fa_a_7_cout 0 10f
Cfa_a_7_cout_n fa_a_7_cout_n 0 10f
Xfa_a_7 fa_a_7_a fa_a_7_a_n early 0 early 0 en fa_a_7_sum fa_a_7_sum_n fa_a_7_cout fa_a_7_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m7_sum trig v(fa_a_7_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_7_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m7_cout trig v(fa_a_7_a) val='vdd/2' rise=1 td=2.5n targ v(fa_a_7_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m7_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m7_logic param='max(m7_sum,m7_cout)'
.meas tran m7_ratio param='m7_guard / m7_logic'
Efa_b_0_b fa_b_0_b 0 heavy_sum 0 1
Efa_b_0_b_n fa_b_0_b_n 0 heavy_sum_n 0 1
Cfa_b_0_sum fa_b_0_sum 0 10f
Cfa_b_0_sum_n fa_b_0_sum_n 0 10f
Cfa_b_0_cout fa_b_0_cout 0 10f
Cfa_b_0_cout_n fa_b_0_cout_n 0 10f
Xfa_b_0 0 early fa_b_0_b fa_b_0_b_n 0 early en fa_b_0_sum fa_b_0_sum_n fa_b_0_cout fa_b_0_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m8_sum_n trig v(fa_b_0_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_0_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m8_cout_n trig v(fa_b_0_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_0_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m8_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m8_logic param='max(m8_sum_n,m8_cout_n)'
.meas tran m8_ratio param='m8_guard / m8_logic'
Efa_b_1_b fa_b_1_b 0 heavy_sum 0 1
Efa_b_1_b_n fa_b_1_b_n 0 heavy_sum_n 0 1
Cfa_b_1_sum fa_b_1_sum 0 10f
Cfa_b_1_sum_n fa_b_1_sum_n 0 10f
Cfa_b_1_cout fa_b_1_cout 0 10f
Cfa_b_1_cout_n fa_b_1_cout_n 0 10f
Xfa_b_1 0 early fa_b_1_b fa_b_1_b_n early 0 en fa_b_1_sum fa_b_1_sum_n fa_b_1_cout fa_b_1_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m9_sum trig v(fa_b_1_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_1_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m9_cout_n trig v(fa_b_1_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_1_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m9_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m9_logic param='max(m9_sum,m9_cout_n)'
.meas tran m9_ratio param='m9_guard / m9_logic'
Efa_b_2_b fa_b_2_b 0 heavy_sum_n 0 1
Efa_b_2_b_n fa_b_2_b_n 0 heavy_sum 0 1
Cfa_b_2_sum fa_b_2_sum 0 10f
Cfa_b_2_sum_n fa_b_2_sum_n 0 10f
Cfa_b_2_cout fa_b_2_cout 0 10f
Cfa_b_2_cout_n fa_b_2_cout_n 0 10f
Xfa_b_2 0 early fa_b_2_b fa_b_2_b_n 0 early en fa_b_2_sum fa_b_2_sum_n fa_b_2_cout fa_b_2_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m10_sum trig v(fa_b_2_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_2_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m10_cout_n trig v(fa_b_2_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_2_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m10_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m10_logic param='max(m10_sum,m10_cout_n)'
.meas tran m10_ratio param='m10_guard / m10_logic'
Efa_b_3_b fa_b_3_b 0 heavy_sum_n 0 1
Efa_b_3_b_n fa_b_3_b_n 0 heavy_sum 0 1
Cfa_b_3_sum fa_b_3_sum 0 10f
Cfa_b_3_sum_n fa_b_3_sum_n 0 10f
Cfa_b_3_cout fa_b_3_cout 0 10f
Cfa_b_3_cout_n fa_b_3_cout_n 0 10f
Xfa_b_3 0 early fa_b_3_b fa_b_3_b_n early 0 en fa_b_3_sum fa_b_3_sum_n fa_b_3_cout fa_b_3_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m11_sum_n trig v(fa_b_3_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_3_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m11_cout trig v(fa_b_3_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_3_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m11_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m11_logic param='max(m11_sum_n,m11_cout)'
.meas tran m11_ratio param='m11_guard / m11_logic'
Efa_b_4_b fa_b_4_b 0 heavy_sum 0 1
Efa_b_4_b_n fa_b_4_b_n 0 heavy_sum_n 0 1
Cfa_b_4_sum fa_b_4_sum 0 10f
Cfa_b_4_sum_n fa_b_4_sum_n 0 10f
Cfa_b_4_cout fa_b_4_cout 0 10f
Cfa_b_4_cout_n fa_b_4_cout_n 0 10f
Xfa_b_4 early 0 fa_b_4_b fa_b_4_b_n 0 early en fa_b_4_sum fa_b_4_sum_n fa_b_4_cout fa_b_4_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m12_sum trig v(fa_b_4_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_4_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m12_cout_n trig v(fa_b_4_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_4_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m12_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m12_logic param='max(m12_sum,m12_cout_n)'
.meas tran m12_ratio param='m12_guard / m12_logic'
Efa_b_5_b fa_b_5_b 0 heavy_sum 0 1
Efa_b_5_b_n fa_b_5_b_n 0 heavy_sum_n 0 1
Cfa_b_5_sum fa_b_5_sum 0 10f
Cfa_b_5_sum_n fa_b_5_sum_n 0 10f
Cfa_b_5_cout fa_b_5_cout 0 10f
Cfa_b_5_cout_n fa_b_5_cout_n 0 10f
Xfa_b_5 early 0 fa_b_5_b fa_b_5_b_n early 0 en fa_b_5_sum fa_b_5_sum_n fa_b_5_cout fa_b_5_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m13_sum_n trig v(fa_b_5_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_5_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m13_cout trig v(fa_b_5_b_n) val='vdd/2' rise=1 td=2.5n targ v(fa_b_5_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m13_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m13_logic param='max(m13_sum_n,m13_cout)'
.meas tran m13_ratio param='m13_guard / m13_logic'
Efa_b_6_b fa_b_6_b 0 heavy_sum_n 0 1
Efa_b_6_b_n fa_b_6_b_n 0 heavy_sum 0 1
Cfa_b_6_sum fa_b_6_sum 0 10f
Cfa_b_6_sum_n fa_b_6_sum_n 0 10f
Cfa_b_6_cout fa_b_6_cout 0 10f
Cfa_b_6_cout_n fa_b_6_cout_n 0 10f
Xfa_b_6 early 0 fa_b_6_b fa_b_6_b_n 0 early en fa_b_6_sum fa_b_6_sum_n fa_b_6_cout fa_b_6_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m14_sum_n trig v(fa_b_6_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_6_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m14_cout trig v(fa_b_6_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_6_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m14_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m14_logic param='max(m14_sum_n,m14_cout)'
.meas tran m14_ratio param='m14_guard / m14_logic'
Efa_b_7_b fa_b_7_b 0 heavy_sum_n 0 1
Efa_b_7_b_n fa_b_7_b_n 0 heavy_sum 0 1
Cfa_b_7_sum fa_b_7_sum 0 10f
Cfa_b_7_sum_n fa_b_7_sum_n 0 10f
Cfa_b_7_cout fa_b_7_cout 0 10f
Cfa_b_7_cout_n fa_b_7_cout_n 0 10f
Xfa_b_7 early 0 fa_b_7_b fa_b_7_b_n early 0 en fa_b_7_sum fa_b_7_sum_n fa_b_7_cout fa_b_7_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m15_sum trig v(fa_b_7_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_7_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m15_cout trig v(fa_b_7_b) val='vdd/2' rise=1 td=2.5n targ v(fa_b_7_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m15_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m15_logic param='max(m15_sum,m15_cout)'
.meas tran m15_ratio param='m15_guard / m15_logic'
Efa_cin_0_cin fa_cin_0_cin 0 heavy_sum 0 1
Efa_cin_0_cin_n fa_cin_0_cin_n 0 heavy_sum_n 0 1
Cfa_cin_0_sum fa_cin_0_sum 0 10f
Cfa_cin_0_sum_n fa_cin_0_sum_n 0 10f
Cfa_cin_0_cout fa_cin_0_cout 0 10f
Cfa_cin_0_cout_n fa_cin_0_cout_n 0 10f
Xfa_cin_0 0 early 0 early fa_cin_0_cin fa_cin_0_cin_n en fa_cin_0_sum fa_cin_0_sum_n fa_cin_0_cout fa_cin_0_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m16_sum_n trig v(fa_cin_0_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_0_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m16_cout_n trig v(fa_cin_0_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_0_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m16_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m16_logic param='max(m16_sum_n,m16_cout_n)'
.meas tran m16_ratio param='m16_guard / m16_logic'
Efa_cin_1_cin fa_cin_1_cin 0 heavy_sum_n 0 1
Efa_cin_1_cin_n fa_cin_1_cin_n 0 heavy_sum 0 1
Cfa_cin_1_sum fa_cin_1_sum 0 10f
Cfa_cin_1_sum_n fa_cin_1_sum_n 0 10f
Cfa_cin_1_cout fa_cin_1_cout 0 10f
Cfa_cin_1_cout_n fa_cin_1_cout_n 0 10f
Xfa_cin_1 0 early 0 early fa_cin_1_cin fa_cin_1_cin_n en fa_cin_1_sum fa_cin_1_sum_n fa_cin_1_cout fa_cin_1_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m17_sum trig v(fa_cin_1_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_1_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m17_cout_n trig v(fa_cin_1_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_1_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m17_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m17_logic param='max(m17_sum,m17_cout_n)'
.meas tran m17_ratio param='m17_guard / m17_logic'
Efa_cin_2_cin fa_cin_2_cin 0 heavy_sum 0 1
Efa_cin_2_cin_n fa_cin_2_cin_n 0 heavy_sum_n 0 1
Cfa_cin_2_sum fa_cin_2_sum 0 10f
Cfa_cin_2_sum_n fa_cin_2_sum_n 0 10f
Cfa_cin_2_cout fa_cin_2_cout 0 10f
Cfa_cin_2_cout_n fa_cin_2_cout_n 0 10f
Xfa_cin_2 0 early early 0 fa_cin_2_cin fa_cin_2_cin_n en fa_cin_2_sum fa_cin_2_sum_n fa_cin_2_cout fa_cin_2_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m18_sum trig v(fa_cin_2_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_2_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m18_cout_n trig v(fa_cin_2_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_2_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m18_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m18_logic param='max(m18_sum,m18_cout_n)'
.meas tran m18_ratio param='m18_guard / m18_logic'
Efa_cin_3_cin fa_cin_3_cin 0 heavy_sum_n 0 1
Efa_cin_3_cin_n fa_cin_3_cin_n 0 heavy_sum 0 1
Cfa_cin_3_sum fa_cin_3_sum 0 10f
Cfa_cin_3_sum_n fa_cin_3_sum_n 0 10f
Cfa_cin_3_cout fa_cin_3_cout 0 10f
Cfa_cin_3_cout_n fa_cin_3_cout_n 0 10f
Xfa_cin_3 0 early early 0 fa_cin_3_cin fa_cin_3_cin_n en fa_cin_3_sum fa_cin_3_sum_n fa_cin_3_cout fa_cin_3_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m19_sum_n trig v(fa_cin_3_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_3_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m19_cout trig v(fa_cin_3_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_3_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m19_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m19_logic param='max(m19_sum_n,m19_cout)'
.meas tran m19_ratio param='m19_guard / m19_logic'
Efa_cin_4_cin fa_cin_4_cin 0 heavy_sum 0 1
Efa_cin_4_cin_n fa_cin_4_cin_n 0 heavy_sum_n 0 1
Cfa_cin_4_sum fa_cin_4_sum 0 10f
Cfa_cin_4_sum_n fa_cin_4_sum_n 0 10f
Cfa_cin_4_cout fa_cin_4_cout 0 10f
Cfa_cin_4_cout_n fa_cin_4_cout_n 0 10f
Xfa_cin_4 early 0 0 early fa_cin_4_cin fa_cin_4_cin_n en fa_cin_4_sum fa_cin_4_sum_n fa_cin_4_cout fa_cin_4_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m20_sum trig v(fa_cin_4_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_4_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m20_cout_n trig v(fa_cin_4_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_4_cout_n) val='vdd/2' rise=1 td=0.5n
.meas tran m20_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m20_logic param='max(m20_sum,m20_cout_n)'
.meas tran m20_ratio param='m20_guard / m20_logic'
Efa_cin_5_cin fa_cin_5_cin 0 heavy_sum_n 0 1
Efa_cin_5_cin_n fa_cin_5_cin_n 0 heavy_sum 0 1
Cfa_cin_5_sum fa_cin_5_sum 0 10f
Cfa_cin_5_sum_n fa_cin_5_sum_n 0 10f
Cfa_cin_5_cout fa_cin_5_cout 0 10f
Cfa_cin_5_cout_n fa_cin_5_cout_n 0 10f
Xfa_cin_5 early 0 0 early fa_cin_5_cin fa_cin_5_cin_n en fa_cin_5_sum fa_cin_5_sum_n fa_cin_5_cout fa_cin_5_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m21_sum_n trig v(fa_cin_5_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_5_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m21_cout trig v(fa_cin_5_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_5_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m21_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m21_logic param='max(m21_sum_n,m21_cout)'
.meas tran m21_ratio param='m21_guard / m21_logic'
Efa_cin_6_cin fa_cin_6_cin 0 heavy_sum 0 1
Efa_cin_6_cin_n fa_cin_6_cin_n 0 heavy_sum_n 0 1
Cfa_cin_6_sum fa_cin_6_sum 0 10f
Cfa_cin_6_sum_n fa_cin_6_sum_n 0 10f
Cfa_cin_6_cout fa_cin_6_cout 0 10f
Cfa_cin_6_cout_n fa_cin_6_cout_n 0 10f
Xfa_cin_6 early 0 early 0 fa_cin_6_cin fa_cin_6_cin_n en fa_cin_6_sum fa_cin_6_sum_n fa_cin_6_cout fa_cin_6_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m22_sum_n trig v(fa_cin_6_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_6_sum_n) val='vdd/2' rise=1 td=0.5n
.meas tran m22_cout trig v(fa_cin_6_cin_n) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_6_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m22_guard trig v(light_i_n_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i_n) val='vdd/2' fall=1 td=2.5n
.meas tran m22_logic param='max(m22_sum_n,m22_cout)'
.meas tran m22_ratio param='m22_guard / m22_logic'
Efa_cin_7_cin fa_cin_7_cin 0 heavy_sum_n 0 1
Efa_cin_7_cin_n fa_cin_7_cin_n 0 heavy_sum 0 1
Cfa_cin_7_sum fa_cin_7_sum 0 10f
Cfa_cin_7_sum_n fa_cin_7_sum_n 0 10f
Cfa_cin_7_cout fa_cin_7_cout 0 10f
Cfa_cin_7_cout_n fa_cin_7_cout_n 0 10f
Xfa_cin_7 early 0 early 0 fa_cin_7_cin fa_cin_7_cin_n en fa_cin_7_sum fa_cin_7_sum_n fa_cin_7_cout fa_cin_7_cout_n vpwr 0 vpwr 0 omdcvs_fa_1
.meas tran m23_sum trig v(fa_cin_7_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_7_sum) val='vdd/2' rise=1 td=0.5n
.meas tran m23_cout trig v(fa_cin_7_cin) val='vdd/2' rise=1 td=2.5n targ v(fa_cin_7_cout) val='vdd/2' rise=1 td=0.5n
.meas tran m23_guard trig v(light_i_cout_n) val='vdd/2' rise=1 td=2.5n targ v(ao_i) val='vdd/2' fall=1 td=2.5n
.meas tran m23_logic param='max(m23_sum,m23_cout)'
.meas tran m23_ratio param='m23_guard / m23_logic'
VEARLY early 0 PWL(0 0 1.5n 0 1.6n {vdd})
VDRIVE drive 0 PWL(0 0 3n 0 3.1n {vdd})
VEN en 0 PWL(0 0 1n 0 1.1n {vdd})
.tran 10p 7n
.end
