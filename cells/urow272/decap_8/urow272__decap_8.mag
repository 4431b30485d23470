magic
tech sky130A
magscale 1 2
timestamp 1797389437
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< pmos >>
rect 127 297 227 497
rect 289 297 589 497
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
rect 589 477 649 497
rect 589 309 603 477
rect 637 309 649 477
rect 589 297 649 309
<< ndiffc >>
rect 79 59 113 165
rect 241 67 275 165
<< pdiffc >>
rect 79 309 113 477
rect 241 309 275 485
rect 603 309 637 477
<< poly >>
rect 127 497 227 523
rect 289 497 589 523
rect 127 259 227 297
rect 63 249 227 259
rect 63 215 79 249
rect 113 215 227 249
rect 63 205 227 215
rect 289 259 589 297
rect 289 249 653 259
rect 289 215 603 249
rect 637 215 653 249
rect 289 205 653 215
rect 127 177 227 205
rect 127 21 227 47
<< polycont >>
rect 79 215 113 249
rect 603 215 637 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 79 477 113 493
rect 79 249 113 309
rect 241 485 275 527
rect 241 293 275 309
rect 603 477 637 493
rect 603 293 637 309
rect 62 215 79 249
rect 113 215 130 249
rect 241 215 603 249
rect 637 215 654 249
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
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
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
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 736 261
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_STDCELL 0 0 736 544
<< end >>
