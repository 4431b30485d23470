magic
tech sky130A
magscale 1 2
timestamp 1797442007
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 146 297 176 497
rect 242 297 272 497
rect 338 297 368 497
rect 434 297 464 497
<< nmoslvt >>
rect 146 47 176 177
rect 242 47 272 177
rect 338 47 368 177
rect 434 47 464 177
<< ndiff >>
rect 88 149 146 177
rect 88 67 96 149
rect 130 67 146 149
rect 88 47 146 67
rect 176 165 242 177
rect 176 67 192 165
rect 226 67 242 165
rect 176 47 242 67
rect 272 149 338 177
rect 272 67 288 149
rect 322 67 338 149
rect 272 47 338 67
rect 368 149 434 177
rect 368 59 384 149
rect 418 59 434 149
rect 368 47 434 59
rect 464 149 522 177
rect 464 67 480 149
rect 514 67 522 149
rect 464 47 522 67
<< pdiff >>
rect 88 485 146 497
rect 88 315 96 485
rect 130 315 146 485
rect 88 297 146 315
rect 176 477 242 497
rect 176 309 192 477
rect 226 309 242 477
rect 176 297 242 309
rect 272 485 338 497
rect 272 315 288 485
rect 322 315 338 485
rect 272 297 338 315
rect 368 477 434 497
rect 368 315 384 477
rect 418 315 434 477
rect 368 297 434 315
rect 464 485 522 497
rect 464 315 480 485
rect 514 315 522 485
rect 464 297 522 315
<< ndiffc >>
rect 96 67 130 149
rect 192 67 226 165
rect 288 67 322 149
rect 384 59 418 149
rect 480 67 514 149
<< pdiffc >>
rect 96 315 130 485
rect 192 309 226 477
rect 288 315 322 485
rect 384 315 418 477
rect 480 315 514 485
<< poly >>
rect 146 497 176 523
rect 242 497 272 523
rect 338 497 368 523
rect 434 497 464 523
rect 146 265 176 297
rect 242 265 272 297
rect 338 265 368 297
rect 434 265 464 297
rect 114 249 272 265
rect 114 215 124 249
rect 158 215 272 249
rect 114 199 272 215
rect 326 249 464 265
rect 326 215 336 249
rect 370 215 464 249
rect 326 199 464 215
rect 146 177 176 199
rect 242 177 272 199
rect 338 177 368 199
rect 434 177 464 199
rect 146 21 176 47
rect 242 21 272 47
rect 338 21 368 47
rect 434 21 464 47
<< polycont >>
rect 124 215 158 249
rect 336 215 370 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 96 485 130 527
rect 96 299 130 315
rect 192 477 226 493
rect 288 485 322 527
rect 288 299 322 315
rect 384 477 418 493
rect 480 485 514 527
rect 480 299 514 315
rect 110 249 158 265
rect 110 215 124 249
rect 110 199 158 215
rect 192 165 226 299
rect 322 249 384 265
rect 322 215 336 249
rect 370 215 384 249
rect 322 199 384 215
rect 96 149 130 165
rect 96 51 130 67
rect 192 51 226 67
rect 288 149 322 165
rect 288 51 322 67
rect 384 149 418 165
rect 384 17 418 59
rect 480 149 514 165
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
rect 192 309 226 333
rect 192 299 226 309
rect 384 315 418 333
rect 384 299 418 315
rect 96 82 130 116
rect 288 82 322 116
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
rect 180 333 430 339
rect 180 299 192 333
rect 226 299 384 333
rect 418 299 430 333
rect 180 293 430 299
rect 84 116 526 122
rect 84 82 96 116
rect 130 82 288 116
rect 322 82 480 116
rect 514 82 526 116
rect 84 76 526 82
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
flabel locali 124 215 158 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 336 215 370 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 192 215 226 249 0 FreeSans 320 0 0 0 Y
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
