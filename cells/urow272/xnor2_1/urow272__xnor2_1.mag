magic
tech sky130A
magscale 1 2
timestamp 1797443393
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -999 2126 1842
rect -1260 -1308 2088 -999
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 -17 828 261
<< pmos >>
rect 97 346 127 497
rect 189 346 219 497
rect 281 346 311 497
rect 411 346 441 497
rect 615 346 645 497
rect 707 346 737 497
<< nmoslvt >>
rect 97 47 127 131
rect 189 47 219 131
rect 281 47 311 131
rect 411 47 441 131
rect 615 47 645 131
rect 707 47 737 131
<< ndiff >>
rect 37 119 97 131
rect 37 59 49 119
rect 83 59 97 119
rect 37 47 97 59
rect 127 47 189 131
rect 219 119 281 131
rect 219 67 233 119
rect 267 67 281 119
rect 219 47 281 67
rect 311 47 411 131
rect 441 119 501 131
rect 441 59 455 119
rect 489 59 501 119
rect 441 47 501 59
rect 555 119 615 131
rect 555 67 567 119
rect 601 67 615 119
rect 555 47 615 67
rect 645 119 707 131
rect 645 59 659 119
rect 693 59 707 119
rect 645 47 707 59
rect 737 119 797 131
rect 737 67 751 119
rect 785 67 797 119
rect 737 47 797 67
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
rect 311 477 411 497
rect 311 358 363 477
rect 397 358 411 477
rect 311 346 411 358
rect 441 477 501 497
rect 441 358 455 477
rect 489 358 501 477
rect 441 346 501 358
rect 555 477 615 497
rect 555 358 567 477
rect 601 358 615 477
rect 555 346 615 358
rect 645 485 707 497
rect 645 358 659 485
rect 693 358 707 485
rect 645 346 707 358
rect 737 477 797 497
rect 737 358 751 477
rect 785 358 797 477
rect 737 346 797 358
<< ndiffc >>
rect 49 59 83 119
rect 233 67 267 119
rect 455 59 489 119
rect 567 67 601 119
rect 659 59 693 119
rect 751 67 785 119
<< pdiffc >>
rect 49 358 83 477
rect 141 358 175 485
rect 233 358 267 477
rect 363 358 397 477
rect 455 358 489 477
rect 567 358 601 477
rect 659 358 693 485
rect 751 358 785 477
<< poly >>
rect 97 497 127 523
rect 189 497 219 523
rect 281 497 311 523
rect 411 497 441 523
rect 615 497 645 523
rect 707 497 737 523
rect 97 213 127 346
rect 189 309 219 346
rect 171 299 237 309
rect 281 301 311 346
rect 411 309 441 346
rect 171 265 187 299
rect 221 265 237 299
rect 171 255 237 265
rect 279 291 345 301
rect 279 257 295 291
rect 329 257 345 291
rect 79 203 145 213
rect 79 169 95 203
rect 129 169 145 203
rect 79 159 145 169
rect 97 131 127 159
rect 189 131 219 255
rect 279 247 345 257
rect 411 299 505 309
rect 615 299 645 346
rect 411 265 455 299
rect 489 265 645 299
rect 411 255 505 265
rect 281 131 311 247
rect 411 131 441 255
rect 615 131 645 265
rect 707 213 737 346
rect 689 203 755 213
rect 689 169 705 203
rect 739 169 755 203
rect 689 159 755 169
rect 707 131 737 159
rect 97 21 127 47
rect 189 21 219 47
rect 281 21 311 47
rect 411 21 441 47
rect 615 21 645 47
rect 707 21 737 47
<< polycont >>
rect 187 265 221 299
rect 295 257 329 291
rect 95 169 129 203
rect 455 265 489 299
rect 705 169 739 203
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
rect 49 341 83 358
rect 141 485 175 527
rect 141 342 175 358
rect 233 477 267 493
rect 233 341 267 358
rect 363 477 397 493
rect 171 265 187 299
rect 221 265 260 299
rect 295 291 329 307
rect 295 241 329 243
rect 363 203 397 358
rect 455 477 489 493
rect 455 341 489 358
rect 567 477 601 493
rect 439 265 455 299
rect 489 265 524 299
rect 79 169 95 203
rect 129 169 145 203
rect 233 169 397 203
rect 49 119 83 135
rect 49 17 83 59
rect 233 119 267 169
rect 233 51 267 67
rect 455 119 489 135
rect 455 17 489 59
rect 567 119 601 358
rect 659 485 693 527
rect 659 342 693 358
rect 751 477 785 493
rect 751 341 785 353
rect 681 169 705 203
rect 739 169 755 203
rect 567 51 601 67
rect 659 119 693 135
rect 659 17 693 59
rect 751 119 785 135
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
rect 187 265 221 299
rect 295 257 329 277
rect 295 243 329 257
rect 455 428 489 462
rect 95 169 129 203
rect 751 358 785 387
rect 751 353 785 358
rect 647 169 681 203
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
rect 175 299 233 305
rect 175 265 187 299
rect 221 265 233 299
rect 175 209 233 265
rect 283 277 341 347
rect 283 243 295 277
rect 329 243 341 277
rect 283 237 341 243
rect 83 203 141 209
rect 83 169 95 203
rect 129 169 141 203
rect 83 123 141 169
rect 175 203 693 209
rect 175 169 647 203
rect 681 169 693 203
rect 175 163 693 169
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
flabel locali 489 265 523 299 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 673 169 707 203 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 305 169 339 203 0 FreeSans 320 0 0 0 Y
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
