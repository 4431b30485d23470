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
rect 129 297 159 497
rect 225 297 255 497
rect 321 297 351 497
<< nmoslvt >>
rect 129 47 159 177
rect 225 47 255 177
rect 321 47 351 177
<< ndiff >>
rect 51 165 129 177
rect 51 67 59 165
rect 93 67 129 165
rect 51 47 129 67
rect 159 47 225 177
rect 255 47 321 177
rect 351 149 409 177
rect 351 59 367 149
rect 401 59 409 149
rect 351 47 409 59
<< pdiff >>
rect 51 477 129 497
rect 51 309 59 477
rect 93 309 129 477
rect 51 297 129 309
rect 159 485 225 497
rect 159 315 175 485
rect 209 315 225 485
rect 159 297 225 315
rect 255 477 321 497
rect 255 315 271 477
rect 305 315 321 477
rect 255 297 321 315
rect 351 485 409 497
rect 351 315 367 485
rect 401 315 409 485
rect 351 297 409 315
<< ndiffc >>
rect 59 67 93 165
rect 367 59 401 149
<< pdiffc >>
rect 59 309 93 477
rect 175 315 209 485
rect 271 315 305 477
rect 367 315 401 485
<< poly >>
rect 129 497 159 523
rect 225 497 255 523
rect 321 497 351 523
rect 129 265 159 297
rect 225 265 255 297
rect 321 265 351 297
rect 117 249 171 265
rect 117 215 127 249
rect 161 215 171 249
rect 117 199 171 215
rect 213 249 267 265
rect 213 215 223 249
rect 257 215 267 249
rect 213 199 267 215
rect 309 249 363 265
rect 309 215 319 249
rect 353 215 363 249
rect 309 199 363 215
rect 129 177 159 199
rect 225 177 255 199
rect 321 177 351 199
rect 129 21 159 47
rect 225 21 255 47
rect 321 21 351 47
<< polycont >>
rect 127 215 161 249
rect 223 215 257 249
rect 319 215 353 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 59 477 93 493
rect 175 485 209 527
rect 175 299 209 315
rect 271 477 305 493
rect 367 485 401 527
rect 367 299 401 315
rect 59 165 93 299
rect 127 249 161 265
rect 127 199 161 215
rect 223 249 257 265
rect 223 199 257 215
rect 319 249 353 265
rect 319 199 353 215
rect 59 51 93 67
rect 367 149 401 165
rect 367 17 401 59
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
rect 59 309 93 333
rect 59 299 93 309
rect 271 315 305 333
rect 271 299 305 315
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
rect 47 333 317 339
rect 47 299 59 333
rect 93 299 271 333
rect 305 299 317 333
rect 47 293 317 299
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 127 215 161 249 0 FreeSans 320 0 0 0 A
port 1 nsew signal input
flabel locali 223 215 257 249 0 FreeSans 320 0 0 0 B
port 2 nsew signal input
flabel locali 319 215 353 249 0 FreeSans 320 0 0 0 C
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 59 215 93 249 0 FreeSans 320 0 0 0 Y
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
