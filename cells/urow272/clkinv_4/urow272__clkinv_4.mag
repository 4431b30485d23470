magic
tech sky130A
magscale 1 2
timestamp 1797439515
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< pmos >>
rect 123 297 153 497
rect 215 297 245 497
rect 307 297 337 497
rect 399 297 429 497
rect 491 297 521 497
rect 583 297 613 497
<< nmoslvt >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
<< ndiff >>
rect 63 165 123 177
rect 63 59 75 165
rect 109 59 123 165
rect 63 47 123 59
rect 153 165 215 177
rect 153 67 167 165
rect 201 67 215 165
rect 153 47 215 67
rect 245 165 307 177
rect 245 59 259 165
rect 293 59 307 165
rect 245 47 307 59
rect 337 165 399 177
rect 337 67 351 165
rect 385 67 399 165
rect 337 47 399 67
rect 429 165 489 177
rect 429 59 443 165
rect 477 59 489 165
rect 429 47 489 59
<< pdiff >>
rect 63 485 123 497
rect 63 309 75 485
rect 109 309 123 485
rect 63 297 123 309
rect 153 477 215 497
rect 153 309 167 477
rect 201 309 215 477
rect 153 297 215 309
rect 245 485 307 497
rect 245 309 259 485
rect 293 309 307 485
rect 245 297 307 309
rect 337 477 399 497
rect 337 309 351 477
rect 385 309 399 477
rect 337 297 399 309
rect 429 485 491 497
rect 429 309 443 485
rect 477 309 491 485
rect 429 297 491 309
rect 521 477 583 497
rect 521 309 535 477
rect 569 309 583 477
rect 521 297 583 309
rect 613 485 673 497
rect 613 309 627 485
rect 661 309 673 485
rect 613 297 673 309
<< ndiffc >>
rect 75 59 109 165
rect 167 67 201 165
rect 259 59 293 165
rect 351 67 385 165
rect 443 59 477 165
<< pdiffc >>
rect 75 309 109 485
rect 167 309 201 477
rect 259 309 293 485
rect 351 309 385 477
rect 443 309 477 485
rect 535 309 569 477
rect 627 309 661 485
<< poly >>
rect 123 497 153 523
rect 215 497 245 523
rect 307 497 337 523
rect 399 497 429 523
rect 491 497 521 523
rect 583 497 613 523
rect 123 259 153 297
rect 215 259 245 297
rect 307 259 337 297
rect 399 259 429 297
rect 491 259 521 297
rect 583 259 613 297
rect 59 249 613 259
rect 59 215 75 249
rect 109 215 613 249
rect 59 205 613 215
rect 123 177 153 205
rect 215 177 245 205
rect 307 177 337 205
rect 399 177 429 205
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
<< polycont >>
rect 75 215 109 249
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
rect 75 485 109 527
rect 75 293 109 309
rect 167 477 201 493
rect 167 249 201 309
rect 259 485 293 527
rect 259 293 293 309
rect 351 477 385 493
rect 351 249 385 309
rect 443 485 477 527
rect 443 293 477 309
rect 535 477 569 493
rect 535 249 569 309
rect 627 485 661 527
rect 627 293 661 309
rect 58 215 75 249
rect 109 215 126 249
rect 167 215 569 249
rect 75 165 109 181
rect 75 17 109 59
rect 167 165 201 215
rect 167 51 201 67
rect 259 165 293 181
rect 259 17 293 59
rect 351 165 385 215
rect 351 51 385 67
rect 443 165 477 181
rect 443 17 477 59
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
flabel locali 75 215 109 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 2 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 3 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 4 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 5 nsew power bidirectional abutment
flabel locali 167 215 201 249 0 FreeSans 320 0 0 0 Y
port 6 nsew signal output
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
