magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 130 1058
<< pwell >>
rect 29 34 63 68
<< locali >>
rect 0 -17 92 17
rect 0 1003 92 1037
rect 41 500 51 600
<< viali >>
rect 29 -17 63 17
rect 29 1003 63 1037
<< metal1 >>
rect 0 -66 92 66
rect 0 954 92 1086
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell s 29 34 63 68 0 FreeSans 200 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell s 29 952 63 986 0 FreeSans 200 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 s 29 1003 63 1037 0 FreeSans 200 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1020
string LEFclass CORE SPACER
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 92 476
string MASKHINTS_PSDM 0 476 92 1058
<< end >>
