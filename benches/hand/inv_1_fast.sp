inv_1 hand check of the transitions at the fastest point of the grid at tt_027C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/omdcvs_inv_1.spice
.temp 27

* a ramp of 0.02 ns from 20 % to 80 % takes 0.0333 ns end to end, into
* 2 fF, at a fixed step of 0.1 ps
VPWR VPWR 0 1.8
VGND VGND 0 0
VPB VPB 0 1.8
VNB VNB 0 0
VA A 0 PWL(0 0 1n 0 1.0333n 1.8 4n 1.8 4.0333n 0)
CY Y 0 2f
X1 A Y VPWR VGND VPB VNB omdcvs_inv_1

.control
tran 0.1p 7n 0 0.1p
meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1
meas tran fall_transition trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1
meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1
meas tran rise_transition trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1
print fall_delay fall_transition rise_delay rise_transition
.endc
.end
