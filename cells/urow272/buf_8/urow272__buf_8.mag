magic
tech sky130A
magscale 1 2
timestamp 1797389225
<< checkpaint >>
rect -1260 1842 2548 1852
rect -1298 -999 2586 1842
rect -1260 -1308 2548 -999
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 -17 1288 261
<< pmos >>
rect 113 297 143 497
rect 205 297 235 497
rect 297 297 327 497
rect 501 297 531 497
rect 593 297 623 497
rect 685 297 715 497
rect 777 297 807 497
rect 869 297 899 497
rect 961 297 991 497
rect 1053 297 1083 497
rect 1145 297 1175 497
<< nmoslvt >>
rect 113 47 143 177
rect 205 47 235 177
rect 297 47 327 177
rect 501 47 531 177
rect 593 47 623 177
rect 685 47 715 177
rect 777 47 807 177
rect 869 47 899 177
rect 961 47 991 177
rect 1053 47 1083 177
rect 1145 47 1175 177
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
rect 327 165 387 177
rect 327 67 341 165
rect 375 67 387 165
rect 327 47 387 67
rect 441 165 501 177
rect 441 59 453 165
rect 487 59 501 165
rect 441 47 501 59
rect 531 165 593 177
rect 531 67 545 165
rect 579 67 593 165
rect 531 47 593 67
rect 623 165 685 177
rect 623 59 637 165
rect 671 59 685 165
rect 623 47 685 59
rect 715 165 777 177
rect 715 67 729 165
rect 763 67 777 165
rect 715 47 777 67
rect 807 165 869 177
rect 807 59 821 165
rect 855 59 869 165
rect 807 47 869 59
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
rect 1175 165 1235 177
rect 1175 59 1189 165
rect 1223 59 1235 165
rect 1175 47 1235 59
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
rect 327 477 387 497
rect 327 309 341 477
rect 375 309 387 477
rect 327 297 387 309
rect 441 485 501 497
rect 441 309 453 485
rect 487 309 501 485
rect 441 297 501 309
rect 531 477 593 497
rect 531 309 545 477
rect 579 309 593 477
rect 531 297 593 309
rect 623 485 685 497
rect 623 309 637 485
rect 671 309 685 485
rect 623 297 685 309
rect 715 477 777 497
rect 715 309 729 477
rect 763 309 777 477
rect 715 297 777 309
rect 807 485 869 497
rect 807 309 821 485
rect 855 309 869 485
rect 807 297 869 309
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
rect 1175 485 1235 497
rect 1175 309 1189 485
rect 1223 309 1235 485
rect 1175 297 1235 309
<< ndiffc >>
rect 65 59 99 165
rect 157 67 191 165
rect 249 59 283 165
rect 341 67 375 165
rect 453 59 487 165
rect 545 67 579 165
rect 637 59 671 165
rect 729 67 763 165
rect 821 59 855 165
rect 913 67 947 165
rect 1005 59 1039 165
rect 1097 67 1131 165
rect 1189 59 1223 165
<< pdiffc >>
rect 65 309 99 485
rect 157 309 191 477
rect 249 309 283 485
rect 341 309 375 477
rect 453 309 487 485
rect 545 309 579 477
rect 637 309 671 485
rect 729 309 763 477
rect 821 309 855 485
rect 913 309 947 477
rect 1005 309 1039 485
rect 1097 309 1131 477
rect 1189 309 1223 485
<< poly >>
rect 113 497 143 523
rect 205 497 235 523
rect 297 497 327 523
rect 501 497 531 523
rect 593 497 623 523
rect 685 497 715 523
rect 777 497 807 523
rect 869 497 899 523
rect 961 497 991 523
rect 1053 497 1083 523
rect 1145 497 1175 523
rect 113 259 143 297
rect 205 259 235 297
rect 297 259 327 297
rect 501 259 531 297
rect 593 259 623 297
rect 685 259 715 297
rect 777 259 807 297
rect 869 259 899 297
rect 961 259 991 297
rect 1053 259 1083 297
rect 1145 259 1175 297
rect 49 249 327 259
rect 49 215 65 249
rect 99 215 327 249
rect 49 205 327 215
rect 437 249 1175 259
rect 437 215 453 249
rect 487 215 1175 249
rect 437 205 1175 215
rect 113 177 143 205
rect 205 177 235 205
rect 297 177 327 205
rect 501 177 531 205
rect 593 177 623 205
rect 685 177 715 205
rect 777 177 807 205
rect 869 177 899 205
rect 961 177 991 205
rect 1053 177 1083 205
rect 1145 177 1175 205
rect 113 21 143 47
rect 205 21 235 47
rect 297 21 327 47
rect 501 21 531 47
rect 593 21 623 47
rect 685 21 715 47
rect 777 21 807 47
rect 869 21 899 47
rect 961 21 991 47
rect 1053 21 1083 47
rect 1145 21 1175 47
<< polycont >>
rect 65 215 99 249
rect 453 215 487 249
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
rect 1259 527 1288 561
rect 65 485 99 527
rect 65 293 99 309
rect 157 477 191 493
rect 157 249 191 309
rect 249 485 283 527
rect 249 293 283 309
rect 341 477 375 493
rect 341 249 375 309
rect 453 485 487 527
rect 453 293 487 309
rect 545 477 579 493
rect 545 249 579 309
rect 637 485 671 527
rect 637 293 671 309
rect 729 477 763 493
rect 729 249 763 309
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
rect 48 215 65 249
rect 99 215 116 249
rect 157 215 453 249
rect 487 215 504 249
rect 545 215 1131 249
rect 65 165 99 181
rect 65 17 99 59
rect 157 165 191 215
rect 157 51 191 67
rect 249 165 283 181
rect 249 17 283 59
rect 341 165 375 215
rect 341 51 375 67
rect 453 165 487 181
rect 453 17 487 59
rect 545 165 579 215
rect 545 51 579 67
rect 637 165 671 181
rect 637 17 671 59
rect 729 165 763 215
rect 729 51 763 67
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
rect 1259 -17 1288 17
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
<< metal1 >>
rect 0 561 1288 592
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
rect 1259 527 1288 561
rect 0 496 1288 527
rect 0 17 1288 48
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
rect 1259 -17 1288 17
rect 0 -48 1288 -17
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
flabel locali 545 215 579 249 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1288 261
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
string MASKHINTS_STDCELL 0 0 1288 544
<< end >>
