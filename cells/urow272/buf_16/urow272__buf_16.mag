magic
tech sky130A
magscale 1 2
timestamp 1797439519
<< checkpaint >>
rect -1260 1842 3652 1852
rect -1298 -999 3690 1842
rect -1260 -1308 3652 -999
<< nwell >>
rect -38 261 2430 582
<< pwell >>
rect 0 -17 2392 261
<< pmos >>
rect 113 297 143 497
rect 205 297 235 497
rect 297 297 327 497
rect 389 297 419 497
rect 481 297 511 497
rect 573 297 603 497
rect 665 297 695 497
rect 869 297 899 497
rect 961 297 991 497
rect 1053 297 1083 497
rect 1145 297 1175 497
rect 1237 297 1267 497
rect 1329 297 1359 497
rect 1421 297 1451 497
rect 1513 297 1543 497
rect 1605 297 1635 497
rect 1697 297 1727 497
rect 1789 297 1819 497
rect 1881 297 1911 497
rect 1973 297 2003 497
rect 2065 297 2095 497
rect 2157 297 2187 497
rect 2249 297 2279 497
<< nmoslvt >>
rect 113 47 143 177
rect 205 47 235 177
rect 297 47 327 177
rect 389 47 419 177
rect 481 47 511 177
rect 869 47 899 177
rect 961 47 991 177
rect 1053 47 1083 177
rect 1145 47 1175 177
rect 1237 47 1267 177
rect 1329 47 1359 177
rect 1421 47 1451 177
rect 1513 47 1543 177
rect 1605 47 1635 177
rect 1697 47 1727 177
rect 1789 47 1819 177
rect 1881 47 1911 177
rect 1973 47 2003 177
rect 2065 47 2095 177
rect 2157 47 2187 177
rect 2249 47 2279 177
<< ndiff >>
rect 53 165 113 177
rect 53 59 65 165
rect 99 59 113 165
rect 53 47 113 59
rect 143 165 205 177
rect 143 67 157 165
rect 191 67 205 165
rect 143 47 205 67
rect 235 165 297 177
rect 235 59 249 165
rect 283 59 297 165
rect 235 47 297 59
rect 327 165 389 177
rect 327 67 341 165
rect 375 67 389 165
rect 327 47 389 67
rect 419 165 481 177
rect 419 59 433 165
rect 467 59 481 165
rect 419 47 481 59
rect 511 165 571 177
rect 511 67 525 165
rect 559 67 571 165
rect 511 47 571 67
rect 809 165 869 177
rect 809 59 821 165
rect 855 59 869 165
rect 809 47 869 59
rect 899 165 961 177
rect 899 67 913 165
rect 947 67 961 165
rect 899 47 961 67
rect 991 165 1053 177
rect 991 59 1005 165
rect 1039 59 1053 165
rect 991 47 1053 59
rect 1083 165 1145 177
rect 1083 67 1097 165
rect 1131 67 1145 165
rect 1083 47 1145 67
rect 1175 165 1237 177
rect 1175 59 1189 165
rect 1223 59 1237 165
rect 1175 47 1237 59
rect 1267 165 1329 177
rect 1267 67 1281 165
rect 1315 67 1329 165
rect 1267 47 1329 67
rect 1359 165 1421 177
rect 1359 59 1373 165
rect 1407 59 1421 165
rect 1359 47 1421 59
rect 1451 165 1513 177
rect 1451 67 1465 165
rect 1499 67 1513 165
rect 1451 47 1513 67
rect 1543 165 1605 177
rect 1543 59 1557 165
rect 1591 59 1605 165
rect 1543 47 1605 59
rect 1635 165 1697 177
rect 1635 67 1649 165
rect 1683 67 1697 165
rect 1635 47 1697 67
rect 1727 165 1789 177
rect 1727 59 1741 165
rect 1775 59 1789 165
rect 1727 47 1789 59
rect 1819 165 1881 177
rect 1819 67 1833 165
rect 1867 67 1881 165
rect 1819 47 1881 67
rect 1911 165 1973 177
rect 1911 59 1925 165
rect 1959 59 1973 165
rect 1911 47 1973 59
rect 2003 165 2065 177
rect 2003 67 2017 165
rect 2051 67 2065 165
rect 2003 47 2065 67
rect 2095 165 2157 177
rect 2095 59 2109 165
rect 2143 59 2157 165
rect 2095 47 2157 59
rect 2187 165 2249 177
rect 2187 67 2201 165
rect 2235 67 2249 165
rect 2187 47 2249 67
rect 2279 165 2339 177
rect 2279 59 2293 165
rect 2327 59 2339 165
rect 2279 47 2339 59
<< pdiff >>
rect 53 485 113 497
rect 53 309 65 485
rect 99 309 113 485
rect 53 297 113 309
rect 143 477 205 497
rect 143 309 157 477
rect 191 309 205 477
rect 143 297 205 309
rect 235 485 297 497
rect 235 309 249 485
rect 283 309 297 485
rect 235 297 297 309
rect 327 477 389 497
rect 327 309 341 477
rect 375 309 389 477
rect 327 297 389 309
rect 419 485 481 497
rect 419 309 433 485
rect 467 309 481 485
rect 419 297 481 309
rect 511 477 573 497
rect 511 309 525 477
rect 559 309 573 477
rect 511 297 573 309
rect 603 485 665 497
rect 603 309 617 485
rect 651 309 665 485
rect 603 297 665 309
rect 695 477 755 497
rect 695 309 709 477
rect 743 309 755 477
rect 695 297 755 309
rect 809 485 869 497
rect 809 309 821 485
rect 855 309 869 485
rect 809 297 869 309
rect 899 477 961 497
rect 899 309 913 477
rect 947 309 961 477
rect 899 297 961 309
rect 991 485 1053 497
rect 991 309 1005 485
rect 1039 309 1053 485
rect 991 297 1053 309
rect 1083 477 1145 497
rect 1083 309 1097 477
rect 1131 309 1145 477
rect 1083 297 1145 309
rect 1175 485 1237 497
rect 1175 309 1189 485
rect 1223 309 1237 485
rect 1175 297 1237 309
rect 1267 477 1329 497
rect 1267 309 1281 477
rect 1315 309 1329 477
rect 1267 297 1329 309
rect 1359 485 1421 497
rect 1359 309 1373 485
rect 1407 309 1421 485
rect 1359 297 1421 309
rect 1451 477 1513 497
rect 1451 309 1465 477
rect 1499 309 1513 477
rect 1451 297 1513 309
rect 1543 485 1605 497
rect 1543 309 1557 485
rect 1591 309 1605 485
rect 1543 297 1605 309
rect 1635 477 1697 497
rect 1635 309 1649 477
rect 1683 309 1697 477
rect 1635 297 1697 309
rect 1727 485 1789 497
rect 1727 309 1741 485
rect 1775 309 1789 485
rect 1727 297 1789 309
rect 1819 477 1881 497
rect 1819 309 1833 477
rect 1867 309 1881 477
rect 1819 297 1881 309
rect 1911 485 1973 497
rect 1911 309 1925 485
rect 1959 309 1973 485
rect 1911 297 1973 309
rect 2003 477 2065 497
rect 2003 309 2017 477
rect 2051 309 2065 477
rect 2003 297 2065 309
rect 2095 485 2157 497
rect 2095 309 2109 485
rect 2143 309 2157 485
rect 2095 297 2157 309
rect 2187 477 2249 497
rect 2187 309 2201 477
rect 2235 309 2249 477
rect 2187 297 2249 309
rect 2279 485 2339 497
rect 2279 309 2293 485
rect 2327 309 2339 485
rect 2279 297 2339 309
<< ndiffc >>
rect 65 59 99 165
rect 157 67 191 165
rect 249 59 283 165
rect 341 67 375 165
rect 433 59 467 165
rect 525 67 559 165
rect 821 59 855 165
rect 913 67 947 165
rect 1005 59 1039 165
rect 1097 67 1131 165
rect 1189 59 1223 165
rect 1281 67 1315 165
rect 1373 59 1407 165
rect 1465 67 1499 165
rect 1557 59 1591 165
rect 1649 67 1683 165
rect 1741 59 1775 165
rect 1833 67 1867 165
rect 1925 59 1959 165
rect 2017 67 2051 165
rect 2109 59 2143 165
rect 2201 67 2235 165
rect 2293 59 2327 165
<< pdiffc >>
rect 65 309 99 485
rect 157 309 191 477
rect 249 309 283 485
rect 341 309 375 477
rect 433 309 467 485
rect 525 309 559 477
rect 617 309 651 485
rect 709 309 743 477
rect 821 309 855 485
rect 913 309 947 477
rect 1005 309 1039 485
rect 1097 309 1131 477
rect 1189 309 1223 485
rect 1281 309 1315 477
rect 1373 309 1407 485
rect 1465 309 1499 477
rect 1557 309 1591 485
rect 1649 309 1683 477
rect 1741 309 1775 485
rect 1833 309 1867 477
rect 1925 309 1959 485
rect 2017 309 2051 477
rect 2109 309 2143 485
rect 2201 309 2235 477
rect 2293 309 2327 485
<< poly >>
rect 113 497 143 523
rect 205 497 235 523
rect 297 497 327 523
rect 389 497 419 523
rect 481 497 511 523
rect 573 497 603 523
rect 665 497 695 523
rect 869 497 899 523
rect 961 497 991 523
rect 1053 497 1083 523
rect 1145 497 1175 523
rect 1237 497 1267 523
rect 1329 497 1359 523
rect 1421 497 1451 523
rect 1513 497 1543 523
rect 1605 497 1635 523
rect 1697 497 1727 523
rect 1789 497 1819 523
rect 1881 497 1911 523
rect 1973 497 2003 523
rect 2065 497 2095 523
rect 2157 497 2187 523
rect 2249 497 2279 523
rect 113 259 143 297
rect 205 259 235 297
rect 297 259 327 297
rect 389 259 419 297
rect 481 259 511 297
rect 573 259 603 297
rect 665 259 695 297
rect 869 259 899 297
rect 961 259 991 297
rect 1053 259 1083 297
rect 1145 259 1175 297
rect 1237 259 1267 297
rect 1329 259 1359 297
rect 1421 259 1451 297
rect 1513 259 1543 297
rect 1605 259 1635 297
rect 1697 259 1727 297
rect 1789 259 1819 297
rect 1881 259 1911 297
rect 1973 259 2003 297
rect 2065 259 2095 297
rect 2157 259 2187 297
rect 2249 259 2279 297
rect 49 249 695 259
rect 49 215 65 249
rect 99 215 695 249
rect 49 205 695 215
rect 805 249 2279 259
rect 805 215 821 249
rect 855 215 2279 249
rect 805 205 2279 215
rect 113 177 143 205
rect 205 177 235 205
rect 297 177 327 205
rect 389 177 419 205
rect 481 177 511 205
rect 869 177 899 205
rect 961 177 991 205
rect 1053 177 1083 205
rect 1145 177 1175 205
rect 1237 177 1267 205
rect 1329 177 1359 205
rect 1421 177 1451 205
rect 1513 177 1543 205
rect 1605 177 1635 205
rect 1697 177 1727 205
rect 1789 177 1819 205
rect 1881 177 1911 205
rect 1973 177 2003 205
rect 2065 177 2095 205
rect 2157 177 2187 205
rect 2249 177 2279 205
rect 113 21 143 47
rect 205 21 235 47
rect 297 21 327 47
rect 389 21 419 47
rect 481 21 511 47
rect 869 21 899 47
rect 961 21 991 47
rect 1053 21 1083 47
rect 1145 21 1175 47
rect 1237 21 1267 47
rect 1329 21 1359 47
rect 1421 21 1451 47
rect 1513 21 1543 47
rect 1605 21 1635 47
rect 1697 21 1727 47
rect 1789 21 1819 47
rect 1881 21 1911 47
rect 1973 21 2003 47
rect 2065 21 2095 47
rect 2157 21 2187 47
rect 2249 21 2279 47
<< polycont >>
rect 65 215 99 249
rect 821 215 855 249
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
rect 65 485 99 527
rect 65 293 99 309
rect 157 477 191 493
rect 157 249 191 309
rect 249 485 283 527
rect 249 293 283 309
rect 341 477 375 493
rect 341 249 375 309
rect 433 485 467 527
rect 433 293 467 309
rect 525 477 559 493
rect 525 249 559 309
rect 617 485 651 527
rect 617 293 651 309
rect 709 477 743 493
rect 709 249 743 309
rect 821 485 855 527
rect 821 293 855 309
rect 913 477 947 493
rect 913 249 947 309
rect 1005 485 1039 527
rect 1005 293 1039 309
rect 1097 477 1131 493
rect 1097 249 1131 309
rect 1189 485 1223 527
rect 1189 293 1223 309
rect 1281 477 1315 493
rect 1281 249 1315 309
rect 1373 485 1407 527
rect 1373 293 1407 309
rect 1465 477 1499 493
rect 1465 249 1499 309
rect 1557 485 1591 527
rect 1557 293 1591 309
rect 1649 477 1683 493
rect 1649 249 1683 309
rect 1741 485 1775 527
rect 1741 293 1775 309
rect 1833 477 1867 493
rect 1833 249 1867 309
rect 1925 485 1959 527
rect 1925 293 1959 309
rect 2017 477 2051 493
rect 2017 249 2051 309
rect 2109 485 2143 527
rect 2109 293 2143 309
rect 2201 477 2235 493
rect 2201 249 2235 309
rect 2293 485 2327 527
rect 2293 293 2327 309
rect 48 215 65 249
rect 99 215 116 249
rect 157 215 821 249
rect 855 215 872 249
rect 913 215 2235 249
rect 65 165 99 181
rect 65 17 99 59
rect 157 165 191 215
rect 157 51 191 67
rect 249 165 283 181
rect 249 17 283 59
rect 341 165 375 215
rect 341 51 375 67
rect 433 165 467 181
rect 433 17 467 59
rect 525 165 559 215
rect 525 51 559 67
rect 821 165 855 181
rect 821 17 855 59
rect 913 165 947 215
rect 913 51 947 67
rect 1005 165 1039 181
rect 1005 17 1039 59
rect 1097 165 1131 215
rect 1097 51 1131 67
rect 1189 165 1223 181
rect 1189 17 1223 59
rect 1281 165 1315 215
rect 1281 51 1315 67
rect 1373 165 1407 181
rect 1373 17 1407 59
rect 1465 165 1499 215
rect 1465 51 1499 67
rect 1557 165 1591 181
rect 1557 17 1591 59
rect 1649 165 1683 215
rect 1649 51 1683 67
rect 1741 165 1775 181
rect 1741 17 1775 59
rect 1833 165 1867 215
rect 1833 51 1867 67
rect 1925 165 1959 181
rect 1925 17 1959 59
rect 2017 165 2051 215
rect 2017 51 2051 67
rect 2109 165 2143 181
rect 2109 17 2143 59
rect 2201 165 2235 215
rect 2201 51 2235 67
rect 2293 165 2327 181
rect 2293 17 2327 59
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
flabel locali 65 215 99 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 913 215 947 249 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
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
