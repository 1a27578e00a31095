magic
tech sky130A
magscale 1 2
timestamp 1798176199
rect -82 -82 382 0
<< end >>
