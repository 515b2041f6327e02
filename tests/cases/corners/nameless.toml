[[corner]]
process = "tt"
vdd = 1.80
temp = 27
