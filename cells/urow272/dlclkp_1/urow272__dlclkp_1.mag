magic
tech sky130A
magscale 1 2
timestamp 1797393921
<< checkpaint >>
rect -1260 1842 3192 1852
rect -1298 -999 3230 1842
rect -1260 -1308 3192 -999
<< nwell >>
rect -38 261 1970 582
<< pwell >>
rect 0 -17 1932 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 753 353 783 497
rect 957 353 987 497
rect 1207 353 1237 497
rect 1299 353 1329 497
rect 1391 353 1421 497
rect 1483 353 1513 497
rect 1707 353 1737 497
rect 1799 353 1829 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 137
rect 753 47 783 137
rect 957 47 987 137
rect 1207 47 1237 137
rect 1299 47 1329 137
rect 1391 47 1421 137
rect 1483 47 1513 137
rect 1707 47 1737 137
rect 1799 47 1829 137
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
rect 897 59 909 125
rect 943 59 957 125
rect 897 47 957 59
rect 987 125 1047 137
rect 987 67 1001 125
rect 1035 67 1047 125
rect 987 47 1047 67
rect 1147 125 1207 137
rect 1147 67 1159 125
rect 1193 67 1207 125
rect 1147 47 1207 67
rect 1237 47 1299 137
rect 1329 125 1391 137
rect 1329 59 1343 125
rect 1377 59 1391 125
rect 1329 47 1391 59
rect 1421 47 1483 137
rect 1513 125 1573 137
rect 1513 67 1527 125
rect 1561 67 1573 125
rect 1513 47 1573 67
rect 1647 125 1707 137
rect 1647 59 1659 125
rect 1693 59 1707 125
rect 1647 47 1707 59
rect 1737 125 1799 137
rect 1737 67 1751 125
rect 1785 67 1799 125
rect 1737 47 1799 67
rect 1829 125 1889 137
rect 1829 59 1843 125
rect 1877 59 1889 125
rect 1829 47 1889 59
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
rect 987 477 1047 497
rect 987 365 1001 477
rect 1035 365 1047 477
rect 987 353 1047 365
rect 1147 477 1207 497
rect 1147 365 1159 477
rect 1193 365 1207 477
rect 1147 353 1207 365
rect 1237 485 1299 497
rect 1237 365 1251 485
rect 1285 365 1299 485
rect 1237 353 1299 365
rect 1329 477 1391 497
rect 1329 365 1343 477
rect 1377 365 1391 477
rect 1329 353 1391 365
rect 1421 485 1483 497
rect 1421 365 1435 485
rect 1469 365 1483 485
rect 1421 353 1483 365
rect 1513 477 1573 497
rect 1513 365 1527 477
rect 1561 365 1573 477
rect 1513 353 1573 365
rect 1647 485 1707 497
rect 1647 365 1659 485
rect 1693 365 1707 485
rect 1647 353 1707 365
rect 1737 477 1799 497
rect 1737 365 1751 477
rect 1785 365 1799 477
rect 1737 353 1799 365
rect 1829 485 1889 497
rect 1829 365 1843 485
rect 1877 365 1889 485
rect 1829 353 1889 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 125
rect 797 59 831 125
rect 909 59 943 125
rect 1001 67 1035 125
rect 1159 67 1193 125
rect 1343 59 1377 125
rect 1527 67 1561 125
rect 1659 59 1693 125
rect 1751 67 1785 125
rect 1843 59 1877 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 797 365 831 485
rect 909 365 943 485
rect 1001 365 1035 477
rect 1159 365 1193 477
rect 1251 365 1285 485
rect 1343 365 1377 477
rect 1435 365 1469 485
rect 1527 365 1561 477
rect 1659 365 1693 485
rect 1751 365 1785 477
rect 1843 365 1877 485
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 753 497 783 523
rect 957 497 987 523
rect 1207 497 1237 523
rect 1299 497 1329 523
rect 1391 497 1421 523
rect 1483 497 1513 523
rect 1707 497 1737 523
rect 1799 497 1829 523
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
rect 893 306 987 316
rect 893 272 909 306
rect 943 272 987 306
rect 893 262 987 272
rect 1057 306 1123 316
rect 1207 306 1237 353
rect 1057 272 1073 306
rect 1107 272 1237 306
rect 1057 262 1123 272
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
rect 1207 137 1237 272
rect 1299 219 1329 353
rect 1391 219 1421 353
rect 1299 209 1421 219
rect 1299 175 1343 209
rect 1377 175 1421 209
rect 1299 165 1421 175
rect 1299 137 1329 165
rect 1391 137 1421 165
rect 1483 306 1513 353
rect 1597 306 1663 316
rect 1483 272 1613 306
rect 1647 272 1663 306
rect 1483 137 1513 272
rect 1597 262 1663 272
rect 1707 219 1737 353
rect 1643 209 1737 219
rect 1799 209 1829 353
rect 1643 175 1659 209
rect 1693 175 1829 209
rect 1643 165 1737 175
rect 1707 137 1737 165
rect 1799 137 1829 175
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 753 21 783 47
rect 957 21 987 47
rect 1207 21 1237 47
rect 1299 21 1329 47
rect 1391 21 1421 47
rect 1483 21 1513 47
rect 1707 21 1737 47
rect 1799 21 1829 47
<< polycont >>
rect 301 272 335 306
rect 553 272 587 306
rect 53 223 87 257
rect 909 272 943 306
rect 1073 272 1107 306
rect 301 175 335 209
rect 549 175 583 209
rect 797 175 831 209
rect 1343 175 1377 209
rect 1613 272 1647 306
rect 1659 175 1693 209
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
rect 1903 527 1932 561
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
rect 633 306 667 365
rect 797 485 831 527
rect 797 349 831 365
rect 909 485 943 527
rect 909 349 943 365
rect 1001 477 1035 493
rect 633 272 909 306
rect 943 272 959 306
rect 285 175 301 209
rect 335 175 351 209
rect 471 175 549 209
rect 583 175 599 209
rect 217 51 251 67
rect 379 125 413 141
rect 379 17 413 59
rect 471 125 505 175
rect 471 51 505 67
rect 633 125 667 272
rect 1001 209 1035 365
rect 1159 477 1193 493
rect 1073 306 1107 322
rect 1073 256 1107 272
rect 1159 306 1193 365
rect 1251 485 1285 527
rect 1251 349 1285 365
rect 1343 477 1377 493
rect 1343 306 1377 365
rect 1435 485 1469 527
rect 1435 349 1469 365
rect 1527 477 1561 493
rect 1527 306 1561 365
rect 1659 485 1693 527
rect 1659 349 1693 365
rect 1751 477 1785 493
rect 1159 272 1561 306
rect 1597 272 1613 306
rect 1647 272 1663 306
rect 781 175 797 209
rect 831 175 847 209
rect 633 51 667 67
rect 797 125 831 141
rect 797 17 831 59
rect 909 125 943 141
rect 909 17 943 59
rect 1001 125 1035 175
rect 1001 51 1035 67
rect 1159 125 1193 272
rect 1527 209 1561 272
rect 1327 175 1343 209
rect 1377 175 1393 209
rect 1527 175 1659 209
rect 1693 175 1709 209
rect 1159 51 1193 67
rect 1343 125 1377 141
rect 1343 17 1377 59
rect 1527 125 1561 175
rect 1527 51 1561 67
rect 1659 125 1693 141
rect 1659 17 1693 59
rect 1751 125 1785 365
rect 1843 485 1877 527
rect 1843 349 1877 365
rect 1751 51 1785 67
rect 1843 125 1877 141
rect 1843 17 1877 59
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
rect 1903 -17 1932 17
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
rect 217 403 251 437
rect 53 223 87 257
rect 633 403 667 437
rect 553 272 587 306
rect 1073 272 1107 306
rect 1613 272 1647 306
rect 1001 175 1035 209
rect 1001 83 1035 117
rect 1343 175 1377 209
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
<< metal1 >>
rect 0 561 1932 592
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
rect 1903 527 1932 561
rect 0 496 1932 527
rect 205 437 679 443
rect 205 403 217 437
rect 251 403 633 437
rect 667 403 679 437
rect 205 397 679 403
rect 541 306 1659 312
rect 541 272 553 306
rect 587 272 1073 306
rect 1107 272 1613 306
rect 1647 272 1659 306
rect 541 266 1659 272
rect 41 257 99 263
rect 41 223 53 257
rect 87 223 99 257
rect 41 123 99 223
rect 989 209 1389 215
rect 989 175 1001 209
rect 1035 175 1343 209
rect 1377 175 1389 209
rect 989 169 1389 175
rect 41 117 1047 123
rect 41 83 1001 117
rect 1035 83 1047 117
rect 41 77 1047 83
rect 0 17 1932 48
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
rect 1903 -17 1932 17
rect 0 -48 1932 -17
<< labels >>
flabel locali 301 175 335 209 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 797 175 831 209 0 FreeSans 320 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 1751 383 1785 417 0 FreeSans 320 0 0 0 GCLK
port 7 nsew clock output
<< properties >>
string FIXED_BBOX 0 0 1932 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1932 261
string MASKHINTS_NSDM 0 -38 1932 203
string MASKHINTS_PSDM 0 271 1932 582
string MASKHINTS_STDCELL 0 0 1932 544
<< end >>
