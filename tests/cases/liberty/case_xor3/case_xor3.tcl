cell case_xor3
class core

pin A input
pin B input
pin C input
pin Y output

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell

function Y {A ^ B ^ C}
