magic
tech sky130A
magscale 1 2
timestamp 1797402040
<< checkpaint >>
rect -1260 1842 2824 1852
rect -1298 -999 2862 1842
rect -1260 -1308 2824 -999
<< nwell >>
rect -38 261 1602 582
<< pwell >>
rect 0 -17 1564 261
<< pmos >>
rect 977 357 1007 497
rect 1069 357 1099 497
rect 1165 413 1195 497
rect 1369 369 1399 497
<< nmoslvt >>
rect 99 47 129 137
rect 195 47 225 137
rect 291 47 321 137
rect 387 47 417 137
rect 483 47 513 137
rect 579 47 609 137
rect 675 47 705 137
rect 771 47 801 137
rect 1369 47 1399 131
<< ndiff >>
rect 37 125 99 137
rect 37 59 49 125
rect 83 59 99 125
rect 37 47 99 59
rect 129 125 195 137
rect 129 67 145 125
rect 179 67 195 125
rect 129 47 195 67
rect 225 125 291 137
rect 225 59 241 125
rect 275 59 291 125
rect 225 47 291 59
rect 321 125 387 137
rect 321 67 337 125
rect 371 67 387 125
rect 321 47 387 67
rect 417 125 483 137
rect 417 59 433 125
rect 467 59 483 125
rect 417 47 483 59
rect 513 125 579 137
rect 513 67 529 125
rect 563 67 579 125
rect 513 47 579 67
rect 609 125 675 137
rect 609 59 625 125
rect 659 59 675 125
rect 609 47 675 59
rect 705 125 771 137
rect 705 67 721 125
rect 755 67 771 125
rect 705 47 771 67
rect 801 125 863 137
rect 801 59 817 125
rect 851 59 863 125
rect 801 47 863 59
rect 1309 119 1369 131
rect 1309 67 1321 119
rect 1355 67 1369 119
rect 1309 47 1369 67
rect 1399 119 1459 131
rect 1399 59 1413 119
rect 1447 59 1459 119
rect 1399 47 1459 59
<< pdiff >>
rect 917 477 977 497
rect 917 369 929 477
rect 963 369 977 477
rect 917 357 977 369
rect 1007 485 1069 497
rect 1007 369 1021 485
rect 1055 369 1069 485
rect 1007 357 1069 369
rect 1099 477 1165 497
rect 1099 425 1113 477
rect 1147 425 1165 477
rect 1099 413 1165 425
rect 1195 485 1255 497
rect 1195 425 1209 485
rect 1243 425 1255 485
rect 1195 413 1255 425
rect 1309 477 1369 497
rect 1099 357 1150 413
rect 1309 381 1321 477
rect 1355 381 1369 477
rect 1309 369 1369 381
rect 1399 485 1459 497
rect 1399 381 1413 485
rect 1447 381 1459 485
rect 1399 369 1459 381
<< ndiffc >>
rect 49 59 83 125
rect 145 67 179 125
rect 241 59 275 125
rect 337 67 371 125
rect 433 59 467 125
rect 529 67 563 125
rect 625 59 659 125
rect 721 67 755 125
rect 817 59 851 125
rect 1321 67 1355 119
rect 1413 59 1447 119
<< pdiffc >>
rect 929 369 963 477
rect 1021 369 1055 485
rect 1113 425 1147 477
rect 1209 425 1243 485
rect 1321 381 1355 477
rect 1413 381 1447 485
<< poly >>
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1165 497 1195 523
rect 1369 497 1399 523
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
rect 759 224 813 240
rect 977 259 1007 357
rect 1069 259 1099 357
rect 1165 326 1195 413
rect 1165 310 1229 326
rect 1165 293 1185 310
rect 1175 276 1185 293
rect 1219 276 1229 310
rect 1175 260 1229 276
rect 977 249 1099 259
rect 99 137 129 224
rect 195 137 225 224
rect 291 137 321 224
rect 387 137 417 224
rect 483 137 513 224
rect 579 137 609 224
rect 675 137 705 224
rect 771 137 801 224
rect 977 215 1021 249
rect 1055 215 1099 249
rect 977 205 1099 215
rect 1369 259 1399 369
rect 1369 249 1463 259
rect 1369 215 1413 249
rect 1447 215 1463 249
rect 1369 205 1463 215
rect 1369 131 1399 205
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 1369 21 1399 47
<< polycont >>
rect 97 240 131 274
rect 193 240 227 274
rect 289 240 323 274
rect 385 240 419 274
rect 481 240 515 274
rect 577 240 611 274
rect 673 240 707 274
rect 769 240 803 274
rect 1185 276 1219 310
rect 1021 215 1055 249
rect 1413 215 1447 249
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
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 929 477 963 493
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
rect 769 224 803 240
rect 929 190 963 369
rect 1021 485 1055 527
rect 1021 353 1055 369
rect 1113 477 1147 493
rect 1004 215 1021 249
rect 1055 215 1072 249
rect 49 125 83 141
rect 49 17 83 59
rect 145 125 179 156
rect 145 51 179 67
rect 241 125 275 141
rect 241 17 275 59
rect 337 125 371 156
rect 337 51 371 67
rect 433 125 467 141
rect 433 17 467 59
rect 529 125 563 156
rect 1113 190 1147 425
rect 1209 485 1243 527
rect 1209 409 1243 425
rect 1321 477 1355 493
rect 1185 310 1219 326
rect 1321 310 1355 381
rect 1413 485 1447 527
rect 1413 365 1447 381
rect 1219 276 1355 310
rect 1185 260 1219 276
rect 529 51 563 67
rect 625 125 659 141
rect 625 17 659 59
rect 721 125 755 156
rect 721 51 755 67
rect 817 125 851 141
rect 817 17 851 59
rect 1321 119 1355 276
rect 1396 215 1413 249
rect 1447 215 1464 249
rect 1321 51 1355 67
rect 1413 119 1447 135
rect 1413 17 1447 59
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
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
rect 1501 527 1535 561
rect 145 156 179 190
rect 337 156 371 190
rect 529 156 563 190
rect 721 156 755 190
rect 929 156 963 190
rect 1113 156 1147 190
rect 1413 215 1447 249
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
rect 1501 -17 1535 17
<< metal1 >>
rect 0 561 1564 592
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
rect 1443 527 1501 561
rect 1535 527 1564 561
rect 0 496 1564 527
rect 1407 249 1453 261
rect 1407 215 1413 249
rect 1447 215 1453 249
rect 1407 196 1453 215
rect 133 190 1459 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 929 190
rect 963 156 1113 190
rect 1147 156 1459 190
rect 133 150 1459 156
rect 0 17 1564 48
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
rect 1443 -17 1501 17
rect 1535 -17 1564 17
rect 0 -48 1564 -17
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
flabel locali 1021 215 1055 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 1321 215 1355 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1564 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1564 261
string MASKHINTS_NSDM 0 -38 1564 203
string MASKHINTS_PSDM 0 271 1564 582
string MASKHINTS_STDCELL 0 0 1564 544
<< end >>
