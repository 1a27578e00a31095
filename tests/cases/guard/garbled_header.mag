tech sky130A
magscale 1 2
<< psubdiff >>
rect -82 -82 382 0
<< end >>
