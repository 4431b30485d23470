magic
tech sky130A
magscale 1 2
timestamp 1797441114
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< pmos >>
rect 109 297 139 497
rect 205 297 235 497
rect 301 297 331 497
rect 397 297 427 497
rect 619 297 649 497
<< nmoslvt >>
rect 109 47 139 177
rect 205 47 235 177
rect 301 47 331 177
rect 397 47 427 177
rect 619 47 649 177
<< ndiff >>
rect 51 149 109 177
rect 51 59 59 149
rect 93 59 109 149
rect 51 47 109 59
rect 139 47 205 177
rect 235 47 301 177
rect 331 47 397 177
rect 427 165 505 177
rect 427 67 463 165
rect 497 67 505 165
rect 427 47 505 67
rect 559 165 619 177
rect 559 59 571 165
rect 605 59 619 165
rect 559 47 619 59
rect 649 165 709 177
rect 649 67 663 165
rect 697 67 709 165
rect 649 47 709 67
<< pdiff >>
rect 51 477 109 497
rect 51 315 59 477
rect 93 315 109 477
rect 51 297 109 315
rect 139 485 205 497
rect 139 315 155 485
rect 189 315 205 485
rect 139 297 205 315
rect 235 477 301 497
rect 235 315 251 477
rect 285 315 301 477
rect 235 297 301 315
rect 331 485 397 497
rect 331 315 347 485
rect 381 315 397 485
rect 331 297 397 315
rect 427 477 505 497
rect 427 309 463 477
rect 497 309 505 477
rect 427 297 505 309
rect 559 485 619 497
rect 559 309 571 485
rect 605 309 619 485
rect 559 297 619 309
rect 649 477 709 497
rect 649 309 663 477
rect 697 309 709 477
rect 649 297 709 309
<< ndiffc >>
rect 59 59 93 149
rect 463 67 497 165
rect 571 59 605 165
rect 663 67 697 165
<< pdiffc >>
rect 59 315 93 477
rect 155 315 189 485
rect 251 315 285 477
rect 347 315 381 485
rect 463 309 497 477
rect 571 309 605 485
rect 663 309 697 477
<< poly >>
rect 109 497 139 523
rect 205 497 235 523
rect 301 497 331 523
rect 397 497 427 523
rect 619 497 649 523
rect 109 265 139 297
rect 205 265 235 297
rect 301 265 331 297
rect 397 265 427 297
rect 97 249 151 265
rect 97 215 107 249
rect 141 215 151 249
rect 97 199 151 215
rect 193 249 247 265
rect 193 215 203 249
rect 237 215 247 249
rect 193 199 247 215
rect 289 249 343 265
rect 289 215 299 249
rect 333 215 343 249
rect 289 199 343 215
rect 385 249 439 265
rect 619 259 649 297
rect 385 215 395 249
rect 429 215 439 249
rect 385 199 439 215
rect 555 249 649 259
rect 555 215 571 249
rect 605 215 649 249
rect 555 205 649 215
rect 109 177 139 199
rect 205 177 235 199
rect 301 177 331 199
rect 397 177 427 199
rect 619 177 649 205
rect 109 21 139 47
rect 205 21 235 47
rect 301 21 331 47
rect 397 21 427 47
rect 619 21 649 47
<< polycont >>
rect 107 215 141 249
rect 203 215 237 249
rect 299 215 333 249
rect 395 215 429 249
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
rect 707 527 736 561
rect 59 477 93 493
rect 155 485 189 527
rect 155 299 189 315
rect 251 477 285 493
rect 347 485 381 527
rect 347 299 381 315
rect 463 477 497 493
rect 93 249 155 265
rect 93 215 107 249
rect 141 215 155 249
rect 93 199 155 215
rect 189 249 251 265
rect 189 215 203 249
rect 237 215 251 249
rect 189 199 251 215
rect 285 249 347 265
rect 285 215 299 249
rect 333 215 347 249
rect 285 199 347 215
rect 381 249 429 265
rect 381 215 395 249
rect 381 199 429 215
rect 463 249 497 299
rect 571 485 605 527
rect 571 293 605 309
rect 663 477 697 493
rect 663 249 697 309
rect 463 215 571 249
rect 605 215 622 249
rect 663 215 715 249
rect 463 165 497 215
rect 59 149 93 165
rect 59 17 93 59
rect 463 51 497 67
rect 571 165 605 181
rect 571 17 605 59
rect 663 165 697 215
rect 663 51 697 67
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
rect 59 315 93 333
rect 59 299 93 315
rect 251 315 285 333
rect 251 299 285 315
rect 463 309 497 333
rect 463 299 497 309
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
rect 47 333 509 339
rect 47 299 59 333
rect 93 299 251 333
rect 285 299 463 333
rect 497 299 509 333
rect 47 293 509 299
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
flabel locali 395 215 429 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 299 215 333 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 203 215 237 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel locali 107 215 141 249 0 FreeSans 320 0 0 0 D
port 4 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali 663 215 697 249 0 FreeSans 320 0 0 0 X
port 9 nsew signal output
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
