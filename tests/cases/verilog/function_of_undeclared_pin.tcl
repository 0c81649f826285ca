cell ilde_ha_1
class core

pin A input
pin B input
pin SUM output
pin COUT output

supply VPWR power
supply VGND ground
supply VPB nwell
supply VNB pwell

function SUM {A ^ B}
function COUT {A & B}
function CARRY {A & B}
