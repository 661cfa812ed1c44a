# sc16_inv_2: static inverter for the evaluate lines
dict create \
    name sc16_inv_2 \
    kind static \
    pairs {} \
    clocks {} \
    inputs {A} \
    outputs {
        Y {function "!A"}
    } \
    loads {0.002 0.005 0.01 0.05 0.12} \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
