magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< psubdiff >>
rect -82 -82 382
<< end >>
