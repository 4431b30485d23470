magic
tech sky130A
magscale 1 2
timestamp 1797447164
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< pmos >>
rect 113 297 143 497
rect 209 297 239 497
rect 305 297 335 497
rect 401 297 431 497
rect 497 297 527 497
rect 593 297 623 497
<< nmoslvt >>
rect 113 47 143 131
rect 209 47 239 131
rect 305 47 335 131
rect 401 47 431 131
rect 497 47 527 131
rect 593 47 623 131
<< ndiff >>
rect 29 119 113 131
rect 29 67 37 119
rect 71 67 113 119
rect 29 47 113 67
rect 143 119 209 131
rect 143 59 159 119
rect 193 59 209 119
rect 143 47 209 59
rect 239 119 305 131
rect 239 67 255 119
rect 289 67 305 119
rect 239 47 305 67
rect 335 119 401 131
rect 335 59 351 119
rect 385 59 401 119
rect 335 47 401 59
rect 431 119 497 131
rect 431 67 447 119
rect 481 67 497 119
rect 431 47 497 67
rect 527 119 593 131
rect 527 59 543 119
rect 577 59 593 119
rect 527 47 593 59
rect 623 119 707 131
rect 623 67 665 119
rect 699 67 707 119
rect 623 47 707 67
<< pdiff >>
rect 29 477 113 497
rect 29 309 37 477
rect 71 309 113 477
rect 29 297 113 309
rect 143 297 209 497
rect 239 297 305 497
rect 335 485 401 497
rect 335 315 351 485
rect 385 315 401 485
rect 335 297 401 315
rect 431 297 497 497
rect 527 297 593 497
rect 623 477 707 497
rect 623 309 665 477
rect 699 309 707 477
rect 623 297 707 309
<< ndiffc >>
rect 37 67 71 119
rect 159 59 193 119
rect 255 67 289 119
rect 351 59 385 119
rect 447 67 481 119
rect 543 59 577 119
rect 665 67 699 119
<< pdiffc >>
rect 37 309 71 477
rect 351 315 385 485
rect 665 309 699 477
<< poly >>
rect 113 497 143 523
rect 209 497 239 523
rect 305 497 335 523
rect 401 497 431 523
rect 497 497 527 523
rect 593 497 623 523
rect 113 265 143 297
rect 209 265 239 297
rect 305 265 335 297
rect 401 265 431 297
rect 497 265 527 297
rect 593 265 623 297
rect 101 249 155 265
rect 101 215 111 249
rect 145 215 155 249
rect 101 199 155 215
rect 197 249 251 265
rect 197 215 207 249
rect 241 215 251 249
rect 197 199 251 215
rect 293 249 431 265
rect 293 215 303 249
rect 337 215 431 249
rect 293 199 431 215
rect 485 249 539 265
rect 485 215 495 249
rect 529 215 539 249
rect 485 199 539 215
rect 581 249 635 265
rect 581 215 591 249
rect 625 215 635 249
rect 581 199 635 215
rect 113 131 143 199
rect 209 131 239 199
rect 305 131 335 199
rect 401 131 431 199
rect 497 131 527 199
rect 593 131 623 199
rect 113 21 143 47
rect 209 21 239 47
rect 305 21 335 47
rect 401 21 431 47
rect 497 21 527 47
rect 593 21 623 47
<< polycont >>
rect 111 215 145 249
rect 207 215 241 249
rect 303 215 337 249
rect 495 215 529 249
rect 591 215 625 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 37 477 71 493
rect 37 119 71 309
rect 351 485 385 527
rect 351 299 385 315
rect 665 477 699 493
rect 105 215 111 265
rect 145 215 159 265
rect 105 199 159 215
rect 193 215 207 265
rect 241 215 255 265
rect 193 199 255 215
rect 289 249 351 265
rect 289 215 303 249
rect 337 215 351 249
rect 289 199 351 215
rect 481 215 495 265
rect 529 215 543 265
rect 481 199 543 215
rect 577 215 591 265
rect 625 215 631 265
rect 577 199 631 215
rect 665 249 699 309
rect 665 215 717 249
rect 37 51 71 67
rect 159 119 193 135
rect 159 17 193 59
rect 255 119 289 135
rect 255 51 289 67
rect 351 119 385 135
rect 351 17 385 59
rect 447 119 481 135
rect 447 51 481 67
rect 543 119 577 135
rect 543 17 577 59
rect 665 119 699 215
rect 665 51 699 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 111 249 145 265
rect 111 231 145 249
rect 207 249 241 265
rect 207 231 241 249
rect 495 249 529 265
rect 495 231 529 249
rect 591 249 625 265
rect 591 231 625 249
rect 37 82 71 116
rect 255 82 289 116
rect 447 82 481 116
rect 665 82 699 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 99 422 637 468
rect 105 265 151 422
rect 195 293 541 339
rect 105 231 111 265
rect 145 231 151 265
rect 105 219 151 231
rect 201 265 247 293
rect 201 231 207 265
rect 241 231 247 265
rect 201 219 247 231
rect 489 265 535 293
rect 489 231 495 265
rect 529 231 535 265
rect 489 219 535 231
rect 585 265 631 422
rect 585 231 591 265
rect 625 231 631 265
rect 585 219 631 231
rect 25 116 711 122
rect 25 82 37 116
rect 71 82 255 116
rect 289 82 447 116
rect 481 82 665 116
rect 699 82 711 116
rect 25 76 711 82
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
flabel locali 303 215 337 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel polycont 207 215 241 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel polycont 111 215 145 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 665 215 699 249 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 736 261
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_STDCELL 0 0 736 544
<< end >>
