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
<< viali >>
rect 29 -17 63 17
rect 29 1003 63 1037
<< metal1 >>
rect 0 -66 92 66
rect 0 954 92 1086
<< labels >>
flabel metal1 s 29 -1