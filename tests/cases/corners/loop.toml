include = "corners/loop.toml"

[[corner]]
name = "tt_027C"
process = "tt"
vdd = 1.80
temp = 27
