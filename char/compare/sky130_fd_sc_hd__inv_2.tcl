# sky130_fd_sc_hd__inv_2, the kit's inverter, for comparison runs
dict create \
    name sky130_fd_sc_hd__inv_2 \
    kind static \
    pairs {} \
    clocks {} \
    inputs {A} \
    outputs {
        Y {function "!A"}
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
