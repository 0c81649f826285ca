magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 130 1058
<< psubdiff >>
rect 29 63 63 89
rect 29 123 63 149
<< nsubdiff >>
rect 29 871 63 897
rect 29 931 63 957
<< psubdiffcont >>
rect 29 89 63 123
<< nsubdiffcont >>
rect 29 897 63 931
<< locali >>
rect 0 -17 92 17
rect 17 17 75 139
rect 17 881 75 1003
rect 0 1003 92 1037
<< viali >>
rect 29 -17 63 17
rect 29 1003 63 1037
<< metal1 >>
rect 0 -66 92 66
rect 0 954 92 1086
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 29 1003 63 1037 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1020
string LEFclass CORE WELLTAP
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 92 38 0 174 92 476 0 846 92 982
string MASKHINTS_PSDM 0 38 92 174 0 476 92 846 0 982 92 1058
<< end >>
