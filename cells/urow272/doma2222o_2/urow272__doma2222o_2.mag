magic
tech sky130A
magscale 1 2
timestamp 1797440383
<< checkpaint >>
rect -1260 1842 6412 1852
rect -1298 -999 6450 1842
rect -1260 -1308 6412 -999
<< nwell >>
rect -38 261 5190 582
<< pwell >>
rect 0 -17 5152 261
<< pmos >>
rect 3373 357 3403 497
rect 3469 413 3499 497
rect 3673 297 3703 497
rect 3765 297 3795 497
rect 3857 297 3887 497
rect 3949 297 3979 497
rect 4041 297 4071 497
rect 4133 297 4163 497
<< nmoslvt >>
rect 99 47 129 177
rect 195 47 225 177
rect 291 47 321 177
rect 387 47 417 177
rect 483 47 513 177
rect 579 47 609 177
rect 675 47 705 177
rect 771 47 801 177
rect 867 47 897 177
rect 963 47 993 177
rect 1059 47 1089 177
rect 1155 47 1185 177
rect 1251 47 1281 177
rect 1347 47 1377 177
rect 1443 47 1473 177
rect 1539 47 1569 177
rect 1635 47 1665 177
rect 1731 47 1761 177
rect 1827 47 1857 177
rect 1923 47 1953 177
rect 2019 47 2049 177
rect 2115 47 2145 177
rect 2211 47 2241 177
rect 2307 47 2337 177
rect 2403 47 2433 177
rect 2499 47 2529 177
rect 2595 47 2625 177
rect 2691 47 2721 177
rect 2787 47 2817 177
rect 2883 47 2913 177
rect 2979 47 3009 177
rect 3075 47 3105 177
rect 3281 47 3311 177
rect 3673 47 3703 131
rect 4337 47 4367 177
rect 4429 47 4459 177
rect 4521 47 4551 177
rect 4613 47 4643 177
rect 4705 47 4735 177
rect 4797 47 4827 177
rect 4889 47 4919 177
rect 4981 47 5011 177
<< ndiff >>
rect 37 165 99 177
rect 37 67 49 165
rect 83 67 99 165
rect 37 47 99 67
rect 129 47 195 177
rect 225 165 291 177
rect 225 67 241 165
rect 275 67 291 165
rect 225 47 291 67
rect 321 47 387 177
rect 417 165 483 177
rect 417 67 433 165
rect 467 67 483 165
rect 417 47 483 67
rect 513 47 579 177
rect 609 165 675 177
rect 609 67 625 165
rect 659 67 675 165
rect 609 47 675 67
rect 705 47 771 177
rect 801 165 867 177
rect 801 67 817 165
rect 851 67 867 165
rect 801 47 867 67
rect 897 47 963 177
rect 993 165 1059 177
rect 993 67 1009 165
rect 1043 67 1059 165
rect 993 47 1059 67
rect 1089 47 1155 177
rect 1185 165 1251 177
rect 1185 67 1201 165
rect 1235 67 1251 165
rect 1185 47 1251 67
rect 1281 47 1347 177
rect 1377 165 1443 177
rect 1377 67 1393 165
rect 1427 67 1443 165
rect 1377 47 1443 67
rect 1473 47 1539 177
rect 1569 165 1635 177
rect 1569 67 1585 165
rect 1619 67 1635 165
rect 1569 47 1635 67
rect 1665 47 1731 177
rect 1761 165 1827 177
rect 1761 67 1777 165
rect 1811 67 1827 165
rect 1761 47 1827 67
rect 1857 47 1923 177
rect 1953 165 2019 177
rect 1953 67 1969 165
rect 2003 67 2019 165
rect 1953 47 2019 67
rect 2049 47 2115 177
rect 2145 165 2211 177
rect 2145 67 2161 165
rect 2195 67 2211 165
rect 2145 47 2211 67
rect 2241 47 2307 177
rect 2337 165 2403 177
rect 2337 67 2353 165
rect 2387 67 2403 165
rect 2337 47 2403 67
rect 2433 47 2499 177
rect 2529 165 2595 177
rect 2529 67 2545 165
rect 2579 67 2595 165
rect 2529 47 2595 67
rect 2625 47 2691 177
rect 2721 165 2787 177
rect 2721 67 2737 165
rect 2771 67 2787 165
rect 2721 47 2787 67
rect 2817 47 2883 177
rect 2913 165 2979 177
rect 2913 67 2929 165
rect 2963 67 2979 165
rect 2913 47 2979 67
rect 3009 47 3075 177
rect 3105 165 3167 177
rect 3105 67 3121 165
rect 3155 67 3167 165
rect 3105 47 3167 67
rect 3221 165 3281 177
rect 3221 67 3233 165
rect 3267 67 3281 165
rect 3221 47 3281 67
rect 3311 165 3371 177
rect 3311 59 3325 165
rect 3359 59 3371 165
rect 4277 165 4337 177
rect 3311 47 3371 59
rect 3613 119 3673 131
rect 3613 67 3625 119
rect 3659 67 3673 119
rect 3613 47 3673 67
rect 3703 119 3763 131
rect 3703 59 3717 119
rect 3751 59 3763 119
rect 3703 47 3763 59
rect 4277 59 4289 165
rect 4323 59 4337 165
rect 4277 47 4337 59
rect 4367 165 4429 177
rect 4367 67 4381 165
rect 4415 67 4429 165
rect 4367 47 4429 67
rect 4459 165 4521 177
rect 4459 59 4473 165
rect 4507 59 4521 165
rect 4459 47 4521 59
rect 4551 165 4613 177
rect 4551 67 4565 165
rect 4599 67 4613 165
rect 4551 47 4613 67
rect 4643 165 4705 177
rect 4643 59 4657 165
rect 4691 59 4705 165
rect 4643 47 4705 59
rect 4735 165 4797 177
rect 4735 67 4749 165
rect 4783 67 4797 165
rect 4735 47 4797 67
rect 4827 165 4889 177
rect 4827 59 4841 165
rect 4875 59 4889 165
rect 4827 47 4889 59
rect 4919 165 4981 177
rect 4919 67 4933 165
rect 4967 67 4981 165
rect 4919 47 4981 67
rect 5011 165 5071 177
rect 5011 59 5025 165
rect 5059 59 5071 165
rect 5011 47 5071 59
<< pdiff >>
rect 3313 485 3373 497
rect 3313 369 3325 485
rect 3359 369 3373 485
rect 3313 357 3373 369
rect 3403 477 3469 497
rect 3403 425 3417 477
rect 3451 425 3469 477
rect 3403 413 3469 425
rect 3499 485 3559 497
rect 3499 425 3513 485
rect 3547 425 3559 485
rect 3499 413 3559 425
rect 3613 477 3673 497
rect 3403 357 3454 413
rect 3613 309 3625 477
rect 3659 309 3673 477
rect 3613 297 3673 309
rect 3703 485 3765 497
rect 3703 309 3717 485
rect 3751 309 3765 485
rect 3703 297 3765 309
rect 3795 477 3857 497
rect 3795 309 3809 477
rect 3843 309 3857 477
rect 3795 297 3857 309
rect 3887 485 3949 497
rect 3887 309 3901 485
rect 3935 309 3949 485
rect 3887 297 3949 309
rect 3979 477 4041 497
rect 3979 309 3993 477
rect 4027 309 4041 477
rect 3979 297 4041 309
rect 4071 485 4133 497
rect 4071 309 4085 485
rect 4119 309 4133 485
rect 4071 297 4133 309
rect 4163 477 4223 497
rect 4163 309 4177 477
rect 4211 309 4223 477
rect 4163 297 4223 309
<< ndiffc >>
rect 49 67 83 165
rect 241 67 275 165
rect 433 67 467 165
rect 625 67 659 165
rect 817 67 851 165
rect 1009 67 1043 165
rect 1201 67 1235 165
rect 1393 67 1427 165
rect 1585 67 1619 165
rect 1777 67 1811 165
rect 1969 67 2003 165
rect 2161 67 2195 165
rect 2353 67 2387 165
rect 2545 67 2579 165
rect 2737 67 2771 165
rect 2929 67 2963 165
rect 3121 67 3155 165
rect 3233 67 3267 165
rect 3325 59 3359 165
rect 3625 67 3659 119
rect 3717 59 3751 119
rect 4289 59 4323 165
rect 4381 67 4415 165
rect 4473 59 4507 165
rect 4565 67 4599 165
rect 4657 59 4691 165
rect 4749 67 4783 165
rect 4841 59 4875 165
rect 4933 67 4967 165
rect 5025 59 5059 165
<< pdiffc >>
rect 3325 369 3359 485
rect 3417 425 3451 477
rect 3513 425 3547 485
rect 3625 309 3659 477
rect 3717 309 3751 485
rect 3809 309 3843 477
rect 3901 309 3935 485
rect 3993 309 4027 477
rect 4085 309 4119 485
rect 4177 309 4211 477
<< poly >>
rect 3373 497 3403 523
rect 3469 497 3499 523
rect 3673 497 3703 523
rect 3765 497 3795 523
rect 3857 497 3887 523
rect 3949 497 3979 523
rect 4041 497 4071 523
rect 4133 497 4163 523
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
rect 855 274 909 290
rect 855 240 865 274
rect 899 240 909 274
rect 855 224 909 240
rect 951 274 1005 290
rect 951 240 961 274
rect 995 240 1005 274
rect 951 224 1005 240
rect 1047 274 1101 290
rect 1047 240 1057 274
rect 1091 240 1101 274
rect 1047 224 1101 240
rect 1143 274 1197 290
rect 1143 240 1153 274
rect 1187 240 1197 274
rect 1143 224 1197 240
rect 1239 274 1293 290
rect 1239 240 1249 274
rect 1283 240 1293 274
rect 1239 224 1293 240
rect 1335 274 1389 290
rect 1335 240 1345 274
rect 1379 240 1389 274
rect 1335 224 1389 240
rect 1431 274 1485 290
rect 1431 240 1441 274
rect 1475 240 1485 274
rect 1431 224 1485 240
rect 1527 274 1581 290
rect 1527 240 1537 274
rect 1571 240 1581 274
rect 1527 224 1581 240
rect 1623 274 1677 290
rect 1623 240 1633 274
rect 1667 240 1677 274
rect 1623 224 1677 240
rect 1719 274 1773 290
rect 1719 240 1729 274
rect 1763 240 1773 274
rect 1719 224 1773 240
rect 1815 274 1869 290
rect 1815 240 1825 274
rect 1859 240 1869 274
rect 1815 224 1869 240
rect 1911 274 1965 290
rect 1911 240 1921 274
rect 1955 240 1965 274
rect 1911 224 1965 240
rect 2007 274 2061 290
rect 2007 240 2017 274
rect 2051 240 2061 274
rect 2007 224 2061 240
rect 2103 274 2157 290
rect 2103 240 2113 274
rect 2147 240 2157 274
rect 2103 224 2157 240
rect 2199 274 2253 290
rect 2199 240 2209 274
rect 2243 240 2253 274
rect 2199 224 2253 240
rect 2295 274 2349 290
rect 2295 240 2305 274
rect 2339 240 2349 274
rect 2295 224 2349 240
rect 2391 274 2445 290
rect 2391 240 2401 274
rect 2435 240 2445 274
rect 2391 224 2445 240
rect 2487 274 2541 290
rect 2487 240 2497 274
rect 2531 240 2541 274
rect 2487 224 2541 240
rect 2583 274 2637 290
rect 2583 240 2593 274
rect 2627 240 2637 274
rect 2583 224 2637 240
rect 2679 274 2733 290
rect 2679 240 2689 274
rect 2723 240 2733 274
rect 2679 224 2733 240
rect 2775 274 2829 290
rect 2775 240 2785 274
rect 2819 240 2829 274
rect 2775 224 2829 240
rect 2871 274 2925 290
rect 2871 240 2881 274
rect 2915 240 2925 274
rect 2871 224 2925 240
rect 2967 274 3021 290
rect 2967 240 2977 274
rect 3011 240 3021 274
rect 2967 224 3021 240
rect 3063 274 3117 290
rect 3063 240 3073 274
rect 3107 240 3117 274
rect 3373 259 3403 357
rect 3469 326 3499 413
rect 3469 310 3533 326
rect 3469 293 3489 310
rect 3479 276 3489 293
rect 3523 276 3533 310
rect 4325 427 5011 443
rect 4325 393 4335 427
rect 4369 393 5011 427
rect 4325 377 5011 393
rect 3479 260 3533 276
rect 3063 224 3117 240
rect 3281 249 3403 259
rect 99 177 129 224
rect 195 177 225 224
rect 291 177 321 224
rect 387 177 417 224
rect 483 177 513 224
rect 579 177 609 224
rect 675 177 705 224
rect 771 177 801 224
rect 867 177 897 224
rect 963 177 993 224
rect 1059 177 1089 224
rect 1155 177 1185 224
rect 1251 177 1281 224
rect 1347 177 1377 224
rect 1443 177 1473 224
rect 1539 177 1569 224
rect 1635 177 1665 224
rect 1731 177 1761 224
rect 1827 177 1857 224
rect 1923 177 1953 224
rect 2019 177 2049 224
rect 2115 177 2145 224
rect 2211 177 2241 224
rect 2307 177 2337 224
rect 2403 177 2433 224
rect 2499 177 2529 224
rect 2595 177 2625 224
rect 2691 177 2721 224
rect 2787 177 2817 224
rect 2883 177 2913 224
rect 2979 177 3009 224
rect 3075 177 3105 224
rect 3281 215 3325 249
rect 3359 215 3403 249
rect 3281 205 3403 215
rect 3673 259 3703 297
rect 3765 259 3795 297
rect 3857 259 3887 297
rect 3949 259 3979 297
rect 4041 259 4071 297
rect 4133 259 4163 297
rect 3673 249 4163 259
rect 3673 215 3717 249
rect 3751 215 4163 249
rect 3673 205 4163 215
rect 3281 177 3311 205
rect 3673 131 3703 205
rect 4337 177 4367 377
rect 4429 177 4459 377
rect 4521 177 4551 377
rect 4613 177 4643 377
rect 4705 177 4735 377
rect 4797 177 4827 377
rect 4889 177 4919 377
rect 4981 177 5011 377
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 867 21 897 47
rect 963 21 993 47
rect 1059 21 1089 47
rect 1155 21 1185 47
rect 1251 21 1281 47
rect 1347 21 1377 47
rect 1443 21 1473 47
rect 1539 21 1569 47
rect 1635 21 1665 47
rect 1731 21 1761 47
rect 1827 21 1857 47
rect 1923 21 1953 47
rect 2019 21 2049 47
rect 2115 21 2145 47
rect 2211 21 2241 47
rect 2307 21 2337 47
rect 2403 21 2433 47
rect 2499 21 2529 47
rect 2595 21 2625 47
rect 2691 21 2721 47
rect 2787 21 2817 47
rect 2883 21 2913 47
rect 2979 21 3009 47
rect 3075 21 3105 47
rect 3281 21 3311 47
rect 3673 21 3703 47
rect 4337 21 4367 47
rect 4429 21 4459 47
rect 4521 21 4551 47
rect 4613 21 4643 47
rect 4705 21 4735 47
rect 4797 21 4827 47
rect 4889 21 4919 47
rect 4981 21 5011 47
<< polycont >>
rect 97 240 131 274
rect 193 240 227 274
rect 289 240 323 274
rect 385 240 419 274
rect 481 240 515 274
rect 577 240 611 274
rect 673 240 707 274
rect 769 240 803 274
rect 865 240 899 274
rect 961 240 995 274
rect 1057 240 1091 274
rect 1153 240 1187 274
rect 1249 240 1283 274
rect 1345 240 1379 274
rect 1441 240 1475 274
rect 1537 240 1571 274
rect 1633 240 1667 274
rect 1729 240 1763 274
rect 1825 240 1859 274
rect 1921 240 1955 274
rect 2017 240 2051 274
rect 2113 240 2147 274
rect 2209 240 2243 274
rect 2305 240 2339 274
rect 2401 240 2435 274
rect 2497 240 2531 274
rect 2593 240 2627 274
rect 2689 240 2723 274
rect 2785 240 2819 274
rect 2881 240 2915 274
rect 2977 240 3011 274
rect 3073 240 3107 274
rect 3489 276 3523 310
rect 4335 393 4369 427
rect 3325 215 3359 249
rect 3717 215 3751 249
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
rect 5123 527 5152 561
rect 3325 485 3359 527
rect 193 332 707 368
rect 97 274 131 290
rect 97 224 131 240
rect 193 274 227 332
rect 193 224 227 240
rect 289 274 323 332
rect 289 224 323 240
rect 385 274 419 290
rect 385 224 419 240
rect 481 274 515 290
rect 481 224 515 240
rect 577 274 611 332
rect 577 224 611 240
rect 673 274 707 332
rect 961 332 1475 368
rect 673 224 707 240
rect 769 274 803 290
rect 769 224 803 240
rect 865 274 899 290
rect 865 224 899 240
rect 961 274 995 332
rect 961 224 995 240
rect 1057 274 1091 332
rect 1057 224 1091 240
rect 1153 274 1187 290
rect 1153 224 1187 240
rect 1249 274 1283 290
rect 1249 224 1283 240
rect 1345 274 1379 332
rect 1345 224 1379 240
rect 1441 274 1475 332
rect 1729 332 2243 368
rect 1441 224 1475 240
rect 1537 274 1571 290
rect 1537 224 1571 240
rect 1633 274 1667 290
rect 1633 224 1667 240
rect 1729 274 1763 332
rect 1729 224 1763 240
rect 1825 274 1859 332
rect 1825 224 1859 240
rect 1921 274 1955 290
rect 1921 224 1955 240
rect 2017 274 2051 290
rect 2017 224 2051 240
rect 2113 274 2147 332
rect 2113 224 2147 240
rect 2209 274 2243 332
rect 2497 332 3011 368
rect 3325 353 3359 369
rect 3417 477 3451 493
rect 2209 224 2243 240
rect 2305 274 2339 290
rect 2305 224 2339 240
rect 2401 274 2435 290
rect 2401 224 2435 240
rect 2497 274 2531 332
rect 2497 224 2531 240
rect 2593 274 2627 332
rect 2593 224 2627 240
rect 2689 274 2723 290
rect 2689 224 2723 240
rect 2785 274 2819 290
rect 2785 224 2819 240
rect 2881 274 2915 332
rect 2881 224 2915 240
rect 2977 274 3011 332
rect 2977 224 3011 240
rect 3073 274 3107 290
rect 3325 249 3359 250
rect 3073 224 3107 240
rect 3308 215 3325 249
rect 3359 215 3376 249
rect 3417 190 3451 425
rect 3513 485 3547 527
rect 3513 409 3547 425
rect 3625 477 3659 493
rect 3489 310 3523 326
rect 3523 298 3625 310
rect 3523 276 3659 298
rect 3717 485 3751 527
rect 3717 293 3751 309
rect 3809 477 3843 493
rect 3489 260 3523 276
rect 49 165 83 181
rect 49 51 83 67
rect 241 51 275 67
rect 433 165 467 181
rect 433 51 467 67
rect 625 51 659 67
rect 817 165 851 181
rect 817 51 851 67
rect 1009 51 1043 67
rect 1201 165 1235 181
rect 1201 51 1235 67
rect 1393 51 1427 67
rect 1585 165 1619 181
rect 1585 51 1619 67
rect 1777 51 1811 67
rect 1969 165 2003 181
rect 1969 51 2003 67
rect 2161 51 2195 67
rect 2353 165 2387 181
rect 2353 51 2387 67
rect 2545 51 2579 67
rect 2737 165 2771 181
rect 2737 51 2771 67
rect 2929 51 2963 67
rect 3121 165 3155 181
rect 3121 51 3155 67
rect 3233 165 3267 181
rect 3233 51 3267 67
rect 3325 165 3359 181
rect 3325 17 3359 59
rect 3625 119 3659 276
rect 3700 215 3717 249
rect 3751 215 3768 249
rect 3625 51 3659 67
rect 3717 119 3751 135
rect 3717 17 3751 59
rect 3809 51 3843 298
rect 3901 485 3935 527
rect 3901 293 3935 309
rect 3993 477 4027 493
rect 3993 51 4027 298
rect 4085 485 4119 527
rect 4085 293 4119 309
rect 4177 477 4211 493
rect 4335 427 4369 443
rect 4335 377 4369 393
rect 4177 51 4211 298
rect 4289 165 4323 181
rect 4289 17 4323 59
rect 4381 165 4415 181
rect 4381 51 4415 67
rect 4473 165 4507 181
rect 4473 17 4507 59
rect 4565 165 4599 181
rect 4565 51 4599 67
rect 4657 165 4691 181
rect 4657 17 4691 59
rect 4749 165 4783 181
rect 4749 51 4783 67
rect 4841 165 4875 181
rect 4841 17 4875 59
rect 4933 165 4967 181
rect 4933 51 4967 67
rect 5025 165 5059 181
rect 5025 17 5059 59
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
rect 5123 -17 5152 17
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
rect 97 240 131 274
rect 385 240 419 274
rect 481 240 515 274
rect 769 240 803 274
rect 865 240 899 274
rect 1153 240 1187 274
rect 1249 240 1283 274
rect 1537 240 1571 274
rect 1633 240 1667 274
rect 1921 240 1955 274
rect 2017 240 2051 274
rect 2305 240 2339 274
rect 2401 240 2435 274
rect 2689 240 2723 274
rect 2785 240 2819 274
rect 3073 240 3107 274
rect 3325 250 3359 284
rect 3625 309 3659 332
rect 3625 298 3659 309
rect 3809 309 3843 332
rect 3809 298 3843 309
rect 49 82 83 116
rect 241 165 275 190
rect 241 156 275 165
rect 433 82 467 116
rect 625 165 659 190
rect 625 156 659 165
rect 817 82 851 116
rect 1009 165 1043 190
rect 1009 156 1043 165
rect 1201 82 1235 116
rect 1393 165 1427 190
rect 1393 156 1427 165
rect 1585 82 1619 116
rect 1777 165 1811 190
rect 1777 156 1811 165
rect 1969 82 2003 116
rect 2161 165 2195 190
rect 2161 156 2195 165
rect 2353 82 2387 116
rect 2545 165 2579 190
rect 2545 156 2579 165
rect 2737 82 2771 116
rect 2929 165 2963 190
rect 2929 156 2963 165
rect 3121 82 3155 116
rect 3233 82 3267 116
rect 3417 156 3451 190
rect 3717 215 3751 249
rect 3993 309 4027 332
rect 3993 298 4027 309
rect 4335 393 4369 427
rect 4177 309 4211 332
rect 4177 298 4211 309
rect 4381 82 4415 116
rect 4565 82 4599 116
rect 4749 82 4783 116
rect 4933 82 4967 116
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
<< metal1 >>
rect 0 561 5152 592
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
rect 5123 527 5152 561
rect 0 496 5152 527
rect 3313 427 4381 433
rect 3313 393 4335 427
rect 4369 393 4381 427
rect 3313 387 4381 393
rect 3319 284 3365 387
rect 3613 332 4223 338
rect 3613 298 3625 332
rect 3659 298 3809 332
rect 3843 298 3993 332
rect 4027 298 4177 332
rect 4211 298 4223 332
rect 3613 292 4223 298
rect 85 274 815 280
rect 85 240 97 274
rect 131 240 385 274
rect 419 240 481 274
rect 515 240 769 274
rect 803 240 815 274
rect 85 234 815 240
rect 853 274 1583 280
rect 853 240 865 274
rect 899 240 1153 274
rect 1187 240 1249 274
rect 1283 240 1537 274
rect 1571 240 1583 274
rect 853 234 1583 240
rect 1621 274 2351 280
rect 1621 240 1633 274
rect 1667 240 1921 274
rect 1955 240 2017 274
rect 2051 240 2305 274
rect 2339 240 2351 274
rect 1621 234 2351 240
rect 2389 274 3119 280
rect 2389 240 2401 274
rect 2435 240 2689 274
rect 2723 240 2785 274
rect 2819 240 3073 274
rect 3107 240 3119 274
rect 2389 234 3119 240
rect 3319 250 3325 284
rect 3359 250 3365 284
rect 3319 238 3365 250
rect 3711 249 3757 261
rect 3711 215 3717 249
rect 3751 215 3757 249
rect 3711 196 3757 215
rect 229 190 3763 196
rect 229 156 241 190
rect 275 156 625 190
rect 659 156 1009 190
rect 1043 156 1393 190
rect 1427 156 1777 190
rect 1811 156 2161 190
rect 2195 156 2545 190
rect 2579 156 2929 190
rect 2963 156 3417 190
rect 3451 156 3763 190
rect 229 150 3763 156
rect 37 116 4979 122
rect 37 82 49 116
rect 83 82 433 116
rect 467 82 817 116
rect 851 82 1201 116
rect 1235 82 1585 116
rect 1619 82 1969 116
rect 2003 82 2353 116
rect 2387 82 2737 116
rect 2771 82 3121 116
rect 3155 82 3233 116
rect 3267 82 4381 116
rect 4415 82 4565 116
rect 4599 82 4749 116
rect 4783 82 4933 116
rect 4967 82 4979 116
rect 37 76 4979 82
rect 0 17 5152 48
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
rect 5123 -17 5152 17
rect 0 -48 5152 -17
<< labels >>
flabel metal1 241 156 275 190 0 FreeSans 160 0 0 0 dyn
flabel metal1 145 82 179 116 0 FreeSans 160 0 0 0 foot
flabel locali 193 240 227 274 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel viali 97 240 131 274 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 961 240 995 274 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel viali 865 240 899 274 0 FreeSans 320 0 0 0 B2
port 4 nsew signal input
flabel locali 1729 240 1763 274 0 FreeSans 320 0 0 0 C1
port 5 nsew signal input
flabel viali 1633 240 1667 274 0 FreeSans 320 0 0 0 C2
port 6 nsew signal input
flabel locali 2497 240 2531 274 0 FreeSans 320 0 0 0 D1
port 7 nsew signal input
flabel viali 2401 240 2435 274 0 FreeSans 320 0 0 0 D2
port 8 nsew signal input
flabel locali 3325 215 3359 249 0 FreeSans 320 0 0 0 CLK
port 9 nsew clock input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 10 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 11 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 12 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 13 nsew power bidirectional abutment
flabel locali 3625 215 3659 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 5152 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 5152 261
string MASKHINTS_NSDM 0 -38 5152 203
string MASKHINTS_PSDM 0 271 5152 582
string MASKHINTS_STDCELL 0 0 5152 544
<< end >>
