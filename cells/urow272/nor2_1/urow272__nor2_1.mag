magic
tech sky130A
magscale 1 2
timestamp 1797439967
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 261
<< pmos >>
rect 111 297 141 497
rect 207 297 237 497
<< nmoslvt >>
rect 111 47 141 177
rect 207 47 237 177
<< ndiff >>
rect 53 149 111 177
rect 53 67 61 149
rect 95 67 111 149
rect 53 47 111 67
rect 141 149 207 177
rect 141 59 157 149
rect 191 59 207 149
rect 141 47 207 59
rect 237 165 315 177
rect 237 67 273 165
rect 307 67 315 165
rect 237 47 315 67
<< pdiff >>
rect 53 485 111 497
rect 53 315 61 485
rect 95 315 111 485
rect 53 297 111 315
rect 141 297 207 497
rect 237 477 315 497
rect 237 309 273 477
rect 307 309 315 477
rect 237 297 315 309
<< ndiffc >>
rect 61 67 95 149
rect 157 59 191 149
rect 273 67 307 165
<< pdiffc >>
rect 61 315 95 485
rect 273 309 307 477
<< poly >>
rect 111 497 141 523
rect 207 497 237 523
rect 111 265 141 297
rect 207 265 237 297
rect 99 249 153 265
rect 99 215 109 249
rect 143 215 153 249
rect 99 199 153 215
rect 195 249 249 265
rect 195 215 205 249
rect 239 215 249 249
rect 195 199 249 215
rect 111 177 141 199
rect 207 177 237 199
rect 111 21 141 47
rect 207 21 237 47
<< polycont >>
rect 109 215 143 249
rect 205 215 239 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 61 485 95 527
rect 61 299 95 315
rect 273 477 307 493
rect 109 249 143 265
rect 109 199 143 215
rect 205 249 239 265
rect 205 199 239 215
rect 273 165 307 309
rect 61 149 95 165
rect 61 51 95 67
rect 157 149 191 165
rect 157 17 191 59
rect 273 51 307 67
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
rect 61 82 95 116
rect 273 82 307 116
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
rect 49 116 319 122
rect 49 82 61 116
rect 95 82 273 116
rect 307 82 319 116
rect 49 76 319 82
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 109 215 143 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 205 215 239 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 273 215 307 249 0 FreeSans 320 0 0 0 Y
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
