magic
tech sky130A
magscale 1 2
timestamp 1797402041
<< checkpaint >>
rect -1260 1842 6596 1852
rect -1298 -999 6634 1842
rect -1260 -1308 6596 -999
<< nwell >>
rect -38 261 5374 582
<< pwell >>
rect 0 -17 5336 261
<< pmos >>
rect 977 387 1007 497
rect 1069 387 1099 497
rect 1161 387 1191 497
rect 1253 387 1283 497
rect 1349 413 1379 497
rect 1553 297 1583 497
rect 1645 297 1675 497
rect 1737 297 1767 497
<< nmoslvt >>
rect 99 47 129 177
rect 195 47 225 177
rect 291 47 321 177
rect 387 47 417 177
rect 483 47 513 177
rect 579 47 609 177
rect 675 47 705 177
rect 771 47 801 177
rect 977 47 1007 131
rect 1553 47 1583 131
rect 1941 47 1971 177
rect 2033 47 2063 177
rect 2125 47 2155 177
rect 2217 47 2247 177
rect 2309 47 2339 177
rect 2401 47 2431 177
rect 2493 47 2523 177
rect 2585 47 2615 177
rect 2677 47 2707 177
rect 2769 47 2799 177
rect 2861 47 2891 177
rect 2953 47 2983 177
rect 3045 47 3075 177
rect 3137 47 3167 177
rect 3229 47 3259 177
rect 3321 47 3351 177
rect 3413 47 3443 177
rect 3505 47 3535 177
rect 3597 47 3627 177
rect 3689 47 3719 177
rect 3781 47 3811 177
rect 3873 47 3903 177
rect 3965 47 3995 177
rect 4057 47 4087 177
rect 4149 47 4179 177
rect 4241 47 4271 177
rect 4333 47 4363 177
rect 4425 47 4455 177
rect 4517 47 4547 177
rect 4609 47 4639 177
rect 4701 47 4731 177
rect 4793 47 4823 177
rect 4885 47 4915 177
rect 4977 47 5007 177
rect 5069 47 5099 177
rect 5161 47 5191 177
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
rect 1881 165 1941 177
rect 801 47 863 67
rect 917 119 977 131
rect 917 67 929 119
rect 963 67 977 119
rect 917 47 977 67
rect 1007 119 1067 131
rect 1007 59 1021 119
rect 1055 59 1067 119
rect 1007 47 1067 59
rect 1493 119 1553 131
rect 1493 67 1505 119
rect 1539 67 1553 119
rect 1493 47 1553 67
rect 1583 119 1643 131
rect 1583 59 1597 119
rect 1631 59 1643 119
rect 1583 47 1643 59
rect 1881 59 1893 165
rect 1927 59 1941 165
rect 1881 47 1941 59
rect 1971 165 2033 177
rect 1971 67 1985 165
rect 2019 67 2033 165
rect 1971 47 2033 67
rect 2063 165 2125 177
rect 2063 59 2077 165
rect 2111 59 2125 165
rect 2063 47 2125 59
rect 2155 165 2217 177
rect 2155 67 2169 165
rect 2203 67 2217 165
rect 2155 47 2217 67
rect 2247 165 2309 177
rect 2247 59 2261 165
rect 2295 59 2309 165
rect 2247 47 2309 59
rect 2339 165 2401 177
rect 2339 67 2353 165
rect 2387 67 2401 165
rect 2339 47 2401 67
rect 2431 165 2493 177
rect 2431 59 2445 165
rect 2479 59 2493 165
rect 2431 47 2493 59
rect 2523 165 2585 177
rect 2523 67 2537 165
rect 2571 67 2585 165
rect 2523 47 2585 67
rect 2615 165 2677 177
rect 2615 59 2629 165
rect 2663 59 2677 165
rect 2615 47 2677 59
rect 2707 165 2769 177
rect 2707 67 2721 165
rect 2755 67 2769 165
rect 2707 47 2769 67
rect 2799 165 2861 177
rect 2799 59 2813 165
rect 2847 59 2861 165
rect 2799 47 2861 59
rect 2891 165 2953 177
rect 2891 67 2905 165
rect 2939 67 2953 165
rect 2891 47 2953 67
rect 2983 165 3045 177
rect 2983 59 2997 165
rect 3031 59 3045 165
rect 2983 47 3045 59
rect 3075 165 3137 177
rect 3075 67 3089 165
rect 3123 67 3137 165
rect 3075 47 3137 67
rect 3167 165 3229 177
rect 3167 59 3181 165
rect 3215 59 3229 165
rect 3167 47 3229 59
rect 3259 165 3321 177
rect 3259 67 3273 165
rect 3307 67 3321 165
rect 3259 47 3321 67
rect 3351 165 3413 177
rect 3351 59 3365 165
rect 3399 59 3413 165
rect 3351 47 3413 59
rect 3443 165 3505 177
rect 3443 67 3457 165
rect 3491 67 3505 165
rect 3443 47 3505 67
rect 3535 165 3597 177
rect 3535 59 3549 165
rect 3583 59 3597 165
rect 3535 47 3597 59
rect 3627 165 3689 177
rect 3627 67 3641 165
rect 3675 67 3689 165
rect 3627 47 3689 67
rect 3719 165 3781 177
rect 3719 59 3733 165
rect 3767 59 3781 165
rect 3719 47 3781 59
rect 3811 165 3873 177
rect 3811 67 3825 165
rect 3859 67 3873 165
rect 3811 47 3873 67
rect 3903 165 3965 177
rect 3903 59 3917 165
rect 3951 59 3965 165
rect 3903 47 3965 59
rect 3995 165 4057 177
rect 3995 67 4009 165
rect 4043 67 4057 165
rect 3995 47 4057 67
rect 4087 165 4149 177
rect 4087 59 4101 165
rect 4135 59 4149 165
rect 4087 47 4149 59
rect 4179 165 4241 177
rect 4179 67 4193 165
rect 4227 67 4241 165
rect 4179 47 4241 67
rect 4271 165 4333 177
rect 4271 59 4285 165
rect 4319 59 4333 165
rect 4271 47 4333 59
rect 4363 165 4425 177
rect 4363 67 4377 165
rect 4411 67 4425 165
rect 4363 47 4425 67
rect 4455 165 4517 177
rect 4455 59 4469 165
rect 4503 59 4517 165
rect 4455 47 4517 59
rect 4547 165 4609 177
rect 4547 67 4561 165
rect 4595 67 4609 165
rect 4547 47 4609 67
rect 4639 165 4701 177
rect 4639 59 4653 165
rect 4687 59 4701 165
rect 4639 47 4701 59
rect 4731 165 4793 177
rect 4731 67 4745 165
rect 4779 67 4793 165
rect 4731 47 4793 67
rect 4823 165 4885 177
rect 4823 59 4837 165
rect 4871 59 4885 165
rect 4823 47 4885 59
rect 4915 165 4977 177
rect 4915 67 4929 165
rect 4963 67 4977 165
rect 4915 47 4977 67
rect 5007 165 5069 177
rect 5007 59 5021 165
rect 5055 59 5069 165
rect 5007 47 5069 59
rect 5099 165 5161 177
rect 5099 67 5113 165
rect 5147 67 5161 165
rect 5099 47 5161 67
rect 5191 165 5251 177
rect 5191 59 5205 165
rect 5239 59 5251 165
rect 5191 47 5251 59
<< pdiff >>
rect 917 477 977 497
rect 917 399 929 477
rect 963 399 977 477
rect 917 387 977 399
rect 1007 485 1069 497
rect 1007 399 1021 485
rect 1055 399 1069 485
rect 1007 387 1069 399
rect 1099 477 1161 497
rect 1099 399 1113 477
rect 1147 399 1161 477
rect 1099 387 1161 399
rect 1191 485 1253 497
rect 1191 399 1205 485
rect 1239 399 1253 485
rect 1191 387 1253 399
rect 1283 477 1349 497
rect 1283 425 1297 477
rect 1331 425 1349 477
rect 1283 413 1349 425
rect 1379 485 1439 497
rect 1379 425 1393 485
rect 1427 425 1439 485
rect 1379 413 1439 425
rect 1493 477 1553 497
rect 1283 387 1334 413
rect 1493 309 1505 477
rect 1539 309 1553 477
rect 1493 297 1553 309
rect 1583 485 1645 497
rect 1583 309 1597 485
rect 1631 309 1645 485
rect 1583 297 1645 309
rect 1675 477 1737 497
rect 1675 309 1689 477
rect 1723 309 1737 477
rect 1675 297 1737 309
rect 1767 485 1827 497
rect 1767 309 1781 485
rect 1815 309 1827 485
rect 1767 297 1827 309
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
rect 929 67 963 119
rect 1021 59 1055 119
rect 1505 67 1539 119
rect 1597 59 1631 119
rect 1893 59 1927 165
rect 1985 67 2019 165
rect 2077 59 2111 165
rect 2169 67 2203 165
rect 2261 59 2295 165
rect 2353 67 2387 165
rect 2445 59 2479 165
rect 2537 67 2571 165
rect 2629 59 2663 165
rect 2721 67 2755 165
rect 2813 59 2847 165
rect 2905 67 2939 165
rect 2997 59 3031 165
rect 3089 67 3123 165
rect 3181 59 3215 165
rect 3273 67 3307 165
rect 3365 59 3399 165
rect 3457 67 3491 165
rect 3549 59 3583 165
rect 3641 67 3675 165
rect 3733 59 3767 165
rect 3825 67 3859 165
rect 3917 59 3951 165
rect 4009 67 4043 165
rect 4101 59 4135 165
rect 4193 67 4227 165
rect 4285 59 4319 165
rect 4377 67 4411 165
rect 4469 59 4503 165
rect 4561 67 4595 165
rect 4653 59 4687 165
rect 4745 67 4779 165
rect 4837 59 4871 165
rect 4929 67 4963 165
rect 5021 59 5055 165
rect 5113 67 5147 165
rect 5205 59 5239 165
<< pdiffc >>
rect 929 399 963 477
rect 1021 399 1055 485
rect 1113 399 1147 477
rect 1205 399 1239 485
rect 1297 425 1331 477
rect 1393 425 1427 485
rect 1505 309 1539 477
rect 1597 309 1631 485
rect 1689 309 1723 477
rect 1781 309 1815 485
<< poly >>
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1161 497 1191 523
rect 1253 497 1283 523
rect 1349 497 1379 523
rect 1553 497 1583 523
rect 1645 497 1675 523
rect 1737 497 1767 523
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
rect 977 259 1007 387
rect 1069 259 1099 387
rect 1161 259 1191 387
rect 1253 259 1283 387
rect 1349 326 1379 413
rect 1349 310 1413 326
rect 1349 293 1369 310
rect 1359 276 1369 293
rect 1403 276 1413 310
rect 1929 427 1983 443
rect 1929 393 1939 427
rect 1973 393 1983 427
rect 1929 377 1983 393
rect 1359 260 1413 276
rect 977 249 1283 259
rect 99 177 129 224
rect 195 177 225 224
rect 291 177 321 224
rect 387 177 417 224
rect 483 177 513 224
rect 579 177 609 224
rect 675 177 705 224
rect 771 177 801 224
rect 977 215 1205 249
rect 1239 215 1283 249
rect 977 205 1283 215
rect 1553 259 1583 297
rect 1645 259 1675 297
rect 1737 259 1767 297
rect 1553 249 1767 259
rect 1553 215 1597 249
rect 1631 215 1767 249
rect 1553 205 1767 215
rect 977 131 1007 205
rect 1553 131 1583 205
rect 1941 177 1971 377
rect 2021 332 2075 348
rect 2021 298 2031 332
rect 2065 298 2075 332
rect 2021 282 2075 298
rect 2033 177 2063 282
rect 2125 249 5191 259
rect 2125 215 2353 249
rect 2387 215 2537 249
rect 2571 215 2721 249
rect 2755 215 2905 249
rect 2939 215 3089 249
rect 3123 215 3273 249
rect 3307 215 3457 249
rect 3491 215 3641 249
rect 3675 215 3825 249
rect 3859 215 4009 249
rect 4043 215 4193 249
rect 4227 215 4377 249
rect 4411 215 4561 249
rect 4595 215 4745 249
rect 4779 215 4929 249
rect 4963 215 5113 249
rect 5147 215 5191 249
rect 2125 205 5191 215
rect 2125 177 2155 205
rect 2217 177 2247 205
rect 2309 177 2339 205
rect 2401 177 2431 205
rect 2493 177 2523 205
rect 2585 177 2615 205
rect 2677 177 2707 205
rect 2769 177 2799 205
rect 2861 177 2891 205
rect 2953 177 2983 205
rect 3045 177 3075 205
rect 3137 177 3167 205
rect 3229 177 3259 205
rect 3321 177 3351 205
rect 3413 177 3443 205
rect 3505 177 3535 205
rect 3597 177 3627 205
rect 3689 177 3719 205
rect 3781 177 3811 205
rect 3873 177 3903 205
rect 3965 177 3995 205
rect 4057 177 4087 205
rect 4149 177 4179 205
rect 4241 177 4271 205
rect 4333 177 4363 205
rect 4425 177 4455 205
rect 4517 177 4547 205
rect 4609 177 4639 205
rect 4701 177 4731 205
rect 4793 177 4823 205
rect 4885 177 4915 205
rect 4977 177 5007 205
rect 5069 177 5099 205
rect 5161 177 5191 205
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 977 21 1007 47
rect 1553 21 1583 47
rect 1941 21 1971 47
rect 2033 21 2063 47
rect 2125 21 2155 47
rect 2217 21 2247 47
rect 2309 21 2339 47
rect 2401 21 2431 47
rect 2493 21 2523 47
rect 2585 21 2615 47
rect 2677 21 2707 47
rect 2769 21 2799 47
rect 2861 21 2891 47
rect 2953 21 2983 47
rect 3045 21 3075 47
rect 3137 21 3167 47
rect 3229 21 3259 47
rect 3321 21 3351 47
rect 3413 21 3443 47
rect 3505 21 3535 47
rect 3597 21 3627 47
rect 3689 21 3719 47
rect 3781 21 3811 47
rect 3873 21 3903 47
rect 3965 21 3995 47
rect 4057 21 4087 47
rect 4149 21 4179 47
rect 4241 21 4271 47
rect 4333 21 4363 47
rect 4425 21 4455 47
rect 4517 21 4547 47
rect 4609 21 4639 47
rect 4701 21 4731 47
rect 4793 21 4823 47
rect 4885 21 4915 47
rect 4977 21 5007 47
rect 5069 21 5099 47
rect 5161 21 5191 47
<< polycont >>
rect 97 240 131 274
rect 193 240 227 274
rect 289 240 323 274
rect 385 240 419 274
rect 481 240 515 274
rect 577 240 611 274
rect 673 240 707 274
rect 769 240 803 274
rect 1369 276 1403 310
rect 1939 393 1973 427
rect 1205 215 1239 249
rect 1597 215 1631 249
rect 2031 298 2065 332
rect 2353 215 2387 249
rect 2537 215 2571 249
rect 2721 215 2755 249
rect 2905 215 2939 249
rect 3089 215 3123 249
rect 3273 215 3307 249
rect 3457 215 3491 249
rect 3641 215 3675 249
rect 3825 215 3859 249
rect 4009 215 4043 249
rect 4193 215 4227 249
rect 4377 215 4411 249
rect 4561 215 4595 249
rect 4745 215 4779 249
rect 4929 215 4963 249
rect 5113 215 5147 249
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
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4537 561
rect 4571 527 4629 561
rect 4663 527 4721 561
rect 4755 527 4813 561
rect 4847 527 4905 561
rect 4939 527 4997 561
rect 5031 527 5089 561
rect 5123 527 5181 561
rect 5215 527 5273 561
rect 5307 527 5336 561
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
rect 929 119 963 393
rect 1021 485 1055 527
rect 1021 383 1055 399
rect 1113 477 1147 493
rect 1113 190 1147 399
rect 1205 485 1239 527
rect 1205 383 1239 399
rect 1297 477 1331 493
rect 1188 215 1205 249
rect 1239 215 1256 249
rect 1297 190 1331 425
rect 1393 485 1427 527
rect 1393 409 1427 425
rect 1505 477 1539 493
rect 1369 310 1403 326
rect 1403 298 1505 310
rect 1403 276 1539 298
rect 1597 485 1631 527
rect 1597 293 1631 309
rect 1689 477 1723 493
rect 1369 260 1403 276
rect 929 51 963 67
rect 1021 119 1055 135
rect 1021 17 1055 59
rect 1505 119 1539 276
rect 1580 215 1597 249
rect 1631 215 1648 249
rect 1505 51 1539 67
rect 1597 119 1631 135
rect 1597 17 1631 59
rect 1689 51 1723 298
rect 1781 485 1815 527
rect 1939 427 1973 443
rect 1939 377 1973 393
rect 1781 293 1815 309
rect 2031 332 2065 348
rect 2031 282 2065 298
rect 2336 215 2353 249
rect 2387 215 2404 249
rect 2520 215 2537 249
rect 2571 215 2588 249
rect 2704 215 2721 249
rect 2755 215 2772 249
rect 2888 215 2905 249
rect 2939 215 2956 249
rect 3072 215 3089 249
rect 3123 215 3140 249
rect 3256 215 3273 249
rect 3307 215 3324 249
rect 3440 215 3457 249
rect 3491 215 3508 249
rect 3624 215 3641 249
rect 3675 215 3692 249
rect 3808 215 3825 249
rect 3859 215 3876 249
rect 3992 215 4009 249
rect 4043 215 4060 249
rect 4176 215 4193 249
rect 4227 215 4244 249
rect 4360 215 4377 249
rect 4411 215 4428 249
rect 4544 215 4561 249
rect 4595 215 4612 249
rect 4728 215 4745 249
rect 4779 215 4796 249
rect 4912 215 4929 249
rect 4963 215 4980 249
rect 5096 215 5113 249
rect 5147 215 5164 249
rect 1893 165 1927 181
rect 1893 17 1927 59
rect 1985 165 2019 181
rect 1985 51 2019 67
rect 2077 165 2111 181
rect 2077 17 2111 59
rect 2169 51 2203 67
rect 2261 165 2295 181
rect 2261 17 2295 59
rect 2353 165 2387 215
rect 2353 51 2387 67
rect 2445 165 2479 181
rect 2445 17 2479 59
rect 2537 165 2571 215
rect 2537 51 2571 67
rect 2629 165 2663 181
rect 2629 17 2663 59
rect 2721 165 2755 215
rect 2721 51 2755 67
rect 2813 165 2847 181
rect 2813 17 2847 59
rect 2905 165 2939 215
rect 2905 51 2939 67
rect 2997 165 3031 181
rect 2997 17 3031 59
rect 3089 165 3123 215
rect 3089 51 3123 67
rect 3181 165 3215 181
rect 3181 17 3215 59
rect 3273 165 3307 215
rect 3273 51 3307 67
rect 3365 165 3399 181
rect 3365 17 3399 59
rect 3457 165 3491 215
rect 3457 51 3491 67
rect 3549 165 3583 181
rect 3549 17 3583 59
rect 3641 165 3675 215
rect 3641 51 3675 67
rect 3733 165 3767 181
rect 3733 17 3767 59
rect 3825 165 3859 215
rect 3825 51 3859 67
rect 3917 165 3951 181
rect 3917 17 3951 59
rect 4009 165 4043 215
rect 4009 51 4043 67
rect 4101 165 4135 181
rect 4101 17 4135 59
rect 4193 165 4227 215
rect 4193 51 4227 67
rect 4285 165 4319 181
rect 4285 17 4319 59
rect 4377 165 4411 215
rect 4377 51 4411 67
rect 4469 165 4503 181
rect 4469 17 4503 59
rect 4561 165 4595 215
rect 4561 51 4595 67
rect 4653 165 4687 181
rect 4653 17 4687 59
rect 4745 165 4779 215
rect 4745 51 4779 67
rect 4837 165 4871 181
rect 4837 17 4871 59
rect 4929 165 4963 215
rect 4929 51 4963 67
rect 5021 165 5055 181
rect 5021 17 5055 59
rect 5113 165 5147 215
rect 5113 51 5147 67
rect 5205 165 5239 181
rect 5205 17 5239 59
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
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4905 17
rect 4939 -17 4997 17
rect 5031 -17 5089 17
rect 5123 -17 5181 17
rect 5215 -17 5273 17
rect 5307 -17 5336 17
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
rect 2789 527 2823 561
rect 2881 527 2915 561
rect 2973 527 3007 561
rect 3065 527 3099 561
rect 3157 527 3191 561
rect 3249 527 3283 561
rect 3341 527 3375 561
rect 3433 527 3467 561
rect 3525 527 3559 561
rect 3617 527 3651 561
rect 3709 527 3743 561
rect 3801 527 3835 561
rect 3893 527 3927 561
rect 3985 527 4019 561
rect 4077 527 4111 561
rect 4169 527 4203 561
rect 4261 527 4295 561
rect 4353 527 4387 561
rect 4445 527 4479 561
rect 4537 527 4571 561
rect 4629 527 4663 561
rect 4721 527 4755 561
rect 4813 527 4847 561
rect 4905 527 4939 561
rect 4997 527 5031 561
rect 5089 527 5123 561
rect 5181 527 5215 561
rect 5273 527 5307 561
rect 929 399 963 427
rect 929 393 963 399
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
rect 1113 156 1147 190
rect 1505 309 1539 332
rect 1505 298 1539 309
rect 1689 309 1723 332
rect 1689 298 1723 309
rect 1297 156 1331 190
rect 1597 215 1631 249
rect 1939 393 1973 427
rect 2031 298 2065 332
rect 1985 82 2019 116
rect 2169 165 2203 190
rect 2169 156 2203 165
rect 2353 82 2387 116
rect 2537 82 2571 116
rect 2721 82 2755 116
rect 2905 82 2939 116
rect 3089 82 3123 116
rect 3273 82 3307 116
rect 3457 82 3491 116
rect 3641 82 3675 116
rect 3825 82 3859 116
rect 4009 82 4043 116
rect 4193 82 4227 116
rect 4377 82 4411 116
rect 4561 82 4595 116
rect 4745 82 4779 116
rect 4929 82 4963 116
rect 5113 82 5147 116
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
rect 2789 -17 2823 17
rect 2881 -17 2915 17
rect 2973 -17 3007 17
rect 3065 -17 3099 17
rect 3157 -17 3191 17
rect 3249 -17 3283 17
rect 3341 -17 3375 17
rect 3433 -17 3467 17
rect 3525 -17 3559 17
rect 3617 -17 3651 17
rect 3709 -17 3743 17
rect 3801 -17 3835 17
rect 3893 -17 3927 17
rect 3985 -17 4019 17
rect 4077 -17 4111 17
rect 4169 -17 4203 17
rect 4261 -17 4295 17
rect 4353 -17 4387 17
rect 4445 -17 4479 17
rect 4537 -17 4571 17
rect 4629 -17 4663 17
rect 4721 -17 4755 17
rect 4813 -17 4847 17
rect 4905 -17 4939 17
rect 4997 -17 5031 17
rect 5089 -17 5123 17
rect 5181 -17 5215 17
rect 5273 -17 5307 17
<< metal1 >>
rect 0 561 5336 592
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
rect 2731 527 2789 561
rect 2823 527 2881 561
rect 2915 527 2973 561
rect 3007 527 3065 561
rect 3099 527 3157 561
rect 3191 527 3249 561
rect 3283 527 3341 561
rect 3375 527 3433 561
rect 3467 527 3525 561
rect 3559 527 3617 561
rect 3651 527 3709 561
rect 3743 527 3801 561
rect 3835 527 3893 561
rect 3927 527 3985 561
rect 4019 527 4077 561
rect 4111 527 4169 561
rect 4203 527 4261 561
rect 4295 527 4353 561
rect 4387 527 4445 561
rect 4479 527 4537 561
rect 4571 527 4629 561
rect 4663 527 4721 561
rect 4755 527 4813 561
rect 4847 527 4905 561
rect 4939 527 4997 561
rect 5031 527 5089 561
rect 5123 527 5181 561
rect 5215 527 5273 561
rect 5307 527 5336 561
rect 0 496 5336 527
rect 917 427 1985 433
rect 917 393 929 427
rect 963 393 1939 427
rect 1973 393 1985 427
rect 917 387 1985 393
rect 1493 332 2077 338
rect 1493 298 1505 332
rect 1539 298 1689 332
rect 1723 298 2031 332
rect 2065 298 2077 332
rect 1493 292 2077 298
rect 1591 249 1637 261
rect 1591 215 1597 249
rect 1631 215 1637 249
rect 1591 196 1637 215
rect 133 190 2215 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 1113 190
rect 1147 156 1297 190
rect 1331 156 2169 190
rect 2203 156 2215 190
rect 133 150 2215 156
rect 37 116 5159 122
rect 37 82 49 116
rect 83 82 241 116
rect 275 82 433 116
rect 467 82 625 116
rect 659 82 817 116
rect 851 82 1985 116
rect 2019 82 2353 116
rect 2387 82 2537 116
rect 2571 82 2721 116
rect 2755 82 2905 116
rect 2939 82 3089 116
rect 3123 82 3273 116
rect 3307 82 3457 116
rect 3491 82 3641 116
rect 3675 82 3825 116
rect 3859 82 4009 116
rect 4043 82 4193 116
rect 4227 82 4377 116
rect 4411 82 4561 116
rect 4595 82 4745 116
rect 4779 82 4929 116
rect 4963 82 5113 116
rect 5147 82 5159 116
rect 37 76 5159 82
rect 0 17 5336 48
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
rect 2731 -17 2789 17
rect 2823 -17 2881 17
rect 2915 -17 2973 17
rect 3007 -17 3065 17
rect 3099 -17 3157 17
rect 3191 -17 3249 17
rect 3283 -17 3341 17
rect 3375 -17 3433 17
rect 3467 -17 3525 17
rect 3559 -17 3617 17
rect 3651 -17 3709 17
rect 3743 -17 3801 17
rect 3835 -17 3893 17
rect 3927 -17 3985 17
rect 4019 -17 4077 17
rect 4111 -17 4169 17
rect 4203 -17 4261 17
rect 4295 -17 4353 17
rect 4387 -17 4445 17
rect 4479 -17 4537 17
rect 4571 -17 4629 17
rect 4663 -17 4721 17
rect 4755 -17 4813 17
rect 4847 -17 4905 17
rect 4939 -17 4997 17
rect 5031 -17 5089 17
rect 5123 -17 5181 17
rect 5215 -17 5273 17
rect 5307 -17 5336 17
rect 0 -48 5336 -17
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
flabel locali 1205 215 1239 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 1505 215 1539 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 5336 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 5336 261
string MASKHINTS_NSDM 0 -38 5336 203
string MASKHINTS_PSDM 0 271 5336 582
string MASKHINTS_STDCELL 0 0 5336 544
<< end >>
