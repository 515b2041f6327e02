magic
tech sky130A
magscale 1 2
timestamp 1797756892
<< metal1 >>
rect 0 768 276 864
rect 0 -48 276 48
use sky130_fd_pr__nfet_01v8_JNA2CS  MN
timestamp 1797756892
transform 1 0 138 0 1 187
box -73 -109 73 109
use sky130_fd_pr__pfet_01v8_WTTKF3  MP
timestamp 1797756892
transform 1 0 138 0 1 626
box -73 -143 73 144
<< properties >>
string FIXED_BBOX 0 0 276 816
<< end >>
