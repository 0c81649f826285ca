.SUBCKT ilde_tap_1 VGND VPWR
.ENDS
