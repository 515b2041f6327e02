kind = "cells"
kit = "sky130"

[[corner]]
name = "tt_027C"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_125C"
process = "ss"
vdd = 1.60

