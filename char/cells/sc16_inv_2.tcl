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
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
