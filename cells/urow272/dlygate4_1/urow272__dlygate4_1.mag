magic
tech sky130A
magscale 1 2
timestamp 1797439710
<< checkpaint >>
rect -1260 1842 2272 1852
rect -1298 -999 2310 1842
rect -1260 -1308 2272 -999
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 -17 1012 261
<< pmos >>
rect 105 413 135 497
rect 309 413 419 497
rect 593 413 703 497
rect 877 297 907 497
<< nmoslvt >>
rect 105 47 135 131
rect 309 47 419 131
rect 593 47 703 131
rect 877 47 907 177
<< ndiff >>
rect 817 165 877 177
rect 45 119 105 131
rect 45 59 57 119
rect 91 59 105 119
rect 45 47 105 59
rect 135 119 195 131
rect 135 67 149 119
rect 183 67 195 119
rect 135 47 195 67
rect 249 119 309 131
rect 249 59 261 119
rect 295 59 309 119
rect 249 47 309 59
rect 419 119 479 131
rect 419 67 433 119
rect 467 67 479 119
rect 419 47 479 67
rect 533 119 593 131
rect 533 59 545 119
rect 579 59 593 119
rect 533 47 593 59
rect 703 119 763 131
rect 703 67 717 119
rect 751 67 763 119
rect 703 47 763 67
rect 817 59 829 165
rect 863 59 877 165
rect 817 47 877 59
rect 907 165 967 177
rect 907 67 921 165
rect 955 67 967 165
rect 907 47 967 67
<< pdiff >>
rect 45 485 105 497
rect 45 425 57 485
rect 91 425 105 485
rect 45 413 105 425
rect 135 477 195 497
rect 135 425 149 477
rect 183 425 195 477
rect 135 413 195 425
rect 249 485 309 497
rect 249 425 261 485
rect 295 425 309 485
rect 249 413 309 425
rect 419 477 479 497
rect 419 425 433 477
rect 467 425 479 477
rect 419 413 479 425
rect 533 485 593 497
rect 533 425 545 485
rect 579 425 593 485
rect 533 413 593 425
rect 703 477 763 497
rect 703 425 717 477
rect 751 425 763 477
rect 703 413 763 425
rect 817 485 877 497
rect 817 309 829 485
rect 863 309 877 485
rect 817 297 877 309
rect 907 477 967 497
rect 907 309 921 477
rect 955 309 967 477
rect 907 297 967 309
<< ndiffc >>
rect 57 59 91 119
rect 149 67 183 119
rect 261 59 295 119
rect 433 67 467 119
rect 545 59 579 119
rect 717 67 751 119
rect 829 59 863 165
rect 921 67 955 165
<< pdiffc >>
rect 57 425 91 485
rect 149 425 183 477
rect 261 425 295 485
rect 433 425 467 477
rect 545 425 579 485
rect 717 425 751 477
rect 829 309 863 485
rect 921 309 955 477
<< poly >>
rect 105 497 135 523
rect 309 497 419 523
rect 593 497 703 523
rect 877 497 907 523
rect 105 259 135 413
rect 309 259 419 413
rect 593 259 703 413
rect 877 259 907 297
rect 41 249 135 259
rect 41 215 57 249
rect 91 215 135 249
rect 41 205 135 215
rect 245 249 419 259
rect 245 215 261 249
rect 295 215 419 249
rect 245 205 419 215
rect 529 249 703 259
rect 529 215 545 249
rect 579 215 703 249
rect 529 205 703 215
rect 813 249 907 259
rect 813 215 829 249
rect 863 215 907 249
rect 813 205 907 215
rect 105 131 135 205
rect 309 131 419 205
rect 593 131 703 205
rect 877 177 907 205
rect 105 21 135 47
rect 309 21 419 47
rect 593 21 703 47
rect 877 21 907 47
<< polycont >>
rect 57 215 91 249
rect 261 215 295 249
rect 545 215 579 249
rect 829 215 863 249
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
rect 983 527 1012 561
rect 57 485 91 527
rect 57 409 91 425
rect 149 477 183 493
rect 149 249 183 425
rect 261 485 295 527
rect 261 409 295 425
rect 433 477 467 493
rect 433 249 467 425
rect 545 485 579 527
rect 545 409 579 425
rect 717 477 751 493
rect 717 249 751 425
rect 829 485 863 527
rect 829 293 863 309
rect 921 477 955 493
rect 40 215 57 249
rect 91 215 108 249
rect 149 215 261 249
rect 295 215 312 249
rect 433 215 545 249
rect 579 215 596 249
rect 717 215 829 249
rect 863 215 880 249
rect 57 119 91 135
rect 57 17 91 59
rect 149 119 183 215
rect 149 51 183 67
rect 261 119 295 135
rect 261 17 295 59
rect 433 119 467 215
rect 433 51 467 67
rect 545 119 579 135
rect 545 17 579 59
rect 717 119 751 215
rect 717 51 751 67
rect 829 165 863 181
rect 829 17 863 59
rect 921 165 955 309
rect 921 51 955 67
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
rect 983 -17 1012 17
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
<< metal1 >>
rect 0 561 1012 592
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
rect 983 527 1012 561
rect 0 496 1012 527
rect 0 17 1012 48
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
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali 57 215 91 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 921 215 955 249 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1012 261
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_STDCELL 0 0 1012 544
<< end >>
