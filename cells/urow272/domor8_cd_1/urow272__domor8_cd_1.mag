magic
tech sky130A
magscale 1 2
timestamp 1797390863
<< checkpaint >>
rect -1260 1842 2732 1852
rect -1298 -999 2770 1842
rect -1260 -1308 2732 -999
<< nwell >>
rect -38 261 1510 582
<< pwell >>
rect 0 -17 1472 261
<< pmos >>
rect 977 367 1007 497
rect 1069 367 1099 497
rect 1273 413 1303 497
<< nmoslvt >>
rect 99 47 129 131
rect 195 47 225 131
rect 291 47 321 131
rect 387 47 417 131
rect 483 47 513 131
rect 579 47 609 131
rect 675 47 705 131
rect 771 47 801 131
rect 1273 47 1303 131
<< ndiff >>
rect 37 119 99 131
rect 37 59 49 119
rect 83 59 99 119
rect 37 47 99 59
rect 129 119 195 131
rect 129 67 145 119
rect 179 67 195 119
rect 129 47 195 67
rect 225 119 291 131
rect 225 59 241 119
rect 275 59 291 119
rect 225 47 291 59
rect 321 119 387 131
rect 321 67 337 119
rect 371 67 387 119
rect 321 47 387 67
rect 417 119 483 131
rect 417 59 433 119
rect 467 59 483 119
rect 417 47 483 59
rect 513 119 579 131
rect 513 67 529 119
rect 563 67 579 119
rect 513 47 579 67
rect 609 119 675 131
rect 609 59 625 119
rect 659 59 675 119
rect 609 47 675 59
rect 705 119 771 131
rect 705 67 721 119
rect 755 67 771 119
rect 705 47 771 67
rect 801 119 863 131
rect 801 59 817 119
rect 851 59 863 119
rect 801 47 863 59
rect 1213 119 1273 131
rect 1213 67 1225 119
rect 1259 67 1273 119
rect 1213 47 1273 67
rect 1303 119 1363 131
rect 1303 59 1317 119
rect 1351 59 1363 119
rect 1303 47 1363 59
<< pdiff >>
rect 917 485 977 497
rect 917 379 929 485
rect 963 379 977 485
rect 917 367 977 379
rect 1007 477 1069 497
rect 1007 379 1021 477
rect 1055 379 1069 477
rect 1007 367 1069 379
rect 1099 485 1159 497
rect 1099 379 1113 485
rect 1147 379 1159 485
rect 1213 477 1273 497
rect 1213 425 1225 477
rect 1259 425 1273 477
rect 1213 413 1273 425
rect 1303 485 1363 497
rect 1303 425 1317 485
rect 1351 425 1363 485
rect 1303 413 1363 425
rect 1099 367 1159 379
<< ndiffc >>
rect 49 59 83 119
rect 145 67 179 119
rect 241 59 275 119
rect 337 67 371 119
rect 433 59 467 119
rect 529 67 563 119
rect 625 59 659 119
rect 721 67 755 119
rect 817 59 851 119
rect 1225 67 1259 119
rect 1317 59 1351 119
<< pdiffc >>
rect 929 379 963 485
rect 1021 379 1055 477
rect 1113 379 1147 485
rect 1225 425 1259 477
rect 1317 425 1351 485
<< poly >>
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1273 497 1303 523
rect 87 274 141 290
rect 87 240 97 274
rect 131 240 141 274
rect 87 224 141 240
rect 183 274 237 290
rect 183 240 193 274
rect 227 240 237 274
rect 183 224 237 240
rect 279 274 333 290
rect 279 240 289 274
rect 323 240 333 274
rect 279 224 333 240
rect 375 274 429 290
rect 375 240 385 274
rect 419 240 429 274
rect 375 224 429 240
rect 471 274 525 290
rect 471 240 481 274
rect 515 240 525 274
rect 471 224 525 240
rect 567 274 621 290
rect 567 240 577 274
rect 611 240 621 274
rect 567 224 621 240
rect 663 274 717 290
rect 663 240 673 274
rect 707 240 717 274
rect 663 224 717 240
rect 759 274 813 290
rect 759 240 769 274
rect 803 240 813 274
rect 977 259 1007 367
rect 1069 326 1099 367
rect 1057 310 1111 326
rect 1057 276 1067 310
rect 1101 276 1111 310
rect 1057 260 1111 276
rect 759 224 813 240
rect 913 249 1007 259
rect 99 131 129 224
rect 195 131 225 224
rect 291 131 321 224
rect 387 131 417 224
rect 483 131 513 224
rect 579 131 609 224
rect 675 131 705 224
rect 771 131 801 224
rect 913 215 929 249
rect 963 215 1007 249
rect 913 205 1007 215
rect 1273 259 1303 413
rect 1273 249 1367 259
rect 1273 215 1317 249
rect 1351 215 1367 249
rect 1273 205 1367 215
rect 1273 131 1303 205
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 1273 21 1303 47
<< polycont >>
rect 97 240 131 274
rect 193 240 227 274
rect 289 240 323 274
rect 385 240 419 274
rect 481 240 515 274
rect 577 240 611 274
rect 673 240 707 274
rect 769 240 803 274
rect 1067 276 1101 310
rect 929 215 963 249
rect 1317 215 1351 249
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
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 929 485 963 527
rect 929 363 963 379
rect 1021 477 1055 493
rect 1021 363 1055 379
rect 1113 485 1147 527
rect 1113 363 1147 379
rect 1225 477 1259 493
rect 1067 310 1101 326
rect 1225 310 1259 425
rect 1317 485 1351 527
rect 1317 409 1351 425
rect 97 274 131 290
rect 97 224 131 240
rect 193 274 227 290
rect 193 224 227 240
rect 289 274 323 290
rect 289 224 323 240
rect 385 274 419 290
rect 385 224 419 240
rect 481 274 515 290
rect 481 224 515 240
rect 577 274 611 290
rect 577 224 611 240
rect 673 274 707 290
rect 673 224 707 240
rect 769 274 803 290
rect 1101 276 1259 310
rect 1067 260 1101 276
rect 769 224 803 240
rect 912 215 929 249
rect 963 215 980 249
rect 49 119 83 135
rect 49 17 83 59
rect 145 119 179 156
rect 145 51 179 67
rect 241 119 275 135
rect 241 17 275 59
rect 337 119 371 156
rect 337 51 371 67
rect 433 119 467 135
rect 433 17 467 59
rect 529 119 563 156
rect 529 51 563 67
rect 625 119 659 135
rect 625 17 659 59
rect 721 119 755 156
rect 721 51 755 67
rect 817 119 851 135
rect 817 17 851 59
rect 1225 119 1259 276
rect 1300 215 1317 249
rect 1351 215 1368 249
rect 1225 51 1259 67
rect 1317 119 1351 135
rect 1317 17 1351 59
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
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
rect 1041 527 1075 561
rect 1133 527 1167 561
rect 1225 527 1259 561
rect 1317 527 1351 561
rect 1409 527 1443 561
rect 1021 379 1055 413
rect 145 156 179 190
rect 337 156 371 190
rect 529 156 563 190
rect 721 156 755 190
rect 1317 215 1351 249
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
<< metal1 >>
rect 0 561 1472 592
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
rect 983 527 1041 561
rect 1075 527 1133 561
rect 1167 527 1225 561
rect 1259 527 1317 561
rect 1351 527 1409 561
rect 1443 527 1472 561
rect 0 496 1472 527
rect 1015 413 1061 425
rect 1015 379 1021 413
rect 1055 379 1061 413
rect 1015 196 1061 379
rect 1311 249 1357 261
rect 1311 215 1317 249
rect 1351 215 1357 249
rect 1311 196 1357 215
rect 133 190 1363 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 1363 190
rect 133 150 1363 156
rect 0 17 1472 48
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
rect 983 -17 1041 17
rect 1075 -17 1133 17
rect 1167 -17 1225 17
rect 1259 -17 1317 17
rect 1351 -17 1409 17
rect 1443 -17 1472 17
rect 0 -48 1472 -17
<< labels >>
flabel metal1 241 156 275 190 0 FreeSans 160 0 0 0 dyn
flabel locali 97 240 131 274 0 FreeSans 320 0 0 0 A0
port 1 nsew signal input
flabel locali 193 240 227 274 0 FreeSans 320 0 0 0 A1
port 2 nsew signal input
flabel locali 289 240 323 274 0 FreeSans 320 0 0 0 A2
port 3 nsew signal input
flabel locali 385 240 419 274 0 FreeSans 320 0 0 0 A3
port 4 nsew signal input
flabel locali 481 240 515 274 0 FreeSans 320 0 0 0 A4
port 5 nsew signal input
flabel locali 577 240 611 274 0 FreeSans 320 0 0 0 A5
port 6 nsew signal input
flabel locali 673 240 707 274 0 FreeSans 320 0 0 0 A6
port 7 nsew signal input
flabel locali 769 240 803 274 0 FreeSans 320 0 0 0 A7
port 8 nsew signal input
flabel locali 929 215 963 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 1225 215 1259 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1472 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1472 261
string MASKHINTS_NSDM 0 -38 1472 203
string MASKHINTS_PSDM 0 271 1472 582
string MASKHINTS_STDCELL 0 0 1472 544
<< end >>
