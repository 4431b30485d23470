magic
tech sky130A
magscale 1 2
timestamp 1797447493
<< checkpaint >>
rect -1260 1842 2180 1852
rect -1298 -999 2218 1842
rect -1260 -1308 2180 -999
<< nwell >>
rect -38 261 958 582
<< pwell >>
rect 0 -17 920 261
<< pmos >>
rect 109 297 139 497
rect 205 297 235 497
rect 301 297 331 497
rect 397 297 427 497
rect 493 297 523 497
rect 589 297 619 497
rect 685 297 715 497
rect 781 297 811 497
<< nmoslvt >>
rect 109 47 139 157
rect 205 47 235 157
rect 301 47 331 157
rect 397 47 427 157
rect 493 47 523 157
rect 589 47 619 157
rect 685 47 715 157
rect 781 47 811 157
<< ndiff >>
rect 31 145 109 157
rect 31 67 39 145
rect 73 67 109 145
rect 31 47 109 67
rect 139 47 205 157
rect 235 47 301 157
rect 331 47 397 157
rect 427 145 493 157
rect 427 59 443 145
rect 477 59 493 145
rect 427 47 493 59
rect 523 47 589 157
rect 619 47 685 157
rect 715 47 781 157
rect 811 145 889 157
rect 811 67 847 145
rect 881 67 889 145
rect 811 47 889 67
<< pdiff >>
rect 31 477 109 497
rect 31 309 39 477
rect 73 309 109 477
rect 31 297 109 309
rect 139 485 205 497
rect 139 315 155 485
rect 189 315 205 485
rect 139 297 205 315
rect 235 477 301 497
rect 235 315 251 477
rect 285 315 301 477
rect 235 297 301 315
rect 331 485 397 497
rect 331 315 347 485
rect 381 315 397 485
rect 331 297 397 315
rect 427 477 493 497
rect 427 315 443 477
rect 477 315 493 477
rect 427 297 493 315
rect 523 485 589 497
rect 523 315 539 485
rect 573 315 589 485
rect 523 297 589 315
rect 619 477 685 497
rect 619 315 635 477
rect 669 315 685 477
rect 619 297 685 315
rect 715 485 781 497
rect 715 315 731 485
rect 765 315 781 485
rect 715 297 781 315
rect 811 477 889 497
rect 811 309 847 477
rect 881 309 889 477
rect 811 297 889 309
<< ndiffc >>
rect 39 67 73 145
rect 443 59 477 145
rect 847 67 881 145
<< pdiffc >>
rect 39 309 73 477
rect 155 315 189 485
rect 251 315 285 477
rect 347 315 381 485
rect 443 315 477 477
rect 539 315 573 485
rect 635 315 669 477
rect 731 315 765 485
rect 847 309 881 477
<< poly >>
rect 109 497 139 523
rect 205 497 235 523
rect 301 497 331 523
rect 397 497 427 523
rect 493 497 523 523
rect 589 497 619 523
rect 685 497 715 523
rect 781 497 811 523
rect 109 265 139 297
rect 205 265 235 297
rect 301 265 331 297
rect 397 265 427 297
rect 493 265 523 297
rect 589 265 619 297
rect 685 265 715 297
rect 781 265 811 297
rect 97 249 151 265
rect 97 215 107 249
rect 141 215 151 249
rect 97 199 151 215
rect 193 249 247 265
rect 193 215 203 249
rect 237 215 247 249
rect 193 199 247 215
rect 289 249 343 265
rect 289 215 299 249
rect 333 215 343 249
rect 289 199 343 215
rect 385 249 523 265
rect 385 215 395 249
rect 429 215 523 249
rect 385 199 523 215
rect 577 249 631 265
rect 577 215 587 249
rect 621 215 631 249
rect 577 199 631 215
rect 673 249 727 265
rect 673 215 683 249
rect 717 215 727 249
rect 673 199 727 215
rect 769 249 823 265
rect 769 215 779 249
rect 813 215 823 249
rect 769 199 823 215
rect 109 157 139 199
rect 205 157 235 199
rect 301 157 331 199
rect 397 157 427 199
rect 493 157 523 199
rect 589 157 619 199
rect 685 157 715 199
rect 781 157 811 199
rect 109 21 139 47
rect 205 21 235 47
rect 301 21 331 47
rect 397 21 427 47
rect 493 21 523 47
rect 589 21 619 47
rect 685 21 715 47
rect 781 21 811 47
<< polycont >>
rect 107 215 141 249
rect 203 215 237 249
rect 299 215 333 249
rect 395 215 429 249
rect 587 215 621 249
rect 683 215 717 249
rect 779 215 813 249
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
rect 891 527 920 561
rect 39 477 73 493
rect 39 145 73 309
rect 155 485 189 527
rect 155 299 189 315
rect 251 477 285 493
rect 251 299 285 315
rect 347 485 381 527
rect 347 299 381 315
rect 443 477 477 493
rect 443 299 477 315
rect 539 485 573 527
rect 539 299 573 315
rect 635 477 669 493
rect 635 299 669 315
rect 731 485 765 527
rect 731 299 765 315
rect 847 477 881 493
rect 107 249 155 265
rect 141 199 155 249
rect 189 249 251 265
rect 189 199 203 249
rect 237 199 251 249
rect 285 215 299 265
rect 333 215 347 265
rect 285 199 347 215
rect 381 249 443 265
rect 381 215 395 249
rect 429 215 443 249
rect 381 199 443 215
rect 573 215 587 265
rect 621 215 635 265
rect 573 199 635 215
rect 669 249 731 265
rect 669 199 683 249
rect 717 199 731 249
rect 765 249 813 265
rect 765 199 779 249
rect 847 249 881 309
rect 847 215 899 249
rect 39 51 73 67
rect 443 145 477 161
rect 443 17 477 59
rect 847 145 881 215
rect 847 51 881 67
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
rect 891 -17 920 17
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
rect 39 428 73 462
rect 251 428 285 462
rect 443 428 477 462
rect 635 428 669 462
rect 847 428 881 462
rect 107 215 141 233
rect 107 199 141 215
rect 203 215 237 233
rect 203 199 237 215
rect 299 249 333 265
rect 299 231 333 249
rect 587 249 621 265
rect 587 231 621 249
rect 683 215 717 233
rect 683 199 717 215
rect 779 215 813 233
rect 779 199 813 215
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
<< metal1 >>
rect 0 561 920 592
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
rect 891 527 920 561
rect 0 496 920 527
rect 27 462 893 468
rect 27 428 39 462
rect 73 428 251 462
rect 285 428 443 462
rect 477 428 635 462
rect 669 428 847 462
rect 881 428 893 462
rect 27 422 893 428
rect 287 293 633 339
rect 293 265 339 293
rect 101 233 147 245
rect 101 199 107 233
rect 141 199 147 233
rect 101 122 147 199
rect 197 233 243 245
rect 197 199 203 233
rect 237 199 243 233
rect 293 231 299 265
rect 333 231 339 265
rect 293 219 339 231
rect 581 265 627 293
rect 581 231 587 265
rect 621 231 627 265
rect 581 219 627 231
rect 677 233 723 245
rect 197 178 243 199
rect 677 199 683 233
rect 717 199 723 233
rect 677 178 723 199
rect 197 150 723 178
rect 773 233 819 245
rect 773 199 779 233
rect 813 199 819 233
rect 773 122 819 199
rect 95 76 825 122
rect 0 17 920 48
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
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
flabel polycont 107 215 141 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel polycont 203 215 237 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel polycont 299 215 333 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel locali 395 215 429 249 0 FreeSans 320 0 0 0 D
port 4 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 5 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 6 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 7 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 8 nsew power bidirectional abutment
flabel locali 847 215 881 249 0 FreeSans 320 0 0 0 Y
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 920 261
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 271 920 582
string MASKHINTS_STDCELL 0 0 920 544
<< end >>
