sky130_fd_sc_hd__fa_1 energy of every ordered pair of codes
* written by tclsh benches/kit/decks.tcl
* The codes follow a de Bruijn sequence, so that its 64 steps take
* every ordered pair once. The inputs that differ change together.
* The energy from VPWR is integrated over one step, each driver's
* current from each rising edge to the next falling edge, and the
* power of all the sources is averaged over the last 0.5 ns of the step.
* benches/kit/kit.tcl adds the netlist and the cell's instance.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.option reltol=1e-4 chgtol=1e-16 trtol=1
Vvpwr vpwr 0 1.8
Csum sum 0 6f
Ccout cout 0 6f
Bpower_vpwr power_vpwr 0 V=-v(vpwr)*i(vvpwr)
Bdrive_a drive_a 0 V=-1.8*i(va)
Bdrive_b drive_b 0 V=-1.8*i(vb)
Bdrive_cin drive_cin 0 V=-1.8*i(vcin)
Bpower power 0 V=v(power_vpwr)-v(a)*i(va)-v(b)*i(vb)-v(cin)*i(vcin)
* p0: 000 to 000
.meas tran energy_p0_vpwr integ v(power_vpwr) from=2.9n to=5.9n
.meas tran quiet_p0 avg v(power) from=5.4n to=5.9n
* p1: 000 to 001
.meas tran energy_p1_vpwr integ v(power_vpwr) from=5.9n to=8.9n
.meas tran drive_p1_cin integ v(drive_cin) from=6n to=9n
.meas tran quiet_p1 avg v(power) from=8.4n to=8.9n
* p2: 001 to 000
.meas tran energy_p2_vpwr integ v(power_vpwr) from=8.9n to=11.9n
.meas tran quiet_p2 avg v(power) from=11.4n to=11.9n
* p3: 000 to 010
.meas tran energy_p3_vpwr integ v(power_vpwr) from=11.9n to=14.9n
.meas tran drive_p3_b integ v(drive_b) from=12n to=15n
.meas tran quiet_p3 avg v(power) from=14.4n to=14.9n
* p4: 010 to 000
.meas tran energy_p4_vpwr integ v(power_vpwr) from=14.9n to=17.9n
.meas tran quiet_p4 avg v(power) from=17.4n to=17.9n
* p5: 000 to 011
.meas tran energy_p5_vpwr integ v(power_vpwr) from=17.9n to=20.9n
.meas tran drive_p5_b integ v(drive_b) from=18n to=21n
.meas tran drive_p5_cin integ v(drive_cin) from=18n to=21n
.meas tran quiet_p5 avg v(power) from=20.4n to=20.9n
* p6: 011 to 000
.meas tran energy_p6_vpwr integ v(power_vpwr) from=20.9n to=23.9n
.meas tran quiet_p6 avg v(power) from=23.4n to=23.9n
* p7: 000 to 100
.meas tran energy_p7_vpwr integ v(power_vpwr) from=23.9n to=26.9n
.meas tran drive_p7_a integ v(drive_a) from=24n to=27n
.meas tran quiet_p7 avg v(power) from=26.4n to=26.9n
* p8: 100 to 000
.meas tran energy_p8_vpwr integ v(power_vpwr) from=26.9n to=29.9n
.meas tran quiet_p8 avg v(power) from=29.4n to=29.9n
* p9: 000 to 101
.meas tran energy_p9_vpwr integ v(power_vpwr) from=29.9n to=32.9n
.meas tran drive_p9_a integ v(drive_a) from=30n to=33n
.meas tran drive_p9_cin integ v(drive_cin) from=30n to=33n
.meas tran quiet_p9 avg v(power) from=32.4n to=32.9n
* p10: 101 to 000
.meas tran energy_p10_vpwr integ v(power_vpwr) from=32.9n to=35.9n
.meas tran quiet_p10 avg v(power) from=35.4n to=35.9n
* p11: 000 to 110
.meas tran energy_p11_vpwr integ v(power_vpwr) from=35.9n to=38.9n
.meas tran drive_p11_a integ v(drive_a) from=36n to=39n
.meas tran drive_p11_b integ v(drive_b) from=36n to=39n
.meas tran quiet_p11 avg v(power) from=38.4n to=38.9n
* p12: 110 to 000
.meas tran energy_p12_vpwr integ v(power_vpwr) from=38.9n to=41.9n
.meas tran quiet_p12 avg v(power) from=41.4n to=41.9n
* p13: 000 to 111
.meas tran energy_p13_vpwr integ v(power_vpwr) from=41.9n to=44.9n
.meas tran drive_p13_a integ v(drive_a) from=42n to=45n
.meas tran drive_p13_b integ v(drive_b) from=42n to=45n
.meas tran drive_p13_cin integ v(drive_cin) from=42n to=51n
.meas tran quiet_p13 avg v(power) from=44.4n to=44.9n
* p14: 111 to 001
.meas tran energy_p14_vpwr integ v(power_vpwr) from=44.9n to=47.9n
.meas tran quiet_p14 avg v(power) from=47.4n to=47.9n
* p15: 001 to 001
.meas tran energy_p15_vpwr integ v(power_vpwr) from=47.9n to=50.9n
.meas tran quiet_p15 avg v(power) from=50.4n to=50.9n
* p16: 001 to 010
.meas tran energy_p16_vpwr integ v(power_vpwr) from=50.9n to=53.9n
.meas tran drive_p16_b integ v(drive_b) from=51n to=54n
.meas tran quiet_p16 avg v(power) from=53.4n to=53.9n
* p17: 010 to 001
.meas tran energy_p17_vpwr integ v(power_vpwr) from=53.9n to=56.9n
.meas tran drive_p17_cin integ v(drive_cin) from=54n to=63n
.meas tran quiet_p17 avg v(power) from=56.4n to=56.9n
* p18: 001 to 011
.meas tran energy_p18_vpwr integ v(power_vpwr) from=56.9n to=59.9n
.meas tran drive_p18_b integ v(drive_b) from=57n to=60n
.meas tran quiet_p18 avg v(power) from=59.4n to=59.9n
* p19: 011 to 001
.meas tran energy_p19_vpwr integ v(power_vpwr) from=59.9n to=62.9n
.meas tran quiet_p19 avg v(power) from=62.4n to=62.9n
* p20: 001 to 100
.meas tran energy_p20_vpwr integ v(power_vpwr) from=62.9n to=65.9n
.meas tran drive_p20_a integ v(drive_a) from=63n to=66n
.meas tran quiet_p20 avg v(power) from=65.4n to=65.9n
* p21: 100 to 001
.meas tran energy_p21_vpwr integ v(power_vpwr) from=65.9n to=68.9n
.meas tran drive_p21_cin integ v(drive_cin) from=66n to=75n
.meas tran quiet_p21 avg v(power) from=68.4n to=68.9n
* p22: 001 to 101
.meas tran energy_p22_vpwr integ v(power_vpwr) from=68.9n to=71.9n
.meas tran drive_p22_a integ v(drive_a) from=69n to=72n
.meas tran quiet_p22 avg v(power) from=71.4n to=71.9n
* p23: 101 to 001
.meas tran energy_p23_vpwr integ v(power_vpwr) from=71.9n to=74.9n
.meas tran quiet_p23 avg v(power) from=74.4n to=74.9n
* p24: 001 to 110
.meas tran energy_p24_vpwr integ v(power_vpwr) from=74.9n to=77.9n
.meas tran drive_p24_a integ v(drive_a) from=75n to=78n
.meas tran drive_p24_b integ v(drive_b) from=75n to=78n
.meas tran quiet_p24 avg v(power) from=77.4n to=77.9n
* p25: 110 to 001
.meas tran energy_p25_vpwr integ v(power_vpwr) from=77.9n to=80.9n
.meas tran drive_p25_cin integ v(drive_cin) from=78n to=84n
.meas tran quiet_p25 avg v(power) from=80.4n to=80.9n
* p26: 001 to 111
.meas tran energy_p26_vpwr integ v(power_vpwr) from=80.9n to=83.9n
.meas tran drive_p26_a integ v(drive_a) from=81n to=84n
.meas tran drive_p26_b integ v(drive_b) from=81n to=96n
.meas tran quiet_p26 avg v(power) from=83.4n to=83.9n
* p27: 111 to 010
.meas tran energy_p27_vpwr integ v(power_vpwr) from=83.9n to=86.9n
.meas tran quiet_p27 avg v(power) from=86.4n to=86.9n
* p28: 010 to 010
.meas tran energy_p28_vpwr integ v(power_vpwr) from=86.9n to=89.9n
.meas tran quiet_p28 avg v(power) from=89.4n to=89.9n
* p29: 010 to 011
.meas tran energy_p29_vpwr integ v(power_vpwr) from=89.9n to=92.9n
.meas tran drive_p29_cin integ v(drive_cin) from=90n to=93n
.meas tran quiet_p29 avg v(power) from=92.4n to=92.9n
* p30: 011 to 010
.meas tran energy_p30_vpwr integ v(power_vpwr) from=92.9n to=95.9n
.meas tran quiet_p30 avg v(power) from=95.4n to=95.9n
* p31: 010 to 100
.meas tran energy_p31_vpwr integ v(power_vpwr) from=95.9n to=98.9n
.meas tran drive_p31_a integ v(drive_a) from=96n to=99n
.meas tran quiet_p31 avg v(power) from=98.4n to=98.9n
* p32: 100 to 010
.meas tran energy_p32_vpwr integ v(power_vpwr) from=98.9n to=101.9n
.meas tran drive_p32_b integ v(drive_b) from=99n to=102n
.meas tran quiet_p32 avg v(power) from=101.4n to=101.9n
* p33: 010 to 101
.meas tran energy_p33_vpwr integ v(power_vpwr) from=101.9n to=104.9n
.meas tran drive_p33_a integ v(drive_a) from=102n to=105n
.meas tran drive_p33_cin integ v(drive_cin) from=102n to=105n
.meas tran quiet_p33 avg v(power) from=104.4n to=104.9n
* p34: 101 to 010
.meas tran energy_p34_vpwr integ v(power_vpwr) from=104.9n to=107.9n
.meas tran drive_p34_b integ v(drive_b) from=105n to=123n
.meas tran quiet_p34 avg v(power) from=107.4n to=107.9n
* p35: 010 to 110
.meas tran energy_p35_vpwr integ v(power_vpwr) from=107.9n to=110.9n
.meas tran drive_p35_a integ v(drive_a) from=108n to=111n
.meas tran quiet_p35 avg v(power) from=110.4n to=110.9n
* p36: 110 to 010
.meas tran energy_p36_vpwr integ v(power_vpwr) from=110.9n to=113.9n
.meas tran quiet_p36 avg v(power) from=113.4n to=113.9n
* p37: 010 to 111
.meas tran energy_p37_vpwr integ v(power_vpwr) from=113.9n to=116.9n
.meas tran drive_p37_a integ v(drive_a) from=114n to=117n
.meas tran drive_p37_cin integ v(drive_cin) from=114n to=123n
.meas tran quiet_p37 avg v(power) from=116.4n to=116.9n
* p38: 111 to 011
.meas tran energy_p38_vpwr integ v(power_vpwr) from=116.9n to=119.9n
.meas tran quiet_p38 avg v(power) from=119.4n to=119.9n
* p39: 011 to 011
.meas tran energy_p39_vpwr integ v(power_vpwr) from=119.9n to=122.9n
.meas tran quiet_p39 avg v(power) from=122.4n to=122.9n
* p40: 011 to 100
.meas tran energy_p40_vpwr integ v(power_vpwr) from=122.9n to=125.9n
.meas tran drive_p40_a integ v(drive_a) from=123n to=126n
.meas tran quiet_p40 avg v(power) from=125.4n to=125.9n
* p41: 100 to 011
.meas tran energy_p41_vpwr integ v(power_vpwr) from=125.9n to=128.9n
.meas tran drive_p41_b integ v(drive_b) from=126n to=129n
.meas tran drive_p41_cin integ v(drive_cin) from=126n to=135n
.meas tran quiet_p41 avg v(power) from=128.4n to=128.9n
* p42: 011 to 101
.meas tran energy_p42_vpwr integ v(power_vpwr) from=128.9n to=131.9n
.meas tran drive_p42_a integ v(drive_a) from=129n to=132n
.meas tran quiet_p42 avg v(power) from=131.4n to=131.9n
* p43: 101 to 011
.meas tran energy_p43_vpwr integ v(power_vpwr) from=131.9n to=134.9n
.meas tran drive_p43_b integ v(drive_b) from=132n to=144n
.meas tran quiet_p43 avg v(power) from=134.4n to=134.9n
* p44: 011 to 110
.meas tran energy_p44_vpwr integ v(power_vpwr) from=134.9n to=137.9n
.meas tran drive_p44_a integ v(drive_a) from=135n to=138n
.meas tran quiet_p44 avg v(power) from=137.4n to=137.9n
* p45: 110 to 011
.meas tran energy_p45_vpwr integ v(power_vpwr) from=137.9n to=140.9n
.meas tran drive_p45_cin integ v(drive_cin) from=138n to=144n
.meas tran quiet_p45 avg v(power) from=140.4n to=140.9n
* p46: 011 to 111
.meas tran energy_p46_vpwr integ v(power_vpwr) from=140.9n to=143.9n
.meas tran drive_p46_a integ v(drive_a) from=141n to=192n
.meas tran quiet_p46 avg v(power) from=143.4n to=143.9n
* p47: 111 to 100
.meas tran energy_p47_vpwr integ v(power_vpwr) from=143.9n to=146.9n
.meas tran quiet_p47 avg v(power) from=146.4n to=146.9n
* p48: 100 to 100
.meas tran energy_p48_vpwr integ v(power_vpwr) from=146.9n to=149.9n
.meas tran quiet_p48 avg v(power) from=149.4n to=149.9n
* p49: 100 to 101
.meas tran energy_p49_vpwr integ v(power_vpwr) from=149.9n to=152.9n
.meas tran drive_p49_cin integ v(drive_cin) from=150n to=153n
.meas tran quiet_p49 avg v(power) from=152.4n to=152.9n
* p50: 101 to 100
.meas tran energy_p50_vpwr integ v(power_vpwr) from=152.9n to=155.9n
.meas tran quiet_p50 avg v(power) from=155.4n to=155.9n
* p51: 100 to 110
.meas tran energy_p51_vpwr integ v(power_vpwr) from=155.9n to=158.9n
.meas tran drive_p51_b integ v(drive_b) from=156n to=159n
.meas tran quiet_p51 avg v(power) from=158.4n to=158.9n
* p52: 110 to 100
.meas tran energy_p52_vpwr integ v(power_vpwr) from=158.9n to=161.9n
.meas tran quiet_p52 avg v(power) from=161.4n to=161.9n
* p53: 100 to 111
.meas tran energy_p53_vpwr integ v(power_vpwr) from=161.9n to=164.9n
.meas tran drive_p53_b integ v(drive_b) from=162n to=165n
.meas tran drive_p53_cin integ v(drive_cin) from=162n to=171n
.meas tran quiet_p53 avg v(power) from=164.4n to=164.9n
* p54: 111 to 101
.meas tran energy_p54_vpwr integ v(power_vpwr) from=164.9n to=167.9n
.meas tran quiet_p54 avg v(power) from=167.4n to=167.9n
* p55: 101 to 101
.meas tran energy_p55_vpwr integ v(power_vpwr) from=167.9n to=170.9n
.meas tran quiet_p55 avg v(power) from=170.4n to=170.9n
* p56: 101 to 110
.meas tran energy_p56_vpwr integ v(power_vpwr) from=170.9n to=173.9n
.meas tran drive_p56_b integ v(drive_b) from=171n to=174n
.meas tran quiet_p56 avg v(power) from=173.4n to=173.9n
* p57: 110 to 101
.meas tran energy_p57_vpwr integ v(power_vpwr) from=173.9n to=176.9n
.meas tran drive_p57_cin integ v(drive_cin) from=174n to=180n
.meas tran quiet_p57 avg v(power) from=176.4n to=176.9n
* p58: 101 to 111
.meas tran energy_p58_vpwr integ v(power_vpwr) from=176.9n to=179.9n
.meas tran drive_p58_b integ v(drive_b) from=177n to=192n
.meas tran quiet_p58 avg v(power) from=179.4n to=179.9n
* p59: 111 to 110
.meas tran energy_p59_vpwr integ v(power_vpwr) from=179.9n to=182.9n
.meas tran quiet_p59 avg v(power) from=182.4n to=182.9n
* p60: 110 to 110
.meas tran energy_p60_vpwr integ v(power_vpwr) from=182.9n to=185.9n
.meas tran quiet_p60 avg v(power) from=185.4n to=185.9n
* p61: 110 to 111
.meas tran energy_p61_vpwr integ v(power_vpwr) from=185.9n to=188.9n
.meas tran drive_p61_cin integ v(drive_cin) from=186n to=192n
.meas tran quiet_p61 avg v(power) from=188.4n to=188.9n
* p62: 111 to 111
.meas tran energy_p62_vpwr integ v(power_vpwr) from=188.9n to=191.9n
.meas tran quiet_p62 avg v(power) from=191.4n to=191.9n
* p63: 111 to 000
.meas tran energy_p63_vpwr integ v(power_vpwr) from=191.9n to=194.9n
.meas tran quiet_p63 avg v(power) from=194.4n to=194.9n
Va a 0 PWL(0 0 24n 0 24.16666667n 1.8 27n 1.8 27.16666667n 0 30n 0 30.16666667n 1.8 33n 1.8 33.16666667n 0 36n 0 36.16666667n 1.8 39n 1.8 39.16666667n 0 42n 0 42.16666667n 1.8 45n 1.8 45.16666667n 0 63n 0 63.16666667n 1.8 66n 1.8 66.16666667n 0 69n 0 69.16666667n 1.8 72n 1.8 72.16666667n 0 75n 0 75.16666667n 1.8 78n 1.8 78.16666667n 0 81n 0 81.16666667n 1.8 84n 1.8 84.16666667n 0 96n 0 96.16666667n 1.8 99n 1.8 99.16666667n 0 102n 0 102.1666667n 1.8 105n 1.8 105.1666667n 0 108n 0 108.1666667n 1.8 111n 1.8 111.1666667n 0 114n 0 114.1666667n 1.8 117n 1.8 117.1666667n 0 123n 0 123.1666667n 1.8 126n 1.8 126.1666667n 0 129n 0 129.1666667n 1.8 132n 1.8 132.1666667n 0 135n 0 135.1666667n 1.8 138n 1.8 138.1666667n 0 141n 0 141.1666667n 1.8 192n 1.8 192.1666667n 0)
Vb b 0 PWL(0 0 12n 0 12.16666667n 1.8 15n 1.8 15.16666667n 0 18n 0 18.16666667n 1.8 21n 1.8 21.16666667n 0 36n 0 36.16666667n 1.8 39n 1.8 39.16666667n 0 42n 0 42.16666667n 1.8 45n 1.8 45.16666667n 0 51n 0 51.16666667n 1.8 54n 1.8 54.16666667n 0 57n 0 57.16666667n 1.8 60n 1.8 60.16666667n 0 75n 0 75.16666667n 1.8 78n 1.8 78.16666667n 0 81n 0 81.16666667n 1.8 96n 1.8 96.16666667n 0 99n 0 99.16666667n 1.8 102n 1.8 102.1666667n 0 105n 0 105.1666667n 1.8 123n 1.8 123.1666667n 0 126n 0 126.1666667n 1.8 129n 1.8 129.1666667n 0 132n 0 132.1666667n 1.8 144n 1.8 144.1666667n 0 156n 0 156.1666667n 1.8 159n 1.8 159.1666667n 0 162n 0 162.1666667n 1.8 165n 1.8 165.1666667n 0 171n 0 171.1666667n 1.8 174n 1.8 174.1666667n 0 177n 0 177.1666667n 1.8 192n 1.8 192.1666667n 0)
Vcin cin 0 PWL(0 0 6n 0 6.166666667n 1.8 9n 1.8 9.166666667n 0 18n 0 18.16666667n 1.8 21n 1.8 21.16666667n 0 30n 0 30.16666667n 1.8 33n 1.8 33.16666667n 0 42n 0 42.16666667n 1.8 51n 1.8 51.16666667n 0 54n 0 54.16666667n 1.8 63n 1.8 63.16666667n 0 66n 0 66.16666667n 1.8 75n 1.8 75.16666667n 0 78n 0 78.16666667n 1.8 84n 1.8 84.16666667n 0 90n 0 90.16666667n 1.8 93n 1.8 93.16666667n 0 102n 0 102.1666667n 1.8 105n 1.8 105.1666667n 0 114n 0 114.1666667n 1.8 123n 1.8 123.1666667n 0 126n 0 126.1666667n 1.8 135n 1.8 135.1666667n 0 138n 0 138.1666667n 1.8 144n 1.8 144.1666667n 0 150n 0 150.1666667n 1.8 153n 1.8 153.1666667n 0 162n 0 162.1666667n 1.8 171n 1.8 171.1666667n 0 174n 0 174.1666667n 1.8 180n 1.8 180.1666667n 0 186n 0 186.1666667n 1.8 192n 1.8 192.1666667n 0)
.tran 10p 195n
.end
