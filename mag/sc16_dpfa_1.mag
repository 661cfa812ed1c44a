magic
tech sky130A
magscale 1 2
timestamp 1797708667
<< checkpaint >>
rect -1260 2386 4940 2413
rect -1298 -716 4978 2386
rect -1260 -1325 4940 -716
<< nwell >>
rect -38 544 3718 1126
<< pwell >>
rect 0 -17 3680 480
<< scnmos >>
rect 121 80 151 164
rect 217 80 247 164
rect 417 80 447 210
rect 513 80 543 210
rect 609 80 639 210
rect 705 80 735 210
rect 801 80 831 210
rect 897 80 927 210
rect 993 80 1023 210
rect 1089 80 1119 210
rect 1289 80 1319 210
rect 1489 80 1519 210
rect 1585 80 1615 210
rect 1681 80 1711 210
rect 1777 80 1807 210
rect 1873 80 1903 210
rect 1969 80 1999 210
rect 2065 80 2095 210
rect 2161 80 2191 210
rect 2361 80 2391 210
rect 2561 80 2591 210
rect 2657 80 2687 210
rect 2753 80 2783 210
rect 2849 80 2879 210
rect 2945 80 2975 210
rect 3041 80 3071 210
rect 3137 80 3167 210
rect 3233 80 3263 210
rect 3433 80 3463 164
rect 3529 80 3559 164
<< scpmos >>
rect 121 840 151 1040
rect 217 840 247 1040
rect 897 840 927 924
rect 993 840 1023 924
rect 2657 840 2687 924
rect 2753 840 2783 924
rect 3433 840 3463 1040
rect 3529 840 3559 1040
<< scpmoshvt >>
rect 1263 840 1463 1008
rect 1529 840 1729 1008
rect 1951 840 2151 1008
rect 2217 840 2417 1008
<< ndiff >>
rect 359 196 417 210
rect 63 139 121 164
rect 63 105 76 139
rect 110 105 121 139
rect 63 80 121 105
rect 151 139 217 164
rect 151 105 167 139
rect 201 105 217 139
rect 151 80 217 105
rect 247 139 305 164
rect 247 105 258 139
rect 292 105 305 139
rect 247 80 305 105
rect 359 162 372 196
rect 406 162 417 196
rect 359 128 417 162
rect 359 94 372 128
rect 406 94 417 128
rect 359 80 417 94
rect 447 196 513 210
rect 447 162 463 196
rect 497 162 513 196
rect 447 128 513 162
rect 447 94 463 128
rect 497 94 513 128
rect 447 80 513 94
rect 543 196 609 210
rect 543 162 559 196
rect 593 162 609 196
rect 543 128 609 162
rect 543 94 559 128
rect 593 94 609 128
rect 543 80 609 94
rect 639 196 705 210
rect 639 162 655 196
rect 689 162 705 196
rect 639 128 705 162
rect 639 94 655 128
rect 689 94 705 128
rect 639 80 705 94
rect 735 196 801 210
rect 735 162 751 196
rect 785 162 801 196
rect 735 128 801 162
rect 735 94 751 128
rect 785 94 801 128
rect 735 80 801 94
rect 831 80 897 210
rect 927 196 993 210
rect 927 162 943 196
rect 977 162 993 196
rect 927 128 993 162
rect 927 94 943 128
rect 977 94 993 128
rect 927 80 993 94
rect 1023 80 1089 210
rect 1119 196 1177 210
rect 1119 162 1130 196
rect 1164 162 1177 196
rect 1119 128 1177 162
rect 1119 94 1130 128
rect 1164 94 1177 128
rect 1119 80 1177 94
rect 1231 196 1289 210
rect 1231 162 1244 196
rect 1278 162 1289 196
rect 1231 128 1289 162
rect 1231 94 1244 128
rect 1278 94 1289 128
rect 1231 80 1289 94
rect 1319 196 1377 210
rect 1319 162 1330 196
rect 1364 162 1377 196
rect 1319 128 1377 162
rect 1319 94 1330 128
rect 1364 94 1377 128
rect 1319 80 1377 94
rect 1431 196 1489 210
rect 1431 162 1444 196
rect 1478 162 1489 196
rect 1431 128 1489 162
rect 1431 94 1444 128
rect 1478 94 1489 128
rect 1431 80 1489 94
rect 1519 196 1585 210
rect 1519 162 1535 196
rect 1569 162 1585 196
rect 1519 128 1585 162
rect 1519 94 1535 128
rect 1569 94 1585 128
rect 1519 80 1585 94
rect 1615 196 1681 210
rect 1615 162 1631 196
rect 1665 162 1681 196
rect 1615 128 1681 162
rect 1615 94 1631 128
rect 1665 94 1681 128
rect 1615 80 1681 94
rect 1711 196 1777 210
rect 1711 162 1727 196
rect 1761 162 1777 196
rect 1711 128 1777 162
rect 1711 94 1727 128
rect 1761 94 1777 128
rect 1711 80 1777 94
rect 1807 196 1873 210
rect 1807 162 1823 196
rect 1857 162 1873 196
rect 1807 128 1873 162
rect 1807 94 1823 128
rect 1857 94 1873 128
rect 1807 80 1873 94
rect 1903 196 1969 210
rect 1903 162 1919 196
rect 1953 162 1969 196
rect 1903 128 1969 162
rect 1903 94 1919 128
rect 1953 94 1969 128
rect 1903 80 1969 94
rect 1999 196 2065 210
rect 1999 162 2015 196
rect 2049 162 2065 196
rect 1999 128 2065 162
rect 1999 94 2015 128
rect 2049 94 2065 128
rect 1999 80 2065 94
rect 2095 196 2161 210
rect 2095 162 2111 196
rect 2145 162 2161 196
rect 2095 128 2161 162
rect 2095 94 2111 128
rect 2145 94 2161 128
rect 2095 80 2161 94
rect 2191 196 2249 210
rect 2191 162 2202 196
rect 2236 162 2249 196
rect 2191 128 2249 162
rect 2191 94 2202 128
rect 2236 94 2249 128
rect 2191 80 2249 94
rect 2303 196 2361 210
rect 2303 162 2316 196
rect 2350 162 2361 196
rect 2303 128 2361 162
rect 2303 94 2316 128
rect 2350 94 2361 128
rect 2303 80 2361 94
rect 2391 196 2449 210
rect 2391 162 2402 196
rect 2436 162 2449 196
rect 2391 128 2449 162
rect 2391 94 2402 128
rect 2436 94 2449 128
rect 2391 80 2449 94
rect 2503 196 2561 210
rect 2503 162 2516 196
rect 2550 162 2561 196
rect 2503 128 2561 162
rect 2503 94 2516 128
rect 2550 94 2561 128
rect 2503 80 2561 94
rect 2591 80 2657 210
rect 2687 196 2753 210
rect 2687 162 2703 196
rect 2737 162 2753 196
rect 2687 128 2753 162
rect 2687 94 2703 128
rect 2737 94 2753 128
rect 2687 80 2753 94
rect 2783 80 2849 210
rect 2879 196 2945 210
rect 2879 162 2895 196
rect 2929 162 2945 196
rect 2879 128 2945 162
rect 2879 94 2895 128
rect 2929 94 2945 128
rect 2879 80 2945 94
rect 2975 196 3041 210
rect 2975 162 2991 196
rect 3025 162 3041 196
rect 2975 128 3041 162
rect 2975 94 2991 128
rect 3025 94 3041 128
rect 2975 80 3041 94
rect 3071 196 3137 210
rect 3071 162 3087 196
rect 3121 162 3137 196
rect 3071 128 3137 162
rect 3071 94 3087 128
rect 3121 94 3137 128
rect 3071 80 3137 94
rect 3167 196 3233 210
rect 3167 162 3183 196
rect 3217 162 3233 196
rect 3167 128 3233 162
rect 3167 94 3183 128
rect 3217 94 3233 128
rect 3167 80 3233 94
rect 3263 196 3321 210
rect 3263 162 3274 196
rect 3308 162 3321 196
rect 3263 128 3321 162
rect 3263 94 3274 128
rect 3308 94 3321 128
rect 3263 80 3321 94
rect 3375 139 3433 164
rect 3375 105 3388 139
rect 3422 105 3433 139
rect 3375 80 3433 105
rect 3463 139 3529 164
rect 3463 105 3479 139
rect 3513 105 3529 139
rect 3463 80 3529 105
rect 3559 139 3617 164
rect 3559 105 3570 139
rect 3604 105 3617 139
rect 3559 80 3617 105
<< pdiff >>
rect 63 987 121 1040
rect 63 953 76 987
rect 110 953 121 987
rect 63 919 121 953
rect 63 885 76 919
rect 110 885 121 919
rect 63 840 121 885
rect 151 1025 217 1040
rect 151 991 167 1025
rect 201 991 217 1025
rect 151 957 217 991
rect 151 923 167 957
rect 201 923 217 957
rect 151 889 217 923
rect 151 855 167 889
rect 201 855 217 889
rect 151 840 217 855
rect 247 987 305 1040
rect 247 953 258 987
rect 292 953 305 987
rect 247 919 305 953
rect 1205 975 1263 1008
rect 1205 941 1218 975
rect 1252 941 1263 975
rect 247 885 258 919
rect 292 885 305 919
rect 247 840 305 885
rect 839 899 897 924
rect 839 865 852 899
rect 886 865 897 899
rect 839 840 897 865
rect 927 899 993 924
rect 927 865 943 899
rect 977 865 993 899
rect 927 840 993 865
rect 1023 899 1081 924
rect 1023 865 1034 899
rect 1068 865 1081 899
rect 1023 840 1081 865
rect 1205 907 1263 941
rect 1205 873 1218 907
rect 1252 873 1263 907
rect 1205 840 1263 873
rect 1463 975 1529 1008
rect 1463 941 1479 975
rect 1513 941 1529 975
rect 1463 907 1529 941
rect 1463 873 1479 907
rect 1513 873 1529 907
rect 1463 840 1529 873
rect 1729 975 1787 1008
rect 1729 941 1740 975
rect 1774 941 1787 975
rect 1729 907 1787 941
rect 1729 873 1740 907
rect 1774 873 1787 907
rect 1729 840 1787 873
rect 1893 975 1951 1008
rect 1893 941 1906 975
rect 1940 941 1951 975
rect 1893 907 1951 941
rect 1893 873 1906 907
rect 1940 873 1951 907
rect 1893 840 1951 873
rect 2151 975 2217 1008
rect 2151 941 2167 975
rect 2201 941 2217 975
rect 2151 907 2217 941
rect 2151 873 2167 907
rect 2201 873 2217 907
rect 2151 840 2217 873
rect 2417 975 2475 1008
rect 2417 941 2428 975
rect 2462 941 2475 975
rect 3375 987 3433 1040
rect 3375 953 3388 987
rect 3422 953 3433 987
rect 2417 907 2475 941
rect 2417 873 2428 907
rect 2462 873 2475 907
rect 2417 840 2475 873
rect 2599 899 2657 924
rect 2599 865 2612 899
rect 2646 865 2657 899
rect 2599 840 2657 865
rect 2687 899 2753 924
rect 2687 865 2703 899
rect 2737 865 2753 899
rect 2687 840 2753 865
rect 2783 899 2841 924
rect 2783 865 2794 899
rect 2828 865 2841 899
rect 2783 840 2841 865
rect 3375 919 3433 953
rect 3375 885 3388 919
rect 3422 885 3433 919
rect 3375 840 3433 885
rect 3463 1025 3529 1040
rect 3463 991 3479 1025
rect 3513 991 3529 1025
rect 3463 957 3529 991
rect 3463 923 3479 957
rect 3513 923 3529 957
rect 3463 889 3529 923
rect 3463 855 3479 889
rect 3513 855 3529 889
rect 3463 840 3529 855
rect 3559 987 3617 1040
rect 3559 953 3570 987
rect 3604 953 3617 987
rect 3559 919 3617 953
rect 3559 885 3570 919
rect 3604 885 3617 919
rect 3559 840 3617 885
<< ndiffc >>
rect 76 105 110 139
rect 167 105 201 139
rect 258 105 292 139
rect 372 162 406 196
rect 372 94 406 128
rect 463 162 497 196
rect 463 94 497 128
rect 559 162 593 196
rect 559 94 593 128
rect 655 162 689 196
rect 655 94 689 128
rect 751 162 785 196
rect 751 94 785 128
rect 943 162 977 196
rect 943 94 977 128
rect 1130 162 1164 196
rect 1130 94 1164 128
rect 1244 162 1278 196
rect 1244 94 1278 128
rect 1330 162 1364 196
rect 1330 94 1364 128
rect 1444 162 1478 196
rect 1444 94 1478 128
rect 1535 162 1569 196
rect 1535 94 1569 128
rect 1631 162 1665 196
rect 1631 94 1665 128
rect 1727 162 1761 196
rect 1727 94 1761 128
rect 1823 162 1857 196
rect 1823 94 1857 128
rect 1919 162 1953 196
rect 1919 94 1953 128
rect 2015 162 2049 196
rect 2015 94 2049 128
rect 2111 162 2145 196
rect 2111 94 2145 128
rect 2202 162 2236 196
rect 2202 94 2236 128
rect 2316 162 2350 196
rect 2316 94 2350 128
rect 2402 162 2436 196
rect 2402 94 2436 128
rect 2516 162 2550 196
rect 2516 94 2550 128
rect 2703 162 2737 196
rect 2703 94 2737 128
rect 2895 162 2929 196
rect 2895 94 2929 128
rect 2991 162 3025 196
rect 2991 94 3025 128
rect 3087 162 3121 196
rect 3087 94 3121 128
rect 3183 162 3217 196
rect 3183 94 3217 128
rect 3274 162 3308 196
rect 3274 94 3308 128
rect 3388 105 3422 139
rect 3479 105 3513 139
rect 3570 105 3604 139
<< pdiffc >>
rect 76 953 110 987
rect 76 885 110 919
rect 167 991 201 1025
rect 167 923 201 957
rect 167 855 201 889
rect 258 953 292 987
rect 1218 941 1252 975
rect 258 885 292 919
rect 852 865 886 899
rect 943 865 977 899
rect 1034 865 1068 899
rect 1218 873 1252 907
rect 1479 941 1513 975
rect 1479 873 1513 907
rect 1740 941 1774 975
rect 1740 873 1774 907
rect 1906 941 1940 975
rect 1906 873 1940 907
rect 2167 941 2201 975
rect 2167 873 2201 907
rect 2428 941 2462 975
rect 3388 953 3422 987
rect 2428 873 2462 907
rect 2612 865 2646 899
rect 2703 865 2737 899
rect 2794 865 2828 899
rect 3388 885 3422 919
rect 3479 991 3513 1025
rect 3479 923 3513 957
rect 3479 855 3513 889
rect 3570 953 3604 987
rect 3570 885 3604 919
<< poly >>
rect 121 1040 151 1066
rect 217 1040 247 1066
rect 3433 1040 3463 1066
rect 3529 1040 3559 1066
rect 1263 1008 1463 1034
rect 1529 1008 1729 1034
rect 1951 1008 2151 1034
rect 2217 1008 2417 1034
rect 897 924 927 950
rect 993 924 1023 950
rect 2657 924 2687 950
rect 2753 924 2783 950
rect 121 475 151 840
rect 217 611 247 840
rect 789 731 843 747
rect 789 697 799 731
rect 833 697 843 731
rect 789 681 843 697
rect 205 595 259 611
rect 205 561 215 595
rect 249 561 259 595
rect 205 545 259 561
rect 693 595 747 611
rect 693 561 703 595
rect 737 561 747 595
rect 693 545 747 561
rect 109 459 163 475
rect 109 425 119 459
rect 153 425 163 459
rect 109 409 163 425
rect 121 164 151 409
rect 217 164 247 545
rect 405 527 459 543
rect 405 493 415 527
rect 449 493 459 527
rect 405 477 459 493
rect 417 210 447 477
rect 597 391 651 407
rect 597 357 607 391
rect 641 357 651 391
rect 597 341 651 357
rect 501 323 555 339
rect 501 289 511 323
rect 545 289 555 323
rect 501 273 555 289
rect 513 210 543 273
rect 609 210 639 341
rect 705 210 735 545
rect 801 210 831 681
rect 897 679 927 840
rect 885 663 939 679
rect 885 629 895 663
rect 929 629 939 663
rect 885 613 939 629
rect 897 210 927 613
rect 993 475 1023 840
rect 1263 809 1463 840
rect 1529 809 1729 840
rect 1951 809 2151 840
rect 2217 809 2417 840
rect 1336 793 1390 809
rect 1336 759 1346 793
rect 1380 759 1390 793
rect 1077 731 1131 747
rect 1336 743 1390 759
rect 1602 793 1656 809
rect 1602 759 1612 793
rect 1646 759 1656 793
rect 1602 743 1656 759
rect 2024 793 2078 809
rect 2024 759 2034 793
rect 2068 759 2078 793
rect 2024 743 2078 759
rect 2290 793 2344 809
rect 2290 759 2300 793
rect 2334 759 2344 793
rect 2290 743 2344 759
rect 1077 697 1087 731
rect 1121 697 1131 731
rect 1077 681 1131 697
rect 2549 731 2603 747
rect 2549 697 2559 731
rect 2593 697 2603 731
rect 2549 681 2603 697
rect 981 459 1035 475
rect 981 425 991 459
rect 1025 425 1035 459
rect 981 409 1035 425
rect 993 210 1023 409
rect 1089 210 1119 681
rect 1477 595 1531 611
rect 1477 561 1487 595
rect 1521 561 1531 595
rect 1477 545 1531 561
rect 2053 595 2107 611
rect 2053 561 2063 595
rect 2097 561 2107 595
rect 2053 545 2107 561
rect 1277 323 1331 339
rect 1277 289 1287 323
rect 1321 289 1331 323
rect 1277 273 1331 289
rect 1289 210 1319 273
rect 1489 210 1519 545
rect 1573 527 1627 543
rect 1573 493 1583 527
rect 1617 493 1627 527
rect 1573 477 1627 493
rect 1585 210 1615 477
rect 1669 391 1723 407
rect 1669 357 1679 391
rect 1713 357 1723 391
rect 1669 341 1723 357
rect 1861 391 1915 407
rect 1861 357 1871 391
rect 1905 357 1915 391
rect 1861 341 1915 357
rect 1681 210 1711 341
rect 1765 323 1819 339
rect 1765 289 1775 323
rect 1809 289 1819 323
rect 1765 273 1819 289
rect 1777 210 1807 273
rect 1873 210 1903 341
rect 1957 323 2011 339
rect 1957 289 1967 323
rect 2001 289 2011 323
rect 1957 273 2011 289
rect 1969 210 1999 273
rect 2065 210 2095 545
rect 2149 527 2203 543
rect 2149 493 2159 527
rect 2193 493 2203 527
rect 2149 477 2203 493
rect 2161 210 2191 477
rect 2349 391 2403 407
rect 2349 357 2359 391
rect 2393 357 2403 391
rect 2349 341 2403 357
rect 2361 210 2391 341
rect 2561 210 2591 681
rect 2657 475 2687 840
rect 2753 679 2783 840
rect 2837 731 2891 747
rect 2837 697 2847 731
rect 2881 697 2891 731
rect 2837 681 2891 697
rect 2741 663 2795 679
rect 2741 629 2751 663
rect 2785 629 2795 663
rect 2741 613 2795 629
rect 2645 459 2699 475
rect 2645 425 2655 459
rect 2689 425 2699 459
rect 2645 409 2699 425
rect 2657 210 2687 409
rect 2753 210 2783 613
rect 2849 210 2879 681
rect 3433 611 3463 840
rect 3221 595 3275 611
rect 3221 561 3231 595
rect 3265 561 3275 595
rect 3221 545 3275 561
rect 3421 595 3475 611
rect 3421 561 3431 595
rect 3465 561 3475 595
rect 3421 545 3475 561
rect 2933 527 2987 543
rect 2933 493 2943 527
rect 2977 493 2987 527
rect 2933 477 2987 493
rect 2945 210 2975 477
rect 3125 391 3179 407
rect 3125 357 3135 391
rect 3169 357 3179 391
rect 3125 341 3179 357
rect 3029 323 3083 339
rect 3029 289 3039 323
rect 3073 289 3083 323
rect 3029 273 3083 289
rect 3041 210 3071 273
rect 3137 210 3167 341
rect 3233 210 3263 545
rect 3433 164 3463 545
rect 3529 475 3559 840
rect 3517 459 3571 475
rect 3517 425 3527 459
rect 3561 425 3571 459
rect 3517 409 3571 425
rect 3529 164 3559 409
rect 121 54 151 80
rect 217 54 247 80
rect 417 54 447 80
rect 513 54 543 80
rect 609 54 639 80
rect 705 54 735 80
rect 801 54 831 80
rect 897 54 927 80
rect 993 54 1023 80
rect 1089 54 1119 80
rect 1289 54 1319 80
rect 1489 54 1519 80
rect 1585 54 1615 80
rect 1681 54 1711 80
rect 1777 54 1807 80
rect 1873 54 1903 80
rect 1969 54 1999 80
rect 2065 54 2095 80
rect 2161 54 2191 80
rect 2361 54 2391 80
rect 2561 54 2591 80
rect 2657 54 2687 80
rect 2753 54 2783 80
rect 2849 54 2879 80
rect 2945 54 2975 80
rect 3041 54 3071 80
rect 3137 54 3167 80
rect 3233 54 3263 80
rect 3433 54 3463 80
rect 3529 54 3559 80
<< polycont >>
rect 799 697 833 731
rect 215 561 249 595
rect 703 561 737 595
rect 119 425 153 459
rect 415 493 449 527
rect 607 357 641 391
rect 511 289 545 323
rect 895 629 929 663
rect 1346 759 1380 793
rect 1612 759 1646 793
rect 2034 759 2068 793
rect 2300 759 2334 793
rect 1087 697 1121 731
rect 2559 697 2593 731
rect 991 425 1025 459
rect 1487 561 1521 595
rect 2063 561 2097 595
rect 1287 289 1321 323
rect 1583 493 1617 527
rect 1679 357 1713 391
rect 1871 357 1905 391
rect 1775 289 1809 323
rect 1967 289 2001 323
rect 2159 493 2193 527
rect 2359 357 2393 391
rect 2847 697 2881 731
rect 2751 629 2785 663
rect 2655 425 2689 459
rect 3231 561 3265 595
rect 3431 561 3465 595
rect 2943 493 2977 527
rect 3135 357 3169 391
rect 3039 289 3073 323
rect 3527 425 3561 459
<< locali >>
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1961 1105
rect 1995 1071 2053 1105
rect 2087 1071 2145 1105
rect 2179 1071 2237 1105
rect 2271 1071 2329 1105
rect 2363 1071 2421 1105
rect 2455 1071 2513 1105
rect 2547 1071 2605 1105
rect 2639 1071 2697 1105
rect 2731 1071 2789 1105
rect 2823 1071 2881 1105
rect 2915 1071 2973 1105
rect 3007 1071 3065 1105
rect 3099 1071 3157 1105
rect 3191 1071 3249 1105
rect 3283 1071 3341 1105
rect 3375 1071 3433 1105
rect 3467 1071 3525 1105
rect 3559 1071 3617 1105
rect 3651 1071 3680 1105
rect 167 1025 201 1071
rect 76 987 110 1003
rect 76 919 110 953
rect 76 869 110 885
rect 167 957 201 991
rect 167 889 201 923
rect 258 987 292 1003
rect 258 919 292 953
rect 258 869 292 885
rect 852 899 886 915
rect 167 839 201 855
rect 852 849 886 865
rect 943 899 977 1071
rect 1218 975 1252 991
rect 943 840 977 865
rect 1034 899 1068 915
rect 1034 849 1068 865
rect 1218 907 1252 941
rect 1218 857 1252 873
rect 1479 975 1513 1071
rect 1479 907 1513 941
rect 1479 840 1513 873
rect 1740 975 1774 991
rect 1740 907 1774 941
rect 1740 857 1774 873
rect 1906 975 1940 991
rect 1906 907 1940 941
rect 1906 857 1940 873
rect 2167 975 2201 1071
rect 2167 907 2201 941
rect 2167 840 2201 873
rect 2428 975 2462 991
rect 2428 907 2462 941
rect 2428 857 2462 873
rect 2612 899 2646 915
rect 2612 849 2646 865
rect 2703 899 2737 1071
rect 3479 1025 3513 1071
rect 3388 987 3422 1003
rect 3388 919 3422 953
rect 2703 840 2737 865
rect 2794 899 2828 915
rect 3388 869 3422 885
rect 3479 957 3513 991
rect 3479 889 3513 923
rect 2794 849 2828 865
rect 3570 987 3604 1003
rect 3570 919 3604 953
rect 3570 869 3604 885
rect 3479 839 3513 855
rect 1330 759 1346 793
rect 1380 759 1396 793
rect 1596 759 1612 793
rect 1646 759 1662 793
rect 2018 759 2034 793
rect 2068 759 2084 793
rect 2284 759 2300 793
rect 2334 759 2350 793
rect 783 697 799 731
rect 833 697 1087 731
rect 1121 697 1137 731
rect 2543 697 2559 731
rect 2593 697 2847 731
rect 2881 697 2897 731
rect 879 629 895 663
rect 929 629 2751 663
rect 2785 629 2801 663
rect 203 561 215 595
rect 249 561 265 595
rect 687 561 703 595
rect 737 561 1487 595
rect 1521 561 2063 595
rect 2097 561 3231 595
rect 3265 561 3281 595
rect 3415 561 3431 595
rect 3465 561 3477 595
rect 399 493 415 527
rect 449 493 1583 527
rect 1617 493 2159 527
rect 2193 493 2943 527
rect 2977 493 2993 527
rect 103 425 119 459
rect 153 425 165 459
rect 975 425 991 459
rect 1025 425 2655 459
rect 2689 425 2705 459
rect 3515 425 3527 459
rect 3561 425 3577 459
rect 591 357 607 391
rect 641 357 1679 391
rect 1713 357 1871 391
rect 1905 357 2359 391
rect 2393 357 3135 391
rect 3169 357 3185 391
rect 495 289 511 323
rect 545 289 1287 323
rect 1321 289 1775 323
rect 1809 289 1967 323
rect 2001 289 3039 323
rect 3073 289 3089 323
rect 292 221 339 255
rect 3341 221 3388 255
rect 372 196 406 212
rect 76 139 110 155
rect 29 105 76 119
rect 29 85 110 105
rect 167 139 201 164
rect 167 17 201 105
rect 258 139 292 155
rect 258 89 292 105
rect 372 128 406 162
rect 372 78 406 94
rect 463 196 497 212
rect 463 128 497 162
rect 463 78 497 94
rect 559 196 593 212
rect 559 128 593 162
rect 559 78 593 94
rect 655 196 689 212
rect 655 128 689 162
rect 655 78 689 94
rect 751 196 785 212
rect 751 128 785 162
rect 751 78 785 94
rect 943 196 977 212
rect 943 128 977 162
rect 943 17 977 94
rect 1130 196 1164 212
rect 1130 128 1164 162
rect 1130 78 1164 94
rect 1244 196 1278 212
rect 1244 128 1278 162
rect 1244 78 1278 94
rect 1330 196 1364 212
rect 1330 128 1364 162
rect 1330 78 1364 94
rect 1444 196 1478 212
rect 1444 128 1478 162
rect 1444 78 1478 94
rect 1535 196 1569 212
rect 1535 128 1569 162
rect 1535 78 1569 94
rect 1631 196 1665 212
rect 1631 128 1665 162
rect 1631 78 1665 94
rect 1727 196 1761 212
rect 1727 128 1761 162
rect 1727 78 1761 94
rect 1823 196 1857 212
rect 1823 128 1857 162
rect 1823 78 1857 94
rect 1919 196 1953 212
rect 1919 128 1953 162
rect 1919 78 1953 94
rect 2015 196 2049 212
rect 2015 128 2049 162
rect 2015 78 2049 94
rect 2111 196 2145 212
rect 2111 128 2145 162
rect 2111 78 2145 94
rect 2202 196 2236 212
rect 2202 128 2236 162
rect 2202 78 2236 94
rect 2316 196 2350 212
rect 2316 128 2350 162
rect 2316 78 2350 94
rect 2402 196 2436 212
rect 2402 128 2436 162
rect 2402 78 2436 94
rect 2516 196 2550 212
rect 2516 128 2550 162
rect 2516 78 2550 94
rect 2703 196 2737 212
rect 2703 128 2737 162
rect 2703 17 2737 94
rect 2895 196 2929 212
rect 2895 128 2929 162
rect 2895 78 2929 94
rect 2991 196 3025 212
rect 2991 128 3025 162
rect 2991 78 3025 94
rect 3087 196 3121 212
rect 3087 128 3121 162
rect 3087 78 3121 94
rect 3183 196 3217 212
rect 3183 128 3217 162
rect 3183 78 3217 94
rect 3274 196 3308 212
rect 3274 128 3308 162
rect 3274 78 3308 94
rect 3388 139 3422 155
rect 3388 89 3422 105
rect 3479 139 3513 164
rect 3479 17 3513 105
rect 3570 139 3604 155
rect 3604 105 3651 119
rect 3570 85 3651 105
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
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3680 17
<< viali >>
rect 29 1071 63 1105
rect 121 1071 155 1105
rect 213 1071 247 1105
rect 305 1071 339 1105
rect 397 1071 431 1105
rect 489 1071 523 1105
rect 581 1071 615 1105
rect 673 1071 707 1105
rect 765 1071 799 1105
rect 857 1071 891 1105
rect 949 1071 983 1105
rect 1041 1071 1075 1105
rect 1133 1071 1167 1105
rect 1225 1071 1259 1105
rect 1317 1071 1351 1105
rect 1409 1071 1443 1105
rect 1501 1071 1535 1105
rect 1593 1071 1627 1105
rect 1685 1071 1719 1105
rect 1777 1071 1811 1105
rect 1869 1071 1903 1105
rect 1961 1071 1995 1105
rect 2053 1071 2087 1105
rect 2145 1071 2179 1105
rect 2237 1071 2271 1105
rect 2329 1071 2363 1105
rect 2421 1071 2455 1105
rect 2513 1071 2547 1105
rect 2605 1071 2639 1105
rect 2697 1071 2731 1105
rect 2789 1071 2823 1105
rect 2881 1071 2915 1105
rect 2973 1071 3007 1105
rect 3065 1071 3099 1105
rect 3157 1071 3191 1105
rect 3249 1071 3283 1105
rect 3341 1071 3375 1105
rect 3433 1071 3467 1105
rect 3525 1071 3559 1105
rect 3617 1071 3651 1105
rect 76 885 110 919
rect 258 885 292 919
rect 852 865 886 899
rect 1034 865 1068 899
rect 1218 873 1252 907
rect 1740 873 1774 907
rect 1906 873 1940 907
rect 2428 873 2462 907
rect 2612 865 2646 899
rect 2794 865 2828 899
rect 3388 885 3422 919
rect 3570 885 3604 919
rect 1346 759 1380 793
rect 1612 759 1646 793
rect 2034 759 2068 793
rect 2300 759 2334 793
rect 169 561 203 595
rect 3477 561 3511 595
rect 165 425 199 459
rect 3481 425 3515 459
rect 258 221 292 255
rect 3388 221 3422 255
rect 76 105 110 139
rect 372 162 406 196
rect 258 105 292 139
rect 463 162 497 196
rect 559 162 593 196
rect 655 162 689 196
rect 751 162 785 196
rect 1130 162 1164 196
rect 1244 162 1278 196
rect 1330 162 1364 196
rect 1444 162 1478 196
rect 1535 162 1569 196
rect 1631 162 1665 196
rect 1727 162 1761 196
rect 1823 162 1857 196
rect 1919 162 1953 196
rect 2015 162 2049 196
rect 2111 162 2145 196
rect 2202 162 2236 196
rect 2316 162 2350 196
rect 2402 162 2436 196
rect 2516 162 2550 196
rect 2895 162 2929 196
rect 2991 162 3025 196
rect 3087 162 3121 196
rect 3183 162 3217 196
rect 3274 162 3308 196
rect 3388 105 3422 139
rect 3570 105 3604 139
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
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
<< metal1 >>
rect 0 1105 3680 1153
rect 0 1071 29 1105
rect 63 1071 121 1105
rect 155 1071 213 1105
rect 247 1071 305 1105
rect 339 1071 397 1105
rect 431 1071 489 1105
rect 523 1071 581 1105
rect 615 1071 673 1105
rect 707 1071 765 1105
rect 799 1071 857 1105
rect 891 1071 949 1105
rect 983 1071 1041 1105
rect 1075 1071 1133 1105
rect 1167 1071 1225 1105
rect 1259 1071 1317 1105
rect 1351 1071 1409 1105
rect 1443 1071 1501 1105
rect 1535 1071 1593 1105
rect 1627 1071 1685 1105
rect 1719 1071 1777 1105
rect 1811 1071 1869 1105
rect 1903 1071 1961 1105
rect 1995 1071 2053 1105
rect 2087 1071 2145 1105
rect 2179 1071 2237 1105
rect 2271 1071 2329 1105
rect 2363 1071 2421 1105
rect 2455 1071 2513 1105
rect 2547 1071 2605 1105
rect 2639 1071 2697 1105
rect 2731 1071 2789 1105
rect 2823 1071 2881 1105
rect 2915 1071 2973 1105
rect 3007 1071 3065 1105
rect 3099 1071 3157 1105
rect 3191 1071 3249 1105
rect 3283 1071 3341 1105
rect 3375 1071 3433 1105
rect 3467 1071 3525 1105
rect 3559 1071 3617 1105
rect 3651 1071 3680 1105
rect 0 1023 3680 1071
rect 249 944 301 950
rect 67 919 119 931
rect 67 885 76 919
rect 110 885 119 919
rect 67 876 119 885
rect 67 139 119 824
rect 1337 944 1389 950
rect 249 885 258 892
rect 292 885 301 892
rect 160 604 212 610
rect 160 546 212 552
rect 156 468 208 474
rect 156 410 208 416
rect 67 105 76 139
rect 110 105 119 139
rect 67 93 119 105
rect 249 255 301 885
rect 843 899 895 911
rect 843 865 852 899
rect 886 865 895 899
rect 646 740 698 746
rect 454 672 506 678
rect 249 221 258 255
rect 292 221 301 255
rect 249 139 301 221
rect 363 400 415 406
rect 363 196 415 348
rect 363 162 372 196
rect 406 162 415 196
rect 363 150 415 162
rect 454 196 506 620
rect 454 162 463 196
rect 497 162 506 196
rect 454 150 506 162
rect 550 604 602 610
rect 550 196 602 552
rect 550 162 559 196
rect 593 162 602 196
rect 550 150 602 162
rect 646 196 698 688
rect 843 604 895 865
rect 843 546 895 552
rect 1025 899 1077 911
rect 1025 865 1034 899
rect 1068 865 1077 899
rect 1025 468 1077 865
rect 1209 907 1261 919
rect 1209 873 1218 907
rect 1252 873 1261 907
rect 1209 604 1261 873
rect 2291 944 2343 950
rect 1337 793 1389 892
rect 1731 907 1783 919
rect 1337 759 1346 793
rect 1380 759 1389 793
rect 1337 747 1389 759
rect 1603 876 1655 882
rect 1603 793 1655 824
rect 1603 759 1612 793
rect 1646 759 1655 793
rect 1603 747 1655 759
rect 1731 873 1740 907
rect 1774 873 1783 907
rect 1209 546 1261 552
rect 1731 474 1783 873
rect 1025 410 1077 416
rect 1235 468 1287 474
rect 646 162 655 196
rect 689 162 698 196
rect 646 150 698 162
rect 742 400 794 406
rect 742 196 794 348
rect 742 162 751 196
rect 785 162 794 196
rect 742 150 794 162
rect 1121 400 1173 406
rect 1121 196 1173 348
rect 1121 162 1130 196
rect 1164 162 1173 196
rect 1121 150 1173 162
rect 1235 196 1287 416
rect 1718 468 1783 474
rect 1718 410 1783 416
rect 1897 907 1949 919
rect 1897 873 1906 907
rect 1940 873 1949 907
rect 3379 944 3431 950
rect 1897 474 1949 873
rect 2025 876 2077 882
rect 2025 793 2077 824
rect 2025 759 2034 793
rect 2068 759 2077 793
rect 2025 747 2077 759
rect 2291 793 2343 892
rect 2291 759 2300 793
rect 2334 759 2343 793
rect 2291 747 2343 759
rect 2419 907 2471 919
rect 2419 873 2428 907
rect 2462 873 2471 907
rect 2419 604 2471 873
rect 2419 546 2471 552
rect 2603 899 2655 911
rect 2603 865 2612 899
rect 2646 865 2655 899
rect 1897 468 1962 474
rect 1897 410 1962 416
rect 1526 400 1578 406
rect 1235 162 1244 196
rect 1278 162 1287 196
rect 1235 150 1287 162
rect 1321 332 1373 338
rect 1321 196 1373 280
rect 1321 162 1330 196
rect 1364 162 1373 196
rect 1321 150 1373 162
rect 1435 264 1487 270
rect 1435 196 1487 212
rect 1435 162 1444 196
rect 1478 162 1487 196
rect 1435 150 1487 162
rect 1526 196 1578 348
rect 1526 162 1535 196
rect 1569 162 1578 196
rect 1526 150 1578 162
rect 1622 332 1674 338
rect 1622 196 1674 280
rect 1622 162 1631 196
rect 1665 162 1674 196
rect 1622 150 1674 162
rect 1718 196 1770 410
rect 1718 162 1727 196
rect 1761 162 1770 196
rect 1718 150 1770 162
rect 1814 264 1866 270
rect 1814 196 1866 212
rect 1814 162 1823 196
rect 1857 162 1866 196
rect 1814 150 1866 162
rect 1910 196 1962 410
rect 2393 468 2445 474
rect 2102 400 2154 406
rect 1910 162 1919 196
rect 1953 162 1962 196
rect 1910 150 1962 162
rect 2006 332 2058 338
rect 2006 196 2058 280
rect 2006 162 2015 196
rect 2049 162 2058 196
rect 2006 150 2058 162
rect 2102 196 2154 348
rect 2307 332 2359 338
rect 2102 162 2111 196
rect 2145 162 2154 196
rect 2102 150 2154 162
rect 2193 264 2245 270
rect 2193 196 2245 212
rect 2193 162 2202 196
rect 2236 162 2245 196
rect 2193 150 2245 162
rect 2307 196 2359 280
rect 2307 162 2316 196
rect 2350 162 2359 196
rect 2307 150 2359 162
rect 2393 196 2445 416
rect 2603 468 2655 865
rect 2785 899 2837 911
rect 2785 865 2794 899
rect 2828 865 2837 899
rect 2785 604 2837 865
rect 3379 885 3388 892
rect 3422 885 3431 892
rect 2785 546 2837 552
rect 2982 740 3034 746
rect 2603 410 2655 416
rect 2393 162 2402 196
rect 2436 162 2445 196
rect 2393 150 2445 162
rect 2507 400 2559 406
rect 2507 196 2559 348
rect 2507 162 2516 196
rect 2550 162 2559 196
rect 2507 150 2559 162
rect 2886 400 2938 406
rect 2886 196 2938 348
rect 2886 162 2895 196
rect 2929 162 2938 196
rect 2886 150 2938 162
rect 2982 196 3034 688
rect 3174 672 3226 678
rect 2982 162 2991 196
rect 3025 162 3034 196
rect 2982 150 3034 162
rect 3078 604 3130 610
rect 3078 196 3130 552
rect 3078 162 3087 196
rect 3121 162 3130 196
rect 3078 150 3130 162
rect 3174 196 3226 620
rect 3174 162 3183 196
rect 3217 162 3226 196
rect 3174 150 3226 162
rect 3265 400 3317 406
rect 3265 196 3317 348
rect 3265 162 3274 196
rect 3308 162 3317 196
rect 3265 150 3317 162
rect 3379 255 3431 885
rect 3561 919 3613 931
rect 3561 885 3570 919
rect 3604 885 3613 919
rect 3561 876 3613 885
rect 3468 604 3520 610
rect 3468 546 3520 552
rect 3472 468 3524 474
rect 3472 410 3524 416
rect 3379 221 3388 255
rect 3422 221 3431 255
rect 249 105 258 139
rect 292 105 301 139
rect 249 93 301 105
rect 3379 139 3431 221
rect 3379 105 3388 139
rect 3422 105 3431 139
rect 3379 93 3431 105
rect 3561 139 3613 824
rect 3561 105 3570 139
rect 3604 105 3613 139
rect 3561 93 3613 105
rect 0 17 3680 65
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
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3680 17
rect 0 -65 3680 -17
<< via1 >>
rect 67 824 119 876
rect 249 919 301 944
rect 249 892 258 919
rect 258 892 292 919
rect 292 892 301 919
rect 160 595 212 604
rect 160 561 169 595
rect 169 561 203 595
rect 203 561 212 595
rect 160 552 212 561
rect 156 459 208 468
rect 156 425 165 459
rect 165 425 199 459
rect 199 425 208 459
rect 156 416 208 425
rect 646 688 698 740
rect 454 620 506 672
rect 363 348 415 400
rect 550 552 602 604
rect 843 552 895 604
rect 1337 892 1389 944
rect 1603 824 1655 876
rect 1209 552 1261 604
rect 1025 416 1077 468
rect 1235 416 1287 468
rect 742 348 794 400
rect 1121 348 1173 400
rect 1718 416 1783 468
rect 2291 892 2343 944
rect 3379 919 3431 944
rect 2025 824 2077 876
rect 2419 552 2471 604
rect 1897 416 1962 468
rect 1526 348 1578 400
rect 1321 280 1373 332
rect 1435 212 1487 264
rect 1622 280 1674 332
rect 1814 212 1866 264
rect 2393 416 2445 468
rect 2102 348 2154 400
rect 2006 280 2058 332
rect 2307 280 2359 332
rect 2193 212 2245 264
rect 3379 892 3388 919
rect 3388 892 3422 919
rect 3422 892 3431 919
rect 2785 552 2837 604
rect 2982 688 3034 740
rect 2603 416 2655 468
rect 2507 348 2559 400
rect 2886 348 2938 400
rect 3174 620 3226 672
rect 3078 552 3130 604
rect 3265 348 3317 400
rect 3561 824 3613 876
rect 3468 595 3520 604
rect 3468 561 3477 595
rect 3477 561 3511 595
rect 3511 561 3520 595
rect 3468 552 3520 561
rect 3472 459 3524 468
rect 3472 425 3481 459
rect 3481 425 3515 459
rect 3515 425 3524 459
rect 3472 416 3524 425
<< metal2 >>
rect 243 892 249 944
rect 301 932 307 944
rect 1331 932 1337 944
rect 301 904 1337 932
rect 301 892 307 904
rect 1331 892 1337 904
rect 1389 892 1395 944
rect 2285 892 2291 944
rect 2343 932 2349 944
rect 3373 932 3379 944
rect 2343 904 3379 932
rect 2343 892 2349 904
rect 3373 892 3379 904
rect 3431 892 3437 944
rect 61 824 67 876
rect 119 864 125 876
rect 1597 864 1603 876
rect 119 836 1603 864
rect 119 824 125 836
rect 1597 824 1603 836
rect 1655 824 1661 876
rect 2019 824 2025 876
rect 2077 864 2083 876
rect 3555 864 3561 876
rect 2077 836 3561 864
rect 2077 824 2083 836
rect 3555 824 3561 836
rect 3613 824 3619 876
rect 640 728 646 740
rect 466 700 646 728
rect 640 688 646 700
rect 698 728 704 740
rect 2976 728 2982 740
rect 698 700 2982 728
rect 698 688 704 700
rect 2976 688 2982 700
rect 3034 728 3040 740
rect 3034 700 3214 728
rect 3034 688 3040 700
rect 448 620 454 672
rect 506 660 512 672
rect 3168 660 3174 672
rect 506 632 3174 660
rect 506 620 512 632
rect 3168 620 3174 632
rect 3226 620 3232 672
rect 154 552 160 604
rect 212 592 218 604
rect 544 592 550 604
rect 212 564 550 592
rect 212 552 218 564
rect 544 552 550 564
rect 602 592 608 604
rect 837 592 843 604
rect 602 564 843 592
rect 602 552 608 564
rect 837 552 843 564
rect 895 592 901 604
rect 1203 592 1209 604
rect 895 564 1209 592
rect 895 552 901 564
rect 1203 552 1209 564
rect 1261 552 1267 604
rect 2413 552 2419 604
rect 2471 592 2477 604
rect 2779 592 2785 604
rect 2471 564 2785 592
rect 2471 552 2477 564
rect 2779 552 2785 564
rect 2837 592 2843 604
rect 3072 592 3078 604
rect 2837 564 3078 592
rect 2837 552 2843 564
rect 3072 552 3078 564
rect 3130 592 3136 604
rect 3462 592 3468 604
rect 3130 564 3468 592
rect 3130 552 3136 564
rect 3462 552 3468 564
rect 3520 552 3526 604
rect 150 416 156 468
rect 208 456 214 468
rect 1019 456 1025 468
rect 208 428 1025 456
rect 208 416 214 428
rect 1019 416 1025 428
rect 1077 456 1083 468
rect 1229 456 1235 468
rect 1077 428 1235 456
rect 1077 416 1083 428
rect 1229 416 1235 428
rect 1287 456 1293 468
rect 1712 456 1718 468
rect 1287 428 1718 456
rect 1287 416 1293 428
rect 1712 416 1718 428
rect 1783 416 1789 468
rect 1891 416 1897 468
rect 1962 456 1968 468
rect 2387 456 2393 468
rect 1962 428 2393 456
rect 1962 416 1968 428
rect 2387 416 2393 428
rect 2445 456 2451 468
rect 2597 456 2603 468
rect 2445 428 2603 456
rect 2445 416 2451 428
rect 2597 416 2603 428
rect 2655 456 2661 468
rect 3466 456 3472 468
rect 2655 428 3472 456
rect 2655 416 2661 428
rect 3466 416 3472 428
rect 3524 416 3530 468
rect 357 348 363 400
rect 415 388 421 400
rect 736 388 742 400
rect 415 360 742 388
rect 415 348 421 360
rect 736 348 742 360
rect 794 348 800 400
rect 1115 348 1121 400
rect 1173 388 1179 400
rect 1520 388 1526 400
rect 1173 360 1526 388
rect 1173 348 1179 360
rect 1520 348 1526 360
rect 1578 348 1584 400
rect 2096 348 2102 400
rect 2154 388 2160 400
rect 2501 388 2507 400
rect 2154 360 2507 388
rect 2154 348 2160 360
rect 2501 348 2507 360
rect 2559 348 2565 400
rect 2880 348 2886 400
rect 2938 388 2944 400
rect 3259 388 3265 400
rect 2938 360 3265 388
rect 2938 348 2944 360
rect 3259 348 3265 360
rect 3317 348 3323 400
rect 1315 280 1321 332
rect 1373 320 1379 332
rect 1616 320 1622 332
rect 1373 292 1622 320
rect 1373 280 1379 292
rect 1616 280 1622 292
rect 1674 280 1680 332
rect 2000 280 2006 332
rect 2058 320 2064 332
rect 2301 320 2307 332
rect 2058 292 2307 320
rect 2058 280 2064 292
rect 2301 280 2307 292
rect 2359 280 2365 332
rect 1429 212 1435 264
rect 1487 252 1493 264
rect 1808 252 1814 264
rect 1487 224 1814 252
rect 1487 212 1493 224
rect 1808 212 1814 224
rect 1866 252 1872 264
rect 2187 252 2193 264
rect 1866 224 2193 252
rect 1866 212 1872 224
rect 2187 212 2193 224
rect 2245 212 2251 264
<< labels >>
flabel locali 1777 289 1811 323 0 FreeSans 160 0 0 0 A_T
port 1 nsew signal input
flabel locali 1869 357 1903 391 0 FreeSans 160 0 0 0 A_F
port 2 nsew signal input
flabel locali 1685 493 1719 527 0 FreeSans 160 0 0 0 B_T
port 3 nsew signal input
flabel locali 1961 561 1995 595 0 FreeSans 160 0 0 0 B_F
port 4 nsew signal input
flabel locali 949 697 983 731 0 FreeSans 160 0 0 0 CI_T
port 5 nsew signal input
flabel locali 2697 697 2731 731 0 FreeSans 160 0 0 0 CI_F
port 6 nsew signal input
flabel locali 1869 425 1903 459 0 FreeSans 160 0 0 0 EC
port 7 nsew signal input
flabel locali 1869 629 1903 663 0 FreeSans 160 0 0 0 ES
port 8 nsew signal input
flabel locali 29 85 63 119 0 FreeSans 160 0 0 0 CO_T
port 9 nsew signal output
flabel locali 3617 85 3651 119 0 FreeSans 160 0 0 0 CO_F
port 10 nsew signal output
flabel locali 305 221 339 255 0 FreeSans 160 0 0 0 S_T
port 11 nsew signal output
flabel locali 3341 221 3375 255 0 FreeSans 160 0 0 0 S_F
port 12 nsew signal output
flabel metal1 0 -65 3680 65 0 FreeSans 160 0 0 0 VGND
port 13 nsew ground bidirectional
flabel metal1 0 1023 3680 1153 0 FreeSans 160 0 0 0 VPWR
port 16 nsew power bidirectional
flabel pwell 29 -17 63 17 0 FreeSans 160 0 0 0 VNB
port 14 nsew ground bidirectional
flabel nwell 29 1071 63 1105 0 FreeSans 160 0 0 0 VPB
port 15 nsew power bidirectional
<< properties >>
string FIXED_BBOX 0 0 3680 1088
string generator mag/draw/sc16_dpfa_1.tcl
string LEFclass CORE
string LEFsite sc16site
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 0 3680 235
string MASKHINTS_PSDM 0 821 3680 1088
<< end >>
