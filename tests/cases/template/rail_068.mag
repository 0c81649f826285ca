magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 222 1058
<< pwell >>
rect 29 34 63 68
<< ndiffusion >>
rect 120 120 157 240
<< poly >>
rect 21 300 51 700
<< locali >>
rect 0 -17 184 17
rect 129 425 163 459
rect 0 1003 184 1037
<< metal1 >>
rect 0 -68 184 68
rect 0 954 184 1086
<< labels >>
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel locali s 129 425 163 459 0 FreeSans 200 0 0 0 A
port 2 nsew signal input
flabel metal1 s 29 1003 63 1037 0 FreeSans 200 0 0 0 VPWR
port 3 nsew power bidirectional abutment
flabel pwell s 29 34 63 68 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 952 63 986 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 184 1020
string LEFclass CORE
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 184 476
string MASKHINTS_PSDM 0 476 184 1058
<< end >>
