magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< locali >>
rect 75 289 109 527
<< viali >>
rect 29 -17 63 17
rect 29 799 63 833
rect 167 425 201 459
<< metal1 >>
rect 0 -48 276 48
<< end >>
