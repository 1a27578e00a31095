magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< checkpaint >>
rect -1118 -1118 1418 1318
<< nwell >>
rect -118 -118 418 318
<< pmoslvt >>
rect 100 50 170 150
<< pdiff >>
rect 40 50 100 150
rect 170 50 230 150
<< nsubdiff >>
rect -82 -82 382 0
rect -82 200 382 282
rect -82 0 0 200
rect 300 0 382 200
<< nsubdiffcont >>
rect -58 -58 -24 -24
rect 130 -58 164 -24
rect 318 -58 352 -24
rect -58 224 -24 258
rect 130 224 164 258
rect 318 224 352 258
rect -58 83 -24 117
rect 324 83 358 117
<< poly >>
rect 100 20 170 180
<< locali >>
rect -82 -82 382 0
rect -82 200 382 282
rect -82 0 0 200
rect 300 0 382 200
<< viali >>
rect -58 -58 -24 -24
rect 130 -58 164 -24
rect 318 -58 352 -24
rect -58 224 -24 258
rect 130 224 164 258
rect 318 224 352 258
rect -58 83 -24 117
rect 324 83 358 117
<< metal1 >>
rect -82 -82 382 0
rect -82 200 382 282
rect -82 0 0 200
rect 300 0 382 200
<< labels >>
flabel metal1 -82 -82 382 0 0 FreeSans 160 0 0 0 VR
port 1 nsew
flabel metal1 -82 200 382 282 0 FreeSans 160 0 0 0 VDD
port 2 nsew
<< end >>
