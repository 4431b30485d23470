magic
tech sky130A
magscale 1 2
timestamp 1797394277
<< checkpaint >>
rect -1260 1842 2916 1852
rect -1298 -999 2954 1842
rect -1260 -1308 2916 -999
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 -17 1656 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 753 353 783 497
rect 977 353 1007 497
rect 1069 353 1099 497
rect 1161 353 1191 497
rect 1253 353 1283 497
rect 1521 353 1551 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 137
rect 753 47 783 137
rect 977 47 1007 137
rect 1069 47 1099 137
rect 1161 47 1191 137
rect 1253 47 1283 137
rect 1521 47 1551 137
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
rect 917 125 977 137
rect 917 59 929 125
rect 963 59 977 125
rect 917 47 977 59
rect 1007 125 1069 137
rect 1007 67 1021 125
rect 1055 67 1069 125
rect 1007 47 1069 67
rect 1099 125 1161 137
rect 1099 59 1113 125
rect 1147 59 1161 125
rect 1099 47 1161 59
rect 1191 125 1253 137
rect 1191 67 1205 125
rect 1239 67 1253 125
rect 1191 47 1253 67
rect 1283 125 1343 137
rect 1283 59 1297 125
rect 1331 59 1343 125
rect 1283 47 1343 59
rect 1461 125 1521 137
rect 1461 59 1473 125
rect 1507 59 1521 125
rect 1461 47 1521 59
rect 1551 125 1611 137
rect 1551 67 1565 125
rect 1599 67 1611 125
rect 1551 47 1611 67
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
rect 917 477 977 497
rect 917 365 929 477
rect 963 365 977 477
rect 917 353 977 365
rect 1007 477 1069 497
rect 1007 365 1021 477
rect 1055 365 1069 477
rect 1007 353 1069 365
rect 1099 477 1161 497
rect 1099 365 1113 477
rect 1147 365 1161 477
rect 1099 353 1161 365
rect 1191 485 1253 497
rect 1191 365 1205 485
rect 1239 365 1253 485
rect 1191 353 1253 365
rect 1283 477 1343 497
rect 1283 365 1297 477
rect 1331 365 1343 477
rect 1283 353 1343 365
rect 1461 485 1521 497
rect 1461 365 1473 485
rect 1507 365 1521 485
rect 1461 353 1521 365
rect 1551 477 1611 497
rect 1551 365 1565 477
rect 1599 365 1611 477
rect 1551 353 1611 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 125
rect 797 59 831 125
rect 929 59 963 125
rect 1021 67 1055 125
rect 1113 59 1147 125
rect 1205 67 1239 125
rect 1297 59 1331 125
rect 1473 59 1507 125
rect 1565 67 1599 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 797 365 831 485
rect 929 365 963 477
rect 1021 365 1055 477
rect 1113 365 1147 477
rect 1205 365 1239 485
rect 1297 365 1331 477
rect 1473 365 1507 485
rect 1565 365 1599 477
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 753 497 783 523
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1161 497 1191 523
rect 1253 497 1283 523
rect 1521 497 1551 523
rect 101 267 131 353
rect 173 306 203 353
rect 285 306 351 316
rect 173 272 301 306
rect 335 272 351 306
rect 37 257 131 267
rect 285 262 351 272
rect 427 306 457 353
rect 681 306 711 353
rect 427 272 711 306
rect 37 223 53 257
rect 87 223 131 257
rect 37 213 131 223
rect 101 137 131 213
rect 285 209 351 219
rect 427 209 457 272
rect 753 219 783 353
rect 827 306 893 316
rect 977 306 1007 353
rect 1069 306 1099 353
rect 827 272 843 306
rect 877 272 1099 306
rect 827 262 893 272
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
rect 977 137 1007 272
rect 1069 137 1099 272
rect 1161 306 1191 353
rect 1253 306 1283 353
rect 1367 306 1433 316
rect 1161 272 1383 306
rect 1417 272 1433 306
rect 1161 137 1191 272
rect 1253 137 1283 272
rect 1367 262 1433 272
rect 1521 219 1551 353
rect 1457 209 1551 219
rect 1457 175 1473 209
rect 1507 175 1551 209
rect 1457 165 1551 175
rect 1521 137 1551 165
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 753 21 783 47
rect 977 21 1007 47
rect 1069 21 1099 47
rect 1161 21 1191 47
rect 1253 21 1283 47
rect 1521 21 1551 47
<< polycont >>
rect 301 272 335 306
rect 53 223 87 257
rect 843 272 877 306
rect 301 175 335 209
rect 549 175 583 209
rect 797 175 831 209
rect 1383 272 1417 306
rect 1473 175 1507 209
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
rect 1627 527 1656 561
rect 53 485 87 527
rect 53 349 87 365
rect 217 477 251 493
rect 217 306 251 365
rect 379 485 413 527
rect 379 349 413 365
rect 471 477 505 493
rect 471 306 505 365
rect 285 272 301 306
rect 335 272 505 306
rect 37 223 53 257
rect 87 223 103 257
rect 53 125 87 141
rect 53 17 87 59
rect 217 125 251 272
rect 471 209 505 272
rect 633 477 667 493
rect 633 306 667 365
rect 797 485 831 527
rect 797 349 831 365
rect 929 477 963 493
rect 929 306 963 365
rect 827 272 843 306
rect 877 272 893 306
rect 1021 477 1055 493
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
rect 1021 209 1055 365
rect 1113 477 1147 493
rect 1113 306 1147 365
rect 1205 485 1239 527
rect 1205 349 1239 365
rect 1297 477 1331 493
rect 1297 306 1331 365
rect 1473 485 1507 527
rect 1473 349 1507 365
rect 1565 477 1599 493
rect 1147 272 1331 306
rect 1383 306 1417 322
rect 1565 306 1599 365
rect 1417 272 1599 306
rect 1383 256 1417 272
rect 781 175 797 209
rect 831 175 1239 209
rect 1457 175 1473 209
rect 1507 175 1523 209
rect 633 51 667 67
rect 797 125 831 141
rect 797 17 831 59
rect 929 125 963 141
rect 929 17 963 59
rect 1021 125 1055 175
rect 1021 51 1055 67
rect 1113 125 1147 141
rect 1113 17 1147 59
rect 1205 125 1239 175
rect 1205 51 1239 67
rect 1297 125 1331 141
rect 1297 17 1331 59
rect 1473 125 1507 141
rect 1473 17 1507 59
rect 1565 125 1599 272
rect 1565 51 1599 67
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
rect 1627 -17 1656 17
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
rect 217 272 251 306
rect 633 272 667 306
rect 843 272 877 306
rect 929 272 963 306
rect 1113 272 1147 306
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
<< metal1 >>
rect 0 561 1656 592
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
rect 1627 527 1656 561
rect 0 496 1656 527
rect 205 306 889 312
rect 205 272 217 306
rect 251 272 633 306
rect 667 272 843 306
rect 877 272 889 306
rect 205 266 889 272
rect 917 306 1159 312
rect 917 272 929 306
rect 963 272 1113 306
rect 1147 272 1159 306
rect 917 266 1159 272
rect 0 17 1656 48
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
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
flabel locali 53 223 87 257 0 FreeSans 320 0 0 0 D
port 1 nsew signal input
flabel locali 301 175 335 209 0 FreeSans 320 0 0 0 GATE
port 2 nsew clock input
flabel locali 1473 175 1507 209 0 FreeSans 320 0 0 0 RESET_B
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 1021 383 1055 417 0 FreeSans 320 0 0 0 Q
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1656 261
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_STDCELL 0 0 1656 544
<< end >>
