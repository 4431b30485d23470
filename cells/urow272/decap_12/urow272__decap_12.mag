magic
tech sky130A
magscale 1 2
timestamp 1797440258
<< checkpaint >>
rect -1260 1842 2364 1852
rect -1298 -999 2402 1842
rect -1260 -1308 2364 -999
<< nwell >>
rect -38 261 1142 582
<< pwell >>
rect 0 -17 1104 261
<< pmos >>
rect 127 297 227 497
rect 289 297 609 497
rect 671 297 991 497
<< nmoslvt >>
rect 127 47 227 177
<< ndiff >>
rect 67 165 127 177
rect 67 59 79 165
rect 113 59 127 165
rect 67 47 127 59
rect 227 165 287 177
rect 227 67 241 165
rect 275 67 287 165
rect 227 47 287 67
<< pdiff >>
rect 67 477 127 497
rect 67 309 79 477
rect 113 309 127 477
rect 67 297 127 309
rect 227 485 289 497
rect 227 309 241 485
rect 275 309 289 485
rect 227 297 289 309
rect 609 477 671 497
rect 609 309 623 477
rect 657 309 671 477
rect 609 297 671 309
rect 991 485 1051 497
rect 991 309 1005 485
rect 1039 309 1051 485
rect 991 297 1051 309
<< ndiffc >>
rect 79 59 113 165
rect 241 67 275 165
<< pdiffc >>
rect 79 309 113 477
rect 241 309 275 485
rect 623 309 657 477
rect 1005 309 1039 485
<< poly >>
rect 127 497 227 523
rect 289 497 609 523
rect 671 497 991 523
rect 127 259 227 297
rect 63 249 227 259
rect 63 215 79 249
rect 113 215 227 249
rect 63 205 227 215
rect 289 259 609 297
rect 671 259 991 297
rect 289 249 991 259
rect 289 215 623 249
rect 657 215 991 249
rect 289 205 991 215
rect 127 177 227 205
rect 127 21 227 47
<< polycont >>
rect 79 215 113 249
rect 623 215 657 249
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
rect 1075 527 1104 561
rect 79 477 113 493
rect 79 249 113 309
rect 241 485 275 527
rect 241 293 275 309
rect 623 477 657 493
rect 623 293 657 309
rect 1005 485 1039 527
rect 1005 293 1039 309
rect 62 215 79 249
rect 113 215 130 249
rect 241 215 623 249
rect 657 215 674 249
rect 79 165 113 181
rect 79 17 113 59
rect 241 165 275 215
rect 241 51 275 67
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
rect 1075 -17 1104 17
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
<< metal1 >>
rect 0 561 1104 592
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
rect 1075 527 1104 561
rect 0 496 1104 527
rect 0 17 1104 48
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
rect 1075 -17 1104 17
rect 0 -48 1104 -17
<< labels >>
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 1104 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1104 261
string MASKHINTS_NSDM 0 -38 1104 203
string MASKHINTS_PSDM 0 271 1104 582
string MASKHINTS_STDCELL 0 0 1104 544
<< end >>
