magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 222 1058
<< poly >>
rect 21 300 51 700
<< locali >>
rect 0 -17 184 17
rect 0 1003 184 1037
<< metal1 >>
rect 0 -66 184 66
rect 0 954 184 1086
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 1003 63 1037 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 184 1020
string LEFclass CORE WELLTAP
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 184 38 0 174 184 476 0 846 184 982
string MASKHINTS_PSDM 0 38 184 174 0 476 184 846 0 982 184 1058
<< end >>
