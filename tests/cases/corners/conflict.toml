include = "corners/good.toml"

[[corner]]
name = "tt_027C"
vdd = 1.70
