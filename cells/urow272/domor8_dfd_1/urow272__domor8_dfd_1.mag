magic
tech sky130A
magscale 1 2
timestamp 1797394386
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
rect 2073 297 2103 497
rect 2165 297 2195 497
rect 2257 297 2287 497
rect 2349 297 2379 497
<< nmoslvt >>
rect 97 47 127 157
rect 189 47 219 157
rect 281 47 311 157
rect 373 47 403 157
rect 465 47 495 157
rect 557 47 587 157
rect 649 47 679 157
rect 741 47 771 157
rect 833 47 863 157
rect 925 47 955 157
rect 1017 47 1047 157
rect 1109 47 1139 157
rect 1201 47 1231 157
rect 1293 47 1323 157
rect 1385 47 1415 157
rect 1477 47 1507 157
rect 1681 47 1711 131
rect 2073 47 2103 131
rect 2165 47 2195 131
rect 2257 47 2287 131
rect 2349 47 2379 131
rect 2553 47 2583 131
rect 2645 47 2675 131
rect 2737 47 2767 131
rect 2829 47 2859 131
rect 2921 47 2951 131
rect 3013 47 3043 131
rect 3105 47 3135 131
rect 3197 47 3227 131
rect 3289 47 3319 131
rect 3381 47 3411 131
rect 3473 47 3503 131
<< ndiff >>
rect 37 145 97 157
rect 37 67 49 145
rect 83 67 97 145
rect 37 47 97 67
rect 127 145 189 157
rect 127 67 141 145
rect 175 67 189 145
rect 127 47 189 67
rect 219 145 281 157
rect 219 67 233 145
rect 267 67 281 145
rect 219 47 281 67
rect 311 145 373 157
rect 311 67 325 145
rect 359 67 373 145
rect 311 47 373 67
rect 403 145 465 157
rect 403 67 417 145
rect 451 67 465 145
rect 403 47 465 67
rect 495 145 557 157
rect 495 67 509 145
rect 543 67 557 145
rect 495 47 557 67
rect 587 145 649 157
rect 587 67 601 145
rect 635 67 649 145
rect 587 47 649 67
rect 679 145 741 157
rect 679 67 693 145
rect 727 67 741 145
rect 679 47 741 67
rect 771 145 833 157
rect 771 67 785 145
rect 819 67 833 145
rect 771 47 833 67
rect 863 145 925 157
rect 863 67 877 145
rect 911 67 925 145
rect 863 47 925 67
rect 955 145 1017 157
rect 955 67 969 145
rect 1003 67 1017 145
rect 955 47 1017 67
rect 1047 145 1109 157
rect 1047 67 1061 145
rect 1095 67 1109 145
rect 1047 47 1109 67
rect 1139 145 1201 157
rect 1139 67 1153 145
rect 1187 67 1201 145
rect 1139 47 1201 67
rect 1231 145 1293 157
rect 1231 67 1245 145
rect 1279 67 1293 145
rect 1231 47 1293 67
rect 1323 145 1385 157
rect 1323 67 1337 145
rect 1371 67 1385 145
rect 1323 47 1385 67
rect 1415 145 1477 157
rect 1415 67 1429 145
rect 1463 67 1477 145
rect 1415 47 1477 67
rect 1507 145 1567 157
rect 1507 67 1521 145
rect 1555 67 1567 145
rect 1507 47 1567 67
rect 1621 119 1681 131
rect 1621 67 1633 119
rect 1667 67 1681 119
rect 1621 47 1681 67
rect 1711 119 1771 131
rect 1711 59 1725 119
rect 1759 59 1771 119
rect 1711 47 1771 59
rect 2013 119 2073 131
rect 2013 67 2025 119
rect 2059 67 2073 119
rect 2013 47 2073 67
rect 2103 119 2165 131
rect 2103 59 2117 119
rect 2151 59 2165 119
rect 2103 47 2165 59
rect 2195 119 2257 131
rect 2195 67 2209 119
rect 2243 67 2257 119
rect 2195 47 2257 67
rect 2287 119 2349 131
rect 2287 59 2301 119
rect 2335 59 2349 119
rect 2287 47 2349 59
rect 2379 119 2439 131
rect 2379 67 2393 119
rect 2427 67 2439 119
rect 2379 47 2439 67
rect 2493 119 2553 131
rect 2493 59 2505 119
rect 2539 59 2553 119
rect 2493 47 2553 59
rect 2583 119 2645 131
rect 2583 67 2597 119
rect 2631 67 2645 119
rect 2583 47 2645 67
rect 2675 119 2737 131
rect 2675 59 2689 119
rect 2723 59 2737 119
rect 2675 47 2737 59
rect 2767 119 2829 131
rect 2767 67 2781 119
rect 2815 67 2829 119
rect 2767 47 2829 67
rect 2859 119 2921 131
rect 2859 59 2873 119
rect 2907 59 2921 119
rect 2859 47 2921 59
rect 2951 119 3013 131
rect 2951 67 2965 119
rect 2999 67 3013 119
rect 2951 47 3013 67
rect 3043 119 3105 131
rect 3043 59 3057 119
rect 3091 59 3105 119
rect 3043 47 3105 59
rect 3135 119 3197 131
rect 3135 67 3149 119
rect 3183 67 3197 119
rect 3135 47 3197 67
rect 3227 119 3289 131
rect 3227 59 3241 119
rect 3275 59 3289 119
rect 3227 47 3289 59
rect 3319 119 3381 131
rect 3319 67 3333 119
rect 3367 67 3381 119
rect 3319 47 3381 67
rect 3411 119 3473 131
rect 3411 59 3425 119
rect 3459 59 3473 119
rect 3411 47 3473 59
rect 3503 119 3563 131
rect 3503 67 3517 119
rect 3551 67 3563 119
rect 3503 47 3563 67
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
rect 1899 485 1959 497
rect 1899 425 1913 485
rect 1947 425 1959 485
rect 1899 413 1959 425
rect 2013 477 2073 497
rect 1803 357 1854 413
rect 2013 309 2025 477
rect 2059 309 2073 477
rect 2013 297 2073 309
rect 2103 485 2165 497
rect 2103 309 2117 485
rect 2151 309 2165 485
rect 2103 297 2165 309
rect 2195 477 2257 497
rect 2195 309 2209 477
rect 2243 309 2257 477
rect 2195 297 2257 309
rect 2287 485 2349 497
rect 2287 309 2301 485
rect 2335 309 2349 485
rect 2287 297 2349 309
rect 2379 477 2439 497
rect 2379 309 2393 477
rect 2427 309 2439 477
rect 2379 297 2439 309
<< ndiffc >>
rect 49 67 83 145
rect 141 67 175 145
rect 233 67 267 145
rect 325 67 359 145
rect 417 67 451 145
rect 509 67 543 145
rect 601 67 635 145
rect 693 67 727 145
rect 785 67 819 145
rect 877 67 911 145
rect 969 67 1003 145
rect 1061 67 1095 145
rect 1153 67 1187 145
rect 1245 67 1279 145
rect 1337 67 1371 145
rect 1429 67 1463 145
rect 1521 67 1555 145
rect 1633 67 1667 119
rect 1725 59 1759 119
rect 2025 67 2059 119
rect 2117 59 2151 119
rect 2209 67 2243 119
rect 2301 59 2335 119
rect 2393 67 2427 119
rect 2505 59 2539 119
rect 2597 67 2631 119
rect 2689 59 2723 119
rect 2781 67 2815 119
rect 2873 59 2907 119
rect 2965 67 2999 119
rect 3057 59 3091 119
rect 3149 67 3183 119
rect 3241 59 3275 119
rect 3333 67 3367 119
rect 3425 59 3459 119
rect 3517 67 3551 119
<< pdiffc >>
rect 1633 369 1667 477
rect 1725 369 1759 485
rect 1817 425 1851 477
rect 1913 425 1947 485
rect 2025 309 2059 477
rect 2117 309 2151 485
rect 2209 309 2243 477
rect 2301 309 2335 485
rect 2393 309 2427 477
<< poly >>
rect 1681 497 1711 523
rect 1773 497 1803 523
rect 1869 497 1899 523
rect 2073 497 2103 523
rect 2165 497 2195 523
rect 2257 497 2287 523
rect 2349 497 2379 523
rect 97 274 219 290
rect 97 240 141 274
rect 175 240 219 274
rect 97 224 219 240
rect 97 157 127 224
rect 189 157 219 224
rect 281 274 403 290
rect 281 240 325 274
rect 359 240 403 274
rect 281 224 403 240
rect 281 157 311 224
rect 373 157 403 224
rect 465 274 587 290
rect 465 240 509 274
rect 543 240 587 274
rect 465 224 587 240
rect 465 157 495 224
rect 557 157 587 224
rect 649 274 771 290
rect 649 240 693 274
rect 727 240 771 274
rect 649 224 771 240
rect 649 157 679 224
rect 741 157 771 224
rect 833 274 955 290
rect 833 240 877 274
rect 911 240 955 274
rect 833 224 955 240
rect 833 157 863 224
rect 925 157 955 224
rect 1017 274 1139 290
rect 1017 240 1061 274
rect 1095 240 1139 274
rect 1017 224 1139 240
rect 1017 157 1047 224
rect 1109 157 1139 224
rect 1201 274 1323 290
rect 1201 240 1245 274
rect 1279 240 1323 274
rect 1201 224 1323 240
rect 1201 157 1231 224
rect 1293 157 1323 224
rect 1385 274 1507 290
rect 1385 240 1429 274
rect 1463 240 1507 274
rect 1385 224 1507 240
rect 1385 157 1415 224
rect 1477 157 1507 224
rect 1681 259 1711 357
rect 1773 259 1803 357
rect 1869 326 1899 413
rect 1869 310 1933 326
rect 1869 293 1889 310
rect 1879 276 1889 293
rect 1923 276 1933 310
rect 2541 427 2595 443
rect 2541 393 2551 427
rect 2585 393 2595 427
rect 2541 377 2595 393
rect 1879 260 1933 276
rect 1681 249 1803 259
rect 1681 215 1725 249
rect 1759 215 1803 249
rect 1681 205 1803 215
rect 2073 259 2103 297
rect 2165 259 2195 297
rect 2257 259 2287 297
rect 2349 259 2379 297
rect 2073 249 2379 259
rect 2073 215 2117 249
rect 2151 215 2379 249
rect 2073 205 2379 215
rect 1681 131 1711 205
rect 2073 131 2103 205
rect 2165 131 2195 205
rect 2257 131 2287 205
rect 2349 131 2379 205
rect 2553 131 2583 377
rect 2633 332 2687 348
rect 2633 298 2643 332
rect 2677 298 2687 332
rect 2633 282 2687 298
rect 2645 131 2675 282
rect 2737 249 3567 259
rect 2737 215 3517 249
rect 3551 215 3567 249
rect 2737 205 3567 215
rect 2737 131 2767 205
rect 2829 131 2859 205
rect 2921 131 2951 205
rect 3013 131 3043 205
rect 3105 131 3135 205
rect 3197 131 3227 205
rect 3289 131 3319 205
rect 3381 131 3411 205
rect 3473 131 3503 205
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
rect 2073 21 2103 47
rect 2165 21 2195 47
rect 2257 21 2287 47
rect 2349 21 2379 47
rect 2553 21 2583 47
rect 2645 21 2675 47
rect 2737 21 2767 47
rect 2829 21 2859 47
rect 2921 21 2951 47
rect 3013 21 3043 47
rect 3105 21 3135 47
rect 3197 21 3227 47
rect 3289 21 3319 47
rect 3381 21 3411 47
rect 3473 21 3503 47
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
rect 2551 393 2585 427
rect 1725 215 1759 249
rect 2117 215 2151 249
rect 2643 298 2677 332
rect 3517 215 3551 249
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
rect 49 145 83 161
rect 49 51 83 67
rect 141 145 175 156
rect 141 51 175 67
rect 233 145 267 161
rect 233 51 267 67
rect 325 145 359 156
rect 325 51 359 67
rect 417 145 451 161
rect 417 51 451 67
rect 509 145 543 156
rect 509 51 543 67
rect 601 145 635 161
rect 601 51 635 67
rect 693 145 727 156
rect 693 51 727 67
rect 785 145 819 161
rect 785 51 819 67
rect 877 145 911 156
rect 877 51 911 67
rect 969 145 1003 161
rect 969 51 1003 67
rect 1061 145 1095 156
rect 1061 51 1095 67
rect 1153 145 1187 161
rect 1153 51 1187 67
rect 1245 145 1279 156
rect 1245 51 1279 67
rect 1337 145 1371 161
rect 1337 51 1371 67
rect 1429 145 1463 156
rect 1429 51 1463 67
rect 1521 145 1555 161
rect 1521 51 1555 67
rect 1633 119 1667 369
rect 1725 485 1759 527
rect 1725 353 1759 369
rect 1817 477 1851 493
rect 1708 215 1725 249
rect 1759 215 1776 249
rect 1817 190 1851 425
rect 1913 485 1947 527
rect 1913 409 1947 425
rect 2025 477 2059 493
rect 1889 310 1923 326
rect 1923 298 2025 310
rect 1923 276 2059 298
rect 2117 485 2151 527
rect 2117 293 2151 309
rect 2209 477 2243 493
rect 1889 260 1923 276
rect 1633 51 1667 67
rect 1725 119 1759 135
rect 1725 17 1759 59
rect 2025 119 2059 276
rect 2100 215 2117 249
rect 2151 215 2168 249
rect 2025 51 2059 67
rect 2117 119 2151 135
rect 2117 17 2151 59
rect 2209 119 2243 298
rect 2301 485 2335 527
rect 2301 293 2335 309
rect 2393 477 2427 493
rect 2551 427 2585 443
rect 2551 377 2585 393
rect 2209 51 2243 67
rect 2301 119 2335 135
rect 2301 17 2335 59
rect 2393 119 2427 298
rect 2643 332 2677 348
rect 2643 282 2677 298
rect 3500 215 3517 249
rect 3551 215 3568 249
rect 2393 51 2427 67
rect 2505 119 2539 135
rect 2505 17 2539 59
rect 2597 119 2631 135
rect 2597 51 2631 67
rect 2689 119 2723 135
rect 2689 17 2723 59
rect 2781 119 2815 156
rect 2781 51 2815 67
rect 2873 119 2907 135
rect 2873 17 2907 59
rect 2965 119 2999 156
rect 2965 51 2999 67
rect 3057 119 3091 135
rect 3057 17 3091 59
rect 3149 119 3183 156
rect 3149 51 3183 67
rect 3241 119 3275 135
rect 3241 17 3275 59
rect 3333 119 3367 156
rect 3333 51 3367 67
rect 3425 119 3459 135
rect 3425 17 3459 59
rect 3517 119 3551 215
rect 3517 51 3551 67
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
rect 49 82 83 116
rect 141 156 175 190
rect 233 82 267 116
rect 325 156 359 190
rect 417 82 451 116
rect 509 156 543 190
rect 601 82 635 116
rect 693 156 727 190
rect 785 82 819 116
rect 877 156 911 190
rect 969 82 1003 116
rect 1061 156 1095 190
rect 1153 82 1187 116
rect 1245 156 1279 190
rect 1337 82 1371 116
rect 1429 156 1463 190
rect 1521 82 1555 116
rect 2025 309 2059 332
rect 2025 298 2059 309
rect 2209 309 2243 332
rect 2209 298 2243 309
rect 1817 156 1851 190
rect 2117 215 2151 249
rect 2551 393 2585 427
rect 2393 309 2427 332
rect 2393 298 2427 309
rect 2643 298 2677 332
rect 2781 156 2815 190
rect 2597 82 2631 116
rect 2965 156 2999 190
rect 3149 156 3183 190
rect 3333 156 3367 190
rect 3517 82 3551 116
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
rect 1621 427 2597 433
rect 1621 393 1633 427
rect 1667 393 2551 427
rect 2585 393 2597 427
rect 1621 387 2597 393
rect 2013 332 2689 338
rect 2013 298 2025 332
rect 2059 298 2209 332
rect 2243 298 2393 332
rect 2427 298 2643 332
rect 2677 298 2689 332
rect 2013 292 2689 298
rect 2111 249 2157 261
rect 2111 215 2117 249
rect 2151 215 2157 249
rect 2111 196 2157 215
rect 129 190 3379 196
rect 129 156 141 190
rect 175 156 325 190
rect 359 156 509 190
rect 543 156 693 190
rect 727 156 877 190
rect 911 156 1061 190
rect 1095 156 1245 190
rect 1279 156 1429 190
rect 1463 156 1817 190
rect 1851 156 2781 190
rect 2815 156 2965 190
rect 2999 156 3149 190
rect 3183 156 3333 190
rect 3367 156 3379 190
rect 129 150 3379 156
rect 37 116 3563 122
rect 37 82 49 116
rect 83 82 233 116
rect 267 82 417 116
rect 451 82 601 116
rect 635 82 785 116
rect 819 82 969 116
rect 1003 82 1153 116
rect 1187 82 1337 116
rect 1371 82 1521 116
rect 1555 82 2597 116
rect 2631 82 3517 116
rect 3551 82 3563 116
rect 37 76 3563 82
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
flabel locali 2025 215 2059 249 0 FreeSans 320 0 0 0 X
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
