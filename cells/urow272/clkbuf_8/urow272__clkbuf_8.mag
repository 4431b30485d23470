magic
tech sky130A
magscale 1 2
timestamp 1797439522
<< checkpaint >>
rect -1260 1842 2456 1852
rect -1298 -999 2494 1842
rect -1260 -1308 2456 -999
<< nwell >>
rect -38 261 1234 582
<< pwell >>
rect 0 -17 1196 261
<< pmos >>
rect 113 297 143 497
rect 205 297 235 497
rect 409 297 439 497
rect 501 297 531 497
rect 593 297 623 497
rect 685 297 715 497
rect 777 297 807 497
rect 869 297 899 497
rect 961 297 991 497
rect 1053 297 1083 497
<< nmoslvt >>
rect 113 47 143 177
rect 205 47 235 177
rect 409 47 439 131
rect 501 47 531 131
rect 593 47 623 131
rect 685 47 715 131
rect 777 47 807 131
rect 869 47 899 131
rect 961 47 991 131
rect 1053 47 1083 131
<< ndiff >>
rect 53 165 113 177
rect 53 59 65 165
rect 99 59 113 165
rect 53 47 113 59
rect 143 165 205 177
rect 143 67 157 165
rect 191 67 205 165
rect 143 47 205 67
rect 235 165 295 177
rect 235 59 249 165
rect 283 59 295 165
rect 235 47 295 59
rect 349 119 409 131
rect 349 59 361 119
rect 395 59 409 119
rect 349 47 409 59
rect 439 119 501 131
rect 439 67 453 119
rect 487 67 501 119
rect 439 47 501 67
rect 531 119 593 131
rect 531 59 545 119
rect 579 59 593 119
rect 531 47 593 59
rect 623 119 685 131
rect 623 67 637 119
rect 671 67 685 119
rect 623 47 685 67
rect 715 119 777 131
rect 715 59 729 119
rect 763 59 777 119
rect 715 47 777 59
rect 807 119 869 131
rect 807 67 821 119
rect 855 67 869 119
rect 807 47 869 67
rect 899 119 961 131
rect 899 59 913 119
rect 947 59 961 119
rect 899 47 961 59
rect 991 119 1053 131
rect 991 67 1005 119
rect 1039 67 1053 119
rect 991 47 1053 67
rect 1083 119 1143 131
rect 1083 59 1097 119
rect 1131 59 1143 119
rect 1083 47 1143 59
<< pdiff >>
rect 53 485 113 497
rect 53 309 65 485
rect 99 309 113 485
rect 53 297 113 309
rect 143 477 205 497
rect 143 309 157 477
rect 191 309 205 477
rect 143 297 205 309
rect 235 485 295 497
rect 235 309 249 485
rect 283 309 295 485
rect 235 297 295 309
rect 349 485 409 497
rect 349 309 361 485
rect 395 309 409 485
rect 349 297 409 309
rect 439 477 501 497
rect 439 309 453 477
rect 487 309 501 477
rect 439 297 501 309
rect 531 485 593 497
rect 531 309 545 485
rect 579 309 593 485
rect 531 297 593 309
rect 623 477 685 497
rect 623 309 637 477
rect 671 309 685 477
rect 623 297 685 309
rect 715 485 777 497
rect 715 309 729 485
rect 763 309 777 485
rect 715 297 777 309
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
rect 1083 485 1143 497
rect 1083 309 1097 485
rect 1131 309 1143 485
rect 1083 297 1143 309
<< ndiffc >>
rect 65 59 99 165
rect 157 67 191 165
rect 249 59 283 165
rect 361 59 395 119
rect 453 67 487 119
rect 545 59 579 119
rect 637 67 671 119
rect 729 59 763 119
rect 821 67 855 119
rect 913 59 947 119
rect 1005 67 1039 119
rect 1097 59 1131 119
<< pdiffc >>
rect 65 309 99 485
rect 157 309 191 477
rect 249 309 283 485
rect 361 309 395 485
rect 453 309 487 477
rect 545 309 579 485
rect 637 309 671 477
rect 729 309 763 485
rect 821 309 855 477
rect 913 309 947 485
rect 1005 309 1039 477
rect 1097 309 1131 485
<< poly >>
rect 113 497 143 523
rect 205 497 235 523
rect 409 497 439 523
rect 501 497 531 523
rect 593 497 623 523
rect 685 497 715 523
rect 777 497 807 523
rect 869 497 899 523
rect 961 497 991 523
rect 1053 497 1083 523
rect 113 259 143 297
rect 205 259 235 297
rect 409 259 439 297
rect 501 259 531 297
rect 593 259 623 297
rect 685 259 715 297
rect 777 259 807 297
rect 869 259 899 297
rect 961 259 991 297
rect 1053 259 1083 297
rect 49 249 235 259
rect 49 215 65 249
rect 99 215 235 249
rect 49 205 235 215
rect 345 249 1083 259
rect 345 215 361 249
rect 395 215 1083 249
rect 345 205 1083 215
rect 113 177 143 205
rect 205 177 235 205
rect 409 131 439 205
rect 501 131 531 205
rect 593 131 623 205
rect 685 131 715 205
rect 777 131 807 205
rect 869 131 899 205
rect 961 131 991 205
rect 1053 131 1083 205
rect 113 21 143 47
rect 205 21 235 47
rect 409 21 439 47
rect 501 21 531 47
rect 593 21 623 47
rect 685 21 715 47
rect 777 21 807 47
rect 869 21 899 47
rect 961 21 991 47
rect 1053 21 1083 47
<< polycont >>
rect 65 215 99 249
rect 361 215 395 249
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
rect 1167 527 1196 561
rect 65 485 99 527
rect 65 293 99 309
rect 157 477 191 493
rect 157 249 191 309
rect 249 485 283 527
rect 249 293 283 309
rect 361 485 395 527
rect 361 293 395 309
rect 453 477 487 493
rect 453 249 487 309
rect 545 485 579 527
rect 545 293 579 309
rect 637 477 671 493
rect 637 249 671 309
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
rect 48 215 65 249
rect 99 215 116 249
rect 157 215 361 249
rect 395 215 412 249
rect 453 215 1039 249
rect 65 165 99 181
rect 65 17 99 59
rect 157 165 191 215
rect 157 51 191 67
rect 249 165 283 181
rect 249 17 283 59
rect 361 119 395 135
rect 361 17 395 59
rect 453 119 487 215
rect 453 51 487 67
rect 545 119 579 135
rect 545 17 579 59
rect 637 119 671 215
rect 637 51 671 67
rect 729 119 763 135
rect 729 17 763 59
rect 821 119 855 215
rect 821 51 855 67
rect 913 119 947 135
rect 913 17 947 59
rect 1005 119 1039 215
rect 1005 51 1039 67
rect 1097 119 1131 135
rect 1097 17 1131 59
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
rect 1167 -17 1196 17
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
<< metal1 >>
rect 0 561 1196 592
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
rect 1167 527 1196 561
rect 0 496 1196 527
rect 0 17 1196 48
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
rect 1167 -17 1196 17
rect 0 -48 1196 -17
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
flabel locali 453 215 487 249 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1196 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1196 261
string MASKHINTS_NSDM 0 -38 1196 203
string MASKHINTS_PSDM 0 271 1196 582
string MASKHINTS_STDCELL 0 0 1196 544
<< end >>
