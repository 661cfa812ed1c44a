# sc16_dpfa_1: dual-rail precharge full adder, carry on EC, sum on ES
dict create \
    name sc16_dpfa_1 \
    kind precharge \
    pairs {A {A_T A_F} B {B_T B_F} CI {CI_T CI_F}} \
    clocks {EC ES} \
    outputs {
        CO_T {clock EC function "(B_T & CI_T & (A_T | A_F)) | (A_T & ((B_T & CI_F) | (B_F & CI_T)))"}
        CO_F {clock EC function "(B_F & CI_F & (A_T | A_F)) | (A_F & ((B_T & CI_F) | (B_F & CI_T)))"}
        S_T  {clock ES function "(A_T & ((B_T & CI_T) | (B_F & CI_F))) | (A_F & ((B_T & CI_F) | (B_F & CI_T)))"}
        S_F  {clock ES function "(A_F & ((B_T & CI_T) | (B_F & CI_F))) | (A_T & ((B_T & CI_F) | (B_F & CI_T)))"}
    } \
    bench {
        energy {
            evaluate {EC 2.0 ES 2.6}
            late {A B CI}
            reference {cell sky130_fd_sc_hd__fa_1 name fa1 pins {A A B B CI CIN CO COUT S SUM}}
        }
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
