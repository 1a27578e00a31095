magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< checkpaint >>
rect -1082 -1082 1382 1282
<< nmoslvt >>
rect 100 50 170 150
<< ndiff >>
rect 40 50 100 150
rect 170 50 230 150
<< psubdiff >>
rect -82 -82 382 0
rect -82 200 382 282
rect -82 0 0 200
rect 300 0 382 200
<< psubdiffcont >>
rect 118 -58 152 -24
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
flabel metal1 -82 -82 382 0 0 FreeSans 160 0 0 0 VSS
port 1 nsew
<< end >>
