magic
tech sky130A
magscale 1 2
timestamp 1797440370
<< checkpaint >>
rect -1260 1842 5860 1852
rect -1298 -999 5898 1842
rect -1260 -1308 5860 -999
<< nwell >>
rect -38 261 4638 582
<< pwell >>
rect 0 -17 4600 261
<< pmos >>
rect 977 387 1007 497
rect 1069 387 1099 497
rect 1161 387 1191 497
rect 1253 387 1283 497
rect 1349 413 1419 497
rect 1593 297 1623 497
rect 1685 297 1715 497
rect 1777 297 1807 497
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
rect 1593 47 1623 131
rect 1981 47 2011 177
rect 2073 47 2103 177
rect 2165 47 2195 177
rect 2257 47 2287 177
rect 2349 47 2379 177
rect 2441 47 2471 177
rect 2533 47 2563 177
rect 2625 47 2655 177
rect 2717 47 2747 177
rect 2809 47 2839 177
rect 2901 47 2931 177
rect 2993 47 3023 177
rect 3085 47 3115 177
rect 3177 47 3207 177
rect 3269 47 3299 177
rect 3361 47 3391 177
rect 3453 47 3483 177
rect 3545 47 3575 177
rect 3637 47 3667 177
rect 3729 47 3759 177
rect 3821 47 3851 177
rect 3913 47 3943 177
rect 4005 47 4035 177
rect 4097 47 4127 177
rect 4189 47 4219 177
rect 4281 47 4311 177
rect 4373 47 4403 177
rect 4465 47 4495 177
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
rect 1921 165 1981 177
rect 801 47 863 67
rect 917 119 977 131
rect 917 67 929 119
rect 963 67 977 119
rect 917 47 977 67
rect 1007 119 1067 131
rect 1007 59 1021 119
rect 1055 59 1067 119
rect 1007 47 1067 59
rect 1533 119 1593 131
rect 1533 67 1545 119
rect 1579 67 1593 119
rect 1533 47 1593 67
rect 1623 119 1683 131
rect 1623 59 1637 119
rect 1671 59 1683 119
rect 1623 47 1683 59
rect 1921 59 1933 165
rect 1967 59 1981 165
rect 1921 47 1981 59
rect 2011 165 2073 177
rect 2011 67 2025 165
rect 2059 67 2073 165
rect 2011 47 2073 67
rect 2103 165 2165 177
rect 2103 59 2117 165
rect 2151 59 2165 165
rect 2103 47 2165 59
rect 2195 165 2257 177
rect 2195 67 2209 165
rect 2243 67 2257 165
rect 2195 47 2257 67
rect 2287 165 2349 177
rect 2287 59 2301 165
rect 2335 59 2349 165
rect 2287 47 2349 59
rect 2379 165 2441 177
rect 2379 67 2393 165
rect 2427 67 2441 165
rect 2379 47 2441 67
rect 2471 165 2533 177
rect 2471 59 2485 165
rect 2519 59 2533 165
rect 2471 47 2533 59
rect 2563 165 2625 177
rect 2563 67 2577 165
rect 2611 67 2625 165
rect 2563 47 2625 67
rect 2655 165 2717 177
rect 2655 59 2669 165
rect 2703 59 2717 165
rect 2655 47 2717 59
rect 2747 165 2809 177
rect 2747 67 2761 165
rect 2795 67 2809 165
rect 2747 47 2809 67
rect 2839 165 2901 177
rect 2839 59 2853 165
rect 2887 59 2901 165
rect 2839 47 2901 59
rect 2931 165 2993 177
rect 2931 67 2945 165
rect 2979 67 2993 165
rect 2931 47 2993 67
rect 3023 165 3085 177
rect 3023 59 3037 165
rect 3071 59 3085 165
rect 3023 47 3085 59
rect 3115 165 3177 177
rect 3115 67 3129 165
rect 3163 67 3177 165
rect 3115 47 3177 67
rect 3207 165 3269 177
rect 3207 59 3221 165
rect 3255 59 3269 165
rect 3207 47 3269 59
rect 3299 165 3361 177
rect 3299 67 3313 165
rect 3347 67 3361 165
rect 3299 47 3361 67
rect 3391 165 3453 177
rect 3391 59 3405 165
rect 3439 59 3453 165
rect 3391 47 3453 59
rect 3483 165 3545 177
rect 3483 67 3497 165
rect 3531 67 3545 165
rect 3483 47 3545 67
rect 3575 165 3637 177
rect 3575 59 3589 165
rect 3623 59 3637 165
rect 3575 47 3637 59
rect 3667 165 3729 177
rect 3667 67 3681 165
rect 3715 67 3729 165
rect 3667 47 3729 67
rect 3759 165 3821 177
rect 3759 59 3773 165
rect 3807 59 3821 165
rect 3759 47 3821 59
rect 3851 165 3913 177
rect 3851 67 3865 165
rect 3899 67 3913 165
rect 3851 47 3913 67
rect 3943 165 4005 177
rect 3943 59 3957 165
rect 3991 59 4005 165
rect 3943 47 4005 59
rect 4035 165 4097 177
rect 4035 67 4049 165
rect 4083 67 4097 165
rect 4035 47 4097 67
rect 4127 165 4189 177
rect 4127 59 4141 165
rect 4175 59 4189 165
rect 4127 47 4189 59
rect 4219 165 4281 177
rect 4219 67 4233 165
rect 4267 67 4281 165
rect 4219 47 4281 67
rect 4311 165 4373 177
rect 4311 59 4325 165
rect 4359 59 4373 165
rect 4311 47 4373 59
rect 4403 165 4465 177
rect 4403 67 4417 165
rect 4451 67 4465 165
rect 4403 47 4465 67
rect 4495 165 4555 177
rect 4495 59 4509 165
rect 4543 59 4555 165
rect 4495 47 4555 59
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
rect 1419 485 1479 497
rect 1419 425 1433 485
rect 1467 425 1479 485
rect 1419 413 1479 425
rect 1533 477 1593 497
rect 1283 387 1334 413
rect 1533 309 1545 477
rect 1579 309 1593 477
rect 1533 297 1593 309
rect 1623 485 1685 497
rect 1623 309 1637 485
rect 1671 309 1685 485
rect 1623 297 1685 309
rect 1715 477 1777 497
rect 1715 309 1729 477
rect 1763 309 1777 477
rect 1715 297 1777 309
rect 1807 485 1867 497
rect 1807 309 1821 485
rect 1855 309 1867 485
rect 1807 297 1867 309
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
rect 1545 67 1579 119
rect 1637 59 1671 119
rect 1933 59 1967 165
rect 2025 67 2059 165
rect 2117 59 2151 165
rect 2209 67 2243 165
rect 2301 59 2335 165
rect 2393 67 2427 165
rect 2485 59 2519 165
rect 2577 67 2611 165
rect 2669 59 2703 165
rect 2761 67 2795 165
rect 2853 59 2887 165
rect 2945 67 2979 165
rect 3037 59 3071 165
rect 3129 67 3163 165
rect 3221 59 3255 165
rect 3313 67 3347 165
rect 3405 59 3439 165
rect 3497 67 3531 165
rect 3589 59 3623 165
rect 3681 67 3715 165
rect 3773 59 3807 165
rect 3865 67 3899 165
rect 3957 59 3991 165
rect 4049 67 4083 165
rect 4141 59 4175 165
rect 4233 67 4267 165
rect 4325 59 4359 165
rect 4417 67 4451 165
rect 4509 59 4543 165
<< pdiffc >>
rect 929 399 963 477
rect 1021 399 1055 485
rect 1113 399 1147 477
rect 1205 399 1239 485
rect 1297 425 1331 477
rect 1433 425 1467 485
rect 1545 309 1579 477
rect 1637 309 1671 485
rect 1729 309 1763 477
rect 1821 309 1855 485
<< poly >>
rect 977 497 1007 523
rect 1069 497 1099 523
rect 1161 497 1191 523
rect 1253 497 1283 523
rect 1349 497 1419 523
rect 1593 497 1623 523
rect 1685 497 1715 523
rect 1777 497 1807 523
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
rect 1349 310 1419 413
rect 1349 293 1369 310
rect 1359 276 1369 293
rect 1403 293 1419 310
rect 1969 427 2023 443
rect 1969 393 1979 427
rect 2013 393 2023 427
rect 1969 377 2023 393
rect 1403 276 1413 293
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
rect 1593 259 1623 297
rect 1685 259 1715 297
rect 1777 259 1807 297
rect 1593 249 1807 259
rect 1593 215 1637 249
rect 1671 215 1807 249
rect 1593 205 1807 215
rect 977 131 1007 205
rect 1593 131 1623 205
rect 1981 177 2011 377
rect 2061 332 2115 348
rect 2061 298 2071 332
rect 2105 298 2115 332
rect 2061 282 2115 298
rect 2073 177 2103 282
rect 2165 249 4495 259
rect 2165 215 2393 249
rect 2427 215 2577 249
rect 2611 215 2761 249
rect 2795 215 2945 249
rect 2979 215 3129 249
rect 3163 215 3313 249
rect 3347 215 3497 249
rect 3531 215 3681 249
rect 3715 215 3865 249
rect 3899 215 4049 249
rect 4083 215 4233 249
rect 4267 215 4417 249
rect 4451 215 4495 249
rect 2165 205 4495 215
rect 2165 177 2195 205
rect 2257 177 2287 205
rect 2349 177 2379 205
rect 2441 177 2471 205
rect 2533 177 2563 205
rect 2625 177 2655 205
rect 2717 177 2747 205
rect 2809 177 2839 205
rect 2901 177 2931 205
rect 2993 177 3023 205
rect 3085 177 3115 205
rect 3177 177 3207 205
rect 3269 177 3299 205
rect 3361 177 3391 205
rect 3453 177 3483 205
rect 3545 177 3575 205
rect 3637 177 3667 205
rect 3729 177 3759 205
rect 3821 177 3851 205
rect 3913 177 3943 205
rect 4005 177 4035 205
rect 4097 177 4127 205
rect 4189 177 4219 205
rect 4281 177 4311 205
rect 4373 177 4403 205
rect 4465 177 4495 205
rect 99 21 129 47
rect 195 21 225 47
rect 291 21 321 47
rect 387 21 417 47
rect 483 21 513 47
rect 579 21 609 47
rect 675 21 705 47
rect 771 21 801 47
rect 977 21 1007 47
rect 1593 21 1623 47
rect 1981 21 2011 47
rect 2073 21 2103 47
rect 2165 21 2195 47
rect 2257 21 2287 47
rect 2349 21 2379 47
rect 2441 21 2471 47
rect 2533 21 2563 47
rect 2625 21 2655 47
rect 2717 21 2747 47
rect 2809 21 2839 47
rect 2901 21 2931 47
rect 2993 21 3023 47
rect 3085 21 3115 47
rect 3177 21 3207 47
rect 3269 21 3299 47
rect 3361 21 3391 47
rect 3453 21 3483 47
rect 3545 21 3575 47
rect 3637 21 3667 47
rect 3729 21 3759 47
rect 3821 21 3851 47
rect 3913 21 3943 47
rect 4005 21 4035 47
rect 4097 21 4127 47
rect 4189 21 4219 47
rect 4281 21 4311 47
rect 4373 21 4403 47
rect 4465 21 4495 47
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
rect 1979 393 2013 427
rect 1205 215 1239 249
rect 1637 215 1671 249
rect 2071 298 2105 332
rect 2393 215 2427 249
rect 2577 215 2611 249
rect 2761 215 2795 249
rect 2945 215 2979 249
rect 3129 215 3163 249
rect 3313 215 3347 249
rect 3497 215 3531 249
rect 3681 215 3715 249
rect 3865 215 3899 249
rect 4049 215 4083 249
rect 4233 215 4267 249
rect 4417 215 4451 249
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
rect 4571 527 4600 561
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
rect 1433 485 1467 527
rect 1433 409 1467 425
rect 1545 477 1579 493
rect 1369 310 1403 326
rect 1403 298 1545 310
rect 1403 276 1579 298
rect 1637 485 1671 527
rect 1637 293 1671 309
rect 1729 477 1763 493
rect 1369 260 1403 276
rect 929 51 963 67
rect 1021 119 1055 135
rect 1021 17 1055 59
rect 1545 119 1579 276
rect 1620 215 1637 249
rect 1671 215 1688 249
rect 1545 51 1579 67
rect 1637 119 1671 135
rect 1637 17 1671 59
rect 1729 51 1763 298
rect 1821 485 1855 527
rect 1979 427 2013 443
rect 1979 377 2013 393
rect 1821 293 1855 309
rect 2071 332 2105 348
rect 2071 282 2105 298
rect 2376 215 2393 249
rect 2427 215 2444 249
rect 2560 215 2577 249
rect 2611 215 2628 249
rect 2744 215 2761 249
rect 2795 215 2812 249
rect 2928 215 2945 249
rect 2979 215 2996 249
rect 3112 215 3129 249
rect 3163 215 3180 249
rect 3296 215 3313 249
rect 3347 215 3364 249
rect 3480 215 3497 249
rect 3531 215 3548 249
rect 3664 215 3681 249
rect 3715 215 3732 249
rect 3848 215 3865 249
rect 3899 215 3916 249
rect 4032 215 4049 249
rect 4083 215 4100 249
rect 4216 215 4233 249
rect 4267 215 4284 249
rect 4400 215 4417 249
rect 4451 215 4468 249
rect 1933 165 1967 181
rect 1933 17 1967 59
rect 2025 165 2059 181
rect 2025 51 2059 67
rect 2117 165 2151 181
rect 2117 17 2151 59
rect 2209 51 2243 67
rect 2301 165 2335 181
rect 2301 17 2335 59
rect 2393 165 2427 215
rect 2393 51 2427 67
rect 2485 165 2519 181
rect 2485 17 2519 59
rect 2577 165 2611 215
rect 2577 51 2611 67
rect 2669 165 2703 181
rect 2669 17 2703 59
rect 2761 165 2795 215
rect 2761 51 2795 67
rect 2853 165 2887 181
rect 2853 17 2887 59
rect 2945 165 2979 215
rect 2945 51 2979 67
rect 3037 165 3071 181
rect 3037 17 3071 59
rect 3129 165 3163 215
rect 3129 51 3163 67
rect 3221 165 3255 181
rect 3221 17 3255 59
rect 3313 165 3347 215
rect 3313 51 3347 67
rect 3405 165 3439 181
rect 3405 17 3439 59
rect 3497 165 3531 215
rect 3497 51 3531 67
rect 3589 165 3623 181
rect 3589 17 3623 59
rect 3681 165 3715 215
rect 3681 51 3715 67
rect 3773 165 3807 181
rect 3773 17 3807 59
rect 3865 165 3899 215
rect 3865 51 3899 67
rect 3957 165 3991 181
rect 3957 17 3991 59
rect 4049 165 4083 215
rect 4049 51 4083 67
rect 4141 165 4175 181
rect 4141 17 4175 59
rect 4233 165 4267 215
rect 4233 51 4267 67
rect 4325 165 4359 181
rect 4325 17 4359 59
rect 4417 165 4451 215
rect 4417 51 4451 67
rect 4509 165 4543 181
rect 4509 17 4543 59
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
rect 4571 -17 4600 17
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
rect 1545 309 1579 332
rect 1545 298 1579 309
rect 1729 309 1763 332
rect 1729 298 1763 309
rect 1297 156 1331 190
rect 1637 215 1671 249
rect 1979 393 2013 427
rect 2071 298 2105 332
rect 2025 82 2059 116
rect 2209 165 2243 190
rect 2209 156 2243 165
rect 2393 82 2427 116
rect 2577 82 2611 116
rect 2761 82 2795 116
rect 2945 82 2979 116
rect 3129 82 3163 116
rect 3313 82 3347 116
rect 3497 82 3531 116
rect 3681 82 3715 116
rect 3865 82 3899 116
rect 4049 82 4083 116
rect 4233 82 4267 116
rect 4417 82 4451 116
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
<< metal1 >>
rect 0 561 4600 592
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
rect 4571 527 4600 561
rect 0 496 4600 527
rect 917 427 2025 433
rect 917 393 929 427
rect 963 393 1979 427
rect 2013 393 2025 427
rect 917 387 2025 393
rect 1533 332 2117 338
rect 1533 298 1545 332
rect 1579 298 1729 332
rect 1763 298 2071 332
rect 2105 298 2117 332
rect 1533 292 2117 298
rect 1631 249 1677 261
rect 1631 215 1637 249
rect 1671 215 1677 249
rect 1631 196 1677 215
rect 133 190 2255 196
rect 133 156 145 190
rect 179 156 337 190
rect 371 156 529 190
rect 563 156 721 190
rect 755 156 1113 190
rect 1147 156 1297 190
rect 1331 156 2209 190
rect 2243 156 2255 190
rect 133 150 2255 156
rect 37 116 4463 122
rect 37 82 49 116
rect 83 82 241 116
rect 275 82 433 116
rect 467 82 625 116
rect 659 82 817 116
rect 851 82 2025 116
rect 2059 82 2393 116
rect 2427 82 2577 116
rect 2611 82 2761 116
rect 2795 82 2945 116
rect 2979 82 3129 116
rect 3163 82 3313 116
rect 3347 82 3497 116
rect 3531 82 3681 116
rect 3715 82 3865 116
rect 3899 82 4049 116
rect 4083 82 4233 116
rect 4267 82 4417 116
rect 4451 82 4463 116
rect 37 76 4463 82
rect 0 17 4600 48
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
rect 4571 -17 4600 17
rect 0 -48 4600 -17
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
flabel locali 1545 215 1579 249 0 FreeSans 320 0 0 0 X
port 14 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 4600 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 4600 261
string MASKHINTS_NSDM 0 -38 4600 203
string MASKHINTS_PSDM 0 271 4600 582
string MASKHINTS_STDCELL 0 0 4600 544
<< end >>
