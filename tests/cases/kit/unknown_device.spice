* a cell with a device that the hand check has no capacitances for
.subckt sky130_fd_sc_hd__fa_1 A B CIN VGND VNB VPB VPWR COUT SUM
X0 SUM A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.4 as=0.2 ps=1.6 w=0.5 l=0.2
.ends sky130_fd_sc_hd__fa_1
