magic
tech sky130A
magscale 1 2
timestamp 1797440608
<< checkpaint >>
rect -1260 1842 3652 1852
rect -1298 -999 3690 1842
rect -1260 -1308 3652 -999
<< nwell >>
rect -38 261 2430 582
<< pwell >>
rect 0 -17 2392 261
<< pmos >>
rect 99 353 129 497
rect 353 353 383 497
rect 607 353 637 497
rect 679 353 709 497
rect 883 353 913 497
rect 975 353 1005 497
rect 1235 353 1265 497
rect 1489 353 1519 497
rect 1743 353 1773 497
rect 1815 353 1845 497
rect 2091 353 2121 497
rect 2183 353 2213 497
rect 2275 353 2305 497
<< nmoslvt >>
rect 99 47 129 137
rect 353 47 383 137
rect 607 47 637 137
rect 679 47 709 137
rect 883 47 913 137
rect 975 47 1005 137
rect 1235 47 1265 137
rect 1489 47 1519 137
rect 1743 47 1773 137
rect 1815 47 1845 137
rect 1887 47 1917 137
rect 2091 47 2121 137
rect 2183 47 2213 137
<< ndiff >>
rect 39 125 99 137
rect 39 67 51 125
rect 85 67 99 125
rect 39 47 99 67
rect 129 125 189 137
rect 129 67 143 125
rect 177 67 189 125
rect 129 47 189 67
rect 293 125 353 137
rect 293 59 305 125
rect 339 59 353 125
rect 293 47 353 59
rect 383 125 443 137
rect 383 67 397 125
rect 431 67 443 125
rect 383 47 443 67
rect 547 125 607 137
rect 547 67 559 125
rect 593 67 607 125
rect 547 47 607 67
rect 637 47 679 137
rect 709 125 769 137
rect 709 59 723 125
rect 757 59 769 125
rect 709 47 769 59
rect 823 125 883 137
rect 823 59 835 125
rect 869 59 883 125
rect 823 47 883 59
rect 913 47 975 137
rect 1005 125 1065 137
rect 1005 67 1019 125
rect 1053 67 1065 125
rect 1005 47 1065 67
rect 1175 125 1235 137
rect 1175 67 1187 125
rect 1221 67 1235 125
rect 1175 47 1235 67
rect 1265 125 1325 137
rect 1265 67 1279 125
rect 1313 67 1325 125
rect 1265 47 1325 67
rect 1429 125 1489 137
rect 1429 59 1441 125
rect 1475 59 1489 125
rect 1429 47 1489 59
rect 1519 125 1579 137
rect 1519 67 1533 125
rect 1567 67 1579 125
rect 1519 47 1579 67
rect 1683 125 1743 137
rect 1683 67 1695 125
rect 1729 67 1743 125
rect 1683 47 1743 67
rect 1773 47 1815 137
rect 1845 47 1887 137
rect 1917 125 1977 137
rect 1917 59 1931 125
rect 1965 59 1977 125
rect 1917 47 1977 59
rect 2031 125 2091 137
rect 2031 59 2043 125
rect 2077 59 2091 125
rect 2031 47 2091 59
rect 2121 125 2183 137
rect 2121 67 2135 125
rect 2169 67 2183 125
rect 2121 47 2183 67
rect 2213 125 2273 137
rect 2213 59 2227 125
rect 2261 59 2273 125
rect 2213 47 2273 59
<< pdiff >>
rect 39 477 99 497
rect 39 365 51 477
rect 85 365 99 477
rect 39 353 99 365
rect 129 477 189 497
rect 129 365 143 477
rect 177 365 189 477
rect 129 353 189 365
rect 293 485 353 497
rect 293 365 305 485
rect 339 365 353 485
rect 293 353 353 365
rect 383 477 443 497
rect 383 365 397 477
rect 431 365 443 477
rect 383 353 443 365
rect 547 477 607 497
rect 547 365 559 477
rect 593 365 607 477
rect 547 353 607 365
rect 637 353 679 497
rect 709 485 769 497
rect 709 365 723 485
rect 757 365 769 485
rect 709 353 769 365
rect 823 477 883 497
rect 823 365 835 477
rect 869 365 883 477
rect 823 353 883 365
rect 913 485 975 497
rect 913 365 927 485
rect 961 365 975 485
rect 913 353 975 365
rect 1005 477 1065 497
rect 1005 365 1019 477
rect 1053 365 1065 477
rect 1005 353 1065 365
rect 1175 477 1235 497
rect 1175 365 1187 477
rect 1221 365 1235 477
rect 1175 353 1235 365
rect 1265 477 1325 497
rect 1265 365 1279 477
rect 1313 365 1325 477
rect 1265 353 1325 365
rect 1429 485 1489 497
rect 1429 365 1441 485
rect 1475 365 1489 485
rect 1429 353 1489 365
rect 1519 477 1579 497
rect 1519 365 1533 477
rect 1567 365 1579 477
rect 1519 353 1579 365
rect 1683 477 1743 497
rect 1683 365 1695 477
rect 1729 365 1743 477
rect 1683 353 1743 365
rect 1773 353 1815 497
rect 1845 485 1977 497
rect 1845 365 1931 485
rect 1965 365 1977 485
rect 1845 353 1977 365
rect 2031 485 2091 497
rect 2031 365 2043 485
rect 2077 365 2091 485
rect 2031 353 2091 365
rect 2121 477 2183 497
rect 2121 365 2135 477
rect 2169 365 2183 477
rect 2121 353 2183 365
rect 2213 485 2275 497
rect 2213 365 2227 485
rect 2261 365 2275 485
rect 2213 353 2275 365
rect 2305 477 2365 497
rect 2305 365 2319 477
rect 2353 365 2365 477
rect 2305 353 2365 365
<< ndiffc >>
rect 51 67 85 125
rect 143 67 177 125
rect 305 59 339 125
rect 397 67 431 125
rect 559 67 593 125
rect 723 59 757 125
rect 835 59 869 125
rect 1019 67 1053 125
rect 1187 67 1221 125
rect 1279 67 1313 125
rect 1441 59 1475 125
rect 1533 67 1567 125
rect 1695 67 1729 125
rect 1931 59 1965 125
rect 2043 59 2077 125
rect 2135 67 2169 125
rect 2227 59 2261 125
<< pdiffc >>
rect 51 365 85 477
rect 143 365 177 477
rect 305 365 339 485
rect 397 365 431 477
rect 559 365 593 477
rect 723 365 757 485
rect 835 365 869 477
rect 927 365 961 485
rect 1019 365 1053 477
rect 1187 365 1221 477
rect 1279 365 1313 477
rect 1441 365 1475 485
rect 1533 365 1567 477
rect 1695 365 1729 477
rect 1931 365 1965 485
rect 2043 365 2077 485
rect 2135 365 2169 477
rect 2227 365 2261 485
rect 2319 365 2353 477
<< poly >>
rect 99 497 129 523
rect 353 497 383 523
rect 607 497 637 523
rect 679 497 709 523
rect 883 497 913 523
rect 975 497 1005 523
rect 1235 497 1265 523
rect 1489 497 1519 523
rect 1743 497 1773 523
rect 1815 497 1845 523
rect 2091 497 2121 523
rect 2183 497 2213 523
rect 2275 497 2305 523
rect 99 306 129 353
rect 211 306 277 316
rect 353 306 383 353
rect 99 272 227 306
rect 261 272 383 306
rect 211 262 277 272
rect 211 209 277 219
rect 99 175 227 209
rect 261 175 277 209
rect 99 137 129 175
rect 211 165 277 175
rect 353 209 383 272
rect 459 306 525 316
rect 607 306 637 353
rect 459 272 475 306
rect 509 272 637 306
rect 679 316 709 353
rect 679 306 773 316
rect 679 272 723 306
rect 757 272 773 306
rect 459 262 525 272
rect 679 262 773 272
rect 353 175 637 209
rect 353 137 383 175
rect 607 137 637 175
rect 679 137 709 262
rect 883 219 913 353
rect 819 209 913 219
rect 819 175 835 209
rect 869 175 913 209
rect 819 165 913 175
rect 883 137 913 165
rect 975 209 1005 353
rect 1235 306 1265 353
rect 1347 306 1413 316
rect 1235 272 1363 306
rect 1397 272 1413 306
rect 1347 262 1413 272
rect 1489 306 1519 353
rect 1743 306 1773 353
rect 1489 272 1773 306
rect 1815 306 1845 353
rect 1915 306 1981 316
rect 1815 272 1931 306
rect 1965 272 1981 306
rect 1087 209 1153 219
rect 1347 209 1413 219
rect 1489 209 1519 272
rect 975 175 1103 209
rect 1137 175 1153 209
rect 975 137 1005 175
rect 1087 165 1153 175
rect 1235 175 1363 209
rect 1397 175 1519 209
rect 1235 137 1265 175
rect 1347 165 1413 175
rect 1489 137 1519 175
rect 1595 209 1661 219
rect 1595 175 1611 209
rect 1645 175 1773 209
rect 1595 165 1661 175
rect 1743 137 1773 175
rect 1815 137 1845 272
rect 1915 262 1981 272
rect 2091 219 2121 353
rect 1915 209 1981 219
rect 1887 175 1931 209
rect 1965 175 1981 209
rect 1887 165 1981 175
rect 2027 209 2121 219
rect 2183 209 2213 353
rect 2275 219 2305 353
rect 2027 175 2043 209
rect 2077 175 2213 209
rect 2027 165 2121 175
rect 1887 137 1917 165
rect 2091 137 2121 165
rect 2183 137 2213 175
rect 2257 209 2323 219
rect 2257 175 2273 209
rect 2307 175 2323 209
rect 2257 165 2323 175
rect 99 21 129 47
rect 353 21 383 47
rect 607 21 637 47
rect 679 21 709 47
rect 883 21 913 47
rect 975 21 1005 47
rect 1235 21 1265 47
rect 1489 21 1519 47
rect 1743 21 1773 47
rect 1815 21 1845 47
rect 1887 21 1917 47
rect 2091 21 2121 47
rect 2183 21 2213 47
<< polycont >>
rect 227 272 261 306
rect 227 175 261 209
rect 475 272 509 306
rect 723 272 757 306
rect 835 175 869 209
rect 1363 272 1397 306
rect 1931 272 1965 306
rect 1103 175 1137 209
rect 1363 175 1397 209
rect 1611 175 1645 209
rect 1931 175 1965 209
rect 2043 175 2077 209
rect 2273 175 2307 209
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2392 561
rect 51 477 85 493
rect 51 125 85 365
rect 51 51 85 67
rect 143 477 177 493
rect 143 125 177 365
rect 305 485 339 527
rect 305 349 339 365
rect 397 477 431 493
rect 397 306 431 365
rect 559 477 593 493
rect 211 272 227 306
rect 261 272 277 306
rect 397 272 475 306
rect 509 272 525 306
rect 397 209 431 272
rect 211 175 227 209
rect 261 175 431 209
rect 143 51 177 67
rect 305 125 339 141
rect 305 17 339 59
rect 397 125 431 175
rect 397 51 431 67
rect 559 125 593 365
rect 723 485 757 527
rect 723 349 757 365
rect 835 477 869 493
rect 835 306 869 365
rect 927 485 961 527
rect 927 349 961 365
rect 1019 477 1053 493
rect 1019 306 1053 365
rect 1187 477 1221 493
rect 1187 306 1221 365
rect 707 272 723 306
rect 757 272 1221 306
rect 819 175 835 209
rect 869 175 885 209
rect 559 51 593 67
rect 723 125 757 141
rect 723 17 757 59
rect 835 125 869 141
rect 835 17 869 59
rect 1019 125 1053 272
rect 1087 175 1103 209
rect 1137 175 1153 209
rect 1019 51 1053 67
rect 1187 125 1221 272
rect 1187 51 1221 67
rect 1279 477 1313 493
rect 1279 125 1313 365
rect 1441 485 1475 527
rect 1441 349 1475 365
rect 1533 477 1567 493
rect 1533 306 1567 365
rect 1347 272 1363 306
rect 1397 272 1567 306
rect 1533 209 1567 272
rect 1695 477 1729 493
rect 1347 175 1363 209
rect 1397 175 1413 209
rect 1533 175 1611 209
rect 1645 175 1661 209
rect 1279 51 1313 67
rect 1441 125 1475 141
rect 1441 17 1475 59
rect 1533 125 1567 175
rect 1533 51 1567 67
rect 1695 125 1729 365
rect 1931 485 1965 527
rect 1931 349 1965 365
rect 2043 485 2077 527
rect 2043 349 2077 365
rect 2135 477 2169 493
rect 2135 306 2169 365
rect 2227 485 2261 527
rect 2227 349 2261 365
rect 2319 477 2353 493
rect 2319 349 2353 365
rect 1915 272 1931 306
rect 1965 272 2169 306
rect 1915 175 1931 209
rect 1965 175 1981 209
rect 2027 175 2043 209
rect 2077 175 2093 209
rect 1695 51 1729 67
rect 1931 125 1965 141
rect 1931 17 1965 59
rect 2043 125 2077 141
rect 2043 17 2077 59
rect 2135 125 2169 272
rect 2257 175 2273 209
rect 2307 175 2323 209
rect 2135 51 2169 67
rect 2227 125 2261 141
rect 2227 17 2261 59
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
rect 2363 -17 2392 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 949 527 983 561
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1501 527 1535 561
rect 1593 527 1627 561
rect 1685 527 1719 561
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 227 272 261 306
rect 143 83 177 117
rect 835 175 869 209
rect 559 83 593 117
rect 1103 175 1137 209
rect 1279 403 1313 437
rect 1695 403 1729 437
rect 1363 175 1397 209
rect 2319 403 2353 437
rect 1931 175 1965 209
rect 2043 175 2077 209
rect 2273 175 2307 209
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
<< metal1 >>
rect 0 561 2392 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 949 561
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1501 561
rect 1535 527 1593 561
rect 1627 527 1685 561
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2392 561
rect 0 496 2392 527
rect 1267 437 2365 443
rect 1267 403 1279 437
rect 1313 403 1695 437
rect 1729 403 2319 437
rect 2353 403 2365 437
rect 1267 397 2365 403
rect 215 306 1409 312
rect 215 272 227 306
rect 261 272 1409 306
rect 215 266 1409 272
rect 823 209 881 215
rect 823 175 835 209
rect 869 175 881 209
rect 823 123 881 175
rect 131 117 881 123
rect 131 83 143 117
rect 177 83 559 117
rect 593 83 881 117
rect 131 77 881 83
rect 1091 209 1149 215
rect 1091 175 1103 209
rect 1137 175 1149 209
rect 1091 123 1149 175
rect 1351 209 1409 266
rect 1351 175 1363 209
rect 1397 175 1409 209
rect 1351 169 1409 175
rect 1919 209 1977 215
rect 1919 175 1931 209
rect 1965 175 1977 209
rect 1919 123 1977 175
rect 2031 209 2089 397
rect 2031 175 2043 209
rect 2077 175 2089 209
rect 2031 169 2089 175
rect 2261 209 2319 215
rect 2261 175 2273 209
rect 2307 175 2319 209
rect 2261 123 2319 175
rect 1091 77 2319 123
rect 0 17 2392 48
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
rect 2363 -17 2392 17
rect 0 -48 2392 -17
<< labels >>
flabel viali 227 272 261 306 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 51 223 85 257 0 FreeSans 320 0 0 0 D
port 2 nsew signal input
flabel viali 2273 175 2307 209 0 FreeSans 320 0 0 0 RESET_B
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 2135 383 2169 417 0 FreeSans 320 0 0 0 Q
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2392 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 2392 261
string MASKHINTS_NSDM 0 -38 2392 203
string MASKHINTS_PSDM 0 271 2392 582
string MASKHINTS_STDCELL 0 0 2392 544
<< end >>
