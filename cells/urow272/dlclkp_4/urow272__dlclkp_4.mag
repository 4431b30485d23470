magic
tech sky130A
magscale 1 2
timestamp 1797393955
<< checkpaint >>
rect -1260 1842 4296 1852
rect -1298 -999 4334 1842
rect -1260 -1308 4296 -999
<< nwell >>
rect -38 261 3074 582
<< pwell >>
rect 0 -17 3036 261
<< pmos >>
rect 101 353 131 497
rect 173 353 203 497
rect 427 353 457 497
rect 681 353 711 497
rect 753 353 783 497
rect 957 353 987 497
rect 1207 353 1237 497
rect 1299 353 1329 497
rect 1391 353 1421 497
rect 1483 353 1513 497
rect 1747 353 1777 497
rect 1839 353 1869 497
rect 1931 353 1961 497
rect 2023 353 2053 497
rect 2247 353 2277 497
rect 2339 353 2369 497
rect 2431 353 2461 497
rect 2523 353 2553 497
rect 2615 353 2645 497
rect 2707 353 2737 497
rect 2799 353 2829 497
rect 2891 353 2921 497
<< nmoslvt >>
rect 101 47 131 137
rect 173 47 203 137
rect 427 47 457 137
rect 681 47 711 137
rect 753 47 783 137
rect 957 47 987 137
rect 1207 47 1237 137
rect 1299 47 1329 137
rect 1391 47 1421 137
rect 1483 47 1513 137
rect 1747 47 1777 137
rect 1839 47 1869 137
rect 1931 47 1961 137
rect 2023 47 2053 137
rect 2247 47 2277 137
rect 2339 47 2369 137
rect 2431 47 2461 137
rect 2523 47 2553 137
rect 2615 47 2645 137
rect 2707 47 2737 137
rect 2799 47 2829 137
rect 2891 47 2921 137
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
rect 987 125 1047 137
rect 987 67 1001 125
rect 1035 67 1047 125
rect 987 47 1047 67
rect 1147 125 1207 137
rect 1147 67 1159 125
rect 1193 67 1207 125
rect 1147 47 1207 67
rect 1237 47 1299 137
rect 1329 125 1391 137
rect 1329 59 1343 125
rect 1377 59 1391 125
rect 1329 47 1391 59
rect 1421 47 1483 137
rect 1513 125 1573 137
rect 1513 67 1527 125
rect 1561 67 1573 125
rect 1513 47 1573 67
rect 1687 125 1747 137
rect 1687 67 1699 125
rect 1733 67 1747 125
rect 1687 47 1747 67
rect 1777 47 1839 137
rect 1869 125 1931 137
rect 1869 59 1883 125
rect 1917 59 1931 125
rect 1869 47 1931 59
rect 1961 47 2023 137
rect 2053 125 2113 137
rect 2053 67 2067 125
rect 2101 67 2113 125
rect 2053 47 2113 67
rect 2187 125 2247 137
rect 2187 59 2199 125
rect 2233 59 2247 125
rect 2187 47 2247 59
rect 2277 125 2339 137
rect 2277 67 2291 125
rect 2325 67 2339 125
rect 2277 47 2339 67
rect 2369 125 2431 137
rect 2369 59 2383 125
rect 2417 59 2431 125
rect 2369 47 2431 59
rect 2461 125 2523 137
rect 2461 67 2475 125
rect 2509 67 2523 125
rect 2461 47 2523 67
rect 2553 125 2615 137
rect 2553 59 2567 125
rect 2601 59 2615 125
rect 2553 47 2615 59
rect 2645 125 2707 137
rect 2645 67 2659 125
rect 2693 67 2707 125
rect 2645 47 2707 67
rect 2737 125 2799 137
rect 2737 59 2751 125
rect 2785 59 2799 125
rect 2737 47 2799 59
rect 2829 125 2891 137
rect 2829 67 2843 125
rect 2877 67 2891 125
rect 2829 47 2891 67
rect 2921 125 2981 137
rect 2921 59 2935 125
rect 2969 59 2981 125
rect 2921 47 2981 59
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
rect 987 477 1047 497
rect 987 365 1001 477
rect 1035 365 1047 477
rect 987 353 1047 365
rect 1147 477 1207 497
rect 1147 365 1159 477
rect 1193 365 1207 477
rect 1147 353 1207 365
rect 1237 485 1299 497
rect 1237 365 1251 485
rect 1285 365 1299 485
rect 1237 353 1299 365
rect 1329 477 1391 497
rect 1329 365 1343 477
rect 1377 365 1391 477
rect 1329 353 1391 365
rect 1421 485 1483 497
rect 1421 365 1435 485
rect 1469 365 1483 485
rect 1421 353 1483 365
rect 1513 477 1573 497
rect 1513 365 1527 477
rect 1561 365 1573 477
rect 1513 353 1573 365
rect 1687 477 1747 497
rect 1687 365 1699 477
rect 1733 365 1747 477
rect 1687 353 1747 365
rect 1777 485 1839 497
rect 1777 365 1791 485
rect 1825 365 1839 485
rect 1777 353 1839 365
rect 1869 477 1931 497
rect 1869 365 1883 477
rect 1917 365 1931 477
rect 1869 353 1931 365
rect 1961 485 2023 497
rect 1961 365 1975 485
rect 2009 365 2023 485
rect 1961 353 2023 365
rect 2053 477 2113 497
rect 2053 365 2067 477
rect 2101 365 2113 477
rect 2053 353 2113 365
rect 2187 485 2247 497
rect 2187 365 2199 485
rect 2233 365 2247 485
rect 2187 353 2247 365
rect 2277 477 2339 497
rect 2277 365 2291 477
rect 2325 365 2339 477
rect 2277 353 2339 365
rect 2369 485 2431 497
rect 2369 365 2383 485
rect 2417 365 2431 485
rect 2369 353 2431 365
rect 2461 477 2523 497
rect 2461 365 2475 477
rect 2509 365 2523 477
rect 2461 353 2523 365
rect 2553 485 2615 497
rect 2553 365 2567 485
rect 2601 365 2615 485
rect 2553 353 2615 365
rect 2645 477 2707 497
rect 2645 365 2659 477
rect 2693 365 2707 477
rect 2645 353 2707 365
rect 2737 485 2799 497
rect 2737 365 2751 485
rect 2785 365 2799 485
rect 2737 353 2799 365
rect 2829 477 2891 497
rect 2829 365 2843 477
rect 2877 365 2891 477
rect 2829 353 2891 365
rect 2921 485 2981 497
rect 2921 365 2935 485
rect 2969 365 2981 485
rect 2921 353 2981 365
<< ndiffc >>
rect 53 59 87 125
rect 217 67 251 125
rect 379 59 413 125
rect 471 67 505 125
rect 633 67 667 125
rect 797 59 831 125
rect 909 59 943 125
rect 1001 67 1035 125
rect 1159 67 1193 125
rect 1343 59 1377 125
rect 1527 67 1561 125
rect 1699 67 1733 125
rect 1883 59 1917 125
rect 2067 67 2101 125
rect 2199 59 2233 125
rect 2291 67 2325 125
rect 2383 59 2417 125
rect 2475 67 2509 125
rect 2567 59 2601 125
rect 2659 67 2693 125
rect 2751 59 2785 125
rect 2843 67 2877 125
rect 2935 59 2969 125
<< pdiffc >>
rect 53 365 87 485
rect 217 365 251 477
rect 379 365 413 485
rect 471 365 505 477
rect 633 365 667 477
rect 797 365 831 485
rect 909 365 943 485
rect 1001 365 1035 477
rect 1159 365 1193 477
rect 1251 365 1285 485
rect 1343 365 1377 477
rect 1435 365 1469 485
rect 1527 365 1561 477
rect 1699 365 1733 477
rect 1791 365 1825 485
rect 1883 365 1917 477
rect 1975 365 2009 485
rect 2067 365 2101 477
rect 2199 365 2233 485
rect 2291 365 2325 477
rect 2383 365 2417 485
rect 2475 365 2509 477
rect 2567 365 2601 485
rect 2659 365 2693 477
rect 2751 365 2785 485
rect 2843 365 2877 477
rect 2935 365 2969 485
<< poly >>
rect 101 497 131 523
rect 173 497 203 523
rect 427 497 457 523
rect 681 497 711 523
rect 753 497 783 523
rect 957 497 987 523
rect 1207 497 1237 523
rect 1299 497 1329 523
rect 1391 497 1421 523
rect 1483 497 1513 523
rect 1747 497 1777 523
rect 1839 497 1869 523
rect 1931 497 1961 523
rect 2023 497 2053 523
rect 2247 497 2277 523
rect 2339 497 2369 523
rect 2431 497 2461 523
rect 2523 497 2553 523
rect 2615 497 2645 523
rect 2707 497 2737 523
rect 2799 497 2829 523
rect 2891 497 2921 523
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
rect 893 272 909 306
rect 943 272 987 306
rect 893 262 987 272
rect 1057 306 1123 316
rect 1207 306 1237 353
rect 1057 272 1073 306
rect 1107 272 1237 306
rect 1057 262 1123 272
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
rect 1207 137 1237 272
rect 1299 219 1329 353
rect 1391 219 1421 353
rect 1299 209 1421 219
rect 1299 175 1343 209
rect 1377 175 1421 209
rect 1299 165 1421 175
rect 1299 137 1329 165
rect 1391 137 1421 165
rect 1483 306 1513 353
rect 1597 306 1663 316
rect 1747 306 1777 353
rect 1483 272 1613 306
rect 1647 272 1777 306
rect 1483 137 1513 272
rect 1597 262 1663 272
rect 1747 137 1777 272
rect 1839 219 1869 353
rect 1931 219 1961 353
rect 1839 209 1961 219
rect 1839 175 1883 209
rect 1917 175 1961 209
rect 1839 165 1961 175
rect 1839 137 1869 165
rect 1931 137 1961 165
rect 2023 306 2053 353
rect 2137 306 2203 316
rect 2023 272 2153 306
rect 2187 272 2203 306
rect 2023 137 2053 272
rect 2137 262 2203 272
rect 2247 219 2277 353
rect 2183 209 2277 219
rect 2339 209 2369 353
rect 2431 209 2461 353
rect 2523 209 2553 353
rect 2615 209 2645 353
rect 2707 209 2737 353
rect 2799 209 2829 353
rect 2891 209 2921 353
rect 2183 175 2199 209
rect 2233 175 2921 209
rect 2183 165 2277 175
rect 2247 137 2277 165
rect 2339 137 2369 175
rect 2431 137 2461 175
rect 2523 137 2553 175
rect 2615 137 2645 175
rect 2707 137 2737 175
rect 2799 137 2829 175
rect 2891 137 2921 175
rect 101 21 131 47
rect 173 21 203 47
rect 427 21 457 47
rect 681 21 711 47
rect 753 21 783 47
rect 957 21 987 47
rect 1207 21 1237 47
rect 1299 21 1329 47
rect 1391 21 1421 47
rect 1483 21 1513 47
rect 1747 21 1777 47
rect 1839 21 1869 47
rect 1931 21 1961 47
rect 2023 21 2053 47
rect 2247 21 2277 47
rect 2339 21 2369 47
rect 2431 21 2461 47
rect 2523 21 2553 47
rect 2615 21 2645 47
rect 2707 21 2737 47
rect 2799 21 2829 47
rect 2891 21 2921 47
<< polycont >>
rect 301 272 335 306
rect 553 272 587 306
rect 53 223 87 257
rect 909 272 943 306
rect 1073 272 1107 306
rect 301 175 335 209
rect 549 175 583 209
rect 797 175 831 209
rect 1343 175 1377 209
rect 1613 272 1647 306
rect 1883 175 1917 209
rect 2153 272 2187 306
rect 2199 175 2233 209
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
rect 3007 527 3036 561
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
rect 1159 477 1193 493
rect 1073 306 1107 322
rect 1073 256 1107 272
rect 1159 306 1193 365
rect 1251 485 1285 527
rect 1251 349 1285 365
rect 1343 477 1377 493
rect 1343 306 1377 365
rect 1435 485 1469 527
rect 1435 349 1469 365
rect 1527 477 1561 493
rect 1527 306 1561 365
rect 1699 477 1733 493
rect 1699 306 1733 365
rect 1791 485 1825 527
rect 1791 349 1825 365
rect 1883 477 1917 493
rect 1883 306 1917 365
rect 1975 485 2009 527
rect 1975 349 2009 365
rect 2067 477 2101 493
rect 2067 306 2101 365
rect 2199 485 2233 527
rect 2199 349 2233 365
rect 2291 477 2325 493
rect 2291 306 2325 365
rect 2383 485 2417 527
rect 2383 349 2417 365
rect 2475 477 2509 493
rect 2475 306 2509 365
rect 2567 485 2601 527
rect 2567 349 2601 365
rect 2659 477 2693 493
rect 2659 306 2693 365
rect 2751 485 2785 527
rect 2751 349 2785 365
rect 2843 477 2877 493
rect 2843 306 2877 365
rect 2935 485 2969 527
rect 2935 349 2969 365
rect 1159 272 1561 306
rect 1597 272 1613 306
rect 1647 272 1663 306
rect 1699 272 2101 306
rect 2137 272 2153 306
rect 2187 272 2203 306
rect 2291 272 2877 306
rect 781 175 797 209
rect 831 175 847 209
rect 633 51 667 67
rect 797 125 831 141
rect 797 17 831 59
rect 909 125 943 141
rect 909 17 943 59
rect 1001 125 1035 175
rect 1001 51 1035 67
rect 1159 125 1193 272
rect 1527 209 1561 272
rect 1699 209 1733 272
rect 2067 209 2101 272
rect 1327 175 1343 209
rect 1377 175 1393 209
rect 1527 175 1733 209
rect 1867 175 1883 209
rect 1917 175 1933 209
rect 2067 175 2199 209
rect 2233 175 2249 209
rect 1159 51 1193 67
rect 1343 125 1377 141
rect 1343 17 1377 59
rect 1527 125 1561 175
rect 1527 51 1561 67
rect 1699 125 1733 175
rect 1699 51 1733 67
rect 1883 125 1917 141
rect 1883 17 1917 59
rect 2067 125 2101 175
rect 2067 51 2101 67
rect 2199 125 2233 141
rect 2199 17 2233 59
rect 2291 125 2325 272
rect 2291 51 2325 67
rect 2383 125 2417 141
rect 2383 17 2417 59
rect 2475 125 2509 272
rect 2475 51 2509 67
rect 2567 125 2601 141
rect 2567 17 2601 59
rect 2659 125 2693 272
rect 2659 51 2693 67
rect 2751 125 2785 141
rect 2751 17 2785 59
rect 2843 125 2877 272
rect 2843 51 2877 67
rect 2935 125 2969 141
rect 2935 17 2969 59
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
rect 3007 -17 3036 17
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
rect 217 403 251 437
rect 53 223 87 257
rect 633 403 667 437
rect 553 272 587 306
rect 1073 272 1107 306
rect 1613 272 1647 306
rect 2153 272 2187 306
rect 1001 175 1035 209
rect 1001 83 1035 117
rect 1343 175 1377 209
rect 1883 175 1917 209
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
<< metal1 >>
rect 0 561 3036 592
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
rect 3007 527 3036 561
rect 0 496 3036 527
rect 205 437 679 443
rect 205 403 217 437
rect 251 403 633 437
rect 667 403 679 437
rect 205 397 679 403
rect 541 306 2199 312
rect 541 272 553 306
rect 587 272 1073 306
rect 1107 272 1613 306
rect 1647 272 2153 306
rect 2187 272 2199 306
rect 541 266 2199 272
rect 41 257 99 263
rect 41 223 53 257
rect 87 223 99 257
rect 41 123 99 223
rect 989 209 1929 215
rect 989 175 1001 209
rect 1035 175 1343 209
rect 1377 175 1883 209
rect 1917 175 1929 209
rect 989 169 1929 175
rect 41 117 1047 123
rect 41 83 1001 117
rect 1035 83 1047 117
rect 41 77 1047 83
rect 0 17 3036 48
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
rect 3007 -17 3036 17
rect 0 -48 3036 -17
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
flabel locali 2291 383 2325 417 0 FreeSans 320 0 0 0 GCLK
port 7 nsew clock output
<< properties >>
string FIXED_BBOX 0 0 3036 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 3036 261
string MASKHINTS_NSDM 0 -38 3036 203
string MASKHINTS_PSDM 0 271 3036 582
string MASKHINTS_STDCELL 0 0 3036 544
<< end >>
