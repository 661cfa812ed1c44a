# sky130_fd_sc_hd__and2_1, the kit's AND gate, for comparison runs
dict create \
    name sky130_fd_sc_hd__and2_1 \
    kind static \
    pairs {} \
    clocks {} \
    inputs {A B} \
    outputs {
        X {function "A & B"}
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
