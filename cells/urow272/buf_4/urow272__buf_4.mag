magic
tech sky130A
magscale 1 2
timestamp 1797442444
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -999 2126 1842
rect -1260 -1308 2088 -999
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 -17 828 261
<< pmos >>
rect 113 297 143 497
rect 205 297 235 497
rect 409 297 439 497
rect 501 297 531 497
rect 593 297 623 497
rect 685 297 715 497
<< nmoslvt >>
rect 113 47 143 131
rect 205 47 235 131
rect 409 47 439 177
rect 501 47 531 177
rect 593 47 623 177
rect 685 47 715 177
<< ndiff >>
rect 349 165 409 177
rect 53 119 113 131
rect 53 59 65 119
rect 99 59 113 119
rect 53 47 113 59
rect 143 119 205 131
rect 143 67 157 119
rect 191 67 205 119
rect 143 47 205 67
rect 235 119 295 131
rect 235 59 249 119
rect 283 59 295 119
rect 235 47 295 59
rect 349 59 361 165
rect 395 59 409 165
rect 349 47 409 59
rect 439 165 501 177
rect 439 67 453 165
rect 487 67 501 165
rect 439 47 501 67
rect 531 165 593 177
rect 531 59 545 165
rect 579 59 593 165
rect 531 47 593 59
rect 623 165 685 177
rect 623 67 637 165
rect 671 67 685 165
rect 623 47 685 67
rect 715 165 775 177
rect 715 59 729 165
rect 763 59 775 165
rect 715 47 775 59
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
rect 715 485 775 497
rect 715 309 729 485
rect 763 309 775 485
rect 715 297 775 309
<< ndiffc >>
rect 65 59 99 119
rect 157 67 191 119
rect 249 59 283 119
rect 361 59 395 165
rect 453 67 487 165
rect 545 59 579 165
rect 637 67 671 165
rect 729 59 763 165
<< pdiffc >>
rect 65 309 99 485
rect 157 309 191 477
rect 249 309 283 485
rect 361 309 395 485
rect 453 309 487 477
rect 545 309 579 485
rect 637 309 671 477
rect 729 309 763 485
<< poly >>
rect 113 497 143 523
rect 205 497 235 523
rect 409 497 439 523
rect 501 497 531 523
rect 593 497 623 523
rect 685 497 715 523
rect 113 259 143 297
rect 205 259 235 297
rect 409 259 439 297
rect 501 259 531 297
rect 593 259 623 297
rect 685 259 715 297
rect 49 249 235 259
rect 49 215 65 249
rect 99 215 235 249
rect 49 205 235 215
rect 345 249 715 259
rect 345 215 361 249
rect 395 215 715 249
rect 345 205 715 215
rect 113 131 143 205
rect 205 131 235 205
rect 409 177 439 205
rect 501 177 531 205
rect 593 177 623 205
rect 685 177 715 205
rect 113 21 143 47
rect 205 21 235 47
rect 409 21 439 47
rect 501 21 531 47
rect 593 21 623 47
rect 685 21 715 47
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
rect 799 527 828 561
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
rect 48 215 65 249
rect 99 215 116 249
rect 157 215 361 249
rect 395 215 412 249
rect 453 215 671 249
rect 65 119 99 135
rect 65 17 99 59
rect 157 119 191 215
rect 361 165 395 181
rect 157 51 191 67
rect 249 119 283 135
rect 249 17 283 59
rect 361 17 395 59
rect 453 165 487 215
rect 453 51 487 67
rect 545 165 579 181
rect 545 17 579 59
rect 637 165 671 215
rect 637 51 671 67
rect 729 165 763 181
rect 729 17 763 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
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
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 828 261
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_STDCELL 0 0 828 544
<< end >>
