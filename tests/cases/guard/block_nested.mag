magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< checkpaint >>
rect -1118 -1118 3000 3000
use block_two block_two_0
timestamp 1798176199
transform 1 0 0 0 1 0
box -118 -118 418 318
use p_closed p_closed_1
timestamp 1798176199
transform 1 0 0 0 1 1000
box -118 -118 418 318
<< end >>
