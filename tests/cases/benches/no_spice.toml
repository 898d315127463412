# a configuration with no [spice] table
kind = "models"
kit  = "sky130"
