magic
tech sky130A
magscale 1 2
timestamp 1797441104
<< checkpaint >>
rect -1260 1842 1812 1852
rect -1298 -999 1850 1842
rect -1260 -1308 1812 -999
<< nwell >>
rect -38 261 590 582
<< pwell >>
rect 0 -17 552 261
<< pmos >>
rect 113 297 143 497
rect 209 297 239 497
rect 305 297 335 497
rect 401 297 431 497
<< nmoslvt >>
rect 113 47 143 177
rect 209 47 239 177
rect 305 47 335 177
rect 401 47 431 177
<< ndiff >>
rect 55 149 113 177
rect 55 67 63 149
rect 97 67 113 149
rect 55 47 113 67
rect 143 149 209 177
rect 143 59 159 149
rect 193 59 209 149
rect 143 47 209 59
rect 239 149 305 177
rect 239 67 255 149
rect 289 67 305 149
rect 239 47 305 67
rect 335 149 401 177
rect 335 59 351 149
rect 385 59 401 149
rect 335 47 401 59
rect 431 165 519 177
rect 431 67 477 165
rect 511 67 519 165
rect 431 47 519 67
<< pdiff >>
rect 55 485 113 497
rect 55 315 63 485
rect 97 315 113 485
rect 55 297 113 315
rect 143 297 209 497
rect 239 297 305 497
rect 335 297 401 497
rect 431 477 519 497
rect 431 309 477 477
rect 511 309 519 477
rect 431 297 519 309
<< ndiffc >>
rect 63 67 97 149
rect 159 59 193 149
rect 255 67 289 149
rect 351 59 385 149
rect 477 67 511 165
<< pdiffc >>
rect 63 315 97 485
rect 477 309 511 477
<< poly >>
rect 113 497 143 523
rect 209 497 239 523
rect 305 497 335 523
rect 401 497 431 523
rect 113 265 143 297
rect 209 265 239 297
rect 305 265 335 297
rect 401 265 431 297
rect 101 249 155 265
rect 101 215 111 249
rect 145 215 155 249
rect 101 199 155 215
rect 197 249 251 265
rect 197 215 207 249
rect 241 215 251 249
rect 197 199 251 215
rect 293 249 347 265
rect 293 215 303 249
rect 337 215 347 249
rect 293 199 347 215
rect 389 249 443 265
rect 389 215 399 249
rect 433 215 443 249
rect 389 199 443 215
rect 113 177 143 199
rect 209 177 239 199
rect 305 177 335 199
rect 401 177 431 199
rect 113 21 143 47
rect 209 21 239 47
rect 305 21 335 47
rect 401 21 431 47
<< polycont >>
rect 111 215 145 249
rect 207 215 241 249
rect 303 215 337 249
rect 399 215 433 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 552 561
rect 63 485 97 527
rect 63 299 97 315
rect 477 477 511 493
rect 97 249 159 265
rect 97 215 111 249
rect 145 215 159 249
rect 97 199 159 215
rect 193 249 255 265
rect 193 215 207 249
rect 241 215 255 249
rect 193 199 255 215
rect 289 249 351 265
rect 289 215 303 249
rect 337 215 351 249
rect 289 199 351 215
rect 385 249 443 265
rect 385 215 399 249
rect 433 215 443 249
rect 385 199 443 215
rect 477 249 511 309
rect 477 215 529 249
rect 477 165 511 215
rect 63 149 97 165
rect 63 51 97 67
rect 159 149 193 165
rect 159 17 193 59
rect 255 149 289 165
rect 255 51 289 67
rect 351 149 385 165
rect 351 17 385 59
rect 477 51 511 67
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
rect 63 82 97 116
rect 255 82 289 116
rect 477 82 511 116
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
rect 51 116 523 122
rect 51 82 63 116
rect 97 82 255 116
rect 289 82 477 116
rect 511 82 523 116
rect 51 76 523 82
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
flabel locali 111 215 145 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 207 215 241 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 303 215 337 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel locali 399 215 433 249 0 FreeSans 320 0 0 0 D
port 4 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali 477 215 511 249 0 FreeSans 320 0 0 0 Y
port 9 nsew signal output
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
