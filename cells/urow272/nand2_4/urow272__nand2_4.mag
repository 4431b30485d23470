magic
tech sky130A
magscale 1 2
timestamp 1797442009
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 261
<< pmos >>
rect 85 297 115 497
rect 181 297 211 497
rect 277 297 307 497
rect 373 297 403 497
rect 469 297 499 497
rect 565 297 595 497
rect 661 297 691 497
rect 757 297 787 497
<< nmoslvt >>
rect 85 47 115 177
rect 181 47 211 177
rect 277 47 307 177
rect 373 47 403 177
rect 469 47 499 177
rect 565 47 595 177
rect 661 47 691 177
rect 757 47 787 177
<< ndiff >>
rect 27 149 85 177
rect 27 67 35 149
rect 69 67 85 149
rect 27 47 85 67
rect 115 165 181 177
rect 115 67 131 165
rect 165 67 181 165
rect 115 47 181 67
rect 211 149 277 177
rect 211 67 227 149
rect 261 67 277 149
rect 211 47 277 67
rect 307 165 373 177
rect 307 67 323 165
rect 357 67 373 165
rect 307 47 373 67
rect 403 149 469 177
rect 403 67 419 149
rect 453 67 469 149
rect 403 47 469 67
rect 499 149 565 177
rect 499 59 515 149
rect 549 59 565 149
rect 499 47 565 59
rect 595 149 661 177
rect 595 67 611 149
rect 645 67 661 149
rect 595 47 661 67
rect 691 149 757 177
rect 691 59 707 149
rect 741 59 757 149
rect 691 47 757 59
rect 787 149 845 177
rect 787 67 803 149
rect 837 67 845 149
rect 787 47 845 67
<< pdiff >>
rect 27 485 85 497
rect 27 315 35 485
rect 69 315 85 485
rect 27 297 85 315
rect 115 477 181 497
rect 115 309 131 477
rect 165 309 181 477
rect 115 297 181 309
rect 211 485 277 497
rect 211 315 227 485
rect 261 315 277 485
rect 211 297 277 315
rect 307 477 373 497
rect 307 309 323 477
rect 357 309 373 477
rect 307 297 373 309
rect 403 485 469 497
rect 403 315 419 485
rect 453 315 469 485
rect 403 297 469 315
rect 499 477 565 497
rect 499 315 515 477
rect 549 315 565 477
rect 499 297 565 315
rect 595 485 661 497
rect 595 315 611 485
rect 645 315 661 485
rect 595 297 661 315
rect 691 477 757 497
rect 691 315 707 477
rect 741 315 757 477
rect 691 297 757 315
rect 787 485 845 497
rect 787 315 803 485
rect 837 315 845 485
rect 787 297 845 315
<< ndiffc >>
rect 35 67 69 149
rect 131 67 165 165
rect 227 67 261 149
rect 323 67 357 165
rect 419 67 453 149
rect 515 59 549 149
rect 611 67 645 149
rect 707 59 741 149
rect 803 67 837 149
<< pdiffc >>
rect 35 315 69 485
rect 131 309 165 477
rect 227 315 261 485
rect 323 309 357 477
rect 419 315 453 485
rect 515 315 549 477
rect 611 315 645 485
rect 707 315 741 477
rect 803 315 837 485
<< poly >>
rect 85 497 115 523
rect 181 497 211 523
rect 277 497 307 523
rect 373 497 403 523
rect 469 497 499 523
rect 565 497 595 523
rect 661 497 691 523
rect 757 497 787 523
rect 85 265 115 297
rect 181 265 211 297
rect 277 265 307 297
rect 373 265 403 297
rect 469 265 499 297
rect 565 265 595 297
rect 661 265 691 297
rect 757 265 787 297
rect 53 249 403 265
rect 53 215 63 249
rect 97 215 403 249
rect 53 199 403 215
rect 457 249 787 265
rect 457 215 467 249
rect 501 215 787 249
rect 457 199 787 215
rect 85 177 115 199
rect 181 177 211 199
rect 277 177 307 199
rect 373 177 403 199
rect 469 177 499 199
rect 565 177 595 199
rect 661 177 691 199
rect 757 177 787 199
rect 85 21 115 47
rect 181 21 211 47
rect 277 21 307 47
rect 373 21 403 47
rect 469 21 499 47
rect 565 21 595 47
rect 661 21 691 47
rect 757 21 787 47
<< polycont >>
rect 63 215 97 249
rect 467 215 501 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 35 485 69 527
rect 35 299 69 315
rect 131 477 165 493
rect 227 485 261 527
rect 227 299 261 315
rect 323 477 357 493
rect 419 485 453 527
rect 419 299 453 315
rect 515 477 549 493
rect 611 485 645 527
rect 611 299 645 315
rect 707 477 741 493
rect 803 485 837 527
rect 803 299 837 315
rect 49 249 97 265
rect 49 215 63 249
rect 49 199 97 215
rect 131 165 165 299
rect 323 165 357 299
rect 453 249 515 265
rect 453 215 467 249
rect 501 215 515 249
rect 453 199 515 215
rect 35 149 69 165
rect 35 51 69 67
rect 131 51 165 67
rect 227 149 261 165
rect 227 51 261 67
rect 323 51 357 67
rect 419 149 453 165
rect 419 51 453 67
rect 515 149 549 165
rect 515 17 549 59
rect 611 149 645 165
rect 611 51 645 67
rect 707 149 741 165
rect 707 17 741 59
rect 803 149 837 165
rect 803 51 837 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 131 309 165 333
rect 131 299 165 309
rect 323 309 357 333
rect 323 299 357 309
rect 515 315 549 333
rect 515 299 549 315
rect 707 315 741 333
rect 707 299 741 315
rect 35 82 69 116
rect 227 82 261 116
rect 419 82 453 116
rect 611 82 645 116
rect 803 82 837 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 561 920 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 0 496 920 527
rect 119 333 753 339
rect 119 299 131 333
rect 165 299 323 333
rect 357 299 515 333
rect 549 299 707 333
rect 741 299 753 333
rect 119 293 753 299
rect 23 116 849 122
rect 23 82 35 116
rect 69 82 227 116
rect 261 82 419 116
rect 453 82 611 116
rect 645 82 803 116
rect 837 82 849 116
rect 23 76 849 82
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel locali 63 215 97 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 467 215 501 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 131 215 165 249 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 920 261
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_STDCELL 0 0 920 544
<< end >>
