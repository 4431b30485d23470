magic
tech sky130A
magscale 1 2
timestamp 1797443866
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
rect 311 297 341 497
rect 523 297 553 497
<< nmoslvt >>
rect 119 47 149 157
rect 215 47 245 157
rect 311 47 341 157
rect 523 47 553 177
<< ndiff >>
rect 463 165 523 177
rect 31 145 119 157
rect 31 67 39 145
rect 73 67 119 145
rect 31 47 119 67
rect 149 145 215 157
rect 149 67 165 145
rect 199 67 215 145
rect 149 47 215 67
rect 245 145 311 157
rect 245 59 261 145
rect 295 59 311 145
rect 245 47 311 59
rect 341 145 399 157
rect 341 67 357 145
rect 391 67 399 145
rect 341 47 399 67
rect 463 59 475 165
rect 509 59 523 165
rect 463 47 523 59
rect 553 165 613 177
rect 553 67 567 165
rect 601 67 613 165
rect 553 47 613 67
<< pdiff >>
rect 31 477 119 497
rect 31 315 39 477
rect 73 315 119 477
rect 31 297 119 315
rect 149 485 215 497
rect 149 315 165 485
rect 199 315 215 485
rect 149 297 215 315
rect 245 297 311 497
rect 341 477 399 497
rect 341 315 357 477
rect 391 315 399 477
rect 341 297 399 315
rect 463 485 523 497
rect 463 309 475 485
rect 509 309 523 485
rect 463 297 523 309
rect 553 477 613 497
rect 553 309 567 477
rect 601 309 613 477
rect 553 297 613 309
<< ndiffc >>
rect 39 67 73 145
rect 165 67 199 145
rect 261 59 295 145
rect 357 67 391 145
rect 475 59 509 165
rect 567 67 601 165
<< pdiffc >>
rect 39 315 73 477
rect 165 315 199 485
rect 357 315 391 477
rect 475 309 509 485
rect 567 309 601 477
<< poly >>
rect 119 497 149 523
rect 215 497 245 523
rect 311 497 341 523
rect 523 497 553 523
rect 119 265 149 297
rect 215 265 245 297
rect 311 265 341 297
rect 107 249 161 265
rect 107 215 117 249
rect 151 215 161 249
rect 107 199 161 215
rect 203 249 257 265
rect 203 215 213 249
rect 247 215 257 249
rect 203 199 257 215
rect 299 249 353 265
rect 523 259 553 297
rect 299 215 309 249
rect 343 215 353 249
rect 299 199 353 215
rect 459 249 553 259
rect 459 215 475 249
rect 509 215 553 249
rect 459 205 553 215
rect 119 157 149 199
rect 215 157 245 199
rect 311 157 341 199
rect 523 177 553 205
rect 119 21 149 47
rect 215 21 245 47
rect 311 21 341 47
rect 523 21 553 47
<< polycont >>
rect 117 215 151 249
rect 213 215 247 249
rect 309 215 343 249
rect 475 215 509 249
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
rect 165 485 199 527
rect 165 299 199 315
rect 357 477 391 493
rect 475 485 509 527
rect 475 293 509 309
rect 567 477 601 493
rect 103 249 165 265
rect 103 215 117 249
rect 151 215 165 249
rect 103 199 165 215
rect 199 249 261 265
rect 199 215 213 249
rect 247 215 261 249
rect 199 199 261 215
rect 295 249 357 265
rect 567 249 601 309
rect 295 215 309 249
rect 343 215 357 249
rect 458 215 475 249
rect 509 215 526 249
rect 567 215 619 249
rect 295 199 357 215
rect 475 165 509 181
rect 39 51 73 67
rect 165 145 199 161
rect 165 51 199 67
rect 261 145 295 161
rect 261 17 295 59
rect 357 145 391 161
rect 357 51 391 67
rect 475 17 509 59
rect 567 165 601 215
rect 567 51 601 67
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
rect 357 315 391 333
rect 357 299 391 315
rect 475 215 509 249
rect 39 145 73 161
rect 39 127 73 145
rect 165 82 199 116
rect 357 82 391 116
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
rect 27 333 521 339
rect 27 299 39 333
rect 73 299 357 333
rect 391 299 521 333
rect 27 293 521 299
rect 33 161 79 293
rect 469 249 515 293
rect 469 215 475 249
rect 509 215 515 249
rect 469 203 515 215
rect 33 127 39 161
rect 73 127 79 161
rect 33 115 79 127
rect 153 116 403 122
rect 153 82 165 116
rect 199 82 357 116
rect 391 82 403 116
rect 153 76 403 82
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
flabel locali 213 215 247 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 309 215 343 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 117 215 151 249 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 567 215 601 249 0 FreeSans 320 0 0 0 X
port 8 nsew signal output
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
