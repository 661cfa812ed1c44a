# sc16_dpdly_1: evaluate-chain stage, the adder tied to 1 1 0
dict create \
    name sc16_dpdly_1 \
    kind static \
    pairs {} \
    clocks {} \
    inputs {E} \
    outputs {
        Z {function "E"}
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
