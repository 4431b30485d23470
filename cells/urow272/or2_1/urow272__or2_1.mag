magic
tech sky130A
magscale 1 2
timestamp 1797441102
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 117 297 147 497
rect 213 297 243 497
rect 435 297 465 497
<< nmoslvt >>
rect 117 47 147 177
rect 213 47 243 177
rect 435 47 465 177
<< ndiff >>
rect 59 149 117 177
rect 59 67 67 149
rect 101 67 117 149
rect 59 47 117 67
rect 147 149 213 177
rect 147 59 163 149
rect 197 59 213 149
rect 147 47 213 59
rect 243 165 321 177
rect 243 67 279 165
rect 313 67 321 165
rect 243 47 321 67
rect 375 165 435 177
rect 375 59 387 165
rect 421 59 435 165
rect 375 47 435 59
rect 465 165 525 177
rect 465 67 479 165
rect 513 67 525 165
rect 465 47 525 67
<< pdiff >>
rect 59 485 117 497
rect 59 315 67 485
rect 101 315 117 485
rect 59 297 117 315
rect 147 297 213 497
rect 243 477 321 497
rect 243 309 279 477
rect 313 309 321 477
rect 243 297 321 309
rect 375 485 435 497
rect 375 309 387 485
rect 421 309 435 485
rect 375 297 435 309
rect 465 477 525 497
rect 465 309 479 477
rect 513 309 525 477
rect 465 297 525 309
<< ndiffc >>
rect 67 67 101 149
rect 163 59 197 149
rect 279 67 313 165
rect 387 59 421 165
rect 479 67 513 165
<< pdiffc >>
rect 67 315 101 485
rect 279 309 313 477
rect 387 309 421 485
rect 479 309 513 477
<< poly >>
rect 117 497 147 523
rect 213 497 243 523
rect 435 497 465 523
rect 117 265 147 297
rect 213 265 243 297
rect 105 249 159 265
rect 105 215 115 249
rect 149 215 159 249
rect 105 199 159 215
rect 201 249 255 265
rect 435 259 465 297
rect 201 215 211 249
rect 245 215 255 249
rect 201 199 255 215
rect 371 249 465 259
rect 371 215 387 249
rect 421 215 465 249
rect 371 205 465 215
rect 117 177 147 199
rect 213 177 243 199
rect 435 177 465 205
rect 117 21 147 47
rect 213 21 243 47
rect 435 21 465 47
<< polycont >>
rect 115 215 149 249
rect 211 215 245 249
rect 387 215 421 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 67 485 101 527
rect 67 299 101 315
rect 279 477 313 493
rect 101 249 163 265
rect 101 215 115 249
rect 149 215 163 249
rect 101 199 163 215
rect 197 249 245 265
rect 197 215 211 249
rect 197 199 245 215
rect 279 249 313 309
rect 387 485 421 527
rect 387 293 421 309
rect 479 477 513 493
rect 479 249 513 309
rect 279 215 387 249
rect 421 215 438 249
rect 479 215 531 249
rect 279 165 313 215
rect 67 149 101 165
rect 67 51 101 67
rect 163 149 197 165
rect 163 17 197 59
rect 279 51 313 67
rect 387 165 421 181
rect 387 17 421 59
rect 479 165 513 215
rect 479 51 513 67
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
rect 67 82 101 116
rect 279 82 313 116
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
rect 55 116 325 122
rect 55 82 67 116
rect 101 82 279 116
rect 313 82 325 116
rect 55 76 325 82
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
flabel locali 115 215 149 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 211 215 245 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 479 215 513 249 0 FreeSans 320 0 0 0 X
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
