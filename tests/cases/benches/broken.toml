# a configuration cut short
[spice
include = ["benches/variant_apareg30.inc"
