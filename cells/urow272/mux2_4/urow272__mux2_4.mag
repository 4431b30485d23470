magic
tech sky130A
magscale 1 2
timestamp 1797443694
<< checkpaint >>
rect -1260 1842 3008 1852
rect -1298 -999 3046 1842
rect -1260 -1308 3008 -999
<< nwell >>
rect -38 261 1786 582
<< pwell >>
rect 0 -17 1748 261
<< pmos >>
rect 97 346 127 497
rect 189 346 219 497
rect 281 346 311 497
rect 421 346 451 497
rect 625 346 655 497
rect 829 357 859 497
rect 1033 297 1063 497
rect 1125 297 1155 497
rect 1329 297 1359 497
rect 1421 297 1451 497
rect 1513 297 1543 497
rect 1605 297 1635 497
<< nmoslvt >>
rect 97 47 127 131
rect 189 47 219 131
rect 281 47 311 131
rect 421 47 451 131
rect 625 47 655 131
rect 829 47 859 177
rect 1033 47 1063 177
rect 1125 47 1155 177
rect 1329 47 1359 177
rect 1421 47 1451 177
rect 1513 47 1543 177
rect 1605 47 1635 177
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
rect 973 165 1033 177
rect 973 59 985 165
rect 1019 59 1033 165
rect 973 47 1033 59
rect 1063 165 1125 177
rect 1063 67 1077 165
rect 1111 67 1125 165
rect 1063 47 1125 67
rect 1155 165 1215 177
rect 1155 59 1169 165
rect 1203 59 1215 165
rect 1155 47 1215 59
rect 1269 165 1329 177
rect 1269 59 1281 165
rect 1315 59 1329 165
rect 1269 47 1329 59
rect 1359 165 1421 177
rect 1359 67 1373 165
rect 1407 67 1421 165
rect 1359 47 1421 67
rect 1451 165 1513 177
rect 1451 59 1465 165
rect 1499 59 1513 165
rect 1451 47 1513 59
rect 1543 165 1605 177
rect 1543 67 1557 165
rect 1591 67 1605 165
rect 1543 47 1605 67
rect 1635 165 1695 177
rect 1635 59 1649 165
rect 1683 59 1695 165
rect 1635 47 1695 59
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
rect 769 369 781 485
rect 815 369 829 485
rect 769 357 829 369
rect 859 477 919 497
rect 859 369 873 477
rect 907 369 919 477
rect 859 357 919 369
rect 973 485 1033 497
rect 973 309 985 485
rect 1019 309 1033 485
rect 973 297 1033 309
rect 1063 477 1125 497
rect 1063 309 1077 477
rect 1111 309 1125 477
rect 1063 297 1125 309
rect 1155 485 1215 497
rect 1155 309 1169 485
rect 1203 309 1215 485
rect 1155 297 1215 309
rect 1269 485 1329 497
rect 1269 309 1281 485
rect 1315 309 1329 485
rect 1269 297 1329 309
rect 1359 477 1421 497
rect 1359 309 1373 477
rect 1407 309 1421 477
rect 1359 297 1421 309
rect 1451 485 1513 497
rect 1451 309 1465 485
rect 1499 309 1513 485
rect 1451 297 1513 309
rect 1543 477 1605 497
rect 1543 309 1557 477
rect 1591 309 1605 477
rect 1543 297 1605 309
rect 1635 485 1695 497
rect 1635 309 1649 485
rect 1683 309 1695 485
rect 1635 297 1695 309
<< ndiffc >>
rect 49 59 83 119
rect 233 67 267 119
rect 465 59 499 119
rect 577 67 611 119
rect 669 59 703 119
rect 781 59 815 165
rect 873 67 907 165
rect 985 59 1019 165
rect 1077 67 1111 165
rect 1169 59 1203 165
rect 1281 59 1315 165
rect 1373 67 1407 165
rect 1465 59 1499 165
rect 1557 67 1591 165
rect 1649 59 1683 165
<< pdiffc >>
rect 49 358 83 477
rect 141 358 175 485
rect 233 358 267 477
rect 373 358 407 477
rect 465 358 499 477
rect 577 358 611 477
rect 669 358 703 485
rect 781 369 815 485
rect 873 369 907 477
rect 985 309 1019 485
rect 1077 309 1111 477
rect 1169 309 1203 485
rect 1281 309 1315 485
rect 1373 309 1407 477
rect 1465 309 1499 485
rect 1557 309 1591 477
rect 1649 309 1683 485
<< poly >>
rect 97 497 127 523
rect 189 497 219 523
rect 281 497 311 523
rect 421 497 451 523
rect 625 497 655 523
rect 829 497 859 523
rect 1033 497 1063 523
rect 1125 497 1155 523
rect 1329 497 1359 523
rect 1421 497 1451 523
rect 1513 497 1543 523
rect 1605 497 1635 523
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
rect 829 259 859 357
rect 1033 259 1063 297
rect 1125 259 1155 297
rect 1329 259 1359 297
rect 1421 259 1451 297
rect 1513 259 1543 297
rect 1605 259 1635 297
rect 765 249 859 259
rect 765 215 781 249
rect 815 215 859 249
rect 765 205 859 215
rect 969 249 1155 259
rect 969 215 985 249
rect 1019 215 1155 249
rect 969 205 1155 215
rect 1265 249 1635 259
rect 1265 215 1281 249
rect 1315 215 1635 249
rect 1265 205 1635 215
rect 829 177 859 205
rect 1033 177 1063 205
rect 1125 177 1155 205
rect 1329 177 1359 205
rect 1421 177 1451 205
rect 1513 177 1543 205
rect 1605 177 1635 205
rect 97 21 127 47
rect 189 21 219 47
rect 281 21 311 47
rect 421 21 451 47
rect 625 21 655 47
rect 829 21 859 47
rect 1033 21 1063 47
rect 1125 21 1155 47
rect 1329 21 1359 47
rect 1421 21 1451 47
rect 1513 21 1543 47
rect 1605 21 1635 47
<< polycont >>
rect 187 265 221 299
rect 305 257 339 291
rect 95 169 129 203
rect 465 265 499 299
rect 781 215 815 249
rect 985 215 1019 249
rect 1281 215 1315 249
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
rect 1627 527 1685 561
rect 1719 527 1748 561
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
rect 781 353 815 369
rect 873 477 907 493
rect 873 249 907 369
rect 985 485 1019 527
rect 985 293 1019 309
rect 1077 477 1111 493
rect 1077 249 1111 309
rect 1169 485 1203 527
rect 1169 293 1203 309
rect 1281 485 1315 527
rect 1281 293 1315 309
rect 1373 477 1407 493
rect 1373 249 1407 309
rect 1465 485 1499 527
rect 1465 293 1499 309
rect 1557 477 1591 493
rect 1557 249 1591 309
rect 1649 485 1683 527
rect 1649 293 1683 309
rect 764 215 781 249
rect 815 215 832 249
rect 873 215 985 249
rect 1019 215 1036 249
rect 1077 215 1281 249
rect 1315 215 1332 249
rect 1373 215 1591 249
rect 781 165 815 181
rect 577 51 611 67
rect 669 119 703 135
rect 669 17 703 59
rect 781 17 815 59
rect 873 165 907 215
rect 873 51 907 67
rect 985 165 1019 181
rect 985 17 1019 59
rect 1077 165 1111 215
rect 1077 51 1111 67
rect 1169 165 1203 181
rect 1169 17 1203 59
rect 1281 165 1315 181
rect 1281 17 1315 59
rect 1373 165 1407 215
rect 1373 51 1407 67
rect 1465 165 1499 181
rect 1465 17 1499 59
rect 1557 165 1591 215
rect 1557 51 1591 67
rect 1649 165 1683 181
rect 1649 17 1683 59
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
rect 1627 -17 1685 17
rect 1719 -17 1748 17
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
rect 1685 527 1719 561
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
rect 1041 -17 1075 17
rect 1133 -17 1167 17
rect 1225 -17 1259 17
rect 1317 -17 1351 17
rect 1409 -17 1443 17
rect 1501 -17 1535 17
rect 1593 -17 1627 17
rect 1685 -17 1719 17
<< metal1 >>
rect 0 561 1748 592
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
rect 1627 527 1685 561
rect 1719 527 1748 561
rect 0 496 1748 527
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
rect 0 17 1748 48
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
rect 1627 -17 1685 17
rect 1719 -17 1748 17
rect 0 -48 1748 -17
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
flabel locali 1409 215 1443 249 0 FreeSans 320 0 0 0 X
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1748 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1748 261
string MASKHINTS_NSDM 0 -38 1748 203
string MASKHINTS_PSDM 0 271 1748 582
string MASKHINTS_STDCELL 0 0 1748 544
<< end >>
