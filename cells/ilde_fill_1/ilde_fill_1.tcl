cell ilde_fill_1
class spacer

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell
