magic
tech sky130A
magscale 1 2
timestamp 1797399564
<< checkpaint >>
rect -1260 1842 5492 1852
rect -1298 -999 5530 1842
rect -1260 -1308 5492 -999
<< nwell >>
rect -38 261 4270 582
<< pwell >>
rect 0 -17 4232 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 753 353 783 497
rect 957 353 987 497
rect 1049 353 1079 497
rect 1299 353 1329 497
rect 1391 353 1421 497
rect 1483 353 1513 497
rect 1575 353 1605 497
rect 1839 353 1869 497
rect 1931 353 1961 497
rect 2023 353 2053 497
rect 2115 353 2145 497
rect 2379 353 2409 497
rect 2471 353 2501 497
rect 2563 353 2593 497
rect 2655 353 2685 497
rect 2919 353 2949 497
rect 3011 353 3041 497
rect 3103 353 3133 497
rect 3195 353 3225 497
rect 3419 353 3449 497
rect 3511 353 3541 497
rect 3603 353 3633 497
rect 3695 353 3725 497
rect 3787 353 3817 497
rect 3879 353 3909 497
rect 3971 353 4001 497
rect 4063 353 4093 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 137
rect 753 47 783 137
rect 957 47 987 137
rect 1049 47 1079 137
rect 1299 47 1329 137
rect 1391 47 1421 137
rect 1483 47 1513 137
rect 1575 47 1605 137
rect 1839 47 1869 137
rect 1931 47 1961 137
rect 2023 47 2053 137
rect 2115 47 2145 137
rect 2379 47 2409 137
rect 2471 47 2501 137
rect 2563 47 2593 137
rect 2655 47 2685 137
rect 2919 47 2949 137
rect 3011 47 3041 137
rect 3103 47 3133 137
rect 3195 47 3225 137
rect 3419 47 3449 137
rect 3511 47 3541 137
rect 3603 47 3633 137
rect 3695 47 3725 137
rect 3787 47 3817 137
rect 3879 47 3909 137
rect 3971 47 4001 137
rect 4063 47 4093 137
<< ndiff >>
rect 41 125 101 137
rect 41 59 53 125
rect 87 59 101 125
rect 41 47 101 59
rect 131 47 173 137
rect 203 125 263 137
rect 203 67 217 125
rect 251 67 263 125
rect 203 47 263 67
rect 367 125 427 137
rect 367 59 379 125
rect 413 59 427 125
rect 367 47 427 59
rect 457 125 517 137
rect 457 67 471 125
rect 505 67 517 125
rect 457 47 517 67
rect 621 125 681 137
rect 621 67 633 125
rect 667 67 681 125
rect 621 47 681 67
rect 711 47 753 137
rect 783 125 843 137
rect 783 59 797 125
rect 831 59 843 125
rect 783 47 843 59
rect 897 125 957 137
rect 897 59 909 125
rect 943 59 957 125
rect 897 47 957 59
rect 987 125 1049 137
rect 987 67 1001 125
rect 1035 67 1049 125
rect 987 47 1049 67
rect 1079 125 1139 137
rect 1079 59 1093 125
rect 1127 59 1139 125
rect 1079 47 1139 59
rect 1239 125 1299 137
rect 1239 67 1251 125
rect 1285 67 1299 125
rect 1239 47 1299 67
rect 1329 47 1391 137
rect 1421 125 1483 137
rect 1421 59 1435 125
rect 1469 59 1483 125
rect 1421 47 1483 59
rect 1513 47 1575 137
rect 1605 125 1665 137
rect 1605 67 1619 125
rect 1653 67 1665 125
rect 1605 47 1665 67
rect 1779 125 1839 137
rect 1779 67 1791 125
rect 1825 67 1839 125
rect 1779 47 1839 67
rect 1869 47 1931 137
rect 1961 125 2023 137
rect 1961 59 1975 125
rect 2009 59 2023 125
rect 1961 47 2023 59
rect 2053 47 2115 137
rect 2145 125 2205 137
rect 2145 67 2159 125
rect 2193 67 2205 125
rect 2145 47 2205 67
rect 2319 125 2379 137
rect 2319 67 2331 125
rect 2365 67 2379 125
rect 2319 47 2379 67
rect 2409 47 2471 137
rect 2501 125 2563 137
rect 2501 59 2515 125
rect 2549 59 2563 125
rect 2501 47 2563 59
rect 2593 47 2655 137
rect 2685 125 2745 137
rect 2685 67 2699 125
rect 2733 67 2745 125
rect 2685 47 2745 67
rect 2859 125 2919 137
rect 2859 67 2871 125
rect 2905 67 2919 125
rect 2859 47 2919 67
rect 2949 47 3011 137
rect 3041 125 3103 137
rect 3041 59 3055 125
rect 3089 59 3103 125
rect 3041 47 3103 59
rect 3133 47 3195 137
rect 3225 125 3285 137
rect 3225 67 3239 125
rect 3273 67 3285 125
rect 3225 47 3285 67
rect 3359 125 3419 137
rect 3359 59 3371 125
rect 3405 59 3419 125
rect 3359 47 3419 59
rect 3449 125 3511 137
rect 3449 67 3463 125
rect 3497 67 3511 125
rect 3449 47 3511 67
rect 3541 125 3603 137
rect 3541 59 3555 125
rect 3589 59 3603 125
rect 3541 47 3603 59
rect 3633 125 3695 137
rect 3633 67 3647 125
rect 3681 67 3695 125
rect 3633 47 3695 67
rect 3725 125 3787 137
rect 3725 59 3739 125
rect 3773 59 3787 125
rect 3725 47 3787 59
rect 3817 125 3879 137
rect 3817 67 3831 125
rect 3865 67 3879 125
rect 3817 47 3879 67
rect 3909 125 3971 137
rect 3909 59 3923 125
rect 3957 59 3971 125
rect 3909 47 3971 59
rect 4001 125 4063 137
rect 4001 67 4015 125
rect 4049 67 4063 125
rect 4001 47 4063 67
rect 4093 125 4153 137
rect 4093 59 4107 125
rect 4141 59 4153 125
rect 4093 47 4153 59
<< pdiff >>
rect 41 485 101 497
rect 41 365 53 485
rect 87 365 101 485
rect 41 353 101 365
rect 131 353 173 497
rect 203 477 263 497
rect 203 365 217 477
rect 251 365 263 477
rect 203 353 263 365
rect 367 485 427 497
rect 367 365 379 485
rect 413 365 427 485
rect 367 353 427 365
rect 457 477 517 497
rect 457 365 471 477
rect 505 365 517 477
rect 457 353 517 365
rect 621 477 681 497
rect 621 365 633 477
rect 667 365 681 477
rect 621 353 681 365
rect 711 353 753 497
rect 783 485 843 497
rect 783 365 797 485
rect 831 365 843 485
rect 783 353 843 365
rect 897 485 957 497
rect 897 365 909 485
rect 943 365 957 485
rect 897 353 957 365
rect 987 477 1049 497
rect 987 365 1001 477
rect 1035 365 1049 477
rect 987 353 1049 365
rect 1079 485 1139 497
rect 1079 365 1093 485
rect 1127 365 1139 485
rect 1079 353 1139 365
rect 1239 477 1299 497
rect 1239 365 1251 477
rect 1285 365 1299 477
rect 1239 353 1299 365
rect 1329 485 1391 497
rect 1329 365 1343 485
rect 1377 365 1391 485
rect 1329 353 1391 365
rect 1421 477 1483 497
rect 1421 365 1435 477
rect 1469 365 1483 477
rect 1421 353 1483 365
rect 1513 485 1575 497
rect 1513 365 1527 485
rect 1561 365 1575 485
rect 1513 353 1575 365
rect 1605 477 1665 497
rect 1605 365 1619 477
rect 1653 365 1665 477
rect 1605 353 1665 365
rect 1779 477 1839 497
rect 1779 365 1791 477
rect 1825 365 1839 477
rect 1779 353 1839 365
rect 1869 485 1931 497
rect 1869 365 1883 485
rect 1917 365 1931 485
rect 1869 353 1931 365
rect 1961 477 2023 497
rect 1961 365 1975 477
rect 2009 365 2023 477
rect 1961 353 2023 365
rect 2053 485 2115 497
rect 2053 365 2067 485
rect 2101 365 2115 485
rect 2053 353 2115 365
rect 2145 477 2205 497
rect 2145 365 2159 477
rect 2193 365 2205 477
rect 2145 353 2205 365
rect 2319 477 2379 497
rect 2319 365 2331 477
rect 2365 365 2379 477
rect 2319 353 2379 365
rect 2409 485 2471 497
rect 2409 365 2423 485
rect 2457 365 2471 485
rect 2409 353 2471 365
rect 2501 477 2563 497
rect 2501 365 2515 477
rect 2549 365 2563 477
rect 2501 353 2563 365
rect 2593 485 2655 497
rect 2593 365 2607 485
rect 2641 365 2655 485
rect 2593 353 2655 365
rect 2685 477 2745 497
rect 2685 365 2699 477
rect 2733 365 2745 477
rect 2685 353 2745 365
rect 2859 477 2919 497
rect 2859 365 2871 477
rect 2905 365 2919 477
rect 2859 353 2919 365
rect 2949 485 3011 497
rect 2949 365 2963 485
rect 2997 365 3011 485
rect 2949 353 3011 365
rect 3041 477 3103 497
rect 3041 365 3055 477
rect 3089 365 3103 477
rect 3041 353 3103 365
rect 3133 485 3195 497
rect 3133 365 3147 485
rect 3181 365 3195 485
rect 3133 353 3195 365
rect 3225 477 3285 497
rect 3225 365 3239 477
rect 3273 365 3285 477
rect 3225 353 3285 365
rect 3359 485 3419 497
rect 3359 365 3371 485
rect 3405 365 3419 485
rect 3359 353 3419 365
rect 3449 477 3511 497
rect 3449 365 3463 477
rect 3497 365 3511 477
rect 3449 353 3511 365
rect 3541 485 3603 497
rect 3541 365 3555 485
rect 3589 365 3603 485
rect 3541 353 3603 365
rect 3633 477 3695 497
rect 3633 365 3647 477
rect 3681 365 3695 477
rect 3633 353 3695 365
rect 3725 485 3787 497
rect 3725 365 3739 485
rect 3773 365 3787 485
rect 3725 353 3787 365
rect 3817 477 3879 497
rect 3817 365 3831 477
rect 3865 365 3879 477
rect 3817 353 3879 365
rect 3909 485 3971 497
rect 3909 365 3923 485
rect 3957 365 3971 485
rect 3909 353 3971 365
rect 4001 477 4063 497
rect 4001 365 4015 477
rect 4049 365 4063 477
rect 4001 353 4063 365
rect 4093 485 4153 497
rect 4093 365 4107 485
rect 4141 365 4153 485
rect 4093 353 4153 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 125
rect 797 59 831 125
rect 909 59 943 125
rect 1001 67 1035 125
rect 1093 59 1127 125
rect 1251 67 1285 125
rect 1435 59 1469 125
rect 1619 67 1653 125
rect 1791 67 1825 125
rect 1975 59 2009 125
rect 2159 67 2193 125
rect 2331 67 2365 125
rect 2515 59 2549 125
rect 2699 67 2733 125
rect 2871 67 2905 125
rect 3055 59 3089 125
rect 3239 67 3273 125
rect 3371 59 3405 125
rect 3463 67 3497 125
rect 3555 59 3589 125
rect 3647 67 3681 125
rect 3739 59 3773 125
rect 3831 67 3865 125
rect 3923 59 3957 125
rect 4015 67 4049 125
rect 4107 59 4141 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 797 365 831 485
rect 909 365 943 485
rect 1001 365 1035 477
rect 1093 365 1127 485
rect 1251 365 1285 477
rect 1343 365 1377 485
rect 1435 365 1469 477
rect 1527 365 1561 485
rect 1619 365 1653 477
rect 1791 365 1825 477
rect 1883 365 1917 485
rect 1975 365 2009 477
rect 2067 365 2101 485
rect 2159 365 2193 477
rect 2331 365 2365 477
rect 2423 365 2457 485
rect 2515 365 2549 477
rect 2607 365 2641 485
rect 2699 365 2733 477
rect 2871 365 2905 477
rect 2963 365 2997 485
rect 3055 365 3089 477
rect 3147 365 3181 485
rect 3239 365 3273 477
rect 3371 365 3405 485
rect 3463 365 3497 477
rect 3555 365 3589 485
rect 3647 365 3681 477
rect 3739 365 3773 485
rect 3831 365 3865 477
rect 3923 365 3957 485
rect 4015 365 4049 477
rect 4107 365 4141 485
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 753 497 783 523
rect 957 497 987 523
rect 1049 497 1079 523
rect 1299 497 1329 523
rect 1391 497 1421 523
rect 1483 497 1513 523
rect 1575 497 1605 523
rect 1839 497 1869 523
rect 1931 497 1961 523
rect 2023 497 2053 523
rect 2115 497 2145 523
rect 2379 497 2409 523
rect 2471 497 2501 523
rect 2563 497 2593 523
rect 2655 497 2685 523
rect 2919 497 2949 523
rect 3011 497 3041 523
rect 3103 497 3133 523
rect 3195 497 3225 523
rect 3419 497 3449 523
rect 3511 497 3541 523
rect 3603 497 3633 523
rect 3695 497 3725 523
rect 3787 497 3817 523
rect 3879 497 3909 523
rect 3971 497 4001 523
rect 4063 497 4093 523
rect 101 267 131 353
rect 173 306 203 353
rect 285 306 351 316
rect 173 272 301 306
rect 335 272 351 306
rect 37 257 131 267
rect 285 262 351 272
rect 427 306 457 353
rect 537 306 603 316
rect 681 306 711 353
rect 427 272 553 306
rect 587 272 711 306
rect 37 223 53 257
rect 87 223 131 257
rect 37 213 131 223
rect 101 137 131 213
rect 285 209 351 219
rect 427 209 457 272
rect 537 262 603 272
rect 753 219 783 353
rect 957 316 987 353
rect 893 306 987 316
rect 1049 306 1079 353
rect 893 272 909 306
rect 943 272 1079 306
rect 893 262 987 272
rect 173 175 301 209
rect 335 175 457 209
rect 173 137 203 175
rect 285 165 351 175
rect 427 137 457 175
rect 533 209 599 219
rect 753 209 847 219
rect 533 175 549 209
rect 583 175 711 209
rect 533 165 599 175
rect 681 137 711 175
rect 753 175 797 209
rect 831 175 847 209
rect 753 165 847 175
rect 753 137 783 165
rect 957 137 987 262
rect 1049 137 1079 272
rect 1149 306 1215 316
rect 1299 306 1329 353
rect 1149 272 1165 306
rect 1199 272 1329 306
rect 1149 262 1215 272
rect 1299 137 1329 272
rect 1391 219 1421 353
rect 1483 219 1513 353
rect 1391 209 1513 219
rect 1391 175 1435 209
rect 1469 175 1513 209
rect 1391 165 1513 175
rect 1391 137 1421 165
rect 1483 137 1513 165
rect 1575 306 1605 353
rect 1689 306 1755 316
rect 1839 306 1869 353
rect 1575 272 1705 306
rect 1739 272 1869 306
rect 1575 137 1605 272
rect 1689 262 1755 272
rect 1839 137 1869 272
rect 1931 219 1961 353
rect 2023 219 2053 353
rect 1931 209 2053 219
rect 1931 175 1975 209
rect 2009 175 2053 209
rect 1931 165 2053 175
rect 1931 137 1961 165
rect 2023 137 2053 165
rect 2115 306 2145 353
rect 2229 306 2295 316
rect 2379 306 2409 353
rect 2115 272 2245 306
rect 2279 272 2409 306
rect 2115 137 2145 272
rect 2229 262 2295 272
rect 2379 137 2409 272
rect 2471 219 2501 353
rect 2563 219 2593 353
rect 2471 209 2593 219
rect 2471 175 2515 209
rect 2549 175 2593 209
rect 2471 165 2593 175
rect 2471 137 2501 165
rect 2563 137 2593 165
rect 2655 306 2685 353
rect 2769 306 2835 316
rect 2919 306 2949 353
rect 2655 272 2785 306
rect 2819 272 2949 306
rect 2655 137 2685 272
rect 2769 262 2835 272
rect 2919 137 2949 272
rect 3011 219 3041 353
rect 3103 219 3133 353
rect 3011 209 3133 219
rect 3011 175 3055 209
rect 3089 175 3133 209
rect 3011 165 3133 175
rect 3011 137 3041 165
rect 3103 137 3133 165
rect 3195 306 3225 353
rect 3309 306 3375 316
rect 3195 272 3325 306
rect 3359 272 3375 306
rect 3195 137 3225 272
rect 3309 262 3375 272
rect 3419 219 3449 353
rect 3355 209 3449 219
rect 3511 209 3541 353
rect 3603 209 3633 353
rect 3695 209 3725 353
rect 3787 209 3817 353
rect 3879 209 3909 353
rect 3971 209 4001 353
rect 4063 209 4093 353
rect 3355 175 3371 209
rect 3405 175 4093 209
rect 3355 165 3449 175
rect 3419 137 3449 165
rect 3511 137 3541 175
rect 3603 137 3633 175
rect 3695 137 3725 175
rect 3787 137 3817 175
rect 3879 137 3909 175
rect 3971 137 4001 175
rect 4063 137 4093 175
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 753 21 783 47
rect 957 21 987 47
rect 1049 21 1079 47
rect 1299 21 1329 47
rect 1391 21 1421 47
rect 1483 21 1513 47
rect 1575 21 1605 47
rect 1839 21 1869 47
rect 1931 21 1961 47
rect 2023 21 2053 47
rect 2115 21 2145 47
rect 2379 21 2409 47
rect 2471 21 2501 47
rect 2563 21 2593 47
rect 2655 21 2685 47
rect 2919 21 2949 47
rect 3011 21 3041 47
rect 3103 21 3133 47
rect 3195 21 3225 47
rect 3419 21 3449 47
rect 3511 21 3541 47
rect 3603 21 3633 47
rect 3695 21 3725 47
rect 3787 21 3817 47
rect 3879 21 3909 47
rect 3971 21 4001 47
rect 4063 21 4093 47
<< polycont >>
rect 301 272 335 306
rect 553 272 587 306
rect 53 223 87 257
rect 909 272 943 306
rect 301 175 335 209
rect 549 175 583 209
rect 797 175 831 209
rect 1165 272 1199 306
rect 1435 175 1469 209
rect 1705 272 1739 306
rect 1975 175 2009 209
rect 2245 272 2279 306
rect 2515 175 2549 209
rect 2785 272 2819 306
rect 3055 175 3089 209
rect 3325 272 3359 306
rect 3371 175 3405 209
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
rect 53 485 87 527
rect 53 349 87 365
rect 217 477 251 493
rect 37 223 53 257
rect 87 223 103 257
rect 53 125 87 141
rect 53 17 87 59
rect 217 125 251 365
rect 379 485 413 527
rect 379 349 413 365
rect 471 477 505 493
rect 471 306 505 365
rect 633 477 667 493
rect 285 272 301 306
rect 335 272 505 306
rect 471 209 505 272
rect 553 306 587 322
rect 553 256 587 272
rect 633 306 667 365
rect 797 485 831 527
rect 797 349 831 365
rect 909 485 943 527
rect 909 349 943 365
rect 1001 477 1035 493
rect 633 272 909 306
rect 943 272 959 306
rect 285 175 301 209
rect 335 175 351 209
rect 471 175 549 209
rect 583 175 599 209
rect 217 51 251 67
rect 379 125 413 141
rect 379 17 413 59
rect 471 125 505 175
rect 471 51 505 67
rect 633 125 667 272
rect 1001 209 1035 365
rect 1093 485 1127 527
rect 1093 349 1127 365
rect 1251 477 1285 493
rect 1165 306 1199 322
rect 1165 256 1199 272
rect 1251 306 1285 365
rect 1343 485 1377 527
rect 1343 349 1377 365
rect 1435 477 1469 493
rect 1435 306 1469 365
rect 1527 485 1561 527
rect 1527 349 1561 365
rect 1619 477 1653 493
rect 1619 306 1653 365
rect 1791 477 1825 493
rect 1791 306 1825 365
rect 1883 485 1917 527
rect 1883 349 1917 365
rect 1975 477 2009 493
rect 1975 306 2009 365
rect 2067 485 2101 527
rect 2067 349 2101 365
rect 2159 477 2193 493
rect 2159 306 2193 365
rect 2331 477 2365 493
rect 2331 306 2365 365
rect 2423 485 2457 527
rect 2423 349 2457 365
rect 2515 477 2549 493
rect 2515 306 2549 365
rect 2607 485 2641 527
rect 2607 349 2641 365
rect 2699 477 2733 493
rect 2699 306 2733 365
rect 2871 477 2905 493
rect 2871 306 2905 365
rect 2963 485 2997 527
rect 2963 349 2997 365
rect 3055 477 3089 493
rect 3055 306 3089 365
rect 3147 485 3181 527
rect 3147 349 3181 365
rect 3239 477 3273 493
rect 3239 306 3273 365
rect 3371 485 3405 527
rect 3371 349 3405 365
rect 3463 477 3497 493
rect 3463 306 3497 365
rect 3555 485 3589 527
rect 3555 349 3589 365
rect 3647 477 3681 493
rect 3647 306 3681 365
rect 3739 485 3773 527
rect 3739 349 3773 365
rect 3831 477 3865 493
rect 3831 306 3865 365
rect 3923 485 3957 527
rect 3923 349 3957 365
rect 4015 477 4049 493
rect 4015 306 4049 365
rect 4107 485 4141 527
rect 4107 349 4141 365
rect 1251 272 1653 306
rect 1689 272 1705 306
rect 1739 272 1755 306
rect 1791 272 2193 306
rect 2229 272 2245 306
rect 2279 272 2295 306
rect 2331 272 2733 306
rect 2769 272 2785 306
rect 2819 272 2835 306
rect 2871 272 3273 306
rect 3309 272 3325 306
rect 3359 272 3375 306
rect 3463 272 4049 306
rect 781 175 797 209
rect 831 175 847 209
rect 633 51 667 67
rect 797 125 831 141
rect 797 17 831 59
rect 909 125 943 141
rect 909 17 943 59
rect 1001 125 1035 175
rect 1001 51 1035 67
rect 1093 125 1127 141
rect 1093 17 1127 59
rect 1251 125 1285 272
rect 1619 209 1653 272
rect 1791 209 1825 272
rect 2159 209 2193 272
rect 2331 209 2365 272
rect 2699 209 2733 272
rect 2871 209 2905 272
rect 3239 209 3273 272
rect 1419 175 1435 209
rect 1469 175 1485 209
rect 1619 175 1825 209
rect 1959 175 1975 209
rect 2009 175 2025 209
rect 2159 175 2365 209
rect 2499 175 2515 209
rect 2549 175 2565 209
rect 2699 175 2905 209
rect 3039 175 3055 209
rect 3089 175 3105 209
rect 3239 175 3371 209
rect 3405 175 3421 209
rect 1251 51 1285 67
rect 1435 125 1469 141
rect 1435 17 1469 59
rect 1619 125 1653 175
rect 1619 51 1653 67
rect 1791 125 1825 175
rect 1791 51 1825 67
rect 1975 125 2009 141
rect 1975 17 2009 59
rect 2159 125 2193 175
rect 2159 51 2193 67
rect 2331 125 2365 175
rect 2331 51 2365 67
rect 2515 125 2549 141
rect 2515 17 2549 59
rect 2699 125 2733 175
rect 2699 51 2733 67
rect 2871 125 2905 175
rect 2871 51 2905 67
rect 3055 125 3089 141
rect 3055 17 3089 59
rect 3239 125 3273 175
rect 3239 51 3273 67
rect 3371 125 3405 141
rect 3371 17 3405 59
rect 3463 125 3497 272
rect 3463 51 3497 67
rect 3555 125 3589 141
rect 3555 17 3589 59
rect 3647 125 3681 272
rect 3647 51 3681 67
rect 3739 125 3773 141
rect 3739 17 3773 59
rect 3831 125 3865 272
rect 3831 51 3865 67
rect 3923 125 3957 141
rect 3923 17 3957 59
rect 4015 125 4049 272
rect 4015 51 4049 67
rect 4107 125 4141 141
rect 4107 17 4141 59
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
rect 217 403 251 437
rect 53 223 87 257
rect 633 403 667 437
rect 553 272 587 306
rect 1165 272 1199 306
rect 1705 272 1739 306
rect 2245 272 2279 306
rect 2785 272 2819 306
rect 3325 272 3359 306
rect 1001 175 1035 209
rect 1001 83 1035 117
rect 1435 175 1469 209
rect 1975 175 2009 209
rect 2515 175 2549 209
rect 3055 175 3089 209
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
rect 205 437 679 443
rect 205 403 217 437
rect 251 403 633 437
rect 667 403 679 437
rect 205 397 679 403
rect 541 306 3371 312
rect 541 272 553 306
rect 587 272 1165 306
rect 1199 272 1705 306
rect 1739 272 2245 306
rect 2279 272 2785 306
rect 2819 272 3325 306
rect 3359 272 3371 306
rect 541 266 3371 272
rect 41 257 99 263
rect 41 223 53 257
rect 87 223 99 257
rect 41 123 99 223
rect 989 209 3101 215
rect 989 175 1001 209
rect 1035 175 1435 209
rect 1469 175 1975 209
rect 2009 175 2515 209
rect 2549 175 3055 209
rect 3089 175 3101 209
rect 989 169 3101 175
rect 41 117 1047 123
rect 41 83 1001 117
rect 1035 83 1047 117
rect 41 77 1047 83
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
flabel locali 301 175 335 209 0 FreeSans 320 0 0 0 CLK
port 1 nsew clock input
flabel locali 797 175 831 209 0 FreeSans 320 0 0 0 GATE
port 2 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 3 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 4 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 5 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 6 nsew power bidirectional abutment
flabel locali 3463 383 3497 417 0 FreeSans 320 0 0 0 GCLK
port 7 nsew clock output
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
