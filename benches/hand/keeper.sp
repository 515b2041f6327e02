fa_1 keeper against one path, on the schematic, at tt_027C
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include lib/cdl/omdcvs.cdl
.temp 27

* SUM is held at 0 V, so the keeper of NS is fully on, and the path
* A & B & CIN is closed with EN high
VPWR vpwr 0 1.8
VEN en 0 1.8
VA a 0 1.8
VB b 0 1.8
VCIN cin 0 1.8
VA_N a_n 0 0
VB_N b_n 0 0
VCIN_N cin_n 0 0
VSUM sum 0 0
Xfa a a_n b b_n cin cin_n en sum sum_n cout cout_n vpwr 0 vpwr 0 omdcvs_fa_1

.control
op
let node = v(xfa.ns)
print node
.endc
.end
