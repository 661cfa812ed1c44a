* sc16_inv_2 static inverter for the evaluate lines
.SUBCKT sc16_inv_2 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ENDS sc16_inv_2
