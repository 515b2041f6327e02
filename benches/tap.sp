tap: capacitance between the rails with the well ports left open

* The well and substrate junction appears between VPWR and VGND only when
* the tap ties the nwell to VPWR and the substrate to VGND, so a missing tie
* drops this figure to the rails' own coupling.
Vrail vpwr 0 pwl(0 0 1n {vdd})
Xtap vpwr 0 vpb vnb omdcvs_tap
Rwell vpb 0 1e12
Rsubstrate vnb 0 1e12

.tran 1p 2n
.meas tran charge integ i(Vrail) from=0 to=2n
.meas tran rail_capacitance param='-charge / vdd * 1e15'
.end
