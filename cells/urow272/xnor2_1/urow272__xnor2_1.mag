magic
tech sky130A
magscale 1 2
timestamp 1797441431
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -999 2126 1842
rect -1260 -1308 2088 -999
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 -17 828 261
<< pmos >>
rect 97 353 127 497
rect 189 353 219 497
rect 281 353 311 497
rect 411 353 441 497
rect 615 353 645 497
rect 707 353 737 497
<< nmoslvt >>
rect 97 47 127 137
rect 189 47 219 137
rect 281 47 311 137
rect 411 47 441 137
rect 615 47 645 137
rect 707 47 737 137
<< ndiff >>
rect 37 125 97 137
rect 37 59 49 125
rect 83 59 97 125
rect 37 47 97 59
rect 127 47 189 137
rect 219 125 281 137
rect 219 67 233 125
rect 267 67 281 125
rect 219 47 281 67
rect 311 47 411 137
rect 441 125 501 137
rect 441 59 455 125
rect 489 59 501 125
rect 441 47 501 59
rect 555 125 615 137
rect 555 67 567 125
rect 601 67 615 125
rect 555 47 615 67
rect 645 125 707 137
rect 645 59 659 125
rect 693 59 707 125
rect 645 47 707 59
rect 737 125 797 137
rect 737 67 751 125
rect 785 67 797 125
rect 737 47 797 67
<< pdiff >>
rect 37 477 97 497
rect 37 365 49 477
rect 83 365 97 477
rect 37 353 97 365
rect 127 485 189 497
rect 127 365 141 485
rect 175 365 189 485
rect 127 353 189 365
rect 219 477 281 497
rect 219 365 233 477
rect 267 365 281 477
rect 219 353 281 365
rect 311 477 411 497
rect 311 365 363 477
rect 397 365 411 477
rect 311 353 411 365
rect 441 477 501 497
rect 441 365 455 477
rect 489 365 501 477
rect 441 353 501 365
rect 555 477 615 497
rect 555 365 567 477
rect 601 365 615 477
rect 555 353 615 365
rect 645 485 707 497
rect 645 365 659 485
rect 693 365 707 485
rect 645 353 707 365
rect 737 477 797 497
rect 737 365 751 477
rect 785 365 797 477
rect 737 353 797 365
<< ndiffc >>
rect 49 59 83 125
rect 233 67 267 125
rect 455 59 489 125
rect 567 67 601 125
rect 659 59 693 125
rect 751 67 785 125
<< pdiffc >>
rect 49 365 83 477
rect 141 365 175 485
rect 233 365 267 477
rect 363 365 397 477
rect 455 365 489 477
rect 567 365 601 477
rect 659 365 693 485
rect 751 365 785 477
<< poly >>
rect 97 497 127 523
rect 189 497 219 523
rect 281 497 311 523
rect 411 497 441 523
rect 615 497 645 523
rect 707 497 737 523
rect 97 219 127 353
rect 189 316 219 353
rect 171 306 237 316
rect 281 308 311 353
rect 411 316 441 353
rect 171 272 187 306
rect 221 272 237 306
rect 171 262 237 272
rect 279 298 345 308
rect 279 264 295 298
rect 329 264 345 298
rect 79 209 145 219
rect 79 175 95 209
rect 129 175 145 209
rect 79 165 145 175
rect 97 137 127 165
rect 189 137 219 262
rect 279 254 345 264
rect 411 306 505 316
rect 615 306 645 353
rect 411 272 455 306
rect 489 272 645 306
rect 411 262 505 272
rect 281 137 311 254
rect 411 137 441 262
rect 615 137 645 272
rect 707 219 737 353
rect 689 209 755 219
rect 689 175 705 209
rect 739 175 755 209
rect 689 165 755 175
rect 707 137 737 165
rect 97 21 127 47
rect 189 21 219 47
rect 281 21 311 47
rect 411 21 441 47
rect 615 21 645 47
rect 707 21 737 47
<< polycont >>
rect 187 272 221 306
rect 295 264 329 298
rect 95 175 129 209
rect 455 272 489 306
rect 705 175 739 209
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
rect 799 527 828 561
rect 49 477 83 493
rect 49 348 83 365
rect 141 485 175 527
rect 141 349 175 365
rect 233 477 267 493
rect 233 348 267 365
rect 363 477 397 493
rect 171 272 187 306
rect 221 272 260 306
rect 295 298 329 314
rect 295 248 329 250
rect 363 209 397 365
rect 455 477 489 493
rect 455 348 489 365
rect 567 477 601 493
rect 439 272 455 306
rect 489 272 524 306
rect 79 175 95 209
rect 129 175 145 209
rect 233 175 397 209
rect 49 125 83 141
rect 49 17 83 59
rect 233 125 267 175
rect 233 51 267 67
rect 455 125 489 141
rect 455 17 489 59
rect 567 125 601 365
rect 659 485 693 527
rect 659 349 693 365
rect 751 477 785 493
rect 751 348 785 353
rect 681 175 705 209
rect 739 175 755 209
rect 567 51 601 67
rect 659 125 693 141
rect 659 17 693 59
rect 751 125 785 141
rect 751 51 785 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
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
rect 49 428 83 462
rect 233 428 267 462
rect 187 272 221 306
rect 295 264 329 284
rect 295 250 329 264
rect 455 428 489 462
rect 95 175 129 209
rect 751 365 785 387
rect 751 353 785 365
rect 647 175 681 209
rect 567 83 601 117
rect 751 83 785 117
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
<< metal1 >>
rect 0 561 828 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 828 561
rect 0 496 828 527
rect 37 462 501 468
rect 37 428 49 462
rect 83 428 233 462
rect 267 428 455 462
rect 489 428 501 462
rect 37 422 501 428
rect 283 387 797 393
rect 283 353 751 387
rect 785 353 797 387
rect 283 347 797 353
rect 175 306 233 312
rect 175 272 187 306
rect 221 272 233 306
rect 175 215 233 272
rect 283 284 341 347
rect 283 250 295 284
rect 329 250 341 284
rect 283 244 341 250
rect 83 209 141 215
rect 83 175 95 209
rect 129 175 141 209
rect 83 123 141 175
rect 175 209 693 215
rect 175 175 647 209
rect 681 175 693 209
rect 175 169 693 175
rect 83 117 613 123
rect 83 83 567 117
rect 601 83 613 117
rect 83 77 613 83
rect 739 117 797 347
rect 739 83 751 117
rect 785 83 797 117
rect 739 77 797 83
rect 0 17 828 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 828 17
rect 0 -48 828 -17
<< labels >>
flabel locali 489 272 523 306 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 673 175 707 209 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 305 175 339 209 0 FreeSans 320 0 0 0 Y
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 828 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 828 261
string MASKHINTS_NSDM 0 -38 828 203
string MASKHINTS_PSDM 0 271 828 582
string MASKHINTS_STDCELL 0 0 828 544
<< end >>
