magic
tech nokit
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 958 1058
<< pwell >>
rect 29 34 63 68
<< scnmos >>
rect 83 120 113 250
rect 169 120 199 250
rect 255 120 285 250
rect 445 120 475 250
rect 531 120 561 250
rect 617 120 647 250
rect 807 120 837 250
<< scpmos >>
rect 83 700 113 900
rect 169 700 199 900
rect 255 700 285 900
rect 445 700 475 900
rect 531 700 561 900
rect 617 700 647 900
rect 807 700 837 900
<< ndiff >>
rect 30 234 83 250
rect 30 200 38 234
rect 72 200 83 234
rect 30 166 83 200
rect 30 132 38 166
rect 72 132 83 166
rect 30 120 83 132
rect 113 234 169 250
rect 113 200 124 234
rect 158 200 169 234
rect 113 166 169 200
rect 113 132 124 166
rect 158 132 169 166
rect 113 120 169 132
rect 199 120 255 250
rect 285 234 338 250
rect 285 200 296 234
rect 330 200 338 234
rect 285 166 338 200
rect 285 132 296 166
rect 330 132 338 166
rect 285 120 338 132
rect 392 234 445 250
rect 392 200 400 234
rect 434 200 445 234
rect 392 166 445 200
rect 392 132 400 166
rect 434 132 445 166
rect 392 120 445 132
rect 475 234 531 250
rect 475 200 486 234
rect 520 200 531 234
rect 475 166 531 200
rect 475 132 486 166
rect 520 132 531 166
rect 475 120 531 132
rect 561 234 617 250
rect 561 200 572 234
rect 606 200 617 234
rect 561 166 617 200
rect 561 132 572 166
rect 606 132 617 166
rect 561 120 617 132
rect 647 234 700 250
rect 647 200 658 234
rect 692 200 700 234
rect 647 166 700 200
rect 647 132 658 166
rect 692 132 700 166
rect 647 120 700 132
rect 754 234 807 250
rect 754 200 762 234
rect 796 200 807 234
rect 754 166 807 200
rect 754 132 762 166
rect 796 132 807 166
rect 754 120 807 132
rect 837 234 890 250
rect 837 200 848 234
rect 882 200 890 234
rect 837 166 890 200
rect 837 132 848 166
rect 882 132 890 166
rect 837 120 890 132
<< pdiff >>
rect 30 882 83 900
rect 30 848 38 882
rect 72 848 83 882
rect 30 814 83 848
rect 30 780 38 814
rect 72 780 83 814
rect 30 746 83 780
rect 30 712 38 746
rect 72 712 83 746
rect 30 700 83 712
rect 113 882 169 900
rect 113 848 124 882
rect 158 848 169 882
rect 113 814 169 848
rect 113 780 124 814
rect 158 780 169 814
rect 113 746 169 780
rect 113 712 124 746
rect 158 712 169 746
rect 113 700 169 712
rect 199 882 255 900
rect 199 848 210 882
rect 244 848 255 882
rect 199 814 255 848
rect 199 780 210 814
rect 244 780 255 814
rect 199 746 255 780
rect 199 712 210 746
rect 244 712 255 746
rect 199 700 255 712
rect 285 882 445 900
rect 285 848 296 882
rect 330 848 400 882
rect 434 848 445 882
rect 285 814 445 848
rect 285 780 296 814
rect 330 780 400 814
rect 434 780 445 814
rect 285 746 445 780
rect 285 712 296 746
rect 330 712 400 746
rect 434 712 445 746
rect 285 700 445 712
rect 475 882 531 900
rect 475 848 486 882
rect 520 848 531 882
rect 475 814 531 848
rect 475 780 486 814
rect 520 780 531 814
rect 475 746 531 780
rect 475 712 486 746
rect 520 712 531 746
rect 475 700 531 712
rect 561 700 617 900
rect 647 882 807 900
rect 647 848 658 882
rect 692 848 762 882
rect 796 848 807 882
rect 647 814 807 848
rect 647 780 658 814
rect 692 780 762 814
rect 796 780 807 814
rect 647 746 807 780
rect 647 712 658 746
rect 692 712 762 746
rect 796 712 807 746
rect 647 700 807 712
rect 837 882 890 900
rect 837 848 848 882
rect 882 848 890 882
rect 837 814 890 848
rect 837 780 848 814
rect 882 780 890 814
rect 837 746 890 780
rect 837 712 848 746
rect 882 712 890 746
rect 837 700 890 712
<< ndiffc >>
rect 38 200 72 234
rect 38 132 72 166
rect 124 200 158 234
rect 124 132 158 166
rect 296 200 330 234
rect 296 132 330 166
rect 400 200 434 234
rect 400 132 434 166
rect 486 200 520 234
rect 486 132 520 166
rect 572 200 606 234
rect 572 132 606 166
rect 658 200 692 234
rect 658 132 692 166
rect 762 200 796 234
rect 762 132 796 166
rect 848 200 882 234
rect 848 132 882 166
<< pdiffc >>
rect 38 848 72 882
rect 38 780 72 814
rect 38 712 72 746
rect 124 848 158 882
rect 124 780 158 814
rect 124 712 158 746
rect 210 848 244 882
rect 210 780 244 814
rect 210 712 244 746
rect 296 848 330 882
rect 400 848 434 882
rect 296 780 330 814
rect 400 780 434 814
rect 296 712 330 746
rect 400 712 434 746
rect 486 848 520 882
rect 486 780 520 814
rect 486 712 520 746
rect 658 848 692 882
rect 762 848 796 882
rect 658 780 692 814
rect 762 780 796 814
rect 658 712 692 746
rect 762 712 796 746
rect 848 848 882 882
rect 848 780 882 814
rect 848 712 882 746
<< poly >>
rect 169 968 561 998
rect 83 900 113 926
rect 169 900 199 968
rect 255 900 285 926
rect 445 900 475 926
rect 531 900 561 968
rect 617 900 647 926
rect 807 900 837 926
rect 83 475 113 700
rect 71 459 125 475
rect 71 425 81 459
rect 115 425 125 459
rect 71 409 125 425
rect 83 250 113 409
rect 169 339 199 700
rect 157 323 211 339
rect 157 289 167 323
rect 201 289 211 323
rect 157 273 211 289
rect 169 250 199 273
rect 255 250 285 700
rect 445 475 475 700
rect 433 459 487 475
rect 433 425 443 459
rect 477 425 487 459
rect 433 409 487 425
rect 445 250 475 409
rect 531 250 561 700
rect 617 611 647 700
rect 605 595 659 611
rect 605 561 615 595
rect 649 561 659 595
rect 605 545 659 561
rect 617 250 647 545
rect 807 407 837 700
rect 770 391 837 407
rect 770 357 780 391
rect 814 357 837 391
rect 770 341 837 357
rect 807 250 837 341
rect 83 94 113 120
rect 169 94 199 120
rect 255 51 285 120
rect 445 94 475 120
rect 531 94 561 120
rect 617 51 647 120
rect 807 94 837 120
rect 255 21 647 51
<< polycont >>
rect 81 425 115 459
rect 167 289 201 323
rect 443 425 477 459
rect 615 561 649 595
rect 780 357 814 391
<< locali >>
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 581 1037
rect 615 1003 673 1037
rect 707 1003 765 1037
rect 799 1003 857 1037
rect 891 1003 920 1037
rect 38 882 72 898
rect 38 814 72 848
rect 38 746 72 780
rect 38 696 72 712
rect 124 882 158 1003
rect 124 814 158 848
rect 124 746 158 780
rect 124 696 158 712
rect 210 882 244 898
rect 210 814 244 848
rect 210 746 244 780
rect 210 459 244 712
rect 296 882 330 1003
rect 296 814 330 848
rect 296 746 330 780
rect 296 696 330 712
rect 400 882 434 1003
rect 400 814 434 848
rect 400 746 434 780
rect 400 696 434 712
rect 486 882 520 898
rect 486 814 520 848
rect 486 746 520 780
rect 486 527 520 712
rect 658 882 692 1003
rect 658 814 692 848
rect 658 746 692 780
rect 658 696 692 712
rect 762 882 796 1003
rect 762 814 796 848
rect 762 746 796 780
rect 762 696 796 712
rect 848 882 882 898
rect 848 814 882 848
rect 848 746 882 780
rect 581 561 615 595
rect 649 561 665 595
rect 486 493 606 527
rect 65 425 81 459
rect 115 425 443 459
rect 477 425 493 459
rect 130 289 167 323
rect 201 289 217 323
rect 38 234 72 250
rect 38 166 72 200
rect 38 116 72 132
rect 124 234 158 250
rect 124 166 158 200
rect 124 17 158 132
rect 296 234 330 425
rect 572 391 606 493
rect 780 391 814 407
rect 296 166 330 200
rect 296 116 330 132
rect 400 357 780 391
rect 400 234 434 357
rect 780 341 814 357
rect 400 166 434 200
rect 400 116 434 132
rect 486 289 692 323
rect 486 234 520 289
rect 486 166 520 200
rect 486 116 520 132
rect 572 234 606 250
rect 572 166 606 200
rect 572 17 606 132
rect 658 234 692 289
rect 658 166 692 200
rect 658 116 692 132
rect 762 234 796 250
rect 762 166 796 200
rect 762 17 796 132
rect 848 234 882 712
rect 848 166 882 200
rect 848 116 882 132
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 305 1003 339 1037
rect 397 1003 431 1037
rect 489 1003 523 1037
rect 581 1003 615 1037
rect 673 1003 707 1037
rect 765 1003 799 1037
rect 857 1003 891 1037
rect 38 712 72 746
rect 38 200 72 234
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 1037 920 1086
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 581 1037
rect 615 1003 673 1037
rect 707 1003 765 1037
rect 799 1003 857 1037
rect 891 1003 920 1037
rect 0 954 920 1003
rect 32 746 78 758
rect 32 712 38 746
rect 72 712 78 746
rect 32 234 78 712
rect 32 200 38 234
rect 72 200 78 234
rect 32 188 78 200
rect 0 17 920 66
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -66 920 -17
<< labels >>
flabel locali s 581 561 665 595 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 130 289 217 323 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell s 29 34 63 68 0 FreeSans 200 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell s 29 952 63 986 0 FreeSans 200 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 s 29 1003 63 1037 0 FreeSans 200 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali s 38 116 72 250 0 FreeSans 200 0 0 0 COUT
port 7 nsew signal output
flabel locali s 848 116 882 898 0 FreeSans 200 0 0 0 SUM
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 1020
string LEFclass CORE
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 920 476
string MASKHINTS_PSDM 0 476 920 1058
<< end >>
