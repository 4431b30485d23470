magic
tech sky130A
magscale 1 2
timestamp 1797439972
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 101 297 131 497
rect 197 297 227 497
rect 419 297 449 497
<< nmoslvt >>
rect 101 47 131 177
rect 197 47 227 177
rect 419 47 449 177
<< ndiff >>
rect 43 149 101 177
rect 43 67 51 149
rect 85 67 101 149
rect 43 47 101 67
rect 131 149 197 177
rect 131 59 147 149
rect 181 59 197 149
rect 131 47 197 59
rect 227 165 305 177
rect 227 67 263 165
rect 297 67 305 165
rect 227 47 305 67
rect 359 165 419 177
rect 359 59 371 165
rect 405 59 419 165
rect 359 47 419 59
rect 449 165 509 177
rect 449 67 463 165
rect 497 67 509 165
rect 449 47 509 67
<< pdiff >>
rect 43 485 101 497
rect 43 315 51 485
rect 85 315 101 485
rect 43 297 101 315
rect 131 297 197 497
rect 227 477 305 497
rect 227 309 263 477
rect 297 309 305 477
rect 227 297 305 309
rect 359 485 419 497
rect 359 309 371 485
rect 405 309 419 485
rect 359 297 419 309
rect 449 477 509 497
rect 449 309 463 477
rect 497 309 509 477
rect 449 297 509 309
<< ndiffc >>
rect 51 67 85 149
rect 147 59 181 149
rect 263 67 297 165
rect 371 59 405 165
rect 463 67 497 165
<< pdiffc >>
rect 51 315 85 485
rect 263 309 297 477
rect 371 309 405 485
rect 463 309 497 477
<< poly >>
rect 101 497 131 523
rect 197 497 227 523
rect 419 497 449 523
rect 101 265 131 297
rect 197 265 227 297
rect 89 249 143 265
rect 89 215 99 249
rect 133 215 143 249
rect 89 199 143 215
rect 185 249 239 265
rect 419 259 449 297
rect 185 215 195 249
rect 229 215 239 249
rect 185 199 239 215
rect 355 249 449 259
rect 355 215 371 249
rect 405 215 449 249
rect 355 205 449 215
rect 101 177 131 199
rect 197 177 227 199
rect 419 177 449 205
rect 101 21 131 47
rect 197 21 227 47
rect 419 21 449 47
<< polycont >>
rect 99 215 133 249
rect 195 215 229 249
rect 371 215 405 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 51 485 85 527
rect 51 299 85 315
rect 263 477 297 493
rect 99 249 133 265
rect 99 199 133 215
rect 195 249 229 265
rect 195 199 229 215
rect 263 249 297 309
rect 371 485 405 527
rect 371 293 405 309
rect 463 477 497 493
rect 263 215 371 249
rect 405 215 422 249
rect 263 165 297 215
rect 51 149 85 165
rect 51 51 85 67
rect 147 149 181 165
rect 147 17 181 59
rect 263 51 297 67
rect 371 165 405 181
rect 371 17 405 59
rect 463 165 497 309
rect 463 51 497 67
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
rect 51 82 85 116
rect 263 82 297 116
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
rect 39 116 309 122
rect 39 82 51 116
rect 85 82 263 116
rect 297 82 309 116
rect 39 76 309 82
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
flabel locali 99 215 133 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 195 215 229 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 463 215 497 249 0 FreeSans 320 0 0 0 X
port 7 nsew signal output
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
