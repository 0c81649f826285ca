magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 590 1058
<< pwell >>
rect 29 34 63 68
<< scnmos >>
rect 82 263 112 393
rect 178 263 208 393
rect 274 263 304 393
rect 82 47 112 177
rect 178 47 208 177
rect 274 47 304 177
rect 397 47 427 177
<< scpmos >>
rect 79 773 115 973
rect 175 773 211 973
rect 271 773 307 973
rect 394 773 430 973
rect 79 512 115 712
rect 175 512 211 712
rect 271 512 307 712
<< ndiff >>
rect 27 313 82 393
rect 27 279 35 313
rect 69 279 82 313
rect 27 263 82 279
rect 112 263 178 393
rect 208 305 274 393
rect 208 271 221 305
rect 255 271 274 305
rect 208 263 274 271
rect 304 321 382 393
rect 304 287 340 321
rect 374 287 382 321
rect 304 263 382 287
rect 27 101 82 177
rect 27 67 35 101
rect 69 67 82 101
rect 27 47 82 67
rect 112 169 178 177
rect 112 135 128 169
rect 162 135 178 169
rect 112 47 178 135
rect 208 101 274 177
rect 208 67 221 101
rect 255 67 274 101
rect 208 47 274 67
rect 304 169 397 177
rect 304 135 334 169
rect 368 135 397 169
rect 304 101 397 135
rect 304 67 334 101
rect 368 67 397 101
rect 304 47 397 67
rect 427 169 522 177
rect 427 135 476 169
rect 510 135 522 169
rect 427 101 522 135
rect 427 67 476 101
rect 510 67 522 101
rect 427 47 522 67
<< pdiff >>
rect 27 902 79 973
rect 27 868 35 902
rect 69 868 79 902
rect 27 834 79 868
rect 27 800 35 834
rect 69 800 79 834
rect 27 773 79 800
rect 115 773 175 973
rect 211 824 271 973
rect 211 790 221 824
rect 255 790 271 824
rect 211 773 271 790
rect 307 902 394 973
rect 307 868 334 902
rect 368 868 394 902
rect 307 834 394 868
rect 307 800 334 834
rect 368 800 394 834
rect 307 773 394 800
rect 430 902 522 973
rect 430 868 476 902
rect 510 868 522 902
rect 430 834 522 868
rect 430 800 476 834
rect 510 800 522 834
rect 430 773 522 800
rect 27 658 79 712
rect 27 624 35 658
rect 69 624 79 658
rect 27 590 79 624
rect 27 556 35 590
rect 69 556 79 590
rect 27 512 79 556
rect 115 574 175 712
rect 115 540 128 574
rect 162 540 175 574
rect 115 512 175 540
rect 211 658 271 712
rect 211 624 221 658
rect 255 624 271 658
rect 211 512 271 624
rect 307 574 382 712
rect 307 540 340 574
rect 374 540 382 574
rect 307 512 382 540
<< ndiffc >>
rect 35 279 69 313
rect 221 271 255 305
rect 340 287 374 321
rect 35 67 69 101
rect 128 135 162 169
rect 221 67 255 101
rect 334 135 368 169
rect 334 67 368 101
rect 476 135 510 169
rect 476 67 510 101
<< pdiffc >>
rect 35 868 69 902
rect 35 800 69 834
rect 221 790 255 824
rect 334 868 368 902
rect 334 800 368 834
rect 476 868 510 902
rect 476 800 510 834
rect 35 624 69 658
rect 35 556 69 590
rect 128 540 162 574
rect 221 624 255 658
rect 340 540 374 574
<< poly >>
rect 79 973 115 999
rect 175 973 211 999
rect 271 973 307 999
rect 394 973 430 999
rect 79 712 115 773
rect 175 712 211 773
rect 271 712 307 773
rect 394 740 430 773
rect 79 481 115 512
rect 175 481 211 512
rect 271 481 307 512
rect 397 481 427 740
rect 70 465 124 481
rect 70 431 80 465
rect 114 431 124 465
rect 70 415 124 431
rect 166 465 220 481
rect 166 431 176 465
rect 210 431 220 465
rect 166 415 220 431
rect 262 465 316 481
rect 262 431 272 465
rect 306 431 316 465
rect 262 415 316 431
rect 397 465 452 481
rect 397 431 408 465
rect 442 431 452 465
rect 397 415 452 431
rect 82 393 112 415
rect 178 393 208 415
rect 274 393 304 415
rect 82 177 112 263
rect 178 177 208 263
rect 274 177 304 263
rect 397 177 427 415
rect 82 21 112 47
rect 178 21 208 47
rect 274 21 304 47
rect 397 21 427 47
<< polycont >>
rect 80 431 114 465
rect 176 431 210 465
rect 272 431 306 465
rect 408 431 442 465
<< locali >>
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 552 1037
rect 35 902 69 1003
rect 35 834 69 868
rect 334 902 368 1003
rect 35 658 69 800
rect 221 824 255 840
rect 221 726 255 790
rect 334 834 368 868
rect 334 784 368 800
rect 476 902 510 918
rect 476 834 510 868
rect 221 692 442 726
rect 69 624 221 658
rect 255 624 271 658
rect 35 590 69 624
rect 35 540 69 556
rect 128 574 162 590
rect 128 524 162 540
rect 340 574 374 590
rect 80 465 114 481
rect 29 431 80 465
rect 80 415 114 431
rect 176 465 210 481
rect 210 431 230 465
rect 176 415 230 431
rect 272 415 306 431
rect 196 357 230 415
rect 35 313 69 329
rect 340 323 374 540
rect 305 321 374 323
rect 35 263 69 279
rect 221 305 255 321
rect 305 289 340 321
rect 340 271 374 287
rect 408 465 442 692
rect 221 237 255 271
rect 221 203 368 237
rect 128 169 162 185
rect 128 119 162 135
rect 334 169 368 203
rect 35 101 69 117
rect 221 101 255 117
rect 69 67 221 85
rect 35 51 255 67
rect 334 101 368 135
rect 408 169 442 431
rect 408 119 442 135
rect 476 169 510 800
rect 334 17 368 67
rect 476 101 510 135
rect 476 51 510 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 1003 63 1037
rect 121 1003 155 1037
rect 213 1003 247 1037
rect 305 1003 339 1037
rect 397 1003 431 1037
rect 489 1003 523 1037
rect 128 540 162 574
rect 272 465 306 481
rect 272 447 306 465
rect 35 279 69 313
rect 128 135 162 169
rect 408 135 442 169
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 1037 552 1086
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 552 1037
rect 0 954 552 1003
rect 122 574 168 586
rect 122 540 128 574
rect 162 540 168 574
rect 122 487 168 540
rect 122 481 318 487
rect 122 447 272 481
rect 306 447 318 481
rect 122 441 318 447
rect 122 319 168 441
rect 23 313 168 319
rect 23 279 35 313
rect 69 279 168 313
rect 23 273 168 279
rect 116 169 454 175
rect 116 135 128 169
rect 162 135 408 169
rect 442 135 454 169
rect 116 129 454 135
rect 0 17 552 66
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -66 552 -17
<< labels >>
flabel locali 29 431 63 465 0 FreeSans 1600 0 0 0 A
port 1 nsew signal input
flabel locali 196 357 230 391 0 FreeSans 1600 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 1600 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 34 63 68 0 FreeSans 1600 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 952 63 986 0 FreeSans 1600 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 1003 63 1037 0 FreeSans 1600 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 305 289 339 323 0 FreeSans 1600 0 0 0 COUT
port 7 nsew signal output
flabel locali 476 425 510 459 0 FreeSans 1600 0 0 0 SUM
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 1020
string LEFclass CORE
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 552 476
string MASKHINTS_PSDM 0 476 552 1058
<< end >>
