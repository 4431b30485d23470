magic
tech sky130A
magscale 1 2
timestamp 1797443847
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
rect 219 297 249 497
<< nmoslvt >>
rect 123 47 153 157
rect 219 47 249 157
<< ndiff >>
rect 35 145 123 157
rect 35 67 43 145
rect 77 67 123 145
rect 35 47 123 67
rect 153 47 219 157
rect 249 145 307 157
rect 249 59 265 145
rect 299 59 307 145
rect 249 47 307 59
<< pdiff >>
rect 35 477 123 497
rect 35 309 43 477
rect 77 309 123 477
rect 35 297 123 309
rect 153 485 219 497
rect 153 315 169 485
rect 203 315 219 485
rect 153 297 219 315
rect 249 477 307 497
rect 249 315 265 477
rect 299 315 307 477
rect 249 297 307 315
<< ndiffc >>
rect 43 67 77 145
rect 265 59 299 145
<< pdiffc >>
rect 43 309 77 477
rect 169 315 203 485
rect 265 315 299 477
<< poly >>
rect 123 497 153 523
rect 219 497 249 523
rect 123 265 153 297
rect 219 265 249 297
rect 111 249 165 265
rect 111 215 121 249
rect 155 215 165 249
rect 111 199 165 215
rect 207 249 261 265
rect 207 215 217 249
rect 251 215 261 249
rect 207 199 261 215
rect 123 157 153 199
rect 219 157 249 199
rect 123 21 153 47
rect 219 21 249 47
<< polycont >>
rect 121 215 155 249
rect 217 215 251 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 43 477 77 493
rect 169 485 203 527
rect 169 299 203 315
rect 265 477 299 493
rect 43 249 77 299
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
rect 43 51 77 67
rect 265 145 299 161
rect 265 17 299 59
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
rect 43 309 77 333
rect 43 299 77 309
rect 265 315 299 333
rect 265 299 299 315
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
rect 31 333 311 339
rect 31 299 43 333
rect 77 299 265 333
rect 299 299 311 333
rect 31 293 311 299
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 121 215 155 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 217 215 251 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 43 215 77 249 0 FreeSans 320 0 0 0 Y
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
