include = "corners/good.toml"

[[corner]]
name = "tt_027C"
lib = ["build/release/lib/omdcvs__tt_027C.lib"]

[[corner]]
name = "ff_125C"
process = "ff"
vdd = 1.95
temp = 125
