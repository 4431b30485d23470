magic
tech sky130A
magscale 1 2
timestamp 1797443849
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 261
<< pmos >>
rect 123 297 153 497
rect 219 297 249 497
rect 315 297 345 497
<< nmoslvt >>
rect 123 47 153 157
rect 219 47 249 157
rect 315 47 345 157
<< ndiff >>
rect 35 145 123 157
rect 35 67 43 145
rect 77 67 123 145
rect 35 47 123 67
rect 153 145 219 157
rect 153 59 169 145
rect 203 59 219 145
rect 153 47 219 59
rect 249 47 315 157
rect 345 145 403 157
rect 345 67 361 145
rect 395 67 403 145
rect 345 47 403 67
<< pdiff >>
rect 35 477 123 497
rect 35 309 43 477
rect 77 309 123 477
rect 35 297 123 309
rect 153 477 219 497
rect 153 315 169 477
rect 203 315 219 477
rect 153 297 219 315
rect 249 485 315 497
rect 249 315 265 485
rect 299 315 315 485
rect 249 297 315 315
rect 345 477 403 497
rect 345 315 361 477
rect 395 315 403 477
rect 345 297 403 315
<< ndiffc >>
rect 43 67 77 145
rect 169 59 203 145
rect 361 67 395 145
<< pdiffc >>
rect 43 309 77 477
rect 169 315 203 477
rect 265 315 299 485
rect 361 315 395 477
<< poly >>
rect 123 497 153 523
rect 219 497 249 523
rect 315 497 345 523
rect 123 265 153 297
rect 219 265 249 297
rect 315 265 345 297
rect 111 249 165 265
rect 111 215 121 249
rect 155 215 165 249
rect 111 199 165 215
rect 207 249 261 265
rect 207 215 217 249
rect 251 215 261 249
rect 207 199 261 215
rect 303 249 357 265
rect 303 215 313 249
rect 347 215 357 249
rect 303 199 357 215
rect 123 157 153 199
rect 219 157 249 199
rect 315 157 345 199
rect 123 21 153 47
rect 219 21 249 47
rect 315 21 345 47
<< polycont >>
rect 121 215 155 249
rect 217 215 251 249
rect 313 215 347 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 43 477 77 493
rect 43 249 77 309
rect 169 477 203 493
rect 265 485 299 527
rect 265 299 299 315
rect 361 477 395 493
rect 25 215 77 249
rect 43 145 77 215
rect 111 249 169 265
rect 111 215 121 249
rect 155 215 169 249
rect 111 199 169 215
rect 203 249 265 265
rect 203 215 217 249
rect 251 215 265 249
rect 203 199 265 215
rect 299 249 361 265
rect 299 215 313 249
rect 347 215 361 249
rect 299 199 361 215
rect 43 51 77 67
rect 169 145 203 161
rect 169 17 203 59
rect 361 145 395 161
rect 361 51 395 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 169 315 203 333
rect 169 299 203 315
rect 361 315 395 333
rect 361 299 395 315
rect 43 82 77 116
rect 361 82 395 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 157 333 407 339
rect 157 299 169 333
rect 203 299 361 333
rect 395 299 407 333
rect 157 293 407 299
rect 31 116 407 122
rect 31 82 43 116
rect 77 82 361 116
rect 395 82 407 116
rect 31 76 407 82
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 313 215 347 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 217 215 251 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 121 215 155 249 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 43 215 77 249 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 460 261
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_STDCELL 0 0 460 544
<< end >>
