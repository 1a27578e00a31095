magic
tech sky130A
magscale 1 2
timestamp 1798176199
use p_closed p_closed_0
timestamp 1798176199
transform 1 0 0 0 1 0
box -82 -82 382 282
<< end >>
