* a cell without CIN
.subckt sky130_fd_sc_hd__fa_1 A B VGND VNB VPB VPWR COUT SUM
.ends sky130_fd_sc_hd__fa_1
