# sky130_fd_sc_hd__buf_2, the kit's buffer, for comparison runs
dict create \
    name sky130_fd_sc_hd__buf_2 \
    kind static \
    pairs {} \
    clocks {} \
    inputs {A} \
    outputs {
        X {function "A"}
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
