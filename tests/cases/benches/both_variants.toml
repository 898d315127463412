# a configuration that names both variant includes
kind = "models"
kit  = "sky130"

[spice]
include = ["benches/variant_apareg30.inc", "benches/variant_apareg.inc"]
