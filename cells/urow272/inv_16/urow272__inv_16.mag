magic
tech sky130A
magscale 1 2
timestamp 1797439512
<< checkpaint >>
rect -1260 1842 2916 1852
rect -1298 -999 2954 1842
rect -1260 -1308 2916 -999
<< nwell >>
rect -38 261 1694 582
<< pwell >>
rect 0 -17 1656 261
<< pmos >>
rect 123 297 153 497
rect 215 297 245 497
rect 307 297 337 497
rect 399 297 429 497
rect 491 297 521 497
rect 583 297 613 497
rect 675 297 705 497
rect 767 297 797 497
rect 859 297 889 497
rect 951 297 981 497
rect 1043 297 1073 497
rect 1135 297 1165 497
rect 1227 297 1257 497
rect 1319 297 1349 497
rect 1411 297 1441 497
rect 1503 297 1533 497
<< nmoslvt >>
rect 123 47 153 177
rect 215 47 245 177
rect 307 47 337 177
rect 399 47 429 177
rect 491 47 521 177
rect 583 47 613 177
rect 675 47 705 177
rect 767 47 797 177
rect 859 47 889 177
rect 951 47 981 177
rect 1043 47 1073 177
rect 1135 47 1165 177
rect 1227 47 1257 177
rect 1319 47 1349 177
rect 1411 47 1441 177
rect 1503 47 1533 177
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
rect 429 165 491 177
rect 429 59 443 165
rect 477 59 491 165
rect 429 47 491 59
rect 521 165 583 177
rect 521 67 535 165
rect 569 67 583 165
rect 521 47 583 67
rect 613 165 675 177
rect 613 59 627 165
rect 661 59 675 165
rect 613 47 675 59
rect 705 165 767 177
rect 705 67 719 165
rect 753 67 767 165
rect 705 47 767 67
rect 797 165 859 177
rect 797 59 811 165
rect 845 59 859 165
rect 797 47 859 59
rect 889 165 951 177
rect 889 67 903 165
rect 937 67 951 165
rect 889 47 951 67
rect 981 165 1043 177
rect 981 59 995 165
rect 1029 59 1043 165
rect 981 47 1043 59
rect 1073 165 1135 177
rect 1073 67 1087 165
rect 1121 67 1135 165
rect 1073 47 1135 67
rect 1165 165 1227 177
rect 1165 59 1179 165
rect 1213 59 1227 165
rect 1165 47 1227 59
rect 1257 165 1319 177
rect 1257 67 1271 165
rect 1305 67 1319 165
rect 1257 47 1319 67
rect 1349 165 1411 177
rect 1349 59 1363 165
rect 1397 59 1411 165
rect 1349 47 1411 59
rect 1441 165 1503 177
rect 1441 67 1455 165
rect 1489 67 1503 165
rect 1441 47 1503 67
rect 1533 165 1593 177
rect 1533 59 1547 165
rect 1581 59 1593 165
rect 1533 47 1593 59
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
rect 613 485 675 497
rect 613 309 627 485
rect 661 309 675 485
rect 613 297 675 309
rect 705 477 767 497
rect 705 309 719 477
rect 753 309 767 477
rect 705 297 767 309
rect 797 485 859 497
rect 797 309 811 485
rect 845 309 859 485
rect 797 297 859 309
rect 889 477 951 497
rect 889 309 903 477
rect 937 309 951 477
rect 889 297 951 309
rect 981 485 1043 497
rect 981 309 995 485
rect 1029 309 1043 485
rect 981 297 1043 309
rect 1073 477 1135 497
rect 1073 309 1087 477
rect 1121 309 1135 477
rect 1073 297 1135 309
rect 1165 485 1227 497
rect 1165 309 1179 485
rect 1213 309 1227 485
rect 1165 297 1227 309
rect 1257 477 1319 497
rect 1257 309 1271 477
rect 1305 309 1319 477
rect 1257 297 1319 309
rect 1349 485 1411 497
rect 1349 309 1363 485
rect 1397 309 1411 485
rect 1349 297 1411 309
rect 1441 477 1503 497
rect 1441 309 1455 477
rect 1489 309 1503 477
rect 1441 297 1503 309
rect 1533 485 1593 497
rect 1533 309 1547 485
rect 1581 309 1593 485
rect 1533 297 1593 309
<< ndiffc >>
rect 75 59 109 165
rect 167 67 201 165
rect 259 59 293 165
rect 351 67 385 165
rect 443 59 477 165
rect 535 67 569 165
rect 627 59 661 165
rect 719 67 753 165
rect 811 59 845 165
rect 903 67 937 165
rect 995 59 1029 165
rect 1087 67 1121 165
rect 1179 59 1213 165
rect 1271 67 1305 165
rect 1363 59 1397 165
rect 1455 67 1489 165
rect 1547 59 1581 165
<< pdiffc >>
rect 75 309 109 485
rect 167 309 201 477
rect 259 309 293 485
rect 351 309 385 477
rect 443 309 477 485
rect 535 309 569 477
rect 627 309 661 485
rect 719 309 753 477
rect 811 309 845 485
rect 903 309 937 477
rect 995 309 1029 485
rect 1087 309 1121 477
rect 1179 309 1213 485
rect 1271 309 1305 477
rect 1363 309 1397 485
rect 1455 309 1489 477
rect 1547 309 1581 485
<< poly >>
rect 123 497 153 523
rect 215 497 245 523
rect 307 497 337 523
rect 399 497 429 523
rect 491 497 521 523
rect 583 497 613 523
rect 675 497 705 523
rect 767 497 797 523
rect 859 497 889 523
rect 951 497 981 523
rect 1043 497 1073 523
rect 1135 497 1165 523
rect 1227 497 1257 523
rect 1319 497 1349 523
rect 1411 497 1441 523
rect 1503 497 1533 523
rect 123 259 153 297
rect 215 259 245 297
rect 307 259 337 297
rect 399 259 429 297
rect 491 259 521 297
rect 583 259 613 297
rect 675 259 705 297
rect 767 259 797 297
rect 859 259 889 297
rect 951 259 981 297
rect 1043 259 1073 297
rect 1135 259 1165 297
rect 1227 259 1257 297
rect 1319 259 1349 297
rect 1411 259 1441 297
rect 1503 259 1533 297
rect 59 249 1533 259
rect 59 215 75 249
rect 109 215 1533 249
rect 59 205 1533 215
rect 123 177 153 205
rect 215 177 245 205
rect 307 177 337 205
rect 399 177 429 205
rect 491 177 521 205
rect 583 177 613 205
rect 675 177 705 205
rect 767 177 797 205
rect 859 177 889 205
rect 951 177 981 205
rect 1043 177 1073 205
rect 1135 177 1165 205
rect 1227 177 1257 205
rect 1319 177 1349 205
rect 1411 177 1441 205
rect 1503 177 1533 205
rect 123 21 153 47
rect 215 21 245 47
rect 307 21 337 47
rect 399 21 429 47
rect 491 21 521 47
rect 583 21 613 47
rect 675 21 705 47
rect 767 21 797 47
rect 859 21 889 47
rect 951 21 981 47
rect 1043 21 1073 47
rect 1135 21 1165 47
rect 1227 21 1257 47
rect 1319 21 1349 47
rect 1411 21 1441 47
rect 1503 21 1533 47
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
rect 719 477 753 493
rect 719 249 753 309
rect 811 485 845 527
rect 811 293 845 309
rect 903 477 937 493
rect 903 249 937 309
rect 995 485 1029 527
rect 995 293 1029 309
rect 1087 477 1121 493
rect 1087 249 1121 309
rect 1179 485 1213 527
rect 1179 293 1213 309
rect 1271 477 1305 493
rect 1271 249 1305 309
rect 1363 485 1397 527
rect 1363 293 1397 309
rect 1455 477 1489 493
rect 1455 249 1489 309
rect 1547 485 1581 527
rect 1547 293 1581 309
rect 58 215 75 249
rect 109 215 126 249
rect 167 215 1489 249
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
rect 535 165 569 215
rect 535 51 569 67
rect 627 165 661 181
rect 627 17 661 59
rect 719 165 753 215
rect 719 51 753 67
rect 811 165 845 181
rect 811 17 845 59
rect 903 165 937 215
rect 903 51 937 67
rect 995 165 1029 181
rect 995 17 1029 59
rect 1087 165 1121 215
rect 1087 51 1121 67
rect 1179 165 1213 181
rect 1179 17 1213 59
rect 1271 165 1305 215
rect 1271 51 1305 67
rect 1363 165 1397 181
rect 1363 17 1397 59
rect 1455 165 1489 215
rect 1455 51 1489 67
rect 1547 165 1581 181
rect 1547 17 1581 59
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
string FIXED_BBOX 0 0 1656 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 1656 261
string MASKHINTS_NSDM 0 -38 1656 203
string MASKHINTS_PSDM 0 271 1656 582
string MASKHINTS_STDCELL 0 0 1656 544
<< end >>
