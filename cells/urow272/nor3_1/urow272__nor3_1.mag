magic
tech sky130A
magscale 1 2
timestamp 1797439969
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 261
<< pmos >>
rect 109 297 139 497
rect 205 297 235 497
rect 301 297 331 497
<< nmoslvt >>
rect 109 47 139 177
rect 205 47 235 177
rect 301 47 331 177
<< ndiff >>
rect 51 149 109 177
rect 51 59 59 149
rect 93 59 109 149
rect 51 47 109 59
rect 139 149 205 177
rect 139 67 155 149
rect 189 67 205 149
rect 139 47 205 67
rect 235 149 301 177
rect 235 59 251 149
rect 285 59 301 149
rect 235 47 301 59
rect 331 165 409 177
rect 331 67 367 165
rect 401 67 409 165
rect 331 47 409 67
<< pdiff >>
rect 51 485 109 497
rect 51 315 59 485
rect 93 315 109 485
rect 51 297 109 315
rect 139 297 205 497
rect 235 297 301 497
rect 331 477 409 497
rect 331 309 367 477
rect 401 309 409 477
rect 331 297 409 309
<< ndiffc >>
rect 59 59 93 149
rect 155 67 189 149
rect 251 59 285 149
rect 367 67 401 165
<< pdiffc >>
rect 59 315 93 485
rect 367 309 401 477
<< poly >>
rect 109 497 139 523
rect 205 497 235 523
rect 301 497 331 523
rect 109 265 139 297
rect 205 265 235 297
rect 301 265 331 297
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
rect 109 177 139 199
rect 205 177 235 199
rect 301 177 331 199
rect 109 21 139 47
rect 205 21 235 47
rect 301 21 331 47
<< polycont >>
rect 107 215 141 249
rect 203 215 237 249
rect 299 215 333 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 59 485 93 527
rect 59 299 93 315
rect 367 477 401 493
rect 107 249 141 265
rect 107 199 141 215
rect 203 249 237 265
rect 203 199 237 215
rect 299 249 333 265
rect 299 199 333 215
rect 367 165 401 309
rect 59 149 93 165
rect 59 17 93 59
rect 155 149 189 165
rect 155 51 189 67
rect 251 149 285 165
rect 251 17 285 59
rect 367 51 401 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 155 82 189 116
rect 367 82 401 116
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
<< metal1 >>
rect 0 561 460 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 0 496 460 527
rect 143 116 413 122
rect 143 82 155 116
rect 189 82 367 116
rect 401 82 413 116
rect 143 76 413 82
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 107 215 141 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 203 215 237 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 299 215 333 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 367 215 401 249 0 FreeSans 320 0 0 0 Y
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 460 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 460 261
string MASKHINTS_NSDM 0 -38 460 203
string MASKHINTS_PSDM 0 271 460 582
string MASKHINTS_STDCELL 0 0 460 544
<< end >>
