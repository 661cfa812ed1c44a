* sc16_dpand2_1 dual-rail precharge AND
.SUBCKT sc16_dpand2_1 A_T A_F B_T B_F E X_T X_F VGND VNB VPB VPWR
*.PININFO A_T:I A_F:I B_T:I B_F:I E:I X_T:O X_F:O VGND:I VNB:I VPB:I VPWR:I

* feet, both on one node, and B level
XMFT xfoot E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMFF xfoot E VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB1 n1 B_T xfoot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB0 n0 B_F xfoot VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* A level: n1 when B is 1, n0 when B is 0
XMA1T dx_t A_T n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA1F dx_f A_F n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA0T dx_f A_T n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA0F dx_f A_F n0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* complement nodes, each on the other side from n1 and n0
XMC1T dx_f A_T m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC1F dx_t A_F m1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC0T dx_t A_T m0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMC0F dx_t A_F m0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* off devices on the complement nodes, matching the B devices of n1 and n0
XMD1 m1 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMD0 m0 VGND VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* internal precharge
XMIN1 n1 E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIN0 n0 E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIM1 m1 E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMIM0 m0 E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* precharge, outputs and keepers
XMPT dx_t E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPF dx_f E VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMOTP X_T dx_t VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMOTN X_T dx_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMOFP X_F dx_f VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMOFN X_F dx_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKT dx_t X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1
XMKF dx_f X_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1
.ENDS sc16_dpand2_1
