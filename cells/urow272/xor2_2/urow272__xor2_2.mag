magic
tech sky130A
magscale 1 2
timestamp 1797450597
<< checkpaint >>
rect -1260 1842 2548 1852
rect -1298 -999 2586 1842
rect -1260 -1308 2548 -999
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 -17 1288 261
<< pmos >>
rect 123 346 153 497
rect 327 346 357 497
rect 419 346 449 497
rect 511 346 541 497
rect 641 346 671 497
rect 845 346 875 497
rect 937 346 967 497
rect 1042 407 1072 497
rect 1131 407 1161 497
<< nmoslvt >>
rect 123 47 153 131
rect 327 47 357 131
rect 419 47 449 131
rect 511 47 541 131
rect 641 47 671 131
rect 845 47 875 131
rect 937 47 967 131
rect 1042 47 1072 177
rect 1131 47 1161 177
<< ndiff >>
rect 982 131 1042 177
rect 63 119 123 131
rect 63 59 75 119
rect 109 59 123 119
rect 63 47 123 59
rect 153 119 213 131
rect 153 67 167 119
rect 201 67 213 119
rect 153 47 213 67
rect 267 119 327 131
rect 267 59 279 119
rect 313 59 327 119
rect 267 47 327 59
rect 357 47 419 131
rect 449 119 511 131
rect 449 67 463 119
rect 497 67 511 119
rect 449 47 511 67
rect 541 47 641 131
rect 671 119 731 131
rect 671 59 685 119
rect 719 59 731 119
rect 671 47 731 59
rect 785 119 845 131
rect 785 59 797 119
rect 831 59 845 119
rect 785 47 845 59
rect 875 119 937 131
rect 875 67 889 119
rect 923 67 937 119
rect 875 47 937 67
rect 967 119 1042 131
rect 967 59 981 119
rect 1015 59 1042 119
rect 967 47 1042 59
rect 1072 165 1131 177
rect 1072 67 1083 165
rect 1117 67 1131 165
rect 1072 47 1131 67
rect 1161 165 1221 177
rect 1161 59 1175 165
rect 1209 59 1221 165
rect 1161 47 1221 59
<< pdiff >>
rect 63 485 123 497
rect 63 358 75 485
rect 109 358 123 485
rect 63 346 123 358
rect 153 477 213 497
rect 153 358 167 477
rect 201 358 213 477
rect 153 346 213 358
rect 267 477 327 497
rect 267 358 279 477
rect 313 358 327 477
rect 267 346 327 358
rect 357 485 419 497
rect 357 358 371 485
rect 405 358 419 485
rect 357 346 419 358
rect 449 477 511 497
rect 449 358 463 477
rect 497 358 511 477
rect 449 346 511 358
rect 541 477 641 497
rect 541 358 593 477
rect 627 358 641 477
rect 541 346 641 358
rect 671 477 731 497
rect 671 358 685 477
rect 719 358 731 477
rect 671 346 731 358
rect 785 485 845 497
rect 785 358 797 485
rect 831 358 845 485
rect 785 346 845 358
rect 875 477 937 497
rect 875 358 889 477
rect 923 358 937 477
rect 875 346 937 358
rect 967 485 1042 497
rect 967 358 981 485
rect 1015 407 1042 485
rect 1072 477 1131 497
rect 1072 419 1083 477
rect 1117 419 1131 477
rect 1072 407 1131 419
rect 1161 485 1221 497
rect 1161 419 1175 485
rect 1209 419 1221 485
rect 1161 407 1221 419
rect 1015 358 1027 407
rect 967 346 1027 358
<< ndiffc >>
rect 75 59 109 119
rect 167 67 201 119
rect 279 59 313 119
rect 463 67 497 119
rect 685 59 719 119
rect 797 59 831 119
rect 889 67 923 119
rect 981 59 1015 119
rect 1083 67 1117 165
rect 1175 59 1209 165
<< pdiffc >>
rect 75 358 109 485
rect 167 358 201 477
rect 279 358 313 477
rect 371 358 405 485
rect 463 358 497 477
rect 593 358 627 477
rect 685 358 719 477
rect 797 358 831 485
rect 889 358 923 477
rect 981 358 1015 485
rect 1083 419 1117 477
rect 1175 419 1209 485
<< poly >>
rect 123 497 153 523
rect 327 497 357 523
rect 419 497 449 523
rect 511 497 541 523
rect 641 497 671 523
rect 845 497 875 523
rect 937 497 967 523
rect 1042 497 1072 523
rect 1131 497 1161 523
rect 123 309 153 346
rect 105 299 171 309
rect 105 265 121 299
rect 155 265 171 299
rect 105 255 171 265
rect 123 131 153 255
rect 327 213 357 346
rect 419 309 449 346
rect 401 299 467 309
rect 511 301 541 346
rect 641 309 671 346
rect 401 265 417 299
rect 451 265 467 299
rect 401 255 467 265
rect 509 291 575 301
rect 509 257 525 291
rect 559 257 575 291
rect 309 203 375 213
rect 309 169 325 203
rect 359 169 375 203
rect 309 159 375 169
rect 327 131 357 159
rect 419 131 449 255
rect 509 247 575 257
rect 641 299 735 309
rect 845 299 875 346
rect 937 299 967 346
rect 641 265 685 299
rect 719 265 967 299
rect 641 255 735 265
rect 511 131 541 247
rect 641 131 671 255
rect 845 131 875 265
rect 937 131 967 265
rect 1042 249 1072 407
rect 1131 259 1161 407
rect 1131 249 1225 259
rect 1042 215 1175 249
rect 1209 215 1225 249
rect 1042 177 1072 215
rect 1131 205 1225 215
rect 1131 177 1161 205
rect 123 21 153 47
rect 327 21 357 47
rect 419 21 449 47
rect 511 21 541 47
rect 641 21 671 47
rect 845 21 875 47
rect 937 21 967 47
rect 1042 21 1072 47
rect 1131 21 1161 47
<< polycont >>
rect 121 265 155 299
rect 417 265 451 299
rect 525 257 559 291
rect 325 169 359 203
rect 685 265 719 299
rect 1175 215 1209 249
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
rect 1259 527 1288 561
rect 75 485 109 527
rect 75 342 109 358
rect 167 477 201 493
rect 279 477 313 493
rect 201 358 211 387
rect 167 353 211 358
rect 167 341 245 353
rect 279 341 313 358
rect 371 485 405 527
rect 371 342 405 358
rect 463 477 497 493
rect 463 341 497 358
rect 593 477 627 493
rect 109 265 121 299
rect 155 265 171 299
rect 211 203 245 341
rect 401 265 417 299
rect 451 265 490 299
rect 525 291 559 307
rect 525 241 559 243
rect 593 203 627 358
rect 685 477 719 493
rect 685 341 719 358
rect 797 485 831 527
rect 797 342 831 358
rect 889 477 923 493
rect 669 265 685 299
rect 719 265 754 299
rect 167 169 245 203
rect 309 169 325 203
rect 359 169 375 203
rect 463 169 593 203
rect 75 119 109 135
rect 75 17 109 59
rect 167 119 201 169
rect 167 51 201 67
rect 279 119 313 135
rect 279 17 313 59
rect 463 119 497 169
rect 463 51 497 67
rect 685 119 719 135
rect 685 17 719 59
rect 797 119 831 135
rect 797 17 831 59
rect 889 119 923 358
rect 981 485 1015 527
rect 981 342 1015 358
rect 1083 477 1117 493
rect 1083 299 1117 419
rect 1175 485 1209 527
rect 1175 403 1209 419
rect 1041 265 1117 299
rect 1083 165 1117 265
rect 1159 215 1175 249
rect 1209 215 1225 249
rect 889 51 923 67
rect 981 119 1015 135
rect 981 17 1015 59
rect 1083 51 1117 67
rect 1175 165 1209 181
rect 1175 17 1209 59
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
rect 1259 -17 1288 17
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
rect 279 428 313 462
rect 211 353 245 387
rect 463 428 497 462
rect 75 265 109 299
rect 417 265 451 299
rect 525 257 559 277
rect 525 243 559 257
rect 685 428 719 462
rect 325 169 359 203
rect 593 169 627 203
rect 1175 215 1209 249
rect 889 83 923 117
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
<< metal1 >>
rect 0 561 1288 592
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
rect 1259 527 1288 561
rect 0 496 1288 527
rect 267 462 731 468
rect 267 428 279 462
rect 313 428 463 462
rect 497 428 685 462
rect 719 428 731 462
rect 267 422 731 428
rect 199 387 571 393
rect 199 353 211 387
rect 245 353 571 387
rect 199 347 571 353
rect 63 299 463 305
rect 63 265 75 299
rect 109 265 417 299
rect 451 265 463 299
rect 63 259 463 265
rect 513 277 571 347
rect 513 243 525 277
rect 559 243 571 277
rect 513 237 571 243
rect 1163 249 1221 255
rect 1163 215 1175 249
rect 1209 215 1221 249
rect 1163 209 1221 215
rect 313 203 371 209
rect 313 169 325 203
rect 359 169 371 203
rect 313 123 371 169
rect 581 203 1221 209
rect 581 169 593 203
rect 627 169 1221 203
rect 581 163 1221 169
rect 313 117 935 123
rect 313 83 889 117
rect 923 83 935 117
rect 313 77 935 83
rect 0 17 1288 48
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
rect 1259 -17 1288 17
rect 0 -48 1288 -17
<< labels >>
flabel locali 673 265 707 299 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 121 265 155 299 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 1041 265 1075 299 0 FreeSans 320 0 0 0 X
port 7 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 1288 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1288 261
string MASKHINTS_NSDM 0 -38 1288 203
string MASKHINTS_PSDM 0 271 1288 582
string MASKHINTS_STDCELL 0 0 1288 544
<< end >>
