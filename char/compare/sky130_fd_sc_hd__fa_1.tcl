# sky130_fd_sc_hd__fa_1, the kit's full adder, for comparison runs
dict create \
    name sky130_fd_sc_hd__fa_1 \
    kind static \
    pairs {} \
    clocks {} \
    inputs {A B CIN} \
    outputs {
        COUT {function "(A & B) | (A & CIN) | (B & CIN)"}
        SUM {function "A ^ B ^ CIN"}
    } \
    supplies {VPWR power VGND ground VPB nwell VNB pwell}
