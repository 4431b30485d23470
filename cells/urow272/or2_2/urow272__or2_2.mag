magic
tech sky130A
magscale 1 2
timestamp 1797442015
<< checkpaint >>
rect -1260 1842 1904 1852
rect -1298 -999 1942 1842
rect -1260 -1308 1904 -999
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 261
<< pmos >>
rect 119 297 149 497
rect 215 297 245 497
rect 431 297 461 497
rect 523 297 553 497
<< nmoslvt >>
rect 119 47 149 177
rect 215 47 245 177
rect 431 47 461 177
rect 523 47 553 177
<< ndiff >>
rect 31 149 119 177
rect 31 67 39 149
rect 73 67 119 149
rect 31 47 119 67
rect 149 149 215 177
rect 149 59 165 149
rect 199 59 215 149
rect 149 47 215 59
rect 245 149 303 177
rect 245 67 261 149
rect 295 67 303 149
rect 245 47 303 67
rect 371 165 431 177
rect 371 59 383 165
rect 417 59 431 165
rect 371 47 431 59
rect 461 165 523 177
rect 461 67 475 165
rect 509 67 523 165
rect 461 47 523 67
rect 553 165 613 177
rect 553 59 567 165
rect 601 59 613 165
rect 553 47 613 59
<< pdiff >>
rect 31 477 119 497
rect 31 315 39 477
rect 73 315 119 477
rect 31 297 119 315
rect 149 297 215 497
rect 245 485 303 497
rect 245 315 261 485
rect 295 315 303 485
rect 245 297 303 315
rect 371 485 431 497
rect 371 309 383 485
rect 417 309 431 485
rect 371 297 431 309
rect 461 477 523 497
rect 461 309 475 477
rect 509 309 523 477
rect 461 297 523 309
rect 553 485 613 497
rect 553 309 567 485
rect 601 309 613 485
rect 553 297 613 309
<< ndiffc >>
rect 39 67 73 149
rect 165 59 199 149
rect 261 67 295 149
rect 383 59 417 165
rect 475 67 509 165
rect 567 59 601 165
<< pdiffc >>
rect 39 315 73 477
rect 261 315 295 485
rect 383 309 417 485
rect 475 309 509 477
rect 567 309 601 485
<< poly >>
rect 119 497 149 523
rect 215 497 245 523
rect 431 497 461 523
rect 523 497 553 523
rect 119 265 149 297
rect 215 265 245 297
rect 107 249 161 265
rect 107 215 117 249
rect 151 215 161 249
rect 107 199 161 215
rect 203 249 257 265
rect 431 259 461 297
rect 523 259 553 297
rect 203 215 213 249
rect 247 215 257 249
rect 203 199 257 215
rect 367 249 553 259
rect 367 215 383 249
rect 417 215 553 249
rect 367 205 553 215
rect 119 177 149 199
rect 215 177 245 199
rect 431 177 461 205
rect 523 177 553 205
rect 119 21 149 47
rect 215 21 245 47
rect 431 21 461 47
rect 523 21 553 47
<< polycont >>
rect 117 215 151 249
rect 213 215 247 249
rect 383 215 417 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 39 477 73 493
rect 261 485 295 527
rect 261 299 295 315
rect 383 485 417 527
rect 383 293 417 309
rect 475 477 509 493
rect 103 249 165 265
rect 103 215 117 249
rect 151 215 165 249
rect 103 199 165 215
rect 199 249 261 265
rect 475 249 509 309
rect 567 485 601 527
rect 567 293 601 309
rect 199 215 213 249
rect 247 215 261 249
rect 366 215 383 249
rect 417 215 434 249
rect 475 215 527 249
rect 199 199 261 215
rect 383 165 417 181
rect 39 149 73 165
rect 39 51 73 67
rect 165 149 199 165
rect 165 17 199 59
rect 261 149 295 165
rect 261 51 295 67
rect 383 17 417 59
rect 475 165 509 215
rect 475 51 509 67
rect 567 165 601 181
rect 567 17 601 59
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 39 315 73 333
rect 39 299 73 315
rect 383 215 417 249
rect 39 82 73 116
rect 261 82 295 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 33 333 79 345
rect 33 299 39 333
rect 73 299 79 333
rect 33 122 79 299
rect 377 249 423 261
rect 377 215 383 249
rect 417 215 423 249
rect 377 122 423 215
rect 27 116 429 122
rect 27 82 39 116
rect 73 82 261 116
rect 295 82 429 116
rect 27 76 429 82
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
flabel locali 213 215 247 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 117 215 151 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 475 215 509 249 0 FreeSans 320 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 644 261
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_STDCELL 0 0 644 544
<< end >>
