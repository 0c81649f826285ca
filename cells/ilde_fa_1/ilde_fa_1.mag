magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 866 1058
<< pwell >>
rect 29 34 63 68
<< scnmos >>
rect 84 324 114 408
rect 174 324 204 408
rect 264 324 294 408
rect 354 324 384 408
rect 444 324 474 408
rect 534 324 564 408
rect 624 324 654 408
rect 714 324 744 408
rect 174 78 204 162
rect 264 78 294 162
rect 354 78 384 162
rect 444 78 474 162
rect 534 78 564 162
rect 624 78 654 162
<< scpmos >>
rect 171 875 207 959
rect 261 875 297 959
rect 351 875 387 959
rect 441 875 477 959
rect 531 875 567 959
rect 621 875 657 959
rect 81 527 117 611
rect 171 527 207 611
rect 261 527 297 611
rect 351 527 387 611
rect 441 527 477 611
rect 531 527 567 611
rect 621 527 657 611
rect 711 527 747 611
<< ndiff >>
rect 29 383 84 408
rect 29 349 37 383
rect 71 349 84 383
rect 29 324 84 349
rect 114 324 174 408
rect 204 324 264 408
rect 294 383 354 408
rect 294 349 307 383
rect 341 349 354 383
rect 294 324 354 349
rect 384 383 444 408
rect 384 349 397 383
rect 431 349 444 383
rect 384 324 444 349
rect 474 383 534 408
rect 474 349 487 383
rect 521 349 534 383
rect 474 324 534 349
rect 564 383 624 408
rect 564 349 577 383
rect 611 349 624 383
rect 564 324 624 349
rect 654 383 714 408
rect 654 349 667 383
rect 701 349 714 383
rect 654 324 714 349
rect 744 383 799 408
rect 744 349 757 383
rect 791 349 799 383
rect 744 324 799 349
rect 119 134 174 162
rect 119 100 127 134
rect 161 100 174 134
rect 119 78 174 100
rect 204 134 264 162
rect 204 100 217 134
rect 251 100 264 134
rect 204 78 264 100
rect 294 134 354 162
rect 294 100 307 134
rect 341 100 354 134
rect 294 78 354 100
rect 384 134 444 162
rect 384 100 397 134
rect 431 100 444 134
rect 384 78 444 100
rect 474 78 534 162
rect 564 134 624 162
rect 564 100 577 134
rect 611 100 624 134
rect 564 78 624 100
rect 654 134 709 162
rect 654 100 667 134
rect 701 100 709 134
rect 654 78 709 100
<< pdiff >>
rect 119 934 171 959
rect 119 900 127 934
rect 161 900 171 934
rect 119 875 171 900
rect 207 934 261 959
rect 207 900 217 934
rect 251 900 261 934
rect 207 875 261 900
rect 297 934 351 959
rect 297 900 307 934
rect 341 900 351 934
rect 297 875 351 900
rect 387 934 441 959
rect 387 900 397 934
rect 431 900 441 934
rect 387 875 441 900
rect 477 875 531 959
rect 567 934 621 959
rect 567 900 577 934
rect 611 900 621 934
rect 567 875 621 900
rect 657 934 709 959
rect 657 900 667 934
rect 701 900 709 934
rect 657 875 709 900
rect 29 586 81 611
rect 29 552 37 586
rect 71 552 81 586
rect 29 527 81 552
rect 117 527 171 611
rect 207 527 261 611
rect 297 586 351 611
rect 297 552 307 586
rect 341 552 351 586
rect 297 527 351 552
rect 387 586 441 611
rect 387 552 397 586
rect 431 552 441 586
rect 387 527 441 552
rect 477 586 531 611
rect 477 552 487 586
rect 521 552 531 586
rect 477 527 531 552
rect 567 586 621 611
rect 567 552 577 586
rect 611 552 621 586
rect 567 527 621 552
rect 657 586 711 611
rect 657 552 667 586
rect 701 552 711 586
rect 657 527 711 552
rect 747 586 799 611
rect 747 552 757 586
rect 791 552 799 586
rect 747 527 799 552
<< ndiffc >>
rect 37 349 71 383
rect 307 349 341 383
rect 397 349 431 383
rect 487 349 521 383
rect 577 349 611 383
rect 667 349 701 383
rect 757 349 791 383
rect 127 100 161 134
rect 217 100 251 134
rect 307 100 341 134
rect 397 100 431 134
rect 577 100 611 134
rect 667 100 701 134
<< pdiffc >>
rect 127 900 161 934
rect 217 900 251 934
rect 307 900 341 934
rect 397 900 431 934
rect 577 900 611 934
rect 667 900 701 934
rect 37 552 71 586
rect 307 552 341 586
rect 397 552 431 586
rect 487 552 521 586
rect 577 552 611 586
rect 667 552 701 586
rect 757 552 791 586
<< poly >>
rect 171 959 207 985
rect 261 959 297 985
rect 351 959 387 985
rect 441 959 477 985
rect 531 959 567 985
rect 621 959 657 985
rect 81 611 117 637
rect 171 611 207 875
rect 261 844 297 875
rect 252 828 306 844
rect 252 794 262 828
rect 296 794 306 828
rect 252 778 306 794
rect 261 611 297 778
rect 351 708 387 875
rect 441 844 477 875
rect 432 828 486 844
rect 432 794 442 828
rect 476 794 486 828
rect 432 778 486 794
rect 342 692 396 708
rect 342 658 352 692
rect 386 658 396 692
rect 342 642 396 658
rect 351 611 387 642
rect 441 611 477 778
rect 531 708 567 875
rect 522 692 576 708
rect 522 658 532 692
rect 566 658 576 692
rect 522 642 576 658
rect 531 611 567 642
rect 621 611 657 875
rect 711 611 747 637
rect 81 496 117 527
rect 72 480 126 496
rect 72 446 82 480
rect 116 446 126 480
rect 171 476 207 527
rect 261 476 297 527
rect 351 476 387 527
rect 441 476 477 527
rect 531 476 567 527
rect 621 496 657 527
rect 612 480 666 496
rect 72 430 126 446
rect 84 408 114 430
rect 174 408 204 476
rect 264 408 294 476
rect 354 408 384 476
rect 444 408 474 476
rect 534 408 564 476
rect 612 446 622 480
rect 656 446 666 480
rect 711 476 747 527
rect 612 430 666 446
rect 624 408 654 430
rect 714 408 744 476
rect 84 298 114 324
rect 174 302 204 324
rect 162 286 216 302
rect 162 252 172 286
rect 206 252 216 286
rect 162 236 216 252
rect 174 162 204 236
rect 264 162 294 324
rect 354 162 384 324
rect 444 162 474 324
rect 534 162 564 324
rect 624 162 654 324
rect 714 302 744 324
rect 702 286 756 302
rect 702 252 712 286
rect 746 252 756 286
rect 702 236 756 252
rect 174 52 204 78
rect 264 52 294 78
rect 354 52 384 78
rect 444 52 474 78
rect 534 52 564 78
rect 624 52 654 78
<< polycont >>
rect 262 794 296 828
rect 442 794 476 828
rect 352 658 386 692
rect 532 658 566 692
rect 82 446 116 480
rect 622 446 656 480
rect 172 252 206 286
rect 712 252 746 286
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
rect 799 1003 828 1037
rect 37 586 71 1003
rect 127 934 161 950
rect 217 934 251 1003
rect 217 884 251 900
rect 307 934 341 950
rect 397 934 431 950
rect 577 934 611 1003
rect 217 794 262 828
rect 296 794 312 828
rect 426 794 442 828
rect 476 794 487 828
rect 217 760 251 794
rect 487 726 521 794
rect 577 760 611 900
rect 667 934 703 950
rect 701 900 703 934
rect 667 828 703 900
rect 667 794 712 828
rect 577 726 701 760
rect 133 658 352 692
rect 386 658 402 692
rect 521 658 532 692
rect 566 658 582 692
rect 133 602 167 658
rect 37 536 71 552
rect 131 480 167 602
rect 307 586 341 602
rect 66 446 82 480
rect 116 446 167 480
rect 37 383 71 399
rect 37 17 71 349
rect 217 286 251 446
rect 156 252 172 286
rect 206 252 251 286
rect 307 383 341 552
rect 397 586 431 602
rect 397 536 431 552
rect 487 586 521 602
rect 307 286 341 349
rect 397 383 431 399
rect 397 286 431 349
rect 487 383 521 552
rect 577 586 611 602
rect 577 536 611 552
rect 667 586 701 726
rect 667 536 701 552
rect 757 586 791 602
rect 611 446 622 480
rect 656 446 672 480
rect 487 333 521 349
rect 577 383 611 399
rect 577 286 611 349
rect 667 383 701 399
rect 667 333 701 349
rect 757 383 791 552
rect 757 333 791 349
rect 397 252 611 286
rect 701 252 712 286
rect 746 252 762 286
rect 127 184 341 218
rect 476 184 521 218
rect 127 134 161 184
rect 127 84 161 100
rect 217 134 251 150
rect 217 17 251 100
rect 307 134 341 184
rect 307 84 341 100
rect 397 134 431 150
rect 397 84 431 100
rect 487 134 521 184
rect 487 84 521 100
rect 577 134 611 184
rect 577 17 611 100
rect 667 184 757 218
rect 667 134 701 184
rect 667 84 701 100
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 127 900 161 918
rect 127 884 161 900
rect 307 900 341 918
rect 307 884 341 900
rect 397 900 431 918
rect 397 884 431 900
rect 487 794 521 828
rect 217 726 251 760
rect 712 794 746 828
rect 487 658 521 692
rect 217 446 251 480
rect 397 552 431 586
rect 307 252 341 286
rect 577 552 611 586
rect 577 446 611 480
rect 487 349 521 383
rect 667 349 701 383
rect 667 252 701 286
rect 442 184 476 218
rect 397 100 431 134
rect 487 100 521 134
rect 577 184 611 218
rect 757 184 791 218
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 1037 828 1086
rect 0 1003 29 1037
rect 63 1003 121 1037
rect 155 1003 213 1037
rect 247 1003 305 1037
rect 339 1003 397 1037
rect 431 1003 489 1037
rect 523 1003 581 1037
rect 615 1003 673 1037
rect 707 1003 765 1037
rect 799 1003 828 1037
rect 0 954 828 1003
rect 115 918 173 924
rect 295 918 353 924
rect 115 884 127 918
rect 161 884 307 918
rect 341 884 353 918
rect 115 878 173 884
rect 295 878 353 884
rect 385 918 443 924
rect 385 884 397 918
rect 431 884 443 918
rect 385 878 443 884
rect 397 828 431 878
rect 37 794 431 828
rect 475 828 533 834
rect 475 794 487 828
rect 521 794 533 828
rect 37 218 71 794
rect 475 788 533 794
rect 700 828 758 834
rect 700 794 712 828
rect 746 794 758 828
rect 700 788 758 794
rect 205 760 263 766
rect 487 760 521 788
rect 205 726 217 760
rect 251 726 521 760
rect 205 720 263 726
rect 475 692 533 698
rect 712 692 746 788
rect 307 658 487 692
rect 521 658 533 692
rect 307 586 341 658
rect 475 652 533 658
rect 667 658 746 692
rect 217 552 341 586
rect 385 586 443 592
rect 565 586 623 592
rect 385 552 397 586
rect 431 552 577 586
rect 611 552 623 586
rect 217 486 251 552
rect 385 546 443 552
rect 565 546 623 552
rect 205 480 263 486
rect 565 480 623 486
rect 205 446 217 480
rect 251 446 263 480
rect 205 440 263 446
rect 307 446 577 480
rect 611 446 623 480
rect 667 480 701 658
rect 667 446 791 480
rect 307 383 341 446
rect 565 440 623 446
rect 475 383 533 389
rect 655 383 713 389
rect 217 349 341 383
rect 397 349 487 383
rect 521 349 533 383
rect 217 218 251 349
rect 295 286 353 292
rect 295 252 307 286
rect 341 252 353 286
rect 295 246 353 252
rect 37 184 251 218
rect 307 218 341 246
rect 397 224 431 349
rect 475 343 533 349
rect 577 349 667 383
rect 701 349 713 383
rect 577 224 611 349
rect 655 343 713 349
rect 655 286 713 292
rect 655 252 667 286
rect 701 252 713 286
rect 655 246 713 252
rect 397 218 488 224
rect 307 184 442 218
rect 476 184 488 218
rect 217 134 251 184
rect 430 178 488 184
rect 565 218 623 224
rect 565 184 577 218
rect 611 184 623 218
rect 565 178 623 184
rect 385 134 443 140
rect 217 100 397 134
rect 431 100 443 134
rect 385 94 443 100
rect 475 134 533 140
rect 667 134 701 246
rect 757 224 791 446
rect 745 218 803 224
rect 745 184 757 218
rect 791 184 803 218
rect 745 178 803 184
rect 475 100 487 134
rect 521 100 701 134
rect 475 94 533 100
rect 0 17 828 66
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -66 828 -17
<< labels >>
flabel locali s 498 774 514 790 0 FreeSans 200 0 0 0 A
port 1 nsew signal input
flabel locali s 225 434 238 450 0 FreeSans 200 0 0 0 B
port 2 nsew signal input
flabel locali s 137 502 146 518 0 FreeSans 200 0 0 0 CIN
port 3 nsew signal input
flabel metal1 s 29 -17 63 17 0 FreeSans 200 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell s 29 34 63 68 0 FreeSans 200 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell s 29 952 63 986 0 FreeSans 200 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 s 29 1003 63 1037 0 FreeSans 200 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali s 682 842 691 858 0 FreeSans 200 0 0 0 COUT
port 8 nsew signal output
flabel locali s 774 570 787 586 0 FreeSans 200 0 0 0 SUM
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 1020
string LEFclass CORE
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 828 476
string MASKHINTS_PSDM 0 476 828 1058
<< end >>
