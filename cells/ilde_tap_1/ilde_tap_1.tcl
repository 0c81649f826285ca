cell ilde_tap_1
class welltap

# the wells are tied to the rails inside the cell, so they are no ports
supply VPWR power
supply VGND ground
