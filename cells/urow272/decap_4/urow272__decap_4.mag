magic
tech sky130A
magscale 1 2
timestamp 1797440257
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 261
<< pmos >>
rect 97 297 127 497
rect 189 297 279 497
<< nmoslvt >>
rect 97 47 127 177
<< ndiff >>
rect 37 165 97 177
rect 37 59 49 165
rect 83 59 97 165
rect 37 47 97 59
rect 127 165 187 177
rect 127 67 141 165
rect 175 67 187 165
rect 127 47 187 67
<< pdiff >>
rect 37 477 97 497
rect 37 309 49 477
rect 83 309 97 477
rect 37 297 97 309
rect 127 485 189 497
rect 127 309 141 485
rect 175 309 189 485
rect 127 297 189 309
rect 279 477 339 497
rect 279 309 293 477
rect 327 309 339 477
rect 279 297 339 309
<< ndiffc >>
rect 49 59 83 165
rect 141 67 175 165
<< pdiffc >>
rect 49 309 83 477
rect 141 309 175 485
rect 293 309 327 477
<< poly >>
rect 97 497 127 523
rect 189 497 279 523
rect 97 259 127 297
rect 33 249 127 259
rect 33 215 49 249
rect 83 215 127 249
rect 33 205 127 215
rect 189 259 279 297
rect 189 249 343 259
rect 189 215 293 249
rect 327 215 343 249
rect 189 205 343 215
rect 97 177 127 205
rect 97 21 127 47
<< polycont >>
rect 49 215 83 249
rect 293 215 327 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 49 477 83 493
rect 49 249 83 309
rect 141 485 175 527
rect 141 293 175 309
rect 293 477 327 493
rect 293 293 327 309
rect 32 215 49 249
rect 83 215 100 249
rect 141 215 293 249
rect 327 215 344 249
rect 49 165 83 181
rect 49 17 83 59
rect 141 165 175 215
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
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional abutment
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
