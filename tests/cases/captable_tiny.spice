* two rail pairs for tests/captable.test, values worked by hand there
.subckt captable_tiny IN_T IN_F OUT_T OUT_F VPWR VGND VPB VNB
XN1 n_t IN_T VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0
+ w=0.5 l=0.15
XN2 n_f IN_F VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.0 as=0.1 ps=1.0 w=0.5 l=0.15
XP1 OUT_T IN_T VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1 l=0.15
XP2 OUT_F IN_F VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.0 as=0.2 ps=2.0 w=1 l=0.15
Cw0 n_t VGND 1e-15
Cw1 n_t n_f 0.5f
Cw2 n_f VGND 1.2e-15
Cw3 OUT_T OUT_F 3e-16
Cw4 IN_T VPWR 2.2e-16
.ends captable_tiny
