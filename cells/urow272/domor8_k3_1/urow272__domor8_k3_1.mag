magic
tech sky130A
magscale 1 2
timestamp 1797394769
<< checkpaint >>
rect -1260 1842 5308 1852
rect -1298 -999 5346 1842
rect -1260 -1308 5308 -999
<< nwell >>
rect -38 261 4086 582
<< pwell >>
rect 0 -17 4048 261
<< pmos >>
rect 1681 357 1711 497
rect 1777 413 1807 497
rect 1887 413 1917 497
rect 1959 413 1989 497
rect 2163 297 2193 497
rect 2255 297 2285 497
rect 2347 297 2377 497
rect 2439 297 2469 497
<< nmoslvt >>
rect 97 47 127 177
rect 189 47 219 177
rect 281 47 311 177
rect 373 47 403 177
rect 465 47 495 177
rect 557 47 587 177
rect 649 47 679 177
rect 741 47 771 177
rect 833 47 863 177
rect 925 47 955 177
rect 1017 47 1047 177
rect 1109 47 1139 177
rect 1201 47 1231 177
rect 1293 47 1323 177
rect 1385 47 1415 177
rect 1477 47 1507 177
rect 2163 47 2193 131
rect 2255 47 2285 131
rect 2347 47 2377 131
rect 2439 47 2469 131
rect 2643 47 2673 177
rect 2735 47 2765 177
rect 2827 47 2857 177
rect 2919 47 2949 177
rect 3011 47 3041 177
rect 3103 47 3133 177
rect 3195 47 3225 177
rect 3287 47 3317 177
rect 3379 47 3409 177
<< ndiff >>
rect 37 165 97 177
rect 37 67 49 165
rect 83 67 97 165
rect 37 47 97 67
rect 127 165 189 177
rect 127 67 141 165
rect 175 67 189 165
rect 127 47 189 67
rect 219 165 281 177
rect 219 67 233 165
rect 267 67 281 165
rect 219 47 281 67
rect 311 165 373 177
rect 311 67 325 165
rect 359 67 373 165
rect 311 47 373 67
rect 403 165 465 177
rect 403 67 417 165
rect 451 67 465 165
rect 403 47 465 67
rect 495 165 557 177
rect 495 67 509 165
rect 543 67 557 165
rect 495 47 557 67
rect 587 165 649 177
rect 587 67 601 165
rect 635 67 649 165
rect 587 47 649 67
rect 679 165 741 177
rect 679 67 693 165
rect 727 67 741 165
rect 679 47 741 67
rect 771 165 833 177
rect 771 67 785 165
rect 819 67 833 165
rect 771 47 833 67
rect 863 165 925 177
rect 863 67 877 165
rect 911 67 925 165
rect 863 47 925 67
rect 955 165 1017 177
rect 955 67 969 165
rect 1003 67 1017 165
rect 955 47 1017 67
rect 1047 165 1109 177
rect 1047 67 1061 165
rect 1095 67 1109 165
rect 1047 47 1109 67
rect 1139 165 1201 177
rect 1139 67 1153 165
rect 1187 67 1201 165
rect 1139 47 1201 67
rect 1231 165 1293 177
rect 1231 67 1245 165
rect 1279 67 1293 165
rect 1231 47 1293 67
rect 1323 165 1385 177
rect 1323 67 1337 165
rect 1371 67 1385 165
rect 1323 47 1385 67
rect 1415 165 1477 177
rect 1415 67 1429 165
rect 1463 67 1477 165
rect 1415 47 1477 67
rect 1507 165 1567 177
rect 1507 67 1521 165
rect 1555 67 1567 165
rect 1507 47 1567 67
rect 2583 165 2643 177
rect 2103 119 2163 131
rect 2103 67 2115 119
rect 2149 67 2163 119
rect 2103 47 2163 67
rect 2193 119 2255 131
rect 2193 59 2207 119
rect 2241 59 2255 119
rect 2193 47 2255 59
rect 2285 119 2347 131
rect 2285 67 2299 119
rect 2333 67 2347 119
rect 2285 47 2347 67
rect 2377 119 2439 131
rect 2377 59 2391 119
rect 2425 59 2439 119
rect 2377 47 2439 59
rect 2469 119 2529 131
rect 2469 67 2483 119
rect 2517 67 2529 119
rect 2469 47 2529 67
rect 2583 59 2595 165
rect 2629 59 2643 165
rect 2583 47 2643 59
rect 2673 165 2735 177
rect 2673 67 2687 165
rect 2721 67 2735 165
rect 2673 47 2735 67
rect 2765 165 2827 177
rect 2765 59 2779 165
rect 2813 59 2827 165
rect 2765 47 2827 59
rect 2857 165 2919 177
rect 2857 67 2871 165
rect 2905 67 2919 165
rect 2857 47 2919 67
rect 2949 165 3011 177
rect 2949 59 2963 165
rect 2997 59 3011 165
rect 2949 47 3011 59
rect 3041 165 3103 177
rect 3041 67 3055 165
rect 3089 67 3103 165
rect 3041 47 3103 67
rect 3133 165 3195 177
rect 3133 59 3147 165
rect 3181 59 3195 165
rect 3133 47 3195 59
rect 3225 165 3287 177
rect 3225 67 3239 165
rect 3273 67 3287 165
rect 3225 47 3287 67
rect 3317 165 3379 177
rect 3317 59 3331 165
rect 3365 59 3379 165
rect 3317 47 3379 59
rect 3409 165 3469 177
rect 3409 67 3423 165
rect 3457 67 3469 165
rect 3409 47 3469 67
<< pdiff >>
rect 1621 485 1681 497
rect 1621 369 1633 485
rect 1667 369 1681 485
rect 1621 357 1681 369
rect 1711 477 1777 497
rect 1711 425 1725 477
rect 1759 425 1777 477
rect 1711 413 1777 425
rect 1807 413 1887 497
rect 1917 413 1959 497
rect 1989 485 2049 497
rect 1989 425 2003 485
rect 2037 425 2049 485
rect 1989 413 2049 425
rect 2103 477 2163 497
rect 1711 357 1762 413
rect 2103 309 2115 477
rect 2149 309 2163 477
rect 2103 297 2163 309
rect 2193 485 2255 497
rect 2193 309 2207 485
rect 2241 309 2255 485
rect 2193 297 2255 309
rect 2285 477 2347 497
rect 2285 309 2299 477
rect 2333 309 2347 477
rect 2285 297 2347 309
rect 2377 485 2439 497
rect 2377 309 2391 485
rect 2425 309 2439 485
rect 2377 297 2439 309
rect 2469 477 2529 497
rect 2469 309 2483 477
rect 2517 309 2529 477
rect 2469 297 2529 309
<< ndiffc >>
rect 49 67 83 165
rect 141 67 175 165
rect 233 67 267 165
rect 325 67 359 165
rect 417 67 451 165
rect 509 67 543 165
rect 601 67 635 165
rect 693 67 727 165
rect 785 67 819 165
rect 877 67 911 165
rect 969 67 1003 165
rect 1061 67 1095 165
rect 1153 67 1187 165
rect 1245 67 1279 165
rect 1337 67 1371 165
rect 1429 67 1463 165
rect 1521 67 1555 165
rect 2115 67 2149 119
rect 2207 59 2241 119
rect 2299 67 2333 119
rect 2391 59 2425 119
rect 2483 67 2517 119
rect 2595 59 2629 165
rect 2687 67 2721 165
rect 2779 59 2813 165
rect 2871 67 2905 165
rect 2963 59 2997 165
rect 3055 67 3089 165
rect 3147 59 3181 165
rect 3239 67 3273 165
rect 3331 59 3365 165
rect 3423 67 3457 165
<< pdiffc >>
rect 1633 369 1667 485
rect 1725 425 1759 477
rect 2003 425 2037 485
rect 2115 309 2149 477
rect 2207 309 2241 485
rect 2299 309 2333 477
rect 2391 309 2425 485
rect 2483 309 2517 477
<< poly >>
rect 1681 497 1711 523
rect 1777 497 1807 523
rect 1887 497 1917 523
rect 1959 497 1989 523
rect 2163 497 2193 523
rect 2255 497 2285 523
rect 2347 497 2377 523
rect 2439 497 2469 523
rect 97 274 219 290
rect 97 240 141 274
rect 175 240 219 274
rect 97 224 219 240
rect 97 177 127 224
rect 189 177 219 224
rect 281 274 403 290
rect 281 240 325 274
rect 359 240 403 274
rect 281 224 403 240
rect 281 177 311 224
rect 373 177 403 224
rect 465 274 587 290
rect 465 240 509 274
rect 543 240 587 274
rect 465 224 587 240
rect 465 177 495 224
rect 557 177 587 224
rect 649 274 771 290
rect 649 240 693 274
rect 727 240 771 274
rect 649 224 771 240
rect 649 177 679 224
rect 741 177 771 224
rect 833 274 955 290
rect 833 240 877 274
rect 911 240 955 274
rect 833 224 955 240
rect 833 177 863 224
rect 925 177 955 224
rect 1017 274 1139 290
rect 1017 240 1061 274
rect 1095 240 1139 274
rect 1017 224 1139 240
rect 1017 177 1047 224
rect 1109 177 1139 224
rect 1201 274 1323 290
rect 1201 240 1245 274
rect 1279 240 1323 274
rect 1201 224 1323 240
rect 1201 177 1231 224
rect 1293 177 1323 224
rect 1385 274 1507 290
rect 1385 240 1429 274
rect 1463 240 1507 274
rect 1681 259 1711 357
rect 1777 326 1807 413
rect 1777 310 1841 326
rect 1777 293 1797 310
rect 1787 276 1797 293
rect 1831 276 1841 310
rect 1787 260 1841 276
rect 1385 224 1507 240
rect 1385 177 1415 224
rect 1477 177 1507 224
rect 1617 249 1711 259
rect 1617 215 1633 249
rect 1667 215 1711 249
rect 1617 205 1711 215
rect 1887 105 1917 413
rect 1959 105 1989 413
rect 2631 332 2685 348
rect 2631 298 2641 332
rect 2675 298 2685 332
rect 2163 259 2193 297
rect 2255 259 2285 297
rect 2347 259 2377 297
rect 2439 259 2469 297
rect 2631 282 2685 298
rect 2163 249 2469 259
rect 2163 215 2207 249
rect 2241 215 2469 249
rect 2163 205 2469 215
rect 2163 131 2193 205
rect 2255 131 2285 205
rect 2347 131 2377 205
rect 2439 131 2469 205
rect 2643 177 2673 282
rect 2735 249 3473 259
rect 2735 215 2871 249
rect 2905 215 3055 249
rect 3089 215 3239 249
rect 3273 215 3423 249
rect 3457 215 3473 249
rect 2735 205 3473 215
rect 2735 177 2765 205
rect 2827 177 2857 205
rect 2919 177 2949 205
rect 3011 177 3041 205
rect 3103 177 3133 205
rect 3195 177 3225 205
rect 3287 177 3317 205
rect 3379 177 3409 205
rect 1887 89 1989 105
rect 1887 55 1921 89
rect 1955 55 1989 89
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
rect 1887 39 1989 55
rect 2163 21 2193 47
rect 2255 21 2285 47
rect 2347 21 2377 47
rect 2439 21 2469 47
rect 2643 21 2673 47
rect 2735 21 2765 47
rect 2827 21 2857 47
rect 2919 21 2949 47
rect 3011 21 3041 47
rect 3103 21 3133 47
rect 3195 21 3225 47
rect 3287 21 3317 47
rect 3379 21 3409 47
<< polycont >>
rect 141 240 175 274
rect 325 240 359 274
rect 509 240 543 274
rect 693 240 727 274
rect 877 240 911 274
rect 1061 240 1095 274
rect 1245 240 1279 274
rect 1429 240 1463 274
rect 1797 276 1831 310
rect 1633 215 1667 249
rect 2641 298 2675 332
rect 2207 215 2241 249
rect 2871 215 2905 249
rect 3055 215 3089 249
rect 3239 215 3273 249
rect 3423 215 3457 249
rect 1921 55 1955 89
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
rect 4019 527 4048 561
rect 1633 485 1667 527
rect 1633 353 1667 369
rect 1725 477 1759 493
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
rect 1616 215 1633 249
rect 1667 215 1684 249
rect 1725 190 1759 425
rect 2003 485 2037 527
rect 2003 409 2037 425
rect 2115 477 2149 493
rect 1797 310 1831 326
rect 1831 298 2115 310
rect 1831 276 2149 298
rect 2207 485 2241 527
rect 2207 293 2241 309
rect 2299 477 2333 493
rect 1797 260 1831 276
rect 49 165 83 181
rect 49 51 83 67
rect 141 51 175 67
rect 233 165 267 181
rect 233 51 267 67
rect 325 51 359 67
rect 417 165 451 181
rect 417 51 451 67
rect 509 51 543 67
rect 601 165 635 181
rect 601 51 635 67
rect 693 51 727 67
rect 785 165 819 181
rect 785 51 819 67
rect 877 51 911 67
rect 969 165 1003 181
rect 969 51 1003 67
rect 1061 51 1095 67
rect 1153 165 1187 181
rect 1153 51 1187 67
rect 1245 51 1279 67
rect 1337 165 1371 181
rect 1337 51 1371 67
rect 1429 51 1463 67
rect 1521 165 1555 181
rect 2115 119 2149 276
rect 2190 215 2207 249
rect 2241 215 2258 249
rect 1521 51 1555 67
rect 1921 89 1955 105
rect 1921 17 1955 55
rect 2115 51 2149 67
rect 2207 119 2241 135
rect 2207 17 2241 59
rect 2299 119 2333 298
rect 2391 485 2425 527
rect 2391 293 2425 309
rect 2483 477 2517 493
rect 2299 51 2333 67
rect 2391 119 2425 135
rect 2391 17 2425 59
rect 2483 119 2517 298
rect 2641 332 2675 348
rect 2641 282 2675 298
rect 2854 215 2871 249
rect 2905 215 2922 249
rect 3038 215 3055 249
rect 3089 215 3106 249
rect 3222 215 3239 249
rect 3273 215 3290 249
rect 3406 215 3423 249
rect 3457 215 3474 249
rect 2483 51 2517 67
rect 2595 165 2629 181
rect 2595 17 2629 59
rect 2687 165 2721 181
rect 2687 51 2721 67
rect 2779 165 2813 181
rect 2779 17 2813 59
rect 2871 165 2905 215
rect 2871 51 2905 67
rect 2963 165 2997 181
rect 2963 17 2997 59
rect 3055 165 3089 215
rect 3055 51 3089 67
rect 3147 165 3181 181
rect 3147 17 3181 59
rect 3239 165 3273 215
rect 3239 51 3273 67
rect 3331 165 3365 181
rect 3331 17 3365 59
rect 3423 165 3457 215
rect 3423 51 3457 67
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
rect 4019 -17 4048 17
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
rect 2115 309 2149 332
rect 2115 298 2149 309
rect 2299 309 2333 332
rect 2299 298 2333 309
rect 49 82 83 116
rect 141 165 175 190
rect 141 156 175 165
rect 233 82 267 116
rect 325 165 359 190
rect 325 156 359 165
rect 417 82 451 116
rect 509 165 543 190
rect 509 156 543 165
rect 601 82 635 116
rect 693 165 727 190
rect 693 156 727 165
rect 785 82 819 116
rect 877 165 911 190
rect 877 156 911 165
rect 969 82 1003 116
rect 1061 165 1095 190
rect 1061 156 1095 165
rect 1153 82 1187 116
rect 1245 165 1279 190
rect 1245 156 1279 165
rect 1337 82 1371 116
rect 1429 165 1463 190
rect 1429 156 1463 165
rect 1725 156 1759 190
rect 1521 82 1555 116
rect 2207 215 2241 249
rect 2483 309 2517 332
rect 2483 298 2517 309
rect 2641 298 2675 332
rect 2687 82 2721 116
rect 2871 82 2905 116
rect 3055 82 3089 116
rect 3239 82 3273 116
rect 3423 82 3457 116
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
<< metal1 >>
rect 0 561 4048 592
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
rect 4019 527 4048 561
rect 0 496 4048 527
rect 2103 332 2687 338
rect 2103 298 2115 332
rect 2149 298 2299 332
rect 2333 298 2483 332
rect 2517 298 2641 332
rect 2675 298 2687 332
rect 2103 292 2687 298
rect 2201 249 2247 261
rect 2201 215 2207 249
rect 2241 215 2247 249
rect 2201 196 2247 215
rect 129 190 2253 196
rect 129 156 141 190
rect 175 156 325 190
rect 359 156 509 190
rect 543 156 693 190
rect 727 156 877 190
rect 911 156 1061 190
rect 1095 156 1245 190
rect 1279 156 1429 190
rect 1463 156 1725 190
rect 1759 156 2253 190
rect 129 150 2253 156
rect 37 116 3469 122
rect 37 82 49 116
rect 83 82 233 116
rect 267 82 417 116
rect 451 82 601 116
rect 635 82 785 116
rect 819 82 969 116
rect 1003 82 1153 116
rect 1187 82 1337 116
rect 1371 82 1521 116
rect 1555 82 2687 116
rect 2721 82 2871 116
rect 2905 82 3055 116
rect 3089 82 3239 116
rect 3273 82 3423 116
rect 3457 82 3469 116
rect 37 76 3469 82
rect 0 17 4048 48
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
rect 4019 -17 4048 17
rect 0 -48 4048 -17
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
flabel locali 1633 215 1667 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 2115 215 2149 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4048 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 4048 261
string MASKHINTS_NSDM 0 -38 4048 203
string MASKHINTS_PSDM 0 271 4048 582
string MASKHINTS_STDCELL 0 0 4048 544
<< end >>
