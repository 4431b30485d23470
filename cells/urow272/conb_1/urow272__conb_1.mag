magic
tech sky130A
magscale 1 2
timestamp 1797388700
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 261
<< pmos >>
rect 189 369 219 497
<< nmoslvt >>
rect 97 47 127 131
<< ndiff >>
rect 37 119 97 131
rect 37 59 49 119
rect 83 59 97 119
rect 37 47 97 59
rect 127 119 187 131
rect 127 67 141 119
rect 175 67 187 119
rect 127 47 187 67
<< pdiff >>
rect 129 477 189 497
rect 129 381 141 477
rect 175 381 189 477
rect 129 369 189 381
rect 219 485 279 497
rect 219 381 233 485
rect 267 381 279 485
rect 219 369 279 381
<< ndiffc >>
rect 49 59 83 119
rect 141 67 175 119
<< pdiffc >>
rect 141 381 175 477
rect 233 381 267 485
<< poly >>
rect 189 497 219 523
rect 189 259 219 369
rect 33 249 127 259
rect 33 215 49 249
rect 83 215 127 249
rect 33 205 127 215
rect 189 249 283 259
rect 189 215 233 249
rect 267 215 283 249
rect 189 205 283 215
rect 97 131 127 205
rect 97 21 127 47
<< polycont >>
rect 49 215 83 249
rect 233 215 267 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 141 477 175 493
rect 141 327 175 381
rect 233 485 267 527
rect 233 365 267 381
rect 49 293 175 327
rect 49 249 83 293
rect 32 215 49 249
rect 83 215 100 249
rect 141 215 233 249
rect 267 215 284 249
rect 49 119 83 135
rect 49 17 83 59
rect 141 119 175 215
rect 141 51 175 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
<< metal1 >>
rect 0 561 368 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 0 496 368 527
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 141 403 175 437 0 FreeSans 320 0 0 0 HI
port 1 nsew signal output
flabel locali 141 83 175 117 0 FreeSans 320 0 0 0 LO
port 2 nsew signal output
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 368 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 368 261
string MASKHINTS_NSDM 0 -38 368 203
string MASKHINTS_PSDM 0 271 368 582
string MASKHINTS_STDCELL 0 0 368 544
<< end >>
