magic
tech sky130A
magscale 1 2
timestamp 1766178000
<< nwell >>
rect -38 476 2246 1058
<< pwell >>
rect 29 34 63 68
<< scnmos >>
rect 82 324 112 408
rect 172 324 202 408
rect 363 324 393 408
rect 447 324 477 408
rect 635 324 665 408
rect 719 324 749 408
rect 803 324 833 408
rect 887 324 917 408
rect 971 324 1001 408
rect 1159 324 1189 408
rect 1243 324 1273 408
rect 1327 324 1357 408
rect 1515 324 1545 408
rect 1599 324 1629 408
rect 2006 324 2036 408
rect 2096 324 2126 408
rect 363 47 393 131
rect 447 47 477 131
rect 635 47 665 131
rect 719 47 749 131
rect 803 47 833 131
rect 887 47 917 131
rect 971 47 1001 131
rect 1159 47 1189 131
rect 1243 47 1273 131
rect 1327 47 1357 131
rect 1515 47 1545 131
rect 1599 47 1629 131
<< scpmos >>
rect 237 862 273 946
rect 1041 862 1077 946
rect 1131 862 1167 946
rect 1935 862 1971 946
rect 79 512 115 712
rect 169 512 205 712
rect 2003 512 2039 712
rect 2093 512 2129 712
<< scpmoshvt >>
rect 447 862 477 946
rect 531 862 681 946
rect 735 862 885 946
rect 939 862 969 946
rect 1239 862 1269 946
rect 1323 862 1473 946
rect 1527 862 1677 946
rect 1731 862 1761 946
<< ndiff >>
rect 27 383 82 408
rect 27 349 35 383
rect 69 349 82 383
rect 27 324 82 349
rect 112 383 172 408
rect 112 349 125 383
rect 159 349 172 383
rect 112 324 172 349
rect 202 383 257 408
rect 202 349 215 383
rect 249 349 257 383
rect 202 324 257 349
rect 311 383 363 408
rect 311 349 319 383
rect 353 349 363 383
rect 311 324 363 349
rect 393 383 447 408
rect 393 349 403 383
rect 437 349 447 383
rect 393 324 447 349
rect 477 383 529 408
rect 477 349 487 383
rect 521 349 529 383
rect 477 324 529 349
rect 583 383 635 408
rect 583 349 591 383
rect 625 349 635 383
rect 583 324 635 349
rect 665 383 719 408
rect 665 349 675 383
rect 709 349 719 383
rect 665 324 719 349
rect 749 383 803 408
rect 749 349 759 383
rect 793 349 803 383
rect 749 324 803 349
rect 833 383 887 408
rect 833 349 843 383
rect 877 349 887 383
rect 833 324 887 349
rect 917 383 971 408
rect 917 349 927 383
rect 961 349 971 383
rect 917 324 971 349
rect 1001 383 1053 408
rect 1001 349 1011 383
rect 1045 349 1053 383
rect 1001 324 1053 349
rect 1107 383 1159 408
rect 1107 349 1115 383
rect 1149 349 1159 383
rect 1107 324 1159 349
rect 1189 383 1243 408
rect 1189 349 1199 383
rect 1233 349 1243 383
rect 1189 324 1243 349
rect 1273 383 1327 408
rect 1273 349 1283 383
rect 1317 349 1327 383
rect 1273 324 1327 349
rect 1357 383 1409 408
rect 1357 349 1367 383
rect 1401 349 1409 383
rect 1357 324 1409 349
rect 1463 383 1515 408
rect 1463 349 1471 383
rect 1505 349 1515 383
rect 1463 324 1515 349
rect 1545 383 1599 408
rect 1545 349 1555 383
rect 1589 349 1599 383
rect 1545 324 1599 349
rect 1629 383 1681 408
rect 1629 349 1639 383
rect 1673 349 1681 383
rect 1629 324 1681 349
rect 1951 383 2006 408
rect 1951 349 1959 383
rect 1993 349 2006 383
rect 1951 324 2006 349
rect 2036 383 2096 408
rect 2036 349 2049 383
rect 2083 349 2096 383
rect 2036 324 2096 349
rect 2126 383 2181 408
rect 2126 349 2139 383
rect 2173 349 2181 383
rect 2126 324 2181 349
rect 311 106 363 131
rect 311 72 319 106
rect 353 72 363 106
rect 311 47 363 72
rect 393 106 447 131
rect 393 72 403 106
rect 437 72 447 106
rect 393 47 447 72
rect 477 106 529 131
rect 477 72 487 106
rect 521 72 529 106
rect 477 47 529 72
rect 583 106 635 131
rect 583 72 591 106
rect 625 72 635 106
rect 583 47 635 72
rect 665 106 719 131
rect 665 72 675 106
rect 709 72 719 106
rect 665 47 719 72
rect 749 47 803 131
rect 833 106 887 131
rect 833 72 843 106
rect 877 72 887 106
rect 833 47 887 72
rect 917 106 971 131
rect 917 72 927 106
rect 961 72 971 106
rect 917 47 971 72
rect 1001 106 1053 131
rect 1001 72 1011 106
rect 1045 72 1053 106
rect 1001 47 1053 72
rect 1107 106 1159 131
rect 1107 72 1115 106
rect 1149 72 1159 106
rect 1107 47 1159 72
rect 1189 106 1243 131
rect 1189 72 1199 106
rect 1233 72 1243 106
rect 1189 47 1243 72
rect 1273 47 1327 131
rect 1357 106 1515 131
rect 1357 72 1367 106
rect 1401 72 1471 106
rect 1505 72 1515 106
rect 1357 47 1515 72
rect 1545 106 1599 131
rect 1545 72 1555 106
rect 1589 72 1599 106
rect 1545 47 1599 72
rect 1629 106 1681 131
rect 1629 72 1639 106
rect 1673 72 1681 106
rect 1629 47 1681 72
<< pdiff >>
rect 185 921 237 946
rect 185 887 193 921
rect 227 887 237 921
rect 185 862 237 887
rect 273 921 447 946
rect 273 887 343 921
rect 377 887 447 921
rect 273 862 447 887
rect 477 862 531 946
rect 681 921 735 946
rect 681 887 691 921
rect 725 887 735 921
rect 681 862 735 887
rect 885 862 939 946
rect 969 921 1041 946
rect 969 887 988 921
rect 1022 887 1041 921
rect 969 862 1041 887
rect 1077 921 1131 946
rect 1077 887 1087 921
rect 1121 887 1131 921
rect 1077 862 1131 887
rect 1167 921 1239 946
rect 1167 887 1186 921
rect 1220 887 1239 921
rect 1167 862 1239 887
rect 1269 862 1323 946
rect 1473 921 1527 946
rect 1473 887 1483 921
rect 1517 887 1527 921
rect 1473 862 1527 887
rect 1677 862 1731 946
rect 1761 921 1935 946
rect 1761 887 1831 921
rect 1865 887 1935 921
rect 1761 862 1935 887
rect 1971 921 2023 946
rect 1971 887 1981 921
rect 2015 887 2023 921
rect 1971 862 2023 887
rect 27 688 79 712
rect 27 654 35 688
rect 69 654 79 688
rect 27 570 79 654
rect 27 536 35 570
rect 69 536 79 570
rect 27 512 79 536
rect 115 688 169 712
rect 115 654 125 688
rect 159 654 169 688
rect 115 570 169 654
rect 115 536 125 570
rect 159 536 169 570
rect 115 512 169 536
rect 205 688 257 712
rect 205 654 215 688
rect 249 654 257 688
rect 205 570 257 654
rect 205 536 215 570
rect 249 536 257 570
rect 205 512 257 536
rect 1951 688 2003 712
rect 1951 654 1959 688
rect 1993 654 2003 688
rect 1951 570 2003 654
rect 1951 536 1959 570
rect 1993 536 2003 570
rect 1951 512 2003 536
rect 2039 688 2093 712
rect 2039 654 2049 688
rect 2083 654 2093 688
rect 2039 570 2093 654
rect 2039 536 2049 570
rect 2083 536 2093 570
rect 2039 512 2093 536
rect 2129 688 2181 712
rect 2129 654 2139 688
rect 2173 654 2181 688
rect 2129 570 2181 654
rect 2129 536 2139 570
rect 2173 536 2181 570
rect 2129 512 2181 536
<< ndiffc >>
rect 35 349 69 383
rect 125 349 159 383
rect 215 349 249 383
rect 319 349 353 383
rect 403 349 437 383
rect 487 349 521 383
rect 591 349 625 383
rect 675 349 709 383
rect 759 349 793 383
rect 843 349 877 383
rect 927 349 961 383
rect 1011 349 1045 383
rect 1115 349 1149 383
rect 1199 349 1233 383
rect 1283 349 1317 383
rect 1367 349 1401 383
rect 1471 349 1505 383
rect 1555 349 1589 383
rect 1639 349 1673 383
rect 1959 349 1993 383
rect 2049 349 2083 383
rect 2139 349 2173 383
rect 319 72 353 106
rect 403 72 437 106
rect 487 72 521 106
rect 591 72 625 106
rect 675 72 709 106
rect 843 72 877 106
rect 927 72 961 106
rect 1011 72 1045 106
rect 1115 72 1149 106
rect 1199 72 1233 106
rect 1367 72 1401 106
rect 1471 72 1505 106
rect 1555 72 1589 106
rect 1639 72 1673 106
<< pdiffc >>
rect 193 887 227 921
rect 343 887 377 921
rect 691 887 725 921
rect 988 887 1022 921
rect 1087 887 1121 921
rect 1186 887 1220 921
rect 1483 887 1517 921
rect 1831 887 1865 921
rect 1981 887 2015 921
rect 35 654 69 688
rect 35 536 69 570
rect 125 654 159 688
rect 125 536 159 570
rect 215 654 249 688
rect 215 536 249 570
rect 1959 654 1993 688
rect 1959 536 1993 570
rect 2049 654 2083 688
rect 2049 536 2083 570
rect 2139 654 2173 688
rect 2139 536 2173 570
<< poly >>
rect 237 946 273 972
rect 447 946 477 972
rect 531 946 681 972
rect 735 946 885 972
rect 939 946 969 972
rect 1041 946 1077 972
rect 1131 946 1167 972
rect 1239 946 1269 972
rect 1323 946 1473 972
rect 1527 946 1677 972
rect 1731 946 1761 972
rect 1935 946 1971 972
rect 237 836 273 862
rect 237 815 301 836
rect 447 831 477 862
rect 531 836 681 862
rect 735 836 885 862
rect 237 806 257 815
rect 247 781 257 806
rect 291 781 301 815
rect 247 765 301 781
rect 435 815 489 831
rect 435 781 445 815
rect 479 781 489 815
rect 618 815 798 836
rect 939 831 969 862
rect 1041 836 1077 862
rect 1131 836 1167 862
rect 618 806 691 815
rect 435 765 489 781
rect 681 781 691 806
rect 725 806 798 815
rect 927 815 981 831
rect 725 781 735 806
rect 681 765 735 781
rect 927 781 937 815
rect 971 781 981 815
rect 1041 815 1167 836
rect 1239 831 1269 862
rect 1323 836 1473 862
rect 1527 836 1677 862
rect 1041 806 1087 815
rect 927 765 981 781
rect 1077 781 1087 806
rect 1121 806 1167 815
rect 1227 815 1281 831
rect 1121 781 1131 806
rect 1077 765 1131 781
rect 1227 781 1237 815
rect 1271 781 1281 815
rect 1410 815 1590 836
rect 1731 831 1761 862
rect 1935 836 1971 862
rect 1410 806 1483 815
rect 1227 765 1281 781
rect 1473 781 1483 806
rect 1517 806 1590 815
rect 1719 815 1773 831
rect 1517 781 1527 806
rect 1473 765 1527 781
rect 1719 781 1729 815
rect 1763 781 1773 815
rect 1719 765 1773 781
rect 1907 815 1971 836
rect 1907 781 1917 815
rect 1951 806 1971 815
rect 1951 781 1961 806
rect 1907 765 1961 781
rect 79 712 115 738
rect 169 712 205 738
rect 663 706 717 722
rect 663 704 673 706
rect 363 674 673 704
rect 79 470 115 512
rect 169 470 205 512
rect 82 408 112 470
rect 172 408 202 470
rect 363 408 393 674
rect 663 672 673 674
rect 707 704 717 706
rect 1215 706 1269 722
rect 2003 712 2039 738
rect 2093 712 2129 738
rect 1215 704 1225 706
rect 707 674 833 704
rect 707 672 717 674
rect 663 656 717 672
rect 447 616 533 632
rect 447 582 489 616
rect 523 614 533 616
rect 523 584 749 614
rect 523 582 533 584
rect 447 566 533 582
rect 447 408 477 566
rect 571 514 665 530
rect 571 480 581 514
rect 615 480 665 514
rect 571 464 665 480
rect 635 408 665 464
rect 719 408 749 584
rect 803 408 833 674
rect 887 674 1225 704
rect 887 408 917 674
rect 1215 672 1225 674
rect 1259 704 1269 706
rect 1259 674 1357 704
rect 1259 672 1269 674
rect 1215 656 1269 672
rect 971 616 1085 632
rect 971 582 1041 616
rect 1075 614 1085 616
rect 1075 584 1273 614
rect 1075 582 1085 584
rect 971 566 1085 582
rect 971 408 1001 566
rect 1123 514 1189 530
rect 1123 480 1133 514
rect 1167 480 1189 514
rect 1123 464 1189 480
rect 1159 408 1189 464
rect 1243 408 1273 584
rect 1327 408 1357 674
rect 1515 514 1729 530
rect 1515 480 1685 514
rect 1719 480 1729 514
rect 1515 464 1729 480
rect 2003 470 2039 512
rect 2093 470 2129 512
rect 1515 408 1545 464
rect 1599 408 1629 464
rect 2006 408 2036 470
rect 2096 408 2126 470
rect 82 298 112 324
rect 44 282 112 298
rect 44 248 54 282
rect 88 248 112 282
rect 44 232 112 248
rect 172 298 202 324
rect 172 282 240 298
rect 172 248 196 282
rect 230 248 240 282
rect 172 232 240 248
rect 363 131 393 324
rect 447 131 477 324
rect 635 131 665 324
rect 719 131 749 324
rect 803 131 833 324
rect 887 131 917 324
rect 971 131 1001 324
rect 1159 131 1189 324
rect 1243 131 1273 324
rect 1327 131 1357 324
rect 1515 131 1545 324
rect 1599 131 1629 324
rect 2006 298 2036 324
rect 1968 282 2036 298
rect 1968 248 1978 282
rect 2012 248 2036 282
rect 1968 232 2036 248
rect 2096 298 2126 324
rect 2096 282 2164 298
rect 2096 248 2120 282
rect 2154 248 2164 282
rect 2096 232 2164 248
rect 363 21 393 47
rect 447 21 477 47
rect 635 21 665 47
rect 719 21 749 47
rect 803 21 833 47
rect 887 21 917 47
rect 971 21 1001 47
rect 1159 21 1189 47
rect 1243 21 1273 47
rect 1327 21 1357 47
rect 1515 21 1545 47
rect 1599 21 1629 47
<< polycont >>
rect 257 781 291 815
rect 445 781 479 815
rect 691 781 725 815
rect 937 781 971 815
rect 1087 781 1121 815
rect 1237 781 1271 815
rect 1483 781 1517 815
rect 1729 781 1763 815
rect 1917 781 1951 815
rect 673 672 707 706
rect 489 582 523 616
rect 581 480 615 514
rect 1225 672 1259 706
rect 1041 582 1075 616
rect 1133 480 1167 514
rect 1685 480 1719 514
rect 54 248 88 282
rect 196 248 230 282
rect 1978 248 2012 282
rect 2120 248 2154 282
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
rect 891 1003 949 1037
rect 983 1003 1041 1037
rect 1075 1003 1133 1037
rect 1167 1003 1225 1037
rect 1259 1003 1317 1037
rect 1351 1003 1409 1037
rect 1443 1003 1501 1037
rect 1535 1003 1593 1037
rect 1627 1003 1685 1037
rect 1719 1003 1777 1037
rect 1811 1003 1869 1037
rect 1903 1003 1961 1037
rect 1995 1003 2053 1037
rect 2087 1003 2145 1037
rect 2179 1003 2208 1037
rect 25 803 32 837
rect 25 712 59 803
rect 25 704 65 712
rect 25 688 69 704
rect 25 684 35 688
rect 29 676 35 684
rect 35 570 69 654
rect 35 383 69 536
rect 125 688 159 1003
rect 193 921 227 1003
rect 343 921 377 937
rect 193 871 227 887
rect 263 880 270 914
rect 417 914 654 935
rect 377 887 381 893
rect 263 831 297 880
rect 343 871 381 887
rect 451 901 654 914
rect 257 815 297 831
rect 291 810 297 815
rect 257 765 291 781
rect 125 570 159 654
rect 125 520 159 536
rect 215 697 249 704
rect 215 688 235 697
rect 215 570 249 654
rect 347 550 381 871
rect 465 815 479 831
rect 445 765 479 781
rect 529 774 563 831
rect 620 830 654 901
rect 691 921 725 1003
rect 691 871 725 887
rect 767 944 1011 963
rect 767 937 1017 944
rect 767 929 1022 937
rect 767 907 801 929
rect 977 921 1022 929
rect 977 915 988 921
rect 981 908 988 915
rect 988 871 1022 887
rect 1087 921 1121 1003
rect 1087 871 1121 887
rect 1186 921 1220 937
rect 1483 921 1517 1003
rect 1220 887 1417 900
rect 1186 871 1417 887
rect 1831 921 1865 937
rect 1483 871 1517 887
rect 1201 866 1417 871
rect 865 837 899 859
rect 704 831 899 837
rect 1103 835 1110 837
rect 1094 831 1110 835
rect 691 815 899 831
rect 725 803 899 815
rect 937 815 971 831
rect 691 765 725 781
rect 935 781 937 788
rect 935 767 971 781
rect 830 765 971 767
rect 1087 815 1110 831
rect 1237 815 1271 831
rect 1121 799 1130 803
rect 1087 765 1121 781
rect 1271 781 1349 799
rect 1237 765 1349 781
rect 35 333 69 349
rect 125 383 159 399
rect 54 282 88 298
rect 53 248 54 249
rect 53 232 88 248
rect 53 214 87 232
rect 125 17 159 349
rect 215 383 249 536
rect 333 516 381 550
rect 417 670 598 704
rect 673 706 707 731
rect 417 529 451 670
rect 489 616 523 632
rect 564 620 598 670
rect 673 656 707 672
rect 760 620 794 712
rect 564 586 794 620
rect 830 733 969 765
rect 830 648 864 733
rect 1019 718 1053 726
rect 1019 684 1186 718
rect 489 566 523 582
rect 935 550 969 641
rect 1041 616 1075 632
rect 1041 566 1075 582
rect 1152 599 1186 684
rect 1225 706 1259 731
rect 1315 718 1349 765
rect 1225 656 1259 672
rect 1152 565 1235 599
rect 333 405 367 516
rect 417 495 521 529
rect 325 399 367 405
rect 319 383 367 399
rect 215 333 249 349
rect 312 349 319 354
rect 353 376 367 383
rect 403 383 437 399
rect 353 369 361 376
rect 312 333 353 349
rect 487 383 521 495
rect 581 514 615 530
rect 767 516 969 550
rect 581 464 615 480
rect 597 399 606 405
rect 437 354 445 361
rect 403 333 417 349
rect 196 284 230 298
rect 196 282 207 284
rect 196 232 230 248
rect 312 214 346 333
rect 409 325 417 333
rect 487 333 521 349
rect 591 390 606 399
rect 690 405 724 474
rect 681 399 724 405
rect 767 399 801 516
rect 1133 514 1167 530
rect 1005 399 1039 474
rect 1133 464 1167 480
rect 591 383 640 390
rect 625 376 640 383
rect 675 383 724 399
rect 625 369 633 376
rect 591 333 625 349
rect 709 376 724 383
rect 759 383 801 399
rect 709 369 717 376
rect 675 333 709 349
rect 793 376 801 383
rect 843 383 877 399
rect 759 333 793 349
rect 927 383 961 399
rect 877 354 885 361
rect 877 349 892 354
rect 843 347 892 349
rect 843 333 858 347
rect 849 325 858 333
rect 1005 383 1045 399
rect 1005 376 1011 383
rect 961 349 962 354
rect 927 333 962 349
rect 1137 399 1144 405
rect 1201 399 1235 565
rect 1137 390 1149 399
rect 1103 383 1149 390
rect 1103 376 1115 383
rect 1108 369 1115 376
rect 1011 333 1045 349
rect 1115 333 1149 349
rect 1199 383 1235 399
rect 1233 376 1235 383
rect 1271 405 1305 586
rect 1383 613 1417 866
rect 1551 831 1585 873
rect 1824 887 1831 893
rect 1824 871 1865 887
rect 1981 921 2015 1003
rect 1981 871 2015 887
rect 1483 815 1585 831
rect 1517 781 1585 815
rect 1483 780 1585 781
rect 1483 765 1589 780
rect 1495 754 1589 765
rect 1271 399 1312 405
rect 1271 383 1317 399
rect 1271 376 1283 383
rect 1276 369 1283 376
rect 1199 333 1233 349
rect 1367 383 1401 399
rect 1360 354 1367 361
rect 1283 333 1317 349
rect 1355 349 1367 354
rect 1494 399 1500 405
rect 1494 390 1505 399
rect 1460 383 1505 390
rect 1460 376 1471 383
rect 1464 369 1471 376
rect 1355 333 1401 349
rect 1471 333 1505 349
rect 1555 383 1589 754
rect 1656 543 1690 831
rect 1729 815 1763 831
rect 1763 788 1769 794
rect 1729 765 1740 781
rect 1733 758 1740 765
rect 1656 537 1704 543
rect 1656 530 1712 537
rect 1656 514 1719 530
rect 1656 509 1685 514
rect 1676 501 1685 509
rect 1685 464 1719 480
rect 1662 399 1668 405
rect 1662 390 1673 399
rect 1628 383 1673 390
rect 1628 376 1639 383
rect 1632 369 1639 376
rect 928 277 962 333
rect 1355 325 1396 333
rect 1355 298 1389 325
rect 794 264 962 277
rect 760 243 962 264
rect 1208 264 1389 298
rect 410 180 612 214
rect 324 122 333 130
rect 319 106 333 122
rect 410 130 444 180
rect 405 122 444 130
rect 403 106 444 122
rect 353 94 362 103
rect 319 56 353 72
rect 437 103 444 106
rect 578 130 612 180
rect 655 200 689 243
rect 998 207 1137 235
rect 942 201 1137 207
rect 655 166 696 200
rect 662 130 696 166
rect 942 173 1032 201
rect 514 122 518 130
rect 578 122 619 130
rect 662 122 703 130
rect 514 110 521 122
rect 480 106 521 110
rect 480 103 487 106
rect 437 94 441 103
rect 482 94 487 103
rect 403 56 437 72
rect 578 106 625 122
rect 578 103 591 106
rect 583 94 591 103
rect 487 56 521 72
rect 662 106 709 122
rect 662 103 675 106
rect 667 94 675 103
rect 591 56 625 72
rect 942 131 976 173
rect 933 130 976 131
rect 1017 130 1026 131
rect 871 122 875 130
rect 932 122 976 130
rect 1016 122 1026 130
rect 871 117 877 122
rect 837 106 877 117
rect 837 103 843 106
rect 839 94 843 103
rect 675 56 709 72
rect 843 56 877 72
rect 927 106 976 122
rect 961 103 976 106
rect 1011 106 1026 122
rect 1103 130 1137 201
rect 1208 228 1242 264
rect 1285 194 1299 228
rect 1285 137 1319 194
rect 1215 132 1319 137
rect 1206 130 1319 132
rect 1103 122 1144 130
rect 1204 122 1319 130
rect 1103 106 1149 122
rect 1103 103 1115 106
rect 961 94 970 103
rect 961 93 969 94
rect 927 56 961 72
rect 1045 94 1054 103
rect 1108 94 1115 103
rect 1045 93 1053 94
rect 1011 56 1045 72
rect 1115 56 1149 72
rect 1199 106 1319 122
rect 1233 103 1319 106
rect 1389 122 1396 130
rect 1475 122 1481 130
rect 1389 110 1401 122
rect 1355 106 1401 110
rect 1355 103 1367 106
rect 1233 94 1244 103
rect 1360 94 1367 103
rect 1233 92 1242 94
rect 1199 56 1233 72
rect 1471 106 1481 122
rect 1555 106 1589 349
rect 1639 333 1673 349
rect 1754 347 1788 579
rect 1824 228 1858 871
rect 1935 838 1944 839
rect 1935 831 1945 838
rect 1901 815 1951 831
rect 1901 810 1917 815
rect 1907 802 1917 810
rect 1908 801 1917 802
rect 1917 765 1951 781
rect 1977 712 1986 714
rect 1977 704 1987 712
rect 1977 688 1993 704
rect 1949 676 1959 684
rect 1950 674 1959 676
rect 1959 570 1993 654
rect 1959 383 1993 536
rect 2049 688 2083 1003
rect 2125 712 2159 754
rect 2125 704 2167 712
rect 2125 688 2173 704
rect 2125 684 2139 688
rect 2131 676 2139 684
rect 2049 570 2083 654
rect 2049 520 2083 536
rect 2139 570 2173 654
rect 1959 333 1993 349
rect 2049 383 2083 399
rect 1998 282 2012 298
rect 1978 232 2012 248
rect 1401 72 1471 88
rect 1505 94 1511 103
rect 1367 56 1505 72
rect 1662 122 1668 130
rect 1662 106 1673 122
rect 1632 94 1639 103
rect 1383 54 1494 56
rect 1555 17 1589 72
rect 1639 56 1673 72
rect 2049 17 2083 349
rect 2139 383 2173 536
rect 2139 333 2173 349
rect 2120 282 2154 298
rect 2118 248 2120 249
rect 2118 232 2154 248
rect 2118 228 2152 232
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
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2208 17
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
rect 949 1003 983 1037
rect 1041 1003 1075 1037
rect 1133 1003 1167 1037
rect 1225 1003 1259 1037
rect 1317 1003 1351 1037
rect 1409 1003 1443 1037
rect 1501 1003 1535 1037
rect 1593 1003 1627 1037
rect 1685 1003 1719 1037
rect 1777 1003 1811 1037
rect 1869 1003 1903 1037
rect 1961 1003 1995 1037
rect 2053 1003 2087 1037
rect 2145 1003 2179 1037
rect 32 803 66 837
rect 270 880 304 914
rect 417 880 451 914
rect 235 688 269 697
rect 235 663 249 688
rect 249 663 269 688
rect 431 815 465 837
rect 529 831 563 865
rect 431 803 445 815
rect 445 803 465 815
rect 767 873 801 907
rect 865 859 899 893
rect 1551 873 1585 907
rect 620 796 654 830
rect 529 740 563 774
rect 1110 815 1144 837
rect 1110 803 1121 815
rect 1121 803 1144 815
rect 53 180 87 214
rect 639 697 673 731
rect 760 712 794 746
rect 1019 726 1053 760
rect 830 614 864 648
rect 935 641 969 675
rect 1315 684 1349 718
rect 690 474 724 508
rect 417 349 437 354
rect 437 349 451 354
rect 207 282 241 284
rect 207 250 230 282
rect 230 250 241 282
rect 417 320 451 349
rect 606 390 640 424
rect 1005 474 1039 508
rect 858 313 892 347
rect 1103 390 1137 424
rect 1271 586 1305 620
rect 1656 831 1690 865
rect 1383 579 1417 613
rect 1460 390 1494 424
rect 1740 781 1763 788
rect 1763 781 1774 788
rect 1740 754 1774 781
rect 1754 579 1788 613
rect 1628 390 1662 424
rect 655 243 689 277
rect 760 264 794 298
rect 312 180 346 214
rect 333 106 367 137
rect 333 103 353 106
rect 353 103 367 106
rect 480 110 514 144
rect 837 117 871 151
rect 1026 106 1060 137
rect 1026 103 1045 106
rect 1045 103 1060 106
rect 1208 194 1242 228
rect 1299 194 1333 228
rect 1355 110 1389 144
rect 1481 106 1515 137
rect 1481 103 1505 106
rect 1505 103 1515 106
rect 1754 313 1788 347
rect 1901 831 1935 865
rect 1943 688 1977 718
rect 1943 684 1959 688
rect 1959 684 1977 688
rect 2125 754 2159 788
rect 1964 282 1998 298
rect 1964 264 1978 282
rect 1978 264 1998 282
rect 1824 194 1858 228
rect 1628 106 1662 137
rect 1628 103 1639 106
rect 1639 103 1662 106
rect 2118 194 2152 228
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
rect 949 -17 983 17
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
<< metal1 >>
rect 0 1037 2208 1086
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
rect 891 1003 949 1037
rect 983 1003 1041 1037
rect 1075 1003 1133 1037
rect 1167 1003 1225 1037
rect 1259 1003 1317 1037
rect 1351 1003 1409 1037
rect 1443 1003 1501 1037
rect 1535 1003 1593 1037
rect 1627 1003 1685 1037
rect 1719 1003 1777 1037
rect 1811 1003 1869 1037
rect 1903 1003 1961 1037
rect 1995 1003 2053 1037
rect 2087 1003 2145 1037
rect 2179 1003 2208 1037
rect 0 954 2208 1003
rect 273 920 448 925
rect 258 914 463 920
rect 258 880 270 914
rect 304 897 417 914
rect 304 880 316 897
rect 258 874 316 880
rect 405 880 417 897
rect 451 880 463 914
rect 755 907 813 913
rect 755 897 767 907
rect 405 874 463 880
rect 532 873 767 897
rect 801 873 813 907
rect 1539 907 1597 913
rect 1539 904 1551 907
rect 532 871 813 873
rect 517 869 813 871
rect 517 865 575 869
rect 755 867 813 869
rect 853 893 911 899
rect 20 837 78 843
rect 20 803 32 837
rect 66 834 78 837
rect 419 837 477 843
rect 419 834 431 837
rect 66 806 431 834
rect 66 803 78 806
rect 20 797 78 803
rect 419 803 431 806
rect 465 803 477 837
rect 517 831 529 865
rect 563 831 575 865
rect 853 859 865 893
rect 899 890 911 893
rect 1029 890 1551 904
rect 899 876 1551 890
rect 899 862 1057 876
rect 1539 873 1551 876
rect 1585 873 1597 907
rect 1539 867 1597 873
rect 1644 865 1702 871
rect 899 859 911 862
rect 853 853 911 859
rect 1098 837 1156 843
rect 517 825 575 831
rect 608 830 666 836
rect 1098 834 1110 837
rect 419 797 477 803
rect 608 796 620 830
rect 654 827 666 830
rect 654 813 707 827
rect 945 813 1110 834
rect 654 806 1110 813
rect 654 796 973 806
rect 1098 803 1110 806
rect 1144 834 1156 837
rect 1644 834 1656 865
rect 1144 831 1656 834
rect 1690 862 1702 865
rect 1889 865 1947 871
rect 1889 862 1901 865
rect 1690 834 1901 862
rect 1690 831 1702 834
rect 1144 825 1702 831
rect 1889 831 1901 834
rect 1935 831 1947 865
rect 1889 825 1947 831
rect 1144 806 1687 825
rect 1144 803 1156 806
rect 1098 797 1156 803
rect 608 790 973 796
rect 679 785 973 790
rect 1728 788 1786 794
rect 517 774 575 780
rect 517 764 529 774
rect 161 740 529 764
rect 563 740 575 774
rect 1007 760 1065 766
rect 1007 757 1019 760
rect 763 752 1019 757
rect 748 746 1019 752
rect 161 736 575 740
rect 161 624 189 736
rect 517 734 575 736
rect 633 731 692 743
rect 223 697 281 703
rect 223 663 235 697
rect 269 694 281 697
rect 633 697 639 731
rect 673 697 692 731
rect 748 712 760 746
rect 794 729 1019 746
rect 794 712 806 729
rect 1007 726 1019 729
rect 1053 726 1065 760
rect 1728 754 1740 788
rect 1774 785 1786 788
rect 2113 788 2171 794
rect 2113 785 2125 788
rect 1774 757 2125 785
rect 1774 754 1786 757
rect 1728 748 1786 754
rect 2113 754 2125 757
rect 2159 754 2171 788
rect 2113 748 2171 754
rect 1007 720 1065 726
rect 748 706 806 712
rect 1303 718 1361 724
rect 269 666 591 694
rect 633 685 692 697
rect 1303 684 1315 718
rect 1349 715 1361 718
rect 1931 718 1989 724
rect 1931 715 1943 718
rect 1349 687 1943 715
rect 1349 684 1361 687
rect 269 663 281 666
rect 223 657 281 663
rect 563 645 591 666
rect 923 675 981 681
rect 1303 678 1361 684
rect 1931 684 1943 687
rect 1977 684 1989 718
rect 1931 678 1989 684
rect 818 648 876 654
rect 818 645 830 648
rect 161 596 350 624
rect 563 617 830 645
rect 818 614 830 617
rect 864 614 876 648
rect 923 641 935 675
rect 969 672 981 675
rect 969 644 1176 672
rect 969 641 981 644
rect 923 635 981 641
rect 818 608 876 614
rect 1148 617 1176 644
rect 1259 620 1317 626
rect 1259 617 1271 620
rect 195 284 253 290
rect 195 250 207 284
rect 241 281 253 284
rect 322 281 350 596
rect 1148 589 1271 617
rect 1259 586 1271 589
rect 1305 586 1317 620
rect 1259 580 1317 586
rect 1371 613 1429 619
rect 1371 579 1383 613
rect 1417 610 1429 613
rect 1742 613 1800 619
rect 1742 610 1754 613
rect 1417 582 1754 610
rect 1417 579 1429 582
rect 1371 573 1429 579
rect 1742 579 1754 582
rect 1788 579 1800 613
rect 1742 573 1800 579
rect 678 508 736 514
rect 678 474 690 508
rect 724 505 736 508
rect 993 508 1051 514
rect 993 505 1005 508
rect 724 477 1005 505
rect 724 474 736 477
rect 678 468 736 474
rect 993 474 1005 477
rect 1039 474 1051 508
rect 993 468 1051 474
rect 594 424 652 430
rect 594 390 606 424
rect 640 421 652 424
rect 1091 424 1149 430
rect 1091 421 1103 424
rect 640 393 1103 421
rect 640 390 652 393
rect 594 384 652 390
rect 1091 390 1103 393
rect 1137 421 1149 424
rect 1448 424 1506 430
rect 1448 421 1460 424
rect 1137 393 1460 421
rect 1137 390 1149 393
rect 1091 384 1149 390
rect 1448 390 1460 393
rect 1494 421 1506 424
rect 1616 424 1674 430
rect 1616 421 1628 424
rect 1494 393 1628 421
rect 1494 390 1506 393
rect 1448 384 1506 390
rect 1616 390 1628 393
rect 1662 390 1674 424
rect 1616 384 1674 390
rect 405 354 463 360
rect 405 320 417 354
rect 451 351 463 354
rect 451 323 791 351
rect 451 320 463 323
rect 405 314 463 320
rect 748 304 791 323
rect 846 347 904 353
rect 846 313 858 347
rect 892 344 904 347
rect 1742 347 1800 353
rect 1742 344 1754 347
rect 892 316 1754 344
rect 892 313 904 316
rect 846 307 904 313
rect 1742 313 1754 316
rect 1788 344 1800 347
rect 1788 316 1995 344
rect 1788 313 1800 316
rect 1742 307 1800 313
rect 1952 304 1995 316
rect 748 298 806 304
rect 241 274 420 281
rect 643 277 701 283
rect 643 274 655 277
rect 241 253 655 274
rect 241 250 253 253
rect 195 244 253 250
rect 392 246 655 253
rect 643 243 655 246
rect 689 243 701 277
rect 748 264 760 298
rect 794 264 806 298
rect 748 258 806 264
rect 1952 298 2010 304
rect 1952 264 1964 298
rect 1998 264 2010 298
rect 1952 258 2010 264
rect 643 237 701 243
rect 1196 228 1254 234
rect 1196 225 1208 228
rect 41 214 99 220
rect 41 180 53 214
rect 87 211 99 214
rect 300 218 358 220
rect 300 214 602 218
rect 300 211 312 214
rect 87 183 312 211
rect 87 180 99 183
rect 41 174 99 180
rect 300 180 312 183
rect 346 204 602 214
rect 735 204 1208 225
rect 346 197 1208 204
rect 346 190 763 197
rect 346 180 358 190
rect 300 174 358 180
rect 574 176 763 190
rect 1196 194 1208 197
rect 1242 194 1254 228
rect 1196 188 1254 194
rect 1287 228 1345 234
rect 1287 194 1299 228
rect 1333 225 1345 228
rect 1812 228 1870 234
rect 1812 225 1824 228
rect 1333 197 1824 225
rect 1333 194 1345 197
rect 1287 188 1345 194
rect 1812 194 1824 197
rect 1858 225 1870 228
rect 2106 228 2164 234
rect 2106 225 2118 228
rect 1858 197 2118 225
rect 1858 194 1870 197
rect 1812 188 1870 194
rect 2106 194 2118 197
rect 2152 194 2164 228
rect 2106 188 2164 194
rect 825 155 883 157
rect 825 151 1057 155
rect 468 148 526 150
rect 825 148 837 151
rect 468 144 837 148
rect 321 141 379 143
rect 468 141 480 144
rect 321 137 480 141
rect 321 103 333 137
rect 367 113 480 137
rect 367 103 379 113
rect 468 110 480 113
rect 514 120 837 144
rect 514 110 526 120
rect 825 117 837 120
rect 871 143 1057 151
rect 1343 144 1401 150
rect 871 141 1072 143
rect 1343 141 1355 144
rect 871 137 1355 141
rect 871 127 1026 137
rect 871 117 883 127
rect 825 111 883 117
rect 468 104 526 110
rect 321 97 379 103
rect 1014 103 1026 127
rect 1060 113 1355 137
rect 1060 103 1072 113
rect 1343 110 1355 113
rect 1389 110 1401 144
rect 1343 104 1401 110
rect 1469 137 1527 143
rect 1014 97 1072 103
rect 1469 103 1481 137
rect 1515 134 1527 137
rect 1616 137 1674 143
rect 1616 134 1628 137
rect 1515 106 1628 134
rect 1515 103 1527 106
rect 1469 97 1527 103
rect 1616 103 1628 106
rect 1662 103 1674 137
rect 1616 97 1674 103
rect 0 17 2208 66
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
rect 891 -17 949 17
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1501 17
rect 1535 -17 1593 17
rect 1627 -17 1685 17
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2208 17
rect 0 -66 2208 -17
<< labels >>
flabel locali 1225 697 1259 722 0 FreeSans 1600 0 0 0 A
port 1 nsew signal input
flabel locali 673 706 707 731 0 FreeSans 1600 0 0 0 A_N
port 2 nsew signal input
flabel locali 1041 566 1075 595 0 FreeSans 1600 0 0 0 B
port 3 nsew signal input
flabel locali 489 566 523 595 0 FreeSans 1600 0 0 0 B_N
port 4 nsew signal input
flabel locali 1133 493 1167 527 0 FreeSans 1600 0 0 0 CIN
port 5 nsew signal input
flabel locali 581 493 615 527 0 FreeSans 1600 0 0 0 CIN_N
port 6 nsew signal input
flabel locali 1685 493 1719 527 0 FreeSans 1600 0 0 0 CLK
port 7 nsew clock input
flabel locali 2145 425 2173 459 0 FreeSans 1600 0 0 0 COUT
port 12 nsew signal output
flabel locali 215 425 247 459 0 FreeSans 1600 0 0 0 COUT_N
port 13 nsew signal output
flabel locali 35 425 63 459 0 FreeSans 1600 0 0 0 SUM
port 14 nsew signal output
flabel locali 1961 425 1993 459 0 FreeSans 1600 0 0 0 SUM_N
port 15 nsew signal output
flabel metal1 29 -17 63 17 0 FreeSans 1600 0 0 0 VGND
port 8 nsew ground bidirectional abutment
flabel pwell 29 34 63 68 0 FreeSans 1600 0 0 0 VNB
port 9 nsew ground bidirectional
flabel nwell 29 952 63 986 0 FreeSans 1600 0 0 0 VPB
port 10 nsew power bidirectional
flabel metal1 29 1003 63 1037 0 FreeSans 1600 0 0 0 VPWR
port 11 nsew power bidirectional abutment
flabel locali 343 871 377 937 0 FreeSans 1600 0 0 0 sum_node
flabel locali 1186 871 1220 937 0 FreeSans 1600 0 0 0 sum_n_node
flabel locali 1831 871 1865 937 0 FreeSans 1600 0 0 0 cout_node
flabel locali 988 871 1022 937 0 FreeSans 1600 0 0 0 cout_n_node
<< properties >>
string FIXED_BBOX 0 0 2208 1020
string LEFclass CORE
string LEFsite ilde_15t
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 2208 476
string MASKHINTS_PSDM 0 476 2208 1058
<< end >>
