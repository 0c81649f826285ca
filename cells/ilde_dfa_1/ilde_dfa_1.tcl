cell ilde_dfa_1
class core

pin A input
pin A_N input
pin B input
pin B_N input
pin CIN input
pin CIN_N input
pin CLK input
pin SUM output
pin SUM_N output
pin COUT output
pin COUT_N output

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell

# every output is low while CLK is low, and each function is the pull-down
# tree that sets its rail while CLK is high
precharge CLK
legal {A A_N} {B B_N} {CIN CIN_N}

function SUM {(A & B_N & CIN_N) | (A_N & B & CIN_N) | (A_N & B_N & CIN) | (A & B & CIN)}
function SUM_N {(A_N & B_N & CIN_N) | (A & B & CIN_N) | (A & B_N & CIN) | (A_N & B & CIN)}
function COUT {(A & B) | (A & CIN) | (B & CIN)}
function COUT_N {(A_N & B_N) | (A_N & CIN_N) | (B_N & CIN_N)}
