magic
tech sky130A
magscale 1 2
timestamp 1797399906
<< checkpaint >>
rect -1260 1842 3560 1852
rect -1298 -999 3598 1842
rect -1260 -1308 3560 -999
<< nwell >>
rect -38 261 2338 582
<< pwell >>
rect 0 -17 2300 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 753 353 783 497
rect 957 353 987 497
rect 1049 353 1079 497
rect 1317 353 1347 497
rect 1567 353 1597 497
rect 1659 353 1689 497
rect 1751 353 1781 497
rect 1843 353 1873 497
rect 2067 353 2097 497
rect 2159 353 2189 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 137
rect 753 47 783 137
rect 957 47 987 137
rect 1049 47 1079 137
rect 1317 47 1347 137
rect 1567 47 1597 137
rect 1659 47 1689 137
rect 1751 47 1781 137
rect 1843 47 1873 137
rect 2067 47 2097 137
rect 2159 47 2189 137
<< ndiff >>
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
rect 621 125 681 137
rect 621 67 633 125
rect 667 67 681 125
rect 621 47 681 67
rect 711 47 753 137
rect 783 125 843 137
rect 783 59 797 125
rect 831 59 843 125
rect 783 47 843 59
rect 897 125 957 137
rect 897 67 909 125
rect 943 67 957 125
rect 897 47 957 67
rect 987 125 1049 137
rect 987 59 1001 125
rect 1035 59 1049 125
rect 987 47 1049 59
rect 1079 125 1139 137
rect 1079 67 1093 125
rect 1127 67 1139 125
rect 1079 47 1139 67
rect 1257 125 1317 137
rect 1257 59 1269 125
rect 1303 59 1317 125
rect 1257 47 1317 59
rect 1347 125 1407 137
rect 1347 67 1361 125
rect 1395 67 1407 125
rect 1347 47 1407 67
rect 1507 125 1567 137
rect 1507 67 1519 125
rect 1553 67 1567 125
rect 1507 47 1567 67
rect 1597 47 1659 137
rect 1689 125 1751 137
rect 1689 59 1703 125
rect 1737 59 1751 125
rect 1689 47 1751 59
rect 1781 47 1843 137
rect 1873 125 1933 137
rect 1873 67 1887 125
rect 1921 67 1933 125
rect 1873 47 1933 67
rect 2007 125 2067 137
rect 2007 59 2019 125
rect 2053 59 2067 125
rect 2007 47 2067 59
rect 2097 125 2159 137
rect 2097 67 2111 125
rect 2145 67 2159 125
rect 2097 47 2159 67
rect 2189 125 2249 137
rect 2189 59 2203 125
rect 2237 59 2249 125
rect 2189 47 2249 59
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
rect 711 353 753 497
rect 783 485 843 497
rect 783 365 797 485
rect 831 365 843 485
rect 783 353 843 365
rect 897 485 957 497
rect 897 365 909 485
rect 943 365 957 485
rect 897 353 957 365
rect 987 353 1049 497
rect 1079 477 1139 497
rect 1079 365 1093 477
rect 1127 365 1139 477
rect 1079 353 1139 365
rect 1257 485 1317 497
rect 1257 365 1269 485
rect 1303 365 1317 485
rect 1257 353 1317 365
rect 1347 477 1407 497
rect 1347 365 1361 477
rect 1395 365 1407 477
rect 1347 353 1407 365
rect 1507 477 1567 497
rect 1507 365 1519 477
rect 1553 365 1567 477
rect 1507 353 1567 365
rect 1597 485 1659 497
rect 1597 365 1611 485
rect 1645 365 1659 485
rect 1597 353 1659 365
rect 1689 477 1751 497
rect 1689 365 1703 477
rect 1737 365 1751 477
rect 1689 353 1751 365
rect 1781 485 1843 497
rect 1781 365 1795 485
rect 1829 365 1843 485
rect 1781 353 1843 365
rect 1873 477 1933 497
rect 1873 365 1887 477
rect 1921 365 1933 477
rect 1873 353 1933 365
rect 2007 485 2067 497
rect 2007 365 2019 485
rect 2053 365 2067 485
rect 2007 353 2067 365
rect 2097 477 2159 497
rect 2097 365 2111 477
rect 2145 365 2159 477
rect 2097 353 2159 365
rect 2189 485 2249 497
rect 2189 365 2203 485
rect 2237 365 2249 485
rect 2189 353 2249 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 125
rect 797 59 831 125
rect 909 67 943 125
rect 1001 59 1035 125
rect 1093 67 1127 125
rect 1269 59 1303 125
rect 1361 67 1395 125
rect 1519 67 1553 125
rect 1703 59 1737 125
rect 1887 67 1921 125
rect 2019 59 2053 125
rect 2111 67 2145 125
rect 2203 59 2237 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 797 365 831 485
rect 909 365 943 485
rect 1093 365 1127 477
rect 1269 365 1303 485
rect 1361 365 1395 477
rect 1519 365 1553 477
rect 1611 365 1645 485
rect 1703 365 1737 477
rect 1795 365 1829 485
rect 1887 365 1921 477
rect 2019 365 2053 485
rect 2111 365 2145 477
rect 2203 365 2237 485
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 753 497 783 523
rect 957 497 987 523
rect 1049 497 1079 523
rect 1317 497 1347 523
rect 1567 497 1597 523
rect 1659 497 1689 523
rect 1751 497 1781 523
rect 1843 497 1873 523
rect 2067 497 2097 523
rect 2159 497 2189 523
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
rect 427 272 553 306
rect 587 272 711 306
rect 37 223 53 257
rect 87 223 131 257
rect 37 213 131 223
rect 101 137 131 213
rect 285 209 351 219
rect 427 209 457 272
rect 537 262 603 272
rect 753 219 783 353
rect 957 316 987 353
rect 939 306 1005 316
rect 939 272 955 306
rect 989 272 1005 306
rect 939 262 1005 272
rect 1049 306 1079 353
rect 1163 306 1229 316
rect 1049 272 1179 306
rect 1213 272 1229 306
rect 173 175 301 209
rect 335 175 457 209
rect 173 137 203 175
rect 285 165 351 175
rect 427 137 457 175
rect 533 209 599 219
rect 753 209 847 219
rect 533 175 549 209
rect 583 175 711 209
rect 533 165 599 175
rect 681 137 711 175
rect 753 175 797 209
rect 831 175 847 209
rect 753 165 847 175
rect 753 137 783 165
rect 957 137 987 262
rect 1049 137 1079 272
rect 1163 262 1229 272
rect 1317 219 1347 353
rect 1417 306 1483 316
rect 1567 306 1597 353
rect 1417 272 1433 306
rect 1467 272 1597 306
rect 1417 262 1483 272
rect 1253 209 1347 219
rect 1253 175 1269 209
rect 1303 175 1347 209
rect 1253 165 1347 175
rect 1317 137 1347 165
rect 1567 137 1597 272
rect 1659 219 1689 353
rect 1751 219 1781 353
rect 1659 209 1781 219
rect 1659 175 1703 209
rect 1737 175 1781 209
rect 1659 165 1781 175
rect 1659 137 1689 165
rect 1751 137 1781 165
rect 1843 306 1873 353
rect 1957 306 2023 316
rect 1843 272 1973 306
rect 2007 272 2023 306
rect 1843 137 1873 272
rect 1957 262 2023 272
rect 2067 219 2097 353
rect 2003 209 2097 219
rect 2159 209 2189 353
rect 2003 175 2019 209
rect 2053 175 2189 209
rect 2003 165 2097 175
rect 2067 137 2097 165
rect 2159 137 2189 175
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 753 21 783 47
rect 957 21 987 47
rect 1049 21 1079 47
rect 1317 21 1347 47
rect 1567 21 1597 47
rect 1659 21 1689 47
rect 1751 21 1781 47
rect 1843 21 1873 47
rect 2067 21 2097 47
rect 2159 21 2189 47
<< polycont >>
rect 301 272 335 306
rect 553 272 587 306
rect 53 223 87 257
rect 955 272 989 306
rect 1179 272 1213 306
rect 301 175 335 209
rect 549 175 583 209
rect 797 175 831 209
rect 1433 272 1467 306
rect 1269 175 1303 209
rect 1703 175 1737 209
rect 1973 272 2007 306
rect 2019 175 2053 209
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
rect 2271 527 2300 561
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
rect 633 209 667 365
rect 797 485 831 527
rect 797 349 831 365
rect 909 485 943 527
rect 909 349 943 365
rect 1093 477 1127 493
rect 939 272 955 306
rect 989 272 1005 306
rect 1093 209 1127 365
rect 1269 485 1303 527
rect 1269 349 1303 365
rect 1361 477 1395 493
rect 1179 306 1213 322
rect 1179 256 1213 272
rect 285 175 301 209
rect 335 175 351 209
rect 471 175 549 209
rect 583 175 599 209
rect 781 175 797 209
rect 831 175 1127 209
rect 1253 175 1269 209
rect 1303 175 1319 209
rect 217 51 251 67
rect 379 125 413 141
rect 379 17 413 59
rect 471 125 505 175
rect 471 51 505 67
rect 633 125 667 175
rect 633 51 667 67
rect 797 125 831 141
rect 797 17 831 59
rect 909 125 943 175
rect 909 51 943 67
rect 1001 125 1035 141
rect 1001 17 1035 59
rect 1093 125 1127 175
rect 1093 51 1127 67
rect 1269 125 1303 141
rect 1269 17 1303 59
rect 1361 125 1395 365
rect 1519 477 1553 493
rect 1433 306 1467 322
rect 1433 256 1467 272
rect 1519 306 1553 365
rect 1611 485 1645 527
rect 1611 349 1645 365
rect 1703 477 1737 493
rect 1703 306 1737 365
rect 1795 485 1829 527
rect 1795 349 1829 365
rect 1887 477 1921 493
rect 1887 306 1921 365
rect 2019 485 2053 527
rect 2019 349 2053 365
rect 2111 477 2145 493
rect 1519 272 1921 306
rect 1957 272 1973 306
rect 2007 272 2023 306
rect 1361 51 1395 67
rect 1519 125 1553 272
rect 1887 209 1921 272
rect 1687 175 1703 209
rect 1737 175 1753 209
rect 1887 175 2019 209
rect 2053 175 2069 209
rect 1519 51 1553 67
rect 1703 125 1737 141
rect 1703 17 1737 59
rect 1887 125 1921 175
rect 1887 51 1921 67
rect 2019 125 2053 141
rect 2019 17 2053 59
rect 2111 125 2145 365
rect 2203 485 2237 527
rect 2203 349 2237 365
rect 2111 51 2145 67
rect 2203 125 2237 141
rect 2203 17 2237 59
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
rect 2271 -17 2300 17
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
rect 217 403 251 437
rect 53 223 87 257
rect 633 403 667 437
rect 553 272 587 306
rect 633 175 667 209
rect 1269 175 1303 209
rect 1433 272 1467 306
rect 1973 272 2007 306
rect 1361 83 1395 117
rect 1703 175 1737 209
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
<< metal1 >>
rect 0 561 2300 592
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
rect 2271 527 2300 561
rect 0 496 2300 527
rect 205 437 679 443
rect 205 403 217 437
rect 251 403 633 437
rect 667 403 679 437
rect 205 397 679 403
rect 751 397 1479 443
rect 751 312 809 397
rect 541 306 809 312
rect 541 272 553 306
rect 587 272 809 306
rect 541 266 809 272
rect 1421 312 1479 397
rect 1421 306 2019 312
rect 1421 272 1433 306
rect 1467 272 1973 306
rect 2007 272 2019 306
rect 1421 266 2019 272
rect 41 257 99 263
rect 41 223 53 257
rect 87 223 99 257
rect 41 123 99 223
rect 621 209 1749 215
rect 621 175 633 209
rect 667 175 1269 209
rect 1303 175 1703 209
rect 1737 175 1749 209
rect 621 169 1749 175
rect 41 117 1407 123
rect 41 83 1361 117
rect 1395 83 1407 117
rect 41 77 1407 83
rect 0 17 2300 48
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
rect 2271 -17 2300 17
rect 0 -48 2300 -17
<< labels >>
flabel locali 301 175 335 209 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 955 272 989 306 0 FreeSans 320 0 0 0 GATE
port 2 nsew signal input
flabel locali 1179 272 1213 306 0 FreeSans 320 0 0 0 SCE
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 2111 383 2145 417 0 FreeSans 320 0 0 0 GCLK
port 8 nsew clock output
<< properties >>
string FIXED_BBOX 0 0 2300 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 2300 261
string MASKHINTS_NSDM 0 -38 2300 203
string MASKHINTS_PSDM 0 271 2300 582
string MASKHINTS_STDCELL 0 0 2300 544
<< end >>
