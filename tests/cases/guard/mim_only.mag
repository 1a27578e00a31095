magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< checkpaint >>
rect -1100 -1100 1500 1500
<< metal3 >>
rect -100 -100 500 500
<< mimcap >>
rect 0 0 400 400
<< mimcapcontact >>
rect 16 16 384 384
<< metal4 >>
rect 15 15 385 385
<< labels >>
flabel metal4 15 15 385 385 0 FreeSans 160 0 0 0 TOP
port 1 nsew
flabel metal3 -100 -100 500 0 0 FreeSans 160 0 0 0 BOT
port 2 nsew
<< end >>
