magic
tech sky130A
magscale 1 2
timestamp 1797443853
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 117 297 147 497
rect 213 297 243 497
rect 309 297 339 497
rect 405 297 435 497
<< nmoslvt >>
rect 117 47 147 157
rect 213 47 243 157
rect 309 47 339 157
rect 405 47 435 157
<< ndiff >>
rect 29 145 117 157
rect 29 67 37 145
rect 71 67 117 145
rect 29 47 117 67
rect 147 47 213 157
rect 243 145 309 157
rect 243 59 259 145
rect 293 59 309 145
rect 243 47 309 59
rect 339 47 405 157
rect 435 145 523 157
rect 435 67 481 145
rect 515 67 523 145
rect 435 47 523 67
<< pdiff >>
rect 29 477 117 497
rect 29 315 37 477
rect 71 315 117 477
rect 29 297 117 315
rect 147 485 213 497
rect 147 315 163 485
rect 197 315 213 485
rect 147 297 213 315
rect 243 477 309 497
rect 243 315 259 477
rect 293 315 309 477
rect 243 297 309 315
rect 339 477 405 497
rect 339 315 355 477
rect 389 315 405 477
rect 339 297 405 315
rect 435 477 523 497
rect 435 315 481 477
rect 515 315 523 477
rect 435 297 523 315
<< ndiffc >>
rect 37 67 71 145
rect 259 59 293 145
rect 481 67 515 145
<< pdiffc >>
rect 37 315 71 477
rect 163 315 197 485
rect 259 315 293 477
rect 355 315 389 477
rect 481 315 515 477
<< poly >>
rect 117 497 147 523
rect 213 497 243 523
rect 309 497 339 523
rect 405 497 435 523
rect 117 265 147 297
rect 213 265 243 297
rect 309 265 339 297
rect 405 265 435 297
rect 105 249 159 265
rect 105 215 115 249
rect 149 215 159 249
rect 105 199 159 215
rect 201 249 255 265
rect 201 215 211 249
rect 245 215 255 249
rect 201 199 255 215
rect 297 249 351 265
rect 297 215 307 249
rect 341 215 351 249
rect 297 199 351 215
rect 393 249 447 265
rect 393 215 403 249
rect 437 215 447 249
rect 393 199 447 215
rect 117 157 147 199
rect 213 157 243 199
rect 309 157 339 199
rect 405 157 435 199
rect 117 21 147 47
rect 213 21 243 47
rect 309 21 339 47
rect 405 21 435 47
<< polycont >>
rect 115 215 149 249
rect 211 215 245 249
rect 307 215 341 249
rect 403 215 437 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 37 477 71 493
rect 37 299 71 315
rect 163 485 197 527
rect 163 299 197 315
rect 259 477 293 493
rect 259 299 293 315
rect 355 477 389 493
rect 481 477 515 493
rect 481 299 515 315
rect 101 249 163 265
rect 101 215 115 249
rect 149 215 163 249
rect 101 199 163 215
rect 197 249 259 265
rect 197 215 211 249
rect 245 215 259 249
rect 197 199 259 215
rect 293 249 355 265
rect 293 215 307 249
rect 341 215 355 249
rect 293 199 355 215
rect 389 249 451 265
rect 389 215 403 249
rect 437 215 451 249
rect 389 199 451 215
rect 37 51 71 67
rect 259 145 293 161
rect 259 17 293 59
rect 481 51 515 67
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
rect 37 428 71 462
rect 259 428 293 462
rect 355 315 389 333
rect 355 299 389 315
rect 481 428 515 462
rect 37 145 71 161
rect 37 127 71 145
rect 481 145 515 161
rect 481 127 515 145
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
rect 25 462 527 468
rect 25 428 37 462
rect 71 428 259 462
rect 293 428 481 462
rect 515 428 527 462
rect 25 422 527 428
rect 25 333 527 339
rect 25 299 355 333
rect 389 299 527 333
rect 25 293 527 299
rect 31 161 77 293
rect 31 127 37 161
rect 71 127 77 161
rect 31 115 77 127
rect 475 161 521 293
rect 475 127 481 161
rect 515 127 521 161
rect 475 115 521 127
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
flabel locali 115 215 149 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 211 215 245 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 403 215 437 249 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel locali 307 215 341 249 0 FreeSans 320 0 0 0 B2
port 4 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali 37 89 71 123 0 FreeSans 320 0 0 0 Y
port 9 nsew signal output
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
