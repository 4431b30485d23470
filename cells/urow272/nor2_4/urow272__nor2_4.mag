magic
tech sky130A
magscale 1 2
timestamp 1797442013
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 261
<< pmos >>
rect 133 297 163 497
rect 229 297 259 497
rect 325 297 355 497
rect 421 297 451 497
rect 517 297 547 497
rect 613 297 643 497
rect 709 297 739 497
rect 805 297 835 497
<< nmoslvt >>
rect 133 47 163 177
rect 229 47 259 177
rect 325 47 355 177
rect 421 47 451 177
rect 517 47 547 177
rect 613 47 643 177
rect 709 47 739 177
rect 805 47 835 177
<< ndiff >>
rect 75 149 133 177
rect 75 59 83 149
rect 117 59 133 149
rect 75 47 133 59
rect 163 149 229 177
rect 163 67 179 149
rect 213 67 229 149
rect 163 47 229 67
rect 259 149 325 177
rect 259 59 275 149
rect 309 59 325 149
rect 259 47 325 59
rect 355 149 421 177
rect 355 67 371 149
rect 405 67 421 149
rect 355 47 421 67
rect 451 149 517 177
rect 451 59 467 149
rect 501 59 517 149
rect 451 47 517 59
rect 547 165 613 177
rect 547 67 563 165
rect 597 67 613 165
rect 547 47 613 67
rect 643 149 709 177
rect 643 59 659 149
rect 693 59 709 149
rect 643 47 709 59
rect 739 165 805 177
rect 739 67 755 165
rect 789 67 805 165
rect 739 47 805 67
rect 835 149 893 177
rect 835 59 851 149
rect 885 59 893 149
rect 835 47 893 59
<< pdiff >>
rect 75 477 133 497
rect 75 315 83 477
rect 117 315 133 477
rect 75 297 133 315
rect 163 485 229 497
rect 163 315 179 485
rect 213 315 229 485
rect 163 297 229 315
rect 259 477 325 497
rect 259 315 275 477
rect 309 315 325 477
rect 259 297 325 315
rect 355 485 421 497
rect 355 315 371 485
rect 405 315 421 485
rect 355 297 421 315
rect 451 477 517 497
rect 451 315 467 477
rect 501 315 517 477
rect 451 297 517 315
rect 547 477 613 497
rect 547 309 563 477
rect 597 309 613 477
rect 547 297 613 309
rect 643 477 709 497
rect 643 315 659 477
rect 693 315 709 477
rect 643 297 709 315
rect 739 477 805 497
rect 739 309 755 477
rect 789 309 805 477
rect 739 297 805 309
rect 835 477 893 497
rect 835 315 851 477
rect 885 315 893 477
rect 835 297 893 315
<< ndiffc >>
rect 83 59 117 149
rect 179 67 213 149
rect 275 59 309 149
rect 371 67 405 149
rect 467 59 501 149
rect 563 67 597 165
rect 659 59 693 149
rect 755 67 789 165
rect 851 59 885 149
<< pdiffc >>
rect 83 315 117 477
rect 179 315 213 485
rect 275 315 309 477
rect 371 315 405 485
rect 467 315 501 477
rect 563 309 597 477
rect 659 315 693 477
rect 755 309 789 477
rect 851 315 885 477
<< poly >>
rect 133 497 163 523
rect 229 497 259 523
rect 325 497 355 523
rect 421 497 451 523
rect 517 497 547 523
rect 613 497 643 523
rect 709 497 739 523
rect 805 497 835 523
rect 133 265 163 297
rect 229 265 259 297
rect 325 265 355 297
rect 421 265 451 297
rect 121 249 451 265
rect 121 215 131 249
rect 165 215 451 249
rect 121 199 451 215
rect 133 177 163 199
rect 229 177 259 199
rect 325 177 355 199
rect 421 177 451 199
rect 517 265 547 297
rect 613 265 643 297
rect 709 265 739 297
rect 805 265 835 297
rect 517 249 867 265
rect 517 215 823 249
rect 857 215 867 249
rect 517 199 867 215
rect 517 177 547 199
rect 613 177 643 199
rect 709 177 739 199
rect 805 177 835 199
rect 133 21 163 47
rect 229 21 259 47
rect 325 21 355 47
rect 421 21 451 47
rect 517 21 547 47
rect 613 21 643 47
rect 709 21 739 47
rect 805 21 835 47
<< polycont >>
rect 131 215 165 249
rect 823 215 857 249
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
rect 83 477 117 493
rect 179 485 213 527
rect 179 299 213 315
rect 275 477 309 493
rect 371 485 405 527
rect 371 299 405 315
rect 467 477 501 493
rect 563 477 597 493
rect 117 249 179 265
rect 117 215 131 249
rect 165 215 179 249
rect 117 199 179 215
rect 563 165 597 309
rect 659 477 693 493
rect 755 477 789 493
rect 755 165 789 309
rect 851 477 885 493
rect 823 249 871 265
rect 857 215 871 249
rect 823 199 871 215
rect 83 149 117 165
rect 83 17 117 59
rect 179 149 213 165
rect 179 51 213 67
rect 275 149 309 165
rect 275 17 309 59
rect 371 149 405 165
rect 371 51 405 67
rect 467 149 501 165
rect 467 17 501 59
rect 563 51 597 67
rect 659 149 693 165
rect 659 17 693 59
rect 755 51 789 67
rect 851 149 885 165
rect 851 17 885 59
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
rect 83 315 117 333
rect 83 299 117 315
rect 275 315 309 333
rect 275 299 309 315
rect 467 315 501 333
rect 467 299 501 315
rect 659 315 693 333
rect 659 299 693 315
rect 851 315 885 333
rect 851 299 885 315
rect 179 82 213 116
rect 371 82 405 116
rect 563 82 597 116
rect 755 82 789 116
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
rect 71 333 897 339
rect 71 299 83 333
rect 117 299 275 333
rect 309 299 467 333
rect 501 299 659 333
rect 693 299 851 333
rect 885 299 897 333
rect 71 293 897 299
rect 167 116 801 122
rect 167 82 179 116
rect 213 82 371 116
rect 405 82 563 116
rect 597 82 755 116
rect 789 82 801 116
rect 167 76 801 82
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
flabel locali 131 215 165 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 823 215 857 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 563 215 597 249 0 FreeSans 320 0 0 0 Y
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
