* sc16_dpand2_1, extracted by Magic
.subckt sc16_dpand2_1 A_T A_F B_T B_F E X_T X_F VGND VNB VPB VPWR
X0 m0 A_T dx_t VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X1 m1 VGND VGND VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.1885 ps=1.88 w=0.65 l=0.15
X2 dx_t A_F m1 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X3 n1 A_T dx_t VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.10725 ps=0.98 w=0.65 l=0.15
X4 X_F dx_f VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X5 VPWR X_F dx_f VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1865 pd=1.385 as=0.16905 ps=1.28 w=0.84 l=1
X6 X_F dx_f VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.31 pd=2.62 as=0.1865 ps=1.385 w=1 l=0.15
X7 dx_f A_T m1 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.1885 ps=1.88 w=0.65 l=0.15
X8 n1 A_F dx_f VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X9 VPWR E dx_t VPB sky130_fd_pr__pfet_01v8 ad=0.0756 pd=0.78 as=0.16905 ps=1.28 w=0.42 l=0.15
X10 n1 E VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X11 dx_t X_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.16905 pd=1.28 as=0.1865 ps=1.385 w=0.84 l=1
X12 m1 E VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.1197 pd=1.41 as=0.0756 ps=0.78 w=0.42 l=0.15
X13 xfoot B_T n1 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X14 VGND E xfoot VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X15 xfoot E VGND VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X16 n0 B_F xfoot VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X17 n0 A_F dx_f VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.10725 ps=0.98 w=0.65 l=0.15
X18 dx_f A_T n0 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.10725 ps=0.98 w=0.65 l=0.15
X19 VPWR E n0 VPB sky130_fd_pr__pfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X20 VPWR E m0 VPB sky130_fd_pr__pfet_01v8 ad=0.0756 pd=0.78 as=0.1197 ps=1.41 w=0.42 l=0.15
X21 dx_f E VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.16905 pd=1.28 as=0.0756 ps=0.78 w=0.42 l=0.15
X22 VGND dx_t X_T VNB sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 w=0.42 l=0.15
X23 VPWR dx_t X_T VPB sky130_fd_pr__pfet_01v8 ad=0.1865 pd=1.385 as=0.31 ps=2.62 w=1 l=0.15
X24 dx_t A_F m0 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.1885 ps=1.88 w=0.65 l=0.15
X25 VGND VGND m0 VNB sky130_fd_pr__nfet_01v8 ad=0.1885 pd=1.88 as=0.10725 ps=0.98 w=0.65 l=0.15
Cw0 A_F A_T 1.5963e-15
Cw1 A_F B_F 6.949e-17
Cw2 A_F B_T 3.4608e-16
Cw3 A_F E 2.456e-16
Cw4 A_F VGND 3.464e-17
Cw5 A_F VNB 5.8111e-16
Cw6 A_F VPB 4.3664e-16
Cw7 A_F VPWR 8.25e-18
Cw8 A_F X_F 1.971e-17
Cw9 A_F X_T 8.12e-17
Cw10 A_F dx_f 1.0258e-16
Cw11 A_F dx_t 9.123e-17
Cw12 A_F m0 7.498e-17
Cw13 A_F m1 9.029e-17
Cw14 A_F n0 7.314e-17
Cw15 A_F n1 6.029e-17
Cw16 A_T B_F 3.4664e-16
Cw17 A_T B_T 1.1477e-16
Cw18 A_T E 2.2652e-16
Cw19 A_T VGND 3.575e-17
Cw20 A_T VNB 5.7787e-16
Cw21 A_T VPB 4.4113e-16
Cw22 A_T VPWR 2.948e-17
Cw23 A_T X_F 8.119e-17
Cw24 A_T X_T 1.97e-17
Cw25 A_T dx_f 1.2559e-16
Cw26 A_T dx_t 6.445e-17
Cw27 A_T m0 7.224e-17
Cw28 A_T m1 9.548e-17
Cw29 A_T n0 1.1136e-16
Cw30 A_T n1 1.0238e-16
Cw31 B_F B_T 1.05317e-15
Cw32 B_F E 9.61e-17
Cw33 B_F VGND 7.8e-17
Cw34 B_F VNB 3.3009e-16
Cw35 B_F VPB 1.397e-17
Cw36 B_F VPWR 2.24e-18
Cw37 B_F X_F 3.216e-17
Cw38 B_F X_T 1.912e-17
Cw39 B_F dx_f 1.1405e-16
Cw40 B_F dx_t 5.499e-17
Cw41 B_F m0 7.253e-17
Cw42 B_F m1 5.695e-17
Cw43 B_F n0 8.568e-17
Cw44 B_F n1 3.871e-17
Cw45 B_F xfoot 6.993e-17
Cw46 B_T E 8.812e-17
Cw47 B_T VGND 7.878e-17
Cw48 B_T VNB 3.1849e-16
Cw49 B_T VPB 1.366e-17
Cw50 B_T VPWR 2.23e-18
Cw51 B_T X_F 1.911e-17
Cw52 B_T X_T 3.215e-17
Cw53 B_T dx_f 1.3912e-16
Cw54 B_T dx_t 7.895e-17
Cw55 B_T m0 4.55e-17
Cw56 B_T m1 8.839e-17
Cw57 B_T n0 8.524e-17
Cw58 B_T n1 1.204e-16
Cw59 B_T xfoot 5.27e-17
Cw60 E VGND 2.721e-17
Cw61 E VNB 2.5465e-16
Cw62 E VPB 9.4369e-16
Cw63 E VPWR 2.386e-16
Cw64 E X_F 1.812e-17
Cw65 E X_T 1.812e-17
Cw66 E dx_f 4.609e-17
Cw67 E dx_t 1.958e-17
Cw68 E m0 8.677e-17
Cw69 E m1 8.96e-17
Cw70 E n0 9.462e-17
Cw71 E n1 8.709e-17
Cw72 E xfoot 4.305e-17
Cw73 VGND VNB 1.90053e-15
Cw74 VGND VPB 8.17e-18
Cw75 VGND VPWR 1.156e-17
Cw76 VGND X_F 4.891e-17
Cw77 VGND X_T 4.891e-17
Cw78 VGND dx_f 2.17e-16
Cw79 VGND dx_t 7.585e-16
Cw80 VGND m0 7.55e-17
Cw81 VGND m1 7.949e-17
Cw82 VGND n0 2.135e-17
Cw83 VGND n1 2.135e-17
Cw84 VGND xfoot 1.3122e-16
Cw85 VNB VPB 4.46976e-15
Cw86 VNB VPWR 1.11535e-15
Cw87 VNB X_F 2.5957e-16
Cw88 VNB X_T 2.5957e-16
Cw89 VNB dx_f 4.6808e-16
Cw90 VNB dx_t 4.7921e-16
Cw91 VNB m0 6.395e-17
Cw92 VNB m1 6.9e-17
Cw93 VNB n0 5.152e-17
Cw94 VNB n1 5.029e-17
Cw95 VNB xfoot 2.434e-17
Cw96 VPB VPWR 6.5069e-16
Cw97 VPB X_F 2.1772e-16
Cw98 VPB X_T 2.1772e-16
Cw99 VPB dx_f 2.4393e-16
Cw100 VPB dx_t 2.1553e-16
Cw101 VPB m0 7.925e-17
Cw102 VPB m1 5.419e-17
Cw103 VPB n0 1.0441e-16
Cw104 VPB n1 1.1208e-16
Cw105 VPWR X_F 2.205e-16
Cw106 VPWR X_T 2.205e-16
Cw107 VPWR dx_f 1.5609e-16
Cw108 VPWR dx_t 1.4231e-16
Cw109 VPWR m0 2.3441e-16
Cw110 VPWR m1 1.0326e-16
Cw111 VPWR n0 2.0694e-16
Cw112 VPWR n1 2.679e-16
Cw113 X_F dx_f 2.354e-16
Cw114 X_F m0 6.31e-18
Cw115 X_T dx_t 2.3726e-16
Cw116 X_T n1 2.54e-18
Cw117 dx_f dx_t 5.0043e-16
Cw118 dx_f m0 2.4851e-16
Cw119 dx_f m1 3.8787e-16
Cw120 dx_f n0 1.659e-16
Cw121 dx_f n1 4.2092e-16
Cw122 dx_f xfoot 4.316e-17
Cw123 dx_t m0 1.0047e-16
Cw124 dx_t m1 4.4676e-16
Cw125 dx_t n0 2.512e-17
Cw126 dx_t n1 7.228e-17
Cw127 dx_t xfoot 2.632e-17
Cw128 m0 n0 3.1882e-16
Cw129 m1 n1 6.2884e-16
Cw130 n0 n1 6.25e-17
Cw131 n0 xfoot 6.574e-17
Cw132 n1 xfoot 6.574e-17
.ends sc16_dpand2_1
