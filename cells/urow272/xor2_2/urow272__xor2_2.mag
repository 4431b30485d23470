magic
tech sky130A
magscale 1 2
timestamp 1797450480
<< checkpaint >>
rect -1260 1842 2548 1852
rect -1298 -999 2586 1842
rect -1260 -1308 2548 -999
<< nwell >>
rect -38 261 1326 582
<< pwell >>
rect 0 -17 1288 261
<< pmos >>
rect 169 346 199 497
rect 373 346 403 497
rect 465 346 495 497
rect 557 346 587 497
rect 687 346 717 497
rect 891 346 921 497
rect 983 346 1013 497
rect 1078 346 1108 497
rect 1167 346 1197 497
<< nmoslvt >>
rect 169 47 199 131
rect 373 47 403 131
rect 465 47 495 131
rect 557 47 587 131
rect 687 47 717 131
rect 891 47 921 131
rect 983 47 1013 131
rect 1078 47 1108 177
rect 1167 47 1197 177
<< ndiff >>
rect 1028 131 1078 177
rect 109 119 169 131
rect 109 59 121 119
rect 155 59 169 119
rect 109 47 169 59
rect 199 119 259 131
rect 199 67 213 119
rect 247 67 259 119
rect 199 47 259 67
rect 313 119 373 131
rect 313 59 325 119
rect 359 59 373 119
rect 313 47 373 59
rect 403 47 465 131
rect 495 119 557 131
rect 495 67 509 119
rect 543 67 557 119
rect 495 47 557 67
rect 587 47 687 131
rect 717 119 777 131
rect 717 59 731 119
rect 765 59 777 119
rect 717 47 777 59
rect 831 119 891 131
rect 831 59 843 119
rect 877 59 891 119
rect 831 47 891 59
rect 921 119 983 131
rect 921 67 935 119
rect 969 67 983 119
rect 921 47 983 67
rect 1013 119 1078 131
rect 1013 59 1027 119
rect 1061 59 1078 119
rect 1013 47 1078 59
rect 1108 165 1167 177
rect 1108 67 1119 165
rect 1153 67 1167 165
rect 1108 47 1167 67
rect 1197 165 1257 177
rect 1197 59 1211 165
rect 1245 59 1257 165
rect 1197 47 1257 59
<< pdiff >>
rect 109 485 169 497
rect 109 358 121 485
rect 155 358 169 485
rect 109 346 169 358
rect 199 477 259 497
rect 199 358 213 477
rect 247 358 259 477
rect 199 346 259 358
rect 313 477 373 497
rect 313 358 325 477
rect 359 358 373 477
rect 313 346 373 358
rect 403 485 465 497
rect 403 358 417 485
rect 451 358 465 485
rect 403 346 465 358
rect 495 477 557 497
rect 495 358 509 477
rect 543 358 557 477
rect 495 346 557 358
rect 587 477 687 497
rect 587 358 639 477
rect 673 358 687 477
rect 587 346 687 358
rect 717 477 777 497
rect 717 358 731 477
rect 765 358 777 477
rect 717 346 777 358
rect 831 485 891 497
rect 831 358 843 485
rect 877 358 891 485
rect 831 346 891 358
rect 921 477 983 497
rect 921 358 935 477
rect 969 358 983 477
rect 921 346 983 358
rect 1013 485 1078 497
rect 1013 358 1027 485
rect 1061 358 1078 485
rect 1013 346 1078 358
rect 1108 477 1167 497
rect 1108 358 1119 477
rect 1153 358 1167 477
rect 1108 346 1167 358
rect 1197 485 1257 497
rect 1197 358 1211 485
rect 1245 358 1257 485
rect 1197 346 1257 358
<< ndiffc >>
rect 121 59 155 119
rect 213 67 247 119
rect 325 59 359 119
rect 509 67 543 119
rect 731 59 765 119
rect 843 59 877 119
rect 935 67 969 119
rect 1027 59 1061 119
rect 1119 67 1153 165
rect 1211 59 1245 165
<< pdiffc >>
rect 121 358 155 485
rect 213 358 247 477
rect 325 358 359 477
rect 417 358 451 485
rect 509 358 543 477
rect 639 358 673 477
rect 731 358 765 477
rect 843 358 877 485
rect 935 358 969 477
rect 1027 358 1061 485
rect 1119 358 1153 477
rect 1211 358 1245 485
<< poly >>
rect 169 497 199 523
rect 373 497 403 523
rect 465 497 495 523
rect 557 497 587 523
rect 687 497 717 523
rect 891 497 921 523
rect 983 497 1013 523
rect 1078 497 1108 523
rect 1167 497 1197 523
rect 169 309 199 346
rect 151 299 217 309
rect 151 265 167 299
rect 201 265 217 299
rect 151 255 217 265
rect 169 131 199 255
rect 373 213 403 346
rect 465 309 495 346
rect 447 299 513 309
rect 557 301 587 346
rect 687 309 717 346
rect 447 265 463 299
rect 497 265 513 299
rect 447 255 513 265
rect 555 291 621 301
rect 555 257 571 291
rect 605 257 621 291
rect 355 203 421 213
rect 355 169 371 203
rect 405 169 421 203
rect 355 159 421 169
rect 373 131 403 159
rect 465 131 495 255
rect 555 247 621 257
rect 687 299 781 309
rect 891 299 921 346
rect 983 299 1013 346
rect 687 265 731 299
rect 765 265 1013 299
rect 687 255 781 265
rect 557 131 587 247
rect 687 131 717 255
rect 891 131 921 265
rect 983 131 1013 265
rect 1078 249 1108 346
rect 1167 259 1197 346
rect 1167 249 1261 259
rect 1078 215 1211 249
rect 1245 215 1261 249
rect 1078 177 1108 215
rect 1167 205 1261 215
rect 1167 177 1197 205
rect 169 21 199 47
rect 373 21 403 47
rect 465 21 495 47
rect 557 21 587 47
rect 687 21 717 47
rect 891 21 921 47
rect 983 21 1013 47
rect 1078 21 1108 47
rect 1167 21 1197 47
<< polycont >>
rect 167 265 201 299
rect 463 265 497 299
rect 571 257 605 291
rect 371 169 405 203
rect 731 265 765 299
rect 1211 215 1245 249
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
rect 121 485 155 527
rect 121 342 155 358
rect 213 477 247 493
rect 325 477 359 493
rect 247 358 257 387
rect 213 353 257 358
rect 213 341 291 353
rect 325 341 359 358
rect 417 485 451 527
rect 417 342 451 358
rect 509 477 543 493
rect 509 341 543 358
rect 639 477 673 493
rect 155 265 167 299
rect 201 265 217 299
rect 257 203 291 341
rect 447 265 463 299
rect 497 265 536 299
rect 571 291 605 307
rect 571 241 605 243
rect 639 203 673 358
rect 731 477 765 493
rect 731 341 765 358
rect 843 485 877 527
rect 843 342 877 358
rect 935 477 969 493
rect 715 265 731 299
rect 765 265 800 299
rect 213 169 291 203
rect 355 169 371 203
rect 405 169 421 203
rect 509 169 639 203
rect 121 119 155 135
rect 121 17 155 59
rect 213 119 247 169
rect 213 51 247 67
rect 325 119 359 135
rect 325 17 359 59
rect 509 119 543 169
rect 509 51 543 67
rect 731 119 765 135
rect 731 17 765 59
rect 843 119 877 135
rect 843 17 877 59
rect 935 119 969 358
rect 1027 485 1061 527
rect 1027 342 1061 358
rect 1119 477 1153 493
rect 1119 299 1153 358
rect 1211 485 1245 527
rect 1211 342 1245 358
rect 1041 265 1153 299
rect 1119 165 1153 265
rect 1195 215 1211 249
rect 1245 215 1261 249
rect 935 51 969 67
rect 1027 119 1061 135
rect 1027 17 1061 59
rect 1119 51 1153 67
rect 1211 165 1245 181
rect 1211 17 1245 59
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
rect 325 428 359 462
rect 257 353 291 387
rect 509 428 543 462
rect 121 265 155 299
rect 463 265 497 299
rect 571 257 605 277
rect 571 243 605 257
rect 731 428 765 462
rect 371 169 405 203
rect 639 169 673 203
rect 1211 215 1245 249
rect 935 83 969 117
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
rect 313 462 777 468
rect 313 428 325 462
rect 359 428 509 462
rect 543 428 731 462
rect 765 428 777 462
rect 313 422 777 428
rect 245 387 617 393
rect 245 353 257 387
rect 291 353 617 387
rect 245 347 617 353
rect 109 299 509 305
rect 109 265 121 299
rect 155 265 463 299
rect 497 265 509 299
rect 109 259 509 265
rect 559 277 617 347
rect 559 243 571 277
rect 605 243 617 277
rect 559 237 617 243
rect 1199 249 1257 255
rect 1199 215 1211 249
rect 1245 215 1257 249
rect 1199 209 1257 215
rect 359 203 417 209
rect 359 169 371 203
rect 405 169 417 203
rect 359 123 417 169
rect 627 203 1257 209
rect 627 169 639 203
rect 673 169 1257 203
rect 627 163 1257 169
rect 359 117 981 123
rect 359 83 935 117
rect 969 83 981 117
rect 359 77 981 83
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
flabel locali 765 265 799 299 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel viali 121 265 155 299 0 FreeSans 320 0 0 0 B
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
