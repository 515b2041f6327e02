magic
tech sky130A
magscale 1 2
timestamp 1797759145
<< metal1 >>
rect 0 768 276 864
rect 0 -48 276 48
use sky130_fd_pr__nfet_01v8_KFA2UZ  MN
timestamp 1797759145
transform 1 0 138 0 1 177
box -73 -99 73 99
use sky130_fd_pr__pfet_01v8_W5MEK3  MP
timestamp 1797759145
transform 1 0 138 0 1 645
box -73 -124 73 125
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
