omdcvs_fa_1 energy of a precharge and evaluate cycle, every code
* written by tclsh benches/kit/decks.tcl
* EN rises, the code arrives 0.5 ns later, the inputs return to the
* spacer 3 ns after that and EN falls 0.5 ns later. Each source's
* energy is integrated over one cycle, and the power of all the
* sources is averaged over the last 0.5 ns of it.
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
Bpower_a power_a 0 V=-v(a)*i(va)
Bpower_a_n power_a_n 0 V=-v(a_n)*i(va_n)
Bpower_b power_b 0 V=-v(b)*i(vb)
Bpower_b_n power_b_n 0 V=-v(b_n)*i(vb_n)
Bpower_cin power_cin 0 V=-v(cin)*i(vcin)
Bpower_cin_n power_cin_n 0 V=-v(cin_n)*i(vcin_n)
Bpower_en power_en 0 V=-v(en)*i(ven)
Bpower power 0 V=v(power_vpwr)+v(power_a)+v(power_a_n)+v(power_b)+v(power_b_n)+v(power_cin)+v(power_cin_n)+v(power_en)
.meas tran energy_c0_vpwr integ v(power_vpwr) from=6.9n to=12.9n
.meas tran energy_c0_a integ v(power_a) from=6.9n to=12.9n
.meas tran energy_c0_a_n integ v(power_a_n) from=6.9n to=12.9n
.meas tran energy_c0_b integ v(power_b) from=6.9n to=12.9n
.meas tran energy_c0_b_n integ v(power_b_n) from=6.9n to=12.9n
.meas tran energy_c0_cin integ v(power_cin) from=6.9n to=12.9n
.meas tran energy_c0_cin_n integ v(power_cin_n) from=6.9n to=12.9n
.meas tran energy_c0_en integ v(power_en) from=6.9n to=12.9n
.meas tran quiet_c0 avg v(power) from=12.4n to=12.9n
.meas tran energy_c1_vpwr integ v(power_vpwr) from=12.9n to=18.9n
.meas tran energy_c1_a integ v(power_a) from=12.9n to=18.9n
.meas tran energy_c1_a_n integ v(power_a_n) from=12.9n to=18.9n
.meas tran energy_c1_b integ v(power_b) from=12.9n to=18.9n
.meas tran energy_c1_b_n integ v(power_b_n) from=12.9n to=18.9n
.meas tran energy_c1_cin integ v(power_cin) from=12.9n to=18.9n
.meas tran energy_c1_cin_n integ v(power_cin_n) from=12.9n to=18.9n
.meas tran energy_c1_en integ v(power_en) from=12.9n to=18.9n
.meas tran quiet_c1 avg v(power) from=18.4n to=18.9n
.meas tran energy_c2_vpwr integ v(power_vpwr) from=18.9n to=24.9n
.meas tran energy_c2_a integ v(power_a) from=18.9n to=24.9n
.meas tran energy_c2_a_n integ v(power_a_n) from=18.9n to=24.9n
.meas tran energy_c2_b integ v(power_b) from=18.9n to=24.9n
.meas tran energy_c2_b_n integ v(power_b_n) from=18.9n to=24.9n
.meas tran energy_c2_cin integ v(power_cin) from=18.9n to=24.9n
.meas tran energy_c2_cin_n integ v(power_cin_n) from=18.9n to=24.9n
.meas tran energy_c2_en integ v(power_en) from=18.9n to=24.9n
.meas tran quiet_c2 avg v(power) from=24.4n to=24.9n
.meas tran energy_c3_vpwr integ v(power_vpwr) from=24.9n to=30.9n
.meas tran energy_c3_a integ v(power_a) from=24.9n to=30.9n
.meas tran energy_c3_a_n integ v(power_a_n) from=24.9n to=30.9n
.meas tran energy_c3_b integ v(power_b) from=24.9n to=30.9n
.meas tran energy_c3_b_n integ v(power_b_n) from=24.9n to=30.9n
.meas tran energy_c3_cin integ v(power_cin) from=24.9n to=30.9n
.meas tran energy_c3_cin_n integ v(power_cin_n) from=24.9n to=30.9n
.meas tran energy_c3_en integ v(power_en) from=24.9n to=30.9n
.meas tran quiet_c3 avg v(power) from=30.4n to=30.9n
.meas tran energy_c4_vpwr integ v(power_vpwr) from=30.9n to=36.9n
.meas tran energy_c4_a integ v(power_a) from=30.9n to=36.9n
.meas tran energy_c4_a_n integ v(power_a_n) from=30.9n to=36.9n
.meas tran energy_c4_b integ v(power_b) from=30.9n to=36.9n
.meas tran energy_c4_b_n integ v(power_b_n) from=30.9n to=36.9n
.meas tran energy_c4_cin integ v(power_cin) from=30.9n to=36.9n
.meas tran energy_c4_cin_n integ v(power_cin_n) from=30.9n to=36.9n
.meas tran energy_c4_en integ v(power_en) from=30.9n to=36.9n
.meas tran quiet_c4 avg v(power) from=36.4n to=36.9n
.meas tran energy_c5_vpwr integ v(power_vpwr) from=36.9n to=42.9n
.meas tran energy_c5_a integ v(power_a) from=36.9n to=42.9n
.meas tran energy_c5_a_n integ v(power_a_n) from=36.9n to=42.9n
.meas tran energy_c5_b integ v(power_b) from=36.9n to=42.9n
.meas tran energy_c5_b_n integ v(power_b_n) from=36.9n to=42.9n
.meas tran energy_c5_cin integ v(power_cin) from=36.9n to=42.9n
.meas tran energy_c5_cin_n integ v(power_cin_n) from=36.9n to=42.9n
.meas tran energy_c5_en integ v(power_en) from=36.9n to=42.9n
.meas tran quiet_c5 avg v(power) from=42.4n to=42.9n
.meas tran energy_c6_vpwr integ v(power_vpwr) from=42.9n to=48.9n
.meas tran energy_c6_a integ v(power_a) from=42.9n to=48.9n
.meas tran energy_c6_a_n integ v(power_a_n) from=42.9n to=48.9n
.meas tran energy_c6_b integ v(power_b) from=42.9n to=48.9n
.meas tran energy_c6_b_n integ v(power_b_n) from=42.9n to=48.9n
.meas tran energy_c6_cin integ v(power_cin) from=42.9n to=48.9n
.meas tran energy_c6_cin_n integ v(power_cin_n) from=42.9n to=48.9n
.meas tran energy_c6_en integ v(power_en) from=42.9n to=48.9n
.meas tran quiet_c6 avg v(power) from=48.4n to=48.9n
.meas tran energy_c7_vpwr integ v(power_vpwr) from=48.9n to=54.9n
.meas tran energy_c7_a integ v(power_a) from=48.9n to=54.9n
.meas tran energy_c7_a_n integ v(power_a_n) from=48.9n to=54.9n
.meas tran energy_c7_b integ v(power_b) from=48.9n to=54.9n
.meas tran energy_c7_b_n integ v(power_b_n) from=48.9n to=54.9n
.meas tran energy_c7_cin integ v(power_cin) from=48.9n to=54.9n
.meas tran energy_c7_cin_n integ v(power_cin_n) from=48.9n to=54.9n
.meas tran energy_c7_en integ v(power_en) from=48.9n to=54.9n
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
