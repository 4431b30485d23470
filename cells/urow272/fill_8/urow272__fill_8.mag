magic
tech sky130A
magscale 1 2
timestamp 1797440299
<< checkpaint >>
rect -1260 1842 1996 1852
rect -1298 -999 2034 1842
rect -1260 -1308 1996 -999
<< nwell >>
rect -38 261 774 582
<< pwell >>
rect 0 -17 736 261
<< metal1 >>
rect 0 496 736 592
rect 0 -48 736 48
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
string FIXED_BBOX 0 0 736 544
string LEFclass CORE SPACER
string LEFsite urow272_site
string LEFsymmetry X Y
string MASKHINTS_LVTN 0 0 736 261
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 271 736 582
string MASKHINTS_STDCELL 0 0 736 544
<< end >>
