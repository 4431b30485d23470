magic
tech sky130A
magscale 1 2
timestamp 1797395036
<< checkpaint >>
rect -1260 1842 5492 1852
rect -1298 -999 5530 1842
rect -1260 -1308 5492 -999
<< nwell >>
rect -38 261 4270 582
<< pwell >>
rect 0 -17 4232 261
<< pmos >>
rect 1681 357 1711 497
rect 1773 357 1803 497
rect 1869 413 1899 497
rect 1979 413 2009 497
rect 2183 297 2213 497
rect 2275 297 2305 497
rect 2367 297 2397 497
rect 2459 297 2489 497
<< nmoslvt >>
rect 97 47 127 131
rect 189 47 219 131
rect 281 47 311 131
rect 373 47 403 131
rect 465 47 495 131
rect 557 47 587 131
rect 649 47 679 131
rect 741 47 771 131
rect 833 47 863 131
rect 925 47 955 131
rect 1017 47 1047 131
rect 1109 47 1139 131
rect 1201 47 1231 131
rect 1293 47 1323 131
rect 1385 47 1415 131
rect 1477 47 1507 131
rect 1681 47 1711 131
rect 2183 47 2213 131
rect 2275 47 2305 131
rect 2367 47 2397 131
rect 2459 47 2489 131
rect 2663 47 2693 131
rect 2755 47 2785 131
rect 2847 47 2877 131
rect 2939 47 2969 131
rect 3031 47 3061 131
rect 3123 47 3153 131
rect 3215 47 3245 131
rect 3307 47 3337 131
rect 3399 47 3429 131
rect 3491 47 3521 131
rect 3583 47 3613 131
<< ndiff >>
rect 37 119 97 131
rect 37 67 49 119
rect 83 67 97 119
rect 37 47 97 67
rect 127 119 189 131
rect 127 67 141 119
rect 175 67 189 119
rect 127 47 189 67
rect 219 119 281 131
rect 219 67 233 119
rect 267 67 281 119
rect 219 47 281 67
rect 311 119 373 131
rect 311 67 325 119
rect 359 67 373 119
rect 311 47 373 67
rect 403 119 465 131
rect 403 67 417 119
rect 451 67 465 119
rect 403 47 465 67
rect 495 119 557 131
rect 495 67 509 119
rect 543 67 557 119
rect 495 47 557 67
rect 587 119 649 131
rect 587 67 601 119
rect 635 67 649 119
rect 587 47 649 67
rect 679 119 741 131
rect 679 67 693 119
rect 727 67 741 119
rect 679 47 741 67
rect 771 119 833 131
rect 771 67 785 119
rect 819 67 833 119
rect 771 47 833 67
rect 863 119 925 131
rect 863 67 877 119
rect 911 67 925 119
rect 863 47 925 67
rect 955 119 1017 131
rect 955 67 969 119
rect 1003 67 1017 119
rect 955 47 1017 67
rect 1047 119 1109 131
rect 1047 67 1061 119
rect 1095 67 1109 119
rect 1047 47 1109 67
rect 1139 119 1201 131
rect 1139 67 1153 119
rect 1187 67 1201 119
rect 1139 47 1201 67
rect 1231 119 1293 131
rect 1231 67 1245 119
rect 1279 67 1293 119
rect 1231 47 1293 67
rect 1323 119 1385 131
rect 1323 67 1337 119
rect 1371 67 1385 119
rect 1323 47 1385 67
rect 1415 119 1477 131
rect 1415 67 1429 119
rect 1463 67 1477 119
rect 1415 47 1477 67
rect 1507 119 1567 131
rect 1507 67 1521 119
rect 1555 67 1567 119
rect 1507 47 1567 67
rect 1621 119 1681 131
rect 1621 67 1633 119
rect 1667 67 1681 119
rect 1621 47 1681 67
rect 1711 119 1771 131
rect 1711 59 1725 119
rect 1759 59 1771 119
rect 2123 119 2183 131
rect 1711 47 1771 59
rect 2123 67 2135 119
rect 2169 67 2183 119
rect 2123 47 2183 67
rect 2213 119 2275 131
rect 2213 59 2227 119
rect 2261 59 2275 119
rect 2213 47 2275 59
rect 2305 119 2367 131
rect 2305 67 2319 119
rect 2353 67 2367 119
rect 2305 47 2367 67
rect 2397 119 2459 131
rect 2397 59 2411 119
rect 2445 59 2459 119
rect 2397 47 2459 59
rect 2489 119 2549 131
rect 2489 67 2503 119
rect 2537 67 2549 119
rect 2489 47 2549 67
rect 2603 119 2663 131
rect 2603 59 2615 119
rect 2649 59 2663 119
rect 2603 47 2663 59
rect 2693 119 2755 131
rect 2693 67 2707 119
rect 2741 67 2755 119
rect 2693 47 2755 67
rect 2785 119 2847 131
rect 2785 59 2799 119
rect 2833 59 2847 119
rect 2785 47 2847 59
rect 2877 119 2939 131
rect 2877 67 2891 119
rect 2925 67 2939 119
rect 2877 47 2939 67
rect 2969 119 3031 131
rect 2969 59 2983 119
rect 3017 59 3031 119
rect 2969 47 3031 59
rect 3061 119 3123 131
rect 3061 67 3075 119
rect 3109 67 3123 119
rect 3061 47 3123 67
rect 3153 119 3215 131
rect 3153 59 3167 119
rect 3201 59 3215 119
rect 3153 47 3215 59
rect 3245 119 3307 131
rect 3245 67 3259 119
rect 3293 67 3307 119
rect 3245 47 3307 67
rect 3337 119 3399 131
rect 3337 59 3351 119
rect 3385 59 3399 119
rect 3337 47 3399 59
rect 3429 119 3491 131
rect 3429 67 3443 119
rect 3477 67 3491 119
rect 3429 47 3491 67
rect 3521 119 3583 131
rect 3521 59 3535 119
rect 3569 59 3583 119
rect 3521 47 3583 59
rect 3613 119 3673 131
rect 3613 67 3627 119
rect 3661 67 3673 119
rect 3613 47 3673 67
<< pdiff >>
rect 1621 477 1681 497
rect 1621 369 1633 477
rect 1667 369 1681 477
rect 1621 357 1681 369
rect 1711 485 1773 497
rect 1711 369 1725 485
rect 1759 369 1773 485
rect 1711 357 1773 369
rect 1803 477 1869 497
rect 1803 425 1817 477
rect 1851 425 1869 477
rect 1803 413 1869 425
rect 1899 413 1979 497
rect 2009 485 2069 497
rect 2009 425 2023 485
rect 2057 425 2069 485
rect 2009 413 2069 425
rect 2123 477 2183 497
rect 1803 357 1854 413
rect 2123 309 2135 477
rect 2169 309 2183 477
rect 2123 297 2183 309
rect 2213 485 2275 497
rect 2213 309 2227 485
rect 2261 309 2275 485
rect 2213 297 2275 309
rect 2305 477 2367 497
rect 2305 309 2319 477
rect 2353 309 2367 477
rect 2305 297 2367 309
rect 2397 485 2459 497
rect 2397 309 2411 485
rect 2445 309 2459 485
rect 2397 297 2459 309
rect 2489 477 2549 497
rect 2489 309 2503 477
rect 2537 309 2549 477
rect 2489 297 2549 309
<< ndiffc >>
rect 49 67 83 119
rect 141 67 175 119
rect 233 67 267 119
rect 325 67 359 119
rect 417 67 451 119
rect 509 67 543 119
rect 601 67 635 119
rect 693 67 727 119
rect 785 67 819 119
rect 877 67 911 119
rect 969 67 1003 119
rect 1061 67 1095 119
rect 1153 67 1187 119
rect 1245 67 1279 119
rect 1337 67 1371 119
rect 1429 67 1463 119
rect 1521 67 1555 119
rect 1633 67 1667 119
rect 1725 59 1759 119
rect 2135 67 2169 119
rect 2227 59 2261 119
rect 2319 67 2353 119
rect 2411 59 2445 119
rect 2503 67 2537 119
rect 2615 59 2649 119
rect 2707 67 2741 119
rect 2799 59 2833 119
rect 2891 67 2925 119
rect 2983 59 3017 119
rect 3075 67 3109 119
rect 3167 59 3201 119
rect 3259 67 3293 119
rect 3351 59 3385 119
rect 3443 67 3477 119
rect 3535 59 3569 119
rect 3627 67 3661 119
<< pdiffc >>
rect 1633 369 1667 477
rect 1725 369 1759 485
rect 1817 425 1851 477
rect 2023 425 2057 485
rect 2135 309 2169 477
rect 2227 309 2261 485
rect 2319 309 2353 477
rect 2411 309 2445 485
rect 2503 309 2537 477
<< poly >>
rect 1681 497 1711 523
rect 1773 497 1803 523
rect 1869 497 1899 523
rect 1979 497 2009 523
rect 2183 497 2213 523
rect 2275 497 2305 523
rect 2367 497 2397 523
rect 2459 497 2489 523
rect 97 274 219 290
rect 97 240 141 274
rect 175 240 219 274
rect 97 224 219 240
rect 97 131 127 224
rect 189 131 219 224
rect 281 274 403 290
rect 281 240 325 274
rect 359 240 403 274
rect 281 224 403 240
rect 281 131 311 224
rect 373 131 403 224
rect 465 274 587 290
rect 465 240 509 274
rect 543 240 587 274
rect 465 224 587 240
rect 465 131 495 224
rect 557 131 587 224
rect 649 274 771 290
rect 649 240 693 274
rect 727 240 771 274
rect 649 224 771 240
rect 649 131 679 224
rect 741 131 771 224
rect 833 274 955 290
rect 833 240 877 274
rect 911 240 955 274
rect 833 224 955 240
rect 833 131 863 224
rect 925 131 955 224
rect 1017 274 1139 290
rect 1017 240 1061 274
rect 1095 240 1139 274
rect 1017 224 1139 240
rect 1017 131 1047 224
rect 1109 131 1139 224
rect 1201 274 1323 290
rect 1201 240 1245 274
rect 1279 240 1323 274
rect 1201 224 1323 240
rect 1201 131 1231 224
rect 1293 131 1323 224
rect 1385 274 1507 290
rect 1385 240 1429 274
rect 1463 240 1507 274
rect 1385 224 1507 240
rect 1385 131 1415 224
rect 1477 131 1507 224
rect 1681 259 1711 357
rect 1773 259 1803 357
rect 1869 326 1899 413
rect 1869 310 1933 326
rect 1869 293 1889 310
rect 1879 276 1889 293
rect 1923 276 1933 310
rect 1879 260 1933 276
rect 1681 249 1803 259
rect 1681 215 1725 249
rect 1759 215 1803 249
rect 1681 205 1803 215
rect 1681 131 1711 205
rect 1979 105 2009 413
rect 2651 427 2705 443
rect 2651 393 2661 427
rect 2695 393 2705 427
rect 2651 377 2705 393
rect 2183 259 2213 297
rect 2275 259 2305 297
rect 2367 259 2397 297
rect 2459 259 2489 297
rect 2183 249 2489 259
rect 2183 215 2227 249
rect 2261 215 2489 249
rect 2183 205 2489 215
rect 2183 131 2213 205
rect 2275 131 2305 205
rect 2367 131 2397 205
rect 2459 131 2489 205
rect 2663 131 2693 377
rect 2743 332 2797 348
rect 2743 298 2753 332
rect 2787 298 2797 332
rect 2743 282 2797 298
rect 2755 131 2785 282
rect 2847 249 3677 259
rect 2847 215 3627 249
rect 3661 215 3677 249
rect 2847 205 3677 215
rect 2847 131 2877 205
rect 2939 131 2969 205
rect 3031 131 3061 205
rect 3123 131 3153 205
rect 3215 131 3245 205
rect 3307 131 3337 205
rect 3399 131 3429 205
rect 3491 131 3521 205
rect 3583 131 3613 205
rect 1967 89 2021 105
rect 1967 55 1977 89
rect 2011 55 2021 89
rect 97 21 127 47
rect 189 21 219 47
rect 281 21 311 47
rect 373 21 403 47
rect 465 21 495 47
rect 557 21 587 47
rect 649 21 679 47
rect 741 21 771 47
rect 833 21 863 47
rect 925 21 955 47
rect 1017 21 1047 47
rect 1109 21 1139 47
rect 1201 21 1231 47
rect 1293 21 1323 47
rect 1385 21 1415 47
rect 1477 21 1507 47
rect 1681 21 1711 47
rect 1967 39 2021 55
rect 2183 21 2213 47
rect 2275 21 2305 47
rect 2367 21 2397 47
rect 2459 21 2489 47
rect 2663 21 2693 47
rect 2755 21 2785 47
rect 2847 21 2877 47
rect 2939 21 2969 47
rect 3031 21 3061 47
rect 3123 21 3153 47
rect 3215 21 3245 47
rect 3307 21 3337 47
rect 3399 21 3429 47
rect 3491 21 3521 47
rect 3583 21 3613 47
<< polycont >>
rect 141 240 175 274
rect 325 240 359 274
rect 509 240 543 274
rect 693 240 727 274
rect 877 240 911 274
rect 1061 240 1095 274
rect 1245 240 1279 274
rect 1429 240 1463 274
rect 1889 276 1923 310
rect 1725 215 1759 249
rect 2661 393 2695 427
rect 2227 215 2261 249
rect 2753 298 2787 332
rect 3627 215 3661 249
rect 1977 55 2011 89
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
rect 4203 527 4232 561
rect 1633 477 1667 493
rect 141 274 175 290
rect 141 224 175 240
rect 325 274 359 290
rect 325 224 359 240
rect 509 274 543 290
rect 509 224 543 240
rect 693 274 727 290
rect 693 224 727 240
rect 877 274 911 290
rect 877 224 911 240
rect 1061 274 1095 290
rect 1061 224 1095 240
rect 1245 274 1279 290
rect 1245 224 1279 240
rect 1429 274 1463 290
rect 1429 224 1463 240
rect 49 119 83 135
rect 49 51 83 67
rect 141 119 175 156
rect 141 51 175 67
rect 233 119 267 135
rect 233 51 267 67
rect 325 119 359 156
rect 325 51 359 67
rect 417 119 451 135
rect 417 51 451 67
rect 509 119 543 156
rect 509 51 543 67
rect 601 119 635 135
rect 601 51 635 67
rect 693 119 727 156
rect 693 51 727 67
rect 785 119 819 135
rect 785 51 819 67
rect 877 119 911 156
rect 877 51 911 67
rect 969 119 1003 135
rect 969 51 1003 67
rect 1061 119 1095 156
rect 1061 51 1095 67
rect 1153 119 1187 135
rect 1153 51 1187 67
rect 1245 119 1279 156
rect 1245 51 1279 67
rect 1337 119 1371 135
rect 1337 51 1371 67
rect 1429 119 1463 156
rect 1429 51 1463 67
rect 1521 119 1555 135
rect 1521 51 1555 67
rect 1633 119 1667 369
rect 1725 485 1759 527
rect 1725 353 1759 369
rect 1817 477 1851 493
rect 1708 215 1725 249
rect 1759 215 1776 249
rect 1817 190 1851 425
rect 2023 485 2057 527
rect 2023 409 2057 425
rect 2135 477 2169 493
rect 1889 310 1923 326
rect 1923 298 2135 310
rect 1923 276 2169 298
rect 2227 485 2261 527
rect 2227 293 2261 309
rect 2319 477 2353 493
rect 1889 260 1923 276
rect 1633 51 1667 67
rect 1725 119 1759 135
rect 2135 119 2169 276
rect 2210 215 2227 249
rect 2261 215 2278 249
rect 1725 17 1759 59
rect 1977 89 2011 105
rect 1977 17 2011 55
rect 2135 51 2169 67
rect 2227 119 2261 135
rect 2227 17 2261 59
rect 2319 119 2353 298
rect 2411 485 2445 527
rect 2411 293 2445 309
rect 2503 477 2537 493
rect 2661 427 2695 443
rect 2661 377 2695 393
rect 2319 51 2353 67
rect 2411 119 2445 135
rect 2411 17 2445 59
rect 2503 119 2537 298
rect 2753 332 2787 348
rect 2753 282 2787 298
rect 3610 215 3627 249
rect 3661 215 3678 249
rect 2503 51 2537 67
rect 2615 119 2649 135
rect 2615 17 2649 59
rect 2707 119 2741 135
rect 2707 51 2741 67
rect 2799 119 2833 135
rect 2799 17 2833 59
rect 2891 119 2925 156
rect 2891 51 2925 67
rect 2983 119 3017 135
rect 2983 17 3017 59
rect 3075 119 3109 156
rect 3075 51 3109 67
rect 3167 119 3201 135
rect 3167 17 3201 59
rect 3259 119 3293 156
rect 3259 51 3293 67
rect 3351 119 3385 135
rect 3351 17 3385 59
rect 3443 119 3477 156
rect 3443 51 3477 67
rect 3535 119 3569 135
rect 3535 17 3569 59
rect 3627 119 3661 215
rect 3627 51 3661 67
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
rect 4203 -17 4232 17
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
rect 1633 393 1667 427
rect 141 156 175 190
rect 49 82 83 116
rect 325 156 359 190
rect 233 82 267 116
rect 509 156 543 190
rect 417 82 451 116
rect 693 156 727 190
rect 601 82 635 116
rect 877 156 911 190
rect 785 82 819 116
rect 1061 156 1095 190
rect 969 82 1003 116
rect 1245 156 1279 190
rect 1153 82 1187 116
rect 1429 156 1463 190
rect 1337 82 1371 116
rect 1521 82 1555 116
rect 2135 309 2169 332
rect 2135 298 2169 309
rect 2319 309 2353 332
rect 2319 298 2353 309
rect 1817 156 1851 190
rect 2227 215 2261 249
rect 2661 393 2695 427
rect 2503 309 2537 332
rect 2503 298 2537 309
rect 2753 298 2787 332
rect 2891 156 2925 190
rect 2707 82 2741 116
rect 3075 156 3109 190
rect 3259 156 3293 190
rect 3443 156 3477 190
rect 3627 82 3661 116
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
<< metal1 >>
rect 0 561 4232 592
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
rect 4203 527 4232 561
rect 0 496 4232 527
rect 1621 427 2707 433
rect 1621 393 1633 427
rect 1667 393 2661 427
rect 2695 393 2707 427
rect 1621 387 2707 393
rect 2123 332 2799 338
rect 2123 298 2135 332
rect 2169 298 2319 332
rect 2353 298 2503 332
rect 2537 298 2753 332
rect 2787 298 2799 332
rect 2123 292 2799 298
rect 2221 249 2267 261
rect 2221 215 2227 249
rect 2261 215 2267 249
rect 2221 196 2267 215
rect 129 190 3489 196
rect 129 156 141 190
rect 175 156 325 190
rect 359 156 509 190
rect 543 156 693 190
rect 727 156 877 190
rect 911 156 1061 190
rect 1095 156 1245 190
rect 1279 156 1429 190
rect 1463 156 1817 190
rect 1851 156 2891 190
rect 2925 156 3075 190
rect 3109 156 3259 190
rect 3293 156 3443 190
rect 3477 156 3489 190
rect 129 150 3489 156
rect 37 116 3673 122
rect 37 82 49 116
rect 83 82 233 116
rect 267 82 417 116
rect 451 82 601 116
rect 635 82 785 116
rect 819 82 969 116
rect 1003 82 1153 116
rect 1187 82 1337 116
rect 1371 82 1521 116
rect 1555 82 2707 116
rect 2741 82 3627 116
rect 3661 82 3673 116
rect 37 76 3673 82
rect 0 17 4232 48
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
rect 4203 -17 4232 17
rect 0 -48 4232 -17
<< labels >>
flabel metal1 325 156 359 190 0 FreeSans 160 0 0 0 dyn
flabel metal1 141 82 175 116 0 FreeSans 160 0 0 0 foot
flabel locali 141 240 175 274 0 FreeSans 320 0 0 0 A0
port 1 nsew signal input
flabel locali 325 240 359 274 0 FreeSans 320 0 0 0 A1
port 2 nsew signal input
flabel locali 509 240 543 274 0 FreeSans 320 0 0 0 A2
port 3 nsew signal input
flabel locali 693 240 727 274 0 FreeSans 320 0 0 0 A3
port 4 nsew signal input
flabel locali 877 240 911 274 0 FreeSans 320 0 0 0 A4
port 5 nsew signal input
flabel locali 1061 240 1095 274 0 FreeSans 320 0 0 0 A5
port 6 nsew signal input
flabel locali 1245 240 1279 274 0 FreeSans 320 0 0 0 A6
port 7 nsew signal input
flabel locali 1429 240 1463 274 0 FreeSans 320 0 0 0 A7
port 8 nsew signal input
flabel locali 1725 215 1759 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 2135 215 2169 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4232 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 4232 261
string MASKHINTS_NSDM 0 -38 4232 203
string MASKHINTS_PSDM 0 271 4232 582
string MASKHINTS_STDCELL 0 0 4232 544
<< end >>
