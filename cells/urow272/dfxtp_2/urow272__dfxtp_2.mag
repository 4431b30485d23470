magic
tech sky130A
magscale 1 2
timestamp 1797440778
<< checkpaint >>
rect -1260 1842 3468 1852
rect -1298 -999 3506 1842
rect -1260 -1308 3468 -999
<< nwell >>
rect -38 261 2246 582
<< pwell >>
rect 0 -17 2208 261
<< pmos >>
rect 101 353 131 497
rect 355 353 385 497
rect 609 353 639 497
rect 681 353 711 497
rect 885 353 915 497
rect 977 353 1007 497
rect 1231 353 1261 497
rect 1485 353 1515 497
rect 1557 353 1587 497
rect 1761 353 1791 497
rect 1853 353 1883 497
rect 1945 353 1975 497
rect 2037 353 2067 497
<< nmoslvt >>
rect 101 47 131 137
rect 355 47 385 137
rect 609 47 639 137
rect 681 47 711 137
rect 885 47 915 137
rect 977 47 1007 137
rect 1231 47 1261 137
rect 1485 47 1515 137
rect 1557 47 1587 137
rect 1761 47 1791 137
rect 1853 47 1883 137
rect 1945 47 1975 137
rect 2037 47 2067 137
<< ndiff >>
rect 41 125 101 137
rect 41 67 53 125
rect 87 67 101 125
rect 41 47 101 67
rect 131 125 191 137
rect 131 67 145 125
rect 179 67 191 125
rect 131 47 191 67
rect 295 125 355 137
rect 295 59 307 125
rect 341 59 355 125
rect 295 47 355 59
rect 385 125 445 137
rect 385 67 399 125
rect 433 67 445 125
rect 385 47 445 67
rect 549 125 609 137
rect 549 67 561 125
rect 595 67 609 125
rect 549 47 609 67
rect 639 47 681 137
rect 711 125 771 137
rect 711 59 725 125
rect 759 59 771 125
rect 711 47 771 59
rect 825 125 885 137
rect 825 59 837 125
rect 871 59 885 125
rect 825 47 885 59
rect 915 125 977 137
rect 915 67 929 125
rect 963 67 977 125
rect 915 47 977 67
rect 1007 125 1067 137
rect 1007 67 1021 125
rect 1055 67 1067 125
rect 1007 47 1067 67
rect 1171 125 1231 137
rect 1171 59 1183 125
rect 1217 59 1231 125
rect 1171 47 1231 59
rect 1261 125 1321 137
rect 1261 67 1275 125
rect 1309 67 1321 125
rect 1261 47 1321 67
rect 1425 125 1485 137
rect 1425 67 1437 125
rect 1471 67 1485 125
rect 1425 47 1485 67
rect 1515 47 1557 137
rect 1587 125 1647 137
rect 1587 59 1601 125
rect 1635 59 1647 125
rect 1587 47 1647 59
rect 1701 125 1761 137
rect 1701 59 1713 125
rect 1747 59 1761 125
rect 1701 47 1761 59
rect 1791 125 1853 137
rect 1791 67 1805 125
rect 1839 67 1853 125
rect 1791 47 1853 67
rect 1883 125 1945 137
rect 1883 59 1897 125
rect 1931 59 1945 125
rect 1883 47 1945 59
rect 1975 125 2037 137
rect 1975 67 1989 125
rect 2023 67 2037 125
rect 1975 47 2037 67
rect 2067 125 2127 137
rect 2067 59 2081 125
rect 2115 59 2127 125
rect 2067 47 2127 59
<< pdiff >>
rect 41 477 101 497
rect 41 365 53 477
rect 87 365 101 477
rect 41 353 101 365
rect 131 477 191 497
rect 131 365 145 477
rect 179 365 191 477
rect 131 353 191 365
rect 295 485 355 497
rect 295 365 307 485
rect 341 365 355 485
rect 295 353 355 365
rect 385 477 445 497
rect 385 365 399 477
rect 433 365 445 477
rect 385 353 445 365
rect 549 477 609 497
rect 549 365 561 477
rect 595 365 609 477
rect 549 353 609 365
rect 639 353 681 497
rect 711 485 771 497
rect 711 365 725 485
rect 759 365 771 485
rect 711 353 771 365
rect 825 485 885 497
rect 825 365 837 485
rect 871 365 885 485
rect 825 353 885 365
rect 915 477 977 497
rect 915 365 929 477
rect 963 365 977 477
rect 915 353 977 365
rect 1007 477 1067 497
rect 1007 365 1021 477
rect 1055 365 1067 477
rect 1007 353 1067 365
rect 1171 485 1231 497
rect 1171 365 1183 485
rect 1217 365 1231 485
rect 1171 353 1231 365
rect 1261 477 1321 497
rect 1261 365 1275 477
rect 1309 365 1321 477
rect 1261 353 1321 365
rect 1425 477 1485 497
rect 1425 365 1437 477
rect 1471 365 1485 477
rect 1425 353 1485 365
rect 1515 353 1557 497
rect 1587 485 1647 497
rect 1587 365 1601 485
rect 1635 365 1647 485
rect 1587 353 1647 365
rect 1701 485 1761 497
rect 1701 365 1713 485
rect 1747 365 1761 485
rect 1701 353 1761 365
rect 1791 477 1853 497
rect 1791 365 1805 477
rect 1839 365 1853 477
rect 1791 353 1853 365
rect 1883 485 1945 497
rect 1883 365 1897 485
rect 1931 365 1945 485
rect 1883 353 1945 365
rect 1975 477 2037 497
rect 1975 365 1989 477
rect 2023 365 2037 477
rect 1975 353 2037 365
rect 2067 485 2127 497
rect 2067 365 2081 485
rect 2115 365 2127 485
rect 2067 353 2127 365
<< ndiffc >>
rect 53 67 87 125
rect 145 67 179 125
rect 307 59 341 125
rect 399 67 433 125
rect 561 67 595 125
rect 725 59 759 125
rect 837 59 871 125
rect 929 67 963 125
rect 1021 67 1055 125
rect 1183 59 1217 125
rect 1275 67 1309 125
rect 1437 67 1471 125
rect 1601 59 1635 125
rect 1713 59 1747 125
rect 1805 67 1839 125
rect 1897 59 1931 125
rect 1989 67 2023 125
rect 2081 59 2115 125
<< pdiffc >>
rect 53 365 87 477
rect 145 365 179 477
rect 307 365 341 485
rect 399 365 433 477
rect 561 365 595 477
rect 725 365 759 485
rect 837 365 871 485
rect 929 365 963 477
rect 1021 365 1055 477
rect 1183 365 1217 485
rect 1275 365 1309 477
rect 1437 365 1471 477
rect 1601 365 1635 485
rect 1713 365 1747 485
rect 1805 365 1839 477
rect 1897 365 1931 485
rect 1989 365 2023 477
rect 2081 365 2115 485
<< poly >>
rect 101 497 131 523
rect 355 497 385 523
rect 609 497 639 523
rect 681 497 711 523
rect 885 497 915 523
rect 977 497 1007 523
rect 1231 497 1261 523
rect 1485 497 1515 523
rect 1557 497 1587 523
rect 1761 497 1791 523
rect 1853 497 1883 523
rect 1945 497 1975 523
rect 2037 497 2067 523
rect 101 306 131 353
rect 213 306 279 316
rect 355 306 385 353
rect 101 272 229 306
rect 263 272 385 306
rect 213 262 279 272
rect 213 209 279 219
rect 101 175 229 209
rect 263 175 279 209
rect 101 137 131 175
rect 213 165 279 175
rect 355 209 385 272
rect 461 306 527 316
rect 609 306 639 353
rect 461 272 477 306
rect 511 272 639 306
rect 681 316 711 353
rect 681 306 775 316
rect 681 272 725 306
rect 759 272 775 306
rect 461 262 527 272
rect 681 262 775 272
rect 355 175 639 209
rect 355 137 385 175
rect 609 137 639 175
rect 681 137 711 262
rect 885 219 915 353
rect 977 306 1007 353
rect 1089 306 1155 316
rect 977 272 1105 306
rect 1139 272 1155 306
rect 1089 262 1155 272
rect 1231 306 1261 353
rect 1485 306 1515 353
rect 1231 272 1515 306
rect 821 209 915 219
rect 1089 209 1155 219
rect 1231 209 1261 272
rect 1557 219 1587 353
rect 1761 316 1791 353
rect 1697 306 1791 316
rect 1853 306 1883 353
rect 1945 306 1975 353
rect 2037 306 2067 353
rect 1697 272 1713 306
rect 1747 272 2067 306
rect 1697 262 1791 272
rect 821 175 837 209
rect 871 175 915 209
rect 821 165 915 175
rect 885 137 915 165
rect 977 175 1105 209
rect 1139 175 1261 209
rect 977 137 1007 175
rect 1089 165 1155 175
rect 1231 137 1261 175
rect 1337 209 1403 219
rect 1557 209 1651 219
rect 1337 175 1353 209
rect 1387 175 1515 209
rect 1337 165 1403 175
rect 1485 137 1515 175
rect 1557 175 1601 209
rect 1635 175 1651 209
rect 1557 165 1651 175
rect 1557 137 1587 165
rect 1761 137 1791 262
rect 1853 137 1883 272
rect 1945 137 1975 272
rect 2037 137 2067 272
rect 101 21 131 47
rect 355 21 385 47
rect 609 21 639 47
rect 681 21 711 47
rect 885 21 915 47
rect 977 21 1007 47
rect 1231 21 1261 47
rect 1485 21 1515 47
rect 1557 21 1587 47
rect 1761 21 1791 47
rect 1853 21 1883 47
rect 1945 21 1975 47
rect 2037 21 2067 47
<< polycont >>
rect 229 272 263 306
rect 229 175 263 209
rect 477 272 511 306
rect 725 272 759 306
rect 1105 272 1139 306
rect 1713 272 1747 306
rect 837 175 871 209
rect 1105 175 1139 209
rect 1353 175 1387 209
rect 1601 175 1635 209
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
rect 2179 527 2208 561
rect 53 477 87 493
rect 53 125 87 365
rect 53 51 87 67
rect 145 477 179 493
rect 145 125 179 365
rect 307 485 341 527
rect 307 349 341 365
rect 399 477 433 493
rect 399 306 433 365
rect 561 477 595 493
rect 213 272 229 306
rect 263 272 279 306
rect 399 272 477 306
rect 511 272 527 306
rect 399 209 433 272
rect 213 175 229 209
rect 263 175 433 209
rect 145 51 179 67
rect 307 125 341 141
rect 307 17 341 59
rect 399 125 433 175
rect 399 51 433 67
rect 561 125 595 365
rect 725 485 759 527
rect 725 349 759 365
rect 837 485 871 527
rect 837 349 871 365
rect 929 477 963 493
rect 929 306 963 365
rect 709 272 725 306
rect 759 272 963 306
rect 821 175 837 209
rect 871 175 887 209
rect 561 51 595 67
rect 725 125 759 141
rect 725 17 759 59
rect 837 125 871 141
rect 837 17 871 59
rect 929 125 963 272
rect 929 51 963 67
rect 1021 477 1055 493
rect 1021 125 1055 365
rect 1183 485 1217 527
rect 1183 349 1217 365
rect 1275 477 1309 493
rect 1275 306 1309 365
rect 1089 272 1105 306
rect 1139 272 1309 306
rect 1275 209 1309 272
rect 1437 477 1471 493
rect 1089 175 1105 209
rect 1139 175 1155 209
rect 1275 175 1353 209
rect 1387 175 1403 209
rect 1021 51 1055 67
rect 1183 125 1217 141
rect 1183 17 1217 59
rect 1275 125 1309 175
rect 1275 51 1309 67
rect 1437 125 1471 365
rect 1601 485 1635 527
rect 1601 349 1635 365
rect 1713 485 1747 527
rect 1713 349 1747 365
rect 1805 477 1839 493
rect 1697 272 1713 306
rect 1747 272 1763 306
rect 1805 209 1839 365
rect 1897 485 1931 527
rect 1897 349 1931 365
rect 1989 477 2023 493
rect 1989 209 2023 365
rect 2081 485 2115 527
rect 2081 349 2115 365
rect 1585 175 1601 209
rect 1635 175 2023 209
rect 1437 51 1471 67
rect 1601 125 1635 141
rect 1601 17 1635 59
rect 1713 125 1747 141
rect 1713 17 1747 59
rect 1805 125 1839 175
rect 1805 51 1839 67
rect 1897 125 1931 141
rect 1897 17 1931 59
rect 1989 125 2023 175
rect 1989 51 2023 67
rect 2081 125 2115 141
rect 2081 17 2115 59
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
rect 229 272 263 306
rect 145 83 179 117
rect 837 175 871 209
rect 561 83 595 117
rect 1021 403 1055 437
rect 1437 403 1471 437
rect 1105 175 1139 209
rect 1713 272 1747 306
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
rect 0 561 2208 592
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
rect 2179 527 2208 561
rect 0 496 2208 527
rect 1009 437 1759 443
rect 1009 403 1021 437
rect 1055 403 1437 437
rect 1471 403 1759 437
rect 1009 397 1759 403
rect 217 306 1151 312
rect 217 272 229 306
rect 263 272 1151 306
rect 217 266 1151 272
rect 1701 306 1759 397
rect 1701 272 1713 306
rect 1747 272 1759 306
rect 1701 266 1759 272
rect 825 209 883 215
rect 825 175 837 209
rect 871 175 883 209
rect 825 123 883 175
rect 1093 209 1151 266
rect 1093 175 1105 209
rect 1139 175 1151 209
rect 1093 169 1151 175
rect 133 117 883 123
rect 133 83 145 117
rect 179 83 561 117
rect 595 83 883 117
rect 133 77 883 83
rect 0 17 2208 48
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
rect 0 -48 2208 -17
<< labels >>
flabel viali 229 272 263 306 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 53 223 87 257 0 FreeSans 320 0 0 0 D
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 1805 383 1839 417 0 FreeSans 320 0 0 0 Q
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2208 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 2208 261
string MASKHINTS_NSDM 0 -38 2208 203
string MASKHINTS_PSDM 0 271 2208 582
string MASKHINTS_STDCELL 0 0 2208 544
<< end >>
