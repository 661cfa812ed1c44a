magic
tech sky130A
magscale 1 2
timestamp 1766170000
<< nwell >>
rect -38 544 130 1126
<< pwell >>
rect 0 -17 92 480
<< psubdiff >>
rect 29 406 63 430
rect 29 338 63 372
rect 29 270 63 304
rect 29 202 63 236
rect 29 144 63 168
<< nsubdiff >>
rect 29 902 63 926
rect 29 834 63 868
rect 29 766 63 800
rect 29 698 63 732
rect 29 640 63 664
<< psubdiffcont >>
rect 29 372 63 406
rect 29 304 63 338
rect 29 236 63 270
rect 29 168 63 202
<< nsubdiffcont >>
rect 29 868 63 902
rect 29 800 63 834
rect 29 732 63 766
rect 29 664 63 698
<< locali >>
rect 0 -17 29 17
rect 63 -17 92 17
rect 17 17 75 422
rect 17 648 75 1071
rect 0 1071 29 1105
rect 63 1071 92 1105
<< viali >>
rect 29 -17 63 17
rect 29 1071 63 1105
<< metal1 >>
rect 0 -65 92 65
rect 0 1023 92 1153
<< labels >>
flabel metal1 s 0 -65 92 65 0 FreeSans 200 0 0 0 VGND
port 1 nsew ground bidirectional abutment
flabel metal1 s 0 1023 92 1153 0 FreeSans 200 0 0 0 VPWR
port 2 nsew power bidirectional abutment
<< properties >>
string FIXED_BBOX 0 0 92 1088
string LEFclass CORE WELLTAP
string MASKHINTS_NSDM 0 0 92 119 0 615 92 951
string MASKHINTS_PSDM 0 119 92 455 0 951 92 1088
string LEFsite sc16site
string LEFsymmetry X Y
<< end >>
