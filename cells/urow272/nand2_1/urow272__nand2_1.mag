magic
tech sky130A
magscale 1 2
timestamp 1797439966
<< checkpaint >>
rect -1260 1842 1628 1852
rect -1298 -999 1666 1842
rect -1260 -1308 1628 -999
<< nwell >>
rect -38 261 406 582
<< pwell >>
rect 0 -17 368 261
<< pmos >>
rect 131 297 161 497
rect 227 297 257 497
<< nmoslvt >>
rect 131 47 161 177
rect 227 47 257 177
<< ndiff >>
rect 53 165 131 177
rect 53 67 61 165
rect 95 67 131 165
rect 53 47 131 67
rect 161 47 227 177
rect 257 149 315 177
rect 257 59 273 149
rect 307 59 315 149
rect 257 47 315 59
<< pdiff >>
rect 53 477 131 497
rect 53 309 61 477
rect 95 309 131 477
rect 53 297 131 309
rect 161 485 227 497
rect 161 315 177 485
rect 211 315 227 485
rect 161 297 227 315
rect 257 477 315 497
rect 257 315 273 477
rect 307 315 315 477
rect 257 297 315 315
<< ndiffc >>
rect 61 67 95 165
rect 273 59 307 149
<< pdiffc >>
rect 61 309 95 477
rect 177 315 211 485
rect 273 315 307 477
<< poly >>
rect 131 497 161 523
rect 227 497 257 523
rect 131 265 161 297
rect 227 265 257 297
rect 119 249 173 265
rect 119 215 129 249
rect 163 215 173 249
rect 119 199 173 215
rect 215 249 269 265
rect 215 215 225 249
rect 259 215 269 249
rect 215 199 269 215
rect 131 177 161 199
rect 227 177 257 199
rect 131 21 161 47
rect 227 21 257 47
<< polycont >>
rect 129 215 163 249
rect 225 215 259 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 368 561
rect 61 477 95 493
rect 177 485 211 527
rect 177 299 211 315
rect 273 477 307 493
rect 61 165 95 299
rect 129 249 163 265
rect 129 199 163 215
rect 225 249 259 265
rect 225 199 259 215
rect 61 51 95 67
rect 273 149 307 165
rect 273 17 307 59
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
rect 61 309 95 333
rect 61 299 95 309
rect 273 315 307 333
rect 273 299 307 315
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
rect 49 333 319 339
rect 49 299 61 333
rect 95 299 273 333
rect 307 299 319 333
rect 49 293 319 299
rect 0 17 368 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 368 17
rect 0 -48 368 -17
<< labels >>
flabel locali 129 215 163 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 225 215 259 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 61 215 95 249 0 FreeSans 320 0 0 0 Y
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
