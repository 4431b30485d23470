magic
tech sky130A
magscale 1 2
timestamp 1797443870
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< pmos >>
rect 119 297 149 497
rect 215 297 245 497
rect 311 297 341 497
rect 407 297 437 497
rect 615 297 645 497
<< nmoslvt >>
rect 119 47 149 131
rect 215 47 245 131
rect 311 47 341 131
rect 407 47 437 131
rect 615 47 645 177
<< ndiff >>
rect 555 165 615 177
rect 31 119 119 131
rect 31 67 39 119
rect 73 67 119 119
rect 31 47 119 67
rect 149 119 215 131
rect 149 59 165 119
rect 199 59 215 119
rect 149 47 215 59
rect 245 119 311 131
rect 245 67 261 119
rect 295 67 311 119
rect 245 47 311 67
rect 341 119 407 131
rect 341 59 357 119
rect 391 59 407 119
rect 341 47 407 59
rect 437 119 495 131
rect 437 67 453 119
rect 487 67 495 119
rect 437 47 495 67
rect 555 59 567 165
rect 601 59 615 165
rect 555 47 615 59
rect 645 165 705 177
rect 645 67 659 165
rect 693 67 705 165
rect 645 47 705 67
<< pdiff >>
rect 31 477 119 497
rect 31 315 39 477
rect 73 315 119 477
rect 31 297 119 315
rect 149 297 215 497
rect 245 297 311 497
rect 341 297 407 497
rect 437 485 495 497
rect 437 315 453 485
rect 487 315 495 485
rect 437 297 495 315
rect 555 485 615 497
rect 555 309 567 485
rect 601 309 615 485
rect 555 297 615 309
rect 645 477 705 497
rect 645 309 659 477
rect 693 309 705 477
rect 645 297 705 309
<< ndiffc >>
rect 39 67 73 119
rect 165 59 199 119
rect 261 67 295 119
rect 357 59 391 119
rect 453 67 487 119
rect 567 59 601 165
rect 659 67 693 165
<< pdiffc >>
rect 39 315 73 477
rect 453 315 487 485
rect 567 309 601 485
rect 659 309 693 477
<< poly >>
rect 119 497 149 523
rect 215 497 245 523
rect 311 497 341 523
rect 407 497 437 523
rect 615 497 645 523
rect 119 265 149 297
rect 215 265 245 297
rect 311 265 341 297
rect 407 265 437 297
rect 107 249 161 265
rect 107 215 117 249
rect 151 215 161 249
rect 107 199 161 215
rect 203 249 257 265
rect 203 215 213 249
rect 247 215 257 249
rect 203 199 257 215
rect 299 249 353 265
rect 299 215 309 249
rect 343 215 353 249
rect 299 199 353 215
rect 395 249 449 265
rect 615 259 645 297
rect 395 215 405 249
rect 439 215 449 249
rect 395 199 449 215
rect 551 249 645 259
rect 551 215 567 249
rect 601 215 645 249
rect 551 205 645 215
rect 119 131 149 199
rect 215 131 245 199
rect 311 131 341 199
rect 407 131 437 199
rect 615 177 645 205
rect 119 21 149 47
rect 215 21 245 47
rect 311 21 341 47
rect 407 21 437 47
rect 615 21 645 47
<< polycont >>
rect 117 215 151 249
rect 213 215 247 249
rect 309 215 343 249
rect 405 215 439 249
rect 567 215 601 249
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
rect 39 477 73 493
rect 453 485 487 527
rect 453 299 487 315
rect 567 485 601 527
rect 567 293 601 309
rect 659 477 693 493
rect 103 249 165 265
rect 103 215 117 249
rect 151 215 165 249
rect 103 199 165 215
rect 199 249 261 265
rect 199 215 213 249
rect 247 215 261 249
rect 199 199 261 215
rect 295 249 357 265
rect 295 215 309 249
rect 343 215 357 249
rect 295 199 357 215
rect 391 249 453 265
rect 659 249 693 309
rect 391 215 405 249
rect 439 215 453 249
rect 550 215 567 249
rect 601 215 618 249
rect 659 215 711 249
rect 391 199 453 215
rect 567 165 601 181
rect 39 119 73 135
rect 39 51 73 67
rect 165 119 199 135
rect 165 17 199 59
rect 261 119 295 135
rect 261 51 295 67
rect 357 119 391 135
rect 357 17 391 59
rect 453 119 487 135
rect 453 51 487 67
rect 567 17 601 59
rect 659 165 693 215
rect 659 51 693 67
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
rect 39 315 73 333
rect 39 299 73 315
rect 567 215 601 249
rect 39 82 73 116
rect 261 82 295 116
rect 453 82 487 116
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
rect 33 333 79 345
rect 33 299 39 333
rect 73 299 79 333
rect 33 122 79 299
rect 561 249 607 261
rect 561 215 567 249
rect 601 215 607 249
rect 561 122 607 215
rect 27 116 613 122
rect 27 82 39 116
rect 73 82 261 116
rect 295 82 453 116
rect 487 82 613 116
rect 27 76 613 82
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
flabel locali 405 215 439 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 309 215 343 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 213 215 247 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel locali 117 215 151 249 0 FreeSans 320 0 0 0 D
port 4 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali 659 215 693 249 0 FreeSans 320 0 0 0 X
port 9 nsew signal output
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
