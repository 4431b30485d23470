magic
tech sky130A
magscale 1 2
timestamp 1797443368
<< checkpaint >>
rect -1260 1842 2272 1852
rect -1298 -999 2310 1842
rect -1260 -1308 2272 -999
<< nwell >>
rect -38 261 1050 582
<< pwell >>
rect 0 -17 1012 261
<< pmos >>
rect 97 346 127 497
rect 189 346 219 497
rect 281 346 311 497
rect 421 346 451 497
rect 625 346 655 497
rect 829 297 859 497
<< nmoslvt >>
rect 97 47 127 131
rect 189 47 219 131
rect 281 47 311 131
rect 421 47 451 131
rect 625 47 655 131
rect 829 47 859 177
<< ndiff >>
rect 769 165 829 177
rect 37 119 97 131
rect 37 59 49 119
rect 83 59 97 119
rect 37 47 97 59
rect 127 47 189 131
rect 219 119 281 131
rect 219 67 233 119
rect 267 67 281 119
rect 219 47 281 67
rect 311 47 421 131
rect 451 119 511 131
rect 451 59 465 119
rect 499 59 511 119
rect 451 47 511 59
rect 565 119 625 131
rect 565 67 577 119
rect 611 67 625 119
rect 565 47 625 67
rect 655 119 715 131
rect 655 59 669 119
rect 703 59 715 119
rect 655 47 715 59
rect 769 59 781 165
rect 815 59 829 165
rect 769 47 829 59
rect 859 165 919 177
rect 859 67 873 165
rect 907 67 919 165
rect 859 47 919 67
<< pdiff >>
rect 37 477 97 497
rect 37 358 49 477
rect 83 358 97 477
rect 37 346 97 358
rect 127 485 189 497
rect 127 358 141 485
rect 175 358 189 485
rect 127 346 189 358
rect 219 477 281 497
rect 219 358 233 477
rect 267 358 281 477
rect 219 346 281 358
rect 311 477 421 497
rect 311 358 373 477
rect 407 358 421 477
rect 311 346 421 358
rect 451 477 511 497
rect 451 358 465 477
rect 499 358 511 477
rect 451 346 511 358
rect 565 477 625 497
rect 565 358 577 477
rect 611 358 625 477
rect 565 346 625 358
rect 655 485 715 497
rect 655 358 669 485
rect 703 358 715 485
rect 655 346 715 358
rect 769 485 829 497
rect 769 309 781 485
rect 815 309 829 485
rect 769 297 829 309
rect 859 477 919 497
rect 859 309 873 477
rect 907 309 919 477
rect 859 297 919 309
<< ndiffc >>
rect 49 59 83 119
rect 233 67 267 119
rect 465 59 499 119
rect 577 67 611 119
rect 669 59 703 119
rect 781 59 815 165
rect 873 67 907 165
<< pdiffc >>
rect 49 358 83 477
rect 141 358 175 485
rect 233 358 267 477
rect 373 358 407 477
rect 465 358 499 477
rect 577 358 611 477
rect 669 358 703 485
rect 781 309 815 485
rect 873 309 907 477
<< poly >>
rect 97 497 127 523
rect 189 497 219 523
rect 281 497 311 523
rect 421 497 451 523
rect 625 497 655 523
rect 829 497 859 523
rect 97 213 127 346
rect 189 309 219 346
rect 171 299 237 309
rect 171 265 187 299
rect 221 265 237 299
rect 171 255 237 265
rect 281 301 311 346
rect 421 309 451 346
rect 281 291 355 301
rect 281 257 305 291
rect 339 257 355 291
rect 79 203 145 213
rect 79 169 95 203
rect 129 169 145 203
rect 79 159 145 169
rect 97 131 127 159
rect 189 131 219 255
rect 281 247 355 257
rect 421 299 515 309
rect 625 299 655 346
rect 421 265 465 299
rect 499 265 655 299
rect 421 255 515 265
rect 281 131 311 247
rect 421 131 451 255
rect 625 131 655 265
rect 829 259 859 297
rect 765 249 859 259
rect 765 215 781 249
rect 815 215 859 249
rect 765 205 859 215
rect 829 177 859 205
rect 97 21 127 47
rect 189 21 219 47
rect 281 21 311 47
rect 421 21 451 47
rect 625 21 655 47
rect 829 21 859 47
<< polycont >>
rect 187 265 221 299
rect 305 257 339 291
rect 95 169 129 203
rect 465 265 499 299
rect 781 215 815 249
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
rect 891 527 949 561
rect 983 527 1012 561
rect 49 477 83 493
rect 49 341 83 358
rect 141 485 175 527
rect 141 342 175 358
rect 233 477 267 493
rect 233 341 267 358
rect 373 477 407 493
rect 171 265 187 299
rect 221 265 260 299
rect 305 291 339 307
rect 305 241 339 257
rect 373 203 407 353
rect 465 477 499 493
rect 465 341 499 358
rect 577 477 611 493
rect 449 265 465 299
rect 499 265 534 299
rect 79 169 95 203
rect 129 169 145 203
rect 233 169 407 203
rect 49 119 83 135
rect 49 17 83 59
rect 233 119 267 169
rect 233 51 267 67
rect 465 119 499 135
rect 465 17 499 59
rect 577 119 611 358
rect 669 485 703 527
rect 669 342 703 358
rect 781 485 815 527
rect 781 293 815 309
rect 873 477 907 493
rect 873 249 907 309
rect 764 215 781 249
rect 815 215 832 249
rect 873 215 983 249
rect 781 165 815 181
rect 577 51 611 67
rect 669 119 703 135
rect 669 17 703 59
rect 781 17 815 59
rect 873 165 907 215
rect 873 51 907 67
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
rect 891 -17 949 17
rect 983 -17 1012 17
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
rect 949 527 983 561
rect 49 428 83 462
rect 233 428 267 462
rect 373 358 407 387
rect 373 353 407 358
rect 465 428 499 462
rect 95 169 129 203
rect 781 215 815 249
rect 577 83 611 117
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
rect 949 -17 983 17
<< metal1 >>
rect 0 561 1012 592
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
rect 891 527 949 561
rect 983 527 1012 561
rect 0 496 1012 527
rect 37 462 511 468
rect 37 428 49 462
rect 83 428 233 462
rect 267 428 465 462
rect 499 428 511 462
rect 37 422 511 428
rect 361 387 827 393
rect 361 353 373 387
rect 407 353 827 387
rect 361 347 827 353
rect 769 249 827 347
rect 769 215 781 249
rect 815 215 827 249
rect 769 209 827 215
rect 83 203 141 209
rect 83 169 95 203
rect 129 169 141 203
rect 83 123 141 169
rect 83 117 623 123
rect 83 83 577 117
rect 611 83 623 117
rect 83 77 623 83
rect 0 17 1012 48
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
rect 891 -17 949 17
rect 983 -17 1012 17
rect 0 -48 1012 -17
<< labels >>
flabel locali 213 265 247 299 0 FreeSans 320 0 0 0 A0
port 1 nsew signal input
flabel locali 305 257 339 291 0 FreeSans 320 0 0 0 A1
port 2 nsew signal input
flabel locali 489 265 523 299 0 FreeSans 320 0 0 0 S
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 949 215 983 249 0 FreeSans 320 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1012 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1012 261
string MASKHINTS_NSDM 0 -38 1012 203
string MASKHINTS_PSDM 0 271 1012 582
string MASKHINTS_STDCELL 0 0 1012 544
<< end >>
