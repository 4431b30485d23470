magic
tech sky130A
magscale 1 2
timestamp 1797441093
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 261
<< pmos >>
rect 119 297 149 497
rect 215 297 245 497
<< nmoslvt >>
rect 119 47 149 177
rect 215 47 245 177
<< ndiff >>
rect 61 149 119 177
rect 61 67 69 149
rect 103 67 119 149
rect 61 47 119 67
rect 149 149 215 177
rect 149 59 165 149
rect 199 59 215 149
rect 149 47 215 59
rect 245 165 333 177
rect 245 67 291 165
rect 325 67 333 165
rect 245 47 333 67
<< pdiff >>
rect 61 485 119 497
rect 61 315 69 485
rect 103 315 119 485
rect 61 297 119 315
rect 149 297 215 497
rect 245 477 333 497
rect 245 309 291 477
rect 325 309 333 477
rect 245 297 333 309
<< ndiffc >>
rect 69 67 103 149
rect 165 59 199 149
rect 291 67 325 165
<< pdiffc >>
rect 69 315 103 485
rect 291 309 325 477
<< poly >>
rect 119 497 149 523
rect 215 497 245 523
rect 119 265 149 297
rect 215 265 245 297
rect 107 249 161 265
rect 107 215 117 249
rect 151 215 161 249
rect 107 199 161 215
rect 203 249 257 265
rect 203 215 213 249
rect 247 215 257 249
rect 203 199 257 215
rect 119 177 149 199
rect 215 177 245 199
rect 119 21 149 47
rect 215 21 245 47
<< polycont >>
rect 117 215 151 249
rect 213 215 247 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 69 485 103 527
rect 69 299 103 315
rect 291 477 325 493
rect 103 249 165 265
rect 103 215 117 249
rect 151 215 165 249
rect 103 199 165 215
rect 199 249 257 265
rect 199 215 213 249
rect 247 215 257 249
rect 199 199 257 215
rect 291 249 325 309
rect 291 215 343 249
rect 291 165 325 215
rect 69 149 103 165
rect 69 51 103 67
rect 165 149 199 165
rect 165 17 199 59
rect 291 51 325 67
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
rect 69 82 103 116
rect 291 82 325 116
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
rect 57 116 337 122
rect 57 82 69 116
rect 103 82 291 116
rect 325 82 337 116
rect 57 76 337 82
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 117 215 151 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 213 215 247 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 291 215 325 249 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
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
