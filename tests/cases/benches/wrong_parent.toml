# a 30 mA crossings configuration built on the 10 mA one
include = "signoff/apareg.toml"
