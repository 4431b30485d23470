magic
tech sky130A
magscale 1 2
timestamp 1797389229
<< checkpaint >>
rect -1260 1842 1352 1852
rect -1298 -999 1390 1842
rect -1260 -1308 1352 -999
<< nwell >>
rect -38 261 130 582
<< pwell >>
rect 0 -17 92 261
<< psubdiff >>
rect 29 146 63 170
rect 29 66 63 90
<< nsubdiff >>
rect 29 454 63 478
rect 29 306 63 330
<< psubdiffcont >>
rect 29 90 63 146
<< nsubdiffcont >>
rect 29 330 63 454
<< locali >>
rect 0 527 29 561
rect 63 527 92 561
rect 29 454 63 527
rect 29 314 63 330
rect 29 146 63 162
rect 29 17 63 90
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 527 63 561
rect 29 -17 63 17
<< metal1 >>
rect 0 561 92 592
rect 0 527 29 561
rect 63 527 92 561
rect 0 496 92 527
rect 0 17 92 48
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -48 92 -17
<< labels >>
flabel metal1 29 -17 63 17 0 FreeSans 320 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel pwell 29 43 63 77 0 FreeSans 320 0 0 0 VNB
port 2 nsew ground bidirectional
flabel nwell 29 467 63 501 0 FreeSans 320 0 0 0 VPB
port 3 nsew power bidirectional
flabel metal1 29 527 63 561 0 FreeSans 320 0 0 0 VPWR
port 4 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 544
string LEFclass CORE
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 92 261
string MASKHINTS_NSDM 0 279 92 506 0 -38 92 38
string MASKHINTS_PSDM 0 506 92 582 0 38 92 195
string MASKHINTS_STDCELL 0 0 92 544
<< end >>
