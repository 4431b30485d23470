magic
tech sky130A
magscale 1 2
timestamp 1797402040
<< checkpaint >>
rect -1260 1842 2916 1852
rect -1298 -999 2954 1842
rect -1260 -1308 2916 -999
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 -17 1656 261
<< pmos >>
rect 1069 413 1099 497
rect 1165 413 1195 497
rect 1369 349 1399 497
<< nmoslvt >>
rect 99 47 129 177
rect 195 47 225 177
rect 291 47 321 177
rect 387 47 417 177
rect 483 47 513 177
rect 579 47 609 177
rect 675 47 705 177
rect 771 47 801 177
rect 977 47 1007 177
rect 1369 47 1399 131
<< ndiff >>
rect 37 165 99 177
rect 37 67 49 165
rect 83 67 99 165
rect 37 47 99 67
rect 129 165 195 177
rect 129 67 145 165
rect 179 67 195 165
rect 129 47 195 67
rect 225 165 291 177
rect 225 67 241 165
rect 275 67 291 165
rect 225 47 291 67
rect 321 165 387 177
rect 321 67 337 165
rect 371 67 387 165
rect 321 47 387 67
rect 417 165 483 177
rect 417 67 433 165
rect 467 67 483 165
rect 417 47 483 67
rect 513 165 579 177
rect 513 67 529 165
rect 563 67 579 165
rect 513 47 579 67
rect 609 165 675 177
rect 609 67 625 165
rect 659 67 675 165
rect 609 47 675 67
rect 705 165 771 177
rect 705 67 721 165
rect 755 67 771 165
rect 705 47 771 67
rect 801 165 863 177
rect 801 67 817 165
rect 851 67 863 165
rect 801 47 863 67
rect 917 165 977 177
rect 917 67 929 165
rect 963 67 977 165
rect 917 47 977 67
rect 1007 165 1067 177
rect 1007 59 1021 165
rect 1055 59 1067 165
rect 1007 47 1067 59
rect 1309 119 1369 131
rect 1309 67 1321 119
rect 1355 67 1369 119
rect 1309 47 1369 67
rect 1399 119 1459 131
rect 1399 59 1413 119
rect 1447 59 1459 119
rect 1399 47 1459 59
<< pdiff >>
rect 1009 485 1069 497
rect 1009 425 1021 485
rect 1055 425 1069 485
rect 1009 413 1069 425
rect 1099 477 1165 497
rect 1099 425 1113 477
rect 1147 425 1165 477
rect 1099 413 1165 425
rect 1195 485 1255 497
rect 1195 425 1209 485
rect 1243 425 1255 485
rect 1195 413 1255 425
rect 1309 477 1369 497
rect 1309 361 1321 477
rect 1355 361 1369 477
rect 1309 349 1369 361
rect 1399 485 1459 497
rect 1399 361 1413 485
rect 1447 361 1459 485
rect 1399 349 1459 361
<< ndiffc >>
rect 49 67 83 165
rect 145 67 179 165
rect 241 67 275 165
rect 337 67 371 165
rect 433 67 467 165
rect 529 67 563 165
rect 625 67 659 165
rect 721 67 755 165
rect 817 67 851 165
rect 929 67 963 165
rect 1021 59 1055 165
rect 1321 67 1355 119
rect 1413 59 1447 119
<< pdiffc >>
rect 1021 425 1055 485
rect 1113 425 1147 477
rect 1209 425 1243 485
rect 1321 361 1355 477
rect 1413 361 1447 485
<< poly >>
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
rect 1069 259 1099 413
rect 1165 326 1195 413
rect 1165 310 1229 326
rect 1165 293 1185 310
rect 1175 276 1185 293
rect 1219 276 1229 310
rect 1175 260 1229 276
rect 759 224 813 240
rect 977 249 1099 259
rect 99 177 129 224
rect 195 177 225 224
rect 291 177 321 224
rect 387 177 417 224
rect 483 177 513 224
rect 579 177 609 224
rect 675 177 705 224
rect 771 177 801 224
rect 977 215 1021 249
rect 1055 215 1099 249
rect 977 205 1099 215
rect 1369 259 1399 349
rect 1369 249 1463 259
rect 1369 215 1413 249
rect 1447 215 1463 249
rect 1369 205 1463 215
rect 977 177 1007 205
rect 1369 131 1399 205
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 977 21 1007 47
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
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 1021 485 1055 527
rect 1021 409 1055 425
rect 1113 477 1147 493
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
rect 1004 215 1021 249
rect 1055 215 1072 249
rect 1113 190 1147 425
rect 1209 485 1243 527
rect 1209 409 1243 425
rect 1321 477 1355 493
rect 1185 310 1219 326
rect 1321 310 1355 361
rect 1413 485 1447 527
rect 1413 345 1447 361
rect 1219 276 1355 310
rect 1185 260 1219 276
rect 49 165 83 181
rect 49 51 83 67
rect 145 51 179 67
rect 241 165 275 181
rect 241 51 275 67
rect 337 51 371 67
rect 433 165 467 181
rect 433 51 467 67
rect 529 51 563 67
rect 625 165 659 181
rect 625 51 659 67
rect 721 51 755 67
rect 817 165 851 181
rect 817 51 851 67
rect 929 165 963 181
rect 929 51 963 67
rect 1021 165 1055 181
rect 1021 17 1055 59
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
rect 1535 -17 1593 17
rect 1627 -17 1656 17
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
rect 1593 527 1627 561
rect 49 82 83 116
rect 145 165 179 190
rect 145 156 179 165
rect 241 82 275 116
rect 337 165 371 190
rect 337 156 371 165
rect 433 82 467 116
rect 529 165 563 190
rect 529 156 563 165
rect 625 82 659 116
rect 721 165 755 190
rect 721 156 755 165
rect 817 82 851 116
rect 929 82 963 116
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
rect 1593 -17 1627 17
<< metal1 >>
rect 0 561 1656 592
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
rect 1535 527 1593 561
rect 1627 527 1656 561
rect 0 496 1656 527
rect 1407 249 1453 261
rect 1407 215 1413 249
rect 1447 215 1453 249
rect 1407 196 1453 215
rect 133 190 1459 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 1113 190
rect 1147 156 1459 190
rect 133 150 1459 156
rect 37 116 975 122
rect 37 82 49 116
rect 83 82 241 116
rect 275 82 433 116
rect 467 82 625 116
rect 659 82 817 116
rect 851 82 929 116
rect 963 82 975 116
rect 37 76 975 82
rect 0 17 1656 48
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
rect 1535 -17 1593 17
rect 1627 -17 1656 17
rect 0 -48 1656 -17
<< labels >>
flabel metal1 241 156 275 190 0 FreeSans 160 0 0 0 dyn
flabel metal1 145 82 179 116 0 FreeSans 160 0 0 0 foot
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
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1656 261
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_STDCELL 0 0 1656 544
<< end >>
