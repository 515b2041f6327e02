* a two-input NAND of the PDK's devices, with its ports in another order than its topology's
.subckt omdcvs_nand2_1 Y B VGND
+ VNB A VPWR VPB
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.17 pd=1.82 as=0.09 ps=0.93 w=0.65 l=0.15
X1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.09 pd=0.93 as=0.17 ps=1.82 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VGND 0.5f
.ends omdcvs_nand2_1
