magic
tech sky130A
magscale 1 2
timestamp 1797439511
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 261
<< pmos >>
rect 123 297 153 497
rect 215 297 245 497
<< nmoslvt >>
rect 123 47 153 177
rect 215 47 245 177
<< ndiff >>
rect 63 165 123 177
rect 63 59 75 165
rect 109 59 123 165
rect 63 47 123 59
rect 153 165 215 177
rect 153 67 167 165
rect 201 67 215 165
rect 153 47 215 67
rect 245 165 305 177
rect 245 59 259 165
rect 293 59 305 165
rect 245 47 305 59
<< pdiff >>
rect 63 485 123 497
rect 63 309 75 485
rect 109 309 123 485
rect 63 297 123 309
rect 153 477 215 497
rect 153 309 167 477
rect 201 309 215 477
rect 153 297 215 309
rect 245 485 305 497
rect 245 309 259 485
rect 293 309 305 485
rect 245 297 305 309
<< ndiffc >>
rect 75 59 109 165
rect 167 67 201 165
rect 259 59 293 165
<< pdiffc >>
rect 75 309 109 485
rect 167 309 201 477
rect 259 309 293 485
<< poly >>
rect 123 497 153 523
rect 215 497 245 523
rect 123 259 153 297
rect 215 259 245 297
rect 59 249 245 259
rect 59 215 75 249
rect 109 215 245 249
rect 59 205 245 215
rect 123 177 153 205
rect 215 177 245 205
rect 123 21 153 47
rect 215 21 245 47
<< polycont >>
rect 75 215 109 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 75 485 109 527
rect 75 293 109 309
rect 167 477 201 493
rect 58 215 75 249
rect 109 215 126 249
rect 75 165 109 181
rect 75 17 109 59
rect 167 165 201 309
rect 259 485 293 527
rect 259 293 293 309
rect 167 51 201 67
rect 259 165 293 181
rect 259 17 293 59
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
flabel locali 75 215 109 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 167 215 201 249 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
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
