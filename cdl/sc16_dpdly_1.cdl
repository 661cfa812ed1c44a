* sc16_dpdly_1 evaluate-chain stage: sc16_dpfa_1 tied to A B CI = 1 1 0,
* carry on E, sum on its own carry rail CO_T, output the sum rail S_F
.INCLUDE sc16_dpfa_1.cdl
.SUBCKT sc16_dpdly_1 E Z VGND VNB VPB VPWR
*.PININFO E:I Z:O VGND:I VNB:I VPB:I VPWR:I
XADD VPWR VGND VPWR VGND VGND VPWR E CO_T CO_T CO_F S_T Z VGND VNB VPB VPWR sc16_dpfa_1
.ENDS sc16_dpdly_1
