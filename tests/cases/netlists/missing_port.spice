* the NAND without its port VNB
.subckt omdcvs_nand2_1 Y B VGND A VPWR VPB
R0 Y B 1k
.ends omdcvs_nand2_1
