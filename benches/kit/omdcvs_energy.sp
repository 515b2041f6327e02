omdcvs_fa_1 energy of a precharge and evaluate cycle, every code
* written by tclsh benches/kit/decks.tcl
* EN rises, the code arrives 0.5 ns later, the inputs return to the
* spacer 3 ns after that and EN falls 0.5 ns later. The energy from
* VPWR is integrated over one cycle, each driver's current from each
* rising edge to the next falling edge, and the power of all the
* sources is averaged over the last 0.5 ns of the cycle.
* benches/kit/kit.tcl adds the netlist and the cell's instance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-4 chgtol=1e-16 trtol=1
Vvpwr vpwr 0 1.8
Csum sum 0 6f
Csum_n sum_n 0 6f
Ccout cout 0 6f
Ccout_n cout_n 0 6f
Bpower_vpwr power_vpwr 0 V=-v(vpwr)*i(vvpwr)
Bdrive_a drive_a 0 V=-1.8*i(va)
Bdrive_a_n drive_a_n 0 V=-1.8*i(va_n)
Bdrive_b drive_b 0 V=-1.8*i(vb)
Bdrive_b_n drive_b_n 0 V=-1.8*i(vb_n)
Bdrive_cin drive_cin 0 V=-1.8*i(vcin)
Bdrive_cin_n drive_cin_n 0 V=-1.8*i(vcin_n)
Bdrive_en drive_en 0 V=-1.8*i(ven)
Bpower power 0 V=v(power_vpwr)-v(a)*i(va)-v(a_n)*i(va_n)-v(b)*i(vb)-v(b_n)*i(vb_n)-v(cin)*i(vcin)-v(cin_n)*i(vcin_n)-v(en)*i(ven)
.meas tran energy_c0_vpwr integ v(power_vpwr) from=6.9n to=12.9n
.meas tran drive_c0_a_n integ v(drive_a_n) from=7.5n to=10.5n
.meas tran drive_c0_b_n integ v(drive_b_n) from=7.5n to=10.5n
.meas tran drive_c0_cin_n integ v(drive_cin_n) from=7.5n to=10.5n
.meas tran drive_c0_en integ v(drive_en) from=7n to=11n
.meas tran quiet_c0 avg v(power) from=12.4n to=12.9n
.meas tran energy_c1_vpwr integ v(power_vpwr) from=12.9n to=18.9n
.meas tran drive_c1_a_n integ v(drive_a_n) from=13.5n to=16.5n
.meas tran drive_c1_b_n integ v(drive_b_n) from=13.5n to=16.5n
.meas tran drive_c1_cin integ v(drive_cin) from=13.5n to=16.5n
.meas tran drive_c1_en integ v(drive_en) from=13n to=17n
.meas tran quiet_c1 avg v(power) from=18.4n to=18.9n
.meas tran energy_c2_vpwr integ v(power_vpwr) from=18.9n to=24.9n
.meas tran drive_c2_a_n integ v(drive_a_n) from=19.5n to=22.5n
.meas tran drive_c2_b integ v(drive_b) from=19.5n to=22.5n
.meas tran drive_c2_cin_n integ v(drive_cin_n) from=19.5n to=22.5n
.meas tran drive_c2_en integ v(drive_en) from=19n to=23n
.meas tran quiet_c2 avg v(power) from=24.4n to=24.9n
.meas tran energy_c3_vpwr integ v(power_vpwr) from=24.9n to=30.9n
.meas tran drive_c3_a_n integ v(drive_a_n) from=25.5n to=28.5n
.meas tran drive_c3_b integ v(drive_b) from=25.5n to=28.5n
.meas tran drive_c3_cin integ v(drive_cin) from=25.5n to=28.5n
.meas tran drive_c3_en integ v(drive_en) from=25n to=29n
.meas tran quiet_c3 avg v(power) from=30.4n to=30.9n
.meas tran energy_c4_vpwr integ v(power_vpwr) from=30.9n to=36.9n
.meas tran drive_c4_a integ v(drive_a) from=31.5n to=34.5n
.meas tran drive_c4_b_n integ v(drive_b_n) from=31.5n to=34.5n
.meas tran drive_c4_cin_n integ v(drive_cin_n) from=31.5n to=34.5n
.meas tran drive_c4_en integ v(drive_en) from=31n to=35n
.meas tran quiet_c4 avg v(power) from=36.4n to=36.9n
.meas tran energy_c5_vpwr integ v(power_vpwr) from=36.9n to=42.9n
.meas tran drive_c5_a integ v(drive_a) from=37.5n to=40.5n
.meas tran drive_c5_b_n integ v(drive_b_n) from=37.5n to=40.5n
.meas tran drive_c5_cin integ v(drive_cin) from=37.5n to=40.5n
.meas tran drive_c5_en integ v(drive_en) from=37n to=41n
.meas tran quiet_c5 avg v(power) from=42.4n to=42.9n
.meas tran energy_c6_vpwr integ v(power_vpwr) from=42.9n to=48.9n
.meas tran drive_c6_a integ v(drive_a) from=43.5n to=46.5n
.meas tran drive_c6_b integ v(drive_b) from=43.5n to=46.5n
.meas tran drive_c6_cin_n integ v(drive_cin_n) from=43.5n to=46.5n
.meas tran drive_c6_en integ v(drive_en) from=43n to=47n
.meas tran quiet_c6 avg v(power) from=48.4n to=48.9n
.meas tran energy_c7_vpwr integ v(power_vpwr) from=48.9n to=54.9n
.meas tran drive_c7_a integ v(drive_a) from=49.5n to=52.5n
.meas tran drive_c7_b integ v(drive_b) from=49.5n to=52.5n
.meas tran drive_c7_cin integ v(drive_cin) from=49.5n to=52.5n
.meas tran drive_c7_en integ v(drive_en) from=49n to=53n
.meas tran quiet_c7 avg v(power) from=54.4n to=54.9n
Va a 0 PWL(0 0 1.5n 0 1.666666667n 1.8 4.5n 1.8 4.666666667n 0 31.5n 0 31.66666667n 1.8 34.5n 1.8 34.66666667n 0 37.5n 0 37.66666667n 1.8 40.5n 1.8 40.66666667n 0 43.5n 0 43.66666667n 1.8 46.5n 1.8 46.66666667n 0 49.5n 0 49.66666667n 1.8 52.5n 1.8 52.66666667n 0)
Va_n a_n 0 PWL(0 0 7.5n 0 7.666666667n 1.8 10.5n 1.8 10.66666667n 0 13.5n 0 13.66666667n 1.8 16.5n 1.8 16.66666667n 0 19.5n 0 19.66666667n 1.8 22.5n 1.8 22.66666667n 0 25.5n 0 25.66666667n 1.8 28.5n 1.8 28.66666667n 0)
Vb b 0 PWL(0 0 1.5n 0 1.666666667n 1.8 4.5n 1.8 4.666666667n 0 19.5n 0 19.66666667n 1.8 22.5n 1.8 22.66666667n 0 25.5n 0 25.66666667n 1.8 28.5n 1.8 28.66666667n 0 43.5n 0 43.66666667n 1.8 46.5n 1.8 46.66666667n 0 49.5n 0 49.66666667n 1.8 52.5n 1.8 52.66666667n 0)
Vb_n b_n 0 PWL(0 0 7.5n 0 7.666666667n 1.8 10.5n 1.8 10.66666667n 0 13.5n 0 13.66666667n 1.8 16.5n 1.8 16.66666667n 0 31.5n 0 31.66666667n 1.8 34.5n 1.8 34.66666667n 0 37.5n 0 37.66666667n 1.8 40.5n 1.8 40.66666667n 0)
Vcin cin 0 PWL(0 0 1.5n 0 1.666666667n 1.8 4.5n 1.8 4.666666667n 0 13.5n 0 13.66666667n 1.8 16.5n 1.8 16.66666667n 0 25.5n 0 25.66666667n 1.8 28.5n 1.8 28.66666667n 0 37.5n 0 37.66666667n 1.8 40.5n 1.8 40.66666667n 0 49.5n 0 49.66666667n 1.8 52.5n 1.8 52.66666667n 0)
Vcin_n cin_n 0 PWL(0 0 7.5n 0 7.666666667n 1.8 10.5n 1.8 10.66666667n 0 19.5n 0 19.66666667n 1.8 22.5n 1.8 22.66666667n 0 31.5n 0 31.66666667n 1.8 34.5n 1.8 34.66666667n 0 43.5n 0 43.66666667n 1.8 46.5n 1.8 46.66666667n 0)
Ven en 0 PWL(0 0 1n 0 1.166666667n 1.8 5n 1.8 5.166666667n 0 7n 0 7.166666667n 1.8 11n 1.8 11.16666667n 0 13n 0 13.16666667n 1.8 17n 1.8 17.16666667n 0 19n 0 19.16666667n 1.8 23n 1.8 23.16666667n 0 25n 0 25.16666667n 1.8 29n 1.8 29.16666667n 0 31n 0 31.16666667n 1.8 35n 1.8 35.16666667n 0 37n 0 37.16666667n 1.8 41n 1.8 41.16666667n 0 43n 0 43.16666667n 1.8 47n 1.8 47.16666667n 0 49n 0 49.16666667n 1.8 53n 1.8 53.16666667n 0)
.tran 10p 55n
.end
