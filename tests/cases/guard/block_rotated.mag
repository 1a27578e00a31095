magic
tech sky130A
magscale 1 2
timestamp 1798176199
<< checkpaint >>
rect -1118 -1118 3000 3000
use n_vr n_vr_0
timestamp 1798176199
transform 1 0 0 0 1 0
box -118 -118 418 318
use p_open_pitch p_open_pitch_1
timestamp 1798176199
transform 0 -1 1000 1 0 0
box -118 -118 418 318
<< end >>
