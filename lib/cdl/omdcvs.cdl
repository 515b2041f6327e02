* omdcvs schematics, written by omdcvs::cdl from the sizing table and topology

.SUBCKT omdcvs_fa_1 A A_N B B_N CIN CIN_N EN SUM SUM_N COUT COUT_N VPWR VGND VPB VNB
*.PININFO A:I A_N:I B:I B_N:I CIN:I CIN_N:I EN:I SUM:O SUM_N:O COUT:O COUT_N:O VPWR:B VGND:B VPB:B VNB:B
XMSF1 FS EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSP1 NS EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSK1 NS SUM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.09 nf=1 m=1
XMSH1 NS SUM FS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSVN1 SUM NS VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSVP1 SUM NS VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMSVP1B SUM NS VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMSF2 FS EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSP2 NSN EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSK2 NSN SUM_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.09 nf=1 m=1
XMSH2 NSN SUM_N FS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSVN2 SUM_N NSN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMSVP2 SUM_N NSN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMSVP2B SUM_N NSN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMSA1 NS A SX0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSA2 NS A_N SX1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSA3 NSN A SX1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSA4 NSN A_N SX0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSB1 SX1 B SC0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSB2 SX1 B_N SC1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSB3 SX0 B SC1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSB4 SX0 B_N SC0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSC1 SC1 CIN FS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMSC2 SC0 CIN_N FS VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCF1 FC EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCP1 NC EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMCK1 NC COUT VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.09 nf=1 m=1
XMCH1 NC COUT FC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMCVN1 COUT NC VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMCVP1 COUT NC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMCVP1B COUT NC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMCF2 FC EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCP2 NCN EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMCK2 NCN COUT_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.09 nf=1 m=1
XMCH2 NCN COUT_N FC VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMCVN2 COUT_N NCN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMCVP2 COUT_N NCN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMCVP2B COUT_N NCN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMCA1 NC A CA VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCB1 CA B FC VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCC1 CA CIN FC VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCB2 NC B CB VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCC2 CB CIN FC VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCA2 NCN A_N CAN VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCB3 CAN B_N FC VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCC3 CAN CIN_N FC VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCB4 NCN B_N CBN VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
XMCC4 CBN CIN_N FC VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 m=1
.ENDS omdcvs_fa_1

.SUBCKT omdcvs_fill VPWR VGND VPB VNB
*.PININFO VPWR:B VGND:B VPB:B VNB:B
.ENDS omdcvs_fill

.SUBCKT omdcvs_hs_1 I I_N EN RESET AO VPWR VGND VPB VNB
*.PININFO I:I I_N:I EN:I RESET:I AO:O VPWR:B VGND:B VPB:B VNB:B
XMA1 NH VPWR HX VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMA2 HX VPWR HY VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMI HY I HF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMIN HY I_N HF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMF HF EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMP NH EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMK NH HB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.09 nf=1 m=1
XMH NH HB HF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMVN HB NH VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMVP HB NH VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMRN1 AO HB VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMRN2 AO RESET VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMRP1 HR RESET VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
XMRP2 AO HB HR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
.ENDS omdcvs_hs_1

.SUBCKT omdcvs_inv_1 A Y VPWR VGND VPB VNB
*.PININFO A:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 m=1
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 nf=1 m=1
.ENDS omdcvs_inv_1

.SUBCKT omdcvs_tap VPWR VGND VPB VNB
*.PININFO VPWR:B VGND:B VPB:B VNB:B
.ENDS omdcvs_tap
