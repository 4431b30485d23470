magic
tech sky130A
magscale 1 2
timestamp 1797402570
<< checkpaint >>
rect -1260 1842 6320 1852
rect -1298 -999 6358 1842
rect -1260 -1308 6320 -999
<< nwell >>
rect -38 261 5098 582
<< pwell >>
rect 0 -17 5060 261
<< pmos >>
rect 3245 357 3275 497
rect 3341 413 3371 497
rect 3545 297 3575 497
rect 3637 297 3667 497
rect 3729 297 3759 497
rect 3821 297 3851 497
rect 3913 297 3943 497
rect 4005 297 4035 497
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
rect 1569 47 1599 177
rect 1661 47 1691 177
rect 1753 47 1783 177
rect 1845 47 1875 177
rect 1937 47 1967 177
rect 2029 47 2059 177
rect 2121 47 2151 177
rect 2213 47 2243 177
rect 2305 47 2335 177
rect 2397 47 2427 177
rect 2489 47 2519 177
rect 2581 47 2611 177
rect 2673 47 2703 177
rect 2765 47 2795 177
rect 2857 47 2887 177
rect 2949 47 2979 177
rect 3153 47 3183 177
rect 3545 47 3575 131
rect 4209 47 4239 177
rect 4301 47 4331 177
rect 4393 47 4423 177
rect 4485 47 4515 177
rect 4577 47 4607 177
rect 4669 47 4699 177
rect 4761 47 4791 177
rect 4853 47 4883 177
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
rect 1507 165 1569 177
rect 1507 67 1521 165
rect 1555 67 1569 165
rect 1507 47 1569 67
rect 1599 165 1661 177
rect 1599 67 1613 165
rect 1647 67 1661 165
rect 1599 47 1661 67
rect 1691 165 1753 177
rect 1691 67 1705 165
rect 1739 67 1753 165
rect 1691 47 1753 67
rect 1783 165 1845 177
rect 1783 67 1797 165
rect 1831 67 1845 165
rect 1783 47 1845 67
rect 1875 165 1937 177
rect 1875 67 1889 165
rect 1923 67 1937 165
rect 1875 47 1937 67
rect 1967 165 2029 177
rect 1967 67 1981 165
rect 2015 67 2029 165
rect 1967 47 2029 67
rect 2059 165 2121 177
rect 2059 67 2073 165
rect 2107 67 2121 165
rect 2059 47 2121 67
rect 2151 165 2213 177
rect 2151 67 2165 165
rect 2199 67 2213 165
rect 2151 47 2213 67
rect 2243 165 2305 177
rect 2243 67 2257 165
rect 2291 67 2305 165
rect 2243 47 2305 67
rect 2335 165 2397 177
rect 2335 67 2349 165
rect 2383 67 2397 165
rect 2335 47 2397 67
rect 2427 165 2489 177
rect 2427 67 2441 165
rect 2475 67 2489 165
rect 2427 47 2489 67
rect 2519 165 2581 177
rect 2519 67 2533 165
rect 2567 67 2581 165
rect 2519 47 2581 67
rect 2611 165 2673 177
rect 2611 67 2625 165
rect 2659 67 2673 165
rect 2611 47 2673 67
rect 2703 165 2765 177
rect 2703 67 2717 165
rect 2751 67 2765 165
rect 2703 47 2765 67
rect 2795 165 2857 177
rect 2795 67 2809 165
rect 2843 67 2857 165
rect 2795 47 2857 67
rect 2887 165 2949 177
rect 2887 67 2901 165
rect 2935 67 2949 165
rect 2887 47 2949 67
rect 2979 165 3039 177
rect 2979 67 2993 165
rect 3027 67 3039 165
rect 2979 47 3039 67
rect 3093 165 3153 177
rect 3093 67 3105 165
rect 3139 67 3153 165
rect 3093 47 3153 67
rect 3183 165 3243 177
rect 3183 59 3197 165
rect 3231 59 3243 165
rect 4149 165 4209 177
rect 3183 47 3243 59
rect 3485 119 3545 131
rect 3485 67 3497 119
rect 3531 67 3545 119
rect 3485 47 3545 67
rect 3575 119 3635 131
rect 3575 59 3589 119
rect 3623 59 3635 119
rect 3575 47 3635 59
rect 4149 59 4161 165
rect 4195 59 4209 165
rect 4149 47 4209 59
rect 4239 165 4301 177
rect 4239 67 4253 165
rect 4287 67 4301 165
rect 4239 47 4301 67
rect 4331 165 4393 177
rect 4331 59 4345 165
rect 4379 59 4393 165
rect 4331 47 4393 59
rect 4423 165 4485 177
rect 4423 67 4437 165
rect 4471 67 4485 165
rect 4423 47 4485 67
rect 4515 165 4577 177
rect 4515 59 4529 165
rect 4563 59 4577 165
rect 4515 47 4577 59
rect 4607 165 4669 177
rect 4607 67 4621 165
rect 4655 67 4669 165
rect 4607 47 4669 67
rect 4699 165 4761 177
rect 4699 59 4713 165
rect 4747 59 4761 165
rect 4699 47 4761 59
rect 4791 165 4853 177
rect 4791 67 4805 165
rect 4839 67 4853 165
rect 4791 47 4853 67
rect 4883 165 4943 177
rect 4883 59 4897 165
rect 4931 59 4943 165
rect 4883 47 4943 59
<< pdiff >>
rect 3185 485 3245 497
rect 3185 369 3197 485
rect 3231 369 3245 485
rect 3185 357 3245 369
rect 3275 477 3341 497
rect 3275 425 3289 477
rect 3323 425 3341 477
rect 3275 413 3341 425
rect 3371 485 3431 497
rect 3371 425 3385 485
rect 3419 425 3431 485
rect 3371 413 3431 425
rect 3485 477 3545 497
rect 3275 357 3326 413
rect 3485 309 3497 477
rect 3531 309 3545 477
rect 3485 297 3545 309
rect 3575 485 3637 497
rect 3575 309 3589 485
rect 3623 309 3637 485
rect 3575 297 3637 309
rect 3667 477 3729 497
rect 3667 309 3681 477
rect 3715 309 3729 477
rect 3667 297 3729 309
rect 3759 485 3821 497
rect 3759 309 3773 485
rect 3807 309 3821 485
rect 3759 297 3821 309
rect 3851 477 3913 497
rect 3851 309 3865 477
rect 3899 309 3913 477
rect 3851 297 3913 309
rect 3943 485 4005 497
rect 3943 309 3957 485
rect 3991 309 4005 485
rect 3943 297 4005 309
rect 4035 477 4095 497
rect 4035 309 4049 477
rect 4083 309 4095 477
rect 4035 297 4095 309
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
rect 1613 67 1647 165
rect 1705 67 1739 165
rect 1797 67 1831 165
rect 1889 67 1923 165
rect 1981 67 2015 165
rect 2073 67 2107 165
rect 2165 67 2199 165
rect 2257 67 2291 165
rect 2349 67 2383 165
rect 2441 67 2475 165
rect 2533 67 2567 165
rect 2625 67 2659 165
rect 2717 67 2751 165
rect 2809 67 2843 165
rect 2901 67 2935 165
rect 2993 67 3027 165
rect 3105 67 3139 165
rect 3197 59 3231 165
rect 3497 67 3531 119
rect 3589 59 3623 119
rect 4161 59 4195 165
rect 4253 67 4287 165
rect 4345 59 4379 165
rect 4437 67 4471 165
rect 4529 59 4563 165
rect 4621 67 4655 165
rect 4713 59 4747 165
rect 4805 67 4839 165
rect 4897 59 4931 165
<< pdiffc >>
rect 3197 369 3231 485
rect 3289 425 3323 477
rect 3385 425 3419 485
rect 3497 309 3531 477
rect 3589 309 3623 485
rect 3681 309 3715 477
rect 3773 309 3807 485
rect 3865 309 3899 477
rect 3957 309 3991 485
rect 4049 309 4083 477
<< poly >>
rect 3245 497 3275 523
rect 3341 497 3371 523
rect 3545 497 3575 523
rect 3637 497 3667 523
rect 3729 497 3759 523
rect 3821 497 3851 523
rect 3913 497 3943 523
rect 4005 497 4035 523
rect 97 274 403 290
rect 97 240 233 274
rect 267 240 403 274
rect 97 224 403 240
rect 97 177 127 224
rect 189 177 219 224
rect 281 177 311 224
rect 373 177 403 224
rect 465 274 771 290
rect 465 240 601 274
rect 635 240 771 274
rect 465 224 771 240
rect 465 177 495 224
rect 557 177 587 224
rect 649 177 679 224
rect 741 177 771 224
rect 833 274 1139 290
rect 833 240 969 274
rect 1003 240 1139 274
rect 833 224 1139 240
rect 833 177 863 224
rect 925 177 955 224
rect 1017 177 1047 224
rect 1109 177 1139 224
rect 1201 274 1507 290
rect 1201 240 1337 274
rect 1371 240 1507 274
rect 1201 224 1507 240
rect 1201 177 1231 224
rect 1293 177 1323 224
rect 1385 177 1415 224
rect 1477 177 1507 224
rect 1569 274 1875 290
rect 1569 240 1705 274
rect 1739 240 1875 274
rect 1569 224 1875 240
rect 1569 177 1599 224
rect 1661 177 1691 224
rect 1753 177 1783 224
rect 1845 177 1875 224
rect 1937 274 2243 290
rect 1937 240 2073 274
rect 2107 240 2243 274
rect 1937 224 2243 240
rect 1937 177 1967 224
rect 2029 177 2059 224
rect 2121 177 2151 224
rect 2213 177 2243 224
rect 2305 274 2611 290
rect 2305 240 2441 274
rect 2475 240 2611 274
rect 2305 224 2611 240
rect 2305 177 2335 224
rect 2397 177 2427 224
rect 2489 177 2519 224
rect 2581 177 2611 224
rect 2673 274 2979 290
rect 2673 240 2809 274
rect 2843 240 2979 274
rect 3245 259 3275 357
rect 3341 326 3371 413
rect 3341 310 3405 326
rect 3341 293 3361 310
rect 3351 276 3361 293
rect 3395 276 3405 310
rect 4197 427 4883 443
rect 4197 393 4207 427
rect 4241 393 4883 427
rect 4197 377 4883 393
rect 3351 260 3405 276
rect 2673 224 2979 240
rect 2673 177 2703 224
rect 2765 177 2795 224
rect 2857 177 2887 224
rect 2949 177 2979 224
rect 3153 249 3275 259
rect 3153 215 3197 249
rect 3231 215 3275 249
rect 3153 205 3275 215
rect 3545 259 3575 297
rect 3637 259 3667 297
rect 3729 259 3759 297
rect 3821 259 3851 297
rect 3913 259 3943 297
rect 4005 259 4035 297
rect 3545 249 4035 259
rect 3545 215 3589 249
rect 3623 215 4035 249
rect 3545 205 4035 215
rect 3153 177 3183 205
rect 3545 131 3575 205
rect 4209 177 4239 377
rect 4301 177 4331 377
rect 4393 177 4423 377
rect 4485 177 4515 377
rect 4577 177 4607 377
rect 4669 177 4699 377
rect 4761 177 4791 377
rect 4853 177 4883 377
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
rect 1569 21 1599 47
rect 1661 21 1691 47
rect 1753 21 1783 47
rect 1845 21 1875 47
rect 1937 21 1967 47
rect 2029 21 2059 47
rect 2121 21 2151 47
rect 2213 21 2243 47
rect 2305 21 2335 47
rect 2397 21 2427 47
rect 2489 21 2519 47
rect 2581 21 2611 47
rect 2673 21 2703 47
rect 2765 21 2795 47
rect 2857 21 2887 47
rect 2949 21 2979 47
rect 3153 21 3183 47
rect 3545 21 3575 47
rect 4209 21 4239 47
rect 4301 21 4331 47
rect 4393 21 4423 47
rect 4485 21 4515 47
rect 4577 21 4607 47
rect 4669 21 4699 47
rect 4761 21 4791 47
rect 4853 21 4883 47
<< polycont >>
rect 233 240 267 274
rect 601 240 635 274
rect 969 240 1003 274
rect 1337 240 1371 274
rect 1705 240 1739 274
rect 2073 240 2107 274
rect 2441 240 2475 274
rect 2809 240 2843 274
rect 3361 276 3395 310
rect 4207 393 4241 427
rect 3197 215 3231 249
rect 3589 215 3623 249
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
rect 5031 527 5060 561
rect 3197 485 3231 527
rect 3197 353 3231 369
rect 3289 477 3323 493
rect 233 274 267 290
rect 233 224 267 240
rect 601 274 635 290
rect 601 224 635 240
rect 969 274 1003 290
rect 969 224 1003 240
rect 1337 274 1371 290
rect 1337 224 1371 240
rect 1705 274 1739 290
rect 1705 224 1739 240
rect 2073 274 2107 290
rect 2073 224 2107 240
rect 2441 274 2475 290
rect 2441 224 2475 240
rect 2809 274 2843 290
rect 3197 249 3231 250
rect 2809 224 2843 240
rect 3180 215 3197 249
rect 3231 215 3248 249
rect 3289 190 3323 425
rect 3385 485 3419 527
rect 3385 409 3419 425
rect 3497 477 3531 493
rect 3361 310 3395 326
rect 3395 298 3497 310
rect 3395 276 3531 298
rect 3589 485 3623 527
rect 3589 293 3623 309
rect 3681 477 3715 493
rect 3361 260 3395 276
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
rect 1521 51 1555 67
rect 1613 51 1647 67
rect 1705 165 1739 181
rect 1705 51 1739 67
rect 1797 51 1831 67
rect 1889 165 1923 181
rect 1889 51 1923 67
rect 1981 51 2015 67
rect 2073 165 2107 181
rect 2073 51 2107 67
rect 2165 51 2199 67
rect 2257 165 2291 181
rect 2257 51 2291 67
rect 2349 51 2383 67
rect 2441 165 2475 181
rect 2441 51 2475 67
rect 2533 51 2567 67
rect 2625 165 2659 181
rect 2625 51 2659 67
rect 2717 51 2751 67
rect 2809 165 2843 181
rect 2809 51 2843 67
rect 2901 51 2935 67
rect 2993 165 3027 181
rect 2993 51 3027 67
rect 3105 165 3139 181
rect 3105 51 3139 67
rect 3197 165 3231 181
rect 3197 17 3231 59
rect 3497 119 3531 276
rect 3572 215 3589 249
rect 3623 215 3640 249
rect 3497 51 3531 67
rect 3589 119 3623 135
rect 3589 17 3623 59
rect 3681 51 3715 298
rect 3773 485 3807 527
rect 3773 293 3807 309
rect 3865 477 3899 493
rect 3865 51 3899 298
rect 3957 485 3991 527
rect 3957 293 3991 309
rect 4049 477 4083 493
rect 4207 427 4241 443
rect 4207 377 4241 393
rect 4049 51 4083 298
rect 4161 165 4195 181
rect 4161 17 4195 59
rect 4253 165 4287 181
rect 4253 51 4287 67
rect 4345 165 4379 181
rect 4345 17 4379 59
rect 4437 165 4471 181
rect 4437 51 4471 67
rect 4529 165 4563 181
rect 4529 17 4563 59
rect 4621 165 4655 181
rect 4621 51 4655 67
rect 4713 165 4747 181
rect 4713 17 4747 59
rect 4805 165 4839 181
rect 4805 51 4839 67
rect 4897 165 4931 181
rect 4897 17 4931 59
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
rect 5031 -17 5060 17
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
rect 3197 250 3231 284
rect 3497 309 3531 332
rect 3497 298 3531 309
rect 3681 309 3715 332
rect 3681 298 3715 309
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
rect 1521 82 1555 116
rect 1613 165 1647 190
rect 1613 156 1647 165
rect 1705 82 1739 116
rect 1797 165 1831 190
rect 1797 156 1831 165
rect 1889 82 1923 116
rect 1981 165 2015 190
rect 1981 156 2015 165
rect 2073 82 2107 116
rect 2165 165 2199 190
rect 2165 156 2199 165
rect 2257 82 2291 116
rect 2349 165 2383 190
rect 2349 156 2383 165
rect 2441 82 2475 116
rect 2533 165 2567 190
rect 2533 156 2567 165
rect 2625 82 2659 116
rect 2717 165 2751 190
rect 2717 156 2751 165
rect 2809 82 2843 116
rect 2901 165 2935 190
rect 2901 156 2935 165
rect 2993 82 3027 116
rect 3105 82 3139 116
rect 3289 156 3323 190
rect 3589 215 3623 249
rect 3865 309 3899 332
rect 3865 298 3899 309
rect 4207 393 4241 427
rect 4049 309 4083 332
rect 4049 298 4083 309
rect 4253 82 4287 116
rect 4437 82 4471 116
rect 4621 82 4655 116
rect 4805 82 4839 116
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
<< metal1 >>
rect 0 561 5060 592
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
rect 5031 527 5060 561
rect 0 496 5060 527
rect 3185 427 4253 433
rect 3185 393 4207 427
rect 4241 393 4253 427
rect 3185 387 4253 393
rect 3191 284 3237 387
rect 3485 332 4095 338
rect 3485 298 3497 332
rect 3531 298 3681 332
rect 3715 298 3865 332
rect 3899 298 4049 332
rect 4083 298 4095 332
rect 3485 292 4095 298
rect 3191 250 3197 284
rect 3231 250 3237 284
rect 3191 238 3237 250
rect 3583 249 3629 261
rect 3583 215 3589 249
rect 3623 215 3629 249
rect 3583 196 3629 215
rect 129 190 3635 196
rect 129 156 141 190
rect 175 156 325 190
rect 359 156 509 190
rect 543 156 693 190
rect 727 156 877 190
rect 911 156 1061 190
rect 1095 156 1245 190
rect 1279 156 1429 190
rect 1463 156 1613 190
rect 1647 156 1797 190
rect 1831 156 1981 190
rect 2015 156 2165 190
rect 2199 156 2349 190
rect 2383 156 2533 190
rect 2567 156 2717 190
rect 2751 156 2901 190
rect 2935 156 3289 190
rect 3323 156 3635 190
rect 129 150 3635 156
rect 37 116 4851 122
rect 37 82 49 116
rect 83 82 233 116
rect 267 82 417 116
rect 451 82 601 116
rect 635 82 785 116
rect 819 82 969 116
rect 1003 82 1153 116
rect 1187 82 1337 116
rect 1371 82 1521 116
rect 1555 82 1705 116
rect 1739 82 1889 116
rect 1923 82 2073 116
rect 2107 82 2257 116
rect 2291 82 2441 116
rect 2475 82 2625 116
rect 2659 82 2809 116
rect 2843 82 2993 116
rect 3027 82 3105 116
rect 3139 82 4253 116
rect 4287 82 4437 116
rect 4471 82 4621 116
rect 4655 82 4805 116
rect 4839 82 4851 116
rect 37 76 4851 82
rect 0 17 5060 48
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
rect 5031 -17 5060 17
rect 0 -48 5060 -17
<< labels >>
flabel metal1 325 156 359 190 0 FreeSans 160 0 0 0 dyn
flabel metal1 141 82 175 116 0 FreeSans 160 0 0 0 foot
flabel locali 233 240 267 274 0 FreeSans 320 0 0 0 A0
port 1 nsew signal input
flabel locali 601 240 635 274 0 FreeSans 320 0 0 0 A1
port 2 nsew signal input
flabel locali 969 240 1003 274 0 FreeSans 320 0 0 0 A2
port 3 nsew signal input
flabel locali 1337 240 1371 274 0 FreeSans 320 0 0 0 A3
port 4 nsew signal input
flabel locali 1705 240 1739 274 0 FreeSans 320 0 0 0 A4
port 5 nsew signal input
flabel locali 2073 240 2107 274 0 FreeSans 320 0 0 0 A5
port 6 nsew signal input
flabel locali 2441 240 2475 274 0 FreeSans 320 0 0 0 A6
port 7 nsew signal input
flabel locali 2809 240 2843 274 0 FreeSans 320 0 0 0 A7
port 8 nsew signal input
flabel locali 3197 215 3231 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 3497 215 3531 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 5060 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 5060 261
string MASKHINTS_NSDM 0 -38 5060 203
string MASKHINTS_PSDM 0 271 5060 582
string MASKHINTS_STDCELL 0 0 5060 544
<< end >>
