magic
tech sky130A
magscale 1 2
timestamp 1797441094
<< checkpaint >>
rect -1260 1842 1720 1852
rect -1298 -999 1758 1842
rect -1260 -1308 1720 -999
<< nwell >>
rect -38 261 498 582
<< pwell >>
rect 0 -17 460 261
<< pmos >>
rect 115 297 145 497
rect 211 297 241 497
rect 307 297 337 497
<< nmoslvt >>
rect 115 47 145 177
rect 211 47 241 177
rect 307 47 337 177
<< ndiff >>
rect 57 149 115 177
rect 57 67 65 149
rect 99 67 115 149
rect 57 47 115 67
rect 145 47 211 177
rect 241 149 307 177
rect 241 59 257 149
rect 291 59 307 149
rect 241 47 307 59
rect 337 165 425 177
rect 337 67 383 165
rect 417 67 425 165
rect 337 47 425 67
<< pdiff >>
rect 57 477 115 497
rect 57 315 65 477
rect 99 315 115 477
rect 57 297 115 315
rect 145 485 211 497
rect 145 315 161 485
rect 195 315 211 485
rect 145 297 211 315
rect 241 477 307 497
rect 241 315 257 477
rect 291 315 307 477
rect 241 297 307 315
rect 337 477 425 497
rect 337 309 383 477
rect 417 309 425 477
rect 337 297 425 309
<< ndiffc >>
rect 65 67 99 149
rect 257 59 291 149
rect 383 67 417 165
<< pdiffc >>
rect 65 315 99 477
rect 161 315 195 485
rect 257 315 291 477
rect 383 309 417 477
<< poly >>
rect 115 497 145 523
rect 211 497 241 523
rect 307 497 337 523
rect 115 265 145 297
rect 211 265 241 297
rect 307 265 337 297
rect 103 249 157 265
rect 103 215 113 249
rect 147 215 157 249
rect 103 199 157 215
rect 199 249 253 265
rect 199 215 209 249
rect 243 215 253 249
rect 199 199 253 215
rect 295 249 349 265
rect 295 215 305 249
rect 339 215 349 249
rect 295 199 349 215
rect 115 177 145 199
rect 211 177 241 199
rect 307 177 337 199
rect 115 21 145 47
rect 211 21 241 47
rect 307 21 337 47
<< polycont >>
rect 113 215 147 249
rect 209 215 243 249
rect 305 215 339 249
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 460 561
rect 65 477 99 493
rect 161 485 195 527
rect 161 299 195 315
rect 257 477 291 493
rect 383 477 417 493
rect 99 249 161 265
rect 99 215 113 249
rect 147 215 161 249
rect 99 199 161 215
rect 195 249 257 265
rect 195 215 209 249
rect 243 215 257 249
rect 195 199 257 215
rect 291 249 349 265
rect 291 215 305 249
rect 339 215 349 249
rect 291 199 349 215
rect 383 249 417 309
rect 383 215 435 249
rect 383 165 417 215
rect 65 149 99 165
rect 65 51 99 67
rect 257 149 291 165
rect 257 17 291 59
rect 383 51 417 67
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
rect 65 315 99 333
rect 65 299 99 315
rect 257 315 291 333
rect 257 299 291 315
rect 65 82 99 116
rect 383 82 417 116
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
rect 53 333 303 339
rect 53 299 65 333
rect 99 299 257 333
rect 291 299 303 333
rect 53 293 303 299
rect 53 116 429 122
rect 53 82 65 116
rect 99 82 383 116
rect 417 82 429 116
rect 53 76 429 82
rect 0 17 460 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 460 17
rect 0 -48 460 -17
<< labels >>
flabel locali 113 215 147 249 0 FreeSans 320 0 0 0 A1
port 1 nsew signal input
flabel locali 209 215 243 249 0 FreeSans 320 0 0 0 A2
port 2 nsew signal input
flabel locali 305 215 339 249 0 FreeSans 320 0 0 0 B1
port 3 nsew signal input
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 4 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 5 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 6 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 7 nsew power bidirectional abutment
flabel locali 383 215 417 249 0 FreeSans 320 0 0 0 Y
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
