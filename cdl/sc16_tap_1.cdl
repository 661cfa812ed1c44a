* sc16_tap_1 well and substrate tap
.SUBCKT sc16_tap_1 VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS sc16_tap_1
