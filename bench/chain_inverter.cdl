* Stand-in for sc16_inv_2 in the chain bench, sized as sky130_fd_sc_hd__inv_2
.SUBCKT sc16_chain_inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS sc16_chain_inv
