# stand-in of ilde_cmp42_1 for the characteriser's budget: two ilde_fa_1 in
# the compressor's chain, measured before the compressor is drawn
cell cmp42_standin
class core

pin X1 input
pin X2 input
pin X3 input
pin X4 input
pin CIN input
pin SUM output
pin CARRY output
pin COUT output

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell

function COUT {(X2 & X3) | (X2 & X4) | (X3 & X4)}
function SUM {X1 ^ X2 ^ X3 ^ X4 ^ CIN}
function CARRY {(X1 & (X2 ^ X3 ^ X4)) | (X1 & CIN) | ((X2 ^ X3 ^ X4) & CIN)}
