* omdcvs schematics, written by omdcvs::cdl from the sizing table and topology

.SUBCKT omdcvs_inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
.ENDS omdcvs_inv_1

.SUBCKT omdcvs_tap VPWR VGND VPB VNB
*.PININFO VPWR:B VGND:B VPB:B VNB:B
.ENDS omdcvs_tap

.SUBCKT omdcvs_fill VPWR VGND VPB VNB
*.PININFO VPWR:B VGND:B VPB:B VNB:B
.ENDS omdcvs_fill
