cell ilde_fill_4
class spacer

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell
