* sc16_dpfa_1 base network with one foot per rail side, the schematic of the first layout
.SUBCKT sc16_dpfa_1 A_T A_F B_T B_F CI_T CI_F EC ES CO_T CO_F S_T S_F VGND VNB VPB VPWR
*.PININFO A_T:I A_F:I B_T:I B_F:I CI_T:I CI_F:I EC:I ES:I CO_T:O CO_F:O S_T:O S_F:O VGND:I VNB:I VPB:I VPWR:I

* carry feet and CI level, one foot for each rail side
XMCFT cfoot_t EC VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCFF cfoot_f EC VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCC1 cc1 CI_T cfoot_t VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCC0 cc0 CI_F cfoot_f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* carry B level
XMCB11 cx1 B_T cc1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCB10 cm B_F cc1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCB01 cm B_T cc0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCB00 cx0 B_F cc0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* carry A level
XMCA1T dco_t A_T cx1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCA1F dco_t A_F cx1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCAMT dco_t A_T cm VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCAMF dco_f A_F cm VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCA0T dco_f A_T cx0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMCA0F dco_f A_F cx0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* carry precharge, outputs and keepers
XMCPT dco_t EC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCPF dco_f EC VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMCOTP CO_T dco_t VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMCOTN CO_T dco_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCOFP CO_F dco_f VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMCOFN CO_F dco_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCKT dco_t CO_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1
XMCKF dco_f CO_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1

* sum feet and CI level
XMSFT sfoot_t ES VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSFF sfoot_f ES VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSC1 sc1 CI_T sfoot_t VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSC0 sc0 CI_F sfoot_f VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* sum B level, sp0 when B equals CI
XMSB1T sp0 B_T sc1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSB1F sp1 B_F sc1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSB0T sp1 B_T sc0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSB0F sp0 B_F sc0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* sum A level
XMSA0T ds_t A_T sp0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSA0F ds_f A_F sp0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSA1T ds_f A_T sp1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMSA1F ds_t A_F sp1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* sum precharge, outputs and keepers
XMSPT ds_t ES VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSPF ds_f ES VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMSOTP S_T ds_t VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMSOTN S_T ds_t VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSOFP S_F ds_f VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMSOFN S_F ds_f VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSKT ds_t S_T VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1
XMSKF ds_f S_F VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1
.ENDS sc16_dpfa_1
