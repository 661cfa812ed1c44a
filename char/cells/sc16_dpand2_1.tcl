# sc16_dpand2_1: dual-rail precharge AND, evaluated by E
dict create \
    name sc16_dpand2_1 \
    kind precharge \
    pairs {A {A_T A_F} B {B_T B_F}} \
    clocks {E} \
    outputs {
        X_T {clock E function "A_T & B_T"}
        X_F {clock E function "(A_F & (B_T | B_F)) | (A_T & B_F)"}
    } \
    bench {
        energy {
            evaluate {E 2.0}
            late {A B}
            reference {cell sky130_fd_sc_hd__and2_1 name and2_1 pins {A A B B X X}}
        }
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
