magic
tech sky130A
magscale 1 2
timestamp 1797766136
<< metal1 >>
rect 0 0 92 816
<< properties >>
dimension MASKHINTS_NSDM 0 -38 92 38 0 658 92 778
<< end >>
