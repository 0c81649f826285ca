magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 866 1058
<< pwell >>
rect 29 34 63 68
<< scnmos >>
rect 86 324 116 408
rect 184 324 214 408
rect 270 324 300 408
rect 356 324 386 408
rect 442 324 472 408
rect 528 324 558 408
rect 614 324 644 408
rect 712 324 742 408
rect 184 78 214 162
rect 270 78 300 162
rect 356 78 386 162
rect 442 78 472 162
rect 528 78 558 162
rect 614 78 644 162
<< scpmos >>
rect 184 875 214 959
rect 270 875 300 959
rect 356 875 386 959
rect 442 875 472 959
rect 528 875 558 959
rect 614 875 644 959
rect 86 527 116 611
rect 184 527 214 611
rect 270 527 300 611
rect 356 527 386 611
rect 442 527 472 611
rect 528 527 558 611
rect 614 527 644 611
rect 712 527 742 611
<< ndiff >>
rect 33 383 86 408
rect 33 349 41 383
rect 75 349 86 383
rect 33 324 86 349
rect 116 324 184 408
rect 214 324 270 408
rect 300 383 356 408
rect 300 349 311 383
rect 345 349 356 383
rect 300 324 356 349
rect 386 383 442 408
rect 386 349 397 383
rect 431 349 442 383
rect 386 324 442 349
rect 472 383 528 408
rect 472 349 483 383
rect 517 349 528 383
rect 472 324 528 349
rect 558 383 614 408
rect 558 349 569 383
rect 603 349 614 383
rect 558 324 614 349
rect 644 383 712 408
rect 644 349 655 383
rect 689 349 712 383
rect 644 324 712 349
rect 742 383 795 408
rect 742 349 753 383
rect 787 349 795 383
rect 742 324 795 349
rect 131 134 184 162
rect 131 100 139 134
rect 173 100 184 134
rect 131 78 184 100
rect 214 134 270 162
rect 214 100 225 134
rect 259 100 270 134
rect 214 78 270 100
rect 300 134 356 162
rect 300 100 311 134
rect 345 100 356 134
rect 300 78 356 100
rect 386 134 442 162
rect 386 100 397 134
rect 431 100 442 134
rect 386 78 442 100
rect 472 78 528 162
rect 558 134 614 162
rect 558 100 569 134
rect 603 100 614 134
rect 558 78 614 100
rect 644 134 697 162
rect 644 100 655 134
rect 689 100 697 134
rect 644 78 697 100
<< pdiff >>
rect 131 934 184 959
rect 131 900 139 934
rect 173 900 184 934
rect 131 875 184 900
rect 214 934 270 959
rect 214 900 225 934
rect 259 900 270 934
rect 214 875 270 900
rect 300 934 356 959
rect 300 900 311 934
rect 345 900 356 934
rect 300 875 356 900
rect 386 934 442 959
rect 386 900 397 934
rect 431 900 442 934
rect 386 875 442 900
rect 472 875 528 959
rect 558 934 614 959
rect 558 900 569 934
rect 603 900 614 934
rect 558 875 614 900
rect 644 934 697 959
rect 644 900 655 934
rect 689 900 697 934
rect 644 875 697 900
rect 33 586 86 611
rect 33 552 41 586
rect 75 552 86 586
rect 33 527 86 552
rect 116 527 184 611
rect 214 527 270 611
rect 300 586 356 611
rect 300 552 311 586
rect 345 552 356 586
rect 300 527 356 552
rect 386 586 442 611
rect 386 552 397 586
rect 431 552 442 586
rect 386 527 442 552
rect 472 586 528 611
rect 472 552 483 586
rect 517 552 528 586
rect 472 527 528 552
rect 558 586 614 611
rect 558 552 569 586
rect 603 552 614 586
rect 558 527 614 552
rect 644 586 712 611
rect 644 552 655 586
rect 689 552 712 586
rect 644 527 712 552
rect 742 586 795 611
rect 742 552 753 586
rect 787 552 795 586
rect 742 527 795 552
<< ndiffc >>
rect 41 349 75 383
rect 311 349 345 383
rect 397 349 431 383
rect 483 349 517 383
rect 569 349 603 383
rect 655 349 689 383
rect 753 349 787 383
rect 139 100 173 134
rect 225 100 259 134
rect 311 100 345 134
rect 397 100 431 134
rect 569 100 603 134
rect 655 100 689 134
<< pdiffc >>
rect 139 900 173 934
rect 225 900 259 934
rect 311 900 345 934
rect 397 900 431 934
rect 569 900 603 934
rect 655 900 689 934
rect 41 552 75 586
rect 311 552 345 586
rect 397 552 431 586
rect 483 552 517 586
rect 569 552 603 586
rect 655 552 689 586
rect 753 552 787 586
<< poly >>
rect 184 959 214 985
rect 270 959 300 985
rect 356 959 386 985
rect 442 959 472 985
rect 528 959 558 985
rect 614 959 644 985
rect 86 611 116 637
rect 184 611 214 875
rect 270 844 300 875
rect 258 828 312 844
rect 258 794 268 828
rect 302 794 312 828
rect 258 778 312 794
rect 270 611 300 778
rect 356 708 386 875
rect 442 844 472 875
rect 430 828 484 844
rect 430 794 440 828
rect 474 794 484 828
rect 430 778 484 794
rect 344 692 398 708
rect 344 658 354 692
rect 388 658 398 692
rect 344 642 398 658
rect 356 611 386 642
rect 442 611 472 778
rect 528 708 558 875
rect 516 692 570 708
rect 516 658 526 692
rect 560 658 570 692
rect 516 642 570 658
rect 528 611 558 642
rect 614 611 644 875
rect 712 611 742 637
rect 86 496 116 527
rect 74 480 128 496
rect 74 446 84 480
rect 118 446 128 480
rect 74 430 128 446
rect 86 408 116 430
rect 184 408 214 527
rect 270 408 300 527
rect 356 408 386 527
rect 442 408 472 527
rect 528 408 558 527
rect 614 496 644 527
rect 602 480 656 496
rect 602 446 612 480
rect 646 446 656 480
rect 602 430 656 446
rect 614 408 644 430
rect 712 408 742 527
rect 86 298 116 324
rect 184 302 214 324
rect 172 286 226 302
rect 172 252 182 286
rect 216 252 226 286
rect 172 236 226 252
rect 184 162 214 236
rect 270 162 300 324
rect 356 162 386 324
rect 442 162 472 324
rect 528 162 558 324
rect 614 162 644 324
rect 712 302 742 324
rect 700 286 754 302
rect 700 252 710 286
rect 744 252 754 286
rect 700 236 754 252
rect 184 52 214 78
rect 270 52 300 78
rect 356 52 386 78
rect 442 52 472 78
rect 528 52 558 78
rect 614 52 644 78
<< polycont >>
rect 268 794 302 828
rect 440 794 474 828
rect 354 658 388 692
rect 526 658 560 692
rect 84 446 118 480
rect 612 446 646 480
rect 182 252 216 286
rect 710 252 744 286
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
rect 41 586 75 1003
rect 139 934 173 950
rect 225 934 259 1003
rect 225 884 259 900
rect 311 934 345 950
rect 397 934 431 950
rect 569 934 603 1003
rect 225 794 268 828
rect 302 794 318 828
rect 424 794 440 828
rect 474 794 483 828
rect 225 760 259 794
rect 483 726 517 794
rect 569 760 603 900
rect 655 934 691 950
rect 689 900 691 934
rect 655 828 691 900
rect 655 794 710 828
rect 569 726 689 760
rect 139 658 354 692
rect 388 658 404 692
rect 517 658 526 692
rect 560 658 576 692
rect 139 602 173 658
rect 41 536 75 552
rect 137 480 173 602
rect 311 586 345 602
rect 68 446 84 480
rect 118 446 173 480
rect 41 383 75 399
rect 41 17 75 349
rect 225 286 259 446
rect 166 252 182 286
rect 216 252 259 286
rect 311 383 345 552
rect 397 586 431 602
rect 397 536 431 552
rect 483 586 517 602
rect 311 286 345 349
rect 397 383 431 399
rect 397 286 431 349
rect 483 383 517 552
rect 569 586 603 602
rect 569 536 603 552
rect 655 586 689 726
rect 655 536 689 552
rect 753 586 787 602
rect 603 446 612 480
rect 646 446 662 480
rect 483 333 517 349
rect 569 383 603 399
rect 569 286 603 349
rect 655 383 689 399
rect 655 333 689 349
rect 753 383 787 552
rect 753 333 787 349
rect 397 252 603 286
rect 689 252 710 286
rect 744 252 760 286
rect 139 184 345 218
rect 474 184 517 218
rect 139 134 173 184
rect 139 84 173 100
rect 225 134 259 150
rect 225 17 259 100
rect 311 134 345 184
rect 311 84 345 100
rect 397 134 431 150
rect 397 84 431 100
rect 483 134 517 184
rect 483 84 517 100
rect 569 134 603 184
rect 569 17 603 100
rect 655 184 753 218
rect 655 134 689 184
rect 655 84 689 100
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
rect 139 900 173 918
rect 139 884 173 900
rect 311 900 345 918
rect 311 884 345 900
rect 397 900 431 918
rect 397 884 431 900
rect 483 794 517 828
rect 225 726 259 760
rect 710 794 744 828
rect 483 658 517 692
rect 225 446 259 480
rect 397 552 431 586
rect 311 252 345 286
rect 569 552 603 586
rect 569 446 603 480
rect 483 349 517 383
rect 655 349 689 383
rect 655 252 689 286
rect 440 184 474 218
rect 397 100 431 134
rect 483 100 517 134
rect 569 184 603 218
rect 753 184 787 218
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
rect 127 918 185 924
rect 299 918 357 924
rect 127 884 139 918
rect 173 884 311 918
rect 345 884 357 918
rect 127 878 185 884
rect 299 878 357 884
rect 385 918 443 924
rect 385 884 397 918
rect 431 884 443 918
rect 385 878 443 884
rect 397 828 431 878
rect 41 794 431 828
rect 471 828 529 834
rect 471 794 483 828
rect 517 794 529 828
rect 41 218 75 794
rect 471 788 529 794
rect 698 828 756 834
rect 698 794 710 828
rect 744 794 756 828
rect 698 788 756 794
rect 213 760 271 766
rect 483 760 517 788
rect 213 726 225 760
rect 259 726 517 760
rect 213 720 271 726
rect 471 692 529 698
rect 710 692 744 788
rect 311 658 483 692
rect 517 658 529 692
rect 311 586 345 658
rect 471 652 529 658
rect 655 658 744 692
rect 225 552 345 586
rect 385 586 443 592
rect 557 586 615 592
rect 385 552 397 586
rect 431 552 569 586
rect 603 552 615 586
rect 225 486 259 552
rect 385 546 443 552
rect 557 546 615 552
rect 213 480 271 486
rect 557 480 615 486
rect 213 446 225 480
rect 259 446 271 480
rect 213 440 271 446
rect 311 446 569 480
rect 603 446 615 480
rect 655 480 689 658
rect 655 446 787 480
rect 311 383 345 446
rect 557 440 615 446
rect 471 383 529 389
rect 643 383 701 389
rect 225 349 345 383
rect 397 349 483 383
rect 517 349 529 383
rect 225 218 259 349
rect 299 286 357 292
rect 299 252 311 286
rect 345 252 357 286
rect 299 246 357 252
rect 41 184 259 218
rect 311 218 345 246
rect 397 224 431 349
rect 471 343 529 349
rect 569 349 655 383
rect 689 349 701 383
rect 569 224 603 349
rect 643 343 701 349
rect 643 286 701 292
rect 643 252 655 286
rect 689 252 701 286
rect 643 246 701 252
rect 397 218 486 224
rect 311 184 440 218
rect 474 184 486 218
rect 225 134 259 184
rect 428 178 486 184
rect 557 218 615 224
rect 557 184 569 218
rect 603 184 615 218
rect 557 178 615 184
rect 385 134 443 140
rect 225 100 397 134
rect 431 100 443 134
rect 385 94 443 100
rect 471 134 529 140
rect 655 134 689 246
rect 753 224 787 446
rect 741 218 799 224
rect 741 184 753 218
rect 787 184 799 218
rect 741 178 799 184
rect 471 100 483 134
rect 517 100 689 134
rect 471 94 529 100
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
