inv_1 hand check of one delay and one energy at tt_027C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/omdcvs_inv_1.spice
.temp 27

* a ramp of 0.1 ns from 20 % to 80 % takes 0.1667 ns end to end
VPWR VPWR 0 1.8
VGND VGND 0 0
VPB VPB 0 1.8
VNB VNB 0 0
VA A 0 PWL(0 0 1n 0 1.1667n 1.8 4n 1.8 4.1667n 0)
CY Y 0 6f
X1 A Y VPWR VGND VPB VNB omdcvs_inv_1

.control
tran 1p 7n
meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran rise_charge integ i(VPWR) from=3.95n to=7n
meas tran quiet_current avg i(VPWR) from=3.5n to=3.9n
let rise_energy = -(rise_charge - quiet_current * 3.05e-9) * 1.8
let load_energy = 6e-15 * 1.8 * 1.8
print fall_delay rise_delay rise_energy load_energy
.endc
.end
