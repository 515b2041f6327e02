* a netlist of another cell only
.subckt omdcvs_inv_1 A Y VPWR VGND VPB VNB
R0 A Y 1k
.ends omdcvs_inv_1
