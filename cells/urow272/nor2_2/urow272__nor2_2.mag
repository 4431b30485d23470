magic
tech sky130A
magscale 1 2
timestamp 1797443878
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
rect 186 297 216 497
rect 282 297 312 497
rect 378 297 408 497
<< nmoslvt >>
rect 90 47 120 131
rect 186 47 216 131
rect 282 47 312 131
rect 378 47 408 131
<< ndiff >>
rect 32 119 90 131
rect 32 59 40 119
rect 74 59 90 119
rect 32 47 90 59
rect 120 119 186 131
rect 120 67 136 119
rect 170 67 186 119
rect 120 47 186 67
rect 216 119 282 131
rect 216 59 232 119
rect 266 59 282 119
rect 216 47 282 59
rect 312 119 378 131
rect 312 67 328 119
rect 362 67 378 119
rect 312 47 378 67
rect 408 119 466 131
rect 408 59 424 119
rect 458 59 466 119
rect 408 47 466 59
<< pdiff >>
rect 32 477 90 497
rect 32 315 40 477
rect 74 315 90 477
rect 32 297 90 315
rect 120 485 186 497
rect 120 315 136 485
rect 170 315 186 485
rect 120 297 186 315
rect 216 477 282 497
rect 216 315 232 477
rect 266 315 282 477
rect 216 297 282 315
rect 312 477 378 497
rect 312 309 328 477
rect 362 309 378 477
rect 312 297 378 309
rect 408 477 466 497
rect 408 315 424 477
rect 458 315 466 477
rect 408 297 466 315
<< ndiffc >>
rect 40 59 74 119
rect 136 67 170 119
rect 232 59 266 119
rect 328 67 362 119
rect 424 59 458 119
<< pdiffc >>
rect 40 315 74 477
rect 136 315 170 485
rect 232 315 266 477
rect 328 309 362 477
rect 424 315 458 477
<< poly >>
rect 90 497 120 523
rect 186 497 216 523
rect 282 497 312 523
rect 378 497 408 523
rect 90 265 120 297
rect 186 265 216 297
rect 78 249 216 265
rect 78 215 88 249
rect 122 215 216 249
rect 78 199 216 215
rect 90 131 120 199
rect 186 131 216 199
rect 282 265 312 297
rect 378 265 408 297
rect 282 249 440 265
rect 282 215 396 249
rect 430 215 440 249
rect 282 199 440 215
rect 282 131 312 199
rect 378 131 408 199
rect 90 21 120 47
rect 186 21 216 47
rect 282 21 312 47
rect 378 21 408 47
<< polycont >>
rect 88 215 122 249
rect 396 215 430 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 40 477 74 493
rect 136 485 170 527
rect 136 299 170 315
rect 232 477 266 493
rect 328 477 362 493
rect 74 249 136 265
rect 74 215 88 249
rect 122 215 136 249
rect 74 199 136 215
rect 40 119 74 135
rect 40 17 74 59
rect 136 119 170 135
rect 136 51 170 67
rect 232 119 266 135
rect 232 17 266 59
rect 328 119 362 309
rect 424 477 458 493
rect 396 249 444 265
rect 430 215 444 249
rect 396 199 444 215
rect 328 51 362 67
rect 424 119 458 135
rect 424 17 458 59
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
rect 40 315 74 333
rect 40 299 74 315
rect 232 315 266 333
rect 232 299 266 315
rect 136 82 170 116
rect 424 315 458 333
rect 424 299 458 315
rect 328 82 362 116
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
rect 28 333 470 339
rect 28 299 40 333
rect 74 299 232 333
rect 266 299 424 333
rect 458 299 470 333
rect 28 293 470 299
rect 124 116 374 122
rect 124 82 136 116
rect 170 82 328 116
rect 362 82 374 116
rect 124 76 374 82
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
flabel locali 88 215 122 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 396 215 430 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 328 215 362 249 0 FreeSans 320 0 0 0 Y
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
