magic
tech sky130A
magscale 1 2
timestamp 1797441608
<< checkpaint >>
rect -1260 1842 4020 1852
rect -1298 -999 4058 1842
rect -1260 -1308 4020 -999
<< nwell >>
rect -38 261 2798 582
<< pwell >>
rect 0 -17 2760 261
<< pmos >>
rect 101 353 131 497
rect 193 353 223 497
rect 447 353 477 497
rect 701 353 731 497
rect 773 353 803 497
rect 977 353 1007 497
rect 1069 353 1099 497
rect 1329 353 1359 497
rect 1583 353 1613 497
rect 1837 353 1867 497
rect 1909 353 1939 497
rect 2185 353 2215 497
rect 2389 353 2419 497
rect 2481 353 2511 497
rect 2573 353 2603 497
<< nmoslvt >>
rect 101 47 131 137
rect 193 47 223 137
rect 447 47 477 137
rect 701 47 731 137
rect 773 47 803 137
rect 977 47 1007 137
rect 1069 47 1099 137
rect 1329 47 1359 137
rect 1583 47 1613 137
rect 1837 47 1867 137
rect 1909 47 1939 137
rect 1981 47 2011 137
rect 2185 47 2215 137
rect 2389 47 2419 137
rect 2481 47 2511 137
<< ndiff >>
rect 41 125 101 137
rect 41 59 53 125
rect 87 59 101 125
rect 41 47 101 59
rect 131 125 193 137
rect 131 67 145 125
rect 179 67 193 125
rect 131 47 193 67
rect 223 125 283 137
rect 223 67 237 125
rect 271 67 283 125
rect 223 47 283 67
rect 387 125 447 137
rect 387 59 399 125
rect 433 59 447 125
rect 387 47 447 59
rect 477 125 537 137
rect 477 67 491 125
rect 525 67 537 125
rect 477 47 537 67
rect 641 125 701 137
rect 641 67 653 125
rect 687 67 701 125
rect 641 47 701 67
rect 731 47 773 137
rect 803 125 863 137
rect 803 59 817 125
rect 851 59 863 125
rect 803 47 863 59
rect 917 125 977 137
rect 917 59 929 125
rect 963 59 977 125
rect 917 47 977 59
rect 1007 47 1069 137
rect 1099 125 1159 137
rect 1099 67 1113 125
rect 1147 67 1159 125
rect 1099 47 1159 67
rect 1269 125 1329 137
rect 1269 67 1281 125
rect 1315 67 1329 125
rect 1269 47 1329 67
rect 1359 125 1419 137
rect 1359 67 1373 125
rect 1407 67 1419 125
rect 1359 47 1419 67
rect 1523 125 1583 137
rect 1523 59 1535 125
rect 1569 59 1583 125
rect 1523 47 1583 59
rect 1613 125 1673 137
rect 1613 67 1627 125
rect 1661 67 1673 125
rect 1613 47 1673 67
rect 1777 125 1837 137
rect 1777 67 1789 125
rect 1823 67 1837 125
rect 1777 47 1837 67
rect 1867 47 1909 137
rect 1939 47 1981 137
rect 2011 125 2071 137
rect 2011 59 2025 125
rect 2059 59 2071 125
rect 2011 47 2071 59
rect 2125 125 2185 137
rect 2125 59 2137 125
rect 2171 59 2185 125
rect 2125 47 2185 59
rect 2215 125 2275 137
rect 2215 67 2229 125
rect 2263 67 2275 125
rect 2215 47 2275 67
rect 2329 125 2389 137
rect 2329 59 2341 125
rect 2375 59 2389 125
rect 2329 47 2389 59
rect 2419 125 2481 137
rect 2419 67 2433 125
rect 2467 67 2481 125
rect 2419 47 2481 67
rect 2511 125 2571 137
rect 2511 59 2525 125
rect 2559 59 2571 125
rect 2511 47 2571 59
<< pdiff >>
rect 41 485 101 497
rect 41 365 53 485
rect 87 365 101 485
rect 41 353 101 365
rect 131 477 193 497
rect 131 365 145 477
rect 179 365 193 477
rect 131 353 193 365
rect 223 477 283 497
rect 223 365 237 477
rect 271 365 283 477
rect 223 353 283 365
rect 387 485 447 497
rect 387 365 399 485
rect 433 365 447 485
rect 387 353 447 365
rect 477 477 537 497
rect 477 365 491 477
rect 525 365 537 477
rect 477 353 537 365
rect 641 477 701 497
rect 641 365 653 477
rect 687 365 701 477
rect 641 353 701 365
rect 731 353 773 497
rect 803 485 863 497
rect 803 365 817 485
rect 851 365 863 485
rect 803 353 863 365
rect 917 477 977 497
rect 917 365 929 477
rect 963 365 977 477
rect 917 353 977 365
rect 1007 485 1069 497
rect 1007 365 1021 485
rect 1055 365 1069 485
rect 1007 353 1069 365
rect 1099 477 1159 497
rect 1099 365 1113 477
rect 1147 365 1159 477
rect 1099 353 1159 365
rect 1269 477 1329 497
rect 1269 365 1281 477
rect 1315 365 1329 477
rect 1269 353 1329 365
rect 1359 477 1419 497
rect 1359 365 1373 477
rect 1407 365 1419 477
rect 1359 353 1419 365
rect 1523 485 1583 497
rect 1523 365 1535 485
rect 1569 365 1583 485
rect 1523 353 1583 365
rect 1613 477 1673 497
rect 1613 365 1627 477
rect 1661 365 1673 477
rect 1613 353 1673 365
rect 1777 477 1837 497
rect 1777 365 1789 477
rect 1823 365 1837 477
rect 1777 353 1837 365
rect 1867 353 1909 497
rect 1939 485 2071 497
rect 1939 365 2025 485
rect 2059 365 2071 485
rect 1939 353 2071 365
rect 2125 485 2185 497
rect 2125 365 2137 485
rect 2171 365 2185 485
rect 2125 353 2185 365
rect 2215 477 2275 497
rect 2215 365 2229 477
rect 2263 365 2275 477
rect 2215 353 2275 365
rect 2329 485 2389 497
rect 2329 365 2341 485
rect 2375 365 2389 485
rect 2329 353 2389 365
rect 2419 477 2481 497
rect 2419 365 2433 477
rect 2467 365 2481 477
rect 2419 353 2481 365
rect 2511 485 2573 497
rect 2511 365 2525 485
rect 2559 365 2573 485
rect 2511 353 2573 365
rect 2603 477 2663 497
rect 2603 365 2617 477
rect 2651 365 2663 477
rect 2603 353 2663 365
<< ndiffc >>
rect 53 59 87 125
rect 145 67 179 125
rect 237 67 271 125
rect 399 59 433 125
rect 491 67 525 125
rect 653 67 687 125
rect 817 59 851 125
rect 929 59 963 125
rect 1113 67 1147 125
rect 1281 67 1315 125
rect 1373 67 1407 125
rect 1535 59 1569 125
rect 1627 67 1661 125
rect 1789 67 1823 125
rect 2025 59 2059 125
rect 2137 59 2171 125
rect 2229 67 2263 125
rect 2341 59 2375 125
rect 2433 67 2467 125
rect 2525 59 2559 125
<< pdiffc >>
rect 53 365 87 485
rect 145 365 179 477
rect 237 365 271 477
rect 399 365 433 485
rect 491 365 525 477
rect 653 365 687 477
rect 817 365 851 485
rect 929 365 963 477
rect 1021 365 1055 485
rect 1113 365 1147 477
rect 1281 365 1315 477
rect 1373 365 1407 477
rect 1535 365 1569 485
rect 1627 365 1661 477
rect 1789 365 1823 477
rect 2025 365 2059 485
rect 2137 365 2171 485
rect 2229 365 2263 477
rect 2341 365 2375 485
rect 2433 365 2467 477
rect 2525 365 2559 485
rect 2617 365 2651 477
<< poly >>
rect 101 497 131 523
rect 193 497 223 523
rect 447 497 477 523
rect 701 497 731 523
rect 773 497 803 523
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1329 497 1359 523
rect 1583 497 1613 523
rect 1837 497 1867 523
rect 1909 497 1939 523
rect 2185 497 2215 523
rect 2389 497 2419 523
rect 2481 497 2511 523
rect 2573 497 2603 523
rect 101 219 131 353
rect 193 306 223 353
rect 305 306 371 316
rect 447 306 477 353
rect 193 272 321 306
rect 355 272 477 306
rect 305 262 371 272
rect 37 209 131 219
rect 305 209 371 219
rect 37 175 53 209
rect 87 175 131 209
rect 37 165 131 175
rect 101 137 131 165
rect 193 175 321 209
rect 355 175 371 209
rect 193 137 223 175
rect 305 165 371 175
rect 447 209 477 272
rect 553 306 619 316
rect 701 306 731 353
rect 553 272 569 306
rect 603 272 731 306
rect 773 316 803 353
rect 773 306 867 316
rect 773 272 817 306
rect 851 272 867 306
rect 553 262 619 272
rect 773 262 867 272
rect 447 175 731 209
rect 447 137 477 175
rect 701 137 731 175
rect 773 137 803 262
rect 977 219 1007 353
rect 913 209 1007 219
rect 913 175 929 209
rect 963 175 1007 209
rect 913 165 1007 175
rect 977 137 1007 165
rect 1069 209 1099 353
rect 1329 306 1359 353
rect 1441 306 1507 316
rect 1329 272 1457 306
rect 1491 272 1507 306
rect 1441 262 1507 272
rect 1583 306 1613 353
rect 1837 306 1867 353
rect 1583 272 1867 306
rect 1909 306 1939 353
rect 2009 306 2075 316
rect 1909 272 2025 306
rect 2059 272 2075 306
rect 1181 209 1247 219
rect 1441 209 1507 219
rect 1583 209 1613 272
rect 1069 175 1197 209
rect 1231 175 1247 209
rect 1069 137 1099 175
rect 1181 165 1247 175
rect 1329 175 1457 209
rect 1491 175 1613 209
rect 1329 137 1359 175
rect 1441 165 1507 175
rect 1583 137 1613 175
rect 1689 209 1755 219
rect 1689 175 1705 209
rect 1739 175 1867 209
rect 1689 165 1755 175
rect 1837 137 1867 175
rect 1909 137 1939 272
rect 2009 262 2075 272
rect 2185 219 2215 353
rect 2389 316 2419 353
rect 2325 306 2419 316
rect 2481 306 2511 353
rect 2325 272 2341 306
rect 2375 272 2511 306
rect 2325 262 2419 272
rect 2009 209 2075 219
rect 1981 175 2025 209
rect 2059 175 2075 209
rect 1981 165 2075 175
rect 2121 209 2215 219
rect 2121 175 2137 209
rect 2171 175 2215 209
rect 2121 165 2215 175
rect 1981 137 2011 165
rect 2185 137 2215 165
rect 2389 137 2419 262
rect 2481 137 2511 272
rect 2573 219 2603 353
rect 2555 209 2621 219
rect 2555 175 2571 209
rect 2605 175 2621 209
rect 2555 165 2621 175
rect 101 21 131 47
rect 193 21 223 47
rect 447 21 477 47
rect 701 21 731 47
rect 773 21 803 47
rect 977 21 1007 47
rect 1069 21 1099 47
rect 1329 21 1359 47
rect 1583 21 1613 47
rect 1837 21 1867 47
rect 1909 21 1939 47
rect 1981 21 2011 47
rect 2185 21 2215 47
rect 2389 21 2419 47
rect 2481 21 2511 47
<< polycont >>
rect 321 272 355 306
rect 53 175 87 209
rect 321 175 355 209
rect 569 272 603 306
rect 817 272 851 306
rect 929 175 963 209
rect 1457 272 1491 306
rect 2025 272 2059 306
rect 1197 175 1231 209
rect 1457 175 1491 209
rect 1705 175 1739 209
rect 2341 272 2375 306
rect 2025 175 2059 209
rect 2137 175 2171 209
rect 2571 175 2605 209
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
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2760 561
rect 53 485 87 527
rect 53 349 87 365
rect 145 477 179 493
rect 37 175 53 209
rect 87 175 103 209
rect 53 125 87 141
rect 53 17 87 59
rect 145 125 179 365
rect 145 51 179 67
rect 237 477 271 493
rect 237 125 271 365
rect 399 485 433 527
rect 399 349 433 365
rect 491 477 525 493
rect 491 306 525 365
rect 653 477 687 493
rect 305 272 321 306
rect 355 272 371 306
rect 491 272 569 306
rect 603 272 619 306
rect 491 209 525 272
rect 305 175 321 209
rect 355 175 525 209
rect 237 51 271 67
rect 399 125 433 141
rect 399 17 433 59
rect 491 125 525 175
rect 491 51 525 67
rect 653 125 687 365
rect 817 485 851 527
rect 817 349 851 365
rect 929 477 963 493
rect 929 306 963 365
rect 1021 485 1055 527
rect 1021 349 1055 365
rect 1113 477 1147 493
rect 1113 306 1147 365
rect 1281 477 1315 493
rect 1281 306 1315 365
rect 801 272 817 306
rect 851 272 1315 306
rect 913 175 929 209
rect 963 175 979 209
rect 653 51 687 67
rect 817 125 851 141
rect 817 17 851 59
rect 929 125 963 141
rect 929 17 963 59
rect 1113 125 1147 272
rect 1181 175 1197 209
rect 1231 175 1247 209
rect 1113 51 1147 67
rect 1281 125 1315 272
rect 1281 51 1315 67
rect 1373 477 1407 493
rect 1373 125 1407 365
rect 1535 485 1569 527
rect 1535 349 1569 365
rect 1627 477 1661 493
rect 1627 306 1661 365
rect 1441 272 1457 306
rect 1491 272 1661 306
rect 1627 209 1661 272
rect 1789 477 1823 493
rect 1441 175 1457 209
rect 1491 175 1507 209
rect 1627 175 1705 209
rect 1739 175 1755 209
rect 1373 51 1407 67
rect 1535 125 1569 141
rect 1535 17 1569 59
rect 1627 125 1661 175
rect 1627 51 1661 67
rect 1789 125 1823 365
rect 2025 485 2059 527
rect 2025 349 2059 365
rect 2137 485 2171 527
rect 2137 349 2171 365
rect 2229 477 2263 493
rect 2229 306 2263 365
rect 2341 485 2375 527
rect 2341 349 2375 365
rect 2433 477 2467 493
rect 2009 272 2025 306
rect 2059 272 2341 306
rect 2375 272 2391 306
rect 2009 175 2025 209
rect 2059 175 2075 209
rect 2121 175 2137 209
rect 2171 175 2187 209
rect 1789 51 1823 67
rect 2025 125 2059 141
rect 2025 17 2059 59
rect 2137 125 2171 141
rect 2137 17 2171 59
rect 2229 125 2263 272
rect 2229 51 2263 67
rect 2341 125 2375 141
rect 2341 17 2375 59
rect 2433 125 2467 365
rect 2525 485 2559 527
rect 2525 349 2559 365
rect 2617 477 2651 493
rect 2617 349 2651 365
rect 2555 175 2571 209
rect 2605 175 2621 209
rect 2433 51 2467 67
rect 2525 125 2559 141
rect 2525 17 2559 59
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
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2760 17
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
rect 1777 527 1811 561
rect 1869 527 1903 561
rect 1961 527 1995 561
rect 2053 527 2087 561
rect 2145 527 2179 561
rect 2237 527 2271 561
rect 2329 527 2363 561
rect 2421 527 2455 561
rect 2513 527 2547 561
rect 2605 527 2639 561
rect 2697 527 2731 561
rect 321 272 355 306
rect 237 83 271 117
rect 929 175 963 209
rect 653 83 687 117
rect 1197 175 1231 209
rect 1373 403 1407 437
rect 1789 403 1823 437
rect 1457 175 1491 209
rect 2025 175 2059 209
rect 2137 175 2171 209
rect 2617 403 2651 437
rect 2571 175 2605 209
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
rect 1777 -17 1811 17
rect 1869 -17 1903 17
rect 1961 -17 1995 17
rect 2053 -17 2087 17
rect 2145 -17 2179 17
rect 2237 -17 2271 17
rect 2329 -17 2363 17
rect 2421 -17 2455 17
rect 2513 -17 2547 17
rect 2605 -17 2639 17
rect 2697 -17 2731 17
<< metal1 >>
rect 0 561 2760 592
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
rect 1719 527 1777 561
rect 1811 527 1869 561
rect 1903 527 1961 561
rect 1995 527 2053 561
rect 2087 527 2145 561
rect 2179 527 2237 561
rect 2271 527 2329 561
rect 2363 527 2421 561
rect 2455 527 2513 561
rect 2547 527 2605 561
rect 2639 527 2697 561
rect 2731 527 2760 561
rect 0 496 2760 527
rect 1361 437 2663 443
rect 1361 403 1373 437
rect 1407 403 1789 437
rect 1823 403 2617 437
rect 2651 403 2663 437
rect 1361 397 2663 403
rect 309 306 1503 312
rect 309 272 321 306
rect 355 272 1503 306
rect 309 266 1503 272
rect 917 209 975 215
rect 917 175 929 209
rect 963 175 975 209
rect 917 123 975 175
rect 225 117 975 123
rect 225 83 237 117
rect 271 83 653 117
rect 687 83 975 117
rect 225 77 975 83
rect 1185 209 1243 215
rect 1185 175 1197 209
rect 1231 175 1243 209
rect 1185 123 1243 175
rect 1445 209 1503 266
rect 1445 175 1457 209
rect 1491 175 1503 209
rect 1445 169 1503 175
rect 2013 209 2071 215
rect 2013 175 2025 209
rect 2059 175 2071 209
rect 2013 123 2071 175
rect 2125 209 2183 397
rect 2125 175 2137 209
rect 2171 175 2183 209
rect 2125 169 2183 175
rect 2559 209 2617 215
rect 2559 175 2571 209
rect 2605 175 2617 209
rect 2559 123 2617 175
rect 1185 77 2617 123
rect 0 17 2760 48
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
rect 1719 -17 1777 17
rect 1811 -17 1869 17
rect 1903 -17 1961 17
rect 1995 -17 2053 17
rect 2087 -17 2145 17
rect 2179 -17 2237 17
rect 2271 -17 2329 17
rect 2363 -17 2421 17
rect 2455 -17 2513 17
rect 2547 -17 2605 17
rect 2639 -17 2697 17
rect 2731 -17 2760 17
rect 0 -48 2760 -17
<< labels >>
flabel viali 321 272 355 306 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 53 175 87 209 0 FreeSans 320 0 0 0 D
port 2 nsew signal input
flabel viali 2571 175 2605 209 0 FreeSans 320 0 0 0 SET_B
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 2433 383 2467 417 0 FreeSans 320 0 0 0 Q
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 2760 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 2760 261
string MASKHINTS_NSDM 0 -38 2760 203
string MASKHINTS_PSDM 0 271 2760 582
string MASKHINTS_STDCELL 0 0 2760 544
<< end >>
