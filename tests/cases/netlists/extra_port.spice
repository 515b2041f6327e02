* the NAND with a port TEST that its topology lacks
.subckt omdcvs_nand2_1 Y B VGND VNB A VPWR VPB TEST
R0 Y B 1k
.ends omdcvs_nand2_1
