magic
tech sky130A
magscale 1 2
timestamp 1797401880
<< checkpaint >>
rect -1260 1842 3652 1852
rect -1298 -999 3690 1842
rect -1260 -1308 3652 -999
<< nwell >>
rect -38 261 2430 582
<< pwell >>
rect 0 -17 2392 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 773 353 803 497
rect 865 353 895 497
rect 957 353 987 497
rect 1049 353 1079 497
rect 1141 353 1171 497
rect 1345 353 1375 497
rect 1595 353 1625 497
rect 1687 353 1717 497
rect 1779 353 1809 497
rect 1871 353 1901 497
rect 2095 353 2125 497
rect 2187 353 2217 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 160
rect 773 47 803 160
rect 865 47 895 160
rect 1345 47 1375 160
rect 1595 47 1625 137
rect 1687 47 1717 137
rect 1779 47 1809 137
rect 1871 47 1901 137
rect 2095 47 2125 137
rect 2187 47 2217 137
<< ndiff >>
rect 621 148 681 160
rect 41 125 101 137
rect 41 59 53 125
rect 87 59 101 125
rect 41 47 101 59
rect 131 47 173 137
rect 203 125 263 137
rect 203 67 217 125
rect 251 67 263 125
rect 203 47 263 67
rect 367 125 427 137
rect 367 59 379 125
rect 413 59 427 125
rect 367 47 427 59
rect 457 125 517 137
rect 457 67 471 125
rect 505 67 517 125
rect 457 47 517 67
rect 621 67 633 148
rect 667 67 681 148
rect 621 47 681 67
rect 711 148 773 160
rect 711 67 725 148
rect 759 67 773 148
rect 711 47 773 67
rect 803 125 865 160
rect 803 59 817 125
rect 851 59 865 125
rect 803 47 865 59
rect 895 148 955 160
rect 895 67 909 148
rect 943 67 955 148
rect 895 47 955 67
rect 1285 125 1345 160
rect 1285 59 1297 125
rect 1331 59 1345 125
rect 1285 47 1345 59
rect 1375 148 1435 160
rect 1375 67 1389 148
rect 1423 67 1435 148
rect 1375 47 1435 67
rect 1535 125 1595 137
rect 1535 67 1547 125
rect 1581 67 1595 125
rect 1535 47 1595 67
rect 1625 47 1687 137
rect 1717 125 1779 137
rect 1717 59 1731 125
rect 1765 59 1779 125
rect 1717 47 1779 59
rect 1809 47 1871 137
rect 1901 125 1961 137
rect 1901 67 1915 125
rect 1949 67 1961 125
rect 1901 47 1961 67
rect 2035 125 2095 137
rect 2035 59 2047 125
rect 2081 59 2095 125
rect 2035 47 2095 59
rect 2125 125 2187 137
rect 2125 67 2139 125
rect 2173 67 2187 125
rect 2125 47 2187 67
rect 2217 125 2277 137
rect 2217 59 2231 125
rect 2265 59 2277 125
rect 2217 47 2277 59
<< pdiff >>
rect 41 485 101 497
rect 41 365 53 485
rect 87 365 101 485
rect 41 353 101 365
rect 131 353 173 497
rect 203 477 263 497
rect 203 365 217 477
rect 251 365 263 477
rect 203 353 263 365
rect 367 485 427 497
rect 367 365 379 485
rect 413 365 427 485
rect 367 353 427 365
rect 457 477 517 497
rect 457 365 471 477
rect 505 365 517 477
rect 457 353 517 365
rect 621 477 681 497
rect 621 365 633 477
rect 667 365 681 477
rect 621 353 681 365
rect 711 353 773 497
rect 803 353 865 497
rect 895 485 957 497
rect 895 365 909 485
rect 943 365 957 485
rect 895 353 957 365
rect 987 353 1049 497
rect 1079 353 1141 497
rect 1171 477 1231 497
rect 1171 365 1185 477
rect 1219 365 1231 477
rect 1171 353 1231 365
rect 1285 485 1345 497
rect 1285 365 1297 485
rect 1331 365 1345 485
rect 1285 353 1345 365
rect 1375 477 1435 497
rect 1375 365 1389 477
rect 1423 365 1435 477
rect 1375 353 1435 365
rect 1535 477 1595 497
rect 1535 365 1547 477
rect 1581 365 1595 477
rect 1535 353 1595 365
rect 1625 485 1687 497
rect 1625 365 1639 485
rect 1673 365 1687 485
rect 1625 353 1687 365
rect 1717 477 1779 497
rect 1717 365 1731 477
rect 1765 365 1779 477
rect 1717 353 1779 365
rect 1809 485 1871 497
rect 1809 365 1823 485
rect 1857 365 1871 485
rect 1809 353 1871 365
rect 1901 477 1961 497
rect 1901 365 1915 477
rect 1949 365 1961 477
rect 1901 353 1961 365
rect 2035 485 2095 497
rect 2035 365 2047 485
rect 2081 365 2095 485
rect 2035 353 2095 365
rect 2125 477 2187 497
rect 2125 365 2139 477
rect 2173 365 2187 477
rect 2125 353 2187 365
rect 2217 485 2277 497
rect 2217 365 2231 485
rect 2265 365 2277 485
rect 2217 353 2277 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 148
rect 725 67 759 148
rect 817 59 851 125
rect 909 67 943 148
rect 1297 59 1331 125
rect 1389 67 1423 148
rect 1547 67 1581 125
rect 1731 59 1765 125
rect 1915 67 1949 125
rect 2047 59 2081 125
rect 2139 67 2173 125
rect 2231 59 2265 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 909 365 943 485
rect 1185 365 1219 477
rect 1297 365 1331 485
rect 1389 365 1423 477
rect 1547 365 1581 477
rect 1639 365 1673 485
rect 1731 365 1765 477
rect 1823 365 1857 485
rect 1915 365 1949 477
rect 2047 365 2081 485
rect 2139 365 2173 477
rect 2231 365 2265 485
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 773 497 803 523
rect 865 497 895 523
rect 957 497 987 523
rect 1049 497 1079 523
rect 1141 497 1171 523
rect 1345 497 1375 523
rect 1595 497 1625 523
rect 1687 497 1717 523
rect 1779 497 1809 523
rect 1871 497 1901 523
rect 2095 497 2125 523
rect 2187 497 2217 523
rect 101 267 131 353
rect 173 306 203 353
rect 285 306 351 316
rect 173 272 301 306
rect 335 272 351 306
rect 37 257 131 267
rect 285 262 351 272
rect 427 306 457 353
rect 537 306 603 316
rect 681 306 711 353
rect 773 316 803 353
rect 427 272 553 306
rect 587 272 711 306
rect 755 306 821 316
rect 755 272 771 306
rect 805 272 821 306
rect 37 223 53 257
rect 87 223 131 257
rect 37 213 131 223
rect 101 137 131 213
rect 285 209 351 219
rect 427 209 457 272
rect 537 262 603 272
rect 755 262 821 272
rect 173 175 301 209
rect 335 175 457 209
rect 173 137 203 175
rect 285 165 351 175
rect 427 137 457 175
rect 533 209 599 219
rect 533 175 549 209
rect 583 175 711 209
rect 533 165 599 175
rect 681 160 711 175
rect 773 160 803 262
rect 865 209 895 353
rect 957 316 987 353
rect 939 306 1005 316
rect 939 272 955 306
rect 989 272 1005 306
rect 939 262 1005 272
rect 1049 219 1079 353
rect 1141 219 1171 353
rect 1345 316 1375 353
rect 1281 306 1375 316
rect 1281 272 1297 306
rect 1331 272 1375 306
rect 1281 262 1375 272
rect 1445 306 1511 316
rect 1595 306 1625 353
rect 1445 272 1461 306
rect 1495 272 1625 306
rect 1445 262 1511 272
rect 985 209 1079 219
rect 865 175 1001 209
rect 1035 175 1079 209
rect 1123 209 1189 219
rect 1123 175 1139 209
rect 1173 175 1189 209
rect 865 160 895 175
rect 985 165 1051 175
rect 1123 165 1189 175
rect 1345 160 1375 262
rect 1595 137 1625 272
rect 1687 219 1717 353
rect 1779 219 1809 353
rect 1687 209 1809 219
rect 1687 175 1731 209
rect 1765 175 1809 209
rect 1687 165 1809 175
rect 1687 137 1717 165
rect 1779 137 1809 165
rect 1871 306 1901 353
rect 1985 306 2051 316
rect 1871 272 2001 306
rect 2035 272 2051 306
rect 1871 137 1901 272
rect 1985 262 2051 272
rect 2095 219 2125 353
rect 2031 209 2125 219
rect 2187 209 2217 353
rect 2031 175 2047 209
rect 2081 175 2217 209
rect 2031 165 2125 175
rect 2095 137 2125 165
rect 2187 137 2217 175
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 773 21 803 47
rect 865 21 895 47
rect 1345 21 1375 47
rect 1595 21 1625 47
rect 1687 21 1717 47
rect 1779 21 1809 47
rect 1871 21 1901 47
rect 2095 21 2125 47
rect 2187 21 2217 47
<< polycont >>
rect 301 272 335 306
rect 553 272 587 306
rect 771 272 805 306
rect 53 223 87 257
rect 301 175 335 209
rect 549 175 583 209
rect 955 272 989 306
rect 1297 272 1331 306
rect 1461 272 1495 306
rect 1001 175 1035 209
rect 1139 175 1173 209
rect 1731 175 1765 209
rect 2001 272 2035 306
rect 2047 175 2081 209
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
rect 53 485 87 527
rect 53 349 87 365
rect 217 477 251 493
rect 37 223 53 257
rect 87 223 103 257
rect 53 125 87 141
rect 53 17 87 59
rect 217 125 251 365
rect 379 485 413 527
rect 379 349 413 365
rect 471 477 505 493
rect 471 306 505 365
rect 633 477 667 493
rect 285 272 301 306
rect 335 272 505 306
rect 471 209 505 272
rect 553 306 587 322
rect 553 256 587 272
rect 285 175 301 209
rect 335 175 351 209
rect 471 175 549 209
rect 583 175 599 209
rect 217 51 251 67
rect 379 125 413 141
rect 379 17 413 59
rect 471 125 505 175
rect 471 51 505 67
rect 633 148 667 365
rect 909 485 943 527
rect 909 349 943 365
rect 1185 477 1219 493
rect 1185 306 1219 365
rect 1297 485 1331 527
rect 1297 349 1331 365
rect 1389 477 1423 493
rect 755 272 771 306
rect 805 272 955 306
rect 989 272 1005 306
rect 1185 272 1297 306
rect 1331 272 1347 306
rect 1389 209 1423 365
rect 1547 477 1581 493
rect 1461 306 1495 322
rect 1461 256 1495 272
rect 1547 306 1581 365
rect 1639 485 1673 527
rect 1639 349 1673 365
rect 1731 477 1765 493
rect 1731 306 1765 365
rect 1823 485 1857 527
rect 1823 349 1857 365
rect 1915 477 1949 493
rect 1915 306 1949 365
rect 2047 485 2081 527
rect 2047 349 2081 365
rect 2139 477 2173 493
rect 1547 272 1949 306
rect 1985 272 2001 306
rect 2035 272 2051 306
rect 633 51 667 67
rect 725 175 943 209
rect 985 175 1001 209
rect 1035 175 1051 209
rect 1123 175 1139 209
rect 1173 175 1189 209
rect 725 148 759 175
rect 909 148 943 175
rect 725 51 759 67
rect 817 125 851 141
rect 817 17 851 59
rect 1389 148 1423 175
rect 909 51 943 67
rect 1297 125 1331 141
rect 1297 17 1331 59
rect 1389 51 1423 67
rect 1547 125 1581 272
rect 1915 209 1949 272
rect 1715 175 1731 209
rect 1765 175 1781 209
rect 1915 175 2047 209
rect 2081 175 2097 209
rect 1547 51 1581 67
rect 1731 125 1765 141
rect 1731 17 1765 59
rect 1915 125 1949 175
rect 1915 51 1949 67
rect 2047 125 2081 141
rect 2047 17 2081 59
rect 2139 125 2173 365
rect 2231 485 2265 527
rect 2231 349 2265 365
rect 2139 51 2173 67
rect 2231 125 2265 141
rect 2231 17 2265 59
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
rect 217 403 251 437
rect 53 223 87 257
rect 633 403 667 437
rect 553 272 587 306
rect 1185 403 1219 437
rect 1461 272 1495 306
rect 2001 272 2035 306
rect 1139 175 1173 209
rect 1389 175 1423 209
rect 1389 83 1423 117
rect 1731 175 1765 209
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
rect 205 437 1231 443
rect 205 403 217 437
rect 251 403 633 437
rect 667 403 1185 437
rect 1219 403 1231 437
rect 205 397 1231 403
rect 541 306 599 312
rect 541 272 553 306
rect 587 272 599 306
rect 41 257 99 263
rect 41 223 53 257
rect 87 223 99 257
rect 41 123 99 223
rect 541 215 599 272
rect 891 306 2047 312
rect 891 272 1461 306
rect 1495 272 2001 306
rect 2035 272 2047 306
rect 891 266 2047 272
rect 891 215 949 266
rect 541 169 949 215
rect 1127 209 1185 266
rect 1127 175 1139 209
rect 1173 175 1185 209
rect 1127 169 1185 175
rect 1377 209 1777 215
rect 1377 175 1389 209
rect 1423 175 1731 209
rect 1765 175 1777 209
rect 1377 169 1777 175
rect 41 117 1435 123
rect 41 83 1389 117
rect 1423 83 1435 117
rect 41 77 1435 83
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
flabel locali 301 175 335 209 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 1001 175 1035 209 0 FreeSans 320 0 0 0 GATE
port 2 nsew signal input
flabel locali 771 272 805 306 0 FreeSans 320 0 0 0 SCE
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 2139 383 2173 417 0 FreeSans 320 0 0 0 GCLK
port 8 nsew clock output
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
