magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 9999 9999
<< metal4 >>
rect 0 0 4000 200
use module  xmod1
timestamp 0
transform 1 0 0 0 1 2000
box 0 0 2000 1000
use shref_psf  xref1
timestamp 0
transform 1 0 0 0 1 3200
box 0 0 800 600
use shin_psf  xin1
timestamp 0
transform 1 0 1000 0 1 3200
box 0 0 800 600
use pwl8_bias  pwl8_bias
timestamp 0
transform 1 0 0 0 1 0
box 0 0 1000 1000
<< end >>
