magic
tech sky130A
magscale 1 2
timestamp 1797444505
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 261
<< pmos >>
rect 129 297 159 497
rect 225 297 255 497
rect 321 297 351 497
rect 417 297 447 497
rect 619 297 649 497
rect 711 297 741 497
rect 803 297 833 497
<< nmoslvt >>
rect 129 47 159 177
rect 225 47 255 177
rect 321 47 351 177
rect 417 47 447 177
rect 619 47 649 177
rect 711 47 741 177
rect 803 47 833 177
<< ndiff >>
rect 71 149 129 177
rect 71 67 79 149
rect 113 67 129 149
rect 71 47 129 67
rect 159 165 225 177
rect 159 67 175 165
rect 209 67 225 165
rect 159 47 225 67
rect 255 149 321 177
rect 255 67 271 149
rect 305 67 321 149
rect 255 47 321 67
rect 351 149 417 177
rect 351 59 367 149
rect 401 59 417 149
rect 351 47 417 59
rect 447 149 505 177
rect 447 67 463 149
rect 497 67 505 149
rect 447 47 505 67
rect 559 165 619 177
rect 559 59 571 165
rect 605 59 619 165
rect 559 47 619 59
rect 649 165 711 177
rect 649 67 663 165
rect 697 67 711 165
rect 649 47 711 67
rect 741 165 803 177
rect 741 59 755 165
rect 789 59 803 165
rect 741 47 803 59
rect 833 165 893 177
rect 833 67 847 165
rect 881 67 893 165
rect 833 47 893 67
<< pdiff >>
rect 71 485 129 497
rect 71 315 79 485
rect 113 315 129 485
rect 71 297 129 315
rect 159 477 225 497
rect 159 309 175 477
rect 209 309 225 477
rect 159 297 225 309
rect 255 485 321 497
rect 255 315 271 485
rect 305 315 321 485
rect 255 297 321 315
rect 351 477 417 497
rect 351 315 367 477
rect 401 315 417 477
rect 351 297 417 315
rect 447 485 505 497
rect 447 315 463 485
rect 497 315 505 485
rect 447 297 505 315
rect 559 485 619 497
rect 559 309 571 485
rect 605 309 619 485
rect 559 297 619 309
rect 649 477 711 497
rect 649 309 663 477
rect 697 309 711 477
rect 649 297 711 309
rect 741 485 803 497
rect 741 309 755 485
rect 789 309 803 485
rect 741 297 803 309
rect 833 477 893 497
rect 833 309 847 477
rect 881 309 893 477
rect 833 297 893 309
<< ndiffc >>
rect 79 67 113 149
rect 175 67 209 165
rect 271 67 305 149
rect 367 59 401 149
rect 463 67 497 149
rect 571 59 605 165
rect 663 67 697 165
rect 755 59 789 165
rect 847 67 881 165
<< pdiffc >>
rect 79 315 113 485
rect 175 309 209 477
rect 271 315 305 485
rect 367 315 401 477
rect 463 315 497 485
rect 571 309 605 485
rect 663 309 697 477
rect 755 309 789 485
rect 847 309 881 477
<< poly >>
rect 129 497 159 523
rect 225 497 255 523
rect 321 497 351 523
rect 417 497 447 523
rect 619 497 649 523
rect 711 497 741 523
rect 803 497 833 523
rect 129 265 159 297
rect 225 265 255 297
rect 321 265 351 297
rect 417 265 447 297
rect 97 249 255 265
rect 97 215 107 249
rect 141 215 255 249
rect 97 199 255 215
rect 309 249 447 265
rect 619 259 649 297
rect 711 259 741 297
rect 803 259 833 297
rect 309 215 319 249
rect 353 215 447 249
rect 309 199 447 215
rect 555 249 833 259
rect 555 215 571 249
rect 605 215 833 249
rect 555 205 833 215
rect 129 177 159 199
rect 225 177 255 199
rect 321 177 351 199
rect 417 177 447 199
rect 619 177 649 205
rect 711 177 741 205
rect 803 177 833 205
rect 129 21 159 47
rect 225 21 255 47
rect 321 21 351 47
rect 417 21 447 47
rect 619 21 649 47
rect 711 21 741 47
rect 803 21 833 47
<< polycont >>
rect 107 215 141 249
rect 319 215 353 249
rect 571 215 605 249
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
rect 891 527 920 561
rect 79 485 113 527
rect 79 299 113 315
rect 175 477 209 493
rect 271 485 305 527
rect 271 299 305 315
rect 367 477 401 493
rect 463 485 497 527
rect 463 299 497 315
rect 571 485 605 527
rect 93 249 141 265
rect 93 215 107 249
rect 93 199 141 215
rect 175 165 209 299
rect 571 293 605 309
rect 663 477 697 493
rect 305 249 367 265
rect 663 249 697 309
rect 755 485 789 527
rect 755 293 789 309
rect 847 477 881 493
rect 847 249 881 309
rect 305 215 319 249
rect 353 215 367 249
rect 554 215 571 249
rect 605 215 622 249
rect 663 215 881 249
rect 305 199 367 215
rect 571 165 605 181
rect 79 149 113 165
rect 79 51 113 67
rect 175 51 209 67
rect 271 149 305 165
rect 271 51 305 67
rect 367 149 401 165
rect 367 17 401 59
rect 463 149 497 165
rect 463 51 497 67
rect 571 17 605 59
rect 663 165 697 215
rect 663 51 697 67
rect 755 165 789 181
rect 755 17 789 59
rect 847 165 881 215
rect 847 51 881 67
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
rect 891 -17 920 17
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
rect 175 309 209 333
rect 175 299 209 309
rect 367 315 401 333
rect 367 299 401 315
rect 571 215 605 249
rect 79 82 113 116
rect 271 82 305 116
rect 463 82 497 116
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 163 333 617 339
rect 163 299 175 333
rect 209 299 367 333
rect 401 299 617 333
rect 163 293 617 299
rect 565 249 611 293
rect 565 215 571 249
rect 605 215 611 249
rect 565 203 611 215
rect 67 116 509 122
rect 67 82 79 116
rect 113 82 271 116
rect 305 82 463 116
rect 497 82 509 116
rect 67 76 509 82
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel locali 107 215 141 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 319 215 353 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 663 215 697 249 0 FreeSans 320 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 920 261
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_STDCELL 0 0 920 544
<< end >>
