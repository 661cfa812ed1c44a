# sc16_tap_1: well and substrate tap, no logic
dict create \
    name sc16_tap_1 \
    kind tap \
    pairs {} \
    clocks {} \
    outputs {} \
    supplies {VPWR power VGND ground}
