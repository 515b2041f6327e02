include = "corners/absent.toml"
