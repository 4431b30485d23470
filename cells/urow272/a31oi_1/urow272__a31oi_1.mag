magic
tech sky130A
magscale 1 2
timestamp 1797443861
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 121 297 151 497
rect 217 297 247 497
rect 313 297 343 497
rect 409 297 439 497
<< nmoslvt >>
rect 121 47 151 157
rect 217 47 247 157
rect 313 47 343 157
rect 409 47 439 157
<< ndiff >>
rect 33 145 121 157
rect 33 67 41 145
rect 75 67 121 145
rect 33 47 121 67
rect 151 145 217 157
rect 151 59 167 145
rect 201 59 217 145
rect 151 47 217 59
rect 247 47 313 157
rect 343 47 409 157
rect 439 145 497 157
rect 439 67 455 145
rect 489 67 497 145
rect 439 47 497 67
<< pdiff >>
rect 33 477 121 497
rect 33 309 41 477
rect 75 309 121 477
rect 33 297 121 309
rect 151 477 217 497
rect 151 315 167 477
rect 201 315 217 477
rect 151 297 217 315
rect 247 485 313 497
rect 247 315 263 485
rect 297 315 313 485
rect 247 297 313 315
rect 343 477 409 497
rect 343 315 359 477
rect 393 315 409 477
rect 343 297 409 315
rect 439 485 497 497
rect 439 315 455 485
rect 489 315 497 485
rect 439 297 497 315
<< ndiffc >>
rect 41 67 75 145
rect 167 59 201 145
rect 455 67 489 145
<< pdiffc >>
rect 41 309 75 477
rect 167 315 201 477
rect 263 315 297 485
rect 359 315 393 477
rect 455 315 489 485
<< poly >>
rect 121 497 151 523
rect 217 497 247 523
rect 313 497 343 523
rect 409 497 439 523
rect 121 265 151 297
rect 217 265 247 297
rect 313 265 343 297
rect 409 265 439 297
rect 109 249 163 265
rect 109 215 119 249
rect 153 215 163 249
rect 109 199 163 215
rect 205 249 259 265
rect 205 215 215 249
rect 249 215 259 249
rect 205 199 259 215
rect 301 249 355 265
rect 301 215 311 249
rect 345 215 355 249
rect 301 199 355 215
rect 397 249 451 265
rect 397 215 407 249
rect 441 215 451 249
rect 397 199 451 215
rect 121 157 151 199
rect 217 157 247 199
rect 313 157 343 199
rect 409 157 439 199
rect 121 21 151 47
rect 217 21 247 47
rect 313 21 343 47
rect 409 21 439 47
<< polycont >>
rect 119 215 153 249
rect 215 215 249 249
rect 311 215 345 249
rect 407 215 441 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 41 477 75 493
rect 41 249 75 309
rect 167 477 201 493
rect 263 485 297 527
rect 263 299 297 315
rect 359 477 393 493
rect 455 485 489 527
rect 455 299 489 315
rect 23 215 75 249
rect 41 145 75 215
rect 109 249 167 265
rect 109 215 119 249
rect 153 215 167 249
rect 109 199 167 215
rect 201 249 263 265
rect 201 215 215 249
rect 249 215 263 249
rect 201 199 263 215
rect 297 249 359 265
rect 297 215 311 249
rect 345 215 359 249
rect 297 199 359 215
rect 393 249 455 265
rect 393 215 407 249
rect 441 215 455 249
rect 393 199 455 215
rect 41 51 75 67
rect 167 145 201 161
rect 167 17 201 59
rect 455 145 489 161
rect 455 51 489 67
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
rect 167 315 201 333
rect 167 299 201 315
rect 359 315 393 333
rect 359 299 393 315
rect 41 82 75 116
rect 455 82 489 116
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
rect 155 333 405 339
rect 155 299 167 333
rect 201 299 359 333
rect 393 299 405 333
rect 155 293 405 299
rect 29 116 501 122
rect 29 82 41 116
rect 75 82 455 116
rect 489 82 501 116
rect 29 76 501 82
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
flabel locali 407 215 441 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 311 215 345 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 215 215 249 249 0 FreeSans 320 0 0 0 A3
port 3 nsew signal input
flabel locali 119 215 153 249 0 FreeSans 320 0 0 0 B1
port 4 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali 41 215 75 249 0 FreeSans 320 0 0 0 Y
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
