cell case_inv
class core

pin A input
pin Y output

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell

function Y {!A}
