magic
tech sky130A
magscale 1 2
timestamp 1797391064
<< checkpaint >>
rect -1260 1842 2732 1852
rect -1298 -999 2770 1842
rect -1260 -1308 2732 -999
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 753 353 783 497
rect 957 353 987 497
rect 1049 353 1079 497
rect 1253 353 1283 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 137
rect 753 47 783 137
rect 957 47 987 137
rect 1049 47 1079 137
rect 1253 47 1283 137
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
rect 987 125 1049 137
rect 987 67 1001 125
rect 1035 67 1049 125
rect 987 47 1049 67
rect 1079 125 1139 137
rect 1079 59 1093 125
rect 1127 59 1139 125
rect 1079 47 1139 59
rect 1193 125 1253 137
rect 1193 59 1205 125
rect 1239 59 1253 125
rect 1193 47 1253 59
rect 1283 125 1343 137
rect 1283 67 1297 125
rect 1331 67 1343 125
rect 1283 47 1343 67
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
rect 987 477 1049 497
rect 987 365 1001 477
rect 1035 365 1049 477
rect 987 353 1049 365
rect 1079 485 1139 497
rect 1079 365 1093 485
rect 1127 365 1139 485
rect 1079 353 1139 365
rect 1193 485 1253 497
rect 1193 365 1205 485
rect 1239 365 1253 485
rect 1193 353 1253 365
rect 1283 477 1343 497
rect 1283 365 1297 477
rect 1331 365 1343 477
rect 1283 353 1343 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 125
rect 797 59 831 125
rect 909 59 943 125
rect 1001 67 1035 125
rect 1093 59 1127 125
rect 1205 59 1239 125
rect 1297 67 1331 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 797 365 831 485
rect 909 365 943 485
rect 1001 365 1035 477
rect 1093 365 1127 485
rect 1205 365 1239 485
rect 1297 365 1331 477
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 753 497 783 523
rect 957 497 987 523
rect 1049 497 1079 523
rect 1253 497 1283 523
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
rect 957 316 987 353
rect 893 306 987 316
rect 1049 306 1079 353
rect 893 272 909 306
rect 943 272 1079 306
rect 893 262 987 272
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
rect 1253 219 1283 353
rect 1189 209 1283 219
rect 1189 175 1205 209
rect 1239 175 1283 209
rect 1189 165 1283 175
rect 1253 137 1283 165
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 753 21 783 47
rect 957 21 987 47
rect 1049 21 1079 47
rect 1253 21 1283 47
<< polycont >>
rect 301 272 335 306
rect 53 223 87 257
rect 909 272 943 306
rect 301 175 335 209
rect 549 175 583 209
rect 797 175 831 209
rect 1205 175 1239 209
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
rect 1443 527 1472 561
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
rect 909 485 943 527
rect 909 349 943 365
rect 1001 477 1035 493
rect 893 272 909 306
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
rect 1093 485 1127 527
rect 1093 349 1127 365
rect 1205 485 1239 527
rect 1205 349 1239 365
rect 1297 477 1331 493
rect 781 175 797 209
rect 831 175 1205 209
rect 1239 175 1255 209
rect 633 51 667 67
rect 797 125 831 141
rect 797 17 831 59
rect 909 125 943 141
rect 909 17 943 59
rect 1001 125 1035 175
rect 1001 51 1035 67
rect 1093 125 1127 141
rect 1093 17 1127 59
rect 1205 125 1239 141
rect 1205 17 1239 59
rect 1297 125 1331 365
rect 1297 51 1331 67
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
rect 1443 -17 1472 17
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
rect 217 272 251 306
rect 633 272 667 306
rect 909 272 943 306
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
<< metal1 >>
rect 0 561 1472 592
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
rect 1443 527 1472 561
rect 0 496 1472 527
rect 205 306 955 312
rect 205 272 217 306
rect 251 272 633 306
rect 667 272 909 306
rect 943 272 955 306
rect 205 266 955 272
rect 0 17 1472 48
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
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
flabel locali 53 223 87 257 0 FreeSans 320 0 0 0 D
port 1 nsew signal input
flabel locali 301 175 335 209 0 FreeSans 320 0 0 0 GATE
port 2 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 1001 383 1035 417 0 FreeSans 320 0 0 0 Q
port 7 nsew signal output
flabel locali 1297 383 1331 417 0 FreeSans 320 0 0 0 Q_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1472 261
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_STDCELL 0 0 1472 544
<< end >>
