# ----------------------------------------------------------------------
# oxa_inv_1.toml  case of the block netlist generator
# ----------------------------------------------------------------------

outputs = ["Y"]

[function]
Y  = "!A"
