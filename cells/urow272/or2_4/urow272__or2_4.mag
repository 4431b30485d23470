magic
tech sky130A
magscale 1 2
timestamp 1797443886
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 261
<< pmos >>
rect 107 297 137 497
rect 203 297 233 497
rect 299 297 329 497
rect 395 297 425 497
rect 615 297 645 497
rect 707 297 737 497
rect 799 297 829 497
<< nmoslvt >>
rect 107 47 137 177
rect 203 47 233 177
rect 299 47 329 177
rect 395 47 425 177
rect 615 47 645 177
rect 707 47 737 177
rect 799 47 829 177
<< ndiff >>
rect 49 149 107 177
rect 49 59 57 149
rect 91 59 107 149
rect 49 47 107 59
rect 137 149 203 177
rect 137 67 153 149
rect 187 67 203 149
rect 137 47 203 67
rect 233 149 299 177
rect 233 59 249 149
rect 283 59 299 149
rect 233 47 299 59
rect 329 149 395 177
rect 329 67 345 149
rect 379 67 395 149
rect 329 47 395 67
rect 425 149 483 177
rect 425 59 441 149
rect 475 59 483 149
rect 425 47 483 59
rect 555 165 615 177
rect 555 59 567 165
rect 601 59 615 165
rect 555 47 615 59
rect 645 165 707 177
rect 645 67 659 165
rect 693 67 707 165
rect 645 47 707 67
rect 737 165 799 177
rect 737 59 751 165
rect 785 59 799 165
rect 737 47 799 59
rect 829 165 889 177
rect 829 67 843 165
rect 877 67 889 165
rect 829 47 889 67
<< pdiff >>
rect 49 477 107 497
rect 49 315 57 477
rect 91 315 107 477
rect 49 297 107 315
rect 137 485 203 497
rect 137 315 153 485
rect 187 315 203 485
rect 137 297 203 315
rect 233 477 299 497
rect 233 315 249 477
rect 283 315 299 477
rect 233 297 299 315
rect 329 477 395 497
rect 329 315 345 477
rect 379 315 395 477
rect 329 297 395 315
rect 425 477 483 497
rect 425 315 441 477
rect 475 315 483 477
rect 425 297 483 315
rect 555 485 615 497
rect 555 309 567 485
rect 601 309 615 485
rect 555 297 615 309
rect 645 477 707 497
rect 645 309 659 477
rect 693 309 707 477
rect 645 297 707 309
rect 737 485 799 497
rect 737 309 751 485
rect 785 309 799 485
rect 737 297 799 309
rect 829 477 889 497
rect 829 309 843 477
rect 877 309 889 477
rect 829 297 889 309
<< ndiffc >>
rect 57 59 91 149
rect 153 67 187 149
rect 249 59 283 149
rect 345 67 379 149
rect 441 59 475 149
rect 567 59 601 165
rect 659 67 693 165
rect 751 59 785 165
rect 843 67 877 165
<< pdiffc >>
rect 57 315 91 477
rect 153 315 187 485
rect 249 315 283 477
rect 345 315 379 477
rect 441 315 475 477
rect 567 309 601 485
rect 659 309 693 477
rect 751 309 785 485
rect 843 309 877 477
<< poly >>
rect 107 497 137 523
rect 203 497 233 523
rect 299 497 329 523
rect 395 497 425 523
rect 615 497 645 523
rect 707 497 737 523
rect 799 497 829 523
rect 107 265 137 297
rect 203 265 233 297
rect 95 249 233 265
rect 95 215 105 249
rect 139 215 233 249
rect 95 199 233 215
rect 107 177 137 199
rect 203 177 233 199
rect 299 265 329 297
rect 395 265 425 297
rect 299 249 457 265
rect 615 259 645 297
rect 707 259 737 297
rect 799 259 829 297
rect 299 215 413 249
rect 447 215 457 249
rect 299 199 457 215
rect 551 249 829 259
rect 551 215 567 249
rect 601 215 829 249
rect 551 205 829 215
rect 299 177 329 199
rect 395 177 425 199
rect 615 177 645 205
rect 707 177 737 205
rect 799 177 829 205
rect 107 21 137 47
rect 203 21 233 47
rect 299 21 329 47
rect 395 21 425 47
rect 615 21 645 47
rect 707 21 737 47
rect 799 21 829 47
<< polycont >>
rect 105 215 139 249
rect 413 215 447 249
rect 567 215 601 249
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
rect 57 477 91 493
rect 57 299 91 315
rect 153 485 187 527
rect 153 299 187 315
rect 249 477 283 493
rect 249 299 283 315
rect 345 477 379 493
rect 441 477 475 493
rect 441 299 475 315
rect 567 485 601 527
rect 567 293 601 309
rect 659 477 693 493
rect 91 249 153 265
rect 91 215 105 249
rect 139 215 153 249
rect 91 199 153 215
rect 399 249 461 265
rect 659 249 693 309
rect 751 485 785 527
rect 751 293 785 309
rect 843 477 877 493
rect 843 249 877 309
rect 399 215 413 249
rect 447 215 461 249
rect 550 215 567 249
rect 601 215 618 249
rect 659 215 877 249
rect 399 199 461 215
rect 567 165 601 181
rect 57 149 91 165
rect 57 17 91 59
rect 153 149 187 165
rect 153 51 187 67
rect 249 149 283 165
rect 249 17 283 59
rect 345 149 379 165
rect 345 51 379 67
rect 441 149 475 165
rect 441 17 475 59
rect 567 17 601 59
rect 659 165 693 215
rect 659 51 693 67
rect 751 165 785 181
rect 751 17 785 59
rect 843 165 877 215
rect 843 51 877 67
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
rect 57 428 91 462
rect 249 428 283 462
rect 345 315 379 333
rect 345 299 379 315
rect 441 428 475 462
rect 567 215 601 249
rect 153 82 187 116
rect 345 82 379 116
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
rect 45 462 487 468
rect 45 428 57 462
rect 91 428 249 462
rect 283 428 441 462
rect 475 428 487 462
rect 45 422 487 428
rect 339 333 385 345
rect 339 299 345 333
rect 379 299 385 333
rect 339 122 385 299
rect 561 249 607 261
rect 561 215 567 249
rect 601 215 607 249
rect 561 122 607 215
rect 141 116 613 122
rect 141 82 153 116
rect 187 82 345 116
rect 379 82 613 116
rect 141 76 613 82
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
flabel locali 105 215 139 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 413 215 447 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 659 215 693 249 0 FreeSans 320 0 0 0 X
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
