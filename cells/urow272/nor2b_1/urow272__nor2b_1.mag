magic
tech sky130A
magscale 1 2
timestamp 1797445309
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 90 297 120 497
rect 308 297 338 497
rect 404 297 434 497
<< nmoslvt >>
rect 90 47 120 177
rect 308 47 338 131
rect 404 47 434 131
<< ndiff >>
rect 30 165 90 177
rect 30 59 42 165
rect 76 59 90 165
rect 30 47 90 59
rect 120 165 180 177
rect 120 67 134 165
rect 168 67 180 165
rect 120 47 180 67
rect 250 119 308 131
rect 250 67 258 119
rect 292 67 308 119
rect 250 47 308 67
rect 338 119 404 131
rect 338 59 354 119
rect 388 59 404 119
rect 338 47 404 59
rect 434 119 522 131
rect 434 67 480 119
rect 514 67 522 119
rect 434 47 522 67
<< pdiff >>
rect 30 485 90 497
rect 30 309 42 485
rect 76 309 90 485
rect 30 297 90 309
rect 120 477 180 497
rect 120 309 134 477
rect 168 309 180 477
rect 120 297 180 309
rect 250 485 308 497
rect 250 315 258 485
rect 292 315 308 485
rect 250 297 308 315
rect 338 297 404 497
rect 434 477 522 497
rect 434 309 480 477
rect 514 309 522 477
rect 434 297 522 309
<< ndiffc >>
rect 42 59 76 165
rect 134 67 168 165
rect 258 67 292 119
rect 354 59 388 119
rect 480 67 514 119
<< pdiffc >>
rect 42 309 76 485
rect 134 309 168 477
rect 258 315 292 485
rect 480 309 514 477
<< poly >>
rect 90 497 120 523
rect 308 497 338 523
rect 404 497 434 523
rect 90 259 120 297
rect 308 265 338 297
rect 404 265 434 297
rect 26 249 120 259
rect 26 215 42 249
rect 76 215 120 249
rect 26 205 120 215
rect 90 177 120 205
rect 296 249 350 265
rect 296 215 306 249
rect 340 215 350 249
rect 296 199 350 215
rect 392 249 446 265
rect 392 215 402 249
rect 436 215 446 249
rect 392 199 446 215
rect 308 131 338 199
rect 404 131 434 199
rect 90 21 120 47
rect 308 21 338 47
rect 404 21 434 47
<< polycont >>
rect 42 215 76 249
rect 306 215 340 249
rect 402 215 436 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 42 485 76 527
rect 42 293 76 309
rect 134 477 168 493
rect 134 249 168 309
rect 258 485 292 527
rect 258 299 292 315
rect 480 477 514 493
rect 292 249 354 265
rect 25 215 42 249
rect 76 215 93 249
rect 134 215 306 249
rect 340 215 354 249
rect 42 165 76 181
rect 42 17 76 59
rect 134 165 168 215
rect 292 199 354 215
rect 388 249 446 265
rect 388 215 402 249
rect 436 215 446 249
rect 388 199 446 215
rect 480 249 514 309
rect 480 215 532 249
rect 134 51 168 67
rect 258 119 292 135
rect 258 51 292 67
rect 354 119 388 135
rect 354 17 388 59
rect 480 119 514 215
rect 480 51 514 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 258 82 292 116
rect 480 82 514 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
<< metal1 >>
rect 0 561 552 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 0 496 552 527
rect 246 116 526 122
rect 246 82 258 116
rect 292 82 480 116
rect 514 82 526 116
rect 246 76 526 82
rect 0 17 552 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 552 17
rect 0 -48 552 -17
<< labels >>
flabel locali 402 215 436 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 42 215 76 249 0 FreeSans 320 0 0 0 B_N
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 480 215 514 249 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 552 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 552 261
string MASKHINTS_NSDM 0 -38 552 203
string MASKHINTS_PSDM 0 271 552 582
string MASKHINTS_STDCELL 0 0 552 544
<< end >>
