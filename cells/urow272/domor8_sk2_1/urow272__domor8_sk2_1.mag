magic
tech sky130A
magscale 1 2
timestamp 1797402042
<< checkpaint >>
rect -1260 1842 5952 1852
rect -1298 -999 5990 1842
rect -1260 -1308 5952 -999
<< nwell >>
rect -38 261 4730 582
<< pwell >>
rect 0 -17 4692 261
<< pmos >>
rect 977 387 1007 497
rect 1069 387 1099 497
rect 1161 387 1191 497
rect 1253 387 1283 497
rect 1349 413 1379 497
rect 1459 413 1489 497
rect 1663 297 1693 497
rect 1755 297 1785 497
rect 1847 297 1877 497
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
rect 1663 47 1693 131
rect 2051 47 2081 177
rect 2143 47 2173 177
rect 2235 47 2265 177
rect 2327 47 2357 177
rect 2419 47 2449 177
rect 2511 47 2541 177
rect 2603 47 2633 177
rect 2695 47 2725 177
rect 2787 47 2817 177
rect 2879 47 2909 177
rect 2971 47 3001 177
rect 3063 47 3093 177
rect 3155 47 3185 177
rect 3247 47 3277 177
rect 3339 47 3369 177
rect 3431 47 3461 177
rect 3523 47 3553 177
rect 3615 47 3645 177
rect 3707 47 3737 177
rect 3799 47 3829 177
rect 3891 47 3921 177
rect 3983 47 4013 177
rect 4075 47 4105 177
rect 4167 47 4197 177
rect 4259 47 4289 177
rect 4351 47 4381 177
rect 4443 47 4473 177
rect 4535 47 4565 177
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
rect 917 119 977 131
rect 917 67 929 119
rect 963 67 977 119
rect 917 47 977 67
rect 1007 119 1067 131
rect 1007 59 1021 119
rect 1055 59 1067 119
rect 1991 165 2051 177
rect 1603 119 1663 131
rect 1007 47 1067 59
rect 1603 67 1615 119
rect 1649 67 1663 119
rect 1603 47 1663 67
rect 1693 119 1753 131
rect 1693 59 1707 119
rect 1741 59 1753 119
rect 1693 47 1753 59
rect 1991 59 2003 165
rect 2037 59 2051 165
rect 1991 47 2051 59
rect 2081 165 2143 177
rect 2081 67 2095 165
rect 2129 67 2143 165
rect 2081 47 2143 67
rect 2173 165 2235 177
rect 2173 59 2187 165
rect 2221 59 2235 165
rect 2173 47 2235 59
rect 2265 165 2327 177
rect 2265 67 2279 165
rect 2313 67 2327 165
rect 2265 47 2327 67
rect 2357 165 2419 177
rect 2357 59 2371 165
rect 2405 59 2419 165
rect 2357 47 2419 59
rect 2449 165 2511 177
rect 2449 67 2463 165
rect 2497 67 2511 165
rect 2449 47 2511 67
rect 2541 165 2603 177
rect 2541 59 2555 165
rect 2589 59 2603 165
rect 2541 47 2603 59
rect 2633 165 2695 177
rect 2633 67 2647 165
rect 2681 67 2695 165
rect 2633 47 2695 67
rect 2725 165 2787 177
rect 2725 59 2739 165
rect 2773 59 2787 165
rect 2725 47 2787 59
rect 2817 165 2879 177
rect 2817 67 2831 165
rect 2865 67 2879 165
rect 2817 47 2879 67
rect 2909 165 2971 177
rect 2909 59 2923 165
rect 2957 59 2971 165
rect 2909 47 2971 59
rect 3001 165 3063 177
rect 3001 67 3015 165
rect 3049 67 3063 165
rect 3001 47 3063 67
rect 3093 165 3155 177
rect 3093 59 3107 165
rect 3141 59 3155 165
rect 3093 47 3155 59
rect 3185 165 3247 177
rect 3185 67 3199 165
rect 3233 67 3247 165
rect 3185 47 3247 67
rect 3277 165 3339 177
rect 3277 59 3291 165
rect 3325 59 3339 165
rect 3277 47 3339 59
rect 3369 165 3431 177
rect 3369 67 3383 165
rect 3417 67 3431 165
rect 3369 47 3431 67
rect 3461 165 3523 177
rect 3461 59 3475 165
rect 3509 59 3523 165
rect 3461 47 3523 59
rect 3553 165 3615 177
rect 3553 67 3567 165
rect 3601 67 3615 165
rect 3553 47 3615 67
rect 3645 165 3707 177
rect 3645 59 3659 165
rect 3693 59 3707 165
rect 3645 47 3707 59
rect 3737 165 3799 177
rect 3737 67 3751 165
rect 3785 67 3799 165
rect 3737 47 3799 67
rect 3829 165 3891 177
rect 3829 59 3843 165
rect 3877 59 3891 165
rect 3829 47 3891 59
rect 3921 165 3983 177
rect 3921 67 3935 165
rect 3969 67 3983 165
rect 3921 47 3983 67
rect 4013 165 4075 177
rect 4013 59 4027 165
rect 4061 59 4075 165
rect 4013 47 4075 59
rect 4105 165 4167 177
rect 4105 67 4119 165
rect 4153 67 4167 165
rect 4105 47 4167 67
rect 4197 165 4259 177
rect 4197 59 4211 165
rect 4245 59 4259 165
rect 4197 47 4259 59
rect 4289 165 4351 177
rect 4289 67 4303 165
rect 4337 67 4351 165
rect 4289 47 4351 67
rect 4381 165 4443 177
rect 4381 59 4395 165
rect 4429 59 4443 165
rect 4381 47 4443 59
rect 4473 165 4535 177
rect 4473 67 4487 165
rect 4521 67 4535 165
rect 4473 47 4535 67
rect 4565 165 4625 177
rect 4565 59 4579 165
rect 4613 59 4625 165
rect 4565 47 4625 59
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
rect 1379 413 1459 497
rect 1489 485 1549 497
rect 1489 425 1503 485
rect 1537 425 1549 485
rect 1489 413 1549 425
rect 1603 477 1663 497
rect 1283 387 1334 413
rect 1603 309 1615 477
rect 1649 309 1663 477
rect 1603 297 1663 309
rect 1693 485 1755 497
rect 1693 309 1707 485
rect 1741 309 1755 485
rect 1693 297 1755 309
rect 1785 477 1847 497
rect 1785 309 1799 477
rect 1833 309 1847 477
rect 1785 297 1847 309
rect 1877 485 1937 497
rect 1877 309 1891 485
rect 1925 309 1937 485
rect 1877 297 1937 309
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
rect 1615 67 1649 119
rect 1707 59 1741 119
rect 2003 59 2037 165
rect 2095 67 2129 165
rect 2187 59 2221 165
rect 2279 67 2313 165
rect 2371 59 2405 165
rect 2463 67 2497 165
rect 2555 59 2589 165
rect 2647 67 2681 165
rect 2739 59 2773 165
rect 2831 67 2865 165
rect 2923 59 2957 165
rect 3015 67 3049 165
rect 3107 59 3141 165
rect 3199 67 3233 165
rect 3291 59 3325 165
rect 3383 67 3417 165
rect 3475 59 3509 165
rect 3567 67 3601 165
rect 3659 59 3693 165
rect 3751 67 3785 165
rect 3843 59 3877 165
rect 3935 67 3969 165
rect 4027 59 4061 165
rect 4119 67 4153 165
rect 4211 59 4245 165
rect 4303 67 4337 165
rect 4395 59 4429 165
rect 4487 67 4521 165
rect 4579 59 4613 165
<< pdiffc >>
rect 929 399 963 477
rect 1021 399 1055 485
rect 1113 399 1147 477
rect 1205 399 1239 485
rect 1297 425 1331 477
rect 1503 425 1537 485
rect 1615 309 1649 477
rect 1707 309 1741 485
rect 1799 309 1833 477
rect 1891 309 1925 485
<< poly >>
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1161 497 1191 523
rect 1253 497 1283 523
rect 1349 497 1379 523
rect 1459 497 1489 523
rect 1663 497 1693 523
rect 1755 497 1785 523
rect 1847 497 1877 523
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
rect 977 131 1007 205
rect 1459 105 1489 413
rect 2039 427 2093 443
rect 2039 393 2049 427
rect 2083 393 2093 427
rect 2039 377 2093 393
rect 1663 259 1693 297
rect 1755 259 1785 297
rect 1847 259 1877 297
rect 1663 249 1877 259
rect 1663 215 1707 249
rect 1741 215 1877 249
rect 1663 205 1877 215
rect 1663 131 1693 205
rect 2051 177 2081 377
rect 2131 332 2185 348
rect 2131 298 2141 332
rect 2175 298 2185 332
rect 2131 282 2185 298
rect 2143 177 2173 282
rect 2235 249 4565 259
rect 2235 215 2463 249
rect 2497 215 2647 249
rect 2681 215 2831 249
rect 2865 215 3015 249
rect 3049 215 3199 249
rect 3233 215 3383 249
rect 3417 215 3567 249
rect 3601 215 3751 249
rect 3785 215 3935 249
rect 3969 215 4119 249
rect 4153 215 4303 249
rect 4337 215 4487 249
rect 4521 215 4565 249
rect 2235 205 4565 215
rect 2235 177 2265 205
rect 2327 177 2357 205
rect 2419 177 2449 205
rect 2511 177 2541 205
rect 2603 177 2633 205
rect 2695 177 2725 205
rect 2787 177 2817 205
rect 2879 177 2909 205
rect 2971 177 3001 205
rect 3063 177 3093 205
rect 3155 177 3185 205
rect 3247 177 3277 205
rect 3339 177 3369 205
rect 3431 177 3461 205
rect 3523 177 3553 205
rect 3615 177 3645 205
rect 3707 177 3737 205
rect 3799 177 3829 205
rect 3891 177 3921 205
rect 3983 177 4013 205
rect 4075 177 4105 205
rect 4167 177 4197 205
rect 4259 177 4289 205
rect 4351 177 4381 205
rect 4443 177 4473 205
rect 4535 177 4565 205
rect 1447 89 1501 105
rect 1447 55 1457 89
rect 1491 55 1501 89
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 977 21 1007 47
rect 1447 39 1501 55
rect 1663 21 1693 47
rect 2051 21 2081 47
rect 2143 21 2173 47
rect 2235 21 2265 47
rect 2327 21 2357 47
rect 2419 21 2449 47
rect 2511 21 2541 47
rect 2603 21 2633 47
rect 2695 21 2725 47
rect 2787 21 2817 47
rect 2879 21 2909 47
rect 2971 21 3001 47
rect 3063 21 3093 47
rect 3155 21 3185 47
rect 3247 21 3277 47
rect 3339 21 3369 47
rect 3431 21 3461 47
rect 3523 21 3553 47
rect 3615 21 3645 47
rect 3707 21 3737 47
rect 3799 21 3829 47
rect 3891 21 3921 47
rect 3983 21 4013 47
rect 4075 21 4105 47
rect 4167 21 4197 47
rect 4259 21 4289 47
rect 4351 21 4381 47
rect 4443 21 4473 47
rect 4535 21 4565 47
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
rect 1205 215 1239 249
rect 2049 393 2083 427
rect 1707 215 1741 249
rect 2141 298 2175 332
rect 2463 215 2497 249
rect 2647 215 2681 249
rect 2831 215 2865 249
rect 3015 215 3049 249
rect 3199 215 3233 249
rect 3383 215 3417 249
rect 3567 215 3601 249
rect 3751 215 3785 249
rect 3935 215 3969 249
rect 4119 215 4153 249
rect 4303 215 4337 249
rect 4487 215 4521 249
rect 1457 55 1491 89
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
rect 4663 527 4692 561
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
rect 1503 485 1537 527
rect 1503 409 1537 425
rect 1615 477 1649 493
rect 1369 310 1403 326
rect 1403 298 1615 310
rect 1403 276 1649 298
rect 1707 485 1741 527
rect 1707 293 1741 309
rect 1799 477 1833 493
rect 1369 260 1403 276
rect 929 51 963 67
rect 1021 119 1055 135
rect 1615 119 1649 276
rect 1690 215 1707 249
rect 1741 215 1758 249
rect 1021 17 1055 59
rect 1457 89 1491 105
rect 1457 17 1491 55
rect 1615 51 1649 67
rect 1707 119 1741 135
rect 1707 17 1741 59
rect 1799 51 1833 298
rect 1891 485 1925 527
rect 2049 427 2083 443
rect 2049 377 2083 393
rect 1891 293 1925 309
rect 2141 332 2175 348
rect 2141 282 2175 298
rect 2446 215 2463 249
rect 2497 215 2514 249
rect 2630 215 2647 249
rect 2681 215 2698 249
rect 2814 215 2831 249
rect 2865 215 2882 249
rect 2998 215 3015 249
rect 3049 215 3066 249
rect 3182 215 3199 249
rect 3233 215 3250 249
rect 3366 215 3383 249
rect 3417 215 3434 249
rect 3550 215 3567 249
rect 3601 215 3618 249
rect 3734 215 3751 249
rect 3785 215 3802 249
rect 3918 215 3935 249
rect 3969 215 3986 249
rect 4102 215 4119 249
rect 4153 215 4170 249
rect 4286 215 4303 249
rect 4337 215 4354 249
rect 4470 215 4487 249
rect 4521 215 4538 249
rect 2003 165 2037 181
rect 2003 17 2037 59
rect 2095 165 2129 181
rect 2095 51 2129 67
rect 2187 165 2221 181
rect 2187 17 2221 59
rect 2279 51 2313 67
rect 2371 165 2405 181
rect 2371 17 2405 59
rect 2463 165 2497 215
rect 2463 51 2497 67
rect 2555 165 2589 181
rect 2555 17 2589 59
rect 2647 165 2681 215
rect 2647 51 2681 67
rect 2739 165 2773 181
rect 2739 17 2773 59
rect 2831 165 2865 215
rect 2831 51 2865 67
rect 2923 165 2957 181
rect 2923 17 2957 59
rect 3015 165 3049 215
rect 3015 51 3049 67
rect 3107 165 3141 181
rect 3107 17 3141 59
rect 3199 165 3233 215
rect 3199 51 3233 67
rect 3291 165 3325 181
rect 3291 17 3325 59
rect 3383 165 3417 215
rect 3383 51 3417 67
rect 3475 165 3509 181
rect 3475 17 3509 59
rect 3567 165 3601 215
rect 3567 51 3601 67
rect 3659 165 3693 181
rect 3659 17 3693 59
rect 3751 165 3785 215
rect 3751 51 3785 67
rect 3843 165 3877 181
rect 3843 17 3877 59
rect 3935 165 3969 215
rect 3935 51 3969 67
rect 4027 165 4061 181
rect 4027 17 4061 59
rect 4119 165 4153 215
rect 4119 51 4153 67
rect 4211 165 4245 181
rect 4211 17 4245 59
rect 4303 165 4337 215
rect 4303 51 4337 67
rect 4395 165 4429 181
rect 4395 17 4429 59
rect 4487 165 4521 215
rect 4487 51 4521 67
rect 4579 165 4613 181
rect 4579 17 4613 59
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
rect 4663 -17 4692 17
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
rect 1615 309 1649 332
rect 1615 298 1649 309
rect 1799 309 1833 332
rect 1799 298 1833 309
rect 1297 156 1331 190
rect 1707 215 1741 249
rect 2049 393 2083 427
rect 2141 298 2175 332
rect 2095 82 2129 116
rect 2279 165 2313 190
rect 2279 156 2313 165
rect 2463 82 2497 116
rect 2647 82 2681 116
rect 2831 82 2865 116
rect 3015 82 3049 116
rect 3199 82 3233 116
rect 3383 82 3417 116
rect 3567 82 3601 116
rect 3751 82 3785 116
rect 3935 82 3969 116
rect 4119 82 4153 116
rect 4303 82 4337 116
rect 4487 82 4521 116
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
<< metal1 >>
rect 0 561 4692 592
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
rect 4663 527 4692 561
rect 0 496 4692 527
rect 917 427 2095 433
rect 917 393 929 427
rect 963 393 2049 427
rect 2083 393 2095 427
rect 917 387 2095 393
rect 1603 332 2187 338
rect 1603 298 1615 332
rect 1649 298 1799 332
rect 1833 298 2141 332
rect 2175 298 2187 332
rect 1603 292 2187 298
rect 1701 249 1747 261
rect 1701 215 1707 249
rect 1741 215 1747 249
rect 1701 196 1747 215
rect 133 190 2325 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 1113 190
rect 1147 156 1297 190
rect 1331 156 2279 190
rect 2313 156 2325 190
rect 133 150 2325 156
rect 37 116 4533 122
rect 37 82 49 116
rect 83 82 241 116
rect 275 82 433 116
rect 467 82 625 116
rect 659 82 817 116
rect 851 82 2095 116
rect 2129 82 2463 116
rect 2497 82 2647 116
rect 2681 82 2831 116
rect 2865 82 3015 116
rect 3049 82 3199 116
rect 3233 82 3383 116
rect 3417 82 3567 116
rect 3601 82 3751 116
rect 3785 82 3935 116
rect 3969 82 4119 116
rect 4153 82 4303 116
rect 4337 82 4487 116
rect 4521 82 4533 116
rect 37 76 4533 82
rect 0 17 4692 48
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
rect 4663 -17 4692 17
rect 0 -48 4692 -17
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
flabel locali 1615 215 1649 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4692 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 4692 261
string MASKHINTS_NSDM 0 -38 4692 203
string MASKHINTS_PSDM 0 271 4692 582
string MASKHINTS_STDCELL 0 0 4692 544
<< end >>
