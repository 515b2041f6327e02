* a cell whose ports run in another order than the bench's
.subckt sky130_fd_sc_hd__fa_1 VPWR SUM A VGND
+ B VNB CIN COUT VPB
X0 SUM A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.4 as=0.2 ps=1.6 w=0.5 l=0.2
Cw0 SUM VGND 1e-15
Cw1 SUM A 2f
.ends sky130_fd_sc_hd__fa_1
