magic
tech sky130A
magscale 1 2
timestamp 1797444389
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 261
<< pmos >>
rect 113 297 143 497
rect 317 297 347 497
<< nmoslvt >>
rect 113 47 143 131
rect 317 47 347 177
<< ndiff >>
rect 257 165 317 177
rect 53 119 113 131
rect 53 59 65 119
rect 99 59 113 119
rect 53 47 113 59
rect 143 119 203 131
rect 143 67 157 119
rect 191 67 203 119
rect 143 47 203 67
rect 257 59 269 165
rect 303 59 317 165
rect 257 47 317 59
rect 347 165 407 177
rect 347 67 361 165
rect 395 67 407 165
rect 347 47 407 67
<< pdiff >>
rect 53 485 113 497
rect 53 309 65 485
rect 99 309 113 485
rect 53 297 113 309
rect 143 477 203 497
rect 143 309 157 477
rect 191 309 203 477
rect 143 297 203 309
rect 257 485 317 497
rect 257 309 269 485
rect 303 309 317 485
rect 257 297 317 309
rect 347 477 407 497
rect 347 309 361 477
rect 395 309 407 477
rect 347 297 407 309
<< ndiffc >>
rect 65 59 99 119
rect 157 67 191 119
rect 269 59 303 165
rect 361 67 395 165
<< pdiffc >>
rect 65 309 99 485
rect 157 309 191 477
rect 269 309 303 485
rect 361 309 395 477
<< poly >>
rect 113 497 143 523
rect 317 497 347 523
rect 113 259 143 297
rect 317 259 347 297
rect 49 249 143 259
rect 49 215 65 249
rect 99 215 143 249
rect 49 205 143 215
rect 253 249 347 259
rect 253 215 269 249
rect 303 215 347 249
rect 253 205 347 215
rect 113 131 143 205
rect 317 177 347 205
rect 113 21 143 47
rect 317 21 347 47
<< polycont >>
rect 65 215 99 249
rect 269 215 303 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 65 485 99 527
rect 65 293 99 309
rect 157 477 191 493
rect 157 249 191 309
rect 269 485 303 527
rect 269 293 303 309
rect 361 477 395 493
rect 361 249 395 309
rect 48 215 65 249
rect 99 215 116 249
rect 157 215 269 249
rect 303 215 320 249
rect 361 215 443 249
rect 65 119 99 135
rect 65 17 99 59
rect 157 119 191 215
rect 157 51 191 67
rect 269 165 303 181
rect 269 17 303 59
rect 361 165 395 215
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
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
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
flabel locali 361 215 395 249 0 FreeSans 320 0 0 0 X
port 6 nsew signal output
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
