magic
tech sky130A
magscale 1 2
timestamp 1797402041
<< checkpaint >>
rect -1260 1842 5124 1852
rect -1298 -999 5162 1842
rect -1260 -1308 5124 -999
<< nwell >>
rect -38 261 3902 582
<< pwell >>
rect 0 -17 3864 261
<< pmos >>
rect 977 357 1007 497
rect 1073 413 1103 497
rect 1183 413 1213 497
rect 1255 413 1285 497
rect 1459 327 1489 497
rect 1551 327 1581 497
rect 1643 327 1673 497
<< nmoslvt >>
rect 99 47 129 177
rect 195 47 225 177
rect 291 47 321 177
rect 387 47 417 177
rect 483 47 513 177
rect 579 47 609 177
rect 675 47 705 177
rect 771 47 801 177
rect 1459 47 1489 131
rect 1847 47 1877 177
rect 1939 47 1969 177
rect 2031 47 2061 177
rect 2123 47 2153 177
rect 2215 47 2245 177
rect 2307 47 2337 177
rect 2399 47 2429 177
rect 2491 47 2521 177
rect 2583 47 2613 177
rect 2675 47 2705 177
rect 2767 47 2797 177
rect 2859 47 2889 177
rect 2951 47 2981 177
rect 3043 47 3073 177
rect 3135 47 3165 177
rect 3227 47 3257 177
rect 3319 47 3349 177
rect 3411 47 3441 177
rect 3503 47 3533 177
rect 3595 47 3625 177
rect 3687 47 3717 177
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
rect 1787 165 1847 177
rect 1399 119 1459 131
rect 1399 67 1411 119
rect 1445 67 1459 119
rect 1399 47 1459 67
rect 1489 119 1549 131
rect 1489 59 1503 119
rect 1537 59 1549 119
rect 1489 47 1549 59
rect 1787 59 1799 165
rect 1833 59 1847 165
rect 1787 47 1847 59
rect 1877 165 1939 177
rect 1877 67 1891 165
rect 1925 67 1939 165
rect 1877 47 1939 67
rect 1969 165 2031 177
rect 1969 59 1983 165
rect 2017 59 2031 165
rect 1969 47 2031 59
rect 2061 165 2123 177
rect 2061 67 2075 165
rect 2109 67 2123 165
rect 2061 47 2123 67
rect 2153 165 2215 177
rect 2153 59 2167 165
rect 2201 59 2215 165
rect 2153 47 2215 59
rect 2245 165 2307 177
rect 2245 67 2259 165
rect 2293 67 2307 165
rect 2245 47 2307 67
rect 2337 165 2399 177
rect 2337 59 2351 165
rect 2385 59 2399 165
rect 2337 47 2399 59
rect 2429 165 2491 177
rect 2429 67 2443 165
rect 2477 67 2491 165
rect 2429 47 2491 67
rect 2521 165 2583 177
rect 2521 59 2535 165
rect 2569 59 2583 165
rect 2521 47 2583 59
rect 2613 165 2675 177
rect 2613 67 2627 165
rect 2661 67 2675 165
rect 2613 47 2675 67
rect 2705 165 2767 177
rect 2705 59 2719 165
rect 2753 59 2767 165
rect 2705 47 2767 59
rect 2797 165 2859 177
rect 2797 67 2811 165
rect 2845 67 2859 165
rect 2797 47 2859 67
rect 2889 165 2951 177
rect 2889 59 2903 165
rect 2937 59 2951 165
rect 2889 47 2951 59
rect 2981 165 3043 177
rect 2981 67 2995 165
rect 3029 67 3043 165
rect 2981 47 3043 67
rect 3073 165 3135 177
rect 3073 59 3087 165
rect 3121 59 3135 165
rect 3073 47 3135 59
rect 3165 165 3227 177
rect 3165 67 3179 165
rect 3213 67 3227 165
rect 3165 47 3227 67
rect 3257 165 3319 177
rect 3257 59 3271 165
rect 3305 59 3319 165
rect 3257 47 3319 59
rect 3349 165 3411 177
rect 3349 67 3363 165
rect 3397 67 3411 165
rect 3349 47 3411 67
rect 3441 165 3503 177
rect 3441 59 3455 165
rect 3489 59 3503 165
rect 3441 47 3503 59
rect 3533 165 3595 177
rect 3533 67 3547 165
rect 3581 67 3595 165
rect 3533 47 3595 67
rect 3625 165 3687 177
rect 3625 59 3639 165
rect 3673 59 3687 165
rect 3625 47 3687 59
rect 3717 165 3777 177
rect 3717 67 3731 165
rect 3765 67 3777 165
rect 3717 47 3777 67
<< pdiff >>
rect 917 485 977 497
rect 917 369 929 485
rect 963 369 977 485
rect 917 357 977 369
rect 1007 477 1073 497
rect 1007 425 1021 477
rect 1055 425 1073 477
rect 1007 413 1073 425
rect 1103 413 1183 497
rect 1213 413 1255 497
rect 1285 485 1345 497
rect 1285 425 1299 485
rect 1333 425 1345 485
rect 1285 413 1345 425
rect 1399 477 1459 497
rect 1007 357 1058 413
rect 1399 339 1411 477
rect 1445 339 1459 477
rect 1399 327 1459 339
rect 1489 485 1551 497
rect 1489 339 1503 485
rect 1537 339 1551 485
rect 1489 327 1551 339
rect 1581 477 1643 497
rect 1581 339 1595 477
rect 1629 339 1643 477
rect 1581 327 1643 339
rect 1673 485 1733 497
rect 1673 339 1687 485
rect 1721 339 1733 485
rect 1673 327 1733 339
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
rect 1411 67 1445 119
rect 1503 59 1537 119
rect 1799 59 1833 165
rect 1891 67 1925 165
rect 1983 59 2017 165
rect 2075 67 2109 165
rect 2167 59 2201 165
rect 2259 67 2293 165
rect 2351 59 2385 165
rect 2443 67 2477 165
rect 2535 59 2569 165
rect 2627 67 2661 165
rect 2719 59 2753 165
rect 2811 67 2845 165
rect 2903 59 2937 165
rect 2995 67 3029 165
rect 3087 59 3121 165
rect 3179 67 3213 165
rect 3271 59 3305 165
rect 3363 67 3397 165
rect 3455 59 3489 165
rect 3547 67 3581 165
rect 3639 59 3673 165
rect 3731 67 3765 165
<< pdiffc >>
rect 929 369 963 485
rect 1021 425 1055 477
rect 1299 425 1333 485
rect 1411 339 1445 477
rect 1503 339 1537 485
rect 1595 339 1629 477
rect 1687 339 1721 485
<< poly >>
rect 977 497 1007 523
rect 1073 497 1103 523
rect 1183 497 1213 523
rect 1255 497 1285 523
rect 1459 497 1489 523
rect 1551 497 1581 523
rect 1643 497 1673 523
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
rect 977 259 1007 357
rect 1073 326 1103 413
rect 1073 310 1137 326
rect 1073 293 1093 310
rect 1083 276 1093 293
rect 1127 276 1137 310
rect 1083 260 1137 276
rect 759 224 813 240
rect 913 249 1007 259
rect 99 177 129 224
rect 195 177 225 224
rect 291 177 321 224
rect 387 177 417 224
rect 483 177 513 224
rect 579 177 609 224
rect 675 177 705 224
rect 771 177 801 224
rect 913 215 929 249
rect 963 215 1007 249
rect 913 205 1007 215
rect 1183 105 1213 413
rect 1255 105 1285 413
rect 1835 332 1889 348
rect 1459 259 1489 327
rect 1551 259 1581 327
rect 1643 259 1673 327
rect 1835 298 1845 332
rect 1879 298 1889 332
rect 1835 282 1889 298
rect 1459 249 1673 259
rect 1459 215 1503 249
rect 1537 215 1673 249
rect 1459 205 1673 215
rect 1459 131 1489 205
rect 1847 177 1877 282
rect 1939 249 3781 259
rect 1939 215 2075 249
rect 2109 215 2259 249
rect 2293 215 2443 249
rect 2477 215 2627 249
rect 2661 215 2811 249
rect 2845 215 2995 249
rect 3029 215 3179 249
rect 3213 215 3363 249
rect 3397 215 3547 249
rect 3581 215 3731 249
rect 3765 215 3781 249
rect 1939 205 3781 215
rect 1939 177 1969 205
rect 2031 177 2061 205
rect 2123 177 2153 205
rect 2215 177 2245 205
rect 2307 177 2337 205
rect 2399 177 2429 205
rect 2491 177 2521 205
rect 2583 177 2613 205
rect 2675 177 2705 205
rect 2767 177 2797 205
rect 2859 177 2889 205
rect 2951 177 2981 205
rect 3043 177 3073 205
rect 3135 177 3165 205
rect 3227 177 3257 205
rect 3319 177 3349 205
rect 3411 177 3441 205
rect 3503 177 3533 205
rect 3595 177 3625 205
rect 3687 177 3717 205
rect 1183 89 1285 105
rect 1183 55 1217 89
rect 1251 55 1285 89
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 1183 39 1285 55
rect 1459 21 1489 47
rect 1847 21 1877 47
rect 1939 21 1969 47
rect 2031 21 2061 47
rect 2123 21 2153 47
rect 2215 21 2245 47
rect 2307 21 2337 47
rect 2399 21 2429 47
rect 2491 21 2521 47
rect 2583 21 2613 47
rect 2675 21 2705 47
rect 2767 21 2797 47
rect 2859 21 2889 47
rect 2951 21 2981 47
rect 3043 21 3073 47
rect 3135 21 3165 47
rect 3227 21 3257 47
rect 3319 21 3349 47
rect 3411 21 3441 47
rect 3503 21 3533 47
rect 3595 21 3625 47
rect 3687 21 3717 47
<< polycont >>
rect 97 240 131 274
rect 193 240 227 274
rect 289 240 323 274
rect 385 240 419 274
rect 481 240 515 274
rect 577 240 611 274
rect 673 240 707 274
rect 769 240 803 274
rect 1093 276 1127 310
rect 929 215 963 249
rect 1845 298 1879 332
rect 1503 215 1537 249
rect 2075 215 2109 249
rect 2259 215 2293 249
rect 2443 215 2477 249
rect 2627 215 2661 249
rect 2811 215 2845 249
rect 2995 215 3029 249
rect 3179 215 3213 249
rect 3363 215 3397 249
rect 3547 215 3581 249
rect 3731 215 3765 249
rect 1217 55 1251 89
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
rect 3835 527 3864 561
rect 929 485 963 527
rect 929 353 963 369
rect 1021 477 1055 493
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
rect 912 215 929 249
rect 963 215 980 249
rect 1021 190 1055 425
rect 1299 485 1333 527
rect 1299 409 1333 425
rect 1411 477 1445 493
rect 1411 332 1445 339
rect 1093 310 1127 326
rect 1127 298 1411 310
rect 1503 485 1537 527
rect 1503 323 1537 339
rect 1595 477 1629 493
rect 1595 332 1629 339
rect 1127 276 1445 298
rect 1093 260 1127 276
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
rect 1411 119 1445 276
rect 1687 485 1721 527
rect 1687 323 1721 339
rect 1845 332 1879 348
rect 1486 215 1503 249
rect 1537 215 1554 249
rect 817 51 851 67
rect 1217 89 1251 105
rect 1217 17 1251 55
rect 1411 51 1445 67
rect 1503 119 1537 135
rect 1503 17 1537 59
rect 1595 51 1629 298
rect 1845 282 1879 298
rect 2058 215 2075 249
rect 2109 215 2126 249
rect 2242 215 2259 249
rect 2293 215 2310 249
rect 2426 215 2443 249
rect 2477 215 2494 249
rect 2610 215 2627 249
rect 2661 215 2678 249
rect 2794 215 2811 249
rect 2845 215 2862 249
rect 2978 215 2995 249
rect 3029 215 3046 249
rect 3162 215 3179 249
rect 3213 215 3230 249
rect 3346 215 3363 249
rect 3397 215 3414 249
rect 3530 215 3547 249
rect 3581 215 3598 249
rect 3714 215 3731 249
rect 3765 215 3782 249
rect 1799 165 1833 181
rect 1799 17 1833 59
rect 1891 165 1925 181
rect 1891 51 1925 67
rect 1983 165 2017 181
rect 1983 17 2017 59
rect 2075 165 2109 215
rect 2075 51 2109 67
rect 2167 165 2201 181
rect 2167 17 2201 59
rect 2259 165 2293 215
rect 2259 51 2293 67
rect 2351 165 2385 181
rect 2351 17 2385 59
rect 2443 165 2477 215
rect 2443 51 2477 67
rect 2535 165 2569 181
rect 2535 17 2569 59
rect 2627 165 2661 215
rect 2627 51 2661 67
rect 2719 165 2753 181
rect 2719 17 2753 59
rect 2811 165 2845 215
rect 2811 51 2845 67
rect 2903 165 2937 181
rect 2903 17 2937 59
rect 2995 165 3029 215
rect 2995 51 3029 67
rect 3087 165 3121 181
rect 3087 17 3121 59
rect 3179 165 3213 215
rect 3179 51 3213 67
rect 3271 165 3305 181
rect 3271 17 3305 59
rect 3363 165 3397 215
rect 3363 51 3397 67
rect 3455 165 3489 181
rect 3455 17 3489 59
rect 3547 165 3581 215
rect 3547 51 3581 67
rect 3639 165 3673 181
rect 3639 17 3673 59
rect 3731 165 3765 215
rect 3731 51 3765 67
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
rect 3835 -17 3864 17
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
rect 1411 298 1445 332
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
rect 1021 156 1055 190
rect 817 82 851 116
rect 1595 298 1629 332
rect 1503 215 1537 249
rect 1845 298 1879 332
rect 1891 82 1925 116
rect 2075 82 2109 116
rect 2259 82 2293 116
rect 2443 82 2477 116
rect 2627 82 2661 116
rect 2811 82 2845 116
rect 2995 82 3029 116
rect 3179 82 3213 116
rect 3363 82 3397 116
rect 3547 82 3581 116
rect 3731 82 3765 116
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
<< metal1 >>
rect 0 561 3864 592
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
rect 3835 527 3864 561
rect 0 496 3864 527
rect 1399 332 1891 338
rect 1399 298 1411 332
rect 1445 298 1595 332
rect 1629 298 1845 332
rect 1879 298 1891 332
rect 1399 292 1891 298
rect 1497 249 1543 261
rect 1497 215 1503 249
rect 1537 215 1543 249
rect 1497 196 1543 215
rect 133 190 1549 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 1021 190
rect 1055 156 1549 190
rect 133 150 1549 156
rect 37 116 3777 122
rect 37 82 49 116
rect 83 82 241 116
rect 275 82 433 116
rect 467 82 625 116
rect 659 82 817 116
rect 851 82 1891 116
rect 1925 82 2075 116
rect 2109 82 2259 116
rect 2293 82 2443 116
rect 2477 82 2627 116
rect 2661 82 2811 116
rect 2845 82 2995 116
rect 3029 82 3179 116
rect 3213 82 3363 116
rect 3397 82 3547 116
rect 3581 82 3731 116
rect 3765 82 3777 116
rect 37 76 3777 82
rect 0 17 3864 48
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
rect 3835 -17 3864 17
rect 0 -48 3864 -17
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
flabel locali 1411 215 1445 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 3864 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 3864 261
string MASKHINTS_NSDM 0 -38 3864 203
string MASKHINTS_PSDM 0 271 3864 582
string MASKHINTS_STDCELL 0 0 3864 544
<< end >>
