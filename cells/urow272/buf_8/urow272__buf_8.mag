magic
tech sky130A
magscale 1 2
timestamp 1797404236
<< checkpaint >>
rect -1260 1842 2824 1852
rect -1298 -999 2862 1842
rect -1260 -1308 2824 -999
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 261
<< pmos >>
rect 113 297 143 497
rect 205 297 235 497
rect 297 297 327 497
rect 389 297 419 497
rect 481 297 511 497
rect 573 297 603 497
rect 777 297 807 497
rect 869 297 899 497
rect 961 297 991 497
rect 1053 297 1083 497
rect 1145 297 1175 497
rect 1237 297 1267 497
rect 1329 297 1359 497
rect 1421 297 1451 497
<< nmoslvt >>
rect 113 47 143 177
rect 205 47 235 177
rect 297 47 327 177
rect 389 47 419 177
rect 777 47 807 177
rect 869 47 899 177
rect 961 47 991 177
rect 1053 47 1083 177
rect 1145 47 1175 177
rect 1237 47 1267 177
rect 1329 47 1359 177
rect 1421 47 1451 177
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
rect 419 165 479 177
rect 419 59 433 165
rect 467 59 479 165
rect 419 47 479 59
rect 717 165 777 177
rect 717 59 729 165
rect 763 59 777 165
rect 717 47 777 59
rect 807 165 869 177
rect 807 67 821 165
rect 855 67 869 165
rect 807 47 869 67
rect 899 165 961 177
rect 899 59 913 165
rect 947 59 961 165
rect 899 47 961 59
rect 991 165 1053 177
rect 991 67 1005 165
rect 1039 67 1053 165
rect 991 47 1053 67
rect 1083 165 1145 177
rect 1083 59 1097 165
rect 1131 59 1145 165
rect 1083 47 1145 59
rect 1175 165 1237 177
rect 1175 67 1189 165
rect 1223 67 1237 165
rect 1175 47 1237 67
rect 1267 165 1329 177
rect 1267 59 1281 165
rect 1315 59 1329 165
rect 1267 47 1329 59
rect 1359 165 1421 177
rect 1359 67 1373 165
rect 1407 67 1421 165
rect 1359 47 1421 67
rect 1451 165 1511 177
rect 1451 59 1465 165
rect 1499 59 1511 165
rect 1451 47 1511 59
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
rect 603 485 663 497
rect 603 309 617 485
rect 651 309 663 485
rect 603 297 663 309
rect 717 485 777 497
rect 717 309 729 485
rect 763 309 777 485
rect 717 297 777 309
rect 807 477 869 497
rect 807 309 821 477
rect 855 309 869 477
rect 807 297 869 309
rect 899 485 961 497
rect 899 309 913 485
rect 947 309 961 485
rect 899 297 961 309
rect 991 477 1053 497
rect 991 309 1005 477
rect 1039 309 1053 477
rect 991 297 1053 309
rect 1083 485 1145 497
rect 1083 309 1097 485
rect 1131 309 1145 485
rect 1083 297 1145 309
rect 1175 477 1237 497
rect 1175 309 1189 477
rect 1223 309 1237 477
rect 1175 297 1237 309
rect 1267 485 1329 497
rect 1267 309 1281 485
rect 1315 309 1329 485
rect 1267 297 1329 309
rect 1359 477 1421 497
rect 1359 309 1373 477
rect 1407 309 1421 477
rect 1359 297 1421 309
rect 1451 485 1511 497
rect 1451 309 1465 485
rect 1499 309 1511 485
rect 1451 297 1511 309
<< ndiffc >>
rect 65 59 99 165
rect 157 67 191 165
rect 249 59 283 165
rect 341 67 375 165
rect 433 59 467 165
rect 729 59 763 165
rect 821 67 855 165
rect 913 59 947 165
rect 1005 67 1039 165
rect 1097 59 1131 165
rect 1189 67 1223 165
rect 1281 59 1315 165
rect 1373 67 1407 165
rect 1465 59 1499 165
<< pdiffc >>
rect 65 309 99 485
rect 157 309 191 477
rect 249 309 283 485
rect 341 309 375 477
rect 433 309 467 485
rect 525 309 559 477
rect 617 309 651 485
rect 729 309 763 485
rect 821 309 855 477
rect 913 309 947 485
rect 1005 309 1039 477
rect 1097 309 1131 485
rect 1189 309 1223 477
rect 1281 309 1315 485
rect 1373 309 1407 477
rect 1465 309 1499 485
<< poly >>
rect 113 497 143 523
rect 205 497 235 523
rect 297 497 327 523
rect 389 497 419 523
rect 481 497 511 523
rect 573 497 603 523
rect 777 497 807 523
rect 869 497 899 523
rect 961 497 991 523
rect 1053 497 1083 523
rect 1145 497 1175 523
rect 1237 497 1267 523
rect 1329 497 1359 523
rect 1421 497 1451 523
rect 113 259 143 297
rect 205 259 235 297
rect 297 259 327 297
rect 389 259 419 297
rect 481 259 511 297
rect 573 259 603 297
rect 777 259 807 297
rect 869 259 899 297
rect 961 259 991 297
rect 1053 259 1083 297
rect 1145 259 1175 297
rect 1237 259 1267 297
rect 1329 259 1359 297
rect 1421 259 1451 297
rect 49 249 603 259
rect 49 215 65 249
rect 99 215 603 249
rect 49 205 603 215
rect 713 249 1451 259
rect 713 215 729 249
rect 763 215 1451 249
rect 713 205 1451 215
rect 113 177 143 205
rect 205 177 235 205
rect 297 177 327 205
rect 389 177 419 205
rect 777 177 807 205
rect 869 177 899 205
rect 961 177 991 205
rect 1053 177 1083 205
rect 1145 177 1175 205
rect 1237 177 1267 205
rect 1329 177 1359 205
rect 1421 177 1451 205
rect 113 21 143 47
rect 205 21 235 47
rect 297 21 327 47
rect 389 21 419 47
rect 777 21 807 47
rect 869 21 899 47
rect 961 21 991 47
rect 1053 21 1083 47
rect 1145 21 1175 47
rect 1237 21 1267 47
rect 1329 21 1359 47
rect 1421 21 1451 47
<< polycont >>
rect 65 215 99 249
rect 729 215 763 249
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
rect 1535 527 1564 561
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
rect 729 485 763 527
rect 729 293 763 309
rect 821 477 855 493
rect 821 249 855 309
rect 913 485 947 527
rect 913 293 947 309
rect 1005 477 1039 493
rect 1005 249 1039 309
rect 1097 485 1131 527
rect 1097 293 1131 309
rect 1189 477 1223 493
rect 1189 249 1223 309
rect 1281 485 1315 527
rect 1281 293 1315 309
rect 1373 477 1407 493
rect 1373 249 1407 309
rect 1465 485 1499 527
rect 1465 293 1499 309
rect 48 215 65 249
rect 99 215 116 249
rect 157 215 729 249
rect 763 215 780 249
rect 821 215 1407 249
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
rect 729 165 763 181
rect 729 17 763 59
rect 821 165 855 215
rect 821 51 855 67
rect 913 165 947 181
rect 913 17 947 59
rect 1005 165 1039 215
rect 1005 51 1039 67
rect 1097 165 1131 181
rect 1097 17 1131 59
rect 1189 165 1223 215
rect 1189 51 1223 67
rect 1281 165 1315 181
rect 1281 17 1315 59
rect 1373 165 1407 215
rect 1373 51 1407 67
rect 1465 165 1499 181
rect 1465 17 1499 59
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
rect 1535 -17 1564 17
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
<< metal1 >>
rect 0 561 1564 592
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
rect 1535 527 1564 561
rect 0 496 1564 527
rect 0 17 1564 48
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
rect 1535 -17 1564 17
rect 0 -48 1564 -17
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
flabel locali 821 215 855 249 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1564 261
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
string MASKHINTS_STDCELL 0 0 1564 544
<< end >>
