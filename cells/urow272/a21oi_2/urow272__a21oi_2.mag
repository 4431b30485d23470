magic
tech sky130A
magscale 1 2
timestamp 1797447175
<< checkpaint >>
rect -1260 1842 2088 1852
rect -1298 -999 2126 1842
rect -1260 -1308 2088 -999
<< nwell >>
rect -38 261 866 582
<< pwell >>
rect 0 -17 828 261
<< pmos >>
rect 111 297 141 497
rect 207 297 237 497
rect 303 297 333 497
rect 495 297 525 497
rect 591 297 621 497
rect 687 297 717 497
<< nmoslvt >>
rect 111 47 141 137
rect 207 47 237 137
rect 303 47 333 137
rect 495 47 525 137
rect 591 47 621 137
rect 687 47 717 137
<< ndiff >>
rect 27 125 111 137
rect 27 67 35 125
rect 69 67 111 125
rect 27 47 111 67
rect 141 47 207 137
rect 237 125 303 137
rect 237 59 253 125
rect 287 59 303 125
rect 237 47 303 59
rect 333 125 495 137
rect 333 67 397 125
rect 431 67 495 125
rect 333 47 495 67
rect 525 125 591 137
rect 525 59 541 125
rect 575 59 591 125
rect 525 47 591 59
rect 621 47 687 137
rect 717 125 801 137
rect 717 67 759 125
rect 793 67 801 125
rect 717 47 801 67
<< pdiff >>
rect 27 477 111 497
rect 27 315 35 477
rect 69 315 111 477
rect 27 297 111 315
rect 141 485 207 497
rect 141 315 157 485
rect 191 315 207 485
rect 141 297 207 315
rect 237 477 303 497
rect 237 315 253 477
rect 287 315 303 477
rect 237 297 303 315
rect 333 477 495 497
rect 333 309 397 477
rect 431 309 495 477
rect 333 297 495 309
rect 525 477 591 497
rect 525 315 541 477
rect 575 315 591 477
rect 525 297 591 315
rect 621 485 687 497
rect 621 315 637 485
rect 671 315 687 485
rect 621 297 687 315
rect 717 477 801 497
rect 717 315 759 477
rect 793 315 801 477
rect 717 297 801 315
<< ndiffc >>
rect 35 67 69 125
rect 253 59 287 125
rect 397 67 431 125
rect 541 59 575 125
rect 759 67 793 125
<< pdiffc >>
rect 35 315 69 477
rect 157 315 191 485
rect 253 315 287 477
rect 397 309 431 477
rect 541 315 575 477
rect 637 315 671 485
rect 759 315 793 477
<< poly >>
rect 111 497 141 523
rect 207 497 237 523
rect 303 497 333 523
rect 495 497 525 523
rect 591 497 621 523
rect 687 497 717 523
rect 111 265 141 297
rect 207 265 237 297
rect 303 265 333 297
rect 495 265 525 297
rect 591 265 621 297
rect 687 265 717 297
rect 99 249 153 265
rect 99 215 109 249
rect 143 215 153 249
rect 99 199 153 215
rect 195 249 249 265
rect 195 215 205 249
rect 239 215 249 249
rect 195 199 249 215
rect 291 249 525 265
rect 291 215 301 249
rect 335 215 525 249
rect 291 199 525 215
rect 579 249 633 265
rect 579 215 589 249
rect 623 215 633 249
rect 579 199 633 215
rect 675 249 729 265
rect 675 215 685 249
rect 719 215 729 249
rect 675 199 729 215
rect 111 137 141 199
rect 207 137 237 199
rect 303 137 333 199
rect 495 137 525 199
rect 591 137 621 199
rect 687 137 717 199
rect 111 21 141 47
rect 207 21 237 47
rect 303 21 333 47
rect 495 21 525 47
rect 591 21 621 47
rect 687 21 717 47
<< polycont >>
rect 109 215 143 249
rect 205 215 239 249
rect 301 215 335 249
rect 589 215 623 249
rect 685 215 719 249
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
rect 35 477 69 493
rect 35 299 69 315
rect 157 485 191 527
rect 157 299 191 315
rect 253 477 287 493
rect 253 299 287 315
rect 397 477 431 493
rect 95 249 157 265
rect 95 199 109 249
rect 143 199 157 249
rect 191 215 205 265
rect 239 215 253 265
rect 191 199 253 215
rect 287 249 349 265
rect 287 215 301 249
rect 335 215 349 249
rect 287 199 349 215
rect 35 125 69 141
rect 35 51 69 67
rect 253 125 287 141
rect 253 17 287 59
rect 397 125 431 309
rect 541 477 575 493
rect 541 299 575 315
rect 637 485 671 527
rect 637 299 671 315
rect 759 477 793 493
rect 759 299 793 315
rect 575 215 589 265
rect 623 215 637 265
rect 575 199 637 215
rect 671 249 733 265
rect 671 199 685 249
rect 719 199 733 249
rect 397 51 431 67
rect 541 125 575 141
rect 541 17 575 59
rect 759 125 793 141
rect 793 79 811 113
rect 759 51 793 67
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
rect 35 428 69 462
rect 253 428 287 462
rect 109 215 143 233
rect 109 199 143 215
rect 205 249 239 265
rect 205 231 239 249
rect 35 82 69 116
rect 541 428 575 462
rect 759 428 793 462
rect 589 249 623 265
rect 589 231 623 249
rect 685 215 719 233
rect 685 199 719 215
rect 397 82 431 116
rect 759 82 793 116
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
rect 23 462 299 468
rect 23 428 35 462
rect 69 428 253 462
rect 287 428 299 462
rect 23 422 299 428
rect 529 462 805 468
rect 529 428 541 462
rect 575 428 759 462
rect 793 428 805 462
rect 529 422 805 428
rect 193 293 635 339
rect 199 265 245 293
rect 103 233 149 245
rect 103 199 109 233
rect 143 199 149 233
rect 199 231 205 265
rect 239 231 245 265
rect 199 219 245 231
rect 583 265 629 293
rect 583 231 589 265
rect 623 231 629 265
rect 583 219 629 231
rect 679 233 725 245
rect 103 178 149 199
rect 679 199 685 233
rect 719 199 725 233
rect 679 178 725 199
rect 103 150 725 178
rect 23 116 805 122
rect 23 82 35 116
rect 69 82 397 116
rect 431 82 759 116
rect 793 82 805 116
rect 23 76 805 82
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
flabel polycont 109 215 143 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel polycont 205 215 239 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 301 215 335 249 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel ndiffc 759 79 793 113 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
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
