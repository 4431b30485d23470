magic
tech sky130A
magscale 1 2
timestamp 1797442006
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
rect 312 297 342 497
rect 408 297 438 497
<< nmoslvt >>
rect 90 47 120 177
rect 312 47 342 177
rect 408 47 438 177
<< ndiff >>
rect 30 165 90 177
rect 30 59 42 165
rect 76 59 90 165
rect 30 47 90 59
rect 120 165 180 177
rect 120 67 134 165
rect 168 67 180 165
rect 120 47 180 67
rect 234 149 312 177
rect 234 59 242 149
rect 276 59 312 149
rect 234 47 312 59
rect 342 149 408 177
rect 342 67 358 149
rect 392 67 408 149
rect 342 47 408 67
rect 438 149 496 177
rect 438 59 454 149
rect 488 59 496 149
rect 438 47 496 59
<< pdiff >>
rect 30 485 90 497
rect 30 309 42 485
rect 76 309 90 485
rect 30 297 90 309
rect 120 477 180 497
rect 120 309 134 477
rect 168 309 180 477
rect 120 297 180 309
rect 234 477 312 497
rect 234 315 242 477
rect 276 315 312 477
rect 234 297 312 315
rect 342 297 408 497
rect 438 485 496 497
rect 438 315 454 485
rect 488 315 496 485
rect 438 297 496 315
<< ndiffc >>
rect 42 59 76 165
rect 134 67 168 165
rect 242 59 276 149
rect 358 67 392 149
rect 454 59 488 149
<< pdiffc >>
rect 42 309 76 485
rect 134 309 168 477
rect 242 315 276 477
rect 454 315 488 485
<< poly >>
rect 90 497 120 523
rect 312 497 342 523
rect 408 497 438 523
rect 90 259 120 297
rect 312 265 342 297
rect 408 265 438 297
rect 26 249 120 259
rect 26 215 42 249
rect 76 215 120 249
rect 26 205 120 215
rect 90 177 120 205
rect 300 249 354 265
rect 300 215 310 249
rect 344 215 354 249
rect 300 199 354 215
rect 396 249 450 265
rect 396 215 406 249
rect 440 215 450 249
rect 396 199 450 215
rect 312 177 342 199
rect 408 177 438 199
rect 90 21 120 47
rect 312 21 342 47
rect 408 21 438 47
<< polycont >>
rect 42 215 76 249
rect 310 215 344 249
rect 406 215 440 249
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
rect 242 477 276 493
rect 454 485 488 527
rect 454 299 488 315
rect 296 249 358 265
rect 25 215 42 249
rect 76 215 93 249
rect 134 215 310 249
rect 344 215 358 249
rect 42 165 76 181
rect 42 17 76 59
rect 134 165 168 215
rect 296 199 358 215
rect 392 249 454 265
rect 392 215 406 249
rect 440 215 454 249
rect 392 199 454 215
rect 134 51 168 67
rect 242 149 276 165
rect 242 17 276 59
rect 358 149 392 165
rect 358 51 392 67
rect 454 149 488 165
rect 454 17 488 59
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
rect 242 315 276 333
rect 242 299 276 315
rect 358 82 392 116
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
rect 236 333 282 345
rect 236 299 242 333
rect 276 299 282 333
rect 236 122 282 299
rect 230 116 404 122
rect 230 82 358 116
rect 392 82 404 116
rect 230 76 404 82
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
flabel locali 406 215 440 249 0 FreeSans 320 0 0 0 A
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
flabel ndiffc 358 91 392 125 0 FreeSans 320 0 0 0 Y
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
