magic
tech sky130A
magscale 1 2
timestamp 1797441109
<< checkpaint >>
rect -1260 1842 1904 1852
rect -1298 -999 1942 1842
rect -1260 -1308 1904 -999
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 261
<< pmos >>
rect 113 297 143 497
rect 209 297 239 497
rect 305 297 335 497
rect 527 297 557 497
<< nmoslvt >>
rect 113 47 143 177
rect 209 47 239 177
rect 305 47 335 177
rect 527 47 557 177
<< ndiff >>
rect 55 149 113 177
rect 55 67 63 149
rect 97 67 113 149
rect 55 47 113 67
rect 143 47 209 177
rect 239 149 305 177
rect 239 59 255 149
rect 289 59 305 149
rect 239 47 305 59
rect 335 165 413 177
rect 335 67 371 165
rect 405 67 413 165
rect 335 47 413 67
rect 467 165 527 177
rect 467 59 479 165
rect 513 59 527 165
rect 467 47 527 59
rect 557 165 617 177
rect 557 67 571 165
rect 605 67 617 165
rect 557 47 617 67
<< pdiff >>
rect 55 477 113 497
rect 55 315 63 477
rect 97 315 113 477
rect 55 297 113 315
rect 143 485 209 497
rect 143 315 159 485
rect 193 315 209 485
rect 143 297 209 315
rect 239 477 305 497
rect 239 315 255 477
rect 289 315 305 477
rect 239 297 305 315
rect 335 477 413 497
rect 335 309 371 477
rect 405 309 413 477
rect 335 297 413 309
rect 467 485 527 497
rect 467 309 479 485
rect 513 309 527 485
rect 467 297 527 309
rect 557 477 617 497
rect 557 309 571 477
rect 605 309 617 477
rect 557 297 617 309
<< ndiffc >>
rect 63 67 97 149
rect 255 59 289 149
rect 371 67 405 165
rect 479 59 513 165
rect 571 67 605 165
<< pdiffc >>
rect 63 315 97 477
rect 159 315 193 485
rect 255 315 289 477
rect 371 309 405 477
rect 479 309 513 485
rect 571 309 605 477
<< poly >>
rect 113 497 143 523
rect 209 497 239 523
rect 305 497 335 523
rect 527 497 557 523
rect 113 265 143 297
rect 209 265 239 297
rect 305 265 335 297
rect 101 249 155 265
rect 101 215 111 249
rect 145 215 155 249
rect 101 199 155 215
rect 197 249 251 265
rect 197 215 207 249
rect 241 215 251 249
rect 197 199 251 215
rect 293 249 347 265
rect 527 259 557 297
rect 293 215 303 249
rect 337 215 347 249
rect 293 199 347 215
rect 463 249 557 259
rect 463 215 479 249
rect 513 215 557 249
rect 463 205 557 215
rect 113 177 143 199
rect 209 177 239 199
rect 305 177 335 199
rect 527 177 557 205
rect 113 21 143 47
rect 209 21 239 47
rect 305 21 335 47
rect 527 21 557 47
<< polycont >>
rect 111 215 145 249
rect 207 215 241 249
rect 303 215 337 249
rect 479 215 513 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 63 477 97 493
rect 159 485 193 527
rect 159 299 193 315
rect 255 477 289 493
rect 371 477 405 493
rect 97 249 159 265
rect 97 215 111 249
rect 145 215 159 249
rect 97 199 159 215
rect 193 249 255 265
rect 193 215 207 249
rect 241 215 255 249
rect 193 199 255 215
rect 289 249 337 265
rect 289 215 303 249
rect 289 199 337 215
rect 371 249 405 309
rect 479 485 513 527
rect 479 293 513 309
rect 571 477 605 493
rect 571 249 605 309
rect 371 215 479 249
rect 513 215 530 249
rect 571 215 623 249
rect 371 165 405 215
rect 63 149 97 165
rect 63 51 97 67
rect 255 149 289 165
rect 255 17 289 59
rect 371 51 405 67
rect 479 165 513 181
rect 479 17 513 59
rect 571 165 605 215
rect 571 51 605 67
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
rect 63 315 97 333
rect 63 299 97 315
rect 255 315 289 333
rect 255 299 289 315
rect 63 82 97 116
rect 371 82 405 116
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
rect 51 333 301 339
rect 51 299 63 333
rect 97 299 255 333
rect 289 299 301 333
rect 51 293 301 299
rect 51 116 417 122
rect 51 82 63 116
rect 97 82 371 116
rect 405 82 417 116
rect 51 76 417 82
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
flabel locali 111 215 145 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 207 215 241 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 303 215 337 249 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 571 215 605 249 0 FreeSans 320 0 0 0 X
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
