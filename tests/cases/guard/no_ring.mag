magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< nmoslvt >>
rect 100 50 170 150
<< ndiff >>
rect 40 50 100 150
rect 170 50 230 150
<< poly >>
rect 100 20 170 180
<< metal1 >>
rect -82 -82 382 0
<< labels >>
flabel metal1 -82 -82 382 0 0 FreeSans 160 0 0 0 VSS
port 1 nsew
<< end >>
