fill: capacitance between the rails with the well ports left open

* The filler draws no device. The figure is the load that it adds between the
* supplies, through the rails' coupling and the floating well and substrate,
* and it fails both for a short between the rails and for missing rail metal.
Vrail vpwr 0 pwl(0 0 1n {vdd})
Xfill vpwr 0 vpb vnb omdcvs_fill
Rwell vpb 0 1e12
Rsubstrate vnb 0 1e12

.tran 1p 2n
.meas tran charge integ i(Vrail) from=0 to=2n
.meas tran rail_capacitance param='-charge / vdd * 1e15'
.end
