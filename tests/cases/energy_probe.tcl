# sc16_probe_1: two-pair description without a bench entry, for the energy bench's tests
dict create \
    name sc16_probe_1 \
    kind precharge \
    pairs {A {A_T A_F} B {B_T B_F}} \
    clocks {E} \
    outputs {
        X_T {clock E function "A_T & B_T"}
        X_F {clock E function "A_F | B_F"}
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
